#!/usr/bin/env tclsh
# Own check of the string order that signoff's LVS cannot see (it merges series and
# parallel resistors and drops shorted dummies): the resistor array and the PNP group of
# one chip, each extracted hierarchically in Magic so that every leaf instance keeps its
# name and its pins, compared instance by instance with the schematic that
# oratrim::netlist wrote. Port nets must carry the same name in both; inner nets must map
# one to one. A finger in the wrong string, a finger turned round (R0 and R1 swapped) or a
# branch unit swapped with one of the other branch shows as a mismatch.
# Usage (from the repository root, after make): tclsh checks/res_strings.tcl CHIP
# Reads build/CHIP/{res_array,pnp_group}.spice, build/CHIP/mag/{res_array,pnp_group}.mag
# and leaf/{res_finger,pnp_unit}.spice; writes Magic's output under build/CHIP/res_strings/.
# Prints one line per mismatch, a line per cell, and last
# "STRINGS PASS CHIP: N fingers, M inner nets match; ..." (exit 0) or
# "STRINGS FAIL CHIP: ..." (exit 1).

namespace eval strings {
    # Cells compared: cell, its leaf, the word for one leaf instance, leaves of the layout
    # that the schematic does not hold (no device, not compared).
    variable cells {
        res_array res_finger finger {}
        pnp_group pnp_unit   unit   {guard_ring guard_ring_corner}
    }
}

