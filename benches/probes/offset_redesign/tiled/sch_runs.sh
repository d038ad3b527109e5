#!/bin/sh
# Scratch script of build/tile_redrawn: the same benches on the scratch cells' schematics
# (signoff sim --schematic), as the control of the extracted runs. Run from the repository root.
for r in a12 a3 la; do
    cfg=build/tile_redrawn/rda_sim.toml
    [ $r = a3 ] && cfg=build/tile_redrawn/rda_sim_a3.toml
    [ $r = la ] && cfg=build/tile_redrawn/rda_sim_la.toml
    signoff sim $cfg opamp_$r --schematic -j 5 --out build/tile_redrawn/sch_$r > build/tile_redrawn/sch_$r.log 2>&1
    echo "rc $?" >> build/tile_redrawn/sch_$r.log
    signoff sim $cfg opamp_${r}_offset --schematic -j 8 --corner tt --samples 40 --out build/tile_redrawn/sch_${r}_offset > build/tile_redrawn/sch_${r}_offset.log 2>&1
    echo "rc $?" >> build/tile_redrawn/sch_${r}_offset.log
done
