magic
tech sky130A
magscale 1 2
timestamp 1700000000
use pnp_group pnp_group_0
timestamp 1700000000
transform 1 0 0 0 1 0
box 0 0 20000 20000
<< end >>
