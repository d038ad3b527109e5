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

# Returns the leaf's x positions (um) as a dict: pcL, pcR (poly contact
# columns' left edges), dL, dR ({x0 x1} of the left and right diffusions),
# padL, padR ({x0 x1} of the source/drain pads over each column), width.
proc opamp_half_n::xs {} {
    global P
    set cut $leafdraw::cut_um
    set pcL $P(pc_edge)
    set dL0 [expr {$pcL + $cut + $P(pc_diff)}]
    set dL1 [expr {$dL0 + $P(w)}]
    set dR0 [expr {$dL1 + $P(col_gap)}]
    set dR1 [expr {$dR0 + $P(w)}]
    set pcR [expr {$dR1 + $P(pc_diff)}]
    set wid [expr {$pcR + $cut + $P(pc_edge)}]
    set gL1 [expr {$pcL - $leafdraw::m1_side_um + $P(gate_pad)}]
    set gR0 [expr {$pcR + $cut + $leafdraw::m1_side_um - $P(gate_pad)}]
    return [dict create pcL $pcL pcR $pcR dL [list $dL0 $dL1] dR [list $dR0 $dR1] \
        padL [list [expr {$gL1 + $P(m1_gap)}] $dL1] padR [list $dR0 [expr {$gR0 - $P(m1_gap)}]] \
        width $wid]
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

# Returns the sum (um) of the heights of a column's ITEMS.
proc opamp_half_n::stack_h {items} {
    set h 0.0
    foreach it $items { set h [expr {$h + [lindex $it 2]}] }
    return $h
}

# Returns the leaf's y positions (um) as a dict: nL, nR, pL, pR (bottom of
# each diffusion column), well (n-well bottom), ntap (VDD rail span), height.
proc opamp_half_n::ys {} {
    global P
    set st [stacks]
    set n0 [expr {$P(tap) + $P(tap_diff)}]
    set ntop [expr {$n0 + max([stack_h [dict get $st nL]], [stack_h [dict get $st nR]])}]
    set well [expr {$ntop + $P(ndiff_well)}]
    set pR0 [expr {$well + $P(well_diff)}]
    set ptop [expr {$pR0 + [stack_h [dict get $st pR]]}]
    set pL0 [expr {$ptop - [stack_h [dict get $st pL]]}]
    set v0 [expr {$ptop + $P(tap_diff)}]
    set v1 [expr {$v0 + $P(tap)}]
    return [dict create nL $n0 nR $n0 pL $pL0 pR $pR0 well $well ntap [list $v0 $v1] \
        height [expr {$v1 + $P(well_tap)}]]
}

# Returns the track heights (um) as a dict NAME -> y, from the pitch table.
proc opamp_half_n::tracks {} {
    global P
    set out {}
    foreach k [lsort [array names P t_*]] { dict set out [string range $k 2 end] $P($k) }
    return $out
}

# Paints the four diffusion columns with their contact rows; returns a dict
# nL, nR, pL, pR of leafdraw::column results (cut strips and spans, um).
proc opamp_half_n::columns {} {
    global P
    set x [xs]
    set y [ys]
    set st [stacks]
    foreach c {nL nR pL pR} {
        set layer [expr {[string index $c 0] eq "n" ? "ndiffusion" : "pdiffusion"}]
        set cont [expr {[string index $c 0] eq "n" ? "ndcontact" : "pdcontact"}]
        lassign [dict get $x d[string index $c 1]] d0 d1
        dict set out $c [leafdraw::column $layer $cont $d0 $d1 [dict get $y $c] [dict get $st $c] $P(cut_in)]
    }
    return $out
}

# Paints one gate finger over SPAN {y0 y1} with its contact at SIDE (left or
# right edge), its poly reaching over the column(s) in COLS (L, R or both),
# and its met1 pad grown to the port's TRACKS and labelled NAME (port
# INDEX); returns the pad {x0 y0 x1 y1} (um).
proc opamp_half_n::gate {span side cols name index tracks} {
    global P
    set x [xs]
    set cut $leafdraw::cut_um
    lassign $span y0 y1
    lassign [dict get $x dL] dL0 dL1
    lassign [dict get $x dR] dR0 dR1
    set px0 [expr {"L" in $cols ? $dL0 : $dR0}]
    set px1 [expr {"R" in $cols ? $dR1 : $dL1}]
    if {$side eq "left"} {
        set pc [dict get $x pcL]
        set px0 [expr {$pc - $P(poly_head)}]
        set px1 [expr {$px1 + $P(gate_ext)}]
    } else {
        set pc [dict get $x pcR]
        set px0 [expr {$px0 - $P(gate_ext)}]
        set px1 [expr {$pc + $cut + $P(poly_head)}]
    }
    set col [leafdraw::gate_poly $px0 $px1 $y0 $y1 $pc $P(pc_in)]
    set pad [leafdraw::gate_pad_side $col $P(gate_pad) $side]
    return [port_pad $name $index $pad $tracks]
}

# Grows PAD {x0 y0 x1 y1} to the tracks TRACKS (names in the pitch table)
# and labels it as port NAME with index INDEX; returns the pad (um).
proc opamp_half_n::port_pad {name index pad tracks} {
    global P
    set ys {}
    foreach t $tracks { lappend ys $P(t_$t) }
    set pad [leafdraw::pad_to_tracks $name $pad $ys $P(via_reach) $P(pad_grow)]
    leafdraw::label_port $name $index {*}$pad
    return $pad
}

# Paints the met1 pad over the cut strips ROWS of one column (X0..X1 in x,
# m1_end_um past the lowest and highest strip) with an mcon strip on each,
# grown to TRACKS and labelled NAME (port INDEX); returns the pad (um).
proc opamp_half_n::row_pad {rows x0 x1 name index tracks} {
    global P
    set m $leafdraw::m1_end_um
    set lo [lindex [lsort -real [lmap r $rows {lindex $r 1}]] 0]
    set hi [lindex [lsort -real [lmap r $rows {lindex $r 3}]] end]
    set yc [expr {($lo + $hi) / 2.0}]
    set half [expr {max($P(row_pad), $hi - $lo + 2 * $m) / 2.0}]
    set pad [list $x0 [expr {$yc - $half}] $x1 [expr {$yc + $half}]]
    leafdraw::rect metal1 {*}$pad
    foreach r $rows { leafdraw::mcon_strip $r $x0 $x1 }
    return [port_pad $name $index $pad $tracks]
}

# Paints the VSS rail (p+ tap) and the VDD rail (n+ tap) with the n-well,
# and li from every VSS and VDD row to its rail; C is the columns() dict.
# Returns nothing.
proc opamp_half_n::rails {c} {
    global P
    set x [xs]
    set y [ys]
    set wid [dict get $x width]
    set h [dict get $y height]
    lassign [dict get $y ntap] v0 v1
    leafdraw::tap_bar psubdiff psubdiffcont 0 0 $wid $P(tap) $P(end_inset)
    leafdraw::label_port VSS 10 0 0 $wid $P(tap)
    leafdraw::rect nwell 0 [dict get $y well] $wid $h
    leafdraw::ntap_rail $wid $v0 $v1 $P(ntap_in) $P(ntap_cut_in) $P(end_inset)
    leafdraw::label_port VDD 9 0 $v0 $wid $v1
    foreach s {L R} {
        lassign [dict get $x d$s] d0 d1
        leafdraw::rect locali $d0 0 $d1 [lindex [dict get $c n$s VSS] 3]
        leafdraw::rect locali $d0 [lindex [dict get $c p$s VDD] 1] $d1 $v1
    }
}

# Paints the gates with their pads (TG, G, PB on the left edge; XM, CN, CP
# on the right) and marks the p+ gates lvt; C is the columns() dict.
# Returns nothing.
proc opamp_half_n::gates {c} {
    set x [xs]
    gate [dict get $c nL tail] left  L     TG 5 {TG}
    gate [dict get $c nL in]   left  L     G  1 {G1 G2}
    gate [dict get $c pL tp]  left  {L R} PB 6 {PB}
    gate [dict get $c nR sk]   right R     XM 3 {XM}
    gate [dict get $c nR nc]   right R     CN 8 {CN}
    gate [dict get $c pR pc]   right R     CP 7 {CP}
    foreach {col g} {pL tp pR tp pR pc} {
        lassign [dict get $x d[string index $col 1]] d0 d1
        lassign [dict get $c $col $g] g0 g1
        leafdraw::rect pfetlvt $d0 $g0 $d1 $g1
    }
}

# Paints the internal nets and the source/drain ports: F (li from the left
# n+ F row up the left column and across the gap to the right p+ F row), X
# (li up the right column, met1 pad) and S (met1 pad on the left S row); C
# is the columns() dict. Returns nothing.
proc opamp_half_n::wiring {c} {
    set x [xs]
    lassign [dict get $x dL] dL0 dL1
    lassign [dict get $x dR] dR0 dR1
    set fn [dict get $c nL F]
    set fl [dict get $c pL F]
    set fr [dict get $c pR F]
    leafdraw::rect locali $dL0 [lindex $fn 1] $dL1 [lindex $fl 3]
    leafdraw::rect locali $dL1 [expr {min([lindex $fl 1], [lindex $fr 1])}] \
        $dR0 [expr {max([lindex $fl 3], [lindex $fr 3])}]
    set xn [dict get $c nR X]
    set xp [dict get $c pR X]
    leafdraw::rect locali $dR0 [lindex $xn 1] $dR1 [lindex $xp 3]
    row_pad [list $xn $xp] {*}[dict get $x padR] X 2 {X1 X2}
    row_pad [list [dict get $c nL S]] {*}[dict get $x padL] S 4 {S}
}

# Draws the leaf into the current cell; returns nothing.
proc opamp_half_n::draw {} {
    global P
    leafdraw::check_tracks [tracks] $P(track_pitch)
    set c [columns]
    rails $c
    gates $c
    wiring $c
    leafdraw::abutment_box 0 0 [dict get [xs] width] [dict get [ys] height]
}

leafdraw::fresh_cell opamp_half_n
opamp_half_n::draw
select top cell
save [file join [file dirname [info script]] opamp_half_n.mag]
puts [format "opamp_half_n: %.3f x %.3f um" [dict get [opamp_half_n::xs] width] [dict get [opamp_half_n::ys] height]]
quit -noprompt
