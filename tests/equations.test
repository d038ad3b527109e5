# Tests of oratrim::equations: Eqs. 1, 2, 3, 6, 7, 8, 9, 10 of "Fully
# Integrated Low Power Temperature Measurement Circuit Design in 28nm Process"
# (Sections II and III) at hand-calculated points, the paper's common-bias
# case, the gain decode, and the sizing and writing of build/CHIP/sizes.tcl
# (finger counts from oratrim::size, e0 from the chip's char table).
# Run from the repository root: tclsh tests/equations.test

package require tcltest 2.5
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach stage {spec equations char size} { source [file join $root oratrim $stage.tcl] }
set cases [file join $here cases spec]
set char_cases [file join $here cases char]

# Matches when the actual number is within tol of the expected one; expected is "value tol".
proc approx {expected actual} {
    lassign $expected value tol
    return [expr {[string is double -strict $actual] && abs($actual - $value) <= $tol}]
}
tcltest::customMatch approx approx

set spec_a [oratrim::spec::load [file join $root chips chip_a.tcl]]
set spec_b [oratrim::spec::load [file join $root chips chip_b.tcl]]
set table_a [oratrim::char::read [file join $root char chip_a_pnp_excess.csv]]
set table_b [oratrim::char::read [file join $root char chip_b_pnp_excess.csv]]

# Hand values: k/q = 1.380649e-23 / 1.602176634e-19 = 8.617333e-5 V/K;
# at 25 C, T = 298.15 K, V_T = 8.617333e-5 * 298.15 = 0.02569258 V;
# ln 12 = 2.484907, ln 3 = 1.098612, ln 1.5e10 = 23.431316.

# --- constants ---------------------------------------------------------------------

test eq-1.1 {k/q is 86.173 uV/K} -body {
    expr {1e6 * [oratrim::equations::k_over_q]}
} -match approx -result {86.1733 0.0001}

test eq-1.2 {25 C is 298.15 K} -body {
    oratrim::equations::kelvin 25
} -match approx -result {298.15 1e-9}

test eq-1.3 {V_T at 298.15 K is 25.6926 mV} -body {
    oratrim::equations::vt_V 298.15
} -match approx -result {0.0256926 1e-7}

# --- each equation at one hand point -----------------------------------------------

test eq-2.1 {Eq. 1: 0.3 + 0.02569258 * ln(0.3 / (2e6 * 1e-17)) = 0.3 + 0.02569258 * 23.431316 = 0.902011 V} -body {
    oratrim::equations::eq1_vout1_V 0.3 2e6 1e-17 298.15
} -match approx -result {0.902011 1e-6}

test eq-2.2 {Eq. 2: 0.902011 + 0.02569258 * ln 12 = 0.902011 + 0.063844 = 0.965855 V} -body {
    oratrim::equations::eq2_vout2_V 0.3 2e6 1e-17 [expr {1.0 / 12}] 298.15
} -match approx -result {0.965855 1e-6}

test eq-2.3 {Eq. 3: 0.02569258 * ln 12 = 0.02569258 * 2.484907 = 0.0638437 V} -body {
    oratrim::equations::eq3_dvout_V [expr {1.0 / 12}] 298.15
} -match approx -result {0.0638437 1e-7}

test eq-2.4 {Eq. 3 is Eq. 2 minus Eq. 1} -body {
    set m_r [expr {1.0 / 12}]
    expr {[oratrim::equations::eq2_vout2_V 0.3 2e6 1e-17 $m_r 298.15]
        - [oratrim::equations::eq1_vout1_V 0.3 2e6 1e-17 298.15]
        - [oratrim::equations::eq3_dvout_V $m_r 298.15]}
} -match approx -result {0 1e-12}

test eq-2.5 {Eq. 6: (3 - 1) * 0.1 + 0.02569258 * ln 3 = 0.2 + 0.0282262 = 0.2282262 V} -body {
    oratrim::equations::eq6_dvout_V 3 0.1 298.15
} -match approx -result {0.2282262 1e-7}

test eq-2.6 {Eq. 7: (3 - 1) * 0.1 + 0.02569258 * ln(3 / 0.25) = 0.2 + 0.0638437 = 0.2638437 V} -body {
    oratrim::equations::eq7_dvout_V 3 0.25 0.1 298.15
} -match approx -result {0.2638437 1e-7}

test eq-2.7 {Eq. 8: (1 + 2 * 2 / 1) * (0.987 / 1) = 5 * 0.987 = 4.935} -body {
    oratrim::equations::eq8_gain 2 1 0.987 1
} -match approx -result {4.935 1e-12}

