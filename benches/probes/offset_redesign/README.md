# Study: the op-amps redesigned for their offset lines, on schematics (repair of step 3, attempt 4)

A study of the offset rows' reach, not a sign-off run and not a drawn design: each op-amp
role gets its own leaf schematics (half, bias leaf, output unit where changed) sized for its
offset line, and the sign-off's own benches run on them at the five corners and over the 40
fixed-seed mismatch samples. The signed-off leaves and cells are unchanged; nothing here is
laid out. `layout/` holds the drawing helpers that the redrawn leaves will need and a
prototype half (its README).

## Rows on the schematics

`tclsh benches/probes/offset_redesign/run.tcl` (all three roles, both chips; about 3 min 20 s
on 8 cores), 2026-12-24, on the working tree of this commit:

| role | chip | gain, worst corner, dB | PM, worst, deg | input window, mV (row) | output window, mV (row) | supply at tt, uA | offset sigma, 40 samples, mV | line, mV |
|---|---|---|---|---|---|---|---|---|
| la | A | 110.96 (ff_hot) | 63.56 (ff_hot) | 0.020 (0.1) | 0.0017 (0.55) | 7.50 | **0.399** | 0.825 |
| la | B | 110.96 (ff_hot) | 63.56 (ff_hot) | 0.020 (0.1) | 0.0017 (0.55) | 7.50 | **0.399** | 0.495 |
| a12 | A | 104.45 (ss_cold) | 62.55 (sf_cold) | 0.0004 (0.089) | 0.0072 (1.0) | 6.56 | **0.250** | 0.306 |
| a12 | B | 106.36 (ss_cold) | 62.41 (sf_cold) | 0.0003 (0.095) | 0.0055 (1.0) | 7.91 | **0.156** | 0.183 |
| a3 | A | 88.24 (ff_hot) | 64.60 (ff_hot) | 0.034 (0.25) | 0.0008 (0.04) | 5.18 | **0.291** | 0.35 |
| a3 | B | 88.24 (ff_hot) | 64.60 (ff_hot) | 0.034 (0.25) | 0.0016 (0.04) | 5.18 | **0.291** | 0.35 |

Every row of every role is met on both chips. la runs the same leaves and counts on both chips
(the study's chip B set; its smaller chip A set, pair L 7 um, met chip A's line at 0.586 mV with
c 13: la/study.md). The five op-amps draw 33.3 uA at tt on chip A (2 x 7.50 + 2 x 6.56 + 5.18)
and 36.0 uA on chip B, under the block's 45 uA (against 45.74 uA
for the signed-off cells). The study's own runs with 200 samples (its `study.md` files) gave
0.261 (a12, A), 0.168 (a12, B) and 0.300 mV (a3): the 40-sample rows are not seed luck. The
margins are thin on chip B: a12 at 200 samples keeps 8 % to its line, and la's prediction by
the formula of architecture 2.6 (0.485 mV) keeps 2 % (la was not run at 200 samples).

## Areas: no chip closes

`tclsh benches/probes/offset_redesign/area.tcl` (gate areas of the schematics and three
estimates of the drawn area; its header gives the formulas; the last from the leaves drawn for
these schematics, leaf/opamp_ROLE_*), 2026-12-24:

| role | chip | k | matched gate a side, um2: pair / fold / mirror | all gate, um2 | MIM units | estimate, MIM beside the rows, um2 | the same, MIM over the rows, um2 | from the drawn leaves, MIM over the rows, um2 | area line an op-amp, um2 |
|---|---|---|---|---|---|---|---|---|---|
| la | A, B | 2 | 600 / 265 / 12 | 3 307 | 22 | 10 673 | 7 300 | 6 493 | 1 500 / 1 750 |
| a12 | A | 2 | 480 / 204 / 240 | 3 042 | 6 | 8 786 | 7 867 | 5 135 | 2 000 |
| a12 | B | 5 | 1 200 / 510 / 600 | 6 372 | 16 | 18 812 | 16 359 | 10 621 | 3 500 |
| a3 | A, B | 2 | 2 200 / 419 / 360 | 9 864 | 6 | 20 892 | 19 972 | 17 786 | 4 000 |

The drawn leaves (leaf/README.md) hold 46 to 67 % of their boxes as gate, so the estimate from
the devices' footprints was high for a12 and a3. Hand check of the la row from the leaves:
six halves of 12.40 x 63.88, the bias leaf 75.47 x 12.505 and four output units 3.06 x 16.88
sum to 5 903.0 um2, over the 22 MIM units' 3 066.1 um2, and 1.1 x 5 903.0 = 6 493 um2.

