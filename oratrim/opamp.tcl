# Oratrim op-amp stage: the two-stage op-amps of the sensor (log-amp op-amp la, A1/A2 a12,
# A3 a3) sized from the gm/ID tables (oratrim::gmid) in counts of the leaves opamp_half_n or
# opamp_half_p (k per side), opamp_out (m) and mim_cap (c), with the bias current I_b of one
# tail-type diode. Each role's loaded open-loop gain, phase margin and input and output
# windows are computed at the five corners of Oratrim architecture section 1.4; a role whose
# common-bias windows fail at ss_cold, sf_cold or ff_hot, or that has no choice meeting the
# gain, the gm ratio and the phase margin at every corner, is rejected with an error naming
# the role, the chip and the corner. `bin/oratrim opamps CHIP` prints the choices and, only
# when every role passes, writes their counts to build/CHIP/opamps.tcl (the counts file that
# bin/oratrim netlist-opamps and tile-opamps read); a run that does not pass removes that file.
# Units: A, V, F, Hz, deg, dB inside; uA, pF, mV, MHz where a name says so.

namespace eval oratrim::opamp {}
namespace eval oratrim::cli {}

# Returns the devices of the op-amp leaves: leaf -> device role -> {kit device, W um, L um}.
# A half holds the input device, the load and half of the tail; opamp_out the NMOS (mn) and
# the lvt PMOS (mp) of the second stage, drains joined.
proc oratrim::opamp::leaf_devices {} {
    return {
        opamp_half_n {in {nfet_01v8 2 1} load {pfet_01v8_lvt 2 2} tail {nfet_01v8 2 2}}
        opamp_half_p {in {pfet_01v8_lvt 2 1} load {nfet_01v8 2 2} tail {pfet_01v8_lvt 2 2}}
        opamp_out    {mn {nfet_01v8 2 1} mp {pfet_01v8_lvt 2 1}}
    }
}

# Returns the roles: role -> half leaf, which opamp_out device is the common source (cs) and
# which its current source (cur), the stated load capacitance in pF and resistance in ohm
# (0: none), and a name for messages.
proc oratrim::opamp::roles {} {
    return {
        la  {half opamp_half_p cs mn cur mp load_pF 1.0 rl_ohm 0 name "log-amp op-amp"}
        a12 {half opamp_half_n cs mp cur mn load_pF 2.0 rl_ohm 200e3 name "A1/A2"}
        a3  {half opamp_half_p cs mn cur mp load_pF 2.0 rl_ohm 200e3 name "A3"}
    }
}

# Returns {device w_um l_um} of a device of a role: in, load, tail, bias (a tail unit), cs or cur.
proc oratrim::opamp::device_of {role name} {
    set r [dict get [roles] $role]
    set leaves [leaf_devices]
    switch -- $name {
        in - load - tail { return [dict get $leaves [dict get $r half] $name] }
        bias             { return [dict get $leaves [dict get $r half] tail] }
        cs - cur         { return [dict get $leaves opamp_out [dict get $r $name]] }
    }
    error "no device \"$name\" in an op-amp: in, load, tail, bias, cs, cur"
}

# Returns the corners (architecture table 1.4): corner -> gm/ID table corner, temperature in C,
# VDD in V, and the MIM capacitor's parameter set (nom, high, low).
proc oratrim::opamp::corners {} {
    return {
        tt      {table tt temp_C 25  vdd_V 1.8  cap nom}
        ss_cold {table ss temp_C -40 vdd_V 1.62 cap high}
        sf_cold {table sf temp_C -40 vdd_V 1.62 cap nom}
        ff_hot  {table ff temp_C 125 vdd_V 1.98 cap low}
        fs_hot  {table fs temp_C 125 vdd_V 1.98 cap nom}
    }
}

# Returns the corners at which a common-bias window that fails rejects an op-amp.
proc oratrim::opamp::window_corners {} {
    return {ss_cold sf_cold ff_hot}
}

# Returns the limits of the choice as a dict (1/V, ratio, deg, dB, V, counts, uA). idd_max_uA is
# the top of the power budget of each of the five op-amps (architecture section 2.6).
proc oratrim::opamp::limits {} {
    return {
        gm_id_min     18.0
        gm_id_max     22.0
        gm_ratio_min  10.0
        pm_min_deg    60.0
        gain_min_dB   80.0
        margin_V      0.05
        veb_margin_V  0.02
        k_min         2
        k_max         8
        m_max         400
        c_max         40
        idd_max_uA    15.0
    }
}

# Returns the I_b grid in uA: the E12 values from 1 nA to 8.2 uA.
proc oratrim::opamp::ib_grid_uA {} {
    set out {}
    foreach decade {0.001 0.01 0.1 1} {
        foreach v {1.0 1.2 1.5 1.8 2.2 2.7 3.3 3.9 4.7 5.6 6.8 8.2} {
            lappend out [format %.6g [expr {$v * $decade}]]
        }
    }
    return $out
}

# Returns the MIM card of sky130_fd_pr__cap_mim_m3_1 per parameter set: area capacitance in
# fF/um2 (sw_cap_mim_ca) and the width and length growth in um (sw_cap_mim_dw).
proc oratrim::opamp::mim_card {} {
    return {
        nom  {ca_fF_per_um2 2.0  dw_um 0.15}
        high {ca_fF_per_um2 2.23 dw_um 0.245}
        low  {ca_fF_per_um2 1.78 dw_um 0.055}
    }
}

