# Op-amp sizing from the gm/ID tables

The three op-amp roles of the sensor (Oratrim architecture, sections 2.1 and
2.3) sized by `oratrim::opamp` from the gm/ID tables, in counts of the op-amp
leaves, with their loaded open-loop gain, phase margin and windows at the five
corners of architecture section 1.4. Build-order step 3 (issue 4, item 3).

The study scripts and scratch roots named below under `build/` (what-if tables,
`lsweep_k.tcl`, the probe decks) were never committed and are gone from the
tree; the figures they printed are kept here as recorded, and can't be rerun
from the repository. The committed commands (`bin/oratrim opamps CHIP`,
`tclsh tests/opamp.test`) can.

## Verdicts

`bin/oratrim opamps chip_a` and `bin/oratrim opamps chip_b` on the committed
tables of this tree: every role is rejected, and the command exits 1 after
printing.

| role | leaves | chip A | chip B | why |
|---|---|---|---|---|
| la (log-amp op-amp) | `opamp_half_p`, `opamp_out`, `mim_cap` | rejected | rejected | can't be evaluated at ff_hot: the `pfet_01v8_lvt` ff table starts at 136 nA/um (L 1 um), the input pair runs at 2.2 to 26 nA/um |
| a12 (A1/A2) | `opamp_half_n`, `opamp_out`, `mim_cap` | rejected | rejected | at k = 2, the least k, no m within 15 uA keeps gm2/gm1 >= 10: at I_b 0.47 uA the most m (19) gives 7.4 (fs_hot) to 8.6 (sf_cold); no least-failing choice is printed |
| a3 (A3) | `opamp_half_p`, `opamp_out`, `mim_cap` | rejected | rejected | as la |

With the `pfet_01v8_lvt` ff and fs tables rerun from |VGS| = 0.01 V (a
scratch root, `build/whatif_gmid/`, see "What-if tables" below; not committed),
la and a3 can be evaluated and are still rejected:

| role | chip A and chip B | best lowest gain over the corners | window misses at the rejecting corners |
|---|---|---|---|
| la | rejected | 63.8 dB (sf_cold) | ff_hot input low edge by 128.4 mV |
| a12 | rejected | 64.1 dB (fs_hot) | none |
| a3 | rejected | 58.9 dB (sf_cold) | ff_hot input low edge by 108.4 mV |

80 dB is not met at any corner by any role with these leaves, and no L of the
tables' range (0.5 to 4 um) brings a two-stage Miller op-amp of these leaves to
80 dB at every corner within 15 uA (table "What the leaves would need").

The figures of this page are from the runs with the least k at 2 (the tiler
needs two halves a side for a common centroid in one row; "The least k" below
says what changed against k = 1).

## The least k

`oratrim::opamp::limits` has k_min 2: one half a side has no common centroid in
the pair row, and the op-amp cells refuse k = 1 (`oratrim::netlist`). At a given
I_b and m the gains do not depend on k (every first-stage device runs at I_b
per 2 um unit whatever k is); k enters the supply current (I_b (1 + 2k)), gm1
and with it the gm ratio, GBW and the phase margin, so a gain moves only where
the chosen I_b or m moves.

| figure | at k = 1 (before) | at k = 2 (now) | run |
|---|---|---|---|
| a12, committed tables, chip A and B | least-failing choice I_b 0.47 uA, k 1, m 20, c 2, 64.5 dB at fs_hot | no least-failing choice: no m within 15 uA meets gm2/gm1 >= 10 (19 units give 7.4 to 8.6) | `bin/oratrim opamps chip_a`, `chip_b` |
| a12, what-if tables | I_b 0.39 uA, m 24, c 2, 64.4 to 65.8 dB | I_b 0.33 uA, m 27, c 3, 64.1 to 65.5 dB | `bin/oratrim opamps chip_a` in `build/whatif_gmid_k2/` |
| la, what-if tables | k 1, m 4, c 1, 0.61 uA, PM 61.0 to 66.5 deg | k 2, m 7, c 2, 1.05 uA, PM 70.2 to 73.7 deg | same |
| a3, what-if tables | k 1, m 110, c 1, 13.01 uA, PM 87.9 to 88.4 deg | k 2, m 110, c 1, 13.11 uA, PM 85.9 to 86.8 deg | same |
| the stand-in with every gm/gds ten times the tables' (`tests/opamp.test` 6.2) | I_b 0.47 uA, k 1, m 13, c 3 within 15 uA | rejected within 15 uA (gm ratio); within 20 uA: I_b 0.47 uA, k 2, m 26, c 3, 90.1 to 93.3 dB, 65.3 to 70.9 deg | `tclsh tests/opamp.test` |
| "What the leaves would need", a12 | 64.8 to 72.6 dB | 64.4 to 72.5 dB | `tclsh build/k2_study/lsweep_k.tcl build/whatif_gmid 2` |
| second source, tt | 65.53 dB predicted, 65.48 dB simulated (k 1, m 20, c 2) | 65.28 dB predicted, 65.71 dB simulated (k 2, m 19, c 4) | `tests/opamp.test` case 8.1 |

