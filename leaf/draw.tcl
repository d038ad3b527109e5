# Painting helpers shared by the leaf generators in leaf/ (Magic Tcl, run
# inside Magic with the sky130A technology). Every coordinate is in um; the
# geometry itself comes from the pitch table at the top of each generator.

namespace eval leafdraw {
    # Contact cut sizes of the kit's rules (um): licon and mcon are 0.17 wide.
    variable cut_um 0.17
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
