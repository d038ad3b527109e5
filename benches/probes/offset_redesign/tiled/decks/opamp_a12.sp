* opamp_a12 bench of chip A: loaded open-loop gain, phase margin and windows of A1/A2
* Oratrim architecture, sections 2.3 and 5.1. The offset and its mismatch row are in
* opamp_a12_offset.sp. Three copies of the cell, each fed with I_b from its own ideal bench
* source at ib_uA:
*   xdut  open loop: INP at the middle of the required input range with a 1 V AC stimulus;
*         a servo (1e9 H from OUT to INN, 1 F from INN to ground) closes the loop for the
*         operating point and opens it for .ac. gain_dB at 0.1 Hz, pm_deg at unity gain.
*   xfol  unity-gain follower (OUT on INN), INP swept across the required input range.
*         in_err_mV = the largest change (max - min) of its offset V(OUT) - V(INP) across the
*         range: the input window. It stays small while the input pair, its tail and the fold
*         keep their gain, and jumps once a device leaves saturation at an edge.
*   xcl   closed loop of bench resistors (10 Mohm from OUT to INN, 10 Mohm from INN to a
*         drive source), INP at the middle of the input range; the drive sets
*         OUT = 2 V(INP) - V(drive) across the required output range. out_err_mV = the
*         largest change of the input error V(INP) - V(INN) across that range (max - min):
*         the output window. Across an output span S it is S / A for an average gain A.
* A window is covered when the loop still has high gain across it: the rows hold in_err_mV
* and out_err_mV under 1/1000 of the range's span, an average gain (for the input window
* 1/(1/A + 1/CMRR)) of 60 dB, 20 dB under the gain row, so that the gain may fall toward
* an edge but not collapse there ("Op-amp benches", rows).
* Operating point check: in a true operating point the servo's inductor is a short, so
* V(OUT) = V(INN) of xdut. When ngspice finds no operating point and falls back to a
* transient, the 1e9 H / 1 F servo cannot settle and the two differ (with no solution at
* all they are nan). Unless they agree within 1 mV after op, the deck prints no figure;
* unless they agree within 1 mV at every point of the dc sweep (where a point may fall back
* alone), it prints no window figure. Either way the rows fail as "gave no value" and an
* op_check line gives the difference.
* Load of every copy (stated, "Op-amp sizing from the gm/ID tables", section "Stated loads
* and ranges"): 200 kohm returned to the middle of the input range, and 2 pF to ground.
* Required ranges at the corner (oratrim::opamp::required, common bias):
*   input  V(E_1) - 20 mV to V(E_2) + 20 mV, V(E_k) = V_bias + V_EB(I_k) with V_bias = VDD/6,
*          from a bench-only pair of sky130_fd_pr__pnp_05v5_W3p40L3p40 (4 units a branch, as
*          drawn) at I_k from ideal sources, at the corner's temperature (the sign-off's .temp);
*          I_k = V_bias/R_k, i.e. the sizes dict's currents at 1.8 V times VDD/1.8. The 20 mV
*          is the sizing's margin for what these fixed currents leave out (resistor corner, TC).
*   output 0.45 to 1.45 V (stated).
* Constants of chip A: i1_uA and i2_uA from build/chip_a/sizes.tcl, and ib_uA, A1/A2's bias
* current: 0.33 uA, a stand-in until the sizing writes build/chip_a/opamps.tcl
* (tests/benches.test holds i1_uA and i2_uA equal to the sizes dict's and ib_uA to a12_ib_uA).

.param vdd = 1.8
.param ib_uA = 0.33
.param i1_uA = 0.1698254
.param i2_uA = 1.976150
.param vdd_sizes = 1.8
.param vbe_margin = 0.02
.param out_lo_stated = 0.45
.param out_hi_stated = 1.45

* Tolerances: reltol 1e-4, the loosest that keeps the window figures (differences of a few
* uV) resolved; 1e-7 loses the operating point at ss_cold ("Op-amp benches", section
* "Tolerances").
.options reltol=1e-4 vntol=1e-10 abstol=1e-15

vsupply vdd 0 {vdd}
* the corner's temperature (the sign-off's .temp line), printed as temp_C
btemp temperature 0 v=temper

