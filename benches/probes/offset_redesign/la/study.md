# la: log-amp op-amp, offset redesign on schematic

> Study report of role la, written during the study (2026-12-24). Its attempt runs were
> made in scratch folders of that session (`/work/h_la`, a clone of the repository, and
> `/work/design/la`), which are not part of the repository: the scripts and logs it names
> there are not committed. The final schematics are in `chip_a/` and `chip_b/` beside this file,
> and `tclsh benches/probes/offset_redesign/run.tcl la` reruns their figures from the
> repository (README.md of this folder). Nothing here was laid out or extracted.
>
> Since then `chip_a/` holds the chip B set (pair L 15, k 2, m 4, c 22), the one drawn as
> leaves (leaf/opamp_la_*); it meets chip A's rows too, offset 0.399 mV. The chip A set of
> this report (pair L 7, c 13, 0.586 mV) is kept in `chip_a_l7/`; `run.tcl` does not run it.

Every la row is met on the schematics at all five corners on chip A and on chip B, with the
offset line: chip A 0.586 mV (line 0.825), chip B 0.399 mV (line 0.495). The area line
(1500 / 1750 um2 per op-amp) is not met and is far off: estimated drawn area about 7 800 um2 (A)
and 10 700 um2 (B). The tt supply is 7.63 uA (A) and 7.50 uA (B), under 9 uA.

These are la's own leaves (its own `opamp_half_p`, `opamp_bias`, `opamp_out`); A3 keeps
whatever /work/h_a3 designs. In the repository the leaves are shared by both chips; the
two chips here use two leaf sets that differ in the pair's L and the fold width (table 2).
Chip B's set, at chip B's counts, also meets every chip A row (run below): one set for both
chips is possible at chip B's area.

## 1. Figures per corner

All from `bash /work/design/la/run_role.sh CHIP la` run in /work/h_la with the leaves of the
chip's folder here (the script runs `signoff sim signoff/CHIP.toml opamp_la --schematic` and
`signoff sim signoff/CHIP.toml opamp_la_offset --schematic --samples 40`); the raw output is
in `chip_a/runs/run_role_tsense_a.log` and `chip_b/runs/run_role_tsense_b.log`.

Chip A (`chip_a/`: k 2, m 4, c 13, I_b 0.2 uA; benches with `.param ib_uA = 0.2`):

| corner | gain_dB | pm_deg | in_err_mV | out_err_mV | idd_uA | UGF, kHz |
|---|---|---|---|---|---|---|
| tt | 111.88 | 65.46 | 0.0003 | 0.0012 | 7.63 | 378 |
| ss_cold | 109.93 | 66.53 | 0.0102 | 0.0015 | 7.46 | 395 |
| ff_hot | 108.56 | 63.51 | 0.0011 | 0.0021 | 7.82 | 361 |
| sf_cold | 109.95 | 64.24 | 0.0159 | 0.0015 | 7.39 | 442 |
| fs_hot | 111.63 | 65.89 | 0.0008 | 0.0014 | 7.93 | 324 |
| row | >= 80, met | >= 60, met | <= 0.1, met | <= 0.55, met | | |

Offset sigma, chip A: **0.586 mV** (line 0.825, met), 40 samples at tt,
`signoff sim signoff/tsense_a.toml opamp_la_offset --schematic --samples 40`.

Chip B (`chip_b/`: k 2, m 4, c 22, I_b 0.2 uA; benches with `.param ib_uA = 0.2`):

| corner | gain_dB | pm_deg | in_err_mV | out_err_mV | idd_uA | UGF, kHz |
|---|---|---|---|---|---|---|
| tt | 116.54 | 66.20 | 0.0003 | 0.0007 | 7.50 | 217 |
| ss_cold | 114.14 | 68.38 | 0.0117 | 0.0009 | 7.32 | 223 |
| ff_hot | 110.96 | 63.56 | 0.0007 | 0.0017 | 7.69 | 204 |
| sf_cold | 113.64 | 66.42 | 0.0199 | 0.0010 | 7.26 | 249 |
| fs_hot | 115.22 | 65.51 | 0.0005 | 0.0009 | 7.80 | 182 |
| row | >= 80, met | >= 60, met | <= 0.1, met | <= 0.55, met | | |

