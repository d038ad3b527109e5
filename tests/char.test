# Tests of oratrim::char: the reader of the PNP excess tables (char/CHIP_pnp_excess.csv, with
# and without the V_EB columns veb1_mV, veb2_mV) and V_EB of either branch,
# e0 and its interpolation in I_1, the deck's data parser, and `bin/oratrim char` failing
# without writing a table when a tool, the extracted netlist or ngspice's output is missing
# or garbled. The failure runs use stand-in tools (shell scripts written below), no signoff
# and no ngspice, so the suite takes well under a second.
# Run from the repository root: tclsh tests/char.test

package require tcltest 2.5
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root oratrim spec.tcl]
source [file join $root oratrim equations.tcl]
source [file join $root oratrim char.tcl]
set cases [file join $here cases char]

# Matches when the actual number is within tol of the expected one; expected is "value tol".
proc approx {expected actual} {
    lassign $expected value tol
    return [expr {[string is double -strict $actual] && abs($actual - $value) <= $tol}]
}
tcltest::customMatch approx approx

set hand [oratrim::char::read [file join $cases hand.csv]]

# The hand table (tests/cases/char/make_cases.tcl): at each I_1 the excess in % is
# p + q (T + 40 C) / 165 K, so p at -40 C, p + q at 125 C, midrange p + q/2:
#   I_1 0.10: p 1.40 q 0.10;  0.125: 1.30 0.10;  0.15: 1.20 0.20;  0.175: 1.10 0.20;  0.20: 1.00 0.40.

# --- reading a table ---------------------------------------------------------------

test char-1.1 {a good table reads: 5 currents x 34 temperatures, I_2/I_1 = 12} -body {
    list [dict get $hand inv_mr] [dict get $hand i1_uA] [llength [dict get $hand temp_C]] \
        [lindex [dict get $hand temp_C] 0] [lindex [dict get $hand temp_C] end] \
        [llength [lindex [dict get $hand excess_pct] 4]] [lindex [dict get $hand excess_pct] 2 0]
} -result {12.0 {0.10 0.125 0.15 0.175 0.20} 34 -40 125 34 1.2}

test char-1.2 {both committed chip tables read, at I_2/I_1 = 12 and 16} -body {
    lmap chip {chip_a chip_b} {
        dict get [oratrim::char::read [oratrim::char::table_file $root $chip]] inv_mr
    }
} -result {12.0 16.0}

test char-1.3 {a missing file is an error naming it} -body {
    oratrim::char::read [file join $cases no_such.csv]
} -returnCodes error -match glob -result {*no_such.csv: no such char table*}

test char-1.4 {a garbled number is an error naming the line and the column} -body {
    oratrim::char::read [file join $cases garbled_number.csv]
} -returnCodes error -match glob -result {*garbled_number.csv line 80: dvbe_mV "60.3O4" is not a number}

test char-1.5 {a line with four fields is an error naming the line} -body {
    oratrim::char::read [file join $cases garbled_fields.csv]
} -returnCodes error -match glob -result {*garbled_fields.csv line 80: 4 fields, not 5 *}

test char-1.6 {a missing column is an error naming the column} -body {
    oratrim::char::read [file join $cases missing_column.csv]
} -returnCodes error -match glob -result {*missing_column.csv line 2: the header lacks column excess_pct *}

test char-1.7 {a table without a header, and an empty one, are errors} -body {
    list [catch {oratrim::char::read [file join $cases missing_header.csv]} a] [string match {*lacks column i1_uA*} $a] \
        [catch {oratrim::char::read [file join $cases empty.csv]} b] [string match {*empty.csv: no header line*} $b]
} -result {1 1 1 1}

test char-1.8 {a point left out, a point twice, and an I_1 off the grid are wrong grids} -body {
    lmap f {wrong_grid_point duplicate_point wrong_grid_i1} {
        catch {oratrim::char::read [file join $cases $f.csv]} msg
        regsub {^.*wrong grid: } $msg {}
    }
} -result {{169 points, not the 170 of I_1 {0.10 0.125 0.15 0.175 0.20} uA x temperature -40 to 125 C} {I_1 = 0.15 uA, 0 C comes twice} {I_1 = 0.12 uA is not one of {0.10 0.125 0.15 0.175 0.20} uA}}

