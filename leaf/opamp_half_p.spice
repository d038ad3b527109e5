* opamp_half_p: one side of a PMOS-input first stage (hand-written schematic of leaf/opamp_half_p.mag)
* G = input gate, D = drain of the side (M_in and M_load), LG = load gate,
* S = tail node (M_in source and n-well, M_tail drain), TG = tail gate
.subckt opamp_half_p G D LG S TG VDD VSS
xmin D G S S sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xmload D LG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xmtail S TG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
.ends opamp_half_p
