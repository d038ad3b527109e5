# Magic DRC of the probe leaf proto_half_p alone (full rules), as written by
# proto_half_p.tcl. Run from the repository root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc benches/probes/offset_redesign/layout/drc_alone.tcl
# Prints "drc_errors = N" and a line per rule that fails.

cd build/proto
load proto_half_p
select top cell
drc style drc(full)
drc check
drc catchup
puts "drc_errors = [drc list count total]"
foreach {why boxes} [drc listall why] { puts "drc: $why ([llength $boxes] boxes)" }
quit -noprompt
