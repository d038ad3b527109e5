# Op-amp sizing from the gm/ID tables

The three op-amp roles of the sensor (Oratrim architecture, sections 2.1 and
2.3) sized by `oratrim::opamp` from the gm/ID tables, in counts of the
folded-cascode leaves of "Op-amp topology" (section "Devices per leaf"), with
their loaded open-loop gain, phase margin, windows and internal headroom at
the five corners of architecture section 1.4. Build-order step 3.

## Verdicts

`bin/oratrim opamps chip_a` and `bin/oratrim opamps chip_b` on the committed
tables of this tree: a12 passes on both chips; la and a3 are rejected at
ff_hot on both, so neither command writes a counts file, and each exits 1
after printing.

| role | leaves | chip A | chip B | why |
|---|---|---|---|---|
| la (log-amp op-amp) | `opamp_half_p`, `opamp_out`, `mim_cap`, `opamp_bias` | rejected at ff_hot | rejected at ff_hot | the input pair's gm/ID band (18 to 22 /V at tt) puts I_b at 0.0047 to 0.047 uA, 2.35 to 23.5 nA/um in the `pfet_01v8_lvt` pair; the ff table of that device (L 1 um) starts at 136 nA/um (its sweep starts at \|VGS\| = 0.2 V), so no I_b of the band can be evaluated at ff_hot (nor at fs_hot, 272 nA/um) |
| a12 (A1/A2) | `opamp_half_n`, `opamp_out`, `mim_cap`, `opamp_bias` | passes | passes | |
| a3 (A3) | `opamp_half_p`, `opamp_out`, `mim_cap`, `opamp_bias` | rejected at ff_hot | rejected at ff_hot | as la |

## The choice per role and chip

| role | chip | I_b, uA | k | m | c | supply at tt, uA (I_b (4 + 4k) + m I_unit) | lowest gain, dB | lowest PM, deg |
|---|---|---|---|---|---|---|---|---|
| a12 | A | 0.33 | 2 | 11 | 3 | 12.60 (I_unit 0.786 uA) | 90.2 (sf_cold) | 64.0 (sf_cold) |
| a12 | B | 0.33 | 2 | 11 | 3 | 12.60 | 90.2 (sf_cold) | 64.0 (sf_cold) |
| la | A, B | none (rejected) | | | | | | |
| a3 | A, B | none (rejected) | | | | | | |

Chip B's a12 differs from chip A's only in its required input range (2 to 8
mV wider); every figure below is the same on both.

## a12, figures per corner

`bin/oratrim opamps chip_a` (lines `a12_*`); chip B the same but the input
margins (in brackets). A window's margins are past its 50 mV edge margin.

| corner | gain, dB (first / second stage) | X2 sees, nS (through pc / nc) | PM, deg | GBW, MHz | p2, MHz | gm2/gm1 | Cc, pF | C_X2, fF |
|---|---|---|---|---|---|---|---|---|
| tt | 92.2 (65.0 / 27.2) | 4.43 / 3.65 | 67.0 | 3.708 | 11.29 | 12.0 | 0.618 | 102 |
| ss_cold | 90.5 (63.3 / 27.2) | 6.02 / 5.35 | 67.0 | 3.787 | 11.88 | 10.8 | 0.702 | 106 |
| sf_cold | 90.2 (63.2 / 27.0) | 6.34 / 5.27 | 64.0 | 4.313 | 11.49 | 10.6 | 0.618 | 106 |
| ff_hot | 92.5 (66.2 / 26.3) | 3.24 / 2.40 | 65.8 | 3.400 | 9.49 | 12.7 | 0.540 | 99 |
| fs_hot | 92.8 (66.4 / 26.3) | 3.13 / 2.38 | 68.4 | 2.966 | 9.66 | 12.7 | 0.618 | 99 |

