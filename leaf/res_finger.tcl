# Generator of leaf res_finger: one vertical 2 kohm/sq p+ poly resistor finger
# (sky130_fd_pr__res_xhigh_po, W 0.69 um, L 35 um) drawn from layers, with a
# poly-resistor contact head at each end (li and met1 over it) and an open p+
# substrate-tap strip along the bottom edge (never a closed p+ ring).
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/res_finger.tcl
# Writes leaf/res_finger.mag.

# Pitch table (um). Rule names as in the kit's DRC decks (Magic sky130A.tech
# and the KLayout deck).
array set P {
    pitch_x     1.20
    body_w      0.69
    body_l      35.00
    head_l      2.16
    tap         0.50
    tap_gap     0.52
    end_inset   0.25
    head_mcon   0.10
}
# pitch_x   : finger to finger in a row; 0.51 of space between heads, over the
#             0.48 that the kit's own resistor generator leaves between fingers
# body_w    : resistor width; Magic extracts sky130_fd_pr__res_xhigh_po_0p69
#             for a width of 0.68 to 0.70 (device line of uhrpoly)
# body_l    : resistor body between the two contact heads
# head_l    : xpc (poly-resistor contact) head; xpc must extend the resistor by
#             >= 2.16 (licon.1c + li.5): one 0.19 x 2.00 cut slot with 0.08 around
# tap       : p+ tap strip height; one 0.17 cut row with 0.165 of tap, li and
#             met1 on each side, as the pnp_unit collector strip
# tap_gap   : tap strip to the bottom head, >= 0.48 (poly.9, resistor to
#             diffusion); 0.52 as the kit's end_to_end_space
# end_inset : the tap's cut rows stop this far from the leaf's side edges, so
#             abutted strips keep their cuts >= 0.19 apart (ct.2)
# head_mcon : li and met1 around a head's mcon field, >= 0.06 (m1.5), >= 0.08 (li.5)

source [file join [file dirname [info script]] draw.tcl]

# Returns the leaf's outline {width_um height_um} (the abutment box).
proc res_finger_size {} {
    global P
    set h [expr {$P(tap) + $P(tap_gap) + 2.0 * $P(head_l) + $P(body_l)}]
    return [list $P(pitch_x) $h]
}

# Returns the y extent {y0 y1} (um) of the bottom head (R1), the body and the
# top head (R0), as a flat list of three pairs.
proc res_finger_spans {} {
    global P
    set y0 [expr {$P(tap) + $P(tap_gap)}]
    set y1 [expr {$y0 + $P(head_l)}]
    set y2 [expr {$y1 + $P(body_l)}]
    set y3 [expr {$y2 + $P(head_l)}]
    return [list $y0 $y1 $y1 $y2 $y2 $y3]
}

# Paints one contact head over x0 y0 x1 y1 (um): xpc (with its li), an mcon
# field and met1 over the whole head; returns nothing.
proc res_finger_head {x0 y0 x1 y1} {
    global P
    set m $P(head_mcon)
    leafdraw::rect xpc $x0 $y0 $x1 $y1
    leafdraw::rect metal1 $x0 $y0 $x1 $y1
    leafdraw::rect viali [expr {$x0 + $m}] [expr {$y0 + $m}] [expr {$x1 - $m}] [expr {$y1 - $m}]
}

# Draws the finger into the current cell; returns nothing.
proc res_finger_draw {} {
    global P
    lassign [res_finger_size] w h
    lassign [res_finger_spans] hb0 hb1 b0 b1 ht0 ht1
    set x0 [expr {($w - $P(body_w)) / 2.0}]
    set x1 [expr {$x0 + $P(body_w)}]
    # p+ substrate-tap strip along the bottom edge, the full pitch wide
    leafdraw::tap_bar psubdiff psubdiffcont 0 0 $w $P(tap) $P(end_inset)
    # resistor body (Magic type uhrpoly, the 2 kohm/sq poly) and its two heads
    leafdraw::rect uhrpoly $x0 $b0 $x1 $b1
    res_finger_head $x0 $hb0 $x1 $hb1
    res_finger_head $x0 $ht0 $x1 $ht1
    # ports: R0 on the top head, R1 on the bottom head, SUB on the tap strip
    leafdraw::label_port R0 1 $x0 $ht0 $x1 $ht1
    leafdraw::label_port R1 2 $x0 $hb0 $x1 $hb1
    leafdraw::label_port SUB 3 0 0 $w $P(tap)
}

leafdraw::fresh_cell res_finger
res_finger_draw
leafdraw::abutment_box 0 0 {*}[res_finger_size]
select top cell
save [file join [file dirname [info script]] res_finger.mag]
puts "res_finger: [join [res_finger_size] { x }] um"
quit -noprompt
