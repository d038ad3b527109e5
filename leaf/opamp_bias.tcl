# Generator of leaf opamp_bias: the bias of one op-amp ("Op-amp topology",
# section "Devices per leaf"), drawn from layers in three bands between the
# p+ VSS rail at the bottom and the n+ VDD rail at the top. Every device is
# W 2 um along y with its channel length along x: one vertical poly gate over
# a horizontal diffusion, source and drain contact columns at its sides, the
# gate contact in the gap above or below the diffusion.
#   row A (bottom): M_cn3 (nfet_01v8 L 16) and M_cn2 (L 2) in series on one
#           diffusion: VSS | M_cn3 | SCN | M_cn2 | CN
#   band:   on the left two n+ diffusions, CP | M_cp1 | VSS | M_nb | NB and
#           VSS | M_pb1 | PB (nfet_01v8 L 2, gates NB); on the right, in an
#           n-well, PB | M_pb2 | VDD | M_cn1 | CN (pfet_01v8_lvt L 2, gates PB)
#   row D (top): M_cp2 (pfet_01v8_lvt L 2) and M_cp3 (L 16) in series on one
#           diffusion: CP | M_cp2 | SCP | M_cp3 | VDD
# li joins CN (row A to the band) at the right edge and CP (band to row D) at
# the left edge; SCN and SCP are the shared diffusion between each pair of
# gates. The band's sources reach the rails by met1. Each of NB, PB, CN and
# CP has one met1 pad at a height of its own; met2 is left to the tiler.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/opamp_bias.tcl
# Writes leaf/opamp_bias.mag.

# Pitch table (um). Rule names as in the kit's DRC decks (Magic sky130A.tech
# and the KLayout deck).
array set P {
    w           2.00
    l_short     2.00
    l_long      16.00
    tap         0.50
    tap_diff    0.27
    sd_end      0.285
    sd_mid      0.30
    cut_end     0.06
    cut_in      0.08
    diff_gap    0.27
    edge_diff   0.40
    row_gap     0.80
    ndiff_well  0.34
    well_diff   0.18
    well_tap    0.18
    gate_ext    0.13
    pc_diff     0.235
    pc_in       0.10
    pc_li_end   0.08
    pc_poly     0.05
    bridge_in   0.30
    ntap_in     0.32
    ntap_cut_in 0.165
    end_inset   0.25
    pad         0.40
    pad_in      0.50
}
# w, l_*     : the devices of the topology; every one W 2 um
# tap        : height of the VSS and VDD rails (tap, li, met1); one 0.17 cut
#              row with 0.165 on each side (licon.7 0.12, li.5 0.08, m1.5 0.06)
# tap_diff   : rail tap to the transistor diffusion, >= 0.27 (difftap.3)
# sd_end     : contact column at a diffusion's end: 0.06 (licon.5c) + cut
#              0.17 + 0.055 to the gate (licon.11); >= 0.25 (poly.7)
# sd_mid     : contact column between two gates: 0.055 + 0.17 + 0.055 = 0.28
#              (licon.11), 0.30 drawn; the same gap, uncontacted, holds SCN
#              and SCP (poly.2 0.21)
# cut_end    : a column's cut from the diffusion's end (licon.5c 0.06)
# cut_in     : cuts inset from the diffusion's top and bottom edges; li over
#              the cuts 0.08 there (li.5), diffusion 0.08 (licon.5a 0.04)
# diff_gap   : n+ diffusion to n+ diffusion in the band, >= 0.27 (difftap.3)
# edge_diff  : diffusion to the leaf's left and right edges; the NSDM/PSDM
#              (diffusion + 0.125) and LVTN (gate + 0.18) of a leaf beside it
#              stay >= 0.38 apart (nsdm.1, psdm.1, lvtn.2)
# row_gap    : row A to the band and the band to row D: a gate's end cap 0.13
#              (poly.8), poly to poly 0.21 (poly.2), poly around the contact
#              0.05 (licon.8), the contact 0.17, contact to diffusion 0.235:
#              0.795, 0.80 drawn; n+ to the n-well 0.34 (difftap.9) plus the
#              well over p+ 0.18 (difftap.8) is 0.52
# ndiff_well : n+ diffusion to n-well, >= 0.34 (difftap.9)
# well_diff  : n-well over p+ diffusion, >= 0.18 (difftap.8)
# well_tap   : n-well over the n+ tap, >= 0.18 (difftap.10); the well ends on
#              the leaf's top edge
# gate_ext   : poly past the diffusion, >= 0.13 (poly.8)
# pc_diff    : poly contact to diffusion, >= 0.235 (licon.9 + psdm.5a);
#              used for both kinds (n+ needs 0.19, licon.14)
# pc_in      : poly contact row inset from its gate's left edge, >= 0.08
#              (licon.8a)
# pc_li_end  : li past both ends of a poly contact row, >= 0.08 (li.5); the
#              li of a contact row lies pc_diff beyond the diffusion, so
#              >= 0.17 (li.3) from every contact column's li but its own
# pc_poly    : poly around the contact row across it, >= 0.05 (licon.8)
# bridge_in  : the poly joining two gates of one net reaches this far into
#              the long gate
# ntap_in    : n+ tap inset from the left and right edges: n-well over it
#              >= 0.18 (difftap.10), and the NSDM (tap + 0.125) of two abutted
#              leaves >= 0.38 apart (nsdm.1)
# ntap_cut_in: the n+ tap's cut row inset from the tap's ends (licon.7 0.12)
# end_inset  : rail cut rows stop this far from the leaf's side edges, so
#              abutted rails keep their cuts >= 0.19 apart (ct.2)
# pad        : side of a port's met1 pad: room for a via1, a 0.15 cut
#              (via.1a) with met1 0.055 around it (via.4a) and 0.085 on two
#              adjacent sides (via.5a), 0.32 across
# pad_in     : NB's pad centre above the band's bottom edge, PB's below its
#              top edge; CN's and CP's pads are centred on rows A and D, so
#              the four pads sit at four heights at least 1.00 apart

