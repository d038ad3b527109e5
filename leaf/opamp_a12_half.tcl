# Generator of leaf opamp_a12_half: one side of the NMOS-input folded-cascode
# first stage of the a12 redesign for offset (benches/probes/offset_redesign/
# a12/chip_a/opamp_half_n.spice, port PB renamed FB), drawn from layers.
# Bottom up:
#   VSS rail (p+ tap)
#   sink: M_sk, five nfet_01v8 W 1.2 L 20 in series, as five n+ strips with
#         the channel along x under one poly sheet (XM), joined end to end by
#         li (serpentine): VSS | KT1 | KT2 | KT3 | KT4 | K; the sheet's
#         contact row above the strips (XM pad)
#   mid band: M_tail (left, W 2 L 2: VSS | TG | S) and M_nc (right, W 2 L 2:
#         K | CN | X), channel along y, poly contacts on the leaf's side edges
#         (TG, CN pads); between them a p+ tap strip (LU.2 for M_in)
#   M_in: nfet_01v8 W 100 L 2.4 as five fingers of W 20 sharing rows
#         S F S F S F, poly contacts on the left edge joined by a met1 bar (G)
#   n-well: the fold source M_top, four pfet_01v8 W 1.5 L 17 in series, as
#         four p+ strips under one poly sheet (FB, contact row below the
#         strips): F | FT1 | FT2 | FT3 | VDD; right of its first strip M_pc
#         (pfet_01v8_lvt W 2 L 2, channel along x: F | CP | X)
#   VDD rail (n+ tap)
# li joins F (M_in's top row, the fold's first strip, M_pc's source), K and
# the series nodes; met1 lanes over M_in join the S rows (S pad), the F rows,
# and carry X from M_nc's drain up to M_pc's drain (X pad).
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/opamp_a12_half.tcl
# Writes leaf/opamp_a12_half.mag.