# Returns the side in um of the mim_cap leaf's square cap_mim_m3_1.
proc oratrim::opamp::mim_side_um {} {
    return 10.0
}

# Returns the capacitance in F of one mim_cap leaf in parameter set cap: ca (w + dw)(l + dw).
proc oratrim::opamp::mim_unit_F {cap} {
    set p [dict get [mim_card] $cap]
    set side [expr {[mim_side_um] + [dict get $p dw_um]}]
    return [expr {1e-15 * [dict get $p ca_fF_per_um2] * $side * $side}]
}

# --- operating points from the tables -------------------------------------------------

# Returns a device's operating point at density id_w (A/um): a dict id_w vgs gm_id gm_gds vdsat
# (V, 1/V, 1, V), from the table of device at table corner tc and L = l_um.
proc oratrim::opamp::device_op {tables device tc l_um id_w} {
    set op [dict create id_w $id_w]
    foreach y {vgs gm_id gm_gds vdsat} {
        dict set op $y [oratrim::gmid::lookup $tables $device $tc $l_um id_w $id_w $y]
    }
    return $op
}

# Returns the operating point of role at bias current ib_uA and corner: per device (in, load,
# tail, cs, cur) its device_op, ib_A, and i_unit_A, the current of one opamp_out leaf. The
# bias diode is one tail unit: every tail unit, and per side each input and load unit, carries
# I_b; the current source sits at the diode's V_GS at its own L. A density outside a table is an error.
proc oratrim::opamp::op_point {tables role ib_uA corner} {
    set tc [dict get [corners] $corner table]
    set ib [expr {1e-6 * $ib_uA}]
    set op [dict create ib_A $ib]
    foreach name {in load tail} {
        lassign [device_of $role $name] dev w l
        dict set op $name [device_op $tables $dev $tc $l [expr {$ib / $w}]]
    }
    lassign [device_of $role tail] tdev
    lassign [device_of $role cur] cdev cw cl
    if {$cdev ne $tdev} { error "$role: the current source ($cdev) is not of the bias diode's type ($tdev)" }
    set id_w [oratrim::gmid::lookup $tables $cdev $tc $cl vgs [dict get $op tail vgs] id_w]
    dict set op cur [device_op $tables $cdev $tc $cl $id_w]
    lassign [device_of $role cs] sdev sw sl
    set i_unit [expr {$id_w * $cw}]
    dict set op cs [device_op $tables $sdev $tc $sl [expr {$i_unit / $sw}]]
    dict set op i_unit_A $i_unit
    return $op
}

# --- gain, phase margin, windows ------------------------------------------------------------

# Returns the figures of role with counts k, m, c at an operating point of corner: gain_dB,
# stage1_dB, stage2_dB, pm_deg, gm_ratio (gm2/gm1), gbw_MHz, cc_pF, idd_uA (bias diode, tail,
# second stage). Gain (gm1/(gds_in + gds_load)) (gm2/(gds_cs + gds_cur + 1/R_L)); gds = gm/(gm/gds);
# PM = 90 - atan(GBW/p2) - atan(GBW/z), GBW = gm1/Cc, p2 = gm2/C_L, z = gm2/Cc.
proc oratrim::opamp::figures {op role corner k m c} {
    set r [dict get [roles] $role]
    set ib [dict get $op ib_A]
    set i1 [expr {$k * $ib}]
    set gm1 [expr {[dict get $op in gm_id] * $i1}]
    set gds1 [expr {$gm1 / [dict get $op in gm_gds] + [dict get $op load gm_id] * $i1 / [dict get $op load gm_gds]}]
    set i2 [expr {$m * [dict get $op i_unit_A]}]
    set gm2 [expr {[dict get $op cs gm_id] * $i2}]
    set gl [expr {[dict get $r rl_ohm] > 0 ? 1.0 / [dict get $r rl_ohm] : 0.0}]
    set gds2 [expr {$gm2 / [dict get $op cs gm_gds] + [dict get $op cur gm_id] * $i2 / [dict get $op cur gm_gds] + $gl}]
    set a1 [expr {$gm1 / $gds1}]
    set a2 [expr {$gm2 / $gds2}]
    set cc [expr {$c * [mim_unit_F [dict get [corners] $corner cap]]}]
    set cl [expr {1e-12 * [dict get $r load_pF]}]
    set gbw [expr {$gm1 / $cc}]
    set deg [expr {180.0 / acos(-1)}]
    set pm [expr {90.0 - $deg * atan($gbw / ($gm2 / $cl)) - $deg * atan($gbw / ($gm2 / $cc))}]
    return [dict create gain_dB [expr {20 * log10($a1 * $a2)}] stage1_dB [expr {20 * log10($a1)}] \
        stage2_dB [expr {20 * log10($a2)}] pm_deg $pm gm_ratio [expr {$gm2 / $gm1}] \
        gbw_MHz [expr {$gbw / (2 * acos(-1)) / 1e6}] cc_pF [expr {1e12 * $cc}] \
        idd_uA [expr {1e6 * ($ib * (1 + 2 * $k) + $i2)}]]
}

