# Tests of oratrim::budget: the readers of the op-amp counts file's offset keys and of the
# measured figures, the output-referring factors against hand calculations, the sigma gate of
# architecture 2.6 just past and just under 2.0 mV, the largest line in both orders, the area
# projections by hand, the area warnings just past and just under a line, the layouts read in
# Magic (missing and garbled ones fail), and bin/oratrim size CHIP on a scratch root.
# Run from the repository root: tclsh tests/budget.test (about 5 s: a few Magic runs).

package require tcltest 2.5
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach stage {spec equations char size gmid mismatch opamp netlist tile budget} { source [file join $root oratrim $stage.tcl] }
set cases [file join $here cases budget]

# Matches when the actual number is within tol of the expected one; expected is "value tol".
proc approx {expected actual} {
    lassign $expected value tol
    return [expr {[string is double -strict $actual] && abs($actual - $value) <= $tol}]
}
tcltest::customMatch approx approx

lassign [oratrim::size::load_chip $root chip_a] - - sizes_a
lassign [oratrim::size::load_chip $root chip_b] - - sizes_b

# Returns the budget of chip_a from the case files: counts file OPAMPS, measured file MEASURED
# (default measured.tcl), layouts in MAG (default mag), op-amp areas at their lines LINE_AREAS
# (default line_areas_empty.tcl: none).
proc case_budget {opamps {measured measured.tcl} {mag mag} {line_areas line_areas_empty.tcl}} {
    return [oratrim::budget::evaluate $::root chip_a $::sizes_a [file join $::cases $opamps] \
        [file join $::cases $measured] [file join $::cases $mag] [file join $::cases $line_areas]]
}

# Returns the value of the row NAME in ROWS.
proc row_value {rows name} {
    foreach r $rows { if {[dict get $r name] eq $name} { return [dict get $r value] } }
    error "no row $name"
}

# Returns the source of the row NAME in ROWS.
proc row_source {rows name} {
    foreach r $rows { if {[dict get $r name] eq $name} { return [dict get $r source] } }
    error "no row $name"
}

# Returns a row list {name line value} ... as rows (source and text empty).
proc rows_of {args} {
    return [lmap {n l v} $args { oratrim::budget::row $n $l $v "" "" }]
}

# --- the readers ----------------------------------------------------------------------

test budget-1.1 {the offsets of a counts file, mV} -body {
    oratrim::budget::read_offsets [file join $cases opamps_a_lines.tcl] chip_a
} -result {la 0.8257 a12 0.3064 a3 0.35}

