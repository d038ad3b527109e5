# Oratrim gm/ID stage: the kit transistors' gm/ID tables and their lookup.
# `bin/oratrim gmid DEVICE_CORNER` (driven by `make gmid`) writes the include
# build/gmid/DEVICE_CORNER/point.inc, runs gmid/sweep.sp there in ngspice and
# writes the committed table gmid/DEVICE_CORNER.csv. oratrim::gmid::load reads
# all tables once into a dict; oratrim::gmid::lookup interpolates in it.
# Units: um, V, A/um, 1/V, C; each proc says which.

namespace eval oratrim::gmid {}
namespace eval oratrim::cli {}

# Returns the devices that have tables: kit names without the sky130_fd_pr__ prefix.
proc oratrim::gmid::devices {} {
    return {nfet_01v8 pfet_01v8 pfet_01v8_lvt}
}

# Returns the corner points as a dict: corner -> {temp_C vdd_V}. tt, ss and ff are the design
# review's three points (DR-3); sf and fs, the skewed corners sf_cold and fs_hot, are for the
# op-amp sizing (oratrim::opamp), so that each corner is computed from its own models.
proc oratrim::gmid::corners {} {
    return {tt {27 1.8} ss {-40 1.62} ff {125 1.98} sf {-40 1.62} fs {125 1.98}}
}

# Returns the lengths in um that gmid/sweep.sp sweeps (its instances xl500 to xl20000).
proc oratrim::gmid::lengths_um {} {
    return {0.5 1 2 4 8 20}
}

# Returns the |VGS| sweep as {start step} in V; it ends at the corner's VDD.
proc oratrim::gmid::vgs_sweep_V {} {
    return {0.2 0.01}
}

# Returns the column names of a table, in their order.
proc oratrim::gmid::columns {} {
    return {l_um vgs gm_id id_w gm_gds vdsat vth}
}

# Returns the channel width in um of every swept device (w_um of gmid/sweep.sp).
proc oratrim::gmid::width_um {} {
    return 4
}

# Returns the polarity of a device: 1 for an NMOS, -1 for a PMOS.
proc oratrim::gmid::polarity {device} {
    return [expr {[string match nfet_* $device] ? 1 : -1}]
}

# Returns the path of the table of device at corner under root.
proc oratrim::gmid::table_file {root device corner} {
    return [file join $root gmid ${device}_$corner.csv]
}

# Returns {device corner} of a table name DEVICE_CORNER; a name with no table is an error.
proc oratrim::gmid::split_name {name} {
    if {![regexp {^(.+)_([a-z]+)$} $name -> device corner]
        || $device ni [devices] || ![dict exists [corners] $corner]} {
        error "no gm/ID table \"$name\": tables are DEVICE_CORNER with DEVICE one of\
            [join [devices] {, }] and CORNER one of [join [dict keys [corners]] {, }]"
    }
    return [list $device $corner]
}

# --- making a table: the point include, the ngspice run, the data, the file --------

# Returns the text of the include point.inc of device at corner (kit root pdk_root).
proc oratrim::gmid::point_text {device corner pdk_root} {
    lassign [dict get [corners] $corner] temp vdd
    set lib [file join $pdk_root sky130A libs.tech combined sky130.lib.spice]
    return [join [list \
        "* gm/ID sweep point ${device}_$corner: written by `bin/oratrim gmid ${device}_$corner` (oratrim::gmid)" \
        ".lib $lib $corner" \
        ".temp $temp" \
        ".csparam vdd_V = $vdd" \
        ".csparam polarity = [polarity $device]" \
        ".subckt dut drain gate source bulk l_um=1" \
        "xm1 drain gate source bulk sky130_fd_pr__$device l={l_um} w={w_um}" \
        ".ends dut" \
        ".control" \
        "set device = $device" \
        ".endc" ""] \n]
}

# Returns the number of |VGS| rows per L at a supply of vdd V.
proc oratrim::gmid::rows_per_length {vdd} {
    lassign [vgs_sweep_V] start step
    return [expr {int(round(($vdd - $start) / $step)) + 1}]
}

