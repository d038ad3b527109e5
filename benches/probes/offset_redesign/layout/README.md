# Probe: two-column helpers for the offset redesign (repair of step 3)

A capability probe, not a signed-off leaf. The op-amp halves must be redrawn
with large matched devices of unequal shapes (`benches/probes/long_leaves`,
"What the probe showed"); their sizes are still being chosen, so this folder
extends the two-column helpers of `leaf/draw.tcl` and proves them on one
prototype leaf, `proto_half_p`, with the ports of `opamp_half_p`.

## New and changed helpers (`leaf/draw.tcl`, section "two-column leaves")

| proc | what it does | new or changed |
|---|---|---|
| `p_or` | a pitch-table value, or a fallback key's | new |
| `fingers` | column items of a device as N fingers sharing rows: row S0, gate DEV1, row D0, gate DEV2, row S1, ... | new |
| `series` | column items of a series stack of N gates: gate DEV1, bare DEV_1, gate DEV2, ... | new |
| `gate_names` | DEV1 .. DEVN, the gates of a fingered or stacked device, for the gate table | new |
| `twocol_xs` | slots of their own widths: `w_L`, `w_R` of the pitch table, else `w` for both | changed |
| `twocol_span` | a column's diffusion span: `w_NAME` wide (e.g. `w_nL`), else its slot's width, against the slot's outer edge (the poly-contact side) | new |
| `twocol_columns` | paints each column over its own span; each column's dict carries `dx`, its span; takes the pitch table (`cut_in` from it) | changed |
| `twocol_finger` | one gate finger, poly ending `gate_ext` past its own column (or past the far slot for a gate over both slots); returns its pad, not grown | new (was the body of `twocol_gate`) |
| `twocol_gate_bar` | the fingers of one device (a list of gates: fingers or a series stack), their pads joined by a met1 bar along the poly-contact column | new |
| `twocol_gate` | `twocol_gate_bar`, grown to the port's tracks and labelled: one port pad per device | changed |
| `twocol_gate_both` | a device with gates in both slots, contacts on both edges: a bar on each edge and a met1 crossbar at the port's first track | new |
| `twocol_gates` | the gate table: the gate field may be a list; side `both` with column `{left right}` calls `twocol_gate_both`; lvt marks over each column's own span | changed |
| `row_strap` | a met1 strap over several contact rows of one net, an mcon on each kept within that row's column | new (was the body of `row_pad`) |
| `row_pad` | `row_strap`, grown to its tracks and labelled | changed |
| `twocol_lane` | a strap's x span: `padL`/`padR`, or `{padL K N}`, lane K of N equal lanes `m1_gap` apart, cut to the spans of the strap's columns; fails under 0.29 um (one mcon and its met1) | new |
| `twocol_rail_li`, `twocol_li_up`, `twocol_li_across` | li over each column's own span (`li_up`: over the narrower of the two) | changed |
| `twocol_wiring` | a third, optional table of straps for internal nets `{at {column row ...}}`; pads take a lane | changed |

The existing leaves use none of the new keys, and draw the same layout with
the new procs:

| check | command | result |
|---|---|---|
| regenerate every leaf whose generator sources `draw.tcl` | `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/G.tcl` for G in pnp_unit guard_ring res_finger opamp_half_n opamp_half_p opamp_bias opamp_out mim_cap | 9 `.mag` files rewritten |
| what changed | `git diff --stat -- 'leaf/*.mag'` | 9 files, 1 line each: Magic's `timestamp` line |
| what changed apart from the timestamp | `git diff -I '^timestamp ' --stat -- 'leaf/*.mag'` | nothing |

## The prototype `proto_half_p`

Generator `proto_half_p.tcl` (writes `build/proto/proto_half_p.mag`),
schematic `proto_half_p.spice` (by hand, kit pin order d g s b),
`.subckt proto_half_p G X XM S TG NB CP CN VDD VSS`.

