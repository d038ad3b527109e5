# A3 (opamp_a3): offset redesign on schematics 

> Study report of role a3, written during the study (2026-12-24). Its attempt runs were
> made in scratch folders of that session (`/work/h_a3`, a clone of the repository, and
> `/work/design/a3`), which are not part of the repository: the scripts and logs it names
> there are not committed. The final schematics are in `chip_a/` and `chip_b/` beside this file,
> and `tclsh benches/probes/offset_redesign/run.tcl a3` reruns their figures from the
> repository (README.md of this folder). Nothing here was laid out or extracted.

Status of the final sizing (`final/`), schematic, kit models, both chips:

| row | chip A | chip B | limit |
|---|---|---|---|
| opamp_a3_gain | met, 88.24 dB at ff_hot | met, 88.24 dB at ff_hot | >= 80 dB |
| opamp_a3_pm | met, 64.60 deg at ff_hot | met, 64.60 deg at ff_hot | >= 60 deg (aim 62) |
| opamp_a3_in_window | met, 0.0340 mV at fs_hot | met, 0.0340 mV at fs_hot | <= 0.25 mV |
| opamp_a3_out_window | met, 0.00077 mV at ff_hot | met, 0.00158 mV at ff_hot | <= 0.04 mV |
| opamp_a3_offset_sigma (40 samples) | met, 0.2908 mV | met, 0.2908 mV | <= 0.35 mV |
| idd at tt | 5.18 uA | 5.18 uA | <= 9 uA (budget) |
| drawn area (estimate) | **16 340 um2: not met** | same | 4 000 um2 |

Every row is met on both chips. The area line is not: the 0.35 mV line needs about 16 000 um2
as the generator draws the cell (about 11 500 um2 with slim dummies and the MIM over the devices).
No sizing meets 0.35 mV in about 4 000 um2, and neither of the relaxed lines (0.54 mV on chip A,
0.46 mV on chip B) fits in it either (table 4b). The lvt input pair alone needs (14.2 / sigma)^2
um2 of gate a side: 1 650 um2 at 0.35 mV, 950 at 0.46 and 690 at 0.54.

This study uses a3's own half and bias leaves. In the repository, la and a3 share
`opamp_half_p` and `opamp_bias`, and a12 shares `opamp_bias`. Here both leaves were rewritten
for a3 only, in the scratch clone /work/h_a3; la is designed separately in /work/h_la. Putting
these leaves into the repository needs a3-specific cells (for example `opamp_half_p3`,
`opamp_bias3`) or leaves shared with the la design. `opamp_out` is unchanged.

## (1) Figures per corner, final sizing

Commands, from /work/h_a3 with `final/` in place:

    python3 build/a3scratch/gen.py /work/design/a3/final/sizing.json
    bash build/run_role.sh tsense_a a3
    bash build/run_role.sh tsense_b a3

`gen.py` writes the leaves, the a3 counts of `build/chip_{a,b}/opamps.tcl` and `ib_uA` of the
four a3 decks, then runs `bin/oratrim netlist-opamps chip_a` and `chip_b`. `run_role.sh` is a copy
of /work/design/run_role.sh. It runs `signoff sim signoff/tsense_X.toml opamp_a3 --schematic`
and then `signoff sim signoff/tsense_X.toml opamp_a3_offset --schematic --samples 40`.

Chip A (`signoff/tsense_a.toml`, run of 2026-12-24 16:19 UTC):

| corner | gain_dB | pm_deg | in_err_mV | out_err_mV | idd_uA | ugf_Hz | output range reached, V |
|---|---|---|---|---|---|---|---|
| tt | 111.32 | 69.01 | 0.000528 | 0.000118 | 5.183 | 3.09e5 | 0.1715 to 0.2115 |
| ss_cold | 110.79 | 69.29 | 0.000525 | 0.000146 | 4.944 | 2.95e5 | 0.1298 to 0.1698 |
| sf_cold | 111.49 | 70.01 | 0.000347 | 0.000131 | 4.855 | 3.33e5 | 0.1298 to 0.1698 |
| ff_hot | 88.24 | 64.60 | 0.010698 | 0.000768 | 5.235 | 3.18e5 | 0.2357 to 0.2757 |
| fs_hot | 98.58 | 65.04 | 0.034028 | 0.000331 | 5.283 | 2.75e5 | 0.2357 to 0.2757 |

