# Generator of leaf opamp_a3_bias: the bias of a3's op-amp (the offset
# redesign, benches/probes/offset_redesign/a3/chip_a/opamp_bias.spice), drawn
# from layers. Every gate is a straight poly finger along x (the channel length
# along y) with its poly contact at one end; between the p+ VSS rail (bottom)
# and the n+ VDD rail (top), left to right:
#   group 1: M_nb, eight n+ gates W 1.47 in series (L 17, 6 x 18.5, 1.5)
#     folded into three columns (serpentine, as the fold sink of
#     opamp_a3_half), fingers contacted on the left edge (NB, with M_nb's
#     drain row: the diode)
#   a p+ tap column on the VSS rail (latch-up, LU.2)
#   group 2: M_pb1 and M_cp1, the same stack twice in six columns, fingers
#     shared and contacted on their right (NB; a met1 crossbar joins the two
#     NB bars)
#   right: a p+ tap column, M_cn3 (n+ W 1, eight L 18.1 gates in series, four
#     columns of two) with M_cn2 (W 4 L 1) above it, contacts on the right edge
#     (CN); above them in the VDD well M_cp2 and M_cp3 (lvt W 2, L 2 and L 16 in
#     series, CP | SCP | VDD, contacts on the left: CP), an n+ tap column, and
#     M_cn1 and M_pb2 (lvt W 2 L 8, CN | VDD | PB, contacts on the right edge:
#     PB)
# met1: M_pb1's drain (PB) and M_cp1's (CP) rise into a channel over the stacks
# and run right to the PB and CP bars; CN joins M_cn2's drain, M_cn1's drain
# and the CN bar.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/opamp_a3_bias.tcl
# Writes leaf/opamp_a3_bias.mag.

# Pitch table (um). Rule names as in the kit's DRC decks; rows without a
# comment below are as in leaf/opamp_a3_half.tcl, with the same reasons.
array set P {
    w_nb        1.47
    l_nb_s      17.00
    l_nb        18.50
    l_nb_d      1.50
    w_cn3       1.00
    l_cn3       18.10
    w_cn2       4.00
    l_cn2       1.00
    w_p         2.00
    l_pb        8.00
    l_cp2       2.00
    l_cp3       16.00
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
    pc_edge     0.255
    pc_diff     0.235
    pc_tap      0.27
    npc_gap     0.27
    npc_over    0.10
    pc_in       0.10
    poly_head   0.08
    gate_ext    0.13
    cut_in      0.08
    tap_cut_in  0.20
    ntap_in     0.32
    ntap_cut_in 0.165
    end_inset   0.25
    m1_gap      0.14
    gate_pad    0.40
    nb_cross    8.00
}
# w_*, l_*   : the devices of the study's schematic; every stack's gates are
#              separate devices in series (the kit bins no MOSFET longer than L 20)
# npc_gap    : two poly contact columns side by side (group 2's and M_cp's):
#              their NPC (contact + npc_over) >= 0.27 apart (npc.2)
# nb_cross   : height of the met1 crossbar that joins the two NB bars, on both
# gate_pad   : width of a gate's met1 pad (room for a via1, as the halves')

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] opamp_a3_draw.tcl]

namespace eval opamp_a3_bias {}

