# Generator of leaf mim_cap: one MIM capacitor unit (sky130_fd_pr__cap_mim_m3_1,
# 10 x 10 um) drawn from layers: the Magic type mimcap over a met3 bottom
# plate, a mimcc (via3) field over the cap with met4 on it as the top plate,
# and a met3 strip below the cap where the tiler lands on the bottom plate.
# Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc leaf/mim_cap.tcl
# Writes leaf/mim_cap.mag.

# Pitch table (um). Rule names as in the kit's DRC decks (Magic sky130A.tech
# and the KLayout deck).
array set P {
    cap         10.00
    m3_over     0.14
    bot_strip   0.80
    edge        0.60
    cc_in       0.08
}
# cap       : the MIM (CAPM) square; Magic extracts w and l as drawn
# m3_over   : met3 bottom plate beyond the cap on three sides, >= 0.14 (capm.3)
# bot_strip : met3 bottom plate beyond the cap on the bottom side: room for a
#             via2 or via3 (0.20 cut) 0.35 from the cap (>= 0.10 via2 to cap,
#             capm.8; >= 0.14 via3 to cap, capm.5) with 0.25 of met3 beyond it
#             (>= 0.085, m3.4 and via3.5)
# edge      : met3 plate to the leaf's edges: the plates of two abutted leaves
#             are 1.20 apart (>= 1.2, capm.2b), and a plate is 1.34 from the
#             next leaf's cap (>= 1.34, Magic's capm.11)
# cc_in     : the mimcc field inside the cap; Magic places the via3 cuts 0.06
#             inside it, so the cap encloses every cut by 0.14 (capm.4)

source [file join [file dirname [info script]] draw.tcl]

# Returns the leaf's outline {width_um height_um} (the abutment box).
proc mim_cap_size {} {
    global P
    set w [expr {2.0 * ($P(edge) + $P(m3_over)) + $P(cap)}]
    set h [expr {2.0 * $P(edge) + $P(bot_strip) + $P(cap) + $P(m3_over)}]
    return [list $w $h]
}

# Returns the cap's rectangle {x0 y0 x1 y1} (um).
proc mim_cap_rect {} {
    global P
    set x0 [expr {$P(edge) + $P(m3_over)}]
    set y0 [expr {$P(edge) + $P(bot_strip)}]
    return [list $x0 $y0 [expr {$x0 + $P(cap)}] [expr {$y0 + $P(cap)}]]
}

# Draws the unit into the current cell; returns nothing.
proc mim_cap_draw {} {
    global P
    lassign [mim_cap_size] w h
    lassign [mim_cap_rect] cx0 cy0 cx1 cy1
    set e $P(edge)
    # bottom plate: met3 under the cap and the strip below it
    leafdraw::rect metal3 $e $e [expr {$w - $e}] [expr {$h - $e}]
    # the cap, its mimcc (via3) field and met4 over the whole cap
    leafdraw::rect mimcap $cx0 $cy0 $cx1 $cy1
    leafdraw::rect metal4 $cx0 $cy0 $cx1 $cy1
    set c $P(cc_in)
    leafdraw::rect mimcapcontact [expr {$cx0 + $c}] [expr {$cy0 + $c}] [expr {$cx1 - $c}] [expr {$cy1 - $c}]
    # ports: TOP on the met4 plate, BOT on the met3 strip below the cap
    leafdraw::label_port_on metal4 TOP 1 $cx0 $cy0 $cx1 $cy1
    leafdraw::label_port_on metal3 BOT 2 $e $e [expr {$w - $e}] $cy0
    leafdraw::abutment_box 0 0 $w $h
}

leafdraw::fresh_cell mim_cap
mim_cap_draw
select top cell
save [file join [file dirname [info script]] mim_cap.mag]
puts [format "mim_cap: %.3f x %.3f um" {*}[mim_cap_size]]
quit -noprompt
