* pnp_excess: delta V_EB of the extracted PNP group over I_1 and temperature, tt
* Template of `bin/oratrim char CHIP` (oratrim::char). The tool writes the chip's
* deck build/CHIP/char/pnp_excess.sp from this file: $PDK_ROOT becomes the kit's
* path, and each name between at signs the chip's value (1/m_r, V_bias, the grid of I_1 and of
* temperature). The deck runs in build/CHIP/char/, next to the copy of the
* extracted group (signoff extract signoff/tsense_X.toml pnp_group).
* Bench current sources (ideal, in this deck only) into E1 and E2: I_1 and
* I_2 = I_1/m_r, the uncorrected ratio; both bases on one bench source at V_bias.
* Each I_1 of the grid gets one `dc temp` sweep; the points go to pnp_excess.dat,
* one row each: temp_C i1_uA i2_uA dvbe_mV veb1_mV veb2_mV, where veb1_mV and
* veb2_mV are the absolute V_EB of each branch, V(E_k) - V_bias (both bases on V_bias).
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include pnp_group_extracted.spice
* Newton tolerances far below ngspice's defaults: with reltol = 1e-3 a point of the
* sweep stops up to about 40 uV from the solution (0.06 % of delta V_EB), which is the
* size of what this deck measures (see char/README.md).
.options reltol=1e-8 vntol=1e-11 abstol=1e-17

vbias_src vbias 0 dc @VBIAS_V@
ibranch1 0 e1 dc 0.15u
ibranch2 0 e2 dc 1.8u
xgroup e1 e2 vbias vbias 0 pnp_group

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set appendwrite
let inv_mr = @INV_MR@
let sweeps = 0
foreach i1 @I1_GRID_UA@
  let i1_A = $i1 * 1e-6
  let i2_A = i1_A * inv_mr
  alter ibranch1 dc = $&i1_A
  alter ibranch2 dc = $&i2_A
  dc temp @TEMP_MIN_C@ @TEMP_MAX_C@ @TEMP_STEP_K@
  let dvbe_mV = (v(e2) - v(e1)) * 1000
  let i1_uA = i1_A * 1e6 + 0 * dvbe_mV
  let i2_uA = i2_A * 1e6 + 0 * dvbe_mV
  let veb1_mV = (v(e1) - v(vbias)) * 1000
  let veb2_mV = (v(e2) - v(vbias)) * 1000
  wrdata pnp_excess.dat i1_uA i2_uA dvbe_mV veb1_mV veb2_mV
  let sweeps = sweeps + 1
end
echo "sweeps = $&sweeps"
echo "inv_mr = $&inv_mr"
.endc
.end
