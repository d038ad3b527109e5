# Oratrim equations stage: the logarithmic-amplifier-pair relations of
# "Fully Integrated Low Power Temperature Measurement Circuit Design in 28nm
# Process" (Section II, Eqs. 1, 2, 3, 6, 7; Section III, Eqs. 8, 9, 10), the
# gain decode of the trim code, and the branch sizing of a chip from its spec
# dict and its PNP excess table (finger counts by oratrim::size, the table read
# by oratrim::char). Inside the equations: V, A, ohm, K. In the sizes dict: the
# unit that each key names.

namespace eval oratrim::equations {}
namespace eval oratrim::cli {}

# Returns Boltzmann's constant over the elementary charge, k/q, in V/K (86.173 uV/K).
proc oratrim::equations::k_over_q {} {
    return [expr {1.380649e-23 / 1.602176634e-19}]
}

# Returns the absolute temperature in K of a temperature in C.
proc oratrim::equations::kelvin {temp_C} {
    return [expr {$temp_C + 273.15}]
}

# Returns the thermal voltage V_T = kT/q in V at T_K kelvin.
proc oratrim::equations::vt_V {T_K} {
    return [expr {[k_over_q] * $T_K}]
}

# Returns Eq. 1, V_out1 = V_bias + V_T ln(V_bias / (R I_0)), in V.
proc oratrim::equations::eq1_vout1_V {vbias_V r_ohm i0_A T_K} {
    return [expr {$vbias_V + [vt_V $T_K] * log($vbias_V / ($r_ohm * $i0_A))}]
}

# Returns Eq. 2, V_out2 = V_bias + V_T ln(1/m_r) + V_T ln(V_bias / (R I_0)), in V (R_2 = m_r R).
proc oratrim::equations::eq2_vout2_V {vbias_V r_ohm i0_A m_r T_K} {
    return [expr {[eq1_vout1_V $vbias_V $r_ohm $i0_A $T_K] + [vt_V $T_K] * log(1.0 / $m_r)}]
}

# Returns Eq. 3, V_out2 - V_out1 = V_T ln(1/m_r) in common bias, in V.
proc oratrim::equations::eq3_dvout_V {m_r T_K} {
    return [expr {[vt_V $T_K] * log(1.0 / $m_r)}]
}

# Returns Eq. 6, V_out2 - V_out1 = (m_b - 1) V_bias + V_T ln(m_b) with equal resistors, in V.
proc oratrim::equations::eq6_dvout_V {m_b vbias_V T_K} {
    return [expr {($m_b - 1) * $vbias_V + [vt_V $T_K] * log($m_b)}]
}

# Returns Eq. 7, V_out2 - V_out1 = (m_b - 1) V_bias + V_T ln(m_b / m_r), in V.
proc oratrim::equations::eq7_dvout_V {m_b m_r vbias_V T_K} {
    return [expr {($m_b - 1) * $vbias_V + [vt_V $T_K] * log(double($m_b) / $m_r)}]
}

# Returns Eq. 8, the instrumentation amplifier's gain A = (1 + 2 R1/R0)(R3/R2), dimensionless.
proc oratrim::equations::eq8_gain {r1_ohm r0_ohm r3_ohm r2_ohm} {
    return [expr {(1.0 + 2.0 * $r1_ohm / $r0_ohm) * double($r3_ohm) / $r2_ohm}]
}

# Returns Eq. 9, V_det = A (m_b - 1) V_bias + A V_T ln(m_b / m_r), in V.
proc oratrim::equations::eq9_vdet_V {gain m_b m_r vbias_V T_K} {
    return [expr {$gain * [eq7_dvout_V $m_b $m_r $vbias_V $T_K]}]
}

# Returns Eq. 10, V_det = A V_T ln(1/m_r) in common bias, in V.
proc oratrim::equations::eq10_vdet_V {gain m_r T_K} {
    return [expr {$gain * [eq3_dvout_V $m_r $T_K]}]
}

# Returns the slope of Eq. 10, dV_det/dT = A (k/q) ln(1/m_r), in V/K.
proc oratrim::equations::eq10_slope_V_per_K {gain m_r} {
    return [expr {$gain * [k_over_q] * log(1.0 / $m_r)}]
}

