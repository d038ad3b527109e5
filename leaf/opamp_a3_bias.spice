* opamp_a3_bias: the bias of a3's op-amp (hand-written schematic of leaf/opamp_a3_bias.mag;
* devices of benches/probes/offset_redesign/a3/chip_a/opamp_bias.spice, the same for chip B)
* NB = the diode that takes I_b (fold sinks), PB = the PMOS diode (tails, second stage),
* CN = NMOS cascode gate, CP = PMOS cascode gate; SCN and SCP are the sources of the two
* cascode-bias diodes, stacked on the weak long devices
* every stack is separate gates in series, drain end first; NB_nb1 ... SCN_cn37 are the nodes between gates
.subckt opamp_a3_bias NB PB CN CP VDD VSS
xmnb1 NB NB NB_nb1 VSS sky130_fd_pr__nfet_01v8 w=1.47 l=1.5
xmnb2 NB_nb1 NB NB_nb2 VSS sky130_fd_pr__nfet_01v8 w=1.47 l=18.5
xmnb3 NB_nb2 NB NB_nb3 VSS sky130_fd_pr__nfet_01v8 w=1.47 l=18.5
xmnb4 NB_nb3 NB NB_nb4 VSS sky130_fd_pr__nfet_01v8 w=1.47 l=18.5
xmnb5 NB_nb4 NB NB_nb5 VSS sky130_fd_pr__nfet_01v8 w=1.47 l=18.5
xmnb6 NB_nb5 NB NB_nb6 VSS sky130_fd_pr__nfet_01v8 w=1.47 l=18.5
xmnb7 NB_nb6 NB NB_nb7 VSS sky130_fd_pr__nfet_01v8 w=1.47 l=18.5
xmnb8 NB_nb7 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.47 l=17
xmpb11 PB NB PB_pb11 VSS sky130_fd_pr__nfet_01v8 w=1.47 l=1.5
xmpb12 PB_pb11 NB PB_pb12 VSS sky130_fd_pr__nfet_01v8 w=1.47 l=18.5
xmpb13 PB_pb12 NB PB_pb13 VSS sky130_fd_pr__nfet_01v8 w=1.47 l=18.5
xmpb14 PB_pb13 NB PB_pb14 VSS sky130_fd_pr__nfet_01v8 w=1.47 l=18.5
xmpb15 PB_pb14 NB PB_pb15 VSS sky130_fd_pr__nfet_01v8 w=1.47 l=18.5
xmpb16 PB_pb15 NB PB_pb16 VSS sky130_fd_pr__nfet_01v8 w=1.47 l=18.5
xmpb17 PB_pb16 NB PB_pb17 VSS sky130_fd_pr__nfet_01v8 w=1.47 l=18.5
xmpb18 PB_pb17 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.47 l=17
xmpb2 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
xmcn1 CN PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8
xmcn2 CN CN SCN VSS sky130_fd_pr__nfet_01v8 w=4 l=1
xmcn31 SCN CN SCN_cn31 VSS sky130_fd_pr__nfet_01v8 w=1 l=18.1
xmcn32 SCN_cn31 CN SCN_cn32 VSS sky130_fd_pr__nfet_01v8 w=1 l=18.1
xmcn33 SCN_cn32 CN SCN_cn33 VSS sky130_fd_pr__nfet_01v8 w=1 l=18.1
xmcn34 SCN_cn33 CN SCN_cn34 VSS sky130_fd_pr__nfet_01v8 w=1 l=18.1
xmcn35 SCN_cn34 CN SCN_cn35 VSS sky130_fd_pr__nfet_01v8 w=1 l=18.1
xmcn36 SCN_cn35 CN SCN_cn36 VSS sky130_fd_pr__nfet_01v8 w=1 l=18.1
xmcn37 SCN_cn36 CN SCN_cn37 VSS sky130_fd_pr__nfet_01v8 w=1 l=18.1
xmcn38 SCN_cn37 CN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=18.1
xmcp11 CP NB CP_cp11 VSS sky130_fd_pr__nfet_01v8 w=1.47 l=1.5
xmcp12 CP_cp11 NB CP_cp12 VSS sky130_fd_pr__nfet_01v8 w=1.47 l=18.5
xmcp13 CP_cp12 NB CP_cp13 VSS sky130_fd_pr__nfet_01v8 w=1.47 l=18.5
xmcp14 CP_cp13 NB CP_cp14 VSS sky130_fd_pr__nfet_01v8 w=1.47 l=18.5
xmcp15 CP_cp14 NB CP_cp15 VSS sky130_fd_pr__nfet_01v8 w=1.47 l=18.5
xmcp16 CP_cp15 NB CP_cp16 VSS sky130_fd_pr__nfet_01v8 w=1.47 l=18.5
xmcp17 CP_cp16 NB CP_cp17 VSS sky130_fd_pr__nfet_01v8 w=1.47 l=18.5
xmcp18 CP_cp17 NB VSS VSS sky130_fd_pr__nfet_01v8 w=1.47 l=17
xmcp2 CP CP SCP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xmcp3 SCP CP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16
.ends opamp_a3_bias