test eq-2.8 {Eq. 8 with R1 and R0 swapped: (1 + 2 * 1 / 2) * 1 = 2} -body {
    oratrim::equations::eq8_gain 1 2 1 1
} -match approx -result {2 1e-12}

test eq-2.9 {Eq. 8 with R3 and R2 in both orders: (1 + 2) * 2 / 1 = 6, (1 + 2) * 1 / 2 = 1.5} -body {
    list [oratrim::equations::eq8_gain 1 1 2 1] [oratrim::equations::eq8_gain 1 1 1 2]
} -result {6.0 1.5}

test eq-2.10 {Eq. 9: 3 * (3 - 1) * 0.1 + 3 * 0.02569258 * ln 12 = 0.6 + 0.1915310 = 0.7915310 V} -body {
    oratrim::equations::eq9_vdet_V 3 3 0.25 0.1 298.15
} -match approx -result {0.7915310 1e-7}

test eq-2.11 {Eq. 10 at 25 C: 3 * 8.617333e-5 * 298.15 * ln 12 = 0.19153 V} -body {
    oratrim::equations::eq10_vdet_V 3 [expr {1.0 / 12}] 298.15
} -match approx -result {0.19153 1e-5}

test eq-2.12 {Eq. 9 with m_b = 1 is Eq. 10} -body {
    set m_r [expr {1.0 / 16}]
    expr {[oratrim::equations::eq9_vdet_V 5 1 $m_r 0.3 358.15]
        - [oratrim::equations::eq10_vdet_V 5 $m_r 358.15]}
} -match approx -result {0 1e-12}

test eq-2.13 {Eq. 10 slope for chip B: 5 * 8.617333e-5 * ln 16 = 5 * 8.617333e-5 * 2.772589 = 1.19462 mV/K} -body {
    expr {1e3 * [oratrim::equations::eq10_slope_V_per_K 5 0.0625]}
} -match approx -result {1.19462 1e-5}

# --- the paper's common-bias case (m_r = 1/12, A = 3) ------------------------------

test eq-3.1 {paper case slope: 3 * 86.173 uV/K * ln 12 = 0.6424 mV/K} -body {
    format %.4f [expr {1e3 * [oratrim::equations::eq10_slope_V_per_K 3 [expr {1.0 / 12}]]}]
} -result 0.6424

test eq-3.2 {paper case V_det: 191.5 mV at 25 C, 149.8 at -40 C, 255.8 at 125 C} -body {
    lmap t {25 -40 125} {
        format %.1f [expr {1e3 * [oratrim::equations::eq10_vdet_V 3 [expr {1.0 / 12}] [oratrim::equations::kelvin $t]]}]
    }
} -result {191.5 149.8 255.8}

test eq-3.3 {paper command prints the slope and each row beside Table 2's value} -body {
    set text [oratrim::equations::paper_table]
    list [string match "*slope_mV_per_K = 0.6424*" $text] \
        [regexp {\n\s+-40\s+233.15\s+149.8\s+150.4\n} $text] \
        [regexp {\n\s+25\s+298.15\s+191.5\s+194\n} $text] \
        [regexp {\n\s+125\s+398.15\s+255.8\s+257\n} $text] \
        [string match "*comparison only*" $text]
} -result {1 1 1 1 1}

test eq-3.4 {paper command takes no arguments} -body {
    oratrim::cli::paper $root extra
} -returnCodes error -result {usage: oratrim paper}

# --- sizing ------------------------------------------------------------------------
# The counts come from oratrim::size (tests/size.test); these tests hold the sizes dict.

# Returns the values of keys in the sizes dict of spec (with table), rounded where a format is given.
proc sized {spec table args} {
    set s [oratrim::equations::sizes $spec $table]
    return [lmap {key fmt} $args { expr {$fmt eq "" ? [dict get $s $key] : [format $fmt [dict get $s $key]]} }]
}

test eq-4.1 {chip A sizes: 16 fingers, 8 strings of 11, I_1 = 0.3 V / 1.76652 Mohm = 0.16983 uA, I_2 = 0.3 V / 151.810 kohm = 1.97615 uA} -body {
    sized $spec_a $table_a chip {} gain {} vbias_V {} i1_uA %.5f i2_uA %.5f pnp_units_per_branch {} \
        r1_series {} r1_parallel {} r2_series {} r2_parallel {} r1_ohm %.0f r2_ohm %.0f ratio_drawn %.5f
} -result {chip_a 3 0.3 0.16983 1.97615 4 16 1 11 8 1766520 151810 11.63636}

