# Scratch script of build/tile_redrawn: prints the bounding box (um) of each op-amp cell of the
# chips given in ::chips, loaded in Magic. Run once a chip: CHIPS=rda magic -dnull -noconsole
# -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc build/tile_redrawn/bbox.tcl
set root [pwd]
addpath [file join $root leaf]
foreach chip $::env(CHIPS) {  ;# one chip a run: Magic keeps the first cell of a name
    foreach cell {opamp_la opamp_a12 opamp_a3} {
        load [file join $root build $chip mag $cell] -silent
        select top cell
        lassign [box values] x0 y0 x1 y1
        set w [expr {($x1 - $x0) / 200.0}]
        set h [expr {($y1 - $y0) / 200.0}]
        puts [format "BBOX %s %s %.3f %.3f %.3f %.3f w %.3f h %.3f area %.0f" $chip $cell \
            [expr {$x0 / 200.0}] [expr {$y0 / 200.0}] [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] $w $h [expr {$w * $h}]]
    }
}
quit -noprompt
