* opamp_bias operating point: the bias leaf's cascode nodes, the knee conductances and the folded stage's node capacitances over the I_b grid
* Template of tests/opamp.test and of the stated bias-leaf figures of oratrim::opamp (bias_leaf_nodes).
* The test fills each name between at signs: the kit's model library and its corner, the
* temperature, the supply, the input common modes of the two kinds of half and the list of bias
* currents. The schematic is the opamp_bias leaf of
* the op-amp topology (kit devices, W = 2 um, the weak devices at L 16 um), and beside it one
* unit of each half's folded stage at rest, no input current: a PMOS source (top, gate PB) over
* the PMOS cascode (gate CP) into the NMOS cascode (gate CN) over the NMOS mirror device as a
* diode (opamp_half_n), and an NMOS sink (bot, gate NB) under the NMOS cascode, the PMOS cascode
* and the pfet_01v8 mirror device as a diode (opamp_half_p). Each unit then carries I_b at the
* V_DS that the cascodes leave it, which is where its gds and the mirror device's gm are read,
* and the current that the fold unit (top, bot) carries there, against I_b. Beside each, the
* half's input device on its own tail unit (gate NB for the NMOS input, PB for the PMOS input),
* its gate at the input common mode, its drain held at the fold node's voltage by a unity
* voltage copy so that it adds no current to the unit: the current that the tail copies at its
* own V_DS, against I_b.
* From them the capacitance of a half at its fold node F (two fold units' drains, the input
* device's drain, the fold cascode's source) and at the mirror's node X1 (the two mirror gates
* of a half, the two cascodes' drains). A node's capacitance sums, per device terminal on it,
* BSIM4's intrinsic self-capacitance (cdd, css or cgg), the overlap capacitances of that
* terminal (cgdo, cgso, and cgbo for a gate) and its junction capacitance (capbd, capbs: no
* junction area in a schematic). One opamp_out unit: MP on PB into MN as a diode, for MN's
* gate capacitance at I_unit. The bias current source, the supply, the input devices' gate
* voltages and the voltage copies are bench parts.
.lib @LIB@ @CORNER@
.temp @TEMP_C@
.option gmin=1e-15

vdd_src vdd 0 dc @VDD_V@
ibias_src vdd nb dc 1u
vin_n_src gate_n 0 dc @VCM_N_V@
vin_p_src gate_p 0 dc @VCM_P_V@
* opamp_bias: NB diode, PB diode fed by a copy of I_b, CN and CP stacks over the weak devices
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
xpb1 pb nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
xpb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xcn1 cn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xcn2 cn cn scn 0 sky130_fd_pr__nfet_01v8 w=2 l=2
xcn3 scn cn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16
xcp1 cp nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
xcp2 cp cp scp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xcp3 scp cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16
* one unit of opamp_half_n's folded stage at rest: top, pc, nc, sk (diode through nc)
xtop_n fold_n pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xpc_n mir_n cp fold_n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xnc_n mir_n cn sink_n 0 sky130_fd_pr__nfet_01v8 w=2 l=2
xsk_n sink_n mir_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
* one unit of opamp_half_p's folded stage at rest: bot, nc, pc, ld (diode through pc)
xbot_p fold_p nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
xnc_p mir_p cn fold_p 0 sky130_fd_pr__nfet_01v8 w=2 l=2
xpc_p mir_p cp src_p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xld_p src_p mir_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
* each half's input device on its tail unit, its drain at its fold node's voltage
xtail_n tail_n nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
ecopy_n_src copy_n 0 fold_n 0 1
xin_n copy_n gate_n tail_n 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xtail_p tail_p pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
ecopy_p_src copy_p 0 fold_p 0 1
xin_p copy_p gate_p tail_p tail_p sky130_fd_pr__pfet_01v8_lvt w=2 l=1
* one opamp_out unit: MP on PB, MN as a diode
xmp_o cs_o pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xmn_o cs_o cs_o 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

