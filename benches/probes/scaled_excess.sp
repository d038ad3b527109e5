* probe: where to correct the PNP excess, scaled-bias mode m_b = 3 against Eq. 9 (chip A, tt, 1.8 V)
* A study deck for the second review's cases R2-2 and R2-3, not a sign-off bench: the
* op-amps and resistors are ideal here (branch currents from fixed sources at
* V_bias,k / R_k), the PNPs are the kit's 3.40 um devices, 4 per branch as drawn.
* Chip A: R_1 = 2 Mohm, m_r = 1/12, gain 3, V_top = VDD/6 = 0.3 V, V_bias,1 = V_top/m_b.
* e0 = 0.01283 is chip A's excess from the core bench (benches/tsense_a/core.sp).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param r1 = 2meg vtop = 0.3 mb = 3 e0 = 0.01283
* ratio correction: R_1/R_2 = 12^(1/(1+e0)) in place of 12
.param ratio_fix = {12**(1/(1+e0))}

* (a) R3/R2 = 1/(1+e0), R_1/R_2 = 12: scaled mode
vb1a vb1a 0 {vtop/mb}
vb2a vb2a 0 {vtop}
i1a 0 e1a {vtop/mb/r1}
i2a 0 e2a {vtop*12/r1}
* (b) R3/R2 = 1, R_1/R_2 = 12^(1/(1+e0)): scaled mode
vb1b vb1b 0 {vtop/mb}
vb2b vb2b 0 {vtop}
i1b 0 e1b {vtop/mb/r1}
i2b 0 e2b {vtop*ratio_fix/r1}
* (c) R3/R2 = 1, R_1/R_2 = 12^(1/(1+e0)): common mode
vbc vbc 0 {vtop}
i1c 0 e1c {vtop/r1}
i2c 0 e2c {vtop*ratio_fix/r1}
x1a_1 0 vb1a e1a sky130_fd_pr__pnp_05v5_W3p40L3p40
x1a_2 0 vb1a e1a sky130_fd_pr__pnp_05v5_W3p40L3p40
x1a_3 0 vb1a e1a sky130_fd_pr__pnp_05v5_W3p40L3p40
x1a_4 0 vb1a e1a sky130_fd_pr__pnp_05v5_W3p40L3p40
x2a_1 0 vb2a e2a sky130_fd_pr__pnp_05v5_W3p40L3p40
x2a_2 0 vb2a e2a sky130_fd_pr__pnp_05v5_W3p40L3p40
x2a_3 0 vb2a e2a sky130_fd_pr__pnp_05v5_W3p40L3p40
x2a_4 0 vb2a e2a sky130_fd_pr__pnp_05v5_W3p40L3p40
x1b_1 0 vb1b e1b sky130_fd_pr__pnp_05v5_W3p40L3p40
x1b_2 0 vb1b e1b sky130_fd_pr__pnp_05v5_W3p40L3p40
x1b_3 0 vb1b e1b sky130_fd_pr__pnp_05v5_W3p40L3p40
x1b_4 0 vb1b e1b sky130_fd_pr__pnp_05v5_W3p40L3p40
x2b_1 0 vb2b e2b sky130_fd_pr__pnp_05v5_W3p40L3p40
x2b_2 0 vb2b e2b sky130_fd_pr__pnp_05v5_W3p40L3p40
x2b_3 0 vb2b e2b sky130_fd_pr__pnp_05v5_W3p40L3p40
x2b_4 0 vb2b e2b sky130_fd_pr__pnp_05v5_W3p40L3p40
x1c_1 0 vbc e1c sky130_fd_pr__pnp_05v5_W3p40L3p40
x1c_2 0 vbc e1c sky130_fd_pr__pnp_05v5_W3p40L3p40
x1c_3 0 vbc e1c sky130_fd_pr__pnp_05v5_W3p40L3p40
x1c_4 0 vbc e1c sky130_fd_pr__pnp_05v5_W3p40L3p40
x2c_1 0 vbc e2c sky130_fd_pr__pnp_05v5_W3p40L3p40
x2c_2 0 vbc e2c sky130_fd_pr__pnp_05v5_W3p40L3p40
x2c_3 0 vbc e2c sky130_fd_pr__pnp_05v5_W3p40L3p40
x2c_4 0 vbc e2c sky130_fd_pr__pnp_05v5_W3p40L3p40

.control
set num_threads=1
let kq = 8.617333262e-5
let gain = 3
let e0 = 0.01283
dc temp -40 125 5
let tk = vector(34)*5 + 233.15
let vbias1 = v(vb1a)
let vbias2 = v(vb2a)
let eq9 = gain*(vbias2 - vbias1) + gain*kq*tk*ln(36)
let eq10 = gain*kq*tk*ln(12)
let vdet_a = gain/(1 + e0)*(v(e2a) - v(e1a))
let vdet_b = gain*(v(e2b) - v(e1b))
let vdet_c = gain*(v(e2c) - v(e1c))
let dev_a_mV = vecmax(abs(vdet_a - eq9))*1000
let dev_b_mV = vecmax(abs(vdet_b - eq9))*1000
let dev_c_mV = vecmax(abs(vdet_c - eq10))*1000
let a1_in_125C_V = v(e1a)[33]
let a1_in_m40C_V = v(e1a)[0]
echo "scaled_dev_eq9_r3r2_fix_mV = $&dev_a_mV"
echo "scaled_dev_eq9_ratio_fix_mV = $&dev_b_mV"
echo "common_dev_eq10_ratio_fix_mV = $&dev_c_mV"
echo "a1_input_scaled_125C_V = $&a1_in_125C_V"
echo "a1_input_scaled_m40C_V = $&a1_in_m40C_V"
.endc
.end
