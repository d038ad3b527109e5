# Tests of oratrim::gmid: the reader of the gm/ID tables (gmid/DEVICE_CORNER.csv), the
# lookup (a row, between rows, between lengths, just outside, unknown names), the garbled
# and missing tables of tests/cases/gmid, `bin/oratrim gmid` failing without writing a table
# when ngspice or its output is missing or garbled (stand-in ngspice, shell scripts written
# below), and one point of each table against a direct ngspice operating point (five decks run
# side by side, one per corner: about 5 s of the suite's time).
# Run from the repository root: tclsh tests/gmid.test

package require tcltest 2.5
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root oratrim spec.tcl]
source [file join $root oratrim gmid.tcl]
set cases [file join $here cases gmid]

# Matches when the actual number is within a relative tolerance of the expected one; expected is "value rel".
proc approx {expected actual} {
    lassign $expected value rel
    return [expr {[string is double -strict $actual] && abs($actual - $value) <= $rel * abs($value)}]
}
tcltest::customMatch approx approx

set tables [oratrim::gmid::load $root]
set hand [dict create {nfet_01v8 tt} [oratrim::gmid::read [file join $cases good.csv]]]

# Returns the seven numbers of the row with L = l_um and |VGS| = vgs, read from the table file's text.
proc row_of {device corner l_um vgs} {
    set fh [open [oratrim::gmid::table_file $::root $device $corner]]
    set text [read $fh]
    close $fh
    foreach line [split $text \n] {
        set f [split $line ,]
        if {[llength $f] == 7 && [string is double -strict [lindex $f 0]]
            && [lindex $f 0] == $l_um && abs([lindex $f 1] - $vgs) < 1e-9} {
            return $f
        }
    }
    error "no row L = $l_um, |VGS| = $vgs in ${device}_$corner"
}

# Returns the value of column name in a row of row_of.
proc col {row name} {
    return [lindex $row [lsearch -exact [oratrim::gmid::columns] $name]]
}

# --- reading tables --------------------------------------------------------------------

test gmid-1.1 {the fifteen committed tables load: L 0.5 to 20 um, 161/143/179/143/179 rows per L at tt/ss/ff/sf/fs} -body {
    lmap key [lsort [dict keys $tables]] {
        set t [dict get $tables $key]
        list $key [dict get $t l_um] [lsort -unique [lmap c [dict get $t curves] { llength [dict get $c vgs] }]]
    }
} -result [list \
    {{nfet_01v8 ff} {0.5 1.0 2.0 4.0 8.0 20.0} 179} {{nfet_01v8 fs} {0.5 1.0 2.0 4.0 8.0 20.0} 179} {{nfet_01v8 sf} {0.5 1.0 2.0 4.0 8.0 20.0} 143} \
    {{nfet_01v8 ss} {0.5 1.0 2.0 4.0 8.0 20.0} 143} {{nfet_01v8 tt} {0.5 1.0 2.0 4.0 8.0 20.0} 161} \
    {{pfet_01v8 ff} {0.5 1.0 2.0 4.0 8.0 20.0} 179} {{pfet_01v8 fs} {0.5 1.0 2.0 4.0 8.0 20.0} 179} {{pfet_01v8 sf} {0.5 1.0 2.0 4.0 8.0 20.0} 143} \
    {{pfet_01v8 ss} {0.5 1.0 2.0 4.0 8.0 20.0} 143} {{pfet_01v8 tt} {0.5 1.0 2.0 4.0 8.0 20.0} 161} \
    {{pfet_01v8_lvt ff} {0.5 1.0 2.0 4.0 8.0 20.0} 179} {{pfet_01v8_lvt fs} {0.5 1.0 2.0 4.0 8.0 20.0} 179} {{pfet_01v8_lvt sf} {0.5 1.0 2.0 4.0 8.0 20.0} 143} \
    {{pfet_01v8_lvt ss} {0.5 1.0 2.0 4.0 8.0 20.0} 143} {{pfet_01v8_lvt tt} {0.5 1.0 2.0 4.0 8.0 20.0} 161}]

