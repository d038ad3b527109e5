# Generator of leaf opamp_la_bias: the bias of the log-amp op-amp, the devices
# of the offset redesign (benches/probes/offset_redesign/la/chip_b/
# opamp_bias.spice), with the rails and the pad kind of leaf/opamp_bias.
# Drawn from layers; every device lies with its channel along x: a vertical
# poly gate over a horizontal diffusion W high, source/drain contact columns
# at its ends, the nodes of a series stack bare diffusion between its gates.
#   band 1, on the VSS rail: three n+ rows W 1.6, bottom up M_cp1 (CP), M_pb1
#       (PB), M_nb (NB); four vertical L 18 poly fingers cross all three, so
#       each row is a stack of four nfet_01v8 W 1.6 L 18 in series, VSS at its
#       left end (one li column down to the rail), its drain at the right end
#       (the lower rows reach further right, so their drains leave on met1
#       lanes beside the row above); a poly bar above the rows joins the four
#       fingers under one contact strip (NB), on M_nb's drain
#   band 2: M_cn2 (nfet_01v8 W 4 L 2; CN, SCN) at the left, then the weak
#       stack M_cn3 (three nfet_01v8 W 1 L 18 in series; SCN ... VSS), their
#       gates joined by a poly bar below them (CN); in the VDD well, above
#       M_cn3, M_cp3 (pfet_01v8_lvt W 0.8 L 16; VDD, SCP) and right of it M_cp2
#       (lvt W 4 L 2; SCP, CP), M_cn1 and M_pb2 (lvt W 4 L 4; CN, VDD, PB),
#       their gates joined by poly bars above them (CP, PB)
# li joins CN (the contact strip under band 2 to M_cn2's and M_cn1's drains),
# SCN, SCP, NB, PB and the VDD ends; met1 takes PB and CP from band 1 to band
# 2 at the right edge and M_cn3's VSS end down to the rail.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/opamp_la_bias.tcl
# Writes leaf/opamp_la_bias.mag and prints its size, gate area and pads.