# Returns the text of the file at PATH; fails naming it if it is missing or unreadable.
proc strings::slurp {path} {
    if {![file isfile $path] || ![file readable $path]} {
        return -code error "$path not found"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# Returns the lines of SPICE TEXT as {number text} with continuation lines (+) joined
# to the line they continue; fails on a continuation with nothing before it.
proc strings::logical_lines {text source} {
    set lines {}
    set n 0
    foreach raw [split $text \n] {
        incr n
        set line [string trim $raw]
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                return -code error "$source line $n: a continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $n $line]
    }
    return $lines
}

# Returns the subcircuits of SPICE TEXT as a dict name -> {ports LIST insts LIST}, each
# instance {name cell pins}; parameters (word=value) are dropped. Fails, naming SOURCE
# and the line, on any line that is not blank, a comment, .subckt, .ends, .end or an
# X line inside a subcircuit.
proc strings::parse {text source} {
    set subs [dict create]
    set cur ""
    foreach item [logical_lines $text $source] {
        lassign $item n line
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        set w [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $w 0]]
        if {$head eq ".subckt" && $cur eq "" && [llength $w] >= 2} {
            set cur [lindex $w 1]
            if {[dict exists $subs $cur]} { return -code error "$source line $n: .subckt $cur given twice" }
            dict set subs $cur [dict create ports [lrange $w 2 end] insts {}]
            continue
        }
        if {$head eq ".ends" && $cur ne ""} {
            set cur ""
            continue
        }
        if {$head eq ".end" && $cur eq "" && [llength $w] == 1} { continue }
        if {$cur ne "" && [string match x* $head]} {
            set w [lsearch -all -inline -not $w *=*]
            if {[llength $w] >= 3} {
                set insts [dict get $subs $cur insts]
                lappend insts [list [lindex $w 0] [lindex $w end] [lrange $w 1 end-1]]
                dict set subs $cur insts $insts
                continue
            }
        }
        return -code error "$source line $n: not a line this check reads: $line"
    }
    if {$cur ne ""} { return -code error "$source: .subckt $cur has no .ends" }
    return $subs
}

# Returns subcircuit NAME {ports insts} of the parsed SUBS; fails naming SOURCE if absent.
proc strings::subckt {subs name source} {
    if {![dict exists $subs $name]} { return -code error "$source has no .subckt $name" }
    return [dict get $subs $name]
}

# Returns the dict instance -> {pin net ...} of the UNIT instances of subcircuit SUB with
# leaf ports PORTS. STRIP 1 drops the X that ext2spice puts before every instance name.
# Instances of OTHERS are skipped; any other cell, a wrong pin count or a repeated name
# fails, naming SOURCE.
proc strings::unit_pins {sub unit ports others strip source} {
    set out [dict create]
    foreach inst [dict get $sub insts] {
        lassign $inst name cell pins
        if {$strip} { set name [string range $name 1 end] }
        if {$cell in $others} { continue }
        if {$cell ne $unit} { return -code error "$source: instance $name is a $cell, not a $unit" }
        if {[llength $pins] != [llength $ports]} {
            return -code error "$source: instance $name has [llength $pins] pins, $unit has [llength $ports] ($ports)"
        }
        if {[dict exists $out $name]} { return -code error "$source: instance $name given twice" }
        set pd [dict create]
        foreach p $ports net $pins { dict set pd $p $net }
        dict set out $name $pd
    }
    return $out
}

# Compares the schematic and layout instances SCH and LAY (from unit_pins) of a cell with
# ports SPORTS (schematic) and LPORTS (layout); WORD names one instance. Port nets must
# carry the same name on both sides, inner nets must map one to one. Returns {mismatch
# lines, instance count, inner nets matched (those in no mismatch)}.
proc strings::compare {sch lay sports lports word} {
    set lines {}
    if {[lsort $sports] ne [lsort $lports]} {
        lappend lines "ports: schematic {$sports}, layout {$lports}"
    }
    set s2l [dict create]
    set l2s [dict create]
    set bad [dict create]
    set names [lsort -dictionary -unique [concat [dict keys $sch] [dict keys $lay]]]
    foreach name $names {
        if {![dict exists $lay $name]} { lappend lines "$word $name: only in the schematic"; continue }
        if {![dict exists $sch $name]} { lappend lines "$word $name: only in the layout"; continue }
        dict for {pin s} [dict get $sch $name] {
            if {![dict exists $lay $name $pin]} {
                lappend lines "$word $name pin $pin: not in the layout's leaf"
                continue
            }
            set l [dict get $lay $name $pin]
            set why [pair_miss $s $l $sports $lports $s2l $l2s]
            if {$why ne ""} {
                lappend lines "$word $name pin $pin: schematic $s, layout $l: $why"
                dict set bad $s 1
                if {[dict exists $l2s $l]} { dict set bad [dict get $l2s $l] 1 }
                continue
            }
            dict set s2l $s $l
            dict set l2s $l $s
        }
    }
    set inner 0
    foreach s [dict keys $s2l] {
        if {$s ni $sports && ![dict exists $bad $s]} { incr inner }
    }
    return [list $lines [llength $names] $inner]
}

# Returns why schematic net S cannot stand for layout net L given the ports and the pairs
# S2L and L2S found so far, or "" if it can.
proc strings::pair_miss {s l sports lports s2l l2s} {
    if {($s in $sports || $l in $lports) && $s ne $l} {
        return "a port net must keep its name"
    }
    if {[dict exists $s2l $s] && [dict get $s2l $s] ne $l} {
        return "$s already stands for layout net [dict get $s2l $s]"
    }
    if {[dict exists $l2s $l] && [dict get $l2s $l] ne $s} {
        return "$l already stands for schematic net [dict get $l2s $l]"
    }
    return ""
}

# Returns the kit's Magic startup file; fails if PDK_ROOT is unset or holds no sky130A.
proc strings::magicrc {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        return -code error "PDK_ROOT is not set"
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file isfile $rc]} { return -code error "$rc not found" }
    return $rc
}

