# Tests of oratrim::size: the res_xhigh_po unit finger against the kit's model card (read
# here as a second source) and against one ngspice operating point, the finger search of
# R_1 and R_2 with the PNP excess in the ratio, the mismatch lines, the DR-8 hand
# calculation, and the size and predict commands.
# Run from the repository root: tclsh tests/size.test (about 5 s: one ngspice run).

package require tcltest 2.5
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach stage {spec equations char size} { source [file join $root oratrim $stage.tcl] }
set cases [file join $here cases char]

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
set hand [oratrim::char::read [file join $cases hand.csv]]
set kit [expr {[info exists env(PDK_ROOT)] ? [file join $env(PDK_ROOT) sky130A libs.tech combined] : ""}]

# Returns the text of a file of the kit's combined models (path under combined/); missing is an error.
proc kit_text {rel} {
    set path [file join $::kit $rel]
    if {$::kit eq "" || ![file isfile $path]} { error "kit file $rel not found (PDK_ROOT unset or wrong)" }
    set fh [open $path]; set text [read $fh]; close $fh
    return $text
}

# Returns the part of text from the line that starts with first up to the line that starts with last.
proc block {text first last} {
    set i [string first $first $text]
    set j [string first $last $text $i]
    if {$i < 0 || $j < 0} { error "no block from \"$first\" to \"$last\"" }
    return [string range $text $i $j]
}

# Returns the groups of the first match of pattern in text; no match is an error showing the pattern.
proc match {pattern text} {
    set m [regexp -inline -- $pattern $text]
    if {![llength $m]} { error "the kit's card has no match for: $pattern" }
    return [lrange $m 1 end]
}

# --- the unit finger against the kit's model card ---------------------------------

test size-1.1 {each constant of xhigh_po_card is the number on the kit's card (res_xhigh_po subckt, tt parameter sets)} -body {
    set res [block [kit_text continuous/models_resistors.spice] \
        ".subckt  sky130_fd_pr__res_xhigh_po " ".ends sky130_fd_pr__res_xhigh_po"]
    set num {(-?[0-9.]+(?:e-?[0-9]+)?)}
    lassign [match "leff = \\{l-$num\\}" $res] l_cut
    lassign [match "weff = \\{w-$num\\+2\\*sw_polycd\\}" $res] w_cut
    lassign [match "rhead0 = \\{$num/\\(weff-$num\\*max\\($num-w,0\\)\\+$num\\)\\}" $res] n k w0 add
    match "rbody0 = \\{sw_sky130_fd_pr__res_xhigh_po_rs\\*leff/\\(weff-[string map {. \\.} $k]\\*max\\([string map {. \\.} $w0]-w,0\\)\\)\\}" $res
    lassign [match "\\.model resbody r tc1 = \\{$num$num\\*sw_sky130_fd_pr__res_xhigh_po_rs\\} tc2 = $num tnom = $num" $res] a b t2 tn
    lassign [match "\\.model reshead r tc1 = $num tc2 = $num tnom = 25" $res] h1 h2
    lassign [match "sw_sky130_fd_pr__res_xhigh_po_rs = \\{$num\\+corner_factor\\*0.0\\}" [kit_text continuous/parameters_res_nom.spice]] rs
    lassign [match "sw_polycd = \\{$num\\+corner_factor\\*0.0\\}" [kit_text continuous/parameters_fet_tt.spice]] cd
    lassign [match "sw_mm_sky130_fd_pr__res_xhigh_po = $num" [kit_text continuous/models_global.spice]] mm
    set kitv [dict create l_cut_um $l_cut w_cut_um $w_cut sw_polycd_um $cd crowd_w_um $w0 crowd_k_um $k \
        rhead_num_ohm_um $n rhead_w_add_um $add rs_ohm_per_sq $rs body_tc1_base $a body_tc1_per_rs $b \
        body_tc2 $t2 head_tc1 $h1 head_tc2 $h2 tnom_C $tn mm_body $mm]
    set card [oratrim::size::xhigh_po_card]
    set diffs {}
    dict for {key value} $card {
        if {![dict exists $kitv $key] || [dict get $kitv $key] != $value} { lappend diffs $key }
    }
    list [dict size $card] [lsort [dict keys $card]] [lsort [dict keys $kitv]] $diffs
} -result [list 15 [lsort [dict keys [oratrim::size::xhigh_po_card]]] [lsort [dict keys [oratrim::size::xhigh_po_card]]] {}]

