# DR-4: each chip's bench carries the constants of its locked limits file
# (gain A and m_r of Eq. 10), so neither a spec dict nor a built netlist can
# move a bench's target. Also the reader's own cases: garbled and unequal inputs.
# The op-amp benches (benches/tsense_CHIP/opamp_ROLE.sp and opamp_ROLE_offset.sp) carry, as
# .param lines, the sizes dict's branch currents (opamp_a12 and opamp_a12_offset: i1_uA,
# i2_uA), the lock's gain and m_r (opamp_a3) and the role's op-amp bias current ib_uA (each
# deck its own); the cases below hold them to their sources (ib_uA to ROLE_ib_uA of the
# sizing's counts file build/CHIP/opamps.tcl) and show that a value just past the
# tolerance, a missing line and a missing file are caught.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root oratrim spec.tcl]
source [file join $root oratrim netlist.tcl]

namespace eval benchconst {}

# Returns the text of a file, or an error naming it.
proc benchconst::slurp {path} {
    if {![file readable $path]} { return -code error "cannot read $path" }
    set fh [open $path]; set t [read $fh]; close $fh
    return $t
}

# Returns {gain inv_mr ratio_target} read from a bench deck.
proc benchconst::of_bench {path} {
    set t [benchconst::slurp $path]
    if {![regexp -line {^let gain = (\d+)$} $t -> g]} { return -code error "$path: no gain" }
    if {![regexp -line {^let inv_mr = (\d+)$} $t -> n]} { return -code error "$path: no inv_mr" }
    if {![regexp -line {^let ratio_target = ([0-9.]+)$} $t -> r]} { return -code error "$path: no ratio_target" }
    return [list $g $n $r]
}

