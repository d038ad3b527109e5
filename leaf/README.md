# Leaf cells

Hand-drawn SKY130 leaf cells: layouts (`NAME.mag`, Magic) and schematics
(`NAME.spice`, written by hand, apart from the layout). The tiler
(`oratrim::tile`) places these cells and draws only straps, vias and labels
between them.

| leaf | pitch (abutment box), um | drawn extent, um | ports (met1) and where they sit | generator |
|---|---|---|---|---|
| `pnp_unit` | 7.50 x 7.50 | 7.10 x 7.50 | `C` (1): p+ collector strip, x 0 to 0.50, full height; `B` (2): n+ base ring, 5.60 x 5.60 outside, bars 0.50 wide, left bar centred at x 1.45; `E` (3): emitter 3.40 x 3.40 at x 2.30 to 5.70, y 2.05 to 5.45 | `leaf/pnp_unit.tcl` |
| `guard_ring` | 7.50 x 0.50 | 7.50 x 0.50 | `VSS` (1): the whole segment | `leaf/guard_ring.tcl` |
| `guard_ring_corner` | 0.50 x 0.50 | 0.50 x 0.50 | `VSS` (1): the whole square | `leaf/guard_ring.tcl` |
| `res_finger` | 1.20 x 40.34 | 1.20 x 40.34 | `R0` (1): top head, x 0.255 to 0.945, y 38.18 to 40.34; `R1` (2): bottom head, x 0.255 to 0.945, y 1.02 to 3.18; `SUB` (3): p+ tap strip, full width, y 0 to 0.50 | `leaf/res_finger.tcl` |

Coordinates are from each cell's lower left corner. The pitch is stored in
each `.mag` as its `FIXED_BBOX` property; `oratrim::tile` compares it, and
the centres of the `pnp_unit` ports, with its own pitch table before it
places anything.

| schematic | subcircuit | devices |
|---|---|---|
| `pnp_unit.spice` | `.subckt pnp_unit C B E` | one `sky130_fd_pr__pnp_05v5_W3p40L3p40` (pins c b e) |
| `guard_ring.spice` | `.subckt guard_ring VSS` | none |
| `guard_ring_corner.spice` | `.subckt guard_ring_corner VSS` | none |
| `res_finger.spice` | `.subckt res_finger R0 R1 SUB` | one `sky130_fd_pr__res_xhigh_po_0p69` (pins r0 r1 b), `l=35.16` |

## Generators

Every `.mag` here is generated; edit the generator, not the `.mag` (a `.mag`
file cannot hold a comment). From the repository root:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/pnp_unit.tcl
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/guard_ring.tcl
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/res_finger.tcl

`leaf/draw.tcl` holds the painting helpers both generators source (box in
um, contacted tap bar, port label, abutment box); each generator has its
pitch table at the top, with the rule behind every number.

## pnp_unit

Drawn from layers, no kit layout copied or instanced: the Magic type `pnp`
(n-well with the PNP marker) is the base, a 3.40 x 3.40 um p+ emitter sits
in its middle (Magic extracts `sky130_fd_pr__pnp_05v5_W3p40L3p40` only for an
emitter area of 11.55 to 11.57 um2), an n+ tap ring 0.60 um outside the
emitter is the base contact, and the substrate is the collector. The
collector contact is one open p+ strip on the left edge only. In an array
the strips of the columns run top to bottom and never close a p+ loop by
themselves; the group's guard ring closes the loops around every unit.

Spacings (um): emitter to n+ ring 0.60 (rule 0.27), n-well beyond the ring
0.30 (rule 0.18), n-well to n-well of the next unit 1.30 (rule 1.27), p+
strip to n-well 0.40 (rule 0.13). Every tap bar is 0.50 wide with one row of
licon and mcon cuts, li and met1 over its full width.

## guard_ring and guard_ring_corner

A straight p+ substrate-tap segment (tap, p+ select, licon, li, mcon, met1)
as long as one `pnp_unit` pitch, and a 0.50 um square corner. The tiler
abuts segments end to end, turned by 90 degrees on the left and right
sides, with a corner at each of the four corners; the ring abuts the
collector strips of the outer units, which ties it to VSS.

## res_finger

One 2 kohm/sq p+ poly resistor finger, W 0.69 um, L 35 um of body, drawn
from layers, standing vertical: the Magic type `xpolyres` (alias `uhrpoly`)
is the body, and a 0.69 x 2.16 um `xpolycontact` (`xpc`) head at each end
holds one 0.19 x 2.00 um cut slot, with li, an mcon field and met1 over the
whole head. Magic's device line for `uhrpoly` extracts
`sky130_fd_pr__res_xhigh_po_0p69` for a width of 0.68 to 0.70 um, with
`l` = drawn body + 0.16 um, so the schematic carries `l=35.16`; signoff's LVS
compares that length. The substrate terminal is tied by an open p+ tap strip
along the bottom edge (the `pnp_unit` collector strip's kind): in an array the
strips of a row abut into one strip, and the tiler ties each row's strip to
the VSS rails.

Spacings (um): head to head across 0.51 (the kit's own generator leaves
0.48), tap strip to the bottom head 0.52 (rule 0.48, poly.9). The x pitch
1.20 leaves room for two met2 stubs per finger (at the centre -0.215 and
+0.215), which the tiler uses to reach the heads from the channels between
rows.

## Checks run

Runs of `signoff run signoff/scratch_leaves.toml --only drc,lvs` (a scratch
configuration that included the chip A limits file and listed these three
cells; deleted afterwards):

| cell | drc | lvs |
|---|---|---|
| `pnp_unit` | pass: no violation | pass: 1 devices and 3 ports match |
| `guard_ring` | pass: no violation | fail: the schematic holds no device |
| `guard_ring_corner` | pass: no violation | fail: the schematic holds no device |

signoff refuses LVS of a cell without devices in an analog configuration.
The guard-ring leaves are judged inside `pnp_group` (DRC, LVS and pex pass,
see the group's configuration), and a scratch run with `kind = "cells"`
matched them (0 devices and 1 port each) but stopped for want of a LEF.

`res_finger` was run with `signoff run signoff/scratch_res.toml --only
drc,lvs,pex -v` (a scratch configuration that included the chip A limits
file and listed `res_finger`, `pnp_unit` and chip A's `pnp_group`,
`res_array` and `core`; deleted afterwards):

| cell | drc | lvs | pex |
|---|---|---|---|
| `res_finger` | pass: no violation | pass: 1 devices and 3 ports match | pass: 1.379 fF and 0 resistors of wiring |
