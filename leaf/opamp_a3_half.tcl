# Generator of leaf opamp_a3_half: one side of a3's PMOS-input folded-cascode
# first stage (the offset redesign, benches/probes/offset_redesign/a3/chip_a/
# opamp_half_p.spice), drawn from layers. Every gate is a straight poly finger
# along x (the channel length along y) with its poly contact at one end; three
# zones side by side between the p+ VSS rail (bottom) and the n+ VDD rail (top):
#   zone A (p substrate, left): the fold sink M_bot, eight n+ gates W 1.62 in
#     series folded into three columns (serpentine: VSS | L 17 | L 18.5 | L 18.5
#     in c1, L 18.5 | L 18.5 in c2, L 18.5 | L 18.5 | L 1.5 | F in c3), fingers
#     shared across the columns and contacted on the left edge (NB); M_nc (W
#     0.42 L 4.5) above c3, F | M_nc | X, contacted on the left edge (CN); a p+
#     tap column on the VSS rail right of the columns (latch-up, LU.2)
#   zone B (VDD well): M_in, pfet_01v8_lvt W 110 L 10 as 5 fingers of W 22
#     sharing rows (S | F | S | F | S | F), contacted on its right side (G); an
#     n+ tap column on each side, on the VDD rail (LU.3)
#   zone C (VDD well, right): M_tail (lvt W 2 L 8, S | VDD) at the bottom,
#     M_ld (pfet_01v8 W 6, two L 15 gates in series, VDD | H) and M_pc (lvt W 2
#     L 2, H | X) at the top; contacts on the right edge (TG, XM, CP)
# met1: the pair's F rows in a left lane, up to an F bar to c3's drain row; its
# S rows in a right lane, down to an S bar under the G contacts to M_tail's S
# row (the S pad); an X bar across the top from M_nc's drain to M_pc's. M_in's
# n-well is the VDD well (the study's a3 half: body on VDD, not on S).
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/opamp_a3_half.tcl
# Writes leaf/opamp_a3_half.mag.