# Returns the path of the SPICE netlist that Magic (-dnull) extracts hierarchically from
# layout MAG of cell CELL into the emptied folder DIR; fails if Magic is missing, stops
# with an error, writes no netlist, or reads leaf UNIT from elsewhere than LEAF_DIR.
proc strings::extract {mag cell unit leaf_dir dir} {
    if {![file isfile $mag]} { return -code error "$mag not found" }
    if {[auto_execok magic] eq ""} { return -code error "magic not found on PATH" }
    set rc [magicrc]
    file delete -force $dir
    file mkdir $dir
    set out [file join $dir $cell.spice]
    set script [file join $dir extract.tcl]
    set fh [open $script w]
    puts $fh [string map [list @DIR@ [list $dir] @MAG@ [list [file rootname $mag]] \
        @CELL@ [list $cell] @OUT@ [list $out]] {# written by checks/res_strings.tcl; runs inside magic -dnull
if {[catch {
    cd @DIR@
    load @MAG@
    select top cell
    extract path @DIR@
    extract all
    ext2spice lvs
    ext2spice -p @DIR@ -o @OUT@ @CELL@
} msg]} {
    puts "STRINGS-EXTRACT-ERROR: $msg"
    exit 1
}
puts "STRINGS-EXTRACT-DONE"
quit -noprompt}]
    close $fh
    set log [file join $dir magic.out]
    set failed [catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null > $log 2>@1} err]
    set text [expr {[file exists $log] ? [slurp $log] : ""}]
    if {$failed || ![string match *STRINGS-EXTRACT-DONE* $text] || ![file isfile $out]} {
        set why [lsearch -all -inline -regexp [split $text \n] {STRINGS-EXTRACT-ERROR|[Ee]rror}]
        if {$why eq ""} { set why [list $err] }
        return -code error "magic failed on $mag (log $log): [join $why {; }]"
    }
    if {![regexp -line "^Cell $unit read from path (\\S+)" $text -> from]} {
        return -code error "magic read no leaf $unit for $mag (log $log)"
    }
    if {[file normalize $from] ne [file normalize $leaf_dir]} {
        return -code error "magic read leaf $unit from $from, not from $leaf_dir"
    }
    return $out
}

# Returns {mismatch lines, instances, inner nets matched} for CELL (leaf UNIT, instances
# called WORD, unchecked leaves OTHERS) of CHIP under ROOT.
proc strings::check_cell {root chip cell unit word others} {
    set dir [file join $root build $chip]
    set sch_path [file join $dir $cell.spice]
    set leaf_path [file join $root leaf $unit.spice]
    set sch_sub [subckt [parse [slurp $sch_path] $sch_path] $cell $sch_path]
    set ports [dict get [subckt [parse [slurp $leaf_path] $leaf_path] $unit $leaf_path] ports]
    set sch [unit_pins $sch_sub $unit $ports {} 0 $sch_path]
    set lay_path [extract [file join $dir mag $cell.mag] $cell $unit [file join $root leaf] \
        [file join $dir res_strings $cell]]
    set lay_subs [parse [slurp $lay_path] $lay_path]
    set lay_sub [subckt $lay_subs $cell $lay_path]
    set lports [dict get [subckt $lay_subs $unit $lay_path] ports]
    if {[lsort $lports] ne [lsort $ports]} {
        return -code error "leaf $unit has ports {$ports} in $leaf_path, {$lports} as extracted"
    }
    set lay [unit_pins $lay_sub $unit $lports $others 1 $lay_path]
    return [compare $sch $lay [dict get $sch_sub ports] [dict get $lay_sub ports] $word]
}

# Runs the check on both cells of CHIP under ROOT, prints the verdict; returns the exit code.
proc strings::main {root chip} {
    variable cells
    if {![regexp {^[a-z][a-z0-9_]*$} $chip]} {
        puts "STRINGS FAIL $chip: not a plain chip name (a-z, 0-9, _)"
        return 1
    }
    set bad {}
    set counts {}
    foreach {cell unit word others} $cells {
        if {[catch {check_cell $root $chip $cell $unit $word $others} r]} {
            puts "STRINGS FAIL $chip: $cell: $r"
            return 1
        }
        lassign $r lines n inner
        foreach line $lines { puts "$cell: $line" }
        puts "$cell: $n ${word}s, $inner inner nets match, mismatches: [llength $lines]"
        if {[llength $lines]} { lappend bad "[llength $lines] in $cell" }
        lappend counts $n $inner
    }
    if {[llength $bad]} {
        puts "STRINGS FAIL $chip: mismatches: [join $bad {, }]"
        return 1
    }
    lassign $counts nf mf nu mu
    puts "STRINGS PASS $chip: $nf fingers, $mf inner nets match; $nu PNP units, $mu inner nets match"
    return 0
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] != 1} {
        puts "STRINGS FAIL: usage: tclsh checks/res_strings.tcl CHIP"
        exit 1
    }
    exit [strings::main [file dirname [file dirname [file normalize [info script]]]] [lindex $argv 0]]
}