source [file join [file dirname [info script]] draw.tcl]

namespace eval opamp_bias {}

# Returns the x edges (um) of a diffusion from X0 along the list SEGS of
# widths (contact columns and gates, left to right): {x0 x1 ... xn}.
proc opamp_bias::chain {x0 segs} {
    set edges [list $x0]
    foreach s $segs {
        lappend edges [expr {[lindex $edges end] + $s}]
    }
    return $edges
}

# Returns the leaf's x positions (um) as a dict: a, d1, d2, d3, d (the edges
# of row A, the band's three diffusions and row D), width.
proc opamp_bias::x {} {
    global P
    set e $P(edge_diff)
    set long [list $P(sd_end) $P(l_long) $P(sd_mid) $P(l_short) $P(sd_end)]
    set pair [list $P(sd_end) $P(l_short) $P(sd_mid) $P(l_short) $P(sd_end)]
    set one [list $P(sd_end) $P(l_short) $P(sd_end)]
    dict set s a [chain $e $long]
    dict set s d [chain $e [lreverse $long]]
    dict set s d1 [chain $e $pair]
    dict set s d2 [chain [expr {[lindex [dict get $s d1] end] + $P(diff_gap)}] $one]
    set wid [expr {[lindex [dict get $s a] end] + $e}]
    set x3 [expr {$wid - $e - [::tcl::mathop::+ {*}$pair]}]
    dict set s d3 [chain $x3 $pair]
    dict set s width $wid
    return $s
}

# Returns the leaf's y positions (um) as a dict: a, band, d (diffusion spans
# {y0 y1} of row A, the band and row D), vtap (VDD tap span), height.
proc opamp_bias::y {} {
    global P
    set y [expr {$P(tap) + $P(tap_diff)}]
    dict set s a [list $y [expr {$y + $P(w)}]]
    set y [expr {$y + $P(w) + $P(row_gap)}]
    dict set s band [list $y [expr {$y + $P(w)}]]
    set y [expr {$y + $P(w) + $P(row_gap)}]
    dict set s d [list $y [expr {$y + $P(w)}]]
    set y [expr {$y + $P(w) + $P(tap_diff)}]
    dict set s vtap [list $y [expr {$y + $P(tap)}]]
    dict set s height [expr {$y + $P(tap) + $P(well_tap)}]
    return $s
}

# Paints a source/drain contact column of CONT (ndc or pdc) in the gap x0..x1
# (um) of a diffusion spanning SPAN {y0 y1}: the cut cut_end from x0 (SIDE
# l, the diffusion's left end), from x1 (r, its right end) or centred (m),
# inset cut_in from y0 and y1, and li over the cut's width from LI {y0 y1}.
# Returns the cut strip {x0 y0 x1 y1}.
proc opamp_bias::col {cont x0 x1 span side li} {
    global P
    set c $leafdraw::cut_um
    switch -- $side {
        l {set c0 [expr {$x0 + $P(cut_end)}]}
        r {set c0 [expr {$x1 - $P(cut_end) - $c}]}
        m {set c0 [expr {($x0 + $x1 - $c) / 2.0}]}
        default {error "opamp_bias::col: side $side is not l, r or m"}
    }
    set c1 [expr {$c0 + $c}]
    lassign $span y0 y1
    set strip [list $c0 [expr {$y0 + $P(cut_in)}] $c1 [expr {$y1 - $P(cut_in)}]]
    leafdraw::rect locali $c0 [lindex $li 0] $c1 [lindex $li 1]
    leafdraw::rect $cont {*}$strip
    return $strip
}

