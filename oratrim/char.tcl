# Oratrim characterisation stage: the PNP pair's excess over V_T ln(1/m_r).
# `bin/oratrim char CHIP` extracts the chip's drawn PNP group with signoff,
# sweeps it in ngspice at tt over a grid of branch currents and temperatures
# (deck template char/pnp_excess.sp) and writes char/CHIP_pnp_excess.csv.
# oratrim::char::read reads such a table back; e0_pct, point_excess_pct and
# slope_excess_pct interpolate it at a branch current, veb_mV gives the absolute
# V_EB of either branch (tables with the columns veb1_mV, veb2_mV). Units: uA, C, mV, %.

namespace eval oratrim::char {
    # The repository root, for the committed tables (char/CHIP_pnp_excess.csv).
    variable here [file dirname [file dirname [file normalize [info script]]]]
}
namespace eval oratrim::cli {}

# Returns the grid of branch-1 currents I_1 of a table, in uA, ascending.
proc oratrim::char::i1_grid_uA {} {
    return {0.10 0.125 0.15 0.175 0.20}
}

# Returns the temperature sweep of a table as {min max step}, in C and K.
proc oratrim::char::temp_sweep {} {
    return {-40 125 5}
}

# Returns the grid of temperatures of a table, in C, ascending.
proc oratrim::char::temp_grid_C {} {
    lassign [temp_sweep] lo hi step
    set out {}
    for {set t $lo} {$t <= $hi} {incr t $step} { lappend out $t }
    return $out
}

# Returns the column names of a table, in their order (a table written before the V_EB
# columns has the first five only; oratrim::char::read takes both).
proc oratrim::char::columns {} {
    return {i1_uA i2_uA temp_C dvbe_mV excess_pct veb1_mV veb2_mV}
}

# Returns the column names of a table without the V_EB columns.
proc oratrim::char::base_columns {} {
    return [lrange [columns] 0 4]
}

# Returns the point excess in % of delta V_EB (mV) over V_T ln(I_2/I_1) at temp_C.
proc oratrim::char::excess_pct {dvbe_mV temp_C inv_mr} {
    set vt_ln_mV [expr {1e3 * [oratrim::equations::vt_V [oratrim::equations::kelvin $temp_C]] * log($inv_mr)}]
    return [expr {100.0 * ($dvbe_mV / $vt_ln_mV - 1.0)}]
}

# Returns the path of CHIP's committed table under root.
proc oratrim::char::table_file {root chip} {
    return [file join $root char ${chip}_pnp_excess.csv]
}

# Returns the table of the chip that a spec dict names, read from this repository's char/.
proc oratrim::char::table_of_spec {spec} {
    variable here
    return [read [table_file $here [dict get $spec chip]]]
}

# Returns the signoff configuration (relative path) of CHIP: chip_X -> signoff/tsense_X.toml.
proc oratrim::char::config_of {chip} {
    if {![regexp {^chip_([a-z0-9]+)$} $chip -> x]} {
        error "chip \"$chip\": no signoff configuration (a chip named chip_X has signoff/tsense_X.toml)"
    }
    return signoff/tsense_$x.toml
}

# Returns the layout path that a signoff configuration gives the cell pnp_group.
proc oratrim::char::layout_of {config_file} {
    set fh [open $config_file]
    set text [::read $fh]
    close $fh
    foreach block [lrange [split [string map {{[[cell]]} \x01} $text] \x01] 1 end] {
        if {[regexp -line {^\s*name\s*=\s*"pnp_group"\s*$} $block]
            && [regexp -line {^\s*layout\s*=\s*"([^"]+)"\s*$} $block -> layout]} {
            return $layout
        }
    }
    error "$config_file: no \[\[cell\]\] pnp_group with a layout"
}