test char-1.9 {an excess that does not follow from its dvbe_mV is an error naming the line} -body {
    oratrim::char::read [file join $cases excess_mismatch.csv]
} -returnCodes error -match glob -result {*excess_mismatch.csv line 80: excess_pct 1.26455 does not follow from dvbe_mV 60.308227 at 5 C (1.25455)}

test char-1.10 {rows at two current ratios are an error} -body {
    oratrim::char::read [file join $cases mixed_ratio.csv]
} -returnCodes error -match glob -result {*mixed_ratio.csv: I_2/I_1 is 16 on one row and 12 on the first}

test char-1.11 {the point excess: 50 mV over V_T ln 12 at 25 C = 0.0256926 x 2.484907 = 63.8437 mV is -21.683 %} -body {
    oratrim::char::excess_pct 50.0 25 12
} -match approx -result {-21.6836 0.0001}

# --- e0 and interpolation in I_1 ---------------------------------------------------

test char-2.1 {e0 at a grid point: I_1 0.15 uA, 1.20 + 0.20/2 = 1.30 %} -body {
    oratrim::char::e0_pct $hand 0.15
} -match approx -result {1.30 1e-9}

test char-2.2 {e0 at the grid's ends: 1.40 + 0.05 = 1.45 % at 0.10 uA, 1.00 + 0.20 = 1.20 % at 0.20 uA} -body {
    list [oratrim::char::e0_pct $hand 0.10] [oratrim::char::e0_pct $hand 0.20]
} -match glob -result {1.45* 1.2*}

test char-2.3 {e0 between two: 0.16 uA is 0.4 of the way from 0.15 to 0.175: p = 0.6 x 1.20 + 0.4 x 1.10 = 1.16, q = 0.20, e0 = 1.26 %} -body {
    oratrim::char::e0_pct $hand 0.16
} -match approx -result {1.26 1e-9}

test char-2.4 {e0 halfway from 0.175 to 0.20: p = 1.05, q = 0.30, e0 = 1.05 + 0.15 = 1.20 %} -body {
    oratrim::char::e0_pct $hand 0.1875
} -match approx -result {1.20 1e-9}

test char-2.10 {e0 does not depend on the order of the curve: the hand curves reversed in temperature give 1.30 % at 0.15 uA and 1.26 % at 0.16 uA} -body {
    set rev [dict replace $hand excess_pct [lmap c [dict get $hand excess_pct] { lreverse $c }]]
    list [format %.6f [oratrim::char::e0_pct $rev 0.15]] [format %.6f [oratrim::char::e0_pct $rev 0.16]]
} -result {1.300000 1.260000}

test char-2.5 {an I_1 just under the grid (0.0999 uA) is an error naming the range} -body {
    oratrim::char::e0_pct $hand 0.0999
} -returnCodes error -match glob -result {I_1 = 0.0999 uA is outside the grid of *hand.csv: 0.10 to 0.20 uA}

test char-2.6 {an I_1 just over the grid (0.2001 uA) is an error naming the range} -body {
    oratrim::char::e0_pct $hand 0.2001
} -returnCodes error -match glob -result {I_1 = 0.2001 uA is outside the grid of *hand.csv: 0.10 to 0.20 uA}

test char-2.7 {an I_1 that is not a number is an error} -body {
    oratrim::char::e0_pct $hand 0.15x
} -returnCodes error -match glob -result {I_1 = 0.15x uA is outside the grid*}

test char-2.8 {point excess at 0.15 uA: 1.20 at -40 C, 1.20 + 0.20 x 65/165 = 1.2787879 (stored 1.27879) at 25 C, 1.40 at 125 C} -body {
    lmap t {-40 25 125} { format %.5f [oratrim::char::point_excess_pct $hand 0.15 $t] }
} -result {1.20000 1.27879 1.40000}