# Pitch table (um). Rule names as in the kit's DRC decks (Magic sky130A.tech
# and the KLayout deck). The t_* rows are the met2 track heights (centres)
# of the ports, from the leaf's bottom edge.
array set P {
    w_in        20.00
    n_in        5
    l_in        2.40
    w_sq        2.00
    l_sq        2.00
    w_sk        1.20
    l_sk        20.00
    n_sk        5
    w_top       1.50
    l_top       17.00
    n_top       4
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
    pc_edge     0.255
    pc_diff     0.235
    pc_ndiff    0.19
    pc_in       0.10
    pc_poly     0.05
    pc_end      0.08
    poly_head   0.08
    gate_ext    0.13
    poly_gap    0.21
    poly_diff   0.075
    li_gap      0.17
    ntap_in     0.32
    ntap_cut_in 0.165
    end_inset   0.25
    m1_gap      0.14
    gate_pad    0.40
    row_pad     0.40
    via_reach   0.16
    pad_grow    0.60
    track_pitch 0.45
    lane_S      {0.765 2.765}
    lane_F      {2.905 4.905}
    lane_X      {19.60 20.555}
    vss_strap   {0.80 1.40}
    pad_XM      {10.46 10.86}
    pad_FB      {0.225 1.60}
    t_XM        8.17
    t_TG        8.90
    t_CN        9.90
    t_G1        12.50
    t_G2        13.00
    t_S         15.00
    t_X1        21.50
    t_X2        22.00
    t_FB        25.005
    t_CP        27.645
}
# w_in, n_in, l_in : M_in, W 100 drawn as n_in fingers of w_in (along x), L 2.4
# w_sq, l_sq : M_tail, M_nc and M_pc, W 2 L 2
# w_sk, l_sk, n_sk : the sink stack, n_sk gates of W 1.2 L 20 in series (the
#              kit bins no MOSFET longer than L 20)
# w_top, l_top, n_top : the fold source, n_top gates of W 1.5 L 17 in series
# tap        : height of the VSS and VDD rails and of the mid p+ tap strip
#              (tap, li, met1 on the rails); one 0.17 cut row with 0.165 on
#              each side (licon.7 0.12, li.5 0.08, m1.5 0.06)
# tap_diff   : a tap to transistor diffusion, >= 0.27 (difftap.3)
# diff_gap   : diffusion to diffusion of one kind, >= 0.27 (difftap.3): the
#              strips of a stack, the mid band to the sink and to M_in
# sd_end     : source/drain contact at a diffusion's end: 0.06 (licon.5c) +
#              cut 0.17 + 0.055 to the gate (licon.11); >= 0.25 (poly.7)
# sd_mid     : source/drain row between two gates: 0.055 + 0.17 + 0.055 =
#              0.28 (licon.11), 0.30 drawn
# cut_end    : a strip's end contact cut from the diffusion's end (licon.5c)
# cut_in     : cuts inset from a diffusion's sides (li.5 0.08 over the cut
#              along the row, licon.5a 0.04)
# ndiff_well : n+ diffusion to n-well, >= 0.34 (difftap.9)
# well_diff  : n-well over p+ diffusion, >= 0.18 (difftap.8)
# well_tap   : n-well over the n+ tap, >= 0.18 (difftap.10); the well ends on
#              the leaf's top edge
# edge_diff  : a strip's diffusion to the side edges: its NSDM/PSDM (+0.125)
#              stays 0.275 in, so two abutted leaves keep 0.55 (nsdm.1, psdm.1
#              0.38)
# pc_edge    : poly contact column to the side edge; the NPC (contact + 0.10)
#              of two abutted leaves stays >= 0.27 apart (npc.2)
# pc_diff    : poly contact to diffusion, >= 0.235 (licon.9 + psdm.5a)
# pc_ndiff   : poly contact to n+ diffusion, >= 0.19 (licon.14): the fold's
#              contact row above M_in's top row
# pc_in      : poly contact inset from its gate's edges, >= 0.08 (licon.8a)
# pc_poly    : poly around a contact row across it, >= 0.05 (licon.8)
# pc_end     : poly and li past a contact row's ends, >= 0.08 (licon.8a, li.5)
# poly_head  : poly beyond a contact column, >= 0.08 (licon.8a)
# gate_ext   : poly past the diffusion, >= 0.13 (poly.8)
# poly_gap   : poly to poly, >= 0.21 (poly.2)
# poly_diff  : poly to unrelated diffusion, >= 0.075 (poly.4)
# li_gap     : li to li, >= 0.17 (li.3)
# ntap_in    : n+ tap inset from the side edges: n-well over it >= 0.18
#              (difftap.10) in a leaf alone, NSDM of two abutted >= 0.38
# ntap_cut_in: the n+ tap's cut row inset from the tap's ends (licon.7 0.12)
# end_inset  : rail cut rows stop this far from the side edges, so abutted
#              rails keep their cuts >= 0.19 apart (ct.2)
# m1_gap     : met1 to met1, >= 0.14 (m1.2)
# gate_pad   : width of a gate's met1 pad: a via1 (0.15 cut, via.1a) with
#              met1 0.055 around it (via.4a) and 0.085 on two adjacent sides
#              (via.5a), 0.32 across
# row_pad    : height of a lane's met1 at least
# via_reach  : met1 of a pad above and below a track's centre: half a via1
#              cut (0.075) + 0.085 (via.5a)
# pad_grow   : the most a pad may grow in y to reach its tracks
# track_pitch: least distance between two track centres: a met2 strap 0.26
#              high and 0.19 of space (m2.1, m2.2 0.14)
# lane_*     : x spans of the met1 lanes over M_in (S, F) and of X's lane;
#              X's lane ends m1_gap left of the CN pad
# vss_strap  : x span of the met1 strap from M_tail's source row down to the
#              VSS rail, m1_gap right of the TG pad
# pad_XM, pad_FB : x spans of the XM pad (on the sink's contact row) and of
#              the FB pad (on the fold's contact row, from the left edge's pad
#              column as PB's in opamp_half_n)
# t_*        : track centres. Row-wide ports S, TG, FB, CP, CN, XM one each;
#              G two (G1 for one side's halves, G2 for the other's) and X two

source [file join [file dirname [info script]] draw.tcl]

namespace eval opamp_a12_half {}

