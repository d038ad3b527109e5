* opamp_a12_half: one side of the NMOS-input folded-cascode first stage of the a12 redesign for offset (hand-written schematic of leaf/opamp_a12_half.mag, drawn by leaf/opamp_a12_half.tcl; devices as benches/probes/offset_redesign/a12/chip_a/opamp_half_n.spice, port PB renamed FB)
* G = input gate, X = output of the side (cascode drains), XM = gate of the side's mirror sink,
* S = tail node (M_in source, M_tail drain), TG = tail gate, FB = gate of the fold source (on FB of
* opamp_a12_bias), CP = PMOS cascode gate, CN = NMOS cascode gate. Inside the leaf: F = fold node,
* K = sink drain, FT1 ... FT3 = nodes of the fold source's series stack (4 x L 17),
* KT1 ... KT4 = nodes of the mirror sink's series stack (5 x L 20).
* M_in is drawn as five fingers of W 20 um.
.subckt opamp_a12_half G X XM S TG FB CP CN VDD VSS
xmin F G S VSS sky130_fd_pr__nfet_01v8 w=100 l=2.4
xmtail S TG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmtopa F FB FT1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=17
xmtopb FT1 FB FT2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=17
xmtopc FT2 FB FT3 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=17
xmtopd FT3 FB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=17
xmpc X CP F VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xmnc X CN K VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmska K XM KT1 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20
xmskb KT1 XM KT2 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20
xmskc KT2 XM KT3 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20
xmskd KT3 XM KT4 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20
xmske KT4 XM VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20
.ends opamp_a12_half
