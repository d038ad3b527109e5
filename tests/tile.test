# Tests of oratrim::tile: tiling refuses a missing or bad sizes file, naming the file
# or the key, and leaves no layout behind; a sizes file with no op-amp key tiles the
# PNP group, the resistor array and the core and nothing else (the op-amps are
# bin/oratrim tile-opamps, tests/opamp_cells.test); chip A's built res_array.mag,
# core.mag and pnp_group.mag (from `bin/oratrim tile chip_a`, run by make) have the
# bounding boxes of the pitch table's arithmetic, and every leaf instance sits where its
# name says.
# Run from the repository root after make: tclsh tests/tile.test (about 3 s: four
# Magic runs, three of which fail on purpose). Scratch chips go to build/tiletest_*.

package require tcltest 2.5
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root oratrim spec.tcl]
source [file join $root oratrim netlist.tcl]
source [file join $root oratrim tile.tcl]
set cases [file join $here cases netlist]

namespace eval tt {}

# Returns a scratch chip folder build/NAME, emptied; with CASE (a file of
# tests/cases/netlist, chip_a renamed NAME) as its sizes.tcl unless CASE is "", and
# with chip A's built pnp_group.mag, res_array.mag and core.mag copied in as an
# earlier run's if STALE is 1.
proc tt::scratch {name case stale} {
    set dir [file join $::root build $name]
    file delete -force $dir
    file mkdir [file join $dir mag]
    if {$case ne ""} {
        set fh [open [file join $::cases $case.tcl]]
        set text [string map [list chip_a $name] [read $fh]]
        close $fh
        set fh [open [file join $dir sizes.tcl] w]
        puts -nonewline $fh $text
        close $fh
    }
    if {$stale} {
        foreach cell {pnp_group res_array core} {
            file copy [file join $::root build chip_a mag $cell.mag] [file join $dir mag]
        }
    }
    return $dir
}

