# Painting helpers shared by the leaf generators in leaf/ (Magic Tcl, run
# inside Magic with the sky130A technology). Every coordinate is in um; the
# geometry itself comes from the pitch table at the top of each generator.

namespace eval leafdraw {
    # Contact cut sizes of the kit's rules (um): licon and mcon are 0.17 wide.
    variable cut_um 0.17
    # met1 over an mcon: 0.03 on every side (m1.4), 0.06 on two opposite
    # sides (m1.5).
    variable m1_side_um 0.03
    variable m1_end_um 0.06
    # Magic internal units per um: sky130A is loaded with lambda 1 2, so one
    # internal unit is 0.005 um. "box values" counts in the snap unit, so the
    # snap is set to internal units. Magic commands are called by their plain
    # names: Magic looks a command up by the name it was called with, so
    # "::box" fails.
    variable per_um 200
    if {[tech lambda] ne "1 2"} {
        error "leafdraw: expected Magic lambda {1 2}, got {[tech lambda]}"
    }
    snap internal
}

# Opens cell NAME as an empty edit cell, whether or not a .mag of it was
# found on the search path; returns nothing.
proc leafdraw::fresh_cell {name} {
    load $name -silent
    select top cell
    delete
}

# Sets Magic's box to the rectangle x0 y0 x1 y1 (um); returns nothing.
proc leafdraw::box_um {x0 y0 x1 y1} {
    variable per_um
    set v {}
    foreach c [list $x0 $y0 $x1 $y1] {
        lappend v [expr {round($c * $per_um)}]
    }
    box values {*}$v
}

# Paints LAYER over the rectangle x0 y0 x1 y1 (um); returns nothing.
proc leafdraw::rect {layer x0 y0 x1 y1} {
    box_um $x0 $y0 $x1 $y1
    paint $layer
}

# Returns the contact strip {x0 y0 x1 y1} (um): one cut wide, centred across
# the bar x0 y0 x1 y1, and inset by END_UM from both ends of its long side.
proc leafdraw::cut_strip {x0 y0 x1 y1 end_um} {
    variable cut_um
    if {($x1 - $x0) >= ($y1 - $y0)} {
        set yc [expr {($y0 + $y1) / 2.0}]
        return [list [expr {$x0 + $end_um}] [expr {$yc - $cut_um / 2.0}] \
                     [expr {$x1 - $end_um}] [expr {$yc + $cut_um / 2.0}]]
    }
    set xc [expr {($x0 + $x1) / 2.0}]
    return [list [expr {$xc - $cut_um / 2.0}] [expr {$y0 + $end_um}] \
                 [expr {$xc + $cut_um / 2.0}] [expr {$y1 - $end_um}]]
}

# Paints a contacted tap bar: TAP diffusion, li and met1 over x0 y0 x1 y1 (um)
# with one row of TAPC (licon) and mcon cuts along it, inset END_UM from the
# ends; returns nothing.
proc leafdraw::tap_bar {tap tapc x0 y0 x1 y1 end_um} {
    rect $tap $x0 $y0 $x1 $y1
    rect locali $x0 $y0 $x1 $y1
    rect metal1 $x0 $y0 $x1 $y1
    rect $tapc {*}[cut_strip $x0 $y0 $x1 $y1 $end_um]
    rect viali {*}[cut_strip $x0 $y0 $x1 $y1 $end_um]
}

# Sets the cell's abutment box (FIXED_BBOX) to x0 y0 x1 y1 (um), the pitch
# that the tiler steps by; returns nothing.
proc leafdraw::abutment_box {x0 y0 x1 y1} {
    variable per_um
    set v {}
    foreach c [list $x0 $y0 $x1 $y1] {
        lappend v [expr {round($c * $per_um)}]
    }
    property FIXED_BBOX $v
}

# Labels the metal1 rectangle x0 y0 x1 y1 (um) as port NAME with index
# INDEX; returns nothing.
proc leafdraw::label_port {name index x0 y0 x1 y1} {
    box_um $x0 $y0 $x1 $y1
    label $name c metal1
    port make $index
}

# Labels the LAYER rectangle x0 y0 x1 y1 (um) as port NAME with index INDEX
# (label_port on any metal, for leaves whose ports are not on metal1);
# returns nothing.
proc leafdraw::label_port_on {layer name index x0 y0 x1 y1} {
    box_um $x0 $y0 $x1 $y1
    label $name c $layer
    port make $index
}

