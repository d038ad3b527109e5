* pnp_unit: one vertical PNP, 3.40 x 3.40 um emitter (hand-written schematic of leaf/pnp_unit.mag)
* C = collector (p substrate, p+ strip), B = base (n-well, n+ ring), E = emitter
.subckt pnp_unit C B E
xq1 C B E sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_unit
