# Generator of leaf opamp_la_out: one unit of the log-amp op-amp's second
# stage, the devices of the offset redesign
# (benches/probes/offset_redesign/la/chip_b/opamp_out.spice), with the rails
# and pads of leaf/opamp_out. Drawn from layers as one column W 2 um wide:
# the p+ VSS rail at the bottom, MN (nfet_01v8 W 4 L 1) as two fingers of W 2
# sharing the OUT row (VSS, mn1, OUT, mn2, VSS bottom up), then in an n-well
# MP (pfet_01v8_lvt W 2 L 2, m = 5) as five fingers sharing rows (OUT, mp1,
# VDD, mp2, OUT, ..., mp5, VDD), and the n+ VDD rail at the top. Every gate
# is a straight finger along x with its poly contact at the right end; the
# fingers of one device are joined by a met1 bar there (GN, GP). Two met1
# lanes run over the column: the left one takes MN's upper VSS row down to
# the VSS rail and MP's VDD rows up to the VDD rail, the right one joins
# every OUT row (the OUT pad).
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/opamp_la_out.tcl
# Writes leaf/opamp_la_out.mag and prints its size, gate area and pads.

# Pitch table (um). Rule names as in the kit's DRC decks (Magic sky130A.tech
# and the KLayout deck).
array set P {
    w           2.00
    n_n         2
    l_n         1.00
    n_p         5
    l_p         2.00
    tap         0.50
    tap_diff    0.27
    sd_end      0.285
    sd_mid      0.30
    ndiff_well  0.34
    well_diff   0.18
    well_tap    0.18
    edge_diff   0.40
    pc_diff     0.235
    pc_edge     0.255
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
    pad_grow    0.00
}
# w          : every finger's width; MN W 4 = n_n x 2, MP W 2 m = n_p = 5
# l_n, l_p   : MN's and MP's gate lengths
# tap        : height of the VSS and VDD rails (tap, li, met1); one 0.17 cut
#              row with 0.165 on each side (licon.7 0.12, li.5 0.08, m1.5 0.06)
# tap_diff   : rail tap to the transistor diffusion, >= 0.27 (difftap.3)
# sd_end     : source/drain row at a diffusion's end: 0.06 (licon.5c) + cut
#              0.17 + 0.055 to the gate (licon.11); >= 0.25 (poly.7)
# sd_mid     : source/drain row between two gates: 0.055 + 0.17 + 0.055 = 0.28
#              (licon.11), 0.30 drawn
# ndiff_well : n+ diffusion to n-well, >= 0.34 (difftap.9)
# well_diff  : n-well over p+ diffusion, >= 0.18 (difftap.8)
# well_tap   : n-well over the n+ tap, >= 0.18 (difftap.10); the well ends
#              on the leaf's top edge
# edge_diff  : diffusion to the leaf's left edge; the LVTN of the lvt gates
#              (gate + 0.18) and the NSDM/PSDM of a diffusion (+ 0.125) of two
#              leaves back to back stay >= 0.38 apart (lvtn.2, nsdm.1, psdm.1)
# pc_diff    : poly contact to p+ diffusion, >= 0.235 (licon.9 + psdm.5a);
#              used for both kinds (n+ needs 0.19, licon.14)
# pc_edge    : poly contact to the leaf's right edge; the NPC (contact + 0.10)
#              of two leaves face to face stays >= 0.27 apart (npc.2)
# pc_in      : poly contact column inset from the gate's edges, >= 0.08 (licon.8a)
# poly_head  : poly beyond the contact column, >= 0.08 (licon.8a)
# gate_ext   : poly past the diffusion on the left, >= 0.13 (poly.8)
# cut_in     : source/drain cuts inset from the diffusion's sides; li spans the
#              diffusion, so li over the cuts is 0.08 (li.5)
# ntap_in    : n+ tap inset from the left and right edges: n-well over it
#              >= 0.18 (difftap.10) in a leaf alone, and the NSDM (tap + 0.125)
#              of two abutted leaves >= 0.38 apart (nsdm.1)
# ntap_cut_in: the n+ tap's cut row inset from the tap's ends (licon.7 0.12)
# end_inset  : rail cut rows stop this far from the leaf's side edges, so
#              abutted rails keep their cuts >= 0.19 apart (ct.2)
# m1_gap     : met1 to met1, >= 0.14 (m1.2): the two lanes, and the lanes to
#              the gate bars
# gate_pad   : width of a gate's met1 pad; room for a via1: a 0.15 cut
#              (via.1a) with met1 0.055 around it (via.4a) and 0.085 on two
#              adjacent sides (via.5a), 0.32 across
# row_pad    : least height of a lane over its rows (row_strap)
# via_reach, pad_grow: as leaf/opamp_half_p (pads grown to tracks); this leaf
#              has no tracks, so nothing grows

