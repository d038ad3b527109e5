# Generator of leaf opamp_half_p: one side of a PMOS-input first stage, drawn
# from layers as one column: the p+ VSS rail at the bottom, the load M_load
# (nfet_01v8 W 2 L 2), then the input device M_in (pfet_01v8_lvt W 2 L 1) in
# an n-well of its own that an n+ tap ties to S (its source: no body effect),
# then in the VDD n-well the tail half M_tail (pfet_01v8_lvt W 2 L 2), and
# the n+ VDD rail at the top. Every gate is one straight finger along x with
# its poly contact at the right end.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/opamp_half_p.tcl
# Writes leaf/opamp_half_p.mag.

# Pitch table (um). Rule names as in the kit's DRC decks (Magic sky130A.tech
# and the KLayout deck).
array set P {
    w           2.00
    l_in        1.00
    l_load      2.00
    l_tail      2.00
    tap         0.50
    tap_diff    0.27
    sd_end      0.285
    ndiff_well  0.34
    well_diff   0.18
    well_tap    0.18
    well_gap    1.27
    well_edge   0.635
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
# w, l_*     : the unit devices; the sizing tool counts leaves of exactly these
# tap        : height of the rails and of the S-well's tap; one 0.17 cut row
#              with 0.165 on each side (licon.7 0.12, li.5 0.08, m1.5 0.06)
# tap_diff   : tap to transistor diffusion, >= 0.27 (difftap.3)
# sd_end     : source/drain row at a diffusion's end: 0.06 (licon.5c) + cut
#              0.17 + 0.055 to the gate (licon.11); >= 0.25 (poly.7)
# ndiff_well : n+ diffusion to n-well, >= 0.34 (difftap.9)
# well_diff  : n-well over p+ diffusion, >= 0.18 (difftap.8)
# well_tap   : n-well over an n+ tap, >= 0.18 (difftap.10)
# well_gap   : the S-well to the VDD well, >= 1.27 (nwell.2a)
# well_edge  : the S-well to the leaf's left and right edges, half of 1.27
#              (nwell.2a), so the S-wells of any two abutted leaves stay apart;
#              every diffusion sits well_diff inside it, so the LVTN (gate +
#              0.18) and NSDM/PSDM (+ 0.125) of two leaves back to back stay
#              >= 0.38 apart (lvtn.2, nsdm.1, psdm.1)
# pc_diff    : poly contact to p+ diffusion, >= 0.235 (licon.9 + psdm.5a);
#              used for both kinds (n+ needs 0.19, licon.14)
# pc_edge    : poly contact to the leaf's right edge, >= 0.235 so the NPC
#              (contact + 0.10) of two leaves face to face stays >= 0.27 apart
#              (npc.2); the S-well sets the width here, so it is larger
# pc_in      : poly contact column inset from the gate's edges, >= 0.08 (licon.8a)
# poly_head  : poly beyond the contact column, >= 0.08 (licon.8a)
# gate_ext   : poly past the diffusion on the left, >= 0.13 (poly.8)
# cut_in     : source/drain cuts inset from the diffusion's ends; li spans the
#              diffusion, so li over the cuts is 0.08 (li.5), diffusion 0.08
#              (licon.5c 0.06)
# ntap_in    : the VDD rail's n+ tap inset from the left and right edges: n-well
#              over it >= 0.18 (difftap.10) in a leaf alone, and the NSDM (tap +
#              0.125) of two abutted leaves >= 0.38 apart (nsdm.1)
# ntap_cut_in: an n+ tap's cut row inset from the tap's ends (licon.7 0.12)
# end_inset  : rail cut rows stop this far from the leaf's side edges, so
#              abutted rails keep their cuts >= 0.19 apart (ct.2)
# m1_gap     : met1 to met1, >= 0.14 (m1.2)
# gate_pad   : width of a gate's met1 pad; room for a via1: a 0.15 cut
#              (via.1a) with met1 0.055 around it (via.4a) and 0.085 on two
#              adjacent sides (via.5a), 0.32 across

source [file join [file dirname [info script]] draw.tcl]

# Returns the leaf's x positions {diff_x0 diff_x1 pc_x0 width} (um).
proc opamp_half_p_x {} {
    global P
    set dx0 [expr {$P(well_edge) + $P(well_diff)}]
    set dx1 [expr {$dx0 + $P(w)}]
    set pc0 [expr {$dx1 + $P(pc_diff)}]
    set wid [expr {max($pc0 + $leafdraw::cut_um + $P(pc_edge), $dx1 + $P(well_diff) + $P(well_edge))}]
    return [list $dx0 $dx1 $pc0 $wid]
}

# Returns the leaf's y positions (um) as a dict: load, in, tail (gate spans),
# ndiff, pin, ptail (diffusion spans), swell (S-well span), stap (its tap),
# vwell (VDD well bottom), vtap (VDD tap span), height.
proc opamp_half_p_y {} {
    global P
    set n0 [expr {$P(tap) + $P(tap_diff)}]
    set y [expr {$n0 + $P(sd_end)}]
    dict set s load [list $y [expr {$y + $P(l_load)}]]
    set y [expr {$y + $P(l_load) + $P(sd_end)}]
    dict set s ndiff [list $n0 $y]
    set w0 [expr {$y + $P(ndiff_well)}]
    set p0 [expr {$w0 + $P(well_diff)}]
    set y [expr {$p0 + $P(sd_end)}]
    dict set s in [list $y [expr {$y + $P(l_in)}]]
    set y [expr {$y + $P(l_in) + $P(sd_end)}]
    dict set s pin [list $p0 $y]
    set y [expr {$y + $P(tap_diff)}]
    dict set s stap [list $y [expr {$y + $P(tap)}]]
    set y [expr {$y + $P(tap) + $P(well_tap)}]
    dict set s swell [list $w0 $y]
    set y [expr {$y + $P(well_gap)}]
    dict set s vwell $y
    set p0 [expr {$y + $P(well_diff)}]
    set y [expr {$p0 + $P(sd_end)}]
    dict set s tail [list $y [expr {$y + $P(l_tail)}]]
    set y [expr {$y + $P(l_tail) + $P(sd_end)}]
    dict set s ptail [list $p0 $y]
    set y [expr {$y + $P(tap_diff)}]
    dict set s vtap [list $y [expr {$y + $P(tap)}]]
    dict set s height [expr {$y + $P(tap) + $P(well_tap)}]
    return $s
}

# Draws a gate finger over the span {y0 y1} and its met1 pad, labelled as
# port NAME with index INDEX; returns nothing.
proc opamp_half_p_gate {span name index} {
    global P
    lassign [opamp_half_p_x] dx0 dx1 pc0 wid
    leafdraw::gate_port [expr {$dx0 - $P(gate_ext)}] $span $pc0 $P(pc_in) $P(poly_head) $P(gate_pad) $name $index
}

# Returns the right end (um) of every source/drain met1 pad: m1_gap short of
# the gate pads.
proc opamp_half_p_row_x1 {} {
    global P
    lassign [opamp_half_p_x] dx0 dx1 pc0 wid
    return [expr {$pc0 + $leafdraw::cut_um + $leafdraw::m1_side_um - $P(gate_pad) - $P(m1_gap)}]
}

# Draws the VSS rail and M_load's n+ diffusion (VSS row, gate, D row);
# returns the D row's cut strip {x0 y0 x1 y1}.
proc opamp_half_p_nmos {} {
    global P
    lassign [opamp_half_p_x] dx0 dx1 pc0 wid
    set s [opamp_half_p_y]
    lassign [dict get $s ndiff] n0 n1
    lassign [dict get $s load] l0 l1
    leafdraw::tap_bar psubdiff psubdiffcont 0 0 $wid $P(tap) $P(end_inset)
    leafdraw::label_port VSS 7 0 0 $wid $P(tap)
    leafdraw::rect ndiffusion $dx0 $n0 $dx1 $n1
    set vss [leafdraw::sd_row ndcontact $dx0 $n0 $dx1 $l0 $P(cut_in)]
    leafdraw::rect locali $dx0 0 $dx1 [lindex $vss 3]
    opamp_half_p_gate [dict get $s load] LG 3
    return [leafdraw::sd_row ndcontact $dx0 $l1 $dx1 $n1 $P(cut_in)]
}

# Draws the S-well with M_in (lvt; D row, gate, S row) and the well's n+ tap,
# li from the S row over the tap; returns the cut strips of the D and S rows.
proc opamp_half_p_input {} {
    global P
    lassign [opamp_half_p_x] dx0 dx1 pc0 wid
    set s [opamp_half_p_y]
    lassign [dict get $s swell] w0 w1
    lassign [dict get $s pin] p0 p1
    lassign [dict get $s in] i0 i1
    lassign [dict get $s stap] t0 t1
    leafdraw::rect nwell [expr {$dx0 - $P(well_diff)}] $w0 [expr {$dx1 + $P(well_diff)}] $w1
    leafdraw::rect pdiffusion $dx0 $p0 $dx1 $p1
    set d [leafdraw::sd_row pdcontact $dx0 $p0 $dx1 $i0 $P(cut_in)]
    set srow [leafdraw::sd_row pdcontact $dx0 $i1 $dx1 $p1 $P(cut_in)]
    leafdraw::rect nsubdiff $dx0 $t0 $dx1 $t1
    leafdraw::rect locali $dx0 [lindex $srow 1] $dx1 $t1
    leafdraw::rect nsubdiffcont {*}[leafdraw::cut_strip $dx0 $t0 $dx1 $t1 $P(ntap_cut_in)]
    opamp_half_p_gate [dict get $s in] G 1
    leafdraw::rect pfetlvt $dx0 $i0 $dx1 $i1
    return [list $d $srow]
}

# Draws the VDD well with M_tail (lvt; S row, gate, VDD row) and the VDD
# rail; returns the S row's cut strip {x0 y0 x1 y1}.
proc opamp_half_p_tail {} {
    global P
    lassign [opamp_half_p_x] dx0 dx1 pc0 wid
    set s [opamp_half_p_y]
    lassign [dict get $s ptail] p0 p1
    lassign [dict get $s tail] t0 t1
    lassign [dict get $s vtap] v0 v1
    leafdraw::rect nwell 0 [dict get $s vwell] $wid [dict get $s height]
    leafdraw::rect pdiffusion $dx0 $p0 $dx1 $p1
    set srow [leafdraw::sd_row pdcontact $dx0 $p0 $dx1 $t0 $P(cut_in)]
    set vdd [leafdraw::sd_row pdcontact $dx0 $t1 $dx1 $p1 $P(cut_in)]
    leafdraw::rect locali $dx0 [lindex $vdd 1] $dx1 $v1
    leafdraw::ntap_rail $wid $v0 $v1 $P(ntap_in) $P(ntap_cut_in) $P(end_inset)
    leafdraw::label_port VDD 6 0 $v0 $wid $v1
    opamp_half_p_gate [dict get $s tail] TG 5
    leafdraw::rect pfetlvt $dx0 $t0 $dx1 $t1
    return $srow
}

# Joins the rows LOW (lower cut strip) and HIGH (upper) with li over the
# diffusion's width and one met1 pad over both, labelled as port NAME with
# index INDEX; returns nothing.
proc opamp_half_p_join {low high name index} {
    lassign [opamp_half_p_x] dx0 dx1
    set rx1 [opamp_half_p_row_x1]
    set m $leafdraw::m1_end_um
    leafdraw::rect locali $dx0 [lindex $low 1] $dx1 [lindex $high 3]
    set pad [list $dx0 [expr {[lindex $low 1] - $m}] $rx1 [expr {[lindex $high 3] + $m}]]
    leafdraw::rect metal1 {*}$pad
    leafdraw::mcon_strip $low $dx0 $rx1
    leafdraw::mcon_strip $high $dx0 $rx1
    leafdraw::label_port $name $index {*}$pad
}

# Draws the leaf into the current cell; returns nothing.
proc opamp_half_p_draw {} {
    set dn [opamp_half_p_nmos]
    lassign [opamp_half_p_input] dp sin
    set stail [opamp_half_p_tail]
    opamp_half_p_join $dn $dp D 2
    opamp_half_p_join $sin $stail S 4
    leafdraw::abutment_box 0 0 [lindex [opamp_half_p_x] 3] [dict get [opamp_half_p_y] height]
}

leafdraw::fresh_cell opamp_half_p
opamp_half_p_draw
select top cell
save [file join [file dirname [info script]] opamp_half_p.mag]
puts [format "opamp_half_p: %.3f x %.3f um" [lindex [opamp_half_p_x] 3] [dict get [opamp_half_p_y] height]]
quit -noprompt