# Returns the leaf's x positions (um) as a dict: pcL, pcR (poly contact
# columns' left edges), d ({x0 x1} of M_in, M_tail left-aligned and M_nc
# right-aligned), sk and top ({x0 x1} of the sink's and the fold's strips),
# pc ({x0 x1} of M_pc), width.
proc opamp_a12_half::xs {} {
    global P
    set c $leafdraw::cut_um
    set d0 [expr {$P(pc_edge) + $c + $P(pc_diff)}]
    set d1 [expr {$d0 + $P(w_in)}]
    set pcR [expr {$d1 + $P(pc_diff)}]
    set sk1 [expr {$P(edge_diff) + 2 * $P(sd_end) + $P(l_sk)}]
    set top1 [expr {$P(edge_diff) + 2 * $P(sd_end) + $P(l_top)}]
    set pc0 [expr {$top1 + $P(diff_gap)}]
    return [dict create pcL $P(pc_edge) pcR $pcR d [list $d0 $d1] \
        sk [list $P(edge_diff) $sk1] top [list $P(edge_diff) $top1] \
        pc [list $pc0 [expr {$pc0 + 2 * $P(sd_end) + $P(l_sq)}]] \
        width [expr {$pcR + $c + $P(pc_edge)}]]
}

# Returns the leaf's y positions (um) as a dict: sk (bottom of the sink's
# strips), mid (bottom of M_tail and M_nc), in (bottom of M_in), well (n-well
# bottom), top (bottom of the fold's strips and M_pc), ntap {y0 y1}, height.
proc opamp_a12_half::ys {} {
    global P
    set c $leafdraw::cut_um
    set sk [expr {$P(tap) + $P(tap_diff)}]
    set mid [expr {$sk + [stack_h $P(n_sk) $P(w_sk)] + $P(diff_gap)}]
    set in [expr {$mid + 2 * $P(sd_end) + $P(l_sq) + $P(diff_gap)}]
    set intop [expr {$in + [leafdraw::stack_h [in_items]]}]
    set top [expr {$intop + max($P(ndiff_well) + $P(well_diff), $P(pc_ndiff) + $c + $P(pc_diff))}]
    set v0 [expr {$top + [stack_h $P(n_top) $P(w_top)] + $P(tap_diff)}]
    set v1 [expr {$v0 + $P(tap)}]
    return [dict create sk $sk mid $mid in $in well [expr {$top - $P(well_diff)}] top $top \
        ntap [list $v0 $v1] height [expr {$v1 + $P(well_tap)}]]
}

# Returns the height (um) of a stack of N strips W high, diff_gap apart.
proc opamp_a12_half::stack_h {n w} {
    global P
    return [expr {$n * $w + ($n - 1) * $P(diff_gap)}]
}

# Returns M_in's column items (leafdraw::column): n_in fingers, rows S0 F0 S1
# ... from the bottom.
proc opamp_a12_half::in_items {} {
    global P
    return [leafdraw::fingers in $P(n_in) $P(l_in) S F $P(sd_end) $P(sd_mid)]
}

# Returns the column items (leafdraw::column) of a W 2 L 2 device with its
# channel along y: row SRC, gate g, row DRN, from the bottom.
proc opamp_a12_half::sq_items {src drn} {
    global P
    return [list [list row $src $P(sd_end)] [list gate g $P(l_sq)] [list row $drn $P(sd_end)]]
}

# Paints a stack of N strips of LAYER (channel along x) from X0, Y0 (um): each
# W high, sd_end + L + sd_end long, diff_gap apart, with a CONT contact column
# at both ends (cut cut_end from the end, li over the strip's height) and one
# poly sheet over all the gates, gate_ext past the outer strips. Returns a
# dict: L1, R1, ... LN, RN (cut columns {x0 y0 x1 y1}), sheet {x0 y0 x1 y1}.
proc opamp_a12_half::strips {layer cont x0 y0 w l n} {
    global P
    set c $leafdraw::cut_um
    set x1 [expr {$x0 + 2 * $P(sd_end) + $l}]
    for {set i 1} {$i <= $n} {incr i} {
        set sy0 [expr {$y0 + ($i - 1) * ($w + $P(diff_gap))}]
        set sy1 [expr {$sy0 + $w}]
        leafdraw::rect $layer $x0 $sy0 $x1 $sy1
        foreach side {L R} cx [list [expr {$x0 + $P(cut_end)}] [expr {$x1 - $P(cut_end) - $c}]] {
            leafdraw::rect locali $cx $sy0 [expr {$cx + $c}] $sy1
            set cut [list $cx [expr {$sy0 + $P(cut_in)}] [expr {$cx + $c}] [expr {$sy1 - $P(cut_in)}]]
            leafdraw::rect $cont {*}$cut
            dict set out $side$i $cut
        }
    }
    set sheet [list [expr {$x0 + $P(sd_end)}] [expr {$y0 - $P(gate_ext)}] \
                    [expr {$x1 - $P(sd_end)}] [expr {$sy1 + $P(gate_ext)}]]
    leafdraw::rect polysilicon {*}$sheet
    dict set out sheet $sheet
    return $out
}