# Returns the leaf's x positions (um) as a dict: pc1, g1 (left edge of group
# 1), ptapM, g2, pc2, ptap2, cn3 (left edge of M_cn3's columns), e1 (their
# right edge), pcR, ntapP, cp ({x0 x1} of M_cp's column), pb (of M_pb2's),
# pcP, width.
proc opamp_a3_bias::xs {} {
    global P
    set cut $leafdraw::cut_um
    set g [expr {$P(diff_gap)}]
    set pc1 $P(pc_edge)
    set g1 [expr {$pc1 + $cut + $P(pc_diff)}]
    set m0 [expr {$g1 + 3 * $P(w_nb) + 2 * $g + $P(tap_diff)}]
    set g2 [expr {$m0 + $P(tap) + $P(tap_diff)}]
    set pc2 [expr {$g2 + 6 * $P(w_nb) + 5 * $g + $P(pc_diff)}]
    set t0 [expr {$pc2 + $cut + $P(pc_tap)}]
    # M_cp's contact column is this far left of M_cn3's columns
    set back [expr {-4 * $P(w_cn3) - 3 * $g + 2 * $P(w_p) + 2 * $P(tap_diff) + $P(tap) + $P(pc_diff) + $cut}]
    set c0 [expr {max($t0 + $P(tap) + $P(tap_diff), $pc2 + $cut + 2 * $P(npc_over) + $P(npc_gap) + $back)}]
    set e1 [expr {$c0 + 4 * $P(w_cn3) + 3 * $g}]
    set pcR [expr {$e1 + $P(pc_diff)}]
    set pb [list [expr {$e1 - $P(w_p)}] $e1]
    set n1 [expr {$e1 - $P(w_p) - $P(tap_diff)}]
    set cp1 [expr {$n1 - $P(tap) - $P(tap_diff)}]
    set cp [list [expr {$cp1 - $P(w_p)}] $cp1]
    return [dict create pc1 $pc1 g1 $g1 ptapM [list $m0 [expr {$m0 + $P(tap)}]] g2 $g2 pc2 $pc2 \
        ptap2 [list $t0 [expr {$t0 + $P(tap)}]] cn3 $c0 e1 $e1 pcR $pcR ntapP [list [expr {$n1 - $P(tap)}] $n1] \
        cp $cp pb $pb pcP [expr {[lindex $cp 0] - $P(pc_diff) - $cut}] width [expr {$pcR + $cut + $P(pc_edge)}]]
}

# Returns the leaf's y positions (um) as a dict: sink (bottom of the stacks),
# cn2, p (bottom of the p+ columns), pwell (bottom of the PMOS well).
proc opamp_a3_bias::ys {} {
    global P
    set sink [expr {$P(tap) + $P(tap_diff)}]
    set cn3top [expr {$sink + 2 * $P(sd_end) + 2 * $P(l_cn3) + $P(bare)}]
    set cn2 [expr {$cn3top + $P(diff_gap)}]
    set w0 [expr {$cn2 + 2 * $P(sd_end) + $P(l_cn2) + $P(ndiff_well)}]
    return [dict create sink $sink cn2 $cn2 pwell $w0 p [expr {$w0 + $P(well_diff)}]]
}

# Paints the p+ columns of the VDD well (M_cp2 and M_cp3; M_cn1 and M_pb2)
# and M_cn2; returns a dict by column (cp, pb, cn2) of column dicts with dx.
proc opamp_a3_bias::columns {} {
    global P
    set x [xs]
    set y [ys]
    set se $P(sd_end)
    set st [dict create \
        cp [list [list row CP $se] [list gate cp2 $P(l_cp2)] [list bare SCP $P(bare)] [list gate cp3 $P(l_cp3)] [list row VDD $se]] \
        pb [list [list row CN $se] [list gate cn1 $P(l_pb)] [list row VDD $P(sd_mid)] [list gate pb2 $P(l_pb)] [list row PB $se]] \
        cn2 [list [list row SCN $se] [list gate cn2 $P(l_cn2)] [list row CN $se]]]
    set e1 [dict get $x e1]
    set span [dict create cp [dict get $x cp] pb [dict get $x pb] cn2 [list [expr {$e1 - $P(w_cn2)}] $e1]]
    foreach c {cp pb cn2} {
        set n [expr {$c eq "cn2"}]
        lassign [dict get $span $c] d0 d1
        set col [leafdraw::column [expr {$n ? "ndiffusion" : "pdiffusion"}] [expr {$n ? "ndcontact" : "pdcontact"}] \
            $d0 $d1 [dict get $y [expr {$n ? "cn2" : "p"}]] [dict get $st $c] $P(cut_in)]
        dict set out $c [dict set col dx [list $d0 $d1]]
    }
    return $out
}

