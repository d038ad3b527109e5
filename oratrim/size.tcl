# Oratrim size stage: the resistor finger counts of R_1 and R_2 with the PNP
# excess corrected in the branch-current ratio (second review, case R2-2), the
# res_xhigh_po unit finger from the kit's model card, the predicted mismatch
# sigma of the lines of architecture table 2.6 that these counts set, and the
# predictions of `bin/oratrim predict CHIP` (slopes, V_det, the DR-8 current
# budget with the card's temperature coefficients applied by hand).
# Units: ohm, V, uA, mV, %, C; each proc says which.

namespace eval oratrim::size {}
namespace eval oratrim::cli {}

# Returns the model-card constants of sky130_fd_pr__res_xhigh_po at tt (the kit's combined
# continuous resistor models, tt parameter sets), as a dict; lengths in um, resistances in ohm.
proc oratrim::size::xhigh_po_card {} {
    return {
        l_cut_um          0.0592
        w_cut_um          0.056
        sw_polycd_um      0.0
        crowd_w_um        0.69
        crowd_k_um        0.0672
        rhead_num_ohm_um  188.2
        rhead_w_add_um    1.41
        rs_ohm_per_sq     2000.0
        body_tc1_base     -1.47e-3
        body_tc1_per_rs   -5e-7
        body_tc2          2.7e-6
        head_tc1          -4.3e-4
        head_tc2          -1.3e-5
        tnom_C            25.0
        mm_body           4.640e-02
    }
}

# Returns the mismatch constants of sky130_fd_pr__pnp_05v5_W3p40L3p40 (kit's combined BJT
# models): mm_is = is_scale x sw_mm_..._W0p68L0p68_is / sqrt(mult), as a dict.
proc oratrim::size::pnp_card {} {
    return {
        is_scale  0.13
        mm_is     1.662e-02
    }
}

# Returns {head_ohm body_ohm} of one res_xhigh_po finger of w x l um at tnom: one head (each end has one).
proc oratrim::size::finger_parts_ohm {w_um l_um} {
    set c [xhigh_po_card]
    set leff [expr {$l_um - [dict get $c l_cut_um]}]
    set weff [expr {$w_um - [dict get $c w_cut_um] + 2 * [dict get $c sw_polycd_um]}]
    set wcrowd [expr {$weff - [dict get $c crowd_k_um] * max([dict get $c crowd_w_um] - $w_um, 0)}]
    set head [expr {[dict get $c rhead_num_ohm_um] / ($wcrowd + [dict get $c rhead_w_add_um])}]
    set body [expr {[dict get $c rs_ohm_per_sq] * $leff / $wcrowd}]
    return [list $head $body]
}

# Returns the resistance in ohm of one res_xhigh_po finger of w x l um at tnom (25 C): two heads and the body.
proc oratrim::size::r_unit_ohm {w_um l_um} {
    lassign [finger_parts_ohm $w_um $l_um] head body
    return [expr {2 * $head + $body}]
}

# Returns the body's first-order temperature coefficient tc1 of res_xhigh_po, in 1/K (-1.47e-3 - 5e-7 rs).
proc oratrim::size::body_tc1 {} {
    set c [xhigh_po_card]
    return [expr {[dict get $c body_tc1_base] + [dict get $c body_tc1_per_rs] * [dict get $c rs_ohm_per_sq]}]
}

# Returns the factor 1 + tc1 dT + tc2 dT^2 at temp_C against tnom (dimensionless).
proc oratrim::size::tc_factor {tc1 tc2 temp_C} {
    set dT [expr {$temp_C - [dict get [xhigh_po_card] tnom_C]}]
    return [expr {1.0 + $tc1 * $dT + $tc2 * $dT * $dT}]
}

# Returns one finger's resistance in ohm at temp_C with the card's TCs applied by hand (body and heads).
proc oratrim::size::r_unit_at_ohm {w_um l_um temp_C} {
    set c [xhigh_po_card]
    lassign [finger_parts_ohm $w_um $l_um] head body
    set fb [tc_factor [body_tc1] [dict get $c body_tc2] $temp_C]
    set fh [tc_factor [dict get $c head_tc1] [dict get $c head_tc2] $temp_C]
    return [expr {2 * $head * $fh + $body * $fb}]
}