# Pitch table (um). Rule names as in the kit's DRC decks (Magic sky130A.tech
# and the KLayout deck). The t_* rows are the met2 track heights (centres) of
# the ports, from the leaf's bottom edge.
array set P {
    w_bot       1.62
    l_bot_s     17.00
    l_bot       18.50
    l_bot_d     1.50
    w_in        22.00
    n_in        5
    l_in        10.00
    w_tail      2.00
    l_tail      8.00
    w_nc        0.42
    l_nc        4.50
    w_pc        2.00
    l_pc        2.00
    w_ld        6.00
    l_ld        15.00
    tap         0.50
    tap_diff    0.27
    sd_end      0.285
    sd_mid      0.30
    bare        0.30
    bare_end    0.40
    diff_gap    0.27
    ndiff_well  0.34
    well_diff   0.18
    well_tap    0.18
    psd_well    0.13
    well_y0     0.70
    s_drop      0.60
    pc_edge     0.255
    pc_diff     0.235
    pc_tap      0.27
    pc_in       0.10
    poly_head   0.08
    gate_ext    0.13
    cut_in      0.08
    tap_cut_in  0.20
    ntap_in     0.32
    ntap_cut_in 0.165
    end_inset   0.25
    m1_gap      0.14
    m1_wide_gap 0.28
    gate_pad    0.40
    row_pad     0.40
    via_reach   0.16
    pad_grow    1.00
    track_pitch 0.45
    t_NB        3.00
    t_TG        5.00
    t_S         27.00
    t_G1        27.50
    t_G2        28.00
    t_XM        45.00
    t_CN        60.50
    t_CP        62.00
    t_X1        62.55
    t_X2        63.05
}
# w_*, l_*, n_in: the devices of the study's schematic; the kit bins no MOSFET
#              longer than L 20, so M_bot and M_ld are gates in series. w_bot
#              1.62: the study's 1.617 on the 0.005 grid (LVS: sizes within 1 %)
# tap        : height of the rails and width of the tap columns; one 0.17 cut
#              with 0.165 on each side (licon.7 0.12, li.5 0.08, m1.5 0.06)
# tap_diff   : tap to transistor diffusion, >= 0.27 (difftap.3)
# sd_end     : source/drain row at a diffusion's end: 0.06 (licon.5c) + cut
#              0.17 + 0.055 to the gate (licon.11); >= 0.25 (poly.7)
# sd_mid     : source/drain row between two gates, >= 0.28 (licon.11)
# bare       : the node between two series gates, no contact: poly to poly
#              >= 0.21 (poly.2), 0.30 drawn
# bare_end   : a bare node next to where a shared finger leaves the column's
#              neighbours: the finger's poly >= 0.075 from their diffusion
#              ends (poly.4), 0.115 drawn
# diff_gap   : two diffusion columns, >= 0.27 (difftap.3)
# ndiff_well : n+ diffusion to n-well, >= 0.34 (difftap.9)
# well_diff  : n-well over p+ diffusion, >= 0.18 (difftap.8)
# well_tap   : n-well over an n+ tap, >= 0.18 (difftap.10)
# psd_well   : p+ tap to n-well, >= 0.13 (difftap.11 in Magic's deck)
# well_y0    : the VDD well's bottom over zones B and C: 0.13 above the VSS
#              rail's tap, and half of nwell.2a (1.27) from the edge, so two
#              leaves stacked VSS to VSS keep their wells apart
# s_drop     : M_tail's S row below M_in's S row, so the S bar passes under
#              the G pad with m1.2 (0.14) to spare
# pc_edge    : poly contact to the leaf's side edge: the NPC (contact + 0.10)
#              of two abutted leaves stays >= 0.27 apart (npc.2)
# pc_diff    : poly contact to diffusion, >= 0.235 (licon.9 + psdm.5a)
# pc_tap     : a poly contact column to a tap column: li.3 (0.17) between
#              their li, poly head to tap >= 0.075 (poly.4)
# pc_in      : poly contact column inset from the gate's edges (licon.8a)
# poly_head  : poly beyond the contact column, >= 0.08 (licon.8a)
# gate_ext   : poly past the diffusion at the finger's far end (poly.8)
# cut_in     : source/drain cuts inset from the diffusion's sides (li.5)
# tap_cut_in : a tap column's cuts start this far from its ends (licon.7)
# ntap_in    : the VDD rail's n+ tap inset from the side edges (difftap.10,
#              nsdm.1 with a leaf beside)
# ntap_cut_in: an n+ tap's cut row inset from the tap's ends (licon.7 0.12)
# end_inset  : rail cut rows stop this far from the side edges (ct.2)
# m1_gap     : met1 to met1, >= 0.14 (m1.2)
# m1_wide_gap: met1 beside a met1 wider than 3 um (the pair's lanes), >= 0.28
#              (m1.3b)
# gate_pad   : width of a gate's met1 pad: room for a via1 (0.15 cut, via.1a;
#              0.055 around, via.4a; 0.085 on two sides, via.5a)
# row_pad    : least height of a source/drain met1 strap
# via_reach  : met1 of a pad above and below a track's centre: 0.075 + 0.085
# pad_grow   : the most a pad may grow in y to reach its tracks
# track_pitch: least distance between two track centres (a 0.26 met2 strap and
#              m2.2 0.14, 0.19 drawn)
# t_*        : track centres, each on its port's pad; G two (G1, G2) and X two
#              (X1, X2) as in opamp_half_p; X1 and X2 land on the X pad over
#              the middle of the pair, below the X bar

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] opamp_a3_draw.tcl]

namespace eval opamp_a3_half {}

# Returns the leaf's x positions (um) as a dict: pcA (zone A's contact
# column), A ({x0 x1} of the sink's columns), ptap, well (the VDD well's left
# edge), ntap1, in, pcG, ntap2, C (zone C's slot), pcC, width.
proc opamp_a3_half::xs {} {
    global P
    set cut $leafdraw::cut_um
    set pcA $P(pc_edge)
    set a0 [expr {$pcA + $cut + $P(pc_diff)}]
    set a1 [expr {$a0 + 3 * $P(w_bot) + 2 * $P(diff_gap)}]
    set pt0 [expr {$a1 + $P(tap_diff)}]
    set pt1 [expr {$pt0 + $P(tap)}]
    set well [expr {max($pt1 + $P(psd_well), $a1 + $P(ndiff_well))}]
    set n10 [expr {$well + $P(well_tap)}]
    set n11 [expr {$n10 + $P(tap)}]
    set i0 [expr {$n11 + $P(tap_diff)}]
    set i1 [expr {$i0 + $P(w_in)}]
    set pcG [expr {$i1 + $P(pc_diff)}]
    set n20 [expr {$pcG + $cut + $P(pc_tap)}]
    set n21 [expr {$n20 + $P(tap)}]
    set c0 [expr {$n21 + $P(tap_diff)}]
    set c1 [expr {$c0 + $P(w_ld)}]
    set pcC [expr {$c1 + $P(pc_diff)}]
    return [dict create pcA $pcA A [list $a0 $a1] ptap [list $pt0 $pt1] well $well \
        ntap1 [list $n10 $n11] in [list $i0 $i1] pcG $pcG ntap2 [list $n20 $n21] \
        C [list $c0 $c1] pcC $pcC width [expr {$pcC + $cut + $P(pc_edge)}]]
}