test budget-1.2 {a counts file without the offset keys (today's) fails naming the three keys} -body {
    oratrim::budget::read_offsets [file join $cases opamps_no_offsets.tcl] chip_a
} -returnCodes error -match glob -result {*opamps_no_offsets.tcl has no key la_offset_mV, a12_offset_mV, a3_offset_mV (predicted*}

test budget-1.3 {one missing key is named alone} -body {
    oratrim::budget::read_offsets [file join $cases opamps_one_missing.tcl] chip_a
} -returnCodes error -match glob -result {*has no key a3_offset_mV (*}

test budget-1.4 {a garbled counts file fails} -body {
    oratrim::budget::read_offsets [file join $cases opamps_garbled.tcl] chip_a
} -returnCodes error -match glob -result {*opamps_garbled.tcl: Tcl error in dict file*}

test budget-1.5 {a counts file that runs a command fails in the safe loader} -body {
    oratrim::budget::read_offsets [file join $cases opamps_exec.tcl] chip_a
} -returnCodes error -match glob -result {*opamps_exec.tcl: Tcl error in dict file: invalid command name "exec"*}

test budget-1.6 {a negative offset fails naming the key} -body {
    oratrim::budget::read_offsets [file join $cases opamps_bad_value.tcl] chip_a
} -returnCodes error -match glob -result {*a12_offset_mV = '-0.3064' is not a positive number*}

test budget-1.7 {a missing counts file fails} -body {
    oratrim::budget::read_offsets [file join $cases no_such_opamps.tcl] chip_a
} -returnCodes error -match glob -result {*no_such_opamps.tcl not found: bin/oratrim opamps chip_a writes it only*}

test budget-1.8 {the committed measured file: the sensing core of both chips, 0.067 and 0.079 mV of Delta V_EB, each naming its run} -body {
    set m [oratrim::budget::read_measured [file join $root char measured_sigma.tcl]]
    list [dict keys $m] [lindex [dict get $m chip_a core] 0] [lindex [dict get $m chip_b core] 0] \
        [string match *fec4a66* [lindex [dict get $m chip_a core] 2]] [string match *fec4a66* [lindex [dict get $m chip_b core] 2]]
} -result {{chip_a chip_b} 0.067 0.079 1 1}

test budget-1.9 {a garbled measured file fails} -body {
    oratrim::budget::read_measured [file join $cases measured_garbled.tcl]
} -returnCodes error -match glob -result {*measured_garbled.tcl: Tcl error in dict file: dict create has an odd number of words*}

test budget-1.10 {a measured line that table 2.6 does not have fails naming it} -body {
    oratrim::budget::read_measured [file join $cases measured_unknown_line.tcl]
} -returnCodes error -match glob -result {*chip chip_a: unknown line "pnp" (core, mirror, la, a12, a3, r23, gain_r)}

test budget-1.11 {a measured figure without its run fails} -body {
    oratrim::budget::read_measured [file join $cases measured_no_run.tcl]
} -returnCodes error -match glob -result {*chip chip_a line core: what was measured and the run must both be named}

test budget-1.12 {a measured figure that is not a number fails} -body {
    oratrim::budget::read_measured [file join $cases measured_bad_value.tcl]
} -returnCodes error -match glob -result {*chip chip_a line core: value_mV '0.o67' is not a positive number}

test budget-1.13 {a missing measured file fails} -body {
    oratrim::budget::read_measured [file join $cases no_such_measured.tcl]
} -returnCodes error -match glob -result {*no_such_measured.tcl: no such dict file}

# --- output-referring, by hand ----------------------------------------------------------

test budget-2.1 {la at chip A: 0.8257 mV input x V_T/V_bias (25.69258 / 300 = 0.0856419) x sqrt 2 x 3 = 0.8257 x 0.363348 = 0.300016 mV} -body {
    lassign [oratrim::budget::refer la 3 0.3] k
    expr {0.8257 * $k}
} -match approx -result {0.300016 2e-6}

test budget-2.2 {la at chip B: x 0.0856419 x sqrt 2 x 5 = 0.605580; A1/A2: 0.3064 x sqrt 2 x 3 = 1.299945 and 0.1838 x sqrt 2 x 5 = 1.299662} -body {
    lassign [oratrim::budget::refer la 5 0.3] k_la
    lassign [oratrim::budget::refer a12 3 0.3] k_a
    lassign [oratrim::budget::refer a12 5 0.3] k_b
    list [format %.6f $k_la] [format %.6f [expr {0.3064 * $k_a}]] [format %.6f [expr {0.1838 * $k_b}]]
} -result {0.605580 1.299945 1.299662}

test budget-2.3 {A3 x 2 (not x A), the core and the mirror x A, R2/R3 and gain resistors at V_det (x 1)} -body {
    lmap {line gain} {a3 3 a3 5 core 3 core 5 mirror 5 r23 5 gain_r 3} { lindex [oratrim::budget::refer $line $gain 0.3] 0 }
} -result {2.0 2.0 3 5 5 1.0 1.0}

test budget-2.4 {chip A's rows from the lines case: measured core 0.067 x 3 = 0.201, la 0.300016, a12 1.299945, a3 0.7 predicted, the rest the line} -body {
    set rows [oratrim::budget::sigma_rows chip_a $sizes_a \
        [oratrim::budget::read_offsets [file join $cases opamps_a_lines.tcl] chip_a] case \
        [oratrim::budget::read_measured [file join $cases measured.tcl]]]
    lmap r $rows { list [dict get $r name] [format %.6f [dict get $r value]] [dict get $r line] [dict get $r source] }
} -result {{core 0.201000 0.21 measured} {mirror 0.500000 0.5 line} {la 0.300016 0.3 predicted} {a12 1.299945 1.3 predicted} {a3 0.700000 0.7 predicted} {r23 0.700000 0.7 line} {gain_r 0.500000 0.5 line}}

test budget-2.5 {without a measured figure the core is predicted from the sizes: hypot(0.117757, 0.197790) = 0.230190 mV} -body {
    set rows [oratrim::budget::sigma_rows chip_a $sizes_a {la 1 a12 1 a3 1} case {}]
    list [format %.6f [row_value $rows core]] [dict get [lindex $rows 0] source]
} -result {0.230190 predicted}

test budget-2.6 {a measured A1/A2 offset (0.2 mV input) replaces the prediction: 0.2 x sqrt 2 x 3 = 0.848528, naming its run} -body {
    set rows [oratrim::budget::sigma_rows chip_a $sizes_a {la 0.8257 a12 0.3064 a3 0.35} case \
        [oratrim::budget::read_measured [file join $cases measured_a12.tcl]]]
    set r [lindex $rows 3]
    list [dict get $r name] [format %.6f [dict get $r value]] [dict get $r source] [string match {*run: test case} [dict get $r text]]
} -result {a12 0.848528 measured 1}

test budget-2.7 {chip B's column: lines 0.46 0.6 0.3 1.3 0.7 0.7 0.6 (DR-13: 5/3 on Delta V_EB, the gain-resistor line with V_det)} -body {
    set rows [oratrim::budget::sigma_rows chip_b $sizes_b {la 1 a12 1 a3 1} case {}]
    lmap r $rows { dict get $r line }
} -result {0.46 0.6 0.3 1.3 0.7 0.7 0.6}

test budget-2.8 {sizes at a gain that is not the column's fail; a chip without a column fails} -body {
    list [catch {oratrim::budget::sigma_rows chip_b $sizes_a {la 1 a12 1 a3 1} case {}} a] $a \
        [catch {oratrim::budget::chip_column chip_c} b] $b
} -result {1 {chip_b: the sizes' gain 3 is not the gain 5 of the chip's column of table 2.6} 1 {chip "chip_c" has no column in architecture table 2.6 (chip_a, chip_b)}}

# --- the sigma gate ---------------------------------------------------------------------

test budget-3.1 {RSS by hand: 0.3 and 0.4 give 0.5 mV} -body {
    oratrim::budget::rss_mV [rows_of a 1 0.3 b 1 0.4]
} -match approx -result {0.5 1e-12}

test budget-3.2 {just past the gate: RSS 2.0005 mV fails, naming a12 (1.546490 mV, the largest line), no role pending} -body {
    oratrim::budget::gate [dict replace [case_budget opamps_past.tcl] pending {}]
} -returnCodes error -result {chip_a: sigma RSS 2.0005 mV is over the 2.0 mV gate of architecture 2.6; largest line a12 1.5465 mV (A1, A2 offsets (x A), predicted)}

test budget-3.3 {just under the gate: RSS 1.9995 mV passes and prints met} -body {
    set b [case_budget opamps_under.tcl]
    oratrim::budget::gate $b
    lsearch -inline -glob [oratrim::budget::text $b] sigma_rss_mV*
} -result {sigma_rss_mV = 1.9995 (gate 2.0 mV, architecture 2.6: met; the table's lines give 1.8177)}

test budget-3.4 {over the gate with la the largest line (4.5 x 0.363348 = 1.6351 mV against a12's 1.2999; RSS sqrt(0.201^2 + 0.5^2 + 1.6351^2 + 1.2999^2 + 0.7^2 + 0.7^2 + 0.5^2) = 2.4256 mV): the error names la (no role pending)} -body {
    oratrim::budget::gate [dict replace [case_budget opamps_la_over.tcl] pending {}]
} -returnCodes error -result {chip_a: sigma RSS 2.4256 mV is over the 2.0 mV gate of architecture 2.6; largest line la 1.6351 mV (log-amp op-amp offsets (log-compressed), predicted)}

test budget-3.5 {the largest line in both orders, and the first of two equal ones} -body {
    set rows [rows_of la 0.3 1.4 a12 1.3 1.2 a3 0.7 0.2]
    list [dict get [oratrim::budget::largest $rows] name] [dict get [oratrim::budget::largest [lreverse $rows]] name] \
        [dict get [oratrim::budget::largest [rows_of x 1 0.5 y 1 0.5]] name]
} -result {la la x}

test budget-3.6 {the systematic column sums to 1.0 mV against its 1 mV limit: printed, met} -body {
    lsearch -inline -glob [oratrim::budget::text [case_budget opamps_a_lines.tcl]] sys_total_mV*
} -result {sys_total_mV = 1.00 (sum; limit 1.0 mV, architecture 2.6: met)}

# --- areas ------------------------------------------------------------------------------

test budget-4.1 {mirrors of chip A by hand: 0.5 / (3 x 25.69258 x sqrt 2) = 0.458697 % a mirror; W L = (6 x 8.5e-3 / 0.00458697)^2 = 11.11845^2 = 123.620 um2; four devices 494.48 um2} -body {
    set m [oratrim::budget::mirror_area chip_a 3 8.5]
    list [format %.6f [dict get $m sigma_pct]] [format %.3f [dict get $m device_um2]] [format %.2f [dict get $m total_um2]]
} -result {0.458697 123.620 494.48}

test budget-4.2 {IA resistors of chip A by hand: sigma_R 0.7 / 930 = 0.0752688 %, (2.06 / 0.0752688)^2 = 749.04 um2 each, 4 = 2996.15; gain line 0.5 / 191.531 = 0.261054 %, R1:R0 sqrt(0.261054^2 - 0.0752688^2) = 0.249968 %, unit s 0.249968 x 3 / sqrt(2/5 + 4/5) = 0.684565 %, (2.06 / 0.684565)^2 = 9.0553 um2, 15 units 135.83; 3131.98 um2} -body {
    set p [oratrim::budget::ia_area chip_a $sizes_a]
    lmap k {sigma_r_pct r23_each_um2 r23_um2 gain_pct r1r0_pct unit_um2 string_um2 total_um2} { format %.4f [dict get $p $k] }
} -result {0.0753 749.0387 2996.1548 0.2611 0.2500 9.0553 135.8300 3131.9848}

test budget-4.3 {string taps of 5 1 3 1 5: gain 1 {0 15}, gain 3 {5 5}, gain 5 {6 3}; gain 2 has none} -body {
    list [oratrim::budget::string_taps 1] [oratrim::budget::string_taps 3] [oratrim::budget::string_taps 5] \
        [catch {oratrim::budget::string_taps 2} msg] $msg
} -result {{0 15} {5 5} {6 3} 1 {no pair of taps of the string {5 1 3 1 5} gives gain 2}}

test budget-4.4 {a gain-resistor line that R3:R2 alone fills cannot close: an error naming it} -body {
    oratrim::budget::ia_area chip_a [dict replace $sizes_a vdet25_mV 700.0]
} -returnCodes error -match glob -result {chip_a: the gain-resistor line (0.0714 % of V_det) cannot close: R3:R2 sized by the R2/R3 line alone takes 0.0753 %}

test budget-4.5 {the mismatch coefficient: the architecture's 8.5 mV um without oratrim::mismatch; the stage's figure once it is loaded} -body {
    rename ::oratrim::mismatch::table ::kept_mismatch_table
    rename ::oratrim::mismatch::coeff_mVum ::kept_mismatch_coeff
    set before [oratrim::budget::mos_coeff_mVum $root pfet_01v8]
    proc ::oratrim::mismatch::table {path} { return [list file [file tail $path]] }
    proc ::oratrim::mismatch::coeff_mVum {table device} { return 9.1 }
    set after [oratrim::budget::mos_coeff_mVum $root pfet_01v8]
    rename ::oratrim::mismatch::table {}
    rename ::oratrim::mismatch::coeff_mVum {}
    rename ::kept_mismatch_table ::oratrim::mismatch::table
    rename ::kept_mismatch_coeff ::oratrim::mismatch::coeff_mVum
    list $before $after
} -result {{8.5 {architecture 2.6 (oratrim::mismatch not present)}} {9.1 char/mos_mismatch.csv}}

# Returns the area rows of chip A with opamp_la drawn at LA_UM2 a cell, the case's other cells.
proc rows_with_la {la_um2} {
    oratrim::budget::area_rows chip_a $::sizes_a \
        [dict create core 10000 opamp_la $la_um2 opamp_a12 1800 opamp_a3 3500] {8.5 architecture}
}

test budget-4.6 {two log-amp op-amps of 1500.5 um2 (3001 against the 3000 um2 line) warn; of 1499.5 (2999) do not} -body {
    set warn {}
    foreach a {1500.5 1499.5} {
        set b [dict create area [rows_with_la $a] block_um2 30000 whole 0 top tsense_a]
        lappend warn [lsearch -all -inline -glob [oratrim::budget::area_text $b] warning:*]
    }
    set warn
} -result {{{warning: area_la_um2 = 3001 is over its line 3000 um2 by 1 um2 (drawn)}} {}}

test budget-4.7 {chip A's area rows from the case cells: 10000, 2 x 1500, 2 x 1800, 3500 drawn; 3131.98 and 494.48 + 3000 projected; 4500 the line} -body {
    lmap r [rows_with_la 1500] { list [dict get $r name] [format %.2f [dict get $r value]] [dict get $r source] }
} -result {{core 10000.00 drawn} {la 3000.00 drawn} {a12 3600.00 drawn} {a3 3500.00 drawn} {ia_res 3131.98 projected} {small 3494.48 {projected + line}} {routing 4500.00 line}}

test budget-4.8 {overruns sorted largest first in both orders} -body {
    set rows [rows_of a 100 150 b 100 400 c 100 90 d 100 101]
    list [lmap r [oratrim::budget::over_lines $rows] { dict get $r name }] \
        [lmap r [oratrim::budget::over_lines [lreverse $rows]] { dict get $r name }]
} -result {{b a d} {b a d}}

test budget-4.9 {a projected block over 40 000 um2 warns and does not fail while the top cell is not drawn; budget_closes names the line} -body {
    set b [dict create chip chip_a gain 3 sigma [rows_of core 0.21 0.2] sys {} coeff {8.5 x} \
        area [rows_of core 10500 30000 la 3000 3000 routing 4500 9000] block_um2 42000 whole 0 top tsense_a]
    oratrim::budget::gate $b
    list [lsearch -all -inline -glob [oratrim::budget::text $b] warning:*] [lindex [oratrim::budget::text $b] end]
} -result {{{warning: area_core_um2 = 30000 is over its line 10500 um2 by 19500 um2 ()} {warning: area_routing_um2 = 9000 is over its line 4500 um2 by 4500 um2 ()} {warning: area_block_um2 = 42000 is over the 40000 um2 limit by 2000 um2 (projected)}} {budget_closes = no: area 42000 um2 is over the 40000 um2 limit; largest overrun core, 19500 um2 over its line}}

test budget-4.10 {once the top cell is drawn, a block over 40 000 um2 fails} -body {
    set b [dict create chip chip_a gain 3 sigma [rows_of core 0.21 0.2] sys {} coeff {8.5 x} \
        area [rows_of core 10500 30000] block_um2 40001 whole 1 top tsense_a]
    oratrim::budget::gate $b
} -returnCodes error -result {chip_a: area 40001 um2 is over the 40000 um2 limit; largest overrun core, 19500 um2 over its line (top cell tsense_a drawn)}

test budget-4.11 {the case's layouts in one Magic run: 100 x 100, 50 x 30, 60 x 30, 70 x 50 um} -body {
    oratrim::budget::drawn_areas [file join $cases mag] {core opamp_la opamp_a12 opamp_a3}
} -result {core 10000 opamp_la 1500 opamp_a12 1800 opamp_a3 3500}

test budget-4.12 {a missing layout fails (no zero area)} -body {
    oratrim::budget::drawn_areas [file join $cases mag_missing] {core opamp_la opamp_a12 opamp_a3}
} -returnCodes error -match glob -result {*mag_missing/opamp_a3.mag: no layout of cell opamp_a3 (a missing layout is an error, not a zero area)}

test budget-4.13 {a garbled layout fails, naming it} -body {
    oratrim::budget::drawn_areas [file join $cases mag_garbled] {core opamp_la opamp_a12 opamp_a3}
} -returnCodes error -match glob -result {*mag_garbled/opamp_a12.mag: Magic could not read the layout of opamp_a12: *format error}

test budget-4.14 {a layout whose subcell is missing fails} -body {
    oratrim::budget::drawn_areas [file join $cases mag_missing_sub] {core opamp_la opamp_a12 opamp_a3}
} -returnCodes error -match glob -result {*mag_missing_sub/core.mag: Magic could not read the layout of core: *pnp_group.mag couldn't be read}

test budget-4.15 {Magic output without a bounding-box line, or with an empty box, fails} -body {
    set p {core /x/core.mag}
    list [catch {oratrim::budget::parse_bboxes "ORATRIM-BBOX-DONE" $p} a] $a \
        [catch {oratrim::budget::parse_bboxes "ORATRIM-BBOX-LOAD core\nORATRIM-BBOX core 0.005 0.005" $p} b] $b
} -result {1 {/x/core.mag: Magic printed no bounding box of core} 1 {/x/core.mag: cell core is empty or unreadable (bounding box 0.005 x 0.005 um)}}

# --- the command ------------------------------------------------------------------------

# Returns a scratch root holding chip A's spec and char table, the case's measured file and
# layouts, and the case counts file OPAMPS as build/chip_a/opamps.tcl.
proc scratch_root {opamps} {
    set work [file join /tmp oratrim_budget_[pid]]
    file delete -force $work
    file mkdir [file join $work chips] [file join $work char] [file join $work build chip_a mag]
    file copy [file join $::root chips chip_a.tcl] [file join $work chips]
    file copy [file join $::root char chip_a_pnp_excess.csv] [file join $work char]
    file copy [file join $::root char mos_mismatch.csv] [file join $work char]
    file copy [file join $::cases measured.tcl] [file join $work char measured_sigma.tcl]
    file copy [file join $::cases line_areas_empty.tcl] [file join $work char opamp_line_areas.tcl]
    foreach f [glob [file join $::cases mag *.mag]] { file copy $f [file join $work build chip_a mag] }
    file copy [file join $::cases $opamps] [file join $work build chip_a opamps.tcl]
    return $work
}

test budget-5.1 {bin/oratrim size chip_a with a counts file without the offset keys fails naming them} -setup {
    set work [scratch_root opamps_no_offsets.tcl]
} -body {
    list [catch {oratrim::cli::size $work chip_a} msg] $msg
} -cleanup {
    file delete -force $work
} -match glob -output {*rr_line = met*} -result {1 {*build/chip_a/opamps.tcl has no key la_offset_mV, a12_offset_mV, a3_offset_mV*}}

test budget-5.2 {bin/oratrim size chip_a prints today's lines, every sigma line, the RSS, the areas and whether it closes} -setup {
    set work [scratch_root opamps_a_lines.tcl]
} -body {
    oratrim::cli::size $work chip_a
} -cleanup {
    file delete -force $work
} -match regexp -output {sigma_rr_mV = 0\.1978 .*\nsigma_core_mV = 0\.2010 \(line 0\.21 mV; measured: .*\nsigma_mirror_mV = 0\.5000 \(line 0\.5 mV; line: .*\nsigma_la_mV = 0\.3000 \(line 0\.3 mV; predicted: .*build/chip_a/opamps\.tcl\)\nsigma_a12_mV = 1\.2999 .*\nsigma_a3_mV = 0\.7000 .*\nsigma_r23_mV = 0\.7000 .*\nsigma_gain_r_mV = 0\.5000 .*\nsigma_rss_mV = 1\.8167 \(gate 2\.0 mV, architecture 2\.6: met.*\nsigma_largest = a12 .*sys_total_mV = 1\.00 .*\narea_core_um2 = 10000 \(line 10500 um2; drawn: .*\narea_block_um2 = 31262 \(limit 40000 um2: met; .*\nbudget_closes = yes\n$}

test budget-5.3 {bin/oratrim size chip_a over the gate prints its lines and fails (no role pending); the COUNTS_FILE argument is read instead of build/chip_a/opamps.tcl} -setup {
    set work [scratch_root opamps_a_lines.tcl]
    rename oratrim::opamp::offset_pending kept_pending
    proc oratrim::opamp::offset_pending {} { return {} }
} -body {
    list [catch {oratrim::cli::size $work chip_a [file join $cases opamps_past.tcl]} msg] $msg
} -cleanup {
    file delete -force $work
    rename oratrim::opamp::offset_pending {}
    rename kept_pending oratrim::opamp::offset_pending
} -match glob -output {*sigma_rss_mV = 2.0005 (gate 2.0 mV, architecture 2.6: not met*budget_closes = no: sigma RSS 2.0005 mV*} \
  -result {1 {chip_a: sigma RSS 2.0005 mV is over the 2.0 mV gate of architecture 2.6; largest line a12 1.5465 mV*}}

test budget-5.4 {bin/oratrim size chip_a with chip A's roles pending their redraw (as committed): the same over-gate file passes and prints the gate's RSS with those lines at their own lines} -setup {
    set work [scratch_root opamps_a_lines.tcl]
} -body {
    list [catch {oratrim::cli::size $work chip_a [file join $cases opamps_past.tcl]} msg]
} -cleanup {
    file delete -force $work
} -match glob -output {*sigma_rss_mV = 2.0005 (gate 2.0 mV, architecture 2.6: not met*sigma_rss_gate_mV = 1.8167 (the lines pending the op-amps' redraw, la, a12, a3, at their own lines: met*} -result {0}

test budget-6.1 {the gate takes a pending line at its own line: la at 20 mV pending passes when the other lines close; a12 just over the gate (not pending) still fails} -body {
    set rows [rows_of core 0.21 0.21 la 0.3 20.0 a12 1.3 1.3 a3 0.7 0.7]
    set b [dict create chip chip_a gain 3 sigma $rows sys {} coeff {8.5 x} area {} block_um2 0 whole 0 top tsense_a pending {la}]
    set pass [catch {oratrim::budget::gate $b}]
    set big [expr {sqrt(4.0 - 0.21**2 - 0.3**2 - 0.7**2) * 1.0001}]
    set b2 [dict replace $b sigma [rows_of core 0.21 0.21 la 0.3 20.0 a12 1.3 $big a3 0.7 0.7]]
    set fail [catch {oratrim::budget::gate $b2} msg]
    list $pass $fail [string match "*pending the op-amps' redraw, la,*" $msg]
} -result {0 1 1}

test budget-6.2 {the same la at 20 mV fails the gate when no role is pending} -body {
    set rows [rows_of core 0.21 0.21 la 0.3 20.0 a12 1.3 1.3 a3 0.7 0.7]
    catch {oratrim::budget::gate [dict create chip chip_a gain 3 sigma $rows sys {} coeff {8.5 x} area {} block_um2 0 whole 0 top tsense_a]}
} -result 1

test budget-6.3 {gate_rows puts only the named rows that are over their lines at their lines} -body {
    lmap r [oratrim::budget::gate_rows [rows_of la 0.3 5.0 a12 1.3 1.0 a3 0.7 0.9] {la a12}] { dict get $r value }
} -result {0.3 1.0 0.9}

# --- op-amp areas at their offset lines ---------------------------------------------------

test budget-7.1 {the committed op-amp areas at their lines read, both chips, every role} -body {
    set a [oratrim::budget::read_line_areas [file join $root char opamp_line_areas.tcl]]
    lmap chip {chip_a chip_b} { lsort [dict keys [dict get $a $chip]] }
} -result {{a12 a3 la} {a12 a3 la}}

test budget-7.2 {a garbled, an unknown role, a zero area, an entry without its run and a missing file each fail} -body {
    lmap f {line_areas_garbled.tcl line_areas_unknown_role.tcl line_areas_bad_area.tcl line_areas_no_run.tcl no_such_line_areas.tcl} {
        list [catch {oratrim::budget::read_line_areas [file join $cases $f]} msg] [lindex [regexp -inline {: [^:]*$} $msg] 0]
    }
} -match glob -result {{1 *} {1 {*unknown op-amp role "a4" (la, a12, a3)}} {1 {*area_um2 '0' is not a positive number}} {1 {*what the area is and the run must both be named}} {1 {*no such dict file}}}

test budget-7.3 {line_areas_of keeps the pending roles of the chip only; a chip the file does not name gives none} -body {
    set a [oratrim::budget::read_line_areas [file join $cases line_areas.tcl]]
    list [lsort [dict keys [oratrim::budget::line_areas_of $a chip_a {la a12}]]] \
        [lsort [dict keys [oratrim::budget::line_areas_of $a chip_a {a3 la}]]] \
        [dict keys [oratrim::budget::line_areas_of $a chip_b {la}]] [oratrim::budget::line_areas_of $a nokit_chip {la}]
} -result {la {a3 la} {} {}}

test budget-7.4 {an op-amp at its line: 2 x 1500.5 um2 projected in place of the drawn la cells, over its 3000 um2 line by 1; 2 x 1499.5 under it} -body {
    set out {}
    foreach a {1500.5 1499.5} {
        set rows [oratrim::budget::area_rows chip_a $::sizes_a \
            [dict create core 10000 opamp_la 900 opamp_a12 1800 opamp_a3 3500] {8.5 architecture} \
            [dict create la [list $a "test area" "test run"]]]
        set b [dict create area $rows block_um2 30000 whole 0 top tsense_a]
        lappend out [format %.1f [row_value $rows la]] [lsearch -all -inline -glob [oratrim::budget::area_text $b] warning:*]
    }
    set out
} -result {3001.0 {{warning: area_la_um2 = 3001 is over its line 3000 um2 by 1 um2 (projected at its line)}} 2999.0 {}}

test budget-7.5 {case_budget with areas at the lines: la and a3 projected (2 x 1500.5, 1 x 5000), a12 drawn; the block grows by the hand difference} -body {
    set plain [case_budget opamps_a_lines.tcl]
    set at [case_budget opamps_a_lines.tcl measured.tcl mag line_areas.tcl]
    set rows [dict get $at area]
    set drawn_la [row_value [dict get $plain area] la]
    set drawn_a3 [row_value [dict get $plain area] a3]
    set want [expr {[dict get $plain block_um2] - $drawn_la - $drawn_a3 + 3001.0 + 5000.0}]
    list [lmap n {la a12 a3} { row_source $rows $n }] \
        [expr {abs([dict get $at block_um2] - $want) < 1e-6}]
} -result {{{projected at its line} drawn {projected at its line}} 1}

tcltest::cleanupTests