test char-2.9 {slope excess at 0.15 uA: the least-squares slope of the hand curve, worked out apart from the proc} -body {
    # At 0.15 uA the hand table is dV = (1 + 0.012 + 0.002 (T_C + 40)/165) (k/q) T ln 12; its
    # least-squares slope over the 34 points, over (k/q) ln 12, minus 1, is the slope excess.
    set kq [expr {1.380649e-23 / 1.602176634e-19}]
    set ts {}; set ys {}
    for {set t -40} {$t <= 125} {incr t 5} {
        lappend ts $t
        lappend ys [expr {(1 + 0.012 + 0.002 * ($t + 40) / 165.0) * $kq * ($t + 273.15) * log(12)}]
    }
    set tm [expr {[tcl::mathop::+ {*}$ts] / 34.0}]
    set ym [expr {[tcl::mathop::+ {*}$ys] / 34.0}]
    set sxy 0; set sxx 0
    foreach t $ts y $ys { set sxy [expr {$sxy + ($t - $tm) * ($y - $ym)}]; set sxx [expr {$sxx + ($t - $tm) ** 2}] }
    set want [expr {100 * ($sxy / $sxx / ($kq * log(12)) - 1)}]
    expr {abs([oratrim::char::slope_excess_pct $hand 0.15] - $want) < 1e-4}
} -result 1

# --- the V_EB columns ------------------------------------------------------------

test char-5.1 {both committed chip tables carry veb1_mV and veb2_mV, and veb2 - veb1 is dvbe on every row} -body {
    lmap chip {chip_a chip_b} {
        set t [oratrim::char::read [oratrim::char::table_file $root $chip]]
        set worst 0.0
        foreach d [dict get $t dvbe_mV] a [dict get $t veb1_mV] b [dict get $t veb2_mV] {
            foreach x $d y $a z $b { set worst [expr {max($worst, abs($z - $y - $x))}] }
        }
        list [dict exists $t veb1_mV] [expr {$worst <= 2e-6}]
    }
} -result {{1 1} {1 1}}

test char-5.2 {the V_EB of chip A at 0.15 uA: falls with temperature in both branches, branch 2 above branch 1} -body {
    set t [oratrim::char::read [oratrim::char::table_file $root chip_a]]
    set v1 [lmap c {-40 25 125} { oratrim::char::veb_mV $t 1 0.15 $c }]
    set v2 [lmap c {-40 25 125} { oratrim::char::veb_mV $t 2 0.15 $c }]
    list [expr {[lindex $v1 0] > [lindex $v1 1] && [lindex $v1 1] > [lindex $v1 2]}] \
        [expr {[lindex $v2 0] > [lindex $v1 0] && [lindex $v2 2] > [lindex $v1 2]}] \
        [expr {[lindex $v1 2] > 300 && [lindex $v1 0] < 800}]
} -result {1 1 1}

test char-5.3 {V_EB between two grid currents is linear in I_1: 0.16 uA is 0.4 of the way from 0.15 to 0.175} -body {
    set t [oratrim::char::read [oratrim::char::table_file $root chip_a]]
    set a [oratrim::char::veb_mV $t 1 0.15 25]
    set b [oratrim::char::veb_mV $t 1 0.175 25]
    expr {abs([oratrim::char::veb_mV $t 1 0.16 25] - (0.6 * $a + 0.4 * $b)) < 1e-9}
} -result 1

test char-5.4 {a five-column table (before the V_EB columns) still reads; its V_EB is an error naming the command} -body {
    list [dict exists $hand veb1_mV] [format %.2f [oratrim::char::e0_pct $hand 0.15]] \
        [catch {oratrim::char::veb_mV $hand 1 0.15 25} msg] [string match {*hand.csv: no veb1_mV, veb2_mV columns*run bin/oratrim char CHIP)} $msg]
} -result {0 1.30 1 1}

