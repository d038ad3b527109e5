# PNP excess characterisation

The PNP pair's excess e over V_T ln(1/m_r), per chip, from the drawn and
extracted `pnp_group`. The sizing reads it (`oratrim::size`): the target
R_1/R_2 = (1/m_r)^(1/(1+e0)) puts the correction in the branch-current ratio,
and R3/R2 stays 1 (second review, case R2-2).

| file | what it is | made by |
|---|---|---|
| `pnp_excess.sp` | ngspice deck template: `.lib` of the kit at tt, the extracted group, bench current sources into E1 and E2 (I_2 = I_1/m_r), both bases on one V_bias source, one `dc temp` sweep per I_1, points (delta V_EB and each branch's V_EB) written with `wrdata` | by hand |
| `chip_a_pnp_excess.csv` | chip A's table, I_2/I_1 = 12 | `bin/oratrim char chip_a` |
| `chip_b_pnp_excess.csv` | chip B's table, I_2/I_1 = 16 | `bin/oratrim char chip_b` |
| `mos_mismatch.sp` | ngspice deck template: diode-connected pairs of `nfet_01v8`, `pfet_01v8` and `pfet_01v8_lvt` at 0.5 uA each, four sizes, the kit's mismatch on, one operating point per fixed seed (section "MOS mismatch" below) | by hand |
| `mos_mismatch.csv` | sigma of delta V_GS and A = sigma sqrt(W L) per device and size | `bin/oratrim mismatch` (`make char`) |
| `excess_scan.py` | study script, not in the build: the pair's excess over the five sign-off corners for several unit counts and currents (the attempts behind chip B's stretch excess row, `docs/review.md`) | by hand; run as `python3 char/excess_scan.py 16 5` |

Columns: `i1_uA,i2_uA,temp_C,dvbe_mV,excess_pct,veb1_mV,veb2_mV`; comment
lines (`#`) first name the command, the layout and the extraction. veb1_mV and
veb2_mV are the absolute V_EB of each branch, V(E_k) - V_bias in the deck (both
bases sit on V_bias), at i1_uA and i2_uA; veb2_mV - veb1_mV is dvbe_mV on every
row (the reader checks it within 1e-5 mV). They feed the input range of A1/A2
in the op-amp sizing (`docs/opamp_sizing.md`). Like the rest of the table they
are at tt: the process shift of V_EB is not in them, and the sizing adds a
stated margin of 20 mV. The reader also takes a table with the first five
columns only (written before the V_EB columns); asking such a table for V_EB
is an error naming `bin/oratrim char CHIP`. Grid: I_1 in {0.10, 0.125,
0.15, 0.175, 0.20} uA, temperature -40 to 125 C in 5 K steps (170 rows).
excess_pct = dvbe_mV / ((k/q) T ln(i2_uA/i1_uA)) - 1, in %.

`bin/oratrim char CHIP` runs `signoff extract signoff/tsense_X.toml pnp_group`,
copies `build/extracted/pnp_group.spice` at once to
`build/CHIP/char/pnp_group_extracted.spice`, writes the chip's deck
`build/CHIP/char/pnp_excess.sp` from the template, runs ngspice there and
writes the table through a temp file and a rename. It fails, writing no table,
when signoff or ngspice is not found, when signoff extract fails or writes no
netlist (or leaves one older than the run), when the netlist is not a
`pnp_group` with ports E1 E2 B1 B2 VSS, when ngspice exits non-zero or prints
an error, does not report its five sweeps, or writes data that is not the
full grid at the ratio 1/m_r (`tests/char.test`, cases 4.x, with stand-in tools).

The V_EB columns were added by rerunning `bin/oratrim char chip_a` and
`bin/oratrim char chip_b` on the PNP groups built in `build/` (layouts of
2026-12-24); the first five columns of both new tables are identical to the
tables before (header and 170 rows compared with `diff` after `cut -d, -f1-5`),
so excess_pct and e0 are unchanged. At I_1 = 0.15 uA chip A's V_EB is 737.3 /
597.9 / 370.4 mV (branch 1) and 787.8 / 662.6 / 456.7 mV (branch 2) at -40 /
25 / 125 C.

## Figures (tt, extracted groups of the layouts built from this tree)