`tclsh benches/probes/offset_redesign/area.tcl -write` writes the estimate from the drawn
leaves into `char/opamp_line_areas.tcl`, which `bin/oratrim size CHIP` uses for each op-amp
whose signed-off cell misses its offset line (docs/budget.md). With it, `bin/oratrim size
chip_a` projects the block at 62 583 um2 and `bin/oratrim size chip_b` at 78 315 um2, against
40 000 um2: the op-amps alone take 41 042 um2 on chip A and 52 014 um2 on chip B. The largest
overrun is a3 on chip A (13 786 um2 over its line) and a12 on chip B (14 242 um2). With the
study's offsets in place of the signed-off ones, chip A's sigma RSS would be 1.59 mV (a hand
calculation: la 0.399 x 0.08564 x sqrt 2 x 3 = 0.145, a12 0.250 x sqrt 2 x 3 = 1.061, a3
0.291 x 2 = 0.582 mV, with the other lines as `bin/oratrim size chip_a` prints them), under
the 2.0 mV gate: the sigma budget closes, the area budget does not.

Moving lines between roles (architecture 2.6 allows up to 2.0 mV RSS) does not close it:
a3 at chip A's widest line (0.54 mV at the input) still takes about 8 400 um2, and at 4 000
um2 the least a3 reaches is 0.87 mV, or 0.55 mV with slim dummies and the MIM over the rows
(a3's `study.md`, table 4b, with that study's own area estimate).

## Cells tiled from the redrawn leaves

The netlister and the tiler build an op-amp from its role's redrawn leaf set when the counts
file says `ROLE_leaves redrawn` (docs/opamp_topology.md, "Leaf sets"; the sizing's counts files
do not, so `make` builds the signed-off cells unchanged). With the study's counts under the
scratch chip names rda and rdb (`tiled/README.md`, its commands and inputs):

| cell (chip A counts) | bounding box, um | area, um2 | DRC, LVS, extraction | worst PM, deg, extracted / schematic | offset sigma, 40 samples at tt, mV, extracted / schematic (line) |
|---|---|---|---|---|---|
| opamp_la | 211.35 x 93.27 | 19 712 | clean | 59.00 / 63.56 (ff_hot) | 0.459 / 0.399 (0.825) |
| opamp_a12 | 172.76 x 53.08 | 9 170 | clean | 57.32 / 62.55 (sf_cold) | 0.271 / 0.250 (0.306) |
| opamp_a3 | 272.13 x 129.88 | 35 344 | clean | 47.52 / 64.64 (ff_hot) | 0.352 / 0.295 (0.35) |

Chip B's a12 (k 5) tiles at 379.40 x 53.08 um, 20 139 um2, clean; rdb was not simulated. As
tiled today (full dummy halves, the Miller units beside the rows, the bias leaf in a row of its
own) the cells are 1.1 to 3 times the estimate from the drawn leaves that the budget uses. After
extraction gain, windows and supply hold within 1 dB and a few per cent, but the phase margin
falls 3 to 5 deg in la and a12 and 11 to 17 deg in a3 (the devices' diffusion areas and the
wiring capacitance, 2.7 pF in a3, not separated), so la, a12 and a3 each miss the 60 deg row at
one or more corners, and a3's offset comes out at 0.352 mV, over its 0.35 mV line by less than
the 40-sample standard error. The compensation (c, m, the cascodes) must be sized on the
extracted cells: the sizing's next step.

## What each role's leaves change

| role | input pair | fold devices | mirror | bias leaf | counts, I_b |
|---|---|---|---|---|---|
| la | `pfet_01v8` (regular Vt) W 20 L 15, one per half | fold sinks `nfet_01v8` W 1.84, four L 18 in series; cascode branch 0.16 of the pair's current | `pfet_01v8` W 0.6 L 10 | NB diode the fold sinks' stack at W 1.6; tail, PB diode, M_cn1 lvt W 4 L 4 | k 2, m 4, c 22, I_b 0.2 uA (both chips) |
| a12 | `nfet_01v8` W 100 L 2.4 | fold sources `pfet_01v8` W 1.5, four L 17 in series, on a new bias output FB; cascode branch about 0.34 of the pair's current | `nfet_01v8` W 1.2, five L 20 in series | new FB diode (the fold sources' stack at W 1, fed by an NB copy); CP stack `pfet_01v8` 2 x L 20 | A: k 2, m 5, c 6, I_b 0.33 uA; B: k 5, m 8, c 16, I_b 0.25 uA |
| a3 | `pfet_01v8_lvt` W 110 L 10, n-well on VDD | fold sinks `nfet_01v8`, long stacks with a short gate at the drain end; cascode branch 0.1 of the pair's current | `pfet_01v8` W 6, two L 15 in series | resized | k 2, m 2, c 6, I_b 0.15 uA (both chips) |

Each role's `study.md` has the device tables with their operating points, the offset
breakdown against the formula of architecture 2.6, the phase-margin reasoning and the log of
every sizing tried (16 for la, 24 for a3, and a12's).

## Findings

- lvt is forced only in a3's pair: a regular `pfet_01v8` needs 0.94 to 1.10 V of V_SG at
  sf_cold and ss_cold, which with a3's input at 0.60 V leaves no room under 1.62 V. la's input
  near 0.3 V takes a regular-Vt pair (A about 8.2 against 12 to 16 mV um for lvt), and its
  higher V_T at hot leaves the fold node room: the lvt pair's fs_hot input window (0.21 mV
  against 0.1 in a first scratch run) becomes 0.0008 mV. a3's lvt pair moves its n-well to VDD
  for the same room at hot (body effect).
