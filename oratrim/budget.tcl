# oratrim::budget: the error and area budgets of a chip against architecture
# section 2.6 ("Error and power budgets"), printed by `bin/oratrim size CHIP`.
# Every sigma line of the table is output-referred at the chip's own gain
# (third review, DR-13) and comes from one of three sources: "predicted" from
# the sizes (the sensing core from build/CHIP/sizes.tcl, the op-amps from the
# offset keys of build/CHIP/opamps.tcl), "measured" by a signed-off sub-block
# (char/measured_sigma.tcl: the measured figure replaces the prediction and
# names its run), or "line" (the sub-block is not built: the line stands).
# Their RSS is held to the 2.0 mV gate: over it, the command fails naming the
# largest line. Areas: drawn bounding boxes of the built cells (one Magic run,
# -dnull), projections of the IA resistors and the mirrors from their sigma
# lines, and the table's own line for the rest (DR-17); over a line is a
# warning until the top cell is drawn. Units: mV, um, um2, %; each proc says.

namespace eval oratrim::budget {
    # The sigma lines in the order of the table, each with the table's words.
    variable sigma_names {
        core   "PNP I_S and R_1:R_2 mismatch (the sensing core)"
        mirror "mirror copy error and mismatch M_p:M_m"
        la     "log-amp op-amp offsets (log-compressed)"
        a12    "A1, A2 offsets (x A)"
        a3     "A3 offset (x 2)"
        r23    "R2/R3 mismatch x V_cm"
        gain_r "gain-resistor mismatch R1:R0 and R3:R2"
    }
    # The area rows in the order of the table.
    variable area_names {
        core    "sensing core (PNP group, R arrays): cell core"
        la      "two log-amp op-amps: 2 x cell opamp_la"
        a12     "A1, A2: 2 x cell opamp_a12"
        a3      "A3: cell opamp_a3"
        ia_res  "IA resistors, res_high_po (R0, R1 fingers, R2, R3)"
        small   "mirrors (two branches), bias cell, divider, mux, switches, logic"
        routing "routing and guard rings"
    }
    # Drawn rows: row -> {cell count}.
    variable drawn_cells {core {core 1} la {opamp_la 2} a12 {opamp_a12 2} a3 {opamp_a3 1}}
}

# Returns the chip's column of architecture table 2.6: gain, top cell, sigma lines (mV,
# output-referred) and area lines (um2). A chip not in the table is an error.
proc oratrim::budget::chip_column {chip} {
    set columns {
        chip_a {gain 3 top tsense_a
            sigma {core 0.21 mirror 0.5 la 0.3 a12 1.3 a3 0.7 r23 0.7 gain_r 0.5}
            area {core 10500 la 3000 a12 4000 a3 4000 ia_res 4000 small 4000 routing 4500}}
        chip_b {gain 5 top tsense_b
            sigma {core 0.46 mirror 0.6 la 0.3 a12 1.3 a3 0.7 r23 0.7 gain_r 0.6}
            area {core 12000 la 3500 a12 7000 a3 4000 ia_res 4200 small 5000 routing 4300}}
    }
    if {![dict exists $columns $chip]} {
        error "chip \"$chip\" has no column in architecture table 2.6 (chip_a, chip_b)"
    }
    return [dict get $columns $chip]
}

# Returns the systematic column of table 2.6 (mV, both chips) as a dict line -> mV.
proc oratrim::budget::systematic_lines {} {
    return {pnp_excess 0.4 mirror 0.3 r23 0.3}
}

# Returns the limits and constants of the budget as a dict (mV, um2, V, %um, /V, units).
proc oratrim::budget::limits {} {
    return {
        rss_gate_mV        2.0
        sys_limit_mV       1.0
        block_limit_um2    40000
        vcm_V              0.93
        high_po_pct_um     2.06
        mirror_gm_id       6.0
        mirror_devices     4
        r23_resistors      4
        string_units       {5 1 3 1 5}
        small_rest_um2     3000
    }
}