test eq-4.2 {chip B sizes: 17 fingers, 10 strings of 11, slope target 1.1946 mV/K, V_det(25 C) 356.17 mV} -body {
    sized $spec_b $table_b chip {} gain {} i1_uA %.5f i2_uA %.5f r1_series {} r2_series {} r2_parallel {} \
        ratio_drawn %.5f slope_mV_per_K %.4f vdet25_mV %.2f
} -result {chip_b 5 0.15984 2.47019 17 11 10 15.45455 1.1946 356.17}

test eq-4.3 {resistor unit: one res_xhigh_po finger W 0.69 L 35 from the card, 110407.49 ohm} -body {
    sized $spec_a $table_a r_unit_w_um {} r_unit_l_um {} r_unit_ohm %.2f
} -result {0.69 35.0 110407.49}

test eq-4.4 {PNP units per branch: 2 ceil(I_1 / 0.08 uA) at 0.08, 0.0801, 0.15, 0.16, 0.1601 uA} -body {
    lmap i {0.08 0.0801 0.15 0.16 0.1601} { oratrim::equations::pnp_units_per_branch $i }
} -result {2 4 4 4 6}

test eq-4.5 {a PNP unit count of zero is an error naming the count} -body {
    oratrim::equations::pnp_units_per_branch 0
} -returnCodes error -match glob -result {pnp_units_per_branch = 0: a finger or unit count must be at least 1*}

test eq-4.6 {the new keys: ratio_target, ratio_drawn, e0_pct, sigma_rr_mV, sigma_pnp_mV after the old ones} -body {
    set s [oratrim::equations::sizes $spec_a $table_a]
    list [lrange [dict keys $s] 0 18] [lrange [dict keys $s] 19 end] [format %.4f [dict get $s e0_pct]] \
        [format %.4f [dict get $s ratio_target]] [format %.4f [dict get $s sigma_rr_mV]] [format %.4f [dict get $s sigma_pnp_mV]]
} -result {{chip m_r gain vdd_V vbias_V i1_uA i2_uA pnp_units_per_branch r_unit_w_um r_unit_l_um r_unit_ohm r1_series r1_parallel r2_series r2_parallel r1_ohm r2_ohm slope_mV_per_K vdet25_mV} {ratio_target ratio_drawn e0_pct sigma_rr_mV sigma_pnp_mV} 1.2793 11.6292 0.1978 0.1178}

test eq-4.7 {e0 is the chip table's at the drawn I_1: chip A's 0.16983 uA, between the grid's 0.15 and 0.175 uA} -body {
    expr {abs([lindex [sized $spec_a $table_a e0_pct {}] 0] - [oratrim::char::e0_pct $table_a 0.169825430887]) < 1e-9}
} -result 1

test eq-4.8 {m_r = 1/12.5 (1/m_r not whole) sizes with a table swept at 12.5: no longer refused} -body {
    set t [oratrim::char::read [file join $char_cases hand_ratio_12p5.csv]]
    set s [oratrim::equations::sizes [oratrim::spec::load [file join $cases mr_not_whole.tcl]] $t]
    list [dict get $s m_r] [expr {abs([dict get $s ratio_drawn] / [dict get $s ratio_target] - 1) <= 0.001}]
} -result {0.08 1}

test eq-4.9 {a table swept at another ratio than 1/m_r is an error naming it and the command to run} -body {
    oratrim::equations::sizes $spec_a $table_b
} -returnCodes error -match glob -result {*chip_b_pnp_excess.csv: swept at I_2/I_1 = 16, but m_r = 0.0833333333333* gives 1/m_r = 12; run bin/oratrim char chip_a}

test eq-4.10 {I_1 at vdd_V max 3.4778 V: 21 fingers (3.4778 / 6 / 2.318557 Mohm = 0.249997 uA) still pass} -body {
    sized [dict replace $spec_a vdd_V {1.62 1.8 3.4778}] $table_a r1_series {}
} -result 21

test eq-4.11 {I_1 at vdd_V max 3.4779 V: 3.4779 / 6 / 2.318557 Mohm = 0.250005 uA, just over 0.25 uA for every R_1: an error} -body {
    oratrim::equations::sizes [dict replace $spec_a vdd_V {1.62 1.8 3.4779}] $table_a
} -returnCodes error -result {no R_1 for chip_a: none of 1 to 60 fingers of 110407 ohm is in 1.6e+06 to 2.4e+06 ohm with I_1 at vdd_V max 3.4779 V <= 0.25 uA}

