# Op-amp topology: folded-cascode first stage, common-source second stage

The two-stage Miller op-amp of the first leaves (a simple pair with a mirror
load) gives at most 64 to 66 dB loaded at the five corners within 15 uA
("Op-amp sizing from the gm/ID tables", section "What the leaves would
need"), against the 80 dB of Oratrim architecture section 2.3 (DR-1). Every
op-amp role now uses a folded-cascode first stage with a low-voltage cascode
mirror, and an NMOS common-source second stage with a MIM Miller capacitor:
still two stages, as the architecture asks.

## Devices per leaf

Every device is a unit of W = 2 um. Currents are in units of I_b, the bias
current fed into the op-amp's `IB` port.

`opamp_half_n`, one side of an NMOS-input first stage (A1/A2, role a12):

| device | kit device | L, um | d g s b | current |
|---|---|---|---|---|
| M_in | `nfet_01v8` | 1 | F G S VSS | I_b |
| M_tail | `nfet_01v8` | 2 | S TG VSS VSS | I_b |
| M_top1, M_top2 | `pfet_01v8_lvt` | 2 | F PB VDD VDD | I_b each |
| M_pc | `pfet_01v8_lvt` | 2 | X CP F VDD | I_b |
| M_nc | `nfet_01v8` | 2 | X CN K VSS | I_b |
| M_sk | `nfet_01v8` | 2 | K XM VSS VSS | I_b |

`opamp_half_p`, one side of a PMOS-input first stage (log-amp op-amp la, A3):

| device | kit device | L, um | d g s b | current |
|---|---|---|---|---|
| M_in | `pfet_01v8_lvt` | 1 | F G S S | I_b |
| M_tail | `pfet_01v8_lvt` | 2 | S TG VDD VDD | I_b |
| M_bot1, M_bot2 | `nfet_01v8` | 2 | F NB VSS VSS | I_b each |
| M_nc | `nfet_01v8` | 2 | X CN F VSS | I_b |
| M_pc | `pfet_01v8_lvt` | 2 | X CP H VDD | I_b |
| M_ld | `pfet_01v8` | 2 | H XM VDD VDD | I_b |

F, K and H are inside the leaf. Ports: `opamp_half_n G X XM S TG PB CP CN VDD
VSS`, `opamp_half_p G X XM S TG NB CP CN VDD VSS`. M_ld is the regular-Vt
`pfet_01v8`: with the lvt device the mirror's V_SG at ff_hot and fs_hot
(about 0.25 V) is less than the two saturation voltages it must hold, and
the diode side's cascode leaves saturation (study below).

`opamp_bias`, the bias of one op-amp (one per op-amp):

| device | kit device | L, um | d g s b | role |
|---|---|---|---|---|
| M_nb | `nfet_01v8` | 2 | NB NB VSS VSS | takes I_b: V(NB) for the tails (n) and sinks |
| M_pb1 | `nfet_01v8` | 2 | PB NB VSS VSS | I_b into the PMOS diode |
| M_pb2 | `pfet_01v8_lvt` | 2 | PB PB VDD VDD | V(PB) for the tops, tails (p) and the second stage |
| M_cn1 | `pfet_01v8_lvt` | 2 | CN PB VDD VDD | I_b into the CN stack |
| M_cn2 | `nfet_01v8` | 2 | CN CN SCN VSS | diode |
| M_cn3 | `nfet_01v8` | 16 | SCN CN VSS VSS | weak device: V(SCN) 0.096 to 0.158 V |
| M_cp1 | `nfet_01v8` | 2 | CP NB VSS VSS | I_b out of the CP stack |
| M_cp2 | `pfet_01v8_lvt` | 2 | CP CP SCP VDD | diode |
| M_cp3 | `pfet_01v8_lvt` | 16 | SCP CP VDD VDD | weak device: VDD - V(SCP) 0.219 to 0.347 V |

Ports: `opamp_bias NB PB CN CP VDD VSS`. V(SCN) and VDD - V(SCP) above: the
last two columns of the study table below (I_b = 0.5 uA). V(CN) keeps every NMOS sink under a
cascode at V(SCN) of V_DS; V(CP) keeps every PMOS source under a cascode at
VDD - V(SCP).

`opamp_out` (unchanged leaf): MN, the common source (gate `GN` on the first
stage's output X2), and MP, its `pfet_01v8_lvt` current source (gate `GP` on
PB), both L = 1 um.

`mim_cap` (unchanged leaf): the Miller capacitor from X2 to OUT.

## The op-amp cell

`opamp_ROLE INP INN OUT IB VDD VSS` (ROLE la, a12 or a3). k halves a side
(`ROLE_k`, at least 2, on one common centroid), m `opamp_out` units, c
`mim_cap` units, one `opamp_bias`.

| net | what joins it |
|---|---|
| INN | G of the diode-side halves (side 1) |
| INP | G of the output-side halves (side 2) |
| X1 | X and XM of every side-1 half, XM of every side-2 half |
| X2 | X of every side-2 half, GN of every `opamp_out`, TOP of every `mim_cap` |
| OUT | OUT of every `opamp_out`, BOT of every `mim_cap` |
| S (tail) | S of every half |
| IB | NB of `opamp_bias`; TG of every `opamp_half_n` (a12); NB of every `opamp_half_p` (la, a3) |
| PB | PB of `opamp_bias`; PB of every `opamp_half_n`; TG of every `opamp_half_p`; GP of every `opamp_out` |
| CN, CP | of `opamp_bias` and of every half |

INP rises: the output-side fold current falls (n) or rises (p) and X2 falls,
so OUT rises: INP is the non-inverting input in both kinds.

### Leaf sets

| role | today's set (no `ROLE_leaves` key) | redrawn set (`ROLE_leaves redrawn`) | nets the redrawn set adds |
|---|---|---|---|
| la | `opamp_half_p`, `opamp_bias`, `opamp_out` | `opamp_la_half`, `opamp_la_bias`, `opamp_la_out` | none |
| a12 | `opamp_half_n`, `opamp_bias`, `opamp_out` | `opamp_a12_half`, `opamp_a12_bias`, `opamp_out` | FB: FB of `opamp_a12_bias` and of every half (the fold sources), its own channel vertical; PB then joins only the bias leaf and GP of every `opamp_out` |
| a3 | `opamp_half_p`, `opamp_bias`, `opamp_out` | `opamp_a3_half`, `opamp_a3_bias`, `opamp_out` | none; a dummy's X is on VDD (its X bar lies under the VDD rail) |

The set is chosen per role by the optional counts-file key `ROLE_leaves`, whose only
value is `redrawn` (oratrim::netlist::opamp_leaf_sets, read_counts refuses any other).
The sizing writes no such key, so the chips' cells are today's. The nets of the table
above hold for either set with the leaf names swapped. The redrawn sets' cells were
tiled and signed off (DRC, LVS, extraction) only under scratch chip names
(build/tile_redrawn/REPORT.md, not committed); the sizing's model does not describe them.

## Study at the five corners (schematic, kit devices)

`tclsh benches/probes/opamp_fold.tcl` runs the probe decks
`benches/probes/opamp_fold_n.sp` (a12) and `benches/probes/opamp_fold_p.sp`
(la, a3) at each corner: k = 2, I_b = 0.5 uA, a unity-gain servo at the
role's input common mode, `.ac` at 0.1 Hz. Counts: a12 m 10, c 5; la m 4,
c 3; a3 m 6, c 5. Loads: a12 200 kohm to its input common mode and 2 pF; la
1 pF; a3 200 kohm to 0.2 V and 2 pF. Input common mode: a12 0.933 V (tt),
1.078 V (cold), 0.688 V (hot); la 0.30, 0.27, 0.33 V; a3 0.475 V.

| role | corner | gain, dB | PM, deg | supply, uA | V(SCN), V | VDD - V(SCP), V |
|---|---|---|---|---|---|---|
| a12 | tt | 95.5 | 71.5 | 19.5 | 0.120 | 0.273 |
| a12 | ss_cold | 94.1 | 69.3 | 16.7 | 0.096 | 0.225 |
| a12 | sf_cold | 94.2 | 68.7 | 16.2 | 0.096 | 0.219 |
| a12 | ff_hot | 94.0 | 73.9 | 21.5 | 0.155 | 0.335 |
| a12 | fs_hot | 93.3 | 75.0 | 22.1 | 0.158 | 0.347 |
| la | tt | 101.1 | 61.7 | 11.5 | 0.120 | 0.273 |
| la | ss_cold | 98.6 | 60.7 | 10.6 | 0.096 | 0.225 |
| la | sf_cold | 98.1 | 60.4 | 10.4 | 0.096 | 0.219 |
| la | ff_hot | 100.6 | 61.1 | 12.2 | 0.155 | 0.335 |
| la | fs_hot | 100.1 | 61.9 | 12.3 | 0.158 | 0.347 |
| a3 | tt | 91.9 | 68.9 | 14.2 | 0.120 | 0.273 |
| a3 | ss_cold | 89.1 | 67.7 | 12.8 | 0.096 | 0.225 |
| a3 | sf_cold | 88.3 | 67.3 | 12.6 | 0.096 | 0.219 |
| a3 | ff_hot | 92.1 | 68.6 | 15.1 | 0.155 | 0.335 |
| a3 | fs_hot | 92.8 | 69.0 | 15.4 | 0.158 | 0.347 |

These are study points, not the sizing's choice: a12 here draws 19.5 uA at
tt, over the 15 uA of each op-amp in architecture section 2.6, with m = 10.
`oratrim::opamp` sizes the counts and I_b from the gm/ID tables, and the
signed-off benches measure the extracted cells.

With the mirror device M_ld as `pfet_01v8_lvt` and a PMOS common-source
second stage (an earlier form of `opamp_fold_p.sp`, run the same way), la fell to 55.7 dB at ff_hot and 47.7 dB at fs_hot and
a3 to 47.4 and 39.9 dB there: V(X1) = VDD - V_SG sat at 1.68 to 1.73 V, above
the cascode's source, so M_pc of the diode side was out of saturation.
