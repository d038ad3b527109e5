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
