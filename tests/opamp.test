# Tests of oratrim::opamp (folded-cascode first stage, common-source second stage): the window
# edges and the internal headroom's edges (a case just past each edge and one just inside), the
# worst corner picked in both orders, the gain and phase-margin formulas at a hand operating
# point, the MIM card against the kit's parameter sets, the leaf devices against the op-amp
# topology's tables, the required ranges, the choice on the committed tables (a12 passes; la and
# a3 are rejected at ff_hot, where the pfet_01v8_lvt tables do not reach the pair's density), the
# least k (2, one below it never chosen), the supply bound just past the choice, the what-if
# tables with which the sizing passes every role, a garbled and a missing gm/ID table, a char
# table without V_EB, an I_b without stated bias-leaf figures, the command, the counts file
# (written only when every role passes, through a temp file read back by the op-amp cells'
# reader; removed on a rejection), and three second sources in ngspice: chip A's chosen a12
# op-amp as a plain schematic of kit devices, open loop at tt and at ff_hot, and the bias leaf's
# stated figures at tt and ff_hot (four ngspice runs, about 20 s of the suite's time).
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
# I_b 0.1 uA, 0.2 uA per opamp_out unit, V(SCN) 0.3 V and VDD - V(SCP) 0.2 V, no gate capacitance
# on X2; args are pairs DEVICE.COLUMN value (or KEY value) that replace one.
proc hand_op {args} {
    set op [dict create ib_A 1e-7 i_unit_A 2e-7 nodes [dict create scn_V 0.3 drop_V 0.2]]
    foreach d {in tail fold fcas mir mcas pb cs cur} {
        dict set op $d [dict create id_w 5e-8 vgs 0.5 gm_id 20.0 gm_gds 100.0 vdsat 0.1]
    }
    dict set op cs cgg_F 0.0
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

# Returns a dict corner -> op of the same op at every window corner; overrides are corner op pairs.
proc window_ops {op args} {
    set ops [dict create]
    foreach corner [oratrim::opamp::window_corners] { dict set ops $corner $op }
    return [dict merge $ops [dict create {*}$args]]
}

# Returns {corner edge margin_mV} of each window or headroom miss of la at ops, with V_bias = vb_V
# at 1.62 V (so vb_V x 1.8 / 1.62 at tt and vb_V x 1.98 / 1.62 at the hot corners).
proc la_misses {ops vb_V} {
    set ctx [dict replace $::ctx_a vtop_ratio [expr {$vb_V / 1.62}]]
    return [lmap m [oratrim::opamp::window_misses $ops la $ctx] {
        list [lindex $m 0] [lindex $m 1] [format %.1f [lindex $m 2]]
    }]
}

# The la hand point of the window tests (opamp_half_p, 1.62 V at ss_cold and sf_cold):
#   input low  = V(SCN) 0.30 + VDSAT in 0.05 + 0.05 - V_SG in 0.20 = 0.200 V
#   input high = 1.62 - VDSAT tail 0.07 - 0.05 - 0.20 = 1.300 V
#   output low = VDSAT cs 0.08 + 0.05 = 0.13 V (required from 1.62 - 0.9 = 0.72 V)
#   output high = 1.62 - VDSAT cur 0.10 - 0.05 = 1.47 V (required up to 1.62 - 0.35 = 1.27 V)
set la_op [hand_op in.vgs 0.20 in.vdsat 0.05 tail.vdsat 0.07 cs.vdsat 0.08 cur.vdsat 0.10]

# Puts in place a stand-in of oratrim::opamp::limits with KEY set to VALUE (pairs), for the cases
# that move a limit; returns nothing. end_limits takes it away.
proc with_limits {args} {
    rename oratrim::opamp::limits oratrim::opamp::limits_kept
    proc oratrim::opamp::limits {} "dict replace \[oratrim::opamp::limits_kept\] $args"
}

# Puts the kept oratrim::opamp::limits back in place of with_limits' stand-in; returns nothing.
proc end_limits {} {
    rename oratrim::opamp::limits {}
    rename oratrim::opamp::limits_kept oratrim::opamp::limits
}

# --- the window edges -------------------------------------------------------------------

test opamp-1.1 {the hand point's windows: 0.200 to 1.300 V in, 0.130 to 1.470 V out at 1.62 V} -body {
    lmap v [dict values [oratrim::opamp::windows $la_op la 1.62]] { format %.3f $v }
} -result {0.200 1.300 0.130 1.470}

test opamp-1.2 {input low edge (the pair saturated over the fold node at V(SCN)): V_bias 0.199 V is 1 mV past it at ss_cold and sf_cold (tt's V_bias is 0.221 V, the hot corners' 0.243 V); 0.201 V passes} -body {
    list [la_misses [window_ops $la_op] 0.199] [la_misses [window_ops $la_op] 0.201]
} -result {{{ss_cold in_low -1.0} {sf_cold in_low -1.0}} {}}

test opamp-1.3 {input high edge (the tail saturated): with V_SG of the pair 1.20 V the window ends at 0.300 V; V_bias 0.301 V misses by 1 mV, 0.299 V passes} -body {
    set ops [window_ops [with $la_op in vgs 1.20]]
    list [la_misses $ops 0.301] [la_misses $ops 0.299]
} -result {{{ss_cold in_high -1.0} {sf_cold in_high -1.0}} {}}

test opamp-1.4 {output low edge: V_DSAT of MN 0.671 V puts it at 0.721 V, 1 mV over VDD - 0.9 V at 1.62 V; 0.669 V passes} -body {
    list [la_misses [window_ops [with $la_op cs vdsat 0.671]] 0.3] [la_misses [window_ops [with $la_op cs vdsat 0.669]] 0.3]
} -result {{{ss_cold out_low -1.0} {sf_cold out_low -1.0}} {}}

test opamp-1.5 {output high edge: V_DSAT of MP 0.301 V leaves VDD - 0.351 V, 1 mV under VDD - 0.35 V at all five corners; 0.299 V passes} -body {
    list [la_misses [window_ops [with $la_op cur vdsat 0.301]] 0.3] [la_misses [window_ops [with $la_op cur vdsat 0.299]] 0.3]
} -result {{{tt out_high -1.0} {ss_cold out_high -1.0} {sf_cold out_high -1.0} {ff_hot out_high -1.0} {fs_hot out_high -1.0}} {}}

test opamp-1.6 {an NMOS-input half (a12): input low = V_GS in + V_DSAT tail + 0.05, high = VDD - (VDD - V(SCP)) + V_GS in - V_DSAT in - 0.05; output from V_DSAT of MN + 0.05 to VDD - V_DSAT of MP - 0.05} -body {
    set op [hand_op in.vgs 0.55 tail.vdsat 0.08 in.vdsat 0.06 cur.vdsat 0.07 cs.vdsat 0.09 nodes {scn_V 0.1 drop_V 0.25}]
    lmap v [dict values [oratrim::opamp::windows $op a12 1.62]] { format %.3f $v }
} -result {0.680 1.810 0.140 1.500}

test opamp-1.7 {a12's input edges at ss_cold against its required range from the char table: 1 mV past each misses by 1 mV, 1 mV inside passes} -body {
    set req [oratrim::opamp::required a12 $ctx_a ss_cold common]
    set easy [hand_op in.vgs 0.3 tail.vdsat 0.05 in.vdsat 0.05 nodes {scn_V 0.15 drop_V 0.2}]
    set out {}
    foreach d {0.001 -0.001} {
        # input low = V_GS in + 0.05 + 0.05: V_GS in = required low - 0.1 + d
        set lo [with $easy in vgs [expr {[dict get $req in_lo] - 0.1 + $d}]]
        # input high = 1.62 - 0.2 + V_GS in - 0.05 - 0.05 with V(SCP) lowered to put it at required high - d
        set hi [dict replace $easy nodes [dict create scn_V 0.15 drop_V [expr {1.62 + 0.3 - 0.1 - [dict get $req in_hi] + $d}]]]
        foreach op [list $lo $hi] {
            lappend out [lmap m [oratrim::opamp::window_misses [window_ops $easy ss_cold $op] a12 $ctx_a] {
                list [lindex $m 0] [lindex $m 1] [format %.1f [lindex $m 2]] }]
        }
    }
    set out
} -result {{{ss_cold in_low -1.0}} {{ss_cold in_high -1.0}} {} {}}

# --- the internal headroom's edges -------------------------------------------------------------

# Returns {past inside}: the headroom margin of EDGE in mV (2 decimals) of role at 1.62 V, with
# the hand point's device column DEV.COL set 1 mV past the edge and 1 mV inside it. The hand
# point's edges (V(SCN) 0.3 V, V(SCP) 1.42 V, every V_DSAT 0.1 V, every V_GS 0.5 V):
#   la (opamp_half_p): sink = V(SCN) - V_DSAT fold (bot); source = VDD - V(SCP) - V_DSAT mir (ld);
#      X1 = VDD - V_SG ld = 1.12 V, X2 = V_GS of MN = 0.5 V; nc = fcas, pc = mcas
#   a12 (opamp_half_n): sink = V(SCN) - V_DSAT mir (sk); source = VDD - V(SCP) - V_DSAT fold (top);
#      X1 = V_GS of sk = 0.5 V; nc = mcas, pc = fcas
proc headroom_edge {role edge key at_edge} {
    set out {}
    foreach d {0.001 -0.001} {
        set op [hand_op $key [expr {$at_edge + $d}]]
        lappend out [format %.2f [dict get [oratrim::opamp::headroom $op $role 1.62] $edge]]
    }
    return $out
}

test opamp-1.8 {headroom of the NMOS sink and the PMOS source, both halves: V_DSAT 1 mV over V(SCN) (0.3 V) or VDD - V(SCP) (0.2 V) misses by 1 mV, 1 mV under passes} -body {
    list [headroom_edge la sink fold.vdsat 0.3] [headroom_edge la source mir.vdsat 0.2] \
        [headroom_edge a12 sink mir.vdsat 0.3] [headroom_edge a12 source fold.vdsat 0.2]
} -result {{-1.00 1.00} {-1.00 1.00} {-1.00 1.00} {-1.00 1.00}}

test opamp-1.9 {headroom of the cascodes on X1 and X2 (la): V_DSAT of nc 1 mV over X1 - V(SCN) (0.82 V) or X2 - V(SCN) (0.2 V), of pc 1 mV over V(SCP) - X1 (0.3 V) or V(SCP) - X2 (0.92 V)} -body {
    list [headroom_edge la nc_x1 fcas.vdsat 0.82] [headroom_edge la nc_x2 fcas.vdsat 0.2] \
        [headroom_edge la pc_x1 mcas.vdsat 0.3] [headroom_edge la pc_x2 mcas.vdsat 0.92]
} -result {{-1.00 1.00} {-1.00 1.00} {-1.00 1.00} {-1.00 1.00}}

test opamp-1.10 {a headroom miss rejects at its corner and names it: the sink's V_DSAT 1 mV over V(SCN) at fs_hot only} -body {
    set bad [with $la_op fold vdsat 0.301]
    list [la_misses [window_ops $la_op fs_hot $bad] 0.3] \
        [oratrim::opamp::miss_text la chip_a [lindex [oratrim::opamp::window_misses [window_ops $la_op fs_hot $bad] la $ctx_a] 0]]
} -result {{{fs_hot sink -1.0}} {la of chip_a at fs_hot: headroom of the NMOS sink (V(SCN) against its V_DSAT) missed by 1.0 mV}}

# --- the worst corner, in both orders ----------------------------------------------------

test opamp-2.1 {two corners missing the input low edge by 1 and 11 mV: the worse is first, whichever corner it is} -body {
    set wide [with $la_op in vgs 0.19]
    list [lindex [la_misses [window_ops $la_op sf_cold $wide] 0.199] 0] [lindex [la_misses [window_ops $la_op ss_cold $wide] 0.199] 0]
} -result {{sf_cold in_low -11.0} {ss_cold in_low -11.0}}

test opamp-2.2 {least: unequal values in both orders, and a tie keeps the first} -body {
    list [oratrim::opamp::least {ss_cold 3.0 ff_hot -2.0}] [oratrim::opamp::least {ff_hot -2.0 ss_cold 3.0}] \
        [oratrim::opamp::least {sf_cold 1.0 ff_hot 1.0}]
} -result {{ff_hot -2.0} {ff_hot -2.0} {sf_cold 1.0}}

test opamp-2.3 {the rejection names the worst miss first: a12 of chip A with V_bias = 0.08 VDD misses the input low edge at every corner, most at fs_hot} -body {
    catch {oratrim::opamp::choose $tables a12 [dict replace $ctx_a vtop_ratio 0.08]} msg
    lassign [oratrim::opamp::ops_at $tables a12 0.33] - ops
    set misses [oratrim::opamp::window_misses $ops a12 [dict replace $ctx_a vtop_ratio 0.08]]
    list [string range $msg 0 54] [lsort -unique [lmap m $misses { lindex $m 1 }]] \
        [expr {[lindex $misses 0 2] == [tcl::mathfunc::min {*}[lmap m $misses { lindex $m 2 }]]}]
} -match glob -result {{a12 of chip_a at fs_hot: input low edge missed by *} in_low 1}

# --- gain and phase margin at a hand point ------------------------------------------------

test opamp-3.1 {first stage at the hand point, k = 1: each unit gm 2 uS, gds 20 nS; G_F = 2 x 20 + 20 nS = 60 nS; fold cascode 20 n x 60 n / (2 u + 20 n + 60 n) = 0.5769 nS, mirror cascode 20 n x 20 n / (2 u + 40 n) = 0.1961 nS; A1 = 2 uS / 0.7730 nS = 68.26 dB} -body {
    set f [oratrim::opamp::figures [hand_op] a12 tt 1 10 1]
    list [format %.4f [dict get $f g_fold_nS]] [format %.4f [dict get $f g_mir_nS]] [format %.2f [dict get $f stage1_dB]]
} -result {0.5769 0.1961 68.26}

test opamp-3.2 {second stage: gm2 = 20 x 10 x 0.2 uA = 40 uS, gds2 = 0.4 + 0.4 uS + 1/200 kohm = 5.8 uS, A2 = 6.897; supply I_b (4 + 4k) + m I_unit = 0.8 + 2 = 2.8 uA} -body {
    set f [oratrim::opamp::figures [hand_op] a12 tt 1 10 1]
    list [format %.3f [expr {10 ** ([dict get $f stage2_dB] / 20)}]] [format %.3f [dict get $f idd_uA]] \
        [expr {abs([dict get $f gain_dB] - [dict get $f stage1_dB] - [dict get $f stage2_dB]) < 1e-9}]
} -result {6.897 2.800 1}

test opamp-3.3 {phase margin with no capacitance on X2: Cc = 206.045 fF, GBW = 2 uS / Cc, p2 = 40 uS / 2 pF, z = 40 uS / Cc: 90 - atan(0.4853) - atan(0.05) = 61.25 deg} -body {
    set f [oratrim::opamp::figures [hand_op] a12 tt 1 10 1]
    set cc 206.045e-15
    set want [expr {90 - 180 / acos(-1) * (atan((2e-6 / $cc) / (40e-6 / 2e-12)) + atan((2e-6 / $cc) / (40e-6 / $cc)))}]
    list [format %.4f [dict get $f pm_deg]] [format %.4f $want] [format %.1f [dict get $f gm_ratio]]
} -result {61.2489 61.2489 20.0}

test opamp-3.4 {no resistive load (la): the second stage is gm2 / (gds_cs + gds_cur) = 50; k = 2 doubles every first-stage current and leaves A1 alone} -body {
    set f1 [oratrim::opamp::figures [hand_op] la tt 1 10 1]
    set f2 [oratrim::opamp::figures [hand_op] la tt 2 10 1]
    list [format %.3f [expr {10 ** ([dict get $f1 stage2_dB] / 20)}]] [format %.4f [expr {[dict get $f2 stage1_dB] - [dict get $f1 stage1_dB]}]] \
        [format %.3f [dict get $f2 idd_uA]]
} -result {50.000 0.0000 3.200}

test opamp-3.5 {the stated knee gds replaces the tables' for the fold and mirror units: gds/ID 1.0 /V (fold) and 2.0 /V (mirror) at 0.1 uA give 100 and 200 nS; G_F = 2 x 100 + 20 nS} -body {
    set op [hand_op fold.gds_id 1.0 mir.gds_id 2.0]
    set f [oratrim::opamp::figures $op a12 tt 1 10 1]
    set fold [expr {1e9 * 20e-9 * 220e-9 / (2e-6 + 20e-9 + 220e-9)}]
    set mir [expr {1e9 * 20e-9 * 200e-9 / (2e-6 + 20e-9 + 200e-9)}]
    list [format %.4f [dict get $f g_fold_nS]] [format %.4f $fold] [format %.4f [dict get $f g_mir_nS]] [format %.4f $mir]
} -result {1.9643 1.9643 1.8018 1.8018}

test opamp-3.3a {X2's capacitance (10 MN units of 10 fF: C_X2 100 fF) moves p2 to gm2 Cc / (C_X2 C_L + Cc (C_X2 + C_L)) = 40 uS x 206.045 fF / 0.6327 pF2} -body {
    set f [oratrim::opamp::figures [hand_op cs.cgg_F 10e-15] a12 tt 1 10 1]
    set cc 206.045e-15
    set p2 [expr {40e-6 * $cc / (100e-15 * 2e-12 + $cc * (100e-15 + 2e-12))}]
    set want [expr {90 - 180 / acos(-1) * (atan((2e-6 / $cc) / $p2) + atan((2e-6 / $cc) / (40e-6 / $cc)))}]
    list [format %.4f [dict get $f pm_deg]] [format %.4f $want] [format %.3f [dict get $f p2_MHz]] \
        [format %.3f [expr {$p2 / (2 * acos(-1)) / 1e6}]] [format %.1f [dict get $f cx2_fF]]
} -result {50.4462 50.4462 2.073 2.073 100.0}

test opamp-3.6 {gm ratio and phase margin just past their limits: the least m and c meet them, one less does not} -body {
    set ops [dict create {*}[concat {*}[lmap c [dict keys [oratrim::opamp::corners]] { list $c [hand_op] }]]]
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

# Returns the devices of the op-amp topology's tables ("Op-amp topology", section "Devices per
# leaf"): leaf -> device -> {kit device, 2, L um}; a row naming two devices gives both.
proc topology_devices {} {
    set path [file join $::root docs opamp_topology.md]
    if {![file isfile $path]} { error "$path: no such file (the op-amp topology)" }
    set fh [open $path]; set lines [split [read $fh] \n]; close $fh
    set out [dict create]
    set leaf ""
    foreach line $lines {
        if {[regexp {^`(opamp_[a-z_]+)`[ ,]} $line -> name]} { set leaf $name }
        if {$leaf eq "" || ![regexp {^\| (M_[^|]+) \| `([a-z0-9_]+)` \| ([0-9.]+) \|} $line -> names kit l]} continue
        foreach n [split $names ,] { dict set out $leaf [string range [string trim $n] 2 end] [list $kit 2 $l] }
    }
    return $out
}

test opamp-4.2 {the devices the sizing counts are the op-amp topology's tables (halves, bias leaf: kit device, W 2 um, L) and the drawn opamp_out and mim_cap schematics} -body {
    set doc [topology_devices]
    set leaves [oratrim::opamp::leaf_devices]
    set out {}
    foreach leaf {opamp_half_n opamp_half_p opamp_bias} {
        lappend out [expr {[lsort -stride 2 [dict get $doc $leaf]] eq [lsort -stride 2 [dict get $leaves $leaf]]}]
    }
    set fh [open [file join $root leaf opamp_out.spice]]; set text [read $fh]; close $fh
    dict for {role dev} [dict get $leaves opamp_out] {
        lassign $dev kit w l
        lappend out [regexp -line "^x$role \\S+ \\S+ \\S+ \\S+ sky130_fd_pr__$kit w=$w l=$l\$" $text]
    }
    set fh [open [file join $root leaf mim_cap.spice]]; set text [read $fh]; close $fh
    set side [format %g [oratrim::opamp::mim_side_um]]
    lappend out [regexp -line "^xc1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=$side l=$side\$" $text] \
        [dict size [dict get $doc opamp_half_n]] [dict size [dict get $doc opamp_bias]]
} -result {1 1 1 1 1 1 7 9}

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
        set band [oratrim::opamp::ib_band $tables $role chip_a]
        set grid [oratrim::opamp::ib_grid_uA]
        set lo [lindex $grid [expr {[lsearch -exact $grid [lindex $band 0]] - 1}]]
        set hi [lindex $grid [expr {[lsearch -exact $grid [lindex $band end-1]] + 1}]]
        lassign [oratrim::opamp::device_of $role in] dev w l
        set g [lmap ib [list $lo $hi] { oratrim::gmid::lookup $tables $dev tt $l id_w [expr {1e-6 * $ib / $w}] gm_id }]
        set in [dict values $band]
        lappend out [expr {[lindex $g 0] > 22}] [expr {[tcl::mathfunc::min {*}$in] >= 18 && [tcl::mathfunc::max {*}$in] <= 22}] \
            [expr {[lindex $g end] < 18}]
    }
    set out
} -result {1 1 1 1 1 1}