# Returns {coefficient_mV_um source} of DEVICE's pair mismatch (sigma of Delta V_GS times
# sqrt(W L)): from oratrim::mismatch and char/mos_mismatch.csv when that stage is loaded,
# otherwise the figures of architecture 2.6.
proc oratrim::budget::mos_coeff_mVum {root device} {
    if {[llength [info commands ::oratrim::mismatch::coeff_mVum]]} {
        set table [oratrim::mismatch::table [file join $root char mos_mismatch.csv]]
        return [list [oratrim::mismatch::coeff_mVum $table $device] "char/mos_mismatch.csv"]
    }
    set arch {nfet_01v8 4.7 pfet_01v8 8.5 pfet_01v8_lvt 15.3}
    if {![dict exists $arch $device]} { error "no mismatch coefficient for device $device" }
    return [list [dict get $arch $device] "architecture 2.6 (oratrim::mismatch not present)"]
}

# Returns V_T at 25 C in mV.
proc oratrim::budget::vt25_mV {} {
    return [expr {1e3 * [oratrim::equations::vt_V [oratrim::equations::kelvin 25]]}]
}

# Returns {factor words} that refer LINE's measured or input figure to V_det at GAIN
# (dimensionless), with V_bias in V; the op-amp roles' factors are the sizing's
# (oratrim::opamp::to_output).
proc oratrim::budget::refer {line gain vbias_V} {
    set vt_over_vb [expr {[vt25_mV] / (1e3 * $vbias_V)}]
    switch -- $line {
        core - mirror { return [list $gain "x A $gain (Delta V_EB to V_det)"] }
        la  { return [list [oratrim::opamp::to_output la $gain $vbias_V] \
                  [format "x V_T/V_bias %.5f x sqrt 2 x A %s" $vt_over_vb $gain]] }
        a12 { return [list [oratrim::opamp::to_output a12 $gain $vbias_V] "x sqrt 2 x A $gain"] }
        a3  { return [list [oratrim::opamp::to_output a3 $gain $vbias_V] "x 2 (A3's noise gain)"] }
        r23 - gain_r { return [list 1.0 "at V_det"] }
    }
    error "unknown sigma line $line"
}

# Returns the predicted input-referred offset sigma of the three op-amp roles, in mV, as a
# dict la a12 a3, read from the counts file PATH of CHIP (keys ROLE_offset_mV, at tt) in the
# spec loader's safe child interpreter. A missing file or key, a garbled file or a value that
# is not a positive number is an error naming PATH and the key.
proc oratrim::budget::read_offsets {path chip} {
    if {![file exists $path]} {
        error "$path not found: bin/oratrim opamps $chip writes it only when the op-amp sizing passes every role"
    }
    set counts [oratrim::spec::read_dict_file $path]
    set out [dict create]
    set missing {}
    foreach role {la a12 a3} {
        set key ${role}_offset_mV
        if {![dict exists $counts $key]} { lappend missing $key; continue }
        set v [dict get $counts $key]
        if {![oratrim::spec::is_number $v] || $v <= 0} {
            error "$path: $key = '$v' is not a positive number (predicted input-referred offset sigma, mV)"
        }
        dict set out $role $v
    }
    if {[llength $missing]} {
        error "$path has no key [join $missing {, }] (predicted input-referred offset sigma of the\
            role, mV, at tt, written by bin/oratrim opamps $chip): the budget can't run without\
            [expr {[llength $missing] > 1 ? "them" : "it"}]"
    }
    return $out
}

# Returns the entries of the dict file PATH, chip -> key -> {value what run}, read in the spec
# loader's safe child interpreter, with every entry checked: a chip name, a key of KEYS (called
# NOUN in messages), a value (called VALUE) that is a positive number, and WHAT (words for what
# the entry is) and its run both named; anything else is an error naming the chip and the key.
proc oratrim::budget::read_chip_entries {path keys noun value what} {
    set entries [oratrim::spec::read_dict_file $path]
    dict for {chip byk} $entries {
        if {![regexp {^[a-z][a-z0-9_]*$} $chip]} { error "$path: \"$chip\" is not a chip name" }
        if {![string is list $byk] || [llength $byk] % 2} {
            error "$path: chip $chip: not a dict of $noun -> {$value what run}"
        }
        dict for {k entry} $byk {
            if {$k ni $keys} { error "$path: chip $chip: unknown $noun \"$k\" ([join $keys {, }])" }
            if {![string is list $entry] || [llength $entry] != 3} {
                error "$path: chip $chip $noun $k: not {$value what run}"
            }
            lassign $entry v w run
            if {![oratrim::spec::is_number $v] || $v <= 0} {
                error "$path: chip $chip $noun $k: $value '$v' is not a positive number"
            }
            if {[string trim $w] eq "" || [string trim $run] eq ""} {
                error "$path: chip $chip $noun $k: $what and the run must both be named"
            }
        }
    }
    return $entries
}