Offset sigma, chip B: **0.399 mV** (line 0.495, met), 40 samples at tt,
`signoff sim signoff/tsense_b.toml opamp_la_offset --schematic --samples 40`.

Chip B's leaves and counts run on chip A's benches (`run_role.sh tsense_a la`,
`chip_b/runs/run_role_tsense_a_with_chip_b_leaves.log`) give the same figures to the last digit
(the two chips' benches and seeds are the same), offset 0.399 mV against 0.825: met.

Phase margin: the worst corner is ff_hot on both chips (63.5 and 63.6 deg, above the 62 deg aim).

## 2. Devices

Per half (k = 2 halves a side, 6 halves drawn with the two dummies), and the bias leaf and one
output unit. A "4 x L18" device is four devices of that W and L 18 in series with one gate (the
kit bins no L above 20): the internal nodes `xmbot_1..3` (and likewise in the bias leaf) are new
nets inside the leaves, needed for nothing else. Ports and the cell's nets are unchanged.

| device | kit device | W, um | L, um | m | chip A | chip B |
|---|---|---|---|---|---|---|
| M_in (pair) | `pfet_01v8` (regular Vt) | 20 | A 7, B 15 | 1 | | |
| M_tail | `pfet_01v8_lvt` | 4 | 4 | 1 | | |
| M_bot (fold sink) | `nfet_01v8` | A 2.08, B 1.84 | 4 x 18 | 1 | s = 0.32 | s = 0.16 |
| M_nc | `nfet_01v8` | 1 | 2 | 1 | | |
| M_pc | `pfet_01v8_lvt` | 1 | 2 | 1 | | |
| M_ld (mirror) | `pfet_01v8` | 0.6 | 10 | 1 | | |
| bias M_nb, M_pb1, M_cp1 | `nfet_01v8` | 1.6 | 4 x 18 | 1 | | |
| bias M_pb2 (PB diode), M_cn1 | `pfet_01v8_lvt` | 4 | 4 | 1 | | |
| bias M_cn2 | `nfet_01v8` | 4 | 2 | 1 | | |
| bias M_cn3 (weak) | `nfet_01v8` | 1 | 3 x 18 | 1 | | |
| bias M_cp2 | `pfet_01v8_lvt` | 4 | 2 | 1 | | |
| bias M_cp3 (weak) | `pfet_01v8_lvt` | 0.8 | 16 | 1 | | |
| out M_n | `nfet_01v8` | 4 | 1 | 1 | | |
| out M_p | `pfet_01v8_lvt` | 2 | 2 | 5 | | |

s = I_casc / I_in is set by the fold stack's W against the NB diode's (same stack): 2.08/1.6
and 1.84/1.6. Operating points: `python3 /work/design/la/op.py build/signoff/tsense_X.sim.opamp_la/spec/opamp_la/CORNER xdut`
after each final run, saved in `chip_*/runs/op_CORNER.txt`; table made by
`python3 optable.py chip_a` (and `chip_b`). marg = |V_DS| - |V_DSAT|; a stack is shown by its top
device (its lower devices run in triode, as a long channel does); M_cn3 and M_cp3 are the
bias leaf's weak devices, at the edge of triode by design, as in the original leaf.

Chip A (side 1 = diode side xh_s1, side 2 = output side xh_s2):

| device | I_D tt, uA | gm/ID tt | marg tt, V | worst corner | marg there, V | gm/ID there |
|---|---|---|---|---|---|---|
| M_in | 0.200 | 17.3 | 0.987 | fs_hot | 0.673 | 13.9 |
| M_tail | 0.200 | 13.8 | 0.379 | sf_cold | 0.254 | 17.3 |
| M_bot stack (top device) | 0.265 | 12.2 (stack 6.8) | 0.012 | ss_cold | 0.008 | 13.8 |
| M_nc, side 1 | 0.065 | 22.7 | 0.360 | sf_cold | 0.272 | 25.7 |
| M_nc, side 2 | 0.065 | 22.7 | 0.273 | ff_hot | 0.105 | 18.6 |
| M_pc, side 1 | 0.065 | 15.7 | 0.682 | fs_hot | 0.342 | 13.6 |
| M_ld | 0.065 | 10.1 | 0.175 | sf_cold | 0.127 | 11.5 |
| M_nb stack (top) | 0.200 | 13.0 | 0.569 | ff_hot | 0.476 | 11.0 |
| M_pb2 | 0.201 | 13.8 | 0.419 | fs_hot | 0.076 | 10.9 |
| M_cn2 | 0.205 | 23.7 | 0.543 | ff_hot | 0.441 | 18.4 |
| M_cp2 | 0.200 | 16.5 | 0.467 | fs_hot | 0.140 | 13.6 |
| out M_n | 1.440 | 20.3 | 0.233 | fs_hot | 0.212 | 16.4 |
| out M_p | 1.440 | 12.5 | 1.387 | fs_hot | 1.345 | 10.1 |

Chip B:

| device | I_D tt, uA | gm/ID tt | marg tt, V | worst corner | marg there, V | gm/ID there |
|---|---|---|---|---|---|---|
| M_in | 0.200 | 16.5 | 0.993 | fs_hot | 0.674 | 13.1 |
| M_tail | 0.200 | 13.8 | 0.334 | sf_cold | 0.218 | 17.3 |
| M_bot stack (top device) | 0.232 | 12.6 (stack 6.8) | 0.037 | ss_cold | 0.028 | 14.3 |
| M_nc, side 1 | 0.032 | 23.8 | 0.403 | sf_cold | 0.305 | 27.1 |
| M_nc, side 2 | 0.032 | 23.8 | 0.255 | ff_hot | 0.076 | 19.4 |
| M_pc, side 1 | 0.032 | 17.2 | 0.604 | fs_hot | 0.225 | 15.5 |
| M_ld | 0.032 | 12.7 | 0.251 | sf_cold | 0.186 | 14.5 |
| bias and output units | as chip A | | | | | |

"stack 6.8": the composite gm/ID of the whole four-device stack at tt, from a 1 % current step
(`python3 probes/stackg.py 'foldA nfet_01v8 2.08 18 4 0.265' ...`). The fold stack's top device
sits at the saturation edge (8 to 37 mV): V(F) could be raised 30 to 40 mV by a narrower M_cn3
(the output-side M_nc at ff_hot has 76 to 105 mV to give); not done, the gain (108.6 dB worst)
and windows show no loss.

## 3. Offset breakdown (the offset formula of architecture 2.6) against the measured sigma

sigma^2 = sigma_in^2 + (gm_f/gm_in)^2 sigma_f^2 + (gm_m/gm_in)^2 sigma_m^2, each sigma the
pair mismatch sigma(dV_GS) of one half's device over sqrt(k) = sqrt 2. sigma(dV_GS) measured on
the exact devices and currents (diode pairs, stacks as stacks, 60 seeds, tt 25 C):
`python3 probes/mkmm.py probes/mm_final.sp ...; ngspice -b probes/mm_final.sp` (log
`probes/mm_final.log`, +-9 % sampling error each). gm ratios: I x gm/ID from the tt operating
point (pair and mirror from op.py, the fold stack's composite 6.8).

| share | chip A: sigma(dV_GS) one device, mV | gain to input | per side, mV | chip B: sigma(dV_GS), mV | gain | per side, mV |
|---|---|---|---|---|---|---|
| pair (A 8.2 / 8.5 mV um) | 0.694 | 1 | 0.491 | 0.492 | 1 | 0.348 |
| fold stack (A 6.9 / 5.3 mV um) | 0.564 | 0.265x6.8 / 0.2x17.3 = 0.52 | 0.208 | 0.463 | 0.232x6.8 / 0.2x16.5 = 0.48 | 0.156 |
| mirror M_ld (A 7.6 / 8.4 mV um) | 3.108 | 0.0645x10.1 / 0.2x17.3 = 0.19 | 0.414 | 3.414 | 0.0322x12.7 / 0.2x16.5 = 0.12 | 0.299 |
| total, formula | | | **0.675** | | | **0.485** |
| measured (signoff, 40 samples) | | | **0.586** | | | **0.399** |

Both measured figures are under the formula (13 % and 18 %), inside the 40-sample error
(+-11 %, 1 sigma) plus the +-9 % of each A. Chip A's formula leaves 18 % to the line; chip B's
formula leaves only 2 %: the row is met on the signoff's fixed seeds, but a change of seeds
or of the device list (which reshuffles the draws) could land near the line. Attempts b6/b7
(a longer mirror: formula about 0.43 mV) measured 0.460 mV on the same seeds.

Note for the repository: the kit's mismatch model draws one mismatch per instance whatever
its m: a W 12 L 8 m = 4 pair measured sigma 0.963 mV, the figure of one W 12 L 8 device
(`probes/mm_a.log`, written by an earlier `mkmm.py` where the fourth field was m). The first
scratch run's `W0.6 L18 m=4` fold sink counts as one 0.6 x 18 device in simulation. Every
matched device here is one instance or a series stack of instances.

## 4. Area

`python3 area.py chip_a` and `python3 area.py chip_b` (gate area = sum W L m; footprint
(W + 0.8)(L + 0.9) per device; drawn estimate = 1.1 x (1.5 x footprints + c x 11.48 x 12.14)).

| | chip A | chip B |
|---|---|---|
| matched gate area per side: pair | 280 um2 | 600 um2 |
| matched gate area per side: fold stacks | 300 um2 | 265 um2 |
| matched gate area per side: mirror | 12 um2 | 12 um2 |
| gate area per half / bias leaf / output unit | 316 / 460 / 24 um2 | 458 / 460 / 24 um2 |
| all gate area (6 halves, bias, m units) | 2 451 um2 (632 in the two dummies) | 3 307 um2 (917 in the dummies) |
| MIM (c units of 10 x 10) | 1 300 um2 (c 13) | 2 200 um2 (c 22) |
| drawn estimate | about 7 800 um2 | about 10 700 um2 |
| area line per op-amp | 1 500, **not met** | 1 750, **not met** |

The line is out of reach with this approach: chip A's pair alone (both sides and dummies,
840 um2) plus its Miller capacitor (1 300 um2) pass 1 500 um2. The waste that could go first:
the bias leaf's three 4 x L18 copies (M_nb, M_pb1, M_cp1, 345 um2; M_pb1 and M_cp1 need not
match the fold), the fold stacks in the dummy halves, and chip A's fold stacks (3 x L18 instead
of 4, attempt a4: offset 0.760 mV measured, same formula). Not tried: a stacked MIM
(cap_mim_m3_2 over m3_1) for twice the capacitance per area.