# Returns the mismatch sigma in % of one finger's body, mm_body / sqrt(w l).
proc oratrim::size::finger_sigma_pct {w_um l_um} {
    return [expr {100.0 * [dict get [xhigh_po_card] mm_body] / sqrt($w_um * $l_um)}]
}

# Returns the I_S mismatch sigma in % of one 3.40 um PNP unit (mult = 1).
proc oratrim::size::pnp_is_sigma_pct {} {
    set c [pnp_card]
    return [expr {100.0 * [dict get $c is_scale] * [dict get $c mm_is]}]
}

# Returns the output-referred sigma in mV at 25 C of R_1:R_2: gain V_T sqrt(s^2/a + s^2/(b c)).
proc oratrim::size::sigma_rr_mV {gain a b c w_um l_um} {
    set s [expr {[finger_sigma_pct $w_um $l_um] / 100.0}]
    set vt_mV [expr {1e3 * [oratrim::equations::vt_V [oratrim::equations::kelvin 25]]}]
    return [expr {$gain * $vt_mV * $s * sqrt(1.0 / $a + 1.0 / ($b * $c))}]
}

# Returns the output-referred sigma in mV at 25 C of the PNP pair's I_S: gain V_T s sqrt(2/n).
proc oratrim::size::sigma_pnp_mV {gain n} {
    set s [expr {[pnp_is_sigma_pct] / 100.0}]
    set vt_mV [expr {1e3 * [oratrim::equations::vt_V [oratrim::equations::kelvin 25]]}]
    return [expr {$gain * $vt_mV * $s * sqrt(2.0 / $n)}]
}

# Returns the limits of the finger search as a dict (counts, ohm, fraction, mV, uA).
proc oratrim::size::limits {} {
    return {
        max_count        60
        r1_min_ohm       1.6e6
        r1_max_ohm       2.4e6
        ratio_tol        0.001
        sigma_rr_max_mV  0.4
        sigma_pnp_max_mV 0.5
        i1_max_uA        0.25
    }
}

# Returns the target R_1/R_2 = (1/m_r)^(1/(1 + e0)) for e0 in %.
proc oratrim::size::ratio_target {m_r e0_pct} {
    return [expr {(1.0 / $m_r) ** (1.0 / (1.0 + $e0_pct / 100.0))}]
}

# Returns 1 when candidate p is to be preferred to q (dicts with fingers, err, sigma_rr_mV, a, b, c):
# fewer fingers, then the smaller ratio error, then the smaller sigma, then smaller a, b, c.
proc oratrim::size::better {p q} {
    foreach key {fingers err sigma_rr_mV a b c} {
        set x [dict get $p $key]
        set y [dict get $q $key]
        if {$x < $y} { return 1 }
        if {$x > $y} { return 0 }
    }
    return 0
}

# Returns the preferred candidate of a list (see better); an empty list gives "".
proc oratrim::size::pick {candidates} {
    set best ""
    foreach cand $candidates {
        if {$best eq "" || [better $cand $best]} { set best $cand }
    }
    return $best
}

# Returns the candidates {a r1_ohm i1_uA e0_pct target} for R_1 = a fingers that meet the
# R_1 range and the I_1 bound at vdd_V max; e0 from the table at I_1 = V_bias / R_1.
proc oratrim::size::r1_options {spec table lim r_unit} {
    set ratio [dict get $spec vtop_ratio]
    lassign [dict get $spec vdd_V] - vdd_nom vdd_max
    set out {}
    for {set a 1} {$a <= [dict get $lim max_count]} {incr a} {
        set r1 [expr {$a * $r_unit}]
        if {$r1 < [dict get $lim r1_min_ohm] || $r1 > [dict get $lim r1_max_ohm]} continue
        if {1e6 * $ratio * $vdd_max / $r1 > [dict get $lim i1_max_uA] + 1e-12} continue
        set i1 [expr {1e6 * $ratio * $vdd_nom / $r1}]
        set e0 [oratrim::char::e0_pct $table $i1]
        lappend out [list $a $r1 $i1 $e0 [ratio_target [dict get $spec m_r] $e0]]
    }
    return $out
}

