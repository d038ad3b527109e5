* opamp_a3_offset bench of chip A: input offset of A3, the mismatch row's figure
* Oratrim architecture, sections 2.3, 2.6 and 5.1. Gain, phase margin and windows are in
* opamp_a3.sp. One copy of the cell, fed with I_b from an ideal bench source at ib_uA:
*   xfol  unity-gain follower, INP at the middle of the required input range (0.35 to
*         0.60 V, stated), one operating point. offset_mV = V(OUT) - V(INP): the mismatch
*         row takes its sigma over 40 fixed-seed samples.
* The follower's feedback is 1e9 H from OUT to INN: a short at the operating point, so the
* figure is the follower's of opamp_a3.sp, and the deck's operating point check: when
* ngspice finds no operating point and falls back to a transient, the inductor's current
* cannot build up and V(INN) stays away from V(OUT) (with no solution at all both are nan);
* unless V(OUT) - V(INN) is within 1 mV the deck prints no figure (the row fails as "gave
* no value") and an op_check line with the difference.
* Load (stated, "Op-amp sizing from the gm/ID tables", section "Stated loads and ranges"):
* 200 kohm returned to the middle of the input range, and 2 pF to ground.
* Constant of chip A: ib_uA, A3's bias current: 0.56 uA, a stand-in until the sizing writes
* build/chip_a/opamps.tcl (tests/benches.test holds it equal to a3_ib_uA there, and to
* opamp_a3.sp's).

.param vdd = 1.8
.param ib_uA = 0.15
.param in_lo_stated = 0.35
.param in_hi_stated = 0.60

* Tolerances as in opamp_a3.sp ("Op-amp benches", section "Tolerances").
.options reltol=1e-4 vntol=1e-10 abstol=1e-15

vsupply vdd 0 {vdd}
* the corner's temperature (the sign-off's .temp line), printed as temp_C
btemp temperature 0 v=temper

* the middle of the required input range
bin_mid in_mid 0 v={(in_lo_stated+in_hi_stated)/2}

* xfol: unity-gain follower at the middle of the input range
ib_fol vdd ib_fol {ib_uA*1e-6}
xfol in_mid inn_fol out_fol ib_fol vdd 0 opamp_a3
lfb_fol out_fol inn_fol 1e9
rload_fol out_fol in_mid 200k
cload_fol out_fol 0 2p

.control
set num_threads=1
op
let loop_err_mV = (v(out_fol) - v(inn_fol))*1000
if abs(loop_err_mV) <= 1
  let temp_C = v(temperature)
  let in_mid_V = v(in_mid)
  let idd_uA = -i(vsupply)*1e6
  let offset_mV = (v(out_fol) - v(in_mid))*1000
  echo "temp_C = $&temp_C"
  echo "in_mid_V = $&in_mid_V"
  echo "idd_uA = $&idd_uA"
  echo "offset_mV = $&offset_mV"
else
  echo "op_check: FAILED, xfol V(OUT) - V(INN) is $&loop_err_mV mV, not within 1 mV: no operating point (a transient fallback or none); no figures printed"
end
.endc
.end
