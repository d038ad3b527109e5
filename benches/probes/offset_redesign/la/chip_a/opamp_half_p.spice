* opamp_half_p: one side of a PMOS-input folded-cascode first stage (la sizing of this study)
* G = input gate, X = output of the side (cascode drains), XM = gate of the side's mirror load,
* S = tail node (M_in source and n-well, M_tail drain), TG = tail gate, NB = gate of the fold sinks,
* CP = PMOS cascode gate, CN = NMOS cascode gate; F = fold node, H = load drain (inside the leaf);
* a name_N node is the middle of a series stack (one long gate written as devices in series)
.subckt opamp_half_p G X XM S TG NB CP CN VDD VSS
xmin F G S S sky130_fd_pr__pfet_01v8 w=20 l=15
xmtail S TG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xmbota F NB xmbot_1 VSS sky130_fd_pr__nfet_01v8 w=1.84 l=18
xmbotb xmbot_1 NB xmbot_2 VSS sky130_fd_pr__nfet_01v8 w=1.84 l=18
xmbotc xmbot_2 NB xmbot_3 VSS sky130_fd_pr__nfet_01v8 w=1.84 l=18
xmbotd xmbot_3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.84 l=18
xmnc X CN F VSS sky130_fd_pr__nfet_01v8 w=1 l=2
xmpc X CP H VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2
xmld H XM VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=10
.ends opamp_half_p
