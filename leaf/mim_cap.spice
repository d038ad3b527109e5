* mim_cap: one MIM capacitor unit, 10 x 10 um (hand-written schematic of leaf/mim_cap.mag)
* TOP = top plate (met4 over the mimcc field), BOT = bottom plate (met3)
.subckt mim_cap TOP BOT
xc1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends mim_cap
