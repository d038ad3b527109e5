# Tests of oratrim::netlist (no Magic): the plan of the resistor array and the
# written res_array schematic (strings, orientation, centroids, end dummies), the
# PNP group's common centroid, refusal of bad counts and bad sizes files, a sizes file
# with no op-amp key writing the three views and nothing else (the op-amps are
# bin/oratrim netlist-opamps, tests/opamp_cells.test), and a row count choice that
# does not depend on the order of calls.
# Run from the repository root: tclsh tests/netlist.test (under 1 s).

package require tcltest 2.5
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root oratrim spec.tcl]
source [file join $root oratrim netlist.tcl]
set cases [file join $here cases netlist]
set scratch [file join $root build tests netlist]

# The counts of both chips' sizes dicts (build/CHIP/sizes.tcl at the time of writing;
# netlist-0.1 holds the built files to them).
set sizes_a [dict create chip chip_a pnp_units_per_branch 4 \
    r1_series 16 r1_parallel 1 r2_series 11 r2_parallel 8]
set sizes_b [dict create chip chip_b pnp_units_per_branch 4 \
    r1_series 17 r1_parallel 1 r2_series 11 r2_parallel 10]

namespace eval nl {}

# Returns the dict instance -> {R0 R1 SUB} of the res_finger lines in netlist TEXT.
proc nl::fingers {text} {
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(xr_r\d+_c\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+res_finger$} $line -> name r0 r1 sub]} {
            dict set out $name [list $r0 $r1 $sub]
        }
    }
    return $out
}

# Returns {row col} of an instance name xr_rROW_cCOL or xq_rROW_cCOL.
proc nl::pos {name} {
    if {![regexp {^x[rq]_r(\d+)_c(\d+)$} $name -> r c]} { error "not a grid name: $name" }
    return [list $r $c]
}

# Returns the strings that hang from NET in FINGERS (from nl::fingers): for each finger
# whose R0 is on NET, the list of fingers followed from R1 to the next finger's R0 down
# to VSS. Fails on a net shared by more than two heads, a dead end or a loop.
proc nl::trace {fingers net} {
    set by_r0 [dict create]
    set by_r1 [dict create]
    dict for {name pins} $fingers {
        dict lappend by_r0 [lindex $pins 0] $name
        dict lappend by_r1 [lindex $pins 1] $name
    }
    set strings {}
    foreach first [expr {[dict exists $by_r0 $net] ? [dict get $by_r0 $net] : {}}] {
        set str [list $first]
        set next [lindex [dict get $fingers $first] 1]
        while {$next ne "VSS"} {
            if {![dict exists $by_r0 $next] || [llength [dict get $by_r0 $next]] != 1
                    || [llength [dict get $by_r1 $next]] != 1} {
                error "net $next is not one R1 to one R0"
            }
            set f [dict get $by_r0 $next]
            if {$f in $str} { error "string from $first loops at $f" }
            lappend str $f
            set next [lindex [dict get $fingers $f] 1]
        }
        lappend strings $str
    }
    return $strings
}

# Returns the centroid {col row} of instance NAMES, each printed with %.6g.
proc nl::centroid {names} {
    set sc 0.0
    set sr 0.0
    foreach n $names {
        lassign [pos $n] r c
        set sc [expr {$sc + $c}]
        set sr [expr {$sr + $r}]
    }
    set k [llength $names]
    return [list [format %.6g [expr {$sc / $k}]] [format %.6g [expr {$sr / $k}]]]
}

# Returns a scratch root holding CASE (a file of tests/cases/netlist) as
# build/chip_a/sizes.tcl, emptied first.
proc nl::case_root {case} {
    set dir [file join $::scratch $case]
    file delete -force $dir
    file mkdir [file join $dir build chip_a]
    file copy [file join $::cases $case.tcl] [file join $dir build chip_a sizes.tcl]
    return $dir
}

# Returns {code message files}: the result of write_all on the scratch root of CASE,
# and the .spice files left in it.
proc nl::write_case {case} {
    set dir [case_root $case]
    set code [catch {oratrim::netlist::write_all $dir chip_a} msg]
    return [list $code $msg [glob -nocomplain -tails -directory [file join $dir build chip_a] *.spice]]
}

# --- the counts this suite uses ---------------------------------------------------