test char-5.5 {V_EB: branch 3, an I_1 just outside the grid and a temperature off it are errors} -body {
    set t [oratrim::char::read [oratrim::char::table_file $root chip_a]]
    list [catch {oratrim::char::veb_mV $t 3 0.15 25} a] $a [catch {oratrim::char::veb_mV $t 1 0.0999 25} b] \
        [string match {I_1 = 0.0999 uA is outside the grid*} $b] [catch {oratrim::char::veb_mV $t 2 0.15 27} c] \
        [string match {temperature 27 C is not on the grid*} $c]
} -result {1 {branch "3": the pair has branches 1 and 2} 1 1 1 1}

test char-5.6 {a table whose veb2 - veb1 is not dvbe, a header with one V_EB column, and a V_EB of 0 are errors naming them} -setup {
    set src [file join $root char chip_a_pnp_excess.csv]
    set fh [open $src]; set lines [split [read $fh] \n]; close $fh
    set k [lsearch -glob $lines {0.15,1.8,25,*}]
    set f [file join /tmp oratrim_char_bad_[pid].csv]
} -body {
    set out {}
    lassign [split [lindex $lines $k] ,] i1 i2 t d e v1 v2
    foreach variant [list \
            [lreplace $lines $k $k [join [list $i1 $i2 $t $d $e $v1 [format %.6f [expr {$v2 + 0.001}]]] ,]] \
            [lmap l $lines { expr {[string match i1_uA* $l] ? "i1_uA,i2_uA,temp_C,dvbe_mV,excess_pct,veb1_mV" : $l} }] \
            [lreplace $lines $k $k [join [list $i1 $i2 $t $d $e 0 $d] ,]]] {
        set fh [open $f w]; puts -nonewline $fh [join $variant \n]; close $fh
        catch {oratrim::char::read $f} msg
        lappend out [regsub {^.*csv } $msg {}]
    }
    set out
} -cleanup {
    file delete -force $f
} -match glob -result {{line * veb2_mV - veb1_mV = * is not dvbe_mV 64.651813} {line *: header "i1_uA,i2_uA,temp_C,dvbe_mV,excess_pct,veb1_mV" is not *} {line *: needs veb1_mV > 0 and veb2_mV > 0}}

# --- the deck and its data --------------------------------------------------------

set spec_a [oratrim::spec::load [file join $root chips chip_a.tcl]]

# Returns the hand V_EB of branch 1 in mV at t_C and i1_uA: 600 - 2 (t_C - 25) + 25 ln(i1_uA / 0.15).
proc hand_veb1 {t i1} {
    return [expr {600.0 - 2.0 * ($t - 25) + 25.0 * log($i1 / 0.15)}]
}

# Returns the data file text that the deck writes for the hand table (temp i1 i2 dvbe veb1 veb2
# per line; veb1 from hand_veb1, veb2 = veb1 + dvbe).
proc hand_data {table} {
    set lines {}
    foreach i1 [dict get $table i1_uA] d [dict get $table dvbe_mV] {
        foreach t [dict get $table temp_C] v $d {
            set veb1 [hand_veb1 $t $i1]
            lappend lines [format " %.10e  %.10e  %.10e  %.10e  %.10e  %.10e " $t $i1 [expr {$i1 * 12}] $v \
                $veb1 [expr {$veb1 + $v}]]
        }
    }
    return "[join $lines \n]\n"
}

test char-3.1 {the deck's data parses to 170 rows in grid order} -body {
    set rows [oratrim::char::parse_data [hand_data $hand] 12]
    list [llength $rows] [lindex $rows 0 2] [lindex $rows end 2] [lindex $rows 34 0]
} -result {170 -40 125 0.125}

test char-3.2 {data with a word, a short line or a point left out is an error} -body {
    set good [split [string trim [hand_data $hand]] \n]
    set out {}
    foreach text [list [join [lreplace $good 5 5 "-1.5e+01 1e-01 1.2 nan?"] \n] \
            [join [lreplace $good 5 5 "-1.5e+01 1e-01 1.2"] \n] [join [lreplace $good 5 5] \n] ""] {
        lappend out [catch {oratrim::char::parse_data $text 12}]
    }
    set out
} -result {1 1 1 1}