# Returns {gain inv_mr slope_center_mV_per_K} read from a locked limits file.
proc benchconst::of_lock {path} {
    set t [benchconst::slurp $path]
    if {![regexp {gain (\d+), common bias mode,\s*#\s*m_r = 1/(\d+)} $t -> g n]} {
        return -code error "$path: no gain and m_r in the header"
    }
    if {![regexp {name = "slope"\s+figure = "tsweep.slope_mV_per_K"\s+min = ([0-9.]+)\s+max = ([0-9.]+)} $t -> lo hi]} {
        return -code error "$path: no slope row"
    }
    return [list $g $n [expr {($lo + $hi)/2.0}]]
}

# Returns "" when the bench agrees with the lock, else what differs.
proc benchconst::compare {bench lock} {
    lassign [benchconst::of_bench $bench] g n -
    lassign [benchconst::of_lock $lock] lg ln center
    set msgs {}
    if {$g != $lg} { lappend msgs "gain $g against $lg" }
    if {$n != $ln} { lappend msgs "1/m_r $n against $ln" }
    set slope [expr {$lg * 8.617333262e-5 * log($ln) * 1e3}]
    if {abs($slope/$center - 1) > 1e-3} { lappend msgs "slope window centre $center against $slope" }
    return [join $msgs "; "]
}

# Returns the relative difference of the bench's ratio_target from the sizes dict's.
proc benchconst::ratio_vs_sizes {bench sizes_file} {
    lassign [benchconst::of_bench $bench] - - r
    if {![file readable $sizes_file]} { return -code error "cannot read $sizes_file" }
    set sizes [source $sizes_file]
    return [expr {abs($r / [dict get $sizes ratio_target] - 1)}]
}

foreach chip {a b} {
    test core-ratio-$chip "tsense_$chip core bench carries the tool's ratio target (to 1e-4)" -body {
        expr {[benchconst::ratio_vs_sizes [file join $root benches tsense_$chip core.sp] \
            [file join $root build chip_$chip sizes.tcl]] < 1e-4}
    } -result 1
    test core-constants-$chip "tsense_$chip core bench carries the locked gain and m_r" -body {
        benchconst::compare [file join $root benches tsense_$chip core.sp] \
            [file join $root signoff tsense_$chip.limits.toml]
    } -result {}
}

test swapped-benches "chip A's bench against chip B's lock differs in gain and m_r" -body {
    benchconst::compare [file join $root benches tsense_a core.sp] [file join $root signoff tsense_b.limits.toml]
} -result {gain 3 against 5; 1/m_r 12 against 16}

test one-eighth "a bench at m_r = 1/8 is caught" -body {
    benchconst::compare [file join $root tests cases benches core_mr_eighth.sp] [file join $root signoff tsense_a.limits.toml]
} -result {1/m_r 8 against 12}

test garbled-bench "a bench with no gain line is an error" -body {
    benchconst::compare [file join $root tests cases benches core_no_gain.sp] [file join $root signoff tsense_a.limits.toml]
} -returnCodes error -match glob -result {*no gain}

test missing-bench "a missing bench is an error" -body {
    benchconst::compare [file join $root benches nokit core.sp] [file join $root signoff tsense_a.limits.toml]
} -returnCodes error -match glob -result {cannot read*}

# --- op-amp benches ---------------------------------------------------------------------

# Returns the dict NAME -> number of a deck's ".param NAME = NUMBER" lines (one name a line).
proc benchconst::deck_params {path} {
    set t [benchconst::slurp $path]
    set params {}
    foreach {- name value} [regexp -all -inline -line {^\.param (\w+) = ([-+0-9.eE]+)$} $t] {
        dict set params $name $value
    }
    return $params
}

# Returns the number of .param NAME in a deck, or an error naming the deck and the name.
proc benchconst::deck_param {path name} {
    set params [benchconst::deck_params $path]
    if {![dict exists $params $name] || ![string is double -strict [dict get $params $name]]} {
        return -code error "$path: no .param $name"
    }
    return [dict get $params $name]
}

# Returns "" when an opamp_a12 deck's i1_uA and i2_uA are the sizes dict's to 1e-5, else what differs.
proc benchconst::opamp_currents {deck sizes_file} {
    if {![file readable $sizes_file]} { return -code error "cannot read $sizes_file" }
    set sizes [source $sizes_file]
    set msgs {}
    foreach name {i1_uA i2_uA} {
        set d [benchconst::deck_param $deck $name]
        set s [dict get $sizes $name]
        if {abs($d / $s - 1) > 1e-5} { lappend msgs "$name $d against $s" }
    }
    return [join $msgs "; "]
}

# Returns "" when an opamp_a3 deck's gain and inv_mr are the locked limits file's, else what differs.
proc benchconst::opamp_gain {deck lock} {
    lassign [benchconst::of_lock $lock] lg ln -
    set msgs {}
    set g [benchconst::deck_param $deck gain]
    set n [benchconst::deck_param $deck inv_mr]
    if {$g != $lg} { lappend msgs "gain $g against $lg" }
    if {$n != $ln} { lappend msgs "1/m_r $n against $ln" }
    return [join $msgs "; "]
}

# Returns "" when a deck's ib_uA is the counts file's ROLE_ib_uA (to 1e-9 uA), else what differs.
proc benchconst::opamp_ib {deck counts_file chip role} {
    set counts [oratrim::netlist::read_counts $counts_file $chip]
    set d [benchconst::deck_param $deck ib_uA]
    set c [dict get $counts ${role}_ib_uA]
    return [expr {abs($d - $c) > 1e-9 ? "ib_uA $d against ${role}_ib_uA $c" : ""}]
}

# Writes text to a scratch file under build/tests/benches and returns its path.
proc benchconst::scratch {name text} {
    set dir [file join $::root build tests benches]
    file mkdir $dir
    set path [file join $dir $name]
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
    return $path
}

# Returns a copy of a deck's text with the value of .param NAME replaced.
proc benchconst::with_param {deck name value} {
    set t [benchconst::slurp $deck]
    if {![regsub -line "^\\.param $name = \[-+0-9.eE\]+\$" $t ".param $name = $value" t]} {
        return -code error "$deck: no .param $name to replace"
    }
    return $t
}

# Returns the text of a counts file with every role at k 2, m 6, c 5 and I_b in uA from the
# dict IBS (role -> I_b).
proc benchconst::counts_text {ibs} {
    set t "dict create"
    foreach role {la a12 a3} { append t " ${role}_k 2 ${role}_m 6 ${role}_c 5 ${role}_ib_uA [dict get $ibs $role]" }
    return $t
}

# Returns "" when both decks of every role of a chip's bench folder carry that role's
# ROLE_ib_uA of the counts file, else what differs (one line a deck).
proc benchconst::opamp_ibs {dir counts_file chip} {
    set msgs {}
    foreach role {la a12 a3} {
        foreach deck [list opamp_$role.sp opamp_${role}_offset.sp] {
            set m [benchconst::opamp_ib [file join $dir $deck] $counts_file $chip $role]
            if {$m ne ""} { lappend msgs "$deck: $m" }
        }
    }
    return [join $msgs "; "]
}

foreach chip {a b} {
    set dir [file join $root benches tsense_$chip]
    foreach deck {opamp_a12.sp opamp_a12_offset.sp} {
        test opamp-currents-$chip-[file rootname $deck] "tsense_$chip $deck carries the sizes dict's I_1 and I_2 (to 1e-5)" -body {
            benchconst::opamp_currents [file join $dir $deck] [file join $root build chip_$chip sizes.tcl]
        } -result {}
    }
    test opamp-gain-$chip "tsense_$chip opamp_a3 bench carries the locked gain and m_r" -body {
        benchconst::opamp_gain [file join $dir opamp_a3.sp] [file join $root signoff tsense_$chip.limits.toml]
    } -result {}
    # Fails while build/chip_CHIP/opamps.tcl is missing (the sizing writes it only when every
    # role passes): a listed miss in tests/misses until then.
    test opamp-ib-sizing-$chip "tsense_$chip op-amp decks carry their role's I_b of build/chip_$chip/opamps.tcl" -body {
        benchconst::opamp_ibs $dir [file join $root build chip_$chip opamps.tcl] chip_$chip
    } -result {}
}

test opamp-currents-swapped "chip A's opamp_a12 bench against chip B's sizes differs in both currents" -body {
    benchconst::opamp_currents [file join $root benches tsense_a opamp_a12.sp] [file join $root build chip_b sizes.tcl]
} -match glob -result {i1_uA 0.1698254 against 0.1598*; i2_uA 1.976150 against 2.470*}

test opamp-gain-swapped "chip A's opamp_a3 bench against chip B's lock differs in gain and m_r" -body {
    benchconst::opamp_gain [file join $root benches tsense_a opamp_a3.sp] [file join $root signoff tsense_b.limits.toml]
} -result {gain 3 against 5; 1/m_r 12 against 16}

test opamp-currents-past "an I_2 2e-5 above the sizes dict's is caught, 0.5e-5 above is not" -body {
    set sizes [source [file join $root build chip_a sizes.tcl]]
    set deck [file join $root benches tsense_a opamp_a12.sp]
    set i2 [dict get $sizes i2_uA]
    list [benchconst::opamp_currents [benchconst::scratch past.sp [benchconst::with_param $deck i2_uA [expr {$i2 * (1 + 2e-5)}]]] \
              [file join $root build chip_a sizes.tcl]] \
         [benchconst::opamp_currents [benchconst::scratch inside.sp [benchconst::with_param $deck i2_uA [expr {$i2 * (1 + 0.5e-5)}]]] \
              [file join $root build chip_a sizes.tcl]]
} -match glob -result {{i2_uA 1.9761* against 1.9761*} {}}

test opamp-no-current "an opamp_a12 bench with no i1_uA line is an error" -body {
    set t [regsub -line {^\.param i1_uA = .*$} [benchconst::slurp [file join $root benches tsense_a opamp_a12.sp]] {}]
    benchconst::opamp_currents [benchconst::scratch no_i1.sp $t] [file join $root build chip_a sizes.tcl]
} -returnCodes error -match glob -result {*no .param i1_uA}

test opamp-garbled-gain "an opamp_a3 bench whose gain is not a number is an error" -body {
    set t [regsub -line {^\.param gain = .*$} [benchconst::slurp [file join $root benches tsense_a opamp_a3.sp]] {.param gain = three}]
    benchconst::opamp_gain [benchconst::scratch gain_word.sp $t] [file join $root signoff tsense_a.limits.toml]
} -returnCodes error -match glob -result {*no .param gain}

test opamp-missing-deck "a missing op-amp bench is an error" -body {
    benchconst::opamp_gain [file join $root benches nokit opamp_a3.sp] [file join $root signoff tsense_a.limits.toml]
} -returnCodes error -match glob -result {cannot read*}

test opamp-ib-counts "a bench's I_b against a counts file of 0.47 uA: a deck at 0.47 uA passes, the 0.56 uA deck is caught" -body {
    set deck [file join $root benches tsense_a opamp_la.sp]
    set counts [benchconst::scratch counts_047.tcl [benchconst::counts_text {la 0.47 a12 0.47 a3 0.47}]]
    list [benchconst::opamp_ib [benchconst::scratch ib_047.sp [benchconst::with_param $deck ib_uA 0.47]] $counts chip_a la] \
         [benchconst::opamp_ib $deck $counts chip_a la]
} -result {{} {ib_uA 0.56 against la_ib_uA 0.47}}

test opamp-ib-per-role "chip A's six decks against a counts file of la 0.56, a12 0.33, a3 0.56 uA: all agree" -body {
    set counts [benchconst::scratch counts_roles.tcl [benchconst::counts_text {la 0.56 a12 0.33 a3 0.56}]]
    benchconst::opamp_ibs [file join $root benches tsense_a] $counts chip_a
} -result {}

test opamp-ib-swapped-roles "against a counts file with a12 and la swapped, each of their decks is caught, a3's are not" -body {
    set counts [benchconst::scratch counts_swapped.tcl [benchconst::counts_text {la 0.33 a12 0.56 a3 0.56}]]
    benchconst::opamp_ibs [file join $root benches tsense_a] $counts chip_a
} -result {opamp_la.sp: ib_uA 0.56 against la_ib_uA 0.33; opamp_la_offset.sp: ib_uA 0.56 against la_ib_uA 0.33; opamp_a12.sp: ib_uA 0.33 against a12_ib_uA 0.56; opamp_a12_offset.sp: ib_uA 0.33 against a12_ib_uA 0.56}

test opamp-ib-past "an offset deck's I_b 2e-9 uA above the counts file's is caught, 0.5e-9 uA above is not" -body {
    set deck [file join $root benches tsense_a opamp_a3_offset.sp]
    set counts [benchconst::scratch counts_roles.tcl [benchconst::counts_text {la 0.56 a12 0.33 a3 0.56}]]
    list [benchconst::opamp_ib [benchconst::scratch ib_past.sp [benchconst::with_param $deck ib_uA 0.560000002]] $counts chip_a a3] \
         [benchconst::opamp_ib [benchconst::scratch ib_inside.sp [benchconst::with_param $deck ib_uA 0.5600000005]] $counts chip_a a3]
} -result {{ib_uA 0.560000002 against a3_ib_uA 0.56} {}}

test opamp-ib-no-line "an offset deck with no ib_uA line is an error naming it" -body {
    set t [regsub -line {^\.param ib_uA = .*$} [benchconst::slurp [file join $root benches tsense_b opamp_la_offset.sp]] {}]
    set counts [benchconst::scratch counts_roles.tcl [benchconst::counts_text {la 0.56 a12 0.33 a3 0.56}]]
    benchconst::opamp_ib [benchconst::scratch no_ib.sp $t] $counts chip_b la
} -returnCodes error -match glob -result {*no_ib.sp: no .param ib_uA}

test opamp-ib-no-counts "a missing counts file is an error naming the command that writes it" -body {
    benchconst::opamp_ib [file join $root benches tsense_a opamp_la.sp] [file join $root build tests benches none.tcl] chip_a la
} -returnCodes error -match glob -result {*not found: bin/oratrim opamps chip_a*}

cleanupTests
