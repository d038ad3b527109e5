# Generator of the probe leaf proto_half_p (offset redesign, repair of step
# 3): the ports and nets of leaf/opamp_half_p with matched devices of the
# sizes the offset lines ask for, drawn from layers with the two-column
# helpers of leaf/draw.tcl (slots of their own widths, fingered devices,
# series stacks). Not a signed-off leaf: it proves the helpers.
#   left slot (12 um):  VSS | M_botL1 | M_botL2 | F     (n+, W 1), then in
#                       an n-well of its own (the S-well, tied to S by an
#                       n+ tap) S | M_in1 | F | M_in2 | S  (p+, W 12), then
#                       in the VDD well  S | M_tail | VDD  (p+ lvt, W 2)
#   right slot (6 um):  VSS | M_botR1 | M_botR2 | F     (n+, W 1),
#                       F | M_nc | X                    (n+, W 2), then in
#                       the VDD well  X | M_pc | H      (p+ lvt, W 2) and
#                       H | M_ld | VDD                  (p+, W 6)
# Each bottom stack's two L 18 um gates have their contacts on their slot's
# outer edge, joined by a met1 bar there; a met1 crossbar at the NB track
# joins the two bars (NB). M_in's two fingers share the F row and are
# joined by a bar the same way (G). A p+ tap column between the two bottom
# stacks, on the VSS rail, keeps every n+ diffusion within 15 um of a
# substrate tap (LU.2). li joins F (n+ F rows across the slots
# and up to M_nc's F row), S (M_in's top S row over the S-well tap up to
# M_tail's S row), X and H (right slot); met1 straps join M_in's S rows (the
# S pad) and its F row down to the left n+ F row.
# M_in pfet_01v8 W 12 L 6 x 2 fingers; M_tail pfet_01v8_lvt W 2 L 2; M_bot
# nfet_01v8 W 1, two L 18 gates in series, two stacks in parallel; M_nc
# nfet_01v8 W 2 L 2; M_pc pfet_01v8_lvt W 2 L 2; M_ld pfet_01v8 W 6 L 8.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc benches/probes/offset_redesign/layout/proto_half_p.tcl
# Writes build/proto/proto_half_p.mag.

# Pitch table (um). Rule names as in the kit's DRC decks; rows without a
# comment below are as in leaf/opamp_half_p.tcl, with the same reasons.
array set P {
    w_L         12.00
    w_R         6.00
    w_nL        1.00
    w_nR        1.00
    w_nRc       2.00
    w_pL        2.00
    w_pRc       2.00
    l_in        6.00
    n_in        2
    l_tail      2.00
    l_bot       18.00
    n_bot       2
    l_nc        2.00
    l_pc        2.00
    l_ld        8.00
    bare        0.30
    diff_gap    0.27
    mtap        0.50
    li_gap      0.17
    tap         0.50
    tap_diff    0.27
    sd_end      0.285
    sd_mid      0.30
    ndiff_well  0.34
    well_diff   0.18
    well_tap    0.18
    well_gap    1.27
    well_edge   0.635
    stap_in     0.15
    pc_edge     0.255
    pc_diff     0.235
    col_gap     0.50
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
    pad_grow    1.00
    track_pitch 0.45
    t_NB        19.00
    t_CN        39.40
    t_G1        44.00
    t_G2        44.50
    t_S         45.00
    t_X1        46.00
    t_X2        46.50
    t_CP        55.00
    t_XM        59.00
    t_TG        63.50
}
# w_L, w_R   : the slots' widths: M_in's fingers (W 12) and M_ld (W 6)
# w_COLUMN   : a column narrower than its slot, against the slot's outer edge
# l_*, n_*   : gate lengths and the number of fingers (M_in) or gates in
#              series (M_bot); the kit bins no MOSFET longer than L 20
# bare       : the diffusion between two series gates, no contact: poly to
#              poly >= 0.21 (poly.2), 0.30 drawn
# diff_gap   : two diffusion columns of one kind in one slot, >= 0.27
#              (difftap.3)
# mtap       : width of the p+ tap column between the bottom stacks: one
#              0.17 cut with 0.165 on each side, as the rails
# li_gap     : li to li, >= 0.17 (li.3): the tap column's top below the li
#              that joins the n+ F rows across the slots
# t_*        : track centres, each inside its port's pad (the generator
#              prints the pads); NB anywhere on the 36 um bar

source [file join [file dirname [info script]] .. .. .. .. leaf draw.tcl]

namespace eval proto_half_p {}