* the required ranges: inputs from a bench-only PNP pair, outputs stated
vbias_src vbias 0 {vdd/6}
ie1_src 0 e1 {i1_uA*1e-6*vdd/vdd_sizes}
ie2_src 0 e2 {i2_uA*1e-6*vdd/vdd_sizes}
xq1 0 vbias e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=4 mult=4
xq2 0 vbias e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=4 mult=4
bin_lo in_lo 0 v=min(v(e1),v(e2))-vbe_margin
bin_hi in_hi 0 v=max(v(e1),v(e2))+vbe_margin
bin_mid in_mid 0 v=(v(in_lo)+v(in_hi))/2
bout_lo out_lo 0 v={out_lo_stated}
bout_hi out_hi 0 v={out_hi_stated}

* sweep fraction: 0 at the low edge, 1 at the high edge (0.5 for the operating point)
vfrac frac 0 dc 0.5
bin_sweep in_sweep 0 v=v(in_lo)+v(frac)*(v(in_hi)-v(in_lo))
bout_target out_target 0 v=v(out_lo)+v(frac)*(v(out_hi)-v(out_lo))

* xdut: open loop at the middle of the input range
vsupply_dut vdd_dut 0 {vdd}
ib_dut vdd_dut ib_dut {ib_uA*1e-6}
vac_dut inp_dut in_mid dc 0 ac 1
xdut inp_dut inn_dut out_dut ib_dut vdd_dut 0 opamp_a12
lservo out_dut inn_dut 1e9
cservo inn_dut 0 1
rload_dut out_dut in_mid 200k
cload_dut out_dut 0 2p

* xfol: unity-gain follower across the input range
ib_fol vdd ib_fol {ib_uA*1e-6}
xfol in_sweep out_fol out_fol ib_fol vdd 0 opamp_a12
rload_fol out_fol in_mid 200k
cload_fol out_fol 0 2p

* xcl: closed loop of bench resistors across the output range
ib_cl vdd ib_cl {ib_uA*1e-6}
bdrive_cl drive_cl 0 v=2*v(in_mid)-v(out_target)
rfb_cl out_cl inn_cl 10meg
rin_cl drive_cl inn_cl 10meg
xcl in_mid inn_cl out_cl ib_cl vdd 0 opamp_a12
rload_cl out_cl in_mid 200k
cload_cl out_cl 0 2p

.control
set num_threads=1
op
let servo_err_mV = (v(out_dut) - v(inn_dut))*1000
if abs(servo_err_mV) <= 1
  let temp_C = v(temperature)
  let in_lo_V = v(in_lo)
  let in_hi_V = v(in_hi)
  let in_mid_V = v(in_mid)
  let out_lo_V = v(out_lo)
  let out_hi_V = v(out_hi)
  let idd_uA = -i(vsupply_dut)*1e6
  echo "temp_C = $&temp_C"
  echo "in_lo_V = $&in_lo_V"
  echo "in_hi_V = $&in_hi_V"
  echo "in_mid_V = $&in_mid_V"
  echo "out_lo_V = $&out_lo_V"
  echo "out_hi_V = $&out_hi_V"
  echo "idd_uA = $&idd_uA"
  ac dec 20 0.01 1e9
  let gain_all_dB = vdb(out_dut)
  let phase_all_deg = 180*cph(out_dut)/pi
  meas ac gain_dB find gain_all_dB at=0.1
  meas ac ugf_Hz when gain_all_dB=0
  meas ac phase_ugf_deg find phase_all_deg at=ugf_Hz
  let pm_deg = 180 + phase_ugf_deg
  echo "pm_deg = $&pm_deg"
  dc vfrac 0 1 0.05
  let servo_dc_err_mV = vecmax(abs(v(out_dut) - v(inn_dut)))*1000
  if servo_dc_err_mV <= 1
    let follower_err = v(out_fol) - v(in_sweep)
    let in_err_mV = (vecmax(follower_err) - vecmin(follower_err))*1000
    let input_err = v(in_mid) - v(inn_cl)
    let out_err_mV = (vecmax(input_err) - vecmin(input_err))*1000
    let out_reached_lo_V = v(out_cl)[0]
    let out_reached_hi_V = v(out_cl)[20]
    echo "in_err_mV = $&in_err_mV"
    echo "out_err_mV = $&out_err_mV"
    echo "out_reached_lo_V = $&out_reached_lo_V"
    echo "out_reached_hi_V = $&out_reached_hi_V"
  else
    echo "op_check: FAILED, in the dc sweep xdut V(OUT) - V(INN) reaches $&servo_dc_err_mV mV, not within 1 mV: a sweep point has no operating point (a transient fallback or none); no window figures printed"
  end
else
  echo "op_check: FAILED, xdut V(OUT) - V(INN) is $&servo_err_mV mV, not within 1 mV: no operating point (a transient fallback or none); no figures printed"
end
.endc
.end