test gmid-1.2 {the hand table reads: two lengths, four rows each, the device line's point} -body {
    set t [dict get $hand {nfet_01v8 tt}]
    list [dict get $t device] [dict get $t corner] [dict get $t temp_C] [dict get $t vdd_V] [dict get $t l_um] \
        [dict get [lindex [dict get $t curves] 1] gm_id]
} -result {nfet_01v8 tt 27 1.8 {1.0 2.0} {24.0 18.0 13.0 9.0}}

test gmid-1.3 {every garbled table is an error naming the line or what is missing} -body {
    set out {}
    foreach {name pattern} {
        unparsable_line   {*line 7: 1 fields, not 7*}
        missing_column    {*line 4: the header lacks column gm_gds*}
        non_numeric       {*line 10: id_w "2e-0x8" is not a number}
        nan_value         {*line 6: gm_id "NaN" is not a number}
        non_monotonic_vgs {*line 7: |VGS| = 0.55 V does not rise*VGS axis is not monotonic}
        l_not_ascending   {*line 9: L = 1.0 um after L = 2.0 um: the L axis is not ascending}
        short_row         {*line 12: 6 fields, not 7*}
        negative_value    {*line 8: id_w = -3e-07 is not above 0*}
        no_device_line    {*: no device line*}
        no_header         {*line 4: the header lacks column l_um*}
        one_row_length    {*: L = 2.0 um has one row*}
    } {
        set failed [catch {oratrim::gmid::read [file join $cases $name.csv]} msg]
        lappend out $name [expr {$failed && [string match $pattern $msg]}]
        if {!($failed && [string match $pattern $msg])} { puts "$name: $msg" }
    }
    set out
} -result {unparsable_line 1 missing_column 1 non_numeric 1 nan_value 1 non_monotonic_vgs 1 l_not_ascending 1 short_row 1 negative_value 1 no_device_line 1 no_header 1 one_row_length 1}

test gmid-1.4 {a missing table file is an error naming it and make gmid} -body {
    oratrim::gmid::read [file join $cases no_such_table.csv]
} -returnCodes error -match glob -result {*no_such_table.csv: no such gm/ID table (`make gmid` writes it)}

set work [file join /tmp oratrim_gmid_test_[pid]]

# Makes a work root holding copies of the fifteen committed tables and gmid/sweep.sp; returns nothing.
proc work_root {} {
    file delete -force $::work
    file mkdir [file join $::work gmid]
    foreach f [concat [glob [file join $::root gmid *.csv]] [list [file join $::root gmid sweep.sp]]] {
        file copy $f [file join $::work gmid]
    }
}

test gmid-1.5 {load: one table missing is an error naming its file} -setup {
    work_root
    file delete [file join $work gmid pfet_01v8_ss.csv]
} -body {
    oratrim::gmid::load $work
} -cleanup {
    file delete -force $work
} -returnCodes error -match glob -result {*/gmid/pfet_01v8_ss.csv: no such gm/ID table*}

test gmid-1.6 {load: a table whose device line names another device, or another corner point, is an error} -setup {
    work_root
} -body {
    file copy -force [file join $work gmid pfet_01v8_lvt_ss.csv] [file join $work gmid pfet_01v8_ss.csv]
    set a [catch {oratrim::gmid::load $work} msg_a]
    file copy -force [file join $root gmid pfet_01v8_ss.csv] [file join $work gmid pfet_01v8_ss.csv]
    set fh [open [file join $work gmid nfet_01v8_ff.csv]]; set text [read $fh]; close $fh
    set fh [open [file join $work gmid nfet_01v8_ff.csv] w]
    puts -nonewline $fh [string map {{temperature 125 C} {temperature 27 C}} $text]
    close $fh
    set b [catch {oratrim::gmid::load $work} msg_b]
    list $a [string match {*pfet_01v8_ss.csv: its device line names pfet_01v8_lvt at ss, not pfet_01v8 at ss} $msg_a] \
        $b [string match {*nfet_01v8_ff.csv: its device line gives 27 C, 1.98 V, not the ff point 125 C, 1.98 V} $msg_b]
} -cleanup {
    file delete -force $work
} -result {1 1 1 1}

