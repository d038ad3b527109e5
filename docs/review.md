# Review table

The design review of the plan (findings DR-1 to DR-12), the cases of a second
review of the plan (R2-1 to R2-4), the third review's findings (DR-13 to DR-17)
and the repair of step 3 (S3-1), and findings of runs outside the sign-off
(L-1), each with the test or run that covers it and its state on this commit.
"Pending" names the row of `signoff/pending` that holds it open. Project-own
rows are listed at the end with their state (binding or stretch), worst
figure and the run that made it.

## Design review of the plan

| id | finding (short) | covered by | state |
|---|---|---|---|
| DR-1 | single-stage OTAs loaded by the gain string give an open-loop gain near 8 | the op-amp sizing (`oratrim::opamp`, `bin/oratrim opamps CHIP`): the loaded open-loop gain and phase margin of each role at the five corners from the gm/ID tables, any role under 80 dB or 60 deg or without the load's drive rejected; its tests (`tclsh tests/opamp.test`, 78 of 78 passed on a copy of fa14a8b) and ngspice second sources: chip A's three choices at tt and ff_hot (cases 8.1 to 8.5) and every choice of both chips at the five corners (`tclsh benches/probes/opamp_choice.tcl`: 83.3 to 101.2 dB, 61.5 to 69.6 deg; "Op-amp sizing from the gm/ID tables", section "Five corners in ngspice"); the gain and pm rows of opamp_la, opamp_a12 and opamp_a3 in `signoff/tsense_a.toml` and `signoff/tsense_b.toml`, on the cells extracted from layout ("Op-amp benches", section "Results on the extracted cells") | met by the gain rows at every corner on the extracted cells of both chips (signoff runs of fa14a8b): lowest 98.41 dB (la, sf_cold), 85.58 dB (a12, fs_hot; chip B 85.59 dB), 83.30 dB (a3, sf_cold); pm rows 60.85 deg or more |
| DR-2 | log-amp loop has two high-impedance poles; single-stage op-amp lacks gate swing at ff_hot/fs_hot | log_amp loop step-response and phase-margin bench (step 4) | not built: pending `oratrim:block:log_amp_pair` |
| DR-3 | pfet_01v8 has no headroom at 1.62 V, -40 C | gm/ID tables of the three devices at tt, ss -40 C 1.62 V and ff 125 C 1.98 V, and sf and fs at both (`make gmid`; points of the tt, ss and ff tables against direct operating points in `tests/gmid.test`, none yet for sf and fs); re-read from the ss tables at 25 nA/um, L 2 um: V_SG 1.109 V (pfet_01v8) and 0.632 V (pfet_01v8_lvt) at W 4 um, 1.127 V and 0.659 V at W 40 um ("gm/ID tables"); the sizing's window and internal-headroom checks at the five corners, each window edge with 50 mV, a miss rejecting (`bin/oratrim opamps CHIP`; `tests/opamp.test` cases 1.1 to 1.13); the in_window and out_window rows of the three op-amps in both configurations at the five corners | covered: every chosen role meets its windows and headroom at the five corners in the sizing (least margins past the 50 mV: 16.1 mV, a3's output low edge at ss_cold, chip A; 25.0 mV, a12's output high edge at ss_cold) and the window rows are met at every corner on the extracted cells (signoff runs of fa14a8b; worst 0.063 of 0.1 mV, la's input at fs_hot) |
| DR-4 | dev_eq10's target came from the spec dict | `tests/benches.test`: each chip's core bench carries the gain and m_r of its locked limits file; a bench at m_r = 1/8 and a swapped bench are caught | covered for the core benches; the tsweep benches come with the whole sensor (pending `tsense_a:spec:*`) |
| DR-5 | trim4 has no leaves for fuse, R_ref, read sources | trim4 signoff run (step 10) | not built: pending `oratrim:cell:fuse_link`, `oratrim:cell:ref_finger`, `oratrim:cell:fet_unit` |
| DR-6 | a fault aimed at a pending row can't land | `no_guard_ring` aims at the own check `make check-guard`, which passes on the built group; signoff's faults check on every run | covered for no_guard_ring; other faults not built (pending `oratrim:fault:*`) |
| DR-7 | power-down leakage of own logic at ff, 125 C, and of the op-amps at fs, 125 C (PMOS, chiefly lvt); the log-amp op-amp's output stage stays on with its bias off | pd bench with each sub-block's share (step 6) | failing for the op-amps as built; pending `tsense_*:spec:idd_pd` |
| DR-8 | ngspice applies no TC to res_xhigh_po | `bin/oratrim predict CHIP` applies the model card's body TC by hand (R(125 C)/R(25 C) = 0.7801; log branches 2 (I_1 + I_2) at 125 C and 1.98 V: 6.05 uA chip A, 7.42 uA chip B, against 4.72 and 5.79 uA without the TC); `tests/size.test` holds the 125 C figure to the hand arithmetic 1 - 2.47e-3 x 100 + 2.7e-6 x 100^2 | covered for the log branches; the whole block's budget comes with `tsense_*:spec:idd_on` (pending) |
| DR-9 | a dead block passes the startup bench | startup compares with the operating point and with Eq. 10 (see R2-4); fault bias_off (step 7) | not built: pending `tsense_*:spec:startup`, `oratrim:fault:bias_off` |
| DR-10 | chip B's Monte Carlo misses at the planned resistor area | `bin/oratrim size CHIP` prints the PNP I_S and R_1:R_2 lines from the kit's coefficients (chip A 0.118 and 0.198 mV, chip B 0.196 and 0.316 mV, against 0.5 and 0.4 mV); rows core_ratio_sigma and core_dvbe_sigma measure them after extraction | covered for the core's lines; the gain-resistor lines come with the instrumentation amplifier, the total with `tsense_*:spec:mc_sigma` (pending) |
| DR-11 | CI can't end within 60 minutes on 2 cores | timed signoff runs in the README | see the README's timing table |
| DR-12 | work items far above three hours | issue sizes (build order of eleven steps) | in force |

