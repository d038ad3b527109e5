# Generator of leaf opamp_a12_bias: the bias of one a12 op-amp
# (benches/probes/offset_redesign/a12/chip_a/opamp_bias.spice), drawn from
# layers. Every device has its channel along x (vertical poly over a
# horizontal diffusion). Bottom up:
#   VSS rail (p+ tap)
#   row A: M_cn3 (nfet_01v8 W 0.9 L 20: VSS | CN | SCN) and beside it M_cn2
#          (W 2 L 2: SCN | CN | CN); CN's contact rows above both, joined by
#          the CN pad (met1)
#   row B: VSS-sourced NB mirrors: PB | M_pb1 | VSS | M_nb | NB | M_nb | VSS |
#          M_pb1 | PB (W 5 each as two fingers of W 2.5) and FB | M_fb1 | VSS
#          | M_cp1 | CP (W 2); all six gates joined by one poly bar above
#          (NB, contact over the NB column: the diode)
#   n-well, row C: M_cp3, two pfet_01v8 W 1.2 L 20 in series as two strips
#          under one poly sheet (SCP | SCPT1 | VDD), and in line with the
#          first strip M_cp2 (pfet_01v8_lvt W 2 L 2: SCP | CP | CP); CP's
#          contact row below them joins the sheet and M_cp2's gate
#   row D: M_fb2, four pfet_01v8 W 1 L 17 in series as four strips under one
#          sheet (FB | FBT1 | FBT2 | FBT3 | VDD), contact row below (the FB
#          diode); right of it PB | M_pb2 | VDD | M_cn1 | CN (pfet_01v8_lvt W 2
#          L 2, gates PB, contact row above)
#   VDD rail (n+ tap)
# li carries SCN, SCP, the series nodes, FB and CP up their columns and VDD;
# met1 carries VSS and VDD to the rails, PB (row D to row B) and CN (row D to
# row A). Each port's met1 pad sits at a height of its own, its via1 at the
# pad's centre (the tiler's bias tracks run from there to the right).
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/opamp_a12_bias.tcl
# Writes leaf/opamp_a12_bias.mag.

