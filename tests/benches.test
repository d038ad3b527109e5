# DR-4: each chip's bench carries the constants of its locked limits file
# (gain A and m_r of Eq. 10), so neither a spec dict nor a built netlist can
# move a bench's target. Also the reader's own cases: garbled and unequal inputs.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval benchconst {}

# Returns the text of a file, or an error naming it.
proc benchconst::slurp {path} {
    if {![file readable $path]} { return -code error "cannot read $path" }
    set fh [open $path]; set t [read $fh]; close $fh
    return $t
}

# Returns {gain inv_mr ratio_target} read from a bench deck.
proc benchconst::of_bench {path} {
    set t [benchconst::slurp $path]
    if {![regexp -line {^let gain = (\d+)$} $t -> g]} { return -code error "$path: no gain" }
    if {![regexp -line {^let inv_mr = (\d+)$} $t -> n]} { return -code error "$path: no inv_mr" }
    if {![regexp -line {^let ratio_target = ([0-9.]+)$} $t -> r]} { return -code error "$path: no ratio_target" }
    return [list $g $n $r]
}

# Returns {gain inv_mr slope_center_mV_per_K} read from a locked limits file.
proc benchconst::of_lock {path} {
    set t [benchconst::slurp $path]
    if {![regexp {gain (\d+), common bias mode,\s*#\s*m_r = 1/(\d+)} $t -> g n]} {
        return -code error "$path: no gain and m_r in the header"
    }
    if {![regexp {name = "slope"\s+figure = "tsweep.slope_mV_per_K"\s+min = ([0-9.]+)\s+max = ([0-9.]+)} $t -> lo hi]} {
        return -code error "$path: no slope row"
    }
    return [list $g $n [expr {($lo + $hi)/2.0}]]
}

# Returns "" when the bench agrees with the lock, else what differs.
proc benchconst::compare {bench lock} {
    lassign [benchconst::of_bench $bench] g n -
    lassign [benchconst::of_lock $lock] lg ln center
    set msgs {}
    if {$g != $lg} { lappend msgs "gain $g against $lg" }
    if {$n != $ln} { lappend msgs "1/m_r $n against $ln" }
    set slope [expr {$lg * 8.617333262e-5 * log($ln) * 1e3}]
    if {abs($slope/$center - 1) > 1e-3} { lappend msgs "slope window centre $center against $slope" }
    return [join $msgs "; "]
}

# Returns the relative difference of the bench's ratio_target from the sizes dict's.
proc benchconst::ratio_vs_sizes {bench sizes_file} {
    lassign [benchconst::of_bench $bench] - - r
    if {![file readable $sizes_file]} { return -code error "cannot read $sizes_file" }
    set sizes [source $sizes_file]
    return [expr {abs($r / [dict get $sizes ratio_target] - 1)}]
}

foreach chip {a b} {
    test core-ratio-$chip "tsense_$chip core bench carries the tool's ratio target (to 1e-4)" -body {
        expr {[benchconst::ratio_vs_sizes [file join $root benches tsense_$chip core.sp] \
            [file join $root build chip_$chip sizes.tcl]] < 1e-4}
    } -result 1
    test core-constants-$chip "tsense_$chip core bench carries the locked gain and m_r" -body {
        benchconst::compare [file join $root benches tsense_$chip core.sp] \
            [file join $root signoff tsense_$chip.limits.toml]
    } -result {}
}

test swapped-benches "chip A's bench against chip B's lock differs in gain and m_r" -body {
    benchconst::compare [file join $root benches tsense_a core.sp] [file join $root signoff tsense_b.limits.toml]
} -result {gain 3 against 5; 1/m_r 12 against 16}

test one-eighth "a bench at m_r = 1/8 is caught" -body {
    benchconst::compare [file join $root tests cases benches core_mr_eighth.sp] [file join $root signoff tsense_a.limits.toml]
} -result {1/m_r 8 against 12}

test garbled-bench "a bench with no gain line is an error" -body {
    benchconst::compare [file join $root tests cases benches core_no_gain.sp] [file join $root signoff tsense_a.limits.toml]
} -returnCodes error -match glob -result {*no gain}

test missing-bench "a missing bench is an error" -body {
    benchconst::compare [file join $root benches nokit core.sp] [file join $root signoff tsense_a.limits.toml]
} -returnCodes error -match glob -result {cannot read*}

cleanupTests