# Returns the text of CHIP's deck: the template with $PDK_ROOT and every @NAME@ filled in.
proc oratrim::char::deck_text {template spec pdk_root} {
    set vbias [expr {[dict get $spec vtop_ratio] * [lindex [dict get $spec vdd_V] 1]}]
    lassign [temp_sweep] lo hi step
    set text [string map [list \
        {$PDK_ROOT} $pdk_root \
        @VBIAS_V@ [format %.6g $vbias] \
        @INV_MR@ [format %.12g [expr {1.0 / [dict get $spec m_r]}]] \
        @I1_GRID_UA@ [i1_grid_uA] \
        @TEMP_MIN_C@ $lo @TEMP_MAX_C@ $hi @TEMP_STEP_K@ $step] $template]
    if {[regexp {@[A-Z0-9_]+@|\$PDK_ROOT} $text left]} {
        error "the deck template leaves $left unfilled"
    }
    return $text
}

# Returns 1 when veb2 - veb1 equals dvbe (all in mV) within 1e-5 mV, else 0.
proc oratrim::char::veb_agrees {dvbe veb1 veb2} {
    return [expr {abs($veb2 - $veb1 - $dvbe) <= 1e-5}]
}

# Returns the rows {i1_uA i2_uA temp_C dvbe_mV veb1_mV veb2_mV} of the deck's data file text,
# grid checked; V_EB not above 0, or not adding up to delta V_EB, is an error naming the line.
proc oratrim::char::parse_data {text inv_mr} {
    set rows {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            error "data line $n has [llength $fields] fields, not 6 (temp i1 i2 dvbe veb1 veb2): \"$line\""
        }
        foreach f $fields {
            if {![oratrim::spec::is_number $f]} { error "data line $n: \"$f\" is not a number" }
        }
        lassign $fields t i1 i2 dvbe veb1 veb2
        if {!($i1 > 0) || abs($i2 / $i1 / $inv_mr - 1) > 1e-9} {
            error "data line $n: I_2 = $i2 uA, I_1 = $i1 uA: I_2/I_1 is not 1/m_r = $inv_mr"
        }
        if {abs($t - round($t)) > 1e-6} { error "data line $n: temperature $t is not on the grid" }
        if {!($veb1 > 0 && $veb2 > 0) || ![veb_agrees $dvbe $veb1 $veb2]} {
            error "data line $n: V_EB1 = $veb1 mV, V_EB2 = $veb2 mV: not both above 0 with V_EB2 - V_EB1 = delta V_EB = $dvbe mV"
        }
        lappend rows [lmap v [list $i1 $i2 $t $dvbe $veb1 $veb2] k {0 1 2 3 4 5} {
            expr {$k == 2 ? round($v) : double($v)}
        }]
    }
    check_grid $rows "the deck's data"
    return $rows
}

# Returns the index of i1_uA in the I_1 grid (within 1e-9 uA), or -1.
proc oratrim::char::grid_index {i1_uA} {
    set k 0
    foreach g [i1_grid_uA] {
        if {abs($i1_uA - $g) <= 1e-9} { return $k }
        incr k
    }
    return -1
}

# Returns rows sorted by I_1 and temperature; an error naming what unless they fill the grid once.
proc oratrim::char::check_grid {rows what} {
    set grid_i1 [i1_grid_uA]
    set grid_t [temp_grid_C]
    set want [expr {[llength $grid_i1] * [llength $grid_t]}]
    set seen [dict create]
    foreach row $rows {
        lassign $row i1 - t
        set k [grid_index $i1]
        if {$k < 0} {
            error "$what: wrong grid: I_1 = $i1 uA is not one of {$grid_i1} uA"
        }
        if {$t ni $grid_t} {
            error "$what: wrong grid: temperature $t C is not one of $grid_t (-40 to 125 C in 5 K steps)"
        }
        if {[dict exists $seen "$k $t"]} { error "$what: wrong grid: I_1 = $i1 uA, $t C comes twice" }
        dict set seen "$k $t" $row
    }
    if {[dict size $seen] != $want} {
        error "$what: wrong grid: [dict size $seen] points, not the $want of I_1 {$grid_i1} uA x temperature -40 to 125 C"
    }
    set out {}
    for {set k 0} {$k < [llength $grid_i1]} {incr k} {
        foreach t $grid_t { lappend out [dict get $seen "$k $t"] }
    }
    return $out
}