e0 is the midrange over -40 to 125 C of the point excess; e_slope is the excess
of the least-squares slope of delta V_EB over (k/q) ln(1/m_r). From the tables
written by `bin/oratrim char chip_a` and `bin/oratrim char chip_b`, read with
`oratrim::char::e0_pct` and `oratrim::char::slope_excess_pct`:

| chip | I_1, uA | e0, % | point excess -40 / 25 / 125 C, % | least to greatest, % | e_slope, % |
|---|---|---|---|---|---|
| A | 0.10 | 1.368 | 1.413 / 1.329 / 1.341 | 1.323 to 1.413 | 1.252 |
| A | 0.125 | 1.322 | 1.352 / 1.292 / 1.324 | 1.291 to 1.352 | 1.299 |
| A | 0.15 | 1.290 | 1.307 / 1.266 / 1.314 | 1.266 to 1.314 | 1.337 |
| A | 0.175 | 1.276 | 1.273 / 1.247 / 1.308 | 1.245 to 1.308 | 1.370 |
| A | 0.20 | 1.266 | 1.247 / 1.232 / 1.305 | 1.227 to 1.305 | 1.399 |
| B | 0.10 | 1.346 | 1.382 / 1.311 / 1.335 | 1.309 to 1.382 | 1.282 |
| B | 0.125 | 1.302 | 1.325 / 1.278 / 1.322 | 1.278 to 1.325 | 1.330 |
| B | 0.15 | 1.284 | 1.285 / 1.255 / 1.315 | 1.254 to 1.315 | 1.370 |
| B | 0.175 | 1.273 | 1.254 / 1.239 / 1.311 | 1.234 to 1.311 | 1.404 |
| B | 0.20 | 1.264 | 1.231 / 1.227 / 1.311 | 1.218 to 1.311 | 1.436 |

The sizing that these tables give (`bin/oratrim sizes CHIP`, `bin/oratrim predict CHIP`):

| chip | R_1 fingers | R_2 | ratio drawn | target | I_1 drawn, uA | e0 at I_1, % | predicted largest deviation from Eq. 10, mV |
|---|---|---|---|---|---|---|---|
| A | 16 | 8 strings of 11 | 11.6364 | 11.6292 | 0.1698 | 1.2793 | 0.140 |
| B | 17 | 10 strings of 11 | 15.4545 | 15.4492 | 0.1598 | 1.2797 | 0.218 |

## Reasoning

Newton tolerances. The deck sets `.options reltol=1e-8 vntol=1e-11
abstol=1e-17`. With ngspice's defaults (reltol 1e-3 on node voltages near
0.6 to 0.9 V) a point of the temperature sweep stops up to tens of uV from the
solution, and where it stops depends on the sweep's history: the same deck
with the `.options` line removed (a scratch run of chip A's deck, not kept)
gave delta V_EB at 0.15 uA, 25 C of 64.6262 mV against 64.6518 mV with the
tight tolerances, and a point excess at -40 C that jumped by 0.07 % against
its neighbour. That is the size of what the table measures. Scratch runs of
the same deck at reltol 1e-9 (vntol and abstol a decade lower too) and 1e-7
agree with these points within 0.1 nV and 50 nV, and sweeping the currents in
the reverse order gives the same numbers. The core benches
(`benches/tsense_*/core.sp`) run with the defaults; the e0 = 1.283 % and
1.278 % of the review table came from them, and this table's e0 at 0.15 uA is
1.290 % (A) and 1.284 % (B).

The uncorrected ratio. The deck drives I_2 = I_1/m_r, while the drawn ratio is
(1/m_r)^(1/(1+e0)), about 3 % lower in I_2. The excess depends on the current
level only weakly (e0 falls 0.08 to 0.10 % from 0.10 to 0.20 uA, a factor of
2 in both currents), so moving I_2 alone by 3 % moves e by a second-order amount. A
scratch run of chip A's deck at the drawn I_1 = 0.16983 uA only (not kept) gave
e0 = 1.27916 % at I_2/I_1 = 12 and 1.27971 % at 128/11: 0.0006 %, which moves
the target ratio by 0.0013 %, against the search's 0.1 % tolerance. The same
run puts the table's linear interpolation in I_1 (1.27934 %) 0.0002 % from the
direct value.

e0 is the midrange over temperature of the point excess at the drawn I_1,
with the excess curve interpolated point by point between the two grid
currents around it. A fixed correction at the midrange leaves half the curve's
spread at either end (0.030 % of V_T ln(1/m_r) for chip A, 0.034 % for chip B
at their drawn I_1), and the drawn ratio's error against its target adds
ln(ratio_drawn/ratio_target)/ln(ratio_target) (0.025 % for A, 0.013 % for B).
`bin/oratrim predict` prints the sum output-referred (dev_eq10_max_mV: 0.140
and 0.218 mV) against the 0.4 mV budget line "PNP pair excess (after
correction)" of the architecture's error budget (section 2.6).

