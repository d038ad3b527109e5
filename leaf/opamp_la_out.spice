* opamp_la_out: one unit of the log-amp op-amp's second stage, offset redesign (hand-written schematic of leaf/opamp_la_out.mag; devices of benches/probes/offset_redesign/la/chip_b/opamp_out.spice)
* OUT = the joined drains, GN = MN gate, GP = MP gate; MP is five devices W 2 L 2 in parallel (m=5)
.subckt opamp_la_out OUT GN GP VDD VSS
xmn OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
xmp OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=5
.ends opamp_la_out