The gm ratio is what k = 2 costs a12: gm2/gm1 >= 10 needs 26 output units at
I_b 0.47 uA, 19.1 uA at tt (the stand-in of `tests/opamp.test` case 6.2, whose
gm/gds changes do not enter the ratio), over the 15 uA per op-amp of the power
budget (architecture section 2.6). Within 15 uA a12 needs a lower I_b: its
gm/ID band at tt holds 0.33 and 0.39 uA too, and with the what-if tables 27
units meet the ratio at 0.33 uA within 13.76 uA (below); the committed
`pfet_01v8_lvt` fs table (L 1 um) starts at 272 nA/um, over the 200 and 239
nA/um of the second stage at those two I_b, so at fs_hot they can't be
evaluated.

## a12, the least-failing choice (what-if tables)

On the committed tables `bin/oratrim opamps chip_a` prints no a12 choice (see
the verdicts). `bin/oratrim opamps chip_a` run in `build/whatif_gmid_k2/` (chip
B is the same choice; its required input range differs by 2 to 8 mV):

| I_b, uA | k | m | c | Cc, pF (nom) | supply at tt, uA |
|---|---|---|---|---|---|
| 0.33 | 2 | 27 | 3 | 0.618 | 13.76 |

| corner | gain, dB | PM, deg | input window, V | required, V | margins low / high, mV | output window, V | required, V | margins low / high, mV |
|---|---|---|---|---|---|---|---|---|
| tt | 65.1 | 69.3 | 0.676 to 1.717 | 0.881 to 0.985 | 204.6 / 731.8 | 0.108 to 1.653 | 0.450 to 1.450 | 341.8 / 203.3 |
| ss_cold | 65.5 | 72.4 | 0.731 to 1.419 | 0.988 to 1.078 | 256.5 / 341.5 | 0.097 to 1.493 | 0.450 to 1.450 | 353.0 / 43.2 |
| sf_cold | 65.4 | 71.3 | 0.685 to 1.320 | 0.988 to 1.078 | 303.1 / 242.4 | 0.097 to 1.496 | 0.450 to 1.450 | 352.9 / 46.0 |
| ff_hot | 64.2 | 67.2 | 0.609 to 2.040 | 0.688 to 0.813 | 79.1 / 1226.4 | 0.123 to 1.808 | 0.450 to 1.450 | 326.5 / 358.0 |
| fs_hot | 64.1 | 68.4 | 0.656 to 2.143 | 0.688 to 0.813 | 31.5 / 1329.4 | 0.123 to 1.804 | 0.450 to 1.450 | 326.5 / 354.0 |

Windows reject at ss_cold, sf_cold and ff_hot only. On the committed tables
at I_b 0.47 uA the input low margin is 49.5 mV at ff_hot and 1.8 mV at fs_hot
(chip B -0.2 mV), as the earlier k = 1 run printed them; the windows do not
depend on k.

## la and a3, the least-failing choices (what-if tables)

