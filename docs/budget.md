# Error and area budget of each chip

`bin/oratrim size CHIP ?COUNTS_FILE?` (oratrim::budget) prints every sigma line of
the architecture's table of error budgets (section 2.6) at the chip's own gain, their
RSS against the 2.0 mV gate, the systematic column against 1 mV, and the area of every
sub-block against its line of the area table. It fails above the gate, naming the
largest line, with the lines of op-amp roles pending their redrawn leaves taken at their own
lines; `make` builds `build/CHIP/budget.txt` from it, so the build fails there too. An op-amp
whose drawn cell misses its offset line enters the area rows at the area of a design that
meets it (`char/opamp_line_areas.tcl`, section "Op-amps at their lines").

## Sigma lines (mV, output-referred, 25 C, tt)

Made by `bin/oratrim size chip_a tests/cases/budget/opamps_a_lines.tcl` and
`bin/oratrim size chip_b tests/cases/budget/opamps_b_lines.tcl`, 2026-12-24, on the
working tree of commit e825487 with this change, the layouts of `build/CHIP/mag`.
The two counts files are test cases: today's counts with the op-amps' offset keys set
to the input lines of architecture 2.6 (la 0.8257 / 0.4954, a12 0.3064 / 0.1838, a3
0.35 mV): what the budget gives once the op-amps meet their lines.

## Today's build

| line | chip A | chip B |
|---|---|---|
| log-amp op-amp offsets (predicted 7.3121 mV at the input) | 2.6568 | 4.4281 |
| A1, A2 offsets (predicted 4.8347 mV) | 20.5119 | 34.1865 |
| A3 offset (predicted 7.3121 mV) | 14.6242 | 14.6242 |
| RSS of every line (gate 2.0) | 25.3514, not met | 37.4641, not met |
| RSS with la, a12 and a3 at their own lines (what the gate judges) | 1.8167, met | 1.9068, met |
| projected block (limit 40 000 um2), the op-amps at their lines | 62 583, over | 78 315, over |

Made by `bin/oratrim size chip_a` and `chip_b` on the working tree of this change,
2026-12-24 (the sigma lines as `make all` printed them at commit 8b374b5). The op-amp roles
of both chips are pending their redrawn leaves (`oratrim::opamp::offset_pending`;
docs/opamp_sizing.md, "Op-amp offset"): their rows stand binding on `signoff/pending`, and the
gate takes each of their lines at the line's own value so that every other line still closes
it. The printed `sigma_rss_mV` and `budget_closes = no: ...` keep the true figure. The block
was 38 083 and 42 843 um2 with the drawn op-amp cells, which miss their lines.

| line | chip A line | chip A printed | source | chip B line | chip B printed | source |
|---|---|---|---|---|---|---|
| PNP I_S and R_1:R_2 (sensing core) | 0.21 | 0.2010 | measured: 0.067 mV of Delta V_EB x 3 | 0.46 | 0.3950 | measured: 0.079 mV x 5 |
| mirror copy error and mismatch | 0.5 | 0.5000 | line | 0.6 | 0.6000 | line |
| log-amp op-amp offsets | 0.3 | 0.3000 | predicted (test case) | 0.3 | 0.3000 | predicted (test case) |
| A1, A2 offsets | 1.3 | 1.2999 | predicted (test case) | 1.3 | 1.2997 | predicted (test case) |
| A3 offset | 0.7 | 0.7000 | predicted (test case) | 0.7 | 0.7000 | predicted (test case) |
| R2/R3 mismatch x V_cm | 0.7 | 0.7000 | line | 0.7 | 0.7000 | line |
| gain-resistor mismatch | 0.5 | 0.5000 | line | 0.6 | 0.6000 | line |
| RSS (gate 2.0) | 1.8177 | 1.8167, met | | 1.9214 | 1.9066, met | |
| systematic sum (limit 1.0) | | 1.00, met | lines 0.4 + 0.3 + 0.3 | | 1.00, met | lines |

Without a measured figure the core line is the prediction from the sizes: chip A
0.1178 (PNP I_S) and 0.1978 (R_1:R_2) in RSS, 0.2302 mV; chip B 0.1963 and 0.3161,
0.3721 mV (the lines that `bin/oratrim size CHIP` prints first, `sigma_pnp_mV` and `sigma_rr_mV`).

## Areas (um2)

Same runs as "Sigma lines" (`bin/oratrim size CHIP tests/cases/budget/opamps_X_lines.tcl`),
remade 2026-12-24 on the working tree of this change. Drawn areas are bounding boxes; the
mirrors use `pfet_01v8`'s pair coefficient from `char/mos_mismatch.csv` (8.8 mV um, printed
by the run); the op-amps, whose drawn cells miss their offset lines, enter at the area of a
design that meets them (next section).

