* probe: folded-cascode two-stage op-amp, PMOS input (roles la and a3), kit devices, open loop loaded
* A study deck for the topology of "Op-amp topology" (docs), not a sign-off bench: the bias
* current, the supply, the input common mode, the load and the servo are ideal bench parts.
* Units are W = 2 um devices as m= multipliers. k halves a side, m second-stage units, c
* mim_cap units of 10 x 10 um. Written for role a3 at tt, 25 C, 1.8 V (load 200 kohm to
* 0.2 V and 2 pF); benches/probes/opamp_fold.tcl rewrites the corner lines, the input common
* mode, the counts and the load (la: no resistor, 1 pF).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.option gmin=1e-15
.param ib = 0.5u k = 2 m = 6 c = 5 rl = 200k cl = 2p

vdd_src vdd 0 dc 1.8
ibias_src vdd nbias dc {ib}
vcm_src inp 0 dc 0.475 ac 1
vref_src load_ref 0 dc 0.2

* bias leaf: NB diode, PB diode, CN and CP stacks over weak L = 16 um devices
xm_nb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
xm_pb1 pbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
xm_pb2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xm_cn1 casc_n pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xm_cn2 casc_n casc_n scn 0 sky130_fd_pr__nfet_01v8 w=2 l=2
xm_cn3 scn casc_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16
xm_cp1 casc_p nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2
xm_cp2 casc_p casc_p scp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2
xm_cp3 scp casc_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=16

* first stage, side 1 (diode side, INN) and side 2 (INP), k halves each; the input pair's
* body on the tail node
xm_tail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 m={2*k} l=2
xm_in1 fold1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=2 m={k} l=1
xm_in2 fold2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=2 m={k} l=1
xm_bot1 fold1 nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 m={2*k} l=2
xm_bot2 fold2 nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 m={2*k} l=2
xm_nc1 x1 casc_n fold1 0 sky130_fd_pr__nfet_01v8 w=2 m={k} l=2
xm_nc2 x2 casc_n fold2 0 sky130_fd_pr__nfet_01v8 w=2 m={k} l=2
xm_pc1 x1 casc_p head1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 m={k} l=2
xm_pc2 x2 casc_p head2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 m={k} l=2
xm_ld1 head1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 m={k} l=2
xm_ld2 head2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 m={k} l=2

* second stage: NMOS common source on X2, lvt PMOS current source on PB; Miller capacitor
xm_cs out x2 0 0 sky130_fd_pr__nfet_01v8 w=2 m={m} l=1
xm_cur out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 m={m} l=1
xc_miller x2 out sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m={c}

* stated load; servo closes the loop at DC only
rload out load_ref {rl}
cload out 0 {cl}
lservo out inn 1e9
cservo inn 0 1

.control
set num_threads=1
op
let idd_uA = -i(vdd_src) * 1e6
let vscn_V = v(scn)
let vscp_drop_V = v(vdd) - v(scp)
let vx2_V = v(x2)
let vx1_V = v(x1)
let vhead_V = v(head1)
let vfold_V = v(fold1)
let vtail_V = v(tail)
let offset_mV = (v(out) - v(inp)) * 1e3
echo "idd_uA = $&idd_uA"
echo "vscn_V = $&vscn_V"
echo "vscp_drop_V = $&vscp_drop_V"
echo "offset_mV = $&offset_mV"
echo "vx1_V = $&vx1_V"
echo "vx2_V = $&vx2_V"
echo "vhead_V = $&vhead_V"
echo "vfold_V = $&vfold_V"
echo "vtail_V = $&vtail_V"
ac dec 20 0.01 1e9
let gain_dB = vdb(out)
meas ac gain_lf_dB find gain_dB at=0.1
meas ac ugf_Hz when gain_dB=0
let phase_deg = 180 * cph(out) / pi
meas ac phase_ugf_deg find phase_deg when gain_dB=0
let pm_deg = 180 + phase_ugf_deg
echo "gain_dB = $&gain_lf_dB"
echo "pm_deg = $&pm_deg"
echo "ugf_Hz = $&ugf_Hz"
.endc
.end