# Returns every candidate dict (a b c fingers ratio target err e0_pct i1_uA r1_ohm sigma_rr_mV) within lim.
proc oratrim::size::candidates {spec table lim r_unit w l} {
    set max [dict get $lim max_count]
    set gain [dict get $spec default_gain]
    set out {}
    foreach opt [r1_options $spec $table $lim $r_unit] {
        lassign $opt a r1 i1 e0 target
        for {set b 1} {$b <= $max} {incr b} {
            set c0 [expr {$target * $b / $a}]
            foreach c [lsort -unique -integer [list [expr {int(floor($c0))}] [expr {int(ceil($c0))}]]] {
                if {$c < 1 || $c > $max} continue
                set drawn [expr {double($a) * $c / $b}]
                set err [expr {abs($drawn / $target - 1.0)}]
                if {$err > [dict get $lim ratio_tol]} continue
                set sigma [sigma_rr_mV $gain $a $b $c $w $l]
                if {$sigma > [dict get $lim sigma_rr_max_mV]} continue
                lappend out [dict create a $a b $b c $c fingers [expr {$a + $b * $c}] ratio $drawn \
                    target $target err $err e0_pct $e0 i1_uA $i1 r1_ohm $r1 sigma_rr_mV $sigma]
            }
        }
    }
    return $out
}

# Returns the chosen finger counts of a spec (a candidate dict, see candidates) with the table's e0;
# no candidate is an error naming the limits. overrides replaces entries of limits.
proc oratrim::size::fingers {spec table {overrides {}}} {
    set lim [dict merge [limits] $overrides]
    set rules [oratrim::equations::sizing_rules]
    set w [dict get $rules r_unit_w_um]
    set l [dict get $rules r_unit_l_um]
    set r_unit [r_unit_ohm $w $l]
    if {![llength [r1_options $spec $table $lim $r_unit]]} {
        error [format "no R_1 for %s: none of 1 to %d fingers of %.6g ohm is in %.4g to %.4g ohm with\
            I_1 at vdd_V max %s V <= %s uA" [dict get $spec chip] [dict get $lim max_count] $r_unit \
            [dict get $lim r1_min_ohm] [dict get $lim r1_max_ohm] [lindex [dict get $spec vdd_V] 2] \
            [dict get $lim i1_max_uA]]
    }
    set best [pick [candidates $spec $table $lim $r_unit $w $l]]
    if {$best eq ""} {
        error [format "no finger counts for %s: a, b, c up to %d with R_1 = a fingers of %.6g ohm in\
            %.4g to %.4g ohm, I_1 at vdd_V max <= %s uA, R_1/R_2 = a c / b within %.4g %% of\
            (1/m_r)^(1/(1+e0)) and the R_1:R_2 line <= %s mV at gain %s" \
            [dict get $spec chip] [dict get $lim max_count] $r_unit [dict get $lim r1_min_ohm] \
            [dict get $lim r1_max_ohm] [dict get $lim i1_max_uA] [expr {100 * [dict get $lim ratio_tol]}] \
            [dict get $lim sigma_rr_max_mV] [dict get $spec default_gain]]
    }
    return $best
}

# Returns {spec table sizes} of CHIP under root: chips/CHIP.tcl, char/CHIP_pnp_excess.csv, its sizes dict.
proc oratrim::size::load_chip {root chip} {
    if {![regexp {^[a-z][a-z0-9_]*$} $chip]} { error "chip \"$chip\": not a chip name (e.g. chip_a)" }
    set spec [oratrim::spec::load [file join $root chips $chip.tcl]]
    if {[dict get $spec chip] ne $chip} { error "chips/$chip.tcl: key chip is not $chip" }
    set table [oratrim::char::read [oratrim::char::table_file $root $chip]]
    return [list $spec $table [oratrim::equations::sizes $spec $table]]
}

