# Generator of leaf opamp_la_half: one side of the log-amp op-amp's PMOS-input
# folded-cascode first stage, the devices of the offset redesign
# (benches/probes/offset_redesign/la/chip_b/opamp_half_p.spice, the chip B set,
# which serves both chips), with the ports and the track protocol of
# leaf/opamp_half_p. Drawn from layers; every gate is a straight finger along x
# (channel length along y) with its poly contact column at the leaf's left or
# right edge. Three regions, bottom up:
#   fold region (p substrate, on the VSS rail): the fold sink, four nfet_01v8
#       W 1.84 L 18 in series, as four n+ columns side by side under one poly
#       finger (gate NB, contact on the left edge), joined as a serpentine by
#       li (VSS at the top of column 1, met1 down to the rail; F at the top of
#       column 4); a p+ tap column on the rail (LU.2); M_nc (W 1 L 2; F, nc,
#       X bottom up) at the top right, gate CN on the right edge
#   S-well (n-well of its own, tied to S by an n+ tap column on its right):
#       M_in pfet_01v8 W 20 L 15 as two fingers W 10 sharing the S row
#       (F, in1, S, in2, F bottom up), gates G joined on the left edge
#   VDD well: M_ld pfet_01v8 W 0.6 L 10 (H, ld, VDD) on the left, gate XM on
#       the left edge; M_pc lvt W 1 L 2 (H, pc, X) and M_tail lvt W 4 L 4
#       (S, tail, VDD) on the right, gates CP and TG on the right edge
# met1 straps: VSS (sink column 1 to the rail), F (M_in's top F row to its
# bottom one), S (M_in's S row to M_tail's S row, the S pad), X (M_nc's X row
# to M_pc's, the X pad). li joins the rest: F (sink column 4, M_nc, M_in's
# bottom F row), S (M_in's S row to the S-well tap), H, the stack's middles.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/opamp_la_half.tcl
# Writes leaf/opamp_la_half.mag and prints its size, gate area and pads.