test netlist-0.1 {the built sizes files hold the counts this suite uses (run make first)} -body {
    set out {}
    foreach chip {chip_a chip_b} want [list $sizes_a $sizes_b] {
        set s [oratrim::netlist::read_sizes $root $chip]
        dict for {key value} $want {
            if {$key ne "chip" && [dict get $s $key] != $value} {
                lappend out "$chip $key [dict get $s $key] not $value"
            }
        }
    }
    set out
} -result {}

# --- the plan and the written res_array schematic, both chips -----------------------

# Chip A: 16 + 11 x 8 = 104 fingers in 2 rows of 52 (no spare); chip B: 17 + 11 x 10 =
# 127 fingers in 3 rows of 43 = 129 places (2 spares). Columns 0 and cols+1 are the end
# dummies.
test netlist-1.1 {chip A's plan: 2 rows of 52 active columns; chip B's: 3 rows of 43} -body {
    list [dict get [oratrim::netlist::res_plan $sizes_a] rows] [dict get [oratrim::netlist::res_plan $sizes_a] cols] \
         [dict get [oratrim::netlist::res_plan $sizes_b] rows] [dict get [oratrim::netlist::res_plan $sizes_b] cols]
} -result {2 52 3 43}

foreach {chip a b c rows cols} {a 16 11 8 2 52 b 17 11 10 3 43} {
    set sizes [set sizes_$chip]

    test netlist-1.2$chip "chip [string toupper $chip]: R_1 is one string of $a fingers from X1 to VSS, each with R0 toward X1" -body {
        set strs [nl::trace [nl::fingers [oratrim::netlist::res_array_text $sizes]] X1]
        list [llength $strs] [llength [lindex $strs 0]]
    } -result [list 1 $a]

    test netlist-1.3$chip "chip [string toupper $chip]: R_2 is $c strings of $b fingers from X2 to VSS, each with R0 toward X2" -body {
        set strs [nl::trace [nl::fingers [oratrim::netlist::res_array_text $sizes]] X2]
        list [llength $strs] [lsort -unique [lmap s $strs { llength $s }]]
    } -result [list $c $b]

    test netlist-1.4$chip "chip [string toupper $chip]: every finger is in a string or a dummy with R0, R1 and SUB on VSS; every SUB on VSS" -body {
        set f [nl::fingers [oratrim::netlist::res_array_text $sizes]]
        set in [concat {*}[nl::trace $f X1] {*}[nl::trace $f X2]]
        set bad {}
        dict for {name pins} $f {
            if {[lindex $pins 2] ne "VSS"} { lappend bad "$name SUB" }
            if {$name ni $in && $pins ne {VSS VSS VSS}} { lappend bad "$name loose" }
        }
        list [dict size $f] [llength $in] [llength [lsort -unique $in]] $bad
    } -result [list [expr {$rows * ($cols + 2)}] [expr {$a + $b * $c}] [expr {$a + $b * $c}] {}]

    test netlist-1.5$chip "chip [string toupper $chip]: a dummy at both ends of every row, in the plan and in the netlist" -body {
        set plan [oratrim::netlist::res_plan $sizes]
        set f [nl::fingers [oratrim::netlist::res_array_text $sizes]]
        set out {}
        for {set r 0} {$r < $rows} {incr r} {
            foreach col [list 0 [expr {$cols + 1}]] {
                lappend out [dict get $plan roles $r,$col] [dict get $f [oratrim::netlist::finger_name $r $col]]
            }
        }
        lsort -unique $out
    } -result {D {VSS VSS VSS}}

    # The array centre in grid units: columns 0 ... cols+1, rows 0 ... rows-1.
    test netlist-1.6$chip "chip [string toupper $chip]: R_1's and R_2's finger centroids are the array centre ((cols + 1) / 2, (rows - 1) / 2)" -body {
        set f [nl::fingers [oratrim::netlist::res_array_text $sizes]]
        list [nl::centroid [concat {*}[nl::trace $f X1]]] [nl::centroid [concat {*}[nl::trace $f X2]]]
    } -result [list [list [format %.6g [expr {($cols + 1) / 2.0}]] [format %.6g [expr {($rows - 1) / 2.0}]]] \
                    [list [format %.6g [expr {($cols + 1) / 2.0}]] [format %.6g [expr {($rows - 1) / 2.0}]]]]
}

test netlist-1.9 {the string trace of these tests fails on chip A's netlist with one finger of R_1 turned round} -body {
    set text [oratrim::netlist::res_array_text $sizes_a]
    set turned [regsub -line {^(xr_r1_c12\s+)r1_n1(\s+)r1_n2} $text {\1r1_n2\2r1_n1}]
    list [expr {$turned ne $text}] [catch {nl::trace [nl::fingers $turned] X1} msg] $msg
} -result {1 1 {net r1_n1 is not one R1 to one R0}}

