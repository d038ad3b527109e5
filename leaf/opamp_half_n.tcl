# Generator of leaf opamp_half_n: one side of an NMOS-input first stage, drawn
# from layers as one column: the p+ VSS rail at the bottom, then one n+
# diffusion that holds the tail half M_tail (nfet_01v8 W 2 L 2) and the input
# device M_in (nfet_01v8 W 2 L 1) in series, then in an n-well the load M_load
# (pfet_01v8_lvt W 2 L 2), and the n+ VDD rail at the top. Every gate is one
# straight finger along x with its poly contact at the right end.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/opamp_half_n.tcl
# Writes leaf/opamp_half_n.mag.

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
}
# w, l_*     : the unit devices; the sizing tool counts leaves of exactly these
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
# edge_diff  : diffusion to the leaf's left edge; the LVTN of the lvt gate
#              (gate + 0.18) and the NSDM/PSDM of a diffusion (+ 0.125) of two
#              leaves back to back stay >= 0.38 apart (lvtn.2, nsdm.1, psdm.1)
# pc_diff    : poly contact to p+ diffusion, >= 0.235 (licon.9 + psdm.5a);
#              used for both kinds (n+ needs 0.19, licon.14)
# pc_edge    : poly contact to the leaf's right edge; the NPC (contact + 0.10)
#              of two leaves face to face stays >= 0.27 apart (npc.2): >= 0.235,
#              0.255 drawn for a width on the 0.01 grid
# pc_in      : poly contact column inset from the gate's edges, >= 0.08
#              (licon.8a); the NPC of two gates 0.30 apart then needs no bridge
# poly_head  : poly beyond the contact column, >= 0.08 (licon.8a)
# gate_ext   : poly past the diffusion on the left, >= 0.13 (poly.8)
# cut_in     : source/drain cuts inset from the diffusion's ends; li spans the
#              diffusion, so li over the cuts is 0.08 (li.5), diffusion 0.08
#              (licon.5c 0.06)
# ntap_in    : n+ tap inset from the left and right edges: n-well over it
#              >= 0.18 (difftap.10) in a leaf alone, and the NSDM (tap + 0.125)
#              of two abutted leaves >= 0.38 apart (nsdm.1)
# ntap_cut_in: the n+ tap's cut row inset from the tap's ends, as across it
#              (licon.7 0.12)
# end_inset  : rail cut rows stop this far from the leaf's side edges, so
#              abutted rails keep their cuts >= 0.19 apart (ct.2)
# m1_gap     : met1 to met1, >= 0.14 (m1.2)
# gate_pad   : width of a gate's met1 pad; room for a via1: a 0.15 cut
#              (via.1a) with met1 0.055 around it (via.4a) and 0.085 on two
#              adjacent sides (via.5a), 0.32 across
# row_pad    : height of the S row's met1 pad, the same room for a via1

source [file join [file dirname [info script]] draw.tcl]

# Returns the leaf's x positions {diff_x0 diff_x1 pc_x0 width} (um).
proc opamp_half_n_x {} {
    global P
    set dx0 $P(edge_diff)
    set dx1 [expr {$dx0 + $P(w)}]
    set pc0 [expr {$dx1 + $P(pc_diff)}]
    set wid [expr {$pc0 + $leafdraw::cut_um + $P(pc_edge)}]
    return [list $dx0 $dx1 $pc0 $wid]
}

# Returns the leaf's y positions (um) as a dict: tail, in, load (gate spans),
# ndiff, pdiff (diffusion spans), well (n-well bottom), ntap (VDD tap span),
# height.
proc opamp_half_n_y {} {
    global P
    set y [expr {$P(tap) + $P(tap_diff)}]
    dict set s ndiff0 $y
    set y [expr {$y + $P(sd_end)}]
    dict set s tail [list $y [expr {$y + $P(l_tail)}]]
    set y [expr {$y + $P(l_tail) + $P(sd_mid)}]
    dict set s in [list $y [expr {$y + $P(l_in)}]]
    set y [expr {$y + $P(l_in) + $P(sd_end)}]
    dict set s ndiff [list [dict get $s ndiff0] $y]
    set well [expr {$y + $P(ndiff_well)}]
    dict set s well $well
    set y [expr {$well + $P(well_diff)}]
    set p0 $y
    set y [expr {$y + $P(sd_end)}]
    dict set s load [list $y [expr {$y + $P(l_load)}]]
    set y [expr {$y + $P(l_load) + $P(sd_end)}]
    dict set s pdiff [list $p0 $y]
    set y [expr {$y + $P(tap_diff)}]
    dict set s ntap [list $y [expr {$y + $P(tap)}]]
    dict set s height [expr {$y + $P(tap) + $P(well_tap)}]
    return $s
}

# Draws a gate finger over the span {y0 y1} and its met1 pad, labelled as
# port NAME with index INDEX; returns nothing.
proc opamp_half_n_gate {span name index} {
    global P
    lassign [opamp_half_n_x] dx0 dx1 pc0 wid
    leafdraw::gate_port [expr {$dx0 - $P(gate_ext)}] $span $pc0 $P(pc_in) $P(poly_head) $P(gate_pad) $name $index
}

