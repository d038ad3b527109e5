# Tests of the string-order check (checks/res_strings.tcl): both chips' real resistor
# arrays and PNP groups pass; copies of the schematics with one finger turned round,
# two fingers of different strings swapped, or an A and a B unit of one PNP row
# swapped fail; a missing or garbled layout, a missing, garbled or short schematic, a
# missing Magic or kit fail; the reader and the net mapping on small own texts, mismatches in both orders.
# Run from the repository root after make: tclsh tests/res_strings.test (about 10 s:
# Magic extracts each cell of each case). Copies go to build/strtest_*.

package require tcltest 2.5
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root checks res_strings.tcl]
set check [file join $root checks res_strings.tcl]

namespace eval st {}

# Returns {exit_code last_line mismatch_lines} of `tclsh checks/res_strings.tcl CHIP`;
# ENV is a list of VAR=value for env, or "".
proc st::run {chip {env {}}} {
    set cmd [list [info nameofexecutable] $::check $chip]
    if {[llength $env]} { set cmd [list env {*}$env {*}$cmd] }
    set code [catch {exec {*}$cmd 2>@1} out]
    set lines [lsearch -all -inline -not [split [string trim $out] \n] {child process exited abnormally}]
    set miss [lsearch -all -inline -regexp $lines {^(res_array|pnp_group): (finger|unit|ports)}]
    return [list $code [lindex $lines end] $miss]
}

# Returns the scratch chip build/NAME, emptied, holding chip A's schematics and layouts
# (the .mag files keep their relative paths to leaf/); KEEP_MAG 0 leaves the layouts out.
proc st::copy {name {keep_mag 1}} {
    set dir [file join $::root build $name]
    file delete -force $dir
    file mkdir [file join $dir mag]
    foreach cell {res_array pnp_group} {
        file copy [file join $::root build chip_a $cell.spice] $dir
        if {$keep_mag} { file copy [file join $::root build chip_a mag $cell.mag] [file join $dir mag] }
    }
    return $dir
}

# Rewrites the instance lines named in PINS (a dict instance -> pin nets) of
# build/NAME/CELL.spice; fails if a name is not found once.
proc st::set_pins {name cell pins} {
    set path [file join $::root build $name $cell.spice]
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    dict for {inst nets} $pins {
        set k [lsearch -regexp $lines "^$inst\\s"]
        if {$k < 0} { error "$inst not in $path" }
        set w [regexp -all -inline {\S+} [lindex $lines $k]]
        lset lines $k [join [list $inst {*}$nets [lindex $w end]] " "]
    }
    set fh [open $path w]
    puts -nonewline $fh [join $lines \n]
    close $fh
}

# Returns the pin nets of INSTANCE in chip A's built schematic CELL.
proc st::pins_of {cell inst} {
    set fh [open [file join $::root build chip_a $cell.spice]]
    set text [read $fh]
    close $fh
    if {![regexp -line "^$inst\\s+(.*)\\s+\\S+$" $text -> nets]} { error "$inst not in $cell.spice" }
    return [regexp -all -inline {\S+} $nets]
}

# --- the real arrays -----------------------------------------------------------------

# Chip A: 2 rows x 54 columns = 108 fingers; inner nets 15 (R_1) + 8 x 10 (R_2) = 95.
# Chip B: 3 rows x 45 columns = 135 fingers; inner nets 16 + 10 x 10 = 116.
test strings-1.1 {chip A's resistor array and PNP group pass} -body {
    st::run chip_a
} -result {0 {STRINGS PASS chip_a: 108 fingers, 95 inner nets match; 24 PNP units, 0 inner nets match} {}}

test strings-1.2 {chip B's resistor array and PNP group pass} -body {
    st::run chip_b
} -result {0 {STRINGS PASS chip_b: 135 fingers, 116 inner nets match; 24 PNP units, 0 inner nets match} {}}

# --- copies of chip A's schematics with a planted fault -----------------------------

test strings-2.1 {a schematic with one finger of R_1 turned round (R0 and R1 swapped) fails} -body {
    st::copy strtest_turned
    lassign [st::pins_of res_array xr_r1_c12] r0 r1 sub
    st::set_pins strtest_turned res_array [dict create xr_r1_c12 [list $r1 $r0 $sub]]
    lassign [st::run strtest_turned] code last miss
    list $code $last [lsort -unique [lmap m $miss { lindex $m 2 }]]
} -result {1 {STRINGS FAIL strtest_turned: mismatches: 2 in res_array} xr_r1_c12}