# Returns 1 when choice meets every figure at every corner (gain, phase margin, gm ratio) with no
# window or headroom miss and within idd_max_uA at tt, else 0.
proc meets_all {choice ctx} {
    set lim [oratrim::opamp::limits]
    set role [dict get $choice role]
    dict for {corner op} [dict get $choice ops] {
        set f [oratrim::opamp::figures $op $role $corner [dict get $choice k] [dict get $choice m] [dict get $choice c]]
        if {[dict get $f gain_dB] < [dict get $lim gain_min_dB] || [dict get $f pm_deg] < [dict get $lim pm_min_deg]
            || [dict get $f gm_ratio] < [dict get $lim gm_ratio_min]} { return 0 }
    }
    return [expr {![llength [oratrim::opamp::window_misses [dict get $choice ops] $role $ctx]]
        && [dict get $choice idd_uA] <= [dict get $lim idd_max_uA]}]
}

test opamp-6.2 {a12 of chip A on the committed tables meets everything: I_b 0.33 uA, k 2, m 11, c 3, 12.60 uA at tt} -body {
    set ch [oratrim::opamp::choose $tables a12 $ctx_a]
    list [dict get $ch ib_uA] [dict get $ch k] [dict get $ch m] [dict get $ch c] [format %.2f [dict get $ch idd_uA]] [meets_all $ch $ctx_a]
} -result {0.33 2 11 3 12.60 1}