# Pitch table (um). Rule names as in the kit's DRC decks (Magic sky130A.tech
# and the KLayout deck). The t_* rows are the met2 track heights (centres)
# of the ports, from the leaf's bottom edge.
array set P {
    w_in        10.00
    n_in        2
    l_in        15.00
    w_tail      4.00
    l_tail      4.00
    w_bot       1.84
    n_bot       4
    l_bot       18.00
    w_nc        1.00
    l_nc        2.00
    w_pc        1.00
    l_pc        2.00
    w_ld        0.60
    l_ld        10.00
    tap         0.50
    tap_diff    0.27
    diff_gap    0.27
    sd_end      0.285
    sd_mid      0.30
    ndiff_well  0.34
    well_diff   0.18
    well_tap    0.18
    well_gap    1.27
    well_edge   0.635
    pc_edge     0.255
    pc_diff     0.235
    pc_in       0.10
    poly_head   0.08
    gate_ext    0.13
    cut_in      0.08
    ntap_in     0.32
    ntap_cut_in 0.165
    end_inset   0.25
    nsdm_gap    0.38
    li_w        0.20
    m1_gap      0.14
    gate_pad    0.40
    row_pad     0.40
    via_reach   0.16
    pad_grow    1.00
    track_pitch 0.45
    lane_f      2.80
    t_NB        10.00
    t_CN        18.05
    t_G1        36.00
    t_G2        36.50
    t_S         37.00
    t_X1        37.50
    t_X2        38.00
    t_CP        53.65
    t_TG        57.00
    t_XM        60.00
}
# w_*, l_*   : the devices of the schematic; n_in fingers of M_in (W w_in each,
#              2 x 10 = 20), n_bot gates of the fold sink in series (the kit bins
#              no MOSFET longer than L 20)
# tap        : height of the rails, width of the tap columns; one 0.17 cut row
#              with 0.165 on each side (licon.7 0.12, li.5 0.08, m1.5 0.06)
# tap_diff   : tap to transistor diffusion, >= 0.27 (difftap.3)
# diff_gap   : diffusion to diffusion (the sink's columns, M_pc to M_tail),
#              >= 0.27 (difftap.3); li over each column 0.27 apart (li.3 0.17)
# sd_end     : source/drain row at a diffusion's end: 0.06 (licon.5c) + cut
#              0.17 + 0.055 to the gate (licon.11); >= 0.25 (poly.7)
# sd_mid     : source/drain row between two gates: 0.055 + 0.17 + 0.055 = 0.28
#              (licon.11), 0.30 drawn
# ndiff_well : n+ diffusion to n-well, >= 0.34 (difftap.9): the fold region
#              below the S-well
# well_diff  : n-well over p+ diffusion, >= 0.18 (difftap.8)
# well_tap   : n-well over an n+ tap, >= 0.18 (difftap.10)
# well_gap   : the S-well to the VDD well, >= 1.27 (nwell.2a)
# well_edge  : the S-well to the leaf's side edges, half of 1.27 (nwell.2a),
#              so the S-wells of two abutted leaves stay apart either way
# pc_edge    : poly contact to the leaf's side edge, at least: the NPC
#              (contact + 0.10) of two abutted leaves >= 0.27 apart (npc.2);
#              on the left the S-well sets it (0.41)
# pc_diff    : poly contact to diffusion, >= 0.235 (licon.9 + psdm.5a; n+
#              needs 0.19, licon.14)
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
# ntap_cut_in: a tap's cut row inset from the tap's ends (licon.7 0.12)
# end_inset  : rail cut rows stop this far from the leaf's side edges, so
#              abutted rails keep their cuts >= 0.19 apart (ct.2)
# nsdm_gap   : the S-well's n+ tap column starts this far above M_nc's NSDM
#              (diffusion + 0.125 each), nsdm.1 0.38, so no NSDM bridge forms
# li_w       : width of the li strip that takes F past column 4's right end
#              to M_nc (li.1 0.17)
# m1_gap     : met1 to met1, >= 0.14 (m1.2)
# gate_pad   : width of a gate's met1 pad; room for a via1: a 0.15 cut
#              (via.1a) with met1 0.055 around it (via.4a) and 0.085 on two
#              adjacent sides (via.5a), 0.32 across
# row_pad    : least height of a source/drain strap
# via_reach  : met1 of a pad above and below a track's centre: half a via1
#              cut (0.075) + 0.085 (via.5a)
# pad_grow   : the most a pad may grow in y to reach its tracks; past that
#              the generator stops (the table and the drawing disagree)
# track_pitch: least distance between two track centres: a met2 strap 0.26
#              high (a via1 with 0.055 around, via.4a; m2.1 0.14) and 0.19 of
#              space (m2.2 0.14)
# lane_f     : width of the F strap over M_in, left of the S strap; under
#              3 um, so the 0.14 gap of m1.2 holds (met1.3b asks 0.28 beside
#              met1 wider than 3 um)
# t_*        : track centres. Row-wide ports S, TG, NB, CP, CN, XM one each;
#              G two (G1 for one side's halves, G2 for the other's) and X two
#              (X1, X2), so both sides' nets cross a row on met2

source [file join [file dirname [info script]] draw.tcl]

namespace eval opamp_la_half {}