# Pitch table (um). Rule names as in the kit's DRC decks (Magic sky130A.tech
# and the KLayout deck).
array set P {
    w_nb        1.60
    l_nb        18.00
    n_nb        4
    w_cn3       1.00
    l_cn3       18.00
    n_cn3       3
    w4          4.00
    l_cn2       2.00
    l_cp2       2.00
    l_pb        4.00
    w_cp3       0.80
    l_cp3       16.00
    tap         0.50
    tap_diff    0.27
    sd_end      0.285
    sd_mid      0.30
    bare        0.30
    diff_gap    0.27
    edge_diff   0.40
    drain_step  0.60
    cut_end     0.06
    cut_in      0.08
    ndiff_well  0.34
    well_diff   0.18
    well_tap    0.18
    gate_ext    0.13
    pc_diff     0.235
    pc_poly     0.05
    pc_inset    0.25
    pc_li_end   0.08
    poly_gap    0.21
    pc_tap      0.19
    li_gap      0.17
    ntap_in     0.32
    ntap_cut_in 0.165
    end_inset   0.25
    pad         0.40
    y_CP        1.30
    y_PB        3.30
    y_NB        5.31
    y_CN        8.50
    y_PBjog     8.10
    y_CPjog     10.00
}
# w_*, l_*, n_*: the devices of the schematic; n_nb gates in series in each
#              of the three NB rows, n_cn3 in M_cn3 (the kit bins no MOSFET
#              longer than L 20); w4 the W of M_cn2, M_cp2, M_cn1 and M_pb2
# tap        : height of the VSS and VDD rails (tap, li, met1); one 0.17 cut
#              row with 0.165 on each side (licon.7 0.12, li.5 0.08, m1.5 0.06)
# tap_diff   : rail tap to the transistor diffusion, >= 0.27 (difftap.3)
# sd_end     : contact column at a diffusion's end: 0.06 (licon.5c) + cut
#              0.17 + 0.055 to the gate (licon.11); >= 0.25 (poly.7)
# sd_mid     : contact column between two gates: 0.055 + 0.17 + 0.055 = 0.28
#              (licon.11), 0.30 drawn
# bare       : a series stack's node between two gates, no contact: poly to
#              poly >= 0.21 (poly.2), 0.30 drawn
# diff_gap   : diffusion to diffusion, >= 0.27 (difftap.3): the NB rows, and
#              the diffusions of one band side by side
# edge_diff  : diffusion to the leaf's left and right edges; the NSDM/PSDM
#              (diffusion + 0.125) and LVTN (gate + 0.18) of a leaf beside it
#              stay >= 0.38 apart (nsdm.1, psdm.1, lvtn.2)
# drain_step : how much further right the PB row reaches than the NB row, and
#              the CP row than the PB row: a met1 lane 0.40 wide up from each
#              drain column keeps 0.20 from the next (m1.2 0.14) and its li
#              0.43 from the row above's (li.3 0.17)
# cut_end    : a column's cut from the diffusion's end (licon.5c 0.06)
# cut_in     : cuts inset from the diffusion's top and bottom edges; li over
#              the cuts 0.08 there (li.5), diffusion 0.08 (licon.5a 0.04)
# ndiff_well : n+ diffusion to n-well, >= 0.34 (difftap.9)
# well_diff  : n-well over p+ diffusion, >= 0.18 (difftap.8)
# well_tap   : n-well over the n+ tap, >= 0.18 (difftap.10); the well ends
#              on the leaf's top edge
# gate_ext   : poly past the diffusion, >= 0.13 (poly.8); the poly bars that
#              join the fingers start this far from the diffusion
# pc_diff    : poly contact to diffusion, >= 0.235 (licon.9 + psdm.5a; n+
#              needs 0.19, licon.14)
# pc_poly    : poly around a contact strip across it, >= 0.05 (licon.8)
# pc_inset   : a contact strip's ends inside its fingers' outer edges, so its
#              li (0.08 past the ends, li.5) stays >= 0.17 from the contact
#              columns' li beside the fingers (li.3)
# pc_li_end  : li past both ends of a contact strip, >= 0.08 (li.5)
# poly_gap   : the NB bar to the CN bar, poly to poly >= 0.21 (poly.2)
# pc_tap     : the top contact strips to the VDD rail's n+ tap, >= 0.19
#              (licon.14); more than li_gap, so it sets the rail's height
# li_gap     : li to li, >= 0.17 (li.3): the CN strip's li to the band 2
#              columns above it, the contact strips' li to the VDD rail
# ntap_in    : n+ tap inset from the left and right edges: n-well over it
#              >= 0.18 (difftap.10), and the NSDM (tap + 0.125) of two abutted
#              leaves >= 0.38 apart (nsdm.1)
# ntap_cut_in: the n+ tap's cut row inset from the tap's ends (licon.7 0.12)
# end_inset  : rail cut rows stop this far from the leaf's side edges, so
#              abutted rails keep their cuts >= 0.19 apart (ct.2)
# pad        : side of a port's met1 pad: room for a via1, a 0.15 cut
#              (via.1a) with met1 0.055 around it (via.4a) and 0.085 on two
#              adjacent sides (via.5a), 0.32 across; the met1 lanes are as wide
# y_*        : centres of the port pads (CP, PB on their lanes; NB on M_nb's
#              drain column; CN on M_cn1's drain column), at least 2.00 apart,
#              and of the met1 jogs from the lanes to M_pb2's and M_cp2's
#              drain columns

source [file join [file dirname [info script]] draw.tcl]

namespace eval opamp_la_bias {}