`bin/oratrim opamps chip_a` run in `build/whatif_gmid_k2/` (chip B: the same
choices and figures; a3's required output is 0.279 to 0.476 V there).

| role | I_b, uA | k | m | c | supply at tt, uA |
|---|---|---|---|---|---|
| la | 0.047 | 2 | 7 | 2 | 1.05 |
| a3 | 0.047 | 2 | 110 | 1 | 13.11 |

| role | corner | gain, dB | PM, deg | input window, V | required, V | margins, mV | output window, V | required, V | margins, mV |
|---|---|---|---|---|---|---|---|---|---|
| la | tt | 65.3 | 72.6 | 0.258 to 1.333 | 0.300 | 42.0 / 1033.5 | 0.096 to 1.689 | 0.900 to 1.450 | 803.9 / 239.3 |
| la | ss_cold | 64.2 | 73.7 | 0.088 to 0.937 | 0.270 | 181.9 / 666.6 | 0.086 to 1.524 | 0.720 to 1.270 | 634.1 / 254.2 |
| la | sf_cold | 63.8 | 71.8 | -0.015 to 0.882 | 0.270 | 285.3 / 612.5 | 0.086 to 1.526 | 0.720 to 1.270 | 634.3 / 256.0 |
| la | ff_hot | 65.6 | 70.2 | 0.458 to 1.776 | 0.330 | -128.4 / 1446.2 | 0.110 to 1.849 | 1.080 to 1.630 | 969.6 / 219.1 |
| la | fs_hot | 66.1 | 72.1 | 0.568 to 1.834 | 0.330 | -237.5 / 1504.1 | 0.111 to 1.846 | 1.080 to 1.630 | 969.3 / 216.3 |
| a3 | tt | 60.0 | 86.5 | 0.258 to 1.333 | 0.350 to 0.600 | 92.0 / 733.5 | 0.096 to 1.689 | 0.150 to 0.256 | 53.7 / 1433.5 |
| a3 | ss_cold | 59.3 | 86.8 | 0.088 to 0.937 | 0.350 to 0.600 | 261.9 / 336.6 | 0.086 to 1.524 | 0.150 to 0.256 | 63.9 / 1268.4 |
| a3 | sf_cold | 58.9 | 86.3 | -0.015 to 0.882 | 0.350 to 0.600 | 365.3 / 282.5 | 0.086 to 1.526 | 0.150 to 0.256 | 64.1 / 1270.2 |
| a3 | ff_hot | 59.5 | 85.9 | 0.458 to 1.776 | 0.350 to 0.600 | -108.4 / 1176.2 | 0.110 to 1.849 | 0.150 to 0.256 | 39.3 / 1593.3 |
| a3 | fs_hot | 59.8 | 86.4 | 0.568 to 1.834 | 0.350 to 0.600 | -217.5 / 1234.1 | 0.111 to 1.846 | 0.150 to 0.256 | 39.1 / 1590.5 |

The windows are those of k = 1 (they do not depend on k); the gains too.

## Stretch windows (never reject)

From the same what-if runs (`build/whatif_gmid_k2/`), chip A:

| role | mode | ss_cold | sf_cold | ff_hot |
|---|---|---|---|---|
| la | scaled, m_b 2 to 4 (inputs 0.068 to 0.270 V at 1.62 V) | missed, input low edge by 20.6 mV | met | missed, input low edge by 375.9 mV |
| a12 | scaled, m_b 2 to 4 (inputs V(E_k), outputs at gain 3) | met | met | missed, input low edge by 216 mV, output low edge by 92 mV |
| a3 | gains 1, 3, 5 (output 0.05 to 0.48 V, stated) | missed, output low edge by 35.9 mV | missed, output low edge by 35.7 mV | missed, input low edge by 108.4 mV, output low edge by 60.4 mV |
| a3 | scaled (input to 0.75 V, output to 1.03 V, stated) | missed, output low edge by 35.9 mV | missed, output low edge by 35.7 mV | missed, input low edge by 108.4 mV, output low edge by 60.4 mV |

Chip B (gain 5): a12's scaled outputs reach 1.634 V and miss the output high
edge by 141 mV at ss_cold and 138 mV at sf_cold; at ff_hot they go to -0.37 V.

Why they miss:
- la, scaled: V_bias,1 = V_top/4 is 0.068 V at 1.62 V; the PMOS pair's drains
  sit at the NMOS load's V_GS (or the common source's, the higher), so the
  pair leaves saturation below about 0.09 V at ss_cold and below 0.46 V at
  ff_hot, where the lvt pair's V_SG is only 0.08 V against 0.42 V on its
  drains.