# Paints the VSS rail (port 6), the VDD well (over the right zone from pwell,
# and a strip under the VDD rail), the VDD rail at VDD_Y0 (port 5), the two p+
# tap columns and the n+ tap column; TOP is the stacks' top. Returns the
# leaf's height.
proc opamp_a3_bias::rails {top vdd_y0} {
    global P
    set x [xs]
    set y [ys]
    set wid [dict get $x width]
    set v1 [expr {$vdd_y0 + $P(tap)}]
    set h [expr {$v1 + $P(well_tap)}]
    leafdraw::tap_bar psubdiff psubdiffcont 0 0 $wid $P(tap) $P(end_inset)
    leafdraw::label_port VSS 6 0 0 $wid $P(tap)
    leafdraw::rect nwell [expr {[lindex [dict get $x cp] 0] - $P(well_diff)}] [dict get $y pwell] $wid $h
    leafdraw::rect nwell 0 [expr {$vdd_y0 - $P(well_tap)}] $wid $h
    leafdraw::ntap_rail $wid $vdd_y0 $v1 $P(ntap_in) $P(ntap_cut_in) $P(end_inset)
    leafdraw::label_port VDD 5 0 $vdd_y0 $wid $v1
    set c0 [expr {$P(tap) + $P(tap_cut_in)}]
    foreach {k t} [list ptapM $top ptap2 [expr {[dict get $y pwell] - $P(ndiff_well)}]] {
        lassign [dict get $x $k] t0 t1
        a3draw::tap_col psubdiff psubdiffcont $t0 0 $t1 $t [expr {$P(tap) + $P(tap_cut_in)}] [expr {$t - $P(tap_cut_in)}]
    }
    lassign [dict get $x ntapP] t0 t1
    set b [dict get $y p]
    a3draw::tap_col nsubdiff nsubdiffcont $t0 $b $t1 $vdd_y0 [expr {$b + $P(tap_cut_in)}] [expr {$vdd_y0 - $P(tap_cut_in)}]
    return $h
}

# Returns the gate area (um2) of the leaf's devices, from the pitch table.
proc opamp_a3_bias::gate_area {} {
    global P
    return [expr {3 * $P(w_nb) * ($P(l_nb_s) + 6 * $P(l_nb) + $P(l_nb_d)) + 8 * $P(w_cn3) * $P(l_cn3) \
        + $P(w_cn2) * $P(l_cn2) + 2 * $P(w_p) * $P(l_pb) + $P(w_p) * ($P(l_cp2) + $P(l_cp3))}]
}

# Draws the n+ stacks (the two serpentine groups and M_cn3's meander) with
# the NB bars joined; returns a dict: g1, g2 (serpentine dicts), cn3
# (meander dict), nb1, nb2 (the NB bars).
proc opamp_a3_bias::stacks {} {
    global P
    set p [array get P]
    set x [xs]
    set y0 [dict get [ys] sink]
    set s1 [a3draw::serpentine $p left [dict get $x pc1] [dict get $x g1] $y0 $P(w_nb) 1 $P(l_nb_s) $P(l_nb) $P(l_nb_d)]
    set s2 [a3draw::serpentine $p right [dict get $x pc2] [dict get $x g2] $y0 $P(w_nb) 2 $P(l_nb_s) $P(l_nb) $P(l_nb_d)]
    set m [a3draw::meander $p right [dict get $x pcR] [dict get $x cn3] $y0 $P(w_cn3) 4 2 $P(l_cn3)]
    set b1 [a3draw::bar [dict get $s1 pads]]
    set b2 [a3draw::bar [dict get $s2 pads]]
    set h [expr {$P(gate_pad) / 2.0}]
    leafdraw::rect metal1 [lindex $b1 0] [expr {$P(nb_cross) - $h}] [lindex $b2 2] [expr {$P(nb_cross) + $h}]
    return [dict create g1 $s1 g2 $s2 cn3 $m nb1 $b1 nb2 $b2]
}

