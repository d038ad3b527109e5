# Generator of leaf opamp_out: one unit of an op-amp's second stage, drawn
# from layers as one column: the p+ VSS rail at the bottom, MN (nfet_01v8
# W 2 L 1), then in an n-well MP (pfet_01v8_lvt W 2 L 1), and the n+ VDD rail
# at the top; the two drains are joined at OUT. Every gate is one straight
# finger along x with its poly contact at the right end. The tiler makes
# either device the common-source one by the gates it ties.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/opamp_out.tcl
# Writes leaf/opamp_out.mag.

# Pitch table (um). Rule names as in the kit's DRC decks (Magic sky130A.tech
# and the KLayout deck).
array set P {
    w           2.00
    l_n         1.00
    l_p         1.00
    tap         0.50
    tap_diff    0.27
    sd_end      0.285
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
}
# w, l_n, l_p: the unit devices; the sizing tool counts leaves of exactly these
# tap        : height of the VSS and VDD rails (tap, li, met1); one 0.17 cut
#              row with 0.165 on each side (licon.7 0.12, li.5 0.08, m1.5 0.06)
# tap_diff   : rail tap to the transistor diffusion, >= 0.27 (difftap.3)
# sd_end     : source/drain row at a diffusion's end: 0.06 (licon.5c) + cut
#              0.17 + 0.055 to the gate (licon.11); >= 0.25 (poly.7)
# ndiff_well : n+ diffusion to n-well, >= 0.34 (difftap.9)
# well_diff  : n-well over p+ diffusion, >= 0.18 (difftap.8)
# well_tap   : n-well over the n+ tap, >= 0.18 (difftap.10); the well ends
#              on the leaf's top edge
# edge_diff  : diffusion to the leaf's left edge; the LVTN of the lvt gate
#              (gate + 0.18) and the NSDM/PSDM of a diffusion (+ 0.125) of two
#              leaves back to back stay >= 0.38 apart (lvtn.2, nsdm.1, psdm.1)
# pc_diff    : poly contact to p+ diffusion, >= 0.235 (licon.9 + psdm.5a);
#              used for both kinds (n+ needs 0.19, licon.14)
# pc_edge    : poly contact to the leaf's right edge; the NPC (contact + 0.10)
#              of two leaves face to face stays >= 0.27 apart (npc.2): >= 0.235,
#              0.255 drawn for a width on the 0.01 grid
# pc_in      : poly contact column inset from the gate's edges, >= 0.08 (licon.8a)
# poly_head  : poly beyond the contact column, >= 0.08 (licon.8a)
# gate_ext   : poly past the diffusion on the left, >= 0.13 (poly.8)
# cut_in     : source/drain cuts inset from the diffusion's ends; li spans the
#              diffusion, so li over the cuts is 0.08 (li.5), diffusion 0.08
#              (licon.5c 0.06)
# ntap_in    : n+ tap inset from the left and right edges: n-well over it
#              >= 0.18 (difftap.10) in a leaf alone, and the NSDM (tap + 0.125)
#              of two abutted leaves >= 0.38 apart (nsdm.1)
# ntap_cut_in: the n+ tap's cut row inset from the tap's ends (licon.7 0.12)
# end_inset  : rail cut rows stop this far from the leaf's side edges, so
#              abutted rails keep their cuts >= 0.19 apart (ct.2)
# m1_gap     : met1 to met1, >= 0.14 (m1.2)
# gate_pad   : width of a gate's met1 pad; room for a via1: a 0.15 cut
#              (via.1a) with met1 0.055 around it (via.4a) and 0.085 on two
#              adjacent sides (via.5a), 0.32 across

source [file join [file dirname [info script]] draw.tcl]

# Returns the leaf's x positions {diff_x0 diff_x1 pc_x0 width} (um).
proc opamp_out_x {} {
    global P
    set dx0 $P(edge_diff)
    set dx1 [expr {$dx0 + $P(w)}]
    set pc0 [expr {$dx1 + $P(pc_diff)}]
    set wid [expr {$pc0 + $leafdraw::cut_um + $P(pc_edge)}]
    return [list $dx0 $dx1 $pc0 $wid]
}

# Returns the leaf's y positions (um) as a dict: gn, gp (gate spans), ndiff,
# pdiff (diffusion spans), well (n-well bottom), ntap (VDD tap span), height.
proc opamp_out_y {} {
    global P
    set n0 [expr {$P(tap) + $P(tap_diff)}]
    set y [expr {$n0 + $P(sd_end)}]
    dict set s gn [list $y [expr {$y + $P(l_n)}]]
    set y [expr {$y + $P(l_n) + $P(sd_end)}]
    dict set s ndiff [list $n0 $y]
    set y [expr {$y + $P(ndiff_well)}]
    dict set s well $y
    set p0 [expr {$y + $P(well_diff)}]
    set y [expr {$p0 + $P(sd_end)}]
    dict set s gp [list $y [expr {$y + $P(l_p)}]]
    set y [expr {$y + $P(l_p) + $P(sd_end)}]
    dict set s pdiff [list $p0 $y]
    set y [expr {$y + $P(tap_diff)}]
    dict set s ntap [list $y [expr {$y + $P(tap)}]]
    dict set s height [expr {$y + $P(tap) + $P(well_tap)}]
    return $s
}