# --- lookup: rows, between rows, between lengths ------------------------------------------

test gmid-2.1 {a point on the grid gives the table row's values (nfet_01v8 tt, L 1 um, |VGS| 0.7 V)} -body {
    set row [row_of nfet_01v8 tt 1 0.7]
    list [expr {[oratrim::gmid::lookup $tables nfet_01v8 tt 1 vgs 0.7 gm_id] == [col $row gm_id]}] \
        [expr {[oratrim::gmid::lookup $tables nfet_01v8 tt 1 vgs 0.7 id_w] == [col $row id_w]}] \
        [expr {[oratrim::gmid::lookup $tables nfet_01v8 tt 1 gm_id [col $row gm_id] vgs] == 0.7}] \
        [expr {[oratrim::gmid::lookup $tables nfet_01v8 tt 1 gm_id [col $row gm_id] id_w] == [col $row id_w]}]
} -result {1 1 1 1}

test gmid-2.2 {between two rows in X = vgs: linear, 30 % of the way from the 0.70 V row to the 0.71 V row} -body {
    set r0 [row_of nfet_01v8 tt 1 0.7]
    set r1 [row_of nfet_01v8 tt 1 0.71]
    set want [expr {[col $r0 gm_id] + 0.3 * ([col $r1 gm_id] - [col $r0 gm_id])}]
    expr {abs([oratrim::gmid::lookup $tables nfet_01v8 tt 1 vgs 0.703 gm_id] / $want - 1) < 1e-12}
} -result 1

test gmid-2.3 {between two rows in X = gm_id (falling): 25 % of the way from the 0.60 V row to the 0.61 V row (pfet_01v8_lvt ss, L 2 um)} -body {
    set r0 [row_of pfet_01v8_lvt ss 2 0.6]
    set r1 [row_of pfet_01v8_lvt ss 2 0.61]
    set x [expr {[col $r0 gm_id] + 0.25 * ([col $r1 gm_id] - [col $r0 gm_id])}]
    set want_id_w [expr {[col $r0 id_w] + 0.25 * ([col $r1 id_w] - [col $r0 id_w])}]
    list [format %.9f [oratrim::gmid::lookup $tables pfet_01v8_lvt ss 2 gm_id $x vgs]] \
        [expr {abs([oratrim::gmid::lookup $tables pfet_01v8_lvt ss 2 gm_id $x id_w] / $want_id_w - 1) < 1e-12}]
} -result {0.602500000 1}

test gmid-2.4 {between two lengths: halfway from L 1 to 2 um, and a quarter from 2 to 4 um (nfet_01v8 tt, 0.7 V)} -body {
    set y1 [col [row_of nfet_01v8 tt 1 0.7] gm_id]
    set y2 [col [row_of nfet_01v8 tt 2 0.7] gm_id]
    set y4 [col [row_of nfet_01v8 tt 4 0.7] gm_id]
    list [expr {abs([oratrim::gmid::lookup $tables nfet_01v8 tt 1.5 vgs 0.7 gm_id] - ($y1 + $y2) / 2) < 1e-12}] \
        [expr {abs([oratrim::gmid::lookup $tables nfet_01v8 tt 2.5 vgs 0.7 gm_id] - ($y2 + 0.25 * ($y4 - $y2))) < 1e-12}]
} -result {1 1}