test eq-4.12 {vtop_ratio 0.005: I_1 = 0.009 V / R_1 is far under the table's grid, an error naming the range} -body {
    oratrim::equations::sizes [dict replace $spec_a vtop_ratio 0.005] $table_a
} -returnCodes error -match glob -result {I_1 = 0.0054* uA is outside the grid of *chip_a_pnp_excess.csv: 0.10 to 0.20 uA}

test eq-4.13 {vtop_ratio 0.3827 inside the headroom bound needs R_1 >= 0.3827 x 1.98 / 0.25 uA = 3.03 Mohm, over 2.4 Mohm: an error} -body {
    oratrim::equations::sizes [dict replace $spec_a vtop_ratio 0.3827] $table_a
} -returnCodes error -match glob -result {no R_1 for chip_a: none of 1 to 60 fingers*}

test eq-4.14 {vtop_ratio 0.3828 just past the headroom bound is refused by sizes too} -body {
    oratrim::equations::sizes [dict replace $spec_a vtop_ratio 0.3828] $table_a
} -returnCodes error -match glob -result {vtop_ratio = 0.3828: branch-mirror headroom*}

test eq-4.15 {without a table argument, sizes reads the chip's committed table} -body {
    expr {[oratrim::equations::sizes $spec_b] eq [oratrim::equations::sizes $spec_b $table_b]}
} -result 1

test eq-4.16 {without a table argument, a chip that has no committed table is an error naming the file} -body {
    oratrim::equations::sizes [dict replace $spec_a chip nokit]
} -returnCodes error -match glob -result {*char/nokit_pnp_excess.csv: no such char table*}

# --- gain decode -------------------------------------------------------------------

test eq-5.1 {an all-intact part (code 00) decodes to 3 for chip A and 5 for chip B} -body {
    list [oratrim::equations::decode_gain $spec_a 00] [oratrim::equations::decode_gain $spec_b 00]
} -result {3 5}

test eq-5.2 {every code for chip A: 00 3, 01 1, 10 5, 11 3} -body {
    lmap g {00 01 10 11} { oratrim::equations::decode_gain $spec_a $g }
} -result {3 1 5 3}

test eq-5.3 {every code for chip B: 00 5, 01 1, 10 3, 11 5} -body {
    lmap g {00 01 10 11} { oratrim::equations::decode_gain $spec_b $g }
} -result {5 1 3 5}

test eq-5.4 {garbled codes 2, 101, x, empty, 0 and " 00" are errors} -body {
    lmap g {2 101 x {} 0 { 00}} { catch {oratrim::equations::decode_gain $spec_a $g} }
} -result {1 1 1 1 1 1}

test eq-5.5 {a garbled code's error names the allowed codes} -body {
    oratrim::equations::decode_gain $spec_a 101
} -returnCodes error -result {gain code "101": allowed codes are 00 01 10 11}

