# Generator of leaf opamp_half_p: one side of a PMOS-input folded-cascode
# first stage (Op-amp topology, section "Devices per leaf"), drawn from
# layers in two columns of W 2 um devices, every gate one straight finger
# along x with its poly contact at the leaf's outer edge (left column: left
# edge, right column: right edge):
#   left column:  VSS | M_bot1 | F                 (n+), then in an n-well
#                 of its own (the S-well, tied to S by an n+ tap)
#                 F | M_in | S                     (p+, lvt), then in the
#                 VDD well  S | M_tail | VDD       (p+, lvt)
#   right column: VSS | M_bot2 | F | M_nc | X      (n+), then in the VDD well
#                 X | M_pc | H | M_ld | VDD        (p+; M_pc lvt, M_ld not)
# M_bot1 and M_bot2 share one poly finger (NB). li joins F (left n+ F row, up
# to M_in's F row, across to the right n+ F row), S (M_in's S row, the
# S-well tap, up the left column to M_tail's S row) and X (right column).
# M_in pfet_01v8_lvt W 2 L 1; M_tail, M_pc pfet_01v8_lvt W 2 L 2; M_ld
# pfet_01v8 W 2 L 2; M_bot1, M_bot2, M_nc nfet_01v8 W 2 L 2.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/opamp_half_p.tcl
# Writes leaf/opamp_half_p.mag.

# Pitch table (um). Rule names as in the kit's DRC decks (Magic sky130A.tech
# and the KLayout deck). The t_* rows are the met2 track heights (centres)
# of the ports, from the leaf's bottom edge.
array set P {
    w           2.00
    l_in        1.00
    l_tail      2.00
    l_bot       2.00
    l_nc        2.00
    l_pc        2.00
    l_ld        2.00
    tap         0.50
    tap_diff    0.27
    sd_end      0.285
    sd_mid      0.30
    h_row       0.74
    ndiff_well  0.34
    well_diff   0.18
    well_tap    0.18
    well_gap    1.27
    well_edge   0.635
    stap_in     0.15
    pc_edge     0.255
    pc_diff     0.235
    col_gap     0.50
    pc_in       0.10
    poly_head   0.08
    gate_ext    0.13
    cut_in      0.08
    ntap_in     0.32
    ntap_cut_in 0.165
    end_inset   0.25
    m1_gap      0.14
    gate_pad    0.40
    row_pad     0.40
    via_reach   0.16
    pad_grow    1.00
    track_pitch 0.45
    t_NB        1.50
    t_CN        3.75
    t_G1        4.40
    t_G2        4.90
    t_S         5.35
    t_X1        5.85
    t_X2        6.35
    t_CP        9.10
    t_TG        11.05
    t_XM        11.95
}
# w, l_*     : the unit devices; the sizing tool counts leaves of exactly these
# tap        : height of the rails and of the S-well's tap; one 0.17 cut row
#              with 0.165 on each side (licon.7 0.12, li.5 0.08, m1.5 0.06)
# tap_diff   : tap to transistor diffusion, >= 0.27 (difftap.3)
# sd_end     : source/drain row at a diffusion's end: 0.06 (licon.5c) + cut
#              0.17 + 0.055 to the gate (licon.11); >= 0.25 (poly.7)
# sd_mid     : source/drain row between two gates: 0.055 + 0.17 + 0.055 = 0.28
#              (licon.11), 0.30 drawn; the left n+ F row (at its column's
#              end, kept level with the right one) too
# h_row      : H, between M_pc (lvt) and M_ld (not lvt), no contact: an lvt
#              gate at least 0.415 from the other gate along the diffusion
#              (Magic's lvtn.3b); and M_pc's LVTN (its gate + 0.18, lvtn.4b)
#              at least 0.38 (lvtn.2) below M_tail's, which is level with
#              M_ld across the 0.52 column gap. Closer, Magic's LVTN output
#              bridges the two marks at their corners, and the bridge comes
#              within 0.18 of M_ld's gate (lvtn.3a): M_tail's gate bottom
#              (M_ld's) = M_pc's top + h_row, so h_row = 0.38 + 2 x 0.18
# ndiff_well : n+ diffusion to n-well, >= 0.34 (difftap.9), below the S-well
#              and beside it (the right n+ column)
# well_diff  : n-well over p+ diffusion, >= 0.18 (difftap.8)
# well_tap   : n-well over an n+ tap, >= 0.18 (difftap.10)
# well_gap   : the S-well to the VDD well, >= 1.27 (nwell.2a)
# well_edge  : the S-well to the leaf's left edge, half of 1.27 (nwell.2a), so
#              the S-wells of two leaves back to back stay apart
# stap_in    : the S-well's n+ tap stops this far short of the diffusion's
#              right side, so its NSDM (tap + 0.125) and the right n+
#              column's stay >= 0.38 apart (nsdm.1) and Magic bridges no
#              sliver between them (nsdm.2 width 0.38; 0.11 is the least)
# pc_edge    : poly contact to the leaf's side edge, at least: the NPC
#              (contact + 0.10) of two abutted leaves stays >= 0.27 apart
#              (npc.2); on the left the S-well sets it
# pc_diff    : poly contact to diffusion, >= 0.235 (licon.9 + psdm.5a; n+
#              needs 0.19, licon.14)
# col_gap    : left diffusion to right diffusion, at least: two gate ends
#              (gate_ext) and poly to poly 0.24 (>= 0.21, poly.2); the S-well
#              beside the right n+ column sets it (well_diff + ndiff_well)
# pc_in      : poly contact column inset from the gate's edges, >= 0.08
#              (licon.8a)
# poly_head  : poly beyond the contact column, >= 0.08 (licon.8a)
# gate_ext   : poly past the diffusion at the finger's far end, >= 0.13
#              (poly.8)
# cut_in     : source/drain cuts inset from the diffusion's sides; li spans
#              the diffusion, so li over the cuts is 0.08 (li.5)
# ntap_in    : the VDD rail's n+ tap inset from the side edges: n-well over it
#              >= 0.18 (difftap.10) in a leaf alone, and the NSDM (tap + 0.125)
#              of two abutted leaves >= 0.38 apart (nsdm.1)
# ntap_cut_in: an n+ tap's cut row inset from the tap's ends (licon.7 0.12)
# end_inset  : rail cut rows stop this far from the leaf's side edges, so
#              abutted rails keep their cuts >= 0.19 apart (ct.2)
# m1_gap     : met1 to met1, >= 0.14 (m1.2)
# gate_pad   : width of a gate's met1 pad; room for a via1: a 0.15 cut
#              (via.1a) with met1 0.055 around it (via.4a) and 0.085 on two
#              adjacent sides (via.5a), 0.32 across
# row_pad    : height of a source/drain met1 pad before it grows to its tracks
# via_reach  : met1 of a pad above and below a track's centre: half a via1
#              cut (0.075) + 0.085 (via.5a)
# pad_grow   : the most a pad may grow in y to reach its tracks; past that
#              the generator stops (the table and the drawing disagree)
# track_pitch: least distance between two track centres: a met2 strap 0.26
#              high (a via1 with 0.055 around, via.4a; m2.1 0.14) and 0.19 of
#              space (m2.2 0.14)
# t_*        : track centres. Row-wide ports S, TG, NB, CP, CN, XM one each;
#              G two (G1 for one side's halves, G2 for the other's) and X two
#              (X1, X2), so both sides' nets cross a row on met2