## 5. Attempt log (in order)

Each: sizing file in `attempts/`, run by `probes/try.sh SIZING CHIP` (writes the leaves with
`probes/gen.py`, then `run_role.sh`); log `attempts/last_NAME_CHIP.log` (s1 was run by hand,
figures from the session). gain / PM / in_err as min-max over the five corners.

| # | sizing | chip | gain, dB | PM, deg | in_err max, mV | offset, mV | idd tt, uA | what it showed |
|---|---|---|---|---|---|---|---|---|
| 0 | repository leaves (lvt W2 pair), k2 m2 c9, I_b 0.56 | A | 98.4-101.2 | 61.5-64.6 | 0.063 | 9.07 | 9.68 | baseline |
| s1 | regular pfet pair W20 L8; fold 3 x L18 W1.5 vs NB 3 x L18 W1.2 (s 0.29); mirror W0.6 L10; tail/PB lvt W4 L2; I_b 0.2; k2 m4 c9 | A | 88.6-119.9 | 54.6-61.7 | 0.017 | 0.731 | 6.37 | offset met at once; ff_hot: V(F) 0.48 V puts the output-side M_nc in triode |
| s2 | s1, M_cn3 W1.0 (lower V(F)), c12 | A | 106.8-112.5 | 57.8-66.0 | 0.024 | 0.741 | 6.36 | hot PM low: tail (lvt L2) gains current at hot, s falls to 0.16 |
| s3 | s2, tail/PB diode/M_cn1 lvt W4 L4, out M_p W2 L2 m5 | A | 108.4-111.7 | 62.0-65.7 | 0.017 | 0.740 | 7.60 | all chip A rows met |
| b1 | s3 with pair W36 L10 | B | 108.4-111.7 | 51.6-55.8 | 0.013 | 0.626 | 7.60 | a larger pair costs 10 deg (see reasoning) |
| s4 | s3 with pair W20 L12 | A | 108.3-111.6 | 57.2-61.5 | 0.026 | 0.689 | 7.60 | pair L costs PM too: the drain transcapacitance |
| b2 | pair W20 L18; fold 4 x L18 W2 vs NB W1.6 (s 0.25); c20 | B | 109.2-112.8 | 62.5-66.0 | 0.037 | 0.477 | 7.59 | B met, thin |
| b3 | b2, fold W1.84 (s 0.16) | B | 111.0-116.5 | 59.1-64.6 | 0.025 | 0.386 | 7.50 | mirror share halves; PM ff_hot misses |
| b4 | b3, c22 | B | 111.0-116.4 | 61.5-66.7 | 0.025 | 0.386 | 7.50 | all met, PM under the 62 aim |
| b5 | b4, pair W20 L15 | B | 111.0-116.5 | 63.6-68.4 | 0.020 | 0.399 | 7.50 | **chip B final** |
| a2 | b5 leaves with pair W20 L7, c10 | A | 111.3-117.2 | 50.7-57.4 | 0.009 | 0.513 | 7.50 | s 0.16 needs the low UGF of c ~20 |
| a3 | a2, fold W2.08 (s 0.32), c12 | A | 108.6-111.9 | 61.8-65.0 | 0.016 | 0.586 | 7.63 | met, PM 61.8 |
| a4 | a3, fold 3 x L18 W1.56 (NB left 4 x L18 W1.6) | A | 107.8-112.2 | 64.2-66.3 | 0.015 | 0.760 | 7.60 | less area, same formula, worse draw |
| a5 | a3, c13 | A | 108.6-111.9 | 63.5-66.5 | 0.016 | 0.586 | 7.63 | **chip A final** |
| b6 | b5, mirror M_ld two W0.6 L10 in series | B | 111.0-116.6 | 56.8-62.8 | 0.044 | 0.460 | 7.50 | mirror gate area on X1 costs 7 deg |
| b7 | b6, c27 | B | 110.9-116.4 | 61.2-66.9 | 0.044 | 0.460 | 7.50 | PM back, offset no better on these seeds; b5 kept |