# Paints li joining the strips of stack S (strips) in series, strip i to
# strip i+1 at the FIRST side (L or R) for i = 1, then alternating; returns
# nothing.
proc opamp_a12_half::serpentine {s n first} {
    set side $first
    for {set i 1} {$i < $n} {incr i} {
        lassign [dict get $s $side$i] x0 y0 x1 -
        set y1 [lindex [dict get $s $side[expr {$i + 1}]] 3]
        leafdraw::rect locali $x0 $y0 $x1 $y1
        set side [expr {$side eq "L" ? "R" : "L"}]
    }
}

# Paints a poly contact row with li over it: cut x0..x1, y0..y0+cut (um),
# poly pc_poly around it across and pc_end past its ends, joined to the poly
# SHEET {x0 y0 x1 y1} by poly; returns the cut {x0 y0 x1 y1}.
proc opamp_a12_half::contact_row {x0 x1 y0 sheet} {
    global P
    set y1 [expr {$y0 + $leafdraw::cut_um}]
    set py0 [expr {min($y0 - $P(pc_poly), [lindex $sheet 3])}]
    set py1 [expr {max($y1 + $P(pc_poly), [lindex $sheet 1])}]
    leafdraw::rect polysilicon [expr {$x0 - $P(pc_end)}] $py0 [expr {$x1 + $P(pc_end)}] $py1
    leafdraw::rect polycont $x0 $y0 $x1 $y1
    leafdraw::rect locali [expr {$x0 - $P(pc_end)}] $y0 [expr {$x1 + $P(pc_end)}] $y1
    return [list $x0 $y0 $x1 $y1]
}

# Paints an mcon strip over the cut CUT {x0 y0 x1 y1} (um), within x0..x1
# less m1_end_um at each end, and the port pad {x0 y0 x1 y1} over it, grown
# to the port's TRACKS (names of t_* rows) and labelled NAME (port INDEX);
# returns the pad.
proc opamp_a12_half::cut_pad {name index cut x0 x1 tracks} {
    global P
    set e $leafdraw::m1_end_um
    set s $leafdraw::m1_side_um
    lassign $cut cx0 cy0 cx1 cy1
    leafdraw::rect viali [expr {max($x0 + $e, $cx0)}] $cy0 [expr {min($x1 - $e, $cx1)}] $cy1
    set pad [list $x0 [expr {$cy0 - $s}] $x1 [expr {$cy1 + $s}]]
    leafdraw::rect metal1 {*}$pad
    return [leafdraw::port_pad [array get P] $name $index $pad $tracks]
}

# Paints the rails: VSS (p+ tap, port 10) on the bottom edge, the n-well from
# its bottom to the top edge and VDD (n+ tap, port 9); returns nothing.
proc opamp_a12_half::rails {} {
    global P
    set wid [dict get [xs] width]
    set y [ys]
    lassign [dict get $y ntap] v0 v1
    leafdraw::tap_bar psubdiff psubdiffcont 0 0 $wid $P(tap) $P(end_inset)
    leafdraw::label_port VSS 10 0 0 $wid $P(tap)
    leafdraw::rect nwell 0 [dict get $y well] $wid [dict get $y height]
    leafdraw::ntap_rail $wid $v0 $v1 $P(ntap_in) $P(ntap_cut_in) $P(end_inset)
    leafdraw::label_port VDD 9 0 $v0 $wid $v1
}