# Returns the text of a table: comment lines, the header, one row per point with its excess
# and the two V_EB columns.
proc oratrim::char::table_text {rows inv_mr comments} {
    set lines {}
    foreach c $comments { lappend lines "# $c" }
    lappend lines [join [columns] ,]
    foreach row $rows {
        lassign $row i1 i2 t dvbe veb1 veb2
        lappend lines [format "%.6g,%.6g,%d,%.6f,%.5f,%.6f,%.6f" $i1 $i2 $t $dvbe \
            [excess_pct $dvbe $t $inv_mr] $veb1 $veb2]
    }
    return "[join $lines \n]\n"
}

# Returns the table in a file (dict: file, inv_mr, i1_uA, temp_C, dvbe_mV and excess_pct
# lists per I_1, and veb1_mV, veb2_mV lists when the table has those columns); a missing file,
# a garbled line or column, or a wrong grid is an error naming it.
proc oratrim::char::read {path} {
    if {![file isfile $path]} { error "$path: no such char table (bin/oratrim char CHIP writes it)" }
    if {[catch {open $path r} fh]} { error "$path: cannot read: $fh" }
    set lines [split [::read $fh] \n]
    close $fh
    set rows {}
    set header {}
    set n 0
    foreach line $lines {
        incr n
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set fields [lmap f [split $line ,] { string trim $f }]
        if {$header eq ""} {
            set header [check_header $path $n $fields]
            continue
        }
        lappend rows [parse_row $path $n $fields $header]
    }
    if {$header eq ""} { error "$path: no header line ([join [columns] ,])" }
    set rows [check_grid $rows $path]
    return [table_of_rows $path $rows]
}

# Returns the header fields if they are the table's columns in order, with or without the two
# V_EB columns at the end; otherwise an error naming the line.
proc oratrim::char::check_header {path n fields} {
    foreach c [base_columns] {
        if {$c ni $fields} { error "$path line $n: the header lacks column $c (want [join [columns] ,])" }
    }
    if {$fields ne [columns] && $fields ne [base_columns]} {
        error "$path line $n: header \"[join $fields ,]\" is not \"[join [columns] ,]\"\
            (or its first five columns, a table written before the V_EB columns)"
    }
    return $fields
}

# Returns one data line's numbers {i1 i2 temp dvbe excess ?veb1 veb2?}, as many as the header
# has columns; a garbled line is an error naming it.
proc oratrim::char::parse_row {path n fields {header ""}} {
    if {$header eq ""} { set header [columns] }
    if {[llength $fields] != [llength $header]} {
        error "$path line $n: [llength $fields] fields, not [llength $header] ([join $header ,])"
    }
    foreach f $fields c $header {
        if {![oratrim::spec::is_number $f]} { error "$path line $n: $c \"$f\" is not a number" }
    }
    lassign $fields i1 i2 t dvbe exc veb1 veb2
    if {!($i1 > 0 && $i2 > $i1 && $dvbe > 0)} {
        error "$path line $n: needs 0 < i1_uA < i2_uA and dvbe_mV > 0"
    }
    if {abs($t - round($t)) > 1e-9} { error "$path line $n: temp_C $t is not on the grid" }
    set want [excess_pct $dvbe $t [expr {double($i2) / $i1}]]
    if {abs($exc - $want) > 1e-4} {
        error [format "%s line %d: excess_pct %s does not follow from dvbe_mV %s at %s C (%.5f)" \
            $path $n $exc $dvbe $t $want]
    }
    set row [list [expr {double($i1)}] [expr {double($i2)}] [expr {round($t)}] [expr {double($dvbe)}] [expr {double($exc)}]]
    if {[llength $fields] == 5} { return $row }
    if {!($veb1 > 0 && $veb2 > 0)} { error "$path line $n: needs veb1_mV > 0 and veb2_mV > 0" }
    if {![veb_agrees $dvbe $veb1 $veb2]} {
        error [format "%s line %d: veb2_mV - veb1_mV = %s - %s is not dvbe_mV %s" $path $n $veb2 $veb1 $dvbe]
    }
    return [concat $row [expr {double($veb1)}] [expr {double($veb2)}]]
}