test size-1.2 {the PNP's I_S mismatch constants are the card's (pnp_05v5_W3p40L3p40 subckt, models_global)} -body {
    set bjt [block [kit_text continuous/models_bjt.spice] \
        ".subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40 " ".ends sky130_fd_pr__pnp_05v5_W3p40L3p40"]
    regexp {mm_is = \{([0-9.]+)\*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is\*mismatch_factor\*MC_MM_SWITCH\*AGAUSS\(0,1.0,1\)/sqrt\(mult\)\}} $bjt -> scale
    regexp {sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is = ([0-9.e+-]+)} [kit_text continuous/models_global.spice] -> mm
    set card [oratrim::size::pnp_card]
    list [expr {$scale == [dict get $card is_scale]}] [expr {$mm == [dict get $card mm_is]}]
} -result {1 1}

test size-1.3 {one finger W 0.69 L 35 by hand: leff 34.9408, weff 0.634, head 188.2/2.044 = 92.0744, body 2000 x 34.9408/0.634 = 110223.34, total 110407.49 ohm} -body {
    lassign [oratrim::size::finger_parts_ohm 0.69 35] head body
    list [format %.4f $head] [format %.2f $body] [format %.2f [oratrim::size::r_unit_ohm 0.69 35]]
} -result {92.0744 110223.34 110407.49}

test size-1.4 {the current-crowding term acts only under w 0.69: at w 0.35, 0.294 - 0.0672 x 0.34 = 0.271152, body 69881.6/0.271152 = 257721.13, head 188.2/1.681152 = 111.9470} -body {
    lassign [oratrim::size::finger_parts_ohm 0.35 35] head body
    list [format %.2f $body] [format %.4f $head]
} -result {257721.13 111.9470}

test size-1.5 {r_unit_ohm against an ngspice operating point of one sky130_fd_pr__res_xhigh_po_0p69 l=35, tt, 25 C (within 0.5 %); at 125 C ngspice moves only the heads} -setup {
    set dir [file join /tmp oratrim_size_test_[pid]]
    file mkdir $dir
    set fh [open [file join $dir finger.sp] w]
    puts $fh "* one res_xhigh_po finger W 0.69 um, L 35 um at tt: resistance at 25 C and 125 C
.lib $kit/sky130.lib.spice tt
.temp 25
vtest r_top 0 dc 0.1
xfinger r_top 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=35
.control
set num_threads=1
op
let r25_ohm = -0.1 / i(vtest)
echo \"r_unit_ohm = \$&r25_ohm\"
option temp=125
op
let r125_ohm = -0.1 / i(vtest)
echo \"r_unit_125C_ohm = \$&r125_ohm\"
.endc
.end"
    close $fh
} -body {
    set out [exec ngspice -b [file join $dir finger.sp] 2>@1]
    if {![regexp -line {^r_unit_ohm = ([0-9.e+]+)$} $out -> r25] || ![regexp -line {^r_unit_125C_ohm = ([0-9.e+]+)$} $out -> r125]} {
        error "ngspice output has no r_unit_ohm line: [string range $out end-400 end]"
    }
    lassign [oratrim::size::finger_parts_ohm 0.69 35] head body
    set heads_only [expr {2 * $head * [oratrim::size::tc_factor -4.3e-4 -1.3e-5 125] + $body}]
    list [expr {abs($r25 / [oratrim::size::r_unit_ohm 0.69 35] - 1) <= 0.005}] [expr {abs($r125 / $heads_only - 1) <= 0.005}] \
        [expr {abs($r125 / [oratrim::size::r_unit_at_ohm 0.69 35 125] - 1) > 0.2}]
} -cleanup {
    file delete -force $dir
} -result {1 1 1}

test size-1.6 {DR-8 at 125 C: body 1 + tc1 x 100 + tc2 x 100^2, tc1 = -1.47e-3 - 5e-7 x 2000 = -2.47e-3: 1 - 0.247 + 0.027 = 0.780} -body {
    list [format %.5e [oratrim::size::body_tc1]] [format %.4f [oratrim::size::tc_factor [oratrim::size::body_tc1] 2.7e-6 125]]
} -result {-2.47000e-03 0.7800}

