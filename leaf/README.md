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
| `opamp_half_n` | 5.82 x 11.98 | 5.82 x 11.98 | `G` (1), `X` (2), `XM` (3), `S` (4), `TG` (5), `PB` (6), `CP` (7), `CN` (8): pads, each under its own met2 track heights, see [half ports and tracks](#half-ports-and-tracks); `VDD` (9): rail, full width, y 11.30 to 11.80; `VSS` (10): rail, full width, y 0 to 0.50 | `leaf/opamp_half_n.tcl` |
| `opamp_half_p` | 5.995 x 14.105 | 5.995 x 14.105 | `G` (1), `X` (2), `XM` (3), `S` (4), `TG` (5), `NB` (6), `CP` (7), `CN` (8): pads, each under its own met2 track heights, see [half ports and tracks](#half-ports-and-tracks); `VDD` (9): rail, full width, y 13.425 to 13.925; `VSS` (10): rail, full width, y 0 to 0.50 | `leaf/opamp_half_p.tcl` |
| `opamp_bias` | 19.67 x 9.32 | 19.67 x 9.32 | `NB` (1), `PB` (2), `CN` (3), `CP` (4): pads, see [opamp_bias](#opamp_bias); `VDD` (5): rail, full width, y 8.64 to 9.14; `VSS` (6): rail, full width, y 0 to 0.50 | `leaf/opamp_bias.tcl` |
| `opamp_out` | 3.06 x 5.38 | 3.06 x 5.38 | `OUT` (1), `GN` (2), `GP` (3): pads, see [op-amp ports](#op-amp-ports); `VDD` (4): rail, full width, y 4.70 to 5.20; `VSS` (5): rail, full width, y 0 to 0.50 | `leaf/opamp_out.tcl` |
| `mim_cap` | 11.48 x 12.14 | 10.28 x 10.94 | `TOP` (1), met4: the top plate, x 0.74 to 10.74, y 1.40 to 11.40; `BOT` (2), met3: the bottom plate's strip below the cap, x 0.60 to 10.88, y 0.60 to 1.40 | `leaf/mim_cap.tcl` |
| `opamp_la_half` | 12.40 x 63.88 | 12.40 x 63.88 | `G` (1), `X` (2), `XM` (3), `S` (4), `TG` (5), `NB` (6), `CP` (7), `CN` (8): pads, each under its own met2 track heights, see [the redrawn op-amp leaves](#the-redrawn-op-amp-leaves); `VDD` (9): rail, full width, y 63.20 to 63.70; `VSS` (10): rail, full width, y 0 to 0.50 | `leaf/opamp_la_half.tcl` |
| `opamp_la_bias` | 75.47 x 12.505 | 75.47 x 12.505 | `NB` (1), `PB` (2), `CN` (3), `CP` (4): pads, see [the redrawn op-amp leaves](#the-redrawn-op-amp-leaves); `VDD` (5): rail, full width, y 11.825 to 12.325; `VSS` (6): rail, full width, y 0 to 0.50 | `leaf/opamp_la_bias.tcl` |
| `opamp_la_out` | 3.06 x 16.88 | 3.06 x 16.88 | `OUT` (1), `GN` (2), `GP` (3): pads, see [the redrawn op-amp leaves](#the-redrawn-op-amp-leaves); `VDD` (4): rail, full width, y 16.20 to 16.70; `VSS` (5): rail, full width, y 0 to 0.50 | `leaf/opamp_la_out.tcl` |
| `opamp_a12_half` | 21.32 x 33.085 | 21.32 x 33.085 | `G` (1), `X` (2), `XM` (3), `S` (4), `TG` (5), `FB` (6), `CP` (7), `CN` (8): pads, each under its own met2 track heights, see [the redrawn op-amp leaves](#the-redrawn-op-amp-leaves); `VDD` (9): rail, full width, y 32.405 to 32.905; `VSS` (10): rail, full width, y 0 to 0.50 | `leaf/opamp_a12_half.tcl` |
| `opamp_a12_bias` | 24.21 x 14.615 | 24.21 x 14.615 | `NB` (1), `PB` (2), `CN` (3), `CP` (4), `FB` (5): pads, see [the redrawn op-amp leaves](#the-redrawn-op-amp-leaves); `VDD` (6): rail, full width, y 13.935 to 14.435; `VSS` (7): rail, full width, y 0 to 0.50 | `leaf/opamp_a12_bias.tcl` |
| `opamp_a3_half` | 38.015 x 64.48 | 38.015 x 64.48 | `G` (1), `X` (2), `XM` (3), `S` (4), `TG` (5), `NB` (6), `CP` (7), `CN` (8): pads, each under its own met2 track heights, see [the redrawn op-amp leaves](#the-redrawn-op-amp-leaves); `VDD` (9): rail, full width, y 63.80 to 64.30; `VSS` (10): rail, full width, y 0 to 0.50 | `leaf/opamp_a3_half.tcl` |
| `opamp_a3_bias` | 23.80 x 60.02 | 23.80 x 60.02 | `NB` (1), `PB` (2), `CN` (3), `CP` (4): pads, see [the redrawn op-amp leaves](#the-redrawn-op-amp-leaves); `VDD` (5): rail, full width, y 59.34 to 59.84; `VSS` (6): rail, full width, y 0 to 0.50 | `leaf/opamp_a3_bias.tcl` |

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
| `opamp_half_n.spice` | `.subckt opamp_half_n G X XM S TG PB CP CN VDD VSS` | M_in `sky130_fd_pr__nfet_01v8` `w=2 l=1` (F G S VSS); M_tail `sky130_fd_pr__nfet_01v8` `w=2 l=2` (S TG VSS VSS); M_top1, M_top2 `sky130_fd_pr__pfet_01v8_lvt` `w=2 l=2` (F PB VDD VDD); M_pc `sky130_fd_pr__pfet_01v8_lvt` `w=2 l=2` (X CP F VDD); M_nc `sky130_fd_pr__nfet_01v8` `w=2 l=2` (X CN K VSS); M_sk `sky130_fd_pr__nfet_01v8` `w=2 l=2` (K XM VSS VSS); F and K inside |
| `opamp_half_p.spice` | `.subckt opamp_half_p G X XM S TG NB CP CN VDD VSS` | M_in `sky130_fd_pr__pfet_01v8_lvt` `w=2 l=1` (F G S S); M_tail `sky130_fd_pr__pfet_01v8_lvt` `w=2 l=2` (S TG VDD VDD); M_bot1, M_bot2 `sky130_fd_pr__nfet_01v8` `w=2 l=2` (F NB VSS VSS); M_nc `sky130_fd_pr__nfet_01v8` `w=2 l=2` (X CN F VSS); M_pc `sky130_fd_pr__pfet_01v8_lvt` `w=2 l=2` (X CP H VDD); M_ld `sky130_fd_pr__pfet_01v8` `w=2 l=2` (H XM VDD VDD); F and H inside |
| `opamp_bias.spice` | `.subckt opamp_bias NB PB CN CP VDD VSS` | M_nb `sky130_fd_pr__nfet_01v8` `w=2 l=2` (NB NB VSS VSS); M_pb1 `sky130_fd_pr__nfet_01v8` `w=2 l=2` (PB NB VSS VSS); M_pb2 `sky130_fd_pr__pfet_01v8_lvt` `w=2 l=2` (PB PB VDD VDD); M_cn1 `sky130_fd_pr__pfet_01v8_lvt` `w=2 l=2` (CN PB VDD VDD); M_cn2 `sky130_fd_pr__nfet_01v8` `w=2 l=2` (CN CN SCN VSS); M_cn3 `sky130_fd_pr__nfet_01v8` `w=2 l=16` (SCN CN VSS VSS); M_cp1 `sky130_fd_pr__nfet_01v8` `w=2 l=2` (CP NB VSS VSS); M_cp2 `sky130_fd_pr__pfet_01v8_lvt` `w=2 l=2` (CP CP SCP VDD); M_cp3 `sky130_fd_pr__pfet_01v8_lvt` `w=2 l=16` (SCP CP VDD VDD) |
| `opamp_out.spice` | `.subckt opamp_out OUT GN GP VDD VSS` | MN `sky130_fd_pr__nfet_01v8` `w=2 l=1` (OUT GN VSS VSS); MP `sky130_fd_pr__pfet_01v8_lvt` `w=2 l=1` (OUT GP VDD VDD) |
| `mim_cap.spice` | `.subckt mim_cap TOP BOT` | one `sky130_fd_pr__cap_mim_m3_1` (pins c0 c1: top plate first) `w=10 l=10` |
| `opamp_la_half.spice` | `.subckt opamp_la_half G X XM S TG NB CP CN VDD VSS` | M_in `sky130_fd_pr__pfet_01v8` `w=20 l=15` (F G S S); M_tail `sky130_fd_pr__pfet_01v8_lvt` `w=4 l=4` (S TG VDD VDD); M_bota to M_botd `sky130_fd_pr__nfet_01v8` `w=1.84 l=18` in series from F to VSS (gates NB); M_nc `sky130_fd_pr__nfet_01v8` `w=1 l=2` (X CN F VSS); M_pc `sky130_fd_pr__pfet_01v8_lvt` `w=1 l=2` (X CP H VDD); M_ld `sky130_fd_pr__pfet_01v8` `w=0.6 l=10` (H XM VDD VDD); F, H and the stack's middles inside |
| `opamp_la_bias.spice` | `.subckt opamp_la_bias NB PB CN CP VDD VSS` | M_nb, M_pb1, M_cp1: each four `sky130_fd_pr__nfet_01v8` `w=1.6 l=18` in series (gates NB) from NB, PB and CP to VSS; M_pb2, M_cn1 `sky130_fd_pr__pfet_01v8_lvt` `w=4 l=4` (PB PB VDD VDD; CN PB VDD VDD); M_cn2 `sky130_fd_pr__nfet_01v8` `w=4 l=2` (CN CN SCN VSS); M_cn3 three `sky130_fd_pr__nfet_01v8` `w=1 l=18` in series (gates CN) from SCN to VSS; M_cp2 `sky130_fd_pr__pfet_01v8_lvt` `w=4 l=2` (CP CP SCP VDD); M_cp3 `sky130_fd_pr__pfet_01v8_lvt` `w=0.8 l=16` (SCP CP VDD VDD) |
| `opamp_la_out.spice` | `.subckt opamp_la_out OUT GN GP VDD VSS` | MN `sky130_fd_pr__nfet_01v8` `w=4 l=1` (OUT GN VSS VSS); MP `sky130_fd_pr__pfet_01v8_lvt` `w=2 l=2 m=5` (OUT GP VDD VDD) |
| `opamp_a12_half.spice` | `.subckt opamp_a12_half G X XM S TG FB CP CN VDD VSS` | M_in `sky130_fd_pr__nfet_01v8` `w=100 l=2.4` (F G S VSS; drawn as five fingers of W 20); M_tail `sky130_fd_pr__nfet_01v8` `w=2 l=2` (S TG VSS VSS); M_top a to d `sky130_fd_pr__pfet_01v8` `w=1.5 l=17` in series from F to VDD (gates FB); M_pc `sky130_fd_pr__pfet_01v8_lvt` `w=2 l=2` (X CP F VDD); M_nc `sky130_fd_pr__nfet_01v8` `w=2 l=2` (X CN K VSS); M_sk a to e `sky130_fd_pr__nfet_01v8` `w=1.2 l=20` in series from K to VSS (gates XM); F, K and the stacks' middles inside |
| `opamp_a12_bias.spice` | `.subckt opamp_a12_bias NB PB CN CP FB VDD VSS` | M_nb, M_pb1 `sky130_fd_pr__nfet_01v8` `w=5 l=2` (NB NB VSS VSS; PB NB VSS VSS); M_pb2, M_cn1, M_cp2 `sky130_fd_pr__pfet_01v8_lvt` `w=2 l=2` (PB PB VDD VDD; CN PB VDD VDD; CP CP SCP VDD); M_fb1, M_cn2, M_cp1 `sky130_fd_pr__nfet_01v8` `w=2 l=2` (FB NB VSS VSS; CN CN SCN VSS; CP NB VSS VSS); M_fb2 a to d `sky130_fd_pr__pfet_01v8` `w=1 l=17` in series from FB to VDD (gates FB); M_cn3 `sky130_fd_pr__nfet_01v8` `w=0.9 l=20` (SCN CN VSS VSS); M_cp3 a, b `sky130_fd_pr__pfet_01v8` `w=1.2 l=20` in series from SCP to VDD (gates CP) |
| `opamp_a3_half.spice` | `.subckt opamp_a3_half G X XM S TG NB CP CN VDD VSS` | M_in `sky130_fd_pr__pfet_01v8_lvt` five fingers `w=22 l=10` (F G S VDD: n-well on VDD); M_tail `sky130_fd_pr__pfet_01v8_lvt` `w=2 l=8` (S TG VDD VDD); M_bot1 to M_bot8 `sky130_fd_pr__nfet_01v8` `w=1.62` in series from F to VSS, `l=1.5`, six `l=18.5`, `l=17` (gates NB); M_nc `sky130_fd_pr__nfet_01v8` `w=0.42 l=4.5` (X CN F VSS); M_pc `sky130_fd_pr__pfet_01v8_lvt` `w=2 l=2` (X CP H VDD); M_ld1, M_ld2 `sky130_fd_pr__pfet_01v8` `w=6 l=15` in series from H to VDD (gates XM) |
| `opamp_a3_bias.spice` | `.subckt opamp_a3_bias NB PB CN CP VDD VSS` | M_nb, M_pb1, M_cp1: each eight `sky130_fd_pr__nfet_01v8` `w=1.47` in series (l 1.5, six 18.5, 17; gates NB) from NB, PB, CP to VSS; M_pb2, M_cn1 `sky130_fd_pr__pfet_01v8_lvt` `w=2 l=8` (PB PB VDD VDD; CN PB VDD VDD); M_cn2 `sky130_fd_pr__nfet_01v8` `w=4 l=1` (CN CN SCN VSS); M_cn3 eight `sky130_fd_pr__nfet_01v8` `w=1 l=18.1` in series (gates CN) from SCN to VSS; M_cp2 `sky130_fd_pr__pfet_01v8_lvt` `w=2 l=2` (CP CP SCP VDD); M_cp3 `sky130_fd_pr__pfet_01v8_lvt` `w=2 l=16` (SCP CP VDD VDD) |

The transistors' nets are given in the kit's pin order d g s b.

## Generators

Every `.mag` here is generated; edit the generator, not the `.mag` (a `.mag`
file cannot hold a comment). From the repository root:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/pnp_unit.tcl
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/guard_ring.tcl
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/res_finger.tcl
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/opamp_half_n.tcl
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/opamp_half_p.tcl
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/opamp_bias.tcl
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/opamp_out.tcl
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/mim_cap.tcl
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/opamp_la_half.tcl
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/opamp_la_bias.tcl
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/opamp_la_out.tcl
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/opamp_a12_half.tcl
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/opamp_a12_bias.tcl
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/opamp_a3_half.tcl
    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/opamp_a3_bias.tcl

`leaf/draw.tcl` holds the painting helpers the generators source (box in
um, contacted tap bar, port label on met1 or any metal, abutment box, and
for the transistor leaves: a source/drain contact row, a gate finger with
its poly contact column and met1 pad, an mcon strip, an n+ tap rail; for
the two-column halves: a diffusion column of rows and gates, a gate finger
with its contact at either end, a gate pad on either side, a pad grown to
its met2 tracks, and a check that no two tracks are closer than their
pitch; and the procs that draw a two-column half from its generator's pitch
table, gate table and wiring table, `leafdraw::twocol_draw` and
`twocol_write`, shared by `opamp_half_n` and `opamp_half_p`); each generator has its pitch table at the top, with the rule behind
every number. The two-column procs also draw slots of their own widths
(`w_L`, `w_R`), columns narrower than their slot (`w_NAME`), a device as
several fingers sharing rows or as a series stack of gates, the gates of
one device joined into one pad, and met1 straps in lanes over the rows of
one net; no leaf here uses them yet (the probe
`benches/probes/offset_redesign/layout` does, see its README).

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

## opamp_half_n and opamp_half_p

The folded-cascode halves of the op-amp topology (Op-amp topology, section
"Devices per leaf"): seven W 2 um devices each, F and K (or F and H) wired
inside the leaf, every other net a port.

### Half ports and tracks

The tiler joins the halves of a row with met2 straps, each running
horizontally across the whole row on one track height; the leaves hold no
met2 and no via1, so a strap crosses every leaf and meets a pad only where
the tiler puts a via1. Track centres, from the leaf's bottom edge (um;
`t_*` rows of each generator's pitch table):

| leaf | tracks, bottom up: port y |
|---|---|
| `opamp_half_n` | TG 1.50, XM 2.50, S 3.205, G1 3.75, G2 4.25, CN 4.75, X1 5.55, X2 6.05, CP 7.45, PB 9.75 |
| `opamp_half_p` | NB 1.50, CN 3.75, G1 4.40, G2 4.90, S 5.35, X1 5.85, X2 6.35, CP 9.10, TG 11.05, XM 11.95 |

Pads on met1, from the cell's lower left corner (um), and the via1 that
lands a track on each: a via1 is Magic's `via1` square 0.26 x 0.26 (0.15
cut) centred at (via1 x, track y). In the mirrored leaf (flipped left to
right) x becomes pitch - x, via1 x too; y never changes.

| leaf | port (index) | pad: what it covers | x | y | tracks | via1 x |
|---|---|---|---|---|---|---|
| `opamp_half_n` | `G` (1) | M_in's gate contact (left edge) | 0.225 to 0.625 | 3.395 to 4.410 | G1, G2 | 0.425 |
| `opamp_half_n` | `X` (2) | M_nc's and M_pc's drain rows and the li between them | 3.160 to 5.055 | 5.355 to 6.450 | X1, X2 | 4.11 |
| `opamp_half_n` | `XM` (3) | M_sk's gate contact (right edge) | 5.195 to 5.595 | 1.095 to 3.015 | XM | 5.395 |
| `opamp_half_n` | `S` (4) | the S row between M_tail and M_in | 0.765 to 2.660 | 3.005 to 3.405 | S | 1.71 |
| `opamp_half_n` | `TG` (5) | M_tail's gate contact (left edge) | 0.225 to 0.625 | 1.095 to 3.015 | TG | 0.425 |
| `opamp_half_n` | `PB` (6) | the gate contact of M_top1 and M_top2, one finger (left edge) | 0.225 to 0.625 | 8.785 to 10.705 | PB | 0.425 |
| `opamp_half_n` | `CP` (7) | M_pc's gate contact (right edge) | 5.195 to 5.595 | 6.485 to 8.405 | CP | 5.395 |
| `opamp_half_n` | `CN` (8) | M_nc's gate contact (right edge) | 5.195 to 5.595 | 3.395 to 5.315 | CN | 5.395 |
| `opamp_half_p` | `G` (1) | M_in's gate contact (left edge) | 0.380 to 0.780 | 4.200 to 5.120 | G1, G2 | 0.58 |
| `opamp_half_p` | `X` (2) | M_nc's drain row (li on up to M_pc's drain row) | 3.335 to 5.230 | 5.300 to 6.510 | X1, X2 | 4.28 |
| `opamp_half_p` | `XM` (3) | M_ld's gate contact (right edge) | 5.370 to 5.770 | 10.910 to 12.830 | XM | 5.57 |
| `opamp_half_p` | `S` (4) | M_in's S row (li on to the S-well tap and M_tail's drain row) | 0.920 to 2.815 | 5.105 to 5.510 | S | 1.87 |
| `opamp_half_p` | `TG` (5) | M_tail's gate contact (left edge), grown down to its track | 0.380 to 0.780 | 10.890 to 12.830 | TG | 0.58 |
| `opamp_half_p` | `NB` (6) | the gate contact of M_bot1 and M_bot2, one finger (left edge) | 0.380 to 0.780 | 1.095 to 3.015 | NB | 0.58 |
| `opamp_half_p` | `CP` (7) | M_pc's gate contact (right edge) | 5.370 to 5.770 | 8.170 to 10.090 | CP | 5.57 |
| `opamp_half_p` | `CN` (8) | M_nc's gate contact (right edge) | 5.370 to 5.770 | 3.395 to 5.315 | CN | 5.57 |

The row-wide ports (S, TG, PB or NB, CP, CN, XM) take one via1 on every half
of the row. G and X have two tracks each: the halves of one side land G on
G1 and X on X1, the other side's halves on G2 and X2, so both sides' inputs
and outputs cross a common-centroid row on met2 and each strap meets only
its own side's pads (the pad of a half on the other side lies under it with
no via). A strap is at least 0.26 high (the via1 cut with 0.055 around it,
via.4a; m2.1 0.14); track centres are at least 0.45 apart (the generator
stops otherwise), so straps up to 0.31 high keep m2.2 (0.14). Every pad has
at least 0.16 of met1 above and below each of its tracks' centres (the cut's
half, 0.075, and 0.085, via.5a) and 0.125 or more beside the cut; the
generator grows a pad in y to its tracks and stops if a track lies more than
0.60 (n) or 1.00 (p) outside the pad as drawn. Pads stop at least 0.225 from
the side edges. VDD and VSS are rails of met1 over li across the full width,
and join into one rail in a row.

### Drawing

| leaf | x (um) | left column, bottom up (y in um) | right column, bottom up |
|---|---|---|---|
| `opamp_half_n` | poly contacts 0.255 to 0.425 and 5.395 to 5.565; diffusions 0.66 to 2.66 and 3.16 to 5.16 | n+ 0.77 to 4.64: VSS row, M_tail (gate 1.055 to 3.055), S row, M_in (gate 3.355 to 4.355), F row; p+ 8.445 to 11.03: F row, M_top1 (lvt gate 8.745 to 10.745), VDD row | n+ 0.77 to 5.64: VSS row, M_sk (gate 1.055 to 3.055), K (no contact), M_nc (gate 3.355 to 5.355), X row; p+ 6.16 to 11.03: X row, M_pc (lvt gate 6.445 to 8.445), F row, M_top2 (lvt gate 8.745 to 10.745), VDD row |
| `opamp_half_p` | poly contacts 0.41 to 0.58 and 5.57 to 5.74; diffusions 0.815 to 2.815 and 3.335 to 5.335 | n+ 0.77 to 3.355: VSS row, M_bot1 (gate 1.055 to 3.055), F row; S-well 3.695 to 6.395 (x 0.635 to 2.995) with M_in's p+ 3.875 to 5.445 (F row, lvt gate 4.16 to 5.16, S row) and its n+ tap 5.715 to 6.215 (x 0.815 to 2.665); p+ 10.585 to 13.155: S row, M_tail (lvt gate 10.87 to 12.87), VDD row | n+ 0.77 to 5.64: VSS row, M_bot2 (gate 1.055 to 3.055), F row, M_nc (gate 3.355 to 5.355), X row; p+ 7.845 to 13.155: X row, M_pc (lvt gate 8.13 to 10.13), H (0.74, no contact), M_ld (regular Vt, gate 10.87 to 12.87), VDD row |

Both leaves: VSS rail (p+ tap) 0 to 0.50; n-well (the VDD well) full width
from 5.98 (n) or 7.665 (p) to the top edge; VDD rail (n+ tap) 11.30 to
11.80 (n) or 13.425 to 13.925 (p).

Drawn from layers; no kit layout or device generator is copied or
instanced. Two columns of W 2 um devices: every gate is one straight poly
finger along x (the channel length along y) with its poly contact column at
the leaf's outer edge, left for the left column's gates and right for the
right column's, under an li column, an mcon column and the gate's met1 pad;
M_top1 and M_top2 (n), and M_bot1 and M_bot2 (p), sit side by side at one
height and share one finger across both columns, contacted on the left.
The middle between the columns holds no met1, so every source/drain pad can
grow over its column to its tracks. Poly across n+ or p+ diffusion is
Magic's `nmos` or `pmos`; the lvt gates are repainted as `pmoslvt`
(`pfetlvt`), whose device line extracts `sky130_fd_pr__pfet_01v8_lvt`;
M_ld stays `pmos` (`sky130_fd_pr__pfet_01v8`). Every contacted
source/drain row has one row of contacts with li over the diffusion's
width; K and H are bare diffusion between two gates. li carries the
internal nets: in `opamp_half_n` F runs from M_in's drain up the left
column (over no diffusion from 4.64 to 8.445) and across the gap to the
right column's F row; in `opamp_half_p` F runs from the left n+ F row up to
M_in's drain and across to the right n+ F row, S from M_in's source over
the S-well tap up the left column to M_tail's drain, and X up the right
column from M_nc's drain to M_pc's. The VSS and VDD rows at the columns'
ends join their rails with li.

Spacings (um; rule names as in the pitch tables): S/D row at a diffusion's
end 0.285, between two gates 0.30; H 0.74 (an lvt gate at least 0.415
from a regular-Vt one along the diffusion, Magic's lvtn.3b; and M_pc's
LVTN, its gate + 0.18, 0.38 below M_tail's, lvtn.2, see below); n+ diffusion to
n-well 0.34 (difftap.9), also beside the S-well, which sets the p leaf's
column gap at 0.52 (0.50 in the n leaf: two gate ends 0.13 and poly.2
0.21); S-well to VDD well 1.27 (nwell.2a) and 0.635 from the left edge;
the S-well's tap ends 0.15 short of the diffusion's right side, so its NSDM
and the right n+ column's stay 0.42 apart and Magic bridges no sliver
between them (with a full-width tap the KLayout deck found an NSDM piece
narrower than 0.38 there, nsdm.2); poly contact 0.255
(n) or 0.41 (p) from the side edges (the NPC of two abutted leaves 0.27
apart or more, npc.2). Inside a leaf Magic bridges the implants of the two
columns where they come closer than 0.38 (in `opamp_half_n` the LVTN of its
three lvt gates is one piece); toward the side edges every implant stays
at least 0.19 inside, so abutted leaves need no bridge.

In `opamp_half_p`, M_tail (lvt, left column) is level with M_ld (regular
Vt, right column) across the 0.52 column gap, and M_pc (lvt) lies below
M_ld. Magic writes LVTN as each lvt gate grown by 0.18 and bridges two
pieces closer than 0.38 at their corners. A bridge between the LVTN of
M_tail and of M_pc would come within 0.18 of M_ld's gate, the space LVTN
must keep from a gate it does not mark (lvtn.3a); so H is 0.74, and the
two pieces stay 0.38 apart in y (lvtn.2) and are not bridged. Magic's DRC
(its lvtn.3a rule measures lvt gates to other gates, 0.36) and the kit's
KLayout deck (no lvtn.3a rule) do not check that space. A scratch KLayout
script (LVTN 125/44 against poly 66/20 AND diff 65/20 not touching LVTN,
space under 0.18; not kept) found none in any leaf of `leaf/`, in the
abutment and track cells below, or in the six tiled op-amps of both
chips.

Magic extracts (`extract all` and `ext2spice lvs` on the leaf, the kit's
magicrc):

| leaf | device | model | w, um | l, um |
|---|---|---|---|---|
| `opamp_half_n` | M_in | `sky130_fd_pr__nfet_01v8` | 2 | 1 |
| `opamp_half_n` | M_tail, M_sk, M_nc | `sky130_fd_pr__nfet_01v8` | 2 | 2 |
| `opamp_half_n` | M_top1, M_top2, M_pc | `sky130_fd_pr__pfet_01v8_lvt` | 2 | 2 |
| `opamp_half_p` | M_in | `sky130_fd_pr__pfet_01v8_lvt` (body on S) | 2 | 1 |
| `opamp_half_p` | M_tail, M_pc | `sky130_fd_pr__pfet_01v8_lvt` | 2 | 2 |
| `opamp_half_p` | M_ld | `sky130_fd_pr__pfet_01v8` | 2 | 2 |
| `opamp_half_p` | M_bot1, M_bot2, M_nc | `sky130_fd_pr__nfet_01v8` | 2 | 2 |

### Checks of the halves

| check | `opamp_half_n` | `opamp_half_p` |
|---|---|---|
| Magic DRC alone, drc(full): `drc check; drc count` | 0 | 0 |
| Netgen LVS alone, extracted netlist against the `.spice`, `sky130A_setup.tcl` | match uniquely, pins equivalent | match uniquely, pins equivalent |
| `signoff run signoff/tsense_a.toml --only drc,lvs,pex -v`: drc | pass: no violation | pass: no violation |
| the same run: lvs | pass: 7 devices and 10 ports match | pass: 7 devices and 10 ports match |
| the same run: pex | pass: 11.07 fF and 0 resistors of wiring | pass: 12.48 fF and 0 resistors of wiring |
| the same run: area (GDS bounding box, implants included) | 73.477 um2 | 88.866 um2 |

The `opamp_half_p` column is of the leaf as drawn now (H 0.74): Magic DRC
and Netgen LVS were run again on the leaf alone, and its drc, lvs, pex and
area figures are from `signoff run signoff/tsense_a.toml -v` of f19279c,
which made H 0.74. The `opamp_half_n` column is from the earlier run.

Abutment (scratch cells, not kept, of the pairs named under Abutment below,
and `row8`: eight halves side by side, mirrored every other one, the second
four in the opposite phase): Magic DRC, drc(full), on each cell placed and
flattened, and the kit's KLayout deck (`sky130A_mr.drc` with the options
signoff's drc passes: feol, beol, offgrid, one thread) on its GDS as Magic
writes it.

| leaf | same | face | back | row8 | vdd | vss | plain |
|---|---|---|---|---|---|---|---|
| `opamp_half_n` | pass | pass | pass | pass | pass | pass | fail |
| `opamp_half_p` | pass | pass | pass | pass | pass | pass | fail |

"pass" is 0 errors in Magic (placed and flat) and 0 items in the KLayout
report. `plain` fails as for the other op-amp leaves (Magic: diff/tap.3,
diff/tap.11; KLayout: difftap.3). Controls, same run: a face pair
overlapping by 0.37 um (Magic 34 errors flat, both leaves) and a back pair
0.50 um closer than the pitch (Magic 19 (n) and 5 (p) errors flat; KLayout
31 and 5 items). The `opamp_half_p` row and its controls are of the leaf
with H at 0.74 (scratch cells under `build/scratch_opamp/`, not kept); the
overlapping face pair gave 36 KLayout items.

Tracks (scratch cells, not kept): four halves A B B A side by side, in both
mirror phases (A plain and B mirrored, and the reverse), a met2 strap 0.26
high on every track across the row, and a via1 on every pad as the tables
above say (A on G1 and X1, B on G2 and X2). Magic drc(full) 0 errors and
KLayout deck 0 items in all four cells; Magic's hierarchical extraction
gives every instance the pins G1 X1 (A) or G2 X2 (B) and XM S TG PB CP CN
(or NB) VDD VSS, each strap its own net. The two `opamp_half_p` cells are
of the leaf with H at 0.74 (the XM and TG pads as in the table above);
there VSS extracts as the substrate, the cells having no top-level VSS
label.

## opamp_bias

The bias of one op-amp (docs: "Op-amp topology"): nine devices, every one W
2 um along y with its channel length along x, so that the two L = 16 um weak
devices lie as rows.

| port (index) | pad: what it covers | x | y |
|---|---|---|---|
| `NB` (1) | the NB column (M_nb's drain), li down to the NB gate contact row under the band | 4.840 to 5.240 | 3.870 to 4.270 |
| `PB` (2) | the li strip across the band from M_pb1's drain column to M_pb2's | 11.055 to 11.455 | 4.870 to 5.270 |
| `CN` (3) | the CN column at the right end of row A, li up to M_cn1's drain | 18.840 to 19.240 | 1.570 to 1.970 |
| `CP` (4) | the CP column at the left end of row D, li down to M_cp1's drain | 0.430 to 0.830 | 7.170 to 7.570 |

| rows, bottom up | what they hold |
|---|---|
| VSS rail | y 0 to 0.50 |
| row A | n+ y 0.77 to 2.77: M_cn3 (gate x 0.685 to 16.685) and M_cn2 (x 16.985 to 18.985) in series, SCN the diffusion between |
| band | y 3.57 to 5.57: n+ x 0.40 to 5.27 (M_cp1, M_nb) and 5.54 to 8.11 (M_pb1), gates on NB; p+ x 14.40 to 19.27 (M_pb2, M_cn1) in an n-well from x 14.22, y 3.39, gates on PB |
| row D | n-well from y 6.19 to the top edge, full width; p+ y 6.37 to 8.37: M_cp2 (x 0.685 to 2.685) and M_cp3 (x 2.985 to 18.985) in series, SCP the diffusion between |
| VDD rail | y 8.64 to 9.14 |

Internal wiring is li and met1; met2 stays free for the tiler. Checks on the
leaf alone: Magic drc(full) 0 errors with the kit's magicrc; Magic
extraction against `opamp_bias.spice` in Netgen with the kit's setup:
"Circuits match uniquely" (5 `nfet_01v8`, 4 `pfet_01v8_lvt`, l = 16 on
M_cn3 and M_cp3); in `signoff run signoff/tsense_a.toml --only drc,lvs,pex`:
drc no violation, lvs 9 devices and 6 ports match, pex 24.33 fF of wiring.

## opamp_out

### Op-amp ports

Pads on met1, from the cell's lower left corner (um). In the mirrored leaf
(the other side of a pair, flipped left to right) x becomes pitch - x.

| leaf | port (index) | pad: what it covers | x | y |
|---|---|---|---|---|
| `opamp_out` | `OUT` (1) | both drain rows and the li between them | 0.400 to 2.295 | 2.050 to 3.150 |
| `opamp_out` | `GN` (2) | MN's gate contact | 2.435 to 2.835 | 1.095 to 2.015 |
| `opamp_out` | `GP` (3) | MP's gate contact | 2.435 to 2.835 | 3.185 to 4.105 |

`VDD` and `VSS` are rails of met1 over li across the full width (see the
first table); they join into one rail in a row. Every other port is a pad
that stops short of the side edges (at least 0.225 from them), so a row
joins nothing but its rails: the tiler ties `OUT`, `GN` and `GP` with its
own straps. Every pad is at least 0.40
across, room for a via1 (0.15 cut; met1 0.055 around it and 0.085 on two
adjacent sides, via.4a and via.5a).

### Drawing

| leaf | column, from the bottom edge up (y in um) |
|---|---|
| `opamp_out` | VSS rail 0 to 0.50; n+ diffusion 0.77 to 2.34 with MN (gate 1.055 to 2.055); n-well from 2.68 to the top edge, full width; p+ diffusion 2.86 to 4.43 with MP (lvt gate 3.145 to 4.145); VDD rail 4.70 to 5.20 |

Drawn from layers; no kit layout or device generator is copied or
instanced. The leaf is one column one device wide: every transistor is W
2 um along x (diffusion x 0.40 to 2.40) and one straight poly finger along
x, the channel length
along y, with a poly contact column at its right end under an li column,
an mcon column and the gate's met1 pad. Poly across n+ or p+ diffusion is
Magic's `nmos` or `pmos`; the lvt gates are repainted as `pmoslvt`
(`pfetlvt`), whose device line extracts `sky130_fd_pr__pfet_01v8_lvt`.
Source and drain rows carry one row of contacts with li over the
diffusion's width. Every NMOS sits 0.27 above the p+ VSS rail, every PMOS
0.27 below the n+ VDD rail, so each device has its tap beside it.

Spacings (um; rule names as in the pitch tables): S/D row at a diffusion's
end 0.285 (0.06 + cut 0.17 + 0.055; poly.7 0.25), between two gates 0.30
(0.28); n+ diffusion to n-well 0.34 (difftap.9); n-well over p+ diffusion
and over n+ tap 0.18 (difftap.8, 10); poly contact to diffusion 0.235 (licon.9 + psdm.5a), inset 0.10 in its
gate (licon.8a 0.08). Toward the side edges: diffusion 0.40 from the left
edge (the LVTN, gate + 0.18, and the NSDM/PSDM, diffusion + 0.125, of two
leaves back to back then stay 0.38 apart, lvtn.2, nsdm.1, psdm.1); poly
contact 0.255 from the right edge (the NPC, contact + 0.10, of two leaves
face to face then stays 0.27 apart, npc.2); the VDD rail's n+ tap 0.32 from
both side edges (n-well over it 0.18 in a leaf alone, and the NSDM of two
abutted taps 0.38 apart).

Magic extracts (`signoff extract signoff/scratch_opamp.toml CELL`, a scratch
configuration described under Checks run):

| leaf | device | model | w, um | l, um |
|---|---|---|---|---|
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

## The redrawn op-amp leaves

Leaves drawn from the schematics of the op-amp offset study (benches/probes/offset_redesign,
its README: each role's own leaves meet its offset line and every other row of the role on
schematics), one set a role, the same on both chips. The chips' op-amp cells still use
`opamp_half_n`, `opamp_half_p`, `opamp_bias` and `opamp_out` (the signed-off cells), and the
sizing's model describes those; a counts file with `ROLE_leaves redrawn` builds a role from
its set (below). They are library cells of
both sign-off configurations, so every run checks their DRC, LVS and extraction. Drawn with
the two-column helpers of `draw.tcl` and procs of each generator's own namespace; the two a3
generators share `leaf/opamp_a3_draw.tcl` (namespace `a3draw`), sourced after `draw.tcl`.

| leaf | role | pitch, um | gate area, um2 | gate / box | from the study's schematic |
|---|---|---|---|---|---|
| `opamp_la_half` | la | 12.40 x 63.88 | 458.5 | 57.9 % | la/chip_b/opamp_half_p.spice |
| `opamp_la_bias` | la | 75.47 x 12.505 | 460.4 | 48.8 % | la/chip_b/opamp_bias.spice |
| `opamp_la_out` | la | 3.06 x 16.88 | 24.0 | 46.5 % | la/chip_b/opamp_out.spice |
| `opamp_a12_half` | a12 | 21.32 x 33.085 | 474.0 | 67.2 % | a12/chip_a/opamp_half_n.spice, port PB named FB |
| `opamp_a12_bias` | a12 | 24.21 x 14.615 | 178.0 | 50.3 % | a12/chip_a/opamp_bias.spice |
| `opamp_a3_half` | a3 | 38.015 x 64.48 | 1 511.7 | 61.7 % | a3/chip_a/opamp_half_p.spice; the pair as five fingers of W 22, the fold sink W 1.62 (1.617 in the study, off the 0.005 um grid) |
| `opamp_a3_bias` | a3 | 23.80 x 60.02 | 787.9 | 55.2 % | a3/chip_a/opamp_bias.spice |

Pitch and gate area: the last lines each generator prints. a12 and a3 keep `opamp_out`.

### Tracks and pads of the redrawn halves

The halves keep the track protocol of "Half ports and tracks": the VSS rail on the bottom
edge, the VDD rail 0.18 under the top edge, each port's met1 pad under its met2 track(s), two
G tracks and two X tracks, tracks 0.45 apart or more (`check_tracks`).

| leaf | tracks, bottom up: port y |
|---|---|
| `opamp_la_half` | NB 10.00, CN 18.05, G1 36.00, G2 36.50, S 37.00, X1 37.50, X2 38.00, CP 53.65, TG 57.00, XM 60.00 |
| `opamp_a12_half` | XM 8.17, TG 8.90, CN 9.90, G1 12.50, G2 13.00, S 15.00, X1 21.50, X2 22.00, FB 25.005, CP 27.645 |
| `opamp_a3_half` | NB 3.00, TG 5.00, S 27.00, G1 27.50, G2 28.00, XM 45.00, CN 60.50, CP 62.00, X1 62.55, X2 63.05 |

| leaf | port (index) | pad: what it covers | x | y | tracks | via1 x |
|---|---|---|---|---|---|---|
| `opamp_la_half` | `G` (1) | M_in's two gate contacts and the bar between them (left edge) | 0.380 to 0.780 | 20.185 to 50.405 | G1, G2 | 0.58 |
| `opamp_la_half` | `X` (2) | met1 strap from M_nc's X row up to M_pc's X row (right lane) | 10.740 to 11.635 | 19.050 to 54.935 | X1, X2 | 11.19 |
| `opamp_la_half` | `XM` (3) | M_ld's gate contact (left edge) | 0.380 to 0.780 | 52.685 to 62.605 | XM | 0.58 |
| `opamp_la_half` | `S` (4) | met1 strap from M_in's S row up to M_tail's S row | 7.740 to 10.600 | 35.150 to 55.490 | S | 9.17 |
| `opamp_la_half` | `TG` (5) | M_tail's gate contact (right edge) | 11.775 to 12.175 | 55.525 to 59.445 | TG | 11.975 |
| `opamp_la_half` | `NB` (6) | the fold sink's gate contact, one finger over its four columns (left edge) | 0.380 to 0.780 | 1.095 to 19.015 | NB | 0.58 |
| `opamp_la_half` | `CP` (7) | M_pc's gate contact (right edge) | 11.775 to 12.175 | 52.685 to 54.605 | CP | 11.975 |
| `opamp_la_half` | `CN` (8) | M_nc's gate contact (right edge) | 11.775 to 12.175 | 17.095 to 19.015 | CN | 11.975 |
| `opamp_a12_half` | `G` (1) | the five poly contacts of M_in's fingers and the met1 bar joining them (left edge) | 0.225 to 0.625 | 11.285 to 24.405 | G1, G2 | 0.425 |
| `opamp_a12_half` | `X` (2) | met1 lane from M_nc's drain row up over M_in to M_pc's drain column | 19.600 to 20.555 | 10.350 to 27.305 | X1, X2 | 20.08 |
| `opamp_a12_half` | `XM` (3) | the sink's poly contact row | 10.460 to 10.860 | 8.010 to 8.330 | XM | 10.66 |
| `opamp_a12_half` | `S` (4) | met1 lane over M_in's three S rows (li on to M_tail's drain) | 0.765 to 2.765 | 10.960 to 22.040 | S | 1.765 |
| `opamp_a12_half` | `TG` (5) | M_tail's gate contact (left edge) | 0.225 to 0.625 | 8.445 to 10.365 | TG | 0.425 |
| `opamp_a12_half` | `FB` (6) | the fold sources' contact row, from the left edge (where PB's pad is in `opamp_half_n`) | 0.225 to 1.600 | 24.845 to 25.165 | FB | 0.425 |
| `opamp_a12_half` | `CP` (7) | M_pc's poly contact row | 18.565 to 20.485 | 27.485 to 27.805 | CP | 19.525 |
| `opamp_a12_half` | `CN` (8) | M_nc's gate contact (right edge) | 20.695 to 21.095 | 8.445 to 10.365 | CN | 20.895 |
| `opamp_a3_half` | `G` (1) | M_in's five gate contacts and the bar joining them (right of the pair) | 29.945 to 30.345 | 1.805 to 52.925 | G1, G2 | 30.145 |
| `opamp_a3_half` | `X` (2) | the X bar (M_nc's drain row to M_pc's) | 18.710 to 19.110 | 62.390 to 63.280 | X1, X2 | 18.91 |
| `opamp_a3_half` | `XM` (3) | M_ld's two gate contacts and the bar (right edge) | 37.390 to 37.790 | 29.895 to 60.115 | XM | 37.59 |
| `opamp_a3_half` | `S` (4) | M_in's S lane (its three S rows), down to the S bar | 18.925 to 29.665 | 0.880 to 42.960 | S | 24.295 |
| `opamp_a3_half` | `TG` (5) | M_tail's gate contact (right edge) | 37.390 to 37.790 | 1.205 to 9.125 | TG | 37.59 |
| `opamp_a3_half` | `NB` (6) | the fold sink's four finger contacts and the bar (left edge) | 0.225 to 0.625 | 1.095 to 57.615 | NB | 0.425 |
| `opamp_a3_half` | `CP` (7) | M_pc's gate contact (right edge) | 37.390 to 37.790 | 61.035 to 62.955 | CP | 37.59 |
| `opamp_a3_half` | `CN` (8) | M_nc's gate contact (left edge) | 0.225 to 0.625 | 58.535 to 62.955 | CN | 0.425 |

### Pads of the redrawn bias and output leaves

| leaf | port (index) | pad: what it covers | x | y |
|---|---|---|---|---|
| `opamp_la_bias` | `NB` (1) | M_nb's drain column at the right end of the top NB row | 73.525 to 73.925 | 5.110 to 5.510 |
| `opamp_la_bias` | `PB` (2) | the PB lane from M_pb1's drain to M_pb2's drain column | 74.125 to 74.525 | 3.100 to 3.500 |
| `opamp_la_bias` | `CN` (3) | M_cn1's drain column | 61.715 to 62.115 | 8.300 to 8.700 |
| `opamp_la_bias` | `CP` (4) | the CP lane from M_cp1's drain to M_cp2's drain column | 74.725 to 75.125 | 1.100 to 1.500 |
| `opamp_la_out` | `OUT` (1) | the right met1 lane over every OUT row | 1.420 to 2.295 | 2.060 to 13.640 |
| `opamp_la_out` | `GN` (2) | MN's two gate contacts and their bar (right edge) | 2.435 to 2.835 | 1.095 to 3.315 |
| `opamp_la_out` | `GP` (3) | MP's five gate contacts and their bar (right edge) | 2.435 to 2.835 | 4.485 to 15.605 |
| `opamp_a12_bias` | `NB` (1) | M_nb's drain column (the diode) | 4.935 to 5.335 | 3.400 to 3.800 |
| `opamp_a12_bias` | `PB` (2) | met1 strap over both PB columns, on to PB's column from M_pb2 | 0.400 to 18.600 | 4.200 to 4.600 |
| `opamp_a12_bias` | `CN` (3) | met1 from M_cn3's contact row across M_cn2's to CN's column from M_cn1 | 19.900 to 23.190 | 2.890 to 3.290 |
| `opamp_a12_bias` | `CP` (4) | the CP contact row (M_cp3's sheet and M_cp2's gate) | 15.200 to 15.600 | 4.870 to 5.270 |
| `opamp_a12_bias` | `FB` (5) | the FB li column from M_fb1's drain up to the FB contact row (the diode) | 10.085 to 10.485 | 6.300 to 6.700 |
| `opamp_a3_bias` | `NB` (1) | the fold-type stacks' contact bars (left edge) and M_nb's drain row | 0.225 to 0.625 | 1.095 to 57.945 |
| `opamp_a3_bias` | `PB` (2) | M_cn1's and M_pb2's gate contacts (right edge), M_pb2's PB row, the PB route from M_pb1 | 23.175 to 23.575 | 40.525 to 59.175 |
| `opamp_a3_bias` | `CN` (3) | M_cn3's two finger contacts and M_cn2's (right edge), M_cn2's CN row | 23.175 to 23.575 | 1.095 to 39.685 |
| `opamp_a3_bias` | `CP` (4) | M_cp2's and M_cp3's gate contacts, M_cp2's CP row, the CP route from M_cp1 | 17.665 to 18.065 | 40.200 to 58.745 |

### Drawing and checks

Long series stacks are narrow strips under one poly finger or sheet a gate net, joined end to
end in li, each gate its own device for LVS (which compares W and L). The kit's latch-up rules
forced tap columns: a p+ substrate tap beside the tall n+ stacks (LU.2, n+ within 15 um of a
p+ tap) and an n+ well tap beside long p+ pairs (LU.3). Fingered devices (a12's and a3's
pairs, la's output unit) are separate devices in the extracted netlist, which netgen merges
into the schematic's one device; the kit draws one mismatch a device, so fingers average as
one device of their total W (a3's study reran its pair as five W 22 instances: 0.294 mV
against 0.291).

| check | command | result |
|---|---|---|
| DRC, LVS and extraction of each leaf in both configurations | `make -j2 signoff-a signoff-b`, 2026-12-24, working tree of this change | drc 22 of 22, lvs 20 of 22 (the two `tool:` guard-ring rows), pex 22 of 22, in each run |
| Magic DRC of each leaf alone, and of scratch abutment cells (side by side, mirrored, in rows A B B A, stacked VSS to VSS and VDD to VDD) | scratch scripts of the drawing runs (not committed) | 0 errors in every cell; controls 0.5 um closer than the pitch fail |
| the generators write the committed layouts | each generator rerun on this tree, the `.mag` compared without its timestamp line | the same |

The tiler's pitch tables hold these leaves (oratrim/tile.tcl: oa_outline, oa_pads, oa_pad_vias,
oa_half_pads, oa_half_tracks, oa_ties), and the netlister builds a role's cell from them when its
counts file says `ROLE_leaves redrawn` (docs/opamp_topology.md, "Leaf sets"); the FB net of a12
has its own channel vertical. The dummies' met1 ties follow each half's own pads (la: the left
column NB, G, XM and the right column CN, CP, TG, each to its rail; a12: as `opamp_half_n`, the
S-G tie 0.50 high; a3: NB and CN to VSS, X to the VDD rail above it, TG, XM and CP up the right
edge to VDD, G and S by 0.50 straps to XM), and `oa_check_ties` checks each against the leaf's
own met1 (no other net within 0.14 um) in every tiling run. Not yet: slim dummies; no chip's
counts file names the redrawn sets.

| leaf | ties of a dummy half (oa_ties) | dummy nets {G X XM S TG NB/FB CP CN} |
|---|---|---|
| `opamp_la_half` | NB-VSS, CN-VSS, X-CN, TG-VDD, CP-TG, XM-VDD, G-XM, S-VDD | VDD VSS VDD VDD VDD VSS VDD VSS |
| `opamp_a12_half` | TG-VSS, G-TG, S-G (0.50), XM-VSS, CN-VSS, X-CN, FB-VDD, CP-VDD | VSS VSS VSS VSS VSS VDD VDD VSS |
| `opamp_a3_half` | NB-VSS, CN-NB, X-VDD, TG-XM, CP-XM, CP-VDD, G-XM (0.50), S-G (0.50) | VDD VDD VDD VDD VDD VSS VDD VSS |

The ties were checked by `oa_check_ties` (tclsh, every `tile-opamps` run, and
`tests/opamp_cells.test` oc-6.5) and by DRC and LVS of the tiled scratch cells
(build/tile_redrawn/REPORT.md, not committed).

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
| `opamp_out` | pass | pass | pass | pass | pass | fail |
| `mim_cap` | pass | pass | pass | pass | pass | pass |

"pass" is 0 errors in Magic (placed and flat) and "no violation" from
signoff's drc. The `plain` stacks of the op-amp leaves fail in both tools,
as the drawing says they must: the lower leaf's n-well and n+ tap reach its
top edge, where the upper leaf's p+ VSS rail begins (Magic: diff/tap.11,
diff/tap.3, diff/tap.10; KLayout: difftap.3). Rows of op-amp leaves stack
only mirrored in y, VDD to VDD or VSS to VSS. As a control of the method,
two wrong pairs went through the same Magic run once: a face pair of the
earlier one-column `opamp_half_n` overlapping by 0.37 um, and two `mim_cap`
0.48 um closer than the pitch; Magic found 34 and 2 errors in them (flat).
The folded-cascode halves' pairs, with the same names, are under
[checks of the halves](#checks-of-the-halves).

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

The op-amp and MIM leaves were run with `signoff run
signoff/scratch_opamp.toml --only drc,lvs,pex -v` (a scratch configuration
that included the chip A limits file and listed the earlier one-column
`opamp_half_n` and `opamp_half_p`, `opamp_out` and `mim_cap` from `leaf/`;
deleted afterwards; the halves' rows of that run are gone with those
leaves, the folded-cascode halves' are under
[checks of the halves](#checks-of-the-halves)):

| cell | drc | lvs | pex |
|---|---|---|---|
| `opamp_out` | pass: no violation | pass: 2 devices and 5 ports match | pass: 2.933 fF and 0 resistors of wiring |
| `mim_cap` | pass: no violation | pass: 1 devices and 2 ports match | pass: 13.68 fF and 0 resistors of wiring |

Areas reported by the same run (bounding box of the GDS, implants
included): 18.222 um2 (`opamp_out`) and 139.37 um2 (`mim_cap`).