Out windows were 0.0005 to 0.0031 mV in every attempt but s1 (0.023 mV at ff_hot, M_nc in triode); row 0.55.

## Reasoning

**Regular-Vt pair works; no lvt in a matched position.** At 0.2 uA a
W 20 pfet_01v8 runs at gm/ID 17 (tt) to 22 (cold) with V_SG 1.02 to 1.19 V (sf_cold), so the
tail (lvt W4 L4, V_DSAT 0.06 V at cold) keeps 0.22 to 0.25 V of margin at sf_cold at the middle
of the input sweep (about 50 mV less at its top, where in_err stays 0.016 / 0.020 mV); at hot a
V_SG of about 0.85 V leaves V(F) lots of room (the fs_hot
window of the lvt pair, 0.21 mV in the first scratch run, is 0.0008 mV here). `python3
probes/devprobe.py ...` gave those single-device figures at the five corners. lvt stays only
where it was: tail, PB diode, M_cn1, M_pc, M_cp2/3 and the output M_p; none is matched (M_pc is
a cascode, its share negligible). Whether they must be lvt was not tested.

**Offset.** The pair takes most of the budget; the fold sinks run at composite gm/ID 6.8 in
four-device L 72 stacks (carrying (1 + s) I_in); the mirror runs small and at gm/ID 10 to 13,
and s = I_casc/I_in is low (0.32 A, 0.16 B) so that its gain to the input is 0.19 / 0.12.
The mirror cannot go to strong inversion: a regular pfet's V_SG at cold (1.2 to 1.3 V at
gm/ID 10 to 12) already leaves X1 only about 0.35 V above ground at 1.62 V.