# Returns the measured figures of PATH (char/measured_sigma.tcl) as a dict chip -> line ->
# {value_mV what run}, read and checked by read_chip_entries.
proc oratrim::budget::read_measured {path} {
    variable sigma_names
    return [read_chip_entries $path [dict keys $sigma_names] line value_mV "what was measured"]
}

# Returns the measured entries of CHIP in MEASURED (dict line -> {value_mV what run}; empty when none).
proc oratrim::budget::measured_of {measured chip} {
    if {[dict exists $measured $chip]} { return [dict get $measured $chip] }
    return {}
}

# Returns the areas of op-amps sized to meet their offset lines, from PATH (char/opamp_line_areas.tcl,
# written by benches/probes/offset_redesign/area.tcl -write): chip -> role (la, a12, a3) ->
# {area_um2 what run}, read and checked by read_chip_entries.
proc oratrim::budget::read_line_areas {path} {
    return [read_chip_entries $path {la a12 a3} "op-amp role" area_um2 "what the area is"]
}

# Returns the entries of LINE_AREAS (read_line_areas) of CHIP for the roles in PENDING: role ->
# {area_um2 what run}; a pending role without an entry is left out (its drawn cell stands).
proc oratrim::budget::line_areas_of {line_areas chip pending} {
    set out [dict create]
    if {![dict exists $line_areas $chip]} { return $out }
    dict for {role entry} [dict get $line_areas $chip] {
        if {$role in $pending} { dict set out $role $entry }
    }
    return $out
}

# Returns the row of a sigma line: a dict name line value (mV, output-referred) source text.
proc oratrim::budget::row {name line value source text} {
    return [dict create name $name line $line value $value source $source text $text]
}

# Returns the sigma rows of CHIP in the table's order (see row): measured where MEASURED names the
# line, otherwise predicted from SIZES (core) or OFFSETS (dict la a12 a3, mV input; from the file
# named OFFSETS_FILE), otherwise the line.
proc oratrim::budget::sigma_rows {chip sizes offsets offsets_file measured} {
    variable sigma_names
    set col [chip_column $chip]
    set gain [dict get $sizes gain]
    if {$gain != [dict get $col gain]} {
        error "$chip: the sizes' gain $gain is not the gain [dict get $col gain] of the chip's column of table 2.6"
    }
    set mine [measured_of $measured $chip]
    set rows {}
    foreach name [dict keys $sigma_names] {
        set line [dict get $col sigma $name]
        lassign [refer $name $gain [dict get $sizes vbias_V]] k words
        if {[dict exists $mine $name]} {
            lassign [dict get $mine $name] v what run
            lappend rows [row $name $line [expr {$k * $v}] measured "$v mV $words; $what; run: $run"]
        } elseif {$name eq "core"} {
            set p [dict get $sizes sigma_pnp_mV]
            set r [dict get $sizes sigma_rr_mV]
            lappend rows [row $name $line [expr {hypot($p, $r)}] predicted \
                [format "PNP I_S %.4f and R_1:R_2 %.4f mV in RSS, from the sizes" $p $r]]
        } elseif {$name in {la a12 a3}} {
            set v [dict get $offsets $name]
            lappend rows [row $name $line [expr {$k * $v}] predicted "${name}_offset_mV $v $words; $offsets_file"]
        } else {
            lappend rows [row $name $line $line line "the sub-block is not built yet"]
        }
    }
    return $rows
}

# Returns the root sum of squares of the rows' values, in mV.
proc oratrim::budget::rss_mV {rows} {
    set s 0.0
    foreach r $rows { set s [expr {$s + [dict get $r value] ** 2}] }
    return [expr {sqrt($s)}]
}