# Returns "met" when sigma_mV <= budget_mV, otherwise "not met".
proc oratrim::size::verdict {sigma_mV budget_mV} {
    return [expr {$sigma_mV <= $budget_mV ? "met" : "not met"}]
}

# Returns the lines that `bin/oratrim size CHIP` prints: each mismatch line of architecture table 2.6
# that the finger and unit counts set, output-referred at the chip's gain and 25 C, against its budget.
proc oratrim::size::mismatch_lines {sizes} {
    set lim [limits]
    set gain [dict get $sizes gain]
    set w [dict get $sizes r_unit_w_um]
    set l [dict get $sizes r_unit_l_um]
    set s_pnp [dict get $sizes sigma_pnp_mV]
    set s_rr [dict get $sizes sigma_rr_mV]
    set pc [pnp_card]
    return [list \
        "[dict get $sizes chip]: predicted mismatch sigma, output-referred at gain $gain, 25 C (architecture table 2.6)" \
        [format "vt25_mV = %.4f" [expr {1e3 * [oratrim::equations::vt_V [oratrim::equations::kelvin 25]]}]] \
        [format "pnp_is_sigma_per_unit_pct = %.4f (pnp_05v5_W3p40L3p40 card: mm_is = %s x %s / sqrt(mult))" \
            [pnp_is_sigma_pct] [dict get $pc is_scale] [dict get $pc mm_is]] \
        "pnp_units_per_branch = [dict get $sizes pnp_units_per_branch]" \
        [format "sigma_pnp_mV = %.4f (gain x V_T x s x sqrt(2/n))" $s_pnp] \
        "budget_pnp_mV = [dict get $lim sigma_pnp_max_mV]" \
        "pnp_line = [verdict $s_pnp [dict get $lim sigma_pnp_max_mV]]" \
        [format "r_finger_sigma_pct = %.4f (res_xhigh_po card: %.2f %% / sqrt(%s x %s um2))" \
            [finger_sigma_pct $w $l] [expr {100 * [dict get [xhigh_po_card] mm_body]}] $w $l] \
        "r1_fingers = [dict get $sizes r1_series]" \
        "r2_fingers = [expr {[dict get $sizes r2_series] * [dict get $sizes r2_parallel]}] ([dict get $sizes r2_parallel] strings of [dict get $sizes r2_series])" \
        [format "sigma_rr_mV = %.4f (gain x V_T x s x sqrt(1/a + 1/(b c)))" $s_rr] \
        "budget_rr_mV = [dict get $lim sigma_rr_max_mV]" \
        "rr_line = [verdict $s_rr [dict get $lim sigma_rr_max_mV]]" \
        "every line of table 2.6, measured figures and areas: the budget below (oratrim::budget)"]
}

# Returns nothing; prints the mismatch lines of CHIP (see mismatch_lines), then its budget of
# architecture 2.6 (oratrim::budget) from COUNTS_FILE (default build/CHIP/opamps.tcl); fails when
# the budget's sigma RSS is over the 2.0 mV gate, naming the largest line.
proc oratrim::cli::size {root args} {
    if {[llength $args] < 1 || [llength $args] > 2} {
        error "usage: oratrim size CHIP ?COUNTS_FILE? (default build/CHIP/opamps.tcl)"
    }
    lassign $args chip counts
    lassign [oratrim::size::load_chip $root $chip] spec table sizes
    puts [join [oratrim::size::mismatch_lines $sizes] \n]
    lassign [oratrim::budget::paths $root $chip] opamps measured mag_dir line_areas
    if {$counts ne ""} { set opamps [file normalize $counts] }
    set b [oratrim::budget::evaluate $root $chip $sizes $opamps $measured $mag_dir $line_areas]
    puts [join [oratrim::budget::text $b] \n]
    oratrim::budget::gate $b
}