test size-1.7 {DR-8: a finger at 125 C is (2 x 92.0744 x 0.827 + 110223.34 x 0.780) / 110407.49 = 0.78008 of 25 C; heads 1 - 0.043 - 0.13 = 0.827} -body {
    list [format %.3f [oratrim::size::tc_factor -4.3e-4 -1.3e-5 125]] \
        [format %.5f [expr {[oratrim::size::r_unit_at_ohm 0.69 35 125] / [oratrim::size::r_unit_at_ohm 0.69 35 25]}]]
} -result {0.827 0.78008}

test size-1.8 {DR-8: at -40 C the body is 1 + 0.16055 + 0.0114075 = 1.17196} -body {
    format %.5f [oratrim::size::tc_factor [oratrim::size::body_tc1] 2.7e-6 -40]
} -result 1.17196

# --- the mismatch lines -------------------------------------------------------------

test size-2.1 {a finger's sigma: 4.64 % / sqrt(0.69 x 35) = 4.64 / 4.914265 = 0.944190 %} -body {
    oratrim::size::finger_sigma_pct 0.69 35
} -match approx -result {0.944190 1e-6}

test size-2.2 {R_1:R_2 line for 16 / 8 strings of 11 at gain 3: 3 x 25.6926 x 0.0094419 x sqrt(1/16 + 1/88) = 0.19779 mV} -body {
    oratrim::size::sigma_rr_mV 3 16 11 8 0.69 35
} -match approx -result {0.19779 1e-5}

test size-2.3 {PNP I_S line: 0.13 x 1.662 % = 0.21606 % a unit; 4 a branch at gain 3: 3 x 25.6926 x 0.0021606 x sqrt(2/4) = 0.11776 mV} -body {
    list [format %.5f [oratrim::size::pnp_is_sigma_pct]] [format %.5f [oratrim::size::sigma_pnp_mV 3 4]]
} -result {0.21606 0.11776}

test size-2.4 {verdicts: 0.4 against 0.4 is met, 0.4001 is not, in both orders of size} -body {
    list [oratrim::size::verdict 0.4 0.4] [oratrim::size::verdict 0.4001 0.4] [oratrim::size::verdict 0.3999 0.4]
} -result {met {not met} met}

test size-2.5 {the largest deviation keeps its sign and does not depend on order: {0.1 -0.3 0.2} and reversed give -0.3, {0.3 -0.1} gives 0.3} -body {
    list [oratrim::size::worst_abs {0.1 -0.3 0.2}] [oratrim::size::worst_abs {0.2 -0.3 0.1}] \
        [oratrim::size::worst_abs {0.3 -0.1}] [oratrim::size::worst_abs {-0.1 0.3}]
} -result {-0.3 -0.3 0.3 0.3}

# --- the finger search ---------------------------------------------------------------

test size-3.1 {target ratio: 12^(1/1.01283) = exp(2.484907 / 1.01283) = exp(2.453429) = 11.6282} -body {
    oratrim::size::ratio_target [expr {1.0 / 12}] 1.283
} -match approx -result {11.6282 0.0001}

test size-3.2 {chip A: R_1 16 fingers, R_2 8 strings of 11 (ratio 128/11 = 11.636)} -body {
    set f [oratrim::size::fingers $spec_a $table_a]
    list [dict get $f a] [dict get $f b] [dict get $f c] [dict get $f fingers] [format %.3f [dict get $f ratio]]
} -result {16 11 8 104 11.636}

test size-3.3 {chip B: R_1 17 fingers, R_2 10 strings of 11 (ratio 170/11 = 15.455)} -body {
    set f [oratrim::size::fingers $spec_b $table_b]
    list [dict get $f a] [dict get $f b] [dict get $f c] [dict get $f fingers] [format %.3f [dict get $f ratio]]
} -result {17 11 10 127 15.455}

test size-3.4 {each chip's pick is within 0.1 % of its target, R_1 in 1.6 to 2.4 Mohm, I_1 at 1.98 V under 0.25 uA} -body {
    lmap {spec table} [list $spec_a $table_a $spec_b $table_b] {
        set f [oratrim::size::fingers $spec $table]
        expr {[dict get $f err] <= 0.001 && [dict get $f r1_ohm] >= 1.6e6 && [dict get $f r1_ohm] <= 2.4e6
            && 1.98 / 6 / [dict get $f r1_ohm] * 1e6 <= 0.25}
    }
} -result {1 1}

