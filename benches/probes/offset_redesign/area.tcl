# Area estimate of the op-amps of the offset study (benches/probes/offset_redesign), from its
# schematics: for each ROLE folder and chip, the cell netlist ROLE/chip_X/opamp_ROLE.spice (the
# instances: halves xh_sS with the dummies, xbias, output units xo_I, Miller units xc_*) and the
# leaf schematics beside it (a leaf it does not hold: the repository's leaf/NAME.spice). Prints one table row per role and chip, areas in um2:
#   matched gate area a side (sum of W L over a side's halves): pair M_in, fold devices (M_bot* or
#   M_top*), mirror (M_ld* or M_sk*); all gate area (every device of every instance, dummies too);
#   MIM (c units of 10 x 10 um); the drawn estimate with the Miller units beside the rows,
#   1.1 x (1.5 x footprints + c x 11.48 x 12.14), and with them over the rows (metal 3 to metal 4),
#   1.1 x max(1.5 x footprints, c x 11.48 x 12.14); a device's footprint is (W + 0.8)(L + 0.9) a
#   gate (its diffusion ends and contacts); 1.5 for wells, taps and the wiring in a leaf, 1.1 for
#   the channel and straps between leaves; 11.48 x 12.14 um is the mim_cap leaf's pitch.
# And a third, from the role's drawn leaves (leaf/opamp_ROLE_half, opamp_ROLE_bias and
# opamp_ROLE_out, or opamp_out where the role keeps it): 1.1 x max(the instances' abutment boxes
# summed, c x 11.48 x 12.14), the Miller units over the rows; "-" while a leaf is not drawn.
# Estimates for the budget, not a layout: the prototype half of layout/ (proto_half_p) drew
# 276 um2 of gate in a 1316 um2 box (its README); the drawn leaves hold 46 to 67 % gate.
# With -write it also writes char/opamp_line_areas.tcl, the estimate from the drawn leaves (or,
# while they are not drawn, the one with the Miller units over the rows) for each role and chip
# (architecture 2.6 puts the MIM capacitors over the device rows),
# which oratrim::budget reads for the roles whose drawn cells miss their offset lines.
# Usage, from the repository root: tclsh benches/probes/offset_redesign/area.tcl ?-write? ?ROLE ...?

namespace eval studyarea {}

# Returns the devices of every .subckt in the spice file PATH: name -> list of {dev w l m}
# (W, L in um; dev the instance name in lower case).
proc studyarea::subckts {path} {
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    set out [dict create]
    set cur ""
    foreach line $lines {
        set t [regexp -all -inline {\S+} $line]
        if {![llength $t]} { continue }
        set head [string tolower [lindex $t 0]]
        if {$head eq ".subckt"} { set cur [lindex $t 1]; dict set out $cur {}; continue }
        if {$head eq ".ends"} { set cur ""; continue }
        if {$cur eq "" || ![string match x* $head] || ![regexp {sky130_fd_pr__\S*fet} $line]} { continue }
        if {![regexp {\mw=(\S+)} $line -> w] || ![regexp {\ml=(\S+)} $line -> l]} { error "$path: no w= or l= in: $line" }
        set m [expr {[regexp {\mm=(\S+)} $line -> mm] ? $mm : 1}]
        dict lappend out $cur [list $head $w $l $m]
    }
    return $out
}

# Returns the instance counts of the cell netlist PATH as a dict: leaf -> number of instances.
proc studyarea::instances {path} {
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    set out [dict create]
    foreach line $lines {
        set t [regexp -all -inline {\S+} $line]
        if {![llength $t] || ![string match -nocase x* [lindex $t 0]]} { continue }
        dict incr out [lindex $t end]
    }
    return $out
}

# Returns the number of active halves (G on INP or INN) in the cell netlist PATH.
proc studyarea::active_halves {path} {
    set fh [open $path]; set text [read $fh]; close $fh
    return [llength [regexp -all -inline -line {^xh_s\d+\s+IN[PN]\s} $text]]
}