# Returns the leaf's y positions (um) as a dict: sink (bottom of the sink's
# columns), nc, tail, in, ld, pc (bottoms of those columns), vdd ({y0 y1} of
# the VDD rail), awell (bottom of the VDD well over zone A), height.
proc opamp_a3_half::ys {} {
    global P
    set sink [expr {$P(tap) + $P(tap_diff)}]
    set stop [expr {$sink + $P(l_bot_s) + $P(bare_end) + 2 * $P(sd_end) + 2 * $P(l_bot) + $P(bare) \
        + $P(bare_end) + $P(l_bot_d)}]
    set nc [expr {$stop + $P(diff_gap)}]
    set xtop [expr {$nc + 2 * $P(sd_end) + $P(l_nc)}]
    set tail [expr {$P(well_y0) + $P(well_diff)}]
    set pc [expr {$xtop - 2 * $P(sd_end) - $P(l_pc)}]
    set ld [expr {$pc - $P(diff_gap) - 2 * $P(sd_end) - 2 * $P(l_ld) - $P(bare)}]
    set v0 [expr {max($xtop + $P(tap_diff), $xtop + $P(ndiff_well) + $P(well_tap))}]
    set v1 [expr {$v0 + $P(tap)}]
    return [dict create sink $sink nc $nc tail $tail in [expr {$tail + $P(s_drop)}] ld $ld pc $pc \
        vdd [list $v0 $v1] awell [expr {$v0 - $P(well_tap)}] height [expr {$v1 + $P(well_tap)}]]
}

# Returns the items (leafdraw::column) of the columns in, nc, tail, ld, pc as
# a dict, bottom to top.
proc opamp_a3_half::stacks {} {
    global P
    set se $P(sd_end)
    return [dict create \
        in [leafdraw::fingers in $P(n_in) $P(l_in) S F $se $P(sd_mid)] \
        nc [list [list row F $se] [list gate nc $P(l_nc)] [list row X $se]] \
        tail [list [list row S $se] [list gate tail $P(l_tail)] [list row VDD $se]] \
        ld [list [list row VDD $se] [list gate ld2 $P(l_ld)] [list bare H1 $P(bare)] \
                 [list gate ld1 $P(l_ld)] [list row H $se]] \
        pc [list [list row H $se] [list gate pc $P(l_pc)] [list row X $se]]]
}

# Paints the rails (VSS p+ tap rail, port 10; VDD n+ tap rail, port 9), the
# VDD well (zones B and C, and a strip over zone A under the VDD rail), zone
# A's p+ tap column and the two n+ tap columns; returns nothing.
proc opamp_a3_half::rails {} {
    global P
    set x [xs]
    set y [ys]
    set wid [dict get $x width]
    lassign [dict get $y vdd] v0 v1
    leafdraw::tap_bar psubdiff psubdiffcont 0 0 $wid $P(tap) $P(end_inset)
    leafdraw::label_port VSS 10 0 0 $wid $P(tap)
    leafdraw::rect nwell [dict get $x well] $P(well_y0) $wid [dict get $y height]
    leafdraw::rect nwell 0 [dict get $y awell] $wid [dict get $y height]
    leafdraw::ntap_rail $wid $v0 $v1 $P(ntap_in) $P(ntap_cut_in) $P(end_inset)
    leafdraw::label_port VDD 9 0 $v0 $wid $v1
    lassign [dict get $x ptap] t0 t1
    set ptop [expr {[dict get $y awell] - $P(psd_well) - 0.2}]
    a3draw::tap_col psubdiff psubdiffcont $t0 0 $t1 $ptop [expr {$P(tap) + $P(tap_cut_in)}] [expr {$ptop - $P(tap_cut_in)}]
    foreach k {ntap1 ntap2} {
        lassign [dict get $x $k] t0 t1
        set b [dict get $y tail]
        a3draw::tap_col nsubdiff nsubdiffcont $t0 $b $t1 $v0 [expr {$b + $P(tap_cut_in)}] [expr {$v0 - $P(tap_cut_in)}]
    }
}

