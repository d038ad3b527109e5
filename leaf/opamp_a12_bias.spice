* opamp_a12_bias: the bias of one a12 op-amp (hand-written schematic of leaf/opamp_a12_bias.mag, drawn by leaf/opamp_a12_bias.tcl; devices as benches/probes/offset_redesign/a12/chip_a/opamp_bias.spice)
* NB = the diode that takes I_b (W 5: the tails' W 2 copies), PB = the lvt PMOS diode, FB = the regular-Vt PMOS
* diode of the fold-source type (4 x L 17 in series) fed by the W 2 copy M_fb1 of NB, CN = NMOS cascode gate,
* CP = PMOS cascode gate. Inside the leaf: SCN and SCP = the sources of the two cascode diodes,
* FBT1 ... FBT3 and SCPT1 = nodes of the series stacks. M_nb and M_pb1 are drawn as two fingers of W 2.5 um each.
.subckt opamp_a12_bias NB PB CN CP FB VDD VSS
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
.ends opamp_a12_bias