# Pitch table (um). Rule names as in the kit's DRC decks (Magic sky130A.tech
# and the KLayout deck); t_* rows are the pads' centres (track heights).
array set P {
    l_sq        2.00
    w_sq        2.00
    w_nb        2.50
    w_cn3       0.90
    l_cn3       20.00
    w_cp3       1.20
    l_cp3       20.00
    n_cp3       2
    w_fb2       1.00
    l_fb2       17.00
    n_fb2       4
    tap         0.50
    tap_diff    0.27
    diff_gap    0.27
    sd_end      0.285
    sd_mid      0.30
    cut_end     0.06
    cut_in      0.08
    ndiff_well  0.34
    well_diff   0.18
    well_tap    0.18
    edge_diff   0.40
    pc_diff     0.235
    pc_ndiff    0.19
    pc_in       0.10
    pc_poly     0.05
    pc_end      0.08
    gate_ext    0.13
    poly_gap    0.21
    poly_diff   0.075
    li_gap      0.17
    ntap_in     0.32
    ntap_cut_in 0.165
    end_inset   0.25
    m1_gap      0.14
    pad         0.40
    via_reach   0.16
    pad_grow    0.60
    track_pitch 0.45
    top_in      0.40
    cn3_row     1.09
    cn_m1       {19.90 20.50}
    cp_pad_x    15.20
    pb_m1_x     18.20
    cn_m1_x     22.79
    t_CN        3.09
    t_NB        3.60
    t_PB        4.40
    t_CP        5.07
    t_FB        6.50
}
# l_sq, w_sq : M_pb2, M_cn1, M_cn2, M_cp1, M_cp2, M_fb1: W 2 L 2
# w_nb       : M_nb and M_pb1, W 5 each, drawn as two fingers of W 2.5
# w_cn3, l_cn3 : M_cn3; w_cp3, l_cp3, n_cp3 : M_cp3's series gates;
# w_fb2, l_fb2, n_fb2 : M_fb2's series gates (the kit bins no L over 20)
# tap        : the rails: one 0.17 cut row with 0.165 each side (licon.7,
#              li.5, m1.5)
# tap_diff   : rail tap to transistor diffusion, >= 0.27 (difftap.3)
# diff_gap   : diffusion to diffusion of one kind, >= 0.27 (difftap.3)
# sd_end, sd_mid : contact column at a diffusion's end (0.06 licon.5c + 0.17
#              + 0.055 licon.11; >= 0.25 poly.7) and between gates (0.28)
# cut_end, cut_in : cuts from a diffusion's end (licon.5c) and inset from its
#              long sides (licon.5a, li.5)
# ndiff_well, well_diff, well_tap : difftap.9 0.34, difftap.8 0.18,
#              difftap.10 0.18
# edge_diff  : diffusion to the side edges; NSDM/PSDM (+0.125) of two
#              abutted leaves stay 0.55 apart (nsdm.1, psdm.1 0.38)
# pc_diff    : poly contact to p+ diffusion and rows' contact to their own
#              diffusion, >= 0.235 (licon.9 + psdm.5a); pc_ndiff: poly
#              contact to n+ diffusion, >= 0.19 (licon.14)
# pc_in, pc_poly, pc_end : contact inset in its gate (licon.8a 0.08), poly
#              around a contact row across it (licon.8 0.05), poly and li past
#              a row's ends (licon.8a, li.5 0.08)
# gate_ext   : poly past the diffusion (poly.8 0.13); poly_gap: poly.2 0.21;
#              poly_diff: poly.4 0.075; li_gap: li.3 0.17
# ntap_in, ntap_cut_in, end_inset : the VDD rail's n+ tap and cut rows, as in
#              leaf/opamp_bias.tcl
# m1_gap     : met1 spacing (m1.2 0.14); pad: a port pad's side, room for a
#              via1 (0.15 cut, via.4a 0.055, via.5a 0.085)
# via_reach, pad_grow, track_pitch : as in the halves: met1 0.16 each side of
#              a track's centre, pads grow at most pad_grow, centres >= 0.45
#              apart (two bias tracks, m2.1 0.14 + m2.2 0.14)
# top_in     : row D's M_pb2/M_cn1 top below row D's top, room for their
#              contact row above under the VDD tap (licon to tap 0.235)
# cn3_row    : x length of M_cn3's contact row (the right end of its gate)
# cn_m1      : x span of the met1 from M_cn3's contact row up to the CN pad
# cp_pad_x, pb_m1_x, cn_m1_x : left edges of the CP pad, of PB's met1 column
#              and of CN's met1 column
# t_*        : pad centres, bottom up CN NB PB CP FB

source [file join [file dirname [info script]] draw.tcl]

namespace eval opamp_a12_bias {}

# Paints a diffusion of LAYER along x from X0 over the span {y0 y1} (um)
# through ITEMS, each {c NAME} (a contact column, sd_end at the ends, sd_mid
# between gates, its CONT cut cut_end from a diffusion end or centred, li
# over the diffusion's height) or {g NAME L} (a gate L long, poly gate_ext
# past the diffusion); returns a dict: NAME -> the cut {x0 y0 x1 y1} of a
# column or the gate's x span {x0 x1}; x1 -> the diffusion's right end.
proc opamp_a12_bias::seg {layer cont x0 span items} {
    global P
    set c $leafdraw::cut_um
    lassign $span y0 y1
    set x $x0
    set n [llength $items]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $items $i] kind name l
        if {$kind eq "g"} {
            leafdraw::rect polysilicon $x [expr {$y0 - $P(gate_ext)}] [expr {$x + $l}] [expr {$y1 + $P(gate_ext)}]
            dict set out $name [list $x [expr {$x + $l}]]
            set x [expr {$x + $l}]
            continue
        }
        set w [expr {$i == 0 || $i == $n - 1 ? $P(sd_end) : $P(sd_mid)}]
        set cx [expr {$i == 0 ? $x + $P(cut_end) : ($i == $n - 1 ? $x + $w - $P(cut_end) - $c : $x + ($w - $c) / 2.0)}]
        set cut [list $cx [expr {$y0 + $P(cut_in)}] [expr {$cx + $c}] [expr {$y1 - $P(cut_in)}]]
        leafdraw::rect $cont {*}$cut
        leafdraw::rect locali $cx $y0 [expr {$cx + $c}] $y1
        dict set out $name $cut
        set x [expr {$x + $w}]
    }
    leafdraw::rect $layer $x0 $y0 $x $y1
    dict set out x1 $x
    return $out
}