# Paints a horizontal diffusion of LAYER from x X0 over y Y0..Y1 (um) through
# SEGS, each {c NAME len} (a contact column: a CONT cut cut_end from the
# diffusion's end, or centred between two gates, inset cut_in from y0 and y1,
# li over the cut's width from y0 to y1), {g NAME len} (a gate; the caller
# paints the poly) or {b NAME len} (bare diffusion). Returns a dict: NAME ->
# the cut strip {x0 y0 x1 y1} of a column or the span {x0 x1} of a gate or
# bare segment; end -> the diffusion's right end (um).
proc opamp_la_bias::hrow {layer cont x0 y0 y1 segs} {
    global P
    set cut $leafdraw::cut_um
    set x $x0
    set n [llength $segs]
    set i 0
    foreach s $segs {
        lassign $s kind name len
        set x1 [expr {$x + $len}]
        if {$kind eq "c"} {
            if {$i == 0} {
                set c0 [expr {$x + $P(cut_end)}]
            } elseif {$i == $n - 1} {
                set c0 [expr {$x1 - $P(cut_end) - $cut}]
            } else {
                set c0 [expr {($x + $x1 - $cut) / 2.0}]
            }
            set strip [list $c0 [expr {$y0 + $P(cut_in)}] [expr {$c0 + $cut}] [expr {$y1 - $P(cut_in)}]]
            leafdraw::rect $cont {*}$strip
            leafdraw::rect locali $c0 $y0 [expr {$c0 + $cut}] $y1
            dict set out $name $strip
        } else {
            dict set out $name [list $x $x1]
        }
        set x $x1
        incr i
    }
    leafdraw::rect $layer $x0 $y0 $x $y1
    dict set out end $x
    return $out
}

# Returns the segments (hrow) of a series stack of N gates of length L between
# the contact columns A (left) and B (right); gates g1 .. gN, bare m1 ...
proc opamp_la_bias::stack {a b n l {tail 0}} {
    global P
    set segs [list [list c $a $P(sd_end)]]
    for {set k 1} {$k <= $n} {incr k} {
        if {$k > 1} { lappend segs [list b m[expr {$k - 1}] $P(bare)] }
        lappend segs [list g g$k $l]
    }
    lappend segs [list c $b [expr {$P(sd_end) + $tail}]]
    return $segs
}

# Returns the leaf's y positions (um) as a dict: rows A, B, C of band 1, band
# 2 (the W 4 diffusions), cn3, cp3 ({y0 y1} each), nbc, cnc, topc (the NB, CN
# and top contact strips, {y0 y1}), nbbar, cnbar, topbar (the poly bars),
# well3 (the n-well's bottom over M_cn3), well2 (over the right part), ntap
# (VDD rail), height.
proc opamp_la_bias::ys {} {
    global P
    set cut $leafdraw::cut_um
    set y [expr {$P(tap) + $P(tap_diff)}]
    foreach r {A B C} {
        dict set s $r [list $y [expr {$y + $P(w_nb)}]]
        set y [expr {$y + $P(w_nb) + $P(diff_gap)}]
    }
    set c1 [lindex [dict get $s C] 1]
    set nb0 [expr {$c1 + $P(pc_diff)}]
    dict set s nbc [list $nb0 [expr {$nb0 + $cut}]]
    dict set s nbbar [list [expr {$c1 + $P(gate_ext)}] [expr {$nb0 + $cut + $P(pc_poly)}]]
    set cb0 [expr {$nb0 + $cut + $P(pc_poly) + $P(poly_gap)}]
    set cn0 [expr {$cb0 + $P(pc_poly)}]
    dict set s cnc [list $cn0 [expr {$cn0 + $cut}]]
    set b2 [expr {$cn0 + $cut + $P(pc_diff)}]
    dict set s cnbar [list $cb0 [expr {$b2 - $P(gate_ext)}]]
    dict set s band2 [list $b2 [expr {$b2 + $P(w4)}]]
    dict set s cn3 [list $b2 [expr {$b2 + $P(w_cn3)}]]
    set w3 [expr {$b2 + $P(w_cn3) + $P(ndiff_well)}]
    dict set s well3 $w3
    dict set s well2 [expr {$b2 - $P(well_diff)}]
    dict set s cp3 [list [expr {$w3 + $P(well_diff)}] [expr {$w3 + $P(well_diff) + $P(w_cp3)}]]
    set t0 [expr {$b2 + $P(w4) + $P(pc_diff)}]
    dict set s topc [list $t0 [expr {$t0 + $cut}]]
    dict set s topbar [list [expr {$t0 - $P(pc_poly)}] [expr {$t0 + $cut + $P(pc_poly)}]]
    set v0 [expr {max($t0 + $cut + max($P(li_gap), $P(pc_tap)), $b2 + $P(w4) + $P(ndiff_well) + $P(well_tap))}]
    dict set s ntap [list $v0 [expr {$v0 + $P(tap)}]]
    dict set s height [expr {$v0 + $P(tap) + $P(well_tap)}]
    return $s
}