# Returns the windows of role at an operating point and supply vdd (V), each edge with the margin
# of limits: in_lo, in_hi (input common mode keeping the pair, its load and the tail saturated;
# the pair's drains sit at the higher of the load's and the common source's V_GS) and out_lo,
# out_hi (the common source and its current source saturated).
proc oratrim::opamp::windows {op role vdd} {
    set mg [dict get [limits] margin_V]
    foreach d {in load tail cs cur} {
        set vgs($d) [dict get $op $d vgs]
        set vdsat($d) [dict get $op $d vdsat]
    }
    set node [expr {max($vgs(load), $vgs(cs))}]
    if {[dict get [roles] $role half] eq "opamp_half_p"} {
        return [dict create \
            in_lo [expr {$node + $vdsat(in) + $mg - $vgs(in)}] \
            in_hi [expr {$vdd - $vdsat(tail) - $mg - $vgs(in)}] \
            out_lo [expr {$vdsat(cs) + $mg}] out_hi [expr {$vdd - $vdsat(cur) - $mg}]]
    }
    return [dict create \
        in_lo [expr {$vgs(in) + $vdsat(tail) + $mg}] \
        in_hi [expr {$vdd - $node + $vgs(in) - $vdsat(in) - $mg}] \
        out_lo [expr {$vdsat(cur) + $mg}] out_hi [expr {$vdd - $vdsat(cs) - $mg}]]
}

# Returns the margin in mV of each edge of a window against a required range (dicts in_lo in_hi
# out_lo out_hi, V): in_low, in_high, out_low, out_high; a negative margin is a miss.
proc oratrim::opamp::edge_margins {win req} {
    return [dict create \
        in_low   [expr {1e3 * ([dict get $req in_lo] - [dict get $win in_lo])}] \
        in_high  [expr {1e3 * ([dict get $win in_hi] - [dict get $req in_hi])}] \
        out_low  [expr {1e3 * ([dict get $req out_lo] - [dict get $win out_lo])}] \
        out_high [expr {1e3 * ([dict get $win out_hi] - [dict get $req out_hi])}]]
}

# Returns the words of an edge as messages print it.
proc oratrim::opamp::edge_words {edge} {
    return [dict get {in_low "input low edge" in_high "input high edge" out_low "output low edge"
        out_high "output high edge"} $edge]
}

# Returns {key value} of the least value of a dict (key -> number); on a tie, the first key.
proc oratrim::opamp::least {values} {
    set best ""
    dict for {key v} $values {
        if {$best eq "" || $v < [lindex $best 1]} { set best [list $key $v] }
    }
    return $best
}

# --- the required ranges ----------------------------------------------------------------

# Returns the context of a chip that the required ranges need: chip, vtop_ratio, mb_set, gain,
# m_r, r1_ohm, r2_ohm (tt, no TC, as the char deck's currents), and the char table with V_EB.
proc oratrim::opamp::context {spec sizes table} {
    return [dict create chip [dict get $spec chip] vtop_ratio [dict get $spec vtop_ratio] \
        mb_set [dict get $spec mb_set] gain [dict get $sizes gain] m_r [dict get $sizes m_r] \
        r1_ohm [dict get $sizes r1_ohm] r2_ohm [dict get $sizes r2_ohm] table $table]
}

# Returns V_EB in mV of branch (1 or 2) at branch current i_uA and temp_C from the char table;
# a current outside the table's grid is extrapolated from the nearest grid current with
# V_T ln(I / I_grid) (an ideal junction; the 3.40 um PNP's emission coefficient is 1.0009).
proc oratrim::opamp::veb_mV {table branch i_uA temp_C} {
    set axis [expr {$branch == 1 ? $i_uA : $i_uA / [dict get $table inv_mr]}]
    set grid [dict get $table i1_uA]
    set at [expr {min(max($axis, [lindex $grid 0]), [lindex $grid end])}]
    set vt_mV [expr {1e3 * [oratrim::equations::vt_V [oratrim::equations::kelvin $temp_C]]}]
    return [expr {[oratrim::char::veb_mV $table $branch $at $temp_C] + $vt_mV * log($axis / $at)}]
}

# Returns {V(E_1) V(E_2)} in V at the bias voltages vb1, vb2 (V) and temp_C: V_bias,k + V_EB,k
# with I_k = V_bias,k / R_k.
proc oratrim::opamp::emitters_V {ctx vb1 vb2 temp_C} {
    set t [dict get $ctx table]
    set e1 [expr {$vb1 + 1e-3 * [veb_mV $t 1 [expr {1e6 * $vb1 / [dict get $ctx r1_ohm]}] $temp_C]}]
    set e2 [expr {$vb2 + 1e-3 * [veb_mV $t 2 [expr {1e6 * $vb2 / [dict get $ctx r2_ohm]}] $temp_C]}]
    return [list $e1 $e2]
}

# Returns the stated ranges in V (marked "stated" in docs/opamp_sizing.md): role -> what -> {lo hi}.
proc oratrim::opamp::stated {} {
    return {
        la  {out_below_vdd {0.9 0.35}}
        a12 {out {0.45 1.45}}
        a3  {in {0.35 0.60} in_scaled {0.35 0.75} out_gains {0.05 0.48} out_scaled {0.05 1.03}}
    }
}