Chip B (`signoff/tsense_b.toml`): gain, PM, in_err and idd are the same as chip A. The two
decks differ only in the output range.

| corner | gain_dB | pm_deg | in_err_mV | out_err_mV | idd_uA | output range reached, V |
|---|---|---|---|---|---|---|
| tt | 111.32 | 69.01 | 0.000528 | 0.000102 | 5.183 | 0.3362 to 0.3762 |
| ss_cold | 110.79 | 69.29 | 0.000525 | 0.000106 | 4.944 | 0.2586 to 0.2986 |
| sf_cold | 111.49 | 70.01 | 0.000347 | 0.000096 | 4.855 | 0.2586 to 0.2985 |
| ff_hot | 88.24 | 64.60 | 0.010698 | 0.001582 | 5.235 | 0.4556 to 0.4956 |
| fs_hot | 98.58 | 65.04 | 0.034028 | 0.000481 | 5.283 | 0.4556 to 0.4956 |

Offset sigma (tt, follower at 0.475 V):

| chip | 40 samples (the row) | 200 samples | command |
|---|---|---|---|
| A | 0.2908 mV | 0.2995 mV | `signoff sim signoff/tsense_a.toml opamp_a3_offset --schematic --samples 40` (and `--samples 200`) |
| B | 0.2908 mV | 0.2995 mV | `signoff sim signoff/tsense_b.toml opamp_a3_offset --schematic --samples 40` (and `--samples 200`) |

The two offset decks differ only in their title, so the figures are the same.

Counts and bias: a3_k 2, a3_m 2, a3_c 6, a3_ib_uA 0.15 (`final/counts.txt`). The bench
`ib_uA` is 0.15 in all four a3 decks (`final/bench_ib_uA.txt`).

## (2) Devices, final sizing (per half; k = 2 halves a side, rows D L R R L D)

Source of the table: `python3 build/a3scratch/devtable.py d1b.json d1b`, which reads the
operating points from the study's fixed copy of op.py (see "Tools" below), chip A run.

- The operating point is at the middle of the input range, 0.475 V.
- Stacks are listed drain end first. The V_DS - V_DSAT column for a stack gives the
  drain-end gate; the stack is in saturation while that gate is.
- gm/ID of a stack as a whole comes from the injected sensitivities (table 3), not from
  the drain-end gate. Fold sink: 0.302 x 20.1 / 1.107 = 5.5 /V. Mirror: 0.089 x 20.1 / 0.107 = 16.8 /V.
- s = I_casc / I_in = 0.107 at tt. It is 0.08 at the hot corners and 0.13 at the cold corners.