**Phase margin: three limits, all set by Cc against a node.** (a) The pair's drain
transcapacitance: a pfet in weak inversion has C_dg of about 1.04 fF per um2 of gate
(`ngspice -b probes/cdg_probe.sp`, five geometries, gm/ID 17.4), a feed-forward current that
acts as a right-half-plane zero at gm_in/C_dg; the lag at the UGF is about atan(C_dg,side/Cc),
so the pair's gate area per side must stay well under Cc (W20 L8 to L12 cost 4.4 deg predicted,
5 measured; W36 L10 cost 10 deg). (b) The fold node F: its pole is gm_nc/C_F with gm_nc of the
small cascode current (AC probe on s4 at tt, `probes/ac_phase_probe_s4_tt.sp` run in a copy of
the tt run folder: V(F) of side 1 at -18 deg and V(X1) at -30 deg at the UGF). (c) The mirror
doublet on X1: the ratio of its pole to the UGF is x_m Cc / C_X1 (x_m = gm_m/gm_in); at fixed
ratio the mirror's share grows with its gate area (b6: doubling it cost 6 to 7 deg). All three
scale with Cc over a node quantity; second-stage speed does not help them. Hence c = 13 (A)
and c = 22 (B), with the UGF at 180 to 440 kHz, and the second stage at 4 units of 1.44 uA
(gm/ID 20) keeps its pole and zero far off. A low-s design (b3) needs the larger Cc.

