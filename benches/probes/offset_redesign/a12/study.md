# a12 (A1/A2) offset redesign on schematics: regular-Vt long fold sources on a new FB diode

> Study report of role a12, written during the study (2026-12-24). Its attempt runs were
> made in scratch folders of that session (`/work/h_a12`, a clone of the repository, and
> `/work/design/a12`), which are not part of the repository: the scripts and logs it names
> there are not committed. The final schematics are in `chip_a/` and `chip_b/` beside this file,
> and `tclsh benches/probes/offset_redesign/run.tcl a12` reruns their figures from the
> repository (README.md of this folder). Nothing here was laid out or extracted.

Every a12 row is met on the schematics, on chip A and on chip B, at all five corners. The area is
about 1.8 times (A) and 2.3 times (B) the area lines, as gate area plus MIM. Nothing was laid out.
Scratch clone: /work/h_a12. All figures come from schematic runs in that clone, 2026-12-24.

Rows (limits from signoff/tsense_X.toml):

| row | chip A (limit) | chip A, worst corner | chip B (limit) | chip B, worst corner |
|---|---|---|---|---|
| opamp_a12_gain | >= 80 dB | met, 104.45 dB (ss_cold) | >= 80 dB | met, 106.36 dB (ss_cold) |
| opamp_a12_pm | >= 60 deg | met, 62.55 deg (sf_cold) | >= 60 deg | met, 62.41 deg (sf_cold) |
| opamp_a12_in_window | <= 0.089 mV | met, 0.00040 mV (ff_hot) | <= 0.095 mV | met, 0.00032 mV (ff_hot) |
| opamp_a12_out_window | <= 1 mV | met, 0.0072 mV (ss_cold) | <= 1 mV | met, 0.0055 mV (ss_cold) |
| opamp_a12_offset_sigma (40 samples) | <= 0.306 mV | met, 0.2505 mV | <= 0.183 mV | met, 0.1562 mV |
| same, 200 samples (a check, not the row) | | 0.2612 mV | | 0.1676 mV |
| area line per op-amp | 2000 um2 | not met: 3642 um2 gate + MIM, about 5300 um2 drawn (estimate) | 3500 um2 | not met: 7972 um2 gate + MIM, about 11500 um2 drawn (estimate) |
| supply at tt (aim <= 9 uA) | | 6.56 uA | | 7.91 uA (9.03 uA at fs_hot) |

Counts and bias (counts_chip_a.tcl and counts_chip_b.tcl here):

| chip | a12_k | a12_m | a12_c | a12_ib_uA (bench `.param ib_uA`) | halves in the pair row |
|---|---|---|---|---|---|
| A | 2 | 5 | 6 | 0.33 (unchanged) | 6: D L R R L D |
| B | 5 | 8 | 16 | 0.25 (changed in both tsense_b a12 decks) | 13: D R L L R R D L L R L R D |

## 1. Figures per corner

Commands, from /work/h_a12: `./gen.sh chip_a 2 5 6 0.33 && bash /work/design/run_role.sh tsense_a a12`
(output in runs/tsense_a_a12.txt) and `./gen.sh chip_b 5 8 16 0.25 && bash /work/design/run_role.sh tsense_b a12`
(runs/tsense_b_a12.txt). gen.sh (runs/gen.sh) writes a counts file, runs `bin/oratrim netlist-opamps CHIP
FILE`, hand-edits the netlist (PB port of the halves on FB, FB pin on the bias leaf; section 6) and sets
`.param ib_uA` in both bench decks of the chip.

Chip A (k 2, m 5, c 6, I_b 0.33 uA):

| corner | gain_dB | pm_deg | ugf_Hz | in_err_mV | out_err_mV | idd_uA |
|---|---|---|---|---|---|---|
| tt | 106.78 | 63.21 | 3.47e5 | 0.00034 | 0.0055 | 6.56 |
| ss_cold | 104.45 | 63.39 | 3.55e5 | 0.00036 | 0.0072 | 5.54 |
| ff_hot | 107.13 | 63.04 | 3.15e5 | 0.00040 | 0.0069 | 7.27 |
| sf_cold | 104.75 | 62.55 | 4.51e5 | 0.00031 | 0.0072 | 5.43 |
| fs_hot | 107.09 | 63.25 | 2.56e5 | 0.00038 | 0.0063 | 7.43 |