# Returns the leaf's x positions (um) as a dict (leafdraw::twocol_xs): pcL,
# pcR, dL, dR, padL, padR, width; the left slot pc_edge and its contact or
# the S-well's well_edge from the left edge, whichever is further in.
proc proto_half_p::xs {} {
    global P
    set cut $leafdraw::cut_um
    set dL0 [expr {max($P(pc_edge) + $cut + $P(pc_diff), $P(well_edge) + $P(well_diff))}]
    set pcL [expr {$dL0 - $P(pc_diff) - $cut}]
    set gap [expr {max($P(col_gap), $P(well_diff) + $P(ndiff_well))}]
    return [leafdraw::twocol_xs [array get P] $pcL $dL0 $gap]
}

# Returns the items of the seven diffusion columns for leafdraw::column, as
# a dict nL, nR, nRc (n+), sL (M_in in the S-well), pL, pRc, pR (p+ in the
# VDD well), bottom to top.
proc proto_half_p::stacks {} {
    global P
    set bot [leafdraw::series bot $P(n_bot) $P(l_bot) $P(bare)]
    set nbot [concat [list [list row VSS $P(sd_end)]] $bot [list [list row F $P(sd_mid)]]]
    return [dict create nL $nbot nR $nbot \
        nRc [list [list row F $P(sd_end)] [list gate nc $P(l_nc)] [list row X $P(sd_end)]] \
        sL [leafdraw::fingers in $P(n_in) $P(l_in) S F $P(sd_end) $P(sd_mid)] \
        pL [list [list row S $P(sd_end)] [list gate tail $P(l_tail)] [list row VDD $P(sd_end)]] \
        pRc [list [list row X $P(sd_end)] [list gate pc $P(l_pc)] [list row H $P(sd_end)]] \
        pR [list [list row H $P(sd_end)] [list gate ld $P(l_ld)] [list row VDD $P(sd_end)]]]
}

# Returns the leaf's y positions (um) as a dict: the bottom of each column,
# swell ({y0 y1} of the S-well), stap ({y0 y1} of its n+ tap), vwell (VDD
# well bottom), ntap (VDD rail span), height.
proc proto_half_p::ys {} {
    global P
    set st [stacks]
    set h [dict map {k v} $st { leafdraw::stack_h $v }]
    set n0 [expr {$P(tap) + $P(tap_diff)}]
    set nc0 [expr {$n0 + [dict get $h nR] + $P(diff_gap)}]
    set w0 [expr {$n0 + [dict get $h nL] + $P(ndiff_well)}]
    set s0 [expr {$w0 + $P(well_diff)}]
    set t0 [expr {$s0 + [dict get $h sL] + $P(tap_diff)}]
    set t1 [expr {$t0 + $P(tap)}]
    set vw [expr {max($t1 + $P(well_tap) + $P(well_gap), $nc0 + [dict get $h nRc] + $P(ndiff_well))}]
    set pc0 [expr {$vw + $P(well_diff)}]
    set pR0 [expr {$pc0 + [dict get $h pRc] + $P(diff_gap)}]
    set ptop [expr {$pR0 + [dict get $h pR]}]
    set v0 [expr {$ptop + $P(tap_diff)}]
    set v1 [expr {$v0 + $P(tap)}]
    return [dict create nL $n0 nR $n0 nRc $nc0 sL $s0 pL [expr {$ptop - [dict get $h pL]}] \
        pRc $pc0 pR $pR0 swell [list $w0 [expr {$t1 + $P(well_tap)}]] stap [list $t0 $t1] \
        vwell $vw ntap [list $v0 $v1] height [expr {$v1 + $P(well_tap)}]]
}

# Paints the VSS rail (p+ tap) with the p+ tap column (mid_tap), the VDD
# well with the VDD rail (n+ tap), the S-well round M_in with its n+ tap
# under li, and li from every VSS and VDD row to its rail; C is the columns
# dict (leafdraw::twocol_columns). Returns nothing.
proc proto_half_p::rails {c} {
    global P
    set x [xs]
    set y [ys]
    lassign [dict get $y swell] w0 w1
    lassign [dict get $y stap] t0 t1
    lassign [dict get $c sL dx] d0 d1
    leafdraw::twocol_rails [array get P] $x $y [dict get $y vwell]
    leafdraw::rect nwell [expr {$d0 - $P(well_diff)}] $w0 [expr {$d1 + $P(well_diff)}] $w1
    set tx1 [expr {$d1 - $P(stap_in)}]
    leafdraw::rect nsubdiff $d0 $t0 $tx1 $t1
    leafdraw::rect locali $d0 $t0 $tx1 $t1
    leafdraw::rect nsubdiffcont {*}[leafdraw::cut_strip $d0 $t0 $tx1 $t1 $P(ntap_cut_in)]
    leafdraw::twocol_rail_li $x $y $c
    mid_tap $c
}

