# Oratrim

Oratrim is a Tcl sizing tool for two SKY130 blocks: a per-chip spec dict goes
in, a sized SPICE netlist and a Magic layout tiled from our own hand-drawn leaf
cells come out. The blocks are an on-die temperature sensor on the
logarithmic-amplifier-pair principle ("Fully Integrated Low Power Temperature
Measurement Circuit Design in 28nm Process", Sections II and III) and a 4-bit
trim-fuse read path. The plan is the project's architecture; the review table is
`docs/review.md`; what is not built or not met yet is `signoff/pending`.

## Two commands on a fresh machine

| command | what it does |
|---|---|
| `make` | builds both chips' netlists and layouts (today: each chip's sizes dict and its PNP group, resistor array and sensing core; its op-amp counts file `build/CHIP/opamps.tcl` from the op-amp sizing, which fails the build if a role is rejected, and the three op-amps `opamp_la`, `opamp_a12` and `opamp_a3` from it: schematics, Magic layouts and GDS under `build/CHIP/`; and each chip's budget `build/CHIP/budget.txt` from `bin/oratrim size CHIP`, which fails the build when the sigma RSS is over 2.0 mV with every line pending the op-amps' redraw taken at its own line) |
| `make check` | runs the tests (`tclsh tests/run.tcl`, last line `N passed, N failed`), the guard-ring check of both PNP groups (`make check-guard`), the string-order check of the resistor arrays and PNP groups (`make check-strings`), every signoff run (`signoff run signoff/tsense_a.toml`, `signoff/tsense_b.toml`) the comparison of the tool's predicted delta V_EB with the extracted core's (`make check-predict`), and of each op-amp's predicted offset sigma with the sign-off's 40 samples, within 25 % (`make check-offset`) |

`.ci/run` installs what is missing, builds from clean with an empty HOME, runs
`make check`, prints `signoff/pending`, and fails on any `SIGNOFF FAIL` or
`SIGNOFF ERROR`.

## Tools it needs