# Paints the gates of the well's columns and M_cn2 with their bars (CP on
# the left of M_cp's column; PB and CN on the right edge, CN joined to
# M_cn3's bar) and the lvt marks; C is the columns dict, ST the stacks dict.
# Returns the bars as a dict: CP, PB, CN.
proc opamp_a3_bias::gates {c st} {
    global P
    set p [array get P]
    set x [xs]
    set f [lmap g {cp2 cp3} { a3draw::finger $p left [dict get $x pcP] {*}[dict get $c cp dx] {*}[dict get $c cp $g] }]
    dict set out CP [a3draw::bar $f]
    set f [lmap g {cn1 pb2} { a3draw::finger $p right [dict get $x pcR] {*}[dict get $c pb dx] {*}[dict get $c pb $g] }]
    dict set out PB [a3draw::bar $f]
    set f [a3draw::finger $p right [dict get $x pcR] {*}[dict get $c cn2 dx] {*}[dict get $c cn2 cn2]]
    dict set out CN [a3draw::bar [concat [dict get $st cn3 pads] [list $f]]]
    foreach {col g} {cp cp2 cp cp3 pb cn1 pb pb2} {
        lassign [dict get $c $col dx] d0 d1
        leafdraw::rect pfetlvt $d0 [lindex [dict get $c $col $g] 0] $d1 [lindex [dict get $c $col $g] 1]
    }
    return $out
}