# Returns the row with the largest value (the first on a tie); no rows is an error.
proc oratrim::budget::largest {rows} {
    if {![llength $rows]} { error "no lines to compare" }
    set best [lindex $rows 0]
    foreach r $rows {
        if {[dict get $r value] > [dict get $best value]} { set best $r }
    }
    return $best
}

# Returns the mirrors' projection of CHIP at GAIN from the mirror line as a dict: sigma_pct (of
# one mirror's copy), device_um2 (W L of each matched device) and total_um2 (four devices), with
# COEFF the pfet_01v8 pair coefficient in mV um, at the mirrors' gm/ID (limits).
proc oratrim::budget::mirror_area {chip gain coeff} {
    set lim [limits]
    set line [dict get [chip_column $chip] sigma mirror]
    set s [expr {$line / ($gain * [vt25_mV] * sqrt(2))}]
    set side [expr {[dict get $lim mirror_gm_id] * 1e-3 * $coeff / $s}]
    set dev [expr {$side * $side}]
    return [dict create sigma_pct [expr {100 * $s}] device_um2 $dev \
        total_um2 [expr {[dict get $lim mirror_devices] * $dev}]]
}

# Returns {n_r1 n_r0}: the unit counts of one R1 and of R0 in the first-stage string (limits
# string_units) when its taps set 1 + 2 R1/R0 = GAIN; no such taps is an error.
proc oratrim::budget::string_taps {gain} {
    set units [dict get [limits] string_units]
    set total [tcl::mathop::+ {*}$units]
    set n1 0
    for {set k 0} {2 * $k < [llength $units]} {incr k} {
        set n0 [expr {$total - 2 * $n1}]
        if {abs(1.0 + 2.0 * $n1 / $n0 - $gain) < 1e-9} { return [list $n1 $n0] }
        incr n1 [lindex $units $k]
    }
    error "no pair of taps of the string {$units} gives gain $gain"
}

# Returns the IA resistors' projection of CHIP from its R2/R3 and gain-resistor lines (mV) in
# res_high_po, as a dict: sigma_r_pct, r23_each_um2, r23_um2 (R2, R3 of both halves), gain_pct
# (the gain line over V_det at 25 C), r1r0_pct (what R1:R0 may take), unit_um2, string_um2,
# total_um2. A gain line that R3:R2 alone already fills is an error.
proc oratrim::budget::ia_area {chip sizes} {
    set lim [limits]
    set col [chip_column $chip]
    set c [dict get $lim high_po_pct_um]
    set s_r [expr {100.0 * [dict get $col sigma r23] / (1e3 * [dict get $lim vcm_V])}]
    set each [expr {($c / $s_r) ** 2}]
    set s_g [expr {100.0 * [dict get $col sigma gain_r] / [dict get $sizes vdet25_mV]}]
    if {$s_g <= $s_r} {
        error [format "%s: the gain-resistor line (%.4f %% of V_det) cannot close: R3:R2 sized by the\
            R2/R3 line alone takes %.4f %%" $chip $s_g $s_r]
    }
    set s_rem [expr {sqrt($s_g ** 2 - $s_r ** 2)}]
    set gain [dict get $sizes gain]
    lassign [string_taps $gain] n1 n0
    set s_u [expr {$s_rem * $gain / ((double($n1) / $n0) * sqrt(2.0 / $n1 + 4.0 / $n0))}]
    set unit [expr {($c / $s_u) ** 2}]
    set nstring [tcl::mathop::+ {*}[dict get $lim string_units]]
    set r23 [expr {[dict get $lim r23_resistors] * $each}]
    return [dict create sigma_r_pct $s_r r23_each_um2 $each r23_um2 $r23 gain_pct $s_g \
        r1r0_pct $s_rem unit_um2 $unit string_um2 [expr {$nstring * $unit}] \
        total_um2 [expr {$r23 + $nstring * $unit}]]
}