# Returns the sum of W L m (um2) of the devices DEVS whose name matches one of the glob PATTERNS.
proc studyarea::gate_of {devs patterns} {
    set a 0.0
    foreach d $devs {
        lassign $d name w l m
        foreach p $patterns { if {[string match $p $name]} { set a [expr {$a + $w * $l * $m}]; break } }
    }
    return $a
}

# Returns the sum of (W + 0.8)(L + 0.9) m (um2) over the devices DEVS.
proc studyarea::footprint_of {devs} {
    set a 0.0
    foreach d $devs { lassign $d - w l m; set a [expr {$a + ($w + 0.8) * ($l + 0.9) * $m}] }
    return $a
}

# Returns the abutment box area (um2) of the leaf layout MAG (its FIXED_BBOX in Magic's units of
# 0.005 um, magscale 1 2); a layout without either is an error naming it.
proc studyarea::box_um2 {mag} {
    set fh [open $mag]; set text [read $fh]; close $fh
    if {![regexp -line {^magscale 1 2$} $text]} { error "$mag: not magscale 1 2" }
    if {![regexp -line {^string FIXED_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $text -> x0 y0 x1 y1]} {
        error "$mag: no FIXED_BBOX (abutment box)"
    }
    return [expr {($x1 - $x0) * ($y1 - $y0) / 40000.0}]
}

# Returns the drawn leaves of ROLE as a dict half bias out (leaf names): the role's own, or
# opamp_out where the role keeps the repository's output unit (no leaf/opamp_ROLE_out.mag).
proc studyarea::role_leaves {root role} {
    set out [expr {[file exists [file join $root leaf opamp_${role}_out.mag]] ? "opamp_${role}_out" : "opamp_out"}]
    return [dict create half opamp_${role}_half bias opamp_${role}_bias out $out]
}

# Returns the estimate (um2) from the drawn leaves of ROLE under ROOT for NH halves, NB bias
# leaves, M output units and C Miller units: 1.1 x max(the boxes summed, C x 11.48 x 12.14);
# "-" when a leaf is not drawn.
proc studyarea::leaves_um2 {root role nh nb m c} {
    set sum 0.0
    dict for {kind leaf} [role_leaves $root $role] {
        set mag [file join $root leaf $leaf.mag]
        if {![file exists $mag]} { return - }
        set n [dict get [dict create half $nh bias $nb out $m] $kind]
        set sum [expr {$sum + $n * [box_um2 $mag]}]
    }
    return [expr {1.1 * max($sum, $c * 11.48 * 12.14)}]
}

# Returns the two drawn estimates {beside over} (um2) of devices of footprint FOOT (um2) and C
# Miller units: 1.1 x (1.5 x FOOT + C x 11.48 x 12.14) with the units beside the rows, and
# 1.1 x max(1.5 x FOOT, C x 11.48 x 12.14) with them over the rows.
proc studyarea::drawn_um2 {foot c} {
    set mim [expr {$c * 11.48 * 12.14}]
    return [list [expr {1.1 * (1.5 * $foot + $mim)}] [expr {1.1 * max(1.5 * $foot, $mim)}]]
}

# Returns the table row of ROLE on CHIP from the study folder HERE; a leaf that the folder does not
# hold is the repository's (leaf/NAME.spice under ROOT), as in run.tcl.
proc studyarea::row {root here role chip} {
    set dir [file join $here $role $chip]
    set subs [dict create]
    foreach f [glob -directory [file join $root leaf] opamp_*.spice mim_cap.spice] { set subs [dict merge $subs [subckts $f]] }
    foreach f [glob -directory $dir *.spice] { set subs [dict merge $subs [subckts $f]] }
    set inst [instances [file join $dir opamp_$role.spice]]
    set gate 0.0
    set foot 0.0
    set c 0
    dict for {leaf n} $inst {
        if {$leaf eq "mim_cap"} { set c $n; continue }
        if {![dict exists $subs $leaf]} { error "$dir: no schematic of leaf $leaf" }
        set devs [dict get $subs $leaf]
        set gate [expr {$gate + $n * [gate_of $devs *]}]
        set foot [expr {$foot + $n * [footprint_of $devs]}]
        if {[string match opamp_half_* $leaf]} { set half $devs }
    }
    set nh [dict get $inst [lsearch -inline -glob [dict keys $inst] opamp_half_*]]
    set k [expr {[active_halves [file join $dir opamp_$role.spice]] / 2}]
    set side [lmap p {{xmin*} {xmbot* xmtop*} {xmld* xmsk*}} { expr {$k * [gate_of $half $p]} }]
    lassign [drawn_um2 $foot $c] beside over
    set nb [dict get $inst [lsearch -inline -glob [dict keys $inst] opamp_bias*]]
    set m [dict get $inst [lsearch -inline -glob [dict keys $inst] opamp_out*]]
    set leaves [leaves_um2 $root $role $nh $nb $m $c]
    variable over_um2
    dict set over_um2 $chip $role [expr {$leaves eq "-" ? [list $over rows] : [list $leaves leaves]}]
    return [format "| %s | %s | %d | %.0f / %.0f / %.0f | %.0f | %d (%.0f) | %.0f | %.0f | %s |" $role $chip $k \
        {*}$side $gate $c [expr {100.0 * $c}] $beside $over [expr {$leaves eq "-" ? "-" : [format %.0f $leaves]}]]
}

# Returns the text of char/opamp_line_areas.tcl from OVER (chip -> role -> {um2 how}, how leaves
# or rows), for ROLES.
proc studyarea::line_areas_text {over roles} {
    set lines [list \
        "# Generated file, do not edit: written by `tclsh benches/probes/offset_redesign/area.tcl -write`" \
        "# from the schematics of the op-amp offset study (benches/probes/offset_redesign, attempt 4 of the" \
        "# repair of step 3). Areas in um2 of one op-amp of each role sized to meet its offset line on" \
        "# schematics, estimated from its drawn leaves (or, while they are not drawn, from its devices)" \
        "# with the Miller units over the rows (area.tcl's header says how); read" \
        "# by oratrim::budget for the roles whose drawn cells miss their lines: chip -> role ->" \
        "# {area_um2 what run}." \
        "dict create \\"]
    foreach chip {chip_a chip_b} {
        set entries {}
        foreach role $roles {
            lassign [dict get $over $chip $role] a how
            set from [dict get {leaves "its drawn leaves' abutment boxes" rows "its devices' footprints"} $how]
            lappend entries [format "        %-3s \[list %.0f \"%s\" \"%s\"\]" $role $a \
                "estimate of one op-amp meeting its offset line on schematics, from $from, Miller units over the rows" \
                "benches/probes/offset_redesign/area.tcl on the study's $role/$chip schematics"]
        }
        lappend lines "    $chip \[dict create \\" "[join $entries " \\\n"]\]"
        if {$chip eq "chip_a"} { set lines [lreplace $lines end end "[lindex $lines end] \\"] }
    }
    return "[join $lines \n]\n"
}

# The command (not when a test sources this file for its procs).
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set here [file dirname [file normalize [info script]]]
    set root [file dirname [file dirname [file dirname $here]]]
    set write [expr {[lindex $argv 0] eq "-write"}]
    if {$write} { set argv [lrange $argv 1 end] }
    set roles [expr {[llength $argv] ? $argv : {la a12 a3}}]
    set studyarea::over_um2 [dict create]
    puts "| role | chip | k | matched gate a side: pair / fold / mirror | all gate | MIM units (um2) | drawn, MIM beside | drawn, MIM over the rows | from the drawn leaves |"
    puts "|---|---|---|---|---|---|---|---|---|"
    foreach role $roles {
        foreach chip {chip_a chip_b} { puts [studyarea::row $root $here $role $chip] }
    }
    if {$write} {
        set path [file join $root char opamp_line_areas.tcl]
        set fh [open $path w]
        puts -nonewline $fh [studyarea::line_areas_text $studyarea::over_um2 $roles]
        close $fh
        puts "wrote char/opamp_line_areas.tcl"
    }
}