# Paints a stack of N strips of LAYER (each {c a} {g g L} {c b}, W high,
# diff_gap apart) from X0, Y0 (um) under one poly sheet, joined in series by
# li at the FIRST side (L or R) for strips 1-2, then alternating; returns a
# dict: L1, R1, ... (cuts), sheet {x0 y0 x1 y1}.
proc opamp_a12_bias::stack {layer cont x0 y0 w l n first} {
    global P
    for {set i 1} {$i <= $n} {incr i} {
        set sy0 [expr {$y0 + ($i - 1) * ($w + $P(diff_gap))}]
        set s [seg $layer $cont $x0 [list $sy0 [expr {$sy0 + $w}]] [list {c a} [list g g $l] {c b}]]
        dict set out L$i [dict get $s a]
        dict set out R$i [dict get $s b]
        lassign [dict get $s g] gx0 gx1
    }
    set sheet [list $gx0 [expr {$y0 - $P(gate_ext)}] $gx1 [expr {$sy0 + $w + $P(gate_ext)}]]
    leafdraw::rect polysilicon {*}$sheet
    dict set out sheet $sheet
    set side $first
    for {set i 1} {$i < $n} {incr i} {
        lassign [dict get $out $side$i] jx0 jy0 jx1 -
        leafdraw::rect locali $jx0 $jy0 $jx1 [lindex [dict get $out $side[expr {$i + 1}]] 3]
        set side [expr {$side eq "L" ? "R" : "L"}]
    }
    return $out
}

# Paints a poly contact row (cut x0..x1 from y Y0, one cut high) with poly
# pc_poly around it across and pc_end past its ends, stretched in y to meet
# the poly rectangle TO {x0 y0 x1 y1}, and li over it pc_end past its ends;
# returns the cut {x0 y0 x1 y1}.
proc opamp_a12_bias::contact_row {x0 x1 y0 to} {
    global P
    set y1 [expr {$y0 + $leafdraw::cut_um}]
    set py0 [expr {min($y0 - $P(pc_poly), [lindex $to 3])}]
    set py1 [expr {max($y1 + $P(pc_poly), [lindex $to 1])}]
    leafdraw::rect polysilicon [expr {$x0 - $P(pc_end)}] $py0 [expr {$x1 + $P(pc_end)}] $py1
    leafdraw::rect polycont $x0 $y0 $x1 $y1
    leafdraw::rect locali [expr {$x0 - $P(pc_end)}] $y0 [expr {$x1 + $P(pc_end)}] $y1
    return [list $x0 $y0 $x1 $y1]
}

# Paints an mcon over the cut strip CUT {x0 y0 x1 y1} (um) at height Y, one
# pad high less m1_end_um each side, with met1 over it; returns nothing.
proc opamp_a12_bias::mcon_at {cut y} {
    global P
    set h [expr {$P(pad) / 2.0 - $leafdraw::m1_end_um}]
    lassign $cut x0 - x1 -
    leafdraw::rect viali $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
}