test opamp-6.2a {k = 1, one below the least k, is never chosen: at I_b 0.33 uA k 1, m 6, c 3 meets every figure with less current, yet the choice is k 2} -body {
    lassign [oratrim::opamp::ops_at $tables a12 0.33] - ops
    set one [oratrim::opamp::candidate a12 0.33 $ops 1 6 3]
    set ch [oratrim::opamp::choose $tables a12 $ctx_a]
    list [dict get [oratrim::opamp::limits] k_min] [meets_all $one $ctx_a] [expr {[dict get $one idd_uA] < [dict get $ch idd_uA]}] [dict get $ch k]
} -result {2 1 1 2}

test opamp-6.2b {the supply bound just past the choice: at 12.60 uA per op-amp a12 of chip A is rejected (11 units for the gm ratio need 12.601 uA), at 12.61 uA it is chosen} -setup {
    with_limits idd_max_uA 12.60
} -body {
    set a [catch {oratrim::opamp::choose $tables a12 $ctx_a} msg]
    end_limits
    with_limits idd_max_uA 12.61
    set ch [oratrim::opamp::choose $tables a12 $ctx_a]
    list $a $msg [dict get $ch m]
} -cleanup {
    end_limits
} -match glob -result {1 {a12 of chip_a: no m keeps gm2/gm1 >= 10.0 within 12.60 uA at tt (I_b = *)} 11}