# Paints one source/drain contact row of a transistor whose diffusion spans
# x0..x1 (um), in the row y0..y1 between a gate and the diffusion's end or
# between two gates: li one cut high over x0..x1, centred in y, and a CONT
# (ndc or pdc) strip in it, inset IN_UM from both x ends. Returns the cut
# strip {x0 y0 x1 y1} (um).
proc leafdraw::sd_row {cont x0 y0 x1 y1 in_um} {
    variable cut_um
    set yc [expr {($y0 + $y1) / 2.0}]
    set cy0 [expr {$yc - $cut_um / 2.0}]
    set cy1 [expr {$yc + $cut_um / 2.0}]
    rect locali $x0 $cy0 $x1 $cy1
    set strip [list [expr {$x0 + $in_um}] $cy0 [expr {$x1 - $in_um}] $cy1]
    rect $cont {*}$strip
    return $strip
}

# Paints one straight gate finger along x over y0..y1 (um, the channel length
# L along y): poly from x0 to a contact head at the right end, where a poly
# contact column pc_x0..pc_x0+cut sits inset IN_UM from y0 and y1, with the
# poly HEAD_UM beyond the column, li over the column from y0 to y1, and an
# mcon column over the contact. Returns the mcon column {x0 y0 x1 y1} (um).
proc leafdraw::gate_finger {x0 y0 y1 pc_x0 in_um head_um} {
    variable cut_um
    set pc_x1 [expr {$pc_x0 + $cut_um}]
    rect polysilicon $x0 $y0 [expr {$pc_x1 + $head_um}] $y1
    rect locali $pc_x0 $y0 $pc_x1 $y1
    set col [list $pc_x0 [expr {$y0 + $in_um}] $pc_x1 [expr {$y1 - $in_um}]]
    rect polycont {*}$col
    rect viali {*}$col
    return $col
}

# Paints the met1 pad of a gate whose mcon column is COL {x0 y0 x1 y1} (um):
# m1_side_um past the column on the right, m1_end_um past its ends, WIDTH_UM
# wide in all (reaching left over the gate). Returns the pad {x0 y0 x1 y1}.
proc leafdraw::gate_pad {col width_um} {
    variable m1_side_um
    variable m1_end_um
    lassign $col x0 y0 x1 y1
    set px1 [expr {$x1 + $m1_side_um}]
    set pad [list [expr {$px1 - $width_um}] [expr {$y0 - $m1_end_um}] $px1 [expr {$y1 + $m1_end_um}]]
    rect metal1 {*}$pad
    return $pad
}

# Paints an mcon strip over the height of the cut strip STRIP {x0 y0 x1 y1}
# (um) from x0 to x1, each end m1_end_um inside a met1 pad that spans x0..x1;
# returns nothing.
proc leafdraw::mcon_strip {strip x0 x1} {
    variable m1_end_um
    rect viali [expr {$x0 + $m1_end_um}] [lindex $strip 1] [expr {$x1 - $m1_end_um}] [lindex $strip 3]
}

# Paints an n+ tap rail over x 0..WIDTH_UM, y0..y1 (um): li and met1 the full
# width, the n+ tap inset TAP_IN_UM from both side edges (so the n-well of a
# leaf alone encloses it) with its cut row CUT_IN_UM inside the tap's ends,
# and the mcon row END_UM from the side edges; returns nothing.
proc leafdraw::ntap_rail {width_um y0 y1 tap_in_um cut_in_um end_um} {
    set tx1 [expr {$width_um - $tap_in_um}]
    rect nsubdiff $tap_in_um $y0 $tx1 $y1
    rect locali 0 $y0 $width_um $y1
    rect metal1 0 $y0 $width_um $y1
    rect nsubdiffcont {*}[cut_strip $tap_in_um $y0 $tx1 $y1 $cut_in_um]
    rect viali {*}[cut_strip 0 $y0 $width_um $y1 $end_um]
}