| device | type | W, um | L, um (gates in series) | m | I, uA (tt) | gm/ID, 1/V (tt) | V_DS - V_DSAT, V (tt) | worst corner: V_DS - V_DSAT, V | gm/ID there |
|---|---|---|---|---|---|---|---|---|---|
| M_in (pair), n-well on VDD | pfet_01v8_lvt | 110 | 10 | 1 | 0.151 | 20.1 | 0.586 | fs_hot: 0.214 | 17.7 |
| M_tail | pfet_01v8_lvt | 2 | 8 | 1 | 0.151 | 10.2 | 0.619 | sf_cold: 0.282 | 13.0 |
| M_bot (fold sink) | nfet_01v8 | 1.617 | 1.5 + 6 x 18.5 + 17 (129.5) | 1 | 0.167 | 5.5 whole (22.5 drain gate) | 0.058 | ss_cold: 0.047 | - |
| M_nc, side 2 | nfet_01v8 | 0.42 | 4.5 | 1 | 0.016 | 22.1 | 0.201 | ff_hot: 0.017 | 17.6 |
| M_nc, side 1 | nfet_01v8 | 0.42 | 4.5 | 1 | 0.016 | 22.0 | 0.322 | sf_cold: 0.057 | 25.2 |
| M_pc, side 1 | pfet_01v8_lvt | 2 | 2 | 1 | 0.016 | 19.2 | 0.683 | fs_hot: 0.363 | 17.0 |
| M_ld (mirror) | pfet_01v8 | 6 | 15 + 15 | 1 | 0.016 | 16.8 whole (17.6 drain gate) | 0.208 | sf_cold: 0.165 | 22.2 |
| nb (takes I_b) | nfet_01v8 | 1.47 | as M_bot | 1 | 0.150 | as M_bot | 0.560 (diode) | ff_hot: 0.462 | - |
| pb1 | nfet_01v8 | 1.47 | as M_bot | 1 | 0.150 | as M_bot | 0.844 | sf_cold: 0.490 | - |
| pb2 (diode) | pfet_01v8_lvt | 2 | 8 | 1 | 0.150 | 10.2 | 0.460 | fs_hot: 0.114 | 8.0 |
| cn1 | pfet_01v8_lvt | 2 | 8 | 1 | 0.151 | 10.2 | 0.626 | ss_cold: 0.476 | 12.6 |
| cn2 (diode) | nfet_01v8 | 4 | 1 | 1 | 0.151 | 24.9 | 0.548 | ff_hot: 0.451 | 19.6 |
| cn3 (weak, in triode by design) | nfet_01v8 | 1 | 8 x 18.1 | 1 | 0.151 | - | 0.009 | ff_hot: 0.003 | - |
| cp1 | nfet_01v8 | 1.47 | as M_bot | 1 | 0.150 | as M_bot | 0.753 | sf_cold: 0.418 | - |
| cp2 (diode) | pfet_01v8_lvt | 2 | 2 | 1 | 0.150 | 15.1 | 0.431 | fs_hot: 0.091 | 12.1 |
| cp3 (weak, in triode by design) | pfet_01v8_lvt | 2 | 16 | 1 | 0.150 | 6.8 | -0.031 | fs_hot: -0.066 | 5.2 |
| MN (opamp_out, unchanged) | nfet_01v8 | 2 | 1 | 1 | 1.957 | 16.6 | 0.379 | fs_hot: 0.350 | 13.8 |
| MP (opamp_out, unchanged) | pfet_01v8_lvt | 2 | 1 | 1 | 1.957 | 9.1 | 1.146 | ss_cold: 1.006 | 11.1 |

Nodes (V), same op runs:

| corner | V(F) | X1 | X2 | tail S | V(SCN) | PB | CN | CP |
|---|---|---|---|---|---|---|---|---|
| tt | 0.399 | 0.782 | 0.659 | 1.029 | 0.427 | 1.189 | 1.022 | 1.097 |
| ss_cold | 0.326 | 0.466 | 0.714 | 1.180 | 0.367 | 0.823 | 1.024 | 0.748 |
| sf_cold | 0.333 | 0.441 | 0.662 | 1.224 | 0.353 | 0.771 | 0.961 | 0.699 |
| ff_hot | 0.506 | 1.168 | 0.591 | 0.830 | 0.520 | 1.607 | 1.033 | 1.493 |
| fs_hot | 0.507 | 1.195 | 0.643 | 0.781 | 0.540 | 1.660 | 1.104 | 1.542 |

The tightest point is M_nc of side 2 at ff_hot. There V(F) = 0.506 V and X2 = V_GS(MN) =
0.591 V, which leaves 0.017 V over V_DSAT. The gain is still 88 dB there. V(F) is set by the
fold sink, whose V_DSAT at hot is about 0.44 V. X2 is set by the second stage, which is kept.
More room here would come from a longer MN (an opamp_out change) or from a lower sink V_ov,
which costs offset.

## (3) Offset breakdown, final sizing (the offset formula of architecture 2.6 against the measured sigma)

Per side: sigma_c = |S_c| A_c / sqrt(W L_c). S_c is the output change of the follower per mV of
gate shift on device class c of the side-1 halves (INN side). It is injected with a voltage
source at the gate, on the offset deck at tt without mismatch:
`python3 build/a3scratch/sens.py chip_a build/a3scratch/d1b.json`. This gives S_pair = 1.000 by
construction. S_c = (gm_c / gm_in) for the fold sinks and the mirror.

