* opamp_a12_offset bench of chip A: input offset of A1/A2, the mismatch row's figure
* Oratrim architecture, sections 2.3, 2.6 and 5.1. Gain, phase margin and windows are in
* opamp_a12.sp. One copy of the cell, fed with I_b from an ideal bench source at ib_uA:
*   xfol  unity-gain follower, INP at the middle of the required input range, one
*         operating point. offset_mV = V(OUT) - V(INP): the mismatch row takes its sigma
*         over 40 fixed-seed samples.
* The follower's feedback is 1e9 H from OUT to INN: a short at the operating point, so the
* figure is the follower's of opamp_a12.sp, and the deck's operating point check: when
* ngspice finds no operating point and falls back to a transient, the inductor's current
* cannot build up and V(INN) stays away from V(OUT) (with no solution at all both are nan);
* unless V(OUT) - V(INN) is within 1 mV the deck prints no figure (the row fails as "gave
* no value") and an op_check line with the difference.
* Load (stated, "Op-amp sizing from the gm/ID tables", section "Stated loads and ranges"):
* 200 kohm returned to the middle of the input range, and 2 pF to ground.
* Middle of the required input range at the corner, as in opamp_a12.sp: halfway between
* V(E_1) - 20 mV and V(E_2) + 20 mV, V(E_k) = V_bias + V_EB(I_k) with V_bias = VDD/6, from a
* bench-only pair of sky130_fd_pr__pnp_05v5_W3p40L3p40 (4 units a branch) at I_k from ideal
* sources, the sizes dict's currents at 1.8 V times VDD/1.8, at the corner's temperature.
* Constants of chip A: i1_uA and i2_uA from build/chip_a/sizes.tcl, and ib_uA, A1/A2's bias
* current: 0.33 uA, a stand-in until the sizing writes build/chip_a/opamps.tcl
* (tests/benches.test holds them to their sources and to opamp_a12.sp's).

.param vdd = 1.8
.param ib_uA = 0.33
.param i1_uA = 0.1698254
.param i2_uA = 1.976150
.param vdd_sizes = 1.8
.param vbe_margin = 0.02

* Tolerances as in opamp_a12.sp ("Op-amp benches", section "Tolerances").
.options reltol=1e-4 vntol=1e-10 abstol=1e-15

vsupply vdd 0 {vdd}
* the corner's temperature (the sign-off's .temp line), printed as temp_C
btemp temperature 0 v=temper

* the middle of the required input range, from a bench-only PNP pair
vbias_src vbias 0 {vdd/6}
ie1_src 0 e1 {i1_uA*1e-6*vdd/vdd_sizes}
ie2_src 0 e2 {i2_uA*1e-6*vdd/vdd_sizes}
xq1 0 vbias e1 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=4 mult=4
xq2 0 vbias e2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=4 mult=4
bin_lo in_lo 0 v=min(v(e1),v(e2))-vbe_margin
bin_hi in_hi 0 v=max(v(e1),v(e2))+vbe_margin
bin_mid in_mid 0 v=(v(in_lo)+v(in_hi))/2

* xfol: unity-gain follower at the middle of the input range
ib_fol vdd ib_fol {ib_uA*1e-6}
xfol in_mid inn_fol out_fol ib_fol vdd 0 opamp_a12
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