- a12, scaled: at 125 C V(E_1) falls to 0.39 V at m_b = 4 (case R2-3 of the
  project's review table); an NMOS pair with its tail needs 0.61 V. The
  outputs V(E_1) - (R1/R0) delta V at gain 3 or 5 fall to 0.03 V and below
  zero: A1 can't follow at any input stage.
- a3, gains: V_det = 0.05 V at gain 1 and -40 C is under the common source's
  VDSAT plus the 50 mV margin (0.086 V at best); no saturated common source
  reaches it.

## What the leaves would need

Lowest loaded gain over the five corners against the leaves' L (W unchanged,
tail 2 um), each role at k = 2, at its best I_b of the gm/ID band and the most
m that 15 uA at tt allows (m at most 400; the gm ratio is not asked for).
Printed by the study script
(`tclsh build/k2_study/lsweep_k.tcl build/whatif_gmid 2`; a12 on the
committed tables, `tclsh build/k2_study/lsweep_k.tcl . 2`, gives the same
figures within 0.2 dB):

| L input / load / second stage, um | la, dB | a12, dB | a3, dB |
|---|---|---|---|
| 1 / 2 / 1 (the leaves) | 63.8 | 64.4 | 59.4 |
| 1 / 2 / 2 | 67.9 | 65.4 | 61.5 |
| 1 / 2 / 4 | 72.2 | 65.3 | 59.1 |
| 2 / 2 / 2 | 71.3 | 66.4 | 63.8 |
| 2 / 4 / 2 | 72.9 | 68.9 | 65.6 |
| 2 / 4 / 4 | 77.3 | 69.0 | 60.8 |
| 4 / 4 / 4 | no I_b in the band | 72.5 | no I_b in the band |

So longer L alone does not reach 80 dB: the first stage of a simple pair with
a mirror load gives 30 to 41 dB, and a second stage loaded by 200 kohm within
15 uA gives 24 to 29 dB. 80 dB at every corner needs more gain per stage than
these leaves hold: a cascoded first stage (cascode devices in the half leaves)
for all roles, and for a12 and a3 an output stage that the 200 kohm string does
not load (or far more second-stage current than the 15 uA per op-amp of the
power budget). For la and a3 the PMOS pair's input low edge at ff_hot also
needs the pair's drains below its source: at ff_hot the drains sit at 0.38 V
(the `nfet_01v8` L 2 um load) and 0.42 V (the L 1 um common source) while the
lvt pair's source is 0.08 V above its gate; a load and common source with a
lower V_GS, or a folded first stage, would be needed.

## Second source and probes

The a12 op-amp of chip A at k = 2, I_b 0.47 uA (the committed tables' first
evaluable value of its band), m 19 (the most that 15 uA allows), c 4 (the least
for 60 deg), as a plain schematic of kit devices (W = 2 um x count), ideal bias
current, 200 kohm to V_cm and 2 pF, servo, `.ac` at 0.1 Hz. The sizing prints
no a12 choice (gm ratio), so this is not a choice; it checks the formulas.

| run | what | predicted | simulated |
|---|---|---|---|
| `tests/opamp.test` case 8.1 (tt, 27 C, 1.8 V, V_cm 0.933 V) | gain | 65.28 dB | 65.71 dB |
| `build/k2_study/a12_k2_tt.sp` (the same deck, `ngspice -n -b`) | unity-gain frequency, phase margin | GBW 3.84 MHz, PM 65.3 deg | 3.90 MHz, 60.8 deg |
| `build/k2_study/a12_k2_ss.sp` (ss, -40 C, 1.62 V, V_cm 1.078 V) | gain | 65.67 dB | 66.53 dB |
| `build/k2_study/a12_k2_ff.sp` (ff, 125 C, 1.98 V, V_cm 0.688 V) | gain | 64.32 dB | 54.72 dB |
| the three decks | V_GS of the input pair (body effect; the tables are at V_SB = 0) | 0.579 / 0.644 / 0.496 V | 0.648 / 0.732 / 0.531 V |

The three decks are written by `tclsh build/k2_study/decks.tcl` from the
template of case 8.1.