# Paints met1 from the cut strip CUT {x0 y0 x1 y1} (um) down or up to Y_TO
# (a rail's far edge), with an mcon over the cut's lower part up to Y_M;
# returns nothing.
proc opamp_a12_bias::to_rail {cut y_m y_to} {
    lassign $cut x0 y0 x1 y1
    set s $leafdraw::m1_side_um
    set e $leafdraw::m1_end_um
    leafdraw::rect viali $x0 $y0 $x1 $y_m
    leafdraw::rect metal1 [expr {$x0 - $s}] [expr {min($y0 - $e, $y_to)}] [expr {$x1 + $s}] [expr {max($y_m + $e, $y_to)}]
}

# Labels the met1 pad PAD {x0 y0 x1 y1} (um) grown to the track t_NAME as
# port NAME with index INDEX; returns the pad.
proc opamp_a12_bias::port {name index pad} {
    global P
    set pad [leafdraw::pad_to_tracks $name $pad [list $P(t_$name)] $P(via_reach) $P(pad_grow)]
    leafdraw::label_port $name $index {*}$pad
    return $pad
}

# Returns the leaf's geometry (um) as a dict: width, yA, yB, yC, yD (bottoms
# of rows A to D), well (n-well bottom), ntap {y0 y1}, height, and the x
# edges xA (M_cn3), xA2 (M_cn2), xB1, xB2 (row B's two diffusions), xC2
# (M_cp2), xD2 (M_pb2/M_cn1).
proc opamp_a12_bias::geo {} {
    global P
    set c $leafdraw::cut_um
    set e $P(edge_diff)
    set long [expr {2 * $P(sd_end) + $P(l_cn3)}]
    set sq [expr {2 * $P(sd_end) + $P(l_sq)}]
    set xA2 [expr {$e + $long + $P(diff_gap)}]
    set width [expr {$xA2 + $sq + $e}]
    set yA [expr {$P(tap) + $P(tap_diff)}]
    set yB [expr {$yA + $P(w_cn3) + $P(gate_ext) + $P(poly_gap) + $P(gate_ext)}]
    set bar1 [expr {$yB + $P(w_nb) + $P(pc_ndiff) + $c + $P(pc_poly)}]
    set yC [expr {max($bar1 + $P(poly_gap) + $P(gate_ext), $yB + $P(w_nb) + $P(ndiff_well) + $P(well_diff))}]
    set cp3_h [expr {$P(n_cp3) * $P(w_cp3) + ($P(n_cp3) - 1) * $P(diff_gap)}]
    set yD [expr {$yC + $cp3_h + $P(gate_ext) + $P(poly_gap) + $P(pc_poly) + $c + $P(pc_diff)}]
    set fb_h [expr {$P(n_fb2) * $P(w_fb2) + ($P(n_fb2) - 1) * $P(diff_gap)}]
    set v0 [expr {$yD + $fb_h + $P(tap_diff)}]
    set v1 [expr {$v0 + $P(tap)}]
    set xB2 [expr {$e + 4 * $P(l_sq) + 2 * $P(sd_end) + 3 * $P(sd_mid) + $P(diff_gap)}]
    set xD2 [expr {$e + 2 * $P(sd_end) + $P(l_fb2) + $P(diff_gap)}]
    return [dict create width $width yA $yA yB $yB yC $yC yD $yD well [expr {$yC - $P(well_diff)}] \
        ntap [list $v0 $v1] height [expr {$v1 + $P(well_tap)}] xA $e xA2 $xA2 xB1 $e xB2 $xB2 \
        xC2 $xA2 xD2 $xD2 bar1 $bar1]
}

# Paints the rails and the n-well: VSS (port 7) on the bottom edge, VDD
# (port 6) near the top; returns nothing.
proc opamp_a12_bias::rails {} {
    global P
    set g [geo]
    set w [dict get $g width]
    lassign [dict get $g ntap] v0 v1
    leafdraw::tap_bar psubdiff psubdiffcont 0 0 $w $P(tap) $P(end_inset)
    leafdraw::label_port VSS 7 0 0 $w $P(tap)
    leafdraw::rect nwell 0 [dict get $g well] $w [dict get $g height]
    leafdraw::ntap_rail $w $v0 $v1 $P(ntap_in) $P(ntap_cut_in) $P(end_inset)
    leafdraw::label_port VDD 6 0 $v0 $w $v1
}