# Returns the rows {l_um vgs gm_id id_w gm_gds vdsat vth} of the deck's sweep.dat text,
# checked against the grid (L order, |VGS| steps) of device at corner; garbled data is an error.
proc oratrim::gmid::parse_data {text device corner} {
    set vdd [lindex [dict get [corners] $corner] 1]
    set pol [polarity $device]
    set per [rows_per_length $vdd]
    lassign [vgs_sweep_V] start step
    set rows {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 8} {
            error "data line $n has [llength $fields] fields, not 8 (sweep [columns]): \"$line\""
        }
        foreach f $fields {
            if {![oratrim::spec::is_number $f]} { error "data line $n: \"$f\" is not a number" }
        }
        set k [llength $rows]
        set want_l [lindex [lengths_um] [expr {$k / $per}]]
        set want_vgs [expr {$start + $step * ($k % $per)}]
        lassign $fields sweep l vgs
        if {$want_l eq "" || abs($l - $want_l) > 1e-9 || abs($vgs - $want_vgs) > 1e-6
            || abs($sweep - $pol * $vgs) > 1e-6} {
            error "data line $n: L = $l um, |VGS| = $vgs V (sweep $sweep) is off the grid\
                (row $k wants L = $want_l um, |VGS| = [format %.3f $want_vgs] V)"
        }
        foreach f [lrange $fields 3 end] c [lrange [columns] 2 end] {
            if {!($f > 0)} { error "data line $n: $c = $f is not above 0" }
        }
        lappend rows [lmap f [lrange $fields 1 end] { expr {double($f)} }]
    }
    set want [expr {$per * [llength [lengths_um]]}]
    if {[llength $rows] != $want} {
        error "the deck's data has [llength $rows] rows, not $want ([llength [lengths_um]] lengths x $per |VGS| steps)"
    }
    return $rows
}

# Returns the comment lines of the table of device at corner (ngspice version given).
proc oratrim::gmid::comments {device corner version} {
    lassign [dict get [corners] $corner] temp vdd
    return [list \
        "Generated file, do not edit: written by `bin/oratrim gmid ${device}_$corner` (oratrim::gmid, `make gmid`)\
            with gmid/sweep.sp in ngspice-$version, one thread." \
        [format "device sky130_fd_pr__%s, corner %s, temperature %s C, VDD %s V, |VDS| %s V, VSB 0 V, W %s um, L %s um" \
            $device $corner $temp $vdd [expr {$vdd / 2.0}] [width_um] [join [lengths_um] " "]] \
        "models: \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section $corner" \
        [format "rows: |VGS| from %s V to VDD in %g mV steps at each L; PMOS values are magnitudes (|VGS|, |VDS|, |ID|)" \
            [lindex [vgs_sweep_V] 0] [expr {1e3 * [lindex [vgs_sweep_V] 1]}]] \
        "columns: l_um (um); vgs = |VGS| (V); gm_id = gm/|ID| (1/V); id_w = |ID|/W (A/um); gm_gds = gm/gds;\
            vdsat, vth (V, magnitudes); from the operating point @m...\[gm\], \[id\], \[gds\], \[vdsat\], \[vth\]"]
}

# Returns the text of a table: comment lines, the header, one line per row.
proc oratrim::gmid::table_text {rows comments} {
    set lines {}
    foreach c $comments { lappend lines "# $c" }
    lappend lines [join [columns] ,]
    foreach row $rows {
        lassign $row l vgs gm_id id_w gm_gds vdsat vth
        lappend lines [format "%g,%.4g,%.7g,%.7g,%.7g,%.7g,%.7g" $l $vgs $gm_id $id_w $gm_gds $vdsat $vth]
    }
    return "[join $lines \n]\n"
}

# Returns the executable of ngspice command cmd (oratrim::spec::require_tool).
proc oratrim::gmid::require_tool {cmd} {
    return [oratrim::spec::require_tool ngspice $cmd "the gm/ID sweep"]
}