- The kit's mismatch model draws one V_T shift per instance whatever its `m`: a W 12 L 8
  device with m = 4 matched like one W 12 L 8 (la's study, 60 seeds). A matched device must be
  written as one instance of its full size, or as separate instances; the extracted netlist
  of a drawn finger array is the latter.
- Phase margin ties the Miller capacitor and the mirror to the pair: the pair's drain-to-gate
  capacitance (about 1 fF per um2 of gate in weak inversion) feeds current forward past the
  first stage, a lag of about atan(C_dg of a side / C_c) at the unity-gain frequency, so a
  larger pair needs a larger C_c; the mirror's gate area on X1 and the fold node add their own
  (la's and a12's `study.md`).
- lvt mismatch is worse at short L and wide W (scratch runs of 60 seeds: 16.4 mV um at W 48
  L 4.5, 15.4 at W 60 L 2, 12.1 to 12.9 at L 8 to 20), and a narrow nfet (W 0.6) is 6.5 mV um
  against 4.2 to 5.4 for W 2 and wider; the committed table (char/mos_mismatch.csv) has none
  of these sizes, so the sizing's pooled coefficient mispredicts them.
- The dummy halves are full copies of a half: at k = 2 two of six halves, 632 um2 of gate in
  la (A), 948 in a12 (A), 3 023 in a3. Slim edge dummies are the largest single saving.

## What is left before these can be signed off

| step | what | where |
|---|---|---|
| 1 | done: the leaves drawn from these schematics, one set per role (`opamp_la_half`, `opamp_la_bias`, `opamp_la_out`, `opamp_a12_half`, `opamp_a12_bias`, `opamp_a3_half`, `opamp_a3_bias`), DRC, LVS and extraction clean as library cells of both sign-off configurations | `leaf/`, leaf/README.md |
| 2 | done: one leaf set per role in the netlister and the tiler, chosen by the counts key `ROLE_leaves redrawn`, a12's FB net and channel vertical, dummy ties for the new halves (`oa_check_ties`); still to do: slim edge dummies, the MIM over the rows, the compensation sized on the extracted cells (section "Cells tiled from the redrawn leaves") | `oratrim/netlist.tcl`, `oratrim/tile.tcl` (pitch tables `oa_outline`, `oa_half_pads`, `oa_half_tracks`, `oa_ties`) |
| 3 | the sizing's model of the new leaves: its device table per role, the stated figures of each role's bias leaf and folded stage at the I_b grid (knee gds/ID, capacitances at F and X1, copy ratios, V(SCN) and V(SCP)) from an operating-point deck of the new leaves, the composite gm/ID of the series stacks (the gm/ID tables stop at L 20 um), the copy ratios of the fold devices against their diodes (s of 0.1 to 0.34) | `oratrim/opamp.tcl` (`leaf_devices`, `bias_leaf_nodes`, `currents`, `offset_terms`), `tests/cases/opamp/bias_leaf_op.sp` |
| 4 | mismatch coefficients at the new sizes (the committed table has W 2/1, 10/10, 20/20, 4/20 um only) | `char/mos_mismatch.sp`, `oratrim::mismatch` |
| 5 | the extracted cells through the sign-off, the offset rows off `signoff/pending`, `make check-offset` on the new predictions | `signoff/tsense_*.toml` |
| 6 | the area: at these lines neither chip fits 40 000 um2 (finding S3-2), which the architecture's area table did not foresee | architecture 2.6 |

## Files

| file | what |
|---|---|
| `run.tcl` | the rows of each role and chip on the schematics, through `signoff sim` in a scratch copy of the repository under `build/probes/offset_redesign/ROLE` |
| `area.tcl` | gate areas and drawn estimates; with `-write`, `char/opamp_line_areas.tcl` |
| `ROLE/ib_uA.tcl` | the bias current of each chip's benches (`.param ib_uA`) |
| `ROLE/chip_X/*.spice` | the leaf schematics of the role on chip X and the cell netlist `opamp_ROLE.spice` (made by `bin/oratrim netlist-opamps` from the role's counts; a12's hand-edited for the FB net, as its first lines say) |
| `ROLE/study.md` | the study's report of that role |
| `tiled/` | the op-amp cells tiled from the redrawn leaves under scratch chip names: counts files, scratch configurations, deck copies and the report of their DRC, LVS, extraction and extracted runs |
| `layout/` | the two-column helpers' probe and the prototype half `proto_half_p` (DRC and LVS clean in `signoff`) |

The leaves drawn from these schematics are in `leaf/` (leaf/README.md, section "The redrawn op-amp leaves"). Two differ from the study's schematics in a size: a3's fold-sink width, 1.617 um in the study, is drawn 1.62 um (the 0.005 um grid); a3's pair W 110 is drawn as five fingers of W 22, which the study reran once (`run.tcl a3` with five W 22 instances in the schematic: 0.294 mV against 0.291, every other row still met; the study's schematic here keeps one W 110 instance).
