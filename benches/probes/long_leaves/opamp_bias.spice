* opamp_bias: the bias of one op-amp (hand-written schematic of leaf/opamp_bias.mag)
* NB = the diode that takes I_b (tails and sinks), PB = the PMOS diode (tops, tails, second stage),
* CN = NMOS cascode gate, CP = PMOS cascode gate; SCN and SCP are the sources of the two
* diodes stacked on the weak devices, each two L = 20 um gates in series (WCN, WCP between them)
.subckt opamp_bias NB PB CN CP VDD VSS
xmnb NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20
xmpb1 PB NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20
xmpb2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20
xmcn1 CN PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=20
xmcn2 CN CN SCN VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmcn3a SCN CN WCN VSS sky130_fd_pr__nfet_01v8 w=2 l=20
xmcn3b WCN CN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20
xmcp1 CP NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20
xmcp2 CP CP SCP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xmcp3a SCP CP WCP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20
xmcp3b WCP CP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20
.ends opamp_bias