test char-3.8 {data in the old four-field form (no V_EB) is an error naming the six fields} -body {
    set line [lindex [split [hand_data $hand] \n] 0]
    oratrim::char::parse_data [join [lrange [regexp -all -inline {\S+} $line] 0 3]] 12
} -returnCodes error -match glob -result {data line 1 has 4 fields, not 6 (temp i1 i2 dvbe veb1 veb2)*}

test char-3.9 {data whose V_EB2 - V_EB1 is off delta V_EB by 2e-5 mV, or with a V_EB of 0, is an error; 5e-6 mV off passes} -body {
    set good [split [string trim [hand_data $hand]] \n]
    lassign [regexp -all -inline {\S+} [lindex $good 0]] t i1 i2 d v1 v2
    set out {}
    foreach row [list [list $t $i1 $i2 $d $v1 [expr {$v1 + $d + 2e-5}]] [list $t $i1 $i2 $d $v1 [expr {$v1 + $d - 2e-5}]] \
            [list $t $i1 $i2 $d 0 $d] [list $t $i1 $i2 $d $v1 [expr {$v1 + $d + 5e-6}]]] {
        set text [join [lreplace $good 0 0 [join [lmap x $row { format %.12g $x }]]] \n]
        lappend out [catch {oratrim::char::parse_data $text 12} msg]
    }
    lappend out [string match {data line 1: V_EB1 = * not both above 0 with V_EB2 - V_EB1 = delta V_EB*} $msg]
} -result {1 1 1 0 0}

test char-3.10 {the deck's rows carry V_EB; the written table has seven columns and reads back with them} -body {
    set rows [oratrim::char::parse_data [hand_data $hand] 12]
    set text [oratrim::char::table_text $rows 12 {comment}]
    set f [file join /tmp oratrim_char_veb_[pid].csv]
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    set t [oratrim::char::read $f]
    file delete $f
    list [lindex [split $text \n] 1] [llength [lindex $rows 0]] [expr {[dict exists $t veb1_mV] && [dict exists $t veb2_mV]}] \
        [format %.4f [oratrim::char::veb_mV $t 1 0.15 25]] [format %.4f [expr {[oratrim::char::veb_mV $t 2 0.15 25] - [oratrim::char::veb_mV $t 1 0.15 25]}]] \
        [format %.4f [lindex [dict get $t dvbe_mV] 2 13]]
} -result [list i1_uA,i2_uA,temp_C,dvbe_mV,excess_pct,veb1_mV,veb2_mV 6 1 600.0000 \
    [format %.4f [lindex [dict get $hand dvbe_mV] 2 13]] [format %.4f [lindex [dict get $hand dvbe_mV] 2 13]]]

test char-3.3 {data at another current ratio is an error} -body {
    oratrim::char::parse_data [hand_data $hand] 16
} -returnCodes error -match glob -result {data line 1: *I_2/I_1 is not 1/m_r = 16}

test char-3.4 {the deck fills every placeholder; the kit path replaces $PDK_ROOT} -body {
    set fh [open [file join $root char pnp_excess.sp]]; set tpl [read $fh]; close $fh
    set deck [oratrim::char::deck_text $tpl $spec_a /kit]
    list [regexp -line {^\.lib /kit/sky130A/libs.tech/combined/sky130.lib.spice tt$} $deck] \
        [regexp -line {^let inv_mr = 12$} $deck] [regexp -line {^vbias_src vbias 0 dc 0.3$} $deck] \
        [regexp -line {^foreach i1 0.10 0.125 0.15 0.175 0.20$} $deck] [regexp -line {^  dc temp -40 125 5$} $deck] \
        [regexp -line {^set num_threads=1$} $deck] [regexp {@[A-Z_]+@} $deck] \
        [regexp -line {^  wrdata pnp_excess.dat i1_uA i2_uA dvbe_mV veb1_mV veb2_mV$} $deck] \
        [regexp -line {^  let veb1_mV = \(v\(e1\) - v\(vbias\)\) \* 1000$} $deck] \
        [regexp -line {^  let veb2_mV = \(v\(e2\) - v\(vbias\)\) \* 1000$} $deck]
} -result {1 1 1 1 1 1 0 1 1 1}