| class | S_c, mV/mV | W L a side, um2 | A, mV um | source of A | sigma_c, mV | in circuit, 200 seeds, mV |
|---|---|---|---|---|---|---|
| pair (lvt) | 1.000 | 2 x 1100 = 2200 | 15.4 (14.2 effective) | kit card: sw_mm_vth0 = 10.89 mV um a device, x sqrt 2 a pair; the kit's delvto moves V_GS of this pair by 0.92 of its value at this operating point (`alter` test below) | 0.328 (0.303) | 0.2994 (lvt only) |
| fold sink (nfet stack) | 0.302 | 2 x 209 = 419 | 7.8 | diode pairs of this stack, 2 x 100 seeds: 8.3 and 7.2 (`mm_a3.py`) | 0.115 | 0.1089 (nfet only) |
| mirror (pfet stack) | 0.089 | 2 x 180 = 360 | 8.2 | diode pair, 100 seeds (kit card 8.28) | 0.038 | 0.0402 (pfet only) |
| NMOS cascode | 0.0033 | 1.9 | 4.75 | kit card | 0.011 | (in nfet) |
| tail, PMOS cascode | < 0.0002 | | | | ~0 | |
| RSS | | | | | 0.350 with A_pair 15.4; 0.327 with 14.2 | 0.2995 (all, 200); 0.2908 (all, 40, the row) |

In-circuit figures: `RUNDIR=build/a3scratch/d1b_offset_run python3 build/a3scratch/mcsplit.py chip_a 200 nfet,pfet,lvt`.
This reruns the tt sample deck of the sign-off for seeds 1 to 200. It keeps the V_T mismatch
constant of one device family and sets the other two to 0.

Why the measured sigma is about 0.85 times the card formula (the same for every sizing in table 5):

1. The kit's mismatch is a delvto on each instance. With `alter ...xmin...[delvto] = 1 mV` on
   the two side-1 pair devices, the follower moves 0.921 mV. A diode-connected lvt W 110 L 10
   at 0.15 uA moves 0.92 mV. So the effective pair A is 14.2 mV um, not 15.4.
2. Over seeds 1 to 200, the four pair delvto values drawn give a pair term of 0.3252 mV
   (`dvpair.py`; the card expects 0.328). 0.92 x 0.3252 = 0.299, which is the lvt-only figure.

Every sizing in this study keeps the instance order, so the fixed seeds draw the same numbers
for the pair. A design sized to the 40 samples alone therefore carries the same luck. The final
sizing meets the line by the card formula too: 0.350 with A = 15.4, 0.327 with the effective 14.2.

## (4) Area, final sizing

`python3 build/a3scratch/area.py build/a3scratch/d1b.json` (`--slim-dummies` for the second estimate).