# Returns the leaf's x positions (um) as a dict: pcL, pcR (poly contact
# columns' left edges), s1 .. s4 (the sink's columns), ptap (p+ tap column),
# nc, in, stap (S-well tap column), swell, ld, pc, tail ({x0 x1} each), width.
proc opamp_la_half::xs {} {
    global P
    set cut $leafdraw::cut_um
    set d0 [expr {max($P(pc_edge) + $cut + $P(pc_diff), $P(well_edge) + $P(well_diff))}]
    dict set s pcL [expr {$d0 - $P(pc_diff) - $cut}]
    for {set k 0} {$k < $P(n_bot)} {incr k} {
        set x0 [expr {$d0 + $k * ($P(w_bot) + $P(diff_gap))}]
        dict set s s[expr {$k + 1}] [list $x0 [expr {$x0 + $P(w_bot)}]]
    }
    set in1 [expr {$d0 + $P(w_in)}]
    dict set s in [list $d0 $in1]
    set t0 [expr {$in1 + $P(tap_diff)}]
    dict set s stap [list $t0 [expr {$t0 + $P(tap)}]]
    set w1 [expr {$t0 + $P(tap) + $P(well_tap)}]
    dict set s swell [list [expr {$d0 - $P(well_diff)}] $w1]
    set wid [expr {$w1 + $P(well_edge)}]
    set dR1 [expr {$wid - $P(pc_edge) - $cut - $P(pc_diff)}]
    dict set s pcR [expr {$dR1 + $P(pc_diff)}]
    foreach k {nc pc tail} { dict set s $k [list [expr {$dR1 - $P(w_$k)}] $dR1] }
    dict set s ld [list $d0 [expr {$d0 + $P(w_ld)}]]
    set sx1 [lindex [dict get $s s$P(n_bot)] 1]
    set xc [expr {round(($sx1 + $dR1 - $P(w_nc)) / 2.0 * 200.0) / 200.0}]
    dict set s ptap [list [expr {$xc - $P(tap) / 2.0}] [expr {$xc + $P(tap) / 2.0}]]
    dict set s width $wid
    return $s
}

# Returns the items of the diffusion columns (leafdraw::column) as a dict by
# column: s1 .. s4 (B row, gate bot, T row), nc, in (fingers F S F), ld, pc,
# tail; bottom to top.
proc opamp_la_half::stacks {} {
    global P
    set e $P(sd_end)
    set sink [list [list row B $e] [list gate bot $P(l_bot)] [list row T $e]]
    for {set k 1} {$k <= $P(n_bot)} {incr k} { dict set s s$k $sink }
    dict set s nc [list [list row F $e] [list gate nc $P(l_nc)] [list row X $e]]
    dict set s in [leafdraw::fingers in $P(n_in) $P(l_in) F S $e $P(sd_mid)]
    dict set s ld [list [list row H $e] [list gate ld $P(l_ld)] [list row VDD $e]]
    dict set s pc [list [list row H $e] [list gate pc $P(l_pc)] [list row X $e]]
    dict set s tail [list [list row S $e] [list gate tail $P(l_tail)] [list row VDD $e]]
    return $s
}

# Returns the leaf's y positions (um) as a dict: the bottom of each column,
# ptap and stap ({y0 y1} of the tap columns), swell ({y0 y1}), vwell (VDD
# well bottom), ntap (VDD rail span), height.
proc opamp_la_half::ys {} {
    global P
    set h [dict map {k v} [stacks] { leafdraw::stack_h $v }]
    set n0 [expr {$P(tap) + $P(tap_diff)}]
    set ntop [expr {$n0 + [dict get $h s1]}]
    for {set k 1} {$k <= $P(n_bot)} {incr k} { dict set s s$k $n0 }
    set nc0 [expr {$ntop - [dict get $h nc]}]
    dict set s nc $nc0
    dict set s ptap [list 0 [expr {$nc0 - $P(tap_diff)}]]
    set w0 [expr {$ntop + $P(ndiff_well)}]
    set i0 [expr {$w0 + $P(well_diff)}]
    set i1 [expr {$i0 + [dict get $h in]}]
    dict set s in $i0
    dict set s stap [list [expr {$ntop + $P(sd_end) + $P(nsdm_gap)}] $i1]
    set w1 [expr {$i1 + $P(well_diff)}]
    dict set s swell [list $w0 $w1]
    set vw [expr {$w1 + $P(well_gap)}]
    set p0 [expr {$vw + $P(well_diff)}]
    dict set s vwell $vw
    dict set s ld $p0
    dict set s pc $p0
    dict set s tail [expr {$p0 + [dict get $h pc] + $P(diff_gap)}]
    set ptop [expr {max($p0 + [dict get $h ld], [dict get $s tail] + [dict get $h tail])}]
    set v0 [expr {$ptop + $P(tap_diff)}]
    dict set s ntap [list $v0 [expr {$v0 + $P(tap)}]]
    dict set s height [expr {$v0 + $P(tap) + $P(well_tap)}]
    return $s
}

