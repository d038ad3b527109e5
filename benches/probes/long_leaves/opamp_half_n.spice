* opamp_half_n: one side of an NMOS-input folded-cascode first stage (hand-written schematic of leaf/opamp_half_n.mag)
* G = input gate, X = output of the side (cascode drains), XM = gate of the side's mirror sink,
* S = tail node (M_in source, M_tail drain), TG = tail gate, PB = gate of the top sources,
* CP = PMOS cascode gate, CN = NMOS cascode gate; F = fold node, K = sink drain (inside the leaf)
.subckt opamp_half_n G X XM S TG PB CP CN VDD VSS
xmin F G S VSS sky130_fd_pr__nfet_01v8 w=12 l=20
xmtail S TG VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=20
xmtop1 F PB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=20
xmtop2 F PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20
xmpc X CP F VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xmnc X CN K VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmsk K XM VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20
.ends opamp_half_n
