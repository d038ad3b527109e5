# Tests of the op-amp cells opamp_la, opamp_a12 and opamp_a3 (oratrim::netlist opamp_* and
# read_counts, oratrim::tile oa_* and opamps, bin/oratrim netlist-opamps and tile-opamps):
# the pair row's halves on one common centroid, in the schematics and layouts built with
# both chips' stand-in counts and for k = 2 to 8; the bias leaf (opamp_bias) where the plan
# puts it, in the schematic and in the layout; a missing counts file, a garbled one and a missing,
# garbled or out-of-range key (ROLE_k, ROLE_m, ROLE_c, ROLE_ib_uA) refused with an error
# naming the file or the key, through both commands, leaving no op-amp view behind; every
# leaf instance of the built layouts wired as the schematic's of its name (hierarchical
# extraction); and two count sets tiled in both orders, each cell's bounding box equal to
# the pitch arithmetic written out below; the tiler's own checks of its pitch table (a
# via1 off its pad, a pad that is not the leaf's label, a dummy's tie near another net's
# met1) refused; and the optional key ROLE_leaves (a garbled value refused, the redrawn
# sets' pins written out by hand, today's leaves without the key).
# The sizing writes no counts file while it rejects (docs: "Op-amp sizing from the gm/ID
# tables", the counts file), so every case writes its own counts file under
# build/tests/opamp_cells/ and builds its own scratch chip build/oatest_* with the commands;
# nothing here reads build/CHIP/sizes.tcl or build/CHIP/opamps.tcl.
# Run from the repository root: tclsh tests/opamp_cells.test (about 15 s: twelve Magic
# tiling runs, seven extractions and three leaf checks).

package require tcltest 2.5
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root oratrim spec.tcl]
source [file join $root oratrim netlist.tcl]
source [file join $root oratrim tile.tcl]
source [file join $root checks res_strings.tcl]

namespace eval oc {
    # Counts files of the cases, and the scratch chips they build.
    variable counts_dir [file join $::root build tests opamp_cells]
    variable made {}
}
file delete -force $oc::counts_dir
file mkdir $oc::counts_dir

# Returns the text of the file at PATH; fails naming it if it is missing.
proc oc::slurp {path} {
    if {![file isfile $path]} { error "$path not found" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# Returns the half lines of op-amp schematic TEXT as a dict name -> {slot pins}: every
# xh_sSLOT line (pins G X XM S TG PB|NB CP CN VDD VSS). Fails if there is none.
proc oc::halves {text} {
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^xh_s(\d+)\s+((?:\S+\s+){9}\S+)\s+opamp_half_[np]$} $line -> slot pins]} {
            dict set out xh_s$slot [list $slot [regexp -all -inline {\S+} $pins]]
        }
    }
    if {![dict size $out]} { error "no opamp_half line in the schematic" }
    return $out
}

# Returns the pins {NB PB CN CP VDD VSS} of the bias leaf's line (xbias ... opamp_bias) in
# op-amp schematic TEXT. Fails if there is no such line, or more than one.
proc oc::bias {text} {
    set lines [regexp -all -inline -line {^xbias\s+((?:\S+\s+){5}\S+)\s+opamp_bias$} $text]
    if {[llength $lines] != 2} { error "[expr {[llength $lines] / 2}] xbias opamp_bias lines in the schematic, not 1" }
    return [regexp -all -inline {\S+} [lindex $lines 1]]
}

# Returns {L R centre nL nR} of the pair row in schematic TEXT: the mean slot of the
# halves with G on INN (L) and on INP (R), the row's centre slot, and their counts, the
# means printed with %.6g.
proc oc::centroids {text} {
    set sum [dict create L 0 R 0]
    set n [dict create L 0 R 0]
    set last 0
    dict for {name h} [halves $text] {
        lassign $h slot pins
        set last [expr {max($last, $slot)}]
        if {[lindex $pins 0] ni {INN INP}} { continue }
        set role [dict get {INN L INP R} [lindex $pins 0]]
        dict incr sum $role $slot
        dict incr n $role
    }
    if {[dict get $n L] == 0 || [dict get $n R] == 0} { error "the pair row has no L or no R half" }
    return [list [format %.6g [expr {double([dict get $sum L]) / [dict get $n L]}]] \
                 [format %.6g [expr {double([dict get $sum R]) / [dict get $n R]}]] \
                 [format %.6g [expr {$last / 2.0}]] [dict get $n L] [dict get $n R]]
}

