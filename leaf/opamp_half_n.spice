* opamp_half_n: one side of an NMOS-input first stage (hand-written schematic of leaf/opamp_half_n.mag)
* G = input gate, D = drain of the side (M_in and M_load), LG = load gate,
* S = tail node (M_in source, M_tail drain), TG = tail gate
.subckt opamp_half_n G D LG S TG VDD VSS
xmin D G S VSS sky130_fd_pr__nfet_01v8 w=2 l=1
xmload D LG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xmtail S TG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
.ends opamp_half_n