# Draws the sink: the five strips in series (VSS on the first strip's left
# end, li down to the rail; K on the last one's right end), the contact row
# above them between M_tail's and M_nc's gates and the XM pad on it. Returns
# the strips dict (strips), with key K (the last strip's right cut).
proc opamp_a12_half::sink {} {
    global P
    set x [xs]
    set y [ys]
    set s [strips ndiffusion ndcontact [lindex [dict get $x sk] 0] [dict get $y sk] $P(w_sk) $P(l_sk) $P(n_sk)]
    serpentine $s $P(n_sk) R
    lassign [dict get $s L1] cx0 - cx1 cy1
    leafdraw::rect locali $cx0 0 $cx1 $cy1
    dict set s K [dict get $s R$P(n_sk)]
    # contact row: poly_gap clear of the gate poly of M_tail and of M_nc
    lassign [dict get $x d] d0 d1
    set g0 [expr {$d0 + $P(w_sq) + $P(gate_ext) + $P(poly_gap) + $P(pc_end)}]
    set g1 [expr {$d1 - $P(w_sq) - $P(gate_ext) - $P(poly_gap) - $P(pc_end)}]
    set row [contact_row $g0 $g1 [expr {[lindex [dict get $s sheet] 3] - $P(gate_ext) + $P(pc_diff)}] [dict get $s sheet]]
    cut_pad XM 3 $row {*}$P(pad_XM) {XM}
    return $s
}

# Draws the mid band: M_tail (left) and M_nc (right) with their gates (TG,
# CN pads on the side edges), the p+ tap strip between them, the met1 strap
# from M_tail's source row to the VSS rail, and K in li from the sink's last
# strip to M_nc's source row; SK is the sink's strips dict. Returns the
# columns as a dict: tail, nc (leafdraw::column results, with dx).
proc opamp_a12_half::mid {sk} {
    global P
    set x [xs]
    set y0 [dict get [ys] mid]
    lassign [dict get $x d] d0 d1
    set pL [dict get $x pcL]
    set pR [dict get $x pcR]
    set c $leafdraw::cut_um
    foreach {name dx items pc side port index} [list \
        tail [list $d0 [expr {$d0 + $P(w_sq)}]] [sq_items VSS S] $pL left TG 5 \
        nc [list [expr {$d1 - $P(w_sq)}] $d1] [sq_items K X] $pR right CN 8] {
        set col [leafdraw::column ndiffusion ndcontact {*}$dx $y0 $items $P(cut_in)]
        dict set col dx $dx
        lassign [dict get $col g] gy0 gy1
        set px0 [expr {$side eq "left" ? $pc - $P(poly_head) : [lindex $dx 0] - $P(gate_ext)}]
        set px1 [expr {$side eq "left" ? [lindex $dx 1] + $P(gate_ext) : $pc + $c + $P(poly_head)}]
        set mc [leafdraw::gate_poly $px0 $px1 $gy0 $gy1 $pc $P(pc_in)]
        set pad [leafdraw::gate_pad_side $mc $P(gate_pad) $side]
        leafdraw::port_pad [array get P] $port $index $pad [list $port]
        dict set out $name $col
    }
    # p+ tap strip between the two, level with their top
    set ty1 [expr {$y0 + 2 * $P(sd_end) + $P(l_sq)}]
    set tx0 [expr {$d0 + $P(w_sq) + $P(tap_diff)}]
    set tx1 [expr {$d1 - $P(w_sq) - $P(tap_diff)}]
    leafdraw::rect psubdiff $tx0 [expr {$ty1 - $P(tap)}] $tx1 $ty1
    leafdraw::rect locali $tx0 [expr {$ty1 - $P(tap)}] $tx1 $ty1
    leafdraw::rect psubdiffcont {*}[leafdraw::cut_strip $tx0 [expr {$ty1 - $P(tap)}] $tx1 $ty1 $P(ntap_cut_in)]
    # VSS strap: M_tail's source row down to the rail
    set vss [dict get $out tail VSS]
    lassign $P(vss_strap) sx0 sx1
    leafdraw::mcon_strip $vss $sx0 $sx1
    leafdraw::rect metal1 $sx0 0 $sx1 [expr {[lindex $vss 3] + $leafdraw::m1_end_um}]
    # K: the sink's last right cut over to M_nc's source row
    lassign [dict get $sk K] kx0 ky0 kx1 ky1
    set k [dict get $out nc K]
    set lx0 [expr {[lindex $k 2] - $c}]
    set ly1 [expr {$ky1 + $P(cut_in)}]
    leafdraw::rect locali $lx0 [expr {$ly1 - $c}] $kx1 $ly1
    leafdraw::rect locali $lx0 [expr {$ly1 - $c}] [lindex $k 2] [lindex $k 3]
    return $out
}