test gmid-2.5 {hand table, X = gm_id 14 /V at L 1.5 um: L 1 gives 8e-8, L 2 gives 5.2e-8, so 6.6e-8 A/um} -body {
    # L 1 um: 14 lies halfway from 16 (4e-8) to 12 (1.2e-7): 4e-8 + 0.5 * 8e-8 = 8e-8.
    # L 2 um: 14 lies 0.8 of the way from 18 (2e-8) to 13 (6e-8): 2e-8 + 0.8 * 4e-8 = 5.2e-8.
    oratrim::gmid::lookup $hand nfet_01v8 tt 1.5 gm_id 14 id_w
} -match approx -result {6.6e-8 1e-12}

test gmid-2.6 {the ends of the table are inside: L 0.5 and 4 um, |VGS| 0.2 V and VDD} -body {
    set a [oratrim::gmid::lookup $tables pfet_01v8 ff 0.5 vgs 0.2 id_w]
    set b [oratrim::gmid::lookup $tables pfet_01v8 ff 4 vgs 1.98 id_w]
    list [expr {$a == [col [row_of pfet_01v8 ff 0.5 0.2] id_w]}] [expr {$b == [col [row_of pfet_01v8 ff 4 1.98] id_w]}]
} -result {1 1}

# --- lookup: just outside and unknown names --------------------------------------------

test gmid-3.1 {L just outside the table, both ends: an error naming the range} -body {
    list [catch {oratrim::gmid::lookup $tables nfet_01v8 tt 0.49 vgs 0.7 gm_id} a] $a \
        [catch {oratrim::gmid::lookup $tables nfet_01v8 tt 20.01 vgs 0.7 gm_id} b] $b
} -result {1 {L = 0.49 um is outside the table nfet_01v8 tt: 0.5 to 20.0 um} 1 {L = 20.01 um is outside the table nfet_01v8 tt: 0.5 to 20.0 um}}

test gmid-3.2 {|VGS| just outside the rows, both ends: an error naming the range} -body {
    list [catch {oratrim::gmid::lookup $tables nfet_01v8 ss 2 vgs 0.199 gm_id} a] $a \
        [catch {oratrim::gmid::lookup $tables nfet_01v8 ss 2 vgs 1.621 gm_id} b] $b
} -result {1 {vgs = 0.199 V is outside what L = 2.0 um of nfet_01v8 ss covers: 0.2 to 1.62 V (its rows, |VGS| = 0.2 V to VDD)} 1 {vgs = 1.621 V is outside what L = 2.0 um of nfet_01v8 ss covers: 0.2 to 1.62 V (its rows, |VGS| = 0.2 V to VDD)}}

test gmid-3.3 {gm_id just above the peak and just below the last row: errors naming the range} -body {
    set top [col [row_of nfet_01v8 tt 1 0.2] gm_id]
    set bottom [col [row_of nfet_01v8 tt 1 1.8] gm_id]
    set a [catch {oratrim::gmid::lookup $tables nfet_01v8 tt 1 gm_id [expr {$top + 0.001}] id_w} msg_a]
    set b [catch {oratrim::gmid::lookup $tables nfet_01v8 tt 1 gm_id [expr {$bottom - 0.001}] id_w} msg_b]
    list $a [string match "gm_id = * 1/V is outside what L = 1.0 um of nfet_01v8 tt covers: $bottom to $top 1/V*" $msg_a] \
        $b [string match "gm_id = * 1/V is outside what L = 1.0 um of nfet_01v8 tt covers: $bottom to $top 1/V*" $msg_b] \
        [expr {[oratrim::gmid::lookup $tables nfet_01v8 tt 1 gm_id $top vgs] == 0.2}]
} -result {1 1 1 1 1}

test gmid-3.4 {id_w just outside, both ends (rising X)} -body {
    set lo [col [row_of pfet_01v8_lvt tt 2 0.2] id_w]
    set hi [col [row_of pfet_01v8_lvt tt 2 1.8] id_w]
    list [catch {oratrim::gmid::lookup $tables pfet_01v8_lvt tt 2 id_w [expr {$lo * 0.999}] vgs}] \
        [catch {oratrim::gmid::lookup $tables pfet_01v8_lvt tt 2 id_w [expr {$hi * 1.001}] vgs}] \
        [oratrim::gmid::lookup $tables pfet_01v8_lvt tt 2 id_w $lo vgs] [oratrim::gmid::lookup $tables pfet_01v8_lvt tt 2 id_w $hi vgs]
} -result {1 1 0.2 1.8}