test eq-5.6 {a spec with default gain 1 is refused before any code is decoded} -body {
    oratrim::equations::decode_gain [dict replace $spec_a default_gain 1] 10
} -returnCodes error -result {default_gain = 1: allowed values are 3 and 5 (the trim code's 10 selects the other one)}

test eq-5.7 {code 01 with a gain set without 1 is an error} -body {
    oratrim::equations::decode_gain [dict replace $spec_a gain_set {3 5}] 01
} -returnCodes error -result {gain code 01 selects gain 1, not in gain_set {3 5}}

# --- writing build/CHIP/sizes.tcl --------------------------------------------------

set work [file join /tmp oratrim_equations_test_[pid]]
set tab_a [file join $root char chip_a_pnp_excess.csv]

test eq-6.1 {a good run writes a file whose comments name the generator and whose source gives the dict} -setup {
    file delete -force $work
} -body {
    set out [file join $work chip_a sizes.tcl]
    oratrim::equations::write_sizes [file join $root chips chip_a.tcl] $tab_a $out "bin/oratrim sizes chip_a" chips/chip_a.tcl
    set fh [open $out]
    set first [gets $fh]
    close $fh
    list [string match "# Generated file, do not edit: written by `bin/oratrim sizes chip_a`*" $first] \
        [expr {[source $out] eq [oratrim::equations::sizes $spec_a $table_a]}] \
        [lsort [glob -tails -directory [file join $work chip_a] * .*]]
} -cleanup {
    file delete -force $work
} -result {1 1 {. .. sizes.tcl}}

test eq-6.2 {a failed run (a garbled char table) leaves an earlier good file untouched and no temp file} -setup {
    file delete -force $work
    set out [file join $work chip_a sizes.tcl]
    oratrim::equations::write_sizes [file join $root chips chip_a.tcl] $tab_a $out "bin/oratrim sizes chip_a" chips/chip_a.tcl
    set fh [open $out]; set before [read $fh]; close $fh
    file mtime $out 1000000000
} -body {
    set failed [catch {oratrim::equations::write_sizes [file join $root chips chip_a.tcl] \
        [file join $char_cases garbled_number.csv] $out gen src} msg]
    set fh [open $out]; set after [read $fh]; close $fh
    list $failed [string match "*garbled_number.csv line 80: *" $msg] [expr {$before eq $after}] [file mtime $out] \
        [lsort [glob -tails -directory [file join $work chip_a] * .*]]
} -cleanup {
    file delete -force $work
} -result {1 1 1 1000000000 {. .. sizes.tcl}}

test eq-6.3 {a failed run on a garbled spec file creates neither the folder nor a file} -setup {
    file delete -force $work
} -body {
    set out [file join $work chip_a sizes.tcl]
    list [catch {oratrim::equations::write_sizes [file join $cases garbled_exec.tcl] $tab_a $out gen src}] \
        [file exists $work]
} -result {1 0}

test eq-6.4 {a failed run on a missing spec file creates nothing} -setup {
    file delete -force $work
} -body {
    set out [file join $work chip_a sizes.tcl]
    list [catch {oratrim::equations::write_sizes [file join $cases no_such.tcl] $tab_a $out gen src}] \
        [file exists $work]
} -result {1 0}

test eq-6.5 {the sizes command refuses a chip file whose chip key names another chip, writing nothing} -setup {
    file delete -force $work
    file mkdir [file join $work chips]
    file copy [file join $root chips chip_a.tcl] [file join $work chips chip_x.tcl]
} -body {
    list [catch {oratrim::cli::sizes $work chip_x} msg] [string match "*chip_x.tcl: key chip is not chip_x" $msg] \
        [file exists [file join $work build]]
} -cleanup {
    file delete -force $work
} -result {1 1 0}

test eq-6.6 {the sizes command writes build/CHIP/sizes.tcl under the given root from its chip and char files, and prints it} -setup {
    file delete -force $work
    file mkdir [file join $work chips] [file join $work char]
    file copy [file join $root chips chip_b.tcl] [file join $work chips chip_b.tcl]
    file copy [file join $root char chip_b_pnp_excess.csv] [file join $work char]
} -body {
    oratrim::cli::sizes $work chip_b
    set fh [open [file join $work build chip_b sizes.tcl]]; set head [read $fh 400]; close $fh
    list [dict get [source [file join $work build chip_b sizes.tcl]] r2_parallel] \
        [string match "*from chips/chip_b.tcl and char/chip_b_pnp_excess.csv.*" $head]
} -cleanup {
    file delete -force $work
} -match glob -output "wrote build/chip_b/sizes.tcl\n*r2_parallel*10\n*" -result {10 1}

test eq-6.7 {the sizes command refuses a chip name that is not a plain name} -body {
    oratrim::cli::sizes $root ../chip_a
} -returnCodes error -match glob -result {usage: oratrim sizes CHIP*}

test eq-6.8 {the sizes command writes nothing when the chip's char table is missing, and names it} -setup {
    file delete -force $work
    file mkdir [file join $work chips]
    file copy [file join $root chips chip_a.tcl] [file join $work chips chip_a.tcl]
} -body {
    list [catch {oratrim::cli::sizes $work chip_a} msg] [string match "*char/chip_a_pnp_excess.csv: no such char table*" $msg] \
        [file exists [file join $work build]]
} -cleanup {
    file delete -force $work
} -result {1 1 0}

test eq-6.9 {the sizes command writes nothing when the chip's char table is garbled} -setup {
    file delete -force $work
    file mkdir [file join $work chips] [file join $work char]
    file copy [file join $root chips chip_a.tcl] [file join $work chips chip_a.tcl]
    file copy [file join $char_cases missing_column.csv] [file join $work char chip_a_pnp_excess.csv]
} -body {
    list [catch {oratrim::cli::sizes $work chip_a} msg] [string match "*chip_a_pnp_excess.csv line 2: the header lacks column excess_pct*" $msg] \
        [file exists [file join $work build]]
} -cleanup {
    file delete -force $work
} -result {1 1 0}

tcltest::cleanupTests