# Returns the stretch modes of a role: scaled (m_b of the spec's mb_set above 1), and for a3
# gains (V_det at every gain of the gain set).
proc oratrim::opamp::stretch_modes {role} {
    return [expr {$role eq "a3" ? {gains scaled} : {scaled}}]
}

# Returns the required range of role at corner in mode (common, scaled, gains) as a dict
# in_lo in_hi out_lo out_hi (V) and a one-line note of where it comes from.
proc oratrim::opamp::required {role ctx corner mode} {
    if {$role ni [dict keys [roles]] || $mode ni [concat common [stretch_modes $role]]} {
        error "no required range for role \"$role\" in mode \"$mode\""
    }
    set c [dict get [corners] $corner]
    set vb [expr {[dict get $ctx vtop_ratio] * [dict get $c vdd_V]}]
    set mbs [lsearch -all -inline -not -exact [dict get $ctx mb_set] 1]
    return [required_$role $ctx $c $vb $mbs $mode]
}

# Returns la's range: inputs at V_bias (common) or V_top/m_b to V_top (scaled); output stated below VDD.
proc oratrim::opamp::required_la {ctx c vb mbs mode} {
    set vdd [dict get $c vdd_V]
    lassign [dict get [stated] la out_below_vdd] d_lo d_hi
    if {$mode eq "common"} {
        set lo $vb
        set note "V_bias = vtop_ratio x VDD"
    } else {
        set lo [expr {$vb / [tcl::mathfunc::max {*}$mbs]}]
        set note "V_top/m_b to V_top, m_b [join $mbs {, }]"
    }
    return [dict create in_lo $lo in_hi $vb out_lo [expr {$vdd - $d_lo}] out_hi [expr {$vdd - $d_hi}] note $note]
}

# Returns a12's range: inputs V(E_k) at the corner's temperature +- veb_margin_V; output stated
# (common) or V(E_k) -+ (R1/R0) delta V at the chip's gain with R3/R2 = 1 (scaled).
proc oratrim::opamp::required_a12 {ctx c vb mbs mode} {
    set temp [dict get $c temp_C]
    set m [dict get [limits] veb_margin_V]
    if {$mode eq "common"} {
        set e [emitters_V $ctx $vb $vb $temp]
        lassign [dict get [stated] a12 out] o_lo o_hi
        return [dict create in_lo [expr {[tcl::mathfunc::min {*}$e] - $m}] in_hi [expr {[tcl::mathfunc::max {*}$e] + $m}] \
            out_lo $o_lo out_hi $o_hi note "V(E_k) at $temp C +- [expr {1e3 * $m}] mV; output stated"]
    }
    set r [expr {([dict get $ctx gain] - 1) / 2.0}]
    set ins {}
    set outs {}
    foreach mb $mbs {
        lassign [emitters_V $ctx [expr {$vb / $mb}] $vb $temp] e1 e2
        lappend ins $e1 $e2
        lappend outs [expr {$e1 - $r * ($e2 - $e1)}] [expr {$e2 + $r * ($e2 - $e1)}]
    }
    return [dict create in_lo [expr {[tcl::mathfunc::min {*}$ins] - $m}] in_hi [expr {[tcl::mathfunc::max {*}$ins] + $m}] \
        out_lo [tcl::mathfunc::min {*}$outs] out_hi [tcl::mathfunc::max {*}$outs] \
        note "m_b [join $mbs {, }], V(E_k) at $temp C, outputs V(E_k) -+ (R1/R0) delta V at gain [dict get $ctx gain]"]
}

# Returns a3's range: inputs stated; output Eq. 10 at the chip's gain from -40 to 125 C (common),
# or stated over every gain (gains) or in scaled bias (scaled).
proc oratrim::opamp::required_a3 {ctx c vb mbs mode} {
    set st [dict get [stated] a3]
    lassign [dict get $st [expr {$mode eq "scaled" ? "in_scaled" : "in"}]] i_lo i_hi
    if {$mode eq "common"} {
        set g [dict get $ctx gain]
        set m_r [dict get $ctx m_r]
        return [dict create in_lo $i_lo in_hi $i_hi \
            out_lo [oratrim::equations::eq10_vdet_V $g $m_r [oratrim::equations::kelvin -40]] \
            out_hi [oratrim::equations::eq10_vdet_V $g $m_r [oratrim::equations::kelvin 125]] \
            note "input stated; output Eq. 10 at gain $g, -40 to 125 C"]
    }
    lassign [dict get $st out_$mode] o_lo o_hi
    set note [expr {$mode eq "gains" ? "V_det at gains 1, 3, 5 of both chips, stated" : "scaled bias, stated"}]
    return [dict create in_lo $i_lo in_hi $i_hi out_lo $o_lo out_hi $o_hi note $note]
}

# --- the choice -------------------------------------------------------------------------------

# Returns the I_b values of the grid (with their tt operating points, {ib_uA op} pairs) that put
# the input pair at gm/ID gm_id_min to gm_id_max at tt; none is an error naming the role.
proc oratrim::opamp::ib_band {tables role chip} {
    set lim [limits]
    set out {}
    foreach ib [ib_grid_uA] {
        if {[catch {op_point $tables $role $ib tt} op]} continue
        set g [dict get $op in gm_id]
        if {$g >= [dict get $lim gm_id_min] && $g <= [dict get $lim gm_id_max]} { lappend out $ib $op }
    }
    if {![llength $out]} {
        error "$role of $chip: no I_b of the grid ([lindex [ib_grid_uA] 0] to [lindex [ib_grid_uA] end] uA)\
            puts the input pair at gm/ID [dict get $lim gm_id_min] to [dict get $lim gm_id_max] /V at tt"
    }
    return $out
}