# Paints a vertical gate of poly over x0..x1 (um) across the diffusion span
# SPAN {y0 y1}, gate_ext past it above and below, marked low-Vt when LVT is
# 1; returns nothing.
proc opamp_bias::gate {x0 x1 span lvt} {
    global P
    lassign $span y0 y1
    leafdraw::rect polysilicon $x0 [expr {$y0 - $P(gate_ext)}] $x1 [expr {$y1 + $P(gate_ext)}]
    if {$lvt} {
        leafdraw::rect pfetlvt $x0 $y0 $x1 $y1
    }
}

# Paints a gate contact row in the gap beside a diffusion: poly contact over
# x0..x1 (um) from y Y0 up, one cut high, li over it pc_li_end past its ends
# and reaching to the x edge LI_TO (a contact column of the same net), and
# the poly BRIDGE {x0 y0 x1 y1} that joins it to the gates; returns nothing.
proc opamp_bias::gate_contact {x0 x1 y0 li_to bridge} {
    global P
    set y1 [expr {$y0 + $leafdraw::cut_um}]
    leafdraw::rect polysilicon {*}$bridge
    leafdraw::rect polycont $x0 $y0 $x1 $y1
    set l0 [expr {min($x0 - $P(pc_li_end), $li_to)}]
    set l1 [expr {max($x1 + $P(pc_li_end), $li_to)}]
    leafdraw::rect locali $l0 $y0 $l1 $y1
}

# Paints an mcon strip over the cut strip STRIP {x0 y0 x1 y1} (um) and met1
# over it (m1.4 and m1.5 enclosure) stretched in y to Y_TO, a rail's far
# edge; returns nothing.
proc opamp_bias::to_rail {strip y_to} {
    lassign $strip x0 y0 x1 y1
    set s $leafdraw::m1_side_um
    set e $leafdraw::m1_end_um
    leafdraw::rect viali {*}$strip
    leafdraw::rect metal1 [expr {$x0 - $s}] [expr {min($y0 - $e, $y_to)}] \
        [expr {$x1 + $s}] [expr {max($y1 + $e, $y_to)}]
}

# Paints a port's met1 pad PAD {x0 y0 x1 y1} (um) over an mcon strip MCON
# {x0 y0 x1 y1} on li, labelled as port NAME with index INDEX; returns nothing.
proc opamp_bias::pad {name index mcon pad} {
    leafdraw::rect viali {*}$mcon
    leafdraw::rect metal1 {*}$pad
    leafdraw::label_port $name $index {*}$pad
}

# Returns nothing; errors when the pitch table puts the band's n+ diffusion
# or row A nearer the n-well than ndiff_well (difftap.9).
proc opamp_bias::check_wells {} {
    global P
    set x [x]
    set y [y]
    set well_x0 [expr {[lindex [dict get $x d3] 0] - $P(well_diff)}]
    set gaps [list \
        [expr {$well_x0 - [lindex [dict get $x d2] end]}] \
        [expr {[lindex [dict get $y band] 0] - $P(well_diff) - [lindex [dict get $y a] 1]}] \
        [expr {[lindex [dict get $y d] 0] - $P(well_diff) - [lindex [dict get $y band] 1]}]]
    foreach g $gaps {
        if {$g < $P(ndiff_well) - 1e-9} {
            error "opamp_bias: n+ diffusion $g um from the n-well, under $P(ndiff_well)"
        }
    }
}

# Paints the diffusion of LAYER over the x edges XKEY of x (e0 .. e5: contact
# column, gate, middle, gate, contact column) and the span YKEY of y, with
# its two gates, marked low-Vt when LVT is 1; returns the edges e0 .. e5
# followed by the span's y0 y1 (um).
proc opamp_bias::pair {layer xkey ykey lvt} {
    set e [dict get [x] $xkey]
    set span [dict get [y] $ykey]
    leafdraw::rect $layer [lindex $e 0] [lindex $span 0] [lindex $e 5] [lindex $span 1]
    gate [lindex $e 1] [lindex $e 2] $span $lvt
    gate [lindex $e 3] [lindex $e 4] $span $lvt
    return [concat $e $span]
}

