* opamp_bias: the bias of one op-amp (a12 scratch redesign for offset, schematic only)
* NB = the diode that takes I_b (W 5: the tails' W 2 copies carry 0.36 I_b), PB = the lvt PMOS diode (the second
* stage's source MP and the CN stack), FB = a regular-Vt PMOS diode of the fold-source type (pfet_01v8, W 1,
* 4 x L 17 in series) fed by a W 2 copy of NB: the a12 fold sources (W 1.5, same stack) carry 1.37 times its current.
* CN = NMOS cascode gate, CP = PMOS cascode gate. SCN and SCP are the sources of the two cascode diodes:
* V(SCN) on the weak nfet M_cn3 (0.18 to 0.27 V over the corners); VDD - V(SCP) on the pfet_01v8 stack M_cp3
* (2 x L 20, gate on CP), so that the fold sources' V_SD tracks their V_DSAT (0.62 to 0.70 V over the corners).
* FBT1 ... FBT3 and SCPT1: nodes inside the series stacks.
.subckt opamp_bias NB PB CN CP FB VDD VSS
xmnb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2
xmpb1 PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2
xmpb2 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xmfb1 FB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmfb2a FB FB FBT1 VDD sky130_fd_pr__pfet_01v8 w=1 l=17
xmfb2b FBT1 FB FBT2 VDD sky130_fd_pr__pfet_01v8 w=1 l=17
xmfb2c FBT2 FB FBT3 VDD sky130_fd_pr__pfet_01v8 w=1 l=17
xmfb2d FBT3 FB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=17
xmcn1 CN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xmcn2 CN CN SCN VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmcn3 SCN CN VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=20
xmcp1 CP NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmcp2 CP CP SCP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xmcp3a SCP CP SCPT1 VDD sky130_fd_pr__pfet_01v8 w=1.2 l=20
xmcp3b SCPT1 CP VDD VDD sky130_fd_pr__pfet_01v8 w=1.2 l=20
.ends opamp_bias