test opamp-6.2c {every choice the sizing can make is one the op-amp cells take: k_min and k_max, m_max, c_max and the I_b grid within oratrim::netlist's limits} -body {
    set lim [oratrim::opamp::limits]
    set nl $oratrim::netlist::opamp_limits
    set grid [oratrim::opamp::ib_grid_uA]
    lassign $oratrim::netlist::opamp_ib_uA ib_lo ib_hi
    list [expr {[dict get $lim k_min] == [lindex [dict get $nl k] 0]}] [expr {[dict get $lim k_max] <= [lindex [dict get $nl k] 1]}] \
        [expr {[dict get $lim m_max] <= [lindex [dict get $nl m] 1]}] [expr {[dict get $lim c_max] <= [lindex [dict get $nl c] 1]}] \
        [expr {[lindex $grid 0] == $ib_lo && [lindex $grid end] == $ib_hi}]
} -result {1 1 1 1 1}

test opamp-6.3 {la of chip A is rejected at ff_hot: the pfet_01v8_lvt ff table (from |VGS| 0.2 V) starts above the pair's density at every I_b of its band} -body {
    oratrim::opamp::choose $tables la $ctx_a
} -returnCodes error -match glob -result {la of chip_a: no I_b in the gm/ID band (0.0047 to 0.047 uA) can be evaluated at every corner; at I_b = 0.047 uA, at ff_hot the tables do not cover*pfet_01v8_lvt ff*}