| corner | input window, V | required, V | margins low / high, mV (chip B) | output window, V | required, V | margins low / high, mV |
|---|---|---|---|---|---|---|
| tt | 0.676 to 2.021 | 0.881 to 0.985 | 204.6 / 1035.9 (203.0 / 1030.1) | 0.118 to 1.629 | 0.450 to 1.450 | 332.4 / 178.7 |
| ss_cold | 0.731 to 1.962 | 0.988 to 1.078 | 256.5 / 884.1 (255.2 / 879.6) | 0.102 to 1.480 | 0.450 to 1.450 | 347.6 / 29.6 |
| sf_cold | 0.685 to 1.921 | 0.988 to 1.078 | 303.1 / 843.7 (301.8 / 839.2) | 0.102 to 1.485 | 0.450 to 1.450 | 348.2 / 34.6 |
| ff_hot | 0.609 to 2.046 | 0.688 to 0.813 | 79.1 / 1232.7 (77.0 / 1224.9) | 0.137 to 1.770 | 0.450 to 1.450 | 312.6 / 320.1 |
| fs_hot | 0.656 to 2.083 | 0.688 to 0.813 | 31.5 / 1269.3 (29.5 / 1261.5) | 0.138 to 1.762 | 0.450 to 1.450 | 311.9 / 312.2 |

Internal headroom (lines `a12_headroom_mV_*`): the bias leaf's V(SCN) and
VDD - V(SCP), and each margin past V_DSAT in mV.

| corner | V(SCN), mV | VDD - V(SCP), mV | sink (sk) | source (top) | nc on X1 / X2 | pc on X1 / X2 |
|---|---|---|---|---|---|---|
| tt | 102.5 | 237.2 | 38.5 | 117.4 | 410.1 / 437.3 | 866.3 / 839.1 |
| ss_cold | 82.1 | 195.5 | 31.4 | 101.8 | 511.7 / 528.6 | 686.3 / 669.4 |
| sf_cold | 81.9 | 189.7 | 31.4 | 100.7 | 467.1 / 481.7 | 741.8 / 727.2 |
| ff_hot | 134.3 | 289.9 | 51.4 | 136.3 | 271.8 / 312.8 | 1047.5 / 1006.5 |
| fs_hot | 136.1 | 300.1 | 52.9 | 139.6 | 315.0 / 358.0 | 985.1 / 942.1 |

Stretch windows (never reject; `a12_stretch_window_scaled_*`): met at
ss_cold and sf_cold; missed at tt (input low edge by 56.1 mV), ff_hot (input
low edge by 216.2 mV, output low edge by 105.4 mV) and fs_hot (263.7 mV,
106.1 mV) on chip A. At 125 C V(E_1) falls to 0.39 V at m_b = 4, under any
NMOS pair with its tail.

## Second sources