# The PNP group: 4 rows x (n + 2) columns, the perimeter dummies, n A and n B units in
# the two middle rows; both centroids at ((n + 1) / 2, 3 / 2) = (2.5, 1.5) for n = 4.
test netlist-1.7 {the PNP group's branches share the centroid (2.5, 1.5), n = 4 units each, 16 dummies} -body {
    set units {A {} B {} D {}}
    foreach line [split [oratrim::netlist::pnp_group_text $sizes_a] \n] {
        if {[regexp {^(xq_r\d+_c\d+)\s+VSS\s+(\S+)\s+(\S+)\s+pnp_unit$} $line -> name b e]} {
            set role [dict get {B1E1 A B2E2 B VSSVSS D} $b$e]
            dict lappend units $role $name
        }
    }
    list [llength [dict get $units A]] [llength [dict get $units B]] [llength [dict get $units D]] \
        [nl::centroid [dict get $units A]] [nl::centroid [dict get $units B]]
} -result [list 4 4 16 [list [expr {(4 + 1) / 2.0}] [expr {(1 + 2) / 2.0}]] [list [expr {(4 + 1) / 2.0}] [expr {(1 + 2) / 2.0}]]]

test netlist-1.8 {every A and B unit of the PNP group sits in the two middle rows, away from the dummy perimeter} -body {
    lsort -unique [lmap u [oratrim::netlist::pnp_grid 4] {
        lassign $u row col role
        expr {$role eq "D" ? "D" : ($row in {1 2} && $col >= 1 && $col <= 4) ? "inside" : "at $row,$col"}
    }]
} -result {D inside}

# --- refusals: the error names the key ----------------------------------------------

foreach {id key value pattern} {
    2.1 r1_series   0    {r1_series = '0' is not a whole number*}
    2.2 r2_series   0    {r2_series = '0' is not a whole number*}
    2.3 r2_parallel 0    {r2_parallel = '0' is not a whole number*}
    2.4 r2_series   10.5 {r2_series = '10.5' is not a whole number*}
    2.5 r1_series   16.5 {r1_series = '16.5' is not a whole number*}
    2.6 r2_parallel 1001 {r2_parallel = '1001' is not a whole number*}
    2.6a r1_series  1001 {r1_series = '1001' is not a whole number*}
    2.6b r2_series  1001 {r2_series = '1001' is not a whole number*}
    2.7 r1_parallel 2    {r1_parallel = 2:*}
    2.8 r1_parallel 0    {r1_parallel = '0' is not a whole number*}
} {
    test netlist-$id "$key = $value is refused, naming the key" -body {
        oratrim::netlist::res_array_text [dict replace $sizes_a $key $value]
    } -returnCodes error -match glob -result $pattern
}

test netlist-2.9 {1 and 1000 fingers, the last counts inside the limits, are accepted} -body {
    list [oratrim::netlist::res_counts [dict replace $sizes_a r1_series 1 r2_series 1 r2_parallel 1]] \
         [oratrim::netlist::res_counts [dict replace $sizes_a r1_series 1000 r2_series 1000 r2_parallel 1000]]
} -result {{1 1 1} {1000 1000 1000}}

foreach key {r1_series r1_parallel r2_series r2_parallel} {
    test netlist-2.10-$key "a sizes dict without $key is refused, naming it" -body {
        oratrim::netlist::res_array_text [dict remove $sizes_a $key]
    } -returnCodes error -result "sizes have no key $key"
}

foreach {id value pattern} {
    2.11 0   {pnp_units_per_branch = 0: must be even*}
    2.11a 1  {pnp_units_per_branch = 1: must be even*}
    2.12 3   {pnp_units_per_branch = 3: must be even*}
    2.13 2.5 {pnp_units_per_branch = '2.5' is not a whole number}
} {
    test netlist-$id "pnp_units_per_branch = $value is refused, naming the key" -body {
        oratrim::netlist::pnp_group_text [dict replace $sizes_a pnp_units_per_branch $value]
    } -returnCodes error -match glob -result $pattern
}

test netlist-2.14 {pnp_units_per_branch = 2, the least allowed, gives 2 units per branch} -body {
    set text [oratrim::netlist::pnp_group_text [dict replace $sizes_a pnp_units_per_branch 2]]
    list [regexp -all -line {^xq_\S+\s+VSS\s+B1\s+E1\s+pnp_unit$} $text] \
         [regexp -all -line {^xq_\S+\s+VSS\s+B2\s+E2\s+pnp_unit$} $text]
} -result {2 2}