test opamp-6.4 {a3 of chip B likewise} -body {
    lassign [oratrim::size::load_chip $root chip_b] spec table sizes
    oratrim::opamp::choose $tables a3 [oratrim::opamp::context $spec $sizes $table]
} -returnCodes error -match glob -result {a3 of chip_b: no I_b in the gm/ID band * at ff_hot the tables do not cover*}

test opamp-6.5 {size entries of a choice: ROLE_k, ROLE_m, ROLE_c, ROLE_ib_uA} -body {
    oratrim::opamp::size_entries [dict create role a12 ib_uA 0.33 k 2 m 11 c 3]
} -result {a12_k 2 a12_m 11 a12_c 3 a12_ib_uA 0.33}

# Returns the committed tables with the what-if pfet_01v8_lvt ff and fs tables of tests/cases/opamp/whatif_gmid
# (the same sweep from |VGS| 0.01 V) in their place.
proc whatif_tables {} {
    set t $::tables
    foreach corner {ff fs} {
        dict set t [list pfet_01v8_lvt $corner] [oratrim::gmid::read [file join $::cases whatif_gmid pfet_01v8_lvt_$corner.csv]]
    }
    return $t
}

test opamp-6.6 {with the what-if lvt tables (from |VGS| 0.01 V) the sizing passes every role of both chips: la I_b 0.047 uA, k 2, m 7, c 2; a12 as on the committed tables; a3 0.047 uA, k 2, m 49, c 1 (choices whose phase margin ngspice does not bear out: Op-amp sizing, section "la and a3")} -body {
    set w [whatif_tables]
    set out {}
    foreach chip {chip_a chip_b} {
        lassign [oratrim::size::load_chip $root $chip] spec table sizes
        set ctx [oratrim::opamp::context $spec $sizes $table]
        foreach role {la a12 a3} {
            set ch [oratrim::opamp::choose $w $role $ctx]
            lappend out "$role [dict get $ch ib_uA]/[dict get $ch k]/[dict get $ch m]/[dict get $ch c] [meets_all $ch $ctx]"
        }
    }
    set out
} -result {{la 0.047/2/7/2 1} {a12 0.33/2/11/3 1} {a3 0.047/2/49/1 1} {la 0.047/2/7/2 1} {a12 0.33/2/11/3 1} {a3 0.047/2/49/1 1}}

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

