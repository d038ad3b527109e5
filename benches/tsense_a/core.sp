* core bench of chip A: PNP group with the resistor arrays, delta V_EB from -40 to 125 C
* Constants of chip A's locked specification: m_r = 1/12, gain 3.
* The log-amp loops are ideal here (in this bench only): the branch nodes X1 and X2
* sit on one bench source at V_bias = VDD/6 (common bias) through 0 V current
* sensors, and a current-controlled source copies each branch current I_k = V_bias/R_k
* into its emitter, as the PMOS mirror will. Both bases sit on V_bias.
* ratio_target is the tool's target for R_1/R_2, (1/m_r)^(1/(1+e0)), the ratio that
* cancels the PNP pair's excess e0 (build/chip_a/sizes.tcl; tests/benches.test holds
* this deck's copy equal to it).

vsupply vdd 0 {vdd}
vbias_src vbias 0 {vdd/6}
vsense1 vbias x1 0
vsense2 vbias x2 0
fmirror1 vdd e1 vsense1 1
fmirror2 vdd e2 vsense2 1
xdut e1 e2 vbias vbias x1 x2 0 core

* A second copy in scaled-bias mode (m_b = 3): branch 1 on V_bias,1 = V_top/3,
* branch 2 on V_bias,2 = V_top; delta V_out against Eq. 7 with these V_bias.
vbias1s_src vbias1s 0 {vdd/18}
vbias2s_src vbias2s 0 {vdd/6}
vsense1s vbias1s x1s 0
vsense2s vbias2s x2s 0
fmirror1s vdd e1s vsense1s 1
fmirror2s vdd e2s vsense2s 1
xdut_scaled e1s e2s vbias1s vbias2s x1s x2s 0 core

* Tight Newton tolerances: the default leaves a sweep point up to about 40 uV short,
* the size of the excess being measured (char/README.md).
.options reltol=1e-8 vntol=1e-11 abstol=1e-17

.control
set num_threads=1
let kq = 8.617333262e-5
let inv_mr = 12
let gain = 3
let ratio_target = 11.62918
dc temp -40 125 5
let dvbe = v(e2) - v(e1)
if length(dvbe) = 34
  let tk = vector(34)*5 + 233.15
  let ratio_all = i(vsense2)/i(vsense1)
  let ratio = ratio_all[13]
  let eq3 = kq*tk*ln(inv_mr)
  let pnp_excess = dvbe/(kq*tk*ln(ratio_all)) - 1
  let tm = mean(tk)
  let dm = mean(dvbe)
  let slope = mean((tk-tm)*(dvbe-dm))/mean((tk-tm)*(tk-tm))
  let dvbe25_mV = dvbe[13]*1000
  let dvbe_slope_uV_per_K = slope*1e6
  let ratio_err_pct = (ratio/ratio_target - 1)*100
  let ratio_vs_inv_mr_pct = (ratio/inv_mr - 1)*100
  let i1_25C_nA = i(vsense1)[13]*1e9
  let excess25_pct = pnp_excess[13]*100
  let excess_err_mV = gain*vecmax(abs(dvbe - eq3))*1000
  let eq7 = v(vbias2s) - v(vbias1s) + kq*tk*ln(3*inv_mr)
  let scaled_err_mV = gain*vecmax(abs(v(e2s) - v(e1s) - eq7))*1000
  echo "ratio = $&ratio"
  echo "ratio_err_pct = $&ratio_err_pct"
  echo "ratio_vs_inv_mr_pct = $&ratio_vs_inv_mr_pct"
  echo "i1_25C_nA = $&i1_25C_nA"
  echo "dvbe25_mV = $&dvbe25_mV"
  echo "dvbe_slope_uV_per_K = $&dvbe_slope_uV_per_K"
  echo "excess25_pct = $&excess25_pct"
  echo "excess_err_mV = $&excess_err_mV"
  echo "scaled_err_mV = $&scaled_err_mV"
else
  echo "core: the temperature sweep has the wrong number of points"
end
.endc
.end