# Draws a gate finger over the span {y0 y1} and its met1 pad, labelled as
# port NAME with index INDEX; returns nothing.
proc opamp_out_gate {span name index} {
    global P
    lassign [opamp_out_x] dx0 dx1 pc0 wid
    leafdraw::gate_port [expr {$dx0 - $P(gate_ext)}] $span $pc0 $P(pc_in) $P(poly_head) $P(gate_pad) $name $index
}

# Paints the diffusion of LAYER over the span DKEY of opamp_out_y with a CONT
# contact row below and above the gate span GKEY; returns the two rows' cut
# strips {x0 y0 x1 y1} (um), the lower first.
proc opamp_out_fet {layer cont dkey gkey} {
    global P
    lassign [opamp_out_x] dx0 dx1
    lassign [dict get [opamp_out_y] $dkey] d0 d1
    lassign [dict get [opamp_out_y] $gkey] g0 g1
    leafdraw::rect $layer $dx0 $d0 $dx1 $d1
    return [list [leafdraw::sd_row $cont $dx0 $d0 $dx1 $g0 $P(cut_in)] \
                 [leafdraw::sd_row $cont $dx0 $g1 $dx1 $d1 $P(cut_in)]]
}

# Draws the VSS rail and MN's n+ diffusion (VSS row, gate, OUT row); returns
# the OUT row's cut strip {x0 y0 x1 y1} (um).
proc opamp_out_nmos {} {
    global P
    lassign [opamp_out_x] dx0 dx1 pc0 wid
    leafdraw::tap_bar psubdiff psubdiffcont 0 0 $wid $P(tap) $P(end_inset)
    leafdraw::label_port VSS 5 0 0 $wid $P(tap)
    lassign [opamp_out_fet ndiffusion ndcontact ndiff gn] vss out
    leafdraw::rect locali $dx0 0 $dx1 [lindex $vss 3]
    opamp_out_gate [dict get [opamp_out_y] gn] GN 2
    return $out
}

# Draws the n-well with MP (lvt; OUT row, gate, VDD row) and the VDD rail;
# returns the OUT row's cut strip {x0 y0 x1 y1} (um).
proc opamp_out_pmos {} {
    global P
    lassign [opamp_out_x] dx0 dx1 pc0 wid
    set s [opamp_out_y]
    lassign [dict get $s ntap] v0 v1
    leafdraw::rect nwell 0 [dict get $s well] $wid [dict get $s height]
    lassign [opamp_out_fet pdiffusion pdcontact pdiff gp] out vdd
    leafdraw::rect locali $dx0 [lindex $vdd 1] $dx1 $v1
    leafdraw::ntap_rail $wid $v0 $v1 $P(ntap_in) $P(ntap_cut_in) $P(end_inset)
    leafdraw::label_port VDD 4 0 $v0 $wid $v1
    opamp_out_gate [dict get $s gp] GP 3
    leafdraw::rect pfetlvt $dx0 [lindex [dict get $s gp] 0] $dx1 [lindex [dict get $s gp] 1]
    return $out
}

# Draws the leaf into the current cell, OUT (li from the n+ drain row to the
# p+ drain row, one met1 pad over both, m1_gap short of the gate pads) last;
# returns nothing.
proc opamp_out_draw {} {
    global P
    lassign [opamp_out_x] dx0 dx1 pc0 wid
    set rx1 [expr {$pc0 + $leafdraw::cut_um + $leafdraw::m1_side_um - $P(gate_pad) - $P(m1_gap)}]
    set dn [opamp_out_nmos]
    set dp [opamp_out_pmos]
    leafdraw::rect locali $dx0 [lindex $dn 1] $dx1 [lindex $dp 3]
    set m $leafdraw::m1_end_um
    set pad [list $dx0 [expr {[lindex $dn 1] - $m}] $rx1 [expr {[lindex $dp 3] + $m}]]
    leafdraw::rect metal1 {*}$pad
    leafdraw::mcon_strip $dn $dx0 $rx1
    leafdraw::mcon_strip $dp $dx0 $rx1
    leafdraw::label_port OUT 1 {*}$pad
    leafdraw::abutment_box 0 0 $wid [dict get [opamp_out_y] height]
}

leafdraw::fresh_cell opamp_out
opamp_out_draw
select top cell
save [file join [file dirname [info script]] opamp_out.mag]
puts [format "opamp_out: %.3f x %.3f um" [lindex [opamp_out_x] 3] [dict get [opamp_out_y] height]]
quit -noprompt