test opamp-7.4 {the command: usage, and chip A prints a12's choice, la and a3 rejected, that no counts file is written, then fails naming them} -body {
    set a [catch {oratrim::cli::opamps $root ../chip_a} msg_a]
    set b [catch {exec tclsh [file join $root bin oratrim] opamps chip_a} out]
    list $a [string match {usage: oratrim opamps CHIP*} $msg_a] $b [regexp -line {^a12_k = 2$} $out] [regexp -line {^a12_gain_dB_sf_cold = } $out] \
        [regexp -line {^a12_headroom_mV_fs_hot = met: } $out] [regexp -line {^la_rejected = la of chip_a: .* at ff_hot } $out] \
        [regexp -line {^a3_rejected = a3 of chip_a: } $out] [regexp -line {^counts_file = not written \(2 role\(s\) rejected\); } $out] \
        [regexp {oratrim opamps: 2 op-amp role\(s\) rejected} $out] [file exists [file join $root build chip_a opamps.tcl]]
} -result {1 1 1 1 1 1 1 1 1 1 0}

test opamp-7.5 {an I_b that the bias leaf's stated figures do not hold is an error naming their range, and ops_at reports it as not covered} -body {
    list [catch {oratrim::opamp::bias_nodes 0.0027 tt} a] $a [lindex [oratrim::opamp::ops_at $tables a12 1.8] 0]
} -result {1 {the bias leaf's figures (V(SCN), V(SCP), the knee gds) are stated at the I_b grid's values 0.0033 to 1.5 uA only, not at 0.0027 uA (tests/cases/opamp/bias_leaf_op.sp gives others)} 0}

