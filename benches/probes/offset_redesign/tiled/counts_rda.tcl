# Scratch counts file of build/tile_redrawn (not made by the sizing): the offset study's counts
# and bias currents (benches/probes/offset_redesign/ROLE/chip_X/opamp_ROLE.spice, ROLE/ib_uA.tcl),
# chip A, every role on its redrawn leaf set.
dict create \
    la_k 2 la_m 4 la_c 22 la_ib_uA 0.2 la_leaves redrawn \
    a12_k 2 a12_m 5 a12_c 6 a12_ib_uA 0.33 a12_leaves redrawn \
    a3_k 2 a3_m 2 a3_c 6 a3_ib_uA 0.15 a3_leaves redrawn
