* opamp_bias operating point: the bias leaf's cascode nodes and the knee conductances over the I_b grid
* Template of tests/opamp.test and of the stated bias-leaf figures of oratrim::opamp (bias_leaf_nodes).
* The test fills each name between at signs: the kit's model library and its corner, the
* temperature, the supply and the list of bias currents. The schematic is the opamp_bias leaf of
* the op-amp topology (kit devices, W = 2 um, the weak devices at L 16 um), and beside it one
* unit of each half's folded stage at rest, no input current: a PMOS source (top, gate PB) over
* the PMOS cascode (gate CP) into the NMOS cascode (gate CN) over the NMOS mirror device as a
* diode (opamp_half_n), and an NMOS sink (bot, gate NB) under the NMOS cascode, the PMOS cascode
* and the pfet_01v8 mirror device as a diode (opamp_half_p). Each unit then carries I_b at the
* V_DS that the cascodes leave it, which is where its gds is read, and the mirror devices' gate
* capacitance. One opamp_out unit: MP on PB into MN as a diode, for MN's gate capacitance at
* I_unit. The bias current source and the supply are bench parts.
.lib @LIB@ @CORNER@
.temp @TEMP_C@
.option gmin=1e-15

vdd_src vdd 0 dc @VDD_V@
ibias_src vdd nb dc 1u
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
end
.endc
.end