source [file join [file dirname [info script]] draw.tcl]

namespace eval opamp_la_out {}

# Returns the leaf's x positions (um) as a dict: d ({x0 x1} of the column),
# pc (poly contact column's left edge), lanes (the left and right met1 lanes,
# {x0 x1} each), width.
proc opamp_la_out::xs {} {
    global P
    set d0 $P(edge_diff)
    set d1 [expr {$d0 + $P(w)}]
    set pc [expr {$d1 + $P(pc_diff)}]
    set wid [expr {$pc + $leafdraw::cut_um + $P(pc_edge)}]
    set l1 [expr {$pc + $leafdraw::cut_um + $leafdraw::m1_side_um - $P(gate_pad) - $P(m1_gap)}]
    set lw [expr {floor(($l1 - $d0 - $P(m1_gap)) / 2.0 * 200.0) / 200.0}]
    set lanes [list [list $d0 [expr {$d0 + $lw}]] [list [expr {$l1 - $lw}] $l1]]
    return [dict create d [list $d0 $d1] pc $pc lanes $lanes width $wid]
}

# Returns the items of the two columns (leafdraw::column) as a dict: n (MN's
# fingers, rows VSS0 OUT0 VSS1), p (MP's fingers, rows OUT0 VDD0 OUT1 ...).
proc opamp_la_out::stacks {} {
    global P
    return [dict create \
        n [leafdraw::fingers mn $P(n_n) $P(l_n) VSS OUT $P(sd_end) $P(sd_mid)] \
        p [leafdraw::fingers mp $P(n_p) $P(l_p) OUT VDD $P(sd_end) $P(sd_mid)]]
}

# Returns the leaf's y positions (um) as a dict: n, p (bottoms of the
# columns), well (n-well bottom), ntap (VDD rail span), height.
proc opamp_la_out::ys {} {
    global P
    set st [stacks]
    set n0 [expr {$P(tap) + $P(tap_diff)}]
    set well [expr {$n0 + [leafdraw::stack_h [dict get $st n]] + $P(ndiff_well)}]
    set p0 [expr {$well + $P(well_diff)}]
    set v0 [expr {$p0 + [leafdraw::stack_h [dict get $st p]] + $P(tap_diff)}]
    return [dict create n $n0 p $p0 well $well ntap [list $v0 [expr {$v0 + $P(tap)}]] \
        height [expr {$v0 + $P(tap) + $P(well_tap)}]]
}

# Paints the gate fingers GATES (gate spans of column C's dict) with their
# contacts at the right edge, joins their pads by a bar, labels it NAME (port
# INDEX) and marks the gates lvt when LVT is 1; returns the pad {x0 y0 x1 y1}.
proc opamp_la_out::gate {col gates name index lvt} {
    global P
    set x [xs]
    lassign [dict get $x d] d0 d1
    set pc [dict get $x pc]
    set pads [lmap g $gates {
        lassign [dict get $col $g] g0 g1
        if {$lvt} { leafdraw::rect pfetlvt $d0 $g0 $d1 $g1 }
        leafdraw::gate_pad_side [leafdraw::gate_poly [expr {$d0 - $P(gate_ext)}] \
            [expr {$pc + $leafdraw::cut_um + $P(poly_head)}] $g0 $g1 $pc $P(pc_in)] $P(gate_pad) right
    }]
    set pad [lreplace [lindex $pads 0] 3 3 [lindex $pads end 3]]
    leafdraw::rect metal1 {*}$pad
    leafdraw::label_port $name $index {*}$pad
    return $pad
}

# Paints a met1 lane X0..X1 (um) from Y0 to Y1 with an mcon on each cut strip
# of ROWS, within the column D {x0 x1}; returns nothing.
proc opamp_la_out::lane {x0 x1 y0 y1 rows d} {
    set m $leafdraw::m1_end_um
    leafdraw::rect metal1 $x0 $y0 $x1 $y1
    foreach r $rows {
        leafdraw::rect viali [expr {max($x0 + $m, [lindex $d 0])}] [lindex $r 1] \
            [expr {min($x1 - $m, [lindex $d 1])}] [lindex $r 3]
    }
}