# Draws row A (M_cn3, M_cn2), SCN, the CN contact rows, CN's diode li and
# the CN met1 with its pad; returns nothing.
proc opamp_a12_bias::row_a {} {
    global P
    set g [geo]
    set c $leafdraw::cut_um
    set yA [dict get $g yA]
    set a [seg ndiffusion ndcontact [dict get $g xA] [list $yA [expr {$yA + $P(w_cn3)}]] \
        [list {c VSS} [list g cn3 $P(l_cn3)] {c SCN}]]
    set b [seg ndiffusion ndcontact [dict get $g xA2] [list $yA [expr {$yA + $P(w_sq)}]] \
        [list {c SCN} [list g cn2 $P(l_sq)] {c CN}]]
    lassign [dict get $a VSS] x0 - x1 y1
    leafdraw::rect locali $x0 0 $x1 $y1
    lassign [dict get $a SCN] x0 y0 - y1
    leafdraw::rect locali $x0 $y0 [lindex [dict get $b SCN] 2] $y1
    # contact rows: M_cn3's at the right end of its gate, M_cn2's above it
    lassign [dict get $a cn3] g0 g1
    set top3 [expr {$yA + $P(w_cn3)}]
    set r3 [contact_row [expr {$g1 - $P(pc_in) - $P(cn3_row)}] [expr {$g1 - $P(pc_in)}] \
        [expr {$top3 + $P(pc_diff)}] [list $g0 $yA $g1 [expr {$top3 + $P(gate_ext)}]]]
    lassign [dict get $b cn2] h0 h1
    set top2 [expr {$yA + $P(w_sq)}]
    set r2 [contact_row [expr {$h0 + $P(pc_in)}] [expr {$h1 - $P(pc_in)}] [expr {$top2 + $P(pc_diff)}] \
        [list $h0 $yA $h1 [expr {$top2 + $P(gate_ext)}]]]
    lassign [dict get $b CN] x0 - x1 -
    leafdraw::rect locali [expr {[lindex $r2 2] - $c}] [lindex $r2 1] $x1 [lindex $r2 3]
    leafdraw::rect locali $x0 $top2 $x1 [lindex $r2 3]
    # CN met1: up from M_cn3's contact row, across M_cn2's, to the CN column of row D
    lassign $P(cn_m1) m0 m1
    set e $leafdraw::m1_end_um
    leafdraw::rect viali [expr {$m0 + $e}] [lindex $r3 1] [expr {$m1 - $e}] [lindex $r3 3]
    leafdraw::rect viali [lindex $r2 0] [lindex $r2 1] [expr {min([lindex $r2 2], $P(cn_m1_x) + $P(pad) - $e)}] [lindex $r2 3]
    set h [expr {$P(pad) / 2.0}]
    leafdraw::rect metal1 $m0 [expr {[lindex $r3 1] - $leafdraw::m1_side_um}] $m1 [expr {$P(t_CN) + $h}]
    port CN 3 [list $m0 [expr {$P(t_CN) - $h}] [expr {$P(cn_m1_x) + $P(pad)}] [expr {$P(t_CN) + $h}]]
}

