* proto_half_p: probe of the offset redesign, the ports of opamp_half_p with large matched devices (hand-written schematic of build/proto/proto_half_p.mag, drawn by proto_half_p.tcl)
* G = input gate, X = output of the side (cascode drains), XM = gate of the side's mirror load,
* S = tail node (M_in source and S-well), TG = tail gate, NB = gate of the bottom sinks,
* CP = PMOS cascode gate, CN = NMOS cascode gate; F = fold node, H = load drain,
* MIDL, MIDR = middle nodes of the left and right bottom stacks (inside the leaf)
.subckt proto_half_p G X XM S TG NB CP CN VDD VSS
xmin F G S S sky130_fd_pr__pfet_01v8 w=12 l=6 m=2
xmtail S TG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xmbotl1 MIDL NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=18
xmbotl2 F NB MIDL VSS sky130_fd_pr__nfet_01v8 w=1 l=18
xmbotr1 MIDR NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=18
xmbotr2 F NB MIDR VSS sky130_fd_pr__nfet_01v8 w=1 l=18
xmnc X CN F VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmpc X CP H VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xmld H XM VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=8
.ends proto_half_p
