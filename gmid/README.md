# gm/ID tables

The kit's three MOSFETs that the op-amps use, swept at the three corner points
of the design review's DR-3 (tt, ss, ff) and at the two skewed corner points
sf and fs, so that the op-amp sizing computes sf_cold and fs_hot from their own
models (`oratrim::opamp`, `docs/opamp_sizing.md`). The sizing reads them through
`oratrim::gmid` (Oratrim architecture, section 3.3).

| file | device | corner | temperature | VDD | L, um | rows |
|---|---|---|---|---|---|---|
| `nfet_01v8_tt.csv` | `sky130_fd_pr__nfet_01v8` | tt | 27 C | 1.80 V | 0.5, 1, 2, 4, 8, 20 | 966 (6 x 161) |
| `nfet_01v8_ss.csv` | `sky130_fd_pr__nfet_01v8` | ss | -40 C | 1.62 V | 0.5, 1, 2, 4, 8, 20 | 858 (6 x 143) |
| `nfet_01v8_ff.csv` | `sky130_fd_pr__nfet_01v8` | ff | 125 C | 1.98 V | 0.5, 1, 2, 4, 8, 20 | 1074 (6 x 179) |
| `pfet_01v8_tt.csv` | `sky130_fd_pr__pfet_01v8` | tt | 27 C | 1.80 V | 0.5, 1, 2, 4, 8, 20 | 966 (6 x 161) |
| `pfet_01v8_ss.csv` | `sky130_fd_pr__pfet_01v8` | ss | -40 C | 1.62 V | 0.5, 1, 2, 4, 8, 20 | 858 (6 x 143) |
| `pfet_01v8_ff.csv` | `sky130_fd_pr__pfet_01v8` | ff | 125 C | 1.98 V | 0.5, 1, 2, 4, 8, 20 | 1074 (6 x 179) |
| `pfet_01v8_lvt_tt.csv` | `sky130_fd_pr__pfet_01v8_lvt` | tt | 27 C | 1.80 V | 0.5, 1, 2, 4, 8, 20 | 966 (6 x 161) |
| `pfet_01v8_lvt_ss.csv` | `sky130_fd_pr__pfet_01v8_lvt` | ss | -40 C | 1.62 V | 0.5, 1, 2, 4, 8, 20 | 858 (6 x 143) |
| `pfet_01v8_lvt_ff.csv` | `sky130_fd_pr__pfet_01v8_lvt` | ff | 125 C | 1.98 V | 0.5, 1, 2, 4, 8, 20 | 1074 (6 x 179) |
| `nfet_01v8_sf.csv` | `sky130_fd_pr__nfet_01v8` | sf | -40 C | 1.62 V | 0.5, 1, 2, 4, 8, 20 | 858 (6 x 143) |
| `nfet_01v8_fs.csv` | `sky130_fd_pr__nfet_01v8` | fs | 125 C | 1.98 V | 0.5, 1, 2, 4, 8, 20 | 1074 (6 x 179) |
| `pfet_01v8_sf.csv` | `sky130_fd_pr__pfet_01v8` | sf | -40 C | 1.62 V | 0.5, 1, 2, 4, 8, 20 | 858 (6 x 143) |
| `pfet_01v8_fs.csv` | `sky130_fd_pr__pfet_01v8` | fs | 125 C | 1.98 V | 0.5, 1, 2, 4, 8, 20 | 1074 (6 x 179) |
| `pfet_01v8_lvt_sf.csv` | `sky130_fd_pr__pfet_01v8_lvt` | sf | -40 C | 1.62 V | 0.5, 1, 2, 4, 8, 20 | 858 (6 x 143) |
| `pfet_01v8_lvt_fs.csv` | `sky130_fd_pr__pfet_01v8_lvt` | fs | 125 C | 1.98 V | 0.5, 1, 2, 4, 8, 20 | 1074 (6 x 179) |
| `sweep.sp` | ngspice control script of every table | | | | | |