test strings-2.2 {a schematic with a finger of R_1 and one of R_2's first string swapped fails} -body {
    st::copy strtest_strings
    st::set_pins strtest_strings res_array [dict create \
        xr_r1_c12 [st::pins_of res_array xr_r1_c13] xr_r1_c13 [st::pins_of res_array xr_r1_c12]]
    lassign [st::run strtest_strings] code last miss
    list $code [string match {STRINGS FAIL strtest_strings: mismatches: * in res_array} $last] \
        [lsort -unique [lmap m $miss { lindex $m 2 }]]
} -result {1 1 {xr_r1_c12 xr_r1_c13}}

test strings-2.3 {a PNP group schematic with an A and a B unit of row 1 swapped fails} -body {
    st::copy strtest_units
    st::set_pins strtest_units pnp_group [dict create \
        xq_r1_c1 [st::pins_of pnp_group xq_r1_c2] xq_r1_c2 [st::pins_of pnp_group xq_r1_c1]]
    lassign [st::run strtest_units] code last miss
    list $code $last [lsort -unique [lmap m $miss { lindex $m 2 }]]
} -result {1 {STRINGS FAIL strtest_units: mismatches: 4 in pnp_group} {xq_r1_c1 xq_r1_c2}}

test strings-2.4 {a schematic without one finger fails: the finger is only in the layout} -body {
    set dir [st::copy strtest_short]
    set path [file join $dir res_array.spice]
    set fh [open $path]; set text [read $fh]; close $fh
    set fh [open $path w]; puts -nonewline $fh [regsub -line {^xr_r0_c22\s.*\n} $text {}]; close $fh
    st::run strtest_short
} -match glob -result {1 {STRINGS FAIL strtest_short: mismatches: * in res_array} {{res_array: finger xr_r0_c22: only in the layout}*}}

test strings-2.5 {a missing layout fails, naming it} -body {
    st::copy strtest_nolayout 0
    st::run strtest_nolayout
} -match glob -result {1 {STRINGS FAIL strtest_nolayout: res_array: */build/strtest_nolayout/mag/res_array.mag not found} {}}

test strings-2.5a {a garbled layout fails: Magic extracts nothing from it} -body {
    set dir [st::copy strtest_badmag]
    set fh [open [file join $dir mag res_array.mag] w]
    puts $fh "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 zz"
    close $fh
    st::run strtest_badmag
} -match glob -result {1 {STRINGS FAIL strtest_badmag: res_array: magic failed on */build/strtest_badmag/mag/res_array.mag *} {}}

test strings-2.6 {a garbled schematic (a line that is no SPICE) fails, naming the line} -body {
    set dir [st::copy strtest_garbled]
    set path [file join $dir res_array.spice]
    set fh [open $path]; set text [read $fh]; close $fh
    set fh [open $path w]; puts -nonewline $fh [regsub -line {^xr_r0_c22\s.*$} $text {xr_r0_c22 = r1_n12}]; close $fh
    st::run strtest_garbled
} -match glob -result {1 {STRINGS FAIL strtest_garbled: res_array: */res_array.spice line *: not a line this check reads: xr_r0_c22 = r1_n12} {}}

test strings-2.7 {a missing schematic fails, naming it} -body {
    set dir [st::copy strtest_nosch]
    file delete [file join $dir res_array.spice]
    st::run strtest_nosch
} -match glob -result {1 {STRINGS FAIL strtest_nosch: res_array: */build/strtest_nosch/res_array.spice not found} {}}

test strings-2.8 {without Magic on PATH the check fails} -body {
    st::run chip_a [list PATH=[file join $root build strtest_nopath]]
} -result {1 {STRINGS FAIL chip_a: res_array: magic not found on PATH} {}}

test strings-2.9 {without PDK_ROOT the check fails} -body {
    st::run chip_a [list -u PDK_ROOT]
} -result {1 {STRINGS FAIL chip_a: res_array: PDK_ROOT is not set} {}}

test strings-2.10 {a chip name that is not a plain name fails} -body {
    st::run ../chip_a
} -result {1 {STRINGS FAIL ../chip_a: not a plain chip name (a-z, 0-9, _)} {}}

# --- the reader and the net mapping on small own texts --------------------------------

set sch_text "* two fingers in series\n.subckt arr X1 VSS\nxa X1 n1 VSS res_finger\nxb n1 VSS VSS res_finger\n.ends arr\n"
set ports {R0 R1 SUB}