# Draws row B, its NB bar and NB contact, the VSS straps, the PB strap and
# pad, the NB pad; returns the cuts of row B as a dict (FB, CP columns).
proc opamp_a12_bias::row_b {} {
    global P
    set g [geo]
    set c $leafdraw::cut_um
    set yB [dict get $g yB]
    set sB [list $yB [expr {$yB + $P(w_nb)}]]
    set l $P(l_sq)
    set d [seg ndiffusion ndcontact [dict get $g xB1] $sB [list {c PB0} [list g pb1a $l] {c VSS0} \
        [list g nba $l] {c NB} [list g nbb $l] {c VSS1} [list g pb1b $l] {c PB1}]]
    set f [seg ndiffusion ndcontact [dict get $g xB2] [list $yB [expr {$yB + $P(w_sq)}]] \
        [list {c FB} [list g fb1 $l] {c VSS} [list g cp1 $l] {c CP}]]
    # NB bar over all six gates, contact over the NB column (the diode)
    set b1 [dict get $g bar1]
    set bar [list [lindex [dict get $d pb1a] 0] [expr {$b1 - $c - 2 * $P(pc_poly)}] [lindex [dict get $f cp1] 1] $b1]
    leafdraw::rect polysilicon {*}$bar
    foreach gname {fb1 cp1} {
        lassign [dict get $f $gname] x0 x1
        leafdraw::rect polysilicon $x0 $yB $x1 [lindex $bar 1]
    }
    foreach gname {pb1a nba nbb pb1b} {
        lassign [dict get $d $gname] x0 x1
        leafdraw::rect polysilicon $x0 $yB $x1 [lindex $bar 1]
    }
    lassign [dict get $d NB] nx0 - nx1 -
    set cy0 [expr {$b1 - $c - $P(pc_poly)}]
    leafdraw::rect polycont $nx0 $cy0 $nx1 [expr {$cy0 + $c}]
    leafdraw::rect locali $nx0 $yB $nx1 [expr {$cy0 + $c + $P(pc_end)}]
    # VSS straps to the rail (mcon over the lower part of each column)
    set ym [expr {$P(t_NB) - $P(pad) / 2.0 - $P(m1_gap) - $leafdraw::m1_end_um}]
    foreach cut [list [dict get $d VSS0] [dict get $d VSS1] [dict get $f VSS]] {
        to_rail $cut $ym 0
    }
    # NB pad on the NB column
    set h [expr {$P(pad) / 2.0}]
    set xc [expr {($nx0 + $nx1) / 2.0}]
    mcon_at [dict get $d NB] $P(t_NB)
    set pad [list [expr {$xc - $h}] [expr {$P(t_NB) - $h}] [expr {$xc + $h}] [expr {$P(t_NB) + $h}]]
    leafdraw::rect metal1 {*}$pad
    port NB 1 $pad
    # PB strap over both PB columns (the pad), on to PB's met1 column
    mcon_at [dict get $d PB0] $P(t_PB)
    mcon_at [dict get $d PB1] $P(t_PB)
    set px0 [expr {[lindex [dict get $d PB0] 0] - $leafdraw::m1_end_um}]
    set pad [list $px0 [expr {$P(t_PB) - $h}] [expr {$P(pb_m1_x) + $P(pad)}] [expr {$P(t_PB) + $h}]]
    leafdraw::rect metal1 {*}$pad
    port PB 2 $pad
    return $f
}

# Draws row C (M_cp3's two strips, M_cp2 in line), SCP, the CP contact row
# below them with its pad, CP's li from row B's CP column and M_cp2's diode;
# RB is row B's cuts. Returns the strips dict (R2: the VDD end).
proc opamp_a12_bias::row_c {rb} {
    global P
    set g [geo]
    set c $leafdraw::cut_um
    set yC [dict get $g yC]
    set s [stack pdiffusion pdcontact [dict get $g xA] $yC $P(w_cp3) $P(l_cp3) $P(n_cp3) L]
    set q [seg pdiffusion pdcontact [dict get $g xC2] [list $yC [expr {$yC + $P(w_sq)}]] \
        [list {c SCP} [list g cp2 $P(l_sq)] {c CP}]]
    lassign [dict get $q cp2] q0 q1
    leafdraw::rect pfetlvt $q0 $yC $q1 [expr {$yC + $P(w_sq)}]
    lassign [dict get $s R1] x0 y0 - y1
    leafdraw::rect locali $x0 $y0 [lindex [dict get $q SCP] 2] $y1
    # CP contact row below: from poly_gap right of the NB bar to M_cp2's gate
    set cpc [dict get $rb CP]
    set x0 [expr {[lindex [dict get $rb cp1] 1] + $P(poly_gap) + $P(pc_end)}]
    set row [contact_row $x0 [expr {$q1 - $P(pc_in)}] [expr {$yC - $P(pc_diff) - $c}] \
        [list [lindex [dict get $s sheet] 0] [lindex [dict get $s sheet] 1] $q1 [lindex [dict get $s sheet] 1]]]
    leafdraw::rect locali [lindex $cpc 0] [lindex $cpc 1] [lindex $cpc 2] [lindex $row 3]
    leafdraw::rect locali [lindex $cpc 0] [lindex $row 1] [lindex $row 0] [lindex $row 3]
    lassign [dict get $q CP] x0 - x1 -
    leafdraw::rect locali [lindex $row 2] [lindex $row 1] $x1 [lindex $row 3]
    leafdraw::rect locali $x0 [lindex $row 1] $x1 $yC
    # CP pad on the contact row
    set h [expr {$P(pad) / 2.0}]
    set e $leafdraw::m1_end_um
    set p0 $P(cp_pad_x)
    leafdraw::rect viali [expr {$p0 + $e}] [lindex $row 1] [expr {$p0 + $P(pad) - $e}] [lindex $row 3]
    set pad [list $p0 [expr {$P(t_CP) - $h}] [expr {$p0 + $P(pad)}] [expr {$P(t_CP) + $h}]]
    leafdraw::rect metal1 {*}$pad
    port CP 4 $pad
    return $s
}

