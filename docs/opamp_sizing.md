# Op-amp sizing from the gm/ID tables

The three op-amp roles of the sensor (Oratrim architecture, sections 2.1 and
2.3) sized by `oratrim::opamp` from the gm/ID tables, in counts of the
folded-cascode leaves of "Op-amp topology" (section "Devices per leaf"), with
their loaded open-loop gain, phase margin, windows and internal headroom at
the five corners of architecture section 1.4. Build-order step 3.

## Verdicts

`bin/oratrim opamps chip_a` and `bin/oratrim opamps chip_b` on the committed
gm/ID tables of this tree: a12 passes on both chips; la and a3 are rejected at
ff_hot on both, so neither command writes a counts file, and each exits 1
after printing.

| role | leaves | chip A | chip B | why |
|---|---|---|---|---|
| la (log-amp op-amp) | `opamp_half_p`, `opamp_out`, `mim_cap`, `opamp_bias` | rejected at ff_hot | rejected at ff_hot | the input pair's band (gm/ID at least 18 /V at tt) holds I_b of 0.0022 to 0.047 uA, at most 23.5 nA/um in the `pfet_01v8_lvt` pair; the ff table of that device (L 1 um) starts at 136 nA/um (its sweep starts at \|VGS\| = 0.2 V), so no I_b of the band can be evaluated at ff_hot (nor at fs_hot, 272 nA/um). Where a table would reach it, the PMOS tail starves the fold cascodes (section "la and a3") |
| a12 (A1/A2) | `opamp_half_n`, `opamp_out`, `mim_cap`, `opamp_bias` | passes | passes | |
| a3 (A3) | `opamp_half_p`, `opamp_out`, `mim_cap`, `opamp_bias` | rejected at ff_hot | rejected at ff_hot | as la |

The rejection line, the same for both roles and chips but the names:
`la_rejected = la of chip_a: no I_b in the gm/ID band (at least 18.0 /V at
tt: 0.0022 to 0.047 uA) can be evaluated at every corner; at I_b = 0.047 uA,
at ff_hot the tables do not cover I_b = 0.047 uA: id_w = 2.35e-8 A/um is
outside what L = 1.0 um of pfet_01v8_lvt ff covers: 1.364647e-7 to
6.246456e-5 A/um (its rows, |VGS| = 0.2 V to VDD)`.

## The choice per role and chip

| role | chip | I_b, uA | k | m | c | supply at tt, uA (model / ngspice) | lowest gain, dB (model / ngspice) | lowest PM, deg (model / ngspice) |
|---|---|---|---|---|---|---|---|---|
| a12 | A | 0.33 | 2 | 10 | 3 | 13.45 / 13.12 | 90.7 / 90.1 | 62.4 / 60.7 |
| a12 | B | 0.33 | 2 | 10 | 3 | 13.45 / 13.12 | 90.7 / 90.2 | 62.4 / 60.7 |
| la | A, B | none (rejected at ff_hot) | | | | | | |
| a3 | A, B | none (rejected at ff_hot) | | | | | | |

Model figures: `bin/oratrim opamps chip_a` and `chip_b`. ngspice figures: the
five-corner run below. Chip B's a12 differs from chip A's only in its required
input range (2 to 8 mV wider, so its V_cm in ngspice differs by 1 to 4 mV).

## a12, figures per corner

Model: `bin/oratrim opamps chip_a` (lines `a12_*`). ngspice: a scratch Tcl
script that fills `tests/cases/opamp/a12_open_loop.sp` exactly as the
`open_loop` procedure of `tests/opamp.test` does (the choice, the corner's
MIM set, V_cm at the middle of the required input range) and runs it at all
five corners, one ngspice thread each; `tclsh tests/opamp.test` cases 8.1
and 8.2 rerun tt and ff_hot. Chip B: the same to 0.1 dB and 0.1 deg.

