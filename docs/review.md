# Review table

The design review of the plan (findings DR-1 to DR-12) and the cases of a second
review of the plan (R2-1 to R2-4), each with the test or run that covers it and
its state on this commit. "Pending" names the row of `signoff/pending` that holds
it open. Project-own rows are listed at the end with their state (binding or
stretch) and best figure.

## Design review of the plan

| id | finding (short) | covered by | state |
|---|---|---|---|
| DR-1 | single-stage OTAs loaded by the gain string give an open-loop gain near 8 | loaded open-loop-gain row (>= 80 dB) of each op-amp sub-block (build-order step 3) | not built: pending `oratrim:block:opamps`, `oratrim:tool:opamp_sizing` |
| DR-2 | log-amp loop has two high-impedance poles; single-stage op-amp lacks gate swing at ff_hot/fs_hot | log_amp loop step-response and phase-margin bench (step 4) | not built: pending `oratrim:block:log_amp_pair` |
| DR-3 | pfet_01v8 has no headroom at 1.62 V, -40 C | gm/ID tables at three corners; sizing window tests; window rows at ss_cold/sf_cold (step 3) | not built: pending `oratrim:tool:gmid_tables`, `oratrim:tool:opamp_sizing` |
| DR-4 | dev_eq10's target came from the spec dict | `tests/benches.test`: each chip's core bench carries the gain and m_r of its locked limits file; a bench at m_r = 1/8 and a swapped bench are caught | covered for the core benches; the tsweep benches come with the whole sensor (pending `tsense_a:spec:*`) |
| DR-5 | trim4 has no leaves for fuse, R_ref, read sources | trim4 signoff run (step 10) | not built: pending `oratrim:cell:fuse_link`, `oratrim:cell:ref_finger`, `oratrim:cell:fet_unit` |
| DR-6 | a fault aimed at a pending row can't land | `no_guard_ring` aims at the own check `make check-guard`, which passes on the built group; signoff's faults check on every run | covered for no_guard_ring; other faults not built (pending `oratrim:fault:*`) |
| DR-7 | power-down leakage of own logic at ff, 125 C | pd bench with each sub-block's share (step 6) | not built: pending `oratrim:block:control_logic`, `tsense_*:spec:idd_pd` |
| DR-8 | ngspice applies no TC to res_xhigh_po | hand comparison at 125 C in the tool's tests (step 2) | not built: pending `oratrim:block:res_arrays` |
| DR-9 | a dead block passes the startup bench | startup compares with the operating point and with Eq. 10 (see R2-4); fault bias_off (step 7) | not built: pending `tsense_*:spec:startup`, `oratrim:fault:bias_off` |
| DR-10 | chip B's Monte Carlo misses at the planned resistor area | predicted sigma per budget line from `oratrim::size` (step 2); mc_sigma row | not built: pending `oratrim:block:res_arrays`, `tsense_*:spec:mc_sigma` |
| DR-11 | CI can't end within 60 minutes on 2 cores | timed signoff runs in the README | see the README's timing table |
| DR-12 | work items far above three hours | issue sizes (build order of eleven steps) | in force |

## Second review of the plan

| id | case (short) | what was run | state |
|---|---|---|---|
| R2-1 | chip B with intact fuses decodes code 00 to gain 3, not its specified gain 5 | `tests/equations.test`: the trim code decodes 00 and 11 to the chip's default gain from its spec dict, 01 to 1 and 10 to the other gain | fixed in the tool's decode (`oratrim::equations::decode_gain`); the drawn decode comes with the control logic (pending `oratrim:block:control_logic`, `oratrim:tool:trim_sizing`) |
| R2-2 | correcting the PNP excess in R3/R2 cuts the scaled-mode bias term by e (about 7.8 mV at m_b = 3) | arithmetic only: 3 x 2 x 0.1 V x 1.3 % = 7.8 mV, against the 3 mV limit of scaled_dev_eq9 | held: the rule for the excess correction is written below; not built (pending `oratrim:tool:pnp_excess`, `oratrim:stretch:scaled_bias`) |
| R2-3 | the instrumentation amplifier's windows leave out scaled-bias mode | the same probe with V_top = 0.27 V (1.62 V) at tt, ss and ff: A1's input V(E_1) at 125 C is 0.419 V at m_b = 3 and 0.386 V at m_b = 4 (lower than the case's 0.50 and 0.47 V, since this design's branch 1 runs at 0.15 uA / m_b); 0.80 V and 0.77 V at -40 C | held: the rule for the op-amp windows is written below; not built (pending `oratrim:tool:opamp_sizing`, `oratrim:block:inst_amp`) |
| R2-4 | the startup bench can pass a block that never starts, when its operating point is dead too | reasoning on the bench as planned (architecture section 5.1) | held: the rule for the startup bench is written below; not built (pending `tsense_*:spec:startup`, `oratrim:fault:bias_off`) |