# Returns the right end (um) of every source/drain met1 pad: m1_gap short of
# the gate pads.
proc opamp_half_n_row_x1 {} {
    global P
    lassign [opamp_half_n_x] dx0 dx1 pc0 wid
    return [expr {$pc0 + $leafdraw::cut_um + $leafdraw::m1_side_um - $P(gate_pad) - $P(m1_gap)}]
}

# Draws the n+ diffusion (VSS row, M_tail, S row, M_in, D row) with the VSS
# rail below it, and the S pad; returns the D row's cut strip {x0 y0 x1 y1}.
proc opamp_half_n_nmos {} {
    global P
    lassign [opamp_half_n_x] dx0 dx1 pc0 wid
    set s [opamp_half_n_y]
    lassign [dict get $s ndiff] n0 n1
    lassign [dict get $s tail] t0 t1
    lassign [dict get $s in] i0 i1
    set rx1 [opamp_half_n_row_x1]
    leafdraw::tap_bar psubdiff psubdiffcont 0 0 $wid $P(tap) $P(end_inset)
    leafdraw::label_port VSS 7 0 0 $wid $P(tap)
    leafdraw::rect ndiffusion $dx0 $n0 $dx1 $n1
    set vss [leafdraw::sd_row ndcontact $dx0 $n0 $dx1 $t0 $P(cut_in)]
    leafdraw::rect locali $dx0 0 $dx1 [lindex $vss 3]
    set srow [leafdraw::sd_row ndcontact $dx0 $t1 $dx1 $i0 $P(cut_in)]
    set yc [expr {([lindex $srow 1] + [lindex $srow 3]) / 2.0}]
    set spad [list $dx0 [expr {$yc - $P(row_pad) / 2.0}] $rx1 [expr {$yc + $P(row_pad) / 2.0}]]
    leafdraw::rect metal1 {*}$spad
    leafdraw::mcon_strip $srow $dx0 $rx1
    leafdraw::label_port S 4 {*}$spad
    opamp_half_n_gate [dict get $s tail] TG 5
    opamp_half_n_gate [dict get $s in] G 1
    return [leafdraw::sd_row ndcontact $dx0 $i1 $dx1 $n1 $P(cut_in)]
}

# Draws the n-well with M_load (lvt) and the VDD rail; returns the p+ D row's
# cut strip {x0 y0 x1 y1}.
proc opamp_half_n_pmos {} {
    global P
    lassign [opamp_half_n_x] dx0 dx1 pc0 wid
    set s [opamp_half_n_y]
    set h [dict get $s height]
    lassign [dict get $s pdiff] p0 p1
    lassign [dict get $s load] l0 l1
    lassign [dict get $s ntap] v0 v1
    leafdraw::rect nwell 0 [dict get $s well] $wid $h
    leafdraw::rect pdiffusion $dx0 $p0 $dx1 $p1
    set dp [leafdraw::sd_row pdcontact $dx0 $p0 $dx1 $l0 $P(cut_in)]
    set vdd [leafdraw::sd_row pdcontact $dx0 $l1 $dx1 $p1 $P(cut_in)]
    leafdraw::rect locali $dx0 [lindex $vdd 1] $dx1 $v1
    leafdraw::ntap_rail $wid $v0 $v1 $P(ntap_in) $P(ntap_cut_in) $P(end_inset)
    leafdraw::label_port VDD 6 0 $v0 $wid $v1
    opamp_half_n_gate [dict get $s load] LG 3
    leafdraw::rect pfetlvt $dx0 $l0 $dx1 $l1
    return $dp
}

# Draws the leaf into the current cell, the D connection (li from the n+ D
# row to the p+ D row, one met1 pad over both) last; returns nothing.
proc opamp_half_n_draw {} {
    global P
    lassign [opamp_half_n_x] dx0 dx1 pc0 wid
    set rx1 [opamp_half_n_row_x1]
    set dn [opamp_half_n_nmos]
    set dp [opamp_half_n_pmos]
    leafdraw::rect locali $dx0 [lindex $dn 1] $dx1 [lindex $dp 3]
    set m $leafdraw::m1_end_um
    set dpad [list $dx0 [expr {[lindex $dn 1] - $m}] $rx1 [expr {[lindex $dp 3] + $m}]]
    leafdraw::rect metal1 {*}$dpad
    leafdraw::mcon_strip $dn $dx0 $rx1
    leafdraw::mcon_strip $dp $dx0 $rx1
    leafdraw::label_port D 2 {*}$dpad
    leafdraw::abutment_box 0 0 $wid [dict get [opamp_half_n_y] height]
}

leafdraw::fresh_cell opamp_half_n
opamp_half_n_draw
select top cell
save [file join [file dirname [info script]] opamp_half_n.mag]
puts [format "opamp_half_n: %.3f x %.3f um" [lindex [opamp_half_n_x] 3] [dict get [opamp_half_n_y] height]]
quit -noprompt