# Draws the leaf into the current cell: rails, columns, gates, li from the
# end rows to the rails, the lanes, the OUT pad; returns nothing.
proc opamp_la_out::draw {} {
    global P
    set x [xs]
    set y [ys]
    set st [stacks]
    set wid [dict get $x width]
    lassign [dict get $x d] d0 d1
    lassign [dict get $y ntap] v0 v1
    set m $leafdraw::m1_end_um
    leafdraw::tap_bar psubdiff psubdiffcont 0 0 $wid $P(tap) $P(end_inset)
    leafdraw::label_port VSS 5 0 0 $wid $P(tap)
    leafdraw::rect nwell 0 [dict get $y well] $wid [dict get $y height]
    leafdraw::ntap_rail $wid $v0 $v1 $P(ntap_in) $P(ntap_cut_in) $P(end_inset)
    leafdraw::label_port VDD 4 0 $v0 $wid $v1
    set n [leafdraw::column ndiffusion ndcontact $d0 $d1 [dict get $y n] [dict get $st n] $P(cut_in)]
    set p [leafdraw::column pdiffusion pdcontact $d0 $d1 [dict get $y p] [dict get $st p] $P(cut_in)]
    gate $n [leafdraw::gate_names mn $P(n_n)] GN 2 0
    gate $p [leafdraw::gate_names mp $P(n_p)] GP 3 1
    leafdraw::rect locali $d0 0 $d1 [lindex [dict get $n VSS0] 3]
    set vtop VDD[expr {$P(n_p) / 2}]
    leafdraw::rect locali $d0 [lindex [dict get $p $vtop] 1] $d1 $v1
    lassign [lindex [dict get $x lanes] 0] a0 a1
    set vss1 [dict get $n VSS1]
    lane $a0 $a1 0 [expr {[lindex $vss1 3] + $m}] [list $vss1] [list $d0 $d1]
    set vdd [lmap k [lsort [dict keys $p VDD*]] { dict get $p $k }]
    lane $a0 $a1 [expr {[lindex $vdd 0 1] - $m}] $v1 $vdd [list $d0 $d1]
    lassign [lindex [dict get $x lanes] 1] b0 b1
    set out [concat [list [dict get $n OUT0]] [lmap k [lsort [dict keys $p OUT*]] { dict get $p $k }]]
    set pad [list $b0 [expr {[lindex $out 0 1] - $m}] $b1 [expr {[lindex $out end 3] + $m}]]
    lane $b0 $b1 [lindex $pad 1] [lindex $pad 3] $out [list $d0 $d1]
    leafdraw::label_port OUT 1 {*}$pad
    leafdraw::abutment_box 0 0 $wid [dict get $y height]
}

# Returns the gate area (um2): the column's width times every gate's length.
proc opamp_la_out::gate_area {} {
    global P
    return [expr {$P(w) * ($P(n_n) * $P(l_n) + $P(n_p) * $P(l_p))}]
}

# Prints each port's met1 pad and its centre, read from the labels of the
# saved MAG (units of 0.005 um), in um; returns nothing.
proc opamp_la_out::report_pads {mag} {
    set fh [open $mag]
    foreach line [split [read $fh] \n] {
        if {[lindex $line 0] ne "rlabel"} { continue }
        lassign [lmap v [lrange $line 2 5] { expr {$v / 200.0} }] x0 y0 x1 y1
        puts [format "opamp_la_out: pad %-3s x %.3f to %.3f, y %.3f to %.3f, centre x %.4g" \
            [lindex $line end] $x0 $x1 $y0 $y1 [expr {($x0 + $x1) / 2.0}]]
    }
    close $fh
}

leafdraw::fresh_cell opamp_la_out
opamp_la_out::draw
select top cell
set mag [file join [file dirname [info script]] opamp_la_out.mag]
save $mag
set w [dict get [opamp_la_out::xs] width]
set h [dict get [opamp_la_out::ys] height]
set ga [opamp_la_out::gate_area]
puts [format "opamp_la_out: %.3f x %.3f um = %.2f um2, gate area %.1f um2, %.1f %%" \
    $w $h [expr {$w * $h}] $ga [expr {100.0 * $ga / ($w * $h)}]]
opamp_la_out::report_pads $mag
quit -noprompt