# Returns the gain (1, 3 or 5) that a stored 2-bit trim code g (00 01 10 11) selects for a chip.
proc oratrim::equations::decode_gain {spec g} {
    # 00 (all fuses intact) and 11 give default_gain, 01 gives 1, 10 the other gain of {3 5}.
    oratrim::spec::check $spec
    set default [dict get $spec default_gain]
    switch -exact -- $g {
        00 - 11 { set gain $default }
        01      { set gain 1 }
        10      { set gain [expr {$default == 3 ? 5 : 3}] }
        default { error "gain code \"$g\": allowed codes are 00 01 10 11" }
    }
    if {$gain ni [dict get $spec gain_set]} {
        error "gain code $g selects gain $gain, not in gain_set {[dict get $spec gain_set]}"
    }
    return $gain
}

# Returns the fixed choices of the branch sizing as a dict (unit in each key name): the low-branch
# target current that sets the PNP units, the current per unit, and the res_xhigh_po unit finger.
proc oratrim::equations::sizing_rules {} {
    return {
        i1_target_uA         0.15
        pnp_unit_density_uA  0.04
        r_unit_w_um          0.69
        r_unit_l_um          35.0
    }
}

# Returns count unchanged; a count below 1 is an error naming it.
proc oratrim::equations::require_count {name count why} {
    if {$count < 1} {
        error "$name = $count: a finger or unit count must be at least 1 ($why)"
    }
    return $count
}

# Returns value as the sizes dict stores a non-count number: a float of 12 significant digits.
proc oratrim::equations::fmt {value} {
    set text [format %.12g $value]
    if {![string match {*[.eEnN]*} $text]} { append text .0 }
    return $text
}

# Returns the PNP units per branch, n = 2 ceil(I_1 / (2 x 0.04 uA)), for a low-branch current in uA.
proc oratrim::equations::pnp_units_per_branch {i1_uA} {
    set density [dict get [sizing_rules] pnp_unit_density_uA]
    return [require_count pnp_units_per_branch \
        [expr {2 * int(ceil($i1_uA / (2 * $density) - 1e-9))}] "n = 2 ceil(I_1 / (2 x $density uA))"]
}

# Returns table unchanged when it was swept at I_2/I_1 = 1/m_r of spec; otherwise an error naming it.
proc oratrim::equations::require_table_ratio {spec table} {
    set inv_mr [expr {1.0 / [dict get $spec m_r]}]
    if {abs([dict get $table inv_mr] / $inv_mr - 1.0) > 1e-6} {
        error [format "%s: swept at I_2/I_1 = %.6g, but m_r = %s gives 1/m_r = %.6g; run bin/oratrim char %s" \
            [dict get $table file] [dict get $table inv_mr] [dict get $spec m_r] $inv_mr [dict get $spec chip]]
    }
    return $table
}

# Returns the sizes dict of the shared interface (units in key names) from a spec dict and its
# char table (oratrim::char::read); without a table, the chip's committed char/CHIP_pnp_excess.csv.
proc oratrim::equations::sizes {spec {table ""}} {
    oratrim::spec::check $spec
    if {$table eq ""} { set table [oratrim::char::table_of_spec $spec] }
    require_table_ratio $spec $table
    set rules [sizing_rules]
    set m_r [dict get $spec m_r]
    set gain [dict get $spec default_gain]
    set vdd_nom [lindex [dict get $spec vdd_V] 1]
    set vbias [expr {[dict get $spec vtop_ratio] * $vdd_nom}]
    set w [dict get $rules r_unit_w_um]
    set l [dict get $rules r_unit_l_um]
    set r_unit [oratrim::size::r_unit_ohm $w $l]
    set f [oratrim::size::fingers $spec $table]
    set a [dict get $f a]
    set b [dict get $f b]
    set c [dict get $f c]
    set r2 [expr {$b * $r_unit / $c}]
    set n [pnp_units_per_branch [dict get $rules i1_target_uA]]
    set T25 [kelvin 25]
    return [dict create \
        chip [dict get $spec chip] m_r [fmt $m_r] gain $gain vdd_V [fmt $vdd_nom] \
        vbias_V [fmt $vbias] i1_uA [fmt [dict get $f i1_uA]] i2_uA [fmt [expr {1e6 * $vbias / $r2}]] \
        pnp_units_per_branch $n r_unit_w_um [fmt $w] r_unit_l_um [fmt $l] r_unit_ohm [fmt $r_unit] \
        r1_series $a r1_parallel 1 r2_series $b r2_parallel $c \
        r1_ohm [fmt [dict get $f r1_ohm]] r2_ohm [fmt $r2] \
        slope_mV_per_K [fmt [expr {1e3 * [eq10_slope_V_per_K $gain $m_r]}]] \
        vdet25_mV [fmt [expr {1e3 * [eq10_vdet_V $gain $m_r $T25]}]] \
        ratio_target [fmt [dict get $f target]] ratio_drawn [fmt [dict get $f ratio]] \
        e0_pct [fmt [dict get $f e0_pct]] sigma_rr_mV [fmt [dict get $f sigma_rr_mV]] \
        sigma_pnp_mV [fmt [oratrim::size::sigma_pnp_mV $gain $n]]]
}

