* nfet_pair_offset: input offset of nfet_01v8 differential pairs nulled by a high-gain loop, tt, 25 C
* The second simulation of the MOS mismatch table (tests/mismatch.test, case mismatch-5.x): the
* same kit mismatch as char/mos_mismatch.sp, measured another way. The test writes its run copy
* with $PDK_ROOT filled in and compares sigma_offset_mV with the table's prediction
* A(nfet_01v8) / sqrt(W L).
*
* Ten copies of one stage, k = 1 to 10, side by side in the netlist. Copy k:
*   xpair_k_p, xpair_k_n  sky130_fd_pr__nfet_01v8, W 8 um, L 8 um (a size not in the table),
*                         sources on tail_k, bulks on 0 (V_SB = V(tail_k), not 0 as in the table)
*   itail_k               ideal tail source of itail = 1 uA: 0.5 uA a side at the null
*   rload_p_k, rload_n_k  ideal loads of rload = 200 kohm from vdd (plain resistors: no mismatch)
*   enull_k               the null loop: V(gate_n_k) = V(gate_cm) + 1e4 (V(drain_n_k) - V(drain_p_k)),
*                         negative feedback through xpair_k_n; with gm R near 3 the loop gain is
*                         about 3e4, so the drains stand equal and so do the two currents.
* offset_k = V(gate_n_k) - V(gate_cm): the input voltage that nulls copy k, delta V_GS of its pair
* at equal currents and equal V_DS. Each copy draws its own devices' mismatch (the kit draws per
* instance), so a seed gives ten samples; seeds 601 to 630 give 300.
* Output: sigma_offset_mV (sample standard deviation, n - 1), mean_offset_mV, samples, the largest
* |V(drain_n_k) - V(drain_p_k)| of any copy and seed (null_err_max_uV) and copy 1's bias at the
* last seed (tail_V, vds_V).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param mc_mm_switch = 1
.temp 25
* Newton tolerances as in char/mos_mismatch.sp
.options reltol=1e-7 vntol=1e-11 abstol=1e-16
.param itail = 1u
.param rload = 200k

