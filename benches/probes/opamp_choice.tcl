# Runs every chosen op-amp design of each chip's counts file (build/CHIP/opamps.tcl, written by
# `bin/oratrim opamps CHIP`) open loop in ngspice at the five corners of Oratrim architecture
# section 1.4, from the templates of tests/opamp.test (tests/cases/opamp/a12_open_loop.sp for
# a12, pmos_open_loop.sp for la and a3, with the role's stated load), the input common mode at the
# middle of the role's required range of that chip, and prints one table row per role, chip and
# corner: the model's (oratrim::opamp::figures) and ngspice's gain, phase margin, unity-gain
# frequency and supply, V(out) - V_cm, and the second-source checks that the row misses.
# Checks (as tests/opamp.test's for a chosen design): the gain within 3 dB of the model at tt, the
# phase margin within 5 deg at every corner, at least 80 dB and 60 deg in ngspice, V(out) within
# 10 mV of V_cm, and at tt at most 15 uA in ngspice. Exits 1 when a row misses a check, or fails
# on a missing or garbled counts file or ngspice figure.
# Usage, from the repository root: tclsh benches/probes/opamp_choice.tcl [CHIP ...] (default: chip_a chip_b)
# One ngspice thread per run (the templates set it); the runs go one after another.
# A study of the sized op-amps ("Op-amp sizing from the gm/ID tables", five-corner table), not a
# sign-off bench.

namespace eval opamp_choice {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    # The checks of a chosen design: gain_tol dB (compared at tt only), pm_tol deg, gain_min dB,
    # pm_min deg, idd_max uA (at tt), servo_V (|V(out) - V_cm| under it).
    variable checks {gain_tol 3.0 pm_tol 5.0 gain_min 80.0 pm_min 60.0 idd_max 15.0 servo_V 0.01}
}
foreach stage {spec equations char size gmid opamp netlist} {
    source [file join $opamp_choice::root oratrim $stage.tcl]
}

# Returns the MIM line of a template for the corner's capacitor set (nom: the library's own;
# high, low: the kit's parameter file of that set, included after the library).
proc opamp_choice::cap_line {set} {
    if {$set eq "nom"} { return "* MIM parameter set nom (the library's own)" }
    return ".include [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous parameters_cap_$set.spice]"
}

# Returns the input common mode in V of role at corner: the middle of its required input range
# (oratrim::opamp::required, common bias) in the chip's context ctx.
proc opamp_choice::vcm_V {role ctx corner} {
    set req [oratrim::opamp::required $role $ctx $corner common]
    return [expr {([dict get $req in_lo] + [dict get $req in_hi]) / 2}]
}

# Returns the text of role's open-loop template (under root's tests/cases/opamp) filled for I_b
# ib_uA, counts k, m, c at corner with the input at vcm_V. A name between at signs left unfilled,
# or no PDK_ROOT, is an error.
proc opamp_choice::deck_text {root role ib_uA k m c corner vcm_V} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set: the templates include the kit's model library" }
    set cd [dict get [oratrim::opamp::corners] $corner]
    set cc {}
    for {set i 1} {$i <= $c} {incr i} { lappend cc "xcc$i x2 out sky130_fd_pr__cap_mim_m3_1 w=10 l=10" }
    set map [list @LIB@ [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] \
        @CORNER@ [dict get $cd table] @CAP_LINE@ [cap_line [dict get $cd cap]] @TEMP_C@ [dict get $cd temp_C] \
        @VDD_V@ [dict get $cd vdd_V] @IB_A@ [format %gu $ib_uA] @VCM_V@ [format %.4f $vcm_V] @K@ $k \
        @K2@ [expr {2 * $k}] @M@ $m @CC_LINES@ [join $cc \n]]
    set r [dict get [oratrim::opamp::roles] $role]
    if {$role eq "a12"} {
        set tpl a12_open_loop.sp
    } else {
        set tpl pmos_open_loop.sp
        set rl [expr {[dict get $r rl_ohm] > 0 ? "rload out load_ref [dict get $r rl_ohm]" : "* no resistive load"}]
        lappend map @RL_LINE@ $rl @CL_pF@ [dict get $r load_pF]
    }
    set fh [open [file join $root tests cases opamp $tpl]]; set text [read $fh]; close $fh
    set text [string map $map $text]
    if {[regexp {@[A-Z0-9_]+@} $text left]} { error "$tpl: $left left unfilled" }
    return $text
}

# Returns the ngspice output of deck text run as file name in folder dir; a run that fails, or
# prints an error line, is an error.
proc opamp_choice::run_deck {text dir name} {
    set deck [file join $dir $name]
    set fh [open $deck w]; puts -nonewline $fh $text; close $fh
    set err $deck.stderr
    if {[catch {exec ngspice -n -b $deck 2> $err} out]} { error "ngspice failed on $deck: [string range $out 0 400]" }
    set fh [open $err]; set etext [read $fh]; close $fh
    foreach t [list $out $etext] {
        if {[regexp -nocase -line {^.*\merror\M.*$} $t line]} { error "ngspice on $deck: \"$line\"" }
    }
    return $out
}

# Returns a dict of the echo lines NAME = VALUE of ngspice output for names; a missing name or a
# value that is not a number is an error.
proc opamp_choice::echoed {out names} {
    set vals [dict create]
    foreach n $names {
        if {![regexp -line "^$n = (\\S+)" $out -> v]} { error "ngspice printed no $n" }
        if {![string is double -strict $v] || [regexp -nocase {nan|inf} $v]} { error "ngspice printed $n = $v, not a number" }
        dict set vals $n $v
    }
    return $vals
}

