# Tests of oratrim::mismatch: the reader of the MOS mismatch table (char/mos_mismatch.csv) and
# the coefficient fit on the hand tables of tests/cases/mismatch, every garbled case, the log
# parser and `bin/oratrim mismatch`'s run failing without writing a table when ngspice or its
# output is missing or garbled (stand-in ngspice, shell scripts written below), and four runs of
# real ngspice (about 25 s of the suite's time): the characterisation deck at one size with two
# seeds, twice (the row format of the committed table, the same figures from the same seeds), the
# deck with the kit's mismatch switched off again (two devices alike: the run must fail), and the
# second simulation tests/cases/mismatch/nfet_pair_offset.sp against the table's prediction.
# Run from the repository root: tclsh tests/mismatch.test

package require tcltest 2.5
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root oratrim spec.tcl]
source [file join $root oratrim gmid.tcl]
source [file join $root oratrim mismatch.tcl]
set cases [file join $here cases mismatch]

# Matches when the actual number is within a relative tolerance of the expected one; expected is "value rel".
proc approx {expected actual} {
    lassign $expected value rel
    return [expr {[string is double -strict $actual] && abs($actual - $value) <= $rel * abs($value)}]
}
tcltest::customMatch approx approx

# Returns the table of a case file.
proc hand {name} {
    return [oratrim::mismatch::table [file join $::cases $name.csv]]
}

set committed [oratrim::mismatch::table [oratrim::mismatch::table_file $root]]

# --- reading tables and the fit -----------------------------------------------------------------

test mismatch-1.1 {the committed table reads: three devices at the four sizes, 200 samples a row} -body {
    list [dict keys [dict get $committed by_device]] \
        [lsort -unique [lmap r [dict get $committed rows] { lrange $r 1 2 }]] \
        [lsort -unique [lmap r [dict get $committed rows] { lindex $r 3 }]]
} -result {{nfet_01v8 pfet_01v8 pfet_01v8_lvt} {{10.0 10.0} {2.0 1.0} {20.0 20.0} {4.0 20.0}} 200}

test mismatch-1.2 {the committed table's header names its command, deck, ngspice version, models and seeds} -body {
    set fh [open [oratrim::mismatch::table_file $root]]; set text [read $fh]; close $fh
    list [string match "# Generated file, do not edit: written by `bin/oratrim mismatch`*char/mos_mismatch.sp in ngspice-*, one thread.*" $text] \
        [string match "*# models: \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt*mc_mm_switch = 1*" $text] \
        [string match "*# seeds: 1 to 200 *200 samples a row*" $text]
} -result {1 1 1}

test mismatch-1.3 {each committed coefficient lies between its device's smallest and largest a_mV_um} -body {
    lmap device [oratrim::mismatch::devices] {
        set a [lmap r [dict get $committed by_device $device] { lindex $r 5 }]
        set c [oratrim::mismatch::coeff_mVum $committed $device]
        expr {$c >= [tcl::mathfunc::min {*}$a] && $c <= [tcl::mathfunc::max {*}$a]}
    }
} -result {1 1 1}

test mismatch-1.4 {the hand table gives A = 5 (nfet_01v8) and 7 (pfet_01v8) mV um} -body {
    set t [hand hand]
    list [format %.6f [oratrim::mismatch::coeff_mVum $t nfet_01v8]] [format %.6f [oratrim::mismatch::coeff_mVum $t pfet_01v8]]
} -result {5.000000 7.000000}

test mismatch-1.5 {unequal a in both orders: the largest a at the smallest or at the largest area, rows either way, same A} -body {
    set t [hand hand_swapped]
    list [format %.6f [oratrim::mismatch::coeff_mVum $t nfet_01v8]] [format %.6f [oratrim::mismatch::coeff_mVum $t pfet_01v8]]
} -result {5.000000 7.000000}

test mismatch-1.6 {the fit weighs each size by its samples: a = 7, 5, 1 with 200, 100, 100 samples gives sqrt 31} -body {
    oratrim::mismatch::coeff_mVum [hand hand_weighted] nfet_01v8
} -match approx -result [list [expr {sqrt(31.0)}] 1e-9]

test mismatch-1.7 {a device not in the table is an error naming the devices it has} -body {
    oratrim::mismatch::coeff_mVum [hand hand] pfet_01v8_lvt
} -returnCodes error -match glob -result {*hand.csv: no device "pfet_01v8_lvt" (it has nfet_01v8, pfet_01v8)}

test mismatch-1.8 {the predicted sigma of a pair is A / sqrt(W L) in mV; a size not above 0 is an error} -body {
    list [oratrim::mismatch::sigma_mV [hand hand] nfet_01v8 5 5] [catch {oratrim::mismatch::sigma_mV [hand hand] nfet_01v8 0 5}]
} -result {1.0 1}

