#!/usr/bin/env tclsh
# Second-source comparison, one point: the tool's predicted delta V_EB at 25 C
# (bin/oratrim predict CHIP, from the committed PNP excess table) against the
# extracted core's, as the core bench printed it at tt in a signoff run.
# Usage: tclsh checks/predict_vs_extracted.tcl CHIP RUN_LOG
# Last line: PREDICT PASS or PREDICT FAIL with the reason; exit 0 or 1.

namespace eval compare {
    # Tolerance in mV: the excess is about 1.3 % of 64 to 71 mV (0.8 to 0.9 mV), so
    # 0.1 mV catches the excess left out, doubled or of the wrong sign.
    variable tol_mV 0.1
}

# Returns the number printed as "NAME = number" in TEXT; an error if absent, repeated or not a number.
proc compare::figure {text name} {
    set hits [regexp -all -inline -line "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)" $text]
    if {[llength $hits] == 0} { return -code error "no line \"$name = ...\"" }
    if {[llength $hits] > 2} { return -code error "\"$name\" printed more than once" }
    set v [lindex $hits 1]
    if {![string is double -strict $v]} { return -code error "\"$name = $v\" is not a number" }
    return $v
}

# Returns "" when predicted and measured (mV) agree within the tolerance, else the reason.
proc compare::verdict {pred_mV meas_mV} {
    variable tol_mV
    set d [expr {abs($pred_mV - $meas_mV)}]
    if {$d > $tol_mV} {
        return [format "predicted %.4f mV, extracted %.4f mV: %.4f mV apart, over %.2f mV" $pred_mV $meas_mV $d $tol_mV]
    }
    return ""
}

# Returns the text of a file, or an error naming it.
proc compare::slurp {path} {
    if {![file readable $path]} { return -code error "cannot read $path" }
    set fh [open $path]; set t [read $fh]; close $fh
    return $t
}

# Returns the process exit code after printing the verdict line.
proc compare::main {root chip runlog} {
    if {[catch {
        set pred [compare::figure [exec tclsh [file join $root bin oratrim] predict $chip] dvbe25_excess_mV]
        set meas [compare::figure [compare::slurp $runlog] dvbe25_mV]
        set why [compare::verdict $pred $meas]
    } err]} {
        puts "PREDICT FAIL $chip: $err"
        return 1
    }
    if {$why ne ""} {
        puts "PREDICT FAIL $chip: $why"
        return 1
    }
    puts [format "PREDICT PASS %s: delta V_EB at 25 C predicted %.4f mV, extracted %.4f mV" $chip $pred $meas]
    return 0
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] != 2} {
        puts "PREDICT FAIL: usage: tclsh checks/predict_vs_extracted.tcl CHIP RUN_LOG"
        exit 1
    }
    exit [compare::main [file dirname [file dirname [file normalize [info script]]]] {*}$argv]
}