# Draws row D (M_fb2's four strips, the FB contact row below them, the FB
# diode; M_pb2/M_cn1 with their contact row above), FB's li down to row B's
# FB column with the FB pad, VDD to the rail, PB's and CN's met1 columns; RB
# is row B's cuts, RC row C's strips. Returns nothing.
proc opamp_a12_bias::row_d {rb rc} {
    global P
    set g [geo]
    set c $leafdraw::cut_um
    set e $leafdraw::m1_end_um
    set sd $leafdraw::m1_side_um
    set yD [dict get $g yD]
    lassign [dict get $g ntap] v0 v1
    set s [stack pdiffusion pdcontact [dict get $g xA] $yD $P(w_fb2) $P(l_fb2) $P(n_fb2) L]
    set n $P(n_fb2)
    lassign [dict get $s R$n] x0 y0 x1 -
    leafdraw::rect locali $x0 $y0 $x1 $v1
    # FB contact row below the strips, from row B's FB column to the first strip's right cut
    set fb [dict get $rb FB]
    lassign [dict get $s R1] rx0 - rx1 ry1
    set row [contact_row [lindex $fb 0] [expr {$rx0 - $P(li_gap) - $P(pc_end)}] \
        [expr {$yD - $P(pc_diff) - $c}] [dict get $s sheet]]
    leafdraw::rect locali [lindex $row 2] [lindex $row 1] $rx1 [lindex $row 3]
    leafdraw::rect locali $rx0 [lindex $row 1] $rx1 $ry1
    leafdraw::rect locali [lindex $fb 0] [lindex $fb 1] [lindex $fb 2] [lindex $row 3]
    set h [expr {$P(pad) / 2.0}]
    mcon_at $fb $P(t_FB)
    set xc [expr {([lindex $fb 0] + [lindex $fb 2]) / 2.0}]
    set pad [list [expr {$xc - $h}] [expr {$P(t_FB) - $h}] [expr {$xc + $h}] [expr {$P(t_FB) + $h}]]
    leafdraw::rect metal1 {*}$pad
    port FB 5 $pad
    # M_pb2 / M_cn1: PB | pb2 | VDD | cn1 | CN, top_in below row D's top
    set top [expr {$yD + $P(n_fb2) * $P(w_fb2) + ($P(n_fb2) - 1) * $P(diff_gap) - $P(top_in)}]
    set y0 [expr {$top - $P(w_sq)}]
    set l $P(l_sq)
    set m [seg pdiffusion pdcontact [dict get $g xD2] [list $y0 $top] \
        [list {c PB} [list g pb2 $l] {c VDD} [list g cn1 $l] {c CN}]]
    foreach gname {pb2 cn1} {
        lassign [dict get $m $gname] a b
        leafdraw::rect pfetlvt $a $y0 $b $top
    }
    lassign [dict get $m pb2] a0 -
    lassign [dict get $m cn1] - b1
    set prow [contact_row [expr {$a0 + $P(pc_in)}] [expr {$b1 - $P(pc_in)}] [expr {$top + $P(pc_diff)}] \
        [list $a0 $y0 $b1 [expr {$top + $P(gate_ext)}]]]
    lassign [dict get $m PB] px0 py0 px1 -
    leafdraw::rect locali $px0 $top [expr {[lindex $prow 0] - $P(pc_end)}] [lindex $prow 3]
    # VDD: row C's VDD end up to the VDD column in li, met1 on to the rail
    set vd [dict get $m VDD]
    lassign [dict get $rc R$P(n_cp3)] cx0 cy0 cx1 -
    leafdraw::rect locali [lindex $vd 0] $cy0 $cx1 [lindex $vd 1]
    lassign $vd vx0 vy0 vx1 vy1
    leafdraw::rect viali $vx0 $vy0 $vx1 $vy1
    leafdraw::rect metal1 [expr {$vx0 - $sd}] [expr {$vy0 - $e}] [expr {$vx1 + $sd}] $v1
    # PB's met1 column from M_pb2's PB column down to the PB strap
    set pm $P(pb_m1_x)
    leafdraw::rect viali {*}[dict get $m PB]
    leafdraw::rect metal1 $pm [expr {$P(t_PB) - $h}] [expr {$pm + $P(pad)}] [expr {[lindex [dict get $m PB] 3] + $e}]
    # CN's met1 column from M_cn1's CN column down to the CN pad
    set cm $P(cn_m1_x)
    leafdraw::rect viali {*}[dict get $m CN]
    leafdraw::rect metal1 $cm [expr {$P(t_CN) - $h}] [expr {$cm + $P(pad)}] [expr {[lindex [dict get $m CN] 3] + $e}]
}