source [file join [file dirname [info script]] draw.tcl]

namespace eval opamp_half_p {}

# Returns the leaf's x positions (um) as a dict (leafdraw::twocol_xs): pcL,
# pcR, dL, dR, padL, padR, width; the left diffusion pc_edge and its contact
# or the S-well's well_edge from the left edge, whichever is further in.
proc opamp_half_p::xs {} {
    global P
    set cut $leafdraw::cut_um
    set dL0 [expr {max($P(pc_edge) + $cut + $P(pc_diff), $P(well_edge) + $P(well_diff))}]
    set pcL [expr {$dL0 - $P(pc_diff) - $cut}]
    set gap [expr {max($P(col_gap), $P(well_diff) + $P(ndiff_well))}]
    return [leafdraw::twocol_xs [array get P] $pcL $dL0 $gap]
}

# Returns the items of the five diffusion columns for leafdraw::column, as a
# dict nL, nR (n+), sL (M_in in the S-well), pL, pR (p+ in the VDD well),
# bottom to top.
proc opamp_half_p::stacks {} {
    global P
    return [dict create \
        nL [list [list row VSS $P(sd_end)] [list gate bot $P(l_bot)] [list row F $P(sd_mid)]] \
        nR [list [list row VSS $P(sd_end)] [list gate bot $P(l_bot)] [list row F $P(sd_mid)] \
                 [list gate nc $P(l_nc)] [list row X $P(sd_end)]] \
        sL [list [list row F $P(sd_end)] [list gate in $P(l_in)] [list row S $P(sd_end)]] \
        pR [list [list row X $P(sd_end)] [list gate pc $P(l_pc)] [list bare H $P(h_row)] \
                 [list gate ld $P(l_ld)] [list row VDD $P(sd_end)]] \
        pL [list [list row S $P(sd_end)] [list gate tail $P(l_tail)] [list row VDD $P(sd_end)]]]
}