# Returns the checks that a row misses (model figures f, ngspice figures sim with offset_V, at
# corner) as a list of words: gain (more than gain_tol from the model, at tt), pm, gain_min,
# pm_min, idd (at tt), servo; empty when every check is met.
proc opamp_choice::misses {f sim corner} {
    variable checks
    set out {}
    if {$corner eq "tt" && abs([dict get $f gain_dB] - [dict get $sim gain_lf_dB]) > [dict get $checks gain_tol]} { lappend out gain }
    if {abs([dict get $f pm_deg] - [dict get $sim pm_deg]) > [dict get $checks pm_tol]} { lappend out pm }
    if {[dict get $sim gain_lf_dB] < [dict get $checks gain_min]} { lappend out gain_min }
    if {[dict get $sim pm_deg] < [dict get $checks pm_min]} { lappend out pm_min }
    if {$corner eq "tt" && [dict get $sim idd_uA] > [dict get $checks idd_max]} { lappend out idd }
    if {abs([dict get $sim offset_V]) >= [dict get $checks servo_V]} { lappend out servo }
    return $out
}

# Returns the rows of chip's chosen designs under root: per role of the counts file
# (build/CHIP/opamps.tcl, read by the op-amp cells' reader) and corner a dict role, corner, ib_uA,
# k, m, c, vcm_V, f (the model's figures) and sim (ngspice's gain_lf_dB, pm_deg, ugf_Hz, idd_uA,
# offset_V), misses. Decks go to folder dir. A missing or garbled counts file, or an I_b that the
# tables or the stated figures do not cover, is an error.
proc opamp_choice::chip_rows {root chip dir} {
    set counts [oratrim::netlist::read_counts [oratrim::netlist::counts_path $root $chip] $chip]
    lassign [oratrim::size::load_chip $root $chip] spec table sizes
    set ctx [oratrim::opamp::context $spec $sizes $table]
    set tables [oratrim::gmid::load $root]
    set rows {}
    foreach role [dict keys [oratrim::opamp::roles]] {
        lassign [lmap key {ib_uA k m c} { dict get $counts ${role}_$key }] ib k m c
        lassign [oratrim::opamp::ops_at $tables $role $ib] ok ops
        if {!$ok} { error "$role of $chip at I_b $ib uA: $ops" }
        foreach corner [dict keys [oratrim::opamp::corners]] {
            set vcm [vcm_V $role $ctx $corner]
            set out [run_deck [deck_text $root $role $ib $k $m $c $corner $vcm] $dir ${chip}_${role}_$corner.sp]
            set sim [echoed $out {gain_lf_dB pm_deg ugf_Hz idd_uA vout_V}]
            dict set sim offset_V [expr {[dict get $sim vout_V] - $vcm}]
            set f [oratrim::opamp::figures [dict get $ops $corner] $role $corner $k $m $c]
            lappend rows [dict create role $role corner $corner ib_uA $ib k $k m $m c $c vcm_V $vcm f $f sim $sim \
                misses [misses $f $sim $corner]]
        }
    }
    return $rows
}

# Returns the table line of a row of chip.
proc opamp_choice::row_text {chip row} {
    set f [dict get $row f]
    set s [dict get $row sim]
    set miss [dict get $row misses]
    return [format "| %s | %s | %s / %d / %d / %d | %s | %.4f | %.1f / %.1f | %.1f / %.1f | %.3f / %.3f | %.2f / %.2f | %.2f | %s |" \
        [dict get $row role] $chip [dict get $row ib_uA] [dict get $row k] [dict get $row m] [dict get $row c] \
        [dict get $row corner] [dict get $row vcm_V] [dict get $f gain_dB] [dict get $s gain_lf_dB] \
        [dict get $f pm_deg] [dict get $s pm_deg] [dict get $f gbw_MHz] [expr {1e-6 * [dict get $s ugf_Hz]}] \
        [dict get $f idd_uA] [dict get $s idd_uA] [expr {1e3 * [dict get $s offset_V]}] \
        [expr {[llength $miss] ? [join $miss {, }] : "none"}]]
}

# Returns the exit code after printing the table of every chip in chips under root: 0 when no row
# misses a check.
proc opamp_choice::main {root chips} {
    set dir [file join /tmp oratrim_opamp_choice_[pid]]
    file mkdir $dir
    puts "| role | chip | I_b uA / k / m / c | corner | V_cm, V | gain, dB (model / ngspice) | PM, deg (model / ngspice) |\
        unity gain, MHz (model / ngspice) | supply, uA (model / ngspice) | V(out) - V_cm, mV | misses |"
    puts "|---|---|---|---|---|---|---|---|---|---|---|"
    set n 0
    set missed 0
    try {
        foreach chip $chips {
            foreach row [chip_rows $root $chip $dir] {
                puts [row_text $chip $row]
                incr n
                if {[llength [dict get $row misses]]} { incr missed }
            }
        }
    } finally {
        file delete -force $dir
    }
    puts "rows = $n; rows_missing_a_check = $missed"
    return [expr {$missed > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set chips [expr {[llength $argv] ? $argv : {chip_a chip_b}}]
    if {[catch {opamp_choice::main $opamp_choice::root $chips} code]} {
        puts stderr "opamp_choice: $code"
        exit 1
    }
    exit $code
}