# Returns the area rows of CHIP (dicts name line value source text, um2) in the table's order:
# drawn from DRAWN (dict cell -> bounding-box um2), projected (IA resistors, mirrors with the
# pair coefficient COEFF {mV_um source}) or the line. An op-amp row whose role AT_LINES names
# (role -> {area_um2 what run}: the roles whose drawn cell misses its offset line) is projected
# at its line instead: its count of cells times that area.
proc oratrim::budget::area_rows {chip sizes drawn coeff {at_lines {}}} {
    variable area_names
    variable drawn_cells
    set col [chip_column $chip]
    set lim [limits]
    set rows {}
    foreach name [dict keys $area_names] {
        set line [dict get $col area $name]
        if {[dict exists $drawn_cells $name]} {
            lassign [dict get $drawn_cells $name] cell n
            set a [dict get $drawn $cell]
            if {[dict exists $at_lines $name]} {
                lassign [dict get $at_lines $name] each what run
                lappend rows [row $name $line [expr {$n * $each}] "projected at its line" [format \
                    "%d x %.0f um2, %s (%s); the drawn cell %s, %.0f um2, misses its offset line" $n $each $what $run $cell $a]]
                continue
            }
            lappend rows [row $name $line [expr {$n * $a}] drawn [format "%d x cell %s, %.0f um2 bounding box" $n $cell $a]]
        } elseif {$name eq "ia_res"} {
            set p [ia_area $chip $sizes]
            lappend rows [row $name $line [dict get $p total_um2] projected [format "res_high_po %.2f %%/sqrt(W L):\
                R2, R3 %d x %.0f um2 for sigma_R %.4f %% = R2/R3 line / V_cm %.2f V; string %d x %.2f um2 for\
                R1:R0 %.4f %% of the gain line's %.4f %% of V_det" [dict get $lim high_po_pct_um] \
                [dict get $lim r23_resistors] [dict get $p r23_each_um2] [dict get $p sigma_r_pct] \
                [dict get $lim vcm_V] [tcl::mathop::+ {*}[dict get $lim string_units]] [dict get $p unit_um2] \
                [dict get $p r1r0_pct] [dict get $p gain_pct]]]
        } elseif {$name eq "small"} {
            lassign $coeff k source
            set m [mirror_area $chip [dict get $sizes gain] $k]
            set rest [dict get $lim small_rest_um2]
            lappend rows [row $name $line [expr {[dict get $m total_um2] + $rest}] "projected + line" \
                [format "mirrors projected: %d x %.0f um2 of pfet_01v8 (%.1f mV um, %s) at gm/ID %.0f /V for\
                %.4f %% a mirror = mirror line / (A V_T sqrt 2); bias cell, divider, mux, switches, logic:\
                line %d um2 (third review, DR-14)" [dict get $lim mirror_devices] [dict get $m device_um2] $k \
                $source [dict get $lim mirror_gm_id] [dict get $m sigma_pct] $rest]]
        } else {
            lappend rows [row $name $line $line line "the sub-block is not built yet"]
        }
    }
    return $rows
}

# Returns the rows of ROWS whose value is over their line, largest overrun first.
proc oratrim::budget::over_lines {rows} {
    set over {}
    foreach r $rows {
        if {[dict get $r value] > [dict get $r line]} { lappend over $r }
    }
    return [lsort -decreasing -command oratrim::budget::by_overrun $over]
}

# Returns -1, 0 or 1 as row P's overrun (value - line) is below, equal to or above Q's.
proc oratrim::budget::by_overrun {p q} {
    set a [expr {[dict get $p value] - [dict get $p line]}]
    set b [expr {[dict get $q value] - [dict get $q line]}]
    return [expr {$a < $b ? -1 : ($a > $b ? 1 : 0)}]
}

# Returns the text of the Magic script that prints the bounding box (um) of each layout of PATHS
# (dict cell -> .mag path), one ORATRIM-BBOX line a cell, after an ORATRIM-BBOX-LOAD marker;
# each cell is expanded, so that Magic reads (or reports) every cell under it.
proc oratrim::budget::bbox_script {paths} {
    set template {# generated by oratrim::budget::drawn_areas; runs inside magic -dnull
units microns
if {[catch {
    foreach {cell path} @PATHS@ {
        puts "ORATRIM-BBOX-LOAD $cell"
        load $path
        select top cell
        expand
        lassign [box size] w h
        puts "ORATRIM-BBOX $cell $w $h"
    }
} msg]} {
    puts "ORATRIM-BBOX-ERROR: $msg"
    exit 1
}
puts "ORATRIM-BBOX-DONE"
quit -noprompt
}
    return [string map [list @PATHS@ [list $paths]] $template]
}

