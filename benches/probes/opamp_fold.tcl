# Runs the folded-cascode probe decks (opamp_fold_n.sp, opamp_fold_p.sp) of each op-amp role
# at the five corners of Oratrim architecture section 1.4 and prints one table row per role
# and corner: loaded gain (dB), phase margin (deg), supply current (uA), and the bias leaf's
# cascode margins V(SCN) and VDD - V(SCP) (V).
# Usage, from the repository root: tclsh benches/probes/opamp_fold.tcl
# A study of the topology (docs: "Op-amp topology"), not a sign-off bench.

namespace eval probe {
    # corner -> {model corner, temperature C, VDD V}
    variable corners {
        tt      {tt 25 1.8}
        ss_cold {ss -40 1.62}
        sf_cold {sf -40 1.62}
        ff_hot  {ff 125 1.98}
        fs_hot  {fs 125 1.98}
    }
    # role -> deck, .param line, input common mode per corner (tt cold hot, V), load reference (V)
    variable roles {
        a12 {deck opamp_fold_n.sp params {ib = 0.5u k = 2 m = 10 c = 5} vcm {0.933 1.078 0.688} vref same}
        la  {deck opamp_fold_p.sp params {ib = 0.5u k = 2 m = 4 c = 3 rl = 1e12 cl = 1p} vcm {0.30 0.27 0.33} vref 0}
        a3  {deck opamp_fold_p.sp params {ib = 0.5u k = 2 m = 6 c = 5 rl = 200k cl = 2p} vcm {0.475 0.475 0.475} vref 0.2}
    }
}

# Returns the input common mode in V of ROLE at CORNER.
proc probe::vcm {role corner} {
    variable roles
    lassign [dict get $roles $role vcm] tt cold hot
    return [expr {$corner eq "tt" ? $tt : ([string match *_cold $corner] ? $cold : $hot)}]
}

# Returns the text of ROLE's deck rewritten for CORNER.
proc probe::deck {dir role corner} {
    variable corners
    variable roles
    lassign [dict get $corners $corner] lib temp vdd
    set r [dict get $roles $role]
    set fh [open [file join $dir [dict get $r deck]]]; set text [read $fh]; close $fh
    set vcm [vcm $role $corner]
    set vref [expr {[dict get $r vref] eq "same" ? $vcm : [dict get $r vref]}]
    set out {}
    foreach line [split $text \n] {
        switch -regexp -- $line {
            {^\.lib }      { set line [regsub {\S+$} $line $lib] }
            {^\.temp }     { set line ".temp $temp" }
            {^\.param ib } { set line ".param [dict get $r params]" }
            {^vdd_src }    { set line "vdd_src vdd 0 dc $vdd" }
            {^vcm_src }    { set line "vcm_src inp 0 dc $vcm ac 1" }
            {^vref_src }   { set line "vref_src load_ref 0 dc $vref" }
        }
        lappend out $line
    }
    return [join $out \n]
}

# Returns the figures gain_dB pm_deg idd_uA vscn_V vscp_drop_V of one run as a dict; fails on a missing one.
proc probe::run {dir role corner} {
    set tmp [file join /tmp oratrim_probe_[pid]_${role}_$corner.sp]
    set fh [open $tmp w]; puts $fh [deck $dir $role $corner]; close $fh
    set text [exec ngspice -n -b $tmp 2>@1]
    file delete $tmp
    set out [dict create]
    foreach name {gain_dB pm_deg idd_uA vscn_V vscp_drop_V} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> v] || ![string is double -strict $v]} {
            error "$role at $corner: ngspice printed no $name"
        }
        dict set out $name $v
    }
    return $out
}

set dir [file dirname [file normalize [info script]]]
puts "| role | corner | gain, dB | PM, deg | supply, uA | V(SCN), V | VDD - V(SCP), V |"
puts "|---|---|---|---|---|---|---|"
foreach role [dict keys $probe::roles] {
    foreach corner [dict keys $probe::corners] {
        set f [probe::run $dir $role $corner]
        puts [format "| %s | %s | %.1f | %.1f | %.1f | %.3f | %.3f |" $role $corner \
            [dict get $f gain_dB] [dict get $f pm_deg] [dict get $f idd_uA] \
            [dict get $f vscn_V] [dict get $f vscp_drop_V]]
    }
}