# Paints a gate finger (gate_finger) over the span {y0 y1} (um) with its met1
# pad PAD_UM wide (gate_pad), labelled as port NAME with index INDEX; returns
# the pad {x0 y0 x1 y1} (um).
proc leafdraw::gate_port {x0 span pc_x0 in_um head_um pad_um name index} {
    lassign $span y0 y1
    set pad [gate_pad [gate_finger $x0 $y0 $y1 $pc_x0 $in_um $head_um] $pad_um]
    label_port $name $index {*}$pad
    return $pad
}

# Paints a diffusion column of LAYER (ndiffusion or pdiffusion) over x0..x1
# (um) from y0 up, through ITEMS, each {row NAME H} (a source/drain row H high
# with a CONT contact row, sd_row, cuts inset CUT_IN from x0 and x1), {bare
# NAME H} (diffusion between two gates, no contact) or {gate NAME L} (a
# channel L long; the caller paints the poly). Returns a dict: NAME -> the cut
# strip {x0 y0 x1 y1} of a row, the span {y0 y1} of a gate or bare row; top ->
# the column's top y (all um), so no item may be named top.
proc leafdraw::column {layer cont x0 x1 y0 items cut_in} {
    set y $y0
    foreach item $items {
        lassign $item kind name h
        if {$name eq "top"} { error "leafdraw::column: an item may not be named top" }
        set y1 [expr {$y + $h}]
        switch -- $kind {
            row  { dict set out $name [sd_row $cont $x0 $y $x1 $y1 $cut_in] }
            bare - gate { dict set out $name [list $y $y1] }
            default { error "leafdraw::column: unknown item kind '$kind'" }
        }
        set y $y1
    }
    rect $layer $x0 $y0 $x1 $y
    dict set out top $y
    return $out
}

# Paints one straight gate finger along x over y0..y1 (um): poly from x0 to
# x1, a poly contact column pc_x0..pc_x0+cut inside that poly, inset IN_UM
# from y0 and y1, li over the column from y0 to y1 and an mcon column over
# the contact (the contact at either end, or one poly for two diffusions).
# Returns the mcon column {x0 y0 x1 y1} (um).
proc leafdraw::gate_poly {x0 x1 y0 y1 pc_x0 in_um} {
    variable cut_um
    set pc_x1 [expr {$pc_x0 + $cut_um}]
    rect polysilicon $x0 $y0 $x1 $y1
    rect locali $pc_x0 $y0 $pc_x1 $y1
    set col [list $pc_x0 [expr {$y0 + $in_um}] $pc_x1 [expr {$y1 - $in_um}]]
    rect polycont {*}$col
    rect viali {*}$col
    return $col
}

# Paints the met1 pad of a gate whose mcon column COL {x0 y0 x1 y1} (um) sits
# at the SIDE (left or right) end of its finger: m1_side_um past the column
# toward that side, m1_end_um past its ends, WIDTH_UM wide in all (reaching
# over the gate). Returns the pad {x0 y0 x1 y1} (um).
proc leafdraw::gate_pad_side {col width_um side} {
    variable m1_side_um
    variable m1_end_um
    lassign $col x0 y0 x1 y1
    if {$side eq "right"} {
        set px1 [expr {$x1 + $m1_side_um}]
        set px0 [expr {$px1 - $width_um}]
    } elseif {$side eq "left"} {
        set px0 [expr {$x0 - $m1_side_um}]
        set px1 [expr {$px0 + $width_um}]
    } else {
        error "leafdraw::gate_pad_side: side must be left or right, not '$side'"
    }
    set pad [list $px0 [expr {$y0 - $m1_end_um}] $px1 [expr {$y1 + $m1_end_um}]]
    rect metal1 {*}$pad
    return $pad
}

# Returns the pad PAD {x0 y0 x1 y1} (um) grown in y so that a via1 centred on
# each track in TRACKS (y, um) has REACH_UM of met1 above and below its
# centre, and paints the met1 it adds; fails naming NAME if a track lies more
# than MAX_UM outside the pad as drawn (the pitch table and the drawing
# disagree).
proc leafdraw::pad_to_tracks {name pad tracks reach_um max_um} {
    lassign $pad x0 y0 x1 y1
    foreach t $tracks {
        if {$t < $y0 - $max_um || $t > $y1 + $max_um} {
            error [format "leafdraw: track %.3f of %s is more than %.2f um outside its pad %.3f..%.3f" $t $name $max_um $y0 $y1]
        }
        set y0 [expr {min($y0, $t - $reach_um)}]
        set y1 [expr {max($y1, $t + $reach_um)}]
    }
    set out [list $x0 $y0 $x1 $y1]
    rect metal1 {*}$out
    return $out
}