test char-3.5 {a template with a placeholder the tool does not know is refused} -body {
    oratrim::char::deck_text "* t\nlet x = @NOKIT_VALUE@\n" $spec_a /kit
} -returnCodes error -result {the deck template leaves @NOKIT_VALUE@ unfilled}

test char-3.6 {chip_X maps to signoff/tsense_X.toml; another name is an error} -body {
    list [oratrim::char::config_of chip_a] [oratrim::char::config_of chip_b] [catch {oratrim::char::config_of nokit}]
} -result {signoff/tsense_a.toml signoff/tsense_b.toml 1}

test char-3.7 {the layout of pnp_group is read from the signoff configuration} -body {
    oratrim::char::layout_of [file join $root signoff tsense_b.toml]
} -result build/chip_b/mag/pnp_group.mag

# --- `bin/oratrim char` with stand-in tools: failures write no table ----------------

set work [file join /tmp oratrim_char_test_[pid]]

# Returns the path of an executable shell script named name in the work folder with body.
proc stand_in {name body} {
    set path [file join $::work tools $name]
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts $fh "#!/bin/sh\n$body"
    close $fh
    file attributes $path -permissions 0755
    return $path
}

# Makes a work root with chip_a's spec, configuration and deck template; returns nothing.
proc work_root {} {
    file delete -force $::work
    foreach d {chips signoff char} { file mkdir [file join $::work $d] }
    file copy [file join $::root chips chip_a.tcl] [file join $::work chips]
    file copy [file join $::root signoff tsense_a.toml] [file join $::work signoff]
    file copy [file join $::root char pnp_excess.sp] [file join $::work char]
}

set netlist ".subckt pnp_group E1 E2 B1 B2 VSS\nX0 VSS B1 E1 sky130_fd_pr__pnp_05v5_W3p40L3p40\nX1 VSS B2 E2 sky130_fd_pr__pnp_05v5_W3p40L3p40\n.ends pnp_group"
set good_signoff "mkdir -p build/extracted\nprintf '$netlist\\n' > build/extracted/pnp_group.spice"
set table_out [file join $work char chip_a_pnp_excess.csv]

test char-4.1 {with stand-ins that give good output, the table is written and reads back} -setup {
    work_root
    set fh [open [file join $work good.dat] w]; puts -nonewline $fh [hand_data $hand]; close $fh
    set tools [dict create signoff [stand_in signoff $good_signoff] \
        ngspice [stand_in ngspice "cp [file join $work good.dat] pnp_excess.dat\necho 'sweeps = 5'"]]
} -body {
    set path [oratrim::char::run $work chip_a $tools]
    set t [oratrim::char::read $path]
    set fh [open $path]; set first [gets $fh]; close $fh
    list [expr {$path eq $table_out}] [string match "# Generated file, do not edit: written by `bin/oratrim char chip_a`*" $first] \
        [format %.6f [oratrim::char::e0_pct $t 0.16]] \
        [file exists [file join $work build chip_a char pnp_group_extracted.spice]]
} -cleanup {
    file delete -force $work
} -result {1 1 1.260000 1}