# Draws M_in: the fingered column, its gates with the G bar on the left edge,
# li from M_tail's S row up to M_in's first S row, and the S and F lanes;
# MID is the mid band's columns dict. Returns M_in's column dict.
proc opamp_a12_half::pair {mid} {
    global P
    set x [xs]
    set dx [dict get $x d]
    set col [leafdraw::column ndiffusion ndcontact {*}$dx [dict get [ys] in] [in_items] $P(cut_in)]
    set pL [dict get $x pcL]
    set pads {}
    foreach g [leafdraw::gate_names in $P(n_in)] {
        lassign [dict get $col $g] gy0 gy1
        set mc [leafdraw::gate_poly [expr {$pL - $P(poly_head)}] [expr {[lindex $dx 1] + $P(gate_ext)}] $gy0 $gy1 $pL $P(pc_in)]
        lappend pads [leafdraw::gate_pad_side $mc $P(gate_pad) left]
    }
    set bar [list [lindex $pads 0 0] [lindex $pads 0 1] [lindex $pads end 2] [lindex $pads end 3]]
    leafdraw::rect metal1 {*}$bar
    leafdraw::port_pad [array get P] G 1 $bar {G1 G2}
    # S: M_tail's drain row up to M_in's first S row (li)
    set tail [dict get $mid tail]
    leafdraw::twocol_li_up [dict get $tail dx] $dx [dict get $tail S] [dict get $col S0]
    set srows {}
    for {set i 0} {$i <= $P(n_in) / 2} {incr i} { lappend srows [dict get $col S$i] }
    set frows {}
    for {set i 0} {$i <= ($P(n_in) - 1) / 2} {incr i} { lappend frows [dict get $col F$i] }
    set dxs [lrepeat [llength $srows] $dx]
    leafdraw::row_pad [array get P] $srows $dxs {*}$P(lane_S) S 4 {S}
    leafdraw::row_strap [array get P] $frows [lrepeat [llength $frows] $dx] {*}$P(lane_F)
    return $col
}

# Draws the n-well part: the fold's four strips in series (F on the first
# strip's right end, VDD on the last one's right end, li up to the rail),
# their contact row below them with the FB pad, M_pc right of the first
# strip with its contact row above it (CP pad), F in li from M_in's top row
# to the fold and M_pc, and X's lane from M_nc's drain row up to M_pc's
# drain; IN and MID are M_in's and the mid band's column dicts. Returns
# nothing.
proc opamp_a12_half::fold {in mid} {
    global P
    set x [xs]
    set y [ys]
    set c $leafdraw::cut_um
    set t0 [dict get $y top]
    set s [strips pdiffusion pdcontact [lindex [dict get $x top] 0] $t0 $P(w_top) $P(l_top) $P(n_top)]
    serpentine $s $P(n_top) L
    set n $P(n_top)
    lassign [dict get $s R$n] vx0 - vx1 -
    leafdraw::rect locali $vx0 [lindex [dict get $s R$n] 1] $vx1 [lindex [dict get $y ntap] 1]
    # contact row below the strips, li_gap clear of F's li
    lassign [dict get $s sheet] sx0 - sx1 -
    set fx0 [lindex [dict get $s R1] 0]
    set row [contact_row [expr {$sx0 + $P(pc_in)}] [expr {$fx0 - $P(li_gap) - $P(pc_end)}] \
        [expr {$t0 - $P(pc_diff) - $c}] [dict get $s sheet]]
    cut_pad FB 6 $row [lindex $P(pad_FB) 0] [lindex $P(pad_FB) 1] {FB}
    # M_pc: F | CP | X along x, W 2, its contact row above it
    lassign [dict get $x pc] p0 p1
    set q1 [expr {$t0 + $P(w_sq)}]
    leafdraw::rect pdiffusion $p0 $t0 $p1 $q1
    set g0 [expr {$p0 + $P(sd_end)}]
    set g1 [expr {$g0 + $P(l_sq)}]
    leafdraw::rect polysilicon $g0 [expr {$t0 - $P(gate_ext)}] $g1 [expr {$q1 + $P(gate_ext)}]
    leafdraw::rect pfetlvt $g0 $t0 $g1 $q1
    set cps [list $g0 [expr {$t0 - $P(gate_ext)}] $g1 [expr {$q1 + $P(gate_ext)}]]
    set cp [contact_row [expr {$g0 + $P(pc_in)}] [expr {$g1 - $P(pc_in)}] [expr {$q1 + $P(pc_diff)}] $cps]
    cut_pad CP 7 $cp [expr {$g0 + $P(pc_in) - $leafdraw::m1_end_um}] [expr {$g1 - $P(pc_in) + $leafdraw::m1_end_um}] {CP}
    foreach cx [list [expr {$p0 + $P(cut_end)}] [expr {$p1 - $P(cut_end) - $c}]] {
        leafdraw::rect locali $cx $t0 [expr {$cx + $c}] $q1
        leafdraw::rect pdcontact $cx [expr {$t0 + $P(cut_in)}] [expr {$cx + $c}] [expr {$q1 - $P(cut_in)}]
    }
    # F: M_in's top row, the fold's first right cut and M_pc's source (li)
    set ftop [dict get $in F[expr {$P(n_in) / 2}]]
    leafdraw::rect locali $fx0 [lindex $ftop 1] [expr {$p0 + $P(cut_end) + $c}] [lindex [dict get $s R1] 3]
    # X: M_nc's drain row up the lane to M_pc's drain cut
    set xc [expr {$p1 - $P(cut_end) - $c}]
    set xcut [list $xc [expr {$t0 + $P(cut_in)}] [expr {$xc + $c}] [expr {$q1 - $P(cut_in)}]]
    leafdraw::rect viali {*}$xcut
    set e $leafdraw::m1_end_um
    set xs1 [expr {$xc + $c + $leafdraw::m1_side_um}]
    leafdraw::rect metal1 [lindex $P(lane_X) 0] [expr {[lindex $xcut 1] - $e}] $xs1 [expr {[lindex $xcut 3] + $e}]
    set nc [dict get $mid nc]
    set lane [leafdraw::row_strap [array get P] [list [dict get $nc X]] [list [dict get $nc dx]] {*}$P(lane_X)]
    set pad [list [lindex $lane 0] [lindex $lane 1] [lindex $lane 2] [expr {[lindex $xcut 3] + $e}]]
    leafdraw::rect metal1 {*}$pad
    leafdraw::port_pad [array get P] X 2 $pad {X1 X2}
}