Chip B (k 5, m 8, c 16, I_b 0.25 uA):

| corner | gain_dB | pm_deg | ugf_Hz | in_err_mV | out_err_mV | idd_uA |
|---|---|---|---|---|---|---|
| tt | 108.57 | 62.71 | 2.54e5 | 0.00027 | 0.0043 | 7.91 |
| ss_cold | 106.36 | 62.43 | 2.61e5 | 0.00030 | 0.0055 | 6.63 |
| ff_hot | 108.94 | 62.67 | 2.31e5 | 0.00032 | 0.0048 | 8.82 |
| sf_cold | 106.57 | 62.41 | 3.30e5 | 0.00028 | 0.0055 | 6.54 |
| fs_hot | 109.11 | 62.53 | 1.88e5 | 0.00031 | 0.0045 | 9.03 |

The output reaches 0.450 and 1.450 V at every corner (out_reached_lo_v, out_reached_hi_v in the same runs).

Offset sigma at tt:

| chip | 40 samples (the row) | 200 samples (check) | formula, section 3 | line |
|---|---|---|---|---|
| A | 0.2505 mV | 0.2612 mV | 0.258 mV | 0.306 mV |
| B | 0.1562 mV | 0.1676 mV | 0.171 mV | 0.183 mV |

Commands: the 40-sample figures come from the second line of run_role.sh, i.e.
`signoff sim signoff/tsense_X.toml opamp_a12_offset --schematic --samples 40`. The 200-sample figures come from
the same command with `--samples 200` (runs/tsense_X_offset_200.txt). The 200-sample figures sit a little higher, so
chip B has about 8 % margin and chip A about 15 %.

## 2. Devices

Per half (leaf/opamp_half_n.spice, copied here) and in the bias leaf (opamp_bias.spice). L is per device; "x n" is the
number of devices in series (a stack; the kit bins no L over 20 um). No device is in parallel.
Columns: current at tt, chip A (chip B); gm/ID at tt (for a stack: the whole stack's, from a diode-connected
copy stepped by 1 % in current, `python3 runs/mmstack.py ...`; the drain-side device alone reads about 2 times
higher); margin = |V_DS| - |V_DSAT| of the device (for a stack: of its drain-side device, which holds the
stack in saturation; the devices under it are in triode as parts of one long channel). These come from
`python3 runs/optable.py tsense_X` (runs/optable_tsense_X.md), which calls the fixed op.py (section 6) on the
last run of each corner.