test gmid-3.5 {pfet_01v8 ss: gm_id is looked up above its last peak (1.1 V at L 2 um) only; vgs over every row} -body {
    list [catch {oratrim::gmid::lookup $tables pfet_01v8 ss 2 gm_id 30 vgs} msg] \
        [string match {gm_id = 30 1/V is outside what L = 2.0 um of pfet_01v8 ss covers: * to 22.13818 1/V (its rows from the last gm/ID peak at |VGS| = 1.1 V up to VDD, where gm/ID falls)} $msg] \
        [expr {[oratrim::gmid::lookup $tables pfet_01v8 ss 2 vgs 0.5 gm_id] > 30}]
} -result {1 1 1}

test gmid-3.6 {a device or corner with no table: an error naming the ones there are} -body {
    list [catch {oratrim::gmid::lookup $tables nfet_01v8_lvt tt 1 vgs 0.7 gm_id} a] $a \
        [catch {oratrim::gmid::lookup $tables nfet_01v8 nokit 1 vgs 0.7 gm_id} b] $b
} -result {1 {no gm/ID table for device "nfet_01v8_lvt" at corner "tt": devices nfet_01v8, pfet_01v8, pfet_01v8_lvt; corners ff, fs, sf, ss, tt} 1 {no gm/ID table for device "nfet_01v8" at corner "nokit": devices nfet_01v8, pfet_01v8, pfet_01v8_lvt; corners ff, fs, sf, ss, tt}}

test gmid-3.7 {an unknown X or Y column, or the L axis as one, is an error naming the columns} -body {
    list [catch {oratrim::gmid::lookup $tables nfet_01v8 tt 1 ft 1e9 gm_id} a] $a \
        [catch {oratrim::gmid::lookup $tables nfet_01v8 tt 1 gm_id 10 l_um} b] $b
} -result {1 {unknown X column "ft": one of vgs, gm_id, id_w, gm_gds, vdsat, vth} 1 {unknown Y column "l_um": one of vgs, gm_id, id_w, gm_gds, vdsat, vth}}

