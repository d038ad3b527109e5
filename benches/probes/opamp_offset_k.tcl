# Study of chip A's A1/A2 offset sigma against the halves a side k: for each k, chip A's op-amp
# counts (build/chip_a/opamps.tcl) with a12_k set to k, the a12 cell tiled under the scratch
# chip name offkK (bin/oratrim netlist-opamps and tile-opamps), and a sign-off configuration
# build/offs/offkK.toml holding only that cell, the opamp_a12_offset bench of tsense_a and its
# mismatch row (40 fixed-seed samples at tt), run with `signoff run ... --only spec`.
# Prints one table row per k: the sigma of the follower offset in mV.
# Usage, from the repository root after `make`: tclsh benches/probes/opamp_offset_k.tcl ?K ...?
# A study of the offset row's reach (docs: review table, project-own rows), not a sign-off run.

namespace eval offk {}

# Returns the text of chip A's counts file with a12_k set to K.
proc offk::counts {root k} {
    set fh [open [file join $root build chip_a opamps.tcl]]; set text [read $fh]; close $fh
    if {![regsub -line {^(\s+a12_k\s+)\d+} $text "\\1$k" text]} { error "build/chip_a/opamps.tcl: no a12_k line" }
    return $text
}

# Returns the text of the scratch configuration for K: the tsense_a limits, the library of
# signoff/tsense_a.toml, the cell opamp_a12 of chip offkK, the offset bench and its row.
proc offk::config {root k} {
    set fh [open [file join $root signoff tsense_a.toml]]; set s [read $fh]; close $fh
    set a [string first {[library]} $s]
    set b [string first {[[cell]]} $s]
    if {$a < 0 || $b < $a} { error "signoff/tsense_a.toml: no \[library\] before the first \[\[cell\]\]" }
    return [join [list "include = \"signoff/tsense_a.limits.toml\"" "name = \"offk$k\"" \
        [string range $s $a [expr {$b - 1}]] \
        {[[cell]]} {name = "opamp_a12"} "layout = \"build/offk$k/mag/opamp_a12.mag\"" \
        "schematic = \"build/offk$k/opamp_a12.spice\"" "" \
        {[[bench]]} {name = "opamp_a12_offset"} {deck = "benches/tsense_a/opamp_a12_offset.sp"} "" \
        {[[spec]]} {name = "opamp_a12_offset_sigma"} {figure = "opamp_a12_offset.offset_mV"} \
        {max = 0.306} {samples = 40} {statistic = "sigma"} {unit = "mV"} {cell = "opamp_a12"} \
        {stretch = true}] \n]\n
}

# Returns the sigma in mV of chip A's a12 follower offset with K halves a side.
proc offk::sigma_mV {root k} {
    set dir [file join $root build offs]
    file mkdir $dir
    set counts [file join $dir counts_k$k.tcl]
    set toml [file join $dir offk$k.toml]
    set fh [open $counts w]; puts -nonewline $fh [counts $root $k]; close $fh
    set fh [open $toml w]; puts -nonewline $fh [config $root $k]; close $fh
    foreach cmd {netlist-opamps tile-opamps} { exec tclsh [file join $root bin oratrim] $cmd offk$k $counts }
    catch {exec signoff run $toml --only spec 2>@1} out
    if {![regexp {stretch row opamp_a12_offset_sigma, \S+: (\S+) mV} $out -> sigma]} {
        error "k = $k: signoff printed no sigma of opamp_a12_offset_sigma"
    }
    return $sigma
}

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set ks [expr {[llength $argv] ? $argv : {2 4 8}}]
puts "| k | a12 offset sigma at tt, 40 samples, mV |"
puts "|---|---|"
foreach k $ks { puts [format "| %d | %.3f |" $k [offk::sigma_mV $root $k]] }