test opamp-7.6 {a missing stated corner or a stated row of the wrong length would be a silent gap: every corner has rows of I_b and six figures, on the grid, rising} -body {
    set out {}
    set n [expr {1 + [llength [oratrim::opamp::bias_leaf_columns]]}]
    dict for {tc rows} [oratrim::opamp::bias_leaf_nodes] {
        set ibs [lmap i [lsearch -all [lrepeat [expr {[llength $rows] / $n}] x] x] { lindex $rows [expr {$n * $i}] }]
        lappend out $tc [expr {[llength $rows] % $n == 0}] [expr {[lsort -real $ibs] eq $ibs}] \
            [expr {[llength [lmap ib $ibs { if {$ib in [oratrim::opamp::ib_grid_uA]} { set ib } else continue }]] == [llength $ibs]}]
    }
    list [lsort [dict keys [oratrim::opamp::bias_leaf_nodes]]] $out
} -result {{ff fs sf ss tt} {tt 1 1 1 ss 1 1 1 sf 1 1 1 ff 1 1 1 fs 1 1 1}}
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

test opamp-9.7 {the command on a work root where la and a3 are rejected removes an earlier counts file and prints that line} -setup {
    work_root
    oratrim::opamp::commit_counts $work chip_a $entries {}
} -body {
    list [catch {oratrim::cli::opamps $work chip_a} msg] [string match {2 op-amp role(s) rejected: *} $msg] \
        [file exists [file join $work build chip_a opamps.tcl]]
} -cleanup {
    file delete -force $work
} -match glob -output {*counts_file = not written (2 role(s) rejected); the earlier build/chip_a/opamps.tcl removed, so that no op-amp cell is built from it*} -result {1 1 0}

test opamp-9.8 {the command on a work root with the what-if lvt tables, where every role passes, writes the counts file, which the cells' reader reads back as the three choices} -setup {
    work_root
    foreach corner {ff fs} { file copy -force [file join $cases whatif_gmid pfet_01v8_lvt_$corner.csv] [file join $work gmid] }
} -body {
    oratrim::cli::opamps $work chip_b
    oratrim::netlist::read_counts [file join $work build chip_b opamps.tcl] chip_b
} -cleanup {
    file delete -force $work
} -match glob -output {*counts_file = build/chip_b/opamps.tcl written*} -result {la_k 2 la_m 7 la_c 2 la_ib_uA 0.047 a12_k 2 a12_m 11 a12_c 3 a12_ib_uA 0.33 a3_k 2 a3_m 49 a3_c 1 a3_ib_uA 0.047}

# --- second sources in ngspice ------------------------------------------------------------------------

# Returns the text of the template tests/cases/opamp/NAME with each @KEY@ of the pairs replaced.
proc fill {name pairs} {
    set fh [open [file join $::cases $name]]; set tpl [read $fh]; close $fh
    set map [list @LIB@ [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]]
    foreach {key value} $pairs { lappend map @$key@ $value }
    return [string map $map $tpl]
}

# Returns the ngspice output of a deck text, run in the work folder; a run that fails is an error.
proc run_deck {text name} {
    file mkdir $::work
    set deck [file join $::work $name]
    set fh [open $deck w]; puts -nonewline $fh $text; close $fh
    set err [file join $::work $name.stderr]
    if {[catch {exec ngspice -n -b $deck 2> $err} out]} { error "ngspice failed on $deck: [string range $out 0 400]" }
    set fh [open $err]; set text [read $fh]; close $fh
    foreach t [list $out $text] {
        if {[regexp -nocase -line {^.*\merror\M.*$} $t line]} { error "ngspice: \"$line\"" }
    }
    return $out
}

# Returns the value of each echo line NAME = VALUE of ngspice output, in order; a missing name is an error.
proc echoed {out names} {
    lmap n $names {
        if {![regexp -line "^$n = (\\S+)" $out -> v]} { error "ngspice printed no $n" }
        set v
    }
}