# Paints every diffusion column with its contact rows; returns a dict by
# column of leafdraw::column results (cut strips, gate spans; um), each with
# dx, the column's span {x0 x1}.
proc opamp_la_half::columns {} {
    global P
    set x [xs]
    set y [ys]
    set st [stacks]
    foreach c [dict keys $st] {
        set n [expr {[string match s* $c] || $c eq "nc"}]
        lassign [dict get $x $c] d0 d1
        set col [leafdraw::column [expr {$n ? "ndiffusion" : "pdiffusion"}] \
            [expr {$n ? "ndcontact" : "pdcontact"}] $d0 $d1 [dict get $y $c] [dict get $st $c] $P(cut_in)]
        dict set out $c [dict set col dx [list $d0 $d1]]
    }
    return $out
}

# Paints the rails (p+ VSS at the bottom, the VDD well from vwell up with the
# n+ VDD rail), the p+ tap column on the VSS rail, the S-well with its n+ tap
# column under li, and li from the VDD rows to the VDD rail; C is the columns
# dict. Returns nothing.
proc opamp_la_half::rails {c} {
    global P
    set x [xs]
    set y [ys]
    leafdraw::twocol_rails [array get P] $x $y [dict get $y vwell]
    lassign [dict get $x ptap] a0 a1
    lassign [dict get $y ptap] b0 b1
    leafdraw::rect psubdiff $a0 $b0 $a1 $b1
    leafdraw::rect locali $a0 $b0 $a1 $b1
    leafdraw::rect psubdiffcont {*}[leafdraw::cut_strip $a0 $P(tap) $a1 $b1 $P(ntap_cut_in)]
    lassign [dict get $x swell] a0 a1
    lassign [dict get $y swell] b0 b1
    leafdraw::rect nwell $a0 $b0 $a1 $b1
    lassign [dict get $x stap] a0 a1
    lassign [dict get $y stap] b0 b1
    leafdraw::rect nsubdiff $a0 $b0 $a1 $b1
    leafdraw::rect locali $a0 $b0 $a1 $b1
    leafdraw::rect nsubdiffcont {*}[leafdraw::cut_strip $a0 $b0 $a1 $b1 $P(ntap_cut_in)]
    set v1 [lindex [dict get $y ntap] 1]
    foreach k {ld tail} {
        lassign [dict get $c $k dx] d0 d1
        leafdraw::rect locali $d0 [lindex [dict get $c $k VDD] 1] $d1 $v1
    }
}

# Paints the poly fingers over the spans SPANS (gate spans {y0 y1}) from x
# X0 to X1 (um) with their contact columns at SIDE (left: pcL, right: pcR)
# and met1 pads, joins the pads by a bar, grows it to the port's TRACKS and
# labels it NAME (port INDEX); returns the pad {x0 y0 x1 y1} (um).
proc opamp_la_half::gate {spans x0 x1 side name index tracks} {
    global P
    set x [xs]
    set pc [dict get $x [expr {$side eq "left" ? "pcL" : "pcR"}]]
    if {$side eq "left"} {
        set x0 [expr {$pc - $P(poly_head)}]
        set x1 [expr {$x1 + $P(gate_ext)}]
    } else {
        set x0 [expr {$x0 - $P(gate_ext)}]
        set x1 [expr {$pc + $leafdraw::cut_um + $P(poly_head)}]
    }
    set pads [lmap s $spans {
        leafdraw::gate_pad_side [leafdraw::gate_poly $x0 $x1 {*}$s $pc $P(pc_in)] $P(gate_pad) $side
    }]
    set pad [lindex $pads 0]
    if {[llength $pads] > 1} {
        set pad [lreplace $pad 3 3 [lindex $pads end 3]]
        leafdraw::rect metal1 {*}$pad
    }
    return [leafdraw::port_pad [array get P] $name $index $pad $tracks]
}

