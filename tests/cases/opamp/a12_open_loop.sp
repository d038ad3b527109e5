* a12 open loop: a sized A1/A2 op-amp as a plain schematic of kit devices, tt, loaded, .ac gain
* Template of tests/opamp.test (second source of the loaded open-loop gain that oratrim::opamp
* predicts). The test fills each name between at signs: the kit's model library, the counts
* (W = 2 um x count: input pair and loads K units per side, tail 2 K units, second stage M units,
* Miller capacitor C mim_cap units written as C lines), the bias current and the input common mode.
* Ideal elements are bench parts only: the bias current source, the supply, the input common-mode
* source, and the servo (a large inductor from the output to the inverting input and a large
* capacitor from that input to ground) that sets the DC operating point with the loop closed and
* opens it for the .ac sweep. The stated load is 200 kohm, returned to the common-mode voltage so
* that it draws no DC current, in parallel with 2 pF to ground.
.lib @LIB@ tt
.temp 27
.option gmin=1e-15

vdd_src vdd 0 dc 1.8
ibias_src vdd bias dc @IB_A@
vcm_src inp 0 dc @VCM_V@ ac 1
vref_src load_ref 0 dc @VCM_V@

* bias diode (one tail unit) and tail (2 K units)
xbias bias bias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
xtail tail bias 0 0 sky130_fd_pr__nfet_01v8 w=@W_TAIL@ l=2
* input pair: the diode side takes the inverting input
xin_neg stage1_diode inn tail 0 sky130_fd_pr__nfet_01v8 w=@W_HALF@ l=1
xin_pos stage1_out inp tail 0 sky130_fd_pr__nfet_01v8 w=@W_HALF@ l=1
* mirror load
xload_diode stage1_diode stage1_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=@W_HALF@ l=2
xload_out stage1_out stage1_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=@W_HALF@ l=2
* second stage: lvt PMOS common source and its NMOS current source
xcs out stage1_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=@W_OUT@ l=1
xcur out bias 0 0 sky130_fd_pr__nfet_01v8 w=@W_OUT@ l=1
* Miller capacitor
@CC_LINES@
* stated load
rload out load_ref 200k
cload out 0 2p
* servo
lservo out inn 1e9
cservo inn 0 1

.control
set num_threads=1
op
let vout_V = v(out)
let vstage1_V = v(stage1_out)
let vgs_in_V = v(inp) - v(tail)
let vgs_bias_V = v(bias)
echo "vout_V = $&vout_V"
echo "vgs_in_V = $&vgs_in_V"
echo "vgs_bias_V = $&vgs_bias_V"
echo "vstage1_V = $&vstage1_V"
ac dec 20 0.01 1e9
let gain_dB = vdb(out)
meas ac gain_lf_dB find gain_dB at=0.1
meas ac ugf_Hz when gain_dB=0
let phase_deg = 180 * cph(out) / pi
meas ac phase_ugf_deg find phase_deg when gain_dB=0
let pm_deg = 180 + phase_ugf_deg
echo "gain_lf_dB = $&gain_lf_dB"
echo "ugf_Hz = $&ugf_Hz"
echo "pm_deg = $&pm_deg"
.endc
.end