DR-1, the op-amp sizing's design choices of step 3 ("Op-amp sizing from the
gm/ID tables", sections "Three decisions", "Load drive" and "Phase margin"):

- The input pair's gm/ID band at tt is 12 to 22 /V for the PMOS-input roles
  la and a3 (lvt pair); a12 keeps 18 to 22 /V (architecture section 3.3).
  A higher gm/ID is a lower current density: the lvt pair reaches 18 /V only
  below about 24 nA/um, where the folded stage's PMOS tail no longer copies
  its diode (the fold cascodes keep 14 to 48 % of their current) and where
  the ff and fs tables do not reach. The earlier choice here, a band with no
  upper edge and 18 /V kept, moved the edge that did not bind. At 12 to 13 /V
  the pair is in moderate inversion; its input-referred offset from V_th
  mismatch is unchanged (same area), the loads' current-mismatch share grows
  by the ratio of the pair's gm/ID, 1.39 (18.18 / 13.07 /V at 0.047 and
  0.56 uA; the bottoms' V_th share by 1.16, the mirror's by 1.01, from the tt
  tables), and the offset rows of the sign-off measure the result.
- No gm2/gm1 >= 10 rule: the phase-margin model holds the second stage's
  pole, the right-half-plane zero and the fold node's and mirror's poles, and
  checks 60 deg at every corner directly; the ngspice second sources check
  the model within 5 deg: it is 0.6 to 4.6 deg under ngspice for la and a3,
  and within 0.5 deg either way for a12 at m 5 (0.3 deg over at sf_cold,
  chip B).
- A3's required output at a corner is Eq. 10 at the chip's gain at that
  corner's temperature, +- 20 mV (a12's V_EB margin), not -40 to 125 C at
  every corner; the whole temperature sweep at every process corner is the
  tsweep rows' job. The stretch windows (gains 1, 3, 5; scaled) are
  unchanged.
- Load drive (`oratrim::opamp::drive_m`, limit `drive_factor` 1.25): a role
  with a resistive load needs m opamp_out units whose current sources carry
  1.25 times the current its load draws at the required output high edge,
  above the load's return (the middle of the required input range), at every
  corner. The gain model sees the load only as a small-signal conductance;
  the class-A second stage sources at most m I_unit. A signoff run of chip
  A's configuration before the rule, with a12 at m 3, c 13, showed the need:
  the extracted a12 could not reach 1.45 V into 200 kohm at ff_hot
  (opamp_a12 out_err_mV 16.7 to 74.3 mV against 1 mV; m 3 sources 3.12 uA
  in the model against the 3.50 uA the load draws there). The rule moves
  a12 to m 5, c 6 on both chips; la and a3 are unchanged. Tested by the
  load-drive cases 10.1 to 10.5 of `tests/opamp.test`.

State: every role passes on both chips and `bin/oratrim opamps CHIP` writes
`build/CHIP/opamps.tcl`: la I_b 0.56 uA, k 2, m 2, c 9 (9.43 uA at tt); a12
0.33 uA, k 2, m 5, c 6 (8.73 uA); a3 0.56 uA, k 2, m 2, c 16 (9.43 uA), the
same counts on both chips (reruns on a copy of fa14a8b). Model: 82.8 to
107.3 dB and 60.3 to 69.1 deg over the five corners; ngspice
(`tclsh benches/probes/opamp_choice.tcl` on fa14a8b, schematic of kit
devices, both chips): 83.3 to 101.2 dB and 61.5 to 69.6 deg, at most
9.68 uA at tt. The cells built from those counts are in both sign-off
configurations, and their gain rows are met at every corner on the
extracted cells (signoff runs of fa14a8b, table "Project-own rows" below):
DR-1 is met.

## Second review of the plan