| run | corner | what | predicted | ngspice |
|---|---|---|---|---|
| `tclsh tests/opamp.test`, case 8.1 (chip A's a12 choice, V_cm 0.933 V) | tt | loaded gain | 92.20 dB | 92.19 dB |
| same | tt | phase margin | 67.0 deg | 65.6 deg |
| same | tt | supply current | 12.60 uA | 14.02 uA |
| case 8.2 (V_cm 0.7506 V) | ff_hot | loaded gain | 92.49 dB | 91.04 dB |
| same | ff_hot | phase margin | 65.8 deg | 68.1 deg |
| case 8.3 (the bias leaf's deck rerun at four I_b) | tt, ff_hot | V(SCN), VDD - V(SCP), knee gds, C_gg | the stated figures | within 0.06 mV and 0.6 % |

Cases 8.1 and 8.2 fill `tests/cases/opamp/a12_open_loop.sp`: the chosen
op-amp as a plain schematic of kit devices, every unit W = 2 um as an `m=`
multiplier (a W = 8 um device of this kit does not carry four times a
W = 2 um one), the opamp_bias leaf, ideal I_b, 200 kohm to V_cm and 2 pF, a
unity-gain servo for the bias point and `.ac` at 0.1 Hz. The test asserts the
gain within 3 dB at both corners, V(out) at V_cm within 10 mV, the simulated
phase margin at least 60 deg and the simulated supply at tt at most 15 uA.
Agreement: 0.01 dB at tt, 1.45 dB (optimistic) at ff_hot.

The same choice at every corner, through the committed probe
`tclsh benches/probes/opamp_fold.tcl` with its a12 `.param` line set to
`ib = 0.33u k = 2 m = 11 c = 3` (a scratch copy of the script; the decks are
the committed `benches/probes/opamp_fold_n.sp`):

| corner | gain, dB (predicted) | PM, deg (predicted) | supply, uA | V(SCN), V | VDD - V(SCP), V |
|---|---|---|---|---|---|
| tt | 92.2 (92.2) | 65.6 (67.0) | 14.0 | 0.103 | 0.237 |
| ss_cold | 90.9 (90.5) | 62.6 (67.0) | 11.8 | 0.082 | 0.195 |
| sf_cold | 91.0 (90.2) | 61.8 (64.0) | 11.5 | 0.082 | 0.190 |
| ff_hot | 90.8 (92.5) | 68.7 (65.8) | 15.7 | 0.134 | 0.290 |
| fs_hot | 90.3 (92.8) | 69.9 (68.4) | 16.2 | 0.136 | 0.300 |

The predicted gain is 0.8 dB under to 2.5 dB over ngspice, the predicted
phase margin 2.9 deg under to 4.4 deg over (the model omits the poles of the
fold nodes and of the mirror, below).
The supply at tt is 1.4 uA above the prediction (I_unit, below) and within
15 uA.

## la and a3: what the tables would need

With the two `pfet_01v8_lvt` tables at ff and fs swept from \|VGS\| = 0.01 V
(the what-if tables `tests/cases/opamp/whatif_gmid/`: the committed sweep
deck with its start moved, run by `bin/oratrim gmid pfet_01v8_lvt_ff` and
`_fs` in a scratch copy of the tree; their rows from 0.2 V up equal the
committed tables), the sizing passes every role of both chips and writes
the counts file (`tclsh tests/opamp.test`, cases 6.6 and 9.8):

| role | I_b, uA | k | m | c | supply at tt, uA | gain, dB (lowest corner) | PM, deg (lowest corner) |
|---|---|---|---|---|---|---|---|
| la | 0.047 | 2 | 7 | 2 | 1.383 | 88.6 (sf_cold) | 67.4 (ff_hot) |
| a3 | 0.047 | 2 | 49 | 1 | 6.297 | 80.0 (sf_cold) | 63.1 (ff_hot) |

These choices do not hold in ngspice. The committed probe with the la and a3
`.param` lines set to them (`ib = 0.047u k = 2 m = 7 c = 2 rl = 1e12 cl = 1p`
and `ib = 0.047u k = 2 m = 49 c = 1 rl = 200k cl = 2p`, a scratch copy of
`benches/probes/opamp_fold.tcl`):

| role | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| la | 98.3 dB, 60.1 deg | 93.4 dB, 64.0 deg | 92.6 dB, 64.5 deg | 99.1 dB, 55.4 deg | 97.3 dB, 52.8 deg |
| a3 | 89.8 dB, 54.4 deg | 84.5 dB, 59.3 deg | 83.5 dB, 60.3 deg | 92.3 dB, 47.9 deg | 95.0 dB, 37.7 deg |

The gain holds; the phase margin does not, for two reasons that the
sizing's model does not hold:
- At 47 nA per unit the folded stage's internal nodes (the fold node F, the
  mirror's gate X1, the node under each cascode) have gm of 0.3 to 2 uS
  against 20 to 60 fF, poles at 2 to 10 MHz, a few times the 0.6 to 1.5 MHz
  GBW.
- The PMOS tail copies the PB diode at another V_SD: at fs_hot the tail
  carries 0.32 uA for its 0.19 uA (the diode sits at V_SG = 0.15 V, the tail
  at V_SD = 1.6 V, and the lvt device's DIBL at 125 C is large), so the fold
  cascodes carry 0.018 uA of their 0.094 uA (a scratch ngspice operating
  point of the study's PMOS-input deck with la's what-if choice at fs_hot).
  A larger excess would leave them none.

So extending the tables alone does not make la and a3 pass: they also need a
higher I_b (out of the 18 to 22 /V band; the topology study at 0.5 uA gives
60.4 to 61.9 deg for la and 67.3 to 69.0 deg for a3, "Op-amp topology",
section "Study at the five corners") or a tail that copies the diode at its
own V_SD, and a phase-margin model with the fold and mirror poles.

## Method

Per role and chip (`oratrim::opamp::choose`):

1. I_b from the E12 grid, 1 nA to 8.2 uA. Every first-stage and bias unit
   (W 2 um) carries I_b, so every first-stage device runs at I_b / 2 um
   whatever k is. Kept: the I_b whose input pair (one unit at I_b, L 1 um)
   is at gm/ID 18 to 22 /V at tt (architecture section 3.3).
2. At each corner, each device's gm/ID, gm/gds, V_GS and V_DSAT come from its
   table (`oratrim::gmid::lookup`, X = ID/W) at its own L. The second stage:
   MP (lvt, L 1 um) sits at V_SG of the PB diode (lvt, L 2 um, at I_b / 2 um
   in its table); MP's ID/W at that V_SG in the L 1 um table, times 2 um, is
   I_unit; MN runs at the same ID/W. The bias leaf's nodes, the fold and
   mirror units' gds and the gate capacitances come from the stated figures
   (below). A density or V_SG outside a table, or an I_b outside the stated
   figures, fails that I_b; when every I_b fails, the role is rejected
   naming the corner and the table.
3. Windows at all five corners, each edge with a 50 mV margin, and the
   internal headroom (`oratrim::opamp::windows`, `headroom`); a miss at any
   corner drops the I_b. Architecture section 3.3 names ss_cold, sf_cold and
   ff_hot; tt and fs_hot now reject too.
4. Counts: for k = k_min (2: the tiler's least, a common centroid in one row)
   to 8, the least m (within 15 uA at tt) with gm2 >= 10 gm1 and a loaded
   gain >= 80 dB at all five corners, then the least c with a phase margin
   >= 60 deg at all five. Of all choices: the least supply current at tt,
   then the fewest leaves (2k + m + c + 1), then the smaller I_b.
5. No choice: the error names the role, the chip, and each window or
   headroom miss (corner, edge, mV) of the least-failing I_b, or the best
   gain and its corner, or that the band can't be evaluated at a corner.

### Formulas

`oratrim::opamp::figures`. Currents per side: every device of a half at
k I_b, the fold node's two units at 2 k I_b. gds of a device =
(gm/ID) I / (gm/gds) from its table, except the fold units (top, bot) and the
mirror devices (sk, ld), whose gds = (gds/ID) I with gds/ID stated at the V_DS
that the cascodes leave them.

| figure | formula |
|---|---|
| conductance into a cascode's drain | G = gds_c G_s / (gm_c + gds_c + G_s), i.e. 1 / (r_o + R_s + gm r_o R_s) |
| fold node F | G_F = gds(2 fold units) + gds_in |
| X2 through the fold's cascode | G_fold = G(fcas over G_F): pc over the tops and the pair (n), nc over the bottoms and the pair (p) |
| X2 through the mirror's cascode | G_mir = G(mcas over gds_mir): nc over sk (n), pc over ld (p) |
| first stage | A1 = gm_in / (G_fold + G_mir), gm_in = (gm/ID)_in k I_b |
| second stage | A2 = gm_cs / (gds_cs + gds_cur + 1/R_L), I_2 = m I_unit |
| loaded open-loop gain | A = A1 A2 |
| GBW, p2, z | GBW = gm1/Cc; p2 = gm2 Cc / (C_X2 C_L + Cc (C_X2 + C_L)), C_X2 = m C_gg(MN); z = gm2/Cc (rad/s) |
| phase margin | PM = 90 - atan(GBW/p2) - atan(GBW/z), deg |
| Miller capacitor | Cc = c ca (10 um + dw)^2 |
| supply at tt | I_b (4 + 4k) + m I_unit: the bias leaf's four branches, 4k I_b through the tops (n) or the tails and mirror devices (p) |

X2 carries the cascodes' drains and MN's gates: C_X2 holds MN's gates only
(the cascodes' drain capacitance is a few fF in the schematic).

### Windows and headroom

`oratrim::opamp::windows`, each edge with 50 mV:

| pair | input low | input high |
|---|---|---|
| PMOS (la, a3) | V(SCN) + V_DSAT in + 0.05 - V_SG in (the pair saturated over the fold node, which its cascode holds at V(SCN)) | VDD - V_DSAT tail - 0.05 - V_SG in (the tail saturated) |
| NMOS (a12) | V_GS in + V_DSAT tail + 0.05 (the tail saturated) | VDD - (VDD - V(SCP)) + V_GS in - V_DSAT in - 0.05 (the pair saturated under the fold node) |

Output: V_DSAT(MN) + 0.05 to VDD - V_DSAT(MP) - 0.05, every role.

Internal headroom (`oratrim::opamp::headroom`), each margin past V_DSAT
(headroom_V = 0): the NMOS sink under the NMOS cascode (sk, n; the bottoms,
p) at V_DS = V(SCN); the PMOS source under the PMOS cascode (the tops, n; ld,
p) at V_SD = VDD - V(SCP); each cascode's V_DS from its source node to X1
(V_GS of sk, n; VDD - V_SG of ld, p) and to X2 (V_GS of MN). The cascode
devices are the bias leaf's diodes' twins at the same current, so the fold
node and the mirror devices' drains sit at the bias leaf's V(SCN) and V(SCP).

### The bias leaf's stated figures

`oratrim::opamp::bias_leaf_nodes`: per table corner and per I_b of the grid
from 0.0033 to 1.5 uA, V(SCN), VDD - V(SCP), gds/ID of top, sk, bot and ld,
and C_gg of MN, sk and ld per unit. The gm/ID tables can't give them: the
weak devices are L 16 um (the tables stop at 4 um), the fold and mirror
units sit near V_DSAT where gds is several times the tables' figure at
\|V_DS\| = VDD/2 (at tt and I_b 0.47 uA, sk's gm/gds is 22 in ngspice
against 186 in the table, the tops' 24 against 160: a scratch operating
point of the study deck `benches/probes/opamp_fold_n.sp` at that I_b, k 2,
m 10), and the tables hold no
capacitance. They are ngspice operating points of
`tests/cases/opamp/bias_leaf_op.sp`: the opamp_bias schematic with one unit
of each half's folded stage at rest beside it and one opamp_out unit, kit
devices, at 25, -40, -40, 125 and 125 C; `tclsh tests/opamp.test` case 8.3
reruns it at tt and ff_hot. For that study point at tt the model gives
108.1 dB with the tables' gds and 95.2 dB with the knee gds; ngspice gives
94.8 dB.

## Stated loads and ranges

| role | what | value | stated or computed | replaced by |
|---|---|---|---|---|
| la | load | 1 pF | stated | step 4 (the branch mirrors' PMOS gates) |
| la | input, common bias | V_bias = VDD/6 of the corner (0.27, 0.30, 0.33 V) | computed from the spec | |
| la | input, scaled (stretch) | V_top/4 to V_top | computed from the spec | |
| la | output | VDD - 0.9 V to VDD - 0.35 V | stated | step 4 (the mirrors' gate range) |
| a12 | load | 200 kohm, returned to the output's own level, in parallel with 2 pF | stated | step 5 (the drawn string) |
| a12 | input, common bias | V(E_k) = V_bias + V_EB,k at the corner's temperature and I_k = V_bias/R_k (R at tt, no TC), -20 / +20 mV | computed from the char tables (tt) with a stated 20 mV margin for the process shift of V_EB | step 5 (the inst_amp bench) |
| a12 | input, scaled (stretch) | the same at V_bias,1 = V_top/m_b, m_b 2 to 4; V_EB below the table's 0.10 uA extrapolated with V_T ln(I/0.10 uA) | computed | |
| a12 | output, common bias | 0.45 to 1.45 V | stated | step 5 |
| a12 | output, scaled (stretch) | V(E_1) - (R1/R0) delta V to V(E_2) + (R1/R0) delta V, R1/R0 = (gain - 1)/2 (R3/R2 = 1) | computed | step 5 |
| a3 | load | 200 kohm || 2 pF | stated | step 5 |
| a3 | input | 0.35 to 0.60 V (common), 0.35 to 0.75 V (scaled, stretch) | stated | step 5 |
| a3 | output, binding | Eq. 10 at the chip's gain from -40 to 125 C: 149.8 to 255.8 mV (A), 278.5 to 475.6 mV (B) | computed | |
| a3 | output, every gain (stretch) | 0.05 to 0.48 V | stated | step 5 |
| a3 | output, scaled (stretch) | 0.05 to 1.03 V | stated | step 5 |
| all | the bias leaf's nodes, knee gds, C_gg | per corner and I_b | stated from ngspice (above) | the signed-off benches |

The a3 output: architecture section 2.3 states that V_det swings 0.05 to
0.48 V over gains 1, 3 and 5. 0.05 V is V_det at gain 1 and -40 C, a stretch
row of the specification (g1_slope); the tool rejects on the chip's default
gain (the binding rows) and prints the stated range over every gain as a
stretch window, which never rejects.

Limits of the choice (`oratrim::opamp::limits`): gm/ID 18 to 22 /V, gm2/gm1
>= 10, PM >= 60 deg, gain >= 80 dB, 50 mV window margin, 0 mV headroom
margin, 20 mV V_EB margin, 2 <= k <= 8, m <= 400, c <= 40, and at most 15 uA
per op-amp at tt (architecture section 2.6). The choices are within the op-amp
cells' limits (k 2 to 32, m 1 to 400, c 1 to 100, I_b 0.001 to 8.2 uA;
`tests/opamp.test` case 6.2c).

## Known limits

Figures called scratch below come from operating points of the committed
decks run by hand in a scratch folder (not rerun by any committed command).

- la and a3 can't be evaluated at ff_hot and fs_hot from the committed
  tables (verdicts); with tables that reach their density, the PM model and
  the tail's current copy do not hold at 47 nA per unit (section "la and a3").
- The phase-margin model has GBW, p2 (with C_X2) and the right-half-plane
  zero only: no pole of the fold nodes, of the mirror (X1) or of the nodes
  under the cascodes. For a12 it is 2.9 deg under to 4.4 deg over ngspice
  (table above); the least ngspice margin, 61.8 deg at sf_cold, is near the
  60 deg limit.
- I_unit: MP's current from the W = 4 um tables at V_SG(PB); MP drawn at
  W = 2 um carries 15 % (tt) to 24 % (ff_hot) more in ngspice, so the supply
  at tt is 1.4 uA over the prediction for a12 (14.0 uA against 12.6 uA, still
  within 15 uA; case 8.1 checks it).
- Every first-stage unit is taken to carry exactly I_b; the tails and tops
  copy their diodes at another V_DS (scratch: for a12 at 0.47 uA the tops
  carry 1.4 % over I_b and the tail 4 % under; for the PMOS tail at 47 nA,
  70 % over, section "la and a3").
- The cascodes' gm/gds is the tables' at \|V_DS\| = VDD/2 (they sit at 0.3 to
  0.9 V) and their body effect (scratch: gmb = 0.22 to 0.25 gm) is left
  out; the two errors pull G_out opposite ways (net: 0.01 dB at tt, 1.45 dB
  optimistic at ff_hot).
- The internal headroom has a 0 mV margin: the bias leaf holds the sinks at
  V(SCN), 31 to 53 mV past V_DSAT for a12 (15 to 32 mV for la and a3 with
  the what-if tables). With the windows' 50 mV margin every role would be
  rejected at tt, ss_cold and sf_cold. The gain takes the sinks' gds at that
  V_DS (the knee gds), so the position is priced in.
- The tables are at V_SB = 0: the NMOS pair's body effect is not in a12's
  input low edge. At fs_hot, V_cm 0.688 V (the required range's low end),
  ngspice puts the tail at V_DS = 137 mV, 54 mV past the table's V_DSAT
  (83 mV), where the window predicts 81.5 mV (50 mV margin + 31.5 mV): a
  scratch run of the a12 template of case 8.1 at that corner and V_cm.
- The stated figures are schematic-level (no junction capacitance; the drawn
  leaves add it) and stated only at the grid's I_b from 0.0033 to 1.5 uA;
  the tt table is at 27 C while the tt corner and the stated figures are at
  25 C.
- Windows and gains are at the corner points only; I_b is ideal and the same
  at every corner; offsets are not sized (k = 2 is the least the cells
  allow; the A1/A2 offset budget of architecture 2.6 will raise k).

## The counts file

| file | written by | when | read by |
|---|---|---|---|
| `build/CHIP/opamps.tcl` | `bin/oratrim opamps CHIP` | every role of CHIP passes | `bin/oratrim netlist-opamps CHIP` and `bin/oratrim tile-opamps CHIP` |

A generated Tcl file (comment lines naming the generator, then one
`dict create la_k .. la_m .. la_c .. la_ib_uA .. a12_k .. a3_ib_uA ..`), read
in the spec loader's safe interpreter (`oratrim::netlist::read_counts`). The
sizing writes it through a temp file that must read back equal through that
reader, then renames it into place. A run with any role rejected, or one that
fails (a garbled table), writes nothing and removes an earlier counts file,
and prints that as its `counts_file` line. Today la and a3 are rejected and no
counts file is written for either chip. With the what-if tables the command
writes chip B's file, and the reader reads it back as la 2/7/2 at 0.047 uA,
a12 2/11/3 at 0.33 uA, a3 2/49/1 at 0.047 uA (k/m/c; `tests/opamp.test`
case 9.8).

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

## Tests

`tclsh tests/opamp.test` (52 cases, 21 to 27 s, of which four ngspice runs
take about 20 s): a case 1 mV past each window edge and each headroom edge and 1 mV
inside, both pair types, a12's input edges against its char-table range;
a headroom miss naming its corner; the worst miss first in both orders; the
first and second stage, the knee gds and C_X2 at hand operating points; the
least m and c just meeting the gm ratio and phase margin; the MIM card
against the kit; the devices against the op-amp topology's tables and the
drawn opamp_out and mim_cap schematics; the required ranges; the gm/ID band's
edges; a12's choice meeting everything on the committed tables; k = 1 never
chosen although it meets every figure with less current; the supply bound
0.01 uA either side of the choice; la and a3 rejected at ff_hot; the what-if
tables passing every role; a garbled and a missing gm/ID table; a char table
without V_EB; an I_b without stated figures; the stated figures' shape; the
command; the counts file (written when every role passes, read back equal, no
temp file left; on a rejection or a failed run nothing written and an earlier
file removed; a choice the cells refuse and a missing key fail the
read-back; the command on the what-if tables writing it); and the ngspice
second sources at tt and ff_hot and of the bias leaf's stated figures.