# Returns the gate contact row {y0 y1} (um), one cut high, pc_diff above the
# diffusion span SPAN {y0 y1} (SIDE above) or below it (below).
proc opamp_bias::pc_row {span side} {
    global P
    lassign $span y0 y1
    if {$side eq "above"} {
        set pc0 [expr {$y1 + $P(pc_diff)}]
        return [list $pc0 [expr {$pc0 + $leafdraw::cut_um}]]
    }
    if {$side ne "below"} { error "opamp_bias::pc_row: side $side is not above or below" }
    set pc1 [expr {$y0 - $P(pc_diff)}]
    return [list [expr {$pc1 - $leafdraw::cut_um}] $pc1]
}

# Draws the VSS rail and row A (VSS | M_cn3 | SCN | M_cn2 | CN), CN's gate
# contact above it and CN's li up to the band; returns CN's cut strip.
proc opamp_bias::row_a {} {
    global P
    set wid [dict get [x] width]
    leafdraw::tap_bar psubdiff psubdiffcont 0 0 $wid $P(tap) $P(end_inset)
    leafdraw::label_port VSS 6 0 0 $wid $P(tap)
    lassign [pair ndiffusion a a 0] e0 e1 e2 e3 e4 e5 y0 y1
    set span [list $y0 $y1]
    col ndcontact $e0 $e1 $span l [list 0 $y1]
    set cn [col ndcontact $e4 $e5 $span r [list $y0 [lindex [dict get [y] band] 1]]]
    lassign [pc_row $span above] pc0 pc1
    gate_contact [expr {$e3 + $P(pc_in)}] [expr {$e4 - $P(pc_in)}] $pc0 [lindex $cn 2] \
        [list [expr {$e2 - $P(bridge_in)}] [expr {$y1 + $P(gate_ext)}] $e4 [expr {$pc1 + $P(pc_poly)}]]
    return $cn
}

# Draws the band's n+ diffusions (CP | M_cp1 | VSS | M_nb | NB and VSS |
# M_pb1 | PB), NB's gate contact below them, and met1 from the VSS columns to
# the rail; returns the cut strips as a dict: cp, nb, pb.
proc opamp_bias::band_n {} {
    global P
    lassign [pair ndiffusion d1 band 0] e0 e1 e2 e3 e4 e5 y0 y1
    set span [list $y0 $y1]
    lassign [dict get [x] d2] f0 f1 f2 f3
    leafdraw::rect ndiffusion $f0 $y0 $f3 $y1
    gate $f1 $f2 $span 0
    lassign [pc_row $span below] pc0 pc1
    dict set s cp [col ndcontact $e0 $e1 $span l [list $y0 [lindex [dict get [y] d] 1]]]
    to_rail [col ndcontact $e2 $e3 $span m $span] 0
    dict set s nb [col ndcontact $e4 $e5 $span r [list $pc0 $y1]]
    to_rail [col ndcontact $f0 $f1 $span l $span] 0
    dict set s pb [col ndcontact $f2 $f3 $span r $span]
    gate_contact [expr {$e3 + $P(pc_in)}] [expr {$e4 - $P(pc_in)}] $pc0 [lindex [dict get $s nb] 2] \
        [list $e1 [expr {$pc0 - $P(pc_poly)}] $f2 [expr {$y0 - $P(gate_ext)}]]
    return $s
}

# Draws the band's n-well and p+ diffusion (PB | M_pb2 | VDD | M_cn1 | CN),
# PB's gate contact above it, and met1 from the VDD column to the rail;
# returns PB's cut strip.
proc opamp_bias::band_p {} {
    global P
    lassign [pair pdiffusion d3 band 1] e0 e1 e2 e3 e4 e5 y0 y1
    set span [list $y0 $y1]
    set top [expr {[lindex [dict get [y] d] 0] - $P(well_diff)}]
    leafdraw::rect nwell [expr {$e0 - $P(well_diff)}] [expr {$y0 - $P(well_diff)}] [dict get [x] width] $top
    lassign [pc_row $span above] pc0 pc1
    set pb [col pdcontact $e0 $e1 $span l [list $y0 $pc1]]
    to_rail [col pdcontact $e2 $e3 $span m $span] [lindex [dict get [y] vtap] 1]
    col pdcontact $e4 $e5 $span r $span
    gate_contact [expr {$e1 + $P(pc_in)}] [expr {$e2 - $P(pc_in)}] $pc0 [lindex $pb 0] \
        [list $e1 [expr {$y1 + $P(gate_ext)}] $e4 [expr {$pc1 + $P(pc_poly)}]]
    return $pb
}