# Returns nothing; fails naming the two tracks if any two of the TRACKS
# (dict NAME -> y, um) are closer than MIN_UM, centre to centre (two met2
# straps must keep m2.2 between them).
proc leafdraw::check_tracks {tracks min_um} {
    set byy [lsort -real -stride 2 -index 1 $tracks]
    foreach {a ya} [lrange $byy 0 end-2] {b yb} [lrange $byy 2 end] {
        if {$yb - $ya < $min_um - 1e-9} {
            error "leafdraw: tracks $a ($ya) and $b ($yb) are closer than $min_um um"
        }
    }
}

# ---- two-column leaves (opamp_half_n, opamp_half_p) ------------------------
# The procs below take the generator's pitch table P as a dict (array get P)
# and its x and y dicts (the generator's xs and ys): pcL, pcR, dL, dR, padL,
# padR, width; the bottom y of each column by name, ntap {y0 y1}, height.
# The two slots L and R are w_L and w_R wide (w when the table has no such
# key); a column NAME (nL, sL, pR, ...) is w_NAME wide if the table has that
# key, else its slot's width, and sits against its slot's outer edge (L: the
# left, R: the right), where the poly contacts are.

# Returns the value (um) of KEY in the pitch table P (a dict), or of FALLBACK
# when P has no KEY.
proc leafdraw::p_or {p key fallback} {
    if {[dict exists $p $key]} { return [dict get $p $key] }
    return [dict get $p $fallback]
}

# Returns the sum (um) of the heights of a column's ITEMS (leafdraw::column).
proc leafdraw::stack_h {items} {
    set h 0.0
    foreach it $items { set h [expr {$h + [lindex $it 2]}] }
    return $h
}

# Returns the items (leafdraw::column) of a device DEV as N gate fingers of
# length L sharing rows: row S0, gate DEV1, row D0, gate DEV2, row S1, ...;
# rows at the column's ends H_END high, rows between gates H_MID (um).
proc leafdraw::fingers {dev n l s d h_end h_mid} {
    set items [list [list row ${s}0 $h_end]]
    for {set i 1} {$i <= $n} {incr i} {
        set net [expr {$i % 2 ? $d : $s}]
        lappend items [list gate $dev$i $l] [list row $net[expr {$i / 2}] [expr {$i == $n ? $h_end : $h_mid}]]
    }
    return $items
}

# Returns the items (leafdraw::column) of a device DEV as a series stack of N
# gates of length L: gate DEV1, bare DEV_1, gate DEV2, ...; each bare row
# (the node between two gates, no contact) H_BARE high (um).
proc leafdraw::series {dev n l h_bare} {
    set items [list [list gate ${dev}1 $l]]
    for {set i 2} {$i <= $n} {incr i} {
        lappend items [list bare ${dev}_[expr {$i - 1}] $h_bare] [list gate $dev$i $l]
    }
    return $items
}

# Returns the names DEV1 .. DEVN of the N gates of a fingered or stacked
# device (leafdraw::fingers, leafdraw::series).
proc leafdraw::gate_names {dev n} {
    set out {}
    for {set i 1} {$i <= $n} {incr i} { lappend out $dev$i }
    return $out
}

# Returns the track heights (um) as a dict NAME -> y from the t_NAME entries
# of the pitch table P (a dict), in the order of their names.
proc leafdraw::pitch_tracks {p} {
    set out {}
    foreach k [lsort [dict keys $p t_*]] { dict set out [string range $k 2 end] [dict get $p $k] }
    return $out
}

