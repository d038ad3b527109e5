# Tests of oratrim::spec: loading spec dicts in a safe child interpreter and
# checking every key against its allowed range.
# Run from the repository root: tclsh tests/spec.test

package require tcltest 2.5
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
# check-spec sizes the spec too, which needs oratrim::size and the chip's char table (oratrim::char).
foreach stage {spec equations char size} { source [file join $root oratrim $stage.tcl] }
set cases [file join $here cases spec]

# A valid spec (chip A's values), changed key by key in the tests below.
set base [dict create \
    chip chip_a m_r [expr {1.0 / 12}] default_gain 3 gain_set {1 3 5} mb_set {1 2 3 4} \
    vtop_ratio [expr {1.0 / 6}] vdd_V {1.62 1.8 1.98} temp_C {-40 125} \
    fuse_intact_ohm 200.0 fuse_blown_ohm 10000.0]

# Returns the base spec with the given keys replaced.
proc with {args} {
    return [dict replace $::base {*}$args]
}

# Returns the spec check of the base spec with the given keys replaced.
proc check_with {args} {
    return [oratrim::spec::check [with {*}$args]]
}

# --- the chips' own dicts -----------------------------------------------------

test spec-1.1 {chip A's dict loads with the values of the shared interface} -body {
    set s [oratrim::spec::load [file join $root chips chip_a.tcl]]
    list [dict get $s chip] [expr {1.0 / [dict get $s m_r]}] [dict get $s default_gain] \
        [dict get $s gain_set] [dict get $s mb_set] [expr {1.0 / [dict get $s vtop_ratio]}] \
        [dict get $s vdd_V] [dict get $s temp_C] [dict get $s fuse_intact_ohm] [dict get $s fuse_blown_ohm]
} -result {chip_a 12.0 3 {1 3 5} {1 2 3 4} 6.0 {1.62 1.8 1.98} {-40 125} 200.0 10000.0}

test spec-1.2 {chip B's dict loads with the values of the shared interface} -body {
    set s [oratrim::spec::load [file join $root chips chip_b.tcl]]
    list [dict get $s chip] [expr {1.0 / [dict get $s m_r]}] [dict get $s default_gain] \
        [dict get $s gain_set] [dict get $s mb_set] [expr {1.0 / [dict get $s vtop_ratio]}] \
        [dict get $s vdd_V] [dict get $s temp_C] [dict get $s fuse_intact_ohm] [dict get $s fuse_blown_ohm]
} -result {chip_b 16.0 5 {1 3 5} {1 2 3 4} 6.0 {1.62 1.8 1.98} {-40 125} 200.0 10000.0}

test spec-1.3 {check-spec prints OK for chip A} -body {
    oratrim::cli::check-spec $root [file join $root chips chip_a.tcl]
} -output "OK\n"

test spec-1.4 {check-spec raises the error of a bad file and prints no OK} -body {
    oratrim::cli::check-spec $root [file join $cases missing_key.tcl]
} -returnCodes error -match glob -result {*missing_key.tcl: missing key fuse_blown_ohm:*} -output ""

test spec-1.5 {check-spec without a file is a usage error} -body {
    oratrim::cli::check-spec $root
} -returnCodes error -result {usage: oratrim check-spec FILE}

test spec-1.6 {the base spec of these tests passes} -body {
    oratrim::spec::check $base
} -result $base

test spec-1.7 {check-spec of a valid spec whose chip has no char table raises that error and prints no OK} -setup {
    set f [file join /tmp oratrim_spec_nokit_[pid].tcl]
    set fh [open $f w]
    puts $fh "dict create [string map {chip_a nokit} $base]"
    close $fh
} -body {
    oratrim::cli::check-spec $root $f
} -cleanup {
    file delete -force $f
} -returnCodes error -match glob -result {*char/nokit_pnp_excess.csv: no such char table*} -output ""

# --- keys ------------------------------------------------------------------------

test spec-2.1 {an unknown key is an error naming it and the allowed keys} -body {
    check_with bias_uA 5
} -returnCodes error -match glob -result {unknown key bias_uA: allowed keys are chip m_r default_gain *}

test spec-2.2 {a misspelled key in a file is an error naming the file and the key} -body {
    oratrim::spec::load [file join $cases unknown_key.tcl]
} -returnCodes error -match glob -result {*unknown_key.tcl: unknown key default_gian: allowed keys are *}

