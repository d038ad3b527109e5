* opamp_half_p (a3 study): one side of a PMOS-input folded-cascode first stage
* G = input gate, X = output of the side (cascode drains), XM = gate of the side's mirror load,
* S = tail node (M_in source), TG = tail gate, NB = gate of the fold sinks,
* CP = PMOS cascode gate, CN = NMOS cascode gate; F = fold node, H = load drain (inside the leaf)
* M_in's n-well on VDD (body effect raises V_SG where the source is low: hot corners, low input)
.subckt opamp_half_p G X XM S TG NB CP CN VDD VSS
xmin F G S VDD sky130_fd_pr__pfet_01v8_lvt w=110 l=10
xmtail S TG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
xmbot1 F NB F_bot1 VSS sky130_fd_pr__nfet_01v8 w=1.617 l=1.5
xmbot2 F_bot1 NB F_bot2 VSS sky130_fd_pr__nfet_01v8 w=1.617 l=18.5
xmbot3 F_bot2 NB F_bot3 VSS sky130_fd_pr__nfet_01v8 w=1.617 l=18.5
xmbot4 F_bot3 NB F_bot4 VSS sky130_fd_pr__nfet_01v8 w=1.617 l=18.5
xmbot5 F_bot4 NB F_bot5 VSS sky130_fd_pr__nfet_01v8 w=1.617 l=18.5
xmbot6 F_bot5 NB F_bot6 VSS sky130_fd_pr__nfet_01v8 w=1.617 l=18.5
xmbot7 F_bot6 NB F_bot7 VSS sky130_fd_pr__nfet_01v8 w=1.617 l=18.5
xmbot8 F_bot7 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.617 l=17
xmnc X CN F VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.5
xmpc X CP H VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xmld1 H XM H_ld1 VDD sky130_fd_pr__pfet_01v8 w=6 l=15
xmld2 H_ld1 XM VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=15
.ends opamp_half_p