# Returns the x positions (um) of a two-column leaf as a dict: pcL, pcR (poly
# contact columns' left edges), dL, dR ({x0 x1} of the slots, w_L and w_R
# wide), padL, padR ({x0 x1} of the source/drain pads over each slot),
# width; from the left poly contact column at PC_L, the left slot from DL0
# and the gap GAP between the slots.
proc leafdraw::twocol_xs {p pc_l dl0 gap} {
    variable cut_um
    variable m1_side_um
    set dL1 [expr {$dl0 + [p_or $p w_L w]}]
    set dR0 [expr {$dL1 + $gap}]
    set dR1 [expr {$dR0 + [p_or $p w_R w]}]
    set pcR [expr {$dR1 + [dict get $p pc_diff]}]
    set wid [expr {$pcR + $cut_um + [dict get $p pc_edge]}]
    set gL1 [expr {$pc_l - $m1_side_um + [dict get $p gate_pad]}]
    set gR0 [expr {$pcR + $cut_um + $m1_side_um - [dict get $p gate_pad]}]
    set gap1 [dict get $p m1_gap]
    return [dict create pcL $pc_l pcR $pcR dL [list $dl0 $dL1] dR [list $dR0 $dR1] \
        padL [list [expr {$gL1 + $gap1}] $dL1] padR [list $dR0 [expr {$gR0 - $gap1}]] \
        width $wid]
}

# Returns the y positions (um) of the top of a two-column leaf as a dict: pR
# and pL (bottoms of the p+ columns, from STACKS, a dict of column items; pR
# well_diff above the VDD well's bottom WELL_Y0, pL ending level with it),
# ntap (VDD rail span) and height.
proc leafdraw::twocol_top_ys {p stacks well_y0} {
    set pR0 [expr {$well_y0 + [dict get $p well_diff]}]
    set ptop [expr {$pR0 + [stack_h [dict get $stacks pR]]}]
    set pL0 [expr {$ptop - [stack_h [dict get $stacks pL]]}]
    set v0 [expr {$ptop + [dict get $p tap_diff]}]
    set v1 [expr {$v0 + [dict get $p tap]}]
    return [dict create pL $pL0 pR $pR0 ntap [list $v0 $v1] height [expr {$v1 + [dict get $p well_tap]}]]
}

# Returns the diffusion span {x0 x1} (um) of column NAME: w_NAME of the pitch
# table P (a dict) wide, else its slot's width, against the slot's outer edge.
proc leafdraw::twocol_span {p x name} {
    set s [string index $name 1]
    lassign [dict get $x d$s] d0 d1
    if {![dict exists $p w_$name]} { return [list $d0 $d1] }
    set w [dict get $p w_$name]
    if {$w > $d1 - $d0 + 1e-9} { error "leafdraw: column $name ($w um) is wider than its slot" }
    return [expr {$s eq "L" ? [list $d0 [expr {$d0 + $w}]] : [list [expr {$d1 - $w}] $d1]}]
}

# Paints the diffusion columns NAMES (nL, pR, sL2, ...: n for n+, any other
# letter for p+, then the slot L or R) with their contact rows, each from its
# bottom in Y up through its items in STACKS (a dict by name), over its span
# (twocol_span), cuts cut_in from the sides. Returns a dict by name of
# leafdraw::column results (cut strips and spans, um), each with dx, the
# column's span {x0 x1}.
proc leafdraw::twocol_columns {p x y stacks names} {
    foreach c $names {
        set n [expr {[string index $c 0] eq "n"}]
        lassign [twocol_span $p $x $c] d0 d1
        if {"dx" in [lmap it [dict get $stacks $c] {lindex $it 1}]} { error "leafdraw: an item of $c may not be named dx" }
        set col [column [expr {$n ? "ndiffusion" : "pdiffusion"}] [expr {$n ? "ndcontact" : "pdcontact"}] \
            $d0 $d1 [dict get $y $c] [dict get $stacks $c] [dict get $p cut_in]]
        dict set out $c [dict set col dx [list $d0 $d1]]
    }
    return $out
}

# Grows PAD {x0 y0 x1 y1} (um) to the tracks TRACKS (names of t_* entries of
# the pitch table P, a dict) and labels it as port NAME with index INDEX;
# returns the pad {x0 y0 x1 y1} (um).
proc leafdraw::port_pad {p name index pad tracks} {
    set ys [lmap t $tracks { dict get $p t_$t }]
    set pad [pad_to_tracks $name $pad $ys [dict get $p via_reach] [dict get $p pad_grow]]
    label_port $name $index {*}$pad
    return $pad
}

