# Generator of leaves guard_ring (a straight p+ substrate-tap segment) and
# guard_ring_corner (the square that joins two segments at a corner). The
# tiler abuts segments end to end, turned by 90 degrees on the vertical sides,
# and closes the ring with four corners; every piece is tied to VSS.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/guard_ring.tcl
# Writes leaf/guard_ring.mag and leaf/guard_ring_corner.mag.

# Pitch table (um).
array set P {
    length      7.50
    width       0.50
    end_inset   0.25
}
# length    : one segment, equal to the pitch of pnp_unit, so a side of the
#             ring has one segment per unit of the array
# width     : p+ tap, li and met1; holds one 0.17 cut with 0.165 on each side
#             (licon.7 0.12, li.5 0.08, m1.5 0.06)
# end_inset : cut rows stop this far from the segment's ends, so abutted
#             pieces keep their cuts >= 0.19 apart (ct.2)

source [file join [file dirname [info script]] draw.tcl]

# Draws one straight segment (along x) into the current cell; returns nothing.
proc guard_ring_draw {} {
    global P
    leafdraw::tap_bar psubdiff psubdiffcont 0 0 $P(length) $P(width) $P(end_inset)
    leafdraw::label_port VSS 1 0 0 $P(length) $P(width)
    leafdraw::abutment_box 0 0 $P(length) $P(width)
}

# Draws the corner square into the current cell; returns nothing.
proc guard_ring_corner_draw {} {
    global P
    set inset [expr {($P(width) - $leafdraw::cut_um) / 2.0}]
    leafdraw::tap_bar psubdiff psubdiffcont 0 0 $P(width) $P(width) $inset
    leafdraw::label_port VSS 1 0 0 $P(width) $P(width)
    leafdraw::abutment_box 0 0 $P(width) $P(width)
}

set here [file dirname [info script]]
foreach cell {guard_ring guard_ring_corner} {
    leafdraw::fresh_cell $cell
    ${cell}_draw
    select top cell
    save [file join $here $cell.mag]
}
puts "guard_ring: segment $P(length) x $P(width) um, corner $P(width) x $P(width) um"
quit -noprompt