# Returns the predicted slope lines: delta V_EB and V_det slopes without and with the excess, against Eq. 10.
proc oratrim::size::slope_lines {sizes table} {
    set kq [oratrim::equations::k_over_q]
    set gain [dict get $sizes gain]
    set m_r [dict get $sizes m_r]
    set rd [dict get $sizes ratio_drawn]
    set e [expr {[oratrim::char::slope_excess_pct $table [dict get $sizes i1_uA]] / 100.0}]
    set plain_uV [expr {1e6 * $kq * log($rd)}]
    set with_uV [expr {(1.0 + $e) * $plain_uV}]
    set eq10_mV [expr {1e3 * [oratrim::equations::eq10_slope_V_per_K $gain $m_r]}]
    return [list \
        [format "ratio_target = %.4f ((1/m_r)^(1/(1+e0)))" [dict get $sizes ratio_target]] \
        [format "ratio_drawn = %.4f (%d x %d / %d)" $rd [dict get $sizes r1_series] \
            [dict get $sizes r2_parallel] [dict get $sizes r2_series]] \
        [format "ratio_error_pct = %.4f" [expr {100 * ($rd / [dict get $sizes ratio_target] - 1)}]] \
        [format "e0_pct = %.4f (midrange of the point excess, -40 to 125 C, at I_1 = %.4f uA)" \
            [dict get $sizes e0_pct] [dict get $sizes i1_uA]] \
        [format "e_slope_pct = %.4f (least-squares slope of delta V_EB over (k/q) ln(1/m_r))" [expr {100 * $e}]] \
        [format "slope_dvbe_uV_per_K = %.4f ((k/q) ln ratio_drawn)" $plain_uV] \
        [format "slope_dvbe_excess_uV_per_K = %.4f ((1+e) (k/q) ln ratio_drawn)" $with_uV] \
        [format "slope_vdet_mV_per_K = %.5f" [expr {$gain * $plain_uV / 1e3}]] \
        [format "slope_vdet_excess_mV_per_K = %.5f" [expr {$gain * $with_uV / 1e3}]] \
        [format "slope_eq10_mV_per_K = %.5f (gain (k/q) ln(1/m_r))" $eq10_mV] \
        [format "slope_vdet_excess_vs_eq10_pct = %.4f" [expr {100 * ($gain * $with_uV / 1e3 / $eq10_mV - 1)}]]]
}

# Returns the value of a list with the largest magnitude (its sign kept); on a tie, the first.
proc oratrim::size::worst_abs {values} {
    set worst [lindex $values 0]
    foreach v $values {
        if {abs($v) > abs($worst)} { set worst $v }
    }
    return $worst
}

# Returns the lines of delta V_EB and V_det at 25 C with the excess, and the largest predicted
# deviation from Eq. 10 over the table's temperatures, in mV.
proc oratrim::size::vdet_lines {sizes table} {
    set gain [dict get $sizes gain]
    set m_r [dict get $sizes m_r]
    set ln_rd [expr {log([dict get $sizes ratio_drawn])}]
    set i1 [dict get $sizes i1_uA]
    set e25 [expr {[oratrim::char::point_excess_pct $table $i1 25] / 100.0}]
    set T25 [oratrim::equations::kelvin 25]
    set dvbe25 [expr {1e3 * (1 + $e25) * [oratrim::equations::vt_V $T25] * $ln_rd}]
    set devs [lmap t [dict get $table temp_C] e [oratrim::char::curve $table excess_pct $i1] {
        set T [oratrim::equations::kelvin $t]
        expr {1e3 * ($gain * (1 + $e / 100.0) * [oratrim::equations::vt_V $T] * $ln_rd
            - [oratrim::equations::eq10_vdet_V $gain $m_r $T])}
    }]
    set worst [worst_abs $devs]
    return [list \
        [format "dvbe25_excess_mV = %.4f ((1+e(25 C)) V_T ln ratio_drawn, e(25 C) = %.4f %%)" $dvbe25 [expr {100 * $e25}]] \
        [format "vdet25_excess_mV = %.3f" [expr {$gain * $dvbe25}]] \
        [format "vdet25_eq10_mV = %.3f" [expr {1e3 * [oratrim::equations::eq10_vdet_V $gain $m_r $T25]}]] \
        [format "dev_eq10_max_mV = %.4f (largest gain ((1+e(T)) V_T ln ratio_drawn) - Eq. 10, -40 to 125 C)" $worst]]
}