| sub-block | chip A line | chip A printed | source | chip B line | chip B printed | source |
|---|---|---|---|---|---|---|
| sensing core (cell `core`) | 10 500 | 10 379 | drawn | 12 000 | 14 236, warning | drawn |
| two log-amp op-amps (2 x `opamp_la`) | 3 000 | 12 986, warning | at its line, 2 x 6 493 (signed-off cell: 3 398 each) | 3 500 | 12 986, warning | at its line, 2 x 6 493 |
| A1, A2 (2 x `opamp_a12`) | 4 000 | 10 270, warning | at its line, 2 x 5 135 (signed-off cell: 2 606 each) | 7 000 | 21 242, warning | at its line, 2 x 10 621 |
| A3 (`opamp_a3`) | 4 000 | 17 786, warning | at its line (signed-off cell: 4 535) | 4 000 | 17 786, warning | at its line |
| IA resistors, `res_high_po` | 4 000 | 3 132 | projected: 4 x 749 + 15 x 9.06 | 4 200 | 3 744 | projected: 4 x 749 + 15 x 49.8 |
| mirrors, bias cell, divider, mux, switches, logic | 4 000 | 3 530 | mirrors projected (4 x 132) + 3 000 line | 5 000 | 4 021 | mirrors projected (4 x 255) + 3 000 line |
| routing and guard rings | 4 500 | 4 500 | line | 4 300 | 4 300 | line |
| whole block (limit 40 000) | | 62 583, over | projected | | 78 315, over | projected |

Neither chip closes both budgets: `budget_closes = no: area 62583 um2 is over the 40000 um2
limit; largest overrun a3, 13786 um2 over its line` (chip A) and `... area 78315 um2 ...;
largest overrun a12, 14242 um2 over its line` (chip B). The sigma gate closes on both at
these offsets (1.8167 and 1.9066 mV). An area over its line is a warning, not a failure,
until the top cell (`tsense_a`, `tsense_b`) is drawn; from then on its bounding box is the
block's area and over 40 000 um2 fails. This is the finding S3-2 of the review table: the
area table of architecture 2.6 cannot hold op-amps that meet the offset lines.

## Op-amps at their lines

`char/opamp_line_areas.tcl` (written by `tclsh benches/probes/offset_redesign/area.tcl
-write`; its header says so) holds, per chip and role, the estimated area of one op-amp
sized to meet its offset line on schematics (attempt 4 of the repair of step 3,
benches/probes/offset_redesign/README.md), from the leaves drawn for it (leaf/opamp_ROLE_*):
1.1 x max(the abutment boxes of its halves, bias leaf and output units summed, c x 11.48 x
12.14 um2), the Miller units over the device rows, 1.1 for the channel and straps.
`oratrim::budget` reads it in the spec loader's safe child interpreter (`read_line_areas`: a
garbled file, an unknown role, an area that is not a positive number or an entry without its
run fails) and uses it for each role that `offset_pending` lists; a role whose signed-off cell
meets its line keeps the cell's area.

| role | chip A, um2 | chip B, um2 | instances | gate area of the schematics, A / B, um2 |
|---|---|---|---|---|
| la | 6 493 | 6 493 | 6 halves, bias, 4 output units, 22 MIM units | 3 307 |
| a12 | 5 135 | 10 621 | 6 (A) or 13 (B) halves, bias, 5 or 8 `opamp_out`, 6 or 16 MIM units | 3 042 / 6 372 |
| a3 | 17 786 | 17 786 | 6 halves, bias, 2 `opamp_out`, 6 MIM units | 9 864 |

Hand check of one figure (la): six `opamp_la_half` of 12.40 x 63.88 = 792.11 um2, one
`opamp_la_bias` of 75.47 x 12.505 = 943.75, four `opamp_la_out` of 3.06 x 16.88 = 51.65: 5 903.0
um2, over the 22 MIM units' 22 x 139.37 = 3 066.1; 1.1 x 5 903.0 = 6 493 um2, as printed
(`tests/study_area.test`). The cells are not tiled from these leaves yet, so the figure is an
estimate: the channel's share (1.1) and the dummies as full halves are the tiler's of today.

## Output-referring

Every line is at V_det at the chip's gain A (3 or 5), the third review's DR-13: a line on
Delta V_EB grows by 5/3 from chip A to chip B.

| line | figure that enters | factor to V_det |
|---|---|---|
| sensing core | sigma of Delta V_EB (measured), or the PNP I_S and R_1:R_2 predictions already at V_det | x A |
| mirror | a measured sigma of Delta V_EB | x A |
| log-amp op-amps | input-referred offset sigma of one op-amp (`la_offset_mV`) | x (V_T/V_bias) x sqrt 2 x A |
| A1, A2 | input-referred offset sigma of one op-amp (`a12_offset_mV`) | x sqrt 2 x A |
| A3 | input-referred offset sigma (`a3_offset_mV`) | x 2 |
| R2/R3, gain resistors | sigma at V_det | x 1 |