# --- garbled tables ---------------------------------------------------------------------------

test mismatch-2.1 {a missing file is an error naming it and the command that writes it} -body {
    hand no_such_table
} -returnCodes error -match glob -result {*no_such_table.csv: no such mismatch table (`bin/oratrim mismatch` writes it)}

test mismatch-2.2 {every garbled table is an error naming the file and the line} -body {
    set out {}
    foreach {name pattern} {
        missing_header  {*missing_header.csv line 2: the header lacks column device*}
        missing_column  {*missing_column.csv line 2: the header lacks column samples*}
        non_numeric     {*non_numeric.csv line 4: sigma_dvgs_mV "0.5OOOO" is not a number}
        nan_value       {*nan_value.csv line 7: sigma_dvgs_mV "nan" is not a number}
        negative_value  {*negative_value.csv line 8: sigma_dvgs_mV = -0.25000 is not above 0}
        zero_value      {*zero_value.csv line 5: sigma_dvgs_mV = 0.00000 is not above 0}
        zero_samples    {*zero_samples.csv line 3: samples = 0 is not above 0}
        short_row       {*short_row.csv line 6: 5 fields, not 6*}
        two_sizes       {*two_sizes.csv line 3: device nfet_01v8 has 2 sizes, not 3 or more}
        a_mismatch      {*a_mismatch.csv line 4: a_mV_um 5.5000 is not sigma_dvgs_mV x sqrt(w_um l_um) = 5.0000}
        duplicate_size  {*duplicate_size.csv line 7: pfet_01v8 at W 2.0 um, L 1.0 um is given twice}
    } {
        set failed [catch {hand $name} msg]
        lappend out $name [expr {$failed && [string match $pattern $msg]}]
        if {!($failed && [string match $pattern $msg])} { puts "$name: $msg" }
    }
    set out
} -result {missing_header 1 missing_column 1 non_numeric 1 nan_value 1 negative_value 1 zero_value 1 zero_samples 1 short_row 1 two_sizes 1 a_mismatch 1 duplicate_size 1}

# --- the deck's log and the run, with stand-in ngspice ------------------------------------------

set work [file join /tmp oratrim_mismatch_test_[pid]]
set sizes3 {{2 1} {10 10} {20 20}}
set pairs3 [oratrim::mismatch::pairs $sizes3]

# Returns the log text a deck run of pairs over seeds {1 2} would print: delta V_GS = +x and -x mV
# (x = 1 + k/10 for the k-th pair), the sigmas x sqrt 2, the counts.
proc good_log {pairs} {
    set lines {}
    set k 0
    foreach pair $pairs {
        set p [lindex $pair 3]
        set x [expr {1.0 + [incr k] / 10.0}]
        lappend lines "dvgs_${p}_seed1_mV = $x" "dvgs_${p}_seed2_mV = -$x"
        lappend tail "mean_dvgs_${p}_mV = 0" "sigma_dvgs_${p}_mV = [format %.6g [expr {$x * sqrt(2.0)}]]"
    }
    return [join [concat $lines $tail [list "seeds = 2" "pairs = [llength $pairs]"]] \n]
}

test mismatch-3.1 {the log parser takes each pair's samples in seed order} -body {
    set s [oratrim::mismatch::samples_of_log [good_log $pairs3] log {1 2} $pairs3]
    list [dict size $s] [dict get $s nfet_01v8_w2_l1] [dict get $s pfet_01v8_lvt_w20_l20]
} -result {9 {1.1 -1.1} {1.9 -1.9}}

