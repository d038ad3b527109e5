* opamp_half_p: one side of a PMOS-input folded-cascode first stage (hand-written schematic of leaf/opamp_half_p.mag)
* G = input gate, X = output of the side (cascode drains), XM = gate of the side's mirror load,
* S = tail node (M_in source and n-well, M_tail drain), TG = tail gate, NB = gate of the bottom sinks,
* CP = PMOS cascode gate, CN = NMOS cascode gate; F = fold node, H = load drain (inside the leaf)
.subckt opamp_half_p G X XM S TG NB CP CN VDD VSS
xmin F G S S sky130_fd_pr__pfet_01v8_lvt w=12 l=20
xmtail S TG VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=20
xmbot1 F NB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=20
xmbot2 F NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20
xmnc X CN F VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmpc X CP H VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xmld H XM VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20
.ends opamp_half_p