The ff_hot gap: the first stage's output sits at VDD - V_SG of the lvt common
source, 0.29 V below VDD at ff_hot, so the mirror load runs at |V_DS| = 0.29 V;
its gds there is 197 nS in ngspice against the 26 nS that the table gives at
|V_DS| = VDD/2 (`build/opamp_handover/a12_ffd.sp`, the earlier k = 1 deck,
prints each device's gm, gds and I_D; the density is the same at k = 2). The
tables' gds holds at |V_DS| = VDD/2 only; at tt the same node leaves 0.56 V and
the prediction agrees within 0.5 dB.

The body effect moves a12's input low edge up by 35 mV at ff_hot (69 mV at tt,
88 mV at ss_cold): the ff_hot margin of 49.5 mV at I_b 0.47 uA is about 15 mV
with it, which the ff deck shows directly (tail |V_DS| 0.157 V against VDSAT
0.092 V + 50 mV).

## Method

Per role and chip (`oratrim::opamp::choose`):

1. I_b from the E12 grid, 1 nA to 8.2 uA. The bias diode is one tail unit
   (W 2 um, L 2 um) at I_b; every tail unit, and per side each input and load
   unit, carries I_b, so every first-stage device runs at I_b / 2 um whatever
   k is. Kept: the I_b whose input pair is at gm/ID 18 to 22 /V at tt (L 1 um).
2. At each corner, each device's gm/ID, gm/gds, V_GS and VDSAT come from its
   table (`oratrim::gmid::lookup`, X = ID/W) at its own L. The second stage's
   current source (opamp_out, L 1 um) sits at the bias diode's V_GS; its ID/W
   there, times 2 um, is the current of one opamp_out leaf, I_unit; the common
   source runs at the same ID/W. A density outside a table fails that I_b;
   when every I_b fails, the role is rejected naming the corner and table.
3. Windows, each edge with a 50 mV margin (`oratrim::opamp::windows`):
   - PMOS input (la, a3): input from max(V_GS load, V_GS cs) + VDSAT in +
     0.05 - V_SG in to VDD - VDSAT tail - 0.05 - V_SG in; output from VDSAT cs +
     0.05 to VDD - VDSAT cur - 0.05.
   - NMOS input (a12): input from V_GS in + VDSAT tail + 0.05 to VDD -
     max(V_SG load, V_SG cs) + V_GS in - VDSAT in - 0.05; output from VDSAT
     cur + 0.05 to VDD - VDSAT cs - 0.05.
   The pair's drains sit at the load's V_GS on the diode side and at the
   common source's V_GS on the other; the higher is taken.
   A common-bias miss at ss_cold, sf_cold or ff_hot drops the I_b.