# Paints the wiring and labels the ports NB, PB, CN, CP: li (M_cn3's ends to
# the p+ tap column and to M_cn2, the well's VDD rows to the n+ tap column),
# met1 (M_nb's drain to its NB bar; M_pb1's and M_cp1's drains up into the
# channel and on to the PB and CP bars; CN from M_cn2's drain to M_cn1's and
# the CN bar). C is the columns dict, ST the stacks dict, B the bars dict.
# Returns the VDD rail's bottom y (um).
proc opamp_a3_bias::wiring {c st b} {
    global P
    set x [xs]
    set g $P(m1_gap)
    set e $leafdraw::m1_end_um
    # li
    set k [dict get $st cn3 k]
    set cols [dict get $st cn3 cols]
    lassign [dict get [lindex $k 0] t] - r0 - r1
    leafdraw::rect locali [lindex [dict get $x ptap2] 1] $r0 [lindex $cols 0 0] $r1
    leafdraw::twocol_li_up [lindex $cols 3] [dict get $c cn2 dx] [dict get [lindex $k 3] t] [dict get $c cn2 SCN]
    lassign [dict get $x ntapP] n0 n1
    lassign [dict get $c cp VDD] - r0 - r1
    leafdraw::rect locali $n1 $r0 [lindex [dict get $c cp dx] 0] $r1
    lassign [dict get $c pb VDD] - r0 - r1
    leafdraw::rect locali $n1 $r0 [lindex [dict get $c pb dx] 0] $r1
    # NB: M_nb's drain row to the left bar
    set nb1 [dict get $st nb1]
    set d [a3draw::m1_row [lindex [dict get $st g1 d] 0] [lindex [dict get $st g1 cols] 2 0] [lindex [dict get $st g1 cols] 2 1]]
    leafdraw::rect metal1 [lindex $nb1 0] [lindex $d 1] [lindex $d 2] [lindex $d 3]
    set nb1 [lreplace $nb1 3 3 [lindex $d 3]]
    leafdraw::rect metal1 {*}$nb1
    # CP: M_cp1's drain (stack 2) up into the channel and right to the CP bar
    set cols2 [dict get $st g2 cols]
    set x2b [expr {[lindex [dict get $st nb2] 0] - $g}]
    set dcp [a3draw::m1_row [lindex [dict get $st g2 d] 1] [lindex $cols2 5 0] $x2b]
    set cpy0 [expr {[lindex $dcp 3] + $g}]
    set cpy1 [expr {$cpy0 + $P(gate_pad) - 0.11}]
    leafdraw::rect metal1 [lindex $dcp 0] [lindex $dcp 1] $x2b $cpy1
    leafdraw::rect metal1 [lindex $dcp 0] $cpy0 [lindex [dict get $b CP] 2] $cpy1
    set cpbar [dict get $b CP]
    set m [a3draw::m1_row [dict get $c cp CP] [lindex $cpbar 0] [lindex [dict get $c cp dx] 1]]
    set cpbar [lreplace $cpbar 1 1 [lindex $m 1]]
    leafdraw::rect metal1 {*}$cpbar
    # PB: M_pb1's drain (stack 1) up into the channel above the CP bar, right to the PB bar
    set pbbar [dict get $b PB]
    set dpb [a3draw::m1_row [lindex [dict get $st g2 d] 0] {*}[lindex $cols2 2]]
    set pby0 [expr {max([lindex $cpbar 3], $cpy1) + $g}]
    set pby1 [expr {$pby0 + $P(gate_pad) - 0.11}]
    leafdraw::rect metal1 [lindex $dpb 0] [lindex $dpb 1] [lindex $dpb 2] $pby1
    leafdraw::rect metal1 [lindex $dpb 0] $pby0 [lindex $pbbar 2] $pby1
    leafdraw::rect metal1 [lindex $pbbar 0] [lindex $pbbar 1] [lindex $pbbar 2] $pby1
    a3draw::m1_row [dict get $c pb PB] [lindex [dict get $c pb dx] 0] [lindex $pbbar 2]
    # CN: M_cn2's drain row to the CN bar and up to M_cn1's drain row
    set cnbar [dict get $b CN]
    set lim [expr {[lindex $pbbar 0] - $g}]
    set r2 [a3draw::m1_row [dict get $c cn2 CN] [lindex [dict get $c cn2 dx] 0] [lindex $cnbar 2]]
    leafdraw::rect metal1 [lindex $cnbar 0] [lindex $cnbar 1] [lindex $cnbar 2] [lindex $r2 3]
    set r1 [a3draw::m1_row [dict get $c pb CN] [lindex [dict get $c pb dx] 0] $lim]
    leafdraw::rect metal1 [lindex $r1 0] [lindex $r2 1] $lim [lindex $r1 3]
    # ports
    leafdraw::label_port NB 1 {*}$nb1
    leafdraw::label_port PB 2 {*}[lreplace $pbbar 3 3 $pby1]
    leafdraw::label_port CN 3 {*}[lreplace $cnbar 3 3 [lindex $r2 3]]
    leafdraw::label_port CP 4 {*}$cpbar
    set ptop [expr {[dict get [ys] p] + 2 * $P(sd_end) + $P(l_cp2) + $P(bare) + $P(l_cp3)}]
    return [expr {max($ptop + $P(tap_diff), $pby1 + $g + 0.02)}]
}

# Draws the leaf into a fresh cell, saves it as DIR/opamp_a3_bias.mag and
# prints its size, gate area and pads; returns nothing.
proc opamp_a3_bias::write {dir} {
    leafdraw::fresh_cell opamp_a3_bias
    set st [stacks]
    set c [columns]
    set b [gates $c $st]
    set v0 [wiring $c $st $b]
    set v0 [expr {ceil($v0 * 200.0 - 1e-6) / 200.0}]
    set h [rails [dict get $st g1 top] $v0]
    set w [dict get [xs] width]
    leafdraw::abutment_box 0 0 $w $h
    select top cell
    set mag [file join $dir opamp_a3_bias.mag]
    save $mag
    set ga [gate_area]
    puts [format "opamp_a3_bias: %.3f x %.3f um = %.1f um2; gate area %.1f um2, %.1f %%" $w $h [expr {$w * $h}] $ga [expr {100.0 * $ga / ($w * $h)}]]
    a3draw::report_pads opamp_a3_bias $mag
}

opamp_a3_bias::write [file dirname [info script]]
quit -noprompt