test mismatch-3.2 {a log with a sample missing, a garbled sample, counts not reported, a wrong deck sigma, or alike samples: errors} -body {
    set good [good_log $pairs3]
    set out {}
    foreach {text pattern} [list \
        [string map {"dvgs_pfet_01v8_w10_l10_seed2_mV = -1.5\n" ""} $good] {*no number on the line dvgs_pfet_01v8_w10_l10_seed2_mV} \
        [string map {"dvgs_nfet_01v8_w2_l1_seed1_mV = 1.1" "dvgs_nfet_01v8_w2_l1_seed1_mV = 1.1x"} $good] {*no number on the line dvgs_nfet_01v8_w2_l1_seed1_mV} \
        [string map {"seeds = 2" ""} $good] {*did not report "seeds = 2"*} \
        [string map {"sigma_dvgs_nfet_01v8_w2_l1_mV = 1.55563" "sigma_dvgs_nfet_01v8_w2_l1_mV = 1.6"} $good] {*the deck's sigma_dvgs_nfet_01v8_w2_l1_mV = 1.6 is not the samples' sigma 1.55563 mV} \
        [string map {"dvgs_nfet_01v8_w2_l1_seed2_mV = -1.1" "dvgs_nfet_01v8_w2_l1_seed2_mV = 1.1"} $good] {*pair nfet_01v8_w2_l1: delta V_GS is 1.1 to 1.1 mV over the seeds: the kit's mismatch is not on*}] {
        set failed [catch {oratrim::mismatch::samples_of_log $text log {1 2} $pairs3} msg]
        lappend out [expr {$failed && [string match $pattern $msg]}]
        if {!($failed && [string match $pattern $msg])} { puts "3.2: $msg" }
    }
    set out
} -result {1 1 1 1 1}

# Returns the path of an executable stand-in ngspice in the work folder: -v prints a version, else body runs.
proc stand_in {body} {
    set path [file join $::work tools ngspice]
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts $fh "#!/bin/sh\nif \[ \"\$1\" = -v \]; then echo '** ngspice-45 : stand-in'; exit 0; fi\n$body"
    close $fh
    file attributes $path -permissions 0755
    return $path
}

set table_out [file join $work out mos_mismatch.csv]
# Returns the options of a stand-in run: three sizes, seeds 1 and 2, the work folders, ngspice cmd.
proc stand_in_opts {cmd} {
    return [dict create sizes $::sizes3 seeds {1 2} dir [file join $::work run] out $::table_out ngspice $cmd]
}

test mismatch-3.3 {with a stand-in that prints a good log, the table is written, reads back and names the run} -setup {
    file delete -force $work
    file mkdir $work
    set fh [open [file join $work good.log] w]; puts $fh [good_log $pairs3]; close $fh
} -body {
    set path [oratrim::mismatch::run $root [stand_in_opts [stand_in "cat [file join $work good.log]"]]]
    set t [oratrim::mismatch::table $path]
    set fh [open $path]; set first [gets $fh]; close $fh
    list [expr {$path eq $table_out}] [llength [dict get $t rows]] \
        [string match "# Generated file, do not edit: written by `bin/oratrim mismatch`*ngspice-45, one thread." $first] \
        [lindex [dict get $t rows] 0] [file exists [file join $work run mos_mismatch.sp]]
} -cleanup {
    file delete -force $work
} -result {1 9 1 {nfet_01v8 2.0 1.0 2 1.55563 2.2} 1}

test mismatch-3.4 {ngspice missing, crashing, printing an error or a garbled log: errors, no table} -setup {
    file delete -force $work
    file mkdir $work
    set fh [open [file join $work good.log] w]; puts $fh [good_log $pairs3]; close $fh
} -body {
    set out {}
    foreach body [list "exit 1" "echo 'Error: could not find a valid modelname'; cat [file join $work good.log]" \
            "grep -v 'pairs = ' [file join $work good.log]" "echo 'seeds = 2'"] {
        lappend out [catch {oratrim::mismatch::run $root [stand_in_opts [stand_in $body]]}] [file exists $table_out]
    }
    lappend out [catch {oratrim::mismatch::run $root [stand_in_opts no_such_ngspice_tool]} msg] $msg [file exists $table_out]
} -cleanup {
    file delete -force $work
} -result {1 0 1 0 1 0 1 0 1 {ngspice not found ("no_such_ngspice_tool"): the mismatch characterisation can't run without it} 0}

test mismatch-3.5 {a template without a pair's device line, a run of one seed, or bin/oratrim mismatch with an argument: errors} -setup {
    file delete -force $work
    file mkdir $work
    set fh [open [file join $root char mos_mismatch.sp]]; set text [read $fh]; close $fh
    set fh [open [file join $work broken.sp] w]
    puts -nonewline $fh [regsub -line {^xpfet_01v8_w10_l10_b .*$} $text "* (removed)"]
    close $fh
} -body {
    set opts [dict create template [file join $work broken.sp] dir [file join $work run] out $table_out]
    list [catch {oratrim::mismatch::measure $root $opts} msg] [string match {*broken.sp: no device line xpfet_01v8_w10_l10_b (sky130_fd_pr__pfet_01v8, W 10 um, L 10 um)} $msg] \
        [catch {oratrim::mismatch::measure $root [dict create seeds {7}]} msg2] [string match {seeds {7}: a run needs 2 or more distinct seeds} $msg2] \
        [catch {exec tclsh [file join $root bin oratrim] mismatch extra 2>@1} msg3] [string match {*usage: oratrim mismatch*} $msg3]
} -cleanup {
    file delete -force $work
} -result {1 1 1 1 1 1}

# --- the deck itself in ngspice ---------------------------------------------------------------------

# Returns the table line (text) of the committed table's row for device at W, L in um.
proc committed_line {device w l} {
    set fh [open [oratrim::mismatch::table_file $::root]]; set text [read $fh]; close $fh
    foreach line [split $text \n] {
        if {[string match "$device,$w,$l,*" $line]} { return $line }
    }
    error "no row $device W $w L $l in the committed table"
}

test mismatch-4.1 {the deck rerun at 10/10 with seeds 1 and 2, twice: rows in the committed table's format, the same figures both times} -setup {
    file delete -force $work
} -body {
    set opts [dict create sizes {{10 10}} seeds {1 2} dir [file join $work run1]]
    lassign [oratrim::mismatch::measure $root $opts] rows1
    dict set opts dir [file join $work run2]
    lassign [oratrim::mismatch::measure $root $opts] rows2
    set out {}
    foreach row $rows1 {
        set line [oratrim::mismatch::row_line $row]
        set ref [committed_line [lindex $row 0] 10 10]
        # device, W and L as the committed row has them; samples; sigma with 5 decimals, A with 4
        set format "^[lindex $row 0],10,10,\\d+,\\d+\\.\\d{5},\\d+\\.\\d{4}\$"
        lappend out [lindex $row 0] [expr {[regexp $format $line] && [regexp $format $ref]}] [expr {[lindex $row 4] > 0}]
    }
    lappend out [expr {$rows1 eq $rows2}]
} -cleanup {
    file delete -force $work
} -result {nfet_01v8 1 1 pfet_01v8 1 1 pfet_01v8_lvt 1 1 1}

test mismatch-4.2 {with the kit's mismatch switched off again (mc_mm_switch = 0 after the deck's 1), the two devices of every pair are alike within 1e-6 mV: the run fails} -setup {
    file delete -force $work
    file mkdir $work
    set fh [open [file join $root char mos_mismatch.sp]]; set text [read $fh]; close $fh
    set fh [open [file join $work off.sp] w]
    puts -nonewline $fh [string map [list ".param mc_mm_switch = 1\n" ".param mc_mm_switch = 1\n.param mc_mm_switch = 0\n"] $text]
    close $fh
} -body {
    set opts [dict create template [file join $work off.sp] sizes {{2 1}} seeds {1 2} dir [file join $work run]]
    set failed [catch {oratrim::mismatch::measure $root $opts} msg]
    set fh [open [file join $work run mos_mismatch.log]]; set log [read $fh]; close $fh
    set dvgs [dict values [dict filter [oratrim::mismatch::echo_values $log] key dvgs_*]]
    # alike within the solver's residue: under 1e-6 mV (the run found about 1e-10 mV)
    list $failed [string match {*pair nfet_01v8_w2_l1: delta V_GS is * to * mV over the seeds: the kit's mismatch is not on*} $msg] \
        [llength $dvgs] [expr {[tcl::mathfunc::max {*}[lmap d $dvgs { expr {abs($d)} }]] < 1e-6}]
} -cleanup {
    file delete -force $work
} -result {1 1 6 1}

# --- the second simulation: an nfet_01v8 pair's nulled offset against the table's prediction --------

test mismatch-5.1 {nfet_pair_offset.sp (W/L 8/8, 300 samples): sigma of the offset within 25 % of A(nfet_01v8) / 8 um} -setup {
    file delete -force $work
    file mkdir $work
    set fh [open [file join $cases nfet_pair_offset.sp]]; set text [read $fh]; close $fh
    set fh [open [file join $work nfet_pair_offset.sp] w]
    puts -nonewline $fh [string map [list {$PDK_ROOT} [oratrim::spec::kit_root "the second simulation"]] $text]
    close $fh
} -body {
    set ngspice [oratrim::spec::require_tool ngspice ngspice "the second simulation"]
    set v [oratrim::mismatch::echo_values [oratrim::mismatch::simulate $ngspice $work nfet_pair_offset.sp]]
    foreach name {samples null_err_max_uV sigma_offset_mV} {
        if {![dict exists $v $name] || ![oratrim::spec::is_number [dict get $v $name]]} { error "the deck printed no $name" }
    }
    set predicted [oratrim::mismatch::sigma_mV $committed nfet_01v8 8 8]
    set ratio [expr {[dict get $v sigma_offset_mV] / $predicted}]
    puts [format "second simulation: sigma_offset_mV = %s over %s samples, predicted %.4f mV (A %.3f mV um / 8 um), ratio %.3f" \
        [dict get $v sigma_offset_mV] [dict get $v samples] $predicted [oratrim::mismatch::coeff_mVum $committed nfet_01v8] $ratio]
    list [dict get $v samples] [expr {[dict get $v null_err_max_uV] < 10}] [expr {abs($ratio - 1) <= 0.25}]
} -cleanup {
    file delete -force $work
} -result {300 1 1}

tcltest::cleanupTests
