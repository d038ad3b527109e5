# Generator of leaf opamp_half_n: one side of an NMOS-input folded-cascode
# first stage (Op-amp topology, section "Devices per leaf"), drawn from
# layers in two columns of W 2 um devices, every gate one straight finger
# along x with its poly contact at the leaf's outer edge (left column: left
# edge, right column: right edge):
#   left column:  VSS | M_tail | S | M_in | F      (n+), then in the n-well
#                 F | M_top1 | VDD                 (p+, lvt)
#   right column: VSS | M_sk | K | M_nc | X        (n+), then in the n-well
#                 X | M_pc | F | M_top2 | VDD      (p+, lvt)
# M_top1 and M_top2 share one poly finger (PB). li joins F (left n+ F row,
# up the left column, across to the right p+ F row) and X (right column).
# M_in nfet_01v8 W 2 L 1; M_tail, M_sk, M_nc nfet_01v8 W 2 L 2; M_top1,
# M_top2, M_pc pfet_01v8_lvt W 2 L 2.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/opamp_half_n.tcl
# Writes leaf/opamp_half_n.mag.

# Pitch table (um). Rule names as in the kit's DRC decks (Magic sky130A.tech
# and the KLayout deck). The t_* rows are the met2 track heights (centres)
# of the ports, from the leaf's bottom edge.
array set P {
    w           2.00
    l_in        1.00
    l_tail      2.00
    l_sk        2.00
    l_nc        2.00
    l_pc        2.00
    l_top       2.00
    tap         0.50
    tap_diff    0.27
    sd_end      0.285
    sd_mid      0.30
    ndiff_well  0.34
    well_diff   0.18
    well_tap    0.18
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
    pad_grow    0.60
    track_pitch 0.45
    t_TG        1.50
    t_XM        2.50
    t_S         3.205
    t_G1        3.75
    t_G2        4.25
    t_CN        4.75
    t_X1        5.55
    t_X2        6.05
    t_CP        7.45
    t_PB        9.75
}
# w, l_*     : the unit devices; the sizing tool counts leaves of exactly these
# tap        : height of the VSS and VDD rails (tap, li, met1); one 0.17 cut
#              row with 0.165 on each side (licon.7 0.12, li.5 0.08, m1.5 0.06)
# tap_diff   : rail tap to the transistor diffusion, >= 0.27 (difftap.3)
# sd_end     : source/drain row at a diffusion's end: 0.06 (licon.5c) + cut
#              0.17 + 0.055 to the gate (licon.11); >= 0.25 (poly.7)
# sd_mid     : source/drain row between two gates: 0.055 + 0.17 + 0.055 = 0.28
#              (licon.11), 0.30 drawn; K (no contact) and the left p+ F row
#              (at its column's end, kept level with the right one) too
# ndiff_well : n+ diffusion to n-well, >= 0.34 (difftap.9)
# well_diff  : n-well over p+ diffusion, >= 0.18 (difftap.8)
# well_tap   : n-well over the n+ tap, >= 0.18 (difftap.10); the well ends
#              on the leaf's top edge
# pc_edge    : poly contact to the leaf's side edge; the NPC (contact + 0.10)
#              of two abutted leaves stays >= 0.27 apart (npc.2), and the
#              LVTN and NSDM/PSDM of the diffusions (0.235 further in) stay
#              far apart (lvtn.2, nsdm.1, psdm.1 0.38)
# pc_diff    : poly contact to diffusion, >= 0.235 (licon.9 + psdm.5a; n+
#              needs 0.19, licon.14)
# col_gap    : left diffusion to right diffusion: two gate ends (gate_ext)
#              and poly to poly 0.24 (>= 0.21, poly.2); Magic bridges the
#              implants of the two columns inside the leaf
# pc_in      : poly contact column inset from the gate's edges, >= 0.08
#              (licon.8a)
# poly_head  : poly beyond the contact column, >= 0.08 (licon.8a)
# gate_ext   : poly past the diffusion at the finger's far end, >= 0.13
#              (poly.8)
# cut_in     : source/drain cuts inset from the diffusion's sides; li spans
#              the diffusion, so li over the cuts is 0.08 (li.5)
# ntap_in    : n+ tap inset from the side edges: n-well over it >= 0.18
#              (difftap.10) in a leaf alone, and the NSDM (tap + 0.125) of two
#              abutted leaves >= 0.38 apart (nsdm.1)
# ntap_cut_in: the n+ tap's cut row inset from the tap's ends (licon.7 0.12)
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
# t_*        : track centres. Row-wide ports S, TG, PB, CP, CN, XM one each;
#              G two (G1 for one side's halves, G2 for the other's) and X two
#              (X1, X2), so both sides' nets cross a row on met2

