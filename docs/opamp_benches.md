# Op-amp benches: loaded gain, phase margin, offset sigma and windows

The sub-block benches of the three op-amp roles (Oratrim architecture, section 5.1: loaded
open-loop gain, phase margin, input-referred offset sigma, input and output windows at every
corner), two decks per role and chip, and the project-own rows that judge them. The op-amp
cells (`opamp_la`, `opamp_a12`, `opamp_a3`, "Op-amp topology: folded-cascode first stage,
common-source second stage"), their benches and their rows are in both sign-off
configurations, `signoff/tsense_a.toml` and `signoff/tsense_b.toml`; `make` builds the cells
from the sizing's counts ("Op-amp sizing from the gm/ID tables", section "The choice per role
and chip": la I_b 0.56 uA, k 2, m 2, c 9; a12 0.33 uA, k 2, m 5, c 6; a3 0.56 uA, k 2, m 2,
c 16, on both chips). The figures of "Results on the extracted cells" are from the two signoff
runs of commit fa14a8b on those cells. Earlier runs stay as such, each marked: the same benches
on cells tiled with stand-in counts (k 2, m 6, c 5; the stand-in-count runs, from scratch configurations that were not committed), and before them hand-written
stand-in schematics (I_b = 0.5 uA, one three-copy deck per role, A3's output over -40 to
125 C; the stand-in-schematic runs, likewise not committed).

## Benches

| bench | decks | copies of the cell (each with its own ideal I_b source) | prints | rows on it |
|---|---|---|---|---|
| `opamp_la` | `benches/tsense_a/opamp_la.sp`, `benches/tsense_b/opamp_la.sp` | `xdut` open loop with a servo; `xfol` unity-gain follower; `xcl` closed loop of bench resistors | gain_dB, pm_deg, in_err_mV, out_err_mV; also temp_C, in_lo_V, in_hi_V, in_mid_V, out_lo_V, out_hi_V, idd_uA, ugf_Hz, out_reached_lo_V, out_reached_hi_V | gain, pm, in_window, out_window: five corners, no mismatch |
| `opamp_la_offset` | `benches/tsense_a/opamp_la_offset.sp`, `benches/tsense_b/opamp_la_offset.sp` | `xfol` unity-gain follower at the middle of the input range, one operating point | offset_mV; also temp_C, in_mid_V, idd_uA | offset_sigma: tt, 40 samples |
| `opamp_a12` | `benches/tsense_a/opamp_a12.sp`, `benches/tsense_b/opamp_a12.sp` | as `opamp_la`, plus a bench-only PNP pair for the input range | as `opamp_la` | as `opamp_la` |
| `opamp_a12_offset` | `benches/tsense_a/opamp_a12_offset.sp`, `benches/tsense_b/opamp_a12_offset.sp` | as `opamp_la_offset`, plus the bench-only PNP pair | as `opamp_la_offset` | as `opamp_la_offset` |
| `opamp_a3` | `benches/tsense_a/opamp_a3.sp`, `benches/tsense_b/opamp_a3.sp` | as `opamp_la` | as `opamp_la` | as `opamp_la` |
| `opamp_a3_offset` | `benches/tsense_a/opamp_a3_offset.sp`, `benches/tsense_b/opamp_a3_offset.sp` | as `opamp_la_offset` | as `opamp_la_offset` | as `opamp_la_offset` |

Every deck runs at `reltol=1e-4` (vntol 1e-10, abstol 1e-15; section "Tolerances") and prints
no figure, only an `op_check: FAILED` line, when its operating point is not a DC solution
(section "The operating point check").

## Figures

| figure | deck | what it is |
|---|---|---|
| gain_dB | opamp_ROLE | loaded open-loop gain at 0.1 Hz: INP at the middle of the required input range with 1 V AC; a servo (1e9 H from OUT to INN, 1 F from INN to ground) sets the operating point with the loop closed and opens it for `.ac` |
| pm_deg | opamp_ROLE | 180 deg plus the phase of the same response where its magnitude crosses 0 dB (the unity-gain loop) |
| in_err_mV | opamp_ROLE | input window: the largest change (max - min) of the follower's offset V(OUT) - V(INP) as INP sweeps the required input range in 21 points |
| out_err_mV | opamp_ROLE | output window: the largest change (max - min) of the input error V(INP) - V(INN) as a closed loop of bench elements (10 Mohm OUT to INN, 10 Mohm INN to a drive source, INP at the middle of the input range) sets OUT across the required output range in 21 points |
| offset_mV | opamp_ROLE_offset | V(OUT) - V(INP) of the follower with INP at the middle of the required input range (OUT on INN through 1e9 H, a short at the operating point); the mismatch row takes its sigma over 40 samples |

| role | load (stated) | required input at the corner | required output at the corner | chip constants in the decks |
|---|---|---|---|---|
| la | 1 pF | V_bias = VDD/6, swept V_bias -+ 50 mV | VDD - 0.9 V to VDD - 0.35 V | ib_uA (0.56 uA) |
| a12 | 200 kohm to the middle of the input range, 2 pF | V(E_1) - 20 mV to V(E_2) + 20 mV, V(E_k) = V_bias + V_EB(I_k) of a bench-only PNP pair at the corner's temperature | 0.45 to 1.45 V | ib_uA (0.33 uA), i1_uA, i2_uA (build/CHIP/sizes.tcl) |
| a3 | 200 kohm to the middle of the input range, 2 pF | 0.35 to 0.60 V | Eq. 10 at the chip's gain at the corner's temperature, -+ 20 mV | ib_uA (0.56 uA); gain, inv_mr (locked limits file) |

Each deck carries its own `ib_uA`, the role's bias current of the sizing's counts file
`build/CHIP/opamps.tcl` (0.56, 0.33, 0.56 uA on both chips); `tests/benches.test` holds both
decks of each role to `ROLE_ib_uA` of that file (cases opamp-ib-sizing-a and -b; 28 of 28
cases passed in a rerun of `tclsh tests/benches.test` on a copy of commit fa14a8b).

## Rows

| row | figure | chip A limit | chip B limit | reason | binding or stretch: verdict of the signoff runs of fa14a8b |
|---|---|---|---|---|---|
| opamp_ROLE_gain (la, a12, a3) | opamp_ROLE.gain_dB | at least 80 dB | at least 80 dB | architecture section 2.3 (DR-1) | binding: met at every corner (lowest 83.30 dB, a3, sf_cold) |
| opamp_ROLE_pm | opamp_ROLE.pm_deg | at least 60 deg | at least 60 deg | architecture sections 2.1 and 5.1 (DR-2) | binding: met at every corner (lowest 60.85 deg, la, sf_cold) |
| opamp_la_offset_sigma | opamp_la_offset.offset_mV, 40 samples, sigma | at most 0.825 mV | at most 0.495 mV | 0.3 mV line of table 2.6 /(sqrt 2 x gain x V_T/V_bias) | stretch: missed, 8.48 mV (both chips) |
| opamp_a12_offset_sigma | opamp_a12_offset.offset_mV, 40 samples, sigma | at most 0.306 mV | at most 0.183 mV | 1.3 mV line of table 2.6 /(gain sqrt 2) | stretch: missed, 4.76 mV (both chips) |
| opamp_a3_offset_sigma | opamp_a3_offset.offset_mV, 40 samples, sigma | at most 0.353 mV | at most 0.353 mV | 1.0 mV line of table 2.6 /(2 sqrt 2) | stretch: missed, 8.09 mV (both chips) |
| opamp_la_in_window | opamp_la.in_err_mV | at most 0.1 mV | at most 0.1 mV | 1/1000 of the 100 mV span | binding: met, highest 0.063 mV, fs_hot |
| opamp_a12_in_window | opamp_a12.in_err_mV | at most 0.089 mV | at most 0.095 mV | 1/1000 of the narrowest span (89.9 mV, 95.6 mV at sf_cold) | binding: met, highest 0.0074 mV (chip B 0.0080), fs_hot |
| opamp_a3_in_window | opamp_a3.in_err_mV | at most 0.25 mV | at most 0.25 mV | 1/1000 of the 250 mV span | binding: met, highest 0.031 mV, fs_hot |
| opamp_la_out_window | opamp_la.out_err_mV | at most 0.55 mV | at most 0.55 mV | 1/1000 of the 550 mV span | binding: met, highest 0.0062 mV, sf_cold |
| opamp_a12_out_window | opamp_a12.out_err_mV | at most 1.0 mV | at most 1.0 mV | 1/1000 of the 1000 mV span | binding: met, highest 0.082 mV (chip B 0.081), ff_hot |
| opamp_a3_out_window | opamp_a3.out_err_mV | at most 0.04 mV | at most 0.04 mV | 1/1000 of the 40 mV span (V_det at the corner -+ 20 mV) | binding: met, highest 0.0027 mV (chip B 0.0023), sf_cold |

Every row names its cell (`cell = "opamp_ROLE"`). The gain, pm and window rows are on the
opamp_ROLE benches and run at the five corners of the locked limits file, without mismatch; the
offset rows are on the opamp_ROLE_offset benches and run at tt with 40 fixed-seed mismatch
samples, so the 40 samples simulate one follower at one operating point instead of the whole
three-copy deck with its `.ac` and `.dc`. The opamp_ROLE benches carry
`as_printed = ["in_err_mV", "out_err_mV"]`: where the loop holds, the window figures are a few
uV printed in mV, which the sign-off would otherwise take for a missing unit prefix (it refused
them so on the first run).

## Results on the extracted cells