# Returns the gate area (um2) of the leaf from the pitch table.
proc opamp_a12_half::gate_area {} {
    global P
    return [expr {$P(n_in) * $P(w_in) * $P(l_in) + 3 * $P(w_sq) * $P(l_sq) \
        + $P(n_sk) * $P(w_sk) * $P(l_sk) + $P(n_top) * $P(w_top) * $P(l_top)}]
}

# Draws the leaf into the current cell and sets its abutment box; returns
# the size {width height} (um).
proc opamp_a12_half::draw {} {
    global P
    leafdraw::check_tracks [leafdraw::pitch_tracks [array get P]] $P(track_pitch)
    rails
    set sk [sink]
    set mid [mid $sk]
    set in [pair $mid]
    fold $in $mid
    set w [dict get [xs] width]
    set h [dict get [ys] height]
    leafdraw::abutment_box 0 0 $w $h
    return [list $w $h]
}

# Prints each port's met1 pad and its centre, read from the labels of the
# saved MAG (units of 0.005 um), in um; returns nothing.
proc opamp_a12_half::report_pads {mag} {
    set fh [open $mag]
    foreach line [split [read $fh] \n] {
        if {[lindex $line 0] ne "rlabel"} { continue }
        lassign [lmap v [lrange $line 2 5] { expr {$v / 200.0} }] x0 y0 x1 y1
        puts [format "opamp_a12_half: pad %-3s x %.3f to %.3f, y %.3f to %.3f" [lindex $line end] $x0 $x1 $y0 $y1]
    }
    close $fh
}

leafdraw::fresh_cell opamp_a12_half
lassign [opamp_a12_half::draw] w h
select top cell
set mag [file join [file dirname [info script]] opamp_a12_half.mag]
save $mag
puts [format "opamp_a12_half: %.3f x %.3f um" $w $h]
opamp_a12_half::report_pads $mag
set ga [opamp_a12_half::gate_area]
puts [format "opamp_a12_half: gate area %.1f um2 of %.1f um2 (abutment box), %.1f %%" $ga [expr {$w * $h}] [expr {100.0 * $ga / ($w * $h)}]]
quit -noprompt
