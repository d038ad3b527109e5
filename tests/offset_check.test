# Tests of the offset comparison (checks/offset_vs_signoff.tcl): the sample sigma of 40 printed
# offsets by hand, a prediction just past 25 % above and below the measurement (fails) and just
# inside (passes), every role's line and verdict from main, and a missing log, a log with no or
# two offset lines, a garbled number, a missing sample and a counts file without the key (each fails).
# Run from the repository root: tclsh tests/offset_check.test

package require tcltest 2.5
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root oratrim spec.tcl]
source [file join $root checks offset_vs_signoff.tcl]

# Writes a spec folder under DIR with 40 samples a role, offsets +X and -X in turn (X = 1 mV for
# la, 2 for a12, 3 for a3; sample sigma X sqrt(40/39)), and a counts file with PRED (role -> mV);
# returns DIR. Sample SKIP of a12 is left out when given.
proc make_run {dir pred {skip ""}} {
    file delete -force $dir
    foreach {role x} {la 1.0 a12 2.0 a3 3.0} {
        for {set n 1} {$n <= 40} {incr n} {
            if {$role eq "a12" && $n eq $skip} continue
            set d [file join $dir spec opamp_${role}_offset tt_sample_$n]
            file mkdir $d
            set fh [open [file join $d run.log] w]
            puts $fh "temp_C = 25"
            puts $fh "offset_mV = [expr {$n % 2 ? $x : -$x}]"
            close $fh
        }
    }
    file mkdir [file join $dir build chip_a]
    set fh [open [file join $dir build chip_a opamps.tcl] w]
    puts $fh "dict create [join [lmap {k v} $pred { list ${k}_offset_mV $v }]]"
    close $fh
    return $dir
}

set s1 [expr {sqrt(40.0 / 39.0)}]
set work [file join [tcltest::temporaryDirectory] offcheck]

test offcheck-1.1 {the measured sigma of offsets +1 and -1 mV in turn is sqrt(40/39) mV (n - 1)} -body {
    make_run $work {la 1 a12 2 a3 3}
    format %.6f [offcmp::measured_mV [file join $work spec] la]
} -result [format %.6f $s1]

test offcheck-1.2 {a prediction 25.01 % above the measurement fails; 24.99 % above passes} -body {
    list [expr {[offcmp::verdict la [expr {1.2501 * $s1}] $s1] ne ""}] [expr {[offcmp::verdict la [expr {1.2499 * $s1}] $s1] eq ""}]
} -result {1 1}

test offcheck-1.3 {a prediction 25.01 % below the measurement fails; 24.99 % below passes} -body {
    list [expr {[offcmp::verdict la [expr {0.7499 * $s1}] $s1] ne ""}] [expr {[offcmp::verdict la [expr {0.7501 * $s1}] $s1] eq ""}]
} -result {1 1}

test offcheck-1.4 {a factor of 2 either way fails} -body {
    list [expr {[offcmp::verdict a12 2.0 1.0] ne ""}] [expr {[offcmp::verdict a12 0.5 1.0] ne ""}]
} -result {1 1}

test offcheck-2.1 {main passes when every role is within 25 %} -body {
    make_run $work [list la [expr {1.1 * $s1}] a12 [expr {2 * 0.9 * $s1}] a3 [expr {3 * $s1}]]
    offcmp::main $work chip_a [file join $work spec]
} -output {*OFFSET PASS chip_a*} -match glob -result 0

test offcheck-2.2 {main fails when one role (a3) is a factor of 2 off, naming it} -body {
    make_run $work [list la $s1 a12 [expr {2 * $s1}] a3 [expr {6 * $s1}]]
    offcmp::main $work chip_a [file join $work spec]
} -output {*OFFSET FAIL chip_a: a3: predicted*} -match glob -result 1

test offcheck-3.1 {a missing sample fails, naming the role and the sample} -body {
    make_run $work {la 1 a12 2 a3 3} 17
    offcmp::main $work chip_a [file join $work spec]
} -output {*OFFSET FAIL chip_a: a12 sample 17: cannot read*} -match glob -result 1

test offcheck-3.2 {a log with no offset line, one with two, and a garbled number each fail} -body {
    list [catch {offcmp::offset_of_log "temp_C = 25\n"}] [catch {offcmp::offset_of_log "offset_mV = 1\noffset_mV = 2\n"}] \
        [catch {offcmp::offset_of_log "offset_mV = 1.2.3\n"}]
} -result {1 1 1}

test offcheck-3.3 {a counts file without a role's offset key fails} -body {
    make_run $work {la 1 a12 2}
    offcmp::main $work chip_a [file join $work spec]
} -output {*OFFSET FAIL chip_a:*has no key a3_offset_mV*} -match glob -result 1

test offcheck-3.4 {a missing spec folder fails} -body {
    make_run $work {la 1 a12 2 a3 3}
    offcmp::main $work chip_a [file join $work no_such_spec]
} -output {*OFFSET FAIL chip_a: la sample 1: cannot read*} -match glob -result 1

file delete -force $work
tcltest::cleanupTests