| corner | gain, dB (model / ngspice) | PM, deg (model / ngspice) | unity gain, MHz (model / ngspice) | p2, MHz | fold node F, MHz (C_F, fF) | mirror X1, MHz (C_X1, fF) | gm2/gm1 | Cc, pF | fold share, % | supply, uA (ngspice) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 91.9 / 91.6 | 65.9 / 64.3 | 3.155 / 3.07 | 12.21 | 84.1 (16.4) | 24.9 (93.6) | 13.2 | 0.618 | 108 | 13.12 |
| ss_cold | 90.8 / 90.4 | 65.7 / 64.3 | 3.137 / 2.98 | 12.14 | 103.6 (14.0) | 23.8 (98.4) | 11.4 | 0.702 | 92 | 11.18 |
| sf_cold | 90.7 / 90.5 | 62.4 / 60.7 | 3.561 / 3.39 | 11.70 | 108.8 (13.2) | 23.2 (98.0) | 11.0 | 0.618 | 89 | 10.85 |
| ff_hot | 91.6 / 90.5 | 65.6 / 64.2 | 2.928 / 2.87 | 10.80 | 71.6 (18.8) | 24.0 (89.2) | 14.8 | 0.540 | 126 | 14.56 |
| fs_hot | 91.4 / 90.1 | 68.9 / 67.9 | 2.552 / 2.49 | 11.22 | 71.2 (19.7) | 25.6 (89.4) | 15.3 | 0.618 | 135 | 15.06 |

The model is 0.2 to 1.3 dB over ngspice in gain and 1.0 to 1.7 deg over it
in phase margin; ngspice's least phase margin is 60.7 deg at sf_cold. The
supply at tt: 13.45 uA in the model, 13.12 uA in ngspice (at ff_hot and
fs_hot ngspice gives 14.56 and 15.06 uA; the 15 uA budget is at tt).

| corner | input window, V | required, V | margins low / high, mV (chip B) | output window, V | required, V | margins low / high, mV |
|---|---|---|---|---|---|---|
| tt | 0.676 to 2.021 | 0.881 to 0.985 | 204.6 / 1035.9 (203.0 / 1030.1) | 0.121 to 1.619 | 0.450 to 1.450 | 328.6 / 169.1 |
| ss_cold | 0.731 to 1.962 | 0.988 to 1.078 | 256.5 / 884.1 (255.2 / 879.6) | 0.104 to 1.475 | 0.450 to 1.450 | 345.8 / 25.0 |
| sf_cold | 0.685 to 1.921 | 0.988 to 1.078 | 303.1 / 843.7 (301.8 / 839.2) | 0.104 to 1.481 | 0.450 to 1.450 | 346.4 / 30.6 |
| ff_hot | 0.609 to 2.046 | 0.688 to 0.813 | 79.1 / 1232.7 (77.0 / 1224.9) | 0.144 to 1.754 | 0.450 to 1.450 | 306.4 / 303.9 |
| fs_hot | 0.656 to 2.083 | 0.688 to 0.813 | 31.5 / 1269.3 (29.5 / 1261.5) | 0.145 to 1.743 | 0.450 to 1.450 | 304.7 / 293.1 |

A window's margins are past its 50 mV edge margin. Internal headroom (lines
`a12_headroom_mV_*`): the bias leaf's V(SCN) and VDD - V(SCP), and each
margin past V_DSAT in mV.

| corner | V(SCN), mV | VDD - V(SCP), mV | sink (sk) | source (top) | nc on X1 / X2 | pc on X1 / X2 |
|---|---|---|---|---|---|---|
| tt | 102.5 | 237.2 | 38.5 | 117.4 | 410.1 / 446.7 | 866.3 / 829.8 |
| ss_cold | 82.1 | 195.5 | 31.4 | 101.8 | 511.7 / 533.6 | 686.3 / 664.4 |
| sf_cold | 81.9 | 189.7 | 31.4 | 100.7 | 467.1 / 486.7 | 741.8 / 722.2 |
| ff_hot | 134.3 | 289.9 | 51.4 | 136.3 | 271.8 / 327.4 | 1047.5 / 992.0 |
| fs_hot | 136.1 | 300.1 | 52.9 | 139.6 | 315.0 / 374.5 | 985.1 / 925.7 |

Stretch windows (never reject; `a12_stretch_window_scaled_*`): met at
ss_cold and sf_cold; missed at tt (input low edge by 56.1 mV), ff_hot (input
low edge by 216.2 mV, output low edge by 111.6 mV) and fs_hot (263.7 mV,
113.3 mV) on chip A. At 125 C V(E_1) falls to 0.39 V at m_b = 4, under any
NMOS pair with its tail.