# Draws row D (CP | M_cp2 | SCP | M_cp3 | VDD) in the top n-well, CP's gate
# contact below it, and the VDD rail; returns CP's cut strip.
proc opamp_bias::row_d {} {
    global P
    set wid [dict get [x] width]
    lassign [dict get [y] vtap] v0 v1
    lassign [pair pdiffusion d d 1] e0 e1 e2 e3 e4 e5 y0 y1
    set span [list $y0 $y1]
    leafdraw::rect nwell 0 [expr {$y0 - $P(well_diff)}] $wid [dict get [y] height]
    lassign [pc_row $span below] pc0 pc1
    set cp [col pdcontact $e0 $e1 $span l $span]
    col pdcontact $e4 $e5 $span r [list $y0 $v1]
    gate_contact [expr {$e1 + $P(pc_in)}] [expr {$e2 - $P(pc_in)}] $pc0 [lindex $cp 0] \
        [list $e1 [expr {$pc0 - $P(pc_poly)}] [expr {$e3 + $P(bridge_in)}] [expr {$y0 - $P(gate_ext)}]]
    leafdraw::ntap_rail $wid $v0 $v1 $P(ntap_in) $P(ntap_cut_in) $P(end_inset)
    leafdraw::label_port VDD 5 0 $v0 $wid $v1
    return $cp
}

# Draws the met1 pads of NB, PB, CN and CP over their li (and PB's li across
# the band) given the cut strips as a dict: cn, nb, pb, pb3, cp; returns the
# pads {x0 y0 x1 y1} (um) as a dict by port name.
proc opamp_bias::pads {c} {
    global P
    set h [expr {$P(pad) / 2.0}]
    set in [expr {$h - $leafdraw::m1_end_um}]
    set s $leafdraw::m1_side_um
    set y [y]
    set yc(CN) [expr {([::tcl::mathop::+ {*}[dict get $y a]]) / 2.0}]
    set yc(NB) [expr {[lindex [dict get $y band] 0] + $P(pad_in)}]
    set yc(PB) [expr {[lindex [dict get $y band] 1] - $P(pad_in)}]
    set yc(CP) [expr {([::tcl::mathop::+ {*}[dict get $y d]]) / 2.0}]
    foreach {name key side} {CN cn r NB nb r CP cp l} {
        lassign [dict get $c $key] x0 - x1 -
        set px [expr {$side eq "r" ? $x1 + $s - $P(pad) : $x0 - $s}]
        dict set pads $name [list $px [expr {$yc($name) - $h}] [expr {$px + $P(pad)}] [expr {$yc($name) + $h}]]
        dict set mcon $name [list $x0 [expr {$yc($name) - $in}] $x1 [expr {$yc($name) + $in}]]
    }
    set xa [lindex [dict get $c pb] 0]
    set xb [lindex [dict get $c pb3] 2]
    leafdraw::rect locali $xa [expr {$yc(PB) - $h}] $xb [expr {$yc(PB) + $h}]
    set xc [expr {([lindex [dict get $c pb] 2] + [lindex [dict get $c pb3] 0]) / 2.0}]
    set cy [expr {$leafdraw::cut_um / 2.0}]
    dict set pads PB [list [expr {$xc - $h}] [expr {$yc(PB) - $h}] [expr {$xc + $h}] [expr {$yc(PB) + $h}]]
    dict set mcon PB [list [expr {$xc - $in}] [expr {$yc(PB) - $cy}] [expr {$xc + $in}] [expr {$yc(PB) + $cy}]]
    foreach {name index} {NB 1 PB 2 CN 3 CP 4} {
        pad $name $index [dict get $mcon $name] [dict get $pads $name]
    }
    return $pads
}

# Draws the leaf into the current cell and sets its abutment box; returns
# the pads {x0 y0 x1 y1} (um) as a dict by port name.
proc opamp_bias::draw {} {
    check_wells
    dict set c cn [row_a]
    set n [band_n]
    dict set c nb [dict get $n nb]
    dict set c pb [dict get $n pb]
    dict set c pb3 [band_p]
    dict set c cp [row_d]
    set pads [pads $c]
    leafdraw::abutment_box 0 0 [dict get [x] width] [dict get [y] height]
    return $pads
}

leafdraw::fresh_cell opamp_bias
set pads [opamp_bias::draw]
select top cell
save [file join [file dirname [info script]] opamp_bias.mag]
puts [format "opamp_bias: %.3f x %.3f um" [dict get [opamp_bias::x] width] [dict get [opamp_bias::y] height]]
dict for {name p} $pads {
    puts [format "opamp_bias: %s pad x %.3f to %.3f, y %.3f to %.3f" $name {*}[lmap i {0 2 1 3} {lindex $p $i}]]
}
quit -noprompt