# Returns the gate area (um2) of the leaf from the pitch table.
proc opamp_a12_bias::gate_area {} {
    global P
    return [expr {2 * 2 * $P(w_nb) * $P(l_sq) + 6 * $P(w_sq) * $P(l_sq) + $P(w_cn3) * $P(l_cn3) \
        + $P(n_cp3) * $P(w_cp3) * $P(l_cp3) + $P(n_fb2) * $P(w_fb2) * $P(l_fb2)}]
}

# Draws the leaf into the current cell and sets its abutment box; returns
# the size {width height} (um).
proc opamp_a12_bias::draw {} {
    global P
    leafdraw::check_tracks [leafdraw::pitch_tracks [array get P]] $P(track_pitch)
    rails
    row_a
    set rb [row_b]
    set rc [row_c $rb]
    row_d $rb $rc
    set g [geo]
    leafdraw::abutment_box 0 0 [dict get $g width] [dict get $g height]
    return [list [dict get $g width] [dict get $g height]]
}

leafdraw::fresh_cell opamp_a12_bias
lassign [opamp_a12_bias::draw] w h
select top cell
set mag [file join [file dirname [info script]] opamp_a12_bias.mag]
save $mag
puts [format "opamp_a12_bias: %.3f x %.3f um" $w $h]
set fh [open $mag]
foreach line [split [read $fh] \n] {
    if {[lindex $line 0] ne "rlabel"} { continue }
    lassign [lmap v [lrange $line 2 5] { expr {$v / 200.0} }] x0 y0 x1 y1
    puts [format "opamp_a12_bias: pad %-3s x %.3f to %.3f, y %.3f to %.3f" [lindex $line end] $x0 $x1 $y0 $y1]
}
close $fh
set ga [opamp_a12_bias::gate_area]
puts [format "opamp_a12_bias: gate area %.1f um2 of %.1f um2 (abutment box), %.1f %%" $ga [expr {$w * $h}] [expr {100.0 * $ga / ($w * $h)}]]
quit -noprompt