## la and a3

No I_b passes la or a3 on either chip, for a different reason in each range
of I_b:

| I_b, uA | where | what fails | figures (run) |
|---|---|---|---|
| 0.0022 to 0.047 (the band) | committed tables | ff_hot and fs_hot can't be evaluated: the `pfet_01v8_lvt` ff and fs tables (L 1 um) start at 136 and 272 nA/um, the pair sits at 1.1 to 23.5 nA/um | the rejection line above (`bin/oratrim opamps CHIP`) |
| 0.0022 to 0.047 (the band) | tables swept from \|VGS\| 0.01 V (the earlier what-if tables, a scratch run) | the fold cascodes' current: the PMOS tail copies PB at 1.28 (tt) to 1.72 (fs_hot) times I_b at 0.047 uA and up to 5.35 times at 0.0047 uA, the bottoms at 0.82 to 0.96, so the fold cascodes carry 48 % (tt), 35 % (ff_hot) and 14 % (fs_hot) of k I_b at 0.047 uA and nothing at fs_hot at 0.015 uA and below, under the 50 % limit | stated copies (section "The bias leaf's stated figures"); the sizing on those tables rejects both roles naming fs_hot, ff_hot and tt |
| 0.056 to 0.47 | either | out of the band (gm/ID 13.6 to 17.9 /V at tt), and under 0.56 uA the fs table does not cover the pair | |
| 0.56 to 1.5 | committed tables, out of the band | la, and a3 of chip B: no m meets gm2/gm1 >= 10 within 15 uA (the best I_b: 1 uA for la, 0.56 uA for a3); a3 of chip A: the same, and the output low edge at ff_hot and fs_hot by 9.6 and 11.6 mV (MN's V_DSAT + 50 mV over the 149.8 mV of Eq. 10 at -40 C) | a scratch run of the sizing with the PMOS band's lower edge removed |

So the band excludes every I_b at which the PMOS-input half works. What would
pass, for the record (a scratch run of the sizing with the PMOS band's lower
edge and the gm ratio removed, and the five-corner ngspice run of the choices,
both chips the same but a3 of chip A): la at I_b 0.56 uA, k 2, m 2, c 9
(9.43 uA at tt), and a3 of chip B at 0.56 uA, k 2, m 2, c 16 (9.43 uA); a3 of
chip A still misses its output low edge at the hot corners. These are the
PMOS-input check points of `tests/opamp.test` (cases 8.4, 8.5):

| corner | la: gain, dB (model / ngspice) | la: PM, deg (model / ngspice) | a3: gain, dB | a3: PM, deg | supply, uA (ngspice, la / a3) | la's fold cascodes, uA (ngspice, of k I_b = 1.12) |
|---|---|---|---|---|---|---|
| tt | 103.7 / 101.2 | 63.1 / 63.7 | 86.0 / 86.4 | 63.5 / 66.8 | 9.68 / 9.62 | 0.85 |
| ss_cold | 100.4 / 98.9 | 62.4 / 63.5 | 83.2 / 84.0 | 62.7 / 66.6 | 9.03 / 8.95 | 0.87 |
| sf_cold | 99.9 / 98.4 | 60.3 / 61.5 | 82.8 / 83.3 | 60.5 / 64.9 | 8.97 / 8.88 | 0.90 |
| ff_hot | 106.6 / 100.5 | 60.5 / 62.0 | 87.9 / 86.3 | 61.0 / 65.4 | 10.13 / 10.08 | 0.81 |
| fs_hot | 107.3 / 100.0 | 62.3 / 64.6 | 88.4 / 86.9 | 62.8 / 67.4 | 10.21 / 10.17 | 0.78 |

The phase-margin model is 2.3 deg under to 0.6 deg over ngspice for la and
0.4 to 4.6 deg under for a3. The gain model is 2.5 dB (tt) to 7.3 dB (fs_hot)
over ngspice for la: la has no resistive load, so its gain rests on MN's gds,
which ngspice puts at 2.5 times the table's at la's 0.33 V output (the tables
are at V_DS = VDD/2), and on the fold cascode's gds at its 0.4 V (1.5 times
the table's); a3's 200 kohm load hides both (0.4 to 1.6 dB).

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
3. Windows at all five corners, each edge with a 50 mV margin, the internal
   headroom, and the fold cascodes' current share (`oratrim::opamp::windows`,
   `headroom`, `currents`); a miss at any corner drops the I_b.
   Architecture section 3.3 names ss_cold, sf_cold and ff_hot; tt and fs_hot
   reject too.