# Returns the .mag file at PATH as a dict: box {x0 y0 x1 y1} (um) of its paint and its
# subcells as placed (labels and the checkpaint do not count), uses (instance -> {cell
# x_um y_um {a b d e}}) and labels (net -> {layer port}). Fails on a line it cannot read.
proc oc::read_mag {path} {
    set per_um 100.0
    set section ""
    set boxes {}
    set uses [dict create]
    set labels [dict create]
    set n 0
    foreach line [split [slurp $path] \n] {
        incr n
        set w [regexp -all -inline {\S+} $line]
        switch -glob -- [lindex $w 0] {
            "" - magic - tech - timestamp { }
            magscale { set per_um [expr {100.0 * [lindex $w 2] / [lindex $w 1]}] }
            << { set section [lindex $w 1] }
            rect { if {$section ni {checkpaint labels}} { lappend boxes [lrange $w 1 4] } }
            rlabel { set net [lindex $w end]; dict set labels $net [list [lindex $w 1] ""] }
            port { dict set labels $net [list [lindex [dict get $labels $net] 0] [lindex $w 1]] }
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
    set bb [list [tcl::mathfunc::min {*}[lmap b $boxes { lindex $b 0 }]] [tcl::mathfunc::min {*}[lmap b $boxes { lindex $b 1 }]] \
                 [tcl::mathfunc::max {*}[lmap b $boxes { lindex $b 2 }]] [tcl::mathfunc::max {*}[lmap b $boxes { lindex $b 3 }]]]
    return [dict create box [lmap v $bb { format %.3f [expr {$v / $per_um}] }] uses $uses labels $labels]
}

# --- the pitch arithmetic of an op-amp cell (um), written out ------------------------
#
# Leaves: opamp_half_n 5.82 x 11.98, opamp_half_p 5.995 x 14.105, opamp_bias 19.67 x 9.32,
# opamp_out 3.06 x 5.38, mim_cap 11.48 x 12.14 (its met3 plate, the outermost paint, ends
# 10.88 right of and 11.54 above the unit's lower left corner).
# Pair row at y = 0: 2k halves, a dummy half at each end and, for odd k, one in the
# middle. Bias row below it, mirrored in y: opamp_bias from y = -9.32. Output row above
# it, mirrored in y: m opamp_out units. All three rows start at x = 0.
# Cap block: 8.80 right of the widest row (0.50 to the VSS vertical, its half width 0.20,
# six steps of 0.80 to the X2 vertical, 1.20 to X2's stack, 1.30 to the BOT vertical,
# 0.80 on to the block); min(c, 2) rows of ceil(c / rows) units from y = 0.
# x: from -1.40 (the VDD vertical, 0.40 wide, centred 1.20 left of the rows) to the last
# cap column's plate.
# y: from -9.32 (the bias leaf's bottom) to the higher of the output row's top (the
# half's height + 5.38) and the top cap row's plate.

# Returns {half width, half height} (um) of op-amp input KIND (n or p).
proc oc::half_size {kind} {
    return [dict get {n {5.82 11.98} p {5.995 14.105}} $kind]
}

# Returns the x (um) of the cap block's left edge for input KIND with counts K and M.
proc oc::cap_x {kind k m} {
    set wh [lindex [half_size $kind] 0]
    return [expr {max((2 * $k + 2 + $k % 2) * $wh, $m * 3.06, 19.67) + 8.80}]
}

# Returns the expected bounding box {x0 y0 x1 y1} (um, %.3f) of an op-amp of input KIND
# (n or p) with counts K M C.
proc oc::bbox {kind k m c} {
    set hh [lindex [half_size $kind] 1]
    set rows [expr {min($c, 2)}]
    set cols [expr {($c + $rows - 1) / $rows}]
    set x1 [expr {[cap_x $kind $k $m] + ($cols - 1) * 11.48 + 10.88}]
    set y1 [expr {max($hh + 5.38, ($rows - 1) * 12.14 + 11.54)}]
    return [lmap v [list -1.40 -9.32 $x1 $y1] { format %.3f $v }]
}

# The two count sets (role -> {k m c}): set one, the stand-ins of both chips (pair row
# wider than the output row, k even and odd, c even); set two (k odd with c = 1 in la,
# the output row wider than the pair row in a12 (13 units, 39.78 um, against 34.92), k = 5
# with m = 1 and c = 5 in a3).
set sets {
    one {la {2 4 4} a12 {4 6 6} a3 {3 6 6}}
    two {la {3 2 1} a12 {2 13 3} a3 {5 1 5}}
}
# The set each chip's cases build: both chips' stand-ins are set one.
set standin {chip_a one chip_b one}

# Returns the counts dict of SET (role -> {k m c}): ROLE_k, ROLE_m, ROLE_c and ROLE_ib_uA
# (0.047 uA for la and a3, 0.47 uA for a12: values of the sizing's I_b bands).
proc oc::counts {set} {
    set out [dict create]
    dict for {role kmc} $set {
        foreach key {k m c} v $kmc { dict set out ${role}_$key $v }
        dict set out ${role}_ib_uA [dict get {la 0.047 a12 0.47 a3 0.047} $role]
    }
    return $out
}

# Returns the path of counts file NAME (build/tests/opamp_cells/NAME.tcl), written with a
# comment line and `dict create` of COUNTS (a dict, written as its list).
proc oc::counts_file {name counts} {
    variable counts_dir
    set path [file join $counts_dir $name.tcl]
    set fh [open $path w]
    puts $fh "# counts file of tests/opamp_cells.test, case file $name\ndict create $counts"
    close $fh
    return $path
}

# Returns the folder of scratch chip NAME (build/NAME), emptied; with dummy files in
# place of an earlier run's op-amp schematics and layouts if STALE is 1.
proc oc::chip {name stale} {
    variable made
    set dir [file join $::root build $name]
    file delete -force $dir
    file mkdir [file join $dir mag] [file join $dir gds]
    if {$stale} {
        foreach cell [oratrim::netlist::opamp_cells] {
            foreach f [list $cell.spice mag/$cell.mag gds/$cell.gds] {
                set fh [open [file join $dir $f] w]; puts $fh "earlier run"; close $fh
            }
        }
    }
    if {$name ni $made} { lappend made $name }
    return $dir
}

# Returns {exit_code message}: `bin/oratrim CMD ARGS` and the last line it printed.
proc oc::run {cmd args} {
    set code [catch {exec tclsh [file join $::root bin oratrim] $cmd {*}$args 2>@1} out]
    set lines [lsearch -all -inline -not [split [string trim $out] \n] {child process exited abnormally}]
    return [list $code [lindex $lines end]]
}

# Returns the op-amp views left under build/NAME (schematics, layouts, GDS), sorted.
proc oc::left {name} {
    set dir [file join $::root build $name]
    return [lsort [concat [glob -nocomplain -tails -directory $dir opamp_*.spice] \
        [glob -nocomplain -tails -directory $dir mag/opamp_*.mag] [glob -nocomplain -tails -directory $dir gds/opamp_*.gds]]]
}

# Returns {exit_code message left}: CMD (netlist-opamps or tile-opamps) run on scratch chip
# NAME with counts file NAME written from COUNTS, and the op-amp views left there; the chip
# holds an earlier run's views (dummies) first if STALE is 1.
proc oc::refused {cmd name counts stale} {
    chip $name $stale
    lassign [run $cmd $name [counts_file $name $counts]] code msg
    return [list $code $msg [left $name]]
}

# Returns the counts file of scratch chip NAME after building it from SET (role -> {k m c}):
# counts file NAME, then bin/oratrim netlist-opamps and, if LAYOUT is 1, tile-opamps. Fails
# with the command's message if either fails.
proc oc::build {name set {layout 1}} {
    chip $name 0
    set path [counts_file $name [counts $set]]
    foreach cmd [expr {$layout ? {netlist-opamps tile-opamps} : {netlist-opamps}}] {
        lassign [run $cmd $name $path] code msg
        if {$code} { error "bin/oratrim $cmd $name failed: $msg" }
    }
    return $path
}

# Returns, for the built cells of chip NAME tiled with SET, the list of mismatches: a
# cell's bounding box against oc::bbox, or an instance that is not where its name says
# (xh_sS at S half widths, mirrored left to right left of the row's centre; xbias, the
# opamp_bias, at x 0 below the pair row, mirrored in y; xo_I at I unit widths on the pair
# row, mirrored in y; xc_rR_cC in the cap block). Empty when everything holds.
proc oc::layout_misses {name set} {
    set miss {}
    dict for {role kmc} $set {
        lassign $kmc k m c
        lassign [oratrim::netlist::opamp_role $role] leaf kind
        lassign [half_size $kind] wh hh
        set mag [read_mag [file join $::root build $name mag opamp_$role.mag]]
        set want [bbox $kind $k $m $c]
        if {[dict get $mag box] ne $want} { lappend miss "$role box [dict get $mag box], not $want" }
        set ns [expr {2 * $k + 2 + $k % 2}]
        set xc [cap_x $kind $k $m]
        dict for {id u} [dict get $mag uses] {
            lassign $u cell x y turn
            if {[regexp {^xh_s(\d+)$} $id -> s]} {
                set flip [expr {2 * $s + 1 < $ns}]
                set ok [expr {$cell eq $leaf && abs($x - ($s + $flip) * $wh) < 0.001 && abs($y) < 0.001
                              && $turn eq [expr {$flip ? {-1 0 0 1} : {1 0 0 1}}]}]
            } elseif {$id eq "xbias"} {
                set ok [expr {$cell eq "opamp_bias" && abs($x) < 0.001 && abs($y) < 0.001 && $turn eq {1 0 0 -1}}]
            } elseif {[regexp {^xo_(\d+)$} $id -> i]} {
                set ok [expr {$cell eq "opamp_out" && abs($x - $i * 3.06) < 0.001
                              && abs($y - $hh - 5.38) < 0.001 && $turn eq {1 0 0 -1}}]
            } elseif {[regexp {^xc_r(\d+)_c(\d+)$} $id -> r cc]} {
                set ok [expr {$cell eq "mim_cap" && abs($x - $xc - $cc * 11.48) < 0.001
                              && abs($y - $r * 12.14) < 0.001 && $turn eq {1 0 0 1}}]
            } else {
                set ok 0
            }
            if {!$ok} { lappend miss "$role $id $u" }
        }
        set n [dict size [dict get $mag uses]]
        if {$n != $ns + 1 + $m + $c} { lappend miss "$role has $n instances, not [expr {$ns + 1 + $m + $c}]" }
    }
    return $miss
}

# Returns {mismatch lines, instances, inner nets matched} of the built cell opamp_ROLE of
# chip NAME: Magic's hierarchical extraction of its layout, each half, opamp_bias,
# opamp_out and mim_cap instance's pins against the schematic TEXT (default: the built schematic), with
# the extraction and comparison of the string check (checks/res_strings.tcl) as they are.
# LVS compares the flattened netlist, where two halves trading places match too.
proc oc::wiring {name role {text ""}} {
    set cell opamp_$role
    set half [lindex [oratrim::netlist::opamp_role $role] 0]
    set leaves [list $half opamp_bias opamp_out mim_cap]
    set sch_path [file join $::root build $name $cell.spice]
    if {$text eq ""} { set text [slurp $sch_path] }
    set sch_sub [strings::subckt [strings::parse $text $sch_path] $cell $sch_path]
    set sp [strings::extract [file join $::root build $name mag $cell.mag] $cell $half \
        [file join $::root leaf] [file join $::root build $name opamp_cells $cell]]
    set lay_subs [strings::parse [slurp $sp] $sp]
    set lay_sub [strings::subckt $lay_subs $cell $sp]
    set sch [dict create]
    set lay [dict create]
    foreach unit $leaves {
        set others [lsearch -all -inline -not -exact $leaves $unit]
        set lp [file join $::root leaf $unit.spice]
        set ports [dict get [strings::subckt [strings::parse [slurp $lp] $lp] $unit $lp] ports]
        set lports [dict get [strings::subckt $lay_subs $unit $sp] ports]
        set sch [dict merge $sch [strings::unit_pins $sch_sub $unit $ports $others 0 $sch_path]]
        set lay [dict merge $lay [strings::unit_pins $lay_sub $unit $lports $others 1 $sp]]
    }
    return [strings::compare $sch $lay [dict get $sch_sub ports] [dict get $lay_sub ports] leaf]
}

# Returns schematic TEXT with the instance names of slots 1 and 2 swapped.
proc oc::swap12 {text} {
    return [join [lmap line [split $text \n] { string map {xh_s1 xh_s2 xh_s2 xh_s1} $line }] \n]
}

# --- 1. the pair row's common centroid -------------------------------------------------

dict for {chip set} $standin {
    foreach role {la a12 a3} {
        test oc-1.1-$chip-$role "$chip's stand-in counts through netlist-opamps: in opamp_$role.spice L and R halves have one x centroid, the row's centre, k of each" -body {
            set name oatest_c11_${chip}_$role
            oc::build $name [dict get $sets $set] 0
            set text [oc::slurp [file join $root build $name opamp_$role.spice]]
            set k [lindex [dict get $sets $set $role] 0]
            lassign [oc::centroids $text] l r centre nl nr
            list [expr {$l eq $r && $r eq $centre}] [expr {$nl == $k && $nr == $k}]
        } -result {1 1}
    }
}

test oc-1.2 {k = 2 to 8, each through netlist-opamps with its own counts file: L and R centroids equal the row's centre, k of each, dummies at both ends} -body {
    set out {}
    for {set k 2} {$k <= 8} {incr k} {
        set name oatest_c12_k$k
        oc::build $name [dict replace [dict get $sets one] a12 [list $k 1 1]] 0
        set text [oc::slurp [file join $root build $name opamp_a12.spice]]
        lassign [oc::centroids $text] l r centre nl nr
        set slots [oratrim::netlist::opamp_pair_slots $k]
        lappend out [list $k [expr {$l eq $r && $r eq $centre && $nl == $k && $nr == $k}] \
            [lindex $slots 0][lindex $slots end] [llength $slots]]
    }
    set out
} -result {{2 1 DD 6} {3 1 DD 9} {4 1 DD 10} {5 1 DD 13} {6 1 DD 14} {7 1 DD 17} {8 1 DD 18}}

test oc-1.3 {the centroid of this suite tells apart chip A's a12 with the names of slots 1 (L) and 2 (R) swapped} -body {
    oc::build oatest_c13 [dict get $sets [dict get $standin chip_a]] 0
    set text [oc::slurp [file join $root build oatest_c13 opamp_a12.spice]]
    set swapped [oc::swap12 $text]
    set h [oc::halves $text]
    lassign [oc::centroids $swapped] l r centre
    list [lindex [dict get $h xh_s1] 1 0] [lindex [dict get $h xh_s2] 1 0] [expr {$l ne $r}] [expr {$swapped ne $text}]
} -result {INN INP 1 1}

dict for {chip set} $standin {
    test oc-1.4-$chip "$chip's stand-in layouts: the L and R halves (roles from the schematic) have one x centre, half of each mirrored left to right for even k" -body {
        set name oatest_c14_$chip
        oc::build $name [dict get $sets $set]
        set out {}
        foreach role {la a12 a3} {
            set h [oc::halves [oc::slurp [file join $root build $name opamp_$role.spice]]]
            set uses [dict get [oc::read_mag [file join $root build $name mag opamp_$role.mag]] uses]
            set wh [dict get {la 5.995 a12 5.82 a3 5.995} $role]
            set sx [dict create L 0.0 R 0.0]
            set nf [dict create L 0 R 0]
            set n [dict create L 0 R 0]
            dict for {hname hv} $h {
                set g [lindex $hv 1 0]
                if {$g ni {INN INP}} { continue }
                set side [dict get {INN L INP R} $g]
                lassign [dict get $uses $hname] - x - turn
                set a [lindex $turn 0]
                dict set sx $side [expr {[dict get $sx $side] + $x - ($a < 0 ? $wh / 2.0 : -$wh / 2.0)}]
                dict incr n $side
                if {$a < 0} { dict incr nf $side }
            }
            set k [dict get $n L]
            lappend out [list $role [format %.3f [expr {[dict get $sx L] / $k}]] [format %.3f [expr {[dict get $sx R] / $k}]] \
                [expr {$k % 2 || ([dict get $nf L] == $k / 2 && [dict get $nf R] == $k / 2)}]]
        }
        lmap o $out { list [lindex $o 0] [expr {[lindex $o 1] eq [lindex $o 2]}] [lindex $o 3] }
    } -result {{la 1 1} {a12 1 1} {a3 1 1}}
}

test oc-1.5 {la_k = 1 is refused by netlist-opamps, naming the key: one half a side has no common centroid in a row} -body {
    oc::refused netlist-opamps oatest_c15 [dict replace [oc::counts [dict get $sets one]] la_k 1] 0
} -match glob -result {1 {*oatest_c15.tcl: la_k = '1' is not a whole number from 2 to 32 (*common centroid*)} {}}

dict for {chip set} $standin {
    test oc-1.6-$chip "$chip's stand-in layouts, extracted hierarchically: every leaf instance is wired as the schematic's of its name; X1, X2, TAIL, PB, CN and CP map one to one" -body {
        set name oatest_c16_$chip
        oc::build $name [dict get $sets $set]
        lmap role {la a12 a3} {
            lassign [oc::wiring $name $role] lines n inner
            list $role [llength $lines] $inner
        }
    } -result {{la 0 6} {a12 0 6} {a3 0 6}}
}

test oc-1.7 {the instance comparison finds chip A's a12 layout unlike a schematic with slots 1 (L) and 2 (R) swapped} -body {
    oc::build oatest_c17 [dict get $sets [dict get $standin chip_a]]
    set swapped [oc::swap12 [oc::slurp [file join $root build oatest_c17 opamp_a12.spice]]]
    lassign [oc::wiring oatest_c17 a12 $swapped] lines
    expr {[llength $lines] > 0 && [string match "leaf xh_s1 pin G: schematic INP, layout INN: *" [lindex $lines 0]]}
} -result 1

# --- 2. the bias leaf ------------------------------------------------------------------

dict for {chip set} $standin {
    test oc-2.1-$chip "$chip's stand-in schematics: xbias is one opamp_bias with NB on IB and PB, CN and CP on the nets of the same names" -body {
        set name oatest_c21_$chip
        oc::build $name [dict get $sets $set] 0
        lmap role {la a12 a3} {
            oc::bias [oc::slurp [file join $root build $name opamp_$role.spice]]
        }
    } -result {{IB PB CN CP VDD VSS} {IB PB CN CP VDD VSS} {IB PB CN CP VDD VSS}}

    # The plan (oratrim::tile::oa_rows): opamp_bias at x = 0 below the pair row, mirrored in
    # y (VSS rail against the pair row's VSS rail), so its outline spans -h to 0; the .mag
    # holds the origin after the turn, at y = 0.
    test oc-2.2-$chip "$chip's stand-in layouts: xbias is opamp_bias at x 0, mirrored in y below the pair row, as the plan says" -body {
        set name oatest_c22_$chip
        set counts [oratrim::netlist::read_counts [oc::build $name [dict get $sets $set]] $name]
        set out {}
        foreach role {la a12 a3} {
            set plan [oratrim::netlist::opamp_plan $counts $role]
            set inst [lsearch -inline -index 0 [dict get [oratrim::tile::oa_rows $plan] insts] xbias]
            set u [dict get [oc::read_mag [file join $root build $name mag opamp_$role.mag]] uses xbias]
            lassign [oratrim::tile::oa_size [lindex $inst 1]] - h
            lappend out [list $inst [expr {[lindex $u 0] eq [lindex $inst 1] && abs([lindex $u 1]) < 0.001
                && abs([lindex $u 2]) < 0.001 && abs([lindex $inst 3] + $h) < 0.001 && [lindex $u 3] eq {1 0 0 -1}}]]
        }
        set out
    } -result {{{xbias opamp_bias 0.0 -9.32 0 1} 1} {{xbias opamp_bias 0.0 -9.32 0 1} 1} {{xbias opamp_bias 0.0 -9.32 0 1} 1}}
}

test oc-2.3 {the bias line reader of this suite refuses a schematic without xbias and one with two} -body {
    set one "xbias IB PB CN CP VDD VSS opamp_bias\n"
    list [catch {oc::bias "* none\n"} m1] $m1 [catch {oc::bias "$one$one"} m2] $m2
} -result {1 {0 xbias opamp_bias lines in the schematic, not 1} 1 {2 xbias opamp_bias lines in the schematic, not 1}}

# --- 3. counts files: missing, garbled, a key missing, garbled or just past a limit --------

set base [oc::counts [dict get $sets one]]

foreach role {la a12 a3} {
    foreach s {k m c} {
        test oc-3.1-${role}_$s "a counts file without ${role}_$s is refused by netlist-opamps, naming it, and no op-amp schematic is left" -body {
            oc::refused netlist-opamps oatest_c31_${role}_$s [dict remove $base ${role}_$s] 0
        } -match glob -result [list 1 "*oatest_c31_${role}_$s.tcl: counts have no key ${role}_$s (*" {}]
    }
}

foreach {id key value} {
    3.2a a12_k four  3.2b a12_m 2.5  3.2c la_c {}  3.2d a3_k {3 4}  3.2e la_m -1  3.2f a3_c 1e400
    3.2g la_k NaN
} {
    test oc-$id "$key = '$value' (garbled) is refused by netlist-opamps, naming the key" -body {
        oc::refused netlist-opamps oatest_c[string map {. _} $id] [dict replace $base $key $value] 0
    } -match glob -result [list 1 "*: $key = '$value' is not a whole number from *" {}]
}

foreach {id key value} {
    3.3a a12_k 1  3.3b a12_k 33  3.3c la_m 0  3.3d la_m 401  3.3e a3_c 0  3.3f a3_c 101
} {
    test oc-$id "$key = $value, just past a limit, is refused by netlist-opamps, naming the key" -body {
        oc::refused netlist-opamps oatest_c[string map {. _} $id] [dict replace $base $key $value] 0
    } -match glob -result [list 1 "*: $key = '$value' is not a whole number from *" {}]
}

test oc-3.4 {the counts and bias currents at the limits are taken: k 2 and 32, m 1 and 400, c 1 and 100, I_b 0.001 and 8.2 uA} -body {
    set out {}
    foreach {tag kmc ib} {lo {2 1 1} 0.001 hi {32 400 100} 8.2} {
        set name oatest_c34_$tag
        oc::chip $name 0
        lassign $kmc k m c
        set path [oc::counts_file $name [dict replace $base a12_k $k a12_m $m a12_c $c a12_ib_uA $ib]]
        lassign [oc::run netlist-opamps $name $path] code
        set head [lindex [split [oc::slurp [file join $root build $name opamp_a12.spice]] \n] 0]
        regexp {k = (\d+) halves a side, m = (\d+) output units, c = (\d+) Miller units} $head -> hk hm hc
        lappend out [list $code $hk $hm $hc]
    }
    set out
} -result {{0 2 1 1} {0 32 400 100}}

test oc-3.5 {an unknown op-amp role is refused, naming it} -body {
    oc::chip oatest_c35 0
    oratrim::netlist::opamp_plan [oratrim::netlist::read_counts [oc::counts_file oatest_c35 $base] oatest_c35] a4
} -returnCodes error -result {unknown op-amp role 'a4': la, a12, a3}

test oc-3.6 {a counts file with a12_m a word is refused by netlist-opamps, naming the key, and an earlier run's schematics go} -body {
    lassign [oc::refused netlist-opamps oatest_c36 [dict replace $base a12_m six] 1] code msg left
    list $code $msg [lsearch -all -inline $left opamp_*.spice]
} -match glob -result {1 {*oatest_c36.tcl: a12_m = 'six' is not a whole number from 1 to 400 *} {}}

test oc-3.7 {tile-opamps with no a3_c fails, naming the key, and removes an earlier run's op-amp layouts} -body {
    lassign [oc::refused tile-opamps oatest_c37 [dict remove $base a3_c] 1] code msg left
    list $code $msg [lsearch -all -inline -not $left opamp_*.spice]
} -match glob -result {1 {*oatest_c37.tcl: counts have no key a3_c (*} {}}

test oc-3.8 {no counts file: both commands fail naming it (the default build/CHIP/opamps.tcl, or the one given) and saying that bin/oratrim opamps writes it only when the sizing passes; nothing is left} -body {
    oc::chip oatest_c38 1
    set out {}
    foreach cmd {netlist-opamps tile-opamps} {
        lappend out {*}[oc::run $cmd oatest_c38] {*}[oc::run $cmd oatest_c38 [file join $oc::counts_dir none.tcl]]
    }
    list {*}$out [oc::left oatest_c38]
} -match glob -result {1 {oratrim netlist-opamps: */build/oatest_c38/opamps.tcl not found: bin/oratrim opamps oatest_c38 writes it only when the op-amp sizing passes every role} 1 {*/build/tests/opamp_cells/none.tcl not found: bin/oratrim opamps oatest_c38 writes it only when*} 1 {oratrim tile-opamps: */build/oatest_c38/opamps.tcl not found: *only when the op-amp sizing passes every role} 1 {*/none.tcl not found: *} {}}

test oc-3.9 {a counts file with an unbalanced brace is refused by both commands, naming the file; nothing is left} -body {
    oc::chip oatest_c39 1
    set path [file join $oc::counts_dir oatest_c39.tcl]
    set fh [open $path w]; puts $fh "dict create la_k \{2 la_m 4"; close $fh
    list {*}[oc::run netlist-opamps oatest_c39 $path] {*}[oc::run tile-opamps oatest_c39 $path] [oc::left oatest_c39]
} -match glob -result {1 {*oatest_c39.tcl: Tcl error in dict file: *} 1 {*oatest_c39.tcl: Tcl error in dict file: *} {}}

test oc-3.10 {a counts file with a key it does not know (la_kk) is refused, naming the key} -body {
    oc::refused netlist-opamps oatest_c310 [dict replace $base la_kk 2] 0
} -match glob -result {1 {*oatest_c310.tcl: unknown key la_kk (a counts file holds la_k, la_m, la_c, la_ib_uA, *)} {}}

foreach {id edit want} {
    3.11a {remove la_ib_uA}       {counts have no key la_ib_uA (*}
    3.11b {replace a12_ib_uA x}   {a12_ib_uA = 'x' is not a number from 0.001 to 8.2 (*}
    3.11c {replace a3_ib_uA 0.0009} {a3_ib_uA = '0.0009' is not a number from 0.001 to 8.2 (*}
    3.11d {replace la_ib_uA 8.21}  {la_ib_uA = '8.21' is not a number from 0.001 to 8.2 (*}
    3.11e {replace a12_ib_uA NaN}  {a12_ib_uA = 'NaN' is not a number from 0.001 to 8.2 (*}
} {
    test oc-$id "the bias current: [lrange $edit 1 end] ([lindex $edit 0]) is refused by netlist-opamps, naming the key" -body {
        oc::refused netlist-opamps oatest_c[string map {. _} $id] [dict [lindex $edit 0] $base {*}[lrange $edit 1 end]] 0
    } -match glob -result [list 1 "*oatest_c[string map {. _} $id].tcl: $want" {}]
}

test oc-3.12 {a counts file that runs a program is refused and the program does not run} -setup {
    file delete /tmp/oratrim-opamp-cells-test-exec-marker
} -body {
    oc::chip oatest_c312 0
    set path [file join $oc::counts_dir oatest_c312.tcl]
    set fh [open $path w]
    puts $fh "exec touch /tmp/oratrim-opamp-cells-test-exec-marker\ndict create $base"
    close $fh
    lassign [oc::run netlist-opamps oatest_c312 $path] code msg
    list $code [string match {*oatest_c312.tcl: Tcl error in dict file: *} $msg] \
        [file exists /tmp/oratrim-opamp-cells-test-exec-marker] [oc::left oatest_c312]
} -cleanup {
    file delete /tmp/oratrim-opamp-cells-test-exec-marker
} -result {1 1 0 {}}

test oc-3.13 {usage: no chip, or a third argument, is refused by both commands} -body {
    lmap {cmd args} {netlist-opamps {} netlist-opamps {a b c} tile-opamps {} tile-opamps {a b c}} {
        lindex [oc::run $cmd {*}$args] 1
    }
} -match glob -result {{oratrim netlist-opamps: usage: oratrim netlist-opamps CHIP ?COUNTS_FILE?*} {oratrim netlist-opamps: usage:*} {oratrim tile-opamps: usage: oratrim tile-opamps CHIP ?COUNTS_FILE?*} {oratrim tile-opamps: usage:*}}

# --- 4. two count sets, both orders -----------------------------------------------------

# Both sets' expected boxes, as oc::bbox works them out (every box from x0 = -1.40 and
# y0 = -9.32; the bias row, 19.67 wide, is never the widest):
#   one: la  p k 2: 6 x 5.995 = 35.97 > 4 x 3.06 = 12.24; 2 x 2 caps:
#            x1 = 35.97 + 8.80 + 11.48 + 10.88 = 67.13; y1 = max(14.105 + 5.38, 12.14 + 11.54) = 23.68
#        a12 n k 4: 10 x 5.82 = 58.20 > 6 x 3.06 = 18.36; 2 x 3 caps:
#            x1 = 58.20 + 8.80 + 2 x 11.48 + 10.88 = 100.84; y1 = max(17.36, 23.68) = 23.68
#        a3  p k 3: 9 x 5.995 = 53.955 > 18.36; 2 x 3 caps:
#            x1 = 53.955 + 8.80 + 22.96 + 10.88 = 96.595; y1 = 23.68
#   two: la  p k 3: 53.955 > 2 x 3.06 = 6.12; 1 cap: x1 = 53.955 + 8.80 + 10.88 = 73.635;
#            y1 = max(19.485, 11.54) = 19.485
#        a12 n k 2: 6 x 5.82 = 34.92 < 13 x 3.06 = 39.78; 2 x 2 caps (3 units):
#            x1 = 39.78 + 8.80 + 11.48 + 10.88 = 70.94; y1 = 23.68
#        a3  p k 5: 13 x 5.995 = 77.935 > 3.06; 2 x 3 caps (5 units):
#            x1 = 77.935 + 8.80 + 22.96 + 10.88 = 120.575; y1 = 23.68
test oc-4.0 {oc::bbox gives the boxes worked out above} -body {
    set out {}
    dict for {name set} $sets {
        dict for {role kmc} $set {
            lappend out [oc::bbox [lindex [oratrim::netlist::opamp_role $role] 1] {*}$kmc]
        }
    }
    set out
} -result {{-1.400 -9.320 67.130 23.680} {-1.400 -9.320 100.840 23.680} {-1.400 -9.320 96.595 23.680} {-1.400 -9.320 73.635 19.485} {-1.400 -9.320 70.940 23.680} {-1.400 -9.320 120.575 23.680}}

foreach {id first second} {4.1 one two 4.2 two one} {
    test oc-$id "tiling set $first then set $second: each of the six cells has its own set's box and placement" -body {
        set out {}
        foreach name [list $first $second] {
            lappend out [catch {oc::build oatest_c[string map {. _} $id]_$name [dict get $sets $name]} msg]
        }
        foreach name [list $first $second] {
            lappend out [oc::layout_misses oatest_c[string map {. _} $id]_$name [dict get $sets $name]]
        }
        set out
    } -result {0 0 {} {}}
}

test oc-4.3 {set two's cells are labelled INP INN OUT IB VDD VSS as ports 1 to 6, on metal, and hold the schematic's instances} -body {
    oc::build oatest_c43 [dict get $sets two]
    set out {}
    foreach role {la a12 a3} {
        set mag [oc::read_mag [file join $root build oatest_c43 mag opamp_$role.mag]]
        set sch [oc::slurp [file join $root build oatest_c43 opamp_$role.spice]]
        set names [lmap {- n} [regexp -all -inline -line {^(x\S+)\s} $sch] { set n }]
        lappend out [dict get $mag labels] [expr {[lsort [dict keys [dict get $mag uses]]] eq [lsort $names]}]
    }
    lsort -unique [lmap {l same} $out { list $l $same }]
} -result {{{INP {metal2 1} INN {metal2 2} OUT {metal2 3} IB {metal1 4} VDD {metal1 5} VSS {metal1 6}} 1}}

test oc-4.4 {the .mag reader of this suite refuses a garbled line and a missing file} -body {
    set dir [oc::chip oatest_reader 0]
    set fh [open [file join $dir mag bad.mag] w]
    puts $fh "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 10 10\nrekt 0 0 1\n<< end >>"
    close $fh
    list [catch {oc::read_mag [file join $dir mag bad.mag]} m1] $m1 [catch {oc::read_mag [file join $dir mag none.mag]} m2] $m2
} -match glob -result {1 {*bad.mag line 5: not a line this test reads: rekt 0 0 1} 1 {*none.mag not found}}

# --- 5. the tiler's checks of its pitch table ------------------------------------------

# Returns what oratrim::tile::oa_check_table says (ok, or its error) with the pitch
# table's entry KEYS (a path into oa_leaf) set to VALUE; the table is restored after.
proc oc::table_check {keys value} {
    set saved $oratrim::tile::oa_leaf
    dict set oratrim::tile::oa_leaf {*}$keys $value
    set code [catch {oratrim::tile::oa_check_table} msg]
    set oratrim::tile::oa_leaf $saved
    return [expr {$code ? $msg : "ok"}]
}

test oc-5.1 {the pitch table check: a via1 on its pad's edge passes, 0.005 um past it fails (x and y)} -body {
    list [oc::table_check {opamp_half_n via_x X} 4.925] [oc::table_check {opamp_half_n via_x X} 4.93] \
         [oc::table_check {opamp_half_p tracks X2} {6.38 X2}] [oc::table_check {opamp_half_p tracks X2} {6.385 X2}] \
         [oc::table_check {opamp_half_n tracks CP} {7.45 {}}]
} -result {ok {opamp_half_n: the via1 at 4.93 5.55 um (track X1) is not inside pad X {3.160 5.355 5.055 6.450}} ok {opamp_half_p: the via1 at 4.28 6.385 um (track X2) is not inside pad X {3.335 5.300 5.230 6.510}} {opamp_half_n: track CP carries no net}}

# Returns the last line that Magic printed after checking the leaves against the pitch
# table with the entry KEYS of oa_leaf set to VALUE (none when KEYS is empty).
proc oc::leaf_check {keys value} {
    set dir [file join $oc::counts_dir leafcheck]
    file mkdir $dir
    set script [file join $dir check.tcl]
    set edit [expr {[llength $keys] ? "dict set oratrim::tile::oa_leaf $keys [list $value]" : ""}]
    set fh [open $script w]
    puts $fh [string map [list @ROOT@ [list $::root] @EDIT@ $edit] {
set root @ROOT@
foreach f {spec netlist tile} { source [file join $root oratrim $f.tcl] }
snap internal
addpath [file join $root leaf]
@EDIT@
if {[catch {oratrim::tile::check_opamp_leaves [file join $root leaf]} msg]} { puts "LEAFCHECK $msg" } else { puts "LEAFCHECK ok" }
quit -noprompt}]
    close $fh
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1} out
    set lines [lsearch -all -inline [split $out \n] {LEAFCHECK *}]
    if {![llength $lines]} { return "no verdict: [lrange [split $out \n] end-3 end]" }
    return [string range [lindex $lines end] 10 end]
}

test oc-5.2 {the leaves against the pitch table in Magic: the table passes; opamp_bias 0.005 um wider, or its NB pad 0.005 um higher, fails} -body {
    list [oc::leaf_check {} {}] [oc::leaf_check {opamp_bias w} 19.675] \
         [oc::leaf_check {opamp_bias pads NB} {4.840 3.875 5.240 4.275}]
} -result {ok {leaf opamp_bias is 0.0 0.0 19.67 9.32 um, the pitch table says 0 0 19.675 9.32} {opamp_bias port NB is labelled over {4.84 3.87 5.24 4.27} um, the pitch table's pad is {4.840 3.875 5.240 4.275}}}

# --- 6. the leaf sets: ROLE_leaves ------------------------------------------------------

# Returns the lines of instances NAMES in op-amp schematic TEXT, each as one space-separated
# string (name, nets, leaf).
proc oc::inst_lines {text names} {
    set out {}
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {[lindex $w 0] in $names} { lappend out [join $w { }] }
    }
    return $out
}

foreach {id key value} {6.1a la_leaves redrawnn  6.1b a12_leaves {}  6.1c a3_leaves default  6.1d a12_leaves {redrawn redrawn}} {
    test oc-$id "$key = '$value' (garbled) is refused by netlist-opamps, naming the key, and no op-amp schematic is left" -body {
        oc::refused netlist-opamps oatest_c[string map {. _} $id] [dict replace $base $key $value] 0
    } -match glob -result [list 1 "*: $key = '$value' is not redrawn (the role's own leaves; leave the key out for today's)" {}]
}

test oc-6.2 {tile-opamps refuses a garbled la_leaves too, naming the key, and removes an earlier run's op-amp layouts} -body {
    lassign [oc::refused tile-opamps oatest_c62 [dict replace $base la_leaves new] 1] code msg left
    list $code $msg [lsearch -all -inline -not $left opamp_*.spice]
} -match glob -result {1 {*oatest_c62.tcl: la_leaves = 'new' is not redrawn *} {}}

test oc-6.3 {every role redrawn (set one's counts): the dummy, the first L half, the bias leaf and the first output unit of each cell, pins written out by hand} -body {
    set name oatest_c63
    oc::chip $name 0
    set path [oc::counts_file $name [dict merge $base {la_leaves redrawn a12_leaves redrawn a3_leaves redrawn}]]
    lassign [oc::run netlist-opamps $name $path] code msg
    set out [list $code]
    foreach role {la a12 a3} {
        lappend out {*}[oc::inst_lines [oc::slurp [file join $root build $name opamp_$role.spice]] {xh_s0 xh_s1 xbias xo_0}]
    }
    set out
} -result {0 {xh_s0 VDD VSS VDD VDD VDD VSS VDD VSS VDD VSS opamp_la_half} {xh_s1 INN X1 X1 TAIL PB IB CP CN VDD VSS opamp_la_half} {xbias IB PB CN CP VDD VSS opamp_la_bias} {xo_0 OUT X2 PB VDD VSS opamp_la_out} {xh_s0 VSS VSS VSS VSS VSS VDD VDD VSS VDD VSS opamp_a12_half} {xh_s1 INN X1 X1 TAIL IB FB CP CN VDD VSS opamp_a12_half} {xbias IB PB CN CP FB VDD VSS opamp_a12_bias} {xo_0 OUT X2 PB VDD VSS opamp_out} {xh_s0 VDD VDD VDD VDD VDD VSS VDD VSS VDD VSS opamp_a3_half} {xh_s1 INN X1 X1 TAIL PB IB CP CN VDD VSS opamp_a3_half} {xbias IB PB CN CP VDD VSS opamp_a3_bias} {xo_0 OUT X2 PB VDD VSS opamp_out}}

test oc-6.4 {without ROLE_leaves every role keeps today's leaves; a12 redrawn alone changes a12 only and adds FB to its channel} -body {
    set plain [oratrim::netlist::read_counts [oc::counts_file oatest_c64a $base] oatest_c64a]
    set one [oratrim::netlist::read_counts [oc::counts_file oatest_c64b [dict replace $base a12_leaves redrawn]] oatest_c64b]
    list [lmap r {la a12 a3} { dict get [oratrim::netlist::opamp_plan $plain $r] leaf }] \
         [lmap r {la a12 a3} { dict get [oratrim::netlist::opamp_plan $one $r] leaf }] \
         [oratrim::tile::oa_channel_nets [oratrim::netlist::opamp_plan $plain a12]] \
         [oratrim::tile::oa_channel_nets [oratrim::netlist::opamp_plan $one a12]]
} -result {{opamp_half_p opamp_half_n opamp_half_p} {opamp_half_p opamp_a12_half opamp_half_p} {VSS IB PB CN CP X1 X2} {VSS IB PB FB CN CP X1 X2}}

test oc-6.5 {the ties' check against the halves' met1: the table passes; a tie from la's G to its TG, across the row, fails} -body {
    set saved $oratrim::tile::oa_ties
    set ok [catch {oratrim::tile::oa_check_ties [file join $root leaf]} m1]
    dict set oratrim::tile::oa_ties opamp_la_half {{G TG}}
    set bad [catch {oratrim::tile::oa_check_ties [file join $root leaf]} m2]
    set oratrim::tile::oa_ties $saved
    list $ok $m1 $bad $m2
} -match glob -result {0 {} 1 {opamp_la_half: tie {G TG} at * um comes within 0.14 um of met1 * of another net}}

foreach name $oc::made { file delete -force [file join $root build $name] }
tcltest::cleanupTests