# Paints the diffusion columns of zones B and C (leafdraw::column) and M_nc;
# returns a dict by column name of the column dicts, each with dx, its span.
proc opamp_a3_half::columns {} {
    global P
    set x [xs]
    set y [ys]
    set st [stacks]
    lassign [dict get $x A] - a1
    lassign [dict get $x C] c0 c1
    set span [dict create in [dict get $x in] nc [list [expr {$a1 - $P(w_nc)}] $a1] \
        tail [list [expr {$c1 - $P(w_tail)}] $c1] ld [list $c0 $c1] pc [list [expr {$c1 - $P(w_pc)}] $c1]]
    foreach c {in nc tail ld pc} {
        set n [expr {$c eq "nc"}]
        lassign [dict get $span $c] d0 d1
        set col [leafdraw::column [expr {$n ? "ndiffusion" : "pdiffusion"}] [expr {$n ? "ndcontact" : "pdcontact"}] \
            $d0 $d1 [dict get $y $c] [dict get $st $c] $P(cut_in)]
        dict set out $c [dict set col dx [list $d0 $d1]]
    }
    return $out
}

# Paints the gates of zones B and C and M_nc with their pads grown to their
# tracks (G on the pair's right, TG, XM, CP on the right edge, CN on the left
# edge) and the lvt marks (M_in, M_tail, M_pc); C is the columns dict.
# Returns the pads as a dict by port.
proc opamp_a3_half::gates {c} {
    global P
    set p [array get P]
    set x [xs]
    set fing {}
    foreach g [leafdraw::gate_names in $P(n_in)] {
        lappend fing [a3draw::finger $p right [dict get $x pcG] {*}[dict get $c in dx] {*}[dict get $c in $g]]
    }
    dict set pads G [leafdraw::port_pad $p G 1 [a3draw::bar $fing] {G1 G2}]
    foreach {col gs name index} {tail tail TG 5 ld {ld2 ld1} XM 3 pc pc CP 7} {
        set f [lmap g $gs { a3draw::finger $p right [dict get $x pcC] {*}[dict get $c $col dx] {*}[dict get $c $col $g] }]
        dict set pads $name [leafdraw::port_pad $p $name $index [a3draw::bar $f] [list $name]]
    }
    set f [a3draw::finger $p left [dict get $x pcA] {*}[dict get $c nc dx] {*}[dict get $c nc nc]]
    dict set pads CN [leafdraw::port_pad $p CN 8 $f {CN}]
    foreach {col g} [concat {*}[lmap g [leafdraw::gate_names in $P(n_in)] { list in $g }] {tail tail pc pc}] {
        leafdraw::rect pfetlvt [lindex [dict get $c $col dx] 0] {*}[lindex [dict get $c $col $g] 0] \
            [lindex [dict get $c $col dx] 1] {*}[lindex [dict get $c $col $g] 1]
    }
    return $pads
}

# Draws the fold sink (zone A's serpentine) with its NB pad; returns its
# dict (a3draw::serpentine).
proc opamp_a3_half::sink {} {
    global P
    set p [array get P]
    set x [xs]
    set s [a3draw::serpentine $p left [dict get $x pcA] [lindex [dict get $x A] 0] [dict get [ys] sink] \
        $P(w_bot) 1 $P(l_bot_s) $P(l_bot) $P(l_bot_d)]
    leafdraw::port_pad $p NB 6 [a3draw::bar [dict get $s pads]] {NB}
    return $s
}