source [file join [file dirname [info script]] draw.tcl]

namespace eval opamp_half_n {}

# Returns the leaf's x positions (um) as a dict (leafdraw::twocol_xs): pcL,
# pcR, dL, dR, padL, padR, width; the left poly contact column pc_edge from
# the left edge.
proc opamp_half_n::xs {} {
    global P
    set dL0 [expr {$P(pc_edge) + $leafdraw::cut_um + $P(pc_diff)}]
    return [leafdraw::twocol_xs [array get P] $P(pc_edge) $dL0 $P(col_gap)]
}

# Returns the items of the four diffusion columns for leafdraw::column, as a
# dict nL, nR, pL, pR (left and right, n+ and p+), bottom to top.
proc opamp_half_n::stacks {} {
    global P
    return [dict create \
        nL [list [list row VSS $P(sd_end)] [list gate tail $P(l_tail)] [list row S $P(sd_mid)] \
                 [list gate in $P(l_in)] [list row F $P(sd_end)]] \
        nR [list [list row VSS $P(sd_end)] [list gate sk $P(l_sk)] [list bare K $P(sd_mid)] \
                 [list gate nc $P(l_nc)] [list row X $P(sd_end)]] \
        pR [list [list row X $P(sd_end)] [list gate pc $P(l_pc)] [list row F $P(sd_mid)] \
                 [list gate tp $P(l_top)] [list row VDD $P(sd_end)]] \
        pL [list [list row F $P(sd_mid)] [list gate tp $P(l_top)] [list row VDD $P(sd_end)]]]
}

# Returns the leaf's y positions (um) as a dict: nL, nR, pL, pR (bottom of
# each diffusion column), well (n-well bottom), ntap (VDD rail span), height.
proc opamp_half_n::ys {} {
    global P
    set st [stacks]
    set n0 [expr {$P(tap) + $P(tap_diff)}]
    set ntop [expr {$n0 + max([leafdraw::stack_h [dict get $st nL]], [leafdraw::stack_h [dict get $st nR]])}]
    set well [expr {$ntop + $P(ndiff_well)}]
    return [dict merge [dict create nL $n0 nR $n0 well $well] [leafdraw::twocol_top_ys [array get P] $st $well]]
}

# Paints the VSS rail (p+ tap) and the VDD rail (n+ tap) with the n-well,
# and li from every VSS and VDD row to its rail; C is the columns dict
# (leafdraw::twocol_columns). Returns nothing.
proc opamp_half_n::rails {c} {
    global P
    set x [xs]
    set y [ys]
    leafdraw::twocol_rails [array get P] $x $y [dict get $y well]
    leafdraw::twocol_rail_li $x $y $c
}

# Paints the gates with their pads (TG, G, PB on the left edge; XM, CN, CP
# on the right) and marks the p+ gates lvt; C is the columns dict. Rows:
# column, gate, contact side, columns under the poly, port, index, tracks
# (leafdraw::twocol_gates). Returns nothing.
proc opamp_half_n::gates {c} {
    global P
    leafdraw::twocol_gates [array get P] [xs] $c {
        nL tail left  L     TG 5 {TG}
        nL in   left  L     G  1 {G1 G2}
        pL tp   left  {L R} PB 6 {PB}
        nR sk   right R     XM 3 {XM}
        nR nc   right R     CN 8 {CN}
        pR pc   right R     CP 7 {CP}
    } {pL tp pR tp pR pc}
}

# Paints the internal nets and the source/drain ports: F (li from the left
# n+ F row up the left column and across the gap to the right p+ F row), X
# (li up the right column, met1 pad) and S (met1 pad on the left S row); C
# is the columns dict. Rows: li joins, then pads (leafdraw::twocol_wiring).
# Returns nothing.
proc opamp_half_n::wiring {c} {
    global P
    leafdraw::twocol_wiring [array get P] [xs] $c {
        L  nL F pL F
        LR pL F pR F
        R  nR X pR X
    } {
        X 2 {X1 X2} padR {nR X pR X}
        S 4 {S}     padL {nL S}
    }
}

leafdraw::twocol_write opamp_half_n [array get P] {nL nR pL pR} [file dirname [info script]]
quit -noprompt