# Returns {predicted simulated} figures of chip A's a12 choice at corner, open loop at the middle of
# its required input range: gain_dB, pm_deg, idd_uA each, and the simulated V(out) - V_cm in V.
proc a12_second_source {corner} {
    set ch [oratrim::opamp::choose $::tables a12 $::ctx_a]
    set c [dict get [oratrim::opamp::corners] $corner]
    set req [oratrim::opamp::required a12 $::ctx_a $corner common]
    set vcm [expr {([dict get $req in_lo] + [dict get $req in_hi]) / 2}]
    set cc {}
    for {set i 1} {$i <= [dict get $ch c]} {incr i} { lappend cc "xcc$i x2 out sky130_fd_pr__cap_mim_m3_1 w=10 l=10" }
    set k [dict get $ch k]
    set text [fill a12_open_loop.sp [list CORNER [dict get $c table] TEMP_C [dict get $c temp_C] VDD_V [dict get $c vdd_V] \
        IB_A [format %gu [dict get $ch ib_uA]] VCM_V [format %.4f $vcm] K $k K2 [expr {2 * $k}] M [dict get $ch m] \
        CC_LINES [join $cc \n]]]
    lassign [echoed [run_deck $text a12_$corner.sp] {gain_lf_dB pm_deg idd_uA vout_V}] gain pm idd vout
    set f [oratrim::opamp::figures [dict get $ch ops $corner] a12 $corner $k [dict get $ch m] [dict get $ch c]]
    puts [format "opamp a12 second source at %s: I_b %s uA, k %d, m %d, c %d, V_cm %.4f V: gain predicted %.2f dB,\
        simulated %.2f dB; phase margin %.1f / %.1f deg; supply predicted %.2f uA, simulated %.2f uA" $corner \
        [dict get $ch ib_uA] $k [dict get $ch m] [dict get $ch c] $vcm [dict get $f gain_dB] $gain [dict get $f pm_deg] $pm \
        [dict get $f idd_uA] $idd]
    return [list [list [dict get $f gain_dB] [dict get $f pm_deg] [dict get $f idd_uA]] [list $gain $pm $idd [expr {$vout - $vcm}]]]
}

test opamp-8.1 {second source at tt: chip A's a12 choice (I_b 0.33 uA, k 2, m 11, c 3) as a plain schematic of kit devices (W 2 um units as m=), open loop: predicted loaded gain within 3 dB of ngspice, the servo holds V(out) at V_cm, the simulated supply within 15 uA} -body {
    lassign [a12_second_source tt] pred sim
    list [expr {abs([lindex $pred 0] - [lindex $sim 0]) <= 3.0}] [expr {abs([lindex $sim 3]) < 0.01}] [expr {[lindex $sim 2] <= 15.0}] \
        [expr {[lindex $sim 1] >= 60.0}]
} -cleanup {
    file delete -force $work
} -result {1 1 1 1}

test opamp-8.2 {second source at ff_hot (ff, 125 C, 1.98 V): predicted loaded gain within 3 dB of ngspice} -body {
    lassign [a12_second_source ff_hot] pred sim
    list [expr {abs([lindex $pred 0] - [lindex $sim 0]) <= 3.0}] [expr {abs([lindex $sim 3]) < 0.01}] [expr {[lindex $sim 1] >= 60.0}]
} -cleanup {
    file delete -force $work
} -result {1 1 1}

test opamp-8.3 {the bias leaf's stated figures against its deck rerun at tt and ff (25 and 125 C): V(SCN) and VDD - V(SCP) within 0.06 mV, the knee gds/ID and the gate capacitances within 0.6 %, at four I_b} -body {
    set out {}
    foreach {tc corner} {tt tt ff ff_hot} {
        set c [dict get [oratrim::opamp::corners] $corner]
        set ibs {0.0047 0.047 0.33 0.47}
        set text [fill bias_leaf_op.sp [list CORNER $tc TEMP_C [dict get $c temp_C] VDD_V [dict get $c vdd_V] IB_LIST_uA $ibs]]
        set sim [run_deck $text bias_$tc.sp]
        set names {scn_mV drop_mV top_gds_id_per_V sk_gds_id_per_V bot_gds_id_per_V ld_gds_id_per_V mn_cgg_fF sk_cgg_fF ld_cgg_fF}
        set values [regexp -all -inline -line "^(?:[join $names |]) = (\\S+)" $sim]
        set values [lmap {- v} $values { set v }]
        set n [llength $names]
        if {[llength $values] != $n * [llength $ibs]} { error "the bias deck printed [llength $values] figures, not [expr {$n * [llength $ibs]}]" }
        set ok 1
        foreach ib $ibs {
            set st [oratrim::opamp::bias_nodes $ib $tc]
            set got [lrange $values 0 [expr {$n - 1}]]
            set values [lrange $values $n end]
            if {abs(1e3 * [dict get $st scn_V] - [lindex $got 0]) > 0.06 || abs(1e3 * [dict get $st drop_V] - [lindex $got 1]) > 0.06} { set ok 0 }
            foreach key {top sk bot ld mn_cgg_fF sk_cgg_fF ld_cgg_fF} v [lrange $got 2 end] {
                if {abs([dict get $st $key] / $v - 1) > 0.006} { set ok 0 }
            }
        }
        lappend out $tc $ok
    }
    set out
} -cleanup {
    file delete -force $work
} -result {tt 1 ff 1}

tcltest::cleanupTests