# Paints the gates: NB (the sink's one finger over its four columns, left
# edge), G (M_in's two fingers, left), XM (M_ld, left), CN (M_nc, right), CP
# (M_pc, right), TG (M_tail, right), and marks M_pc and M_tail lvt; C is the
# columns dict. Returns nothing.
proc opamp_la_half::gates {c} {
    global P
    set x [xs]
    set sx1 [lindex [dict get $x s$P(n_bot)] 1]
    gate [list [dict get $c s1 bot]] 0 $sx1 left NB 6 {NB}
    set in [leafdraw::gate_names in $P(n_in)]
    gate [lmap g $in { dict get $c in $g }] 0 [lindex [dict get $x in] 1] left G 1 {G1 G2}
    gate [list [dict get $c ld ld]] 0 [lindex [dict get $x ld] 1] left XM 3 {XM}
    foreach {k name index} {nc CN 8 pc CP 7 tail TG 5} {
        gate [list [dict get $c $k $k]] [lindex [dict get $x $k] 0] 0 right $name $index [list $name]
    }
    foreach k {pc tail} {
        lassign [dict get $c $k dx] d0 d1
        lassign [dict get $c $k $k] g0 g1
        leafdraw::rect pfetlvt $d0 $g0 $d1 $g1
    }
}

# Paints li over the cut strips A and B {x0 y0 x1 y1} (um) and the gap between
# them, across in x at the height of both; returns nothing.
proc opamp_la_half::li_across {a b} {
    leafdraw::rect locali [expr {min([lindex $a 2], [lindex $b 2])}] [expr {min([lindex $a 1], [lindex $b 1])}] \
        [expr {max([lindex $a 0], [lindex $b 0])}] [expr {max([lindex $a 3], [lindex $b 3])}]
}

# Paints the li of the internal nets: the sink's middles (n1: columns 1-2 at
# the bottom, n2: 2-3 at the top, n3: 3-4 at the bottom), F (column 4's top
# row up to M_in's bottom F row and along to M_nc's F row), S (M_in's S row
# to the S-well tap), H (M_ld's H row to M_pc's); C is the columns dict.
# Returns nothing.
proc opamp_la_half::li {c} {
    global P
    set x [xs]
    li_across [dict get $c s1 B] [dict get $c s2 B]
    li_across [dict get $c s2 T] [dict get $c s3 T]
    li_across [dict get $c s3 B] [dict get $c s4 B]
    set t4 [dict get $c s4 T]
    lassign [dict get $c s4 dx] d0 d1
    leafdraw::rect locali $d0 [lindex $t4 1] $d1 [lindex [dict get $c in F0] 3]
    set fnc [dict get $c nc F]
    leafdraw::rect locali $d1 [lindex $fnc 1] [expr {$d1 + $P(li_w)}] [lindex $t4 3]
    leafdraw::rect locali $d1 [lindex $fnc 1] [lindex [dict get $c nc dx] 0] [lindex $fnc 3]
    set s0 [dict get $c in S0]
    leafdraw::rect locali [lindex [dict get $c in dx] 1] [lindex $s0 1] [lindex [dict get $x stap] 0] [lindex $s0 3]
    li_across [dict get $c ld H] [dict get $c pc H]
}