# Paints the wiring: li (F from the sink's drain row to M_nc, H from M_ld to
# M_pc, VDD rows to the n+ tap column beside zone C), the pair's F and S lanes
# with the F bar to the sink and the S bar to M_tail (the S pad), and the X
# bar from M_nc to M_pc with the X pad at the pair's middle. C is the columns
# dict, S the sink's dict, PADS the gate pads. Returns nothing.
proc opamp_a3_half::wiring {c s pads} {
    global P
    set p [array get P]
    set x [xs]
    set g $P(m1_gap)
    set sd [lindex [dict get $s d] 0]
    leafdraw::twocol_li_up [lindex [dict get $s cols] 2] [dict get $c nc dx] $sd [dict get $c nc F]
    leafdraw::twocol_li_up [dict get $c ld dx] [dict get $c pc dx] [dict get $c ld H] [dict get $c pc H]
    set n21 [lindex [dict get $x ntap2] 1]
    foreach col {tail ld} {
        lassign [dict get $c $col VDD] - r0 - r1
        leafdraw::rect locali $n21 $r0 [lindex [dict get $c $col dx] 0] $r1
    }
    # lanes of the pair: F left, S right, the S lane m1_wide_gap short of the G pad
    set gw $P(m1_wide_gap)
    lassign [dict get $c in dx] i0 i1
    set gx0 [lindex [dict get $pads G] 0]
    set half [expr {floor(($gx0 - $gw - $i0 - $gw) / 2.0 * 200.0) / 200.0}]
    set fx [list $i0 [expr {$i0 + $half}]]
    set sx [list [expr {$i0 + $half + $gw}] [expr {$gx0 - $gw}]]
    set frows [lmap i [lrange {0 1 2 3 4 5} 0 [expr {($P(n_in) + 1) / 2 - 1}]] { dict get $c in F$i }]
    set srows [lmap i [lrange {0 1 2 3 4 5} 0 [expr {$P(n_in) / 2}]] { dict get $c in S$i }]
    set fs [leafdraw::row_strap $p $frows [lrepeat [llength $frows] [list $i0 $i1]] {*}$fx]
    set ss [leafdraw::row_strap $p $srows [lrepeat [llength $srows] [list $i0 $i1]] {*}$sx]
    # F bar: the sink's drain row to the F lane
    set fb [a3draw::m1_row $sd [lindex [dict get $s cols] 2 0] [lindex [dict get $s cols] 2 1]]
    leafdraw::rect metal1 [lindex $fb 0] [lindex $fb 1] [lindex $fx 1] [lindex $fb 3]
    leafdraw::rect metal1 [lindex $fx 0] [lindex $fs 3] [lindex $fx 1] [lindex $fb 3]
    # S bar: M_tail's S row to the S lane, under the G pad
    set tx1 [expr {[lindex [dict get $pads TG] 0] - $g}]
    set sb [a3draw::m1_row [dict get $c tail S] [lindex [dict get $c tail dx] 0] $tx1]
    leafdraw::rect metal1 [lindex $sx 0] [lindex $sb 1] $tx1 [lindex $sb 3]
    set spad [list [lindex $sx 0] [lindex $sb 1] [lindex $sx 1] [lindex $ss 3]]
    leafdraw::rect metal1 {*}$spad
    leafdraw::port_pad $p S 4 $spad {S}
    # X bar: M_nc's drain row to M_pc's, the X pad at the pair's middle
    set cx1 [expr {[lindex [dict get $pads CP] 0] - $g}]
    set xa [a3draw::m1_row [dict get $c nc X] {*}[dict get $c nc dx]]
    set xb [a3draw::m1_row [dict get $c pc X] [lindex [dict get $c pc dx] 0] $cx1]
    leafdraw::rect metal1 [lindex $xa 0] [lindex $xa 1] [lindex $xb 2] [lindex $xa 3]
    set vx [expr {round(($i0 + $i1) / 2.0 * 200.0) / 200.0}]
    set h [expr {$P(gate_pad) / 2.0}]
    leafdraw::port_pad $p X 2 [list [expr {$vx - $h}] [lindex $xa 1] [expr {$vx + $h}] [lindex $xa 3]] {X1 X2}
}

# Returns the gate area (um2) of the leaf's devices, from the pitch table.
proc opamp_a3_half::gate_area {} {
    global P
    return [expr {$P(n_in) * $P(w_in) * $P(l_in) + $P(w_bot) * ($P(l_bot_s) + 6 * $P(l_bot) + $P(l_bot_d)) \
        + $P(w_nc) * $P(l_nc) + $P(w_tail) * $P(l_tail) + $P(w_pc) * $P(l_pc) + 2 * $P(w_ld) * $P(l_ld)}]
}

# Draws the leaf into a fresh cell, saves it as DIR/opamp_a3_half.mag and
# prints its size, gate area and pads; returns nothing.
proc opamp_a3_half::write {dir} {
    global P
    leafdraw::check_tracks [leafdraw::pitch_tracks [array get P]] $P(track_pitch)
    leafdraw::fresh_cell opamp_a3_half
    rails
    set c [columns]
    set s [sink]
    set pads [gates $c]
    wiring $c $s $pads
    set w [dict get [xs] width]
    set h [dict get [ys] height]
    leafdraw::abutment_box 0 0 $w $h
    select top cell
    set mag [file join $dir opamp_a3_half.mag]
    save $mag
    set ga [gate_area]
    puts [format "opamp_a3_half: %.3f x %.3f um = %.1f um2; gate area %.1f um2, %.1f %%" $w $h [expr {$w * $h}] $ga [expr {100.0 * $ga / ($w * $h)}]]
    a3draw::report_pads opamp_a3_half $mag
}

opamp_a3_half::write [file dirname [info script]]
quit -noprompt