| device | kit device | W um | L um | id tt, uA A (B) | gm/ID tt A (B) | margin tt, V A (B) | worst margin, V A (B) |
|---|---|---|---|---|---|---|---|
| M_in (pair) | nfet_01v8 | 100 | 2.4 | 0.118 (0.090) | 27.5 (27.6) | 0.544 (0.557) | 0.463 (0.482) sf_cold |
| M_tail | nfet_01v8 | 2 | 2 | 0.118 (0.090) | 22.8 (23.1) | 0.405 (0.417) | 0.324 (0.340) fs_hot |
| M_top (fold source) | pfet_01v8 | 1.5 | 17 x 4 = 68 | 0.158 (0.120) | 4.1 (4.7) | 0.343 (0.370) | 0.283 (0.293) sf_cold |
| M_pc | pfet_01v8_lvt | 2 | 2 | 0.040 (0.030) | 18.6 (18.9) | 0.259 (0.314) | 0.191 (0.233) ss_cold |
| M_nc | nfet_01v8 | 2 | 2 | 0.040 (0.030) | 24.6 (24.9) | 0.287 (0.296) | 0.133 (0.144) ff_hot |
| M_sk (mirror sink) | nfet_01v8 | 1.2 | 20 x 5 = 100 | 0.040 (0.030) | 10.3 (11.5) | 0.100 (0.096) | 0.100 tt (0.086 sf_cold) |
| bias M_nb (NB diode) | nfet_01v8 | 5 | 2 | 0.330 (0.250) | 22.8 (23.1) | 0.485 (0.475) | 0.368 (0.356) ff_hot |
| bias M_pb1 | nfet_01v8 | 5 | 2 | 0.366 (0.280) | 22.4 (22.7) | 1.204 (1.228) | 0.792 (0.812) sf_cold |
| bias M_pb2 (PB diode) | pfet_01v8_lvt | 2 | 2 | 0.366 (0.280) | 11.8 (12.7) | 0.414 (0.406) | 0.068 (0.059) fs_hot |
| bias M_fb1 (NB copy into FB) | nfet_01v8 | 2 | 2 | 0.115 (0.089) | 22.9 (23.1) | 0.279 (0.344) | **0.030 (0.078) sf_cold** |
| bias M_fb2 (FB diode) | pfet_01v8 | 1 | 17 x 4 = 68 | 0.115 (0.089) | about 4 | diode | diode |
| bias M_cn1 | pfet_01v8_lvt | 2 | 2 | 0.379 (0.293) | 11.7 (12.5) | 0.830 (0.880) | 0.658 (0.700) ss_cold |
| bias M_cn2 | nfet_01v8 | 2 | 2 | 0.379 (0.293) | 20.8 (21.5) | 0.568 (0.557) | 0.475 (0.461) ff_hot |
| bias M_cn3 | nfet_01v8 | 0.9 | 20 | 0.379 (0.293) | 5.4 (6.3) | triode by design | V(SCN) 0.163 to 0.268 V |
| bias M_cp1 | nfet_01v8 | 2 | 2 | 0.118 (0.091) | 22.8 (23.1) | 0.421 (0.469) | 0.145 (0.186) sf_cold |
| bias M_cp2 | pfet_01v8_lvt | 2 | 2 | 0.118 (0.091) | 16.6 (17.1) | 0.537 (0.523) | 0.218 (0.203) fs_hot |
| bias M_cp3 | pfet_01v8 | 1.2 | 20 x 2 = 40 | 0.118 (0.091) | 7.7 (8.7) drain side | 0.401 (0.412) | 0.319 (0.328) sf_cold |
| out MN (x m) | nfet_01v8 | 2 | 1 | 0.924 (0.714) | 19.2 (20.0) | 0.859 (0.867) | 0.646 (0.655) ff_hot |
| out MP (x m) | pfet_01v8_lvt | 2 | 1 | 0.924 (0.714) | 11.5 (12.3) | 0.734 (0.745) | 0.486 (0.494) ss_cold |

The output leaf (opamp_out.spice) is unchanged and is copied here only for completeness. The fold source
carries I_in + I_casc. s = I_casc/I_in is set by the ratio of the fold source's W to the FB diode's W (1.5 to 1)
against the ratio of the tail's W to the NB diode's W (2 to 5). s and the fold-source headroom at each corner
(`python3 runs/op.py RUN xdut NODES`, runs/nodes.md):

| corner | chip | VDD | VDD - V(F) (fold V_SD) | VDD - V(SCP) | V(FB) | V(X1) | V(K) | s |
|---|---|---|---|---|---|---|---|---|
| tt | A | 1.80 | 0.760 | 0.711 | 0.329 | 0.722 | 0.284 | 0.34 |
| ss_cold | A | 1.62 | 0.641 | 0.598 | 0.111 | 0.743 | 0.242 | 0.28 |
| sf_cold | A | 1.62 | 0.635 | 0.582 | 0.071 | 0.682 | 0.237 | 0.22 |
| ff_hot | A | 1.98 | 0.892 | 0.833 | 0.587 | 0.685 | 0.354 | 0.36 |
| fs_hot | A | 1.98 | 0.907 | 0.851 | 0.631 | 0.738 | 0.370 | 0.39 |
| tt | B | 1.80 | 0.737 | 0.686 | 0.392 | 0.695 | 0.262 | 0.33 |
| sf_cold | B | 1.62 | 0.609 | 0.561 | 0.116 | 0.675 | 0.214 | 0.26 |
| fs_hot | B | 1.98 | 0.879 | 0.821 | 0.708 | 0.704 | 0.343 | 0.38 |

