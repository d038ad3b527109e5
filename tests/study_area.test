# Tests of the offset study's area estimate (benches/probes/offset_redesign/area.tcl), whose
# -write output char/opamp_line_areas.tcl oratrim::budget reads: the gate area of la on chip A
# and its estimate from the drawn leaves against hand calculations, the footprint and the drawn
# estimates by hand in both orders (the devices or the Miller units the larger), a role without
# drawn leaves, a leaf layout without its abutment box, a device line without w= and a cell
# naming a leaf without a schematic (all fail or give -), and the committed file against a fresh
# -write text.
# Run from the repository root: tclsh tests/study_area.test (well under a second).

package require tcltest 2.5
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set study [file join $root benches probes offset_redesign]
source [file join $study area.tcl]
set cases [file join $here cases study_area]

# Returns the fields of a row of studyarea::row (the markdown table line), trimmed.
proc fields {line} {
    return [lmap f [lrange [split $line |] 1 end-1] { string trim $f }]
}

test study-area-1.1 {la on chip A: all gate 3307 um2 (hand: 6 halves x 458.48 + bias 460.4 + 4 x 24 = 3307.28), 22 Miller units; from the drawn leaves 6493 um2 (hand: 1.1 x (6 x 792.112 + 943.75 + 4 x 51.6528) = 6493.3)} -body {
    set f [fields [studyarea::row $root $study la chip_a]]
    list [lindex $f 4] [lindex $f 5] [lindex $f 8]
} -result {3307 {22 (2200)} 6493}

test study-area-1.2 {footprint of a W 1 L 1 device with m 2: (1 + 0.8)(1 + 0.9) x 2 = 6.84 um2} -body {
    format %.4f [studyarea::footprint_of {{xm1 1 1 2}}]
} -result 6.8400

test study-area-1.3 {drawn estimates by hand: devices larger (1000 um2 of footprint, 2 units: 1.1 x (1500 + 278.73), 1.1 x 1500) and Miller units larger (100 um2, 20 units: 1.1 x (150 + 2787.34), 1.1 x 2787.34)} -body {
    lmap {foot c} {1000 2 100 20} { lmap v [studyarea::drawn_um2 $foot $c] { format %.2f $v } }
} -result {{1956.61 1650.00} {3231.08 3066.08}}

test study-area-1.4 {the drawn leaves' estimate: the boxes larger (6493.3, as 1.1) and the Miller units larger (40 units: 1.1 x 40 x 139.3672 = 6132.16); a role without its drawn leaves gives -} -body {
    list [format %.1f [studyarea::leaves_um2 $root la 6 1 4 22]] [format %.2f [studyarea::leaves_um2 $root la 1 1 1 40]] \
        [studyarea::leaves_um2 $root nokit 6 1 4 22]
} -result {6493.3 6132.16 -}

test study-area-1.5 {a leaf layout without its abutment box fails naming it} -body {
    studyarea::box_um2 [file join $cases no_bbox.mag]
} -returnCodes error -match glob -result {*no_bbox.mag: no FIXED_BBOX (abutment box)}

test study-area-2.1 {a device line without w= fails naming the file} -body {
    studyarea::row $root $cases r1 chip_a
} -returnCodes error -match glob -result {*opamp_half_p.spice: no w= or l= in: xmin F G S S*}

test study-area-2.2 {a cell naming a leaf that no schematic holds fails naming it} -body {
    studyarea::row $root $cases r2 chip_a
} -returnCodes error -match glob -result {*no schematic of leaf opamp_half_nokit}

test study-area-3.1 {the committed char/opamp_line_areas.tcl is what area.tcl -write writes now} -body {
    set studyarea::over_um2 [dict create]
    foreach role {la a12 a3} { foreach chip {chip_a chip_b} { studyarea::row $root $study $role $chip } }
    set fh [open [file join $root char opamp_line_areas.tcl]]; set committed [read $fh]; close $fh
    expr {[studyarea::line_areas_text $studyarea::over_um2 {la a12 a3}] eq $committed}
} -result 1

tcltest::cleanupTests