# Returns the kit root from $PDK_ROOT (oratrim::spec::kit_root).
proc oratrim::gmid::pdk_root {} {
    return [oratrim::spec::kit_root "the gm/ID sweep needs the kit's model library"]
}

# Returns the version that `ngspice -v` prints (e.g. 45); no version line is an error.
proc oratrim::gmid::ngspice_version {ngspice} {
    if {[catch {exec $ngspice -v 2>@1} out] || ![regexp {ngspice-(\S+)} $out -> version]} {
        error "$ngspice -v printed no version: [string range $out 0 200]"
    }
    return $version
}

# Returns the rows that ngspice gives for the deck in dir (device at corner); any failure is an error.
proc oratrim::gmid::simulate {ngspice dir device corner} {
    set log [file join $dir ngspice.log]
    set was [pwd]
    cd $dir
    set failed [catch {exec $ngspice -n -b sweep.sp >& ngspice.log} msg]
    cd $was
    if {$failed} { error "ngspice failed on [file join $dir sweep.sp] ($msg); see $log" }
    set fh [open $log]
    set text [::read $fh]
    close $fh
    if {[regexp -nocase -line {^.*\merror\M.*$} $text line]} { error "ngspice: \"$line\" in $log" }
    set vdd [lindex [dict get [corners] $corner] 1]
    set want [expr {[rows_per_length $vdd] * [llength [lengths_um]]}]
    foreach {name value} [list device $device lengths [llength [lengths_um]] rows $want] {
        if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> got] || $got ne $value} {
            error "ngspice did not report \"$name = $value\" in $log: its output can't be read"
        }
    }
    set dat [file join $dir sweep.dat]
    if {![file isfile $dat]} { error "ngspice wrote no $dat" }
    set fh [open $dat]
    set data [::read $fh]
    close $fh
    if {[catch {parse_data $data $device $corner} rows]} { error "$dat: $rows" }
    return $rows
}

# Returns path after writing text to it through a temp file in the same folder, a read-back and a rename.
proc oratrim::gmid::write_atomic {path text} {
    return [oratrim::spec::write_checked $path $text oratrim::gmid::read .gmid_tmp]
}

# Returns the path of the table DEVICE_CORNER after sweeping and writing it; on any failure
# it writes no table. ngspice names the simulator's command.
proc oratrim::gmid::run {root name {ngspice ngspice}} {
    lassign [split_name $name] device corner
    set ngspice [require_tool $ngspice]
    set pdk [pdk_root]
    set deck [file join $root gmid sweep.sp]
    if {![file isfile $deck]} { error "$deck: no such sweep deck" }
    set version [ngspice_version $ngspice]
    set dir [file join $root build gmid $name]
    file mkdir $dir
    foreach f {sweep.sp point.inc sweep.dat ngspice.log} { file delete -force [file join $dir $f] }
    file copy $deck [file join $dir sweep.sp]
    set fh [open [file join $dir point.inc] w]
    puts -nonewline $fh [point_text $device $corner $pdk]
    close $fh
    set rows [simulate $ngspice $dir $device $corner]
    set text [table_text $rows [comments $device $corner $version]]
    return [write_atomic [table_file $root $device $corner] $text]
}

# Returns nothing; writes gmid/DEVICE_CORNER.csv and prints its size, or fails writing nothing.
proc oratrim::cli::gmid {root args} {
    if {[llength $args] != 1} {
        error "usage: oratrim gmid DEVICE_CORNER (e.g. nfet_01v8_tt; `make gmid` writes all fifteen)"
    }
    set path [oratrim::gmid::run $root [lindex $args 0]]
    set table [oratrim::gmid::read $path]
    set n [tcl::mathop::+ {*}[lmap c [dict get $table curves] { llength [dict get $c vgs] }]]
    puts "wrote gmid/[file tail $path]: [llength [dict get $table l_um]] lengths, $n rows"
}

