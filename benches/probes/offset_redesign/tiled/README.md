# Op-amp cells tiled from the redrawn leaf sets (scratch chips rda, rdb)

Runs of 2026-12-24 on the working tree of the change that brought the leaf sets to the netlister and
the tiler, in a scratch clone of the repository. The inputs are kept in this folder: the counts files,
the scratch configurations, the deck copies (decks/) and the two scripts. They name the paths
build/tile_redrawn/...: to run them again, copy this folder to build/tile_redrawn/ and run the
commands below from the repository root. The logs and run folders were not kept.
The chips' own op-amp cells (build/chip_a, build/chip_b) do not use these leaves; the cells below
exist only under the scratch chip names `rda` (chip A's counts) and `rdb` (chip B's counts).

## 1. Cells, areas and sign-off checks

| chip (scratch) | cell | leaves | k / m / c | I_b, uA | bounding box, um (Magic) | area, um2 (Magic box) | area_um2 (signoff) | drc | lvs | pex wiring |
|---|---|---|---|---|---|---|---|---|---|---|
| rda | opamp_la | opamp_la_half, opamp_la_bias, opamp_la_out | 2 / 4 / 22 | 0.2 | 211.35 x 93.265 | 19 712 | 19 794 | no violation | 104 devices and 6 ports match | 1163 fF |
| rda | opamp_a12 | opamp_a12_half, opamp_a12_bias, opamp_out | 2 / 5 / 6 | 0.33 | 172.76 x 53.08 | 9 170 | 9 223.6 | no violation | 109 devices and 6 ports match | 659.7 fF |
| rda | opamp_a3 | opamp_a3_half, opamp_a3_bias, opamp_out | 2 / 2 / 6 | 0.15 | 272.13 x 129.88 | 35 344 | 35 456 | no violation | 155 devices and 6 ports match | 2690 fF |
| rdb | opamp_la | as rda | 2 / 4 / 22 | 0.2 | 211.35 x 93.265 | 19 712 | 19 794 | no violation | 104 devices and 6 ports match | 1163 fF |
| rdb | opamp_a12 | as rda | 5 / 8 / 16 | 0.25 | 379.40 x 53.08 | 20 139 | 20 218 | no violation | 216 devices and 6 ports match | 1442 fF |
| rdb | opamp_a3 | as rda | 2 / 2 / 6 | 0.15 | 272.13 x 129.88 | 35 344 | 35 456 | no violation | 155 devices and 6 ports match | 2690 fF |

Op-amp block (three cells, Magic boxes): rda 64 226 um2, rdb 75 195 um2. Today's chip A cells
(build/chip_a, same Magic script): opamp_la 102.97 x 33.00, opamp_a12 78.96 x 33.00, opamp_a3 137.41 x 33.00 um.

Commands (from the repository root):

    bin/oratrim netlist-opamps rda build/tile_redrawn/counts_rda.tcl
    bin/oratrim tile-opamps rda build/tile_redrawn/counts_rda.tcl        # the same for rdb
    signoff run build/tile_redrawn/rda.toml --only drc,lvs,pex -v        # log: signoff_rda.log
    signoff run build/tile_redrawn/rdb.toml --only drc,lvs,pex -v        # log: signoff_rdb.log
    CHIPS=rda magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc build/tile_redrawn/bbox.tcl   # boxes, once a chip

counts_rda.tcl and counts_rdb.tcl hold the study's counts and bias currents
(benches/probes/offset_redesign/ROLE/chip_X/opamp_ROLE.spice, ROLE/ib_uA.tcl) with
`ROLE_leaves redrawn` for every role. rda.toml and rdb.toml include signoff/tsense_a.limits.toml,
take the [library] of signoff/tsense_a.toml and list the three scratch cells.

Verdict of both runs: `SIGNOFF FAIL ... 2 passed; failed: lvs`. The only failed items are the
library cells guard_ring and guard_ring_corner ("the schematic holds no device"), which the
project's configurations carry as `tool:` rows of signoff/pending under their own names; the
scratch names have no such rows. Every op-amp cell and every leaf passes drc, lvs and pex.

