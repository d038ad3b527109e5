#!/usr/bin/env tclsh
# Test runner: every tcltest suite (tests/*.test) and every unittest file of the
# own checks (tests/test_*.py), each in its own process from the repository root.
# A suite whose summary can't be read counts as one failure. Failures named in
# tests/misses (suite and test name, then the reason) are listed misses: printed,
# counted, and they do not fail the run. Last line: "N passed, N failed".

namespace eval runner {}

# Returns {passed failed names-of-failed} read from a tcltest suite's output.
proc runner::tcltest_counts {out} {
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s f]} {
        return -code error "no tcltest summary line"
    }
    if {$s != 0} { return -code error "$s tests skipped: nothing may be skipped" }
    set names [regexp -all -inline -line {^==== (\S+) .* FAILED$} $out]
    set failed {}
    foreach {- n} $names { lappend failed $n }
    return [list $p $f $failed]
}

# Returns {passed failed names-of-failed} read from `unittest -v` output.
proc runner::unittest_counts {out} {
    if {![regexp -line {^Ran (\d+) tests?} $out -> total]} {
        return -code error "no unittest summary line"
    }
    if {[regexp -line {^(OK|FAILED)( \((.*)\))?$} $out -> verdict - detail] == 0} {
        return -code error "no unittest verdict line"
    }
    if {[regexp {skipped|expected failures} $detail]} {
        return -code error "a test was skipped or expected to fail: nothing may be"
    }
    set failed {}
    foreach {- n} [regexp -all -inline -line {^(?:FAIL|ERROR): (\S+) } $out] {
        if {$n ni $failed} { lappend failed $n }
    }
    if {($verdict eq "OK") != ([llength $failed] == 0)} {
        return -code error "verdict $verdict disagrees with [llength $failed] failed tests"
    }
    return [list [expr {$total - [llength $failed]}] [llength $failed] $failed]
}

# Returns the dict suite -> {test reason} of listed misses from tests/misses.
proc runner::misses {file} {
    set m {}
    if {![file exists $file]} { return $m }
    set fh [open $file]
    foreach line [split [read $fh] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S+)\s+(.+)$} $line -> suite test why]} {
            close $fh
            return -code error "tests/misses: unreadable line: $line"
        }
        dict lappend m $suite $test
    }
    close $fh
    return $m
}

# Returns {passed failed missed} after running one suite and printing its result.
proc runner::run_suite {kind file misses} {
    set suite [file tail $file]
    if {$kind eq "tcl"} {
        set cmd [list tclsh $file]
    } else {
        set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
        set cmd [list $py -m unittest -v $file]
    }
    catch {exec {*}$cmd 2>@1} out
    set logf [file join build tests $suite.out]
    file mkdir [file dirname $logf]
    set fh [open $logf w]; puts $fh $out; close $fh
    if {[catch {runner::${kind}_counts_of $out} r]} {
        puts "$suite: FAILED to read: $r (output in $logf)"
        return {0 1 0}
    }
    lassign $r p f names
    set listed [expr {[dict exists $misses $suite] ? [dict get $misses $suite] : {}}]
    set missed 0
    foreach n $names {
        if {$n in $listed} { incr missed; puts "$suite: listed miss: $n" } else { puts "$suite: FAILED: $n" }
    }
    puts "$suite: $p passed, $f failed"
    return [list $p [expr {$f - $missed}] $missed]
}

proc runner::tcl_counts_of {out} { runner::tcltest_counts $out }
proc runner::py_counts_of {out} { runner::unittest_counts $out }

# Runs every suite; returns the process exit code (0 when nothing unlisted failed).
proc runner::main {} {
    set misses [runner::misses tests/misses]
    set suites {}
    foreach f [lsort [glob -nocomplain tests/*.test]] { lappend suites tcl $f }
    foreach f [lsort [glob -nocomplain tests/test_*.py]] { lappend suites py $f }
    if {[llength $suites] == 0} {
        puts "no test suites found"
        puts "0 passed, 1 failed"
        return 1
    }
    set P 0; set F 0; set M 0
    foreach {kind f} $suites {
        lassign [runner::run_suite $kind $f $misses] p f m
        incr P $p; incr F $f; incr M $m
    }
    if {$M > 0} { puts "$M listed misses (tests/misses), counted as failed, not failing the run" }
    puts "[expr {$P}] passed, [expr {$F + $M}] failed"
    return [expr {$F > 0}]
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    exit [runner::main]
}