Rules taken into the plan of the parts not built yet:

- Excess correction (R2-2): the excess e belongs to the V_T ln term only, so it
  is not corrected in R3/R2. The correction goes where it scales the V_T ln term
  alone: the branch-current ratio (R_1/R_2 = (1/m_r)^(1/(1+e)), about 11.6 for
  chip A and 15.4 for chip B) or an equivalent, and R3/R2 stays 1. Step 2 checks
  both bias modes against Eqs. 9 and 10 before the arrays are fixed. With one unit
  size and equal voltage per unit a non-integer ratio costs many parallel strings
  (58/5 for 11.6), so step 2 weighs that against a ratio from series and parallel
  counts with a trimmed unit; the choice and its residual go in this table.
- Op-amp windows (R2-3): the input common-mode and output windows of A1, A2 and A3
  are checked at every m_b setting (1 to 4) as well as common bias, at ss_cold,
  sf_cold and ff_hot; A1/A2 need an input stage that works from about 0.38 V
  (the probe's 0.386 V at m_b = 4, 1.62 V, 125 C) to about 1.12 V
  (complementary pairs, or a PMOS pair), and A3 is sized for the scaled V_det
  (up to about 1.03 V at 1.98 V).
- Startup (R2-4): the startup bench prints t_settle_us only if the transient's
  final V_det is within 1 mV of the same netlist's operating point and within
  3 mV of the locked Eq. 10 value at the corner's temperature; otherwise it prints
  no value and the row fails.

## Project-own rows

| configuration | row | figure | limit | why the limit | state | worst figure (corner) |
|---|---|---|---|---|---|---|
| tsense_a | core_excess_err | core.excess_err_mV | <= 0.4 mV | budget line "PNP pair excess (after correction)" of architecture section 2.6 | binding, met | 0.170 mV (ff_hot) |
| tsense_a | core_dvbe_sigma | sigma of core.dvbe25_mV, 40 samples | <= 0.167 mV | 0.5 mV output line for PNP I_S mismatch (2.6), over gain 3 | binding, met | 0.073 mV (sf_cold) |
| tsense_b | core_excess_err | core.excess_err_mV | <= 0.4 mV | as chip A, at gain 5 | binding, met | 0.329 mV (ff_hot) |
| tsense_b | core_dvbe_sigma | sigma of core.dvbe25_mV, 40 samples | <= 0.100 mV | 0.5 mV output line over gain 5 | binding, met | 0.073 mV (sf_cold) |

Figures from `signoff sim signoff/tsense_X.toml core --corner C` on the extracted
PNP groups of commit 15a2a08 (2026-12-24), with the e0 of each bench.

Both core rows sit on the `pnp_group` sub-block: bench current sources at the
chip's I_1 = 0.15 uA and I_2 = I_1/m_r, both bases on V_bias = VDD/6, `.dc temp`
-40 to 125 C. The excess row takes the excess e(T) over V_T ln(1/m_r) that is
left after dividing delta V_EB by (1 + e0), where e0 is the fixed correction the
chip will carry (the midrange of e(T) of the extracted group at tt: 1.283 % for
chip A, 1.278 % for chip B), and scales it by the chip's gain: it is the
output-referred error the PNP pair leaves at every temperature and corner. Its
0.4 mV limit is the budget line of architecture section 2.6. The uncorrected
excess at the corners spans 1.19 % (ff_hot, sf_cold) to 1.39 % (ss_cold, -40 C)
for chip A, which is why e0 is one number per chip and the row is run at every
corner. The choice of four PNP units per branch (low-branch density near
0.04 uA per unit) came from probe decks of the pair at tt: the point excess at
-40/25/125 C was 1.14/1.16/1.29 % with two units and 1.30/1.23/1.30 % with four,
at 0.15 uA and 1.8 uA; the flatter curve leaves less after a fixed correction.

The mismatch row's limit is the PNP I_S line of the 2.6 budget (0.5 mV at the
output) divided by the chip's gain. The model's 0.22 % per 3.40 um unit with
four units per branch predicts 25.7 mV x 0.22 % x sqrt(1/4 + 1/4) = 0.040 mV at
25 C; the 40-sample run at tt gives 0.048 mV for either chip. That is the same
order, well inside a factor of 2: the hand figure leaves out the model's other
mismatch terms, and a 40-sample sigma is itself uncertain by about 11 %.