The fold stack's drain-side device keeps at least 0.28 V over its V_DSAT at every corner. The thin spot is the FB
diode: its V_SG is about 1.55 V at VDD 1.62 V (cold), so V(FB) is 0.07 V at sf_cold on chip A and M_fb1 has
0.030 V of margin there. This limit sets the fold source's gm/ID near 4 and no lower.

## 3. Offset breakdown (the offset formula of architecture 2.6) against the measured sigma

sigma^2 = A_in^2/(WL)_in + (gm_f/gm_in)^2 A_f^2/(WL)_f + (gm_m/gm_in)^2 A_m^2/(WL)_m, with the WL of one side (k halves).
A per device type, measured at the device's own geometry, stack and current (60 seeds, tt,
`python3 runs/mmstack.py n,100,2.4,1,0.118 p,1.5,17,4,0.158 n,1.2,20,5,0.040 n,100,2.4,1,0.0897 p,1.5,17,4,0.1196 n,1.2,20,5,0.0298`):
pair 4.54 and 4.44, so 4.5 mV um is used; fold stack 11.7 and 9.3, so 10.5; sink stack 6.3 and 6.0, so 6.2. Each figure is
+- 9 %. gm ratios are from the tt op points above (gm_in = 27.5 x I_in per half).

| chip | pair share, mV | fold: gm_f/gm_in, share mV | mirror: gm_m/gm_in, share mV | formula total | measured, 40 / 200 samples |
|---|---|---|---|---|---|
| A (k 2: 480 / 204 / 240 um2 a side) | 0.205 (64 %) | 0.200, 0.147 (32 %) | 0.127, 0.051 (4 %) | 0.258 mV | 0.2505 / 0.2612 mV |
| B (k 5: 1200 / 510 / 600 um2 a side) | 0.130 (58 %) | 0.227, 0.106 (38 %) | 0.138, 0.035 (4 %) | 0.171 mV | 0.1562 / 0.1676 mV |