# Paints the met1 straps: VSS (over sink column 1 from its top row down to
# the VSS rail), F (M_in's top F row to its bottom one, lane lane_f wide left
# of the S strap), S (M_in's S row to M_tail's S row; the S port) and X
# (M_nc's X row to M_pc's X row, over their column up to m1_gap short of the
# right gate pads; the X port); C is the columns dict. Returns nothing.
proc opamp_la_half::straps {c} {
    global P
    set x [xs]
    set p [array get P]
    set m $leafdraw::m1_end_um
    set padx0 [expr {[dict get $x pcL] - $leafdraw::m1_side_um + $P(gate_pad) + $P(m1_gap)}]
    set padx1 [expr {[dict get $x pcR] + $leafdraw::cut_um + $leafdraw::m1_side_um - $P(gate_pad) - $P(m1_gap)}]
    set t1 [dict get $c s1 T]
    lassign [dict get $c s1 dx] d0 d1
    leafdraw::rect metal1 $padx0 0 $d1 [expr {[lindex $t1 3] + $m}]
    leafdraw::rect viali [expr {$padx0 + $m}] [lindex $t1 1] [expr {$d1 - $m}] [lindex $t1 3]
    set xs0 [lindex [dict get $x tail] 0]
    set xx0 [lindex [dict get $x nc] 0]
    set xs1 [expr {$xx0 - $P(m1_gap)}]
    set xf1 [expr {$xs0 - $P(m1_gap)}]
    set in [dict get $c in dx]
    leafdraw::row_strap $p [list [dict get $c in F0] [dict get $c in F1]] [list $in $in] [expr {$xf1 - $P(lane_f)}] $xf1
    leafdraw::row_pad $p [list [dict get $c in S0] [dict get $c tail S]] [list $in [dict get $c tail dx]] \
        $xs0 $xs1 S 4 {S}
    leafdraw::row_pad $p [list [dict get $c nc X] [dict get $c pc X]] [list [dict get $c nc dx] [dict get $c pc dx]] \
        $xx0 $padx1 X 2 {X1 X2}
}

# Returns the gate area (um2): each column's width times its gates' lengths.
proc opamp_la_half::gate_area {} {
    set x [xs]
    set a 0.0
    dict for {c items} [stacks] {
        lassign [dict get $x $c] d0 d1
        foreach it $items {
            if {[lindex $it 0] eq "gate"} { set a [expr {$a + ($d1 - $d0) * [lindex $it 2]}] }
        }
    }
    return $a
}

# Prints each port's met1 pad and the via1 x (the pad's centre), read from
# the labels of the saved MAG (units of 0.005 um), in um; returns nothing.
proc opamp_la_half::report_pads {mag} {
    set fh [open $mag]
    foreach line [split [read $fh] \n] {
        if {[lindex $line 0] ne "rlabel"} { continue }
        lassign [lmap v [lrange $line 2 5] { expr {$v / 200.0} }] x0 y0 x1 y1
        puts [format "opamp_la_half: pad %-3s x %.3f to %.3f, y %.3f to %.3f, via1 x %.4g" \
            [lindex $line end] $x0 $x1 $y0 $y1 [expr {($x0 + $x1) / 2.0}]]
    }
    close $fh
}

# Draws the leaf into a fresh cell, saves DIR/opamp_la_half.mag and prints
# its size, gate area and pads; returns nothing.
proc opamp_la_half::write {dir} {
    global P
    leafdraw::fresh_cell opamp_la_half
    leafdraw::check_tracks [leafdraw::pitch_tracks [array get P]] $P(track_pitch)
    set c [columns]
    rails $c
    gates $c
    li $c
    straps $c
    set w [dict get [xs] width]
    set h [dict get [ys] height]
    leafdraw::abutment_box 0 0 $w $h
    select top cell
    set mag [file join $dir opamp_la_half.mag]
    save $mag
    set ga [gate_area]
    puts [format "opamp_la_half: %.3f x %.3f um = %.1f um2, gate area %.1f um2, %.1f %%" \
        $w $h [expr {$w * $h}] $ga [expr {100.0 * $ga / ($w * $h)}]]
    report_pads $mag
}

opamp_la_half::write [file dirname [info script]]
quit -noprompt