# Returns the text of a sizes file: comment lines naming the generator, then one dict create command.
proc oratrim::equations::sizes_text {sizes generator source} {
    set lines [list \
        "# Generated file, do not edit: written by `$generator` (oratrim::equations::sizes," \
        "# finger counts by oratrim::size)" \
        "# from $source. Re-run that command to change it." \
        "# Units are in the key names; counts are unit fingers or PNP units." \
        "dict create \\"]
    set keys [dict keys $sizes]
    foreach key $keys {
        set tail [expr {$key eq [lindex $keys end] ? "" : " \\"}]
        lappend lines [format "    %-22s %s%s" $key [list [dict get $sizes $key]] $tail]
    }
    return "[join $lines \n]\n"
}

# Returns out_file after writing the sizes of spec_file and its char table to it via a temp file
# and a rename; on any error (a missing or garbled table too) it writes nothing.
proc oratrim::equations::write_sizes {spec_file table_file out_file generator source} {
    set spec [oratrim::spec::load $spec_file]
    set sizes [sizes $spec [oratrim::char::read $table_file]]
    return [oratrim::spec::write_checked $out_file [sizes_text $sizes $generator $source] \
        [list oratrim::equations::check_sizes $sizes]]
}

# Returns nothing; fails unless the sizes file PATH reads back as SIZES.
proc oratrim::equations::check_sizes {sizes path} {
    if {[oratrim::spec::read_dict_file $path] ne $sizes} {
        error "$path: the written sizes do not read back equal"
    }
}

# Returns the paper's common-bias case (m_r = 1/12, A = 3) as a table: Eq. 10 beside Table 2's theory row.
proc oratrim::equations::paper_table {} {
    set m_r [expr {1.0 / 12}]
    set lines [list \
        "Eq. 10, the paper's common-bias case: m_r = 1/12, A = 3, k/q = [format %.3f [expr {1e6 * [k_over_q]}]] uV/K" \
        [format "slope_mV_per_K = %.4f" [expr {1e3 * [eq10_slope_V_per_K 3 $m_r]}]] \
        "" \
        [format "%8s %8s %14s %26s" temp_C T_K vdet_eq10_mV paper_table2_theory_mV]]
    foreach {temp_C paper_mV} {-40 150.4 25 194 125 257} {
        set T [kelvin $temp_C]
        lappend lines [format "%8d %8.2f %14.1f %26s" $temp_C $T \
            [expr {1e3 * [eq10_vdet_V 3 $m_r $T]}] $paper_mV]
    }
    lappend lines "" \
        "paper_table2_theory_mV: the \"Theoretical target value\" row of Table 2 of \"Fully Integrated Low" \
        "Power Temperature Measurement Circuit Design in 28nm Process\" (Section V), printed as a" \
        "comparison only; it is not a target of this design."
    return [join $lines \n]
}

# Returns nothing; prints the paper's common-bias case table.
proc oratrim::cli::paper {root args} {
    if {[llength $args]} { error "usage: oratrim paper" }
    puts [oratrim::equations::paper_table]
}

# Returns nothing; writes build/CHIP/sizes.tcl from chips/CHIP.tcl and char/CHIP_pnp_excess.csv
# and prints it, or fails writing nothing.
proc oratrim::cli::sizes {root args} {
    if {[llength $args] != 1 || ![regexp {^[a-z][a-z0-9_]*$} [lindex $args 0]]} {
        error "usage: oratrim sizes CHIP (CHIP names chips/CHIP.tcl, e.g. chip_a)"
    }
    set chip [lindex $args 0]
    set spec_file [file join $root chips $chip.tcl]
    if {[dict get [oratrim::spec::load $spec_file] chip] ne $chip} {
        error "$spec_file: key chip is not $chip"
    }
    set table_file [oratrim::char::table_file $root $chip]
    set out [file join $root build $chip sizes.tcl]
    oratrim::equations::write_sizes $spec_file $table_file $out "bin/oratrim sizes $chip" \
        "chips/$chip.tcl and char/[file tail $table_file]"
    puts "wrote build/$chip/sizes.tcl"
    dict for {key value} [oratrim::spec::read_dict_file $out] {
        puts [format "  %-22s %s" $key $value]
    }
}