test char-4.2 {signoff missing: an error naming it, no table} -setup {
    work_root
} -body {
    list [catch {oratrim::char::run $work chip_a {signoff no_such_signoff_tool}} msg] $msg [file exists $table_out]
} -cleanup {
    file delete -force $work
} -result {1 {signoff not found ("no_such_signoff_tool"): the characterisation can't run without it} 0}

test char-4.3 {ngspice missing: an error naming it, no table} -setup {
    work_root
} -body {
    list [catch {oratrim::char::run $work chip_a [dict create signoff [stand_in signoff $good_signoff] \
        ngspice no_such_ngspice_tool]} msg] $msg [file exists $table_out]
} -cleanup {
    file delete -force $work
} -result {1 {ngspice not found ("no_such_ngspice_tool"): the characterisation can't run without it} 0}

test char-4.4 {signoff extract writes no netlist: an error, no table} -setup {
    work_root
} -body {
    list [catch {oratrim::char::run $work chip_a [dict create signoff [stand_in signoff "exit 0"] \
        ngspice [stand_in ngspice "exit 0"]]} msg] [string match {*signoff extract signoff/tsense_a.toml pnp_group wrote no *} $msg] \
        [file exists $table_out]
} -cleanup {
    file delete -force $work
} -result {1 1 0}

test char-4.5 {a netlist left from an earlier run is not taken: an error, no table} -setup {
    work_root
    file mkdir [file join $work build extracted]
    set fh [open [file join $work build extracted pnp_group.spice] w]; puts $fh $netlist; close $fh
    file mtime [file join $work build extracted pnp_group.spice] 1000000000
} -body {
    list [catch {oratrim::char::run $work chip_a [dict create signoff [stand_in signoff "exit 0"] \
        ngspice [stand_in ngspice "exit 0"]]} msg] [string match {*is older than this run*} $msg] [file exists $table_out]
} -cleanup {
    file delete -force $work
} -result {1 1 0}

test char-4.6 {a garbled extracted netlist: an error, no table} -setup {
    work_root
} -body {
    list [catch {oratrim::char::run $work chip_a [dict create \
        signoff [stand_in signoff "mkdir -p build/extracted\necho garbage > build/extracted/pnp_group.spice"] \
        ngspice [stand_in ngspice "exit 0"]]} msg] [string match {*not an extracted pnp_group*} $msg] [file exists $table_out]
} -cleanup {
    file delete -force $work
} -result {1 1 0}

test char-4.7 {signoff extract failing (exit 1): an error, no table} -setup {
    work_root
} -body {
    list [catch {oratrim::char::run $work chip_a [dict create signoff [stand_in signoff "echo no cell; exit 1"] \
        ngspice [stand_in ngspice "exit 0"]]} msg] [string match {signoff extract * failed: *no cell*} $msg] [file exists $table_out]
} -cleanup {
    file delete -force $work
} -result {1 1 0}

test char-4.8 {ngspice crashing, printing an error, not reporting its sweeps, or writing garbage: errors, no table} -setup {
    work_root
} -body {
    set out {}
    foreach body [list "exit 1" "echo 'Error: could not find a valid modelname'\necho 'sweeps = 5'" \
            "cp [file join $work good.dat] pnp_excess.dat" \
            "echo 'sweeps = 5'\necho '1 2 3 x' > pnp_excess.dat" "echo 'sweeps = 5'"] {
        set fh [open [file join $work good.dat] w]; puts -nonewline $fh [hand_data $hand]; close $fh
        lappend out [catch {oratrim::char::run $work chip_a [dict create signoff [stand_in signoff $good_signoff] \
            ngspice [stand_in ngspice $body]]}] [file exists $table_out]
    }
    set out
} -cleanup {
    file delete -force $work
} -result {1 0 1 0 1 0 1 0 1 0}

test char-4.9 {a failed run leaves an earlier table untouched} -setup {
    work_root
    set fh [open $table_out w]; puts -nonewline $fh "earlier\n"; close $fh
} -body {
    catch {oratrim::char::run $work chip_a [dict create signoff [stand_in signoff "exit 1"] ngspice [stand_in ngspice "exit 0"]]}
    set fh [open $table_out]; set text [read $fh]; close $fh
    list $text [lsort [glob -tails -directory [file join $work char] *]]
} -cleanup {
    file delete -force $work
} -result {{earlier
} {chip_a_pnp_excess.csv pnp_excess.sp}}

test char-4.10 {the command refuses a chip name that is not a plain name} -body {
    oratrim::cli::char $root ../chip_a
} -returnCodes error -match glob -result {usage: oratrim char CHIP*}

tcltest::cleanupTests
