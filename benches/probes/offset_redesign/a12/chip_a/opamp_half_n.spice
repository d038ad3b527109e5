* opamp_half_n: one side of an NMOS-input folded-cascode first stage (a12 scratch redesign for offset, schematic only)
* G = input gate, X = output of the side (cascode drains), XM = gate of the side's mirror sink,
* S = tail node (M_in source, M_tail drain), TG = tail gate (on NB), PB = gate of the fold source (on FB of the
* bias leaf in the a12 cell), CP = PMOS cascode gate, CN = NMOS cascode gate. Inside the leaf: F = fold node,
* K = sink drain, FT1 ... FT3 = nodes of the fold source's series stack (pfet_01v8, 4 x L 17 = L 68 um),
* KT1 ... KT4 = nodes of the mirror sink's series stack (nfet_01v8, 5 x L 20 = L 100 um).
* Currents at tt, I_b = 0.33 uA: M_in and M_tail 0.36 I_b (W 2 against the NB diode's W 5); fold source
* 1.37 times the FB diode's current = I_in + I_casc with I_casc = 0.34 I_in through M_pc, M_nc and the sink.
.subckt opamp_half_n G X XM S TG PB CP CN VDD VSS
xmin F G S VSS sky130_fd_pr__nfet_01v8 w=100 l=2.4
xmtail S TG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmtopa F PB FT1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=17
xmtopb FT1 PB FT2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=17
xmtopc FT2 PB FT3 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=17
xmtopd FT3 PB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=17
xmpc X CP F VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xmnc X CN K VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmska K XM KT1 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20
xmskb KT1 XM KT2 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20
xmskc KT2 XM KT3 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20
xmskd KT3 XM KT4 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20
xmske KT4 XM VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20
.ends opamp_half_n