# Returns the leaf's y positions (um) as a dict: nL, nR, sL, pL, pR (bottom
# of each diffusion column), swell ({y0 y1} of the S-well), stap ({y0 y1} of
# its n+ tap), vwell (VDD well bottom), ntap (VDD rail span), height.
proc opamp_half_p::ys {} {
    global P
    set st [stacks]
    set n0 [expr {$P(tap) + $P(tap_diff)}]
    set nLtop [expr {$n0 + [leafdraw::stack_h [dict get $st nL]]}]
    set nRtop [expr {$n0 + [leafdraw::stack_h [dict get $st nR]]}]
    set w0 [expr {$nLtop + $P(ndiff_well)}]
    set s0 [expr {$w0 + $P(well_diff)}]
    set t0 [expr {$s0 + [leafdraw::stack_h [dict get $st sL]] + $P(tap_diff)}]
    set t1 [expr {$t0 + $P(tap)}]
    set w1 [expr {$t1 + $P(well_tap)}]
    set vw [expr {max($w1 + $P(well_gap), $nRtop + $P(ndiff_well))}]
    return [dict merge [dict create nL $n0 nR $n0 sL $s0 swell [list $w0 $w1] stap [list $t0 $t1] vwell $vw] \
        [leafdraw::twocol_top_ys [array get P] $st $vw]]
}

# Paints the VSS rail (p+ tap), the VDD well with the VDD rail (n+ tap), the
# S-well with its n+ tap, and li from every VSS and VDD row to its rail; C
# is the columns dict (leafdraw::twocol_columns). Returns nothing.
proc opamp_half_p::rails {c} {
    global P
    set x [xs]
    set y [ys]
    lassign [dict get $y swell] w0 w1
    lassign [dict get $y stap] t0 t1
    lassign [dict get $x dL] dL0 dL1
    leafdraw::twocol_rails [array get P] $x $y [dict get $y vwell]
    leafdraw::rect nwell [expr {$dL0 - $P(well_diff)}] $w0 [expr {$dL1 + $P(well_diff)}] $w1
    set tx1 [expr {$dL1 - $P(stap_in)}]
    leafdraw::rect nsubdiff $dL0 $t0 $tx1 $t1
    leafdraw::rect nsubdiffcont {*}[leafdraw::cut_strip $dL0 $t0 $tx1 $t1 $P(ntap_cut_in)]
    leafdraw::twocol_rail_li $x $y $c
}

# Paints the gates with their pads (NB, G, TG on the left edge; CN, CP, XM
# on the right) and marks M_in, M_tail and M_pc lvt; C is the columns dict.
# Rows: column, gate, contact side, columns under the poly, port, index,
# tracks (leafdraw::twocol_gates). Returns nothing.
proc opamp_half_p::gates {c} {
    global P
    leafdraw::twocol_gates [array get P] [xs] $c {
        nL bot  left  {L R} NB 6 {NB}
        sL in   left  L     G  1 {G1 G2}
        pL tail left  L     TG 5 {TG}
        nR nc   right R     CN 8 {CN}
        pR pc   right R     CP 7 {CP}
        pR ld   right R     XM 3 {XM}
    } {sL in pL tail pR pc}
}

# Paints the internal nets and the source/drain ports: F (li from the left
# n+ F row up to M_in's F row and across the gap to the right n+ F row), S
# (li from M_in's S row over the S-well tap up the left column to M_tail's
# S row, met1 pad), X (li up the right column, met1 pad); C is the columns
# dict. Rows: li joins, then pads (leafdraw::twocol_wiring). Returns nothing.
proc opamp_half_p::wiring {c} {
    global P
    leafdraw::twocol_wiring [array get P] [xs] $c {
        L  nL F sL F
        LR nL F nR F
        L  sL S pL S
        R  nR X pR X
    } {
        X 2 {X1 X2} padR {nR X}
        S 4 {S}     padL {sL S}
    }
}

leafdraw::twocol_write opamp_half_p [array get P] {nL nR sL pL pR} [file dirname [info script]]
quit -noprompt