# Returns the segments of every diffusion as a dict by name: A, B, C (band 1),
# cn2, cn3, cp3, cp2, pb (M_cn1 and M_pb2).
proc opamp_la_bias::segs {} {
    global P
    set e $P(sd_end)
    dict set s C [stack VSS D $P(n_nb) $P(l_nb)]
    dict set s B [stack VSS D $P(n_nb) $P(l_nb) $P(drain_step)]
    dict set s A [stack VSS D $P(n_nb) $P(l_nb) [expr {2 * $P(drain_step)}]]
    dict set s cn2 [list [list c CN $e] [list g g1 $P(l_cn2)] [list c SCN $e]]
    dict set s cn3 [stack SCN VSS $P(n_cn3) $P(l_cn3)]
    dict set s cp3 [list [list c VDD $e] [list g g1 $P(l_cp3)] [list c SCP $e]]
    dict set s cp2 [list [list c SCP $e] [list g g1 $P(l_cp2)] [list c CP $e]]
    dict set s pb [list [list c CN $e] [list g g1 $P(l_pb)] [list c VDD $P(sd_mid)] \
        [list g g2 $P(l_pb)] [list c PB $e]]
    return $s
}

# Returns the sum (um) of the lengths of SEGS.
proc opamp_la_bias::seg_len {segs} {
    set l 0.0
    foreach s $segs { set l [expr {$l + [lindex $s 2]}] }
    return $l
}

# Returns the leaf's x positions (um) as a dict: the left end of each
# diffusion by name, well3 and well2 (left edges of the n-well over M_cn3 and
# over the right part), width.
proc opamp_la_bias::xs {} {
    global P
    set sg [segs]
    set e $P(edge_diff)
    foreach r {A B C cn2} { dict set s $r $e }
    set cn3 [expr {$e + [seg_len [dict get $sg cn2]] + $P(diff_gap)}]
    dict set s cn3 $cn3
    set n1 [expr {$cn3 + [seg_len [dict get $sg cn3]]}]
    dict set s well3 [expr {$e + [seg_len [dict get $sg cn2]] + $P(ndiff_well)}]
    dict set s well2 [expr {$n1 + $P(ndiff_well)}]
    set cp2 [expr {$n1 + $P(ndiff_well) + $P(well_diff)}]
    dict set s cp2 $cp2
    dict set s cp3 [expr {$cp2 - $P(diff_gap) - [seg_len [dict get $sg cp3]]}]
    dict set s pb [expr {$cp2 + [seg_len [dict get $sg cp2]] + $P(diff_gap)}]
    dict set s width [expr {$e + [seg_len [dict get $sg A]] + $e}]
    return $s
}

# Paints a vertical gate finger of poly over SPAN {x0 x1} from y Y0 to Y1
# (um), marked lvt over the diffusion DIFF {y0 y1} when LVT is 1; returns
# nothing.
proc opamp_la_bias::finger {span y0 y1 diff lvt} {
    lassign $span x0 x1
    leafdraw::rect polysilicon $x0 $y0 $x1 $y1
    if {$lvt} { leafdraw::rect pfetlvt $x0 [lindex $diff 0] $x1 [lindex $diff 1] }
}

