#!/usr/bin/env tclsh
# Second-source comparison of the op-amp offsets: for each role (la, a12, a3), the sizing's
# predicted input offset sigma at tt (ROLE_offset_mV of build/CHIP/opamps.tcl, oratrim::opamp)
# against the sigma of the 40 fixed-seed samples that the sign-off's offset bench printed on the
# extracted cell (offset_mV in SPEC_DIR/opamp_ROLE_offset/tt_sample_N/run.log, N = 1 to 40).
# They must agree within 25 %, which catches a factor of 2 or a lost load term (architecture 3.3).
# Usage: tclsh checks/offset_vs_signoff.tcl CHIP SPEC_DIR
# Last line: OFFSET PASS or OFFSET FAIL with the reason; exit 0 or 1.

namespace eval offcmp {
    # The agreement asked of prediction and measurement: |predicted / measured - 1| at most 0.25.
    variable tol 0.25
    # The sign-off's sample count of the offset rows.
    variable samples 40
    variable roles {la a12 a3}
}

# Returns the one number printed as "offset_mV = number" in TEXT; an error if absent, repeated or
# not a number.
proc offcmp::offset_of_log {text} {
    set hits [regexp -all -inline -line {^\s*offset_mV\s*=\s*(\S+)\s*$} $text]
    if {[llength $hits] != 2} { return -code error "[expr {[llength $hits] / 2}] lines \"offset_mV = ...\", not one" }
    set v [lindex $hits 1]
    if {![string is double -strict $v]} { return -code error "\"offset_mV = $v\" is not a number" }
    return $v
}

# Returns the text of a file, or an error naming it.
proc offcmp::slurp {path} {
    if {![file readable $path]} { return -code error "cannot read $path" }
    set fh [open $path]; set t [read $fh]; close $fh
    return $t
}

# Returns the sample sigma in mV (n - 1) of role's offsets under SPEC_DIR, all samples of them.
proc offcmp::measured_mV {spec_dir role} {
    variable samples
    set xs {}
    for {set n 1} {$n <= $samples} {incr n} {
        set log [file join $spec_dir opamp_${role}_offset tt_sample_$n run.log]
        if {[catch {offset_of_log [slurp $log]} v]} { return -code error "$role sample $n: $v" }
        lappend xs $v
    }
    set mean [expr {[tcl::mathop::+ {*}$xs] / double($samples)}]
    set ss 0.0
    foreach x $xs { set ss [expr {$ss + ($x - $mean) ** 2}] }
    return [expr {sqrt($ss / ($samples - 1))}]
}

# Returns "" when pred_mV and meas_mV agree within tol (relative to the measurement), else the reason.
proc offcmp::verdict {role pred_mV meas_mV} {
    variable tol
    if {!($meas_mV > 0) || !($pred_mV > 0)} {
        return [format "%s: predicted %s mV, measured %s mV: both must be positive" $role $pred_mV $meas_mV]
    }
    set r [expr {$pred_mV / $meas_mV - 1.0}]
    if {abs($r) > $tol} {
        return [format "%s: predicted %.4f mV, measured %.4f mV: %+.1f %%, beyond %.0f %%" $role $pred_mV $meas_mV \
            [expr {100 * $r}] [expr {100 * $tol}]]
    }
    return ""
}

# Returns role's predicted offset in mV from the counts file at PATH (a Tcl dict file).
proc offcmp::predicted_mV {path role} {
    if {[catch {oratrim::spec::read_dict_file $path} counts]} { return -code error "$path: $counts" }
    if {![dict exists $counts ${role}_offset_mV]} { return -code error "$path has no key ${role}_offset_mV" }
    set v [dict get $counts ${role}_offset_mV]
    if {![string is double -strict $v]} { return -code error "$path: ${role}_offset_mV = '$v' is not a number" }
    return $v
}

# Returns the process exit code after printing a line per role and the verdict line.
proc offcmp::main {root chip spec_dir} {
    variable roles
    set fails {}
    if {[catch {
        foreach role $roles {
            set pred [predicted_mV [file join $root build $chip opamps.tcl] $role]
            set meas [measured_mV $spec_dir $role]
            set why [verdict $role $pred $meas]
            puts [format "%s %s: predicted %.4f mV, sign-off %.4f mV (%+.1f %%)" $chip $role $pred $meas \
                [expr {100 * ($pred / $meas - 1)}]]
            if {$why ne ""} { lappend fails $why }
        }
    } err]} {
        puts "OFFSET FAIL $chip: $err"
        return 1
    }
    if {[llength $fails]} {
        puts "OFFSET FAIL $chip: [join $fails {; }]"
        return 1
    }
    puts "OFFSET PASS $chip: every role's predicted offset sigma within 25 % of the sign-off's 40 samples"
    return 0
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    source [file join $root oratrim spec.tcl]
    if {[llength $argv] != 2} {
        puts "OFFSET FAIL: usage: tclsh checks/offset_vs_signoff.tcl CHIP SPEC_DIR"
        exit 1
    }
    exit [offcmp::main $root {*}$argv]
}