The netlists' instance lines equal the study's (benches/probes/offset_redesign/ROLE/chip_X/opamp_ROLE.spice,
compared without the leaf names) for la and a12 on both chips; for a3 they differ only in the
dummies' X pin, which is VDD here (the a3 dummy ties X to the VDD rail) and VSS in the study.

## 2. Extracted cell against its schematic (chip A, rda)

Same decks, same configuration, same fixed seeds: `signoff sim CONFIG BENCH` (extracted, the
default) and the same with `--schematic` (build/tile_redrawn/sch_runs.sh). Decks: scratch copies
in build/tile_redrawn/decks/ of benches/tsense_a/opamp_ROLE.sp and opamp_ROLE_offset.sp with
`.param ib_uA` set to the study's value (la 0.2, a12 0.33 (unchanged), a3 0.15). Configurations:
rda_sim.toml (a12), rda_sim_a3.toml, rda_sim_la.toml (rda.toml plus the two benches). Corners:
the five of signoff/tsense_a.limits.toml. Offset: `--corner tt --samples 40`.

Chip A rows (signoff/tsense_a.toml): gain >= 80 dB, PM >= 60 deg; windows la 0.1 / 0.55 mV,
a12 0.089 / 1.0 mV, a3 0.25 / 0.04 mV (in / out); offset sigma la 0.825, a12 0.306, a3 0.35 mV.

| role | offset sigma, 40 samples at tt, mV: extracted | schematic | study (schematic) | line | worst PM, deg: extracted | schematic | rows the extracted cell misses |
|---|---|---|---|---|---|---|---|
| la | 0.459 | 0.399 | 0.399 | 0.825 | 59.00 (ff_hot) | 63.56 (ff_hot) | PM at ff_hot (59.00) |
| a12 | 0.271 | 0.250 | 0.2505 | 0.306 | 57.32 (sf_cold) | 62.55 (sf_cold) | PM at tt (59.75), ss_cold (59.19), sf_cold (57.32) |
| a3 | 0.352 | 0.295 | 0.2908 (0.294 with five W 22 pair instances) | 0.35 | 47.52 (ff_hot) | 64.64 (ff_hot) | PM at every corner (47.5 to 58.1); offset 0.352 over 0.35 |

Logs: sim_ROLE.log, sim_ROLE_offset.log (extracted), sch_ROLE.log, sch_ROLE_offset.log (schematic).
The schematic runs reproduce the study's figures (a12 tt 106.78 dB, 63.21 deg; a3 tt 111.29 dB,
68.95 deg; la tt 116.54 dB, 66.20 deg, the study's chip B set table), so the netlister's cells are
the study's circuits.

opamp_la (rda), extracted / schematic:

| corner | gain_dB | pm_deg | ugf_kHz | in_err_mV | out_err_mV | idd_uA |
|---|---|---|---|---|---|---|
| tt | 115.64 / 116.54 | 62.94 / 66.20 | 205 / 217 | 0.00029 / 0.00028 | 0.00070 / 0.00069 | 7.50 / 7.50 |
| ss_cold | 113.29 / 114.14 | 65.90 / 68.38 | 213 / 223 | 0.01123 / 0.01168 | 0.00093 / 0.00091 | 7.32 / 7.32 |
| ff_hot | 109.95 / 110.96 | 59.00 / 63.56 | 189 / 204 | 0.00075 / 0.00072 | 0.00172 / 0.00173 | 7.70 / 7.69 |
| sf_cold | 112.79 / 113.64 | 63.95 / 66.42 | 237 / 249 | 0.01882 / 0.01989 | 0.00099 / 0.00098 | 7.26 / 7.26 |
| fs_hot | 114.50 / 115.22 | 60.69 / 65.51 | 170 / 182 | 0.00050 / 0.00049 | 0.00088 / 0.00091 | 7.80 / 7.80 |

opamp_a12 (rda), extracted / schematic:

| corner | gain_dB | pm_deg | ugf_kHz | in_err_mV | out_err_mV | idd_uA |
|---|---|---|---|---|---|---|
| tt | 106.60 / 106.78 | 59.75 / 63.21 | 360 / 347 | 0.00034 / 0.00034 | 0.00564 / 0.00553 | 6.63 / 6.56 |
| ss_cold | 104.11 / 104.45 | 59.19 / 63.39 | 379 / 355 | 0.00034 / 0.00036 | 0.00748 / 0.00721 | 5.63 / 5.54 |
| ff_hot | 106.97 / 107.13 | 60.19 / 63.04 | 320 / 315 | 0.00039 / 0.00040 | 0.00703 / 0.00689 | 7.33 / 7.27 |
| sf_cold | 104.55 / 104.75 | 57.32 / 62.55 | 445 / 451 | 0.00029 / 0.00031 | 0.00735 / 0.00719 | 5.46 / 5.43 |
| fs_hot | 106.80 / 107.09 | 60.49 / 63.25 | 273 / 256 | 0.00036 / 0.00038 | 0.00646 / 0.00625 | 7.52 / 7.43 |

opamp_a3 (rda), extracted / schematic:

| corner | gain_dB | pm_deg | ugf_kHz | in_err_mV | out_err_mV | idd_uA |
|---|---|---|---|---|---|---|
| tt | 111.29 / 111.29 | 54.82 / 68.95 | 280 / 309 | 0.00053 / 0.00053 | 0.00012 / 0.00012 | 5.18 / 5.18 |
| ss_cold | 110.75 / 110.75 | 58.08 / 69.16 | 277 / 296 | 0.00052 / 0.00052 | 0.00015 / 0.00015 | 4.95 / 4.95 |
| ff_hot | 88.50 / 88.47 | 47.52 / 64.64 | 273 / 318 | 0.01033 / 0.01032 | 0.00075 / 0.00075 | 5.24 / 5.24 |
| sf_cold | 111.46 / 111.46 | 57.42 / 69.92 | 308 / 333 | 0.00034 / 0.00034 | 0.00013 / 0.00013 | 4.86 / 4.86 |
| fs_hot | 98.75 / 98.73 | 48.69 / 65.06 | 241 / 275 | 0.03283 / 0.03280 | 0.00033 / 0.00033 | 5.28 / 5.28 |

Gain, windows and supply of the extracted cells are the schematic's within 1 dB and a few
percent; the phase margin is not: 3 to 5 deg lower in la and a12, 11 to 17 deg lower in a3.
The extracted netlists carry what the schematics lack: the devices' diffusion areas (ad, as,
pd, ps; a3's pair, five W 22 fingers, on the fold node F) and the wiring capacitance (pex:
per-net sums of the `Cw` lines of build/signoff/tile_redrawn_rda/netlists/opamp_a3.spice, X1
121 fF, X2 122 fF, TAIL 212 fF, IB 233 fF; of opamp_a12.spice, X2 104 fF, X1 77 fF, FB 71 fF;
each a3 half alone holds 42 fF of wiring on F). Which of these moves the non-dominant poles most
was not separated: no run with the diffusion areas alone, or with the tiler's straps alone.
The extracted offsets are 8 to 19 % above the schematic's; a 40-sample sigma has a standard
error of about 11 %, and the extracted netlists hold the fingers as separate devices (so the
same seeds draw different samples), so these differences are not shown to be systematic.

## 3. Today's cells unchanged