test gmid-3.8 {an X that is not monotonic over its rows (gm_gds) is an error} -body {
    oratrim::gmid::lookup $tables nfet_01v8 tt 1 gm_gds 50 vgs
} -returnCodes error -match glob -result {gm_gds is not monotonic over its rows* at L = 1.0 um of nfet_01v8 tt (it turns at |VGS| = * V): it can't be the X of a lookup}

test gmid-3.9 {a word for L or for X is an error} -body {
    list [catch {oratrim::gmid::lookup $tables nfet_01v8 tt one vgs 0.7 gm_id} a] $a \
        [catch {oratrim::gmid::lookup $tables nfet_01v8 tt 1 vgs 0.7V gm_id} b] $b
} -result {1 {L = one um is outside the table nfet_01v8 tt: 0.5 to 20.0 um} 1 {vgs = "0.7V" is not a number}}

test gmid-3.10 {the last peak of gm/ID: unequal values in both orders, a hump, a flat top} -body {
    lmap values {{20 18 16} {16 18 20} {20 16 18 14} {16 20 18 14} {20 20 18} {18}} {
        oratrim::gmid::falling_tail_start $values
    }
} -result {0 2 2 1 1 0}

test gmid-3.11 {DR-3 from the tables: V_SG at 1 uA / 40 um, L 2 um, ss, -40 C (gmid/README.md)} -body {
    lmap d {pfet_01v8 pfet_01v8_lvt} { format %.3f [oratrim::gmid::lookup $tables $d ss 2 id_w [expr {1e-6 / 40}] vgs] }
} -result {1.109 0.632}

# --- making a table: the include, the deck's data, failures that write nothing ----------------

test gmid-4.1 {the include names the corner's models, point, polarity and device} -body {
    set text [oratrim::gmid::point_text pfet_01v8_lvt ss /kit]
    list [regexp -line {^\.lib /kit/sky130A/libs.tech/combined/sky130.lib.spice ss$} $text] \
        [regexp -line {^\.temp -40$} $text] [regexp -line {^\.csparam vdd_V = 1.62$} $text] \
        [regexp -line {^\.csparam polarity = -1$} $text] \
        [regexp -line {^xm1 drain gate source bulk sky130_fd_pr__pfet_01v8_lvt l=\{l_um\} w=\{w_um\}$} $text] \
        [regexp -line {^set device = pfet_01v8_lvt$} $text]
} -result {1 1 1 1 1 1}

test gmid-4.2 {the lengths and width of gmid/sweep.sp are the tool's} -body {
    set fh [open [file join $root gmid sweep.sp]]; set deck [read $fh]; close $fh
    set ls {}
    foreach {- nm l} [regexp -all -inline -line {^xl(\d+) drain gate 0 0 dut l_um=(\S+)$} $deck] {
        if {$nm != 1000 * $l} { error "xl$nm has l_um=$l" }
        lappend ls $l
    }
    list $ls [regexp -line {^\.param w_um = (\S+)$} $deck -> w] $w \
        [regexp -line "^foreach l_nm [lmap l [oratrim::gmid::lengths_um] { expr {round(1000 * $l)} }]\$" $deck] [regexp -line {^set num_threads=1$} $deck]
} -result [list [oratrim::gmid::lengths_um] 1 [oratrim::gmid::width_um] 1 1]

test gmid-4.3 {table names: DEVICE_CORNER of the tables only} -body {
    list [oratrim::gmid::split_name pfet_01v8_lvt_ss] [catch {oratrim::gmid::split_name nokit_tt}] \
        [catch {oratrim::gmid::split_name nfet_01v8_nokit}] [catch {oratrim::gmid::split_name nfet_01v8}] \
        [oratrim::gmid::split_name nfet_01v8_sf] [oratrim::gmid::split_name pfet_01v8_lvt_fs]
} -result {{pfet_01v8_lvt ss} 1 1 1 {nfet_01v8 sf} {pfet_01v8_lvt fs}}

# Returns the text that sweep.sp writes to sweep.dat for a committed table (sweep column first).
proc data_of {device corner} {
    set pol [oratrim::gmid::polarity $device]
    set fh [open [oratrim::gmid::table_file $::root $device $corner]]; set text [read $fh]; close $fh
    set lines {}
    foreach line [split $text \n] {
        if {$line eq "" || [string index $line 0] eq "#" || [string match l_um* $line]} continue
        set f [split $line ,]
        lappend lines [join [list [expr {$pol * [lindex $f 1]}] {*}$f] "  "]
    }
    return "[join $lines \n]\n"
}

test gmid-4.4 {the deck's data parses; garbled data is an error} -body {
    set good [split [string trim [data_of pfet_01v8 ss]] \n]
    set out [llength [oratrim::gmid::parse_data [join $good \n] pfet_01v8 ss]]
    foreach text [list [join [lreplace $good 5 5 "-0.25 0.5 0.25 1 2 3 4"] \n] \
            [join [lreplace $good 5 5 "-0.25 0.5 0.25 1 2 3 4 x"] \n] \
            [join [lreplace $good 5 5 "0.25 0.5 0.25 1 2 3 4 5"] \n] \
            [join [lreplace $good 5 5 "-0.26 0.5 0.26 1 2 3 4 5"] \n] \
            [join [lreplace $good 5 5 "-0.25 0.5 0.25 1 -2 3 4 5"] \n] \
            [join [lreplace $good 5 5] \n] [join [lrange $good 0 [expr {[llength $good] - 144}]] \n] ""] {
        lappend out [catch {oratrim::gmid::parse_data $text pfet_01v8 ss}]
    }
    set out
} -result {858 1 1 1 1 1 1 1 1}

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

set table_out [file join $work gmid nfet_01v8_ss.csv]
set reports "echo 'device = nfet_01v8'\necho 'lengths = 6'\necho 'rows = 858'"

test gmid-4.5 {with a stand-in that gives good output, the table is written and reads back} -setup {
    work_root
    file delete $table_out
    set fh [open [file join $work good.dat] w]; puts -nonewline $fh [data_of nfet_01v8 ss]; close $fh
} -body {
    set path [oratrim::gmid::run $work nfet_01v8_ss [stand_in "cp [file join $work good.dat] sweep.dat\n$reports"]]
    set t [oratrim::gmid::read $path]
    set fh [open $path]; set first [gets $fh]; close $fh
    list [expr {$path eq $table_out}] \
        [string match "# Generated file, do not edit: written by `bin/oratrim gmid nfet_01v8_ss`*ngspice-45, one thread." $first] \
        [dict get $t l_um] [expr {[oratrim::gmid::lookup [dict create {nfet_01v8 ss} $t] nfet_01v8 ss 2 vgs 0.9 id_w]
            == [oratrim::gmid::lookup $tables nfet_01v8 ss 2 vgs 0.9 id_w]}] \
        [file exists [file join $work build gmid nfet_01v8_ss point.inc]]
} -cleanup {
    file delete -force $work
} -result {1 1 {0.5 1.0 2.0 4.0 8.0 20.0} 1 1}

test gmid-4.6 {ngspice missing, crashing, printing an error, not reporting its rows, or writing garbage: errors, no table} -setup {
    work_root
    set fh [open [file join $work good.dat] w]; puts -nonewline $fh [data_of nfet_01v8 ss]; close $fh
} -body {
    set out {}
    foreach body [list "exit 1" "echo 'Error: could not find a valid modelname'\n$reports" \
            "cp [file join $work good.dat] sweep.dat\necho 'device = nfet_01v8'\necho 'lengths = 4'" \
            "echo '1 2 3' > sweep.dat\n$reports" "$reports"] {
        file delete -force $table_out
        lappend out [catch {oratrim::gmid::run $work nfet_01v8_ss [stand_in $body]}] [file exists $table_out]
    }
    file delete -force $table_out
    lappend out [catch {oratrim::gmid::run $work nfet_01v8_ss no_such_ngspice_tool} msg] $msg [file exists $table_out]
} -cleanup {
    file delete -force $work
} -result {1 0 1 0 1 0 1 0 1 0 1 {ngspice not found ("no_such_ngspice_tool"): the gm/ID sweep can't run without it} 0}

test gmid-4.7 {a failed run leaves the earlier table untouched and no temp file} -setup {
    work_root
} -body {
    set before [file size $table_out]
    catch {oratrim::gmid::run $work nfet_01v8_ss [stand_in "exit 1"]}
    list [expr {[file size $table_out] == $before}] [glob -nocomplain -directory [file join $work gmid] .gmid_tmp*]
} -cleanup {
    file delete -force $work
} -result {1 {}}

# --- one point of each table against a direct ngspice operating point ---------------------------

# The points: corner, device, L (um), |VGS| (V, a row of the table).
set op_points {
    tt nfet_01v8     1   0.7
    tt pfet_01v8     2   0.9
    tt pfet_01v8_lvt 0.5 0.6
    ss nfet_01v8     1   0.8
    ss pfet_01v8     2   1.2
    ss pfet_01v8_lvt 2   0.63
    ff nfet_01v8     4   0.5
    ff pfet_01v8     1   0.8
    ff pfet_01v8_lvt 4   0.5
    sf nfet_01v8     2   0.8
    sf pfet_01v8     1   1.1
    sf pfet_01v8_lvt 1   0.6
    fs nfet_01v8     1   0.6
    fs pfet_01v8     4   0.9
    fs pfet_01v8_lvt 2   0.5
}

# Returns the text of a deck with the corner's devices at their points: source and bulk on the
# rail (ground for NMOS, VDD for PMOS), gate |VGS| from it, drain at VDD/2; ID read from the
# drain source's current, gm from the operating point.
proc op_deck {corner points} {
    lassign [dict get [oratrim::gmid::corners] $corner] temp vdd
    set lines [list "* gm/ID table check: direct operating points at $corner, $temp C, VDD $vdd V" \
        ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $corner" ".temp $temp" \
        "vdd_src vdd 0 dc $vdd"]
    set ctl {}
    set k 0
    foreach {device l vgs} $points {
        incr k
        if {[oratrim::gmid::polarity $device] > 0} {
            lappend lines "vgs_src$k gate$k 0 dc $vgs" "vds_src$k drain$k 0 dc [expr {$vdd / 2.0}]" \
                "xdut$k drain$k gate$k 0 0 sky130_fd_pr__$device l=$l w=4"
        } else {
            lappend lines "vsg_src$k vdd gate$k dc $vgs" "vds_src$k vdd drain$k dc [expr {$vdd / 2.0}]" \
                "xdut$k drain$k gate$k vdd vdd sky130_fd_pr__$device l=$l w=4"
        }
        lappend ctl "let id_A = abs(i(vds_src$k))" "let gm_id = @m.xdut$k.msky130_fd_pr__$device\[gm\] / id_A" \
            "let id_w = id_A / 4" "echo \"point$k = \$&gm_id \$&id_w\""
    }
    return [join [concat $lines {.control set\ num_threads=1 set\ numdgt=10 op} $ctl {.endc .end}] \n]
}

test gmid-5.1 {gm/ID and ID/W of one row of each of the fifteen tables within 1 % of a direct operating point} -setup {
    file mkdir $work
} -body {
    set pipes {}
    foreach corner {tt ss ff sf fs} {
        set pts {}
        foreach {c d l v} $op_points { if {$c eq $corner} { lappend pts $d $l $v } }
        set deck [file join $work op_$corner.sp]
        set fh [open $deck w]; puts $fh [op_deck $corner $pts]; close $fh
        dict set pipes $corner [open "|ngspice -n -b $deck 2>@1" r]
    }
    set out {}
    foreach corner {tt ss ff sf fs} {
        set text [read [dict get $pipes $corner]]
        close [dict get $pipes $corner]
        set k 0
        foreach {c d l v} $op_points {
            if {$c ne $corner} continue
            incr k
            if {![regexp -line "^point$k = (\\S+) (\\S+)\\s*\$" $text -> gm_id id_w]} { error "$corner: no point$k in: $text" }
            set t_gm_id [oratrim::gmid::lookup $tables $d $c $l vgs $v gm_id]
            set t_id_w [oratrim::gmid::lookup $tables $d $c $l vgs $v id_w]
            lappend out "$c $d" [expr {abs($t_gm_id / $gm_id - 1) < 0.01}] [expr {abs($t_id_w / $id_w - 1) < 0.01}]
        }
    }
    set out
} -cleanup {
    file delete -force $work
} -result {{tt nfet_01v8} 1 1 {tt pfet_01v8} 1 1 {tt pfet_01v8_lvt} 1 1 {ss nfet_01v8} 1 1 {ss pfet_01v8} 1 1 {ss pfet_01v8_lvt} 1 1 {ff nfet_01v8} 1 1 {ff pfet_01v8} 1 1 {ff pfet_01v8_lvt} 1 1 {sf nfet_01v8} 1 1 {sf pfet_01v8} 1 1 {sf pfet_01v8_lvt} 1 1 {fs nfet_01v8} 1 1 {fs pfet_01v8} 1 1 {fs pfet_01v8_lvt} 1 1}

tcltest::cleanupTests