# Returns the table dict of grid-ordered rows; rows whose I_2/I_1 differ are an error naming path.
proc oratrim::char::table_of_rows {path rows} {
    set inv_mr [expr {double([format %.9g [expr {[lindex $rows 0 1] / [lindex $rows 0 0]}]])}]
    set names [lrange {dvbe_mV excess_pct veb1_mV veb2_mV} 0 [expr {[llength [lindex $rows 0]] - 4}]]
    set flat [dict create]
    set nt [llength [temp_grid_C]]
    foreach row $rows {
        lassign $row i1 i2
        if {abs($i2 / $i1 / $inv_mr - 1) > 1e-5} {
            error "$path: I_2/I_1 is [format %.6g [expr {$i2 / $i1}]] on one row and [format %.6g $inv_mr] on the first"
        }
        foreach name $names v [lrange $row 3 end] { dict lappend flat $name $v }
    }
    set table [dict create file $path inv_mr $inv_mr i1_uA [i1_grid_uA] temp_C [temp_grid_C]]
    foreach name $names {
        set values [dict get $flat $name]
        set lists {}
        for {set k 0} {$k < [llength $values]} {incr k $nt} {
            lappend lists [lrange $values $k [expr {$k + $nt - 1}]]
        }
        dict set table $name $lists
    }
    return $table
}

# Returns V_EB in mV of branch 1 or 2 at temp_C (a temperature of the grid), interpolated linearly
# in the table's I_1 axis at i1_uA: branch 1 carries I_1, branch 2 carries I_1 x (I_2/I_1 of the
# table). A table without the V_EB columns, a branch other than 1 or 2, an I_1 outside the grid
# or a temperature off it is an error naming it.
proc oratrim::char::veb_mV {table branch i1_uA temp_C} {
    if {$branch ni {1 2}} { error "branch \"$branch\": the pair has branches 1 and 2" }
    if {![dict exists $table veb${branch}_mV]} {
        error "[dict get $table file]: no veb1_mV, veb2_mV columns (a table from before them: run bin/oratrim char CHIP)"
    }
    set k [lsearch -exact [dict get $table temp_C] $temp_C]
    if {$k < 0} { error "temperature $temp_C C is not on the grid of [dict get $table file]" }
    return [lindex [curve $table veb${branch}_mV $i1_uA] $k]
}

# Returns the list over the table's temperatures of column (dvbe_mV, excess_pct, veb1_mV, veb2_mV) at i1_uA,
# interpolated linearly between the grid's I_1; an I_1 outside the grid is an error naming it.
proc oratrim::char::curve {table column i1_uA} {
    set grid [dict get $table i1_uA]
    set lo [lindex $grid 0]
    set hi [lindex $grid end]
    if {![oratrim::spec::is_number $i1_uA] || $i1_uA < $lo - 1e-12 || $i1_uA > $hi + 1e-12} {
        error "I_1 = $i1_uA uA is outside the grid of [dict get $table file]: $lo to $hi uA"
    }
    set k 0
    while {$k < [llength $grid] - 2 && $i1_uA > [lindex $grid [expr {$k + 1}]]} { incr k }
    set x0 [lindex $grid $k]
    set x1 [lindex $grid [expr {$k + 1}]]
    set w [expr {($i1_uA - $x0) / ($x1 - $x0)}]
    set lists [dict get $table $column]
    return [lmap y0 [lindex $lists $k] y1 [lindex $lists [expr {$k + 1}]] {
        expr {$y0 + $w * ($y1 - $y0)}
    }]
}

# Returns e0 in %: the midrange over temperature of the point excess at i1_uA.
proc oratrim::char::e0_pct {table i1_uA} {
    set e [curve $table excess_pct $i1_uA]
    return [expr {([tcl::mathfunc::max {*}$e] + [tcl::mathfunc::min {*}$e]) / 2.0}]
}

