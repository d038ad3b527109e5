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
