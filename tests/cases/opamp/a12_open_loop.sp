* a12 open loop: a sized A1/A2 op-amp (folded-cascode first stage) as a plain schematic of kit devices, loaded, .ac gain
* Template of tests/opamp.test (second source of the loaded open-loop gain that oratrim::opamp
* predicts). The test fills each name between at signs: the kit's model library and its corner,
* the MIM capacitor's parameter set of the corner (architecture table 1.4: the kit's high set at
* ss_cold, low at ff_hot, included after the library; nom, the library's own, elsewhere), the
* temperature, the supply, the bias current, the input common mode and the counts. Every
* device is a unit of W = 2 um, as the leaves draw it; a count of units is an m= multiplier,
* never a wider device: k opamp_half_n a side (K units of each device, 2 K tops a side, the tail
* 2 K units in all), M opamp_out units, C mim_cap units written as C lines, and one opamp_bias
* (Op-amp topology, sections "Devices per leaf" and "The op-amp cell").
* Ideal elements are bench parts only: the bias current source, the supply, the input common-mode
* source, and the servo (a large inductor from the output to the inverting input and a large
* capacitor from that input to ground) that sets the DC operating point with the loop closed and
* opens it for the .ac sweep. The stated load is 200 kohm, returned to the common-mode voltage so
* that it draws no DC current, in parallel with 2 pF to ground.
.lib @LIB@ @CORNER@
@CAP_LINE@
.temp @TEMP_C@
.option gmin=1e-15

vdd_src vdd 0 dc @VDD_V@
ibias_src vdd nb dc @IB_A@
vcm_src inp 0 dc @VCM_V@ ac 1
vref_src load_ref 0 dc @VCM_V@

* opamp_bias: NB diode, PB diode, CN and CP stacks over the weak L 16 um devices
xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
xpb1 pb nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
xpb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xcn1 cn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xcn2 cn cn scn 0 sky130_fd_pr__nfet_01v8 w=2 l=2
xcn3 scn cn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16
xcp1 cp nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
xcp2 cp cp scp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xcp3 scp cp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16
* tail: one unit per half, gate on IB
xtail tail nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=@K2@
* input pair: the diode side (side 1) takes the inverting input
xin_1 fold_1 inn tail 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=@K@
xin_2 fold_2 inp tail 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=@K@
* tops: two units per half on PB
xtop_1 fold_1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=@K2@
xtop_2 fold_2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=@K2@
* PMOS cascodes from the fold nodes to X1 and X2
xpc_1 x1 cp fold_1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=@K@
xpc_2 x2 cp fold_2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 m=@K@
* low-voltage cascode mirror: NMOS cascodes on CN over the sinks, the sinks' gates on X1
xnc_1 x1 cn sink_1 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=@K@
xnc_2 x2 cn sink_2 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=@K@
xsk_1 sink_1 x1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=@K@
xsk_2 sink_2 x1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=@K@
* second stage: MN common source on X2, MP lvt current source on PB
xmn out x2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 m=@M@
xmp out pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 m=@M@
* Miller capacitor from X2 to the output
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
let tail_V = v(tail)
let scn_mV = 1e3 * v(scn)
let drop_mV = 1e3 * (@VDD_V@ - v(scp))
let idd_uA = -1e6 * i(vdd_src)
let imp_uA = -1e6 * @m.xmp.msky130_fd_pr__pfet_01v8_lvt[id]
echo "vout_V = $&vout_V"
echo "tail_V = $&tail_V"
echo "scn_mV = $&scn_mV"
echo "drop_mV = $&drop_mV"
echo "idd_uA = $&idd_uA"
echo "imp_uA = $&imp_uA"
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