test size-3.5 {tolerance: no count reaches 0.0001 % of chip A's target: an error naming the limits} -body {
    oratrim::size::fingers $spec_a $table_a {ratio_tol 1e-6}
} -returnCodes error -match glob -result {no finger counts for chip_a: a, b, c up to 60 with R_1 = a fingers of 110407 ohm in 1.6e+06 to 2.4e+06 ohm, I_1 at vdd_V max <= 0.25 uA, R_1/R_2 = a c / b within 0.0001 % of (1/m_r)^(1/(1+e0)) and the R_1:R_2 line <= 0.4 mV at gain 3}

test size-3.6 {tolerance: 1/m_r = 1500 (target about 1500^(1/1.013) = 1366) is over the largest a c / b = 21 x 60 = 1260: an error} -body {
    set t [oratrim::char::read [file join $cases hand_ratio_1500.csv]]
    oratrim::size::fingers [dict replace $spec_a m_r [expr {1.0 / 1500}]] $t {sigma_rr_max_mV 1e9}
} -returnCodes error -match glob -result {no finger counts for chip_a: *}

test size-3.7 {the mismatch line: 17 / 4 strings of 5 at gain 5 is 5 x 25.6926 x 0.0094419 x sqrt(1/17 + 1/20) = 0.40013 mV, just past 0.4: rejected; taken at a 0.4002 mV limit} -body {
    # A spec whose exact target is 17 x 4 / 5 = 13.6 at a = 17: 1/m_r = 13.6^(1 + e0), e0 from the hand table at
    # I_1 = 0.3 V / (17 x 110407.49 ohm) = 0.159836 uA: 1.20 - 0.10 x 0.393428 + 0.10 = 1.260657 %.
    set e0 [oratrim::char::e0_pct $hand [expr {0.3e6 / (17 * [oratrim::size::r_unit_ohm 0.69 35])}]]
    set inv [expr {13.6 ** (1 + $e0 / 100)}]
    set spec [dict replace $spec_b m_r [expr {1.0 / $inv}]]
    set t [dict replace $hand inv_mr $inv]
    set strict [oratrim::size::fingers $spec $t]
    set loose [oratrim::size::fingers $spec $t {sigma_rr_max_mV 0.4002}]
    list [format %.6f $e0] [format %.5f [oratrim::size::sigma_rr_mV 5 17 5 4 0.69 35]] \
        [dict get $strict a] [dict get $strict b] [dict get $strict c] [expr {[dict get $strict sigma_rr_mV] <= 0.4}] \
        [dict get $loose a] [dict get $loose b] [dict get $loose c]
} -result {1.260657 0.40013 19 7 5 1 17 5 4}

test size-3.8 {unequal candidates: the pick is the same in every order (fewest fingers, then the smaller error, then sigma)} -body {
    set c1 {a 16 b 11 c 8 fingers 104 err 0.0006 sigma_rr_mV 0.20}
    set c2 {a 17 b 19 c 5 fingers 112 err 0.0001 sigma_rr_mV 0.10}
    set c3 {a 20 b 12 c 7 fingers 104 err 0.0003 sigma_rr_mV 0.30}
    set c4 {a 18 b 43 c 2 fingers 104 err 0.0003 sigma_rr_mV 0.25}
    set picks {}
    foreach order {{1 2 3 4} {4 3 2 1} {2 4 1 3} {3 1 4 2} {1 3} {3 1} {3 4} {4 3}} {
        lappend picks [dict get [oratrim::size::pick [lmap k $order { set c$k }]] a]
    }
    set picks
} -result {18 18 18 18 20 20 18 18}

test size-3.9 {the search's candidates reversed give the same pick as the search} -body {
    set cands [oratrim::size::candidates $spec_b $table_b [oratrim::size::limits] [oratrim::size::r_unit_ohm 0.69 35] 0.69 35]
    set fwd [oratrim::size::pick $cands]
    set rev [oratrim::size::pick [lreverse $cands]]
    list [expr {[llength $cands] > 10}] [expr {$fwd eq $rev}] [dict get $rev a] [dict get $rev b] [dict get $rev c]
} -result {1 1 17 11 10}

test size-3.10 {1/m_r = 12.5 (not whole) sizes: the search is not bound to whole strings} -body {
    set t [oratrim::char::read [file join $cases hand_ratio_12p5.csv]]
    set f [oratrim::size::fingers [dict replace $spec_a m_r [expr {1.0 / 12.5}]] $t]
    list [expr {[dict get $f err] <= 0.001}] [expr {[dict get $f ratio] > 12 && [dict get $f ratio] < 12.5}]
} -result {1 1}