# Returns the bounding-box area in um2 of each cell of CELLS in MAG_DIR (CELL.mag), as a dict
# cell -> um2, from one Magic run in -dnull mode with the kit's rcfile. A missing layout, a
# file Magic reads with an error, an empty cell or a failed run is an error naming the cell.
proc oratrim::budget::drawn_areas {mag_dir cells} {
    set rc [file join [oratrim::tile::pdk_root] sky130A libs.tech magic sky130A.magicrc]
    oratrim::spec::require_tool Magic magic "the area budget"
    set paths [dict create]
    foreach cell $cells {
        set p [file normalize [file join $mag_dir $cell.mag]]
        if {![file isfile $p]} { error "$p: no layout of cell $cell (a missing layout is an error, not a zero area)" }
        dict set paths $cell $p
    }
    set fh [file tempfile script /tmp/oratrim_bbox.tcl]
    puts $fh [bbox_script $paths]
    close $fh
    set failed [catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1} out]
    file delete -force $script
    if {$failed || ![string match *ORATRIM-BBOX-DONE* $out]} {
        set errs [lsearch -all -inline -regexp [split $out \n] {ORATRIM-BBOX-ERROR|^Error}]
        if {$errs eq ""} { set errs [lrange [split $out \n] end-5 end] }
        error "magic failed reading the layouts in $mag_dir: [join $errs {; }]"
    }
    return [parse_bboxes $out $paths]
}

