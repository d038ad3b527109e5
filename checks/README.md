# Own layout checks

| check | command | what it proves | what makes it fail (exit 1, last line `GUARD FAIL: ...`) |
|---|---|---|---|
| guard ring | `$PYTHON_EXE checks/guard_ring.py build/CHIP/gds/pnp_group.gds --top pnp_group` | On the flattened top cell, every PNP lies inside a hole of the merged p+ substrate tap, so inside one closed loop that is a single connected piece of p+ tap, and that loop reaches a text label `VSS` through licon1, li1, mcon, met1, via and met2. | the file is missing, empty, not GDS (no GDS header record) or unreadable by KLayout (garbled or truncated); the top cell is missing or ambiguous; the layout has no PNP (nothing to prove); any PNP without a closed p+ tap loop; a loop that reaches no `VSS` label; any exception inside the check; klayout.db not importable; a usage error |
| guard ring tests | `$PYTHON_EXE -m unittest -v tests/test_guard_ring.py` (from the repository root) | the check passes and fails on the synthetic layouts of `tests/cases/guard/make_cases.py` as each test names, and on the real chip A group: the group passes, and a copy with any one side of the ring deleted (left, right, bottom, top, one copy each) fails | any test failing; the five real-layout tests fail while `build/chip_a/gds/pnp_group.gds` is not built |
| string order | `tclsh checks/res_strings.tcl CHIP` (after `make`; tests: `tclsh tests/res_strings.test`) | `build/CHIP/mag/res_array.mag` and `pnp_group.mag`, each extracted hierarchically in Magic (`-dnull`, the kit's magicrc, output under `build/CHIP/res_strings/`), hold the same leaf instances as `build/CHIP/res_array.spice` and `pnp_group.spice`, and every pin of each (`res_finger` R0 R1 SUB, `pnp_unit` C B E) is on the same net: port nets under their own names, inner nets mapped one to one. So each finger sits in its planned string and order with R0 toward X, and no A unit of the PNP group is swapped with a B unit; what signoff's LVS, which merges series and parallel resistors and drops shorted dummies, cannot see. It proves nothing of DRC, device sizes or where the instances are drawn (tests/tile.test checks the positions). | a missing schematic, layout or leaf schematic; `magic` not on PATH or PDK_ROOT unset; Magic stopping with an error, writing no netlist or reading the leaf from elsewhere than `leaf/`; a line of either netlist that the check does not read; an instance of another cell or with a wrong pin count; a finger or unit in one netlist only; port lists that differ; a pin whose net breaks the mapping (one line per mismatch, then last line `STRINGS FAIL CHIP: ...`; a pass ends `STRINGS PASS CHIP: N fingers, M inner nets match; ...`) |

Output: one line per PNP, numbered by position (lowest y first, then lowest x),
`pnp N at (x, y) um: ring ok` or `... no closed p+ tap loop` or `... loop not
tied to VSS`, then `GUARD PASS: N PNP devices, each inside a closed p+ tap
ring tied to VSS` (exit 0) or `GUARD FAIL: K of N PNP devices ...; first: `
and the first failing PNP's line (exit 1).

## Layer logic (SKY130 GDS numbers)

| term | layers |
|---|---|
| PNP device | each merged nwell (64/20) piece that overlaps PNPID (82/44); a PNPID piece over no nwell counts as a device by itself |
| p+ substrate tap | tap (65/44) AND psdm (94/20) NOT nwell (64/20), merged so that pieces touching only at a corner point stay apart |
| closed loop | a merged p+ tap piece with a hole; a PNP passes a loop when its nwell piece lies inside (or on the edge of) one of that piece's holes |
| trace to VSS | the loop piece, licon1 66/44, li1 67/20, mcon 67/44, met1 68/20, via 68/44, met2 69/20; shapes of adjacent layers join when their areas overlap (touching edges do not join); repeated until nothing new is reached |
| VSS label | a text whose string is exactly `VSS` on datatype 5, 16 or 20 of li1 (67), met1 (68) or met2 (69), inside or on the edge of a reached shape of that layer |

With two enclosing loops (rings one inside the other) a PNP passes when either
loop reaches `VSS`.

Why the device is the nwell and not the PNPID piece: Magic's sky130A tech
writes PNPID as the `pnp` area grown by 0.4 um and then bloated into every
p+ tap shape that touches it, so PNPID can run over the guard ring itself and
join several units. A scratch Magic run (a `pnp` box 0.7 um from a
`psubdiff` ring, written with `gds write`; not kept) gave one PNPID piece
covering the whole ring; the nwell piece stayed the device's own extent.

## What the guard-ring check does not prove

- DRC of the ring (widths, spacings, contact counts and enclosures): that is
  the `signoff` DRC's job.
- That the `VSS` label is the same net as VSS outside the cell, or that the
  label is a port: only that the ring reaches some shape labelled `VSS`.
- That the ring's tie is low-resistance: one licon and one mcon anywhere on
  the loop are enough.
- Any electrical property of the PNPs (device recognition, size, LVS).
- PNPs that share one merged nwell count as one device; the check then proves
  the shared nwell is enclosed, not each emitter separately.
- Labels on layers other than li1, met1 and met2, metal above met2, and
  connections through poly or n+ diffusion are not traced.
- Nothing about cells other than the named (or single) top cell.

## Tests run

`$PYTHON_EXE -m unittest -v tests/test_guard_ring.py` (40 tests, about 8 s),
run on the chip A group as tiled by `bin/oratrim tile chip_a` at the time of
writing: 39 passed, 1 failed.

| real-layout test | result |
|---|---|
| `test_real_pnp_group_passes` | pass: `GUARD PASS: 24 PNP devices, each inside a closed p+ tap ring tied to VSS` |
| `test_real_pnp_group_with_right_side_cut_fails` | pass: `GUARD FAIL: 4 of 24 ...` (the right-hand column) |
| `test_real_pnp_group_with_bottom_side_cut_fails` | pass: `GUARD FAIL: 24 of 24 ...` |
| `test_real_pnp_group_with_top_side_cut_fails` | pass: `GUARD FAIL: 24 of 24 ...` |
| `test_real_pnp_group_with_left_side_cut_fails` | known miss: the check prints `GUARD PASS: 24 PNP devices ...` on the cut copy |

Why the left-side cut still passes: each `pnp_unit` carries its collector
strip of p+ tap along its left edge, full height. In the tiled group these
strips form one vertical rail per column, from the ring's bottom side to its
top side, and the first rail abuts the ring's left side. The merged p+ tap is
one piece with 6 holes, one per column of 4 units; with the ring's left side
deleted the first rail still closes the first column's loop. The check reads
this correctly (each PNP is still inside a closed p+ tap loop tied to VSS);
the test's premise, that every ring side is needed, does not hold for this
layout. The test stays in as a listed miss (`tests/misses`); it is never
swapped for one that passes.

In the first run, before the group was tiled, the real-layout tests failed
with "layout not built"; they never skip.