# Returns the mismatch lines of schematic SCH against layout LAY (texts; the layout's
# instance names carry ext2spice's X).
proc st::diff {sch lay} {
    set s [strings::subckt [strings::parse $sch sch] arr sch]
    set l [strings::subckt [strings::parse $lay lay] arr lay]
    set r [strings::compare [strings::unit_pins $s res_finger $::ports {} 0 sch] \
        [strings::unit_pins $l res_finger $::ports {} 1 lay] [dict get $s ports] [dict get $l ports] finger]
    return $r
}

test strings-3.1 {a layout equal but for inner net names matches: 2 fingers, 1 inner net} -body {
    st::diff $sch_text ".subckt arr X1 VSS\nXxb xa/R1 VSS VSS res_finger\nXxa X1\n+ xa/R1 VSS res_finger l=35.16\n.ends\n.end\n"
} -result {{} 2 1}

test strings-3.2 {an inner net split in two in the layout fails} -body {
    lindex [st::diff $sch_text ".subckt arr X1 VSS\nXxa X1 m1 VSS res_finger\nXxb m2 VSS VSS res_finger\n.ends\n"] 0
} -result {{finger xb pin R0: schematic n1, layout m2: n1 already stands for layout net m1}}

test strings-3.3 {two inner nets joined in the layout fail, the other way round} -body {
    set sch ".subckt arr X1 VSS\nxa X1 n1 VSS res_finger\nxb n2 VSS VSS res_finger\n.ends\n"
    lindex [st::diff $sch ".subckt arr X1 VSS\nXxa X1 m1 VSS res_finger\nXxb m1 VSS VSS res_finger\n.ends\n"] 0
} -result {{finger xb pin R0: schematic n2, layout m1: m1 already stands for schematic net n1}}

test strings-3.4 {a port net under another name fails} -body {
    lindex [st::diff $sch_text ".subckt arr X1 VSS\nXxa X1 m1 VSS res_finger\nXxb m1 a_1# VSS res_finger\n.ends\n"] 0
} -result {{finger xb pin R1: schematic VSS, layout a_1#: a port net must keep its name}}

test strings-3.5 {different port lists fail} -body {
    lindex [st::diff $sch_text ".subckt arr X1 X2 VSS\nXxa X1 m1 VSS res_finger\nXxb m1 VSS VSS res_finger\n.ends\n"] 0
} -result {{ports: schematic {X1 VSS}, layout {X1 X2 VSS}}}

test strings-3.6 {a finger only in the layout and one only in the schematic fail} -body {
    lindex [st::diff $sch_text ".subckt arr X1 VSS\nXxa X1 n1 VSS res_finger\nXxc n1 VSS VSS res_finger\n.ends\n"] 0
} -result {{finger xb: only in the schematic} {finger xc: only in the layout}}

test strings-3.7 {a subcircuit without .ends is refused} -body {
    strings::parse ".subckt arr X1 VSS\nxa X1 n1 VSS res_finger\n" sch
} -returnCodes error -result {sch: .subckt arr has no .ends}

test strings-3.8 {a device line that is not an X line is refused} -body {
    strings::parse ".subckt arr X1 VSS\nR1 X1 VSS 1k\n.ends\n" lay
} -returnCodes error -result {lay line 2: not a line this check reads: R1 X1 VSS 1k}

test strings-3.9 {an instance with a pin too few is refused} -body {
    strings::unit_pins [strings::subckt [strings::parse ".subckt arr X1 VSS\nxa X1 n1 res_finger\n.ends\n" sch] arr sch] \
        res_finger $ports {} 0 sch
} -returnCodes error -result {sch: instance xa has 2 pins, res_finger has 3 (R0 R1 SUB)}

test strings-3.10 {an instance of another cell is refused unless it is named as unchecked} -body {
    set s [strings::subckt [strings::parse ".subckt arr X1 VSS\nXgr VSS guard_ring\n.ends\n" lay] arr lay]
    list [catch {strings::unit_pins $s res_finger $ports {} 1 lay} msg] $msg \
        [strings::unit_pins $s res_finger $ports guard_ring 1 lay]
} -result {1 {lay: instance gr is a guard_ring, not a res_finger} {}}

test strings-3.11 {a text without the cell is refused, naming the source} -body {
    strings::subckt [strings::parse "* nothing\n" sch] arr sch
} -returnCodes error -result {sch has no .subckt arr}

tcltest::cleanupTests