| device | kit device | W, um | L, um | drawn as | d g s b | column (slot) |
|---|---|---|---|---|---|---|
| M_in | `pfet_01v8` | 24 | 6 | 2 fingers of W 12 sharing the F row (S F S) | F G S S | `sL` (L), in the S-well |
| M_tail | `pfet_01v8_lvt` | 2 | 2 | one gate | S TG VDD VDD | `pL` (L), W 2 of the 12 um slot |
| M_bot, left stack | `nfet_01v8` | 1 | 36 | two L 18 gates in series (`series`) | F NB VSS VSS | `nL` (L), W 1 |
| M_bot, right stack | `nfet_01v8` | 1 | 36 | the same, in parallel | F NB VSS VSS | `nR` (R), W 1 |
| M_nc | `nfet_01v8` | 2 | 2 | one gate | X CN F VSS | `nRc` (R), W 2 |
| M_pc | `pfet_01v8_lvt` | 2 | 2 | one gate | X CP H VDD | `pRc` (R), W 2 |
| M_ld | `pfet_01v8` | 6 | 8 | one gate | H XM VDD VDD | `pR` (R), the 6 um slot |

| figure | value | made by |
|---|---|---|
| abutment box | 19.995 x 65.805 um = 1315.8 um2 | the generator's last lines |
| extent in the GDS | 20.245 x 65.930 um = 1334.8 um2 (the VSS rail's p+ implant, 0.125 past the edges) | `signoff run build/proto/proto.toml --only drc,lvs`: `proto_half_p.area_um2=1334.8` |
| gate area | 276.0 um2 (M_in 144, M_bot 72, M_ld 48, M_tail, M_nc, M_pc 4 each) | the generator; the same from the 10 devices of signoff's extracted `build/signoff/proto/cells/proto_half_p/flat.spice` |
| gate area / abutment box | 21.0 % (20.7 % of the GDS extent) | the generator |
| bottom band, y 0 to 37.995 (rail, both M_bot stacks) | 759.7 um2 holding 72 um2 of gate: 9.5 % | arithmetic on the generator's ys |
| the rest, y 37.995 to 65.805 | 556.1 um2 holding 204 um2: 36.7 % | the same |

Ports (met1 pads, um from the lower left corner; via1 x is the pad's
centre, as in `leaf/README.md`, "Half ports and tracks"); the `t_*` rows
pass `check_tracks` at `track_pitch` 0.45:

| port (index) | pad: what it covers | x | y | track(s), y | via1 x |
|---|---|---|---|---|---|
| `G` (1) | M_in's two gate contacts and the bar between (left edge) | 0.380 to 0.780 | 38.500 to 50.720 | G1 44.00, G2 44.50 | 0.58 |
| `X` (2) | M_nc's and M_pc's X rows (li between) | 17.335 to 19.230 | 40.205 to 53.735 | X1 46.00, X2 46.50 | 18.28 |
| `XM` (3) | M_ld's gate contact (right edge) | 19.370 to 19.770 | 56.610 to 64.530 | XM 59.00 | 19.57 |
| `S` (4) | both S rows of M_in, right lane of the left slot | 6.935 to 12.810 | 38.175 to 51.050 | S 45.00 | 9.873 |
| `TG` (5) | M_tail's gate contact (left edge) | 0.380 to 0.780 | 62.610 to 64.530 | TG 63.50 | 0.58 |
| `NB` (6) | the left stack's two gate contacts and the bar (left edge); a bar on the right edge and a crossbar at 18.84 to 19.16 join the right stack | 0.380 to 0.780 | 1.095 to 37.315 | NB 19.00 | 0.58 |
| `CP` (7) | M_pc's gate contact (right edge) | 19.370 to 19.770 | 53.770 to 55.690 | CP 55.00 | 19.57 |
| `CN` (8) | M_nc's gate contact (right edge) | 19.370 to 19.770 | 38.250 to 40.170 | CN 39.40 | 19.57 |
| `VDD` (9) | rail, full width | 0 to 19.995 | 65.125 to 65.625 | - | - |
| `VSS` (10) | rail, full width | 0 to 19.995 | 0 to 0.500 | - | - |

Checks (runs of this working tree, not committed):

| check | command | result |
|---|---|---|
| Magic DRC alone, full rules | `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc benches/probes/offset_redesign/layout/drc_alone.tcl` | `drc_errors = 0` |
| sign-off DRC (kit KLayout deck and Magic) and LVS | `signoff run build/proto/proto.toml --only drc,lvs -v` | `PASS lvs 1 of 1 items passed` (`pass proto_half_p: 9 devices and 10 ports match`); `PASS drc 1 of 1 items passed` (`pass proto_half_p: no violation`; notes: density rules run only on cells with density = true, antenna rules are not run); `SIGNOFF PARTIAL proto (not signed off): 2 passed; not run: lock, pex, lef, spec, rebuilt, goals, faults` |
| LVS compares sizes | the same run on a copy of the schematic with M_in w=10 and one M_bot gate l=17 | `FAIL lvs`: `xmin is pfet_01v8 W=20 L=6 in the schematic and W=24 L=6 in the layout; xmbotr2 is nfet_01v8 W=1 L=17 in the schematic and W=1 L=18 in the layout` (the copy was deleted) |

`build/proto/proto.toml`, the scratch configuration (build/ is not kept in
git; write it again to repeat the run):

    kind = "analog"
    kit = "sky130"
    [library]
    cells = ["proto_half_p"]
    layout = "build/proto/{cell}.mag"
    schematic = "benches/probes/offset_redesign/layout/{cell}.spice"

Not run: antenna rules (signoff runs none; the L 18 um gates hang on long met1
bars), parasitic extraction, any simulation of the prototype (no mismatch
run: its sizes are examples, not the sizing's choice), and the tiler on it.

## Reasoning

Slots and columns. The half keeps its two slots, L and R, with the poly
contacts on the leaf's outer edges; a slot is now as wide as its widest
device, and a narrower column sits against the slot's outer edge, so every
gate's contact stays `pc_diff` from its diffusion and a gate over both slots
runs, as before, to the far slot's outer edge. A column is still one
rectangle of one width: devices of different widths in one slot are
separate columns, `diff_gap` (0.27, difftap.3) apart, joined by li where
their rows meet (F from the W 1 stack to M_nc; H from M_pc to M_ld).

Fingers and stacks. A fingered device is one column with rows S, gate, D,
gate, S, ...; a series stack has bare rows between its gates. Both give the
gate table a list of gates; their contacts, all in the one contact column,
are joined by a met1 bar into one pad, grown to the port's tracks like any
other. Rows of one net that are not adjacent (M_in's two S rows; its F row
and the n+ F rows below, across M_in's lower S row) are joined by met1
straps in lanes of the slot's pad span, each strap with mcons only on its
own rows; the S strap is the S port.

The bottom stacks. With the two stacks under one poly finger across both
slots, as `opamp_half_n` and `opamp_half_p` share theirs, Magic's DRC found
6 LU.2 errors ("N-diff distance to P-tap must be < 15.0um"): the stacks
reach 37.7 um above the VSS rail, the only substrate tap. A p+ tap column
between the stacks, on the VSS rail, needs the field free of poly, so each
stack has its own gates with contacts on its own edge (`twocol_gate_both`),
and a met1 crossbar at the NB track joins the two bars; the tap column stops
`li_gap` (0.17, li.3) under the li that joins the two F rows across.

Area. A fifth of the box is gate. The bottom band is the waste: two W 1 um
stacks in columns 36.9 um tall in a 20 um wide leaf, 9.5 % gate, against 36.7 % above
it. The flat VDD well costs too: it starts 1.27 um (nwell.2a) above the
S-well across the whole width, so the right slot's p+ devices start 13.0 um
above M_nc with nothing between.

## What is left for the real leaves

| item | why |
|---|---|
| choose the sizes, then the arrangement | this prototype's sizes are examples, not the sizing's choice; the offset benches have not run on them |
| put the long narrow stacks side by side (a third slot, or several columns per slot with x offsets) | the two-slot form leaves 16 um x 37 um empty beside two W 1 stacks |
| an L-shaped VDD well (the right slot's well lower, 1.27 um clear of the S-well in x) | about 9 um of height here, for about 1.1 um more gap between the slots |
| the n half (`opamp_half_n`) in the same form | only the p half was prototyped |
| `oratrim/tile.tcl`: `oa_outline` (19.995 x 65.805 here, against 5.995 x 14.105), `oa_half_pads` (the pads and via1 x above), `oa_half_tracks` (the t_* rows above) | the tiler checks each leaf against these tables before it places anything; the new leaf's numbers must go in, and its row heights and channel plan follow |
| `docs/opamp_topology.md`, `leaf/README.md` tables, `signoff/tsense_a.toml` | the devices, ports and pads of the new leaves |
| antenna check | signoff runs none; the long gates and bars need one before tape-out |