4. Counts: for k = k_min (2: the tiler's least, a common centroid in one row)
   to 8, the least m (within 15 uA at tt) with gm2 >= 10 gm1 and a loaded
   gain >= 80 dB at all five corners; from there up, the first m for which
   some c up to 40 gives a phase margin >= 60 deg at all five, with the least
   such c (`least_mc`). Of all choices: the least supply current at tt, then
   the fewest leaves (2k + m + c + 1), then the smaller I_b.
5. No choice: the error names the role, the chip, and each fold-share,
   window or headroom miss (corner, edge, by how much) of the least-failing
   I_b, or the best gain and its corner, or that the band can't be evaluated
   at a corner.

### The gm/ID band

| role | pair | band at tt | I_b of the band (committed tt tables) |
|---|---|---|---|
| la, a3 | `pfet_01v8_lvt`, L 1 um | at least 18 /V, no upper edge | 0.0022 to 0.047 uA (0.0022: the least the tt table covers, gm/ID 22.9 /V) |
| a12 | `nfet_01v8`, L 1 um | 18 to 22 /V | 0.33 to 1.2 uA |

Architecture section 3.3 gives 18 to 22 /V for the input pairs "for offset
and noise". For the PMOS-input roles la and a3 the band is a lower bound
only: a higher gm/ID lowers both the input-referred offset and the noise for
a given current, so going above 22 /V costs neither; what it costs is speed,
and the phase-margin model (below) checks that. a12 keeps 18 to 22 /V
(`oratrim::opamp::gm_id_band`; `tests/opamp.test` cases 6.1 to 6.1c).

The lower bound is what keeps la and a3 out (section "la and a3"): the PMOS
half works from about 0.56 uA (gm/ID 13 /V at tt), and no I_b of the band
has tables at ff_hot and fs_hot or, where tables would reach it, fold
cascodes with current.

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
necessary against ngspice (a12's choice, the five-corner run). Evaluated at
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
ngspice, and the model is within 1.7 deg of ngspice for a12 and 4.6 deg for
the PMOS check points (tables above).
Evaluated without the copies, la's what-if choice at 0.047 uA had a model
phase margin of 66.6 deg at ff_hot against 49.4 deg in ngspice.

### Windows and headroom

`oratrim::opamp::windows`, each edge with 50 mV:

| pair | input low | input high |
|---|---|---|
| PMOS (la, a3) | V(SCN) + V_DSAT in + 0.05 - V_SG in (the pair saturated over the fold node, which its cascode holds at V(SCN)) | VDD - V_DSAT tail - 0.05 - V_SG in (the tail saturated) |
| NMOS (a12) | V_GS in + V_DSAT tail + 0.05 (the tail saturated) | VDD - (VDD - V(SCP)) + V_GS in - V_DSAT in - 0.05 (the pair saturated under the fold node) |

Output: V_DSAT(MN) + 0.05 to VDD - V_DSAT(MP) - 0.05, every role, MN and MP at
I_unit / 2 um.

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

| run | what | predicted | ngspice |
|---|---|---|---|
| `tclsh tests/opamp.test`, case 8.1 (chip A's a12 choice, tt, V_cm 0.933 V) | loaded gain; phase margin; supply | 91.90 dB; 65.9 deg; 13.45 uA | 91.64 dB; 64.3 deg; 13.12 uA |
| case 8.2 (ff_hot, MIM low, V_cm 0.7506 V) | loaded gain; phase margin; supply | 91.60 dB; 65.6 deg; 14.65 uA | 90.47 dB; 64.2 deg; 14.56 uA |
| case 8.4 (la check point, I_b 0.56 uA, k 2, m 2, c 9), tt / ff_hot | loaded gain; phase margin | 103.69 / 106.61 dB; 63.1 / 60.5 deg | 101.24 / 100.54 dB; 63.7 / 62.0 deg |
| case 8.5 (a3 check point, I_b 0.56 uA, k 2, m 2, c 16), tt / ff_hot | loaded gain; phase margin | 85.95 / 87.86 dB; 63.5 / 61.0 deg | 86.40 / 86.31 dB; 66.8 / 65.4 deg |
| case 8.3 (the bias leaf's deck rerun at I_b 0.0047, 0.047, 0.33, 0.56 uA) | every stated figure at tt and ff_hot | the stated figures | within 0.06 mV and 0.6 % |

Cases 8.1 and 8.2 fill `tests/cases/opamp/a12_open_loop.sp`, 8.4 and 8.5
`tests/cases/opamp/pmos_open_loop.sp` (new: the PMOS-input op-amp, la's 1 pF
or a3's 200 kohm returned to V_cm and 2 pF): the op-amp as a plain schematic
of kit devices, every unit W = 2 um as an `m=` multiplier (a W = 8 um device
of this kit does not carry four times a W = 2 um one), the opamp_bias leaf,
ideal I_b, a unity-gain servo for the bias point, `.ac` at 0.1 Hz and the
phase at the unity-gain frequency. Both templates now include the corner's
MIM parameter set after the library (architecture table 1.4: high at
ss_cold, low at ff_hot; the library's `ff` and `ss` sections carry the
nominal set), so that ngspice's Miller capacitor is the model's.

The checks (`second_source_misses`, case 8.0 puts a case just past each limit
and one inside): for a chosen design the gain within 3 dB and the phase
margin within 5 deg of the model, at least 80 dB and 60 deg in ngspice, V(out)
within 10 mV of V_cm, and at tt at most 15 uA in ngspice. For the PMOS check
points, which are not choices, the same but the supply, and the gain compared
at tt only (at ff_hot la's gain model is 6.1 dB over ngspice, section "la and
a3").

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
| all | the bias leaf's nodes, knee gds and gm, C_gg, I_unit, C_F, C_X1, the fold and tail units' copies of I_b | per corner and I_b | stated from ngspice (section "The bias leaf's stated figures") | the signed-off benches |

The a3 output: architecture section 2.3 states that V_det swings 0.05 to
0.48 V over gains 1, 3 and 5. 0.05 V is V_det at gain 1 and -40 C, a stretch
row of the specification (g1_slope); the tool rejects on the chip's default
gain (the binding rows) and prints the stated range over every gain as a
stretch window, which never rejects.

Limits of the choice (`oratrim::opamp::limits`): the input pair's gm/ID at tt
at least 18 /V for every role and at most 22 /V for a12 only (section "The
gm/ID band"), gm2/gm1 >= 10, PM >= 60 deg, gain >= 80 dB, 50 mV window
margin, 0 mV headroom margin, 20 mV V_EB margin, the fold cascodes' current at
least 50 % of k I_b at every corner, 2 <= k <= 8, m <= 400, c <= 40, and at
most 15 uA per op-amp at tt (architecture section 2.6). The choices are within
the op-amp cells' limits (k 2 to 32, m 1 to 400, c 1 to 100, I_b 0.001 to
8.2 uA; `tests/opamp.test` case 6.2c).

## Known limits

Figures called scratch below come from runs of the committed decks by a
script in a scratch folder (not rerun by any committed command).

- la and a3 have no choice on either chip (section "la and a3"): the band
  excludes every I_b at which the PMOS-input half works with the drawn
  leaves. The PMOS tail (lvt, L 2 um) copies the PB diode (in the band V_SG
  0.25 to 0.41 V at tt and under 0.2 V at ff_hot and fs_hot, from the lvt
  L 2 um tables) at a V_SD of about 1.1 to 1.6 V, and the lvt device's
  drain-induced barrier lowering makes it carry up to 5.35 I_b at fs_hot in
  the band.
- The gain model rests on MN's and the cascodes' gm/gds from the tables at
  \|V_DS\| = VDD/2: for la's 0.33 V output it is 2.5 (tt) to 7.3 dB (fs_hot)
  over ngspice (the PMOS check point); for a12 0.2 to 1.3 dB. The cascodes'
  body effect (scratch: gmb = 0.22 to 0.25 gm) is left out of G_out and of
  p_F, which makes both pessimistic.
- The phase margin is a model of the two stages' poles and zero, the fold
  node's and the mirror's poles, and the fold node's current division; the
  nodes under the mirror cascodes (sink_1, sink_2; head_1, head_2) and the
  tail node are left out. It is within 1.7 deg of ngspice for a12 and 4.6
  deg for the PMOS check points (a3 model under ngspice).
- The PMOS tails' copy of I_b is stated at la's V_cm (VDD/6); a3's input at
  0.475 V gives its tail less excess, so a3's fold share and gm_in are
  pessimistic. The NMOS tails' copy is at the middle of chip A's a12 range.
- Each device's gm/ID is its table's at I_b / 2 um, not at the density of
  its copied current (for the fold cascodes, 0.7 to 1.35 times I_b).
- The internal headroom has a 0 mV margin: the bias leaf holds the sinks at
  V(SCN), 31 to 53 mV past V_DSAT for a12. With the windows' 50 mV margin
  every role would be rejected at tt, ss_cold and sf_cold. The gain takes
  the sinks' gds at that V_DS (the knee gds), so the position is priced in.
- The tables are at V_SB = 0: the NMOS pair's body effect is not in a12's
  input low edge. At fs_hot, V_cm 0.688 V (the required range's low end),
  ngspice puts the tail at V_DS = 137 mV, 54 mV past the table's V_DSAT
  (83 mV), where the window predicts 81.5 mV (50 mV margin + 31.5 mV): a
  scratch run of the a12 template at that corner and V_cm (I_b 0.33 uA,
  before this step's change of m from 11 to 10).
- The stated figures are schematic-level (no junction capacitance; the drawn
  leaves add it at F and X1, which lowers p_F and p_m) and stated only at the
  grid's I_b from 0.0033 to 1.5 uA; the tt table is at 27 C while the tt
  corner and the stated figures are at 25 C.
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
counts file is written for either chip. `tests/opamp.test` case 9.8 runs the
command with its report stood in by one where every role passes, and reads
the written file back.

The what-if tables of the earlier sizing (`tests/cases/opamp/whatif_gmid/`,
the `pfet_01v8_lvt` ff and fs tables swept from \|VGS\| = 0.01 V) and the
cases that used them (the what-if choices and the command writing the counts
file from them) are removed: no test needs them, and with the fold share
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


## Tests

`tclsh tests/opamp.test` (62 cases, about 32 s, of which eight ngspice runs
take about 28 s): a case 1 mV past each window edge and each headroom edge and
1 mV inside, both pair types, a12's input edges against its char-table range;
the fold share just past and inside its 50 % limit; a headroom miss naming
its corner; the worst miss first in both orders; the first and second stage,
the knee gds, the currents from the copies and C_X2 at hand operating points;
the phase margin with the fold node's current division, the unity-gain
frequency and the fold and mirror poles against a bisection of the same loop
gain; the unity-gain steps against the closed form for one pole; the least m
and c just meeting the gm ratio and phase margin, and a larger m taken when
no c meets it; the MIM card against the kit; the devices against the op-amp
topology's tables and the drawn opamp_out and mim_cap schematics; the
required ranges; the gm/ID band of both kinds with a case just past and
inside each edge and a band no I_b reaches; a12's choice meeting everything
on the committed tables; k = 1 never chosen although it meets every figure
with less current; the supply bound just under and over the choice (13.45 and
13.46 uA against its 13.453 uA); la and
a3 rejected at ff_hot; a garbled and a missing gm/ID table; a char table
without V_EB; an I_b without stated figures; the stated figures' shape; the
command; the counts file (written when every role passes, read back equal, no
temp file left; on a rejection or a failed run nothing written and an earlier
file removed; a choice the cells refuse and a missing key fail the
read-back; the command with every role passing writing it); the second-source
checks just past each limit and a missing or garbled ngspice figure; and the
ngspice second sources: a12's choice at tt and ff_hot, the la and a3 check
points at tt and ff_hot, and the bias leaf's stated figures.