# Paints a poly bar over x X0..X1 and BAR {y0 y1}, with a contact strip over
# x X0 + pc_inset .. X1 - pc_inset and STRIP {y0 y1}, and li over it reaching
# from LI0 to LI1 in x (um); returns nothing.
proc opamp_la_bias::contact_bar {x0 x1 bar strip li0 li1} {
    global P
    leafdraw::rect polysilicon $x0 [lindex $bar 0] $x1 [lindex $bar 1]
    leafdraw::rect polycont [expr {$x0 + $P(pc_inset)}] [lindex $strip 0] [expr {$x1 - $P(pc_inset)}] [lindex $strip 1]
    leafdraw::rect locali $li0 [lindex $strip 0] $li1 [lindex $strip 1]
}

# Paints a met1 pad of side pad centred at (XC, YC) (um) over an mcon, one cut
# square, and labels it port NAME with index INDEX; returns the pad.
proc opamp_la_bias::pad {name index xc yc} {
    global P
    set h [expr {$P(pad) / 2.0}]
    set c [expr {$leafdraw::cut_um / 2.0}]
    leafdraw::rect viali [expr {$xc - $c}] [expr {$yc - $c}] [expr {$xc + $c}] [expr {$yc + $c}]
    set p [list [expr {$xc - $h}] [expr {$yc - $h}] [expr {$xc + $h}] [expr {$yc + $h}]]
    leafdraw::rect metal1 {*}$p
    leafdraw::label_port $name $index {*}$p
    return $p
}

# Returns the x centre (um) of the cut strip STRIP {x0 y0 x1 y1}.
proc opamp_la_bias::xc {strip} {
    return [expr {([lindex $strip 0] + [lindex $strip 2]) / 2.0}]
}

# Draws band 1: the VSS rail, the three NB rows and their fingers, the NB bar
# and strip, li from the VSS ends to the rail and from M_nb's drain to the
# strip; returns a dict by row of hrow results.
proc opamp_la_bias::band1 {} {
    global P
    set x [xs]
    set y [ys]
    set sg [segs]
    set wid [dict get $x width]
    leafdraw::tap_bar psubdiff psubdiffcont 0 0 $wid $P(tap) $P(end_inset)
    leafdraw::label_port VSS 6 0 0 $wid $P(tap)
    foreach r {A B C} {
        dict set out $r [hrow ndiffusion ndcontact [dict get $x $r] {*}[dict get $y $r] [dict get $sg $r]]
    }
    set bar [dict get $y nbbar]
    set a0 [lindex [dict get $y A] 0]
    for {set k 1} {$k <= $P(n_nb)} {incr k} {
        finger [dict get $out A g$k] [expr {$a0 - $P(gate_ext)}] [lindex $bar 1] {} 0
    }
    set vss [dict get $out C VSS]
    leafdraw::rect locali [lindex $vss 0] 0 [lindex $vss 2] [lindex [dict get $y C] 1]
    set d [dict get $out C D]
    contact_bar [lindex [dict get $out A g1] 0] [lindex [dict get $out A g$P(n_nb)] 1] $bar [dict get $y nbc] \
        [expr {[lindex [dict get $out A g1] 0] + $P(pc_inset) - $P(pc_li_end)}] [lindex $d 2]
    leafdraw::rect locali [lindex $d 0] [lindex [dict get $y C] 0] [lindex $d 2] [lindex [dict get $y nbc] 1]
    return $out
}