4. Counts: for k = k_min (2: the tiler's least, a common centroid in one row) to 8,
   the least m (within 15 uA at tt) with gm2 >= 10 gm1
   and a loaded gain >= 80 dB at all five corners, then the least c with a
   phase margin >= 60 deg at all five. Of all choices: the least supply
   current at tt (I_b (1 + 2k) + m I_unit), then the fewest leaves, then the
   smaller I_b.
5. No choice: the error names the role, the chip, and each window miss (corner,
   edge, mV) of the least-failing I_b, or the best gain and its corner. The
   least-failing choice (least window miss, then the highest lowest gain at
   k = k_min; m the least within 0.5 dB of what 15 uA gives) is printed,
   marked rejected; when no m within 15 uA meets the gm ratio there, none is.

Formulas (standard two-stage estimates; `oratrim::opamp::figures`):

| figure | formula |
|---|---|
| first-stage current per side | I_1 = k I_b |
| gm1, gds1 | gm1 = (gm/ID)_in I_1; gds1 = gm1/(gm/gds)_in + (gm/ID)_load I_1/(gm/gds)_load |
| gm2, gds2 | I_2 = m I_unit; gm2 = (gm/ID)_cs I_2; gds2 = gm2/(gm/gds)_cs + (gm/ID)_cur I_2/(gm/gds)_cur + 1/R_L |
| loaded open-loop gain | A = (gm1/gds1) (gm2/gds2) |
| GBW, p2, z | GBW = gm1/Cc; p2 = gm2/C_L; z = gm2/Cc (rad/s) |
| phase margin | PM = 90 - atan(GBW/p2) - atan(GBW/z), deg |
| Miller capacitor | Cc = c ca (10 um + dw)^2 |

The MIM unit: `sky130_fd_pr__cap_mim_m3_1` has C = ca (w + dw)(l + dw) with
ca = 2.0 fF/um2 and dw = 0.15 um in the kit's nominal capacitor parameter set
(206.0 fF for the 10 x 10 um leaf), 2.23 fF/um2 and 0.245 um in the high set
(234.1 fF), 1.78 fF/um2 and 0.055 um in the low set (180.0 fF) (the kit's
combined capacitor models, cap_mim_m3_1 subcircuit, and their nominal, high and
low parameter sets; `tests/opamp.test` case 4.1 reads them). ss_cold uses the
high set, ff_hot the low set (architecture table 1.4), the others nominal.
The plan's "about 2 fF/um2" is the area term alone.

## Stated loads and ranges

| role | what | value | stated or computed | replaced by |
|---|---|---|---|---|
| la | load | 1 pF | stated | step 4 (the branch mirrors' PMOS gates) |
| la | input, common bias | V_bias = VDD/6 of the corner (0.27, 0.30, 0.33 V) | computed from the spec | |
| la | input, scaled (stretch) | V_top/4 to V_top | computed from the spec | |
| la | output | VDD - 0.9 V to VDD - 0.35 V | stated | step 4 (the mirrors' gate range) |
| a12 | load | 200 kohm, returned to the output's own level, in parallel with 2 pF | stated | step 5 (the drawn string) |
| a12 | input, common bias | V(E_k) = V_bias + V_EB,k at the corner's temperature and I_k = V_bias/R_k (R at tt, no TC), -20 / +20 mV | computed from the char tables (tt) with a stated 20 mV margin for the process shift of V_EB, which they hold none of | step 5 (the inst_amp bench) |
| a12 | input, scaled (stretch) | the same at V_bias,1 = V_top/m_b, m_b 2 to 4; V_EB below the table's 0.10 uA extrapolated with V_T ln(I/0.10 uA) | computed | |
| a12 | output, common bias | 0.45 to 1.45 V | stated | step 5 |
| a12 | output, scaled (stretch) | V(E_1) - (R1/R0) delta V to V(E_2) + (R1/R0) delta V, R1/R0 = (gain - 1)/2 (R3/R2 = 1) | computed | step 5 |
| a3 | load | 200 kohm || 2 pF | stated | step 5 |
| a3 | input | 0.35 to 0.60 V (common), 0.35 to 0.75 V (scaled, stretch) | stated | step 5 |
| a3 | output, binding | Eq. 10 at the chip's gain from -40 to 125 C: 149.8 to 255.8 mV (A), 278.5 to 475.6 mV (B) | computed | |
| a3 | output, every gain (stretch) | 0.05 to 0.48 V | stated | step 5 |
| a3 | output, scaled (stretch) | 0.05 to 1.03 V | stated | step 5 |

The a3 output: Oratrim architecture section 2.3 states that V_det swings 0.05 to 0.48 V over
gains 1, 3 and 5.
0.05 V is V_det at gain 1 and -40 C, a stretch row of the specification
(g1_slope); no saturated common source with a 50 mV margin reaches it (the
least is 0.086 V). The tool therefore rejects on the chip's default gain (the
binding rows) and prints the stated range over every gain as a stretch window.
This is the tool's choice: the gain-1 rows are stretch, so a miss there does not reject.

Limits of the choice (`oratrim::opamp::limits`): gm/ID 18 to 22 /V, gm2/gm1
>= 10, PM >= 60 deg, gain >= 80 dB, 50 mV window margin, 20 mV V_EB margin,
2 <= k <= 8, m <= 400, c <= 40, and at most 15 uA per op-amp at tt: the top of the
architecture's power budget of 10 to 15 uA for each of the five op-amps
(section 2.6). Without that bound a12 would reach 71.6 dB (lowest corner)
with m = 200 at about 190 uA, nearly the whole block's 200 uA limit (a run
at k = 1; the gain does not depend on k).

## Known limits

- gds from the tables holds at |V_DS| = VDD/2; a device at lower V_DS (the
  mirror load at ff_hot, above) has a larger gds, and the gain there is
  optimistic (10 dB at ff_hot for a12).
- The tables are at V_SB = 0: the NMOS pair's body effect (35 to 88 mV) is not
  in a12's input low edge.
- The tt table is at 27 C while the tt corner is 25 C.
- Windows and gains are at the corner points only; the temperature sweeps at
  each corner's process (architecture 1.4) reach temperatures the tables do not
  hold.
- I_b is ideal and the same at every corner; the bias cell (architecture 2.5)
  comes later. The tail is taken to copy the diode exactly (its V_DS differs).
- Offsets are not sized here: k = 2 everywhere is the least current the
  cells allow; the A1/A2 offset budget of architecture 2.6 (about 800 um2 per
  input device for chip B) will raise k.
- The sizes dict does not carry the op-amp counts: they go to their own
  counts file (below), so that the rejections do not stop `bin/oratrim sizes`
  or any build step that reads build/CHIP/sizes.tcl.

## The counts file

| file | written by | when | read by |
|---|---|---|---|
| `build/CHIP/opamps.tcl` | `bin/oratrim opamps CHIP` | every role of CHIP passes | `bin/oratrim netlist-opamps CHIP` and `bin/oratrim tile-opamps CHIP` (each with an optional counts file in its place) |

The file is a generated Tcl file (comment lines naming the generator, then one
`dict create la_k .. la_m .. la_c .. la_ib_uA .. a12_k .. a3_ib_uA ..`), read
in the spec loader's safe interpreter (`oratrim::netlist::read_counts`). The
sizing writes it through a temp file that must read back equal through that
reader, then renames it into place. A run with any role rejected, or one that
fails (a garbled table), writes nothing and removes an earlier counts file, and
prints that as its `counts_file` line, so no rejected design can be built;
today every role is rejected and no counts file exists. The reader refuses a
missing file (naming it and the command that writes it), an unknown key, and a
missing or garbled key (naming it): k 2 to 32, m 1 to 400, c 1 to 100, whole
numbers, and I_b 0.001 to 8.2 uA (the sizing's grid). `netlist-opamps` and
`tile-opamps` remove their earlier op-amp views first, so a failed run leaves
none. `bin/oratrim netlist CHIP` and `bin/oratrim tile CHIP` build the PNP
group, the resistor array and the core only and read no op-amp key.
`tests/opamp_cells.test` builds the op-amp cells of scratch chips from counts
files it writes under `build/tests/opamp_cells/` (stand-in counts: la 2/4/4,
a12 4/6/6, a3 3/6/6 as k/m/c, and a second set), since the sizing writes none.

## What-if tables

The scratch root `build/whatif_gmid/` (not committed) holds copies of
`bin/`, `oratrim/`, `chips/`, `char/` and `gmid/`, with the start of the |VGS|
sweep changed from 0.2 to 0.01 V in its `gmid/sweep.sp` and in its
`oratrim::gmid::vgs_sweep_V`, and its ff and fs tables of the three devices
rerun there with `bin/oratrim gmid DEVICE_CORNER`. The rows from 0.2 V up are
identical to the committed ff tables. The lvt device at L 1 um is then covered
down to 8.1 nA/um at ff and 21 nA/um at fs. `build/whatif_gmid_k2/` holds the
same tables with a copy of this tree's `oratrim/` (k_min 2), the same |VGS|
start changed; the what-if figures above are from it.

## Tests

`tests/opamp.test` (40 cases, about 7 s, of which about 5 s is the ngspice run):
a case 1 mV past each window edge and 1 mV inside it, both pair types; the
worst corner in both orders; gain and phase margin at a hand operating point;
the least m and c just meeting the gm ratio and phase margin; the MIM card
against the kit; the leaf devices against the drawn leaves' schematics; the required ranges by hand; the gm/ID band's edges; a role
that meets everything (a12 of chip A with every gm/gds ten times the table's
and 20 uA per op-amp: I_b 0.47 uA, k 2, m 26, c 3, 90.1 to 93.3 dB, 65.3 to
70.9 deg); k = 1 never chosen although it meets every figure there; the same
stand-in rejected at 15 uA; the sizing's limits within the cells'; the
rejections on the committed tables; a garbled and a missing gm/ID table; a char
table without V_EB; the command; the counts file (written when every role
passes, read back equal, no temp file left; on a rejection or a failed run
nothing written and an earlier file removed; a choice the cells refuse and a
missing key fail the read-back); and the ngspice second source at tt.