All tables: W = 4 um (one finger), |VDS| = VDD/2, VSB = 0, |VGS| from 0.2 V
to the corner's VDD in 10 mV steps, models from
`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` at the corner's
section, ngspice-45, one thread.

## Columns

| column | meaning | unit |
|---|---|---|
| `l_um` | drawn channel length | um |
| `vgs` | \|VGS\| | V |
| `gm_id` | gm / \|ID\| | 1/V |
| `id_w` | \|ID\| / W | A/um |
| `gm_gds` | gm / gds, the intrinsic gain | 1 |
| `vdsat` | \|VDSAT\| | V |
| `vth` | \|VTH\| | V |

Every value is the device's own operating-point value in ngspice
(`@m.xl500.xm1.msky130_fd_pr__DEVICE[gm]`, `[id]`, `[gds]`, `[vdsat]`, `[vth]`:
`xl500` is the deck's instance at L = 0.5 um, `xm1` the kit device inside the
include's wrapper, `msky130_fd_pr__DEVICE` the MOSFET inside the kit's
subcircuit). For the PMOS every column is a magnitude. The comment lines (`#`)
at the top of each table name the command that wrote it, the device, corner,
temperature, VDD, |VDS|, W and the L values.

## How the tables are made

`make gmid` (lines for the Makefile below) runs `bin/oratrim gmid DEVICE_CORNER`
once per table. That command writes `build/gmid/DEVICE_CORNER/point.inc` (the
`.lib` line at the corner, `.temp`, `.csparam vdd_V` and `polarity`, a wrapper
subcircuit `dut` around the kit device, and the ngspice variable `device`),
copies `gmid/sweep.sp` beside it and runs `ngspice -n -b sweep.sp` there. The
deck puts one device per length on common gate and drain sources with source
and bulk on ground; a PMOS gets its gate and drain at minus the magnitude. It
writes `sweep.dat` and reports `device`, `lengths` and `rows`. The tool then
writes the table through a temp file, reads it back, and renames it. It writes
no table when ngspice is not found or exits non-zero, when the log holds an
error line, when a report line is missing or wrong, or when `sweep.dat` is not
the full grid (six lengths in order, |VGS| from 0.2 V in 10 mV steps, the
sweep's sign matching the polarity, every value above 0). `tests/gmid.test`,
cases 4.x, tests these failures with a stand-in ngspice.

    GMID_TABLES := $(foreach d,nfet_01v8 pfet_01v8 pfet_01v8_lvt,$(foreach c,tt ss ff sf fs,gmid/$(d)_$(c).csv))

    .PHONY: gmid

    # gm/ID tables (committed): one kit MOSFET at one corner point, swept by gmid/sweep.sp (oratrim::gmid).
    gmid/%.csv: gmid/sweep.sp oratrim/gmid.tcl
    	$(ORATRIM) gmid $*

    gmid: $(GMID_TABLES)

`gmid` must be phony, because a folder of that name exists. `make -j2 gmid`
took 21 and 23 s in two runs on two cores (`taskset -c 0,1`) for the first nine
tables; each run spends about 4 s of its 4.5 s loading the combined models. The
six sf and fs tables were written by `bin/oratrim gmid DEVICE_CORNER`, six runs
side by side (5.4 s in all on this machine, not on two cores). The corner list
(`oratrim::gmid::corners`) now holds five points, so `make gmid` remakes fifteen.

## Lookup

`oratrim::gmid::load ROOT` reads the fifteen tables once and returns them as a
dict; `oratrim::gmid::lookup TABLES DEVICE CORNER L_um X_NAME X_VALUE Y_NAME`
returns Y where X equals X_VALUE at that L. It interpolates linearly in X
between two rows of one L, then linearly in L between the two table lengths
around L_um (L outside 0.5 to 20 um is an error). X and Y are any of `vgs`,
`gm_id`, `id_w`, `gm_gds`, `vdsat`, `vth`; X must be strictly monotonic over
the rows that the lookup uses:

- X = `gm_id`: the rows from the last gm/ID peak up to VDD, the branch where
  gm/ID falls with |VGS|. For most tables that peak is the first row (0.2 V);
  for `pfet_01v8` it is not (next section).
- any other X: all rows of that L. `vgs` and `id_w` rise over every table;
  `gm_gds`, `vdsat` and `vth` need not, and a lookup in them fails with the
  |VGS| where they turn.

An X just outside the rows (either end), an unknown device, corner or column,
a missing table and a garbled table are errors naming what and the allowed
range (`tests/gmid.test`, cases 1.x and 3.x).

What `gm_id` as X covers, per table and L (lowest to highest gm/ID, and the
|VGS| of the last peak), printed by `tclsh` with `oratrim::gmid::load` and
`oratrim::gmid::falling_tail_start` over the committed tables:

| device | corner | L 0.5 um | L 1 um | L 2 um | L 4 um | L 8 um | L 20 um |
|---|---|---|---|---|---|---|---|
| nfet_01v8 | tt | 1.21 to 26.85 (0.2 V) | 1.20 to 27.60 (0.2 V) | 1.20 to 26.68 (0.2 V) | 1.17 to 26.89 (0.2 V) | 1.17 to 26.86 (0.2 V) | 1.16 to 26.85 (0.2 V) |
| nfet_01v8 | ss | 1.60 to 34.68 (0.2 V) | 1.60 to 35.70 (0.2 V) | 1.70 to 34.51 (0.2 V) | 1.68 to 34.82 (0.2 V) | 1.69 to 34.83 (0.2 V) | 1.69 to 34.82 (0.2 V) |
| nfet_01v8 | ff | 0.91 to 19.87 (0.2 V) | 0.87 to 20.34 (0.2 V) | 0.85 to 19.48 (0.2 V) | 0.84 to 19.58 (0.2 V) | 0.83 to 19.48 (0.2 V) | 0.82 to 19.46 (0.2 V) |
| pfet_01v8 | tt | 2.11 to 17.25 (0.89 V) | 2.28 to 30.68 (0.2 V) | 2.38 to 17.50 (0.95 V) | 2.43 to 17.21 (0.96 V) | 2.45 to 17.16 (0.97 V) | 2.45 to 17.16 (0.97 V) |
| pfet_01v8 | ss | 3.57 to 21.78 (1.06 V) | 3.76 to 21.78 (1.08 V) | 3.95 to 22.14 (1.1 V) | 4.00 to 21.78 (1.1 V) | 4.01 to 21.72 (1.1 V) | 4.02 to 21.72 (1.1 V) |
| pfet_01v8 | ff | 1.26 to 22.89 (0.2 V) | 1.43 to 23.01 (0.2 V) | 1.51 to 23.55 (0.2 V) | 1.58 to 23.06 (0.2 V) | 1.61 to 23.00 (0.2 V) | 1.62 to 23.00 (0.2 V) |
| pfet_01v8_lvt | tt | 0.98 to 21.71 (0.2 V) | 1.02 to 23.14 (0.2 V) | 1.12 to 23.86 (0.2 V) | 1.18 to 24.02 (0.2 V) | 1.18 to 24.42 (0.2 V) | 1.19 to 24.42 (0.2 V) |
| pfet_01v8_lvt | ss | 1.55 to 32.98 (0.2 V) | 1.73 to 33.06 (0.2 V) | 1.87 to 35.14 (0.2 V) | 1.97 to 35.15 (0.2 V) | 1.97 to 35.20 (0.2 V) | 1.98 to 35.19 (0.2 V) |
| pfet_01v8_lvt | ff | 0.69 to 10.05 (0.2 V) | 0.65 to 12.82 (0.2 V) | 0.71 to 13.18 (0.2 V) | 0.75 to 13.53 (0.2 V) | 0.75 to 13.90 (0.2 V) | 0.75 to 13.91 (0.2 V) |
| nfet_01v8 | sf | 1.50 to 34.65 (0.2 V) | 1.52 to 35.64 (0.2 V) | 1.60 to 34.50 (0.2 V) | 1.58 to 34.80 (0.2 V) | 1.58 to 34.79 (0.2 V) | 1.58 to 34.78 (0.2 V) |
| nfet_01v8 | fs | 0.96 to 20.04 (0.2 V) | 0.92 to 20.55 (0.2 V) | 0.90 to 19.72 (0.2 V) | 0.88 to 19.84 (0.2 V) | 0.87 to 19.76 (0.2 V) | 0.86 to 19.75 (0.2 V) |
| pfet_01v8 | sf | 3.84 to 21.73 (1.09 V) | 4.02 to 21.75 (1.11 V) | 4.20 to 22.14 (1.13 V) | 4.26 to 21.79 (1.13 V) | 4.25 to 21.73 (1.13 V) | 4.26 to 21.73 (1.13 V) |
| pfet_01v8 | fs | 1.21 to 22.81 (0.2 V) | 1.37 to 22.99 (0.2 V) | 1.45 to 23.50 (0.2 V) | 1.52 to 23.01 (0.2 V) | 1.56 to 22.95 (0.2 V) | 1.57 to 22.95 (0.2 V) |
| pfet_01v8_lvt | sf | 1.61 to 33.23 (0.2 V) | 1.81 to 33.26 (0.2 V) | 1.92 to 35.28 (0.2 V) | 2.03 to 35.28 (0.2 V) | 2.03 to 35.30 (0.2 V) | 2.04 to 35.30 (0.2 V) |
| pfet_01v8_lvt | fs | 0.70 to 8.42 (0.2 V) | 0.65 to 10.89 (0.2 V) | 0.73 to 11.06 (0.2 V) | 0.76 to 11.39 (0.2 V) | 0.75 to 11.77 (0.2 V) | 0.76 to 11.79 (0.2 V) |

## DR-3 from the tables

V_SG at ID/W = 1 uA / 40 um = 25 nA/um, L = 2 um, ss, -40 C, 1.62 V
(`oratrim::gmid::lookup $tables DEVICE ss 2 id_w 2.5e-8 vgs`, `tests/gmid.test` case 3.11):

| device | from the tables (W 4 um) | design review, DR-3 (W/L 40/2) |
|---|---|---|
| `pfet_01v8` | 1.109 V | about 1.13 V |
| `pfet_01v8_lvt` | 0.632 V | about 0.66 V |

The gap is the width. The deck below, at the same current density, |V_SD| =
0.81 V, ss and -40 C, gives 1.127 and 0.659 V at W = 40 um and 1.109 and
0.632 V at W = 4 um (`ngspice -n -b` on the deck, in a scratch folder; the
kit's models differ in W bin and width terms). So a device sized from these
tables by ID/W alone at another W can be off by about 20 to 30 mV in V_GS.

    * DR-3 width check: V_SG at 25 nA/um, L 2 um, W 40 and 4 um, ss, -40 C, VDD 1.62 V, V_SD 0.81 V
    .lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
    .temp -40
    vsg_src vdd gate dc 1
    vdd_src vdd 0 dc 1.62
    vsd_reg_w40 vdd drain_reg_w40 dc 0.81
    vsd_lvt_w40 vdd drain_lvt_w40 dc 0.81
    vsd_reg_w4 vdd drain_reg_w4 dc 0.81
    vsd_lvt_w4 vdd drain_lvt_w4 dc 0.81
    xreg_w40 drain_reg_w40 gate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=40
    xlvt_w40 drain_lvt_w40 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=40
    xreg_w4 drain_reg_w4 gate vdd vdd sky130_fd_pr__pfet_01v8 l=2 w=4
    xlvt_w4 drain_lvt_w4 gate vdd vdd sky130_fd_pr__pfet_01v8_lvt l=2 w=4
    .control
    set num_threads=1
    dc vsg_src 0.3 1.5 0.001
    meas dc vsg_pfet_w40_V when i(vsd_reg_w40)=-1e-6
    meas dc vsg_lvt_w40_V when i(vsd_lvt_w40)=-1e-6
    meas dc vsg_pfet_w4_V when i(vsd_reg_w4)=-1e-7
    meas dc vsg_lvt_w4_V when i(vsd_lvt_w4)=-1e-7
    .endc
    .end

## Reasoning and limits

- Shortest L of `pfet_01v8_lvt`: the kit's model bins for this device start
  at L = 0.35 um (bins 0.35 to 0.5, 0.5 to 1, 1 to 1.5, 1.5 to 2, 2 to 4, 4 to
  8, 8 to 20.2 um; `nfet_01v8` and `pfet_01v8` start at 0.15 um). The tables'
  shortest L, 0.5 um, is inside every device's range; an lvt PMOS below 0.35 um
  has no model.
- The `pfet_01v8` tables at tt (L 0.5, 2, 4 um) and ss (every L) have a dip
  and a second gm/ID peak near threshold: at tt, L = 2 um, gm/ID falls to
  17.46 /V at 0.91 V, rises to 17.50 /V at 0.95 V, then falls. That shape is
  in the models themselves: a direct operating point at 0.9 V (`tests/gmid.test`
  case 5.1) agrees with the table within 0.004 %. So for this device, a lookup
  with X = `gm_id` covers only the falling branch above the second peak (up to
  17.2 to 17.5 /V at tt except L 1 um, 21.8 to 22.1 /V at ss); higher gm/ID
  values of `pfet_01v8` are errors. A lookup in `vgs` or `id_w` still reaches
  them.
- `pfet_01v8_lvt` at ff, 125 C is already past weak inversion at |VGS| =
  0.2 V: gm/ID there is 10.1 to 13.5 /V, the highest this table holds. An lvt
  input pair at 18 to 22 /V (architecture, section 3.3) can't be looked up at
  ff from these tables; the sweep would have to start below 0.2 V. The fs
  table has the same limit (8.4 to 11.4 /V at 0.2 V). At L = 1 um the ff table's
  lowest ID/W is 136 nA/um and the fs table's 272 nA/um, while an lvt pair at
  gm/ID 18 to 22 /V at tt runs at 2.2 to 26 nA/um: the op-amp sizing therefore
  can't evaluate the PMOS-input op-amps at ff_hot or fs_hot from these tables
  and rejects them (`docs/opamp_sizing.md`). A scratch rerun of the three ff
  tables with the sweep starting at 0.01 V (the same deck with its start
  changed, in `build/whatif_gmid/`, not committed) gives rows from 0.2 V up
  identical to the committed ff tables (largest relative difference 0 in every
  column) and covers the lvt device at L = 1 um down to 8.1 nA/um at ff and
  21 nA/um at fs. The start is written in `gmid/sweep.sp` and in
  `oratrim::gmid::vgs_sweep_V`; it is the same for every corner.
- Tables are written with seven significant digits; the lookup on a grid
  point returns the row's value unchanged.
- ngspice runs with `-n` (no `.spiceinit`), so neither a user's nor a
  folder's init file changes the tables. The kit's suggested
  `ngbehavior=hsa` is therefore not set. The sweeps of `pfet_01v8_tt` and
  `nfet_01v8_ff`, rerun in a scratch folder with a `.spiceinit` holding
  `set ngbehavior=hsa`, differ from the tables' data by at most 1e-5
  (relative, any column); the other seven tables were not rerun that way.
- One point of each device's tt table, and one ss and one ff point, are
  compared with a direct ngspice operating point (second deck, conventional
  wiring: PMOS source and bulk on VDD, ID read from the drain source's
  current): tt nfet_01v8 L 1 um 0.7 V, pfet_01v8 L 2 um 0.9 V, pfet_01v8_lvt
  L 0.5 um 0.6 V; ss pfet_01v8_lvt L 2 um 0.63 V; ff nfet_01v8 L 4 um 0.5 V.
  gm/ID and ID/W agree within 0.004 % (the test's limit is 1 %); the same test
  run with W = 8 um in the direct deck fails all five ID/W comparisons.
  The sf and fs tables have no direct operating point of their own yet
  (`tests/gmid.test` case 5.1 covers the tt, ss and ff tables).