# Returns {ok ops} for role at ib_uA: ok 1 and a dict corner -> op_point when every corner's tables
# cover its densities, else ok 0 and the first corner's failure as text.
proc oratrim::opamp::ops_at {tables role ib_uA} {
    set ops [dict create]
    foreach corner [dict keys [corners]] {
        if {[catch {op_point $tables $role $ib_uA $corner} op]} {
            return [list 0 "at $corner the tables do not cover I_b = $ib_uA uA: $op"]
        }
        dict set ops $corner $op
    }
    return [list 1 $ops]
}

# Returns the common-bias misses of role at the window corners: a list of {corner edge margin_mV
# window_V required_V}, worst first; empty when every edge is met.
proc oratrim::opamp::window_misses {ops role ctx} {
    set out {}
    foreach corner [window_corners] {
        set win [windows [dict get $ops $corner] $role [dict get [corners] $corner vdd_V]]
        set req [required $role $ctx $corner common]
        dict for {edge mg} [edge_margins $win $req] {
            if {$mg < 0} {
                set key [expr {[string match in_* $edge] ? "in" : "out"}][expr {[string match *_low $edge] ? "_lo" : "_hi"}]
                lappend out [list $corner $edge $mg [dict get $win $key] [dict get $req $key]]
            }
        }
    }
    return [lsort -real -index 2 $out]
}

# Returns the text of a window miss {corner edge margin_mV window_V required_V} for role of chip.
proc oratrim::opamp::miss_text {role chip miss} {
    lassign $miss corner edge mg win req
    set side [expr {[string match *_low $edge] ? "from" : "up to"}]
    return [format "%s of %s at %s: %s missed by %.1f mV (the window reaches %s %.3f V, the required range %s %.3f V)" \
        $role $chip $corner [edge_words $edge] [expr {-$mg}] [expr {$side eq "from" ? "down to" : "up to"}] $win \
        [expr {$side eq "from" ? "starts at" : "ends at"}] $req]
}

# Returns the largest m that keeps role's supply current at tt (I_b (1 + 2k) + m I_unit) within
# idd_max_uA, and within m_max.
proc oratrim::opamp::m_cap {ops role k} {
    set lim [limits]
    set op [dict get $ops tt]
    set room [expr {1e-6 * [dict get $lim idd_max_uA] - [dict get $op ib_A] * (1 + 2 * $k)}]
    return [expr {max(0, min([dict get $lim m_max], int(floor($room / [dict get $op i_unit_A] + 1e-9))))}]
}

# Returns the lowest gain in dB over the corners of role with k and m (c does not enter the gain).
proc oratrim::opamp::lowest_gain_dB {ops role k m} {
    set gains {}
    dict for {corner op} $ops { lappend gains [dict get [figures $op $role $corner $k $m 1] gain_dB] }
    return [tcl::mathfunc::min {*}$gains]
}

# Returns the least m (1 to m_cap) for which role with k units meets the gm ratio at every corner
# and a lowest gain of at least gain_dB, or {} when none does.
proc oratrim::opamp::least_m {ops role k gain_dB} {
    set lim [limits]
    for {set m 1} {$m <= [m_cap $ops $role $k]} {incr m} {
        set ok 1
        dict for {corner op} $ops {
            if {[dict get [figures $op $role $corner $k $m 1] gm_ratio] < [dict get $lim gm_ratio_min]} { set ok 0; break }
        }
        if {$ok && [lowest_gain_dB $ops $role $k $m] >= $gain_dB} { return $m }
    }
    return {}
}

# Returns the least c (1 to c_max) for which role with k, m meets the phase margin at every corner, or {}.
proc oratrim::opamp::least_c {ops role k m} {
    set lim [limits]
    for {set c 1} {$c <= [dict get $lim c_max]} {incr c} {
        set ok 1
        dict for {corner op} $ops {
            if {[dict get [figures $op $role $corner $k $m $c] pm_deg] < [dict get $lim pm_min_deg]} { set ok 0; break }
        }
        if {$ok} { return $c }
    }
    return {}
}

# Returns 1 when candidate p is to be preferred to q (dicts idd_uA leaves ib_uA): less supply
# current at tt, then fewer leaves, then the smaller I_b.
proc oratrim::opamp::better {p q} {
    foreach key {idd_uA leaves ib_uA} {
        if {[dict get $p $key] < [dict get $q $key] - 1e-12} { return 1 }
        if {[dict get $p $key] > [dict get $q $key] + 1e-12} { return 0 }
    }
    return 0
}

# Returns a candidate dict (role ib_uA k m c ops leaves idd_uA) of role at ib_uA with those counts.
proc oratrim::opamp::candidate {role ib_uA ops k m c} {
    return [dict create role $role ib_uA $ib_uA k $k m $m c $c ops $ops leaves [expr {2 * $k + $m + $c}] \
        idd_uA [dict get [figures [dict get $ops tt] $role tt $k $m $c] idd_uA]]
}