| check | command | result |
|---|---|---|
| schematics | `make all` before the change (after `touch oratrim/tile.tcl oratrim/netlist.tcl`, outputs copied to /tmp/h_tile_base) and after it; `cmp` | opamp_la, opamp_a12, opamp_a3 .spice of chip_a and chip_b: the same bytes |
| layouts | the same runs; `diff` of the .mag without its `timestamp` lines | the same for all six (only the cell's own timestamp line differs) |
| GDS | the same runs; record-by-record comparison with the BGNLIB/BGNSTR dates blanked (scratch python script) | the same for all six |
| tests | `tclsh tests/netlist.test`, `tclsh tests/tile.test`, `tclsh tests/opamp_cells.test`, `tclsh tests/opamp.test` | 48 / 48, 15 / 15, 70 / 70 (62 before, 8 new), 90 / 90 passed |

New tests (tests/opamp_cells.test, section 6): oc-6.1a to d (la_leaves `redrawnn`, a12_leaves
empty, a3_leaves `default`, a12_leaves `redrawn redrawn` refused by netlist-opamps naming the
key, no schematic left), oc-6.2 (tile-opamps refuses la_leaves `new`, earlier layouts removed),
oc-6.3 (all roles redrawn: the dummy, the first L half, the bias leaf and the first output unit
of each cell, pins written out by hand), oc-6.4 (without the key today's leaves and channel; a12
redrawn alone changes a12 only and adds FB to its channel), oc-6.5 (the ties' check passes the
table and fails a tie from la's G to its TG).

## 4. Not run, not done

- No chip's counts file names the redrawn sets; the sizing (oratrim::opamp) neither writes nor
  models `ROLE_leaves`, so `make` builds today's cells only.
- Simulation of rdb's cells (chip B decks) was not run; only rda's three cells were simulated.
- The phase-margin loss of the extracted cells is not diagnosed or repaired (m, c or the
  cascode sizes would be the sizing's next step); a3 also misses its offset line by 0.002 mV
  in this 40-sample draw.
- Slim dummies: the dummies are full redrawn halves (a3's 38 x 64 um each).

## 5. Sign-off output, every line

### signoff run build/tile_redrawn/rda.toml --only drc,lvs,pex -v

```
signoff 1.6c: tile_redrawn_rda (analog, sky130); logs in build/signoff/tile_redrawn_rda
PASS  pex          19 of 19 items passed, 8 s
        pass guard_ring: 0 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rda/netlists/guard_ring.spice
        pass guard_ring_corner: 0 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rda/netlists/guard_ring_corner.spice
        pass mim_cap: 13.68 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rda/netlists/mim_cap.spice
        pass opamp_a12: 659.7 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rda/netlists/opamp_a12.spice
        pass opamp_a12_bias: 57.86 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rda/netlists/opamp_a12_bias.spice
        pass opamp_a12_half: 66.09 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rda/netlists/opamp_a12_half.spice
        pass opamp_a3: 2690 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rda/netlists/opamp_a3.spice
        pass opamp_a3_bias: 119.1 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rda/netlists/opamp_a3_bias.spice
        pass opamp_a3_half: 393.9 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rda/netlists/opamp_a3_half.spice
        pass opamp_bias: 24.33 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rda/netlists/opamp_bias.spice
        pass opamp_half_n: 11.07 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rda/netlists/opamp_half_n.spice
        pass opamp_half_p: 12.2 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rda/netlists/opamp_half_p.spice
        pass opamp_la: 1163 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rda/netlists/opamp_la.spice
        pass opamp_la_bias: 101.6 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rda/netlists/opamp_la_bias.spice
        pass opamp_la_half: 113.5 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rda/netlists/opamp_la_half.spice
        pass opamp_la_out: 14.57 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rda/netlists/opamp_la_out.spice
        pass opamp_out: 2.933 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rda/netlists/opamp_out.spice
        pass pnp_unit: 3.004 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rda/netlists/pnp_unit.spice
        pass res_finger: 1.379 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rda/netlists/res_finger.spice
        note: wire resistance is extracted only where parasitics = "rc"
FAIL  lvs          17 of 19 items passed, 8 s
        fail guard_ring: the schematic holds no device
        fail guard_ring_corner: the schematic holds no device
        pass mim_cap: 1 devices and 2 ports match
        pass opamp_a12: 109 devices and 6 ports match
        pass opamp_a12_bias: 15 devices and 7 ports match
        pass opamp_a12_half: 13 devices and 10 ports match
        pass opamp_a3: 155 devices and 6 ports match
        pass opamp_a3_bias: 37 devices and 6 ports match
        pass opamp_a3_half: 18 devices and 10 ports match
        pass opamp_bias: 9 devices and 6 ports match
        pass opamp_half_n: 7 devices and 10 ports match
        pass opamp_half_p: 7 devices and 10 ports match
        pass opamp_la: 104 devices and 6 ports match
        pass opamp_la_bias: 20 devices and 6 ports match
        pass opamp_la_half: 9 devices and 10 ports match
        pass opamp_la_out: 2 devices and 5 ports match
        pass opamp_out: 2 devices and 5 ports match
        pass pnp_unit: 1 devices and 3 ports match
        pass res_finger: 1 devices and 3 ports match
PASS  drc          19 of 19 items passed, 16 s
        pass guard_ring: no violation
        pass guard_ring_corner: no violation
        pass mim_cap: no violation
        pass opamp_a12: no violation
        pass opamp_a12_bias: no violation
        pass opamp_a12_half: no violation
        pass opamp_a3: no violation
        pass opamp_a3_bias: no violation
        pass opamp_a3_half: no violation
        pass opamp_bias: no violation
        pass opamp_half_n: no violation
        pass opamp_half_p: no violation
        pass opamp_la: no violation
        pass opamp_la_bias: no violation
        pass opamp_la_half: no violation
        pass opamp_la_out: no violation
        pass opamp_out: no violation
        pass pnp_unit: no violation
        pass res_finger: no violation
        note: density rules run only on cells with density = true
        note: antenna rules are not run
figures: guard_ring.area_um2=5.8125 guard_ring_corner.area_um2=0.5625 opamp_half_n.area_um2=73.477 res_finger.area_um2=58.964 mim_cap.area_um2=139.37 opamp_out.area_um2=18.222 pnp_unit.area_um2=59.094 opamp_bias.area_um2=188.14 opamp_half_p.area_um2=86.868 opamp_la_out.area_um2=56.287 opamp_a12_half.area_um2=716.34 opamp_a12_bias.area_um2=360.54 opamp_la_bias.area_um2=956.34 opamp_la_half.area_um2=809.66 opamp_a3_half.area_um2=2472.1 opamp_a3_bias.area_um2=1446.5 opamp_a12.area_um2=9223.6 opamp_la.area_um2=19794 opamp_a3.area_um2=35456 opamp_half_n.wiring_fF=11.069 res_finger.wiring_fF=1.3792 mim_cap.wiring_fF=13.683 guard_ring_corner.wiring_fF=0 opamp_out.wiring_fF=2.9335 guard_ring.wiring_fF=0 pnp_unit.wiring_fF=3.0042 opamp_half_p.wiring_fF=12.199 opamp_bias.wiring_fF=24.333 opamp_la_out.wiring_fF=14.566 opamp_a12_half.wiring_fF=66.087 opamp_a12_bias.wiring_fF=57.858 opamp_la_bias.wiring_fF=101.61 opamp_la_half.wiring_fF=113.47 opamp_a3_half.wiring_fF=393.86 opamp_a3_bias.wiring_fF=119.05 opamp_a12.wiring_fF=659.72 opamp_la.wiring_fF=1163.2 opamp_a3.wiring_fF=2689.8
SIGNOFF FAIL tile_redrawn_rda (not signed off): 2 passed; failed: lvs; not run: lock, lef, spec, rebuilt, goals, faults
rc 1
```

### signoff run build/tile_redrawn/rdb.toml --only drc,lvs,pex -v

```
signoff 1.6c: tile_redrawn_rdb (analog, sky130); logs in build/signoff/tile_redrawn_rdb
PASS  pex          19 of 19 items passed, 8 s
        pass guard_ring: 0 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rdb/netlists/guard_ring.spice
        pass guard_ring_corner: 0 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rdb/netlists/guard_ring_corner.spice
        pass mim_cap: 13.68 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rdb/netlists/mim_cap.spice
        pass opamp_a12: 1442 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rdb/netlists/opamp_a12.spice
        pass opamp_a12_bias: 57.86 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rdb/netlists/opamp_a12_bias.spice
        pass opamp_a12_half: 66.09 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rdb/netlists/opamp_a12_half.spice
        pass opamp_a3: 2690 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rdb/netlists/opamp_a3.spice
        pass opamp_a3_bias: 119.1 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rdb/netlists/opamp_a3_bias.spice
        pass opamp_a3_half: 393.9 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rdb/netlists/opamp_a3_half.spice
        pass opamp_bias: 24.33 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rdb/netlists/opamp_bias.spice
        pass opamp_half_n: 11.07 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rdb/netlists/opamp_half_n.spice
        pass opamp_half_p: 12.2 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rdb/netlists/opamp_half_p.spice
        pass opamp_la: 1163 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rdb/netlists/opamp_la.spice
        pass opamp_la_bias: 101.6 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rdb/netlists/opamp_la_bias.spice
        pass opamp_la_half: 113.5 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rdb/netlists/opamp_la_half.spice
        pass opamp_la_out: 14.57 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rdb/netlists/opamp_la_out.spice
        pass opamp_out: 2.933 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rdb/netlists/opamp_out.spice
        pass pnp_unit: 3.004 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rdb/netlists/pnp_unit.spice
        pass res_finger: 1.379 fF and 0 resistors of wiring in build/signoff/tile_redrawn_rdb/netlists/res_finger.spice
        note: wire resistance is extracted only where parasitics = "rc"
FAIL  lvs          17 of 19 items passed, 8 s
        fail guard_ring: the schematic holds no device
        fail guard_ring_corner: the schematic holds no device
        pass mim_cap: 1 devices and 2 ports match
        pass opamp_a12: 216 devices and 6 ports match
        pass opamp_a12_bias: 15 devices and 7 ports match
        pass opamp_a12_half: 13 devices and 10 ports match
        pass opamp_a3: 155 devices and 6 ports match
        pass opamp_a3_bias: 37 devices and 6 ports match
        pass opamp_a3_half: 18 devices and 10 ports match
        pass opamp_bias: 9 devices and 6 ports match
        pass opamp_half_n: 7 devices and 10 ports match
        pass opamp_half_p: 7 devices and 10 ports match
        pass opamp_la: 104 devices and 6 ports match
        pass opamp_la_bias: 20 devices and 6 ports match
        pass opamp_la_half: 9 devices and 10 ports match
        pass opamp_la_out: 2 devices and 5 ports match
        pass opamp_out: 2 devices and 5 ports match
        pass pnp_unit: 1 devices and 3 ports match
        pass res_finger: 1 devices and 3 ports match
PASS  drc          19 of 19 items passed, 19 s
        pass guard_ring: no violation
        pass guard_ring_corner: no violation
        pass mim_cap: no violation
        pass opamp_a12: no violation
        pass opamp_a12_bias: no violation
        pass opamp_a12_half: no violation
        pass opamp_a3: no violation
        pass opamp_a3_bias: no violation
        pass opamp_a3_half: no violation
        pass opamp_bias: no violation
        pass opamp_half_n: no violation
        pass opamp_half_p: no violation
        pass opamp_la: no violation
        pass opamp_la_bias: no violation
        pass opamp_la_half: no violation
        pass opamp_la_out: no violation
        pass opamp_out: no violation
        pass pnp_unit: no violation
        pass res_finger: no violation
        note: density rules run only on cells with density = true
        note: antenna rules are not run
figures: guard_ring.area_um2=5.8125 guard_ring_corner.area_um2=0.5625 mim_cap.area_um2=139.37 res_finger.area_um2=58.964 opamp_out.area_um2=18.222 pnp_unit.area_um2=59.094 opamp_half_p.area_um2=86.868 opamp_half_n.area_um2=73.477 opamp_bias.area_um2=188.14 opamp_a12_half.area_um2=716.34 opamp_la_bias.area_um2=956.34 opamp_la_half.area_um2=809.66 opamp_la_out.area_um2=56.287 opamp_a3_half.area_um2=2472.1 opamp_a12_bias.area_um2=360.54 opamp_a3_bias.area_um2=1446.5 opamp_la.area_um2=19794 opamp_a12.area_um2=20218 opamp_a3.area_um2=35456 guard_ring.wiring_fF=0 mim_cap.wiring_fF=13.683 res_finger.wiring_fF=1.3792 opamp_out.wiring_fF=2.9335 pnp_unit.wiring_fF=3.0042 opamp_half_p.wiring_fF=12.199 guard_ring_corner.wiring_fF=0 opamp_half_n.wiring_fF=11.069 opamp_bias.wiring_fF=24.333 opamp_a12_half.wiring_fF=66.087 opamp_la_bias.wiring_fF=101.61 opamp_la_half.wiring_fF=113.47 opamp_la_out.wiring_fF=14.566 opamp_a3_half.wiring_fF=393.86 opamp_a12_bias.wiring_fF=57.858 opamp_a3_bias.wiring_fF=119.05 opamp_la.wiring_fF=1163.2 opamp_a12.wiring_fF=1442.4 opamp_a3.wiring_fF=2689.8
SIGNOFF FAIL tile_redrawn_rdb (not signed off): 2 passed; failed: lvs; not run: lock, lef, spec, rebuilt, goals, faults
rc 1
```

