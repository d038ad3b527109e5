# Tests of oratrim::opamp: the window edges (a case just past each of the four edges and one
# just inside), the worst corner picked in both orders, the gain and phase-margin formulas at
# a hand operating point, the MIM card against the kit's parameter sets, the leaf devices against
# the drawn leaves' schematics, the required ranges,
# a role that meets everything (tables with every gm/gds ten times the kit's, 20 uA per op-amp),
# the least k (2, one below it never chosen), the rejections on the committed tables, a garbled
# and a missing gm/ID table, a char table without V_EB, the command, the counts file (written only
# when every role passes, through a temp file read back by the op-amp cells' reader; removed on a
# rejection), and one second source: chip A's a12 op-amp at k = 2 as a plain schematic of kit
# devices, simulated open loop at tt in ngspice (about 5 s of the suite's time).
# Run from the repository root: tclsh tests/opamp.test

package require tcltest 2.5
namespace import tcltest::test

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
foreach stage {spec equations char size gmid opamp netlist} { source [file join $root oratrim $stage.tcl] }
set cases [file join $here cases opamp]

# Matches when the actual number is within tol of the expected one; expected is "value tol".
proc approx {expected actual} {
    lassign $expected value tol
    return [expr {[string is double -strict $actual] && abs($actual - $value) <= $tol}]
}
tcltest::customMatch approx approx

set tables [oratrim::gmid::load $root]
lassign [oratrim::size::load_chip $root chip_a] spec_a table_a sizes_a
set ctx_a [oratrim::opamp::context $spec_a $sizes_a $table_a]

# Returns a hand operating point: every device at vgs 0.5 V, gm/ID 20 /V, gm/gds 100, vdsat 0.1 V,
# I_b 0.1 uA, 0.2 uA per opamp_out leaf; args are pairs DEVICE.COLUMN value that replace one.
proc hand_op {args} {
    set op [dict create ib_A 1e-7 i_unit_A 2e-7]
    foreach d {in load tail cs cur} {
        dict set op $d [dict create id_w 5e-8 vgs 0.5 gm_id 20.0 gm_gds 100.0 vdsat 0.1]
    }
    foreach {key value} $args {
        if {[string first . $key] < 0} { dict set op $key $value; continue }
        lassign [split $key .] d column
        dict set op $d $column $value
    }
    return $op
}

# Returns op with one device's column set to value (a copy; op itself is left alone).
proc with {op device column value} {
    dict set op $device $column $value
    return $op
}

# Returns a dict corner -> op of the same op at the three window corners; overrides are corner op pairs.
proc window_ops {op args} {
    set ops [dict create]
    foreach corner [oratrim::opamp::window_corners] { dict set ops $corner $op }
    return [dict merge $ops [dict create {*}$args]]
}

# Returns {corner edge margin_mV} of each window miss of la at ops, with V_bias = vb_V at 1.62 V.
proc la_misses {ops vb_V} {
    set ctx [dict replace $::ctx_a vtop_ratio [expr {$vb_V / 1.62}]]
    return [lmap m [oratrim::opamp::window_misses $ops la $ctx] {
        list [lindex $m 0] [lindex $m 1] [format %.1f [lindex $m 2]]
    }]
}

# The la hand point of the window tests (opamp_half_p, 1.62 V at ss_cold and sf_cold):
#   input low  = max(V_GS load 0.5, V_GS cs 0.4) + VDSAT in 0.05 + 0.05 - V_SG in 0.40 = 0.200 V
#   input high = 1.62 - VDSAT tail 0.07 - 0.05 - 0.40 = 1.100 V
#   output low = VDSAT cs 0.08 + 0.05 = 0.13 V (required from 1.62 - 0.9 = 0.72 V)
#   output high = 1.62 - VDSAT cur 0.10 - 0.05 = 1.47 V (required up to 1.62 - 0.35 = 1.27 V)
set la_op [hand_op load.vgs 0.5 cs.vgs 0.4 in.vdsat 0.05 in.vgs 0.40 tail.vdsat 0.07 cs.vdsat 0.08 cur.vdsat 0.10]

# Returns the committed tables with every gm/gds times f (a stand-in for higher-gain devices).
proc gds_times {f} {
    dict map {key t} $::tables {
        dict set t curves [lmap c [dict get $t curves] { dict set c gm_gds [lmap v [dict get $c gm_gds] { expr {$v * $f}}] }]
        set t
    }
}

# --- the window edges -------------------------------------------------------------------