test spec-2.3 {each missing key is an error naming it and its range} -body {
    set out {}
    foreach key [dict keys [oratrim::spec::keys]] {
        catch {oratrim::spec::check [dict remove $base $key]} msg
        lappend out [string match "missing key $key: *" $msg]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1 1}

test spec-2.4 {a file without fuse_blown_ohm is an error naming the key} -body {
    oratrim::spec::load [file join $cases missing_key.tcl]
} -returnCodes error -match glob -result {*missing_key.tcl: missing key fuse_blown_ohm: a number in ohm, > fuse_intact_ohm}

test spec-2.5 {an odd-length list is not a spec} -body {
    oratrim::spec::check [lrange $base 0 end-1]
} -returnCodes error -result {spec is not a dict (a list of key value pairs)}

test spec-2.6 {an empty file gives no keys: the first missing key is named} -body {
    oratrim::spec::load [file join $cases garbled_empty.tcl]
} -returnCodes error -match glob -result {*garbled_empty.tcl: missing key chip: *}

# --- m_r -------------------------------------------------------------------------

test spec-3.1 {m_r = 0 is outside (0, 1)} -body {
    check_with m_r 0
} -returnCodes error -result {m_r = 0: outside the allowed range 0 < m_r < 1}

test spec-3.2 {m_r = 1 is outside (0, 1)} -body {
    check_with m_r 1
} -returnCodes error -result {m_r = 1: outside the allowed range 0 < m_r < 1}

test spec-3.3 {m_r = -0.001 and 1.001 are outside (0, 1)} -body {
    list [catch {check_with m_r -0.001}] [catch {check_with m_r 1.001}]
} -result {1 1}

test spec-3.4 {m_r just inside (0, 1) at both ends passes the range check} -body {
    list [dict get [check_with m_r 0.001] m_r] [dict get [check_with m_r 0.999] m_r]
} -result {0.001 0.999}

test spec-3.5 {m_r that is not a number is an error naming m_r} -body {
    list [catch {check_with m_r 1/12} a] $a [catch {check_with m_r NaN}] [catch {check_with m_r Inf}]
} -result {1 {m_r = "1/12": not a number; allowed: a number, 0 < m_r < 1} 1 1}

test spec-3.6 {expr {1/12} in a file is integer division: m_r = 0 is refused} -body {
    oratrim::spec::load [file join $cases mr_integer_division.tcl]
} -returnCodes error -match glob -result {*: m_r = 0: outside the allowed range 0 < m_r < 1}

# --- gains and m_b ---------------------------------------------------------------

test spec-4.1 {a gain of 2 in gain_set is outside {1 3 5}} -body {
    check_with gain_set {1 2 5}
} -returnCodes error -result {gain_set holds 2: allowed values are {1 3 5}}

test spec-4.2 {a default gain of 2 is refused} -body {
    check_with default_gain 2
} -returnCodes error -result {default_gain = 2: allowed values are 3 and 5 (the trim code's 10 selects the other one)}

test spec-4.3 {a default gain of 5 outside a gain set {1 3} is an error} -body {
    check_with gain_set {1 3} default_gain 5
} -returnCodes error -result {default_gain = 5: allowed values are gain_set {1 3}}

test spec-4.4 {an empty or repeating gain set is an error} -body {
    list [catch {check_with gain_set {}} a] $a [catch {check_with gain_set {3 3 5}} b] $b
} -result {1 {gain_set = "": allowed: a list of distinct gains from {1 3 5}} 1 {gain_set = {3 3 5} repeats a value: allowed: a list of distinct gains from {1 3 5}}}

test spec-4.5 {default gains 3 and 5 in {1 3 5} pass} -body {
    lmap g {3 5} { dict get [check_with default_gain $g] default_gain }
} -result {3 5}

test spec-4.6 {a default gain of 1 is refused: the trim code's 10 needs the other of 3 and 5} -body {
    check_with default_gain 1
} -returnCodes error -result {default_gain = 1: allowed values are 3 and 5 (the trim code's 10 selects the other one)}

test spec-5.1 {m_b = 5 is outside {1 2 3 4}} -body {
    check_with mb_set {1 2 3 5}
} -returnCodes error -result {mb_set holds 5: allowed values are {1 2 3 4}}

test spec-5.2 {m_b = 0 is outside {1 2 3 4}} -body {
    check_with mb_set {0 1}
} -returnCodes error -result {mb_set holds 0: allowed values are {1 2 3 4}}

test spec-5.3 {m_b sets in either order pass} -body {
    list [dict get [check_with mb_set {4 1}] mb_set] [dict get [check_with mb_set {1 4}] mb_set]
} -result {{4 1} {1 4}}

# --- V_top ratio and headroom ----------------------------------------------------
# Bound: vtop_ratio <= (1.62 - 0.80 - 0.2) / 1.62 = 0.62 / 1.62 = 0.382716

test spec-6.1 {chip A's headroom: 1.62 - (1.62 / 6 + 0.80) = 0.55 V} -body {
    format %.4f [oratrim::spec::headroom_V $base]
} -result 0.5500

test spec-6.2 {vtop_ratio 0.3828 (headroom 1.62 - 0.620136 - 0.8 = 0.199864 V) is just past the bound} -body {
    check_with vtop_ratio 0.3828
} -returnCodes error -match glob -result {vtop_ratio = 0.3828: branch-mirror headroom at vdd_V min 1.62 V is 0.1999 V, under 0.2 V *allowed range 0 < vtop_ratio <= 0.382716}

test spec-6.3 {vtop_ratio 0.3827 (headroom 0.200026 V) is just inside the bound} -body {
    dict get [check_with vtop_ratio 0.3827] vtop_ratio
} -result 0.3827

test spec-6.4 {the headroom is taken at vdd_V min: a lower min tightens the bound} -body {
    # (1.5 - 0.8 - 0.2) / 1.5 = 0.3333: 0.34 fails at min 1.5 V and passes at 1.62 V
    list [catch {check_with vdd_V {1.5 1.8 1.98} vtop_ratio 0.34}] \
         [catch {check_with vtop_ratio 0.34}]
} -result {1 0}

test spec-6.5 {vtop_ratio 0 or below is an error naming the range} -body {
    list [catch {check_with vtop_ratio 0} a] $a [catch {check_with vtop_ratio -0.1}]
} -result {1 {vtop_ratio = 0: allowed range 0 < vtop_ratio <= 0.382716} 1}

# --- supply, temperature, fuse ---------------------------------------------------

test spec-7.1 {vdd_V in falling order is an error} -body {
    check_with vdd_V {1.98 1.8 1.62}
} -returnCodes error -result {vdd_V = {1.98 1.8 1.62}: allowed: a list {min nom max} in V, 0 < min <= nom <= max}

test spec-7.2 {vdd_V with nom above max, or min above nom, is an error} -body {
    list [catch {check_with vdd_V {1.62 2.0 1.98}}] [catch {check_with vdd_V {1.9 1.8 1.98}}]
} -result {1 1}

test spec-7.3 {vdd_V with two values, a zero min, or a word is an error} -body {
    list [catch {check_with vdd_V {1.62 1.8}}] [catch {check_with vdd_V {0 1.8 1.98}}] \
        [catch {check_with vdd_V {1.62 x 1.98}} c] $c
} -result {1 1 1 {vdd_V = "x": not a number; allowed: a list {min nom max} in V, 0 < min <= nom <= max}}

test spec-7.4 {vdd_V with equal values passes} -body {
    dict get [check_with vdd_V {1.8 1.8 1.8}] vdd_V
} -result {1.8 1.8 1.8}

test spec-8.1 {temp_C in falling order is an error} -body {
    check_with temp_C {125 -40}
} -returnCodes error -result {temp_C = {125 -40}: allowed: a list {min max} in C, -273.15 < min < max}

test spec-8.2 {temp_C with one value or below absolute zero is an error} -body {
    list [catch {check_with temp_C {-40}}] [catch {check_with temp_C {-274 125}}]
} -result {1 1}

test spec-9.1 {fuse_intact_ohm 0 is an error} -body {
    check_with fuse_intact_ohm 0
} -returnCodes error -result {fuse_intact_ohm = 0: allowed: a number in ohm, > 0}

test spec-9.2 {blown and intact values swapped is an error} -body {
    check_with fuse_intact_ohm 10000.0 fuse_blown_ohm 200.0
} -returnCodes error -result {fuse_blown_ohm = 200.0: allowed: a number in ohm, > fuse_intact_ohm (10000.0)}

test spec-9.3 {equal blown and intact values are an error} -body {
    check_with fuse_blown_ohm 200.0
} -returnCodes error -match glob -result {fuse_blown_ohm = 200.0: *}

test spec-10.1 {a chip name with a space or capitals is an error} -body {
    list [catch {check_with chip "Chip A"} a] $a [catch {check_with chip ""}]
} -result {1 {chip = "Chip A": allowed: a name of lower-case letters, digits and _, starting with a letter} 1}

# --- missing and garbled files ---------------------------------------------------

test spec-11.1 {a missing file is an error} -body {
    oratrim::spec::load [file join $cases no_such_spec.tcl]
} -returnCodes error -match glob -result {*no_such_spec.tcl: no such dict file}

test spec-11.2 {a folder is not a readable dict file} -body {
    oratrim::spec::load $cases
} -returnCodes error -match glob -result {*spec: not a regular file}

test spec-11.3 {text that is not a Tcl dict is an error} -body {
    oratrim::spec::load [file join $cases garbled_not_a_dict.tcl]
} -returnCodes error -match glob -result {*garbled_not_a_dict.tcl: Tcl error in dict file: invalid command name "chip"*}

test spec-11.4 {a list of odd length is not a dict} -body {
    oratrim::spec::load [file join $cases garbled_odd_length.tcl]
} -returnCodes error -match glob -result {*garbled_odd_length.tcl: the last command's value has an odd number of elements (19), so not a dict: key * has no value}

test spec-11.5 {an unbalanced brace is a Tcl error} -body {
    oratrim::spec::load [file join $cases garbled_syntax.tcl]
} -returnCodes error -match glob -result {*garbled_syntax.tcl: Tcl error in dict file: missing close-brace*}

test spec-11.6 {a file that tries exec is refused and runs nothing} -setup {
    file delete -force /tmp/oratrim-spec-test-exec-marker
} -body {
    list [catch {oratrim::spec::load [file join $cases garbled_exec.tcl]} msg] \
        [string match {*Tcl error in dict file: invalid command name "exec"*} $msg] \
        [file exists /tmp/oratrim-spec-test-exec-marker]
} -result {1 1 0}

test spec-11.7 {a file that tries file delete is refused and deletes nothing} -setup {
    set fh [open /tmp/oratrim-spec-test-sentinel w]
    puts $fh sentinel
    close $fh
} -body {
    list [catch {oratrim::spec::load [file join $cases garbled_file_delete.tcl]} msg] \
        [string match {*Tcl error in dict file: invalid command name "file"*} $msg] \
        [file exists /tmp/oratrim-spec-test-sentinel]
} -cleanup {
    file delete -force /tmp/oratrim-spec-test-sentinel
} -result {1 1 1}

test spec-11.8 {an endless loop is refused, not run} -body {
    oratrim::spec::load [file join $cases garbled_loop.tcl]
} -returnCodes error -match glob -result {*garbled_loop.tcl: Tcl error in dict file: invalid command name "while"*}

test spec-11.9 {a huge integer power in expr is refused, not computed} -body {
    oratrim::spec::load [file join $cases garbled_expr_power.tcl]
} -returnCodes error -match glob -result {*Tcl error in dict file: expr in a dict file takes only numbers and + - * / ( ), got "3**(2**22)"*}

test spec-11.10 {a key given twice is an error naming it} -body {
    oratrim::spec::load [file join $cases duplicate_key.tcl]
} -returnCodes error -match glob -result {*duplicate_key.tcl: Tcl error in dict file: key m_r is given twice*}

test spec-11.11 {a file over 64 KiB is refused} -setup {
    set big [file join /tmp oratrim_spec_big_[pid].tcl]
    set fh [open $big w]
    puts $fh "# [string repeat x 70000]"
    puts $fh {dict create chip chip_a}
    close $fh
} -body {
    oratrim::spec::load $big
} -cleanup {
    file delete -force $big
} -returnCodes error -match glob -result {*bytes, over the 65536-byte limit of a dict file}

test spec-11.12 {the child interpreter offers no set, proc, source or open} -body {
    set out {}
    foreach script {{set a 1} {proc f {} {}} {source /dev/null} {open /dev/null} {dict get {a 1} a}} {
        set child [oratrim::spec::sandbox]
        lappend out [catch {$child eval $script}]
        interp delete $child
    }
    set out
} -result {1 1 1 1 1}

test spec-11.13 {dict create, list and plain arithmetic still work in the child} -body {
    set child [oratrim::spec::sandbox]
    set v [$child eval {dict create a [expr {1.0 / 8}] b [list 1 2] c [expr {(2 + 4) * 3 - 1e1}]}]
    interp delete $child
    set v
} -result {a 0.125 b {1 2} c 8.0}

tcltest::cleanupTests
