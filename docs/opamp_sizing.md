# Op-amp sizing from the gm/ID tables

The three op-amp roles of the sensor (Oratrim architecture, sections 2.1 and
2.3) sized by `oratrim::opamp` from the gm/ID tables, in counts of the
folded-cascode leaves of "Op-amp topology" (section "Devices per leaf"), with
their loaded open-loop gain, phase margin, windows and internal headroom at
the five corners of architecture section 1.4. Build-order step 3.

## Verdicts

`bin/oratrim opamps chip_a` and `bin/oratrim opamps chip_b` on the committed
gm/ID tables of commit fa14a8b (rerun on a copy of that tree, 0.6 s each):
every role passes on both chips, and each command writes its counts file
`build/CHIP/opamps.tcl` and exits 0. The cells built from those counts are
signed off in both configurations ("Op-amp benches", section "Results on the
extracted cells").

| role | leaves | input pair's band at tt | chip A | chip B |
|---|---|---|---|---|
| la (log-amp op-amp) | `opamp_half_p`, `opamp_out`, `mim_cap`, `opamp_bias` | 12 to 22 /V (`pfet_01v8_lvt`) | passes | passes |
| a12 (A1/A2) | `opamp_half_n`, `opamp_out`, `mim_cap`, `opamp_bias` | 18 to 22 /V (`nfet_01v8`) | passes | passes |
| a3 (A3) | `opamp_half_p`, `opamp_out`, `mim_cap`, `opamp_bias` | 12 to 22 /V (`pfet_01v8_lvt`) | passes | passes |

## The choice per role and chip

| role | chip | I_b, uA | k | m | c | supply at tt, uA (model / ngspice) | lowest gain, dB (model / ngspice) | lowest PM, deg (model / ngspice) | pair's gm/ID at tt, /V |
|---|---|---|---|---|---|---|---|---|---|
| la | A, B | 0.56 | 2 | 2 | 9 | 9.43 / 9.68 | 99.9 (sf_cold) / 98.4 (sf_cold) | 60.3 (sf_cold) / 61.5 (sf_cold) | 13.07 |
| a12 | A, B | 0.33 | 2 | 5 | 6 | 8.73 / 8.61 (chip B 8.60) | 86.5 (ss_cold, sf_cold) / 85.6 (fs_hot) | 62.3 (sf_cold) / 62.1 (sf_cold; chip B 62.0) | 21.82 |
| a3 | A, B | 0.56 | 2 | 2 | 16 | 9.43 / 9.62 | 82.8 (sf_cold) / 83.3 (sf_cold) | 60.5 (sf_cold) / 64.9 (sf_cold) | 13.07 |

Model figures: `bin/oratrim opamps chip_a` and `chip_b` (lines `ROLE_ib_uA`,
`ROLE_k`, `ROLE_m`, `ROLE_c`, `ROLE_idd_tt_uA`, `ROLE_gain_dB_CORNER`,
`ROLE_pm_deg_CORNER`). ngspice figures: `tclsh benches/probes/opamp_choice.tcl`
(section "Five corners in ngspice"). The two chips get the same counts: the
chips differ in a12's required input range (2 to 8 mV) and in a3's required
output (Eq. 10 at gain 3 or 5), and neither moves a choice. Five op-amps at tt
(two la, A1, A2, A3): 45.74 uA in the model (2 x 9.426 + 2 x 8.733 + 9.426),
against 10 to 15 uA each in architecture section 2.6. Leaves of the five:
2 x 9 + 2 x 6 + 16 = 46 `mim_cap` and 2 x 2 + 2 x 5 + 2 = 16 `opamp_out`.

a12's m is set by the load's drive (section "Load drive"): the gain alone
needs m 3 (82.9 dB at ss_cold and sf_cold), with which c 13 met 60 deg
(6.84 uA at tt: the sizing's choice before the rule); driving the 200 kohm
load to 1.45 V needs m 5
(4.20 units at ff_hot, rounded up), and with m 5 the least c that meets 60 deg
at every corner is 6. The choice is m 5, c 6: 8.73 uA at tt, 86.5 dB at its
lowest, unity gain 1.29 to 1.82 MHz in the model and 1.24 to 1.70 MHz in
ngspice. The larger second stage raises p2 (6.2 to 6.9 MHz, against 3.8 to
4.3 MHz at m 3) and the right-half-plane zero, so a smaller Miller capacitor
holds the phase margin. la and a3 are unchanged: la's load is a capacitor
and a3's load draws at most 0.10 uA at its required output high edge, so the
drive asks one unit of each (section "Load drive"). The choice takes the least
supply first, the fewest leaves second (section "Method"); the drive is a
floor on m, not a preference. The bandwidth is no criterion: the sensor's
outputs are DC and the start-up row allows 200 us (architecture section 1.1).
Earlier, the removal of the gm2/gm1 rule had moved a12 from m 10, c 3
(13.45 uA at tt) to m 3, c 13 (section "Three decisions", 2).

## Five corners in ngspice

`tclsh benches/probes/opamp_choice.tcl` on commit fa14a8b, both chips (last
line `rows = 30; rows_missing_a_check = 0`; a rerun on a copy of that tree,
`taskset -c 0,1`, took 1 min 50 s and printed the same 30 rows):

| role | chip | I_b uA / k / m / c | corner | V_cm, V | gain, dB (model / ngspice) | PM, deg (model / ngspice) | unity gain, MHz (model / ngspice) | supply, uA (model / ngspice) | V(out) - V_cm, mV | misses |
|---|---|---|---|---|---|---|---|---|---|---|
| la | chip_a | 0.56 / 2 / 2 / 9 | tt | 0.3000 | 103.7 / 101.2 | 63.1 / 63.7 | 1.283 / 1.271 | 9.43 / 9.68 | -0.03 | none |
| la | chip_a | 0.56 / 2 / 2 / 9 | ss_cold | 0.2700 | 100.4 / 98.9 | 62.4 / 63.5 | 1.242 / 1.224 | 8.83 / 9.03 | 0.18 | none |
| la | chip_a | 0.56 / 2 / 2 / 9 | sf_cold | 0.2700 | 99.9 / 98.4 | 60.3 / 61.5 | 1.422 / 1.399 | 8.77 / 8.97 | 0.17 | none |
| la | chip_a | 0.56 / 2 / 2 / 9 | ff_hot | 0.3300 | 106.6 / 100.5 | 60.5 / 62.0 | 1.360 / 1.301 | 9.85 / 10.13 | -0.19 | none |
| la | chip_a | 0.56 / 2 / 2 / 9 | fs_hot | 0.3300 | 107.3 / 100.0 | 62.3 / 64.6 | 1.191 / 1.098 | 9.91 / 10.21 | -0.20 | none |
| a12 | chip_a | 0.33 / 2 / 5 / 6 | tt | 0.9330 | 87.5 / 87.2 | 66.2 / 66.1 | 1.606 / 1.535 | 8.73 / 8.61 | 0.00 | none |
| a12 | chip_a | 0.33 / 2 / 5 / 6 | ss_cold | 1.0326 | 86.5 / 86.0 | 65.1 / 65.0 | 1.600 / 1.488 | 7.74 / 7.50 | 0.01 | none |
| a12 | chip_a | 0.33 / 2 / 5 / 6 | sf_cold | 1.0326 | 86.5 / 86.1 | 62.3 / 62.1 | 1.824 / 1.701 | 7.60 / 7.32 | 0.01 | none |
| a12 | chip_a | 0.33 / 2 / 5 / 6 | ff_hot | 0.7506 | 87.1 / 85.9 | 66.4 / 66.8 | 1.490 / 1.432 | 9.45 / 9.48 | 0.04 | none |
| a12 | chip_a | 0.33 / 2 / 5 / 6 | fs_hot | 0.7506 | 86.9 / 85.6 | 69.1 / 69.6 | 1.293 / 1.235 | 9.71 / 9.77 | 0.04 | none |
| a3 | chip_a | 0.56 / 2 / 2 / 16 | tt | 0.4750 | 86.0 / 86.4 | 63.5 / 66.8 | 0.721 / 0.650 | 9.43 / 9.62 | -0.03 | none |
| a3 | chip_a | 0.56 / 2 / 2 / 16 | ss_cold | 0.4750 | 83.2 / 84.0 | 62.7 / 66.6 | 0.698 / 0.618 | 8.83 / 8.95 | 0.18 | none |
| a3 | chip_a | 0.56 / 2 / 2 / 16 | sf_cold | 0.4750 | 82.8 / 83.3 | 60.5 / 64.9 | 0.798 / 0.703 | 8.77 / 8.88 | 0.18 | none |
| a3 | chip_a | 0.56 / 2 / 2 / 16 | ff_hot | 0.4750 | 87.9 / 86.3 | 61.0 / 65.4 | 0.764 / 0.672 | 9.85 / 10.08 | -0.17 | none |
| a3 | chip_a | 0.56 / 2 / 2 / 16 | fs_hot | 0.4750 | 88.4 / 86.9 | 62.8 / 67.4 | 0.669 / 0.577 | 9.91 / 10.17 | -0.16 | none |
| la | chip_b | 0.56 / 2 / 2 / 9 | tt | 0.3000 | 103.7 / 101.2 | 63.1 / 63.7 | 1.283 / 1.271 | 9.43 / 9.68 | -0.03 | none |
| la | chip_b | 0.56 / 2 / 2 / 9 | ss_cold | 0.2700 | 100.4 / 98.9 | 62.4 / 63.5 | 1.242 / 1.224 | 8.83 / 9.03 | 0.18 | none |
| la | chip_b | 0.56 / 2 / 2 / 9 | sf_cold | 0.2700 | 99.9 / 98.4 | 60.3 / 61.5 | 1.422 / 1.399 | 8.77 / 8.97 | 0.17 | none |
| la | chip_b | 0.56 / 2 / 2 / 9 | ff_hot | 0.3300 | 106.6 / 100.5 | 60.5 / 62.0 | 1.360 / 1.301 | 9.85 / 10.13 | -0.19 | none |
| la | chip_b | 0.56 / 2 / 2 / 9 | fs_hot | 0.3300 | 107.3 / 100.0 | 62.3 / 64.6 | 1.191 / 1.098 | 9.91 / 10.21 | -0.20 | none |
| a12 | chip_b | 0.33 / 2 / 5 / 6 | tt | 0.9351 | 87.5 / 87.2 | 66.2 / 66.1 | 1.606 / 1.536 | 8.73 / 8.60 | -0.01 | none |
| a12 | chip_b | 0.33 / 2 / 5 / 6 | ss_cold | 1.0342 | 86.5 / 86.0 | 65.1 / 65.0 | 1.600 / 1.488 | 7.74 / 7.50 | 0.01 | none |
| a12 | chip_b | 0.33 / 2 / 5 / 6 | sf_cold | 1.0342 | 86.5 / 86.1 | 62.3 / 62.0 | 1.824 / 1.702 | 7.60 / 7.32 | 0.01 | none |
| a12 | chip_b | 0.33 / 2 / 5 / 6 | ff_hot | 0.7534 | 87.1 / 85.9 | 66.4 / 66.8 | 1.490 / 1.433 | 9.45 / 9.48 | -0.01 | none |
| a12 | chip_b | 0.33 / 2 / 5 / 6 | fs_hot | 0.7534 | 86.9 / 85.6 | 69.1 / 69.6 | 1.293 / 1.236 | 9.71 / 9.77 | -0.01 | none |
| a3 | chip_b | 0.56 / 2 / 2 / 16 | tt | 0.4750 | 86.0 / 86.4 | 63.5 / 66.8 | 0.721 / 0.650 | 9.43 / 9.62 | -0.03 | none |
| a3 | chip_b | 0.56 / 2 / 2 / 16 | ss_cold | 0.4750 | 83.2 / 84.0 | 62.7 / 66.6 | 0.698 / 0.618 | 8.83 / 8.95 | 0.18 | none |
| a3 | chip_b | 0.56 / 2 / 2 / 16 | sf_cold | 0.4750 | 82.8 / 83.3 | 60.5 / 64.9 | 0.798 / 0.703 | 8.77 / 8.88 | 0.18 | none |
| a3 | chip_b | 0.56 / 2 / 2 / 16 | ff_hot | 0.4750 | 87.9 / 86.3 | 61.0 / 65.4 | 0.764 / 0.672 | 9.85 / 10.08 | -0.17 | none |
| a3 | chip_b | 0.56 / 2 / 2 / 16 | fs_hot | 0.4750 | 88.4 / 86.9 | 62.8 / 67.4 | 0.669 / 0.577 | 9.91 / 10.17 | -0.16 | none |

| role | gain, model over ngspice, dB | PM, ngspice over the model, deg | ngspice gain, dB | ngspice PM, deg | ngspice supply at tt, uA |
|---|---|---|---|---|---|
| la | 1.5 to 2.5 (tt, cold corners); 6.1 (ff_hot), 7.3 (fs_hot) | 0.6 to 2.3 | 98.4 to 101.2 | 61.5 to 64.6 | 9.68 |
| a12 | 0.3 to 1.3 | -0.3 (sf_cold, chip B; chip A -0.2) to 0.5 | 85.6 to 87.2 | 62.0 to 69.6 | 8.61 (chip B 8.60) |
| a3 | -0.8 to 1.6 | 3.3 to 4.6 | 83.3 to 86.9 | 64.9 to 67.4 | 9.62 |

The probe reads each chip's `build/CHIP/opamps.tcl` with the op-amp cells'
reader, fills the templates of `tests/opamp.test`
(`tests/cases/opamp/a12_open_loop.sp` for a12, `pmos_open_loop.sp` for la and
a3 with the role's stated load; the corner's model section, MIM set,
temperature and supply), puts the input common mode at the middle of the
role's required input range of that chip and prints the model's figures
beside ngspice's: 30 ngspice runs of one thread each, one after another. Its
checks are those of a chosen design in `tests/opamp.test` (section "Second
sources"); it exits 1 when a row misses one.

In phase margin the model is 0.6 to 4.6 deg under ngspice for la and a3 at
every row; for a12 at m 5 it is within 0.5 deg either way, 0.1 to 0.3 deg
over ngspice at tt and the cold corners (62.3 against 62.0 deg at sf_cold,
chip B) and 0.4 to 0.5 deg under at the hot corners. The earlier a12 choice
(m 3, c 13) had the model 1.1 to 1.9 deg under (the probe's run before the
drive rule). The gain model is over ngspice for la at ff_hot and fs_hot by
6.1 and 7.3 dB (la has no resistive load, section "Known limits"). V(out)
stays within 0.2 mV of V_cm.

## Figures per corner (model)

`bin/oratrim opamps chip_a`; chip B's are the same but a12's input range and
a3's required output (below). Gain with its first and second stage; phase
margin with the terms of section "Phase margin"; the fold cascodes' share of
k I_b (lines `ROLE_fold_share_pct_CORNER`).

la (I_b 0.56 uA, k 2, m 2, c 9, 1 pF load):

| corner | gain, dB (first / second stage) | PM, deg | unity gain, MHz | p2, MHz | fold node F, MHz (C_F, fF) | mirror X1, MHz (C_X1, fF) | gm2/gm1 | Cc, pF | fold share, % |
|---|---|---|---|---|---|---|---|---|---|
| tt | 103.7 (66.4 / 37.3) | 63.1 | 1.283 | 8.44 | 58.8 (44.6) | 21.6 (80.2) | 3.4 | 1.854 | 75 |
| ss_cold | 100.4 (63.7 / 36.7) | 62.4 | 1.242 | 8.47 | 62.6 (51.0) | 24.7 (85.2) | 3.1 | 2.107 | 77 |
| sf_cold | 99.9 (63.5 / 36.3) | 60.3 | 1.422 | 8.29 | 65.5 (50.2) | 25.6 (85.0) | 3.0 | 1.854 | 79 |
| ff_hot | 106.6 (69.1 / 37.5) | 60.5 | 1.360 | 7.60 | 51.1 (39.0) | 18.0 (75.0) | 3.4 | 1.620 | 72 |
| fs_hot | 107.3 (69.5 / 37.8) | 62.3 | 1.191 | 7.71 | 47.9 (39.4) | 17.1 (75.2) | 3.4 | 1.854 | 68 |

a12 (I_b 0.33 uA, k 2, m 5, c 6, 200 kohm || 2 pF):

| corner | gain, dB (first / second stage) | PM, deg | unity gain, MHz | p2, MHz | fold node F, MHz (C_F, fF) | mirror X1, MHz (C_X1, fF) | gm2/gm1 | Cc, pF | fold share, % |
|---|---|---|---|---|---|---|---|---|---|
| tt | 87.5 (64.3 / 23.2) | 66.2 | 1.606 | 6.88 | 84.1 (16.4) | 24.9 (93.6) | 6.6 | 1.236 | 108 |
| ss_cold | 86.5 (63.5 / 23.0) | 65.1 | 1.600 | 6.80 | 103.6 (14.0) | 23.8 (98.4) | 5.7 | 1.404 | 92 |
| sf_cold | 86.5 (63.7 / 22.8) | 62.3 | 1.824 | 6.63 | 108.8 (13.2) | 23.2 (98.0) | 5.5 | 1.236 | 89 |
| ff_hot | 87.1 (64.6 / 22.5) | 66.4 | 1.490 | 6.15 | 71.6 (18.8) | 24.0 (89.2) | 7.4 | 1.080 | 126 |
| fs_hot | 86.9 (64.2 / 22.7) | 69.1 | 1.293 | 6.31 | 71.2 (19.7) | 25.6 (89.4) | 7.7 | 1.236 | 135 |

a3 (I_b 0.56 uA, k 2, m 2, c 16, 200 kohm || 2 pF):

| corner | gain, dB (first / second stage) | PM, deg | unity gain, MHz | p2, MHz | fold node F, MHz (C_F, fF) | mirror X1, MHz (C_X1, fF) | gm2/gm1 | Cc, pF | fold share, % |
|---|---|---|---|---|---|---|---|---|---|
| tt | 86.0 (66.4 / 19.6) | 63.5 | 0.721 | 4.28 | 58.8 (44.6) | 21.6 (80.2) | 3.4 | 3.297 | 75 |
| ss_cold | 83.2 (63.7 / 19.5) | 62.7 | 0.698 | 4.30 | 62.6 (51.0) | 24.7 (85.2) | 3.1 | 3.745 | 77 |
| sf_cold | 82.8 (63.5 / 19.3) | 60.5 | 0.798 | 4.20 | 65.5 (50.2) | 25.6 (85.0) | 3.0 | 3.297 | 79 |
| ff_hot | 87.9 (69.1 / 18.8) | 61.0 | 0.764 | 3.85 | 51.1 (39.0) | 18.0 (75.0) | 3.4 | 2.879 | 72 |
| fs_hot | 88.4 (69.5 / 18.9) | 62.8 | 0.669 | 3.91 | 47.9 (39.4) | 17.1 (75.2) | 3.4 | 3.297 | 68 |

Windows (lines `ROLE_in_window_CORNER_V`, `ROLE_out_window_CORNER_V`; a
window's margins are past its 50 mV edge margin). la and a3 share the PMOS
half at 0.56 uA, so their windows are the same; their required ranges differ.

| corner | la and a3 input window, V | la input, V (margins, mV) | a3 input, V (margins, mV) | output window, V | la output, V (margins, mV) | a3 output, chip A, V (margins, mV) | a3 output, chip B, V (margins, mV) |
|---|---|---|---|---|---|---|---|
| tt | -0.233 to 1.087 | 0.300 (533.2 / 786.8) | 0.350 to 0.600 (583.2 / 486.8) | 0.134 to 1.589 | 0.900 to 1.450 (766.4 / 139.4) | 0.172 to 0.212 (37.9 / 1377.8) | 0.336 to 0.376 (202.5 / 1213.2) |
| ss_cold | -0.490 to 0.730 | 0.270 (760.0 / 460.1) | 0.350 to 0.600 (840.0 / 130.1) | 0.114 to 1.452 | 0.720 to 1.270 (606.3 / 182.4) | 0.130 to 0.170 (16.1 / 1282.6) | 0.259 to 0.299 (144.8 / 1153.9) |
| sf_cold | -0.549 to 0.681 | 0.270 (819.1 / 411.3) | 0.350 to 0.600 (899.1 / 81.3) | 0.113 to 1.460 | 0.720 to 1.270 (607.3 / 189.5) | 0.130 to 0.170 (17.1 / 1289.8) | 0.259 to 0.299 (145.8 / 1161.0) |
| ff_hot | 0.090 to 1.480 | 0.330 (240.4 / 1149.7) | 0.350 to 0.600 (260.4 / 879.7) | 0.159 to 1.715 | 1.080 to 1.630 (920.6 / 85.0) | 0.236 to 0.276 (76.4 / 1439.2) | 0.456 to 0.496 (296.3 / 1219.4) |
| fs_hot | 0.156 to 1.529 | 0.330 (174.0 / 1198.6) | 0.350 to 0.600 (194.0 / 928.6) | 0.161 to 1.702 | 1.080 to 1.630 (918.7 / 72.2) | 0.236 to 0.276 (74.4 / 1426.4) | 0.456 to 0.496 (294.3 / 1206.5) |

| corner | a12 input window, V | required, V | margins low / high, mV (chip B) | a12 output window, V | required, V | margins low / high, mV |
|---|---|---|---|---|---|---|
| tt | 0.676 to 2.021 | 0.881 to 0.985 | 204.6 / 1035.9 (203.0 / 1030.1) | 0.121 to 1.619 | 0.450 to 1.450 | 328.6 / 169.1 |
| ss_cold | 0.731 to 1.962 | 0.988 to 1.078 | 256.5 / 884.1 (255.2 / 879.6) | 0.104 to 1.475 | 0.450 to 1.450 | 345.8 / 25.0 |
| sf_cold | 0.685 to 1.921 | 0.988 to 1.078 | 303.1 / 843.7 (301.8 / 839.2) | 0.104 to 1.481 | 0.450 to 1.450 | 346.4 / 30.6 |
| ff_hot | 0.609 to 2.046 | 0.688 to 0.813 | 79.1 / 1232.7 (77.0 / 1224.9) | 0.144 to 1.754 | 0.450 to 1.450 | 306.4 / 303.9 |
| fs_hot | 0.656 to 2.083 | 0.688 to 0.813 | 31.5 / 1269.3 (29.5 / 1261.5) | 0.145 to 1.743 | 0.450 to 1.450 | 304.7 / 293.1 |

a12's windows hang on I_b and I_unit only, not on m or c, so they are those of
its choice before the drive rule (the same I_b). Internal headroom (lines
`ROLE_headroom_mV_CORNER`): the bias leaf's V(SCN) and VDD - V(SCP), and each
margin past V_DSAT in mV.

| corner | half | V(SCN), mV | VDD - V(SCP), mV | NMOS sink | PMOS source | nc on X1 / X2 | pc on X1 / X2 |
|---|---|---|---|---|---|---|---|
| tt | a12 (sk; top) | 102.5 | 237.2 | 38.5 | 117.4 | 410.1 / 446.7 | 866.3 / 829.8 |
| ss_cold | a12 | 82.1 | 195.5 | 31.4 | 101.8 | 511.7 / 533.6 | 686.3 / 664.4 |
| sf_cold | a12 | 81.9 | 189.7 | 31.4 | 100.7 | 467.1 / 486.7 | 741.8 / 722.2 |
| ff_hot | a12 | 134.3 | 289.9 | 51.4 | 136.3 | 271.8 / 327.4 | 1047.5 / 992.0 |
| fs_hot | a12 | 136.1 | 300.1 | 52.9 | 139.6 | 315.0 / 374.5 | 985.1 / 925.7 |
| tt | la, a3 (bot; ld) | 125.5 | 284.3 | 50.0 | 158.3 | 475.3 / 438.2 | 690.5 / 727.5 |
| ss_cold | la, a3 | 100.9 | 234.8 | 40.8 | 125.6 | 225.0 / 528.3 | 882.6 / 579.3 |
| sf_cold | la, a3 | 100.3 | 228.3 | 40.6 | 119.7 | 197.0 / 481.3 | 923.8 / 639.5 |
| ff_hot | la, a3 | 162.4 | 348.6 | 65.1 | 200.8 | 756.1 / 316.4 | 425.3 / 865.1 |
| fs_hot | la, a3 | 164.8 | 361.0 | 67.0 | 212.5 | 781.9 / 362.6 | 375.5 / 794.8 |

Stretch windows (never reject; lines `ROLE_stretch_window_MODE_CORNER`), chip
A: a12's scaled window as before (met at ss_cold and sf_cold; missed at tt by
56.1 mV at the input low edge, at ff_hot by 216.2 and 111.6 mV at the input
and output low edges, at fs_hot by 263.7 and 113.3 mV); la's scaled window
met at tt and the cold corners, missed at the input low edge by 7.1 mV
(ff_hot) and 73.5 mV (fs_hot); a3's gains window (0.05 to 0.48 V) missed at
the output low edge by 62.7 to 111.3 mV at every corner, and its scaled
window (0.05 to 1.03 V) the same and at the input high edge by 19.9 mV
(ss_cold) and 68.7 mV (sf_cold). At gain 1 and -40 C V_det is 50 mV, under
the 0.11 to 0.16 V that MN's V_DSAT and the 50 mV margin leave.

## Three decisions

This step's three decisions, each in the code and the tests:

| decision | what | in the code | tests (`tests/opamp.test`) |
|---|---|---|---|
| 1 | the input pair's gm/ID band at tt is 12 to 22 /V for the PMOS-input roles la and a3 (lvt pair); a12 keeps 18 to 22 /V | `limits` (`gm_id_min_p` 12, `gm_id_min_n` 18, `gm_id_max` 22), `gm_id_band` | 6.1, 6.1a, 6.1b (each of the four edges 1 mV/V past and inside), 6.1c, 6.1d (the edge just past the choice), 6.3 and 6.4 (the earlier 18 /V edge rejects la and a3 at ff_hot) |
| 2 | no gm2/gm1 >= 10 rule; the phase-margin model checks the phase margin, and the ngspice second source checks the model within 5 deg | `least_m` (the gain only), `limits` | 3.6 (the least m and c just past the gain and 60 deg), 3.6b, 6.2 (every choice under gm2/gm1 = 10), 8.0 to 8.5 |
| 3 | a3's required output at a corner is Eq. 10 at the chip's gain at that corner's temperature +- 20 mV | `required_a3`, `limits` (`vdet_margin_V` 0.02) | 1.12 (both edges 1 mV past and inside at each corner), 1.13, 2.1a (the worse corner first in both orders), 5.1 |

### 1. The PMOS pair's band: 12 to 22 /V

Architecture section 3.3 gives 18 to 22 /V for the input pairs "for offset
and noise". A higher gm/ID is a lower current density: with the pair's unit
fixed (W 2 um, L 1 um), the 18 /V edge is an upper bound on I_b. The lvt PMOS
pair reaches 18 /V only below about 24 nA/um (0.047 uA a unit: 18.18 /V,
23.5 nA/um), and there

- the folded stage's PMOS tail (lvt, L 2 um) no longer copies its diode: it
  sits at a V_SD of about 1.1 to 1.6 V while the PB diode sits at its V_SG
  (0.25 to 0.41 V at tt, under 0.2 V at ff_hot and fs_hot), and the lvt
  device's drain-induced barrier lowering makes it carry 1.28 (tt) to 1.72
  (fs_hot) times I_b at 0.047 uA and up to 5.35 times at 0.0047 uA, so the
  fold cascodes keep 14 to 48 % of their current (48 % tt, 35 % ff_hot, 14 %
  fs_hot at 0.047 uA), under the 50 % that the headroom and the stated
  figures need (section "la and a3 before this step");
- the ff and fs tables of `pfet_01v8_lvt` (L 1 um) start at 136 and
  272 nA/um (their sweeps start at \|VGS\| = 0.2 V), so no I_b of that band
  can be evaluated at ff_hot and fs_hot.

The PMOS half works from 0.56 uA a unit (280 nA/um; the least I_b that the fs
table covers), where the pair sits at 13.07 /V at tt, in moderate inversion.
The band's lower edge goes to 12 /V, which keeps 0.56 and 0.68 uA (12.49 /V)
and drops 0.82 uA (11.92 /V); the upper edge stays at 22 /V (0.0047 uA,
21.90 /V, is the band's other end). The earlier decision had moved the wrong
edge: it lifted the upper edge for la and a3 ("a higher gm/ID lowers offset
and noise for a given current") and kept 18 /V, the edge that bound.

What the move costs, from the tt tables at each unit's density (X = I_b /
2 um; pair `pfet_01v8_lvt` L 1 um, the fold bottoms `nfet_01v8` L 2 um, the
mirror `pfet_01v8` L 2 um; a scratch lookup of `oratrim::gmid::lookup`):

| figure | I_b 0.047 uA (18 /V edge) | I_b 0.56 uA (the choice) | ratio |
|---|---|---|---|
| pair's gm/ID, /V | 18.18 | 13.07 | |
| input-referred offset from the pair's V_th mismatch | sigma(V_th) of the pair's area | the same (same area) | 1.00 |
| input-referred share of a load current mismatch dI/I: (dI/I) / (gm/ID)_pair | 1 / 18.18 | 1 / 13.07 | 1.39 |
| bottoms' V_th mismatch referred to the input: (gm/ID)_bot / (gm/ID)_pair | 23.47 / 18.18 = 1.29 | 19.57 / 13.07 = 1.50 | 1.16 |
| mirror's V_th mismatch referred to the input: (gm/ID)_ld / (gm/ID)_pair | 17.48 / 18.18 = 0.96 | 12.73 / 13.07 = 0.97 | 1.01 |
| pair's gm per unit at tt (with the tail's copy of I_b), uS | 18.18 x 1.28 x 0.047 = 1.09 | 13.07 x 1.09 x 0.56 = 7.98 | 7.3 |

So the input-referred offset from the pair's own V_th mismatch is unchanged;
the loads' current-mismatch share grows by the ratio of the pair's gm/ID,
1.39 (18.18 / 13.07; 1.38 against the 18.0 /V edge itself), and with the
loads' own densities risen as well their V_th shares grow by 1.16 (bottoms)
and 1.01 (mirror). The pair's thermal noise falls (its gm per unit is 7.3
times higher, the noise voltage density sqrt(7.3) = 2.7 times lower); its
flicker noise hangs on its area, unchanged. k = 2 is the least the cells allow
and no offset is sized here (section "Known limits"); the offset rows of the
sign-off measure the result (architecture section 2.6: log-amp op-amp
offsets 0.3 mV log-compressed, A3 offset 1.0 mV with R2/R3).

### 2. No gm2/gm1 >= 10 rule

The rule stood for the phase margin (section "Phase margin", last
paragraph). The model holds the second stage's pole, the right-half-plane
zero and the fold and mirror poles, so the 60 deg limit at every corner
checks the phase margin itself; the ngspice second source checks the model,
within 5 deg (cases 8.1 to 8.5 at tt and ff_hot; the five-corner run above).
With the rule la and a3 had no m within 15 uA at any I_b where the PMOS half
works (the best at 1 uA for la and 0.56 uA for a3), and a12 needed m 10 (13.45
uA). Without it every choice is at gm2/gm1 = 3.0 to 7.7 (la and a3 3.0 to 3.4;
a12 5.5 to 7.7, its m 5 set by the load's drive, section "Load drive"),
60.3 deg or more in the model and 61.5 deg or more in ngspice.

### 3. a3's required output: V_det at the corner's temperature

A3's required output at a corner is Eq. 10 at the chip's gain at that
corner's temperature, +- 20 mV (the same margin as a12's V_EB margin), not
the whole -40 to 125 C range of Eq. 10 at every corner: a process corner is a
point of process, supply and temperature, and at ff_hot A3 sits at V_det(125
C), 255.8 mV for chip A. The lower outputs of colder temperatures are reached
at those temperatures (ss_cold and sf_cold hold Eq. 10 at -40 C, 149.8 mV, tt
191.5 mV at 25 C). The whole temperature sweep at every process corner (for
instance ff at -40 C) is the tsweep rows' job when the sensor is built
(`tsense_*:spec:*`, pending). The 20 mV also covers the sensor's own error
against Eq. 10 (the dev_eq10 row allows 3 mV, architecture section 1.1). With it a3 of
chip A, which missed the whole range's low edge by 9.6 and 11.6 mV at ff_hot
and fs_hot, meets its window at every corner, the least margin 16.1 mV at
ss_cold. The stretch windows (gains 1, 3 and 5; scaled) are kept as they
were.

## Load drive

a12 of chip A at I_b 0.33 uA, k 2 (200 kohm load; a scratch Tcl script on
commit fa14a8b calling `oratrim::opamp::required`, `drive_m` and the
operating points' I_unit, not committed):

| corner | load's return (middle of the required input), V | required output high edge, V | load current there, uA | 1.25 times it, uA | I_unit, uA | units needed | m 3 sources, uA (over the load current) | m 5 sources, uA (over the load current) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.9330 | 1.450 | 2.585 | 3.231 | 0.944 | 3.42 | 2.83 (1.10) | 4.72 (1.83) |
| ss_cold | 1.0326 | 1.450 | 2.087 | 2.609 | 0.790 | 3.30 | 2.37 (1.14) | 3.95 (1.89) |
| sf_cold | 1.0326 | 1.450 | 2.087 | 2.609 | 0.768 | 3.40 | 2.30 (1.10) | 3.84 (1.84) |
| ff_hot | 0.7506 | 1.450 | 3.497 | 4.371 | 1.040 | 4.20 | 3.12 (0.89) | 5.20 (1.49) |
| fs_hot | 0.7506 | 1.450 | 3.497 | 4.371 | 1.070 | 4.09 | 3.21 (0.92) | 5.35 (1.53) |

| role | drive_m, chip A / chip B | why |
|---|---|---|
| la | 1 / 1 | a 1 pF load: no resistive load |
| a12 | 5 / 5 | 4.20 units at ff_hot (chip B 4.19: 3.483 uA at a return of 0.7534 V), rounded up |
| a3 | 1 / 1 | its required output lies under its load's return (0.475 V) on chip A; on chip B the high edge, 0.496 V at ff_hot and fs_hot, draws 0.10 uA against 3.36 uA of m I_unit |

| what | in the code | tests (`tests/opamp.test`, the group "the load's drive") |
|---|---|---|
| the least m that drives the load at every corner | `drive_m`, `limits` (`drive_factor` 1.25) | 11.1 (4 units carrying exactly 1.25 times the load current at ff_hot pass, 1 ppm less current needs 5), 11.2 (the worst corner in both orders), 11.3 (la: 1), 11.4 (an operating point without I_unit fails), 11.5 (the committed choice) |
| m starts at the larger of the gain's m and the drive's | `least_mc` (`m_min`), `choose` | 11.5 (the committed tables' a12 choice of chip A: m I_unit >= 1.25 I_load at every corner), 6.2 (a12 at m 5, c 6 on both chips), 6.2b (the supply bound just past the choice; under it the rejection names the drive) |
| a rejection names the drive when it does not fit the supply | `best_failed` | 6.2b |

The rule. A role with a resistive load needs m opamp_out units whose
current sources carry 1.25 times the current its load draws at the required
output high edge, the edge above the load's return where the load draws
current out of the output, at every corner. The load returns to the middle
of the required input range, where the benches return it ("Op-amp benches",
section "Reasoning"). An edge under the return asks nothing: there the load
pushes current in, which MN sinks. `least_mc` starts its search for m at the
larger of the gain's least m and this one. For a12 at ss_cold and sf_cold the
high edge is the nearer one (0.417 V above the return against 0.583 V below);
the rule asks for the high edge only because only sourcing is limited. The
factor 1.25 is a design margin, not derived: the sources' current falls as
their V_SD nears V_DSAT at the high edge.

Why. The second stage is class A: its common source MN sinks as much as its
gate asks, but its current sources MP give at most m I_unit. Above the load's
return the load draws (V_out - V_return) / R_L out of the output; where that
reaches m I_unit, MN is cut off, the loop has no gain left and the output
stops short of its edge. The gain model takes the load as a small-signal
conductance only, with no DC current, so it does not see this; neither did
the second sources, whose followers sit at V_cm with the load returned there.
The factor 1.25 is a margin, not derived from a run: it leaves MN a fifth of
the sourced current at the edge, and covers MP's current at the high edge,
where its V_SD (VDD - 1.45 V, 0.17 to 0.53 V over the corners) is far under
that of the point where I_unit is stated (MP into MN as a diode, V_SD = VDD
less MN's V_GS, in the bias leaf's deck).

The run that showed it. A signoff run of `signoff/tsense_a.toml` on this
tree before the rule, with a12 at m 3, c 13: the extracted a12 could not
reach 1.45 V into 200 kohm at ff_hot, and the opamp_a12 bench's out_err_mV
was 16.7 to 74.3 mV against the 1 mV limit of opamp_a12_out_window. All of
those figures were over the limit, also where m 3 carries 1.10 to 1.14 times
the load current in the table above: a factor near 1 does not keep the
stage in its gain at the edge. With m 5 the signoff runs of commit fa14a8b
give 0.054 to 0.082 mV on chip A and 0.054 to 0.081 mV on chip B, the worst
at ff_hot ("Op-amp benches", section "Results on the extracted cells").

## la and a3 before this step

With the 18 /V edge no I_b passed la or a3 on either chip, for a different
reason in each range of I_b (`tests/opamp.test` cases 6.3 and 6.4 keep the
first row's rejection):

| I_b, uA | where | what fails | figures (run) |
|---|---|---|---|
| 0.0022 to 0.047 (the 18 /V band) | committed tables | ff_hot and fs_hot can't be evaluated: the `pfet_01v8_lvt` ff and fs tables (L 1 um) start at 136 and 272 nA/um, the pair sits at 1.1 to 23.5 nA/um | `la_rejected = la of chip_a: no I_b in the gm/ID band (at least 18.0 /V at tt: 0.0022 to 0.047 uA) can be evaluated at every corner; at I_b = 0.047 uA, at ff_hot the tables do not cover ...` (`bin/oratrim opamps CHIP` of the earlier tree) |
| 0.0022 to 0.047 | tables swept from \|VGS\| 0.01 V (the earlier what-if tables, a scratch run) | the fold cascodes' current: the PMOS tail copies PB at 1.28 (tt) to 1.72 (fs_hot) times I_b at 0.047 uA and up to 5.35 times at 0.0047 uA, the bottoms at 0.82 to 0.96, so the fold cascodes carry 48 % (tt), 35 % (ff_hot) and 14 % (fs_hot) of k I_b at 0.047 uA and nothing at fs_hot at 0.015 uA and below, under the 50 % limit | stated copies (section "The bias leaf's stated figures") |
| 0.056 to 0.47 | either | out of the band (gm/ID 13.6 to 17.9 /V at tt), and under 0.56 uA the fs table does not cover the pair | |
| 0.56 to 1.5 | committed tables, out of the band | la, and a3 of chip B: no m met gm2/gm1 >= 10 within 15 uA; a3 of chip A: the same, and the output low edge at ff_hot and fs_hot by 9.6 and 11.6 mV against Eq. 10 at -40 C (149.8 mV) | a scratch run of the sizing with the band's lower edge removed |

## Method

Per role and chip (`oratrim::opamp::choose`):

1. I_b from the E12 grid, 1 nA to 8.2 uA. Every first-stage and bias unit
   (W 2 um) is biased from I_b, so every first-stage device runs near I_b /
   2 um whatever k is. Kept: the I_b whose input pair (one unit at I_b, L
   1 um) is in the role's gm/ID band at tt (section "The gm/ID band").
2. At each corner, each device's gm/ID, gm/gds, V_GS and V_DSAT come from its
   table (`oratrim::gmid::lookup`, X = ID/W) at its own L, at I_b / 2 um;
   MP and MN at I_unit / 2 um, I_unit the stated current of one opamp_out
   unit. The bias leaf's nodes, the fold and mirror units' gds, the mirror
   devices' gm at their knee, the capacitances, I_unit and the fold and tail
   units' copies of I_b come from the stated figures (below). A density
   outside a table, or an I_b outside the stated figures, fails that I_b;
   when every I_b fails, the role is rejected naming the corner and the table.
   For la and a3 this leaves 0.56 and 0.68 uA of the band.
3. Windows at all five corners, each edge with a 50 mV margin, the internal
   headroom, and the fold cascodes' current share (`oratrim::opamp::windows`,
   `headroom`, `currents`); a miss at any corner drops the I_b.
   Architecture section 3.3 names ss_cold, sf_cold and ff_hot; tt and fs_hot
   reject too.
4. Counts: for k = k_min (2: the tiler's least, a common centroid in one row)
   to 8, the least m (within 15 uA at tt) with a loaded gain >= 80 dB at all
   five corners, raised to the load's drive (`drive_m`, section "Load
   drive"); from there up, the first m for which some c up to 40 gives a
   phase margin >= 60 deg at all five, with the least such c (`least_m`,
   `least_c`, `least_mc`). Of all choices: the least supply current at tt,
   then the fewest leaves (2k + m + c + 1), then the smaller I_b.
5. No choice: the error names the role, the chip, and each fold-share,
   window or headroom miss (corner, edge, by how much) of the least-failing
   I_b, or the best gain and its corner, or the m that the load's drive needs
   when the supply leaves fewer units, or that the band can't be evaluated
   at a corner.

### The gm/ID band

| role | pair | band at tt | I_b of the band (committed tt tables) | covered at every corner and by the stated figures |
|---|---|---|---|---|
| la, a3 | `pfet_01v8_lvt`, L 1 um | 12 to 22 /V | 0.0047 (21.90 /V) to 0.68 uA (12.49 /V) | 0.56, 0.68 uA |
| a12 | `nfet_01v8`, L 1 um | 18 to 22 /V | 0.33 (21.82 /V) to 1.2 uA | 0.33 to 1.2 uA |

`oratrim::opamp::gm_id_band`, limits `gm_id_min_p`, `gm_id_min_n` and
`gm_id_max`; the reasons in section "Three decisions", 1.

### Formulas

`oratrim::opamp::figures` and `currents`. Currents per side (k halves):

| current | formula |
|---|---|
| the pair, i_in | k r_tail I_b: k tail units, each copying I_b at its own V_DS by r_tail |
| the fold units, i_fold | 2k r_fold I_b: the tops (n) or bottoms (p) at V_SD = VDD - V(SCP) or V_DS = V(SCN) |
| the fold cascode and the mirror, i_fc | i_fold - i_in; its share i_fc / (k I_b) = 2 r_fold - r_tail must be at least 50 % |

gm of a device = (gm/ID) times its current; gds = (gm/ID) I / (gm/gds) from
its table, except the fold units (top, bot) and the mirror devices (sk, ld),
whose gds = (gds/ID) I with gds/ID stated at the V_DS that the cascodes leave
them.

| figure | formula |
|---|---|
| conductance into a cascode's drain | G = gds_c G_s / (gm_c + gds_c + G_s), i.e. 1 / (r_o + R_s + gm r_o R_s) |
| fold node F | G_F = gds(fold units at i_fold) + gds(pair at i_in) |
| X2 through the fold's cascode | G_fold = G(fcas at i_fc over G_F): pc over the tops and the pair (n), nc over the bottoms and the pair (p) |
| X2 through the mirror's cascode | G_mir = G(mcas at i_fc over gds_mir at i_fc): nc over sk (n), pc over ld (p) |
| first stage | A1 = gm_in / (G_fold + G_mir), gm_in = (gm/ID)_in i_in |
| second stage | A2 = gm_cs / (gds_cs + gds_cur + 1/R_L), I_2 = m I_unit |
| loaded open-loop gain | A = A1 A2 |
| Miller capacitor | Cc = c ca (10 um + dw)^2, the corner's MIM set |
| supply at tt | 4 I_b + 2 i_fold + m I_unit: the bias leaf's four branches, and every first-stage current passes the fold units |

### Phase margin

`oratrim::opamp::phase_margin`. Above the dominant pole the loop gain is

    L(s) = alpha gm_in / (s Cc) x (1 - s/z) / (1 + s/p2) x 1 / (1 + s/p_F) x (1 + s/(2 p_m)) / (1 + s/p_m)

| term | formula | from |
|---|---|---|
| alpha, the fold node's current division | gm_fc / (gm_fc + G_F): the share of the pair's signal current that the fold cascode passes on (0.90 to 0.93 for a12) | `fold_division` |
| p2, the output pole | gm2 Cc / (C_X2 C_L + Cc (C_X2 + C_L)), C_X2 = m C_gg(MN) | as before |
| z, the right-half-plane zero | gm2 / Cc | as before |
| p_F, the fold node's pole | gm_fc / (k C_F): the fold cascode's gm (at i_fc) over the capacitance at F | new |
| p_m, the mirror's pole, and its zero at 2 p_m | gm_mir / (k C_X1): the mirror device's gm at its knee (at i_fc) over the capacitance at X1; half the signal bypasses the mirror, so the pair counts as a pole at p_m and a zero at 2 p_m | new |
| the unity-gain frequency | where \|L\| = 1, by fixed-point steps from alpha gm_in / Cc (`unity_gain_rad`) | new |
| phase margin | 90 - atan(w/p2) - atan(w/z) - atan(w/p_F) - atan(w/p_m) + atan(w/(2 p_m)) at that w, deg | |

C_F is one half's capacitance at its fold node (the two fold units' drains,
the input device's drain, the fold cascode's source); C_X1 one half's at the
mirror's node (the two mirror gates of a half, the fold and mirror cascodes'
drains). Both are stated per corner and I_b from ngspice operating points of
the bias leaf's deck `tests/cases/opamp/bias_leaf_op.sp`, which this step
extends (section "The bias leaf's stated figures"): at every terminal on the
node, BSIM4's intrinsic self-capacitance (cdd, css or cgg) plus that
terminal's overlap capacitances (cgdo, cgso, and cgbo at a gate) and junction
capacitance (capbd, capbs: none in a schematic, which has no junction area).
The mirror device's gm is its knee gm/ID from the same deck (sk 12 to 32 /V,
ld 8 to 22 /V over the corners and the grid), not the table's at \|V_DS\| =
VDD/2.

Beyond the two new poles the model takes four more terms, each found
necessary against ngspice (a12's earlier choice, I_b 0.33 uA, k 2, m 10, c 3,
its five-corner run). Evaluated at
gm_in / Cc itself, the phase margin came out 3.4 to 6.3 deg under ngspice; ngspice's unity-gain
frequency is 0.85 to 0.92 of gm_in / Cc, of which 8 % is the fold node's
current division (measured: the current through Cc at 100 kHz is 12.86 uS
per volt against the pair's 13.98 uS at tt); with alpha and the unity-gain
frequency the error fell to 0.3 to 4.9 deg. The remaining error at the hot
corners came from I_unit (MP at W = 2 um carries 20 % more at tt than the
W = 4 um tables give at V_SG(PB) for a12's 0.33 uA, so gm2 and the supply
were low) and from the tails' and fold units' copies of I_b (for a12's band
the NMOS tail carries 0.89 to 0.96 I_b and the tops 0.93 to 1.15 I_b; the
PMOS tail 1.0 to 1.72 I_b at 0.047 to 0.56 uA); both are now stated from
ngspice. For this step's choices the model is from 0.3 deg over to 4.6 deg
under ngspice at every corner of both chips (section "Five corners in
ngspice"): la 0.6 to 2.3 deg under, a12 from 0.3 deg over (sf_cold, chip B)
to 0.5 deg under, a3 3.3 to 4.6 deg under.
Evaluated without the copies, la's what-if choice at 0.047 uA had a model
phase margin of 66.6 deg at ff_hot against 49.4 deg in ngspice.

No gm2/gm1 rule (the second decision of this step, section "Three
decisions"): gm2 >= 10 gm1 is a rule of thumb for a two-pole Miller op-amp
that puts the right-half-plane zero (gm2 / Cc) ten times over the unity-gain
frequency (about gm1 / Cc) and keeps p2 away from it. This model holds z and
p2 themselves, with the fold node's and the mirror's poles, and the phase
margin limit (60 deg at every corner) checks what the rule stood for. The
choices sit at gm2/gm1 = 3.0 to 7.7, where the zero takes 15.3 to 17.2 deg
(la, a3) and 6.8 to 9.1 deg (a12) at the unity-gain frequency (atan(w_u / z),
z = gm2 / Cc, from `oratrim::opamp::figures` of each choice in a scratch Tcl
script on commit fa14a8b), and ngspice puts each choice's phase margin from
0.3 deg under to 4.6 deg over the model; the second sources
(`tests/opamp.test` cases 8.1 to 8.5) keep the model within 5 deg of ngspice.

### Windows and headroom

`oratrim::opamp::windows`, each edge with 50 mV:

| pair | input low | input high |
|---|---|---|
| PMOS (la, a3) | V(SCN) + V_DSAT in + 0.05 - V_SG in (the pair saturated over the fold node, which its cascode holds at V(SCN)) | VDD - V_DSAT tail - 0.05 - V_SG in (the tail saturated) |
| NMOS (a12) | V_GS in + V_DSAT tail + 0.05 (the tail saturated) | VDD - (VDD - V(SCP)) + V_GS in - V_DSAT in - 0.05 (the pair saturated under the fold node) |

Output: V_DSAT(MN) + 0.05 to VDD - V_DSAT(MP) - 0.05, every role, MN and MP at
I_unit / 2 um. The required output of a3 at a corner is Eq. 10 at the chip's
gain at that corner's temperature, +- 20 mV (`vdet_margin_V`; section "Three
decisions").

Internal headroom (`oratrim::opamp::headroom`), each margin past V_DSAT
(headroom_V = 0): the NMOS sink under the NMOS cascode (sk, n; the bottoms,
p) at V_DS = V(SCN); the PMOS source under the PMOS cascode (the tops, n; ld,
p) at V_SD = VDD - V(SCP); each cascode's V_DS from its source node to X1
(V_GS of sk, n; VDD - V_SG of ld, p) and to X2 (V_GS of MN). The cascode
devices are the bias leaf's diodes' twins at the same current, so the fold
node and the mirror devices' drains sit at the bias leaf's V(SCN) and
V(SCP). That holds while the cascodes carry about their twins' I_b: the fold
share (`currents`) must be at least 50 % of k I_b at every corner, or the
I_b is dropped with a miss named before any window miss (lines
`ROLE_fold_share_pct_CORNER`).

### The bias leaf's stated figures

`oratrim::opamp::bias_leaf_nodes`: per table corner and per I_b of the grid
from 0.0033 to 1.5 uA, 21 figures: V(SCN), VDD - V(SCP), gds/ID of top, sk,
bot and ld, C_gg of MN, sk and ld per unit, I_unit, C_F and C_X1 of each kind
of half, the knee gm/ID of sk and ld, and the copies of I_b of a top, a bot,
an NMOS tail unit and a PMOS tail unit. The gm/ID tables can't give them:
the weak devices are L 16 um (the tables stop at 4 um), the fold and mirror
units sit near V_DSAT where gds is several times the tables' figure at
\|V_DS\| = VDD/2, the tables hold no capacitance, and they are swept at W =
4 um (MP drawn at W = 2 um carries 3 to 79 % more at the same V_SG over
the corners and the grid).

They are ngspice operating points of `tests/cases/opamp/bias_leaf_op.sp`
(kit devices at 25, -40, -40, 125 and 125 C), extended in this step: beside
the opamp_bias schematic and one unit of each half's folded stage at rest
(unchanged, so the earlier columns are the same to the last digit), each
half's input device on its own tail unit, its gate at the input common mode
(the middle of a12's required range of chip A for the NMOS input; la's
V_bias = VDD/6 for the PMOS input: a3's 0.475 V input leaves its tail less
V_SD, so less excess, and the la figure is the worse), its drain held at the
fold node's voltage by a unity voltage copy so that it adds no current to
the unit; and the capacitance sums and copies above, echoed per I_b. A
scratch script filled the deck at the five corners over the grid and
formatted the rows (three significant figures, V(SCN) and V(SCP) to 0.1 mV);
`tclsh tests/opamp.test` case 8.3 reruns the deck at tt and ff_hot at four
I_b and holds every figure to 0.06 mV or 0.6 %.

## Second sources

Printed by `tclsh tests/opamp.test` on commit fa14a8b (rerun on a copy of
that tree with `taskset -c 0,1`: 78 cases, 78 passed, 32.7 s):

| run | what | predicted | ngspice |
|---|---|---|---|
| `tclsh tests/opamp.test`, case 8.1 (chip A's a12 choice, I_b 0.33 uA, k 2, m 5, c 6, tt, V_cm 0.9330 V) | loaded gain; phase margin; supply | 87.53 dB; 66.2 deg; 8.73 uA | 87.17 dB; 66.1 deg; 8.61 uA |
| case 8.2 (the same at ff_hot, MIM low, V_cm 0.7506 V) | loaded gain; phase margin; supply | 87.07 dB; 66.4 deg; 9.45 uA | 85.91 dB; 66.8 deg; 9.48 uA |
| case 8.4 (chip A's la choice, I_b 0.56 uA, k 2, m 2, c 9), tt / ff_hot | loaded gain; phase margin; supply | 103.69 / 106.61 dB; 63.1 / 60.5 deg; 9.43 / 9.85 uA | 101.24 / 100.54 dB; 63.7 / 62.0 deg; 9.68 / 10.13 uA |
| case 8.5 (chip A's a3 choice, I_b 0.56 uA, k 2, m 2, c 16), tt / ff_hot | loaded gain; phase margin; supply | 85.95 / 87.86 dB; 63.5 / 61.0 deg; 9.43 / 9.85 uA | 86.40 / 86.31 dB; 66.8 / 65.4 deg; 9.62 / 10.08 uA |
| case 8.3 (the bias leaf's deck rerun at I_b 0.0047, 0.047, 0.33, 0.56 uA) | every stated figure at tt and ff_hot | the stated figures | within 0.06 mV and 0.6 % |
| `tclsh benches/probes/opamp_choice.tcl` | every choice of both chips at the five corners | section "Five corners in ngspice" | the same |

Cases 8.1 and 8.2 fill `tests/cases/opamp/a12_open_loop.sp`, 8.4 and 8.5
`tests/cases/opamp/pmos_open_loop.sp` (the PMOS-input op-amp, la's 1 pF or
a3's 200 kohm returned to V_cm and 2 pF): the op-amp as a plain schematic of
kit devices, every unit W = 2 um as an `m=` multiplier (a W = 8 um device of
this kit does not carry four times a W = 2 um one), the opamp_bias leaf,
ideal I_b, a unity-gain servo for the bias point, `.ac` at 0.1 Hz and the
phase at the unity-gain frequency. Both templates include the corner's MIM
parameter set after the library (architecture table 1.4: high at ss_cold,
low at ff_hot; the library's `ff` and `ss` sections carry the nominal set),
so that ngspice's Miller capacitor is the model's. Each case takes the
choice from `oratrim::opamp::choose`, so a changed choice is what is run.

The checks (`second_source_misses`, case 8.0 puts a case just past each limit
and one inside; the probe's own `opamp_choice::misses`, case 10.2): for a
chosen design the phase margin within 5 deg of the model, at least 80 dB and
60 deg in ngspice and V(out) within 10 mV of V_cm at every corner run, and at
tt the gain within 3 dB of the model and at most 15 uA in ngspice. a12's gain
is held within 3 dB at ff_hot too (case 8.2); la's and a3's gain at ff_hot is
printed, not compared (la's gain model is 6.1 dB over ngspice there, section
"Known limits").

## Stated loads and ranges

| role | what | value | stated or computed | replaced by |
|---|---|---|---|---|
| la | load | 1 pF | stated | step 4 (the branch mirrors' PMOS gates) |
| la | input, common bias | V_bias = VDD/6 of the corner (0.27, 0.30, 0.33 V) | computed from the spec | |
| la | input, scaled (stretch) | V_top/4 to V_top | computed from the spec | |
| la | output | VDD - 0.9 V to VDD - 0.35 V | stated | step 4 (the mirrors' gate range) |
| a12 | load | 200 kohm in parallel with 2 pF; in the gain returned to the output's own level (no DC current), in the load's drive returned to the middle of the required input range, as in the benches | stated | step 5 (the drawn string) |
| a12 | input, common bias | V(E_k) = V_bias + V_EB,k at the corner's temperature and I_k = V_bias/R_k (R at tt, no TC), -20 / +20 mV | computed from the char tables (tt) with a stated 20 mV margin for the process shift of V_EB | step 5 (the inst_amp bench) |
| a12 | input, scaled (stretch) | the same at V_bias,1 = V_top/m_b, m_b 2 to 4; V_EB below the table's 0.10 uA extrapolated with V_T ln(I/0.10 uA) | computed | |
| a12 | output, common bias | 0.45 to 1.45 V | stated | step 5 |
| a12 | output, scaled (stretch) | V(E_1) - (R1/R0) delta V to V(E_2) + (R1/R0) delta V, R1/R0 = (gain - 1)/2 (R3/R2 = 1) | computed | step 5 |
| a3 | load | 200 kohm \|\| 2 pF | stated | step 5 |
| a3 | input | 0.35 to 0.60 V (common), 0.35 to 0.75 V (scaled, stretch) | stated | step 5 |
| a3 | output, binding | Eq. 10 at the chip's gain at the corner's temperature, -20 / +20 mV: chip A 171.5 to 211.5 mV (tt), 129.8 to 169.8 mV (ss_cold, sf_cold), 235.8 to 275.8 mV (ff_hot, fs_hot); chip B 336.2 to 376.2, 258.5 to 298.5 and 455.6 to 495.6 mV | computed, with a stated 20 mV margin | the tsweep rows (the whole -40 to 125 C at every process corner) |
| a3 | output, every gain (stretch) | 0.05 to 0.48 V | stated | step 5 |
| a3 | output, scaled (stretch) | 0.05 to 1.03 V | stated | step 5 |
| all | the bias leaf's nodes, knee gds and gm, C_gg, I_unit, C_F, C_X1, the fold and tail units' copies of I_b | per corner and I_b | stated from ngspice (section "The bias leaf's stated figures") | the signed-off benches |

The a3 output: architecture section 2.3 states that V_det swings 0.05 to
0.48 V over gains 1, 3 and 5. 0.05 V is V_det at gain 1 and -40 C, a stretch
row of the specification (g1_slope); the tool rejects on the chip's default
gain at the corner's temperature (the binding rows, section "Three
decisions", 3) and prints the stated range over every gain as a stretch
window, which never rejects.

Limits of the choice (`oratrim::opamp::limits`): the input pair's gm/ID at tt
12 to 22 /V for la and a3 and 18 to 22 /V for a12 (section "The gm/ID band"),
PM >= 60 deg, gain >= 80 dB, 50 mV window margin, 0 mV headroom margin, 20 mV
V_EB margin (a12's inputs), 20 mV V_det margin (a3's output), the fold
cascodes' current at least 50 % of k I_b at every corner, the current
sources of the second stage at least 1.25 times the load's current at the
required output edge (`drive_factor`, section "Load drive"), 2 <= k <= 8,
m <= 400, c <= 40, and at most 15 uA per op-amp at tt (architecture section
2.6). No gm2/gm1 limit (section "Three decisions", 2). The choices are within
the op-amp cells' limits (k 2 to 32, m 1 to 400, c 1 to 100, I_b 0.001 to
8.2 uA; `tests/opamp.test` case 6.2c).

## Known limits

Figures called scratch below come from runs of the committed decks by a
script in a scratch folder (not rerun by any committed command).

- The second sources run each op-amp as a unity-gain follower at V_cm, so
  the output sits at V_cm: a3's at 0.475 V, not at V_det. A scratch run of
  `pmos_open_loop.sp` through the probe's deck text with a DC source in the
  servo's path, the output held at V_det of the corner and at V_det - 20 mV
  (the load returned to that level), gave for a3 of chip A 81.1 (sf_cold,
  V_det - 20 mV, 129.8 mV) to 86.1 dB and 65.8 to 67.8 deg, and for chip B
  83.1 to 86.9 dB and 65.4 to 67.4 deg: MN near its knee costs a3 of chip A
  up to 2.2 dB against the follower at 0.475 V. la's output sits at its V_cm
  (0.27 to 0.33 V) in its second source too, under its required 0.72 to
  1.63 V, which makes la's ngspice gain pessimistic.
- The gain model rests on MN's and the cascodes' gm/gds from the tables at
  \|V_DS\| = VDD/2: for la's 0.33 V output in the bench it is 2.5 (tt) to
  7.3 dB (fs_hot) over ngspice (la has no resistive load, so its gain rests on
  MN's gds, which ngspice puts at 2.5 times the table's at 0.33 V, and on the
  fold cascode's gds at its 0.4 V, 1.5 times the table's); for a12 0.3 to
  1.3 dB; a3's 200 kohm load hides both (0.8 dB under to 1.6 dB over). The
  cascodes' body effect (scratch: gmb = 0.22 to 0.25 gm) is left out of
  G_out and of p_F, which makes both pessimistic.
- The phase margin is a model of the two stages' poles and zero, the fold
  node's and the mirror's poles, and the fold node's current division; the
  nodes under the mirror cascodes (sink_1, sink_2; head_1, head_2) and the
  tail node are left out. It is 0.6 to 4.6 deg under ngspice for la and a3
  at every corner; for a12 at m 5 it is 0.1 to 0.3 deg over ngspice at tt and
  the cold corners (62.3 deg against 62.0 at sf_cold, chip B), so at that
  choice the model is not pessimistic.
- The load's drive takes the load current at the required output edge and
  I_unit as stated at the bias leaf's point; MP's current at the high edge
  (V_SD 0.17 to 0.53 V) is not modelled, and the factor 1.25 is a margin
  (section "Load drive"). The drive at the low edge (the common source
  sinking) is not checked: MN sinks more than m I_unit there.
- The PMOS tails' copy of I_b is stated at la's V_cm (VDD/6); a3's input at
  0.475 V gives its tail less excess, so a3's fold share and gm_in are
  pessimistic. The NMOS tails' copy is at the middle of chip A's a12 range.
- Each device's gm/ID is its table's at I_b / 2 um, not at the density of
  its copied current (for the fold cascodes, 0.7 to 1.35 times I_b).
- The internal headroom has a 0 mV margin: the bias leaf holds the sinks at
  V(SCN), 31 to 53 mV past V_DSAT for a12 and 41 to 67 mV for la and a3.
  With the windows' 50 mV margin every role would be rejected at tt, ss_cold
  and sf_cold. The gain takes the sinks' gds at that V_DS (the knee gds), so
  the position is priced in.
- The tables are at V_SB = 0: the NMOS pair's body effect is not in a12's
  input low edge. At fs_hot, V_cm 0.688 V (the required range's low end),
  ngspice puts the tail at V_DS = 137 mV, 54 mV past the table's V_DSAT
  (83 mV), where the window predicts 81.5 mV (50 mV margin + 31.5 mV): a
  scratch run of the a12 template at that corner and V_cm (I_b 0.33 uA,
  m 11, an earlier choice).
- The stated figures are schematic-level (no junction capacitance; the drawn
  leaves add it at F and X1, which lowers p_F and p_m) and stated only at the
  grid's I_b from 0.0033 to 1.5 uA. On the extracted cells (signoff runs of
  commit fa14a8b, "Op-amp benches", section "Results on the extracted
  cells") the phase margin is 0.2 to 0.8 deg under the schematic second
  sources of section "Five corners in ngspice" and the unity-gain frequency
  4 to 6 % lower, the gain within 0.1 dB; la's lowest, 60.85 deg at sf_cold,
  is 0.55 deg over the model's 60.3 deg; the tt table is at 27 C while the tt
  corner and the stated figures are at 25 C.
- Windows and gains are at the corner points only (a3's output at V_det of
  the corner's temperature; the tsweep rows take the rest); I_b is ideal and
  the same at every corner; offsets are not sized (k = 2 is the least the
  cells allow, and the offset sigma rows of the signoff runs of commit
  fa14a8b, stretch, miss by far: 8.48 mV for la, 4.76 mV for a12 and 8.09 mV
  for a3 against 0.18 to 0.83 mV; the A1/A2 offset budget of architecture 2.6 will raise k, and
  the lower gm/ID of la's and a3's pair raises their loads' share of the
  offset, section "Three decisions", 1).

## The counts file

| file | written by | when | read by |
|---|---|---|---|
| `build/CHIP/opamps.tcl` | `bin/oratrim opamps CHIP` | every role of CHIP passes | `bin/oratrim netlist-opamps CHIP`, `bin/oratrim tile-opamps CHIP` and `benches/probes/opamp_choice.tcl` |

A generated Tcl file (comment lines naming the generator, then one
`dict create la_k .. la_m .. la_c .. la_ib_uA .. a12_k .. a3_ib_uA ..`), read
in the spec loader's safe interpreter (`oratrim::netlist::read_counts`). The
sizing writes it through a temp file that must read back equal through that
reader, then renames it into place. A run with any role rejected, or one that
fails (a garbled table), writes nothing and removes an earlier counts file,
and prints that as its `counts_file` line. On this tree both chips' files are
written, with the counts of section "The choice per role and chip";
`tests/opamp.test` case 7.4 runs the command on a copy of the tree and reads
the written file back, case 9.7 runs it with the earlier 18 /V edge (la and a3
rejected) and sees an earlier file removed.

The what-if tables of an earlier sizing (`tests/cases/opamp/whatif_gmid/`,
the `pfet_01v8_lvt` ff and fs tables swept from \|VGS\| = 0.01 V) and the
cases that used them are removed: no test needs them, and with the fold share
those tables pass neither la nor a3.

## The simple-pair leaves (rejected)

The first leaves (a simple pair with a mirror load, `pfet_01v8_lvt` or
`nfet_01v8` L 2 um, and a common source) could not reach 80 dB. Figures as
recorded by the sizing of that tree (what-if tables from \|VGS\| = 0.01 V,
k = 2; the study scripts were never committed):

| role | best lowest gain over the corners | window misses |
|---|---|---|
| la | 63.8 dB (sf_cold) | ff_hot input low edge by 128.4 mV |
| a12 | 64.1 dB (fs_hot) | none |
| a3 | 58.9 dB (sf_cold) | ff_hot input low edge by 108.4 mV |

| L input / load / second stage, um | la, dB | a12, dB | a3, dB |
|---|---|---|---|
| 1 / 2 / 1 (those leaves) | 63.8 | 64.4 | 59.4 |
| 2 / 4 / 2 | 72.9 | 68.9 | 65.6 |
| 4 / 4 / 4 | no I_b in the band | 72.5 | no I_b in the band |

A simple pair with a mirror load gave 30 to 41 dB, a second stage loaded by
200 kohm within 15 uA 24 to 29 dB. Its second source then (a12, k 2, I_b
0.47 uA, m 19, c 4) gave 65.28 dB predicted against 65.71 dB in ngspice at
tt, and 64.32 against 54.72 dB at ff_hot, where the mirror load sat at
\|V_DS\| = 0.29 V with a gds seven times the table's. The folded cascode
replaces that first stage; its fold and mirror units sit near
V_DSAT too, which is why their gds is now stated from ngspice.


## Op-amp offset

| role | chip A line, mV (input) | chip B line, mV | predicted, committed table (A 4.99 / 8.80 / 12.49 mV um) | predicted, architecture's A (4.7 / 8.5 / 15.3), pair / fold / mirror | sign-off, 40 samples, mV | committed prediction against sign-off |
|---|---|---|---|---|---|---|
| la | 0.8257 | 0.4954 | 7.31 | 8.46 (7.65 / 2.97 / 2.05) | 7.59 | -3.7 % |
| a12 | 0.3064 | 0.1838 | 4.83 | 5.39 (2.35 / 4.53 / 1.76) | 4.76 | +1.6 % |
| a3 | 0.35 | 0.35 | 7.31 | 8.46 (7.65 / 2.97 / 2.05) | 8.92 | -18.1 % |

Predictions with the committed table: `bin/oratrim opamps CHIP`
(`ROLE_offset_sigma_tt_mV`, the same on both chips: the counts are the same);
with the architecture's coefficients: `oratrim::opamp::offset_terms` on the
same counts, a scratch run of an earlier session. Sign-off figures:
`signoff run signoff/tsense_a.toml -v` and `signoff/tsense_b.toml -v` of f19279c
on the cells of these counts (chip A and chip B alike to 0.002 mV), and the
percentages from `make check-offset` (checks/offset_vs_signoff.tcl) on those
runs, which takes the sigma of the 40 printed samples again and holds each
prediction within 25 % of it on every CI run. The committed table's lvt
coefficient (12.5 mV um, 200 seeds a size; char/README.md) is 18 % under the
architecture's 15.3; the pair term dominates la and a3. Their cells hold the
same transistors at the same counts (k 2, m 2, I_b 0.56 uA; they differ only
in their MIM units, 9 and 16), yet the sign-off figures differ by 18 %:
the sigma of 40 samples scatters by about 11 % (1/sqrt(2 x 39)) round the
true sigma, and which draw of the fixed seeds each device takes follows the
order of the devices in the extracted netlist, which any change of the
drawing may reorder.

The model (architecture 2.6): sigma^2 = A_in^2/(k W L)_in + (gm_fold/gm_in)^2
A_fold^2/(2k W L)_fold + (gm_mir/gm_in)^2 A_mir^2/(k W L)_mir, each side's pair
at its tail's copy of I_b, its 2k fold units at theirs and its mirror at the
difference (the sizing's `currents`); gm/ID of the pair and the fold units from
the gm/ID tables at tt, the mirror's as stated at its knee. Cascodes and tails
are not counted (a cascode reaches the output only through the fold node's
conductance; the tail is common to both sides). The lines are the table's
output lines (la 0.3, a12 1.3, a3 0.7 mV) over each role's gain to V_det: la
sqrt 2 x gain x V_T/V_bias, a12 sqrt 2 x gain, a3 2.

The sizing rejects a role whose least prediction over the candidates it
considers (every covered I_b, k from 2 to 8) is over its line. Every role of
both chips is over its line with the leaves as drawn, by 10 to 29 times; the
roles are listed in `oratrim::opamp::offset_pending` as pending their redrawn
leaves, so they are sized for their other limits as before, their offset line
is printed as missed and pending with the best figure so far, and the six
sign-off rows are binding and pending. A role not on that list whose
prediction is over its line is rejected (tests/opamp.test 12.6: 1 % over,
rejected; 1 % under, chosen).

| role | chip | best so far, mV (line) | where |
|---|---|---|---|
| la | A / B | 0.399 (0.825) / 0.399 (0.495) | schematics, `tclsh benches/probes/offset_redesign/run.tcl la` |
| a12 | A / B | 0.250 (0.306) / 0.156 (0.183) | schematics, `run.tcl a12` |
| a3 | A / B | 0.291 (0.35) / 0.291 (0.35) | schematics, `run.tcl a3` |

The redesign (benches/probes/offset_redesign, its README) gives each role its
own leaves, every other row of the role met at the five corners: a regular-Vt
pair for la, an nfet pair W 100 L 2.4 for a12, an lvt pair for a3 (forced by
its input up to 0.6 V at ss_cold and sf_cold), fold devices as series stacks
of L 17 to 20 gates in strong inversion, a small cascode branch (0.1 to 0.34 of
the pair's current), a new bias output FB for a12's regular-Vt fold sources.
Three earlier attempts kept the two-column halves with one width a column
(the signed-off leaves against k: a12 4.76, 3.66, 2.80 mV at k 2, 4, 8,
`benches/probes/opamp_offset_k.tcl`; long regular-Vt loads with W 12 L 20 um
pairs, twice: la 1.51, a3 1.52 mV at best, a12 without a working point,
`benches/probes/long_leaves`). The redesigned leaves are drawn (`leaf/opamp_la_*`,
`opamp_a12_*`, `opamp_a3_*`, library cells of the sign-off), but the cells are
not tiled from them and the sizing's model still describes the signed-off leaves
(its stated figures, its device table), so the rows stay pending until both are
redone. Tiled from the redrawn leaves under scratch chip names (counts key
`ROLE_leaves redrawn`), the cells are DRC and LVS clean, but extracted they lose
3 to 17 deg of phase margin (worst la 59.0, a12 57.3, a3 47.5 deg) and a3's offset
is 0.352 mV (benches/probes/offset_redesign/tiled/README.md): the compensation
must be sized on the extracted cells.

The price is area: about 6 500 (la), 5 100 (a12) and 17 800 um2 (a3) an
op-amp on chip A and 6 500, 10 600 and 17 800 on chip B against area lines of
1 500 to 4 000 (from the drawn leaves, `benches/probes/offset_redesign/area.tcl`), so
neither chip's block fits 40 000 um2 at these lines (docs/budget.md).

Current (DR-17): each role prints `ROLE_idd_tt_uA` and `ROLE_idd_ff_hot_uA`,
the latter at I_b as at tt and again with the card TC of the res_xhigh_po
finger applied by hand (I_b x 1.282 at 125 C), and the run ends with the
op-amps' sum at tt: 45.74 uA for two la, two a12 and one a3 of the signed-off
counts, over the 45 uA that the whole block may draw at tt.

## Tests

`tclsh tests/opamp.test` on commit fa14a8b (rerun on a copy of that tree with
`taskset -c 0,1`): 78 cases, 78 passed, 32.7 s, of which eight ngspice
simulations take about 30 s; one more ngspice run reads a broken deck.

| group (comment line in the suite) | cases | what |
|---|---|---|
| the window edges | 1.1 to 1.7 | a case 1 mV past each window edge and 1 mV inside, both pair types; a12's input edges against its char-table range |
| the internal headroom's edges | 1.8 to 1.13 | each headroom edge 1 mV past and inside; a headroom miss naming its corner; the fold share just past and inside its 50 % limit; a3's output edges at every corner against Eq. 10 at the corner's temperature |
| the worst corner, in both orders | 2.1 to 2.3 | the worst miss first in both orders (an input edge, a3's output edge) |
| gain and phase margin at a hand point | 3.1 to 3.6b | the first and second stage, the knee gds, the currents from the copies and C_X2; the phase margin with the fold node's current division, the unity-gain frequency and the fold and mirror poles against a bisection of the same loop gain; the unity-gain steps against the closed form for one pole; the least m just meeting the gain and the least c just meeting the phase margin, no gm2/gm1 limit, a larger m taken when no c meets it |
| the MIM card against the kit | 4.1, 4.2 | the MIM card against the kit; the devices against the op-amp topology's tables and the drawn opamp_out and mim_cap schematics |
| the required ranges | 5.1 to 5.4 | a3's binding and stretch ranges, a12's input range by hand, V_EB below the table's grid, an unknown role or mode |
| the choice | 6.1 to 6.5 | the gm/ID band of both kinds with a case just past and inside each of its four edges, the edge just past the choice, a band no I_b reaches; every role's choice on both chips meeting everything on the committed tables (a12 at m 5, c 6); k = 1 never chosen although it meets every figure with less current; the supply bound just under and over a12's choice (8.732 and 8.734 uA against its 8.7328 uA; under it the rejection names the load's drive), and a bound under the first stage's own current (no opamp_out unit fits); la and a3 rejected at ff_hot with the earlier 18 /V edge |
| garbled and missing inputs | 7.1 to 7.6 | a garbled and a missing gm/ID table; a char table without V_EB; an I_b without stated figures; the stated figures' shape; the command on a copy of the tree (every role passing, the counts file written and read back) |
| the counts file | 9.1 to 9.8 | written when every role passes, read back equal, no temp file left; on a rejection or a failed run nothing written and an earlier file removed; a choice the cells refuse and a missing key fail the read-back; the command with every role passing writing it |
| second sources in ngspice | 8.0 to 8.5 | the second-source checks just past each limit and a missing or garbled ngspice figure; chip A's la, a12 and a3 choices at tt and ff_hot; the bias leaf's stated figures (section "Second sources") |
| the five-corner probe | 10.1 to 10.5 | its deck text equal to the tests' own, its checks just past each limit, a missing or garbled counts file, an I_b without stated figures, a template name left unfilled, an ngspice error, a missing or garbled echo line, and the command on a chip without a counts file: each fails |
| the load's drive | 11.1 to 11.5 | section "Load drive": 4 units carrying exactly 1.25 times the load current at ff_hot pass and 1 ppm less needs 5; the worst corner in both orders; la 1; an operating point without I_unit fails; the committed tables' a12 choice drives its load at every corner |
