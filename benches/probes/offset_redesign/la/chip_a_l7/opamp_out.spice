* opamp_out: one unit of an op-amp's second stage (la sizing of this study)
* OUT = the joined drains, GN = MN gate, GP = MP gate
.subckt opamp_out OUT GN GP VDD VSS
xmn OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
xmp OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=5
.ends opamp_out