# Paints one gate finger of a two-column leaf over SPAN {y0 y1} (um) of a
# column spanning DX {x0 x1}, with its contact at SIDE (left or right edge),
# its poly over the column(s) in COLS (L, R or both; over both it runs to the
# far slot's outer edge); returns its met1 pad {x0 y0 x1 y1} (um), not grown.
proc leafdraw::twocol_finger {p x dx span side cols} {
    variable cut_um
    lassign $span y0 y1
    set ext [dict get $p gate_ext]
    if {$side eq "left"} {
        set pc [dict get $x pcL]
        set px0 [expr {$pc - [dict get $p poly_head]}]
        set px1 [expr {("R" in $cols ? [lindex [dict get $x dR] 1] : [lindex $dx 1]) + $ext}]
    } else {
        set pc [dict get $x pcR]
        set px0 [expr {("L" in $cols ? [lindex [dict get $x dL] 0] : [lindex $dx 0]) - $ext}]
        set px1 [expr {$pc + $cut_um + [dict get $p poly_head]}]
    }
    set col [gate_poly $px0 $px1 $y0 $y1 $pc [dict get $p pc_in]]
    return [gate_pad_side $col [dict get $p gate_pad] $side]
}

# Paints the gate fingers GATES (names of gate items) of column COL (C is the
# twocol_columns dict), contacts at SIDE, poly over COLS, and joins their
# pads by a met1 bar along the contact column; returns the bar {x0 y0 x1 y1}
# (um), the one finger's pad for a single gate.
proc leafdraw::twocol_gate_bar {p x c col gates side cols} {
    set dx [dict get $c $col dx]
    set pads [lmap g $gates { twocol_finger $p $x $dx [dict get $c $col $g] $side $cols }]
    set pad [lindex $pads 0]
    if {[llength $pads] > 1} {
        set ys [lsort -real [concat {*}[lmap q $pads { list [lindex $q 1] [lindex $q 3] }]]]
        set pad [list [lindex $pad 0] [lindex $ys 0] [lindex $pad 2] [lindex $ys end]]
        rect metal1 {*}$pad
    }
    return $pad
}

# Paints the gate fingers GATES of column COL (twocol_gate_bar) and grows
# their pad to the port's TRACKS, labelled NAME (port INDEX); returns that
# pad {x0 y0 x1 y1} (um).
proc leafdraw::twocol_gate {p x c col gates side cols name index tracks} {
    set bar [twocol_gate_bar $p $x $c $col $gates $side $cols]
    return [port_pad $p $name $index $bar $tracks]
}

# Paints the gates GATES of the columns CL (left slot, contacts on the left
# edge) and CR (right slot, contacts on the right edge), each slot's fingers
# joined as in twocol_gate, and a met1 crossbar at the first of the port's
# TRACKS joining the two bars; the left bar is grown to TRACKS and labelled
# NAME (port INDEX). Returns the left pad {x0 y0 x1 y1} (um).
proc leafdraw::twocol_gate_both {p x c cl cr gates name index tracks} {
    set reach [dict get $p via_reach]
    set t [dict get $p t_[lindex $tracks 0]]
    set padR [twocol_gate_bar $p $x $c $cr $gates right R]
    set padL [twocol_gate_bar $p $x $c $cl $gates left L]
    foreach q [list $padL $padR] {
        if {$t - $reach < [lindex $q 1] || $t + $reach > [lindex $q 3]} {
            error "leafdraw: track $t of $name is not on both gate bars"
        }
    }
    rect metal1 [lindex $padL 0] [expr {$t - $reach}] [lindex $padR 2] [expr {$t + $reach}]
    return [port_pad $p $name $index $padL $tracks]
}

# Paints the gates of a two-column leaf from GATES, rows of {column gates
# side cols name index tracks} (twocol_gate; one gate, or the list of a
# fingered or stacked device's gates; C is the twocol_columns dict; side
# both: column is {left right} and the gates are drawn in each,
# twocol_gate_both), then marks the gates LVT, pairs of {column gate}, as
# pfetlvt over their column's diffusion; returns nothing.
proc leafdraw::twocol_gates {p x c gates lvt} {
    foreach {col g side cols name index tracks} $gates {
        if {$side eq "both"} {
            twocol_gate_both $p $x $c {*}$col $g $name $index $tracks
        } else {
            twocol_gate $p $x $c $col $g $side $cols $name $index $tracks
        }
    }
    foreach {col g} $lvt {
        lassign [dict get $c $col dx] d0 d1
        lassign [dict get $c $col $g] g0 g1
        rect pfetlvt $d0 $g0 $d1 $g1
    }
}