The pair-to-fold area split (240 to 102 per half) is close to the optimum split (WL proportional to each
share's coefficient, 4.5 : 2.1). PM sets the mirror's area (section 5), not offset.

## 4. Area

| | chip A | chip B | signed-off cell today (chip A) |
|---|---|---|---|
| gate area of the matched devices a side (pair + fold + sink, k halves) | 924 um2 (pair 480) | 2310 um2 (pair 1200) | 28 um2 |
| gate area of one half / of the bias leaf / of one output unit | 474 / 178 / 4 um2 | same leaves | 26 / 92 / 4 um2 |
| all gate area (every half, dummies included; bias; m output units) | 3042 um2 | 6372 um2 | 268 um2 |
| MIM (c x 100 um2) | 600 um2 | 1600 um2 | 600 um2 |
| gate + MIM | 3642 um2 | 7972 um2 | 868 um2 |
| drawn area, estimate: 1.5 x gate area + c x 121 um2 | about 5300 um2 | about 11500 um2 | 4175 um2 drawn (bbox of build/chip_a/mag/opamp_a12.mag) |
| area line | 2000 um2 | 3500 um2 | |

The 1.5 factor for diffusion, spacing and the series-stack diffusions is a guess; nothing was drawn. The
leaf frame of today's half (about 450 um2 drawn for 26 um2 of gate) shows that fixed overhead can
dominate. The dummy halves are full copies of the half: 2 of 6 on chip A (948 um2 of gate) and 3 of 13 on
chip B (1422 um2). Edge dummies that are only as large as the pair would be the largest single saving, but
that needs a change to the netlister and the tiler, which the study did not touch.

## 5. Attempt log (in order; chip A unless said; k 2, m 5, c 6, I_b 0.33 unless said; PM range over the five corners)

| # | change | key figures |
|---|---|---|
| 0 | signed-off leaves (lvt fold sources on PB, 2 I_b each) | gain 85.6 to 87.2 dB, PM 62.0 to 69.6, offset 6.08 mV (schematic, 40) |
| 1 | pair 16/12; fold pfet 4 x (2 x L20); FB diode 3 x (2 x L20) on a W2 NB copy; sink 1 x (2 x L20); cn3 0.9/20; cp3 pfet 2 x (2 x L20) | gain 106 to 109, **PM 39 to 41**, offset 0.272 mV |
| 2 | sink 2/1 (fast mirror) | PM 21 to 38, UGF 1.8 MHz |
| 3 | + pair 48/4 | PM 16 to 37 |
| 4 | + pair 2/1 (diagnostic) | PM 55.5 to 65: the large pair is the cause |
| 5 | pair 16/12, c 18 | PM 59.8 to 68.3 |
| 6 | s = 1 (FB diode W2) | PM 27 to 42: the fold node F is not the main cause |
| - | probe runs/pairf.sp (run in /tmp/a12p): drain current of one pair device against frequency | 16/12 at 0.32 uA: 14 deg lag at 1 MHz (drain transcapacitance, BSIM4 xpart = 0, about 1.0 to 1.5 fF per um2 of gate); 2/1: 0.15 deg |
| 7 | pair 96/2, sink 1 x L40, c 12 | PM 40.5 to 45.8; with the fast sink 43.8 to 58.8 |
| 8 | tail W1.2 (I_in 0.58 I_b), sink 0.5 x (6 x L19) | PM 63 to 68, but gain 90 to 94 and in_err 0.061 mV at fs_hot (sink V_GS 1.1 V at hot) |
| 9 | fold 1.5 x (3 x L15), sink 2 x (3 x L20), cn3 0.5 x 40, cp3 3 x 40 | PM 55.5 to 58; with cn3 0.9/20 back: same PM, offset 0.233 mV |
| 10 | c 8; tail W0.8 | PM 55 to 59; 53 to 59 |
| 11 | s 0.25; sink 2 x 60 / 1 x 60 / 3 x 60 / 2 x 80 | PM 57 to 60 / 49 to 51 / 60.4 to 63.8 / 60.4 to 64.9 |
| 12 | s about 0.2 (sink 1 x 60, 1.5 x 60); s about 0.1 | PM 52 to 58.7; sf_cold 50 (cascode current too small at sf_cold) |
| 13 | small strong-inversion sinks 0.42 x 80, 0.5 x 60 | PM 46 to 53, no op point at ss_cold |
| 14 | m 6; pair 80/2 | PM 61.7 to 65.8; 63.5 to 67.1 but offset 0.327 mV (pair 96/2 in the same set: 0.304 mV) |
| 15 | chip B first: k 6, c 18 | PM 52 to 60.6, offset 0.159 mV, idd 9.15 uA |
| 16 | tail W0.8, fold 1.2 x (3 x L18) | A: PM 61.9 to 66.4; B (k 6, c 18): PM 57.5 to 62.9, offset 0.163 mV |
| 17 | s 0.25 | A: sf_cold PM 57.9, offset 0.305 mV |
| 18 | fold 1 x (5 x L20) for lower gm/ID | fold V_SG 1.69 V at tt; FB collapses at VDD 1.62 V, no op point at ss_cold and sf_cold |
| - | op.py check | op.py drops the corner's `.param vdd` (section 6): the earlier cold and hot op views were at 1.8 V; fixed copy used from here on |
| 19 | sinks 1 x 80 / 0.7 x 100 / 1 x 100 | PM 55.7 to 59.9 / 58.7 to 61.7 / 60.9 to 64.5 |
| 20 | NB diode W5, its copies W5, tails W2 (same W, so s holds better: 0.28 to 0.6) | PM 61.0 to 63.3 |
| 21 | pair 100/2.4, fold 1.5 x (4 x L17), sink 1 x 100, c 8 | PM 59.7 to 63.3, offset 0.254 mV; sink 1.5: PM 63.1 to 66.6 |
| 22 | B k 5, c 20 / m 6 / c 23 / c 16 or 18 / I_b 0.28 m 6 / m 7 | PM 60.4 to 62.9 (offset 0.150) / 61.7 to 64.3 (idd 8.9) / 59.9 to 63.3 / 60.7 to 62.9 / 61.0 to 63.2 / 61.9 to 64.2 |
| 23 | FB and CP fed by W2 copies (bias area 423 to 178 um2); FB diode W1.3, then W1.0 | W1.3: s 0.01 at sf_cold, PM 49; W1.0: PM 64.8 to 66.5, offset 0.251 mV |
| 24 | sink 1.2 / 1.5 with c 8, 7, 6, 5 | sink 1.5: c 7 65.2 to 65.6, c 6 63.6 to 65.3, c 5 sf_cold 59.9; **sink 1.2, c 6: PM 62.5 to 63.4 (chip A final)** |
| 25 | sink 1.0, c 7 | PM 61.4 to 62.6 |
| 26 | B with sink 1.2: k 5 m 5 c 15 / I_b 0.28 m 6 c 15 / I_b 0.28 m 7 c 16 / **I_b 0.25 m 8 c 16** | sf_cold 58.8 / 60.3 to 61.8 / 61.8 to 62.4 / **62.4 to 62.7, offset 0.156 mV (chip B final)** |
| 27 | area trims: s 0.25 with sink 1.0; + M_pc 4/1; + M_pc 4/2 | sf_cold PM 60.5; 61.5 to 63.7 but gain down 7 dB; 60.5. Not taken |

Why the area is what it is. The input pair's area is set by offset. On these models, the pair's drain
transcapacitance puts a zero at about gm/C_dg, with C_dg proportional to the pair's gate area. So the
Miller capacitor must grow with the pair, or the phase margin falls (attempts 1 to 7). What saved the PM
is a deliberately slow current mirror: long sinks whose pole sits well below the UGF. Above that pole only
side 2 drives X2, so the UGF halves and the mirror doublet stays out of the way (attempts 8, 11, 14, 19 and
24). A mirror pole near the UGF costs 10 to 20 deg (attempts 11 to 13). The mirror's size is therefore set
by PM, and it scales with the pair as well. On chip B, the Miller zero gm2/C_c sits closer to the UGF
because C_c is 2.5 times larger. More output units (m 8) at a lower I_b (0.25 uA) buy this back within the
supply.

## 6. What changed, what was hand-edited, what to watch

- **Hand-edited netlists.** build/chip_a/opamp_a12.spice and build/chip_b/opamp_a12.spice in /work/h_a12
  (copied here as opamp_a12_chip_a.spice and opamp_a12_chip_b.spice) are `bin/oratrim netlist-opamps`
  output, edited by runs/gen.sh. The PB pin of every active half is on FB, the bias instance is
  `xbias IB PB CN CP FB VDD VSS opamp_bias`, and comment line 9 says so. The dummies still tie PB and CP to VDD.
  oratrim/netlist.tcl is not changed.
- **opamp_bias now has seven ports (FB added).** The la and a3 cells also use this leaf, so their netlists
  (`xbias IB PB CN CP VDD VSS`) no longer match it in the scratch clone; they were not run there. They need an FB pin,
  or a separate a12 bias leaf. The NB diode went from W2 to W5 (same L2), so every W2 copy (tails, FB feed,
  CP feed) now carries 0.36 I_b, and M_pb1 is W5.
- **op.py bug (in /work/design/op.py, not fixed there).** It keeps the deck only up to `.control`. The
  sign-off writes the corner's `.param vdd=1.62` (or 1.98) after `.endc`, so op.py prints cold and hot
  operating points at VDD 1.8 V. The study's own copy (runs/op.py of the scratch folder) appends those trailing `.param` lines. The sign-off
  runs themselves are correct: a print in the real deck gives v(vdd_dut) = 1.62 at sf_cold.
- Not done: no layout, no extraction. The schematics carry no junction areas, so layout adds capacitance
  on F (the W 100 pair's drain) and on X1 (the sinks). Re-check PM after extraction. The thin margins are
  M_fb1 at sf_cold (0.030 V, chip A) and the FB diode's V_SG at VDD 1.62 V. At fs_hot chip B draws 9.03 uA.
- Files here: opamp_half_n.spice, opamp_bias.spice, opamp_out.spice (unchanged) = the leaves as simulated;
  opamp_a12_chip_a.spice, opamp_a12_chip_b.spice; counts_chip_a.tcl, counts_chip_b.tcl; runs/ (run outputs,
  op tables, and the scratch scripts gen.sh, q.sh, op.py, leaves.py, mmstack.py, optable.py); snap_v1/ (the same
  leaves before their comments were rewritten).
