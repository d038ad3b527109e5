# Generator of leaf pnp_unit: one vertical PNP (sky130_fd_pr__pnp_05v5_W3p40L3p40)
# drawn from layers, with its n+ base ring and a p+ collector strip on the
# left side only (never a closed p+ ring: the group's guard ring closes it).
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/pnp_unit.tcl
# Writes leaf/pnp_unit.mag.

# Pitch table (um). Rule names as in the kit's DRC decks (Magic sky130A.tech
# and the KLayout deck).
array set P {
    emitter     3.40
    emitter_tap 0.60
    tap         0.50
    well_tap    0.30
    well_gap    1.30
    end_inset   0.25
    ring_inset  0.165
    em_cut      0.10
    em_mcon     0.10
}
# emitter      : 3.40 x 3.40 um p+ emitter; Magic extracts the W3p40L3p40
#                device only for an emitter area of 11.55 to 11.57 um2
# emitter_tap  : p+ emitter to n+ base ring, >= 0.27 (difftap.3)
# tap          : width of every tap bar; holds one 0.17 cut with 0.165 of
#                tap, li and met1 on each side (licon.7 0.12, li.5 0.08, m1.5 0.06)
# well_tap     : n-well beyond the n+ ring, >= 0.18 (difftap.10)
# well_gap     : n-well to n-well of the next unit, >= 1.27 (nwell.2a); the
#                p+ strip sits in its middle, 0.40 from each well (>= 0.13, difftap.11)
# end_inset    : cut rows stop this far from a bar's end, so abutted bars
#                keep their cuts >= 0.19 apart (ct.2)
# ring_inset   : cut rows of the n+ ring stop on its centre lines, so the
#                four rows meet in square corners: (tap - 0.17) / 2
# em_cut       : p+ emitter and li around the emitter's licon field,
#                >= 0.06 (licon.5a, 5c) and >= 0.08 (li.5)
# em_mcon      : li and met1 around the emitter's mcon field, >= 0.06 (m1.5)

source [file join [file dirname [info script]] draw.tcl]

# Returns the unit's outline {well_um pitch_um} from the pitch table.
proc pnp_unit_size {} {
    global P
    set well [expr {$P(emitter) + 2.0 * ($P(emitter_tap) + $P(tap) + $P(well_tap))}]
    return [list $well [expr {$well + $P(well_gap)}]]
}

# Draws the unit into the current cell; returns nothing.
proc pnp_unit_draw {} {
    global P
    lassign [pnp_unit_size] well pitch
    set side [expr {($P(well_gap) - $P(tap)) / 2.0}]
    # p+ collector strip on the left edge, the full pitch high
    leafdraw::tap_bar psubdiff psubdiffcont 0 0 $P(tap) $pitch $P(end_inset)
    # n-well with the PNP marker (Magic type pnp)
    set wx0 [expr {$P(tap) + $side}]
    set wy0 [expr {$P(well_gap) / 2.0}]
    leafdraw::rect pnp $wx0 $wy0 [expr {$wx0 + $well}] [expr {$wy0 + $well}]
    # n+ base ring: four bars
    set ox0 [expr {$wx0 + $P(well_tap)}]
    set oy0 [expr {$wy0 + $P(well_tap)}]
    set ox1 [expr {$wx0 + $well - $P(well_tap)}]
    set oy1 [expr {$wy0 + $well - $P(well_tap)}]
    set t $P(tap)
    leafdraw::tap_bar nsubdiff nsubdiffcont $ox0 $oy0 $ox1 [expr {$oy0 + $t}] $P(ring_inset)
    leafdraw::tap_bar nsubdiff nsubdiffcont $ox0 [expr {$oy1 - $t}] $ox1 $oy1 $P(ring_inset)
    leafdraw::tap_bar nsubdiff nsubdiffcont $ox0 $oy0 [expr {$ox0 + $t}] $oy1 $P(ring_inset)
    leafdraw::tap_bar nsubdiff nsubdiffcont [expr {$ox1 - $t}] $oy0 $ox1 $oy1 $P(ring_inset)
    # p+ emitter, 3.40 x 3.40, with a full licon and mcon field
    set ex0 [expr {$ox0 + $t + $P(emitter_tap)}]
    set ey0 [expr {$oy0 + $t + $P(emitter_tap)}]
    set ex1 [expr {$ex0 + $P(emitter)}]
    set ey1 [expr {$ey0 + $P(emitter)}]
    leafdraw::rect pdiffusion $ex0 $ey0 $ex1 $ey1
    leafdraw::rect locali $ex0 $ey0 $ex1 $ey1
    leafdraw::rect metal1 $ex0 $ey0 $ex1 $ey1
    set c $P(em_cut)
    leafdraw::rect pdiffc [expr {$ex0 + $c}] [expr {$ey0 + $c}] [expr {$ex1 - $c}] [expr {$ey1 - $c}]
    set m $P(em_mcon)
    leafdraw::rect viali [expr {$ex0 + $m}] [expr {$ey0 + $m}] [expr {$ex1 - $m}] [expr {$ey1 - $m}]
    # ports: C on the strip, B on the ring's left bar, E on the emitter
    leafdraw::label_port C 1 0 [expr {$pitch / 2.0 - $t / 2.0}] $t [expr {$pitch / 2.0 + $t / 2.0}]
    leafdraw::label_port B 2 $ox0 [expr {$pitch / 2.0 - $t / 2.0}] [expr {$ox0 + $t}] [expr {$pitch / 2.0 + $t / 2.0}]
    leafdraw::label_port E 3 $ex0 $ey0 $ex1 $ey1
}

leafdraw::fresh_cell pnp_unit
pnp_unit_draw
leafdraw::abutment_box 0 0 [lindex [pnp_unit_size] 1] [lindex [pnp_unit_size] 1]
select top cell
save [file join [file dirname [info script]] pnp_unit.mag]
puts "pnp_unit: well [lindex [pnp_unit_size] 0] um, pitch [lindex [pnp_unit_size] 1] um"
quit -noprompt