The predicted slope with the excess uses e_slope, not e0: the point excess is
bowl-shaped (least near 15 to 25 C), so the least-squares slope carries more
excess than the midrange. With R_1/R_2 corrected by e0, chip A's predicted
V_det slope is 0.11 % over Eq. 10's and chip B's 0.11 % (limit 2 %).

## Model-card figures used by the sizing (`oratrim::size`)

| figure | value | source on the kit's card | checked by |
|---|---|---|---|
| one `res_xhigh_po` finger, W 0.69 um, L 35 um, tt, 25 C | 110407.49 ohm: body 2000 x 34.9408 / 0.634 = 110223.34, two heads of 188.2 / (0.634 + 1.41) = 92.07 | `sky130_fd_pr__res_xhigh_po` subckt: leff = l - 0.0592, weff = w - 0.056 + 2 sw_polycd (sw_polycd = 0 at tt), rs = 2000 ohm/sq; no current-crowding term at w = 0.69 | `tests/size.test` 1.1 reads each constant from the kit's files; 1.5 runs an ngspice operating point of `sky130_fd_pr__res_xhigh_po_0p69 l=35` (agrees within 0.5 %) |
| body TC | tc1 = -1.47e-3 - 5e-7 x 2000 = -2.47e-3 /K, tc2 = 2.7e-6 /K^2, tnom 25 C: 0.7800 at 125 C, 1.1720 at -40 C | `.model resbody` | size-1.6, 1.8 (arithmetic written out) |
| head TC | tc1 = -4.3e-4, tc2 = -1.3e-5: 0.827 at 125 C | `.model reshead` | size-1.7 |
| finger mismatch | 4.64 % / sqrt(W L) = 0.9442 % | `sw_mm_sky130_fd_pr__res_xhigh_po` = 4.640e-02 | size-1.1, 2.1 |
| PNP I_S mismatch | 0.13 x 1.662e-02 = 0.216 % per 3.40 um unit (mult = 1) | `mm_is` of `sky130_fd_pr__pnp_05v5_W3p40L3p40`, `sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is` | size-1.2, 2.3 |

ngspice applies the heads' TC but not the body's (the body is a behavioural
resistor): size-1.5 finds the finger at 125 C equal to the heads-only value
within 0.5 % and more than 20 % away from the card's full TC. The DR-8
figures of `bin/oratrim predict` therefore apply both TCs by hand.