# Returns the covered I_b of role's gm/ID band as a list {ib_uA ops ...}; none is an error naming
# the role, the chip and the first corner whose tables do not cover the densities.
proc oratrim::opamp::covered_ibs {tables role chip} {
    set band [ib_band $tables $role $chip]
    set covered {}
    foreach {ib -} $band {
        lassign [ops_at $tables $role $ib] ok ops
        if {$ok} { lappend covered $ib $ops } else { set why $ops }
    }
    set ibs [dict keys $band]
    if {![llength $covered]} {
        error "$role of $chip: no I_b in the gm/ID band ([lindex $ibs 0] to [lindex $ibs end] uA) can be\
            evaluated at every corner; at I_b = [lindex $ibs end] uA, $why"
    }
    return $covered
}

# Returns the best of role's covered I_b when none passes, as a candidate dict with key why (the
# reasons): the I_b with the least window miss, then the highest lowest gain at k = k_min, m_cap; its
# m the least that meets the gm ratio within 0.5 dB of that gain, its c the least for the phase margin.
proc oratrim::opamp::best_failed {covered role ctx} {
    set lim [limits]
    set chip [dict get $ctx chip]
    set k [dict get $lim k_min]
    set best {}
    foreach {ib ops} $covered {
        set misses [window_misses $ops $role $ctx]
        set worst [expr {[llength $misses] ? [lindex $misses 0 2] : 0.0}]
        set cap [m_cap $ops $role $k]
        set gain [expr {$cap > 0 ? [lowest_gain_dB $ops $role $k $cap] : -Inf}]
        if {$best eq "" || $worst > [lindex $best 1] + 1e-9 || (abs($worst - [lindex $best 1]) <= 1e-9 && $gain > [lindex $best 2])} {
            set best [list $ib $worst $gain $ops $misses $cap]
        }
    }
    lassign $best ib worst gain ops misses cap
    set why [lmap m $misses { miss_text $role $chip $m }]
    set m [expr {$cap > 0 ? [least_m $ops $role $k [expr {$gain - 0.5}]] : ""}]
    if {$m eq ""} {
        lappend why "$role of $chip: no m keeps gm2/gm1 >= [dict get $lim gm_ratio_min] within [dict get $lim idd_max_uA] uA at tt (I_b = $ib uA)"
        return [dict create why $why]
    }
    set corner [lindex [least [dict map {c op} $ops { dict get [figures $op $role $c $k $m 1] gain_dB }]] 0]
    if {$gain < [dict get $lim gain_min_dB]} {
        lappend why [format "%s of %s: no choice meets %.0f dB at every corner within %s uA at tt; the best is %.1f dB\
            at %s (I_b = %s uA, k = %d, m = %d); m = %d, the most that %s uA allows, gives %.1f dB" $role $chip \
            [dict get $lim gain_min_dB] [dict get $lim idd_max_uA] [lowest_gain_dB $ops $role $k $m] $corner $ib $k $m \
            $cap [dict get $lim idd_max_uA] $gain]
    }
    set c [least_c $ops $role $k $m]
    if {$c eq ""} {
        set c [dict get $lim c_max]
        lappend why "$role of $chip: no c up to $c gives [dict get $lim pm_min_deg] deg at every corner (I_b = $ib uA, m = $m)"
    }
    return [dict merge [candidate $role $ib $ops $k $m $c] [dict create why $why]]
}

# Returns role's choice for a chip (ctx from context): a candidate dict (role ib_uA k m c ops
# leaves idd_uA). The I_b of the grid in the gm/ID band whose tables cover every corner and whose
# common-bias windows hold at the window corners, with the least k, m, c that meet the gm ratio,
# the gain and the phase margin at every corner within the supply current; of those the preferred
# (better). No choice is an error naming the role, the chip, the corner and the edge or the best
# gain; its error code is {ORATRIM OPAMP_REJECTED best} with the best candidate (best_failed), if any.
proc oratrim::opamp::choose {tables role ctx} {
    set chip [dict get $ctx chip]
    set lim [limits]
    set covered [covered_ibs $tables $role $chip]
    set best {}
    foreach {ib ops} $covered {
        if {[llength [window_misses $ops $role $ctx]]} continue
        for {set k [dict get $lim k_min]} {$k <= [dict get $lim k_max]} {incr k} {
            set m [least_m $ops $role $k [dict get $lim gain_min_dB]]
            if {$m eq ""} continue
            set c [least_c $ops $role $k $m]
            if {$c eq ""} continue
            set cand [candidate $role $ib $ops $k $m $c]
            if {$best eq "" || [better $cand $best]} { set best $cand }
        }
    }
    if {$best ne ""} { return $best }
    set failed [best_failed $covered $role $ctx]
    set why [dict get $failed why]
    if {![llength $why]} { lappend why "$role of $chip: no k up to [dict get $lim k_max] meets every limit (oratrim::opamp::limits)" }
    return -code error -errorcode [list ORATRIM OPAMP_REJECTED [dict remove $failed why]] [join $why {; }]
}

# --- printing ---------------------------------------------------------------------------------