# Returns the lines of the R3/R2 factor: 1, with the excess in the ratio, and the old plan's 1/(1+e0).
proc oratrim::size::r3r2_lines {sizes} {
    return [list \
        "r3_over_r2 = 1.0000" \
        "excess_correction = in the branch-current ratio R_1/R_2 (second review, case R2-2); R3/R2 carries none" \
        [format "r3_over_r2_old_plan = %.5f (1/(1+e0), no longer used)" [expr {1.0 / (1 + [dict get $sizes e0_pct] / 100.0)}]]]
}

# Returns the DR-8 lines: R_1, R_2, I_1, I_2 at -40, 25, 125 C at vdd_V max with the card's TCs
# applied by hand, and the log branches' supply current 2 (I_1 + I_2) at 125 C, in ohm and uA.
proc oratrim::size::dr8_lines {spec sizes} {
    set w [dict get $sizes r_unit_w_um]
    set l [dict get $sizes r_unit_l_um]
    set vdd_max [lindex [dict get $spec vdd_V] 2]
    set vbias [expr {[dict get $spec vtop_ratio] * $vdd_max}]
    set r25 [r_unit_at_ohm $w $l 25]
    set lines [list \
        [format "vbias_vdd_max_V = %.4f (vtop_ratio x %s V)" $vbias $vdd_max] \
        [format "r_ratio_m40C_to_25C = %.4f" [expr {[r_unit_at_ohm $w $l -40] / $r25}]] \
        [format "r_ratio_125C_to_25C = %.4f" [expr {[r_unit_at_ohm $w $l 125] / $r25}]]]
    foreach t {-40 25 125} {
        set tag [string map {- m} $t]C
        set ru [r_unit_at_ohm $w $l $t]
        set r1 [expr {[dict get $sizes r1_series] * $ru}]
        set r2 [expr {[dict get $sizes r2_series] * $ru / [dict get $sizes r2_parallel]}]
        set i1 [expr {1e6 * $vbias / $r1}]
        set i2 [expr {1e6 * $vbias / $r2}]
        lappend lines [format "r1_%s_kohm = %.2f" $tag [expr {$r1 / 1e3}]] \
            [format "r2_%s_kohm = %.3f" $tag [expr {$r2 / 1e3}]] \
            [format "i1_%s_uA = %.4f" $tag $i1] [format "i2_%s_uA = %.4f" $tag $i2]
        if {$t == 25} { set idd25 [expr {2 * ($i1 + $i2)}] }
    }
    lappend lines [format "idd_log_125C_uA = %.3f (2 (I_1 + I_2) at 125 C, card TCs by hand)" [expr {2 * ($i1 + $i2)}]] \
        [format "idd_log_125C_no_tc_uA = %.3f (what a simulation without the body's TC shows)" $idd25]
    return $lines
}

# Returns nothing; prints the predictions of CHIP (ratio, e0, slopes, V_det, R3/R2, DR-8 budget).
proc oratrim::cli::predict {root args} {
    if {[llength $args] != 1} { error "usage: oratrim predict CHIP" }
    lassign [oratrim::size::load_chip $root [lindex $args 0]] spec table sizes
    puts "[dict get $sizes chip]: predictions at gain [dict get $sizes gain] from [file tail [dict get $table file]] (tt)"
    puts [join [concat [oratrim::size::slope_lines $sizes $table] [oratrim::size::vdet_lines $sizes $table] \
        [oratrim::size::r3r2_lines $sizes] [oratrim::size::dr8_lines $spec $sizes]] \n]
}