test size-3.11 {an I_1 outside the table's grid (vtop_ratio 0.005 puts I_1 near 0.005 uA) is an error naming the range} -body {
    oratrim::size::fingers [dict replace $spec_a vtop_ratio 0.005] $table_a
} -returnCodes error -match glob -result {I_1 = * uA is outside the grid of *chip_a_pnp_excess.csv: 0.10 to 0.20 uA}

test size-3.12 {R_1 range: 15 to 21 fingers (1.656 to 2.319 Mohm) are in 1.6 to 2.4 Mohm; a bound just past 15 or 21 fingers drops it} -body {
    set ru [oratrim::size::r_unit_ohm 0.69 35]
    set lim [oratrim::size::limits]
    lmap over [list {} [list r1_min_ohm [expr {15 * $ru + 1}]] [list r1_max_ohm [expr {21 * $ru - 1}]]] {
        set opts [oratrim::size::r1_options $spec_a $table_a [dict merge $lim $over] $ru]
        list [lindex $opts 0 0] [lindex $opts end 0]
    }
} -result {{15 21} {16 21} {15 20}}

test size-3.13 {ratio tolerance just past chip A's pick (error 0.0617 %): at 0.0617 % it stays, at 0.0616 % another count is picked} -body {
    set f [oratrim::size::fingers $spec_a $table_a]
    set err [dict get $f err]
    set same [oratrim::size::fingers $spec_a $table_a [list ratio_tol $err]]
    set other [oratrim::size::fingers $spec_a $table_a [list ratio_tol [expr {$err * 0.999}]]]
    list [format %.4f [expr {100 * $err}]] [dict get $same a] [dict get $same fingers] \
        [expr {[dict get $other fingers] > 104}] [expr {[dict get $other err] < $err}]
} -result {0.0617 16 104 1 1}

test size-3.14 {the count limit: with at most 10 fingers a count no R_1 fits: an error naming the R_1 limits} -body {
    oratrim::size::fingers $spec_a $table_a {max_count 10}
} -returnCodes error -result {no R_1 for chip_a: none of 1 to 10 fingers of 110407 ohm is in 1.6e+06 to 2.4e+06 ohm with I_1 at vdd_V max 1.98 V <= 0.25 uA}

# --- the commands ---------------------------------------------------------------------

test size-4.1 {size's first lines (mismatch_lines) give both lines of chip A with their budgets, met} -body {
    puts [join [oratrim::size::mismatch_lines [lindex [oratrim::size::load_chip $root chip_a] 2]] \n]
} -match regexp -output {sigma_pnp_mV = 0\.1178 .*\nbudget_pnp_mV = 0\.5\npnp_line = met\n.*sigma_rr_mV = 0\.1978 .*\nbudget_rr_mV = 0\.4\nrr_line = met\n}

test size-4.2 {size's first lines (mismatch_lines) give chip B's lines at gain 5} -body {
    puts [join [oratrim::size::mismatch_lines [lindex [oratrim::size::load_chip $root chip_b] 2]] \n]
} -match regexp -output {output-referred at gain 5.*sigma_pnp_mV = 0\.1963 .*pnp_line = met\n.*r2_fingers = 110 \(10 strings of 11\)\nsigma_rr_mV = 0\.3161 .*rr_line = met\n}

test size-4.3 {predict prints the ratio, R3/R2 = 1, the old plan's factor and the DR-8 figures} -body {
    oratrim::cli::predict $root chip_a
} -match regexp -output {ratio_drawn = 11\.6364 \(16 x 8 / 11\)\n.*r3_over_r2 = 1\.0000\nexcess_correction = in the branch-current ratio.*r3_over_r2_old_plan = 0\.987.*r_ratio_125C_to_25C = 0\.7801\n.*idd_log_125C_uA = }

test size-4.4 {predict and size refuse a missing chip and a missing table} -setup {
    set work [file join /tmp oratrim_size_cli_[pid]]
    file mkdir [file join $work chips]
    file copy [file join $root chips chip_a.tcl] [file join $work chips]
} -body {
    list [catch {oratrim::cli::predict $root nokit} a] [string match {*nokit.tcl: no such dict file} $a] \
        [catch {oratrim::cli::size $work chip_a} b] [string match {*chip_a_pnp_excess.csv: no such char table*} $b]
} -cleanup {
    file delete -force $work
} -result {1 1 1 1}

tcltest::cleanupTests