| id | case (short) | what was run | state |
|---|---|---|---|
| R2-1 | chip B with intact fuses decodes code 00 to gain 3, not its specified gain 5 | `tests/equations.test`: the trim code decodes 00 and 11 to the chip's default gain from its spec dict, 01 to 1 and 10 to the other gain | fixed in the tool's decode (`oratrim::equations::decode_gain`); the drawn decode comes with the control logic (pending `oratrim:block:control_logic`, `oratrim:tool:trim_sizing`) |
| R2-2 | correcting the PNP excess in R3/R2 cuts the scaled-mode bias term by e (about 7.8 mV at m_b = 3) | arithmetic only: 3 x 2 x 0.1 V x 1.3 % = 7.8 mV, against the 3 mV limit of scaled_dev_eq9 | held: the rule for the excess correction is written below; built in step 2 (the pending row `oratrim:tool:pnp_excess` dropped then); scaled mode itself pending on `oratrim:stretch:scaled_bias` |
| R2-3 | the instrumentation amplifier's windows leave out scaled-bias mode (still open, listed) | the same probe with V_top = 0.27 V (1.62 V) at tt, ss and ff: A1's input V(E_1) at 125 C is 0.419 V at m_b = 3 and 0.386 V at m_b = 4 (lower than the case's 0.50 and 0.47 V, since this design's branch 1 runs at 0.15 uA / m_b); 0.80 V and 0.77 V at -40 C; the op-amp sizing prints a12's scaled-bias window at every m_b as a stretch window (`bin/oratrim opamps CHIP`, lines `a12_stretch_window_scaled_CORNER`) | open: the sizing gives a12's scaled input low edge missed by 216.2 mV at ff_hot for chip A (263.7 mV at fs_hot, 56.1 mV at tt; rerun on a copy of fa14a8b; "Op-amp sizing from the gm/ID tables", section "Figures per corner (model)"); listed on `oratrim:stretch:scaled_bias`; the instrumentation amplifier is pending `oratrim:block:inst_amp` |
| R2-4 | the startup bench can pass a block that never starts, when its operating point is dead too | reasoning on the bench as planned (architecture section 5.1) | held: the rule for the startup bench is written below; not built (pending `tsense_*:spec:startup`, `oratrim:fault:bias_off`) |

Rules taken into the plan of the parts not built yet:

- Excess correction (R2-2, built in step 2): the excess e belongs to the V_T ln
  term only, so it is corrected in the branch-current ratio, R_1/R_2 =
  (1/m_r)^(1/(1+e0)), and R3/R2 stays 1. The ratio is a*c/b: R_1 is a fingers in
  series, R_2 is c parallel strings of b fingers, all of one unit (res_xhigh_po
  W 0.69 um, L 35 um). This gives up the plan's equal voltage per unit: with
  equal series counts the ratio is the count of parallel strings, and 11.63 to
  within 0.1 % then needs fractions such as 93/8 (over 3 000 fingers). The cost
  of unequal voltages is nil here: the model card's body voltage coefficient at
  18.8 mV a finger (R_1) and 27.3 mV a finger (R_2) changes each by under
  1e-7 (bp2 = -0.1228, bq2 = 1.304, Efac = 0.0284 /um at W 0.69, L 35), and both
  strings span the same 0 to V_bias against the substrate. The tool picks the
  fewest fingers with the ratio within 0.1 %, R_1 from 1.6 to 2.4 Mohm and the
  R_1:R_2 mismatch line within 0.4 mV (`oratrim::size`).
