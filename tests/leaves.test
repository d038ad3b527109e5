# Stand-in for signoff's LVS of the guard-ring leaves, which its analog kind
# refuses for a cell with no device (a 'tool:' row in signoff/pending): Magic
# extracts each ring leaf, and the netlist must hold no device and one port, VSS.
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]

namespace eval leafcheck {}

# Returns the SPICE netlist text that Magic extracts from one leaf's .mag.
proc leafcheck::extract {root cell} {
    set mag [file join $root leaf $cell.mag]
    if {![file readable $mag]} { return -code error "no layout $mag" }
    set tmp [file join $root build tests leafcheck $cell]
    file delete -force $tmp
    file mkdir $tmp
    set script [file join $tmp extract.tcl]
    set fh [open $script w]
    puts $fh "cd $tmp\nload [file rootname $mag]\nselect top cell\nextract all\next2spice lvs\next2spice -o $tmp/$cell.spice\nquit -noprompt"
    close $fh
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec magic -dnull -noconsole -rcfile $rc $script </dev/null >& [file join $tmp magic.out]
    set out [file join $tmp $cell.spice]
    if {![file exists $out]} { return -code error "Magic wrote no netlist for $cell" }
    set fh [open $out]; set t [read $fh]; close $fh
    return $t
}

# Returns {ports devices} of the subcircuit CELL in a netlist text.
proc leafcheck::ports_and_devices {text cell} {
    if {![regexp -line "^\\.subckt $cell (.*)$" $text -> ports]} {
        return -code error "no .subckt $cell in the netlist"
    }
    set devices 0
    foreach line [split $text \n] {
        if {[regexp {^[XxMmQqRrCcDd]} $line]} { incr devices }
    }
    return [list [string trim $ports] $devices]
}

foreach cell {guard_ring guard_ring_corner} {
    test ring-leaf-$cell "$cell extracts to no device and the one port VSS" -body {
        leafcheck::ports_and_devices [leafcheck::extract $root $cell] $cell
    } -result {VSS 0}
}

test reader-device "a netlist with a device is read as such" -body {
    leafcheck::ports_and_devices ".subckt guard_ring VSS\nX0 VSS a b sky130_fd_pr__pnp_05v5_W3p40L3p40\n.ends\n" guard_ring
} -result {VSS 1}

test reader-garbled "a netlist without the subcircuit is an error" -body {
    leafcheck::ports_and_devices "* empty\n" guard_ring
} -returnCodes error -result {no .subckt guard_ring in the netlist}

test missing-leaf "a leaf with no layout is an error" -body {
    leafcheck::extract $root nokit_ring
} -returnCodes error -match glob -result {no layout*}

cleanupTests