test opamp-1.1 {the hand point's windows: 0.200 to 1.100 V in, 0.130 to 1.470 V out at 1.62 V} -body {
    lmap v [dict values [oratrim::opamp::windows $la_op la 1.62]] { format %.3f $v }
} -result {0.200 1.100 0.130 1.470}

test opamp-1.2 {input low edge: V_bias 0.199 V is 1 mV past it at ss_cold and sf_cold (ff_hot's V_bias is 0.243 V); 0.201 V passes} -body {
    list [la_misses [window_ops $la_op] 0.199] [la_misses [window_ops $la_op] 0.201]
} -result {{{ss_cold in_low -1.0} {sf_cold in_low -1.0}} {}}

test opamp-1.3 {input high edge: with V_SG of the pair 1.20 V the window ends at 0.300 V; V_bias 0.301 V misses by 1 mV, 0.299 V passes} -body {
    set ops [window_ops [with $la_op in vgs 1.20]]
    list [la_misses $ops 0.301] [la_misses $ops 0.299]
} -result {{{ss_cold in_high -1.0} {sf_cold in_high -1.0}} {}}

test opamp-1.4 {output low edge: VDSAT of the common source 0.671 V puts it at 0.721 V, 1 mV over VDD - 0.9 V at 1.62 V; 0.669 V passes} -body {
    list [la_misses [window_ops [with $la_op cs vdsat 0.671]] 0.3] [la_misses [window_ops [with $la_op cs vdsat 0.669]] 0.3]
} -result {{{ss_cold out_low -1.0} {sf_cold out_low -1.0}} {}}

test opamp-1.5 {output high edge: VDSAT of the current source 0.301 V leaves VDD - 0.351 V, 1 mV under VDD - 0.35 V at every corner; 0.299 V passes} -body {
    list [la_misses [window_ops [with $la_op cur vdsat 0.301]] 0.3] [la_misses [window_ops [with $la_op cur vdsat 0.299]] 0.3]
} -result {{{ss_cold out_high -1.0} {sf_cold out_high -1.0} {ff_hot out_high -1.0}} {}}

test opamp-1.6 {an NMOS-input half (a12): input low = V_GS in + VDSAT tail + 0.05, high = VDD - max(V_SG load, V_SG cs) + V_GS in - VDSAT in - 0.05} -body {
    set op [hand_op in.vgs 0.55 tail.vdsat 0.08 load.vgs 0.45 cs.vgs 0.6 in.vdsat 0.06 cur.vdsat 0.07 cs.vdsat 0.09]
    lmap v [dict values [oratrim::opamp::windows $op a12 1.62]] { format %.3f $v }
} -result {0.680 1.460 0.120 1.480}

test opamp-1.7 {the pair's drains sit at the higher of the load's and the common source's V_GS, in both orders} -body {
    set a [oratrim::opamp::windows [hand_op load.vgs 0.6 cs.vgs 0.4] la 1.8]
    set b [oratrim::opamp::windows [hand_op load.vgs 0.4 cs.vgs 0.6] la 1.8]
    list [format %.3f [dict get $a in_lo]] [format %.3f [dict get $b in_lo]]
} -result {0.250 0.250}

# --- the worst corner, in both orders ----------------------------------------------------

test opamp-2.1 {two corners missing the input low edge by 1 and 11 mV: the worse is first, whichever corner it is} -body {
    set wide [with $la_op in vgs 0.39]
    list [lindex [la_misses [window_ops $la_op sf_cold $wide] 0.199] 0] [lindex [la_misses [window_ops $la_op ss_cold $wide] 0.199] 0]
} -result {{sf_cold in_low -11.0} {ss_cold in_low -11.0}}

test opamp-2.2 {least: unequal values in both orders, and a tie keeps the first} -body {
    list [oratrim::opamp::least {ss_cold 3.0 ff_hot -2.0}] [oratrim::opamp::least {ff_hot -2.0 ss_cold 3.0}] \
        [oratrim::opamp::least {sf_cold 1.0 ff_hot 1.0}]
} -result {{ff_hot -2.0} {ff_hot -2.0} {sf_cold 1.0}}

test opamp-2.3 {the rejection names the worse corner first: a12 with V_bias = 0.08 VDD misses at ff_hot (0.158 V at 1.98 V) more than at the cold corners} -body {
    catch {oratrim::opamp::choose [gds_times 10] a12 [dict replace $ctx_a vtop_ratio 0.08]} msg
    string range $msg 0 60
} -match glob -result {a12 of chip_a at ff_hot: input low edge missed by *}

# --- gain and phase margin at a hand point ------------------------------------------------

test opamp-3.1 {gain: gm1 = 20 x 0.1 uA = 2 uS, gds1 = 2 uS / 100 + 2 uS / 100 = 40 nS, A1 = 50; gm2 = 20 x 2 uA = 40 uS,\
        gds2 = 0.8 uS + 1/200 kohm = 5.8 uS, A2 = 6.897: 50.75 dB} -body {
    set f [oratrim::opamp::figures [hand_op] a12 tt 1 10 1]
    list [format %.2f [dict get $f stage1_dB]] [format %.3f [expr {10 ** ([dict get $f stage2_dB] / 20)}]] [format %.2f [dict get $f gain_dB]]
} -result {33.98 6.897 50.75}

test opamp-3.2 {phase margin: Cc = 206.045 fF, GBW = 2 uS / Cc, p2 = 40 uS / 2 pF, z = 40 uS / Cc: 90 - atan(0.4853) - atan(0.05) = 61.25 deg} -body {
    set f [oratrim::opamp::figures [hand_op] a12 tt 1 10 1]
    set cc 206.045e-15
    set want [expr {90 - 180 / acos(-1) * (atan((2e-6 / $cc) / (40e-6 / 2e-12)) + atan((2e-6 / $cc) / (40e-6 / $cc)))}]
    list [format %.4f [dict get $f pm_deg]] [format %.4f $want] [format %.1f [dict get $f gm_ratio]] [format %.3f [dict get $f idd_uA]]
} -result {61.2489 61.2489 20.0 2.300}

test opamp-3.3 {no resistive load (la): the second stage is gm2 / (gds_cs + gds_cur) = 50} -body {
    format %.3f [expr {10 ** ([dict get [oratrim::opamp::figures [hand_op] la tt 1 10 1] stage2_dB] / 20)}]
} -result 50.000

test opamp-3.4 {gm ratio and phase margin just past their limits: the least m and c meet them, one less does not} -body {
    set ops [dict map {c op} [dict create {*}[concat {*}[lmap c [dict keys [oratrim::opamp::corners]] { list $c [hand_op] }]]] { set op }]
    set m [oratrim::opamp::least_m $ops la 1 0]
    set c [oratrim::opamp::least_c $ops la 1 $m]
    set r_m [dict get [oratrim::opamp::figures [hand_op] la tt 1 $m 1] gm_ratio]
    set r_m1 [dict get [oratrim::opamp::figures [hand_op] la tt 1 [expr {$m - 1}] 1] gm_ratio]
    set pm_c [tcl::mathfunc::min {*}[lmap k [dict keys $ops] { dict get [oratrim::opamp::figures [hand_op] la $k 1 $m $c] pm_deg }]]
    set pm_c1 [tcl::mathfunc::min {*}[lmap k [dict keys $ops] { dict get [oratrim::opamp::figures [hand_op] la $k 1 $m [expr {$c - 1}]] pm_deg }]]
    list $m [expr {$r_m >= 10 && $r_m1 < 10}] [expr {$pm_c >= 60 && ($c == 1 || $pm_c1 < 60)}]
} -result {5 1 1}

# --- the MIM card against the kit -----------------------------------------------------------

# Returns the text of a file of the kit's combined models (path under combined/); missing is an error.
proc kit_text {rel} {
    set kit [expr {[info exists ::env(PDK_ROOT)] ? [file join $::env(PDK_ROOT) sky130A libs.tech combined] : ""}]
    set path [file join $kit $rel]
    if {$kit eq "" || ![file isfile $path]} { error "kit file $rel not found (PDK_ROOT unset or wrong)" }
    set fh [open $path]; set text [read $fh]; close $fh
    return $text
}

test opamp-4.1 {mim_card: sw_cap_mim_ca and sw_cap_mim_dw of the kit's nom, high and low capacitor sets; cap_mim_m3_1 is ca (w + dw)(l + dw)} -body {
    set num {(-?[0-9.]+(?:e-?[0-9]+)?)}
    set out {}
    foreach set {nom high low} {
        set text [kit_text continuous/parameters_cap_$set.spice]
        regexp "sw_cap_mim_ca = \\{$num\\+corner_factor\\*$num\\}" $text -> ca0 dca
        regexp "sw_cap_mim_dw = \\{$num\\+corner_factor\\*$num\\}" $text -> dw0 ddw
        set card [dict get [oratrim::opamp::mim_card] $set]
        lappend out [expr {abs(1e15 * ($ca0 + $dca) - [dict get $card ca_fF_per_um2]) < 1e-9}] \
            [expr {abs(1e6 * ($dw0 + $ddw) - [dict get $card dw_um]) < 1e-9}]
    }
    set sub [kit_text continuous/models_capacitors.spice]
    lappend out [regexp {\.param\s+wc = \{w\+sw_cap_mim_dw\*1e6\}} $sub] \
        [regexp {carea = \{sw_cap_mim_ca\*wc\*lc\*} $sub] [format %.3f [expr {1e15 * [oratrim::opamp::mim_unit_F nom]}]]
} -result {1 1 1 1 1 1 1 1 206.045}

test opamp-4.2 {the leaf devices the sizing counts are the drawn leaves' schematics (leaf/NAME.spice): device, W and L of each} -body {
    set out {}
    dict for {leaf devs} [oratrim::opamp::leaf_devices] {
        set fh [open [file join $root leaf $leaf.spice]]; set text [read $fh]; close $fh
        set names [dict get {opamp_half_n {in xmin load xmload tail xmtail} opamp_half_p {in xmin load xmload tail xmtail}
            opamp_out {mn xmn mp xmp}} $leaf]
        dict for {role dev} $devs {
            lassign $dev kit w l
            set inst [dict get $names $role]
            lappend out [regexp -line "^$inst \\S+ \\S+ \\S+ \\S+ sky130_fd_pr__$kit w=$w l=$l\$" $text]
        }
    }
    set fh [open [file join $root leaf mim_cap.spice]]; set text [read $fh]; close $fh
    set side [format %g [oratrim::opamp::mim_side_um]]
    lappend out [regexp -line "^xc1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=$side l=$side\$" $text]
} -result {1 1 1 1 1 1 1 1 1}

# --- the required ranges -----------------------------------------------------------------------

test opamp-5.1 {a3's binding output range for chip A is Eq. 10 at gain 3: 149.8 to 255.8 mV; la's input at ss_cold is 1.62 / 6 V} -body {
    set a3 [oratrim::opamp::required a3 $ctx_a ss_cold common]
    set la [oratrim::opamp::required la $ctx_a ss_cold common]
    list [format %.1f [expr {1e3 * [dict get $a3 out_lo]}]] [format %.1f [expr {1e3 * [dict get $a3 out_hi]}]] \
        [format %.3f [dict get $la in_lo]] [format %.3f [dict get $la out_lo]] [format %.3f [dict get $la out_hi]]
} -result {149.8 255.8 0.270 0.720 1.270}

test opamp-5.2 {a12's input range at ff_hot from the char table by hand: V_bias 0.33 V + V_EB at 125 C, I_1 = 0.33 V / R_1, I_2 = 0.33 V / R_2, -+ 20 mV} -body {
    set vb 0.33
    set i1 [expr {1e6 * $vb / [dict get $sizes_a r1_ohm]}]
    set i2 [expr {1e6 * $vb / [dict get $sizes_a r2_ohm]}]
    set e1 [expr {$vb + 1e-3 * [oratrim::char::veb_mV $table_a 1 $i1 125]}]
    set e2 [expr {$vb + 1e-3 * [oratrim::char::veb_mV $table_a 2 [expr {$i2 / 12.0}] 125]}]
    set r [oratrim::opamp::required a12 $ctx_a ff_hot common]
    list [expr {abs([dict get $r in_lo] - ($e1 - 0.02)) < 1e-12}] [expr {abs([dict get $r in_hi] - ($e2 + 0.02)) < 1e-12}] \
        [dict get $r out_lo] [dict get $r out_hi]
} -result {1 1 0.45 1.45}

test opamp-5.3 {V_EB below the table's grid is extrapolated with V_T ln(I / 0.10 uA); at the grid's end it is the table's} -body {
    set vt_mV [expr {1e3 * [oratrim::equations::vt_V [oratrim::equations::kelvin 125]]}]
    set at_end [oratrim::char::veb_mV $table_a 1 0.10 125]
    list [expr {abs([oratrim::opamp::veb_mV $table_a 1 0.04 125] - ($at_end + $vt_mV * log(0.4))) < 1e-9}] \
        [expr {[oratrim::opamp::veb_mV $table_a 1 0.10 125] == $at_end}]
} -result {1 1}

test opamp-5.4 {an unknown role or mode is an error naming both} -body {
    list [catch {oratrim::opamp::required nokit $ctx_a tt common} a] $a [catch {oratrim::opamp::required la $ctx_a tt gains} b] $b
} -result {1 {no required range for role "nokit" in mode "common"} 1 {no required range for role "la" in mode "gains"}}

# --- the choice -------------------------------------------------------------------------------

test opamp-6.1 {the I_b band: every I_b in it puts the pair at gm/ID 18 to 22 /V at tt, its grid neighbours fall outside} -body {
    set out {}
    foreach role {la a12} {
        set band [dict keys [oratrim::opamp::ib_band $tables $role chip_a]]
        set grid [oratrim::opamp::ib_grid_uA]
        set lo [lindex $grid [expr {[lsearch -exact $grid [lindex $band 0]] - 1}]]
        set hi [lindex $grid [expr {[lsearch -exact $grid [lindex $band end]] + 1}]]
        set g [lmap ib [list $lo {*}$band $hi] { dict get [oratrim::opamp::op_point $tables $role $ib tt] in gm_id }]
        lappend out [expr {[lindex $g 0] > 22}] [expr {[tcl::mathfunc::min {*}[lrange $g 1 end-1]] >= 18 && [tcl::mathfunc::max {*}[lrange $g 1 end-1]] <= 22}] \
            [expr {[lindex $g end] < 18}]
    }
    set out
} -result {1 1 1 1 1 1}

# Puts in place a stand-in of oratrim::opamp::limits with idd_max_uA set to IDD (uA), a wider
# supply bound for the cases that need one; returns nothing. end_idd takes it away.
proc with_idd {idd} {
    rename oratrim::opamp::limits oratrim::opamp::limits_kept
    proc oratrim::opamp::limits {} "dict replace \[oratrim::opamp::limits_kept\] idd_max_uA $idd"
}

# Puts the kept oratrim::opamp::limits back in place of with_idd's stand-in; returns nothing.
proc end_idd {} {
    rename oratrim::opamp::limits {}
    rename oratrim::opamp::limits_kept oratrim::opamp::limits
}

test opamp-6.2 {a role that meets everything: a12 of chip A with every gm/gds ten times the table's and 20 uA per op-amp} -setup {
    with_idd 20.0
} -body {
    set ch [oratrim::opamp::choose [gds_times 10] a12 $ctx_a]
    set ok 1
    foreach corner [dict keys [oratrim::opamp::corners]] {
        set f [oratrim::opamp::figures [dict get $ch ops $corner] a12 $corner [dict get $ch k] [dict get $ch m] [dict get $ch c]]
        if {[dict get $f gain_dB] < 80 || [dict get $f pm_deg] < 60 || [dict get $f gm_ratio] < 10} { set ok 0 }
    }
    list [dict get $ch ib_uA] [dict get $ch k] [dict get $ch m] [dict get $ch c] $ok \
        [llength [oratrim::opamp::window_misses [dict get $ch ops] a12 $ctx_a]] [expr {[dict get $ch idd_uA] <= 20}]
} -cleanup {
    end_idd
} -result {0.47 2 26 3 1 0 1}

test opamp-6.2a {k = 1, one below the least k, is never chosen: in case 6.2's stand-in k 1, m 13, c 3 meets every figure with less current, yet the choice is k 2} -setup {
    with_idd 20.0
} -body {
    set g [gds_times 10]
    lassign [oratrim::opamp::ops_at $g a12 0.47] - ops
    set ok 1
    dict for {corner op} $ops {
        set f [oratrim::opamp::figures $op a12 $corner 1 13 3]
        if {[dict get $f gain_dB] < 80 || [dict get $f pm_deg] < 60 || [dict get $f gm_ratio] < 10} { set ok 0 }
    }
    set idd1 [dict get [oratrim::opamp::candidate a12 0.47 $ops 1 13 3] idd_uA]
    set ch [oratrim::opamp::choose $g a12 $ctx_a]
    list [dict get [oratrim::opamp::limits] k_min] $ok [expr {$idd1 < [dict get $ch idd_uA]}] [dict get $ch k]
} -cleanup {
    end_idd
} -result {2 1 1 2}

test opamp-6.2b {at 15 uA the same stand-in is rejected: at k = 2 the most m that 15 uA allows (19) leaves gm2/gm1 under 10} -body {
    catch {oratrim::opamp::choose [gds_times 10] a12 $ctx_a} msg opts
    lassign [oratrim::opamp::ops_at $tables a12 0.47] - ops
    set cap [oratrim::opamp::m_cap $ops a12 2]
    set worst [tcl::mathfunc::min {*}[lmap {c op} $ops { dict get [oratrim::opamp::figures $op a12 $c 2 $cap 1] gm_ratio }]]
    list $msg [dict get $opts -errorcode] $cap [format %.1f $worst]
} -result {{a12 of chip_a: no m keeps gm2/gm1 >= 10.0 within 15.0 uA at tt (I_b = 0.47 uA)} {ORATRIM OPAMP_REJECTED {}} 19 7.4}

test opamp-6.2c {every choice the sizing can make is one the op-amp cells take: k_min and k_max, m_max, c_max and the I_b grid within oratrim::netlist's limits} -body {
    set lim [oratrim::opamp::limits]
    set nl $oratrim::netlist::opamp_limits
    set grid [oratrim::opamp::ib_grid_uA]
    lassign $oratrim::netlist::opamp_ib_uA ib_lo ib_hi
    list [expr {[dict get $lim k_min] == [lindex [dict get $nl k] 0]}] [expr {[dict get $lim k_max] <= [lindex [dict get $nl k] 1]}] \
        [expr {[dict get $lim m_max] <= [lindex [dict get $nl m] 1]}] [expr {[dict get $lim c_max] <= [lindex [dict get $nl c] 1]}] \
        [expr {[lindex $grid 0] == $ib_lo && [lindex $grid end] == $ib_hi}]
} -result {1 1 1 1 1}

test opamp-6.3 {on the committed tables a12 of chip A is rejected: at k = 2 no m within 15 uA meets the gm ratio, so the error code carries no choice} -body {
    set failed [catch {oratrim::opamp::choose $tables a12 $ctx_a} msg opts]
    list $failed [dict get $opts -errorcode] $msg
} -result {1 {ORATRIM OPAMP_REJECTED {}} {a12 of chip_a: no m keeps gm2/gm1 >= 10.0 within 15.0 uA at tt (I_b = 0.47 uA)}}

test opamp-6.4 {la of chip A can't be evaluated at ff_hot: the pfet_01v8_lvt ff table starts above the pair's density; that rejects it} -body {
    oratrim::opamp::choose $tables la $ctx_a
} -returnCodes error -match glob -result {la of chip_a: no I_b in the gm/ID band (0.0047 to 0.047 uA) can be evaluated at every corner; at I_b = 0.047 uA, at ff_hot the tables do not cover*pfet_01v8_lvt ff*}

test opamp-6.5 {size entries of a choice: ROLE_k, ROLE_m, ROLE_c, ROLE_ib_uA} -body {
    oratrim::opamp::size_entries [dict create role a12 ib_uA 0.47 k 1 m 13 c 3]
} -result {a12_k 1 a12_m 13 a12_c 3 a12_ib_uA 0.47}

# --- garbled and missing inputs ------------------------------------------------------------------

set work [file join /tmp oratrim_opamp_test_[pid]]

# Makes a work root with the repository's chips, char and gmid folders; returns nothing.
proc work_root {} {
    file delete -force $::work
    file mkdir $::work
    foreach d {chips char gmid} { file copy [file join $::root $d] [file join $::work $d] }
}

test opamp-7.1 {a garbled gm/ID table: the command fails naming the file and the line, printing nothing} -setup {
    work_root
    file copy -force [file join $cases garbled_table.csv] [file join $work gmid nfet_01v8_sf.csv]
} -body {
    list [catch {oratrim::opamp::chip_report $work chip_a} msg] $msg
} -cleanup {
    file delete -force $work
} -match glob -result {1 {*/gmid/nfet_01v8_sf.csv line 9: gm_id "2O.5" is not a number}}

test opamp-7.2 {a missing gm/ID table: the command fails naming it} -setup {
    work_root
    file delete [file join $work gmid pfet_01v8_lvt_fs.csv]
} -body {
    list [catch {oratrim::opamp::chip_report $work chip_a} msg] $msg
} -cleanup {
    file delete -force $work
} -match glob -result {1 {*/gmid/pfet_01v8_lvt_fs.csv: no such gm/ID table*}}

test opamp-7.3 {a char table without the V_EB columns: a12's input range can't be computed, an error naming the command} -body {
    set hand [oratrim::char::read [file join $here cases char hand.csv]]
    oratrim::opamp::required a12 [dict replace $ctx_a table $hand] tt common
} -returnCodes error -match glob -result {*hand.csv: no veb1_mV, veb2_mV columns (a table from before them: run bin/oratrim char CHIP)}

test opamp-7.4 {the command: usage, and a chip whose roles are rejected prints every role and that no counts file is written, then fails naming them} -body {
    set a [catch {oratrim::cli::opamps $root ../chip_a} msg_a]
    set b [catch {exec tclsh [file join $root bin oratrim] opamps chip_a} out]
    list $a [string match {usage: oratrim opamps CHIP*} $msg_a] $b [regexp -line {^a12_rejected = a12 of chip_a: no m keeps gm2/gm1} $out] \
        [regexp -line {^la_rejected = la of chip_a: } $out] [regexp -line {^counts_file = not written \(3 role\(s\) rejected\); } $out] \
        [regexp {oratrim opamps: 3 op-amp role\(s\) rejected} $out] [file exists [file join $root build chip_a opamps.tcl]]
} -result {1 1 1 1 1 1 1 0}

# --- the counts file --------------------------------------------------------------------------

# A choice of every role as the sizing would hand them over (size_entries), the op-amp cells'
# stand-ins: la 2/4/4, a12 4/6/6, a3 3/6/6.
set entries [dict create]
foreach {role k m c ib} {la 2 4 4 0.047 a12 4 6 6 0.47 a3 3 6 6 0.047} {
    set entries [dict merge $entries [oratrim::opamp::size_entries [dict create role $role ib_uA $ib k $k m $m c $c]]]
}

# Returns the files left in folder DIR (dot files too), sorted.
proc left_in {dir} {
    lsort [glob -nocomplain -tails -directory $dir -types f * .*]
}

test opamp-9.1 {every role passing: build/CHIP/opamps.tcl written, comment lines naming its generator, the cells' reader reads it back equal, no temp file left} -setup {
    file delete -force $work
} -body {
    set line [oratrim::opamp::commit_counts $work chip_a $entries {}]
    set path [file join $work build chip_a opamps.tcl]
    set fh [open $path]; set text [read $fh]; close $fh
    list $line [string match "# Generated file, do not edit: written by `bin/oratrim opamps chip_a`*" $text] \
        [expr {[oratrim::netlist::read_counts $path chip_a] eq $entries}] [dict keys $entries] [left_in [file dirname $path]]
} -cleanup {
    file delete -force $work
} -result {{counts_file = build/chip_a/opamps.tcl written} 1 1 {la_k la_m la_c la_ib_uA a12_k a12_m a12_c a12_ib_uA a3_k a3_m a3_c a3_ib_uA} opamps.tcl}

test opamp-9.2 {one role rejected: nothing written, the earlier counts file removed, and the line says so} -setup {
    file delete -force $work
    oratrim::opamp::commit_counts $work chip_a $entries {}
} -body {
    set line [oratrim::opamp::commit_counts $work chip_a [dict remove $entries a3_k a3_m a3_c a3_ib_uA] {{a3 of chip_a: rejected}}]
    list $line [left_in [file join $work build chip_a]]
} -cleanup {
    file delete -force $work
} -result {{counts_file = not written (1 role(s) rejected); the earlier build/chip_a/opamps.tcl removed, so that no op-amp cell is built from it} {}}

test opamp-9.3 {every role rejected and no earlier file: nothing written, and the line says there was none} -setup {
    file delete -force $work
} -body {
    list [oratrim::opamp::commit_counts $work chip_a {} {a b c}] [file exists [file join $work build chip_a opamps.tcl]]
} -cleanup {
    file delete -force $work
} -result {{counts_file = not written (3 role(s) rejected); no earlier build/chip_a/opamps.tcl to remove} 0}

test opamp-9.4 {a choice the cells can't take (a12_k 1) fails the read-back: nothing written, no temp file, the earlier file removed} -setup {
    file delete -force $work
    oratrim::opamp::commit_counts $work chip_a $entries {}
} -body {
    set code [catch {oratrim::opamp::commit_counts $work chip_a [dict replace $entries a12_k 1] {}} msg]
    list $code $msg [left_in [file join $work build chip_a]]
} -cleanup {
    file delete -force $work
} -match glob -result {1 {*.opamps_tmp*: a12_k = '1' is not a whole number from 2 to 32 (*); the earlier build/chip_a/opamps.tcl removed, so that no op-amp cell is built from it} {}}

test opamp-9.5 {a role missing from a run with no rejection (a bug upstream) fails the read-back naming the key, and writes nothing} -setup {
    file delete -force $work
} -body {
    set code [catch {oratrim::opamp::commit_counts $work chip_a [dict remove $entries la_ib_uA] {}} msg]
    list $code $msg [left_in [file join $work build chip_a]]
} -cleanup {
    file delete -force $work
} -match glob -result {1 {*: counts have no key la_ib_uA (*); no earlier build/chip_a/opamps.tcl to remove} {}}

test opamp-9.6 {the command on a work root whose gm/ID table is garbled fails and removes an earlier counts file, saying so} -setup {
    work_root
    file copy -force [file join $cases garbled_table.csv] [file join $work gmid nfet_01v8_sf.csv]
    oratrim::opamp::commit_counts $work chip_a $entries {}
} -body {
    list [catch {oratrim::cli::opamps $work chip_a} msg] $msg [file exists [file join $work build chip_a opamps.tcl]]
} -cleanup {
    file delete -force $work
} -match glob -result {1 {*nfet_01v8_sf.csv line 9: gm_id "2O.5" is not a number; the earlier build/chip_a/opamps.tcl removed, so that no op-amp cell is built from it} 0}

test opamp-9.7 {the command on a work root where every role is rejected removes an earlier counts file and prints that line} -setup {
    work_root
    oratrim::opamp::commit_counts $work chip_a $entries {}
} -body {
    list [catch {oratrim::cli::opamps $work chip_a} msg] [string match {3 op-amp role(s) rejected: *} $msg] \
        [file exists [file join $work build chip_a opamps.tcl]]
} -cleanup {
    file delete -force $work
} -match glob -output {*counts_file = not written (3 role(s) rejected); the earlier build/chip_a/opamps.tcl removed, so that no op-amp cell is built from it*} -result {1 1 0}

# --- second source: the chosen chip A a12 op-amp in ngspice, open loop at tt ------------------------

# Returns the deck of tests/cases/opamp/a12_open_loop.sp filled in for a choice at input common mode vcm_V.
proc a12_deck {choice vcm_V} {
    set fh [open [file join $::cases a12_open_loop.sp]]; set tpl [read $fh]; close $fh
    set k [dict get $choice k]
    set m [dict get $choice m]
    set cc {}
    for {set i 1} {$i <= [dict get $choice c]} {incr i} {
        lappend cc "xcc$i stage1_out out sky130_fd_pr__cap_mim_m3_1 w=10 l=10"
    }
    return [string map [list @LIB@ [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] \
        @IB_A@ [format %gu [dict get $choice ib_uA]] @VCM_V@ [format %.4f $vcm_V] @W_TAIL@ [expr {4 * $k}] \
        @W_HALF@ [expr {2 * $k}] @W_OUT@ [expr {2 * $m}] @CC_LINES@ [join $cc \n]] $tpl]
}

test opamp-8.1 {predicted loaded gain of chip A's a12 at tt within 3 dB of ngspice (.ac at 0.1 Hz, servo for the bias point): I_b the band's first evaluable value, k 2, the most m that 15 uA allows, the least c for 60 deg} -setup {
    file mkdir $work
} -body {
    lassign [oratrim::opamp::covered_ibs $tables a12 chip_a] ib ops
    set k [dict get [oratrim::opamp::limits] k_min]
    set m [oratrim::opamp::m_cap $ops a12 $k]
    set choice [oratrim::opamp::candidate a12 $ib $ops $k $m [oratrim::opamp::least_c $ops a12 $k $m]]
    set req [oratrim::opamp::required a12 $ctx_a tt common]
    set vcm [expr {([dict get $req in_lo] + [dict get $req in_hi]) / 2}]
    set deck [file join $work a12_open_loop.sp]
    set fh [open $deck w]; puts -nonewline $fh [a12_deck $choice $vcm]; close $fh
    set text [exec ngspice -n -b $deck 2>@1]
    if {![regexp -line {^gain_lf_dB = (\S+)} $text -> sim]} { error "ngspice printed no gain_lf_dB: $text" }
    regexp -line {^vout_V = (\S+)} $text -> vout
    set pred [dict get [oratrim::opamp::figures [dict get $choice ops tt] a12 tt [dict get $choice k] [dict get $choice m] [dict get $choice c]] gain_dB]
    puts "opamp-8.1: I_b $ib uA, k $k, m $m, c [dict get $choice c]: predicted [format %.2f $pred] dB, simulated [format %.2f $sim] dB, V(out) $vout V at V_cm [format %.4f $vcm] V"
    list [expr {abs($pred - $sim) <= 3.0}] [expr {abs($vout - $vcm) < 0.01}] [regexp -nocase {\merror\M} $text]
} -cleanup {
    file delete -force $work
} -result {1 1 0}

tcltest::cleanupTests