The log-amp op-amp's offset only moves its branch current, so it reaches Delta V_EB
compressed by V_T/V_bias (25.693 / 300 = 0.08564 at 25 C and V_bias 0.3 V, from the
sizes); two op-amps add in RSS (sqrt 2). A1 and A2 each carry the full gain. A3's
offset sees its noise gain, 1 + R3/R2 = 2, not A. Hand check (`tests/budget.test`,
case budget-2.1): 0.8257 mV x 0.08564 x 1.41421 x 3 = 0.3000 mV.

## Measured, predicted, line

- Measured (`char/measured_sigma.tcl`, chip -> line -> {value_mV what run}, read in the
  spec loader's safe child interpreter; a garbled file, an unknown line, a value that is
  not a positive number, or a figure without its run fails): the sensing core's sigma
  of Delta V_EB, 0.067 mV on chip A and 0.079 mV on chip B, 40 fixed-seed samples, rows
  core_dvbe_sigma of `make check` on commit fec4a66 (review table, section "Project-own
  rows"). Architecture 2.6 quotes 0.07 mV and 0.092 mV; no run in the repository
  records 0.092 mV, and the core's finger and unit counts have not changed since
  fec4a66 (chip B: R_1 17 fingers, R_2 10 strings of 11, 4 PNP units a branch), so the
  file holds the recorded figures. A measured figure replaces the prediction and the
  printed line names its run.
- Predicted: the core from the sizes (oratrim::size), the three op-amp roles from the
  keys `ROLE_offset_mV` of `build/CHIP/opamps.tcl` (the op-amp sizing's predicted
  input-referred sigma at tt). A missing key, file or a garbled file fails, naming it.
  `bin/oratrim size CHIP COUNTS_FILE` reads another counts file.
- Line: the mirrors and the instrumentation amplifier's resistors are not built; their
  lines stand. The systematic column (PNP excess 0.4, mirror 0.3, R2/R3 0.3 mV) is
  printed from the table's lines, summed against 1 mV.

## Area projections

- IA resistors, `res_high_po` at 2.06 %/sqrt(W L in um2) (architecture 2.3, DR-16).
  R2/R3: the common-mode error is V_cm sigma_R one to one, so sigma_R = 0.7 mV / 0.93 V
  = 0.0753 % a resistor, W L = (2.06 / 0.0753)^2 = 749 um2, four resistors (R2, R3 of
  both halves) 2 996 um2. Gain resistors: the line over V_det at 25 C (chip A
  0.5 / 191.53 = 0.261 %, chip B 0.6 / 356.17 = 0.168 %) is shared in RSS by R3:R2
  (already 0.0753 % from the sizing above) and R1:R0, which keeps sqrt(0.261^2 -
  0.0753^2) = 0.250 % (chip B 0.151 %). The first-stage string 5 + 1 + 3 + 1 + 5 units
  gives R1 = 5, R0 = 5 units at gain 3 and R1 = 6, R0 = 3 at gain 5; with G1 = 1 + 2 R1/R0
  and a unit's sigma s, sigma(G1)/G1 = (R1/R0) s sqrt(2/n_R1 + 4/n_R0) / G1, so a unit
  needs s = 0.685 % (chip A, 9.06 um2) or 0.292 % (chip B, 49.8 um2), and the string
  is 15 units. These are resistor body areas, not drawn footprints.
- Mirrors, `pfet_01v8` at gm/ID 6 /V (DR-14): the line over A V_T sqrt 2 is one mirror's
  copy sigma (chip A 0.5 / (3 x 25.693 x 1.41421) = 0.459 %, chip B 0.330 %); a pair's
  current sigma is gm/ID x A_VT / sqrt(W L), so each of the four matched devices (M_p
  and M_m of both branches) needs W L = (6 x A_VT / sigma)^2: 124 um2 at 8.5 mV um,
  132 um2 at 8.8 mV um (chip A). The pair coefficient comes from oratrim::mismatch and
  `char/mos_mismatch.csv` when that stage is present, otherwise from the architecture's
  8.5 mV um; the printed line names which.
- The area table holds the mirrors in one row with the bias cell, divider, mux,
  switches and logic. The tool gives the rest of that row 3 000 um2, the line that held
  everything small before the mirrors joined the row (third review, DR-14), and
  projects the mirrors on top; the row's own line (4 000 / 5 000 um2) is the limit.
  Routing and guard rings keep their line.

## Build

`make` builds `build/CHIP/budget.txt` with `bin/oratrim size CHIP > build/CHIP/budget.txt.tmp`
and a rename; a failing run leaves no file. It depends on the sizes, the counts file,
the core and op-amp layouts, `char/measured_sigma.tcl` and the mismatch table. Until
the counts files carry the offset keys and the op-amps' predicted offsets meet their
lines, both chips' budget targets fail, and with them `make`.
