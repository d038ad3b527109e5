* opamp_a3_half: one side of a3's PMOS-input folded-cascode first stage (hand-written schematic of leaf/opamp_a3_half.mag;
* devices of benches/probes/offset_redesign/a3/chip_a/opamp_half_p.spice, the same for chip B)
* G = input gate, X = output of the side (cascode drains), XM = gate of the side's mirror load,
* S = tail node (M_in source, M_tail drain), TG = tail gate, NB = gate of the fold sinks,
* CP = PMOS cascode gate, CN = NMOS cascode gate; F = fold node, H = load drain (inside the leaf)
* M_in (pfet_01v8_lvt W 110 L 10, n-well on VDD) drawn as 5 fingers of W 22: five parallel instances
* M_bot: eight gates in series, drain end first (L 1.5, 6 x 18.5, 17); W 1.62 is the study's 1.617 on the
* 0.005 um grid. M_ld: two L 15 gates in series. F_bot1 ... F_bot7 and H_ld1 are the nodes between gates
.subckt opamp_a3_half G X XM S TG NB CP CN VDD VSS
xmin1 F G S VDD sky130_fd_pr__pfet_01v8_lvt w=22 l=10
xmin2 F G S VDD sky130_fd_pr__pfet_01v8_lvt w=22 l=10
xmin3 F G S VDD sky130_fd_pr__pfet_01v8_lvt w=22 l=10
xmin4 F G S VDD sky130_fd_pr__pfet_01v8_lvt w=22 l=10
xmin5 F G S VDD sky130_fd_pr__pfet_01v8_lvt w=22 l=10
xmtail S TG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
xmbot1 F NB F_bot1 VSS sky130_fd_pr__nfet_01v8 w=1.62 l=1.5
xmbot2 F_bot1 NB F_bot2 VSS sky130_fd_pr__nfet_01v8 w=1.62 l=18.5
xmbot3 F_bot2 NB F_bot3 VSS sky130_fd_pr__nfet_01v8 w=1.62 l=18.5
xmbot4 F_bot3 NB F_bot4 VSS sky130_fd_pr__nfet_01v8 w=1.62 l=18.5
xmbot5 F_bot4 NB F_bot5 VSS sky130_fd_pr__nfet_01v8 w=1.62 l=18.5
xmbot6 F_bot5 NB F_bot6 VSS sky130_fd_pr__nfet_01v8 w=1.62 l=18.5
xmbot7 F_bot6 NB F_bot7 VSS sky130_fd_pr__nfet_01v8 w=1.62 l=18.5
xmbot8 F_bot7 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.62 l=17
xmnc X CN F VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4.5
xmpc X CP H VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xmld1 H XM H_ld1 VDD sky130_fd_pr__pfet_01v8 w=6 l=15
xmld2 H_ld1 XM VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=15
.ends opamp_a3_half