# Returns {exit_code message layouts}: `bin/oratrim tile NAME` on the scratch chip
# NAME, its stderr's last line, and the .mag and .gds files left under build/NAME.
proc tt::tile {name} {
    set code [catch {exec tclsh [file join $::root bin oratrim] tile $name 2>@1} out]
    set lines [lsearch -all -inline -not [split [string trim $out] \n] {child process exited abnormally}]
    set dir [file join $::root build $name]
    set left [concat [glob -nocomplain -tails -directory $dir mag/*.mag] \
                     [glob -nocomplain -tails -directory $dir gds/*.gds]]
    return [list $code [lindex $lines end] [lsort $left]]
}

# Returns the .mag file at PATH as a dict: per_um (internal units per um), box {x0 y0
# x1 y1} (um) of its paint and its subcells as placed (labels and the checkpaint do not
# count) and uses (instance -> {cell x_um y_um {a b d e}}: its cell, origin and turn).
# Fails on a line it cannot read.
proc tt::read_mag {path} {
    if {![file isfile $path]} { error "$path not found (run make)" }
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    set per_um 100.0
    set section ""
    set boxes {}
    set uses [dict create]
    set n 0
    foreach line $lines {
        incr n
        set w [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $w 0] {
            "" - magic - tech - timestamp - port - rlabel - flabel { }
            magscale { set per_um [expr {100.0 * [lindex $w 2] / [lindex $w 1]}] }
            << { set section [lindex $w 1] }
            rect {
                if {$section ni {checkpaint labels}} { lappend boxes [lrange $w 1 4] }
            }
            use { set id [lindex $w 2]; dict set uses $id [list [lindex $w 1]] }
            transform { lassign [lrange $w 1 6] a b c d e f }
            box {
                lassign [lrange $w 1 4] x0 y0 x1 y1
                set xs [list [expr {$a * $x0 + $b * $y0 + $c}] [expr {$a * $x1 + $b * $y1 + $c}]]
                set ys [list [expr {$d * $x0 + $e * $y0 + $f}] [expr {$d * $x1 + $e * $y1 + $f}]]
                lappend boxes [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                                    [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
                dict set uses $id [list [lindex [dict get $uses $id] 0] \
                    [expr {$c / $per_um}] [expr {$f / $per_um}] [list $a $b $d $e]]
            }
            default { error "$path line $n: not a line this test reads: $line" }
        }
    }
    if {![llength $boxes]} { error "$path holds no paint and no subcell" }
    foreach k {0 1 2 3} f {min min max max} {
        lappend bb [format %.2f [expr {[tcl::mathfunc::$f {*}[lmap b $boxes { lindex $b $k }]] / $per_um}]]
    }
    return [dict create per_um $per_um box $bb uses $uses]
}

# --- a missing or bad sizes file: refused, nothing left -----------------------------

test tile-1.1 {tiling a chip with no sizes file fails, naming the file, and leaves no layout} -body {
    tt::scratch tiletest_nosizes "" 0
    tt::tile tiletest_nosizes
} -match glob -result {1 {*build/tiletest_nosizes/sizes.tcl not found: run bin/oratrim sizes tiletest_nosizes first} {}}

test tile-1.2 {tiling with a garbled sizes file (unbalanced brace) fails, naming the file, and leaves no layout} -body {
    tt::scratch tiletest_garbled garbled_syntax 0
    tt::tile tiletest_garbled
} -match glob -result {1 {*build/tiletest_garbled/sizes.tcl: Tcl error in dict file:*} {}}

test tile-1.3 {tiling with a sizes file without r2_parallel fails, naming the key, and leaves no layout} -body {
    tt::scratch tiletest_nokey missing_key 0
    tt::tile tiletest_nokey
} -match glob -result {1 {*sizes have no key r2_parallel*} {}}

test tile-1.4 {tiling with r1_series a word fails, naming the key, and leaves no layout} -body {
    tt::scratch tiletest_word count_word 0
    tt::tile tiletest_word
} -match glob -result {1 {*r1_series = 'sixteen' is not a whole number*} {}}

test tile-1.5 {a failed tiling (no r2_parallel) removes the layouts of an earlier run} -body {
    tt::scratch tiletest_stale_key missing_key 1
    tt::tile tiletest_stale_key
} -match glob -result {1 {*sizes have no key r2_parallel*} {}}

test tile-1.6 {a failed tiling (garbled sizes file) removes the layouts of an earlier run} -body {
    tt::scratch tiletest_stale_garbled garbled_syntax 1
    tt::tile tiletest_stale_garbled
} -match glob -result {1 {*build/tiletest_stale_garbled/sizes.tcl: Tcl error in dict file:*} {}}

test tile-1.7 {the .mag reader of this suite refuses a garbled line} -setup {
    set dir [tt::scratch tiletest_reader "" 0]
    set fh [open [file join $dir mag bad.mag] w]
    puts $fh "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 10 10\nrekt 0 0 1\n<< end >>"
    close $fh
} -body {
    tt::read_mag [file join $dir mag bad.mag]
} -returnCodes error -match glob -result {*bad.mag line 5: not a line this test reads: rekt 0 0 1}

test tile-1.8 {a sizes file with chip A's counts and no op-amp key tiles pnp_group, res_array and core, and nothing else} -body {
    set dir [tt::scratch tiletest_no_opamp "" 0]
    set fh [open [file join $dir sizes.tcl] w]
    puts $fh "dict create chip tiletest_no_opamp pnp_units_per_branch 4 r1_series 16 r1_parallel 1 r2_series 11 r2_parallel 8"
    close $fh
    tt::tile tiletest_no_opamp
} -match glob -result {0 */build/tiletest_no_opamp/gds/core.gds {gds/core.gds gds/pnp_group.gds gds/res_array.gds mag/core.mag mag/pnp_group.mag mag/res_array.mag}}

# --- chip A's built layouts ----------------------------------------------------------

# Chip A: R_1 16 fingers, R_2 8 strings of 11: 104 fingers in 2 rows of 52, plus an end
# dummy on each side of each row: 54 columns. The router (oratrim::tile::res_geometry)
# puts 3 met1 tracks in channel 0 (below row 0: the in-row links of row 0), 5 in
# channel 1 (3 for the in-row links of row 1, 2 for R_1's step down a row and X2's
# start wire of strings 5 to 8) and 2 in channel 2 (above row 1: the start wires of X1
# and X2, X1 on the upper track).
test tile-2.1 {chip A's router: 3, 5 and 2 tracks in channels 0, 1 and 2; rows start at 0 and 43.00 um} -body {
    set geo [oratrim::tile::res_geometry [oratrim::netlist::res_plan [oratrim::netlist::read_sizes $root chip_a]]]
    set n [dict create]
    foreach w [dict get $geo wires] {
        set ch [dict get $w channel]
        set t [expr {[dict get $w track] + 1}]
        if {![dict exists $n $ch] || [dict get $n $ch] < $t} { dict set n $ch $t }
    }
    list [lsort -stride 2 -integer $n] [lmap y [dict get $geo ys] { format %.2f $y }]
} -result [list {0 3 1 5 2 2} [list 0.00 [format %.2f [expr {40.34 + 0.16 + 5 * 0.34 + 4 * 0.16 + 0.16}]]]]

test tile-2.2 {bin/oratrim tile chip_a has left pnp_group.mag, res_array.mag and core.mag} -body {
    lmap c {pnp_group res_array core} { file isfile [file join $root build chip_a mag $c.mag] }
} -result {1 1 1}

# x: the left VSS rail (0.50) left of column 0; right of the 54 columns at 1.20 um, the
# right rail 0.50, a gap 0.50, the X1 bar 0.50, a gap 0.50, the X2 bar 0.50.
# y: below row 0, 3 tracks (0.16 clear, 3 x 0.34 tracks, 2 x 0.16 spaces); row 1 starts
# at 40.34 + 2.66 (5 tracks: 0.16 + 5 x 0.34 + 4 x 0.16 + 0.16); above row 1's heads
# (40.34), 0.16 clear, track 0 (0.34), 0.16, and the upper track's centre (0.17) with
# the X1 bar's half width (0.25) beyond it.
set res_x0 [expr {-0.50}]
set res_x1 [expr {54 * 1.20 + 0.50 + 0.50 + 0.50 + 0.50 + 0.50}]
set res_y0 [expr {-(0.16 + 3 * 0.34 + 2 * 0.16)}]
set res_y1 [expr {40.34 + (0.16 + 5 * 0.34 + 4 * 0.16 + 0.16) + 40.34 + 0.16 + 0.34 + 0.16 + 0.17 + 0.25}]

test tile-2.3 {chip A's res_array.mag spans -0.50 to 67.30 um across and -1.50 to 84.42 um up: 67.80 x 85.92 um} -body {
    set bb [dict get [tt::read_mag [file join $root build chip_a mag res_array.mag]] box]
    list $bb [format %.2f [expr {[lindex $bb 2] - [lindex $bb 0]}]] [format %.2f [expr {[lindex $bb 3] - [lindex $bb 1]}]]
} -result [list [lmap v [list $res_x0 $res_y0 $res_x1 $res_y1] { format %.2f $v }] \
    [format %.2f [expr {$res_x1 - $res_x0}]] [format %.2f [expr {$res_y1 - $res_y0}]]]

# The PNP group: 6 x 4 units of 7.50 um, the guard ring (0.50) around them, and right of
# the ring five port bars (0.50) each after a gap (0.50).
set pnp_box [list -0.50 -0.50 [expr {6 * 7.50 + 0.50 + 5 * (0.50 + 0.50)}] [expr {4 * 7.50 + 0.50}]]

test tile-2.4 {chip A's pnp_group.mag spans -0.50 to 50.50 um across and -0.50 to 30.50 um up} -body {
    dict get [tt::read_mag [file join $root build chip_a mag pnp_group.mag]] box
} -result [lmap v $pnp_box { format %.2f $v }]

# The core: the PNP group at the origin; the array's origin 2.00 um right of the group's
# last port bar plus the array's left rail (0.50): 50.50 + 2.00 + 0.50 = 53.00 um.
set core_dx [expr {[lindex $pnp_box 2] + 2.00 + 0.50}]
test tile-2.5 {chip A's core.mag spans -0.50 to 120.30 um across and -1.50 to 84.42 um up: 120.80 x 85.92 um} -body {
    set m [tt::read_mag [file join $root build chip_a mag core.mag]]
    set bb [dict get $m box]
    list $bb [format %.2f [expr {[lindex $bb 2] - [lindex $bb 0]}]] [format %.2f [expr {[lindex $bb 3] - [lindex $bb 1]}]] \
        [dict get $m uses xres]
} -result [list [lmap v [list -0.50 $res_y0 [expr {$core_dx + $res_x1}] $res_y1] { format %.2f $v }] \
    [format %.2f [expr {$core_dx + $res_x1 + 0.50}]] [format %.2f [expr {$res_y1 - $res_y0}]] \
    [list res_array $core_dx 0.0 {1 0 0 1}]]

test tile-2.6 {every finger of chip A's res_array.mag stands unturned at x = column x 1.20 um, y = its row's start, and the schematic names the same fingers} -body {
    set uses [dict get [tt::read_mag [file join $root build chip_a mag res_array.mag]] uses]
    set ys [list 0.0 [expr {40.34 + 2.66}]]
    set bad {}
    dict for {id u} $uses {
        lassign $u cell x y turn
        if {$cell ne "res_finger" || $turn ne {1 0 0 1} || ![regexp {^xr_r(\d+)_c(\d+)$} $id -> r c]
                || abs($x - $c * 1.20) > 0.001 || abs($y - [lindex $ys $r]) > 0.001} {
            lappend bad "$id $u"
        }
    }
    set fh [open [file join $root build chip_a res_array.spice]]
    set sch [lmap {- n} [regexp -all -inline -line {^(xr_\S+)\s} [read $fh]] { set n }]
    close $fh
    list [dict size $uses] $bad [expr {[lsort [dict keys $uses]] eq [lsort $sch]}]
} -result [list [expr {2 * 54}] {} 1]

test tile-2.7 {every PNP unit of chip A's pnp_group.mag stands unturned at (column, row) x 7.50 um, and the schematic names the same units} -body {
    set uses [dict get [tt::read_mag [file join $root build chip_a mag pnp_group.mag]] uses]
    set units {}
    set bad {}
    dict for {id u} $uses {
        lassign $u cell x y turn
        if {$cell ne "pnp_unit"} { continue }
        lappend units $id
        if {$turn ne {1 0 0 1} || ![regexp {^xq_r(\d+)_c(\d+)$} $id -> r c] || abs($x - $c * 7.50) > 0.001 || abs($y - $r * 7.50) > 0.001} {
            lappend bad "$id $u"
        }
    }
    set fh [open [file join $root build chip_a pnp_group.spice]]
    set sch [lmap {- n} [regexp -all -inline -line {^(xq_\S+)\s} [read $fh]] { set n }]
    close $fh
    list [llength $units] $bad [expr {[lsort $units] eq [lsort $sch]}]
} -result [list [expr {4 * 6}] {} 1]

tcltest::cleanupTests
