* opamp_la_bias: the bias of the log-amp op-amp, offset redesign (hand-written schematic of leaf/opamp_la_bias.mag; devices of benches/probes/offset_redesign/la/chip_b/opamp_bias.spice)
* NB = the diode that takes I_b (fold sinks), PB = the PMOS diode (tails, second stage),
* CN = NMOS cascode gate, CP = PMOS cascode gate; SCN and SCP are the sources of the two
* diodes stacked on the weak devices; a name_N node is the middle of a series stack (inside the leaf)
.subckt opamp_la_bias NB PB CN CP VDD VSS
xmnba NB NB xmnb_1 VSS sky130_fd_pr__nfet_01v8 w=1.6 l=18
xmnbb xmnb_1 NB xmnb_2 VSS sky130_fd_pr__nfet_01v8 w=1.6 l=18
xmnbc xmnb_2 NB xmnb_3 VSS sky130_fd_pr__nfet_01v8 w=1.6 l=18
xmnbd xmnb_3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=18
xmpb1a PB NB xmpb1_1 VSS sky130_fd_pr__nfet_01v8 w=1.6 l=18
xmpb1b xmpb1_1 NB xmpb1_2 VSS sky130_fd_pr__nfet_01v8 w=1.6 l=18
xmpb1c xmpb1_2 NB xmpb1_3 VSS sky130_fd_pr__nfet_01v8 w=1.6 l=18
xmpb1d xmpb1_3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=18
xmpb2 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xmcn1 CN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xmcn2 CN CN SCN VSS sky130_fd_pr__nfet_01v8 w=4 l=2
xmcn3a SCN CN xmcn3_1 VSS sky130_fd_pr__nfet_01v8 w=1 l=18
xmcn3b xmcn3_1 CN xmcn3_2 VSS sky130_fd_pr__nfet_01v8 w=1 l=18
xmcn3c xmcn3_2 CN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=18
xmcp1a CP NB xmcp1_1 VSS sky130_fd_pr__nfet_01v8 w=1.6 l=18
xmcp1b xmcp1_1 NB xmcp1_2 VSS sky130_fd_pr__nfet_01v8 w=1.6 l=18
xmcp1c xmcp1_2 NB xmcp1_3 VSS sky130_fd_pr__nfet_01v8 w=1.6 l=18
xmcp1d xmcp1_3 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=18
xmcp2 CP CP SCP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2
xmcp3 SCP CP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.8 l=16
.ends opamp_la_bias