# Draws band 2: M_cn2 and M_cn3 with the CN bar and strip below them, the
# n-well, M_cp3, M_cp2, M_cn1 and M_pb2 with the CP and PB bars above them,
# the VDD rail and the li of CN, SCN, SCP, PB and the VDD ends; returns a
# dict by diffusion of hrow results.
proc opamp_la_bias::band2 {} {
    global P
    set x [xs]
    set y [ys]
    set sg [segs]
    set wid [dict get $x width]
    set b2 [dict get $y band2]
    lassign [dict get $y ntap] v0 v1
    leafdraw::rect nwell [dict get $x well3] [dict get $y well3] $wid [dict get $y height]
    leafdraw::rect nwell [dict get $x well2] [dict get $y well2] $wid [dict get $y height]
    leafdraw::rect nwell 0 [expr {$v0 - $P(well_tap)}] $wid [dict get $y height]
    leafdraw::ntap_rail $wid $v0 $v1 $P(ntap_in) $P(ntap_cut_in) $P(end_inset)
    leafdraw::label_port VDD 5 0 $v0 $wid $v1
    foreach {r layer cont yk} {cn2 ndiffusion ndcontact band2 cn3 ndiffusion ndcontact cn3
                               cp3 pdiffusion pdcontact cp3 cp2 pdiffusion pdcontact band2
                               pb pdiffusion pdcontact band2} {
        dict set out $r [hrow $layer $cont [dict get $x $r] {*}[dict get $y $yk] [dict get $sg $r]]
    }
    # CN: the fingers of M_cn2 and M_cn3 down to their bar, its strip, li on to
    # the CN columns of M_cn2 and M_cn1
    set cb [dict get $y cnbar]
    set gates [list [dict get $out cn2 g1]]
    for {set k 1} {$k <= $P(n_cn3)} {incr k} { lappend gates [dict get $out cn3 g$k] }
    finger [lindex $gates 0] [lindex $cb 0] [expr {[lindex $b2 1] + $P(gate_ext)}] {} 0
    foreach g [lrange $gates 1 end] {
        finger $g [lindex $cb 0] [expr {[lindex [dict get $y cn3] 1] + $P(gate_ext)}] {} 0
    }
    set cn_a [dict get $out cn2 CN]
    set cn_b [dict get $out pb CN]
    contact_bar [lindex $gates 0 0] [lindex $gates end 1] $cb [dict get $y cnc] [lindex $cn_a 0] [lindex $cn_b 2]
    foreach c [list $cn_a $cn_b] {
        leafdraw::rect locali [lindex $c 0] [lindex [dict get $y cnc] 0] [lindex $c 2] [lindex $b2 0]
    }
    li_across [dict get $out cn2 SCN] [dict get $out cn3 SCN]
    li_across [dict get $out cp3 SCP] [dict get $out cp2 SCP]
    # CP and PB: the fingers up to their bars above band 2, lvt, strips
    set tb [dict get $y topbar]
    set top [lindex $tb 1]
    finger [dict get $out cp3 g1] [expr {[lindex [dict get $y cp3] 0] - $P(gate_ext)}] $top [dict get $y cp3] 1
    foreach {r g} {cp2 g1 pb g1 pb g2} {
        finger [dict get $out $r $g] [expr {[lindex $b2 0] - $P(gate_ext)}] $top $b2 1
    }
    set cp [dict get $out cp2 CP]
    set g0 [lindex [dict get $out cp3 g1] 0]
    contact_bar $g0 [lindex [dict get $out cp2 g1] 1] $tb [dict get $y topc] \
        [expr {$g0 + $P(pc_inset) - $P(pc_li_end)}] [lindex $cp 2]
    set ga [dict get $out pb g1]
    set gb [dict get $out pb g2]
    set pb [dict get $out pb PB]
    contact_bar [lindex $ga 0] [lindex $ga 1] $tb [dict get $y topc] \
        [expr {[lindex $ga 0] + $P(pc_inset) - $P(pc_li_end)}] [expr {[lindex $ga 1] - $P(pc_inset) + $P(pc_li_end)}]
    contact_bar [lindex $gb 0] [lindex $gb 1] $tb [dict get $y topc] \
        [expr {[lindex $gb 0] + $P(pc_inset) - $P(pc_li_end)}] [lindex $pb 2]
    leafdraw::rect polysilicon [lindex $ga 0] [lindex $tb 0] [lindex $gb 1] [lindex $tb 1]
    foreach c [list $cp $pb] {
        leafdraw::rect locali [lindex $c 0] [lindex $b2 0] [lindex $c 2] [lindex [dict get $y topc] 1]
    }
    foreach c [list [dict get $out cp3 VDD] [dict get $out pb VDD]] {
        leafdraw::rect locali [lindex $c 0] [lindex $c 1] [lindex $c 2] $v1
    }
    return $out
}

