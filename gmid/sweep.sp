* gm/ID sweep: one kit MOSFET at L 0.5, 1, 2, 4 um, W 4 um, |VGS| 0.2 V to VDD, |VDS| = VDD/2, VSB = 0
* Run by `make gmid` (`bin/oratrim gmid DEVICE_CORNER`, oratrim::gmid) in
* build/gmid/DEVICE_CORNER/, next to the point include point.inc that the tool
* writes for each table. point.inc holds:
*   .lib of the kit's combined models at the corner, .temp of the corner,
*   .csparam vdd_V (the corner's supply) and polarity (+1 NMOS, -1 PMOS),
*   .subckt dut drain gate source bulk l_um=...: the kit device as xm1, W = w_um,
*   a .control block that sets the variable device (kit name without sky130_fd_pr__).
* The source and bulk sit on ground; gate and drain are driven at polarity times
* the magnitude, so a PMOS sees VGS from -0.2 V to -VDD and VDS = -VDD/2. Every
* column is a magnitude: |VGS|, |ID|/W, gm/|ID|, gm/gds, |VDSAT|, |VTH|, taken from
* the device's operating point (@m.xl500.xm1.msky130_fd_pr__DEVICE[gm] and so on).
* Rows go to sweep.dat, one per point: sweep l_um vgs gm_id id_w gm_gds vdsat vth.
* Lengths: the kit's model bins start at L = 0.35 um for pfet_01v8_lvt and at 0.15 um for
* nfet_01v8 and pfet_01v8, so 0.5 um, the shortest here, has a model for all three.
.param w_um = 4
.csparam w_um = 4
.include point.inc

vds_src drain 0 dc 0
vgs_src gate 0 dc 0
* one device per length, named by L in nm
xl500 drain gate 0 0 dut l_um=0.5
xl1000 drain gate 0 0 dut l_um=1
xl2000 drain gate 0 0 dut l_um=2
xl4000 drain gate 0 0 dut l_um=4
xl8000 drain gate 0 0 dut l_um=8
xl20000 drain gate 0 0 dut l_um=20

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set appendwrite
let vds_V = polarity * vdd_V / 2
alter vds_src dc = $&vds_V
foreach l_nm 500 1000 2000 4000 8000 20000
  foreach p gm id gds vdsat vth
    save @m.xl{$l_nm}.xm1.msky130_fd_pr__{$device}[{$p}]
  end
end
save gate
let vgs_start_V = polarity * 0.2
let vgs_stop_V = polarity * vdd_V
let vgs_step_V = polarity * 0.01
dc vgs_src $&vgs_start_V $&vgs_stop_V $&vgs_step_V
let rows = 0
let lengths = 0
foreach l_nm 500 1000 2000 4000 8000 20000
  let gm = @m.xl{$l_nm}.xm1.msky130_fd_pr__{$device}[gm]
  let id = @m.xl{$l_nm}.xm1.msky130_fd_pr__{$device}[id]
  let gds = @m.xl{$l_nm}.xm1.msky130_fd_pr__{$device}[gds]
  let l_um = $l_nm / 1000 + 0 * gm
  let vgs = abs(v(gate))
  let gm_id = abs(gm / id)
  let id_w = abs(id) / w_um
  let gm_gds = abs(gm / gds)
  let vdsat = abs(@m.xl{$l_nm}.xm1.msky130_fd_pr__{$device}[vdsat])
  let vth = abs(@m.xl{$l_nm}.xm1.msky130_fd_pr__{$device}[vth])
  wrdata sweep.dat l_um vgs gm_id id_w gm_gds vdsat vth
  let rows = rows + length(vgs)
  let lengths = lengths + 1
end
echo "device = $device"
echo "vdd_V = $&vdd_V"
echo "vds_V = $&vds_V"
echo "lengths = $&lengths"
echo "rows = $&rows"
.endc
.end
