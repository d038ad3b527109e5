# Probe: op-amp halves with long regular-Vt loads (repair of step 3, attempts 2 and 3)

A study of the op-amp offset rows' reach, not a signed-off design. The signed-off
leaves are unchanged; this folder keeps the schematics and the generator changes
that were tried, so that the figures below can be made again.

| attempt | leaves | role | I_b, uA | k | offset sigma at tt, 40 samples, mV | line (chip A), mV |
|---|---|---|---|---|---|---|
| 2 | long loads, cascode bias as signed off | la | 0.05 / 0.1 / 0.56 | 2 | 3.63 / 3.16 / 2.09 | 0.83 |
| 2 | long loads, cascode bias as signed off | a3 | 0.05 / 0.1 / 0.56 | 2 | 3.65 / 3.18 / 2.11 | 0.35 |
| 2 | long loads, cascode bias as signed off | a12 | 0.05 / 0.1 / 0.33 | 2 | no working point (follower offset 0.26 to 0.79 V) | 0.31 |
| 3 | long loads, weak cascode-bias devices two L 20 um gates in series | la | 0.1 / 0.2 / 0.33 | 2 | 2.07 / 1.73 / 1.51 | 0.83 |
| 3 | the same | a3 | 0.1 / 0.2 / 0.33 | 2 | 2.09 / 1.75 / 1.52 | 0.35 |
| 3 | the same | a12 | 0.1 / 0.2 / 0.33 | 2 | no working point (follower offset 0.50 to 0.79 V) | 0.31 |

Attempt 1 is the study of the signed-off leaves against k (benches/probes/opamp_offset_k.tcl:
A1/A2 of chip A 4.76, 3.66 and 2.80 mV at k 2, 4 and 8). The signed-off cells measured
8.48, 4.76 and 8.09 mV (la, a12, a3, chip A, signoff runs of fa14a8b).

Run: with the four schematics of this folder copied over leaf/ (and the generators
patched with `patch -p1 < benches/probes/long_leaves/generators.patch`, which draws
the same devices; Magic's DRC of each leaf alone found no error), `bin/oratrim
netlist-opamps chip_a`, `.param ib_uA` of benches/tsense_a/opamp_ROLE_offset.sp set
to the current of the table, then `signoff sim signoff/tsense_a.toml
opamp_ROLE_offset --schematic --samples 40` (schematic, kit models, fixed seeds
1 to 40). Runs of 2026-12-24 on commit e825487 with the changes of this folder; no
extracted layout was simulated.

## The leaves tried

| device | signed off | tried |
|---|---|---|
| input pair, n half | nfet_01v8 W 2 L 1 | nfet_01v8 W 12 L 20 |
| input pair, p half | pfet_01v8_lvt W 2 L 1 | pfet_01v8_lvt W 12 L 20 |
| fold sources (n half) | two pfet_01v8_lvt W 2 L 2 | pfet_01v8 W 12 + W 2, L 20 |
| fold sinks (p half) | two nfet_01v8 W 2 L 2 | nfet_01v8 W 12 + W 2, L 20 |
| mirror | nfet_01v8 / pfet_01v8 W 2 L 2 | W 2 L 20 |
| tails | W 2 L 2 | W 12 L 20, six times the bias diode |
| bias diodes NB, PB | W 2 L 2 (PB lvt) | W 2 L 20, PB pfet_01v8 |
| weak cascode-bias devices | one W 2 L 16 | two W 2 L 20 in series (attempt 3) |
| second-stage source MP | pfet_01v8_lvt W 2 L 1 | pfet_01v8 W 2 L 4 |

The kit's combined models bin no MOSFET longer than L 20 um (ngspice: "could not
find a valid modelname" at L 40 um), so a longer device is a series stack.

## What the probe showed

Injecting 1 mV in series with one side's gates (kit models, no mismatch, la
follower at tt, attempt 2 leaves; scratch decks made from the offset bench's run
deck, not committed) moved the output by 1.00 mV for the pair, 1.50 to
1.92 mV for the fold sinks, 0.99 to 1.61 mV for the NMOS cascode and 0.29 to
0.72 mV for the mirror (I_b 0.56 to 0.05 uA). The fold sinks and the cascode should
add far less than the pair: they do because the fold sinks sit out of saturation
(V_DS 0.069 V against V_DSAT 0.132 V at I_b 0.2 uA; 0.102 V against 0.132 V with
attempt 3's bias) and because the pair, W/L 0.6 at about 0.9 uA, sits in strong
inversion (gm/ID 7.7 /V) while the fold sinks carry more current at a higher gm/ID.

So the two-column half cannot hold the devices that the offset lines need: the
pair must be wide and short enough to sit in weak inversion (W/L about 5 and more
at these currents) and the loads narrow and long enough to sit in strong
inversion (W/L about 0.05: series stacks of L 20 um gates), with a cascode bias
that leaves the loads V_DSAT plus margin. A half whose columns share one width
gives neither. See "Op-amp offset" in docs/opamp_sizing.md.