# Paints li over the cut strips A and B {x0 y0 x1 y1} (um) and the gap between
# them, across in x over the height of the lower one; returns nothing.
proc opamp_la_bias::li_across {a b} {
    leafdraw::rect locali [lindex $a 0] [expr {max([lindex $a 1], [lindex $b 1])}] \
        [lindex $b 2] [expr {min([lindex $a 3], [lindex $b 3])}]
}

# Draws the met1: the PB lane (from M_pb1's drain up, then left to M_pb2's
# drain column), the CP lane (from M_cp1's drain up, then left to M_cp2's
# drain column), M_cn3's VSS end down to the rail, and the pads NB, PB, CN,
# CP; R1 and R2 are band1's and band2's results. Returns the pads as a dict.
proc opamp_la_bias::metal {r1 r2} {
    global P
    set h [expr {$P(pad) / 2.0}]
    set m $leafdraw::m1_end_um
    foreach {port row jog target} {PB B y_PBjog PB CP A y_CPjog CP} {
        set d [dict get $r1 $row D]
        set xc [xc $d]
        set col [dict get $r2 [expr {$port eq "PB" ? "pb" : "cp2"}] $target]
        leafdraw::rect viali {*}$d
        leafdraw::rect metal1 [expr {$xc - $h}] [expr {[lindex $d 1] - $m}] [expr {$xc + $h}] [expr {$P($jog) + $h}]
        set tx [xc $col]
        leafdraw::rect metal1 [expr {$tx - $h}] [expr {$P($jog) - $h}] [expr {$xc + $h}] [expr {$P($jog) + $h}]
        set c [expr {$leafdraw::cut_um / 2.0}]
        leafdraw::rect viali [lindex $col 0] [expr {$P($jog) - $c}] [lindex $col 2] [expr {$P($jog) + $c}]
        dict set pads $port [list [expr {$xc - $h}] [expr {$P(y_$port) - $h}] [expr {$xc + $h}] [expr {$P(y_$port) + $h}]]
    }
    dict for {port p} $pads {
        leafdraw::label_port $port [expr {$port eq "PB" ? 2 : 4}] {*}$p
    }
    set v [dict get $r2 cn3 VSS]
    leafdraw::rect viali {*}$v
    leafdraw::rect metal1 [expr {[lindex $v 0] - $leafdraw::m1_side_um}] 0 \
        [expr {[lindex $v 2] + $leafdraw::m1_side_um}] [expr {[lindex $v 3] + $m}]
    dict set pads NB [pad NB 1 [xc [dict get $r1 C D]] $P(y_NB)]
    dict set pads CN [pad CN 3 [xc [dict get $r2 pb CN]] $P(y_CN)]
    return $pads
}

# Returns the gate area (um2) of every device.
proc opamp_la_bias::gate_area {} {
    global P
    return [expr {3 * $P(n_nb) * $P(w_nb) * $P(l_nb) + $P(n_cn3) * $P(w_cn3) * $P(l_cn3) \
        + $P(w4) * ($P(l_cn2) + $P(l_cp2) + 2 * $P(l_pb)) + $P(w_cp3) * $P(l_cp3)}]
}

leafdraw::fresh_cell opamp_la_bias
set r1 [opamp_la_bias::band1]
set r2 [opamp_la_bias::band2]
set pads [opamp_la_bias::metal $r1 $r2]
set w [dict get [opamp_la_bias::xs] width]
set h [dict get [opamp_la_bias::ys] height]
leafdraw::abutment_box 0 0 $w $h
select top cell
save [file join [file dirname [info script]] opamp_la_bias.mag]
set ga [opamp_la_bias::gate_area]
puts [format "opamp_la_bias: %.3f x %.3f um = %.1f um2, gate area %.1f um2, %.1f %%" \
    $w $h [expr {$w * $h}] $ga [expr {100.0 * $ga / ($w * $h)}]]
dict for {name p} $pads {
    puts [format "opamp_la_bias: %s pad x %.3f to %.3f, y %.3f to %.3f" $name {*}[lmap i {0 2 1 3} {lindex $p $i}]]
}
quit -noprompt
