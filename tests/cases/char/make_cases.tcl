#!/usr/bin/env tclsh
# Writes the char tables of tests/char.test into this folder: hand.csv, a good table of
# hand-chosen values, and copies of it with one defect each (see README.md here).
# Run from the repository root: tclsh tests/cases/char/make_cases.tcl
# It uses no code of oratrim: the rows are written here from the formulas below.

set here [file dirname [file normalize [info script]]]

# Hand-chosen excess in % at I_1 (uA) and temp_C: p + q (temp_C + 40) / 165, so p at -40 C and p + q at 125 C.
proc hand_excess {i1 temp_C} {
    set pq {0.10 {1.40 0.10} 0.125 {1.30 0.10} 0.15 {1.20 0.20} 0.175 {1.10 0.20} 0.20 {1.00 0.40}}
    lassign [dict get $pq $i1] p q
    return [expr {$p + $q * ($temp_C + 40) / 165.0}]
}

# Returns the data rows {i1 i2 temp dvbe excess} of a table at I_2/I_1 = inv_mr, as text fields.
proc hand_rows {inv_mr} {
    set kq [expr {1.380649e-23 / 1.602176634e-19}]
    set rows {}
    foreach i1 {0.10 0.125 0.15 0.175 0.20} {
        for {set t -40} {$t <= 125} {incr t 5} {
            set e [hand_excess $i1 $t]
            set dvbe [expr {1e3 * (1 + $e / 100.0) * $kq * ($t + 273.15) * log($inv_mr)}]
            lappend rows [list [format %.6g $i1] [format %.6g [expr {$i1 * $inv_mr}]] $t \
                [format %.6f $dvbe] [format %.5f $e]]
        }
    }
    return $rows
}

# Writes a table file: a comment, the header (or the given one), the rows joined by commas.
proc write_table {name rows {header i1_uA,i2_uA,temp_C,dvbe_mV,excess_pct} {comment ""}} {
    set fh [open [file join $::here $name] w]
    puts $fh "# Test table written by tests/cases/char/make_cases.tcl: $comment"
    if {$header ne ""} { puts $fh $header }
    foreach r $rows { puts $fh [join $r ,] }
    close $fh
}

set good [hand_rows 12]
write_table hand.csv $good i1_uA,i2_uA,temp_C,dvbe_mV,excess_pct "good, hand values, I_2/I_1 = 12"
write_table hand_ratio_12p5.csv [hand_rows 12.5] i1_uA,i2_uA,temp_C,dvbe_mV,excess_pct "good, hand values, I_2/I_1 = 12.5"
write_table hand_ratio_16.csv [hand_rows 16] i1_uA,i2_uA,temp_C,dvbe_mV,excess_pct "good, hand values, I_2/I_1 = 16"
write_table hand_ratio_1500.csv [hand_rows 1500] i1_uA,i2_uA,temp_C,dvbe_mV,excess_pct "good, hand values, I_2/I_1 = 1500"

# Row 77 is I_1 = 0.15 uA, 5 C (rows count from 0: 2 x 34 + 9).
set bad [lreplace $good 77 77 [lreplace [lindex $good 77] 3 3 60.3O4]]
write_table garbled_number.csv $bad i1_uA,i2_uA,temp_C,dvbe_mV,excess_pct "dvbe_mV 60.3O4 (a letter O) at 0.15 uA, 5 C"
set bad [lreplace $good 77 77 [lrange [lindex $good 77] 0 3]]
write_table garbled_fields.csv $bad i1_uA,i2_uA,temp_C,dvbe_mV,excess_pct "four fields on the row of 0.15 uA, 5 C"
write_table missing_column.csv [lmap r $good { lrange $r 0 3 }] i1_uA,i2_uA,temp_C,dvbe_mV "no excess_pct column"
write_table missing_header.csv $good "" "no header line"
write_table wrong_grid_point.csv [lreplace $good 77 77] i1_uA,i2_uA,temp_C,dvbe_mV,excess_pct "the point 0.15 uA, 5 C left out"
set bad [lreplace $good 77 77 [lindex $good 76]]
write_table duplicate_point.csv $bad i1_uA,i2_uA,temp_C,dvbe_mV,excess_pct "0.15 uA, 0 C twice, 5 C left out"
set bad [lmap r $good { expr {[lindex $r 0] eq "0.125" ? [lreplace $r 0 1 0.12 1.44] : $r} }]
write_table wrong_grid_i1.csv $bad i1_uA,i2_uA,temp_C,dvbe_mV,excess_pct "I_1 0.12 uA in place of 0.125 uA"
set bad [lreplace $good 77 77 [lreplace [lindex $good 77] 4 4 [format %.5f [expr {[lindex $good 77 4] + 0.01}]]]]
write_table excess_mismatch.csv $bad i1_uA,i2_uA,temp_C,dvbe_mV,excess_pct "excess_pct 0.01 over what dvbe_mV gives at 0.15 uA, 5 C"
set r16 [lindex [hand_rows 16] 77]
write_table mixed_ratio.csv [lreplace $good 77 77 $r16] i1_uA,i2_uA,temp_C,dvbe_mV,excess_pct "the row of 0.15 uA, 5 C at I_2/I_1 = 16"
write_table empty.csv {} "" "comment only"