vdd_src vdd 0 dc 1.8
vcm_src gate_cm 0 dc 1.0
* copy 1
itail_1 tail_1 0 dc {itail}
rload_p_1 vdd drain_p_1 {rload}
rload_n_1 vdd drain_n_1 {rload}
xpair_1_p drain_p_1 gate_cm tail_1 0 sky130_fd_pr__nfet_01v8 w=8 l=8
xpair_1_n drain_n_1 gate_n_1 tail_1 0 sky130_fd_pr__nfet_01v8 w=8 l=8
enull_1 gate_n_1 gate_cm drain_n_1 drain_p_1 1e4
* copy 2
itail_2 tail_2 0 dc {itail}
rload_p_2 vdd drain_p_2 {rload}
rload_n_2 vdd drain_n_2 {rload}
xpair_2_p drain_p_2 gate_cm tail_2 0 sky130_fd_pr__nfet_01v8 w=8 l=8
xpair_2_n drain_n_2 gate_n_2 tail_2 0 sky130_fd_pr__nfet_01v8 w=8 l=8
enull_2 gate_n_2 gate_cm drain_n_2 drain_p_2 1e4
* copy 3
itail_3 tail_3 0 dc {itail}
rload_p_3 vdd drain_p_3 {rload}
rload_n_3 vdd drain_n_3 {rload}
xpair_3_p drain_p_3 gate_cm tail_3 0 sky130_fd_pr__nfet_01v8 w=8 l=8
xpair_3_n drain_n_3 gate_n_3 tail_3 0 sky130_fd_pr__nfet_01v8 w=8 l=8
enull_3 gate_n_3 gate_cm drain_n_3 drain_p_3 1e4
* copy 4
itail_4 tail_4 0 dc {itail}
rload_p_4 vdd drain_p_4 {rload}
rload_n_4 vdd drain_n_4 {rload}
xpair_4_p drain_p_4 gate_cm tail_4 0 sky130_fd_pr__nfet_01v8 w=8 l=8
xpair_4_n drain_n_4 gate_n_4 tail_4 0 sky130_fd_pr__nfet_01v8 w=8 l=8
enull_4 gate_n_4 gate_cm drain_n_4 drain_p_4 1e4
* copy 5
itail_5 tail_5 0 dc {itail}
rload_p_5 vdd drain_p_5 {rload}
rload_n_5 vdd drain_n_5 {rload}
xpair_5_p drain_p_5 gate_cm tail_5 0 sky130_fd_pr__nfet_01v8 w=8 l=8
xpair_5_n drain_n_5 gate_n_5 tail_5 0 sky130_fd_pr__nfet_01v8 w=8 l=8
enull_5 gate_n_5 gate_cm drain_n_5 drain_p_5 1e4
* copy 6
itail_6 tail_6 0 dc {itail}
rload_p_6 vdd drain_p_6 {rload}
rload_n_6 vdd drain_n_6 {rload}
xpair_6_p drain_p_6 gate_cm tail_6 0 sky130_fd_pr__nfet_01v8 w=8 l=8
xpair_6_n drain_n_6 gate_n_6 tail_6 0 sky130_fd_pr__nfet_01v8 w=8 l=8
enull_6 gate_n_6 gate_cm drain_n_6 drain_p_6 1e4
* copy 7
itail_7 tail_7 0 dc {itail}
rload_p_7 vdd drain_p_7 {rload}
rload_n_7 vdd drain_n_7 {rload}
xpair_7_p drain_p_7 gate_cm tail_7 0 sky130_fd_pr__nfet_01v8 w=8 l=8
xpair_7_n drain_n_7 gate_n_7 tail_7 0 sky130_fd_pr__nfet_01v8 w=8 l=8
enull_7 gate_n_7 gate_cm drain_n_7 drain_p_7 1e4
* copy 8
itail_8 tail_8 0 dc {itail}
rload_p_8 vdd drain_p_8 {rload}
rload_n_8 vdd drain_n_8 {rload}
xpair_8_p drain_p_8 gate_cm tail_8 0 sky130_fd_pr__nfet_01v8 w=8 l=8
xpair_8_n drain_n_8 gate_n_8 tail_8 0 sky130_fd_pr__nfet_01v8 w=8 l=8
enull_8 gate_n_8 gate_cm drain_n_8 drain_p_8 1e4
* copy 9
itail_9 tail_9 0 dc {itail}
rload_p_9 vdd drain_p_9 {rload}
rload_n_9 vdd drain_n_9 {rload}
xpair_9_p drain_p_9 gate_cm tail_9 0 sky130_fd_pr__nfet_01v8 w=8 l=8
xpair_9_n drain_n_9 gate_n_9 tail_9 0 sky130_fd_pr__nfet_01v8 w=8 l=8
enull_9 gate_n_9 gate_cm drain_n_9 drain_p_9 1e4
* copy 10
itail_10 tail_10 0 dc {itail}
rload_p_10 vdd drain_p_10 {rload}
rload_n_10 vdd drain_n_10 {rload}
xpair_10_p drain_p_10 gate_cm tail_10 0 sky130_fd_pr__nfet_01v8 w=8 l=8
xpair_10_n drain_n_10 gate_n_10 tail_10 0 sky130_fd_pr__nfet_01v8 w=8 l=8
enull_10 gate_n_10 gate_cm drain_n_10 drain_p_10 1e4

.control
set num_threads=1
set numdgt=10
set seeds = ( 601 602 603 604 605 606 607 608 609 610 611 612 613 614 615 616 617 618 619 620 621 622 623 624 625 626 627 628 629 630 )
set copies = ( 1 2 3 4 5 6 7 8 9 10 )
* the sums live in a plot of their own; each seed's operating point is a new plot
setplot new
set tally = $curplot
let samples = 0
let sum_mV = 0
let sumsq_mV2 = 0
let null_err_max_uV = 0
foreach s $seeds
  setseed $s
  mc_source
  op
  set run = $curplot
  setplot $tally
  foreach k $copies
    let offset_mV = ({$run}.v(gate_n_{$k}) - {$run}.v(gate_cm)) * 1000
    let null_err_uV = abs({$run}.v(drain_n_{$k}) - {$run}.v(drain_p_{$k})) * 1e6
    let sum_mV = sum_mV + offset_mV
    let sumsq_mV2 = sumsq_mV2 + offset_mV^2
    if null_err_uV > null_err_max_uV
      let null_err_max_uV = null_err_uV
    end
    let samples = samples + 1
  end
  let tail_V = {$run}.v(tail_1)
  let vds_V = {$run}.v(drain_p_1) - {$run}.v(tail_1)
end
let mean_offset_mV = sum_mV / samples
let sigma_offset_mV = sqrt((sumsq_mV2 - samples * mean_offset_mV^2) / (samples - 1))
echo "tail_V = $&tail_V"
echo "vds_V = $&vds_V"
echo "null_err_max_uV = $&null_err_max_uV"
echo "mean_offset_mV = $&mean_offset_mV"
echo "sigma_offset_mV = $&sigma_offset_mV"
echo "samples = $&samples"
.endc
.end