# Returns the dict cell -> um2 of Magic's output OUT for PATHS (dict cell -> path); a cell
# without its ORATRIM-BBOX line, with a read error after its marker, or under 1 um2 is an error.
proc oratrim::budget::parse_bboxes {out paths} {
    set bad {format error|couldn't be read|is unavailable|First line in file must be|Creating new cell|^Error}
    set areas [dict create]
    set cell ""
    foreach l [split $out \n] {
        if {[regexp {^ORATRIM-BBOX-LOAD (\S+)$} $l -> cell]} continue
        if {$cell ne "" && [regexp -- $bad $l]} {
            error "[dict get $paths $cell]: Magic could not read the layout of $cell: $l"
        }
        if {[regexp {^ORATRIM-BBOX (\S+) (\S+) (\S+)$} $l -> c w h]} {
            if {![oratrim::spec::is_number $w] || ![oratrim::spec::is_number $h] || $w * $h < 1.0} {
                error "[dict get $paths $c]: cell $c is empty or unreadable (bounding box $w x $h um)"
            }
            dict set areas $c [expr {$w * $h}]
        }
    }
    foreach c [dict keys $paths] {
        if {![dict exists $areas $c]} { error "[dict get $paths $c]: Magic printed no bounding box of $c" }
    }
    return $areas
}

# Returns the budget of CHIP as a dict: sigma (rows), sys (dict line -> mV), area (rows), coeff
# {mV_um source}, block_um2, whole (1 when the top cell is drawn; block_um2 is then its bounding
# box). Inputs: SIZES (oratrim::size::load_chip), the counts file OPAMPS_FILE, the measured file
# MEASURED_FILE, the layouts in MAG_DIR and the op-amp areas at their lines LINE_AREAS_FILE (for
# the roles pending their redraw).
proc oratrim::budget::evaluate {root chip sizes opamps_file measured_file mag_dir line_areas_file} {
    variable drawn_cells
    set col [chip_column $chip]
    set offsets [read_offsets $opamps_file $chip]
    set measured [read_measured $measured_file]
    set cells {}
    dict for {name cn} $drawn_cells { lappend cells [lindex $cn 0] }
    set top [dict get $col top]
    set whole [file isfile [file join $mag_dir $top.mag]]
    if {$whole} { lappend cells $top }
    set drawn [drawn_areas $mag_dir $cells]
    set coeff [mos_coeff_mVum $root pfet_01v8]
    set at_lines [line_areas_of [read_line_areas $line_areas_file] $chip [pending_roles $chip]]
    set area [area_rows $chip $sizes $drawn $coeff $at_lines]
    set block 0.0
    foreach r $area { set block [expr {$block + [dict get $r value]}] }
    if {$whole} { set block [dict get $drawn $top] }
    return [dict create chip $chip gain [dict get $sizes gain] pending [pending_roles $chip] \
        sigma [sigma_rows $chip $sizes $offsets [oratrim::netlist::shown_path $root $opamps_file] $measured] sys [systematic_lines] \
        area $area coeff $coeff block_um2 $block whole $whole top $top]
}

# Returns the op-amp roles of CHIP whose offset line waits for their redrawn leaves (oratrim::opamp::offset_pending),
# each with a pending sign-off row: a list of role names.
proc oratrim::budget::pending_roles {chip} {
    set all [oratrim::opamp::offset_pending]
    return [expr {[dict exists $all $chip] ? [dict keys [dict get $all $chip]] : {}}]
}

# Returns the roles pending their redraw that budget B names (its key pending; none without it).
proc oratrim::budget::pending_of {b} {
    return [expr {[dict exists $b pending] ? [dict get $b pending] : {}}]
}

# Returns the sigma rows that the gate judges: the rows, with each row named in PENDING (roles
# pending their redrawn leaves) at its own line in place of its figure, so that every other line still closes the gate.
proc oratrim::budget::gate_rows {rows pending} {
    return [lmap r $rows { expr {[dict get $r name] in $pending && [dict get $r value] > [dict get $r line] ?
        [dict replace $r value [dict get $r line]] : $r} }]
}

# Returns "met" when VALUE <= LIMIT, otherwise "not met".
proc oratrim::budget::verdict {value limit} {
    return [expr {$value <= $limit ? "met" : "not met"}]
}

# Returns the printed sigma lines of budget B: each line, the RSS against the gate, the largest
# line, and the systematic column against its limit (mV).
proc oratrim::budget::sigma_text {b} {
    variable sigma_names
    set lim [limits]
    set out {}
    set table 0.0
    foreach r [dict get $b sigma] {
        lappend out [format "sigma_%s_mV = %.4f (line %s mV; %s: %s)" [dict get $r name] [dict get $r value] \
            [dict get $r line] [dict get $r source] [dict get $r text]]
        set table [expr {$table + [dict get $r line] ** 2}]
    }
    set rss [rss_mV [dict get $b sigma]]
    set big [largest [dict get $b sigma]]
    lappend out [format "sigma_rss_mV = %.4f (gate %s mV, architecture 2.6: %s; the table's lines give %.4f)" \
        $rss [dict get $lim rss_gate_mV] [verdict $rss [dict get $lim rss_gate_mV]] [expr {sqrt($table)}]] \
        [format "sigma_largest = %s %.4f mV (%s, %s)" [dict get $big name] [dict get $big value] \
            [dict get $sigma_names [dict get $big name]] [dict get $big source]]
    set pending [pending_of $b]
    if {[llength $pending]} {
        set g [rss_mV [gate_rows [dict get $b sigma] $pending]]
        lappend out [format "sigma_rss_gate_mV = %.4f (the lines pending the op-amps' redraw, %s, at their own lines: %s the %s mV gate;\
            their rows stand binding on signoff/pending)" $g [join $pending {, }] [verdict $g [dict get $lim rss_gate_mV]] \
            [dict get $lim rss_gate_mV]]
    }
    set sum 0.0
    dict for {name v} [dict get $b sys] {
        lappend out "sys_${name}_mV = $v (line: the table's systematic column)"
        set sum [expr {$sum + $v}]
    }
    lappend out [format "sys_total_mV = %.2f (sum; limit %s mV, architecture 2.6: %s)" $sum \
        [dict get $lim sys_limit_mV] [verdict $sum [dict get $lim sys_limit_mV]]]
    return $out
}

# Returns the printed area lines of budget B: each sub-block, the whole block, and a
# "warning:" line for every line that is over (um2).
proc oratrim::budget::area_text {b} {
    set lim [limits]
    set out {}
    foreach r [dict get $b area] {
        lappend out [format "area_%s_um2 = %.0f (line %s um2; %s: %s)" [dict get $r name] [dict get $r value] \
            [dict get $r line] [dict get $r source] [dict get $r text]]
    }
    set block [dict get $b block_um2]
    set how [expr {[dict get $b whole] ? "drawn: top cell [dict get $b top]" : \
        "projected whole block: drawn, projected and line rows summed; top cell [dict get $b top] not drawn"}]
    lappend out [format "area_block_um2 = %.0f (limit %s um2: %s; %s)" $block [dict get $lim block_limit_um2] \
        [verdict $block [dict get $lim block_limit_um2]] $how]
    foreach r [over_lines [dict get $b area]] {
        lappend out [format "warning: area_%s_um2 = %.0f is over its line %s um2 by %.0f um2 (%s)" [dict get $r name] \
            [dict get $r value] [dict get $r line] [expr {[dict get $r value] - [dict get $r line]}] [dict get $r source]]
    }
    if {$block > [dict get $lim block_limit_um2] && ![dict get $b whole]} {
        lappend out [format "warning: area_block_um2 = %.0f is over the %s um2 limit by %.0f um2 (projected)" \
            $block [dict get $lim block_limit_um2] [expr {$block - [dict get $lim block_limit_um2]}]]
    }
    return $out
}

# Returns the reasons that budget B does not close (empty when it does): the sigma RSS over the
# gate with its largest line, the block area over its limit with the largest overrun.
proc oratrim::budget::misses {b} {
    variable sigma_names
    set lim [limits]
    set out {}
    set rss [rss_mV [dict get $b sigma]]
    if {$rss > [dict get $lim rss_gate_mV]} {
        set big [largest [dict get $b sigma]]
        lappend out [format "sigma RSS %.4f mV is over the %s mV gate of architecture 2.6; largest line %s\
            %.4f mV (%s, %s)" $rss [dict get $lim rss_gate_mV] [dict get $big name] [dict get $big value] \
            [dict get $sigma_names [dict get $big name]] [dict get $big source]]
    }
    set block [dict get $b block_um2]
    if {$block > [dict get $lim block_limit_um2]} {
        set over [over_lines [dict get $b area]]
        set which [expr {[llength $over] ? [format "largest overrun %s, %.0f um2 over its line" \
            [dict get [lindex $over 0] name] [expr {[dict get [lindex $over 0] value] - [dict get [lindex $over 0] line]}]] \
            : "no sub-block over its line"}]
        lappend out [format "area %.0f um2 is over the %s um2 limit; %s" $block [dict get $lim block_limit_um2] $which]
    }
    return $out
}

# Returns the lines that `bin/oratrim size CHIP` prints for budget B: heading, sigma and systematic
# lines, areas with their warnings, and whether the chip closes (naming the line when not).
proc oratrim::budget::text {b} {
    set m [misses $b]
    set closes [expr {[llength $m] ? "no: [join $m {; }]" : "yes"}]
    return [concat \
        [list "[dict get $b chip]: budget of architecture table 2.6 at gain [dict get $b gain]: sigma output-referred at 25 C, tt; areas in um2"] \
        [sigma_text $b] [area_text $b] [list "budget_closes = $closes"]]
}

# Returns nothing when budget B passes; fails when its sigma RSS is over the gate (naming the
# largest line) with the lines pending the op-amps' redraw (B's pending) taken at their own lines, or, once the top
# cell is drawn, when the block is over its area limit.
proc oratrim::budget::gate {b} {
    set lim [limits]
    set m [misses $b]
    set rss [rss_mV [gate_rows [dict get $b sigma] [pending_of $b]]]
    if {$rss > [dict get $lim rss_gate_mV]} {
        set with [expr {[llength [pending_of $b]] ? " (with the lines pending the op-amps' redraw, [join [pending_of $b] {, }], at their\
            own lines: [format %.4f $rss] mV)" : ""}]
        error "[dict get $b chip]: [lindex $m 0]$with"
    }
    if {[dict get $b whole] && [dict get $b block_um2] > [dict get $lim block_limit_um2]} {
        error "[dict get $b chip]: [lindex $m end] (top cell [dict get $b top] drawn)"
    }
}

# Returns the paths {opamps measured mag_dir line_areas} that the budget of CHIP under ROOT reads by default.
proc oratrim::budget::paths {root chip} {
    return [list [file join $root build $chip opamps.tcl] [file join $root char measured_sigma.tcl] \
        [file join $root build $chip mag] [file join $root char opamp_line_areas.tcl]]
}