# Paints the met1 strap X0..X1 (um) over the cut strips ROWS (m1_end_um past
# the lowest and highest strip, at least row_pad high) with an mcon strip on
# each, kept within the span {x0 x1} of each row's column in DXS (the row's
# li); returns the strap {x0 y0 x1 y1} (um).
proc leafdraw::row_strap {p rows dxs x0 x1} {
    variable m1_end_um
    set lo [lindex [lsort -real [lmap r $rows {lindex $r 1}]] 0]
    set hi [lindex [lsort -real [lmap r $rows {lindex $r 3}]] end]
    set yc [expr {($lo + $hi) / 2.0}]
    set half [expr {max([dict get $p row_pad], $hi - $lo + 2 * $m1_end_um) / 2.0}]
    set pad [list $x0 [expr {$yc - $half}] $x1 [expr {$yc + $half}]]
    rect metal1 {*}$pad
    foreach r $rows dx $dxs {
        rect viali [expr {max($x0 + $m1_end_um, [lindex $dx 0])}] [lindex $r 1] \
            [expr {min($x1 - $m1_end_um, [lindex $dx 1])}] [lindex $r 3]
    }
    return $pad
}

# Paints the met1 pad over the cut strips ROWS (row_strap, columns' spans
# DXS, X0..X1 in x), grown to TRACKS and labelled NAME (port INDEX); returns
# the pad {x0 y0 x1 y1} (um).
proc leafdraw::row_pad {p rows dxs x0 x1 name index tracks} {
    return [port_pad $p $name $index [row_strap $p $rows $dxs $x0 $x1] $tracks]
}

# Returns the x span {x0 x1} (um) of a met1 strap of a two-column leaf: AT is
# padL or padR (the whole pad span over the slot) or {padL K N} (lane K of N
# equal lanes, 0 at the left, m1_gap apart, on the 0.005 um grid), cut to
# the spans DXS of the strap's columns; fails if too narrow for an mcon.
proc leafdraw::twocol_lane {p x at dxs} {
    lassign [dict get $x [lindex $at 0]] x0 x1
    if {[llength $at] == 3} {
        lassign $at - k n
        set g [dict get $p m1_gap]
        set w [expr {floor(($x1 - $x0 - ($n - 1) * $g) / $n * 200.0) / 200.0}]
        set x0 [expr {$x0 + $k * ($w + $g)}]
        set x1 [expr {$x0 + $w}]
    }
    foreach dx $dxs {
        set x0 [expr {max($x0, [lindex $dx 0])}]
        set x1 [expr {min($x1, [lindex $dx 1])}]
    }
    variable cut_um
    variable m1_end_um
    if {$x1 - $x0 < $cut_um + 2 * $m1_end_um - 1e-9} {
        error "leafdraw: strap $at over [llength $dxs] rows is [format %.3f [expr {$x1 - $x0}]] um wide, less than an mcon's met1"
    }
    return [list $x0 $x1]
}

# Paints the rails of a two-column leaf: the VSS rail (p+ tap) at the bottom,
# port 10, and the VDD well from WELL_Y0 to the top edge with the VDD rail (n+
# tap), port 9; returns nothing.
proc leafdraw::twocol_rails {p x y well_y0} {
    set wid [dict get $x width]
    set tap [dict get $p tap]
    lassign [dict get $y ntap] v0 v1
    tap_bar psubdiff psubdiffcont 0 0 $wid $tap [dict get $p end_inset]
    label_port VSS 10 0 0 $wid $tap
    rect nwell 0 $well_y0 $wid [dict get $y height]
    ntap_rail $wid $v0 $v1 [dict get $p ntap_in] [dict get $p ntap_cut_in] [dict get $p end_inset]
    label_port VDD 9 0 $v0 $wid $v1
}

