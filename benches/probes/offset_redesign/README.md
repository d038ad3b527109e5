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
| la | A | 108.56 (ff_hot) | 63.51 (ff_hot) | 0.016 (0.1) | 0.0021 (0.55) | 7.63 | **0.586** | 0.825 |
| la | B | 110.96 (ff_hot) | 63.56 (ff_hot) | 0.020 (0.1) | 0.0017 (0.55) | 7.50 | **0.399** | 0.495 |
| a12 | A | 104.45 (ss_cold) | 62.55 (sf_cold) | 0.0004 (0.089) | 0.0072 (1.0) | 6.56 | **0.250** | 0.306 |
| a12 | B | 106.36 (ss_cold) | 62.41 (sf_cold) | 0.0003 (0.095) | 0.0055 (1.0) | 7.91 | **0.156** | 0.183 |
| a3 | A | 88.24 (ff_hot) | 64.60 (ff_hot) | 0.034 (0.25) | 0.0008 (0.04) | 5.18 | **0.291** | 0.35 |
| a3 | B | 88.24 (ff_hot) | 64.60 (ff_hot) | 0.034 (0.25) | 0.0016 (0.04) | 5.18 | **0.291** | 0.35 |

Every row of every role is met on both chips. The five op-amps draw 33.6 uA at tt on chip A
(2 x 7.63 + 2 x 6.56 + 5.18) and 36.0 uA on chip B, under the block's 45 uA (against 45.74 uA
for the signed-off cells). The study's own runs with 200 samples (its `study.md` files) gave
0.261 (a12, A), 0.168 (a12, B) and 0.300 mV (a3): the 40-sample rows are not seed luck. The
margins are thin on chip B: a12 at 200 samples keeps 8 % to its line, and la's prediction by
the formula of architecture 2.6 (0.485 mV) keeps 2 % (la was not run at 200 samples).

## Areas: no chip closes

`tclsh benches/probes/offset_redesign/area.tcl` (gate areas of the schematics and two
estimates of the drawn area; its header gives the formula), 2026-12-24:

| role | chip | k | matched gate a side, um2: pair / fold / mirror | all gate, um2 | MIM units | drawn estimate, MIM beside the rows, um2 | with the MIM over the rows, um2 | area line an op-amp, um2 |
|---|---|---|---|---|---|---|---|---|
| la | A | 2 | 280 / 300 / 12 | 2 451 | 13 | 7 825 | 5 832 | 1 500 |
| la | B | 2 | 600 / 265 / 12 | 3 307 | 22 | 10 673 | 7 300 | 1 750 |
| a12 | A | 2 | 480 / 204 / 240 | 3 042 | 6 | 8 786 | 7 867 | 2 000 |
| a12 | B | 5 | 1 200 / 510 / 600 | 6 372 | 16 | 18 812 | 16 359 | 3 500 |
| a3 | A, B | 2 | 2 200 / 419 / 360 | 9 864 | 6 | 20 892 | 19 972 | 4 000 |

`tclsh benches/probes/offset_redesign/area.tcl -write` writes the last estimate into
`char/opamp_line_areas.tcl`, which `bin/oratrim size CHIP` uses for each op-amp whose drawn
cell misses its offset line (docs/budget.md). With it, `bin/oratrim size chip_a` projects the
block at 68 911 um2 and `bin/oratrim size chip_b` at 93 591 um2, against 40 000 um2: the
op-amps alone take about 47 400 um2 on chip A and 67 300 um2 on chip B. The largest overrun
is a3 on chip A (15 972 um2 over its line) and a12 on chip B (25 718 um2). With the study's
offsets in place of the signed-off ones, chip A's sigma RSS would be 1.59 mV (a hand
calculation: la 0.586 x 0.08564 x sqrt 2 x 3 = 0.213, a12 0.250 x sqrt 2 x 3 = 1.061, a3
0.291 x 2 = 0.582 mV, with the other lines as `bin/oratrim size chip_a` prints them), under
the 2.0 mV gate: the sigma budget closes, the area budget does not.

Moving lines between roles (architecture 2.6 allows up to 2.0 mV RSS) does not close it:
a3 at chip A's widest line (0.54 mV at the input) still takes about 8 400 um2, and at 4 000
um2 the least a3 reaches is 0.87 mV, or 0.55 mV with slim dummies and the MIM over the rows
(a3's `study.md`, table 4b, with that study's own area estimate, close to this one's). The estimate is not a layout: the prototype half of `layout/`
drew 276 um2 of gate in 1 316 um2, a factor of 4.8, where the estimate takes about 2 to 3.

## What each role's leaves change

| role | input pair | fold devices | mirror | bias leaf | counts, I_b |
|---|---|---|---|---|---|
| la | `pfet_01v8` (regular Vt) W 20, L 7 (A) or L 15 (B), one per half | fold sinks `nfet_01v8` W 2.08 (A) or 1.84 (B), four L 18 in series; cascode branch 0.32 (A), 0.16 (B) of the pair's current | `pfet_01v8` W 0.6 L 10 | NB diode the fold sinks' stack at W 1.6; tail, PB diode, M_cn1 lvt W 4 L 4 | A: k 2, m 4, c 13; B: k 2, m 4, c 22; I_b 0.2 uA |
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

The leaves drawn (the two-column helpers of `leaf/draw.tcl` now draw slots of their own
widths, fingered devices and series stacks: `layout/`), one leaf set per role in the
netlister and the tiler (today one half per input kind and one bias leaf for all), the FB
net of a12's bias leaf, the sizing's stated figures for the new leaves (its tables hold the
signed-off leaves' knee figures; the fold and mirror devices are now series stacks, whose
composite gm/ID the gm/ID tables do not give), slim dummies and the MIM over the rows; then
the extracted cells through the sign-off. And the area: at these lines neither chip fits
40 000 um2, which the architecture's area table did not foresee.

## Files

| file | what |
|---|---|
| `run.tcl` | the rows of each role and chip on the schematics, through `signoff sim` in a scratch copy of the repository under `build/probes/offset_redesign/ROLE` |
| `area.tcl` | gate areas and drawn estimates; with `-write`, `char/opamp_line_areas.tcl` |
| `ROLE/ib_uA.tcl` | the bias current of each chip's benches (`.param ib_uA`) |
| `ROLE/chip_X/*.spice` | the leaf schematics of the role on chip X and the cell netlist `opamp_ROLE.spice` (made by `bin/oratrim netlist-opamps` from the role's counts; a12's hand-edited for the FB net, as its first lines say) |
| `ROLE/study.md` | the study's report of that role |
| `layout/` | the two-column helpers' probe and the prototype half `proto_half_p` (DRC and LVS clean in `signoff`) |