| item | um2 |
|---|---|
| matched gate a side: pair 2200, fold sinks 419, mirror 360 | 2 979 |
| all gate: 4 halves 6 045, 2 dummy halves 3 023 (the generator's D L R R L D), bias 788, output 8 | 9 864 |
| MIM: c = 6 units, 600 um2 of capacitor (1.2 pF), tiles of 11.48 x 12.14 um (leaf/mim_cap.mag) | 836 |
| drawn estimate, as the generator tiles it (full dummy halves, MIM beside the rows) | **16 340** |
| drawn estimate, MIM over the devices | 15 504 |
| drawn estimate, slim dummies (one dummy gate strip by each matched column), MIM beside / over | 12 381 / 11 544 |

Estimate: each device is (W + 0.6) x (sum of L + 0.6 per diffusion strip) um2, that is 0.3 um
end caps and 0.6 um strips. The sum is multiplied by 1.3 for wells, taps, spacing and routing,
and the MIM tiles are added. Nothing was drawn in Magic.

### (4b) Area against sigma: every sizing that meets the other rows on both chips

| sizing (folder) | pair W x L a half (a side) | sink, mirror a side, um2 | c | all gate, um2 | drawn, as generated / slim + MIM over, um2 | sigma, 40 / 200 samples, mV | card formula (A_pair 15.4), mV | lines met (row, 40 samples) |
|---|---|---|---|---|---|---|---|---|
| final (`final/`) | 110 x 10 (2200) | 419, 360 | 6 | 9 864 | 16 340 / 11 544 | 0.291 / 0.300 | 0.350 | 0.35 (both chips) |
| `alt_l46/` | 65 x 10 (1300) | 220, 300 | 5 | 6 008 | 10 398 / 7 192 | 0.381 / 0.377 | 0.450 | 0.46 (B), 0.54 (A) |
| `alt_l54/` | 50 x 10 (1000) | 160, 240 | 5 | 4 666 | 8 393 / 5 715 | 0.439 / 0.434 | 0.526 | 0.46 (B, by the row only), 0.54 (A) |
| `alt_4000_slim/` | 31 x 10 (620) | 100, 180 | 4 | 3 084 | 5 866 / 3 958 | 0.547 / 0.590 | 0.682 | none |
| `alt_4000/` | 13 x 10 (260) | 80, 150 | 4 | 1 827 | 3 996 / 2 586 | 0.868 / 0.870 | 1.016 | none |

Each alternative was run with `run_role.sh` on both chips. Gain, PM and both windows are met
everywhere:

| sizing | min gain | min PM | in_err max | out_err max |
|---|---|---|---|---|
| l46 | 91.2 dB | 65.9 deg | 0.022 mV | 0.0011 mV |
| l54 | 89.8 dB | 67.3 deg | 0.022 mV | 0.0013 mV |
| 4000_slim | 89.8 dB | 67.0 deg | 0.015 mV | 0.0013 mV |
| 4000 | 90.1 dB | 66.6 deg | 0.0095 mV | 0.0013 mV |

The 200-sample figures come from `signoff sim signoff/tsense_a.toml opamp_a3_offset --schematic --samples 200`.

Answers to the study's questions:

- **0.35 mV cannot be met within about 4 000 um2.** The least sigma reached at about 4 000 um2 is:
  - as the generator draws the cell: 0.87 mV (`alt_4000`, 3 996 um2, 200 samples 0.870);
  - with slim dummies and the MIM over the devices, which the generator does not draw:
    0.55 mV on the 40 samples (`alt_4000_slim`, 3 958 um2), 0.59 mV on 200 samples, 0.68 by the
    card formula.
- So the sigma at which a design fits 4 000 um2 is about 0.85 to 0.9 mV as generated, and about
  0.6 mV with slim dummies and the MIM stacked. That is above A3's relaxed chip A line (0.54 mV)
  as well.
- Lines and the areas they need:
  - chip A's 0.54 mV: about 8 400 um2 as generated (`alt_l54`);
  - chip B's 0.46 mV: about 10 400 um2 (`alt_l46`);
  - 0.35 mV: about 16 300 um2 (`final`).
  - The lvt pair's own gate, 2 x (14.2 / sigma)^2, is already 3 300 um2 at 0.35 mV, 1 900 at
    0.46 and 1 380 at 0.54.
- Which line a3 needs: within 4 000 um2 none of them. At the 0.54 / 0.46 lines of architecture 2.6,
  A3 needs about 8 400 / 10 400 um2 as generated (about 5 700 / 7 200 with slim dummies and
  stacked MIM).
- Dummies cost 2 halves of 6 at k = 2. k = 4 was tried to cut that (`f54` at k = 4, table 5). At
  half the current a half, the fold sinks must halve W/L at the same V_ov. They then came out
  narrow (W 0.55) and lost the cascode branch (I_casc = 0), so k = 2 was kept.

## (5) Attempt log (in order)

Chip A unless "both". Offsets are 40-sample rows. The sizings are in `scripts/sizing_*.json`.

| # | sizing | key change | gain min, dB | PM, deg | in_err max, mV | offset, mV | note |
|---|---|---|---|---|---|---|---|
| 0 | signed-off leaves (baseline) | pair lvt W2 L1, k 2, c 16, I_b 0.56 | 83.3 | 64.9 to 67.3 | 0.031 | 9.11 | all rows but offset |
| 1 | s1 | I_b 0.3; pair lvt W90 L10, n-well on VDD; sink W2.2 3 x L19 (s 0.2); ld pfet W20 L5; nc W2 L10; c 16 | 93.3 | 30.4 to 37.6 | 0.0044 | 0.440 | PM: mirror pole at about 0.3 MHz, UGF 0.35 MHz |
| 2 | s2 | sink W1.6 5 x L18.8 (s 0.15); nc W1.2 L2; cn2 W4 L1; cn3 W1 3 x L17.5; ld W30 L5; tails, pb2, cn1 W4 L8 | 67.8 (fs_hot) | 50.6 to 51.4 | 2.13 (fs_hot) | 0.319 | V(F) 0.63 V at hot: M_nc side 2 in triode against X2 0.65 V |
| 3 | s3 | I_b 0.15; sinks W1.54 7 x L18.5; cn3 W1 8 x L18.1; tails W2 L8 | 78.3 (ff_hot) | 55.2 to 56.6 | 0.200 | 0.325 | |
| 4 | s4 | sink W1.69 (lower V_ov), nc W0.6 L4, cn3 W0.8 | 75.6 | 55.1 to 56.5 | 0.219 | 0.325 | V(F) rose |
| 5 | s5 | cn3 W1.3 | 97.9 | 49.0 to 51.7 | 0.0056 | 0.324 | sink at its edge (0.02 V) |
| 6 | s6 | cn3 W1.0 | 90.0 | 53.3 to 55.1 | 0.030 | 0.3245 | all but PM |
| 7 | s6 probes, tt / ff_hot PM (`try.sh`, `probe.py`) | c 8: 52.8/50.5; c 32: 59.4/57.4; ld W30 L10: 60.7/60.8; ld W15 L5: 53.5/50.3; m 4: 56.8/55.1; ld W30 L15: 65.5/66.1; ld W60 L10: 67.7/67.6; s 0.08 + ld W30 L10: 65.8/66.8 (ff_hot gain 81.4); s 0.05: 68.6/71.7 (ff_hot gain 74.4); ld W30 L15 with c 10 / 12: 67.1/66.3, 66.7/66.6 | | | | | slow-mirror regime: a bigger, slower mirror and a smaller C_c both help |
| 8 | s7 (both) | s6 + ld W30 L15, c 12 | 89.96 | 64.1 to 66.9 | 0.027 | 0.322 (200: 0.313) | all rows; about 17 700 um2 |
| 9 | s7 fold-node probe | caps at F: the sink stack's drain-end gate cgd 19.8 fF + cdd 20.5 fF, nc cgs 8.9 fF, pair cgd ~0 | | | | | sink drain gate L1.5 and nc W0.42 L2.8: PM 66.7 to 70.0 (tt); then ld W30 L6 + c 8: 60.2 / 58.6 |
| 10 | d1a | pair W110 L10; s 0.1 (sink W1.617, drain gate L1.5); nc W0.42 L4.5; ld W30 L10; c 6 | 88.2 | 61.7 to 67.0 | 0.043 | 0.2925 | PM short of 62 at ff_hot |
| 11 | d1 (both) | d1a + c 8 | 88.2 | 64.3 to 67.0 | 0.043 | 0.2925 (200: 0.3138) | about 17 700 um2 |
| 12 | c1 | pair W50; sink W1.2 6 gates; ld W30 L6; c 8 | 89.1 | 58.4 to 60.0 | 0.032 | 0.429 | |
| 13 | c1 probes | s 0.1: 63.8/64.3; m 3: 61.6/61.5; c 6: 60.7/60.0; c 12: 59.1/59.0; ld W30 L10: 66.4/66.8; s 0.1 + nc L4.5 + c 6 + ld W30 L10: 69.0/67.6 | | | | | |
| 14 | c2 | family: pair 600 a side, sink 120, ld W15 L10, c 6 | 89.8 | 63.3 to 66.2 | 0.019 | 0.593 | about 6 700 um2 |
| 15 | f54 at k = 4 | halves at half current (I_in 0.075 a half) | - | - | - | 103 | narrow sinks (W0.55) too weak against the tails: I_casc = 0, no working point; k = 2 kept |
| 16 | f54 (k = 2) | pair 1000 a side, sink 160, ld W15 L10, c 6 | 89.7 | 62.6 to 64.3 | 0.028 | 0.433 | |
| 17 | f4k | pair 320, sink 80, ld W5 L10, c 4 | 90.0 | 52.8 to 56.7 | 0.012 | 0.819 | probes at 75 um2 a half: ld W5 L15 60.4/62.5; W3.75 L20 61.1/63.3; W2.5 2 x L15 68.5/69.4 (the long, narrow mirror wins) |
| 18 | f4k2 (both) | f4k + ld W2.5 2 x L15 | 90.0 | 66.5 to 69.4 | 0.010 | 0.804 (200: 0.797) | 4 258 um2 |
| 19 | d1 probes with a narrow mirror | ld W2.5 2 x L15 c 4: 58.9/53.0; c 6: 60.3/58.4; W4 c 5: 64.7/59.8; W8 c 6: 70.9/65.4; W6 c 6: 69.0/64.6; W6 c 8: 69.5/67.8 | | | | | the big pair needs more mirror than the small one |
| 20 | **d1b = final (both)** | d1 + ld W6 2 x L15, c 6 | 88.24 | 64.6 to 70.0 | 0.034 | **0.2908** (200: 0.2995) | all rows; 16 340 um2 |
| 21 | l54 (both) | f54 + ld W4 2 x L15, c 5 | 89.8 | 67.3 to 70.0 | 0.022 | 0.439 (200: 0.434) | 8 393 um2 |
| 22 | l46 (both) | pair 1300, sink 220, ld W5 2 x L15, c 5 | 91.2 | 65.9 to 70.1 | 0.022 | 0.381 (200: 0.377) | 10 398 um2 |
| 23 | f4k3 = alt_4000 (both) | pair 260, sink 80, ld W2.5 2 x L15, c 4 | 90.1 | 66.6 to 70.0 | 0.0095 | 0.868 (200: 0.870) | 3 996 um2 |
| 24 | f4k_slim = alt_4000_slim (both) | pair 620, sink 100, ld W3 2 x L15, c 4 | 89.8 | 67.0 to 68.8 | 0.015 | 0.547 (200: 0.590) | 3 958 um2 with slim dummies and stacked MIM; 5 866 as generated |

## Reasoning and findings

### Is an lvt pair forced?
Yes: a regular `pfet_01v8` diode at the pair's 0.15 uA, sf_cold and ss_cold
(-40 C, 1.62 V; `build/a3scratch/vsg.sp` run with the sign-off's .spiceinit):

| device | V_SG at sf_cold | V_SG at ss_cold |
|---|---|---|
| W110 L10 | 1.10 V | 1.07 V |
| W400 L10 | 1.04 V | 1.01 V |
| W100 L1 | 0.97 V | 0.94 V |

With the input at 0.60 V, that puts the tail node at 1.57 to 1.70 V under a 1.62 V supply. An lvt W110 L10 with its n-well on VDD needs 0.72 V there. That puts the source near 1.33 V and
leaves the tail about 0.29 V (op table: S = 1.224 V at sf_cold at the middle input, 0.475 V). So the pair is `pfet_01v8_lvt`, and its mismatch sets the area.

### Devices and nets changed (and why)
1. **Pair n-well on VDD, not on S.** This is a change of the half's connection, not a new net.
   - At the hot corners with the input near 0.35 V, the body effect raises the lvt V_SG a lot.
     Final pair W110 L10 at 0.15 uA, fs_hot, source at 0.75 V: 0.308 V, against 0.038 V with
     the well on the source; ff_hot: 0.367 V (`vsgb.sp` with the sign-off's .spiceinit). That
     lets V(F) rise to about 0.5 V with the pair still saturated (pair margin 0.21 V at fs_hot).
     This is what the la study lacked.
   - At the cold top of the input range, the source is near VDD, so the effect is small: sf_cold,
     source at 1.35 V, 0.720 V against 0.651 V.
   - Matching is not affected. Diode pairs with the well on the source or on VDD gave the same
     sigma (`mmsub.sp`, `mmsub_body.sp`), and the 0.92 factor of table 3 holds either way.
   - As a side effect, pair and tail can share one n-well.
2. **Long fold sinks as a series stack with a short drain-end gate** (1.5 um, then 18.5 um gates).
   - The stack runs at about 0.37 V of overdrive at tt (gm/ID 5.5) for a low offset share.
   - A uniform stack's drain-end gate sits near the edge of saturation and put about 40 fF on F.
     That was the fold pole. The short drain gate removes most of it (PM +3 to +4 deg).
   - Cost: the short gate raises the stack's effective A from about 6.3 to about 7.8 mV um.
3. **s = 0.1.** The fold sinks carry 1.1 I_in, set by W 1.617 against 1.47 on the same stack as
   nb, pb1 and cp1. This cuts both the mirror's share (S_ld 0.089) and its pole, see below.
4. **Mirror: regular `pfet_01v8`, long and narrow** (W6, two L15 gates).
   - At cold it must leave X1 above V(F) + V_DSAT(nc). X1 is 0.441 V at sf_cold, and the
     side-1 nc has 0.057 V to spare. So the mirror stays in weak/moderate inversion (gm/ID 16.8).
   - Its pole sits far below the UGF ("slow mirror"): a doublet far below the crossing costs
     little phase. A larger gate area on X1 helped PM, and so did lowering s.
   - A long, narrow device of the same area helped more than a short, wide one. At 75 um2 a half
     (alt_4000 family, tt): W2.5 2 x L15 gave PM 68.5, against 61.1 for W3.75 L20 and 60.4 for
     W5 L15; W5 L10 (50 um2) gave 54.8.
5. **Cascode bias: the scheme is unchanged** (diode over a weak long device), resized.
   - cn3 is W1 with 8 x L18.1, so that V(SCN), and V(F) with it, follows the sinks' V_DSAT:
     0.35 V cold, 0.43 V tt, 0.52 to 0.54 V hot.
   - cn2 is W4 L1 and nc is W0.42 L4.5. nc runs at higher current density than cn2, which puts
     V(F) a PTAT step under V(SCN) and keeps nc's gate area (its C_gs on F) small.
   - pb2, cn1 and the tails are lvt W2 L8, for a current ratio steadier over corners than L2 gives.
6. **Second stage (opamp_out) and c:** opamp_out is unchanged (m 2). c went from 16 to 6: in the
   slow-mirror regime a smaller C_c raised PM until the second-stage pole took over (try.sh runs
   in table 5).
7. No device was added, and no ideal element is used. The only new nets are the internal nodes
   of the series stacks.

### Hot corners (V(F) against the pair's V_SG and the fold sink's V_DSAT)
At ff_hot / fs_hot, V(F) = 0.506 / 0.507 V. Three margins meet there:

- the fold sink's drain gate keeps 0.07 V of margin;
- the pair (middle input) keeps 0.27 / 0.21 V, and in_err at fs_hot is 0.034 mV, so the
  0.35 V edge also holds;
- the side-2 NMOS cascode against X2 = V_GS(MN) = 0.59 V keeps 0.017 V (gain 88 dB).

### Phase margin
- The fold node F is no longer limiting, after the short drain gate and the small nc.
- With the mirror pole far below the crossing, the remaining lag at the UGF (about 0.3 MHz,
  `probe.py`) is the second stage's pole and zero plus what is left of the doublet.
- PM 64.6 to 70.0 deg across corners.

## Tools (notes for the parent session)
- **/work/design/op.py does not reproduce the sign-off at the non-tt corners.** Two reasons:
  1. It cuts run.sp at `.control`. The sign-off re-asserts the corner's `.param vdd=1.62` (or
     1.98) after `.endc`, and the bench's own `.param vdd = 1.8` comes earlier. So op.py runs
     every corner at 1.8 V.
  2. It runs ngspice without the sign-off's .spiceinit (`set ngbehavior=hsa`, in
     `build/signoff/*/spice/`). Without it, the mismatch draws and the figures differ: for
     example one seed's offset came out 0.941 mV instead of 0.176 mV, and idd 5.34 instead of
     5.52 uA.

  `scripts/op_fixed.py` keeps the trailing parameters and sets
  `SPICE_USERINIT_DIR=build/a3scratch/init` (a copy of that .spiceinit).
  - Every row figure in this README comes from `signoff` itself.
  - The op-point tables, sensitivities, splits and probes come from scripts that have both
    fixes, with one exception: the PM probes of attempt 7 ran before the fixes (1.8 V at every
    corner, no .spiceinit). They only ranked the changes.
- The benches do run at the corner supply (1.62 V cold, 1.98 V hot). The bench's `.param vdd = 1.8`
  is overridden by the sign-off's trailing `.param`. The probe `build/a3scratch/cornervdd_a.toml`,
  with that line removed, gave identical figures.
- Scripts (in `scripts/`, run from /work/h_a3; they expect `build/a3scratch/init/.spiceinit`):

  | script | what it does |
  |---|---|
  | `gen.py` | leaves, counts, ib_uA and netlists from a sizing json |
  | `probe.py` | AC of xdut at one corner |
  | `sens.py` | gate-injection sensitivities |
  | `mcsplit.py` | mismatch split by device family |
  | `dvpair.py` | drawn pair delvto against offset |
  | `mm_a3.py` | diode-pair A of the stacks |
  | `area.py` | gate and drawn area estimate |
  | `devtable.py` | table 2 |
  | `family.py` | compact sizings from per-side areas |
  | `summ.sh` | key node voltages and margins at five corners |

## What was not done
- No layout: the generator's leaf drawings (two-column W 2 um halves) cannot hold these devices.
  All areas are estimates.
- No extracted runs.
- Not run: la and a12 in this clone, whose shared leaves changed here; `make check` and the tests.
  The clone's `tests/benches.test` would compare ib_uA 0.15 in the decks against the
  counts file (both changed together here).
- The large-signal behaviour of s = 0.1 (slewing with the cascode branch cut off) was not
  studied, because no row covers it.