The two signoff runs of commit fa14a8b, one after the other on 2 cores, on the cells that
`make` builds from `build/CHIP/opamps.tcl` (the sizing's counts, above):

    taskset -c 0,1 signoff run signoff/tsense_a.toml
    taskset -c 0,1 signoff run signoff/tsense_b.toml

| run | wall time (2 cores) | drc, pex | lvs | spec | op-amp rows | last line |
|---|---|---|---|---|---|---|
| `signoff/tsense_a.toml`, fa14a8b, 2026-12-24 | 1 min 45 s | 15 of 15 cells pass each | 13 of 15 pass; guard_ring and guard_ring_corner fail on their pending `tool:` rows | 18 of 26 items pass; the 8 failures are the sensor's locked rows, pending (no bench or layout yet) | 12 binding rows met; 3 offset rows missed (stretch) | SIGNOFF OPEN |
| `signoff/tsense_b.toml`, fa14a8b, 2026-12-24 | 1 min 54 s | 15 of 15 cells pass each | 13 of 15, the same two | 16 of 24 items pass; the same 8 locked rows | 12 binding rows met; 3 offset rows missed (stretch) | SIGNOFF OPEN |

The three op-amp cells pass LVS in both runs (la 64, a12 67, a3 71 devices, 6 ports each). No
run log of these runs holds a transient fallback or an `op_check` line. The sign-off notes the
bench-only PNP pair of the a12 decks ("decks with kit devices that are in no layout: opamp_a12
(2), opamp_a12_offset (2)"). The offset at each corner without mismatch was not run on these
cells.

Chip A (run logs of the opamp_ROLE benches, signoff run of `signoff/tsense_a.toml`):

| role | corner | input range, V | output range, V | gain, dB | PM, deg | UGF, MHz | in_err, mV | out_err, mV | output reached, V | idd, uA |
|---|---|---|---|---|---|---|---|---|---|---|
| la | tt | 0.250 to 0.350 | 0.900 to 1.450 | 101.24 | 63.00 | 1.216 | 0.0006 | 0.0045 | 0.900 to 1.450 | 9.68 |
| la | ss_cold | 0.220 to 0.320 | 0.720 to 1.270 | 98.94 | 62.94 | 1.175 | 0.0018 | 0.0057 | 0.720 to 1.270 | 9.04 |
| la | sf_cold | 0.220 to 0.320 | 0.720 to 1.270 | 98.41 | 60.85 | 1.339 | 0.0022 | 0.0062 | 0.720 to 1.270 | 8.96 |
| la | ff_hot | 0.280 to 0.380 | 1.080 to 1.630 | 100.52 | 61.16 | 1.238 | 0.0293 | 0.0052 | 1.080 to 1.630 | 10.12 |
| la | fs_hot | 0.280 to 0.380 | 1.080 to 1.630 | 100.00 | 63.86 | 1.050 | 0.0630 | 0.0056 | 1.080 to 1.630 | 10.21 |
| a12 | tt | 0.881 to 0.985 | 0.450 to 1.450 | 87.16 | 65.74 | 1.459 | 0.0046 | 0.0542 | 0.450 to 1.450 | 8.60 |
| a12 | ss_cold | 0.991 to 1.081 | 0.450 to 1.450 | 86.07 | 64.60 | 1.425 | 0.0044 | 0.0612 | 0.450 to 1.450 | 7.50 |
| a12 | sf_cold | 0.985 to 1.075 | 0.450 to 1.450 | 86.07 | 61.68 | 1.616 | 0.0043 | 0.0631 | 0.450 to 1.450 | 7.31 |
| a12 | ff_hot | 0.682 to 0.807 | 0.450 to 1.450 | 85.85 | 66.54 | 1.352 | 0.0069 | 0.0818 | 0.450 to 1.450 | 9.47 |
| a12 | fs_hot | 0.688 to 0.814 | 0.450 to 1.450 | 85.58 | 69.26 | 1.176 | 0.0074 | 0.0789 | 0.450 to 1.450 | 9.79 |
| a3 | tt | 0.350 to 0.600 | 0.172 to 0.212 | 86.39 | 66.59 | 0.621 | 0.0119 | 0.0019 | 0.171 to 0.211 | 9.61 |
| a3 | ss_cold | 0.350 to 0.600 | 0.130 to 0.170 | 83.99 | 66.36 | 0.594 | 0.0037 | 0.0026 | 0.130 to 0.170 | 8.96 |
| a3 | sf_cold | 0.350 to 0.600 | 0.130 to 0.170 | 83.30 | 64.68 | 0.672 | 0.0022 | 0.0027 | 0.130 to 0.170 | 8.87 |
| a3 | ff_hot | 0.350 to 0.600 | 0.236 to 0.276 | 86.31 | 65.11 | 0.639 | 0.0112 | 0.0018 | 0.235 to 0.275 | 10.08 |
| a3 | fs_hot | 0.350 to 0.600 | 0.236 to 0.276 | 86.88 | 67.05 | 0.551 | 0.0305 | 0.0017 | 0.235 to 0.275 | 10.17 |

Chip B (run logs of the signoff run of `signoff/tsense_b.toml`; la is the same cell and deck as
chip A's, a12 and a3 differ in their ranges):

| role | corner | input range, V | output range, V | gain, dB | PM, deg | UGF, MHz | in_err, mV | out_err, mV | output reached, V | idd, uA |
|---|---|---|---|---|---|---|---|---|---|---|
| la | tt | 0.250 to 0.350 | 0.900 to 1.450 | 101.24 | 63.00 | 1.216 | 0.0006 | 0.0045 | 0.900 to 1.450 | 9.68 |
| la | ss_cold | 0.220 to 0.320 | 0.720 to 1.270 | 98.94 | 62.94 | 1.175 | 0.0018 | 0.0057 | 0.720 to 1.270 | 9.04 |
| la | sf_cold | 0.220 to 0.320 | 0.720 to 1.270 | 98.41 | 60.85 | 1.339 | 0.0022 | 0.0062 | 0.720 to 1.270 | 8.96 |
| la | ff_hot | 0.280 to 0.380 | 1.080 to 1.630 | 100.52 | 61.16 | 1.238 | 0.0293 | 0.0052 | 1.080 to 1.630 | 10.12 |
| la | fs_hot | 0.280 to 0.380 | 1.080 to 1.630 | 100.00 | 63.86 | 1.050 | 0.0630 | 0.0056 | 1.080 to 1.630 | 10.21 |
| a12 | tt | 0.880 to 0.991 | 0.450 to 1.450 | 87.16 | 65.72 | 1.460 | 0.0049 | 0.0540 | 0.450 to 1.450 | 8.60 |
| a12 | ss_cold | 0.990 to 1.085 | 0.450 to 1.450 | 86.07 | 64.59 | 1.425 | 0.0047 | 0.0610 | 0.450 to 1.450 | 7.50 |
| a12 | sf_cold | 0.984 to 1.080 | 0.450 to 1.450 | 86.07 | 61.67 | 1.616 | 0.0046 | 0.0629 | 0.450 to 1.450 | 7.31 |
| a12 | ff_hot | 0.680 to 0.815 | 0.450 to 1.450 | 85.86 | 66.52 | 1.353 | 0.0074 | 0.0812 | 0.450 to 1.450 | 9.47 |
| a12 | fs_hot | 0.686 to 0.822 | 0.450 to 1.450 | 85.59 | 69.24 | 1.177 | 0.0080 | 0.0784 | 0.450 to 1.450 | 9.79 |
| a3 | tt | 0.350 to 0.600 | 0.336 to 0.376 | 86.39 | 66.59 | 0.621 | 0.0119 | 0.0017 | 0.336 to 0.376 | 9.61 |
| a3 | ss_cold | 0.350 to 0.600 | 0.259 to 0.299 | 83.99 | 66.36 | 0.594 | 0.0037 | 0.0021 | 0.259 to 0.299 | 8.96 |
| a3 | sf_cold | 0.350 to 0.600 | 0.259 to 0.299 | 83.30 | 64.68 | 0.672 | 0.0022 | 0.0023 | 0.259 to 0.299 | 8.87 |
| a3 | ff_hot | 0.350 to 0.600 | 0.456 to 0.496 | 86.31 | 65.11 | 0.639 | 0.0112 | 0.0020 | 0.455 to 0.495 | 10.08 |
| a3 | fs_hot | 0.350 to 0.600 | 0.456 to 0.496 | 86.88 | 67.05 | 0.551 | 0.0305 | 0.0018 | 0.455 to 0.495 | 10.17 |

Mismatch at tt, 40 fixed-seed samples of the offset benches (run logs of the same runs; sigma
is the sign-off's, over the 40 samples):

Chip A:

| role | offset sigma, mV | offset mean, mV | offset range, mV | samples with a value |
|---|---|---|---|---|
| la | 8.48 | -0.41 | -19.29 to 17.79 | 40 of 40 |
| a12 | 4.76 | -0.77 | -8.65 to 8.32 | 40 of 40 |
| a3 | 8.09 | -0.46 | -15.29 to 17.86 | 40 of 40 |

Chip B:

| role | offset sigma, mV | offset mean, mV | offset range, mV | samples with a value |
|---|---|---|---|---|
| la | 8.48 | -0.41 | -19.29 to 17.79 | 40 of 40 |
| a12 | 4.76 | -0.77 | -8.64 to 8.32 | 40 of 40 |
| a3 | 8.09 | -0.46 | -15.29 to 17.86 | 40 of 40 |

Verdict of the rows (the sign-off's lines of each run):

| row | chip A | chip B |
|---|---|---|
| gain | met at every corner: lowest 98.41 (la, sf_cold), 85.58 (a12, fs_hot), 83.30 dB (a3, sf_cold) | met: 98.41, 85.59, 83.30 dB |
| pm | met at every corner: lowest 60.85 (la, sf_cold), 61.68 (a12, sf_cold), 64.68 deg (a3, sf_cold) | met: 60.85, 61.67, 64.68 deg |
| offset_sigma | missed (stretch): 8.48 (la), 4.76 (a12), 8.09 mV (a3) against 0.825, 0.306, 0.353 mV | missed (stretch): 8.48, 4.76, 8.09 mV against 0.495, 0.183, 0.353 mV |
| in_window | met: highest 0.063 (la, fs_hot), 0.0074 (a12, fs_hot), 0.031 mV (a3, fs_hot) | met: 0.063, 0.0080, 0.031 mV |
| out_window | met: highest 0.0062 (la, sf_cold), 0.082 (a12, ff_hot), 0.0027 mV (a3, sf_cold; limit 0.04) | met: 0.0062, 0.081, 0.0023 mV |

Against the schematic second sources of the same counts ("Op-amp sizing from the gm/ID tables",
section "Five corners in ngspice") the extracted cells give the gain within 0.1 dB (the probe
prints 0.1 dB) and the supply within 0.02 uA, a phase margin 0.2 to 0.8 deg lower (la 0.56 to
0.84, a12 0.26 to 0.42, a3 0.21 to 0.35 deg) and a unity-gain frequency 4 to 6 % lower (a
scratch comparison of the run logs with the probe's rows), as the extracted wiring and junction
capacitance, which the schematics do not hold, would make it. The tightest rows are la's phase
margin at sf_cold (60.85 deg, 0.85 deg over its limit) and a12's at sf_cold (61.68 and 61.67
deg). a12's out_window figure, 0.054 to 0.082 mV, is what m 5 buys: before the load-drive rule,
at m 3, c 13, a signoff run of chip A printed 16.7 to 74.3 mV there ("Op-amp sizing from the
gm/ID tables", section "Load drive").

## Earlier results on the extracted cells with stand-in counts (stand-in-count runs)

These are earlier runs, not of the sized cells: the same benches and rows on cells tiled with
stand-in counts. Made by (one run at a time, 2 cores; the cells first, from scratch counts
files, k 2, m 6, c 5 for every role, ib_uA 0.56 (la, a3) and 0.33 (a12)):

    bin/oratrim netlist-opamps chip_a build/h8/counts_a.tcl; bin/oratrim tile-opamps chip_a build/h8/counts_a.tcl
    bin/oratrim netlist-opamps chip_b build/h8/counts_b.tcl; bin/oratrim tile-opamps chip_b build/h8/counts_b.tcl
    taskset -c 0,1 signoff run build/h8/a.toml     # log build/h8/a.log, runs build/signoff/h8_a/
    taskset -c 0,1 signoff run build/h8/b.toml     # log build/h8/b.log, runs build/signoff/h8_b/

`build/h8/CHIP.toml` (scratch, not committed) is `build/integ/a.toml` (the locked limits file
included, the leaf library, the three tiled cells from layout) with name `h8_CHIP`, chip B's
paths and lock for chip B, and the [[bench]] and [[spec]] text of the last sections. The offset
at each corner (no mismatch, not a row) is from `taskset -c 0,1 signoff sim build/h8/CHIP.toml
opamp_la_offset opamp_a12_offset opamp_a3_offset --samples 0 -j 2 --out build/h8/sim_off_CHIP`.

| run | wall time (2 cores) | drc, pex, lvs | spec | op-amp rows |
|---|---|---|---|---|
| chip A, `build/h8/a.toml` | 67.7 s | pass, 10 of 10 each | 13 of 21 items (the 8 failures are the sensor's rows with no bench or layout yet) | 12 binding rows met; 3 offset rows missed (stretch) |
| chip B, `build/h8/b.toml` | 70.6 s | pass, 10 of 10 each | 13 of 21 items (the same 8) | 12 binding rows met; 3 offset rows missed (stretch) |
| chip A, the trial before the split (`build/integ/a.toml`, I_b 0.5 uA, one deck a role) | 14 min 7 s | pass | 5 of 21 | la and a3 without a value at ss_cold (operating point lost) |

No run log of the stand-in-count runs holds a transient fallback or an `op_check` line.

Chip A (run logs of the stand-in-count run of chip A):

| role | corner | input range, V | output range, V | gain, dB | PM, deg | UGF, MHz | in_err, mV | out_err, mV | output reached, V | idd, uA | offset (sim), mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| la | tt | 0.250 to 0.350 | 0.900 to 1.450 | 101.24 | 73.6 | 2.12 | 0.0006 | 0.0041 | 0.900 to 1.450 | 16.1 | -0.029 |
| la | ss_cold | 0.220 to 0.320 | 0.720 to 1.270 | 98.94 | 74.5 | 2.04 | 0.0018 | 0.0052 | 0.720 to 1.270 | 14.6 | 0.176 |
| la | sf_cold | 0.220 to 0.320 | 0.720 to 1.270 | 98.41 | 73.0 | 2.32 | 0.0022 | 0.0056 | 0.720 to 1.270 | 14.3 | 0.173 |
| la | ff_hot | 0.280 to 0.380 | 1.080 to 1.630 | 100.52 | 71.7 | 2.16 | 0.0293 | 0.0048 | 1.080 to 1.630 | 17.0 | -0.190 |
| la | fs_hot | 0.280 to 0.380 | 1.080 to 1.630 | 100.00 | 73.7 | 1.83 | 0.0630 | 0.0051 | 1.080 to 1.630 | 17.3 | -0.202 |
| a12 | tt | 0.881 to 0.985 | 0.450 to 1.450 | 88.41 | 65.8 | 1.75 | 0.0040 | 0.0445 | 0.450 to 1.450 | 9.5 | 0.013 |
| a12 | ss_cold | 0.991 to 1.081 | 0.450 to 1.450 | 87.30 | 64.9 | 1.71 | 0.0038 | 0.0507 | 0.450 to 1.450 | 8.2 | 0.009 |
| a12 | sf_cold | 0.985 to 1.075 | 0.450 to 1.450 | 87.30 | 61.9 | 1.94 | 0.0037 | 0.0515 | 0.450 to 1.450 | 8.0 | 0.007 |
| a12 | ff_hot | 0.682 to 0.807 | 0.450 to 1.450 | 87.13 | 66.4 | 1.63 | 0.0060 | 0.0615 | 0.450 to 1.450 | 10.5 | 0.022 |
| a12 | fs_hot | 0.688 to 0.814 | 0.450 to 1.450 | 86.85 | 69.3 | 1.41 | 0.0065 | 0.0610 | 0.450 to 1.450 | 10.9 | 0.023 |
| a3 | tt | 0.350 to 0.600 | 0.172 to 0.212 | 93.76 | 70.0 | 2.02 | 0.0049 | 0.0011 | 0.171 to 0.211 | 15.9 | -0.030 |
| a3 | ss_cold | 0.350 to 0.600 | 0.130 to 0.170 | 91.32 | 71.1 | 1.93 | 0.0056 | 0.0016 | 0.130 to 0.170 | 14.3 | 0.181 |
| a3 | sf_cold | 0.350 to 0.600 | 0.130 to 0.170 | 90.64 | 69.1 | 2.18 | 0.0090 | 0.0017 | 0.130 to 0.170 | 14.0 | 0.179 |
| a3 | ff_hot | 0.350 to 0.600 | 0.236 to 0.276 | 93.78 | 67.3 | 2.09 | 0.0172 | 0.0010 | 0.235 to 0.275 | 16.8 | -0.169 |
| a3 | fs_hot | 0.350 to 0.600 | 0.236 to 0.276 | 94.34 | 69.7 | 1.81 | 0.0376 | 0.0009 | 0.235 to 0.275 | 17.1 | -0.160 |

Chip B (run logs of the stand-in-count run of chip B; la is the same cell and deck as chip A's, a12 and a3 differ in their ranges):

| role | corner | input range, V | output range, V | gain, dB | PM, deg | UGF, MHz | in_err, mV | out_err, mV | output reached, V | idd, uA | offset (sim), mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| la | tt | 0.250 to 0.350 | 0.900 to 1.450 | 101.24 | 73.6 | 2.12 | 0.0006 | 0.0041 | 0.900 to 1.450 | 16.1 | -0.029 |
| la | ss_cold | 0.220 to 0.320 | 0.720 to 1.270 | 98.94 | 74.5 | 2.04 | 0.0018 | 0.0052 | 0.720 to 1.270 | 14.6 | 0.176 |
| la | sf_cold | 0.220 to 0.320 | 0.720 to 1.270 | 98.41 | 73.0 | 2.32 | 0.0022 | 0.0056 | 0.720 to 1.270 | 14.3 | 0.173 |
| la | ff_hot | 0.280 to 0.380 | 1.080 to 1.630 | 100.52 | 71.7 | 2.16 | 0.0293 | 0.0048 | 1.080 to 1.630 | 17.0 | -0.190 |
| la | fs_hot | 0.280 to 0.380 | 1.080 to 1.630 | 100.00 | 73.7 | 1.83 | 0.0630 | 0.0051 | 1.080 to 1.630 | 17.3 | -0.202 |
| a12 | tt | 0.880 to 0.991 | 0.450 to 1.450 | 88.42 | 65.8 | 1.75 | 0.0043 | 0.0444 | 0.450 to 1.450 | 9.5 | 0.013 |
| a12 | ss_cold | 0.990 to 1.085 | 0.450 to 1.450 | 87.30 | 64.9 | 1.71 | 0.0041 | 0.0506 | 0.450 to 1.450 | 8.2 | 0.009 |
| a12 | sf_cold | 0.984 to 1.080 | 0.450 to 1.450 | 87.30 | 61.9 | 1.94 | 0.0040 | 0.0513 | 0.450 to 1.450 | 8.0 | 0.007 |
| a12 | ff_hot | 0.680 to 0.815 | 0.450 to 1.450 | 87.13 | 66.4 | 1.63 | 0.0065 | 0.0612 | 0.450 to 1.450 | 10.5 | 0.022 |
| a12 | fs_hot | 0.686 to 0.822 | 0.450 to 1.450 | 86.86 | 69.2 | 1.41 | 0.0070 | 0.0607 | 0.450 to 1.450 | 10.8 | 0.023 |
| a3 | tt | 0.350 to 0.600 | 0.336 to 0.376 | 93.76 | 70.0 | 2.02 | 0.0049 | 0.0008 | 0.336 to 0.376 | 15.9 | -0.030 |
| a3 | ss_cold | 0.350 to 0.600 | 0.259 to 0.299 | 91.32 | 71.1 | 1.93 | 0.0056 | 0.0011 | 0.259 to 0.299 | 14.3 | 0.181 |
| a3 | sf_cold | 0.350 to 0.600 | 0.259 to 0.299 | 90.64 | 69.1 | 2.18 | 0.0090 | 0.0012 | 0.259 to 0.299 | 14.0 | 0.179 |
| a3 | ff_hot | 0.350 to 0.600 | 0.456 to 0.496 | 93.78 | 67.3 | 2.09 | 0.0172 | 0.0008 | 0.455 to 0.495 | 16.8 | -0.169 |
| a3 | fs_hot | 0.350 to 0.600 | 0.456 to 0.496 | 94.34 | 69.7 | 1.81 | 0.0376 | 0.0008 | 0.455 to 0.495 | 17.1 | -0.160 |

Mismatch at tt, 40 fixed-seed samples of the offset benches (run logs of the stand-in-count runs):

Chip A:

| role | offset sigma, mV | offset mean, mV | offset range, mV | samples with a value |
|---|---|---|---|---|
| la | 7.87 | -1.26 | -20.09 to 11.48 | 40 of 40 |
| a12 | 4.77 | 0.49 | -10.49 to 8.88 | 40 of 40 |
| a3 | 7.88 | -1.25 | -20.18 to 11.46 | 40 of 40 |

Chip B:

| role | offset sigma, mV | offset mean, mV | offset range, mV | samples with a value |
|---|---|---|---|---|
| la | 7.87 | -1.26 | -20.09 to 11.48 | 40 of 40 |
| a12 | 4.77 | 0.49 | -10.48 to 8.88 | 40 of 40 |
| a3 | 7.88 | -1.25 | -20.18 to 11.46 | 40 of 40 |

The la and a3 cells are the same circuit (the PMOS-input cell under two names), so their
samples draw nearly the same mismatch and their offsets nearly agree; each differs from the
stand-in schematics' (9.60 and 9.63 mV at I_b 0.5 uA) by the extracted layout and the bias.

Verdict of the rows in the stand-in-count runs (the sign-off's table of each run):

| row | chip A | chip B |
|---|---|---|
| gain | met: lowest 98.41 (la, sf_cold), 86.85 (a12, fs_hot), 90.64 dB (a3, sf_cold) | met: 98.41, 86.86, 90.64 dB |
| pm | met: lowest 71.66 (la, ff_hot), 61.91 (a12, sf_cold), 67.31 deg (a3, ff_hot) | met: 71.66, 61.89, 67.31 deg |
| offset_sigma | missed (stretch): 7.87 (la), 4.77 (a12), 7.88 mV (a3) | missed (stretch): 7.87, 4.77, 7.88 mV |
| in_window | met: highest 0.063 (la, fs_hot), 0.0065 (a12, fs_hot), 0.038 mV (a3, fs_hot) | met: 0.063, 0.0070, 0.038 mV |
| out_window | met: highest 0.0056 (la, sf_cold), 0.062 (a12, ff_hot), 0.0017 mV (a3, sf_cold; limit 0.04) | met: 0.0056, 0.061, 0.0012 mV |

a12's gain is 4 dB under the stand-in's at 0.5 uA (86.9 against 91.0 dB at fs_hot) and its
phase margin at sf_cold 1.4 deg over it (61.9 against 60.5 deg): I_b 0.33 uA.

## Earlier results on the stand-in schematics

These and the next two sections are of the hand-written stand-in schematics (text at the end)
with the benches before the split: one three-copy deck a role printing offset_mV too, I_b =
0.5 uA in every deck, `reltol=1e-7`, A3's output over Eq. 10 from -40 to 125 C at every corner
(0.150 to 0.256 V, chip A; 0.279 to 0.476 V, chip B). They stay for the reasoning they back.

Made by (one chip after the other, 2 cores; about 3 minutes a chip):

    taskset -c 0,1 signoff sim build/h5/tsense_a.toml opamp_la opamp_a12 opamp_a3 -j 2 --schematic --out build/h5/run_a
    taskset -c 0,1 signoff sim build/h5/tsense_b.toml opamp_la opamp_a12 opamp_a3 -j 2 --schematic --out build/h5/run_b

`build/h5/tsense_CHIP.toml` (scratch, not committed) is the locked limits file included, the
three cells listed with `layout = ""` and the stand-in schematics, and the [[bench]] and
[[spec]] text of the last section. A single corner: `signoff sim build/h5/tsense_a.toml
opamp_a12 --schematic --corner tt`.

Chip A:

| role | corner | input range, V | output range, V | gain, dB | PM, deg | UGF, MHz | offset, mV | in_err, mV | out_err, mV | idd, uA |
|---|---|---|---|---|---|---|---|---|---|---|
| la | tt | 0.250 to 0.350 | 0.900 to 1.450 | 101.0 | 74.6 | 2.04 | -0.037 | 0.0006 | 0.0042 | 14.4 |
| la | ss_cold | 0.220 to 0.320 | 0.720 to 1.270 | 98.6 | 75.4 | 1.94 | 0.174 | 0.0020 | 0.0055 | 13.1 |
| la | sf_cold | 0.220 to 0.320 | 0.720 to 1.270 | 98.0 | 73.9 | 2.21 | 0.170 | 0.0023 | 0.0060 | 12.8 |
| la | ff_hot | 0.280 to 0.380 | 1.080 to 1.630 | 100.6 | 72.7 | 2.11 | -0.198 | 0.0295 | 0.0047 | 15.2 |
| la | fs_hot | 0.280 to 0.380 | 1.080 to 1.630 | 100.1 | 74.7 | 1.78 | -0.210 | 0.0640 | 0.0050 | 15.5 |
| a12 | tt | 0.881 to 0.985 | 0.450 to 1.450 | 92.5 | 64.2 | 2.72 | 0.011 | 0.0025 | 0.0264 | 14.1 |
| a12 | ss_cold | 0.991 to 1.081 | 0.450 to 1.450 | 91.4 | 63.7 | 2.67 | 0.008 | 0.0024 | 0.0313 | 12.4 |
| a12 | sf_cold | 0.986 to 1.075 | 0.450 to 1.450 | 91.4 | 60.5 | 3.04 | 0.006 | 0.0023 | 0.0311 | 12.1 |
| a12 | ff_hot | 0.682 to 0.807 | 0.450 to 1.450 | 91.3 | 64.6 | 2.55 | 0.018 | 0.0039 | 0.0329 | 15.5 |
| a12 | fs_hot | 0.688 to 0.814 | 0.450 to 1.450 | 91.0 | 67.6 | 2.20 | 0.019 | 0.0044 | 0.0333 | 15.9 |
| a3 | tt | 0.350 to 0.600 | 0.150 to 0.256 | 93.0 | 70.8 | 1.94 | -0.038 | 0.0055 | 0.0030 | 14.2 |
| a3 | ss_cold | 0.350 to 0.600 | 0.150 to 0.256 | 90.4 | 72.0 | 1.83 | 0.179 | 0.0048 | 0.0036 | 12.8 |
| a3 | sf_cold | 0.350 to 0.600 | 0.150 to 0.256 | 89.7 | 69.9 | 2.07 | 0.177 | 0.0076 | 0.0038 | 12.6 |
| a3 | ff_hot | 0.350 to 0.600 | 0.150 to 0.256 | 93.2 | 68.2 | 2.02 | -0.177 | 0.0168 | 0.0035 | 15.1 |
| a3 | fs_hot | 0.350 to 0.600 | 0.150 to 0.256 | 93.8 | 70.6 | 1.75 | -0.168 | 0.0375 | 0.0034 | 15.4 |

Chip B (the same stand-ins; la is the same run, a12 and a3 differ only in their ranges):

| role | corner | input range, V | output range, V | gain, dB | PM, deg | UGF, MHz | offset, mV | in_err, mV | out_err, mV | idd, uA |
|---|---|---|---|---|---|---|---|---|---|---|
| la | every corner | as chip A | as chip A | as chip A | as chip A | as chip A | as chip A | as chip A | as chip A | as chip A |
| a12 | tt | 0.880 to 0.991 | 0.450 to 1.450 | 92.5 | 64.2 | 2.72 | 0.011 | 0.0027 | 0.0263 | 14.1 |
| a12 | ss_cold | 0.990 to 1.085 | 0.450 to 1.450 | 91.4 | 63.7 | 2.67 | 0.008 | 0.0025 | 0.0312 | 12.4 |
| a12 | sf_cold | 0.984 to 1.080 | 0.450 to 1.450 | 91.4 | 60.5 | 3.04 | 0.006 | 0.0025 | 0.0311 | 12.1 |
| a12 | ff_hot | 0.680 to 0.815 | 0.450 to 1.450 | 91.3 | 64.5 | 2.55 | 0.018 | 0.0042 | 0.0328 | 15.5 |
| a12 | fs_hot | 0.686 to 0.822 | 0.450 to 1.450 | 91.1 | 67.6 | 2.20 | 0.019 | 0.0047 | 0.0332 | 15.9 |
| a3 | tt | 0.350 to 0.600 | 0.279 to 0.476 | 93.0 | 70.8 | 1.94 | -0.038 | 0.0055 | 0.0045 | 14.2 |
| a3 | ss_cold | 0.350 to 0.600 | 0.279 to 0.476 | 90.4 | 72.0 | 1.83 | 0.179 | 0.0048 | 0.0059 | 12.8 |
| a3 | sf_cold | 0.350 to 0.600 | 0.279 to 0.476 | 89.7 | 69.9 | 2.07 | 0.177 | 0.0076 | 0.0064 | 12.6 |
| a3 | ff_hot | 0.350 to 0.600 | 0.279 to 0.476 | 93.2 | 68.2 | 2.02 | -0.177 | 0.0168 | 0.0044 | 15.1 |
| a3 | fs_hot | 0.350 to 0.600 | 0.279 to 0.476 | 93.8 | 70.6 | 1.75 | -0.168 | 0.0375 | 0.0042 | 15.4 |

Mismatch at tt, 40 fixed-seed samples (same runs):

| role | offset sigma, mV | offset range, mV | gain range, dB | PM range, deg | in_err range, mV | out_err range, mV |
|---|---|---|---|---|---|---|
| la (A and B) | 9.60 | -15.78 to 22.37 | 96.0 to 104.1 | 72.9 to 76.3 | 0.0004 to 0.112 | 0.003 to 0.007 |
| a12, chip A | 4.53 | -9.22 to 9.78 | 89.6 to 94.1 | 62.2 to 67.1 | 0.0005 to 0.190 | 0.019 to 0.035 |
| a12, chip B | 4.53 | -9.22 to 9.78 | 89.6 to 94.1 | 62.2 to 67.1 | 0.0005 to 0.203 | 0.019 to 0.034 |
| a3 (A and B) | 9.63 | -15.82 to 22.42 | 86.7 to 96.6 | 68.9 to 72.7 | 0.001 to 0.324 | 0.002 to 0.008 |

The la and a3 stand-ins are the same circuit (the same PMOS-input cell under two names), so
their samples draw the same mismatch and their offsets nearly agree.

Verdict of the rows (the sign-off's own lines, `met` or `missed on the schematic`):

| row | chip A | chip B |
|---|---|---|
| gain, every role | met: lowest 98.05 (la, sf_cold), 91.03 (a12, fs_hot), 89.69 dB (a3, sf_cold) | met: 98.05, 91.05, 89.69 dB |
| pm, every role | met: lowest 72.68 (la, ff_hot), 60.52 (a12, sf_cold), 68.20 deg (a3, ff_hot) | met: 72.68, 60.51, 68.20 deg |
| offset_sigma | missed: 9.60 (la), 4.53 (a12), 9.63 mV (a3) | missed: 9.60, 4.53, 9.63 mV |
| in_window | met: highest 0.064 (la, fs_hot), 0.0044 (a12, fs_hot), 0.038 mV (a3, fs_hot) | met: 0.064, 0.0047, 0.038 mV |
| out_window | met: highest 0.0060 (la, sf_cold), 0.033 (a12, fs_hot), 0.0038 mV (a3, sf_cold) | met: 0.0060, 0.033, 0.0064 mV |

So gain, phase margin and both windows are binding for every role and chip; the three offset
rows are stretch, each 12 to 27 times over its line.

## Hand check of one gain

a12, chip A, tt, from the operating point of `xdut` (the sign-off's run deck of
`build/h5/run_a/spec/opamp_a12/tt/` with its `.control` replaced by `op` and
`@m.xdut.xm_NAME.msky130_fd_pr__DEVICE[gm]`, `[gds]`, `[gmbs]`, `[id]` prints; `ngspice -b`,
scratch deck `/tmp/h5/hand/a12_tt_op.sp`; totals over the m units):

| device (side 2) | gm, uS | gmbs, uS | gds, nS | I_D, uA |
|---|---|---|---|---|
| M_in (2 units) | 20.28 | 4.07 | 117.0 | 0.960 |
| M_top (4 units) | 21.20 | 5.16 | 855.7 | 2.027 |
| M_pc (2 units) | 11.93 | 2.52 | 80.1 | 1.067 |
| M_nc (2 units) | 20.98 | 4.74 | 128.1 | 1.067 |
| M_sk (2 units) | 20.43 | 4.93 | 906.1 | 1.067 |
| MN, common source (6 units) | 144.36 | 33.32 | 874.8 | 7.98 |
| MP, current source (6 units) | 82.50 | 20.03 | 1061.9 | 7.98 |

| step | formula | value |
|---|---|---|
| fold node F | R_F = 1/(gds_top + gds_in) | 1.028 Mohm |
| share of M_in's signal current that folds | R_F/(R_F + 1/(gm + gmbs)_pc) | 0.937 |
| up, into M_pc's drain | r_pc + R_F + (gm + gmbs)_pc r_pc R_F | 198.8 Mohm |
| down, into M_nc's drain | r_nc + r_sk + (gm + gmbs)_nc r_nc r_sk | 230.5 Mohm |
| first stage (mirror: the full gm_in) | gm_in x 0.937 x (198.8 parallel 230.5 Mohm) | 2028 (66.1 dB) |
| second stage | gm_MN /(gds_MN + gds_MP + 1/200 kohm) | 20.8 (26.4 dB) |
| loaded open-loop gain | product | 42 200, 92.51 dB |
| bench | gain_dB at 0.1 Hz | 92.51 dB |

The hand figure and the bench agree within 0.01 dB, far inside the factor of 2 (6 dB) the
check is meant to catch: the bench measures the open loop of the drawn stages with their load,
and the servo neither loads the output nor closes the loop at 0.1 Hz.

## The window figures past an edge

Scratch runs of the committed decks with one range constant moved (`--at`), chip A, stand-ins
(`taskset -c 0,1 signoff sim build/h5/tsense_a.toml BENCH --corner CORNER --at NAME=VALUE -j 2
--schematic --samples 0 --out build/h5/past`):

| bench, corner | constant | range swept | figure | row's limit | verdict |
|---|---|---|---|---|---|
| opamp_a12, tt | out_hi_stated = 1.65 | output 0.45 to 1.65 V | out_err 0.045 mV | 1.0 mV | met |
| opamp_a12, tt | out_hi_stated = 1.75 | output 0.45 to 1.75 V | out_err 13.88 mV | 1.0 mV | missed |
| opamp_a12, tt | vbe_margin = 0.35 | input 0.551 to 1.315 V | in_err 0.040 mV | 0.089 mV | met |
| opamp_a12, tt | vbe_margin = 0.42 | input 0.461 to 1.405 V | in_err 0.110 mV | 0.089 mV | missed |
| opamp_la, fs_hot | in_margin = 0.03 | input 0.300 to 0.360 V | in_err 0.037 mV | 0.1 mV | met |
| opamp_la, fs_hot | in_margin = 0.07 | input 0.260 to 0.400 V | in_err 0.096 mV | 0.1 mV | met |
| opamp_la, fs_hot | in_margin = 0.085 | input 0.245 to 0.415 V | in_err 0.124 mV | 0.1 mV | missed |

The stand-in's own windows, where the incremental loop gain (the slope of the follower's
offset, or of the input error, against the level) stays at 60 dB or better, from widened sweeps
of the sign-off's run decks (a scratch probe, `/tmp/h5/probe.py`, input -0.2 V to VDD, output
0 to VDD in 5 mV steps; chip A):

| role | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| la, input / output, V | 0.035-1.380 / 0.036-1.777 | 0.032-0.810 / 0.033-1.595 | 0.032-0.755 / 0.033-1.595 | 0.220-1.642 / 0.044-1.945 | 0.290-1.708 / 0.049-1.945 |
| a12, input / output, V | 0.510-1.705 / 0.045-1.701 | 0.555-1.556 / 0.041-1.555 | 0.492-1.556 / 0.037-1.555 | 0.432-1.822 / 0.054-1.812 | 0.481-1.827 / 0.059-1.817 |
| a3, input / output, V | 0.040-1.310 / 0.041-1.625 | 0.037-0.815 / 0.037-1.458 | 0.037-0.760 / 0.037-1.442 | 0.220-1.615 / 0.044-1.753 | 0.285-1.675 / 0.044-1.768 |

The a12 output edge at tt (1.70 V) is a hard one: 50 mV past it the figure is 14 times its
limit. The PMOS pair's low input edge at hot is soft: the follower's offset drifts from
-0.21 mV at V_bias (0.33 V) to -0.25 mV at 0.28 V and -0.66 mV at 0.15 V (la, fs_hot), so the
la row at fs_hot (0.064 mV against 0.1 mV) is its closest window: the row fails once the
range's low edge is 20 to 35 mV below V_bias - 50 mV (between in_margin 0.07 and 0.085).

## Reasoning

The decks. Each is a plain ngspice deck with a title line that instantiates its cell by name,
each copy fed into IB from its own ideal current source of `ib_uA`, and supplies from `{vdd}`.
opamp_ROLE holds three copies (`xdut`, `xfol`, `xcl`); opamp_ROLE_offset holds one follower.
A deck holds `.param vdd = 1.8` as a default for a run by hand; the sign-off's later `.param
vdd` wins. The ranges are computed in the circuit by B sources from `{vdd}`, the temperature
and the deck's constants, so that one `op` gives them at the corner, and one `dc` of a 0-to-1
fraction source sweeps the follower's input and the loop's output target together.

The split. The trial sign-off of chip A before it (a scratch configuration, not committed) took
14 min 7 s on 2 cores, most of it the 40 mismatch samples of each role, each running the whole
three-copy deck (`op`, `.ac` of 221 points, `.dc` of 21 points) for a figure of one follower at
one point; the limit for a whole sign-off run of a chip is 15 min on 2 cores (DR-11). The
offset deck runs in about 0.45 s against about 2.5 s for the three-copy deck (hand runs of the
sign-off's run decks, `ngspice -b`, one core); the stand-in-count runs of all six benches took 68 and 71 s,
and the whole signoff runs of commit fa14a8b (the core bench and the six op-amp benches of each
chip) 1 min 45 s and 1 min 54 s. The offset's definition is unchanged: the follower at the
middle of the input range with the stated load; its feedback wire is now 1e9 H, the same short
at the operating point, for the check below. The offset at each corner (not a row) is still
printed by the offset deck: `signoff sim ... opamp_ROLE_offset --samples 0`.

The temperature. The sign-off writes `.temp T` of the corner into the run deck's header (the
run deck of opamp_a3 at ff_hot in the signoff run of `signoff/tsense_a.toml` on fa14a8b has
`.temp 125` and `.param vdd=1.98`), and refuses a deck that sets its own. Every device, the
bench-only PNPs included, runs at it; a B source `v=temper` prints it as temp_C (25, -40, 125
in the runs above), and A3's output range is computed from it.

The A3 output range. At a corner A3 sits at the V_det of that corner's temperature, so its
required output is Eq. 10 at the chip's gain at that temperature, gain (k/q) (temper +
273.15 K) ln(1/m_r), -+ 20 mV (the sizing's `vdet_margin_V`, `oratrim::opamp::required_a3`
in common bias); chip A at tt 0.172 to 0.212 V, at the cold corners 0.130 to 0.170 V, at the
hot corners 0.236 to 0.276 V. Checking the whole -40 to 125 C range at every corner mixed the
output at -40 C with the hot corners' devices; the full temperature sweep is the sensor's
tsweep rows' job. The span is 40 mV at every corner and on both chips, so the out_window
limit is 1/1000 of it, 0.04 mV, for both.

The a12 input range. V(E_k) = V_bias + V_EB(I_k) comes from a bench-only pair of
`sky130_fd_pr__pnp_05v5_W3p40L3p40`, 4 units a branch as drawn in the PNP group, bases on
V_bias = VDD/6 and collectors on ground, with I_k from ideal sources: the sizes dict's
`i1_uA` and `i2_uA` (V_bias/R_k at 1.8 V) times VDD/1.8, so that I_k = V_bias/R_k at the
corner's VDD as the sizing takes it (`oratrim::opamp::required`). The PNPs run at the corner's
process and temperature, so no V_EB table is needed; the sizing's 20 mV margin on each edge
stays for what the fixed currents leave out (the resistors' corner and temperature
coefficient). At tt the range is 0.881 to 0.985 V, the sizing's 0.881 to 0.985 V ("Op-amp
sizing from the gm/ID tables", the a12 table).

The la input range is the single point V_bias = VDD/6. A window across one point measures
nothing, so the deck sweeps V_bias -+ 50 mV, the sizing's window margin.

The load returns to the middle of the input range, as the stated 200 kohm returns to the
output's own level: in the open-loop and follower copies at the middle it draws no current; in
the output-window loop the output must drive it across its whole range (up to 3.5 uA for a12, at
1.45 V at ff_hot), which is the test the output stage needs (A3 sinks current at its low edge,
architecture section 2.3). That test set a12's m: at m 3 the extracted a12 could not reach
1.45 V at ff_hot, and the sizing now sources 1.25 times that current ("Op-amp sizing from the
gm/ID tables", section "Load drive").

The window limits. A window is covered when the loop still has high gain across it. Across a
span S an average gain A moves the input error by S/A (output window); the follower's offset
moves by S(1/A + 1/CMRR) (input window). The rows allow S/1000, an average 60 dB: 20 dB under
the gain row, so the gain may fall toward an edge, but a device out of saturation at an edge
(gain there 20 to 40 dB) puts the figure over the limit, as the runs past an edge show. The
limit is a number per row, from the span of the chip's range: fixed for la, a3 (40 mV about
V_det, both chips) and the a12 output, and for the a12 input the narrowest span over the five
corners (sf_cold).

The offset lines of architecture table 2.6 (output-referred sigma targets):
- A1/A2: the 1.3 mV line is both op-amps' offsets times the gain; in RSS each gets
  1.3/sqrt 2 at the output, 1.3 mV /(gain sqrt 2) at its input: 0.3064 mV (A), 0.1838 mV (B),
  rounded down to 0.306 and 0.183 mV.
- log-amp op-amps: an offset V_os moves the branch current by V_os/V_bias and V(E_k) by
  V_T V_os/V_bias (architecture section 2.1), which the instrumentation amplifier multiplies by
  the gain. With the 0.3 mV line shared by the two op-amps in RSS, at tt (V_T 25.69 mV, V_bias
  0.3 V): 0.3 mV /(sqrt 2 x gain x 0.08564) = 0.8257 mV (A), 0.4954 mV (B), rounded down to
  0.825 and 0.495 mV.
- A3: the 1.0 mV line holds A3's offset times its noise gain of 2 and the R2/R3 mismatch
  times V_cm; split equally in RSS, A3's share is 1.0 mV /(2 sqrt 2) = 0.3536 mV, rounded down
  to 0.353 mV (both chips).

With k = 2 halves a side the input devices are 4 um2 a side; the `pfet_01v8_lvt` mismatch
coefficient of the kit (sw_mm_vth0 10.89 mV um) alone gives about 7.7 mV for the PMOS pair,
and the folded stage's load and sink devices add to it. Meeting 0.3 to 0.8 mV needs input and
mirror areas of hundreds of um2 (architecture section 2.6 gives about 800 um2 a device for
chip B's A1/A2); that is the sizing's to choose (`oratrim::opamp` does not size offsets yet).

## Tolerances

| reltol | main decks: largest change of a figure against reltol 1e-6 (in_err, out_err; gain, pm) | offset decks: largest change of offset_mV | runs with no operating point (transient fallback, `op_check`) |
|---|---|---|---|
| 1e-8 | none where it converged | not run | 5 of 15 corner runs |
| 1e-7 | none where it converged | none where it converged | main: 6 of 30 (la and a3 at ss_cold, samples 1 and 22); offset: la and a3 at ss_cold |
| 1e-6 | reference | reference | 0 of 30 main, 0 of 135 offset |
| 1e-5 | 0.1 nV, 0.0 nV; 0 dB, 0 deg | 0 | 0 of 30, 0 of 135 |
| 1e-4 | 0.07 nV, 0.0 nV; 0 dB, 0 deg (also chip B's decks at the five corners, and samples 2 to 4 and 6 to 10) | 0 (samples 1 to 40) | 0 of 69 main, 0 of 120 offset |
| 1e-3 | 0.1 nV, 0.0 nV; 0 dB, 0 deg | 0 | 0 of 15, 0 of 24 |

Hand runs of the sign-off's run decks (its header, chip A's extracted cells from
`build/signoff/integ_a/netlists/`, the decks above with only `reltol` changed, ngspice -b with
the sign-off's start-up settings `set ngbehavior=hsa`, `numdgt=10`), at the five corners and at
tt samples 1, 5, 13, 22 and 30 (main decks) and samples 1 to 40 (offset decks); scratch script
`/tmp/h8/mk.sh`, summaries `/tmp/h8/tolsum.py` and `/tmp/h8/tolsum2.py`, not committed. vntol
and abstol are unchanged.

The decks use `reltol=1e-4`. ngspice stops Newton when the last update of every node is under
reltol x |V| + vntol; past that update the error of a Newton step is of the order of
(update)^2 x |f''/2f'|, about 15 /V for the exponential devices here: at 1e-4 and 2 V nodes
(0.2 mV) about 0.6 uV, under 2 % of the tightest window limit (0.04 mV, A3's output) and 1 %
of the others. At 1e-3 the same estimate is 60 uV, over that limit, although the runs above
moved no figure by more than 0.1 nV; so 1e-4 is the loosest that keeps the windows resolved
with that margin. The tight end is the one that fails: at 1e-7 the operating point is lost at
ss_cold (ngspice's gmin and source stepping fail, its transient fallback leaves the servo
unsettled), as in the trial sign-off; run time does not change with reltol (about 2.5 s a main
deck at 1e-3 to 1e-6).

## The operating point check

| deck | what is checked | when it fails |
|---|---|---|
| opamp_ROLE, after `op` | V(OUT) - V(INN) of `xdut` (OUT to INN through the servo's 1e9 H) within 1 mV | no figure is printed |
| opamp_ROLE, after `dc` | the same at every point of the sweep (max of the absolute difference) | gain_dB, pm_deg and the op figures stand; no window figure is printed |
| opamp_ROLE_offset, after `op` | V(OUT) - V(INN) of `xfol` (OUT to INN through 1e9 H) within 1 mV | no figure is printed |

In a true operating point an inductor is a short, so the two nodes agree exactly. When
ngspice finds no operating point by Newton, gmin stepping and source stepping, it falls back to
a transient from zero (`Note: Transient op started`) and takes its end state as the operating
point; there the inductor's current cannot build up in the few microseconds simulated and
V(INN) stays away from V(OUT) (1576 mV for la at ss_cold at reltol 1e-7); with no solution at
all both are nan, and the test is written so that nan fails too (`if abs(...) <= 1`). The deck
then prints `op_check: FAILED, ...` with the difference and no `name = number` line, so each
row on the figure fails as "gave no value" and points at the run log. A point of the `.dc`
sweep can fall back alone (la and a3 at tt sample 1 at reltol 1e-7: `op` and `.ac`
converged, points of the sweep did not), hence the second test. Shown by `signoff sim
build/h8/fail.toml opamp_la opamp_la_offset --corner ss_cold --samples 0` and `signoff sim
build/h8/fail.toml opamp_la --corner tt --samples 2` (scratch: the la decks at reltol 1e-7):
"row opamp_la_gain, not measured: 1 of 1 runs gave no value: at ss_cold, no line 'gain_db =
number' was printed", the same for offset_mv, and "at tt sample 1, no line 'in_err_mv =
number' was printed". Not checked: the operating point that `.ac` solves again before its sweep
(the same circuit from the same start as `op`; in every run above it converged where `op`
did); the sign-off notes any transient fallback of a bench in its log.

## Known limits and open items

- The rows run on the sized cells (signoff runs of commit fa14a8b); the stand-in-count figures, on stand-in
  counts, stay as earlier runs.
- `ib_uA` is 0.56 uA (la, a3) and 0.33 uA (a12) in the decks of both chips, written by hand to
  the sizing's values. `tests/benches.test` holds each of the six decks of a chip to `ROLE_ib_uA`
  of `build/CHIP/opamps.tcl` (cases opamp-ib-sizing-a and -b); the file is written only by
  `bin/oratrim opamps CHIP` when every role passes, which it now does on both chips, so the two
  cases pass and are no longer listed misses (28 of 28 cases in a rerun of
  `tclsh tests/benches.test` on a copy of fa14a8b). The comparison itself is tried on counts
  files the suite writes: per-role values agree, la and a12 swapped are caught deck by deck,
  2e-9 uA past is caught and 0.5e-9 uA is not, a deck with no ib_uA line and a missing counts
  file are errors.
- The window rows are judged without mismatch. In the 40 samples of the stand-in-schematic runs at tt (not committed, not rerun on the sized cells) the
  input window figure reached 0.19 to 0.20 mV for a12 (limit 0.089 and 0.095 mV), 0.11 mV for la
  (0.1 mV) and 0.32 mV for a3 (0.25 mV): in the worst samples the mismatch lowers
  1/(1/A + 1/CMRR) to 55 to 59 dB over the span. Rows with `samples = 40` on in_err_mV would
  judge that (on the opamp_ROLE benches, about 2.5 s a sample); they are not proposed here,
  since the offset sizing will change it.
- The closest binding rows on the sized cells: la's phase margin at sf_cold, 60.85 deg on both
  chips (met by 0.85 deg), and a12's at sf_cold, 61.68 deg (chip A) and 61.67 deg (chip B);
  a12's gain at fs_hot, 85.58 and 85.59 dB, is 5.6 dB over its limit (signoff runs of
  fa14a8b).
- The `.ac` analysis solves its operating point again and is not checked by the deck (section
  "The operating point check").
- The stand-ins use `m=` with `mult=` of the same count; the kit uses `mult` only in its
  mismatch term, so a multiplied device matches as its units in parallel.

## TOML in signoff/tsense_a.toml

This text is now in `signoff/tsense_a.toml`, after its core rows and before its [[fault]]; it
was pasted from here, and on commit fa14a8b the configuration's text from the first op-amp
[[bench]] to the [[fault]] is equal to the block below, character for character (a scratch
comparison). The configuration also lists the three cells as [[cell]] entries (layout
`build/chip_a/mag/opamp_ROLE.mag`, schematic `build/chip_a/opamp_ROLE.spice`) and the op-amp
leaves in its [library].

```toml
[[bench]]
name = "opamp_la"
deck = "benches/tsense_a/opamp_la.sp"
# the window figures are a few uV where the loop holds: printed in mV as they are
as_printed = ["in_err_mV", "out_err_mV"]

[[bench]]
name = "opamp_la_offset"
deck = "benches/tsense_a/opamp_la_offset.sp"

[[bench]]
name = "opamp_a12"
deck = "benches/tsense_a/opamp_a12.sp"
# the window figures are a few uV where the loop holds: printed in mV as they are
as_printed = ["in_err_mV", "out_err_mV"]

[[bench]]
name = "opamp_a12_offset"
deck = "benches/tsense_a/opamp_a12_offset.sp"

[[bench]]
name = "opamp_a3"
deck = "benches/tsense_a/opamp_a3.sp"
# the window figures are a few uV where the loop holds: printed in mV as they are
as_printed = ["in_err_mV", "out_err_mV"]

[[bench]]
name = "opamp_a3_offset"
deck = "benches/tsense_a/opamp_a3_offset.sp"

# log-amp op-amp of chip A: loaded open-loop gain at 0.1 Hz, at least 80 dB (Oratrim
# architecture section 2.3, DR-1), at the middle of its required input range, with its stated load.
[[spec]]
name = "opamp_la_gain"
figure = "opamp_la.gain_dB"
min = 80.0
unit = "dB"
cell = "opamp_la"
about = "log-amp op-amp: loaded open-loop gain at 0.1 Hz, at every corner"

# Phase margin of the same loop (unity-gain servo), at least 60 deg (Oratrim architecture
# sections 2.1 and 5.1, DR-2).
[[spec]]
name = "opamp_la_pm"
figure = "opamp_la.pm_deg"
min = 60.0
unit = "deg"
cell = "opamp_la"
about = "log-amp op-amp: phase margin with its stated load, at every corner"

# Offset sigma of a log-amp op-amp: the 0.3 mV line "log-amp op-amp offsets (log-compressed)"
# of Oratrim architecture table 2.6, shared by the two op-amps in RSS (0.3/sqrt 2), referred back
# through the gain 3 and the log compression V_T/V_bias (25.69 mV / 0.3 V at tt):
# 0.3 mV /(sqrt 2 x 3 x 0.08564) = 0.8257 mV.
# Stretch: the cell of the sizing's counts (k 2) gives 8.48 mV at tt (signoff run of fa14a8b);
# the devices' area sets it, and no k the sizing allows comes near (review table, project-own rows).
[[spec]]
name = "opamp_la_offset_sigma"
figure = "opamp_la_offset.offset_mV"
max = 0.825
samples = 40
statistic = "sigma"
unit = "mV"
cell = "opamp_la"
stretch = true
about = "log-amp op-amp: mismatch sigma of the follower offset, 40 fixed-seed samples"

# Input window: the follower's offset moves by at most 1/1000 of the required input range
# (V_bias -+ 50 mV, 100 mV) across it,
# an average 1/A + 1/CMRR of 60 dB or better:
# the range is covered with the loop's gain, no device out of saturation at an edge.
[[spec]]
name = "opamp_la_in_window"
figure = "opamp_la.in_err_mV"
max = 0.1
unit = "mV"
cell = "opamp_la"
about = "log-amp op-amp: largest change of the follower offset across the required input range"

# Output window: the input error moves by at most 1/1000 of the required output range
# (VDD - 0.9 V to VDD - 0.35 V, 550 mV) across it,
# an average open-loop gain of 60 dB or more with the stated load.
[[spec]]
name = "opamp_la_out_window"
figure = "opamp_la.out_err_mV"
max = 0.55
unit = "mV"
cell = "opamp_la"
about = "log-amp op-amp: largest change of the input error across the required output range"

# A1/A2 of chip A: loaded open-loop gain at 0.1 Hz, at least 80 dB (Oratrim
# architecture section 2.3, DR-1), at the middle of its required input range, with its stated load.
[[spec]]
name = "opamp_a12_gain"
figure = "opamp_a12.gain_dB"
min = 80.0
unit = "dB"
cell = "opamp_a12"
about = "A1/A2: loaded open-loop gain at 0.1 Hz, at every corner"

# Phase margin of the same loop (unity-gain servo), at least 60 deg (Oratrim architecture
# sections 2.1 and 5.1, DR-2).
[[spec]]
name = "opamp_a12_pm"
figure = "opamp_a12.pm_deg"
min = 60.0
unit = "deg"
cell = "opamp_a12"
about = "A1/A2: phase margin with its stated load, at every corner"

# Offset sigma of A1 or A2: the 1.3 mV line "A1, A2 offsets (x A)" of Oratrim architecture
# table 2.6, shared by the two op-amps in RSS, over the gain 3: 1.3 mV /(3 sqrt 2) = 0.3064 mV.
# Stretch: the cell of the sizing's counts (k 2) gives 4.76 mV at tt (signoff run of fa14a8b),
# 3.66 and 2.80 mV at k 4 and 8 (the offset probe); far over at any k (review table, project-own rows).
[[spec]]
name = "opamp_a12_offset_sigma"
figure = "opamp_a12_offset.offset_mV"
max = 0.306
samples = 40
statistic = "sigma"
unit = "mV"
cell = "opamp_a12"
stretch = true
about = "A1/A2: mismatch sigma of the follower offset, 40 fixed-seed samples"

# Input window: the follower's offset moves by at most 1/1000 of the required input range
# (V(E_1) - 20 mV to V(E_2) + 20 mV, 89.9 mV at its narrowest (sf_cold)) across it,
# an average 1/A + 1/CMRR of 60 dB or better:
# the range is covered with the loop's gain, no device out of saturation at an edge.
[[spec]]
name = "opamp_a12_in_window"
figure = "opamp_a12.in_err_mV"
max = 0.089
unit = "mV"
cell = "opamp_a12"
about = "A1/A2: largest change of the follower offset across the required input range"

# Output window: the input error moves by at most 1/1000 of the required output range
# (0.45 to 1.45 V, 1000 mV) across it,
# an average open-loop gain of 60 dB or more with the stated load.
[[spec]]
name = "opamp_a12_out_window"
figure = "opamp_a12.out_err_mV"
max = 1.0
unit = "mV"
cell = "opamp_a12"
about = "A1/A2: largest change of the input error across the required output range"

# A3 of chip A: loaded open-loop gain at 0.1 Hz, at least 80 dB (Oratrim
# architecture section 2.3, DR-1), at the middle of its required input range, with its stated load.
[[spec]]
name = "opamp_a3_gain"
figure = "opamp_a3.gain_dB"
min = 80.0
unit = "dB"
cell = "opamp_a3"
about = "A3: loaded open-loop gain at 0.1 Hz, at every corner"

# Phase margin of the same loop (unity-gain servo), at least 60 deg (Oratrim architecture
# sections 2.1 and 5.1, DR-2).
[[spec]]
name = "opamp_a3_pm"
figure = "opamp_a3.pm_deg"
min = 60.0
unit = "deg"
cell = "opamp_a3"
about = "A3: phase margin with its stated load, at every corner"

# Offset sigma of A3: the 1.0 mV line "A3 offset (x 2) and R2/R3 mismatch x V_cm" of
# Oratrim architecture table 2.6, split in RSS between its two terms, over A3's noise gain of 2:
# 1.0 mV /(2 sqrt 2) = 0.3536 mV.
# Stretch: the cell of the sizing's counts (k 2) gives 8.09 mV at tt (signoff run of fa14a8b);
# the devices' area sets it, and no k the sizing allows comes near (review table, project-own rows).
[[spec]]
name = "opamp_a3_offset_sigma"
figure = "opamp_a3_offset.offset_mV"
max = 0.353
samples = 40
statistic = "sigma"
unit = "mV"
cell = "opamp_a3"
stretch = true
about = "A3: mismatch sigma of the follower offset, 40 fixed-seed samples"

# Input window: the follower's offset moves by at most 1/1000 of the required input range
# (0.35 to 0.60 V, 250 mV) across it,
# an average 1/A + 1/CMRR of 60 dB or better:
# the range is covered with the loop's gain, no device out of saturation at an edge.
[[spec]]
name = "opamp_a3_in_window"
figure = "opamp_a3.in_err_mV"
max = 0.25
unit = "mV"
cell = "opamp_a3"
about = "A3: largest change of the follower offset across the required input range"

# Output window: the input error moves by at most 1/1000 of the required output range
# (Eq. 10 at gain 3 at the corner's temperature -+ 20 mV, 40 mV) across it,
# an average open-loop gain of 60 dB or more with the stated load.
[[spec]]
name = "opamp_a3_out_window"
figure = "opamp_a3.out_err_mV"
max = 0.04
unit = "mV"
cell = "opamp_a3"
about = "A3: largest change of the input error across the required output range"
```

## TOML in signoff/tsense_b.toml

Likewise in `signoff/tsense_b.toml`, equal to the block below on commit fa14a8b, with chip B's
[[cell]] entries (`build/chip_b/...`).

```toml
[[bench]]
name = "opamp_la"
deck = "benches/tsense_b/opamp_la.sp"
# the window figures are a few uV where the loop holds: printed in mV as they are
as_printed = ["in_err_mV", "out_err_mV"]

[[bench]]
name = "opamp_la_offset"
deck = "benches/tsense_b/opamp_la_offset.sp"

[[bench]]
name = "opamp_a12"
deck = "benches/tsense_b/opamp_a12.sp"
# the window figures are a few uV where the loop holds: printed in mV as they are
as_printed = ["in_err_mV", "out_err_mV"]

[[bench]]
name = "opamp_a12_offset"
deck = "benches/tsense_b/opamp_a12_offset.sp"

[[bench]]
name = "opamp_a3"
deck = "benches/tsense_b/opamp_a3.sp"
# the window figures are a few uV where the loop holds: printed in mV as they are
as_printed = ["in_err_mV", "out_err_mV"]

[[bench]]
name = "opamp_a3_offset"
deck = "benches/tsense_b/opamp_a3_offset.sp"

# log-amp op-amp of chip B: loaded open-loop gain at 0.1 Hz, at least 80 dB (Oratrim
# architecture section 2.3, DR-1), at the middle of its required input range, with its stated load.
[[spec]]
name = "opamp_la_gain"
figure = "opamp_la.gain_dB"
min = 80.0
unit = "dB"
cell = "opamp_la"
about = "log-amp op-amp: loaded open-loop gain at 0.1 Hz, at every corner"

# Phase margin of the same loop (unity-gain servo), at least 60 deg (Oratrim architecture
# sections 2.1 and 5.1, DR-2).
[[spec]]
name = "opamp_la_pm"
figure = "opamp_la.pm_deg"
min = 60.0
unit = "deg"
cell = "opamp_la"
about = "log-amp op-amp: phase margin with its stated load, at every corner"

# Offset sigma of a log-amp op-amp: the 0.3 mV line "log-amp op-amp offsets (log-compressed)"
# of Oratrim architecture table 2.6, shared by the two op-amps in RSS (0.3/sqrt 2), referred back
# through the gain 5 and the log compression V_T/V_bias (25.69 mV / 0.3 V at tt):
# 0.3 mV /(sqrt 2 x 5 x 0.08564) = 0.4954 mV.
# Stretch: the cell of the sizing's counts (k 2) gives 8.48 mV at tt (signoff run of fa14a8b);
# the devices' area sets it, and no k the sizing allows comes near (review table, project-own rows).
[[spec]]
name = "opamp_la_offset_sigma"
figure = "opamp_la_offset.offset_mV"
max = 0.495
samples = 40
statistic = "sigma"
unit = "mV"
cell = "opamp_la"
stretch = true
about = "log-amp op-amp: mismatch sigma of the follower offset, 40 fixed-seed samples"

# Input window: the follower's offset moves by at most 1/1000 of the required input range
# (V_bias -+ 50 mV, 100 mV) across it,
# an average 1/A + 1/CMRR of 60 dB or better:
# the range is covered with the loop's gain, no device out of saturation at an edge.
[[spec]]
name = "opamp_la_in_window"
figure = "opamp_la.in_err_mV"
max = 0.1
unit = "mV"
cell = "opamp_la"
about = "log-amp op-amp: largest change of the follower offset across the required input range"

# Output window: the input error moves by at most 1/1000 of the required output range
# (VDD - 0.9 V to VDD - 0.35 V, 550 mV) across it,
# an average open-loop gain of 60 dB or more with the stated load.
[[spec]]
name = "opamp_la_out_window"
figure = "opamp_la.out_err_mV"
max = 0.55
unit = "mV"
cell = "opamp_la"
about = "log-amp op-amp: largest change of the input error across the required output range"

# A1/A2 of chip B: loaded open-loop gain at 0.1 Hz, at least 80 dB (Oratrim
# architecture section 2.3, DR-1), at the middle of its required input range, with its stated load.
[[spec]]
name = "opamp_a12_gain"
figure = "opamp_a12.gain_dB"
min = 80.0
unit = "dB"
cell = "opamp_a12"
about = "A1/A2: loaded open-loop gain at 0.1 Hz, at every corner"

# Phase margin of the same loop (unity-gain servo), at least 60 deg (Oratrim architecture
# sections 2.1 and 5.1, DR-2).
[[spec]]
name = "opamp_a12_pm"
figure = "opamp_a12.pm_deg"
min = 60.0
unit = "deg"
cell = "opamp_a12"
about = "A1/A2: phase margin with its stated load, at every corner"

# Offset sigma of A1 or A2: the 1.3 mV line "A1, A2 offsets (x A)" of Oratrim architecture
# table 2.6, shared by the two op-amps in RSS, over the gain 5: 1.3 mV /(5 sqrt 2) = 0.1838 mV.
# Stretch: the cell of the sizing's counts (k 2) gives 4.76 mV at tt (signoff run of fa14a8b),
# 3.66 and 2.80 mV at k 4 and 8 (the offset probe); far over at any k (review table, project-own rows).
[[spec]]
name = "opamp_a12_offset_sigma"
figure = "opamp_a12_offset.offset_mV"
max = 0.183
samples = 40
statistic = "sigma"
unit = "mV"
cell = "opamp_a12"
stretch = true
about = "A1/A2: mismatch sigma of the follower offset, 40 fixed-seed samples"

# Input window: the follower's offset moves by at most 1/1000 of the required input range
# (V(E_1) - 20 mV to V(E_2) + 20 mV, 95.6 mV at its narrowest (sf_cold)) across it,
# an average 1/A + 1/CMRR of 60 dB or better:
# the range is covered with the loop's gain, no device out of saturation at an edge.
[[spec]]
name = "opamp_a12_in_window"
figure = "opamp_a12.in_err_mV"
max = 0.095
unit = "mV"
cell = "opamp_a12"
about = "A1/A2: largest change of the follower offset across the required input range"

# Output window: the input error moves by at most 1/1000 of the required output range
# (0.45 to 1.45 V, 1000 mV) across it,
# an average open-loop gain of 60 dB or more with the stated load.
[[spec]]
name = "opamp_a12_out_window"
figure = "opamp_a12.out_err_mV"
max = 1.0
unit = "mV"
cell = "opamp_a12"
about = "A1/A2: largest change of the input error across the required output range"

# A3 of chip B: loaded open-loop gain at 0.1 Hz, at least 80 dB (Oratrim
# architecture section 2.3, DR-1), at the middle of its required input range, with its stated load.
[[spec]]
name = "opamp_a3_gain"
figure = "opamp_a3.gain_dB"
min = 80.0
unit = "dB"
cell = "opamp_a3"
about = "A3: loaded open-loop gain at 0.1 Hz, at every corner"

# Phase margin of the same loop (unity-gain servo), at least 60 deg (Oratrim architecture
# sections 2.1 and 5.1, DR-2).
[[spec]]
name = "opamp_a3_pm"
figure = "opamp_a3.pm_deg"
min = 60.0
unit = "deg"
cell = "opamp_a3"
about = "A3: phase margin with its stated load, at every corner"

# Offset sigma of A3: the 1.0 mV line "A3 offset (x 2) and R2/R3 mismatch x V_cm" of
# Oratrim architecture table 2.6, split in RSS between its two terms, over A3's noise gain of 2:
# 1.0 mV /(2 sqrt 2) = 0.3536 mV.
# Stretch: the cell of the sizing's counts (k 2) gives 8.09 mV at tt (signoff run of fa14a8b);
# the devices' area sets it, and no k the sizing allows comes near (review table, project-own rows).
[[spec]]
name = "opamp_a3_offset_sigma"
figure = "opamp_a3_offset.offset_mV"
max = 0.353
samples = 40
statistic = "sigma"
unit = "mV"
cell = "opamp_a3"
stretch = true
about = "A3: mismatch sigma of the follower offset, 40 fixed-seed samples"

# Input window: the follower's offset moves by at most 1/1000 of the required input range
# (0.35 to 0.60 V, 250 mV) across it,
# an average 1/A + 1/CMRR of 60 dB or better:
# the range is covered with the loop's gain, no device out of saturation at an edge.
[[spec]]
name = "opamp_a3_in_window"
figure = "opamp_a3.in_err_mV"
max = 0.25
unit = "mV"
cell = "opamp_a3"
about = "A3: largest change of the follower offset across the required input range"

# Output window: the input error moves by at most 1/1000 of the required output range
# (Eq. 10 at gain 5 at the corner's temperature -+ 20 mV, 40 mV) across it,
# an average open-loop gain of 60 dB or more with the stated load.
[[spec]]
name = "opamp_a3_out_window"
figure = "opamp_a3.out_err_mV"
max = 0.04
unit = "mV"
cell = "opamp_a3"
about = "A3: largest change of the input error across the required output range"
```

## The stand-in schematics

Written by hand from "Op-amp topology: folded-cascode first stage, common-source second
stage" (kept under `build/h5/`, not committed). `opamp_a3` is `opamp_la` under its own name.

```spice
* opamp_a12: stand-in schematic of A1/A2 (NMOS-input folded cascode, NMOS common-source second stage)
* Written by hand from "Op-amp topology: folded-cascode first stage, common-source second stage"
* for bench development only; the laid-out cell replaces it. Stand-in counts: k = 2 halves a
* side, m = 6 opamp_out units, c = 5 mim_cap units. Every device is a W = 2 um unit; m= is the
* count of units in parallel and mult= the same count, which the kit uses only to scale its
* mismatch term (a multiplied device matches as its units in parallel).
* Ports: INP INN OUT IB VDD VSS. I_b flows into IB (NB, the bias diode and the tails).
.subckt opamp_a12 INP INN OUT IB VDD VSS
* opamp_bias
xm_nb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xm_pb1 pb IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xm_pb2 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xm_cn1 cn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xm_cn2 cn cn scn VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xm_cn3 scn cn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16
xm_cp1 cp IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xm_cp2 cp cp scp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xm_cp3 scp cp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16
* side 1 (INN, the diode side): k = 2 opamp_half_n
xm_in1 f1 INN tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2
xm_tail1 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2
xm_top1 f1 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=4 mult=4
xm_pc1 x1 cp f1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=2 mult=2
xm_nc1 x1 cn k1 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2
xm_sk1 k1 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2
* side 2 (INP, the output side): k = 2 opamp_half_n
xm_in2 f2 INP tail VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2
xm_tail2 tail IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2
xm_top2 f2 pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=4 mult=4
xm_pc2 x2 cp f2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=2 mult=2
xm_nc2 x2 cn k2 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2
xm_sk2 k2 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2
* second stage: m = 6 opamp_out (MN the common source on X2, MP its current source on PB)
xm_n OUT x2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=6 mult=6
xm_p OUT pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=6 mult=6
* Miller capacitor: c = 5 mim_cap (10 x 10 um), top plate on X2
xc_c x2 OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=5 mult=5
.ends opamp_a12
```

```spice
* opamp_la: stand-in schematic of the log-amp op-amp (PMOS-input folded cascode, NMOS common-source second stage)
* Written by hand from "Op-amp topology: folded-cascode first stage, common-source second stage"
* for bench development only; the laid-out cell replaces it. Stand-in counts: k = 2 halves a
* side, m = 6 opamp_out units, c = 5 mim_cap units. Every device is a W = 2 um unit; m= is the
* count of units in parallel and mult= the same count, which the kit uses only to scale its
* mismatch term (a multiplied device matches as its units in parallel).
* Ports: INP INN OUT IB VDD VSS. I_b flows into IB (NB, the bias diode and the bottom sinks).
.subckt opamp_la INP INN OUT IB VDD VSS
* opamp_bias
xm_nb IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xm_pb1 pb IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xm_pb2 pb pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xm_cn1 cn pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xm_cn2 cn cn scn VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xm_cn3 scn cn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16
xm_cp1 cp IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
xm_cp2 cp cp scp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xm_cp3 scp cp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=16
* side 1 (INN, the diode side): k = 2 opamp_half_p
xm_in1 f1 INN tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 mult=2
xm_tail1 tail pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=2 mult=2
xm_bot1 f1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4
xm_nc1 x1 cn f1 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2
xm_pc1 x1 cp h1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=2 mult=2
xm_ld1 h1 x1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 mult=2
* side 2 (INP, the output side): k = 2 opamp_half_p
xm_in2 f2 INP tail tail sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=2 mult=2
xm_tail2 tail pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=2 mult=2
xm_bot2 f2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=4 mult=4
xm_nc2 x2 cn f2 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 m=2 mult=2
xm_pc2 x2 cp h2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=2 mult=2
xm_ld2 h2 x1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 m=2 mult=2
* second stage: m = 6 opamp_out (MN the common source on X2, MP its current source on PB)
xm_n OUT x2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=6 mult=6
xm_p OUT pb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=6 mult=6
* Miller capacitor: c = 5 mim_cap (10 x 10 um), top plate on X2
xc_c x2 OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=5 mult=5
.ends opamp_la
```