# Returns the point excess in % at i1_uA and temp_C (a temperature of the grid).
proc oratrim::char::point_excess_pct {table i1_uA temp_C} {
    set k [lsearch -exact [dict get $table temp_C] $temp_C]
    if {$k < 0} { error "temperature $temp_C C is not on the grid of [dict get $table file]" }
    return [lindex [curve $table excess_pct $i1_uA] $k]
}

# Returns the excess in % of the least-squares slope of delta V_EB over T at i1_uA
# against (k/q) ln(I_2/I_1) of the table.
proc oratrim::char::slope_excess_pct {table i1_uA} {
    set d [curve $table dvbe_mV $i1_uA]
    set t [dict get $table temp_C]
    set n [llength $t]
    set tm [expr {[tcl::mathop::+ {*}$t] / double($n)}]
    set dm [expr {[tcl::mathop::+ {*}$d] / double($n)}]
    set sxy 0.0
    set sxx 0.0
    foreach x $t y $d {
        set sxy [expr {$sxy + ($x - $tm) * ($y - $dm)}]
        set sxx [expr {$sxx + ($x - $tm) ** 2}]
    }
    set slope_V [expr {1e-3 * $sxy / $sxx}]
    return [expr {100.0 * ($slope_V / ([oratrim::equations::k_over_q] * log([dict get $table inv_mr])) - 1.0)}]
}

# Returns the command names of the tools that a characterisation run uses.
proc oratrim::char::default_tools {} {
    return {signoff signoff ngspice ngspice}
}

# Returns the executable of tool cmd (oratrim::spec::require_tool).
proc oratrim::char::require_tool {name cmd} {
    return [oratrim::spec::require_tool $name $cmd "the characterisation"]
}

# Returns the kit root from $PDK_ROOT (oratrim::spec::kit_root).
proc oratrim::char::pdk_root {} {
    return [oratrim::spec::kit_root "the deck needs the kit's model library"]
}

# Returns the output of a command run in folder dir (redirections may be in args).
proc oratrim::char::exec_in {dir args} {
    set was [pwd]
    cd $dir
    try {
        return [exec {*}$args]
    } finally {
        cd $was
    }
}

# Returns the copy (in dir) of the group that `signoff extract CONFIG pnp_group` writes under root.
proc oratrim::char::extract {root signoff config dir} {
    set out [file join $root build extracted pnp_group.spice]
    set copy [file join $dir pnp_group_extracted.spice]
    set start [clock seconds]
    if {[catch {exec_in $root $signoff extract $config pnp_group 2>@1} msg]} {
        error "signoff extract $config pnp_group failed: [string range $msg end-600 end]"
    }
    if {![file isfile $out]} { error "signoff extract $config pnp_group wrote no $out" }
    if {[file mtime $out] < $start} { error "$out is older than this run: signoff extract did not write it" }
    file copy -force $out $copy
    set fh [open $copy]
    set text [::read $fh]
    close $fh
    if {![regexp -nocase -line {^\.subckt\s+pnp_group\s+E1\s+E2\s+B1\s+B2\s+VSS\s*$} $text]
        || ![regexp -nocase -line {^\.ends} $text]
        || ![regexp -nocase {pnp_05v5_W3p40L3p40} $text]} {
        error "$out: not an extracted pnp_group (.subckt pnp_group E1 E2 B1 B2 VSS with 3.40 um PNPs)"
    }
    return $copy
}

# Returns the rows {i1 i2 temp dvbe} that ngspice gives for the deck in dir; any failure is an error.
proc oratrim::char::simulate {ngspice dir inv_mr} {
    set log [file join $dir ngspice.log]
    if {[catch {exec_in $dir $ngspice -b pnp_excess.sp >& ngspice.log} msg]} {
        error "ngspice failed on [file join $dir pnp_excess.sp] ($msg); see $log"
    }
    set fh [open $log]
    set text [::read $fh]
    close $fh
    if {[regexp -nocase -line {^.*\merror\M.*$} $text line]} { error "ngspice: \"$line\" in $log" }
    set want [llength [i1_grid_uA]]
    if {![regexp -line {^sweeps = (\d+)\s*$} $text -> sweeps] || $sweeps != $want} {
        error "ngspice did not report \"sweeps = $want\" in $log: its output can't be read"
    }
    set dat [file join $dir pnp_excess.dat]
    if {![file isfile $dat]} { error "ngspice wrote no $dat" }
    set fh [open $dat]
    set data [::read $fh]
    close $fh
    if {[catch {parse_data $data $inv_mr} rows]} { error "$dat: $rows" }
    return $rows
}