# --- reading the tables ----------------------------------------------------------------

# Returns the unit of a column as printed in messages.
proc oratrim::gmid::unit {column} {
    return [dict get {l_um um vgs V gm_id 1/V id_w A/um gm_gds "" vdsat V vth V} $column]
}

# Returns {device corner temp_C vdd_V} of a table's device comment line, or {} if it is not one.
proc oratrim::gmid::device_line {line} {
    if {[regexp {^#\s*device sky130_fd_pr__(\S+), corner (\S+), temperature (\S+) C, VDD (\S+) V,} \
            $line -> device corner temp vdd]} {
        return [list $device $corner $temp $vdd]
    }
    return {}
}

# Returns one data line's seven numbers; a garbled line (fields, a non-number, a value not
# above 0) is an error naming the file, the line and the column.
proc oratrim::gmid::parse_row {path n fields} {
    if {[llength $fields] != [llength [columns]]} {
        error "$path line $n: [llength $fields] fields, not [llength [columns]] ([join [columns] ,])"
    }
    foreach f $fields c [columns] {
        if {![oratrim::spec::is_number $f]} { error "$path line $n: $c \"$f\" is not a number" }
        if {!($f > 0)} { error "$path line $n: $c = $f is not above 0 (every column is a magnitude)" }
    }
    return [lmap f $fields { expr {double($f)} }]
}

# Returns the header fields if they are the table's columns in order; otherwise an error naming the line.
proc oratrim::gmid::check_header {path n fields} {
    foreach c [columns] {
        if {$c ni $fields} { error "$path line $n: the header lacks column $c (want [join [columns] ,])" }
    }
    if {$fields ne [columns]} { error "$path line $n: header \"[join $fields ,]\" is not \"[join [columns] ,]\"" }
    return $fields
}

# Returns {l_um-list curves}: rows {n row} grouped by L (ascending, each L's rows together, at least
# two, |VGS| rising); curves holds per L a dict column -> list. A broken axis is an error naming the line.
proc oratrim::gmid::group_rows {path rows} {
    set ls {}
    set curves {}
    foreach item $rows {
        lassign $item n row
        set l [lindex $row 0]
        if {$ls eq "" || $l != [lindex $ls end]} {
            if {$ls ne "" && $l < [lindex $ls end]} {
                error "$path line $n: L = $l um after L = [lindex $ls end] um: the L axis is not ascending"
            }
            lappend ls $l
            lappend curves [dict create]
        } elseif {[lindex $row 1] <= [lindex [dict get [lindex $curves end] vgs] end]} {
            error "$path line $n: |VGS| = [lindex $row 1] V does not rise from the line before: the VGS axis is not monotonic"
        }
        set c [lindex $curves end]
        foreach name [lrange [columns] 1 end] v [lrange $row 1 end] { dict lappend c $name $v }
        lset curves end $c
    }
    foreach l $ls c $curves {
        if {[llength [dict get $c vgs]] < 2} { error "$path: L = $l um has one row; at least two are needed" }
    }
    return [list $ls $curves]
}

# Returns the table in a file as a dict: file, device, corner, temp_C, vdd_V, l_um (list, um),
# curves (per L a dict column -> list). A missing file, a garbled line or header, a missing
# device line or a broken L or VGS axis is an error naming it.
proc oratrim::gmid::read {path} {
    if {![file isfile $path]} { error "$path: no such gm/ID table (`make gmid` writes it)" }
    if {[catch {open $path r} fh]} { error "$path: cannot read: $fh" }
    set lines [split [::read $fh] \n]
    close $fh
    set point {}
    set header {}
    set rows {}
    set n 0
    foreach line $lines {
        incr n
        if {[string index $line 0] eq "#"} {
            if {$point eq ""} { set point [device_line $line] }
            continue
        }
        if {[string trim $line] eq ""} continue
        set fields [lmap f [split $line ,] { string trim $f }]
        if {$header eq ""} {
            set header [check_header $path $n $fields]
        } else {
            lappend rows [list $n [parse_row $path $n $fields]]
        }
    }
    if {$point eq ""} { error "$path: no device line (# device sky130_fd_pr__NAME, corner C, temperature T C, VDD V V, ...)" }
    if {$header eq ""} { error "$path: no header line ([join [columns] ,])" }
    if {$rows eq ""} { error "$path: no data rows" }
    lassign [group_rows $path $rows] ls curves
    lassign $point device corner temp vdd
    return [dict create file $path device $device corner $corner temp_C $temp vdd_V $vdd l_um $ls curves $curves]
}

# Returns a dict {device corner} -> table of every table under root (gmid/DEVICE_CORNER.csv);
# a missing or garbled table, or one whose device line names another device or corner, is an error.
proc oratrim::gmid::load {root} {
    set tables [dict create]
    foreach device [devices] {
        foreach corner [dict keys [corners]] {
            set t [read [table_file $root $device $corner]]
            if {[dict get $t device] ne $device || [dict get $t corner] ne $corner} {
                error "[dict get $t file]: its device line names [dict get $t device] at [dict get $t corner],\
                    not $device at $corner"
            }
            lassign [dict get [corners] $corner] temp vdd
            if {[dict get $t temp_C] != $temp || [dict get $t vdd_V] != $vdd} {
                error "[dict get $t file]: its device line gives [dict get $t temp_C] C, [dict get $t vdd_V] V,\
                    not the $corner point $temp C, $vdd V"
            }
            dict set tables [list $device $corner] $t
        }
    }
    return $tables
}

# --- the lookup ------------------------------------------------------------------------

# Returns the table of device at corner; a pair with no table is an error naming the ones there are.
proc oratrim::gmid::table_of {tables device corner} {
    if {![dict exists $tables [list $device $corner]]} {
        set ds [lsort -unique [lmap k [dict keys $tables] { lindex $k 0 }]]
        set cs [lsort -unique [lmap k [dict keys $tables] { lindex $k 1 }]]
        error "no gm/ID table for device \"$device\" at corner \"$corner\": devices [join $ds {, }]; corners [join $cs {, }]"
    }
    return [dict get $tables [list $device $corner]]
}

# Returns column if it can be an X or a Y of a lookup; otherwise an error naming the columns.
proc oratrim::gmid::check_column {column what} {
    set allowed [lrange [columns] 1 end]
    if {$column ni $allowed} { error "unknown $what column \"$column\": one of [join $allowed {, }]" }
    return $column
}

# Returns the index of the last peak of a list: the first row of the tail that falls to its end.
proc oratrim::gmid::falling_tail_start {values} {
    set i [expr {[llength $values] - 1}]
    while {$i > 0 && [lindex $values [expr {$i - 1}]] > [lindex $values $i]} { incr i -1 }
    return $i
}

# Returns {k0 k1 w}: the indices of the table's L values around l_um and the weight of k1 (0 to 1);
# an L outside the table's L values is an error naming the range.
proc oratrim::gmid::bracket_l {table l_um} {
    set ls [dict get $table l_um]
    set what "[dict get $table device] [dict get $table corner]"
    if {![oratrim::spec::is_number $l_um] || $l_um < [lindex $ls 0] || $l_um > [lindex $ls end]} {
        error "L = $l_um um is outside the table $what: [lindex $ls 0] to [lindex $ls end] um"
    }
    set k [lsearch -exact -real $ls $l_um]
    if {$k >= 0} { return [list $k $k 0.0] }
    set k 0
    while {$l_um > [lindex $ls [expr {$k + 1}]]} { incr k }
    set l0 [lindex $ls $k]
    set l1 [lindex $ls [expr {$k + 1}]]
    return [list $k [expr {$k + 1}] [expr {($l_um - $l0) / double($l1 - $l0)}]]
}

# Returns the index of the first row that a lookup in x_name uses in curve c: for X = gm_id the
# last gm/ID peak (the rows above it, up to VDD, are where gm/ID falls); for any other X row 0.
proc oratrim::gmid::first_used_row {c x_name} {
    return [expr {$x_name eq "gm_id" ? [falling_tail_start [dict get $c gm_id]] : 0}]
}

# Returns 1 if xs rises, -1 if it falls, strictly; otherwise an error naming where it turns.
proc oratrim::gmid::direction {xs vgs what} {
    set dir [expr {[llength $xs] > 1 && [lindex $xs 1] < [lindex $xs 0] ? -1 : 1}]
    for {set i 1} {$i < [llength $xs]} {incr i} {
        if {$dir * ([lindex $xs $i] - [lindex $xs [expr {$i - 1}]]) <= 0} {
            error "$what (it turns at |VGS| = [lindex $vgs $i] V): it can't be the X of a lookup"
        }
    }
    return $dir
}

# Returns y at x, linear between the two rows of xs (strictly monotonic, direction dir) around x;
# x must lie within xs.
proc oratrim::gmid::interpolate {xs ys dir x} {
    set i 0
    while {$i < [llength $xs] - 1 && $dir * ($x - [lindex $xs [expr {$i + 1}]]) > 0} { incr i }
    if {$x == [lindex $xs $i] || $i == [llength $xs] - 1} { return [lindex $ys $i] }
    set j [expr {$i + 1}]
    if {$x == [lindex $xs $j]} { return [lindex $ys $j] }
    lassign [list [lindex $xs $i] [lindex $xs $j] [lindex $ys $i] [lindex $ys $j]] x0 x1 y0 y1
    return [expr {$y0 + ($x - $x0) / ($x1 - $x0) * ($y1 - $y0)}]
}

# Returns y_name at x_name = x_value along the k-th L's rows (those of first_used_row up to VDD),
# linear between rows. X not monotonic over those rows, or outside what they cover, is an error.
proc oratrim::gmid::along_vgs {table k x_name x_value y_name} {
    set c [lindex [dict get $table curves] $k]
    set p [first_used_row $c $x_name]
    set vgs [lrange [dict get $c vgs] $p end]
    set xs [lrange [dict get $c $x_name] $p end]
    set ys [lrange [dict get $c $y_name] $p end]
    set where "L = [lindex [dict get $table l_um] $k] um of [dict get $table device] [dict get $table corner]"
    if {$x_name eq "gm_id"} {
        set from "its rows from the last gm/ID peak at |VGS| = [lindex $vgs 0] V up to VDD, where gm/ID falls"
    } else {
        set from "its rows, |VGS| = [lindex $vgs 0] V to VDD"
    }
    set dir [direction $xs $vgs "$x_name is not monotonic over $from at $where"]
    set lo [tcl::mathfunc::min [lindex $xs 0] [lindex $xs end]]
    set hi [tcl::mathfunc::max [lindex $xs 0] [lindex $xs end]]
    if {$x_value < $lo || $x_value > $hi} {
        error "$x_name = $x_value [unit $x_name] is outside what $where covers: $lo to $hi [unit $x_name] ($from)"
    }
    return [interpolate $xs $ys $dir $x_value]
}

# Returns y_name (in its column's unit) of device at corner and L = l_um um where x_name equals
# x_value: linear in X between rows (for X = gm_id those above the last gm/ID peak), then linear
# in L between the table's L values.
proc oratrim::gmid::lookup {tables device corner l_um x_name x_value y_name} {
    set table [table_of $tables $device $corner]
    check_column $x_name X
    check_column $y_name Y
    if {![oratrim::spec::is_number $x_value]} { error "$x_name = \"$x_value\" is not a number" }
    lassign [bracket_l $table $l_um] k0 k1 w
    set y0 [along_vgs $table $k0 $x_name $x_value $y_name]
    if {$k1 == $k0} { return $y0 }
    set y1 [along_vgs $table $k1 $x_name $x_value $y_name]
    return [expr {$y0 + $w * ($y1 - $y0)}]
}