| tool | used for | where it comes from |
|---|---|---|
| `signoff` | the project's sign-off: kit DRC, LVS with Magic and Netgen, extraction, benches over corners and mismatch against the locked specification | the machine image (`/usr/local/bin/signoff`). Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that failed is on the pending list |
| ngspice | benches, characterisation decks | the machine image |
| Magic (with the kit's `sky130A.magicrc`) | leaf cells, tiling, GDS | the machine image |
| Netgen | LVS, through `signoff` | the machine image |
| KLayout with `$PYTHON_EXE` | the guard-ring check (`checks/guard_ring.py`) | the machine image (`/opt/eda/bin/python3` has the `klayout` module) |
| tclsh 8.6 with tcllib | the tool (`bin/oratrim`, `oratrim/*.tcl`) and its tcltest suites | Debian's `tcl` and `tcllib` |
| make, patch, git, rsync | build, fault patches, lock copy | Debian |

Process kit: SKY130 (`sky130A` under `$PDK_ROOT`), models from
`libs.tech/combined/sky130.lib.spice`. Every package the project names is served
here; none was replaced.

## The tool

| command | prints or writes |
|---|---|
| `bin/oratrim paper` | the paper's common-bias case (m_r = 1/12, A = 3): slope and V_det at -40, 25, 125 C beside the paper's Table 2 values (a comparison only) |
| `bin/oratrim check-spec FILE` | OK, or the error naming the key and the allowed range |
| `bin/oratrim sizes CHIP` | `build/CHIP/sizes.tcl`: branch currents, PNP units per branch, resistor finger counts with the excess-corrected ratio |
| `bin/oratrim char CHIP` | `char/CHIP_pnp_excess.csv` (committed): the extracted PNP pair's excess over V_T ln(1/m_r) against I_1 and temperature (`make char` remakes both) |
| `bin/oratrim predict CHIP` | predicted slopes of delta V_EB and V_det with and without the excess, the ratio and R3/R2, and the branch currents with the model card's resistor TC applied by hand (DR-8) |
| `bin/oratrim size CHIP ?COUNTS_FILE?` | the budget of architecture 2.6 in the chip's own column: the PNP I_S and R_1:R_2 lines, then every sigma line output-referred at the chip's gain (predicted, measured or the line itself), their RSS against 2.0 mV, the systematic sum, every sub-block's area (drawn or projected; an op-amp whose drawn cell misses its offset line at the area of a design that meets it, `char/opamp_line_areas.tcl`) and the projected block against 40 000 um2 (docs/budget.md); exit 1 when the RSS is over 2.0 mV with the lines pending the op-amps' redraw at their own lines |
| `bin/oratrim mismatch` | `char/mos_mismatch.csv` (committed): sigma of Delta V_GS of diode-connected nfet_01v8, pfet_01v8 and pfet_01v8_lvt pairs at four sizes, 200 fixed seeds, and each device's coefficient A (`make char` remakes it; char/README.md) |
| `bin/oratrim gmid DEVICE_CORNER` | `gmid/DEVICE_CORNER.csv` (committed): gm/ID, ID/W, gm/gds, VGS, VDSAT, VTH of nfet_01v8, pfet_01v8 or pfet_01v8_lvt at tt 27 C 1.8 V, ss -40 C 1.62 V or ff 125 C 1.98 V, and sf and fs at -40 C 1.62 V and 125 C 1.98 V (`make gmid` remakes the fifteen) |
| `bin/oratrim netlist CHIP` | `build/CHIP/{pnp_group,res_array,core}.spice` |
| `bin/oratrim tile CHIP` | `build/CHIP/mag/*.mag` and `build/CHIP/gds/*.gds` of the same cells (Magic, `-dnull`) |
| `bin/oratrim opamps CHIP` | the op-amp sizing of the three roles (log-amp op-amp la, A1/A2 a12, A3 a3) from the gm/ID tables at the five corners and the predicted input offset sigma against each role's line (mismatch table); each op-amp's current at tt and at ff_hot with the card TC applied by hand, and their sum at tt; `build/CHIP/opamps.tcl` (the counts and predicted offsets) only when every role passes, otherwise exit 1 naming the role and the corner or the offset. A role listed as pending its redrawn leaves (`oratrim::opamp::offset_pending`) is sized for its other limits and its offset printed as missed |
| `bin/oratrim netlist-opamps CHIP` | `build/CHIP/opamp_{la,a12,a3}.spice` from the counts file (a role whose counts say `ROLE_leaves redrawn` is built from its redrawn leaf set, docs/opamp_topology.md "Leaf sets"; the sizing writes no such key) |
| `bin/oratrim tile-opamps CHIP` | `build/CHIP/mag/opamp_{la,a12,a3}.mag` and their GDS, tiled from the op-amp leaves |

## Layout of the repository

    chips/      per-chip spec dicts (chip_a.tcl, chip_b.tcl)
    oratrim/    the Tcl stages: spec, equations, char, mismatch, gmid, size, budget, opamp, netlist, tile
    char/       PNP excess and MOS mismatch characterisation decks and their committed tables; measured sigma figures;
                op-amp areas at their offset lines (written by benches/probes/offset_redesign/area.tcl)
    gmid/       gm/ID sweep deck and its committed tables
    bin/        the command line
    leaf/       hand-drawn leaf cells (.mag) and their schematics (.spice)
    benches/    ngspice decks, one folder per design; probes/ holds studies (not sign-off runs), among them
                offset_redesign: the op-amps redesigned for their offset lines on schematics
    checks/     own checks (guard ring; string order; predicted against extracted delta V_EB; predicted against signed-off op-amp offsets)
    signoff/    configurations, locked copies of the specification, pending
    docs/       the review table
    tests/      tcltest and unittest suites; cases (own inputs), faults (planted bugs)

## Sign-off timing (DR-11)

| run | cores | wall time | date, commit |
|---|---|---|---|
| `taskset -c 0,1 signoff run signoff/tsense_a.toml` | 2 | 14.4 s, 13.4 s (two runs) | 2026-12-24, 15a2a08 (step 1: PNP group only) |
| `signoff run signoff/tsense_a.toml` | 8 | 10.3 s, 9.1 s (two runs) | 2026-12-24, 15a2a08 |
| `taskset -c 0,1 signoff run signoff/tsense_a.toml` | 2 | 65.6 s | 2026-12-24, 533f949 (with arrays and cores) |
| `signoff run signoff/tsense_a.toml` | 8 | 21.6 s | 2026-12-24, 533f949 |
| `taskset -c 0,1 signoff run signoff/tsense_b.toml` | 2 | 73.9 s | 2026-12-24, 533f949 |
| `taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME | 2 | 43.7 s (15a2a08), 163.4 s (533f949) | 2026-12-24 |
| `taskset -c 0,1 signoff run signoff/tsense_a.toml` | 2 | 1 min 45 s (105 s) | 2026-12-24, fa14a8b (with the three op-amps and their six benches) |
| `taskset -c 0,1 signoff run signoff/tsense_b.toml` | 2 | 1 min 54 s (114 s) | 2026-12-24, fa14a8b |
| `taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME | 2 | 5 min 8 s (307.8 s, `time`) | 2026-12-24, df1829d |
| `make -j2 signoff-a signoff-b` (both runs side by side) | 8 | 1 min 28 s (87.7 s, `time`) | 2026-12-24, working tree of 8b374b5 (with the offset rows binding) |
| `taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME (`env -i`, CI=true) | 2 | 5 min 39 s (339.3 s, `time`) | 2026-12-24, 8b374b5 |
| `make -j2 signoff-a signoff-b` (both runs side by side) | 8 | 1 min 19 s (79.0 s, `time`) | 2026-12-24, working tree of 283b613 |
| `taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME (`env -i`, CI=true) | 2 | 6 min 53 s (413.1 s, `time`) | 2026-12-24, 283b613 (the gm/ID tables to L 20 and the study's tests; last line "634 passed, 1 failed", the 1 the listed guard-ring miss) |
| `taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME (`env -i`, CI=true) | 2 | 7 min 38 s (457.6 s, `time`) | 2026-12-24, 09b99d6 (with the seven redrawn op-amp leaves in both runs' libraries; "636 passed, 1 failed") |
| `taskset -c 0,1 bash .ci/run` on a clean clone, empty HOME (`env -i`, CI=true) | 2 | 7 min 8 s (427.9 s, `time`) | 2026-12-24, c1a1307 (leaf sets per role in the netlister and tiler; "644 passed, 1 failed", the 1 the listed guard-ring miss) |

Times from `/usr/bin/time` around each command up to 533f949; the fa14a8b
times are `time` around each run; the two fa14a8b runs ran at the same time, on cores 0-1 and
2-3 of this machine. Today a run holds
the leaves, the PNP groups, resistor arrays and cores, the three op-amp cells,
the core bench (five corners, 40 mismatch samples, two copies of the core in
the deck), the six op-amp benches (three at five corners, three offset benches
at tt with 40 mismatch samples) and the no_guard_ring fault; the budget of
architecture section 8 is 15 minutes a run on 2 cores.

## Open items

`signoff/pending` lists every row, cell, fault and view not built or not met
yet; CI prints it. Rows whose reason starts with `tool:` are places where
`signoff` itself can't serve the design; each names the own check that stands
in. The review table (`docs/review.md`) gives each finding of the design
reviews with the test or run that covers it.
