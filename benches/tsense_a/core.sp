* core bench of chip A: PNP group at the branch currents, delta V_EB from -40 to 125 C
* Constants of chip A's locked specification: m_r = 1/12, gain 3.
* Bench current sources (ideal, in this bench only) at the chip's I_1 = 0.15 uA and
* I_2 = I_1/m_r = 1.8 uA; both bases on one bench source at V_bias = VDD/6 (common bias).
* e0 is the excess over V_T ln(1/m_r) that the gain correction will carry for this chip:
* the midrange of the point excess of the extracted group at tt, -40 to 125 C
* (signoff sim signoff/tsense_a.toml core --corner tt, with e0 = 0: 1.259 to 1.307 %).
.param i_low = 0.15u i_high = 1.8u

vsupply vdd 0 {vdd}
vbias_src vbias 0 {vdd/6}
ibranch1 vdd e1 {i_low}
ibranch2 vdd e2 {i_high}
xdut e1 e2 vbias vbias 0 pnp_group

.control
set num_threads=1
let kq = 8.617333262e-5
let ln_inv_mr = ln(12)
let gain = 3
let e0 = 0.01283
dc temp -40 125 5
let dvbe = v(e2) - v(e1)
if length(dvbe) = 34
  let tk = vector(34)*5 + 233.15
  let vt_ln = kq * tk * ln_inv_mr
  let excess = dvbe/vt_ln - 1
  let tm = mean(tk)
  let dm = mean(dvbe)
  let slope = mean((tk-tm)*(dvbe-dm))/mean((tk-tm)*(tk-tm))
  let dvbe25_mV = dvbe[13]*1000
  let dvbe_slope_uV_per_K = slope*1e6
  let excess_pct = (slope/(kq*ln_inv_mr) - 1)*100
  let excess_cold_pct = excess[0]*100
  let excess25_pct = excess[13]*100
  let excess_hot_pct = excess[33]*100
  let excess_spread_pct = (vecmax(excess) - vecmin(excess))*100
  let err = gain*(dvbe/(1 + e0) - vt_ln)
  let excess_err_mV = vecmax(abs(err))*1000
  echo "dvbe25_mV = $&dvbe25_mV"
  echo "dvbe_slope_uV_per_K = $&dvbe_slope_uV_per_K"
  echo "excess_pct = $&excess_pct"
  echo "excess_cold_pct = $&excess_cold_pct"
  echo "excess25_pct = $&excess25_pct"
  echo "excess_hot_pct = $&excess_hot_pct"
  echo "excess_spread_pct = $&excess_spread_pct"
  echo "excess_err_mV = $&excess_err_mV"
else
  echo "core: the temperature sweep has the wrong number of points"
end
.endc
.end