# Returns the text of a window against a required range with its verdict and the edge margins.
proc oratrim::opamp::window_text {lo hi req_lo req_hi m_lo m_hi} {
    set verdict met
    set misses {}
    if {$m_lo < 0} { lappend misses [format "low edge by %.1f mV" [expr {-$m_lo}]] }
    if {$m_hi < 0} { lappend misses [format "high edge by %.1f mV" [expr {-$m_hi}]] }
    if {[llength $misses]} { set verdict "missed at the [join $misses {, }]" }
    return [format "%.3f to %.3f against the required %.3f to %.3f: %s (margins %.1f / %.1f mV)" \
        $lo $hi $req_lo $req_hi $verdict $m_lo $m_hi]
}

# Returns the lines of one corner of a choice: gm/ID of each device, gain, phase margin, windows.
proc oratrim::opamp::corner_lines {choice ctx corner} {
    set role [dict get $choice role]
    set op [dict get $choice ops $corner]
    set f [figures $op $role $corner [dict get $choice k] [dict get $choice m] [dict get $choice c]]
    set win [windows $op $role [dict get [corners] $corner vdd_V]]
    set req [required $role $ctx $corner common]
    set mg [edge_margins $win $req]
    set tag [expr {$corner in [window_corners] ? "" : " (windows not rejecting at this corner)"}]
    return [list \
        [format "%s_gm_id_per_V_%s = in %.2f, load %.2f, tail %.2f, cs %.2f, cur %.2f" $role $corner \
            {*}[lmap d {in load tail cs cur} { dict get $op $d gm_id }]] \
        [format "%s_gain_dB_%s = %.1f (first stage %.1f dB, second %.1f dB)" $role $corner \
            [dict get $f gain_dB] [dict get $f stage1_dB] [dict get $f stage2_dB]] \
        [format "%s_pm_deg_%s = %.1f (GBW %.3f MHz, gm2/gm1 %.1f, Cc %.3f pF)" $role $corner \
            [dict get $f pm_deg] [dict get $f gbw_MHz] [dict get $f gm_ratio] [dict get $f cc_pF]] \
        "${role}_in_window_${corner}_V = [window_text [dict get $win in_lo] [dict get $win in_hi] \
            [dict get $req in_lo] [dict get $req in_hi] [dict get $mg in_low] [dict get $mg in_high]]$tag" \
        "${role}_out_window_${corner}_V = [window_text [dict get $win out_lo] [dict get $win out_hi] \
            [dict get $req out_lo] [dict get $req out_hi] [dict get $mg out_low] [dict get $mg out_high]]$tag"]
}

# Returns the stretch window lines of a choice: per stretch mode and window corner, met or
# missed by how much (these never reject).
proc oratrim::opamp::stretch_lines {choice ctx} {
    set role [dict get $choice role]
    set out {}
    foreach mode [stretch_modes $role] {
        foreach corner [window_corners] {
            set win [windows [dict get $choice ops $corner] $role [dict get [corners] $corner vdd_V]]
            set req [required $role $ctx $corner $mode]
            set misses {}
            dict for {edge mg} [edge_margins $win $req] {
                if {$mg < 0} { lappend misses [format "%s by %.1f mV" [edge_words $edge] [expr {-$mg}]] }
            }
            set verdict [expr {[llength $misses] ? "missed at the [join $misses {, }]" : "met"}]
            lappend out [format "%s_stretch_window_%s_%s = %s; input %.3f to %.3f V in the window %.3f to %.3f V,\
                output %.3f to %.3f V in %.3f to %.3f V (%s)" $role $mode $corner $verdict \
                [dict get $req in_lo] [dict get $req in_hi] [dict get $win in_lo] [dict get $win in_hi] \
                [dict get $req out_lo] [dict get $req out_hi] [dict get $win out_lo] [dict get $win out_hi] [dict get $req note]]
        }
    }
    return $out
}

# Returns every line of a choice: the counts, I_b, supply current, then per corner and the stretch lines.
proc oratrim::opamp::choice_lines {choice ctx} {
    set role [dict get $choice role]
    set r [dict get [roles] $role]
    set rl [expr {[dict get $r rl_ohm] > 0 ? [format "%.0f kohm || " [expr {[dict get $r rl_ohm] / 1e3}]] : ""}]
    set lines [list \
        "${role}_role = [dict get $r name]: [dict get $r half] x k per side, opamp_out x m, mim_cap x c;\
            load ${rl}[dict get $r load_pF] pF (stated)" \
        [format "%s_ib_uA = %g" $role [dict get $choice ib_uA]] \
        "${role}_k = [dict get $choice k]" "${role}_m = [dict get $choice m]" "${role}_c = [dict get $choice c]" \
        [format "%s_idd_tt_uA = %.3f (I_b (1 + 2k) + second stage)" $role [dict get $choice idd_uA]]]
    foreach corner [dict keys [corners]] { lappend lines {*}[corner_lines $choice $ctx $corner] }
    return [concat $lines [stretch_lines $choice $ctx]]
}

# Returns the sizes-dict entries of a choice: ROLE_k, ROLE_m, ROLE_c, ROLE_ib_uA.
proc oratrim::opamp::size_entries {choice} {
    set role [dict get $choice role]
    return [dict create ${role}_k [dict get $choice k] ${role}_m [dict get $choice m] ${role}_c [dict get $choice c] \
        ${role}_ib_uA [oratrim::equations::fmt [dict get $choice ib_uA]]]
}