.control
set num_threads=1
foreach ib_uA @IB_LIST_uA@
  let ib_A = $ib_uA * 1e-6
  alter ibias_src dc = $&ib_A
  op
  let scn_mV = 1e3 * v(scn)
  let drop_mV = 1e3 * (@VDD_V@ - v(scp))
  let top_gds_id_per_V = @m.xtop_n.msky130_fd_pr__pfet_01v8_lvt[gds] / abs(@m.xtop_n.msky130_fd_pr__pfet_01v8_lvt[id])
  let sk_gds_id_per_V = @m.xsk_n.msky130_fd_pr__nfet_01v8[gds] / abs(@m.xsk_n.msky130_fd_pr__nfet_01v8[id])
  let bot_gds_id_per_V = @m.xbot_p.msky130_fd_pr__nfet_01v8[gds] / abs(@m.xbot_p.msky130_fd_pr__nfet_01v8[id])
  let ld_gds_id_per_V = @m.xld_p.msky130_fd_pr__pfet_01v8[gds] / abs(@m.xld_p.msky130_fd_pr__pfet_01v8[id])
  let mn_cgg_fF = 1e15 * @m.xmn_o.msky130_fd_pr__nfet_01v8[cgg]
  let sk_cgg_fF = 1e15 * @m.xsk_n.msky130_fd_pr__nfet_01v8[cgg]
  let ld_cgg_fF = 1e15 * @m.xld_p.msky130_fd_pr__pfet_01v8[cgg]
  let i_unit_uA = 1e6 * abs(@m.xmn_o.msky130_fd_pr__nfet_01v8[id])
  let top_d_F = @m.xtop_n.msky130_fd_pr__pfet_01v8_lvt[cdd] + @m.xtop_n.msky130_fd_pr__pfet_01v8_lvt[cgdo] + @m.xtop_n.msky130_fd_pr__pfet_01v8_lvt[capbd]
  let in_n_d_F = @m.xin_n.msky130_fd_pr__nfet_01v8[cdd] + @m.xin_n.msky130_fd_pr__nfet_01v8[cgdo] + @m.xin_n.msky130_fd_pr__nfet_01v8[capbd]
  let pc_n_s_F = @m.xpc_n.msky130_fd_pr__pfet_01v8_lvt[css] + @m.xpc_n.msky130_fd_pr__pfet_01v8_lvt[cgso] + @m.xpc_n.msky130_fd_pr__pfet_01v8_lvt[capbs]
  let pc_n_d_F = @m.xpc_n.msky130_fd_pr__pfet_01v8_lvt[cdd] + @m.xpc_n.msky130_fd_pr__pfet_01v8_lvt[cgdo] + @m.xpc_n.msky130_fd_pr__pfet_01v8_lvt[capbd]
  let nc_n_d_F = @m.xnc_n.msky130_fd_pr__nfet_01v8[cdd] + @m.xnc_n.msky130_fd_pr__nfet_01v8[cgdo] + @m.xnc_n.msky130_fd_pr__nfet_01v8[capbd]
  let sk_g_F = @m.xsk_n.msky130_fd_pr__nfet_01v8[cgg] + @m.xsk_n.msky130_fd_pr__nfet_01v8[cgso] + @m.xsk_n.msky130_fd_pr__nfet_01v8[cgdo] + @m.xsk_n.msky130_fd_pr__nfet_01v8[cgbo]
  let bot_d_F = @m.xbot_p.msky130_fd_pr__nfet_01v8[cdd] + @m.xbot_p.msky130_fd_pr__nfet_01v8[cgdo] + @m.xbot_p.msky130_fd_pr__nfet_01v8[capbd]
  let in_p_d_F = @m.xin_p.msky130_fd_pr__pfet_01v8_lvt[cdd] + @m.xin_p.msky130_fd_pr__pfet_01v8_lvt[cgdo] + @m.xin_p.msky130_fd_pr__pfet_01v8_lvt[capbd]
  let nc_p_s_F = @m.xnc_p.msky130_fd_pr__nfet_01v8[css] + @m.xnc_p.msky130_fd_pr__nfet_01v8[cgso] + @m.xnc_p.msky130_fd_pr__nfet_01v8[capbs]
  let nc_p_d_F = @m.xnc_p.msky130_fd_pr__nfet_01v8[cdd] + @m.xnc_p.msky130_fd_pr__nfet_01v8[cgdo] + @m.xnc_p.msky130_fd_pr__nfet_01v8[capbd]
  let pc_p_d_F = @m.xpc_p.msky130_fd_pr__pfet_01v8_lvt[cdd] + @m.xpc_p.msky130_fd_pr__pfet_01v8_lvt[cgdo] + @m.xpc_p.msky130_fd_pr__pfet_01v8_lvt[capbd]
  let ld_g_F = @m.xld_p.msky130_fd_pr__pfet_01v8[cgg] + @m.xld_p.msky130_fd_pr__pfet_01v8[cgso] + @m.xld_p.msky130_fd_pr__pfet_01v8[cgdo] + @m.xld_p.msky130_fd_pr__pfet_01v8[cgbo]
  let cf_n_fF = 1e15 * (2 * top_d_F + in_n_d_F + pc_n_s_F)
  let cx1_n_fF = 1e15 * (2 * sk_g_F + pc_n_d_F + nc_n_d_F)
  let cf_p_fF = 1e15 * (2 * bot_d_F + in_p_d_F + nc_p_s_F)
  let cx1_p_fF = 1e15 * (2 * ld_g_F + nc_p_d_F + pc_p_d_F)
  let sk_gm_id_per_V = @m.xsk_n.msky130_fd_pr__nfet_01v8[gm] / abs(@m.xsk_n.msky130_fd_pr__nfet_01v8[id])
  let ld_gm_id_per_V = @m.xld_p.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xld_p.msky130_fd_pr__pfet_01v8[id])
  let top_copy = abs(@m.xtop_n.msky130_fd_pr__pfet_01v8_lvt[id]) / ib_A
  let bot_copy = abs(@m.xbot_p.msky130_fd_pr__nfet_01v8[id]) / ib_A
  let tail_n_copy = abs(@m.xin_n.msky130_fd_pr__nfet_01v8[id]) / ib_A
  let tail_p_copy = abs(@m.xin_p.msky130_fd_pr__pfet_01v8_lvt[id]) / ib_A
  echo "ib_uA = $ib_uA"
  echo "scn_mV = $&scn_mV"
  echo "drop_mV = $&drop_mV"
  echo "top_gds_id_per_V = $&top_gds_id_per_V"
  echo "sk_gds_id_per_V = $&sk_gds_id_per_V"
  echo "bot_gds_id_per_V = $&bot_gds_id_per_V"
  echo "ld_gds_id_per_V = $&ld_gds_id_per_V"
  echo "mn_cgg_fF = $&mn_cgg_fF"
  echo "sk_cgg_fF = $&sk_cgg_fF"
  echo "ld_cgg_fF = $&ld_cgg_fF"
  echo "i_unit_uA = $&i_unit_uA"
  echo "cf_n_fF = $&cf_n_fF"
  echo "cx1_n_fF = $&cx1_n_fF"
  echo "cf_p_fF = $&cf_p_fF"
  echo "cx1_p_fF = $&cx1_p_fF"
  echo "sk_gm_id_per_V = $&sk_gm_id_per_V"
  echo "ld_gm_id_per_V = $&ld_gm_id_per_V"
  echo "top_copy = $&top_copy"
  echo "bot_copy = $&bot_copy"
  echo "tail_n_copy = $&tail_n_copy"
  echo "tail_p_copy = $&tail_p_copy"
end
.endc
.end