The plan's 0.22 % per unit for the PNP is the card's 0.216 % rounded. The
card also ties xti = 5 (1 + mm_is), so the I_S term's effect on V_EB at 25 C
is 0.917 of that (the model's tref is 30 C), and it varies bf, ise and vaf
with mm_bf (0.45 x 5.537e-02 per unit); the printed line counts the I_S term
alone, as the plan's budget line does. The heads' own mismatch (6.3 % / sqrt(W)
on 92 ohm of 110 kohm) adds under 0.01 % to a finger's 0.944 % and is left out.

## MOS mismatch (`mos_mismatch.sp`, `mos_mismatch.csv`)

Made by `bin/oratrim mismatch` on 2026-12-24 (ngspice-45, one thread, the
tree of e825487 with this stage added): 200 fixed seeds (1 to 200), one
sample of every pair per seed, tt, 25 C, 0.5 uA a device. sigma is the
sample standard deviation of delta V_GS = |V_GS,a| - |V_GS,b|; a = sigma
sqrt(W L); A is `oratrim::mismatch::coeff_mVum`, the fit over the four sizes.

| device | a at 2/1, mV um | 10/10 | 20/20 | 4/20 | A (fit), mV um | architecture 2.6, mV um |
|---|---|---|---|---|---|---|
| `nfet_01v8` | 5.419 | 5.060 | 4.508 | 4.945 | **4.993** | 4.7 |
| `pfet_01v8` | 8.237 | 8.908 | 8.510 | 9.480 | **8.796** | 8.5 |
| `pfet_01v8_lvt` | 12.330 | 12.694 | 12.890 | 12.030 | **12.491** | 15.3 |

sigma of delta V_GS, mV (same run; each from 200 samples, so about 5 % of
its own value in sampling error):

| device | 2/1 | 10/10 | 20/20 | 4/20 |
|---|---|---|---|---|
| `nfet_01v8` | 3.83183 | 0.50599 | 0.22539 | 0.55284 |
| `pfet_01v8` | 5.82422 | 0.89077 | 0.42551 | 1.05989 |
| `pfet_01v8_lvt` | 8.71874 | 1.26943 | 0.64448 | 1.34504 |

The second simulation (`tests/cases/mismatch/nfet_pair_offset.sp`, run by
`tclsh tests/mismatch.test`, case mismatch-5.1): ten `nfet_01v8` differential
pairs of W/L 8/8 um, a size not in the table, 1 uA tail, ideal 200 kohm
loads, each nulled by a gain-1e4 loop, seeds 601 to 630, 300 samples:

| figure | value |
|---|---|
| sigma of the nulled input offset | 0.6278 mV |
| predicted, A(nfet_01v8) / sqrt(64 um2) = 4.993 / 8 | 0.6242 mV |
| ratio (test limit 0.75 to 1.25) | 1.006 |

Against the architecture (section 2.6: 4.7, 8.5 and 15.3 mV um from W/L 2/1,
10/10, 20/20 and 30 seeds): the NMOS and PMOS agree within the sampling
error of 30 seeds (this table: 6 % and 3 % higher); the lvt PMOS does not:
12.5 mV um here, 18 % under 15.3. The same deck at those three sizes with
seeds 1 to 30 only (`oratrim::mismatch::measure` with those options, a
scratch run, not kept) gives a pooled A of 5.11, 8.29 and 14.13 mV um (a at
the three sizes 5.71 / 4.90 / 4.65, 7.91 / 8.51 / 8.44, 13.64 / 14.90 / 13.80):
30 seeds leave about 13 % of sampling error at each size, which covers the
architecture's 4.7 and 8.5 but not 15.3 from a kit whose lvt pair sits near
12.5 to 13.4. 15.3 is close to the card's own V_th figure for a pair,
sqrt 2 x 10.89 = 15.4 mV um (below); the diode's V_GS of the lvt device moves
by less than its V_th. The table's 12.5 is the figure the sizing now reads
(`oratrim::opamp`, `oratrim::budget` call `coeff_mVum`): lvt devices get
about a third less area for the same line than the architecture's rows say.

### Reasoning

What the kit varies. Each of the three devices is a subcircuit in
`continuous/models_fet.spice` whose V_th shift (`delvto`) carries
`sw_mm_vth0_sky130_fd_pr__DEVICE x mismatch_factor x MC_MM_SWITCH x
AGAUSS(0,1,1) / sqrt(l w mult)`, with `sw_mm_vth0` (`models_global.spice`)
3.356e-3 (nfet_01v8), 5.856e-3 (pfet_01v8), 10.89e-3 V um (pfet_01v8_lvt);
nothing else of these devices varies per instance (the oxide term is
commented out). For a pair that is sqrt 2 times: 4.75, 8.28 and 15.40 mV um of
V_th. The NMOS card multiplies its shift, mismatch included, by
(0.008 x 8/L + 0.992)(0.035 x 7/W + 0.965)(0.001 x 56/(W L) + 0.999): 1.179 at
2/1, 0.987 at 10/10, 0.972 at 20/20, 1.021 at 4/20 and 0.996 at 8/8; the PMOS
cards add theirs outside that factor. So the NMOS expectation is 5.60, 4.69,
4.61 and 4.85 mV um at the four sizes, the PMOS 8.28 at every size. For the
lvt PMOS, delta V_GS of a diode at 0.5 uA is 0.85 (20/20) to 0.88 (2/1) of the
delta of its reported V_th (`@m...[vth]` at the operating point, a scratch
probe of two pairs, not kept), against 1.00 to 1.01 for `pfet_01v8`; with
200 seeds at 20/20 that probe gave 13.4 mV um of delta V_GS and 15.7 of
delta V_th for the lvt pair, 8.2 and 8.1 for `pfet_01v8`. Every row of the
table is within its sampling error of these expectations except
`pfet_01v8` at 4/20 (9.48 against 8.3, about 2.6 sampling sigmas).

Switching it on. Section tt sets `MC_MM_SWITCH = 0` (the `_mm` sections set
1). The deck keeps section tt and adds `.param mc_mm_switch = 1` after the
`.lib` line: a later top-level `.param` wins, which `tests/mismatch.test`
case 4.2 shows the other way round (a further `.param mc_mm_switch = 0`
leaves both devices of every pair within 1e-10 mV of each other at every
seed, and the run fails). ngspice evaluates a subcircuit's `.param` lines
once per instance, so every device draws its own AGAUSS; the draws happen
when the netlist is read. Each seed is therefore `setseed SEED`, `mc_source`
(the netlist read again) and `op`; the draw at start-up is not used. A seed
gives the same draws in every run (case 4.1 runs seeds 1 and 2 twice, in two
ngspice processes, and compares the rows). `set rndseed` in a `.spiceinit`
would fix only the first read. One thread (`set num_threads=1`); ngspice is
started with `-n`, so no `.spiceinit` reaches the run.

Sizes. 2/1, 10/10 and 20/20 as in the architecture, and 4/20 for long L
(the mirrors and loads). 20 um is the longest L the kit's bins cover
(`lmax` 20.2 um in `nshort_model`, `pshort_model`, `plowvt_model`), so no
row at L = 40 um. At 0.5 uA the large devices are in weak inversion and the
2/1 ones near moderate; with only V_th varied, delta V_GS is delta V_th
(times the lvt factor above) in either.

Samples. 200 seeds instead of the architecture's 30: a sigma from n samples
carries about 1/sqrt(2(n - 1)) of itself in sampling error, 13 % at 30 and
5 % at 200; the fit pools the four sizes (800 samples, about 2.5 %). The run
takes about 28 s (`time bin/oratrim mismatch`, 8 cores, one used).

The fit. A^2 = sum over the device's rows of samples x a^2, over the sum of
samples: the least-squares fit of sigma^2 = A^2/(W L) written per unit area
(each size's residual sigma^2 W L - A^2, weighted by its samples), which is
the pooled estimate over all samples. Not the plain least squares of sigma^2
against 1/(W L): that weighs each size by (1/(W L))^2 and leaves A to the 2/1
row alone. Not the largest a: it picks whichever size's sampling error came
out high (the largest of four estimates sits about one sampling sigma, 5 %,
over them on average: 9.48 for `pfet_01v8` is the 4/20 row's excursion), and
it would move from run to run with the seeds. The pooled A is conservative
where it matters: for the NMOS it carries the card's 1.18 at 2/1, so 4.99
stands over the card's 4.61 to 4.85 at the sizes the design draws (its
matched devices are 40 um2 and up); for the PMOS every size estimates the
same A and the pool is the least noisy estimate. The second simulation at
8/8 (card: 4.72 mV um) lands 0.6 % over the prediction.

The reader (`oratrim::mismatch::table`) fails, naming the file and the line,
on a missing file, header or column, a value that is not a number above 0
(nan included), a short row, a sample count that is not a whole number of 2
or more, an a_mV_um that is not sigma x sqrt(W L), a size given twice, and a
device with fewer than three sizes (`tests/mismatch.test` 2.x). The run fails,
writing no table, when ngspice is missing, exits non-zero or prints an error,
when its log lacks a pair's sample or the counts, when a pair's samples lie
within 1 uV of each other (the kit's mismatch off), or when the deck's own
sigma disagrees with the samples' (3.x, stand-in ngspice).