**Current.** I_b 0.2 uA: pair 4 x 0.2, cascodes 4 x 0.065 (A) or 0.032 (B), bias leaf 4 x 0.2,
second stage 4 x 1.44 uA; 7.50 to 7.63 uA at tt, 7.93 uA at most (fs_hot).

**State of the clone.** /work/h_la/leaf holds chip A's set (the a5 run),
build/chip_a/opamp_la.spice and build/chip_b/opamp_la.spice are the netlists as simulated
(`bin/oratrim netlist-opamps CHIP` from build/CHIP/opamps.tcl with la_k 2, la_m 4, la_c 13 or
22, la_ib_uA 0.2); chip B's figures need chip B's leaves from `chip_b/` copied into leaf/.
`la_offset_mV` in opamps.tcl is the sizing tool's old prediction, not updated; the bench
headers still say 0.56 uA in their comment (only the .param was changed). A3 in the clone uses
these leaves too; its figures were not run.

## Files

- `chip_a/`, `chip_b/`: the leaves used (`opamp_half_p.spice`, `opamp_bias.spice`,
  `opamp_out.spice`, `mim_cap.spice` unchanged), `opamp_la.spice` (the cell netlist as
  simulated), `opamps.tcl` (la_k, la_m, la_c, la_ib_uA), the two bench decks with
  `ib_uA = 0.2`, the sizing file, `runs/` (signoff output and op points per corner).
- `attempts/`: every sizing file and its run log. `probes/`: gen.py, try.sh, devprobe.py,
  stackg.py, mkmm.py and the mismatch logs, the C_dg and AC probes.
- `run_role.sh`, `op.py`: copies of /work/design's tools; `optable.py`, `area.py`: the table
  and area scripts of this README.