test netlist-2.15 {R_1 and R_2 both odd is refused: a half-turn-symmetric grid has one centre} -body {
    oratrim::netlist::res_plan [dict replace $sizes_a r1_series 17 r2_parallel 9]
} -returnCodes error -match glob -result {R_1 (17 fingers) and R_2 (11 x 9) are both odd*}

# --- refusals of sizes files (tests/cases/netlist), nothing written -----------------

test netlist-3.1 {a sizes file without r2_parallel is refused, naming the key, and nothing is written} -body {
    nl::write_case missing_key
} -match glob -result {1 {sizes have no key r2_parallel} {}}

test netlist-3.2 {a sizes file with r1_series a word is refused, naming the key, and nothing is written} -body {
    nl::write_case count_word
} -match glob -result {1 {r1_series = 'sixteen' is not a whole number*} {}}

test netlist-3.3 {a sizes file with an unbalanced brace is refused, naming the file, and nothing is written} -body {
    nl::write_case garbled_syntax
} -match glob -result {1 {*build/chip_a/sizes.tcl: Tcl error in dict file: *} {}}

test netlist-3.4 {a TOML-like sizes file is refused, naming the file, and nothing is written} -body {
    nl::write_case garbled_not_a_dict
} -match glob -result {1 {*build/chip_a/sizes.tcl: Tcl error in dict file: *} {}}

test netlist-3.5 {an empty sizes file is refused, naming the key chip, and nothing is written} -body {
    nl::write_case garbled_empty
} -match glob -result {1 {*build/chip_a/sizes.tcl has no key chip} {}}

test netlist-3.6 {an odd-length sizes dict is refused, naming the file and the key without a value (r2_parallel)} -body {
    lassign [nl::write_case garbled_odd_length] code msg files
    list $code [string match *build/chip_a/sizes.tcl* $msg] [string match *r2_parallel* $msg] $files
} -result {1 1 1 {}}

test netlist-3.7 {a sizes file that runs a program is refused and the program does not run} -setup {
    file delete /tmp/oratrim-netlist-test-exec-marker
} -body {
    lassign [nl::write_case garbled_exec] code msg files
    list $code [file exists /tmp/oratrim-netlist-test-exec-marker] $files
} -cleanup {
    file delete /tmp/oratrim-netlist-test-exec-marker
} -result {1 0 {}}

test netlist-3.8 {a missing sizes file is refused, naming the file} -body {
    oratrim::netlist::read_sizes [file join $scratch nosizes] chip_a
} -returnCodes error -match glob -result {*build/chip_a/sizes.tcl not found: run bin/oratrim sizes chip_a first}

test netlist-3.9 {a sizes file with chip A's counts and no op-amp key writes pnp_group, res_array and core, and nothing else} -body {
    set dir [file join $scratch no_opamp]
    file delete -force $dir
    file mkdir [file join $dir build chip_a]
    set fh [open [file join $dir build chip_a sizes.tcl] w]
    puts $fh "dict create $sizes_a"
    close $fh
    list [llength [oratrim::netlist::write_all $dir chip_a]] \
        [lsort [glob -nocomplain -tails -directory [file join $dir build chip_a] *.spice]]
} -result {3 {core.spice pnp_group.spice res_array.spice}}

# --- the row count choice does not depend on the order of calls ---------------------

test netlist-4.1 {chip A's counts then chip B's choose 2 and 3 rows} -body {
    list [dict get [oratrim::netlist::res_plan $sizes_a] rows] [dict get [oratrim::netlist::res_plan $sizes_b] rows]
} -result {2 3}

test netlist-4.2 {chip B's counts then chip A's choose 3 and 2 rows} -body {
    list [dict get [oratrim::netlist::res_plan $sizes_b] rows] [dict get [oratrim::netlist::res_plan $sizes_a] rows]
} -result {3 2}

test netlist-4.3 {the whole plans are equal in either order} -body {
    set a1 [oratrim::netlist::res_plan $sizes_a]
    set b1 [oratrim::netlist::res_plan $sizes_b]
    set b2 [oratrim::netlist::res_plan $sizes_b]
    set a2 [oratrim::netlist::res_plan $sizes_a]
    list [expr {$a1 eq $a2}] [expr {$b1 eq $b2}]
} -result {1 1}

tcltest::cleanupTests