- Op-amp windows (R2-3): the input common-mode and output windows of A1, A2 and A3
  are checked at every m_b setting (1 to 4) as well as common bias, at ss_cold,
  sf_cold and ff_hot; A1/A2 need an input stage that works from about 0.38 V
  (the probe's 0.386 V at m_b = 4, 1.62 V, 125 C) to about 1.12 V
  (complementary pairs, or a PMOS pair), and A3 is sized for the scaled V_det
  (up to about 1.03 V at 1.98 V). `oratrim::opamp` computes these scaled-mode
  windows and prints each as a stretch window (met, or missed by how much); the
  a12 choice of the drawn leaves misses the scaled input low edge by 216.2 mV
  at ff_hot on chip A ("Op-amp sizing from the gm/ID tables", section "Figures
  per corner (model)"), so the case stays open, listed on
  `oratrim:stretch:scaled_bias`.
- Startup (R2-4): the startup bench prints t_settle_us only if the transient's
  final V_det is within 1 mV of the same netlist's operating point and within
  3 mV of the locked Eq. 10 value at the corner's temperature; otherwise it prints
  no value and the row fails.

## Third review (the budgets) and the repair of step 3

| id | finding (short) | covered by | state |
|---|---|---|---|
| S3-1 | the step-3 op-amps are not sized for offset (W 2 um L 1 um pairs, k = 2, about 4 um2 a side), lvt devices sit in matched positions (fold sources, pairs), and the Miller capacitors spend the area | the offset model of the sizing (`oratrim::opamp::offset_terms`: pair, fold units and mirror, each with its coefficient from the committed MOS mismatch table; a role whose least prediction is over its line is rejected, `tests/opamp.test` 12.1 to 12.12); `checks/offset_vs_signoff.tcl` (`make check-offset`): each role's prediction within 25 % of the sign-off's 40 samples (`tests/offset_check.test`); the six offset rows, now binding in both configurations | open, pending the redrawn leaves: the rows stand on `tsense_*:spec:opamp_*_offset_sigma` (pending) with their best figures. Prediction against the sign-off's 40 samples (`make check-offset` after `make -j2 signoff-a signoff-b`, both chips alike): la 7.31 / 8.48 mV (-13.8 %), a12 4.83 / 4.76 mV (+1.6 %), a3 7.31 / 8.09 mV (-9.6 %). Attempt 4 (`benches/probes/offset_redesign`, on schematics, each role its own leaves; `tclsh benches/probes/offset_redesign/run.tcl`) meets every row of every role on both chips, offsets la 0.399 / 0.399, a12 0.250 / 0.156, a3 0.291 / 0.291 mV (chip A / chip B) against 0.825 / 0.495, 0.306 / 0.183, 0.35 mV, the five op-amps at 33.3 / 36.0 uA at tt; earlier attempts kept the two-column halves (a12 4.76, 3.66, 2.80 mV at k 2, 4, 8, `benches/probes/opamp_offset_k.tcl`; long regular-Vt loads, la 1.51, a3 1.52 mV at best, `benches/probes/long_leaves/README.md`). The two-column helpers now draw slots of their own widths, fingered devices and series stacks (`leaf/draw.tcl`, prototype half DRC and LVS clean in `signoff`: `benches/probes/offset_redesign/layout`); the gm/ID tables reach L 20 um. The leaves are drawn from the study's schematics (`opamp_la_half`, `opamp_la_bias`, `opamp_la_out`, `opamp_a12_half`, `opamp_a12_bias`, `opamp_a3_half`, `opamp_a3_bias`; DRC, LVS and extraction clean as library cells of both configurations, `make -j2 signoff-a signoff-b`). The netlister and tiler build a role's cell from its redrawn set when the counts file says `ROLE_leaves redrawn` (`tests/opamp_cells.test` 6.1 to 6.5; the signed-off cells unchanged, `make all` before and after): tiled under scratch chip names the three cells are DRC, LVS and extraction clean, but extracted their phase margin falls to 59.0 (la), 57.3 (a12) and 47.5 deg (a3) at their worst corners and a3's offset to 0.352 mV (`benches/probes/offset_redesign/tiled/README.md`). Not done: the compensation sized on the extracted cells, the sizing's stated figures for the new leaves (its model describes the signed-off leaves, so no counts file names the redrawn sets), the mismatch table at the new sizes, slim dummies, the MIM over the rows. Area: S3-2. |
| S3-2 | op-amps that meet their offset lines do not fit the area table: neither chip's block closes at 40 000 um2 | `benches/probes/offset_redesign/area.tcl` (gate areas and drawn estimates of attempt 4; `-write` writes `char/opamp_line_areas.tcl`); `bin/oratrim size CHIP` projects every op-amp whose drawn cell misses its offset line at that area (`oratrim::budget::area_rows`, `tests/budget.test` 7.1 to 7.5; the estimate by hand and the committed file against a fresh one, `tests/study_area.test`) and names the largest overrun | open, a finding for the architecture's area table: an op-amp at its line is about 6 500 (la), 5 100 (a12), 17 800 um2 (a3) on chip A and 6 500, 10 600, 17 800 on chip B (from the leaves drawn for them, MIM over the rows) against lines of 1 500 to 4 000; `bin/oratrim size` projects the block at 62 583 um2 (chip A, largest overrun a3) and 78 315 um2 (chip B, largest overrun a12); as tiled today (full dummies, the MIM beside the rows) the cells are larger still, 19 712 (la), 9 170 (a12, chip A), 20 139 (a12, chip B), 35 344 um2 (a3) (`benches/probes/offset_redesign/tiled/README.md`); with attempt 4's offsets chip A's sigma RSS is 1.59 mV (hand calculation, benches/probes/offset_redesign/README.md): the sigma budget closes and the area budget does not; moving lines within 2.0 mV RSS does not close it (a3 at its widest line 0.54 mV still about 8 400 um2) |
| DR-13 | chip B's sigma lines were chip A's | `bin/oratrim size CHIP` prints the chip's own column of table 2.6 at its gain with each line's predicted or measured figure, their RSS against 2.0 mV, and fails the build over it unless every line over its own figure is a role pending its redrawn leaves (`oratrim::budget`, `tests/budget.test`) | printed for both chips; the RSS is over 2.0 mV on both chips through the op-amp lines (S3-1) |
| DR-14 | mirror matching at 0.17 uA needs area no row held | log-amp pair's mismatch row lap_mc (step 4) | not built: pending `oratrim:block:log_amp_pair` |
| DR-15 | the mirror's copy error does not cancel between branches at short L | log-amp pair's deviation row lap_dev at every corner (step 4) | not built: pending `oratrim:block:log_amp_pair` |
| DR-16 | the instrumentation amplifier's common-mode line in res_xhigh_po needs twice the IA area | ia_cm and ia_mc rows (step 5); `bin/oratrim size CHIP` projects the IA resistors' area from their lines in res_high_po | projected only: pending `oratrim:block:inst_amp` |
| DR-17 | the area table could not hold op-amps sized to their offset lines; current buys capacitor area | `bin/oratrim size CHIP`: every sub-block's area, drawn or projected, and the projected block against 40 000 um2 (a warning while the block is not whole); `bin/oratrim opamps CHIP`: each op-amp's current at tt and at ff_hot with the card TC applied by hand, and the op-amps' sum against the block's 45 uA at tt | printed for both chips; the op-amps of the signed-off counts draw 45.74 uA at tt (over the 45 uA of the whole block); op-amps sized to their lines do not fit the area table (S3-2) |

## Findings of runs outside the sign-off

| id | finding (short) | covered by | state |
|---|---|---|---|
| L-1 | lvtn.3a (LVTN 0.18 from a gate it does not mark) in `opamp_half_p` and in every tiled `opamp_la` and `opamp_a3` of both chips: `tsense_a:drc:opamp_half_p/lvtn.3a`, `tsense_a:drc:opamp_la/lvtn.3a`, `tsense_a:drc:opamp_a3/lvtn.3a` and the same three of `tsense_b`; Magic bridged the LVTN of M_tail and M_pc next to M_ld's gate, and neither Magic's DRC nor the kit's KLayout deck, which signoff's drc runs, checks that space | a scratch KLayout script, not kept (LVTN against poly AND diff not touching LVTN, space under 0.18), on every leaf, the abutment and track cells of `opamp_half_p` and the six tiled op-amps: 0 on f19279c; signoff's drc, lvs and pex of both chips on f19279c ("Leaf cells", section "opamp_half_n and opamp_half_p") | fixed: H of `opamp_half_p` is 0.74 um and the two LVTN pieces stay 0.38 apart; no committed check guards the space (signoff's drc has no lvtn.3a rule, and no own check is written) |

## Project-own rows

| configuration | row | figure | limit | why the limit | state | worst figure (corner) | run |
|---|---|---|---|---|---|---|---|
| tsense_a | core_ratio | core.ratio_err_pct | -0.2 to 0.2 % | R_1/R_2 against the tool's target; 0.2 % is 0.2 mV at gain 3 and 125 C | binding, met | 0.062 % (all corners) | make check, fec4a66 |
| tsense_a | core_ratio_sigma | sigma/mean of core.ratio, 40 samples | <= 0.00519 | R_1:R_2 line of 2.6 (0.4 mV) over 3 x V_T(25 C) | binding, met | 0.00227 (tt) | make check, fec4a66 |
| tsense_a | core_excess_err | core.excess_err_mV | <= 0.4 mV | budget line "PNP pair excess (after correction)" of architecture 2.6 | binding, met | 0.265 mV (ss_cold) | make check, fec4a66 |
| tsense_a | core_dvbe_sigma | sigma of core.dvbe25_mV, 40 samples | <= 0.213 mV | PNP I_S (0.5 mV) and R_1:R_2 (0.4 mV) lines of 2.6 in RSS, over gain 3 | binding, met | 0.067 mV (tt) | make check, fec4a66 |
| tsense_a | core_scaled_err | core.scaled_err_mV | <= 3.0 mV | the locked scaled_dev_eq9 limit: the most the core alone may take | binding, met | 1.86 mV (ss_cold) | make check, fec4a66 |
| tsense_a | opamp_la_gain | opamp_la.gain_dB | >= 80 dB | architecture 2.3 (DR-1): loaded open-loop gain of the log-amp op-amp | binding, met | 98.41 dB (sf_cold) | `taskset -c 0,1 signoff run signoff/tsense_a.toml`, fa14a8b |
| tsense_a | opamp_la_pm | opamp_la.pm_deg | >= 60 deg | architecture 2.1 and 5.1 (DR-2) | binding, met | 60.85 deg (sf_cold) | `taskset -c 0,1 signoff run signoff/tsense_a.toml`, fa14a8b |
| tsense_a | opamp_la_in_window | opamp_la.in_err_mV | <= 0.1 mV | 1/1000 of the 100 mV input span (V_bias -+ 50 mV): an average 60 dB of 1/A + 1/CMRR across it | binding, met | 0.063 mV (fs_hot) | `taskset -c 0,1 signoff run signoff/tsense_a.toml`, fa14a8b |
| tsense_a | opamp_la_out_window | opamp_la.out_err_mV | <= 0.55 mV | 1/1000 of the 550 mV output span (VDD - 0.9 V to VDD - 0.35 V): an average 60 dB across it | binding, met | 0.0062 mV (sf_cold) | `taskset -c 0,1 signoff run signoff/tsense_a.toml`, fa14a8b |
| tsense_a | opamp_la_offset_sigma | sigma of opamp_la_offset.offset_mV, 40 samples | <= 0.825 mV | 0.3 mV log-amp line of 2.6, shared by two op-amps in RSS, over gain 3 x V_T/V_bias (0.0856) | binding, missed: pending (S3-1) | 7.59 mV (tt) | `signoff run signoff/tsense_a.toml -v`, f19279c |
| tsense_a | opamp_a12_gain | opamp_a12.gain_dB | >= 80 dB | architecture 2.3 (DR-1) | binding, met | 85.58 dB (fs_hot) | `taskset -c 0,1 signoff run signoff/tsense_a.toml`, fa14a8b |
| tsense_a | opamp_a12_pm | opamp_a12.pm_deg | >= 60 deg | architecture 2.1 and 5.1 (DR-2) | binding, met | 61.68 deg (sf_cold) | `taskset -c 0,1 signoff run signoff/tsense_a.toml`, fa14a8b |
| tsense_a | opamp_a12_in_window | opamp_a12.in_err_mV | <= 0.089 mV | 1/1000 of the narrowest input span (89.9 mV, sf_cold) | binding, met | 0.0074 mV (fs_hot) | `taskset -c 0,1 signoff run signoff/tsense_a.toml`, fa14a8b |
| tsense_a | opamp_a12_out_window | opamp_a12.out_err_mV | <= 1.0 mV | 1/1000 of the 1000 mV output span (0.45 to 1.45 V into 200 kohm) | binding, met | 0.082 mV (ff_hot) | `taskset -c 0,1 signoff run signoff/tsense_a.toml`, fa14a8b |
| tsense_a | opamp_a12_offset_sigma | sigma of opamp_a12_offset.offset_mV, 40 samples | <= 0.306 mV | 1.3 mV A1/A2 line of 2.6, shared in RSS, over gain 3 | binding, missed: pending (S3-1) | 4.76 mV (tt) | `taskset -c 0,1 signoff run signoff/tsense_a.toml`, fa14a8b |
| tsense_a | opamp_a3_gain | opamp_a3.gain_dB | >= 80 dB | architecture 2.3 (DR-1) | binding, met | 83.30 dB (sf_cold) | `taskset -c 0,1 signoff run signoff/tsense_a.toml`, fa14a8b |
| tsense_a | opamp_a3_pm | opamp_a3.pm_deg | >= 60 deg | architecture 2.1 and 5.1 (DR-2) | binding, met | 64.68 deg (sf_cold) | `taskset -c 0,1 signoff run signoff/tsense_a.toml`, fa14a8b |
| tsense_a | opamp_a3_in_window | opamp_a3.in_err_mV | <= 0.25 mV | 1/1000 of the 250 mV input span (0.35 to 0.60 V) | binding, met | 0.031 mV (fs_hot) | `taskset -c 0,1 signoff run signoff/tsense_a.toml`, fa14a8b |
| tsense_a | opamp_a3_out_window | opamp_a3.out_err_mV | <= 0.04 mV | 1/1000 of the 40 mV output span (Eq. 10 at gain 3 at the corner's temperature -+ 20 mV) | binding, met | 0.0027 mV (sf_cold) | `taskset -c 0,1 signoff run signoff/tsense_a.toml`, fa14a8b |
| tsense_a | opamp_a3_offset_sigma | sigma of opamp_a3_offset.offset_mV, 40 samples | <= 0.35 mV | 0.7 mV A3 line of 2.6 over A3's noise gain 2 | binding, missed: pending (S3-1) | 8.92 mV (tt) | `signoff run signoff/tsense_a.toml -v`, f19279c |
| tsense_b | core_ratio | core.ratio_err_pct | -0.2 to 0.2 % | as chip A | binding, met | 0.035 % (all corners) | make check, fec4a66 |
| tsense_b | core_ratio_sigma | sigma/mean of core.ratio, 40 samples | <= 0.00311 | 0.4 mV over 5 x V_T(25 C) | binding, met | 0.00229 (tt) | make check, fec4a66 |
| tsense_b | core_excess_err | core.excess_err_mV | <= 0.4 mV | as chip A, at gain 5 | stretch, missed | 0.433 mV (ss_cold) | make check, fec4a66 |
| tsense_b | core_dvbe_sigma | sigma of core.dvbe25_mV, 40 samples | <= 0.128 mV | 0.640 mV RSS over gain 5 | binding, met | 0.079 mV (tt) | make check, fec4a66 |
| tsense_b | opamp_la_gain | opamp_la.gain_dB | >= 80 dB | architecture 2.3 (DR-1): loaded open-loop gain of the log-amp op-amp | binding, met | 98.41 dB (sf_cold) | `taskset -c 0,1 signoff run signoff/tsense_b.toml`, fa14a8b |
| tsense_b | opamp_la_pm | opamp_la.pm_deg | >= 60 deg | architecture 2.1 and 5.1 (DR-2) | binding, met | 60.85 deg (sf_cold) | `taskset -c 0,1 signoff run signoff/tsense_b.toml`, fa14a8b |
| tsense_b | opamp_la_in_window | opamp_la.in_err_mV | <= 0.1 mV | 1/1000 of the 100 mV input span (V_bias -+ 50 mV): an average 60 dB of 1/A + 1/CMRR across it | binding, met | 0.063 mV (fs_hot) | `taskset -c 0,1 signoff run signoff/tsense_b.toml`, fa14a8b |
| tsense_b | opamp_la_out_window | opamp_la.out_err_mV | <= 0.55 mV | 1/1000 of the 550 mV output span (VDD - 0.9 V to VDD - 0.35 V): an average 60 dB across it | binding, met | 0.0062 mV (sf_cold) | `taskset -c 0,1 signoff run signoff/tsense_b.toml`, fa14a8b |
| tsense_b | opamp_la_offset_sigma | sigma of opamp_la_offset.offset_mV, 40 samples | <= 0.495 mV | 0.3 mV log-amp line of 2.6, shared by two op-amps in RSS, over gain 5 x V_T/V_bias (0.0856) | binding, missed: pending (S3-1) | 7.59 mV (tt) | `signoff run signoff/tsense_b.toml -v`, f19279c |
| tsense_b | opamp_a12_gain | opamp_a12.gain_dB | >= 80 dB | architecture 2.3 (DR-1) | binding, met | 85.59 dB (fs_hot) | `taskset -c 0,1 signoff run signoff/tsense_b.toml`, fa14a8b |
| tsense_b | opamp_a12_pm | opamp_a12.pm_deg | >= 60 deg | architecture 2.1 and 5.1 (DR-2) | binding, met | 61.67 deg (sf_cold) | `taskset -c 0,1 signoff run signoff/tsense_b.toml`, fa14a8b |
| tsense_b | opamp_a12_in_window | opamp_a12.in_err_mV | <= 0.095 mV | 1/1000 of the narrowest input span (95.6 mV, sf_cold) | binding, met | 0.0080 mV (fs_hot) | `taskset -c 0,1 signoff run signoff/tsense_b.toml`, fa14a8b |
| tsense_b | opamp_a12_out_window | opamp_a12.out_err_mV | <= 1.0 mV | 1/1000 of the 1000 mV output span (0.45 to 1.45 V into 200 kohm) | binding, met | 0.081 mV (ff_hot) | `taskset -c 0,1 signoff run signoff/tsense_b.toml`, fa14a8b |
| tsense_b | opamp_a12_offset_sigma | sigma of opamp_a12_offset.offset_mV, 40 samples | <= 0.183 mV | 1.3 mV A1/A2 line of 2.6, shared in RSS, over gain 5 | binding, missed: pending (S3-1) | 4.76 mV (tt) | `taskset -c 0,1 signoff run signoff/tsense_b.toml`, fa14a8b |
| tsense_b | opamp_a3_gain | opamp_a3.gain_dB | >= 80 dB | architecture 2.3 (DR-1) | binding, met | 83.30 dB (sf_cold) | `taskset -c 0,1 signoff run signoff/tsense_b.toml`, fa14a8b |
| tsense_b | opamp_a3_pm | opamp_a3.pm_deg | >= 60 deg | architecture 2.1 and 5.1 (DR-2) | binding, met | 64.68 deg (sf_cold) | `taskset -c 0,1 signoff run signoff/tsense_b.toml`, fa14a8b |
| tsense_b | opamp_a3_in_window | opamp_a3.in_err_mV | <= 0.25 mV | 1/1000 of the 250 mV input span (0.35 to 0.60 V) | binding, met | 0.031 mV (fs_hot) | `taskset -c 0,1 signoff run signoff/tsense_b.toml`, fa14a8b |
| tsense_b | opamp_a3_out_window | opamp_a3.out_err_mV | <= 0.04 mV | 1/1000 of the 40 mV output span (Eq. 10 at gain 5 at the corner's temperature -+ 20 mV) | binding, met | 0.0023 mV (sf_cold) | `taskset -c 0,1 signoff run signoff/tsense_b.toml`, fa14a8b |
| tsense_b | opamp_a3_offset_sigma | sigma of opamp_a3_offset.offset_mV, 40 samples | <= 0.35 mV | 0.7 mV A3 line of 2.6 over A3's noise gain 2 | binding, missed: pending (S3-1) | 8.92 mV (tt) | `signoff run signoff/tsense_b.toml -v`, f19279c |

Core rows: figures from `make check` (signoff runs of both configurations) on
commit fec4a66, 2026-12-24. Op-amp rows (but the la and a3 offset rows,
which name the signoff runs of f19279c): the signoff runs of commit fa14a8b,
2026-12-24, on 2 cores (1 min 45 s for tsense_a, 1 min 54 s for tsense_b, both
ending SIGNOFF OPEN with only the locked pending rows and the `tool:`
guard-ring rows open); per-corner figures in "Op-amp benches", section
"Results on the extracted cells". Mismatch rows run at tt. The op-amp gain and
pm rows run the extracted cells open loop at the middle of the required input
range with the stated load; the window rows are judged without mismatch.

The core bench (`benches/tsense_X/core.sp`) runs the extracted `core` (PNP group
and resistor arrays) with ideal log-amp loops: X1 and X2 held at V_bias = VDD/6
through 0 V current sensors, each branch current copied into its emitter by a
current-controlled source, both bases on V_bias, `.dc temp` -40 to 125 C. The
excess row is the output-referred error of delta V_EB against Eq. 3,
gain x max |delta V_EB - V_T ln(1/m_r)|: what the PNP pair and the ratio leave
once the ratio carries the correction. Its 0.4 mV limit is the budget line of
architecture section 2.6. A second copy of the core runs in scaled-bias mode
(m_b = 3) and prints scaled_err_mV against Eq. 7 with the bench's V_bias; chip B
has no scaled-mode row in its specification, so its figure (2.41 to 3.11 mV) is
printed only.

The op-amp offset rows are stretch. The offset probe
(`tclsh benches/probes/opamp_offset_k.tcl`, chip A's a12 cell tiled with k
halves a side and its offset bench run for 40 samples at tt through `signoff
run ... --only spec`) gives the attempts so far:

| attempt | a12 of chip A | offset sigma at tt, mV |
|---|---|---|
| 1 | the sizing's choice, k 2 (signoff run of fa14a8b) | 4.76 |
| 2 | k 4 (offset probe) | 3.66 |
| 3 | k 8, the most the sizing allows (offset probe) | 2.80 |

The sigma falls more slowly than 1/sqrt(k) (2.38 mV expected at k 8), so
parts that k does not scale (the one bias leaf and its cascode devices) carry
a share; against 0.306 mV (chip A) and 0.183 mV (chip B) no k within the
cells' limits comes near. Meeting the lines of architecture table 2.6 needs
input and mirror devices of far larger area than the 2 um x 1 to 2 um units
(the plan's estimate: about 800 um2 per A1/A2 input device for chip B), or an
offset trim; both are for a later step. la (8.48 mV) and a3 (8.09 mV) have
no attempts beyond their choice.

Chip B's excess row is stretch: 0.433 mV at ss_cold, 0.215 to 0.364 mV at the
other corners. The excess of the kit's PNP moves with the corner: the model's
I_S scales with the resistor corner's sheet parameter and the branch currents
with R (124.5 nA at ss_cold, 205.9 nA at ff_hot, 159.1 nA at tt), so one e0 per
chip can't follow it. Three attempts, each recorded:

| attempt | what | worst over the five corners |
|---|---|---|
| 1 | 4 units per branch, I_1 0.16 uA, e0 the tt midrange (the design as built) | 0.433 mV (ss_cold), signoff run of fec4a66 |
| 2 | the operating point: 3, 4, 6 and 8 units per branch against I_1 of 0.10 to 0.50 uA, with the sign-off corner model sets and each corner's current scale (`char/excess_scan.py`) | 0.395 mV at best (6 units, 0.25 uA, e0 centred over the corners); 0.404 mV for the built 4 units at 0.16 uA |
| 3 | e0 centred between the corners' extremes in place of the tt midrange (signed errors +0.433 mV ss_cold, -0.364 mV ff_hot) | +-0.398 mV, with no room for mismatch |

So at gain 5 the budget line is at the edge of what this PNP model allows with a
fixed correction; chip B's systematic total (architecture 2.6, <= 1 mV) still
holds. The row stays stretch with its best figure.

The mismatch rows' limits are lines of the 2.6 budget divided by the gain. A
second source for each: `bin/oratrim size` predicts sigma(R_1/R_2) from the
kit's 4.64 %/sqrt(W L) per finger as 0.257 % (chip A) and 0.246 % (chip B); the
40-sample runs give 0.227 % and 0.229 %. For the PNP pair the card's
0.216 % per unit with four units per branch predicts
25.69 mV x 0.216 % x sqrt(1/2) = 0.039 mV at 25 C; the group-only bench of step 1
gave 0.048 mV at tt.

Four PNP units per branch (low-branch density near 0.04 uA per unit) came from
probe decks of the pair at tt: the point excess at -40/25/125 C was
1.14/1.16/1.29 % with two units and 1.30/1.23/1.30 % with four, at 0.15 uA and
1.8 uA; the flatter curve leaves less after a fixed correction.