# Paints the p+ tap column (mtap wide, tap, li, one licon column) midway
# between the bottom stacks nL and nR, from the VSS rail up to li_gap below
# the n+ F rows' cuts; C is the columns dict. Returns nothing.
proc proto_half_p::mid_tap {c} {
    global P
    set xc [expr {([lindex [dict get $c nL dx] 1] + [lindex [dict get $c nR dx] 0]) / 2.0}]
    set xc [expr {round($xc * 200.0) / 200.0}]
    set x0 [expr {$xc - $P(mtap) / 2.0}]
    set x1 [expr {$xc + $P(mtap) / 2.0}]
    set top [expr {[lindex [dict get $c nL F] 1] - $P(li_gap)}]
    leafdraw::rect psubdiff $x0 0 $x1 $top
    leafdraw::rect locali $x0 0 $x1 $top
    leafdraw::rect psubdiffcont {*}[leafdraw::cut_strip $x0 $P(tap) $x1 $top $P(ntap_cut_in)]
}

# Paints the gates with their pads (NB on both edges, joined; G, TG on the
# left edge; CN, CP, XM on the right), the fingers of M_in and the series
# gates of each M_bot stack each joined by a bar, and marks M_tail and M_pc lvt; C is the columns dict.
# Rows: column, gates, contact side, slots under the poly, port, index,
# tracks (leafdraw::twocol_gates). Returns nothing.
proc proto_half_p::gates {c} {
    global P
    set bot [leafdraw::gate_names bot $P(n_bot)]
    set in [leafdraw::gate_names in $P(n_in)]
    leafdraw::twocol_gates [array get P] [xs] $c [list \
        {nL nR} $bot both {L R} NB 6 {NB} \
        sL  $in  left  L     G  1 {G1 G2} \
        pL  tail left  L     TG 5 {TG} \
        nRc nc   right R     CN 8 {CN} \
        pRc pc   right R     CP 7 {CP} \
        pR  ld   right R     XM 3 {XM} \
    ] {pL tail pRc pc}
}

# Paints the internal nets and the source/drain ports: li joins (F across
# the slots and up to M_nc, S from M_in's top S row over the S-well tap to
# M_tail, X and H up the right slot), pads (X on the right slot; S on the
# right lane of the left slot, over both of M_in's S rows) and the F strap
# (left lane, M_in's F row down to the left n+ F row); C is the columns
# dict (leafdraw::twocol_wiring). Returns nothing.
proc proto_half_p::wiring {c} {
    global P
    leafdraw::twocol_wiring [array get P] [xs] $c {
        LR nL  F  nR  F
        R  nR  F  nRc F
        L  sL  S1 pL  S
        R  nRc X  pRc X
        R  pRc H  pR  H
    } {
        X 2 {X1 X2} padR       {nRc X pRc X}
        S 4 {S}     {padL 1 2} {sL S0 sL S1}
    } {
        {padL 0 2} {nL F sL F0}
    }
}

# Prints the leaf's x and y positions (um; xs, ys); returns nothing.
proc proto_half_p::report {} {
    set x [xs]
    set y [ys]
    foreach {k v} [dict merge $x $y] { puts "proto_half_p: $k = [lmap u $v { format %.3f $u }]" }
}

# Returns the gate area (um2) of the columns COLS: each column's width
# times the lengths of its gates.
proc proto_half_p::gate_area {cols} {
    global P
    set a 0.0
    dict for {c items} [stacks] {
        if {$c ni $cols} { continue }
        lassign [leafdraw::twocol_span [array get P] [xs] $c] d0 d1
        foreach it $items {
            if {[lindex $it 0] eq "gate"} { set a [expr {$a + ($d1 - $d0) * [lindex $it 2]}] }
        }
    }
    return $a
}

# Prints each port's met1 pad and its via1 x (the pad's centre), read from
# the labels of the saved MAG (units of 0.005 um), in um; returns nothing.
proc proto_half_p::report_pads {mag} {
    set fh [open $mag]
    foreach line [split [read $fh] \n] {
        if {[lindex $line 0] ne "rlabel"} { continue }
        lassign [lmap v [lrange $line 2 5] { expr {$v / 200.0} }] x0 y0 x1 y1
        puts [format "proto_half_p: pad %-3s x %.3f to %.3f, y %.3f to %.3f, via1 x %.4g" \
            [lindex $line end] $x0 $x1 $y0 $y1 [expr {($x0 + $x1) / 2.0}]]
    }
    close $fh
}

set cols {nL nR nRc sL pL pRc pR}
proto_half_p::report
set out [file join [file dirname [info script]] .. .. .. .. build proto]
file mkdir $out
lassign [leafdraw::twocol_write proto_half_p [array get P] $cols $out] w h
proto_half_p::report_pads [file join $out proto_half_p.mag]
set ga [proto_half_p::gate_area $cols]
puts [format "proto_half_p: gate area %.1f um2 of %.1f um2 (abutment box), %.1f %%" $ga [expr {$w * $h}] [expr {100.0 * $ga / ($w * $h)}]]
quit -noprompt