# Paints li from the VSS rows of the n+ columns nL and nR down to the VSS
# rail and from the VDD rows of the p+ columns pL and pR up to the VDD rail,
# each over its column's span; C is the twocol_columns dict. Returns nothing.
proc leafdraw::twocol_rail_li {x y c} {
    set v1 [lindex [dict get $y ntap] 1]
    foreach s {L R} {
        lassign [dict get $c n$s dx] d0 d1
        rect locali $d0 0 $d1 [lindex [dict get $c n$s VSS] 3]
        lassign [dict get $c p$s dx] d0 d1
        rect locali $d0 [lindex [dict get $c p$s VDD] 1] $d1 $v1
    }
}

# Paints li up one slot of a two-column leaf, over the spans DXA and DXB of
# both columns (the narrower), from the bottom of the cut strip FROM to the
# top of the cut strip TO {x0 y0 x1 y1} (um); returns nothing.
proc leafdraw::twocol_li_up {dxa dxb from to} {
    rect locali [expr {max([lindex $dxa 0], [lindex $dxb 0])}] [lindex $from 1] \
        [expr {min([lindex $dxa 1], [lindex $dxb 1])}] [lindex $to 3]
}

# Paints li across the gap between the two slots of a two-column leaf, from
# the right end DXA of the left column to the left end of DXB, the right
# column, joining the cut strips A and B {x0 y0 x1 y1} (um) over the height
# of both; returns nothing.
proc leafdraw::twocol_li_across {dxa dxb a b} {
    rect locali [lindex $dxa 1] [expr {min([lindex $a 1], [lindex $b 1])}] \
        [lindex $dxb 0] [expr {max([lindex $a 3], [lindex $b 3])}]
}

# Paints the internal nets and source/drain ports of a two-column leaf: the
# li joins LI, rows of {side column row column row} (twocol_li_up within one
# slot, side L or R; twocol_li_across for side LR, between the two cut
# strips), then the met1 pads PADS, rows of {name index tracks at {column
# row ...}} (row_pad over those cut strips), then the met1 straps STRAPS of
# internal nets, rows of {at {column row ...}} (row_strap); AT is a
# twocol_lane span. C is the twocol_columns dict. Returns nothing.
proc leafdraw::twocol_wiring {p x c li pads {straps {}}} {
    foreach {side ca ra cb rb} $li {
        set a [dict get $c $ca $ra]
        set b [dict get $c $cb $rb]
        set dxa [dict get $c $ca dx]
        set dxb [dict get $c $cb dx]
        if {$side eq "LR"} { twocol_li_across $dxa $dxb $a $b } else { twocol_li_up $dxa $dxb $a $b }
    }
    foreach {name index tracks at rows} $pads {
        set dxs [lmap {col row} $rows { dict get $c $col dx }]
        set strips [lmap {col row} $rows { dict get $c $col $row }]
        row_pad $p $strips $dxs {*}[twocol_lane $p $x $at $dxs] $name $index $tracks
    }
    foreach {at rows} $straps {
        set dxs [lmap {col row} $rows { dict get $c $col dx }]
        set strips [lmap {col row} $rows { dict get $c $col $row }]
        row_strap $p $strips $dxs {*}[twocol_lane $p $x $at $dxs]
    }
}

# Draws the two-column leaf of namespace NS into the current cell: checks
# the tracks of the pitch table P (a dict), paints the columns COLS (NS's
# xs, ys and stacks), then NS's rails, gates and wiring, each given the
# twocol_columns dict, and sets the abutment box; returns nothing.
proc leafdraw::twocol_draw {ns p cols} {
    set x [${ns}::xs]
    set y [${ns}::ys]
    check_tracks [pitch_tracks $p] [dict get $p track_pitch]
    set c [twocol_columns $p $x $y [${ns}::stacks] $cols]
    ${ns}::rails $c
    ${ns}::gates $c
    ${ns}::wiring $c
    abutment_box 0 0 [dict get $x width] [dict get $y height]
}

# Draws the two-column leaf of namespace NS (twocol_draw, pitch table P as a
# dict, columns COLS) into a fresh cell NS, saves it as DIR/NS.mag and prints
# its size; returns the size {width height} (um).
proc leafdraw::twocol_write {ns p cols dir} {
    fresh_cell $ns
    twocol_draw $ns $p $cols
    select top cell
    save [file join $dir $ns.mag]
    set size [list [dict get [${ns}::xs] width] [dict get [${ns}::ys] height]]
    puts [format "%s: %.3f x %.3f um" $ns {*}$size]
    return $size
}