# Returns {lines errors entries} of CHIP under root: every role's lines, the rejection of each
# role that has no choice (a role rejected prints its error as ROLE_rejected), and the counts
# file entries (size_entries) of the roles that pass.
proc oratrim::opamp::chip_report {root chip} {
    lassign [oratrim::size::load_chip $root $chip] spec table sizes
    set tables [oratrim::gmid::load $root]
    set ctx [context $spec $sizes $table]
    set lines [list "$chip: op-amp sizing from the gm/ID tables (oratrim::opamp); corners [join [dict keys [corners]] {, }];\
        windows reject at [join [window_corners] {, }] in common bias"]
    set errors {}
    set entries [dict create]
    foreach role [dict keys [roles]] {
        if {[catch {choose $tables $role $ctx} choice opts]} {
            lappend lines "${role}_rejected = $choice"
            lappend errors $choice
            set best [lindex [dict get $opts -errorcode] 2]
            if {[lrange [dict get $opts -errorcode] 0 1] eq {ORATRIM OPAMP_REJECTED} && $best ne ""} {
                lappend lines "${role}_best = the least-failing choice, printed below; rejected"
                lappend lines {*}[choice_lines $best $ctx]
            }
            continue
        }
        lappend lines {*}[choice_lines $choice $ctx]
        set entries [dict merge $entries [size_entries $choice]]
    }
    return [list $lines $errors $entries]
}

# --- the counts file ---------------------------------------------------------------------------

# Returns the text of CHIP's counts file for ENTRIES (ROLE_k, ROLE_m, ROLE_c, ROLE_ib_uA of every
# role): comment lines naming the generator, then one dict create command.
proc oratrim::opamp::counts_text {chip entries} {
    set lines [list \
        "# Generated file, do not edit: written by `bin/oratrim opamps $chip` (oratrim::opamp) only when" \
        "# every op-amp role passes the sizing, from chips/$chip.tcl, char/${chip}_pnp_excess.csv and gmid/*.csv." \
        "# Counts of the op-amp leaves per role: ROLE_k opamp_half_n or opamp_half_p a side, ROLE_m opamp_out," \
        "# ROLE_c mim_cap; ROLE_ib_uA the bias current in uA. Read by bin/oratrim netlist-opamps and tile-opamps." \
        "dict create \\"]
    set keys [dict keys $entries]
    foreach key $keys {
        set tail [expr {$key eq [lindex $keys end] ? "" : " \\"}]
        lappend lines [format "    %-12s %s%s" $key [list [dict get $entries $key]] $tail]
    }
    return "[join $lines \n]\n"
}

# Returns PATH after writing ENTRIES to it as CHIP's counts file through a temp file in its folder
# and a rename. The temp file must read back equal through oratrim::netlist::read_counts (the
# reader of the op-amp cells); on any error nothing is written and the temp file goes.
proc oratrim::opamp::write_counts {path chip entries} {
    return [oratrim::spec::write_checked $path [counts_text $chip $entries] \
        [list oratrim::opamp::check_counts $chip $entries]]
}

# Returns nothing; fails unless the counts file PATH of CHIP reads back (oratrim::netlist::read_counts) as ENTRIES.
proc oratrim::opamp::check_counts {chip entries path} {
    if {[oratrim::netlist::read_counts $path $chip] ne $entries} {
        error "$path: the written counts do not read back equal"
    }
}

# Returns the words that report the removal of an earlier counts file PATH (shown as SHOWN), or
# that there was none; removes it.
proc oratrim::opamp::drop_counts {path shown} {
    if {![file exists $path]} { return "no earlier $shown to remove" }
    file delete -force $path
    return "the earlier $shown removed, so that no op-amp cell is built from it"
}

# Returns the line that reports CHIP's counts file after a run whose passing roles gave ENTRIES
# and whose rejections are ERRORS: with none rejected, ENTRIES written (write_counts); otherwise
# nothing written and an earlier file removed (drop_counts).
proc oratrim::opamp::commit_counts {root chip entries errors} {
    set path [oratrim::netlist::counts_path $root $chip]
    set shown [oratrim::netlist::shown_path $root $path]
    if {[llength $errors]} {
        return "counts_file = not written ([llength $errors] role(s) rejected); [drop_counts $path $shown]"
    }
    if {[catch {write_counts $path $chip $entries} msg opts]} {
        return -options $opts "$msg; [drop_counts $path $shown]"
    }
    return "counts_file = $shown written"
}

# Returns nothing; prints each role's choice of CHIP and writes build/CHIP/opamps.tcl when every
# role passes, or fails (after printing) naming each rejected role, with that file removed.
proc oratrim::cli::opamps {root args} {
    if {[llength $args] != 1 || ![regexp {^[a-z][a-z0-9_]*$} [lindex $args 0]]} {
        error "usage: oratrim opamps CHIP (CHIP names chips/CHIP.tcl, e.g. chip_a)"
    }
    set chip [lindex $args 0]
    if {[catch {oratrim::opamp::chip_report $root $chip} report]} {
        set path [oratrim::netlist::counts_path $root $chip]
        error "$report; [oratrim::opamp::drop_counts $path [oratrim::netlist::shown_path $root $path]]"
    }
    lassign $report lines errors entries
    puts [join $lines \n]
    puts [oratrim::opamp::commit_counts $root $chip $entries $errors]
    if {[llength $errors]} { error "[llength $errors] op-amp role(s) rejected: [join $errors { | }]" }
}
