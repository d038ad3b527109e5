* opamp_bias: the bias of one op-amp (hand-written schematic of leaf/opamp_bias.mag)
* NB = the diode that takes I_b (tails and sinks), PB = the PMOS diode (tops, tails, second stage),
* CN = NMOS cascode gate, CP = PMOS cascode gate; SCN and SCP are the sources of the two
* diodes stacked on the weak L = 16 um devices
.subckt opamp_bias NB PB CN CP VDD VSS
xmnb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmpb1 PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmpb2 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xmcn1 CN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xmcn2 CN CN SCN VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmcn3 SCN CN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16
xmcp1 CP NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmcp2 CP CP SCP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xmcp3 SCP CP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16
.ends opamp_bias
