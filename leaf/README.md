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
| `opamp_half_n` | 3.06 x 8.68 | 3.06 x 8.68 | `G` (1), `D` (2), `LG` (3), `S` (4), `TG` (5): pads, see [op-amp ports](#op-amp-ports); `VDD` (6): rail, full width, y 8.00 to 8.50; `VSS` (7): rail, full width, y 0 to 0.50 | `leaf/opamp_half_n.tcl` |
| `opamp_half_p` | 3.63 x 11.35 | 3.63 x 11.35 | `G` (1), `D` (2), `LG` (3), `S` (4), `TG` (5): pads, see [op-amp ports](#op-amp-ports); `VDD` (6): rail, full width, y 10.67 to 11.17; `VSS` (7): rail, full width, y 0 to 0.50 | `leaf/opamp_half_p.tcl` |
| `opamp_out` | 3.06 x 5.38 | 3.06 x 5.38 | `OUT` (1), `GN` (2), `GP` (3): pads, see [op-amp ports](#op-amp-ports); `VDD` (4): rail, full width, y 4.70 to 5.20; `VSS` (5): rail, full width, y 0 to 0.50 | `leaf/opamp_out.tcl` |
| `mim_cap` | 11.48 x 12.14 | 10.28 x 10.94 | `TOP` (1), met4: the top plate, x 0.74 to 10.74, y 1.40 to 11.40; `BOT` (2), met3: the bottom plate's strip below the cap, x 0.60 to 10.88, y 0.60 to 1.40 | `leaf/mim_cap.tcl` |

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
| `opamp_half_n.spice` | `.subckt opamp_half_n G D LG S TG VDD VSS` | M_in `sky130_fd_pr__nfet_01v8` `w=2 l=1` (D G S VSS); M_load `sky130_fd_pr__pfet_01v8_lvt` `w=2 l=2` (D LG VDD VDD); M_tail `sky130_fd_pr__nfet_01v8` `w=2 l=2` (S TG VSS VSS) |
| `opamp_half_p.spice` | `.subckt opamp_half_p G D LG S TG VDD VSS` | M_in `sky130_fd_pr__pfet_01v8_lvt` `w=2 l=1` (D G S S); M_load `sky130_fd_pr__nfet_01v8` `w=2 l=2` (D LG VSS VSS); M_tail `sky130_fd_pr__pfet_01v8_lvt` `w=2 l=2` (S TG VDD VDD) |
| `opamp_out.spice` | `.subckt opamp_out OUT GN GP VDD VSS` | MN `sky130_fd_pr__nfet_01v8` `w=2 l=1` (OUT GN VSS VSS); MP `sky130_fd_pr__pfet_01v8_lvt` `w=2 l=1` (OUT GP VDD VDD) |
| `mim_cap.spice` | `.subckt mim_cap TOP BOT` | one `sky130_fd_pr__cap_mim_m3_1` (pins c0 c1: top plate first) `w=10 l=10` |

The transistors' nets are given in the kit's pin order d g s b.

## Generators

Every `.mag` here is generated; edit the generator, not the `.mag` (a `.mag`
file cannot hold a comment). From the repository root:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/pnp_unit.tcl
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/guard_ring.tcl
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/res_finger.tcl
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/opamp_half_n.tcl
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/opamp_half_p.tcl
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/opamp_out.tcl
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/mim_cap.tcl

`leaf/draw.tcl` holds the painting helpers the generators source (box in
um, contacted tap bar, port label on met1 or any metal, abutment box, and
for the transistor leaves: a source/drain contact row, a gate finger with
its poly contact column and met1 pad, an mcon strip, an n+ tap rail); each
generator has its pitch table at the top, with the rule behind every number.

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

## opamp_half_n, opamp_half_p and opamp_out

### Op-amp ports

Pads on met1, from the cell's lower left corner (um). In the mirrored leaf
(the other side of a pair, flipped left to right) x becomes pitch - x.

| leaf | port (index) | pad: what it covers | x | y |
|---|---|---|---|---|
| `opamp_half_n` | `G` (1) | M_in's gate contact | 2.435 to 2.835 | 3.395 to 4.315 |
| `opamp_half_n` | `D` (2) | both D rows and the li between them | 0.400 to 2.295 | 4.355 to 5.445 |
| `opamp_half_n` | `LG` (3) | M_load's gate contact | 2.435 to 2.835 | 5.485 to 7.405 |
| `opamp_half_n` | `S` (4) | the S row between M_tail and M_in | 0.400 to 2.295 | 3.005 to 3.405 |
| `opamp_half_n` | `TG` (5) | M_tail's gate contact | 2.435 to 2.835 | 1.095 to 3.015 |
| `opamp_half_p` | `G` (1) | M_in's gate contact | 2.850 to 3.250 | 4.185 to 5.105 |
| `opamp_half_p` | `D` (2) | both D rows and the li between them | 0.815 to 2.710 | 3.055 to 4.145 |
| `opamp_half_p` | `LG` (3) | M_load's gate contact | 2.850 to 3.250 | 1.095 to 3.015 |
| `opamp_half_p` | `S` (4) | M_in's source row, the S-well tap, M_tail's drain row | 0.815 to 2.710 | 5.145 to 8.120 |
| `opamp_half_p` | `TG` (5) | M_tail's gate contact | 2.850 to 3.250 | 8.155 to 10.075 |
| `opamp_out` | `OUT` (1) | both drain rows and the li between them | 0.400 to 2.295 | 2.050 to 3.150 |
| `opamp_out` | `GN` (2) | MN's gate contact | 2.435 to 2.835 | 1.095 to 2.015 |
| `opamp_out` | `GP` (3) | MP's gate contact | 2.435 to 2.835 | 3.185 to 4.105 |

`VDD` and `VSS` are rails of met1 over li across the full width (see the
first table); they join into one rail in a row. Every other port is a pad
that stops short of the side edges (at least 0.225 from them), so a row
joins nothing but its rails: the tiler ties `G`, `D`, `S`, `TG` and `LG`
(or `OUT`, `GN`, `GP`) with its own straps. Every pad is at least 0.40
across, room for a via1 (0.15 cut; met1 0.055 around it and 0.085 on two
adjacent sides, via.4a and via.5a).

### Drawing

| leaf | column, from the bottom edge up (y in um) |
|---|---|
| `opamp_half_n` | VSS rail 0 to 0.50; n+ diffusion 0.77 to 4.64 with M_tail (gate 1.055 to 3.055), the S row, M_in (gate 3.355 to 4.355); n-well from 4.98 to the top edge, full width; p+ diffusion 5.16 to 7.73 with M_load (lvt gate 5.445 to 7.445); VDD rail 8.00 to 8.50 |
| `opamp_half_p` | VSS rail 0 to 0.50; n+ diffusion 0.77 to 3.34 with M_load (gate 1.055 to 3.055); S-well 3.68 to 6.38, x 0.635 to 2.995, with M_in's p+ diffusion 3.86 to 5.43 (lvt gate 4.145 to 5.145) and its n+ tap 5.70 to 6.20; VDD well from 7.65 to the top edge, full width; p+ diffusion 7.83 to 10.40 with M_tail (lvt gate 8.115 to 10.115); VDD rail 10.67 to 11.17 |
| `opamp_out` | VSS rail 0 to 0.50; n+ diffusion 0.77 to 2.34 with MN (gate 1.055 to 2.055); n-well from 2.68 to the top edge, full width; p+ diffusion 2.86 to 4.43 with MP (lvt gate 3.145 to 4.145); VDD rail 4.70 to 5.20 |

Drawn from layers; no kit layout or device generator is copied or
instanced. Each leaf is one column one device wide: every transistor is W
2 um along x (diffusion x 0.40 to 2.40, or 0.815 to 2.815 in
`opamp_half_p`) and one straight poly finger along x, the channel length
along y, with a poly contact column at its right end under an li column,
an mcon column and the gate's met1 pad. Poly across n+ or p+ diffusion is
Magic's `nmos` or `pmos`; the lvt gates are repainted as `pmoslvt`
(`pfetlvt`), whose device line extracts `sky130_fd_pr__pfet_01v8_lvt`.
Source and drain rows carry one row of contacts with li over the
diffusion's width. Every NMOS sits 0.27 above the p+ VSS rail, every PMOS
0.27 below the n+ VDD rail, so each device has its tap beside it. In
`opamp_half_n` M_tail and M_in share one diffusion (the S row between them).
In `opamp_half_p` M_in has an n-well of its own (the S-well) with an n+ tap
that li ties to the S row, so its body is its source; M_tail sits in the
VDD well, 1.27 above.

Spacings (um; rule names as in the pitch tables): S/D row at a diffusion's
end 0.285 (0.06 + cut 0.17 + 0.055; poly.7 0.25), between two gates 0.30
(0.28); n+ diffusion to n-well 0.34 (difftap.9); n-well over p+ diffusion
and over n+ tap 0.18 (difftap.8, 10); S-well to VDD well 1.27 (nwell.2a);
poly contact to diffusion 0.235 (licon.9 + psdm.5a), inset 0.10 in its
gate (licon.8a 0.08). Toward the side edges: diffusion 0.40 from the left
edge (the LVTN, gate + 0.18, and the NSDM/PSDM, diffusion + 0.125, of two
leaves back to back then stay 0.38 apart, lvtn.2, nsdm.1, psdm.1); poly
contact 0.255 from the right edge (the NPC, contact + 0.10, of two leaves
face to face then stays 0.27 apart, npc.2); the VDD rail's n+ tap 0.32 from
both side edges (n-well over it 0.18 in a leaf alone, and the NSDM of two
abutted taps 0.38 apart); the S-well 0.635 from both side edges (half of
nwell.2a), which sets the width of `opamp_half_p`.

Magic extracts (`signoff extract signoff/scratch_opamp.toml CELL`, a scratch
configuration described under Checks run):

| leaf | device | model | w, um | l, um |
|---|---|---|---|---|
| `opamp_half_n` | M_in | `sky130_fd_pr__nfet_01v8` | 2 | 1 |
| `opamp_half_n` | M_tail | `sky130_fd_pr__nfet_01v8` | 2 | 2 |
| `opamp_half_n` | M_load | `sky130_fd_pr__pfet_01v8_lvt` | 2 | 2 |
| `opamp_half_p` | M_in | `sky130_fd_pr__pfet_01v8_lvt` (body on S) | 2 | 1 |
| `opamp_half_p` | M_tail | `sky130_fd_pr__pfet_01v8_lvt` | 2 | 2 |
| `opamp_half_p` | M_load | `sky130_fd_pr__nfet_01v8` | 2 | 2 |
| `opamp_out` | MN | `sky130_fd_pr__nfet_01v8` | 2 | 1 |
| `opamp_out` | MP | `sky130_fd_pr__pfet_01v8_lvt` | 2 | 1 |

## mim_cap

One `sky130_fd_pr__cap_mim_m3_1` unit drawn from layers: a 10 x 10 um
`mimcap` square over a met3 bottom plate, a `mimcapcontact` (`mimcc`) field
0.08 inside the cap (Magic puts the via3 cuts 0.06 inside it, so the cap
encloses every cut by 0.14, capm.4) and met4 over the whole cap as the top
plate. The met3 plate reaches 0.14 beyond the cap on three sides (capm.3)
and 0.80 below it: a strip where the tiler lands a via2 or via3 0.35 from
the cap (capm.8 0.10, capm.5 0.14). The plate stays 0.60 inside every edge
of the cell, so the plates of two abutted units are 1.20 apart (capm.2b)
and a plate is 1.34 from the next unit's cap (Magic's capm.11). Magic's
device line for `mimcap` extracts `sky130_fd_pr__cap_mim_m3_1` with `w=10
l=10`, top plate first (`X0 TOP BOT ...`), which is the schematic's order
and the order signoff's LVS wants. Magic also extracts 9.13 fF between BOT
and TOP (the met4 plate over the met3 plate) beside the device, whose own
value is 206.6 fF at tt (an ngspice AC run of the one kit device at 1 MHz
with the kit's tt library, not kept): the extracted netlist carries that
4.4 % more.

## Abutment

Scratch cells of two leaves each (`.mag` files under `build/scratch_opamp/`,
not kept): `same`, the leaf twice side by side; `face`, the leaf and then
its mirror image (right edges, with the gate contacts, meeting); `back`, the
mirror image and then the leaf (left edges meeting); and stacked in y:
`vdd`, the leaf and above it its image mirrored in y (VDD rail to VDD
rail); `vss`, the image mirrored in y and above it the leaf (VSS to VSS);
`plain`, the leaf twice one above the other. Magic DRC, style drc(full),
was run on each pair as placed and flattened; the same cells went through
`signoff run ... --only drc -v` (KLayout deck and Magic) in two scratch
configurations, deleted afterwards.

| leaf | same | face | back | vdd | vss | plain |
|---|---|---|---|---|---|---|
| `opamp_half_n` | pass | pass | pass | pass | pass | fail |
| `opamp_half_p` | pass | pass | pass | pass | pass | fail |
| `opamp_out` | pass | pass | pass | pass | pass | fail |
| `mim_cap` | pass | pass | pass | pass | pass | pass |

"pass" is 0 errors in Magic (placed and flat) and "no violation" from
signoff's drc. The `plain` stacks of the op-amp leaves fail in both tools,
as the drawing says they must: the lower leaf's n-well and n+ tap reach its
top edge, where the upper leaf's p+ VSS rail begins (Magic: diff/tap.11,
diff/tap.3, diff/tap.10; KLayout: difftap.3). Rows of op-amp leaves stack
only mirrored in y, VDD to VDD or VSS to VSS. As a control of the method,
two wrong pairs went through the same Magic run once: an `opamp_half_n` face
pair overlapping by 0.37 um, and two `mim_cap` 0.48 um closer than the
pitch; Magic found 34 and 2 errors in them (flat).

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

The four op-amp and MIM leaves were run with `signoff run
signoff/scratch_opamp.toml --only drc,lvs,pex -v` (a scratch configuration
that included the chip A limits file and listed `opamp_half_n`,
`opamp_half_p`, `opamp_out` and `mim_cap` from `leaf/`; deleted afterwards):

| cell | drc | lvs | pex |
|---|---|---|---|
| `opamp_half_n` | pass: no violation | pass: 3 devices and 7 ports match | pass: 4.65 fF and 0 resistors of wiring |
| `opamp_half_p` | pass: no violation | pass: 3 devices and 7 ports match | pass: 6.189 fF and 0 resistors of wiring |
| `opamp_out` | pass: no violation | pass: 2 devices and 5 ports match | pass: 2.933 fF and 0 resistors of wiring |
| `mim_cap` | pass: no violation | pass: 1 devices and 2 ports match | pass: 13.68 fF and 0 resistors of wiring |

Areas reported by the same run (bounding box of the GDS, implants
included): 29.145, 44.523, 18.222 and 139.37 um2.
