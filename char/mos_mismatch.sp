* mos_mismatch: sigma of delta V_GS of diode-connected kit MOSFET pairs at 0.5 uA each, tt, 25 C
* Template of `bin/oratrim mismatch` (oratrim::mismatch, `make char`). The tool writes the run
* copy build/mismatch/mos_mismatch.sp from this file: $PDK_ROOT becomes the kit's path, @SEEDS@
* the seed list, @NFET_PAIRS@ and @PFET_PAIRS@ the pairs that the run measures (every pair of
* the table for char/mos_mismatch.csv). Every pair below is in the netlist of every run.
*
* A pair is named DEVICE_wW_lL (W and L in um). Its two sides a and b are one kit device each,
* drain tied to gate on the node gd_PAIR_a (or _b), fed by its own ideal bench source of
* ibias; an NMOS has source and bulk on 0, a PMOS on vdd. delta V_GS = |V_GS,a| - |V_GS,b|.
*
* Mismatch: each kit device is a subcircuit whose .param line draws AGAUSS(0,1,1) for its
* V_th shift (delvto), times sw_mm_vth0_sky130_fd_pr__DEVICE / sqrt(l w mult) times
* MC_MM_SWITCH. Section tt sets MC_MM_SWITCH = 0; the .param line after the .lib below sets it
* to 1 (a later top-level .param wins). ngspice evaluates a subcircuit's .param lines once for
* each instance, so every device draws its own value. The draws happen when the netlist is
* read, so each seed is `setseed SEED` followed by `mc_source` (the netlist read again) and
* one operating point: a seed gives the same draws in every run, on any machine with this
* ngspice and this kit.
*
* Sizes: W/L 2/1, 10/10, 20/20 and 4/20 um; 20 um is the longest L the kit's model bins cover
* (lmax 20.2 um in nshort_model, pshort_model and plowvt_model).
* Output: one line per pair and seed, dvgs_PAIR_seedSEED_mV; after the seeds, per pair
* mean_dvgs_PAIR_mV and sigma_dvgs_PAIR_mV (sample standard deviation, n - 1), then seeds
* and pairs. The tool takes sigma from the per-seed lines and checks it against these.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param mc_mm_switch = 1
.temp 25
* Newton tolerances far below ngspice's defaults, so that no figure rests on where Newton stops
* (the 20/20 pairs' sigma is near 0.25 mV). A scratch run of seeds 1 to 3 with ngspice's
* defaults, and one with all three a hundred times tighter, printed the same 36 figures.
.options reltol=1e-7 vntol=1e-11 abstol=1e-16
.param ibias = 0.5u

vdd_src vdd 0 dc 1.8

* nfet_01v8 pairs
ibias_nfet_01v8_w2_l1_a vdd gd_nfet_01v8_w2_l1_a dc {ibias}
ibias_nfet_01v8_w2_l1_b vdd gd_nfet_01v8_w2_l1_b dc {ibias}
xnfet_01v8_w2_l1_a gd_nfet_01v8_w2_l1_a gd_nfet_01v8_w2_l1_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xnfet_01v8_w2_l1_b gd_nfet_01v8_w2_l1_b gd_nfet_01v8_w2_l1_b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
ibias_nfet_01v8_w10_l10_a vdd gd_nfet_01v8_w10_l10_a dc {ibias}
ibias_nfet_01v8_w10_l10_b vdd gd_nfet_01v8_w10_l10_b dc {ibias}
xnfet_01v8_w10_l10_a gd_nfet_01v8_w10_l10_a gd_nfet_01v8_w10_l10_a 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10
xnfet_01v8_w10_l10_b gd_nfet_01v8_w10_l10_b gd_nfet_01v8_w10_l10_b 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10
ibias_nfet_01v8_w20_l20_a vdd gd_nfet_01v8_w20_l20_a dc {ibias}
ibias_nfet_01v8_w20_l20_b vdd gd_nfet_01v8_w20_l20_b dc {ibias}
xnfet_01v8_w20_l20_a gd_nfet_01v8_w20_l20_a gd_nfet_01v8_w20_l20_a 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20
xnfet_01v8_w20_l20_b gd_nfet_01v8_w20_l20_b gd_nfet_01v8_w20_l20_b 0 0 sky130_fd_pr__nfet_01v8 w=20 l=20
ibias_nfet_01v8_w4_l20_a vdd gd_nfet_01v8_w4_l20_a dc {ibias}
ibias_nfet_01v8_w4_l20_b vdd gd_nfet_01v8_w4_l20_b dc {ibias}
xnfet_01v8_w4_l20_a gd_nfet_01v8_w4_l20_a gd_nfet_01v8_w4_l20_a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20
xnfet_01v8_w4_l20_b gd_nfet_01v8_w4_l20_b gd_nfet_01v8_w4_l20_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20

* pfet_01v8 pairs
ibias_pfet_01v8_w2_l1_a gd_pfet_01v8_w2_l1_a 0 dc {ibias}
ibias_pfet_01v8_w2_l1_b gd_pfet_01v8_w2_l1_b 0 dc {ibias}
xpfet_01v8_w2_l1_a gd_pfet_01v8_w2_l1_a gd_pfet_01v8_w2_l1_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
xpfet_01v8_w2_l1_b gd_pfet_01v8_w2_l1_b gd_pfet_01v8_w2_l1_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1
ibias_pfet_01v8_w10_l10_a gd_pfet_01v8_w10_l10_a 0 dc {ibias}
ibias_pfet_01v8_w10_l10_b gd_pfet_01v8_w10_l10_b 0 dc {ibias}
xpfet_01v8_w10_l10_a gd_pfet_01v8_w10_l10_a gd_pfet_01v8_w10_l10_a vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10
xpfet_01v8_w10_l10_b gd_pfet_01v8_w10_l10_b gd_pfet_01v8_w10_l10_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10
ibias_pfet_01v8_w20_l20_a gd_pfet_01v8_w20_l20_a 0 dc {ibias}
ibias_pfet_01v8_w20_l20_b gd_pfet_01v8_w20_l20_b 0 dc {ibias}
xpfet_01v8_w20_l20_a gd_pfet_01v8_w20_l20_a gd_pfet_01v8_w20_l20_a vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20
xpfet_01v8_w20_l20_b gd_pfet_01v8_w20_l20_b gd_pfet_01v8_w20_l20_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=20
ibias_pfet_01v8_w4_l20_a gd_pfet_01v8_w4_l20_a 0 dc {ibias}
ibias_pfet_01v8_w4_l20_b gd_pfet_01v8_w4_l20_b 0 dc {ibias}
xpfet_01v8_w4_l20_a gd_pfet_01v8_w4_l20_a gd_pfet_01v8_w4_l20_a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20
xpfet_01v8_w4_l20_b gd_pfet_01v8_w4_l20_b gd_pfet_01v8_w4_l20_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=20

* pfet_01v8_lvt pairs
ibias_pfet_01v8_lvt_w2_l1_a gd_pfet_01v8_lvt_w2_l1_a 0 dc {ibias}
ibias_pfet_01v8_lvt_w2_l1_b gd_pfet_01v8_lvt_w2_l1_b 0 dc {ibias}
xpfet_01v8_lvt_w2_l1_a gd_pfet_01v8_lvt_w2_l1_a gd_pfet_01v8_lvt_w2_l1_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xpfet_01v8_lvt_w2_l1_b gd_pfet_01v8_lvt_w2_l1_b gd_pfet_01v8_lvt_w2_l1_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
ibias_pfet_01v8_lvt_w10_l10_a gd_pfet_01v8_lvt_w10_l10_a 0 dc {ibias}
ibias_pfet_01v8_lvt_w10_l10_b gd_pfet_01v8_lvt_w10_l10_b 0 dc {ibias}
xpfet_01v8_lvt_w10_l10_a gd_pfet_01v8_lvt_w10_l10_a gd_pfet_01v8_lvt_w10_l10_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10
xpfet_01v8_lvt_w10_l10_b gd_pfet_01v8_lvt_w10_l10_b gd_pfet_01v8_lvt_w10_l10_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10
ibias_pfet_01v8_lvt_w20_l20_a gd_pfet_01v8_lvt_w20_l20_a 0 dc {ibias}
ibias_pfet_01v8_lvt_w20_l20_b gd_pfet_01v8_lvt_w20_l20_b 0 dc {ibias}
xpfet_01v8_lvt_w20_l20_a gd_pfet_01v8_lvt_w20_l20_a gd_pfet_01v8_lvt_w20_l20_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20
xpfet_01v8_lvt_w20_l20_b gd_pfet_01v8_lvt_w20_l20_b gd_pfet_01v8_lvt_w20_l20_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=20
ibias_pfet_01v8_lvt_w4_l20_a gd_pfet_01v8_lvt_w4_l20_a 0 dc {ibias}
ibias_pfet_01v8_lvt_w4_l20_b gd_pfet_01v8_lvt_w4_l20_b 0 dc {ibias}
xpfet_01v8_lvt_w4_l20_a gd_pfet_01v8_lvt_w4_l20_a gd_pfet_01v8_lvt_w4_l20_a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20
xpfet_01v8_lvt_w4_l20_b gd_pfet_01v8_lvt_w4_l20_b gd_pfet_01v8_lvt_w4_l20_b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=20

.control
set num_threads=1
set numdgt=10
set seeds = ( @SEEDS@ )
set nfet_pairs = ( @NFET_PAIRS@ )
set pfet_pairs = ( @PFET_PAIRS@ )
set pairs = ( $nfet_pairs $pfet_pairs )
* the sums live in a plot of their own; each seed's operating point is a new plot
setplot new
set tally = $curplot
let seeds = 0
let pairs = 0
foreach p $pairs
  let sum_{$p}_mV = 0
  let sumsq_{$p}_mV2 = 0
  let pairs = pairs + 1
end
foreach s $seeds
  setseed $s
  mc_source
  op
  set run = $curplot
  setplot $tally
  foreach p $nfet_pairs
    let dvgs_mV = ({$run}.v(gd_{$p}_a) - {$run}.v(gd_{$p}_b)) * 1000
    let sum_{$p}_mV = sum_{$p}_mV + dvgs_mV
    let sumsq_{$p}_mV2 = sumsq_{$p}_mV2 + dvgs_mV^2
    echo "dvgs_{$p}_seed{$s}_mV = $&dvgs_mV"
  end
  foreach p $pfet_pairs
    let dvgs_mV = ({$run}.v(gd_{$p}_b) - {$run}.v(gd_{$p}_a)) * 1000
    let sum_{$p}_mV = sum_{$p}_mV + dvgs_mV
    let sumsq_{$p}_mV2 = sumsq_{$p}_mV2 + dvgs_mV^2
    echo "dvgs_{$p}_seed{$s}_mV = $&dvgs_mV"
  end
  let seeds = seeds + 1
end
foreach p $pairs
  let mean_mV = sum_{$p}_mV / seeds
  let sigma_mV = sqrt((sumsq_{$p}_mV2 - seeds * mean_mV^2) / (seeds - 1))
  echo "mean_dvgs_{$p}_mV = $&mean_mV"
  echo "sigma_dvgs_{$p}_mV = $&sigma_mV"
end
echo "seeds = $&seeds"
echo "pairs = $&pairs"
.endc
.end