# Returns the comment lines of CHIP's table: what made it, from which layout.
proc oratrim::char::comments {chip config layout spec} {
    set inv_mr [expr {1.0 / [dict get $spec m_r]}]
    set vbias [expr {[dict get $spec vtop_ratio] * [lindex [dict get $spec vdd_V] 1]}]
    return [list \
        "Generated file, do not edit: written by `bin/oratrim char $chip` (oratrim::char)." \
        "PNP pair of $chip: layout $layout, extracted by `signoff extract $config pnp_group`," \
        "swept by the deck template char/pnp_excess.sp in ngspice, tt, one thread." \
        [format "I_2 = I_1 x %.6g (1/m_r, the uncorrected ratio); both bases on V_bias = %.6g V." $inv_mr $vbias] \
        "excess_pct = dvbe_mV / ((k/q) T ln(i2_uA/i1_uA)) - 1, in %, T = temp_C + 273.15 K." \
        "veb1_mV, veb2_mV: V_EB of each branch, V(E_k) - V_bias, at i1_uA and i2_uA (tt models; no process shift)."]
}

# Returns path after writing text to it through a temp file in the same folder and a rename.
proc oratrim::char::write_atomic {path text} {
    return [oratrim::spec::write_checked $path $text oratrim::char::read .char_tmp]
}

# Returns the path of CHIP's table after extracting, sweeping and writing it; on any failure
# it writes no table. tools overrides the command names of default_tools.
proc oratrim::char::run {root chip {tools {}}} {
    set tools [dict merge [default_tools] $tools]
    set spec [oratrim::spec::load [file join $root chips $chip.tcl]]
    if {[dict get $spec chip] ne $chip} { error "chips/$chip.tcl: key chip is not $chip" }
    set config [config_of $chip]
    if {![file isfile [file join $root $config]]} { error "$config: no such signoff configuration" }
    set layout [layout_of [file join $root $config]]
    set signoff [require_tool signoff [dict get $tools signoff]]
    set ngspice [require_tool ngspice [dict get $tools ngspice]]
    set pdk [pdk_root]
    set template_file [file join $root char pnp_excess.sp]
    if {![file isfile $template_file]} { error "$template_file: no such deck template" }
    set fh [open $template_file]
    set template [::read $fh]
    close $fh
    set dir [file join $root build $chip char]
    file mkdir $dir
    foreach f {pnp_group_extracted.spice pnp_excess.sp pnp_excess.dat ngspice.log} {
        file delete -force [file join $dir $f]
    }
    extract $root $signoff $config $dir
    set fh [open [file join $dir pnp_excess.sp] w]
    puts -nonewline $fh [deck_text $template $spec $pdk]
    close $fh
    set inv_mr [expr {1.0 / [dict get $spec m_r]}]
    set rows [simulate $ngspice $dir $inv_mr]
    set text [table_text $rows $inv_mr [comments $chip $config $layout $spec]]
    return [write_atomic [table_file $root $chip] $text]
}

# Returns nothing; writes char/CHIP_pnp_excess.csv and prints e0 at the grid's I_1, or fails writing nothing.
proc oratrim::cli::char {root args} {
    if {[llength $args] != 1 || ![regexp {^[a-z][a-z0-9_]*$} [lindex $args 0]]} {
        error "usage: oratrim char CHIP (CHIP names chips/CHIP.tcl, e.g. chip_a)"
    }
    set chip [lindex $args 0]
    set path [oratrim::char::run $root $chip]
    set table [oratrim::char::read $path]
    puts "wrote char/[file tail $path]"
    foreach i1 [dict get $table i1_uA] {
        puts [format "e0_pct_at_%s_uA = %.4f" $i1 [oratrim::char::e0_pct $table $i1]]
    }
}
