# Study of the op-amp offset rows on schematics (repair of step 3, attempt 4): each role's own
# leaf schematics and cell netlists of this folder, simulated with the sign-off's benches.
# For each ROLE folder (la, a12, a3) and chip (tsense_a, tsense_b): a scratch copy of the
# repository under build/probes/offset_redesign/ROLE (sources and the chips' cell netlists, no
# layout), the chip's leaf schematics ROLE/chip_X/*.spice over leaf/ and its cell netlist
# ROLE/chip_X/opamp_ROLE.spice over build/chip_X/ (each chip its own leaf set),
# `.param ib_uA` of the chip's two op-amp bench decks set from ROLE/ib_uA.tcl, then
# `signoff sim signoff/tsense_X.toml opamp_ROLE --schematic` (five corners) and
# `... opamp_ROLE_offset --schematic --samples 40` (fixed seeds) in that copy.
# Prints one table row per role, chip and row: the worst value, the limit and met or missed.
# Usage, from the repository root after `make`: tclsh benches/probes/offset_redesign/run.tcl ?ROLE ...?
# A study of the rows' reach on schematics, not a sign-off run: no layout is drawn for it.

namespace eval redesign {}

# Returns the text of file PATH.
proc redesign::slurp {path} {
    set fh [open $path]; set text [read $fh]; close $fh
    return $text
}

# Writes TEXT to file PATH; returns nothing.
proc redesign::spit {path text} {
    set fh [open $path w]; puts -nonewline $fh $text; close $fh
}

# Returns the chips of the study as {config chip_dir}.
proc redesign::chips {} {
    return {{tsense_a chip_a} {tsense_b chip_b}}
}

# Returns the scratch copy of the repository for ROLE (a path), made afresh: every tracked
# source but build/, and of build/ only the chips' cell netlists and counts.
proc redesign::scratch {root role} {
    set dir [file join $root build probes offset_redesign $role]
    file delete -force $dir
    file mkdir $dir
    foreach f [exec git -C $root ls-files] {
        if {[string match build/* $f]} { continue }
        file mkdir [file dirname [file join $dir $f]]
        file copy [file join $root $f] [file join $dir $f]
    }
    foreach c [chips] {
        lassign $c - chip
        file mkdir [file join $dir build $chip]
        foreach f [glob -nocomplain -directory [file join $root build $chip] *.spice *.tcl] {
            file copy $f [file join $dir build $chip]
        }
    }
    return $dir
}

# Returns nothing; copies ROLE's schematics for CHIP of the study folder HERE into the scratch
# copy DIR: the cell netlist opamp_ROLE.spice to build/CHIP/, every other .spice to leaf/
# (over the repository's leaf of that name, which must exist); fails when the cell netlist is
# missing or a file names no leaf of the repository.
proc redesign::overlay {here role chip dir} {
    set src [file join $here $role $chip]
    set cell [file join $src opamp_$role.spice]
    if {![file exists $cell]} { error "$role: no $cell" }
    file copy -force $cell [file join $dir build $chip]
    foreach f [glob -directory $src *.spice] {
        if {[file tail $f] eq "opamp_$role.spice"} { continue }
        if {![file exists [file join $dir leaf [file tail $f]]]} { error "$f: no leaf [file tail $f] in leaf/" }
        file copy -force $f [file join $dir leaf]
    }
}

# Returns nothing; sets `.param ib_uA` of CONFIG's two bench decks of ROLE in DIR to IB (uA),
# failing when a deck holds no such line.
proc redesign::set_ib {dir config role ib} {
    foreach deck [list opamp_$role.sp opamp_${role}_offset.sp] {
        set path [file join $dir benches $config $deck]
        set text [slurp $path]
        if {![regsub -line {^\.param ib_uA = \S+} $text ".param ib_uA = $ib" text]} {
            error "$path: no .param ib_uA line"
        }
        spit $path $text
    }
}

# Returns the row lines ("row NAME, met|missed ...") that signoff printed for BENCH of CONFIG
# in DIR, with ARGS passed on, and for a bench with a tt line its supply at tt as a line
# "supply idd_uA"; fails when it printed no row.
proc redesign::rows {dir config bench args} {
    set here [pwd]
    cd $dir
    catch {exec signoff sim signoff/$config.toml $bench --schematic {*}$args 2>@1} out
    cd $here
    set rows [lsearch -all -inline -regexp [split $out \n] {^row }]
    if {![llength $rows]} { error "$config $bench: signoff printed no row:\n$out" }
    if {[regexp -line "^$bench tt: .*idd_ua=(\\S+)," $out -> idd]} { lappend rows "supply $idd" }
    return $rows
}

# Returns the table line of one line LINE of redesign::rows, of ROLE on CONFIG.
proc redesign::table_line {role config line} {
    if {[regexp {^supply (\S+)$} $line -> idd]} {
        return [format "| %s | %s | supply at tt | %s uA | - | tt | - |" $role $config $idd]
    }
    if {![regexp {^row (\S+), (met|missed) on the schematic: (\S+) (\S+) \(([^)]*)\)(.*)$} $line -> name verdict value unit limit rest]} {
        error "unparsed row line: $line"
    }
    regexp {at (\S+);} $rest -> where
    if {![info exists where]} { regexp {at (\S+),} $rest -> where }
    if {![info exists where]} { set where - }
    return [format "| %s | %s | %s | %s %s | %s | %s | %s |" $role $config $name $value $unit $limit $where $verdict]
}

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
set roles [expr {[llength $argv] ? $argv : {la a12 a3}}]
puts "| role | chip | row | worst value | limit | where | verdict |"
puts "|---|---|---|---|---|---|---|"
foreach role $roles {
    set ib [redesign::slurp [file join $here $role ib_uA.tcl]]
    set dir [redesign::scratch $root $role]
    foreach c [redesign::chips] {
        lassign $c config chip
        redesign::overlay $here $role $chip $dir
        redesign::set_ib $dir $config $role [dict get $ib $chip]
        foreach line [concat [redesign::rows $dir $config opamp_$role] \
                             [redesign::rows $dir $config opamp_${role}_offset --samples 40]] {
            puts [redesign::table_line $role $config $line]
        }
    }
}
