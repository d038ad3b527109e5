# Oratrim op-amp stage: the two-stage op-amps of the sensor (log-amp op-amp la, A1/A2 a12,
# A3 a3), each a folded-cascode first stage with a low-voltage cascode mirror and an NMOS
# common-source second stage with a MIM Miller capacitor ("Op-amp topology"), sized from
# the gm/ID tables (oratrim::gmid) in counts of the leaves opamp_half_n or opamp_half_p (k per
# side), opamp_out (m) and mim_cap (c), with one opamp_bias leaf and the bias current I_b that
# every first-stage and bias unit carries. Each role's loaded open-loop gain, phase margin,
# input and output windows and the folded stage's internal headroom are computed at the five
# corners of Oratrim architecture section 1.4; a role whose windows or headroom fail at any
# corner, or that has no choice meeting the gain and the phase margin at every corner within
# the supply current, is rejected with an error naming the role, the chip and the corner.
# `bin/oratrim opamps CHIP` prints the choices and, only when every role passes, writes their
# counts to build/CHIP/opamps.tcl (the counts file that bin/oratrim netlist-opamps and
# tile-opamps read); a run that does not pass removes that file.
# Units: A, V, F, Hz, deg, dB inside; uA, pF, mV, nS, MHz where a name says so.

namespace eval oratrim::opamp {
    # The folder of this file; the committed tables are found from it.
    variable src_dir [file dirname [file normalize [info script]]]
}
namespace eval oratrim::cli {}

# Returns the devices of the op-amp leaves (op-amp topology, section "Devices per leaf"): leaf ->
# device -> {kit device, W um, L um}. Every device is one unit of W = 2 um; the first-stage and
# bias units carry I_b each, the opamp_out units I_unit.
proc oratrim::opamp::leaf_devices {} {
    return {
        opamp_half_n {in {nfet_01v8 2 1} tail {nfet_01v8 2 2} top1 {pfet_01v8_lvt 2 2}
            top2 {pfet_01v8_lvt 2 2} pc {pfet_01v8_lvt 2 2} nc {nfet_01v8 2 2} sk {nfet_01v8 2 2}}
        opamp_half_p {in {pfet_01v8_lvt 2 1} tail {pfet_01v8_lvt 2 2} bot1 {nfet_01v8 2 2}
            bot2 {nfet_01v8 2 2} nc {nfet_01v8 2 2} pc {pfet_01v8_lvt 2 2} ld {pfet_01v8 2 2}}
        opamp_out {mn {nfet_01v8 2 1} mp {pfet_01v8_lvt 2 1}}
        opamp_bias {nb {nfet_01v8 2 2} pb1 {nfet_01v8 2 2} pb2 {pfet_01v8_lvt 2 2}
            cn1 {pfet_01v8_lvt 2 2} cn2 {nfet_01v8 2 2} cn3 {nfet_01v8 2 16}
            cp1 {nfet_01v8 2 2} cp2 {pfet_01v8_lvt 2 2} cp3 {pfet_01v8_lvt 2 16}}
    }
}

# Returns the parts of a half leaf's folded stage, as its device names: fold (each of the two
# devices at the fold node F beside the pair's drain), fcas (the cascode from F to X), mir (the
# mirror device) and mcas (the cascode from the mirror's node to X).
proc oratrim::opamp::fold_parts {half} {
    return [dict get {
        opamp_half_n {fold top1 fcas pc mir sk mcas nc}
        opamp_half_p {fold bot1 fcas nc mir ld mcas pc}
    } $half]
}

# Returns the roles: role -> half leaf, the stated load capacitance in pF and resistance in ohm
# (0: none), and a name for messages. Every role's second stage is opamp_out: MN the common
# source (gate on X2), MP its lvt current source (gate on PB).
proc oratrim::opamp::roles {} {
    return {
        la  {half opamp_half_p load_pF 1.0 rl_ohm 0 name "log-amp op-amp"}
        a12 {half opamp_half_n load_pF 2.0 rl_ohm 200e3 name "A1/A2"}
        a3  {half opamp_half_p load_pF 2.0 rl_ohm 200e3 name "A3"}
    }
}

# Returns {device w_um l_um} of a device of a role: in, tail, fold, fcas, mir, mcas (the half),
# pb (the bias leaf's PB diode), cs (MN) or cur (MP).
proc oratrim::opamp::device_of {role name} {
    set half [dict get [roles] $role half]
    set leaves [leaf_devices]
    switch -- $name {
        in - tail                 { return [dict get $leaves $half $name] }
        fold - fcas - mir - mcas  { return [dict get $leaves $half [dict get [fold_parts $half] $name]] }
        pb                        { return [dict get $leaves opamp_bias pb2] }
        cs                        { return [dict get $leaves opamp_out mn] }
        cur                       { return [dict get $leaves opamp_out mp] }
    }
    error "no device \"$name\" in an op-amp: in, tail, fold, fcas, mir, mcas, pb, cs, cur"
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

# Returns the corners at which a common-bias window or the internal headroom that fails rejects
# an op-amp: all five.
proc oratrim::opamp::window_corners {} {
    return [dict keys [corners]]
}

# Returns the limits of the choice as a dict (1/V, deg, dB, V, counts, uA). gm_id_min_n (the
# NMOS-input role a12), gm_id_min_p (the PMOS-input roles la and a3, lvt pair) and gm_id_max bound
# the input pair's gm/ID at tt (gm_id_band); idd_max_uA is the top of the power budget of each of
# the five op-amps (architecture section 2.6); margin_V is every window edge's margin, headroom_V
# the internal headroom's; veb_margin_V the margin on a12's inputs for the process shift of V_EB,
# vdet_margin_V the same 20 mV on a3's output about Eq. 10 at the corner's temperature;
# fold_share_min the least current of the fold cascodes over k I_b (currents): under it the
# cascodes and the mirror sit far from their bias twins' V_GS, where the headroom and the stated
# figures do not hold. No gm2/gm1 rule: the phase margin is checked directly (phase_margin).
proc oratrim::opamp::limits {} {
    return {
        gm_id_min_n   18.0
        gm_id_min_p   12.0
        gm_id_max     22.0
        pm_min_deg    60.0
        gain_min_dB   80.0
        margin_V      0.05
        headroom_V    0.0
        fold_share_min 0.5
        veb_margin_V  0.02
        vdet_margin_V 0.02
        drive_factor  1.25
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

# --- the bias leaf's cascode nodes and the knee conductances (stated from ngspice) -------

# Returns the stated figures of the opamp_bias leaf, of each half's folded stage at rest and of one
# opamp_out unit: table corner -> flat list of rows {I_b uA, V(SCN) mV, VDD - V(SCP) mV, gds/ID in
# 1/V of top, sk, bot and ld, C_gg in fF of MN, sk and ld, I_unit in uA (one opamp_out unit's
# current), the capacitance in fF of one half at its fold node F and at the mirror's node X1
# (opamp_half_n, then opamp_half_p), gm/ID in 1/V of sk and ld, and the currents that a top, a
# bot, an NMOS tail unit and a PMOS tail unit copy at their own V_DS, over I_b}. The tails' copies
# are taken with the input device's gate at the middle of a12's required input range of chip A
# (NMOS) and at la's V_bias = VDD/6 (PMOS; a3's input at 0.475 V leaves its tail less V_SD, so
# less excess). V(SCN) and V(SCP) hang on the weak L 16 um devices, which the gm/ID tables do not
# hold; the four units sit at the V_DS that the cascodes leave them (V(SCN), VDD - V(SCP)), near
# V_DSAT, where their gds is several times the tables' (those are at |V_DS| = VDD/2) and the
# mirror devices' gm lower; the tables hold no capacitance; MP drawn at W = 2 um carries 3 to
# 79 % more than the W = 4 um tables give at V_SG(PB). From ngspice operating points of
# tests/cases/opamp/bias_leaf_op.sp (kit devices; 25, -40, -40, 125, 125 C) over the I_b grid
# from 0.0033 to 1.5 uA; tests/opamp.test case 8.3 reruns it at two corners.
proc oratrim::opamp::bias_leaf_nodes {} {
    return {
        tt {0.0033 50.7 104.5 1.59 2.75 1.78 0.326 6.41 14.8 10.4 0.0155 2.8 32.7 12.8 22.6 25.6 18.9 1.09 0.888 1.01 1.53
            0.0039 51.2 105.7 1.56 2.71 1.77 0.317 6.51 15 10.7 0.018 2.85 33.2 13.3 23 25.5 18.6 1.09 0.888 1.01 1.52
            0.0047 51.8 107.0 1.53 2.67 1.75 0.309 6.63 15.3 10.9 0.0213 2.91 33.8 13.7 23.5 25.4 18.3 1.08 0.887 1.01 1.5
            0.0056 52.3 108.3 1.51 2.64 1.74 0.301 6.74 15.6 11.1 0.025 2.97 34.4 14.2 24 25.2 18.1 1.08 0.886 1.01 1.48
            0.0068 52.9 109.9 1.48 2.59 1.73 0.292 6.86 16 11.4 0.0297 3.05 35.1 14.7 24.6 25.1 17.9 1.08 0.885 1 1.47
            0.0082 53.6 111.5 1.45 2.56 1.72 0.284 6.98 16.3 11.7 0.0352 3.13 35.7 15.3 25.2 24.9 17.7 1.07 0.884 1 1.45
            0.01 54.3 113.5 1.42 2.52 1.7 0.275 7.1 16.6 12 0.042 3.22 36.4 15.8 25.8 24.8 17.6 1.07 0.883 0.998 1.43
            0.012 55.0 115.4 1.4 2.48 1.69 0.267 7.22 17 12.3 0.0495 3.32 37 16.4 26.4 24.6 17.5 1.06 0.883 0.995 1.41
            0.015 56.0 118.1 1.36 2.44 1.67 0.256 7.36 17.4 12.7 0.0604 3.46 37.8 17.1 27.2 24.5 17.4 1.06 0.882 0.992 1.39
            0.018 56.8 120.6 1.33 2.4 1.66 0.247 7.48 17.7 13.1 0.071 3.58 38.5 17.7 27.8 24.3 17.4 1.06 0.881 0.989 1.37
            0.022 57.9 123.7 1.29 2.35 1.64 0.237 7.61 18 13.4 0.0849 3.73 39.2 18.3 28.6 24.2 17.4 1.05 0.881 0.987 1.36
            0.027 59.2 127.3 1.25 2.3 1.62 0.227 7.74 18.4 13.8 0.102 3.9 39.9 18.9 29.3 24 17.4 1.05 0.881 0.984 1.34
            0.033 60.5 131.4 1.2 2.24 1.59 0.216 7.87 18.8 14.2 0.122 4.08 40.6 19.6 30.1 23.8 17.4 1.05 0.881 0.982 1.32
            0.039 61.9 135.2 1.16 2.19 1.56 0.206 7.97 19 14.5 0.141 4.25 41.2 20.1 30.7 23.7 17.4 1.04 0.881 0.979 1.3
            0.047 63.5 140.0 1.11 2.13 1.53 0.195 8.09 19.4 14.8 0.166 4.46 41.9 20.6 31.4 23.5 17.4 1.04 0.882 0.977 1.28
            0.056 65.3 145.0 1.06 2.06 1.5 0.185 8.2 19.7 15.2 0.194 4.67 42.4 21.1 32.1 23.4 17.3 1.04 0.883 0.975 1.27
            0.068 67.5 151.3 1 1.98 1.45 0.173 8.32 20 15.5 0.23 4.93 43.1 21.6 32.8 23.2 17.3 1.04 0.884 0.973 1.25
            0.082 69.9 158.0 0.944 1.89 1.4 0.162 8.44 20.3 15.9 0.271 5.2 43.6 22.1 33.5 23 17.2 1.03 0.885 0.971 1.23
            0.1 72.9 166.1 0.88 1.79 1.34 0.15 8.56 20.5 16.2 0.323 5.52 44.2 22.5 34.2 22.7 17 1.03 0.888 0.969 1.22
            0.12 76.0 174.3 0.821 1.68 1.28 0.14 8.68 20.8 16.6 0.38 5.84 44.7 22.8 34.8 22.5 16.8 1.03 0.89 0.968 1.2
            0.15 80.4 185.5 0.749 1.55 1.19 0.127 8.81 21.1 16.9 0.464 6.27 45.3 23.1 35.6 22.2 16.5 1.03 0.893 0.966 1.18
            0.18 84.5 195.7 0.691 1.43 1.12 0.118 8.92 21.3 17.3 0.546 6.66 45.7 23.2 36.2 21.9 16.2 1.03 0.896 0.965 1.17
            0.22 89.7 208.1 0.628 1.3 1.03 0.108 9.04 21.5 17.6 0.654 7.13 46.1 23.3 36.9 21.5 15.8 1.02 0.9 0.964 1.16
            0.27 95.7 222.1 0.567 1.17 0.942 0.0981 9.17 21.7 17.9 0.787 7.65 46.5 23.3 37.6 21 15.3 1.02 0.904 0.963 1.14
            0.33 102.5 237.2 0.511 1.04 0.852 0.0896 9.28 21.8 18.3 0.944 8.2 46.8 23.1 38.3 20.6 14.7 1.02 0.908 0.962 1.13
            0.39 108.9 250.9 0.466 0.934 0.777 0.0831 9.38 21.9 18.6 1.1 8.69 47 22.9 38.9 20.1 14.2 1.02 0.912 0.961 1.12
            0.47 117.0 267.5 0.42 0.822 0.695 0.0765 9.49 22 18.9 1.31 9.27 47.2 22.6 39.5 19.6 13.5 1.02 0.916 0.96 1.11
            0.56 125.5 284.3 0.38 0.723 0.621 0.0708 9.6 22.1 19.2 1.53 9.84 47.3 22.3 40.1 19 12.9 1.01 0.921 0.96 1.09
            0.68 136.1 304.5 0.339 0.623 0.545 0.065 9.71 22.1 19.5 1.84 10.5 47.4 21.8 40.7 18.3 12.2 1.01 0.926 0.959 1.08
            0.82 147.6 325.7 0.303 0.536 0.476 0.0601 9.82 22.2 19.8 2.19 11.1 47.5 21.3 41.3 17.6 11.4 1.01 0.93 0.958 1.07
            1 161.5 350.1 0.269 0.454 0.411 0.0553 9.93 22.2 20.1 2.63 11.8 47.5 20.7 41.9 16.8 10.6 1.01 0.935 0.957 1.06
            1.2 175.8 374.4 0.24 0.389 0.358 0.0514 10 22.2 20.4 3.12 12.4 47.5 20.2 42.5 16 9.92 1.01 0.94 0.956 1.06
            1.5 195.7 407.0 0.208 0.322 0.301 0.047 10.2 22.2 20.7 3.85 13.2 47.6 19.5 43.3 15 9.05 1 0.945 0.955 1.05}
        ss {0.0033 36.7 98.1 1.71 4.92 3.83 0.326 6.58 15.9 11.1 0.0123 2.61 34.9 16 23.9 32.2 20.8 0.938 0.818 0.992 1.27
            0.0039 37.2 98.7 1.7 4.82 3.78 0.322 6.69 16.2 11.4 0.0144 2.64 35.5 16.4 24.5 32.1 20.8 0.935 0.818 0.99 1.26
            0.0047 37.7 99.4 1.68 4.7 3.73 0.318 6.82 16.5 11.7 0.0172 2.67 36.1 17 25.1 31.9 20.8 0.932 0.818 0.987 1.25
            0.0056 38.3 100.0 1.67 4.59 3.67 0.315 6.94 16.8 12 0.0203 2.71 36.7 17.5 25.8 31.7 20.8 0.929 0.818 0.985 1.24
            0.0068 38.9 100.7 1.66 4.48 3.61 0.312 7.08 17.1 12.4 0.0243 2.76 37.4 18.1 26.5 31.4 20.9 0.926 0.818 0.983 1.23
            0.0082 39.6 101.5 1.65 4.37 3.55 0.31 7.21 17.5 12.7 0.029 2.82 38.1 18.7 27.3 31.2 20.9 0.924 0.818 0.98 1.22
            0.01 40.3 102.4 1.63 4.25 3.49 0.307 7.35 17.8 13.1 0.0348 2.88 38.8 19.4 28 30.9 21 0.921 0.818 0.978 1.21
            0.012 41.0 103.4 1.62 4.14 3.43 0.305 7.48 18.2 13.5 0.041 2.95 39.5 20 28.8 30.7 21.1 0.919 0.818 0.975 1.2
            0.015 42.0 104.8 1.6 4.01 3.35 0.301 7.64 18.6 14 0.0502 3.04 40.3 20.7 29.7 30.4 21.3 0.917 0.819 0.973 1.18
            0.018 42.8 106.3 1.58 3.9 3.28 0.297 7.76 18.9 14.3 0.0592 3.13 40.9 21.3 30.5 30.1 21.4 0.915 0.819 0.97 1.17
            0.022 43.9 108.2 1.56 3.78 3.2 0.293 7.9 19.3 14.8 0.0707 3.23 41.6 21.9 31.3 29.9 21.5 0.914 0.82 0.968 1.16
            0.027 45.0 110.5 1.53 3.65 3.12 0.286 8.04 19.6 15.2 0.0848 3.35 42.4 22.6 32.1 29.6 21.6 0.913 0.822 0.966 1.15
            0.033 46.3 113.1 1.49 3.52 3.02 0.279 8.18 20 15.6 0.101 3.49 43.1 23.2 32.9 29.3 21.7 0.913 0.823 0.963 1.14
            0.039 47.5 115.8 1.45 3.41 2.94 0.272 8.29 20.3 15.9 0.117 3.62 43.7 23.6 33.6 29 21.7 0.913 0.825 0.962 1.13
            0.047 49.0 119.1 1.41 3.27 2.84 0.263 8.42 20.6 16.3 0.138 3.77 44.3 24.2 34.4 28.7 21.8 0.914 0.827 0.96 1.12
            0.056 50.6 122.7 1.36 3.14 2.75 0.254 8.54 20.9 16.6 0.161 3.94 44.9 24.6 35 28.4 21.7 0.915 0.829 0.958 1.11
            0.068 52.6 127.3 1.3 2.98 2.63 0.242 8.66 21.2 17 0.191 4.14 45.5 25.1 35.8 28.1 21.7 0.916 0.832 0.957 1.1
            0.082 54.7 132.4 1.23 2.82 2.5 0.23 8.79 21.5 17.3 0.225 4.36 46 25.5 36.5 27.8 21.5 0.917 0.835 0.955 1.09
            0.1 57.3 138.5 1.16 2.65 2.36 0.216 8.91 21.7 17.7 0.268 4.61 46.6 25.8 37.2 27.4 21.3 0.919 0.839 0.954 1.08
            0.12 59.9 144.9 1.09 2.48 2.23 0.203 9.03 22 18 0.315 4.88 47.1 26.1 37.8 27 21 0.921 0.843 0.953 1.07
            0.15 63.6 153.7 1 2.27 2.05 0.187 9.17 22.3 18.4 0.385 5.24 47.6 26.3 38.5 26.5 20.5 0.924 0.849 0.952 1.06
            0.18 67.1 161.8 0.929 2.09 1.9 0.174 9.28 22.5 18.7 0.454 5.58 48.1 26.5 39.1 26.1 20 0.926 0.854 0.951 1.05
            0.22 71.5 171.7 0.849 1.89 1.73 0.16 9.4 22.7 19 0.544 6 48.5 26.5 39.8 25.5 19.4 0.929 0.86 0.951 1.04
            0.27 76.5 183.1 0.769 1.69 1.56 0.146 9.53 22.9 19.3 0.656 6.47 48.8 26.5 40.4 24.9 18.6 0.932 0.866 0.95 1.04
            0.33 82.1 195.5 0.693 1.5 1.4 0.133 9.64 23 19.6 0.79 6.99 49.2 26.3 41 24.2 17.8 0.935 0.873 0.95 1.03
            0.39 87.4 206.8 0.633 1.34 1.27 0.123 9.74 23.1 19.8 0.923 7.47 49.4 26.1 41.5 23.6 17.1 0.937 0.878 0.95 1.02
            0.47 94.0 220.6 0.569 1.18 1.12 0.113 9.85 23.2 20.1 1.1 8.06 49.6 25.8 42 22.9 16.2 0.939 0.885 0.95 1.02
            0.56 100.9 234.8 0.514 1.04 0.997 0.104 9.95 23.3 20.3 1.3 8.65 49.7 25.5 42.6 22.2 15.3 0.942 0.891 0.95 1.01
            0.68 109.5 252.0 0.456 0.897 0.867 0.0943 10.1 23.3 20.6 1.56 9.35 49.8 25 43.1 21.3 14.4 0.944 0.897 0.951 1
            0.82 118.9 270.3 0.405 0.773 0.753 0.0861 10.2 23.4 20.8 1.87 10.1 49.9 24.4 43.7 20.4 13.4 0.946 0.904 0.951 0.999
            1 130.0 291.5 0.356 0.656 0.646 0.0782 10.3 23.4 21.1 2.26 10.9 49.9 23.8 44.5 19.4 12.4 0.948 0.91 0.951 0.994
            1.2 141.5 312.9 0.315 0.562 0.559 0.0717 10.4 23.4 21.3 2.7 11.6 49.8 23.1 45.3 18.5 11.5 0.95 0.916 0.951 0.989
            1.5 157.3 342.0 0.269 0.465 0.468 0.0644 10.5 23.3 21.5 3.35 12.5 49.8 22.3 47 17.3 10.4 0.952 0.923 0.951 0.983}
        sf {0.0033 37.5 97.7 1.72 4.59 3.73 0.338 6.56 15.8 11.1 0.0118 2.56 34.6 15.4 23.8 32.3 20.8 0.921 0.829 1.01 1.24
            0.0039 38.0 98.3 1.71 4.5 3.68 0.333 6.67 16.1 11.3 0.0138 2.58 35.2 15.9 24.4 32.1 20.8 0.918 0.829 1.01 1.23
            0.0047 38.5 99.0 1.69 4.39 3.63 0.329 6.8 16.4 11.7 0.0165 2.62 35.9 16.4 25 31.9 20.8 0.915 0.829 1.01 1.22
            0.0056 39.1 99.6 1.68 4.29 3.57 0.326 6.92 16.7 12 0.0195 2.65 36.5 17 25.7 31.7 20.8 0.913 0.829 1.01 1.21
            0.0068 39.7 100.3 1.66 4.19 3.51 0.323 7.06 17 12.4 0.0235 2.7 37.2 17.6 26.4 31.5 20.9 0.91 0.829 1 1.2
            0.0082 40.3 101.0 1.65 4.08 3.46 0.32 7.19 17.4 12.7 0.0279 2.74 37.8 18.1 27.1 31.3 20.9 0.908 0.829 1 1.19
            0.01 41.0 101.9 1.64 3.98 3.4 0.318 7.33 17.7 13.1 0.0336 2.8 38.5 18.8 27.9 31 21 0.905 0.829 0.999 1.18
            0.012 41.7 102.8 1.63 3.88 3.34 0.315 7.46 18.1 13.5 0.0397 2.86 39.2 19.4 28.7 30.8 21.1 0.903 0.829 0.996 1.16
            0.015 42.7 104.1 1.61 3.76 3.26 0.312 7.62 18.5 13.9 0.0487 2.95 40 20.1 29.6 30.5 21.2 0.901 0.829 0.993 1.15
            0.018 43.5 105.4 1.59 3.66 3.2 0.309 7.75 18.8 14.3 0.0575 3.02 40.7 20.7 30.3 30.2 21.4 0.9 0.83 0.991 1.14
            0.022 44.5 107.1 1.57 3.55 3.13 0.305 7.89 19.1 14.7 0.0688 3.12 41.4 21.3 31.2 29.9 21.5 0.899 0.831 0.988 1.13
            0.027 45.7 109.1 1.54 3.43 3.05 0.3 8.03 19.5 15.2 0.0826 3.23 42.1 22 32 29.7 21.6 0.898 0.832 0.986 1.12
            0.033 47.0 111.6 1.51 3.32 2.96 0.294 8.17 19.9 15.6 0.0987 3.36 42.8 22.6 32.8 29.4 21.7 0.898 0.833 0.983 1.11
            0.039 48.1 114.0 1.48 3.21 2.89 0.288 8.28 20.2 15.9 0.114 3.47 43.4 23.1 33.5 29.1 21.7 0.899 0.834 0.981 1.1
            0.047 49.6 117.0 1.43 3.09 2.79 0.28 8.41 20.5 16.3 0.135 3.61 44 23.6 34.3 28.8 21.8 0.899 0.836 0.979 1.09
            0.056 51.1 120.4 1.39 2.97 2.7 0.271 8.52 20.8 16.6 0.157 3.76 44.6 24.1 34.9 28.6 21.7 0.9 0.838 0.977 1.09
            0.068 53.0 124.7 1.33 2.83 2.59 0.26 8.65 21.1 17 0.186 3.95 45.2 24.5 35.7 28.2 21.7 0.902 0.841 0.975 1.08
            0.082 55.1 129.4 1.27 2.69 2.47 0.248 8.77 21.4 17.3 0.22 4.15 45.8 24.9 36.4 27.9 21.5 0.904 0.844 0.973 1.07
            0.1 57.6 135.1 1.2 2.53 2.34 0.234 8.9 21.6 17.7 0.262 4.39 46.4 25.3 37.1 27.5 21.3 0.906 0.847 0.971 1.06
            0.12 60.2 141.1 1.13 2.38 2.21 0.221 9.01 21.9 18 0.307 4.63 46.9 25.6 37.7 27.2 21 0.909 0.851 0.97 1.05
            0.15 63.9 149.4 1.04 2.18 2.04 0.204 9.15 22.2 18.4 0.375 4.97 47.5 25.8 38.5 26.7 20.5 0.912 0.856 0.968 1.04
            0.18 67.2 157.2 0.964 2.02 1.89 0.19 9.27 22.4 18.7 0.442 5.28 47.9 26 39.1 26.2 20 0.915 0.861 0.967 1.04
            0.22 71.5 166.7 0.882 1.83 1.73 0.175 9.39 22.6 19 0.53 5.66 48.3 26 39.7 25.7 19.4 0.918 0.866 0.966 1.03
            0.27 76.4 177.7 0.799 1.65 1.57 0.16 9.51 22.8 19.3 0.639 6.1 48.7 26 40.3 25.1 18.7 0.921 0.872 0.965 1.02
            0.33 81.9 189.7 0.72 1.47 1.41 0.146 9.63 23 19.6 0.768 6.59 49 25.9 40.9 24.4 17.9 0.925 0.879 0.964 1.02
            0.39 87.1 200.7 0.657 1.32 1.28 0.135 9.72 23.1 19.8 0.898 7.03 49.2 25.7 41.4 23.8 17.1 0.928 0.884 0.963 1.01
            0.47 93.5 214.3 0.59 1.17 1.13 0.123 9.83 23.2 20.1 1.07 7.58 49.5 25.4 42 23.1 16.3 0.931 0.89 0.963 1
            0.56 100.3 228.3 0.531 1.03 1.01 0.112 9.93 23.3 20.3 1.26 8.14 49.6 25.1 42.5 22.4 15.4 0.934 0.896 0.963 1
            0.68 108.7 245.4 0.469 0.895 0.881 0.102 10 23.3 20.6 1.52 8.82 49.7 24.6 43.1 21.5 14.5 0.937 0.902 0.962 0.995
            0.82 117.8 263.6 0.415 0.774 0.768 0.0924 10.1 23.3 20.8 1.82 9.52 49.8 24.1 43.8 20.6 13.5 0.94 0.908 0.962 0.99
            1 128.7 285.0 0.362 0.66 0.66 0.0833 10.2 23.4 21 2.2 10.3 49.8 23.4 44.7 19.7 12.5 0.943 0.914 0.962 0.985
            1.2 139.9 306.7 0.318 0.568 0.573 0.0757 10.3 23.4 21.3 2.63 11 49.8 22.8 45.8 18.7 11.6 0.945 0.92 0.962 0.981
            1.5 155.4 336.4 0.269 0.471 0.483 0.0672 10.4 23.3 21.5 3.26 11.9 49.8 21.8 48.2 17.5 10.5 0.948 0.926 0.961 0.975}
        ff {0.0033 76.4 96.0 2.58 1.23 0.45 0.306 6.69 14.7 10.5 0.0354 3.8 32.8 9.6 22.7 19 18 2.38 0.969 1.03 3.47
            0.0039 76.7 100.3 2.35 1.24 0.475 0.3 6.73 14.9 10.6 0.0377 3.84 33.1 9.93 22.9 18.9 17.7 2.19 0.966 1.03 3.15
            0.0047 77.0 104.8 2.14 1.25 0.503 0.292 6.78 15 10.8 0.0408 3.89 33.4 10.3 23.3 18.9 17.4 2.01 0.962 1.03 2.85
            0.0056 77.4 108.7 1.97 1.25 0.53 0.284 6.84 15.2 11 0.0444 3.94 33.7 10.7 23.6 18.8 17.2 1.86 0.959 1.02 2.61
            0.0068 77.9 112.8 1.82 1.26 0.559 0.274 6.9 15.4 11.2 0.049 4.02 34.1 11.2 24 18.7 16.9 1.73 0.956 1.02 2.4
            0.0082 78.4 116.7 1.69 1.26 0.586 0.264 6.97 15.6 11.4 0.0545 4.11 34.6 11.6 24.5 18.7 16.6 1.63 0.953 1.02 2.23
            0.01 79.0 120.7 1.58 1.26 0.612 0.254 7.06 15.9 11.6 0.0615 4.22 35 12.2 24.9 18.6 16.3 1.54 0.95 1.01 2.09
            0.012 79.7 124.4 1.48 1.26 0.634 0.243 7.14 16.1 11.8 0.0692 4.33 35.5 12.7 25.4 18.5 16 1.47 0.947 1.01 1.98
            0.015 80.6 129.2 1.39 1.25 0.657 0.23 7.24 16.4 12.1 0.0806 4.49 36.1 13.3 25.9 18.5 15.7 1.41 0.944 1.01 1.86
            0.018 81.4 133.4 1.31 1.25 0.673 0.218 7.33 16.7 12.4 0.0918 4.64 36.7 13.8 26.4 18.4 15.5 1.36 0.942 1 1.79
            0.022 82.5 138.4 1.24 1.24 0.687 0.206 7.43 17 12.6 0.107 4.82 37.3 14.4 27 18.3 15.3 1.32 0.94 1 1.72
            0.027 83.8 143.9 1.16 1.23 0.698 0.192 7.54 17.3 12.9 0.125 5.02 37.9 15.1 27.6 18.2 15 1.29 0.939 0.997 1.65
            0.033 85.3 150.0 1.09 1.22 0.706 0.179 7.65 17.7 13.2 0.146 5.24 38.6 15.7 28.2 18.1 14.8 1.27 0.937 0.994 1.6
            0.039 86.7 155.5 1.03 1.2 0.709 0.169 7.74 17.9 13.5 0.167 5.43 39.1 16.2 28.7 18 14.7 1.25 0.936 0.991 1.56
            0.047 88.5 162.3 0.969 1.18 0.71 0.157 7.84 18.2 13.8 0.194 5.67 39.7 16.8 29.2 18 14.5 1.23 0.935 0.988 1.52
            0.056 90.5 169.3 0.909 1.16 0.707 0.146 7.94 18.5 14.1 0.224 5.91 40.3 17.3 29.8 17.9 14.4 1.21 0.934 0.986 1.48
            0.068 92.9 177.9 0.844 1.13 0.701 0.134 8.05 18.8 14.4 0.263 6.19 40.9 17.9 30.4 17.8 14.2 1.2 0.934 0.983 1.45
            0.082 95.7 187.1 0.781 1.1 0.691 0.123 8.15 19.1 14.7 0.308 6.48 41.4 18.4 31 17.7 14 1.19 0.933 0.98 1.42
            0.1 99.1 197.8 0.716 1.05 0.676 0.112 8.27 19.4 15 0.364 6.82 42 18.8 31.7 17.5 13.8 1.17 0.933 0.978 1.39
            0.12 102.8 208.7 0.658 1.01 0.658 0.103 8.37 19.6 15.3 0.426 7.15 42.5 19.2 32.3 17.4 13.6 1.16 0.934 0.975 1.36
            0.15 107.9 223.5 0.591 0.943 0.631 0.0928 8.5 19.9 15.7 0.517 7.58 43.1 19.6 33 17.2 13.3 1.15 0.935 0.973 1.33
            0.18 112.7 236.8 0.538 0.885 0.604 0.085 8.61 20.1 16 0.606 7.96 43.5 19.9 33.6 17 13.1 1.14 0.936 0.971 1.3
            0.22 118.9 252.8 0.483 0.818 0.571 0.0772 8.72 20.4 16.3 0.723 8.4 43.9 20 34.3 16.8 12.7 1.13 0.937 0.968 1.28
            0.27 126.1 270.7 0.432 0.745 0.534 0.0701 8.84 20.5 16.7 0.868 8.88 44.3 20.1 35 16.6 12.3 1.12 0.939 0.966 1.26
            0.33 134.3 289.9 0.385 0.672 0.494 0.0639 8.96 20.7 17 1.04 9.38 44.6 20.1 35.7 16.2 11.9 1.11 0.941 0.964 1.23
            0.39 142.1 307.1 0.35 0.612 0.459 0.0593 9.05 20.8 17.3 1.21 9.81 44.9 20 36.2 16 11.5 1.11 0.943 0.962 1.22
            0.47 151.9 327.8 0.314 0.545 0.419 0.0546 9.16 20.9 17.6 1.43 10.3 45.1 19.8 36.9 15.6 11.1 1.1 0.946 0.959 1.2
            0.56 162.4 348.6 0.283 0.485 0.382 0.0507 9.26 21 17.9 1.68 10.8 45.3 19.5 37.5 15.2 10.6 1.09 0.948 0.957 1.18
            0.68 175.5 373.5 0.252 0.423 0.342 0.0468 9.38 21.1 18.3 2.01 11.3 45.4 19.2 38.2 14.8 10.1 1.09 0.951 0.954 1.17
            0.82 190.0 399.2 0.226 0.368 0.305 0.0435 9.49 21.1 18.6 2.39 11.9 45.5 18.8 38.9 14.3 9.51 1.08 0.954 0.949 1.15
            1 207.5 428.5 0.2 0.315 0.268 0.0404 9.6 21.1 19 2.86 12.4 45.6 18.3 39.6 13.7 8.91 1.07 0.958 0.943 1.14
            1.2 225.7 457.5 0.18 0.272 0.237 0.0379 9.71 21.2 19.3 3.39 12.9 45.7 17.9 40.3 13.2 8.35 1.07 0.961 0.935 1.12
            1.5 251.2 495.7 0.158 0.228 0.203 0.0351 9.84 21.2 19.7 4.17 13.5 45.9 17.5 41.1 12.4 7.67 1.06 0.965 0.918 1.11}
        fs {0.0033 78.7 68.7 5.07 1.06 0.315 0.26 7.12 15.7 10.5 0.068 4.84 34.7 9.62 22.7 18.6 18 4.51 0.971 1.02 7.08
            0.0039 78.9 75.0 4.51 1.09 0.33 0.26 7.14 15.9 10.7 0.0701 4.82 35 9.9 23 18.6 17.7 4.03 0.968 1.01 6.19
            0.0047 79.1 82.0 3.96 1.12 0.348 0.258 7.16 16 10.8 0.0728 4.81 35.2 10.2 23.4 18.6 17.4 3.57 0.964 1.01 5.35
            0.0056 79.3 88.5 3.5 1.14 0.367 0.255 7.19 16.1 11 0.0759 4.81 35.5 10.6 23.7 18.5 17.1 3.2 0.961 1.01 4.7
            0.0068 79.7 95.6 3.06 1.17 0.389 0.249 7.23 16.3 11.2 0.0801 4.84 35.8 11 24.1 18.5 16.8 2.85 0.958 1 4.1
            0.0082 80.1 102.2 2.71 1.19 0.413 0.242 7.27 16.4 11.4 0.0849 4.87 36.1 11.4 24.6 18.4 16.5 2.56 0.954 1 3.62
            0.01 80.5 109.0 2.38 1.2 0.439 0.233 7.32 16.6 11.6 0.0912 4.93 36.4 11.9 25 18.4 16.2 2.31 0.951 0.997 3.2
            0.012 81.1 115.1 2.13 1.22 0.465 0.225 7.37 16.8 11.9 0.0981 5 36.8 12.3 25.5 18.4 16 2.11 0.948 0.994 2.89
            0.015 81.8 122.5 1.88 1.23 0.497 0.213 7.44 17 12.2 0.109 5.11 37.3 13 26 18.3 15.7 1.92 0.944 0.991 2.57
            0.018 82.6 128.5 1.7 1.23 0.522 0.202 7.5 17.2 12.4 0.119 5.22 37.7 13.5 26.5 18.2 15.5 1.79 0.942 0.988 2.37
            0.022 83.6 135.2 1.53 1.24 0.549 0.19 7.58 17.5 12.7 0.133 5.36 38.2 14.2 27.1 18.2 15.2 1.67 0.939 0.985 2.18
            0.027 84.8 142.2 1.38 1.23 0.574 0.178 7.66 17.7 13 0.15 5.53 38.7 14.8 27.7 18.1 15 1.57 0.936 0.982 2.02
            0.033 86.2 149.6 1.25 1.22 0.595 0.165 7.75 18 13.3 0.171 5.72 39.2 15.5 28.3 18 14.8 1.49 0.934 0.979 1.89
            0.039 87.6 156.1 1.16 1.21 0.609 0.155 7.83 18.2 13.5 0.191 5.89 39.7 16.1 28.8 18 14.7 1.44 0.933 0.976 1.81
            0.047 89.4 163.8 1.06 1.19 0.621 0.144 7.92 18.5 13.8 0.218 6.11 40.2 16.7 29.3 17.9 14.5 1.39 0.931 0.974 1.72
            0.056 91.4 171.7 0.974 1.17 0.629 0.133 8 18.7 14.1 0.248 6.34 40.7 17.2 29.9 17.8 14.4 1.35 0.931 0.971 1.65
            0.068 93.9 181.2 0.887 1.14 0.632 0.122 8.1 19 14.4 0.287 6.62 41.3 17.8 30.5 17.7 14.2 1.31 0.93 0.969 1.59
            0.082 96.7 191.3 0.809 1.11 0.63 0.112 8.2 19.3 14.7 0.332 6.9 41.8 18.4 31.1 17.6 14 1.28 0.929 0.966 1.53
            0.1 100.2 202.9 0.731 1.06 0.623 0.102 8.31 19.5 15 0.389 7.24 42.3 18.9 31.7 17.5 13.8 1.26 0.929 0.964 1.48
            0.12 103.8 214.6 0.665 1.01 0.612 0.0938 8.41 19.8 15.3 0.452 7.57 42.8 19.3 32.3 17.3 13.6 1.23 0.93 0.962 1.44
            0.15 109.1 230.3 0.589 0.947 0.591 0.0843 8.53 20 15.7 0.544 8.01 43.3 19.7 33.1 17.1 13.3 1.21 0.931 0.959 1.4
            0.18 114.0 244.4 0.533 0.887 0.569 0.0773 8.63 20.2 16 0.635 8.39 43.7 20 33.7 17 13 1.19 0.932 0.957 1.36
            0.22 120.3 261.3 0.475 0.817 0.54 0.0703 8.75 20.4 16.3 0.753 8.84 44.1 20.2 34.4 16.7 12.7 1.18 0.933 0.955 1.33
            0.27 127.7 280.1 0.422 0.743 0.507 0.0639 8.86 20.6 16.7 0.9 9.33 44.4 20.3 35.1 16.4 12.3 1.16 0.935 0.952 1.3
            0.33 136.1 300.1 0.375 0.668 0.47 0.0584 8.98 20.8 17 1.07 9.83 44.7 20.3 35.8 16.1 11.9 1.15 0.938 0.949 1.27
            0.39 144.0 318.0 0.34 0.606 0.438 0.0542 9.07 20.9 17.3 1.24 10.3 45 20.2 36.4 15.8 11.5 1.14 0.94 0.947 1.25
            0.47 154.1 339.4 0.304 0.539 0.401 0.0501 9.18 21 17.6 1.47 10.8 45.1 20 37 15.5 11 1.13 0.942 0.943 1.23
            0.56 164.8 361.0 0.274 0.478 0.366 0.0466 9.28 21 17.9 1.72 11.3 45.3 19.7 37.6 15.1 10.6 1.12 0.945 0.939 1.21
            0.68 178.3 386.5 0.244 0.415 0.328 0.0432 9.39 21.1 18.3 2.05 11.8 45.4 19.4 38.3 14.6 10 1.11 0.948 0.932 1.19
            0.82 193.1 412.8 0.219 0.36 0.292 0.0403 9.5 21.1 18.6 2.43 12.3 45.5 19 39 14.1 9.46 1.1 0.951 0.923 1.17
            1 211.0 442.7 0.195 0.308 0.257 0.0375 9.61 21.2 19 2.91 12.9 45.6 18.6 39.7 13.5 8.86 1.09 0.955 0.908 1.15
            1.2 229.6 472.0 0.176 0.266 0.228 0.0353 9.72 21.2 19.3 3.44 13.3 45.7 18.2 40.4 13 8.3 1.08 0.958 0.886 1.14
            1.5 255.7 510.6 0.155 0.222 0.196 0.0329 9.85 21.2 19.7 4.22 13.9 45.8 17.8 41.2 12.2 7.62 1.07 0.962 0.848 1.12}
    }
}

# Returns the names of bias_leaf_nodes' columns after I_b.
proc oratrim::opamp::bias_leaf_columns {} {
    return {scn_mV drop_mV top sk bot ld mn_cgg_fF sk_cgg_fF ld_cgg_fF i_unit_uA
        cf_n_fF cx1_n_fF cf_p_fF cx1_p_fF sk_gm_id ld_gm_id top_copy bot_copy tail_n_copy tail_p_copy}
}

# Returns the stated figures at ib_uA and table corner tc as a dict: scn_V (V(SCN), the V_DS of every
# NMOS sink under the NMOS cascode), drop_V (VDD - V(SCP), the V_SD of every PMOS source under the
# PMOS cascode), per unit top, sk, bot, ld its gds/ID in 1/V there, mn_cgg_fF, sk_cgg_fF,
# ld_cgg_fF (C_gg of one unit), i_unit_uA (one opamp_out unit's current), cf_n_fF, cx1_n_fF,
# cf_p_fF, cx1_p_fF (one half's capacitance at F and at X1, opamp_half_n and opamp_half_p) and
# sk_gm_id, ld_gm_id (the mirror devices' gm/ID at the knee, 1/V) and top_copy, bot_copy,
# tail_n_copy, tail_p_copy (the current of a fold unit or a tail unit at its own V_DS over I_b).
# An I_b that the stated figures do not hold is an error naming their range.
proc oratrim::opamp::bias_nodes {ib_uA tc} {
    set rows [dict get [bias_leaf_nodes] $tc]
    set n [expr {1 + [llength [bias_leaf_columns]]}]
    for {set i 0} {$i < [llength $rows]} {incr i $n} {
        set row [lrange $rows $i [expr {$i + $n - 1}]]
        lassign $row ib scn drop
        if {abs($ib - $ib_uA) <= 1e-9 * $ib} {
            set out [dict create scn_V [expr {1e-3 * $scn}] drop_V [expr {1e-3 * $drop}]]
            foreach name [lrange [bias_leaf_columns] 2 end] v [lrange $row 3 end] { dict set out $name $v }
            return $out
        }
    }
    error "the bias leaf's figures (V(SCN), V(SCP), the knee gds) are stated at the I_b grid's values\
        [lindex $rows 0] to [lindex $rows end-[expr {$n - 1}]] uA only, not at $ib_uA uA\
        (tests/cases/opamp/bias_leaf_op.sp gives others)"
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

# Returns the operating point of role at bias current ib_uA and corner: per device (in, tail,
# fold, fcas, mir, mcas, pb, cs, cur) its device_op, the fold and mirror units with their stated
# knee gds/ID (gds_id, bias_nodes), the mirror device with its stated gm/ID at the knee
# (gm_id_knee), ib_A, i_unit_A (the stated current of one opamp_out unit), nodes (scn_V, drop_V
# of bias_nodes), caps (cf_F, cx1_F: one half's stated capacitance at F and at X1, in F) and
# copies (fold, tail: the stated current of a fold unit and of a tail unit over I_b). The devices'
# gm/ID, gm/gds, V_GS and V_DSAT are their tables' at I_b / W (the bias leaf's units carry I_b;
# the folded stage's currents are in currents); MP and MN at I_unit / W. A density outside a
# table, or an I_b without stated bias-leaf figures, is an error.
proc oratrim::opamp::op_point {tables role ib_uA corner} {
    set tc [dict get [corners] $corner table]
    set ib [expr {1e-6 * $ib_uA}]
    set nodes [bias_nodes $ib_uA $tc]
    set op [dict create ib_A $ib nodes [dict filter $nodes key scn_V drop_V]]
    foreach name {in tail fold fcas mir mcas pb} {
        lassign [device_of $role $name] dev w l
        dict set op $name [device_op $tables $dev $tc $l [expr {$ib / $w}]]
    }
    set parts [fold_parts [dict get [roles] $role half]]
    dict set op fold gds_id [dict get $nodes [string trimright [dict get $parts fold] 12]]
    dict set op mir gds_id [dict get $nodes [dict get $parts mir]]
    dict set op mir gm_id_knee [dict get $nodes [dict get $parts mir]_gm_id]
    set kind [string index [dict get [roles] $role half] end]
    dict set op caps [dict create cf_F [expr {1e-15 * [dict get $nodes cf_${kind}_fF]}] \
        cx1_F [expr {1e-15 * [dict get $nodes cx1_${kind}_fF]}]]
    dict set op copies [dict create fold [dict get $nodes [string trimright [dict get $parts fold] 12]_copy] \
        tail [dict get $nodes tail_${kind}_copy]]
    set i_unit [expr {1e-6 * [dict get $nodes i_unit_uA]}]
    foreach name {cur cs} {
        lassign [device_of $role $name] dev w l
        dict set op $name [device_op $tables $dev $tc $l [expr {$i_unit / $w}]]
    }
    dict set op cs cgg_F [expr {1e-15 * [dict get $nodes mn_cgg_fF]}]
    dict set op i_unit_A $i_unit
    return $op
}

# --- gain, phase margin, windows, headroom ----------------------------------------------------

# Returns the conductance in S of device d of op carrying i (A): (gds/ID) i where the op holds the
# stated knee gds/ID (gds_id: the fold and mirror units), else (gm/ID) i / (gm/gds) of the tables.
proc oratrim::opamp::gds {op d i} {
    if {[dict exists $op $d gds_id]} { return [expr {[dict get $op $d gds_id] * $i}] }
    return [expr {[dict get $op $d gm_id] * $i / [dict get $op $d gm_gds]}]
}

# Returns the conductance in S looking into the drain of cascode d of op at current i (A) over a
# source conductance g_s (S): gds g_s / (gm + gds + g_s), that is 1 / (r_o + R_s + gm r_o R_s).
proc oratrim::opamp::cascode_G {op d i g_s} {
    set gm [expr {[dict get $op $d gm_id] * $i}]
    set g [gds $op $d $i]
    return [expr {$g * $g_s / ($gm + $g + $g_s)}]
}

# Returns the currents in A of one side of role's first stage with k halves at an operating point,
# as a dict: in (the pair's, k tail units' copy), fold (the 2k fold units'), fc (the fold cascode's
# and the mirror's: fold - in) and share (fc over k I_b, the cascode's current against the I_b of
# its bias twin; fold_share_min limits it).
proc oratrim::opamp::currents {op k} {
    set ib [dict get $op ib_A]
    set in [expr {$k * [dict get $op copies tail] * $ib}]
    set fold [expr {2 * $k * [dict get $op copies fold] * $ib}]
    return [dict create in $in fold $fold fc [expr {$fold - $in}] share [expr {($fold - $in) / ($k * $ib)}]]
}

# Returns the figures of role with counts k, m, c at an operating point of corner: gain_dB,
# stage1_dB, stage2_dB, g_fold_nS and g_mir_nS (X2's conductance through the fold's cascode and
# through the mirror's), pm_deg, gm_ratio (gm2/gm1), gbw_MHz, p2_MHz, pf_MHz, pmir_MHz, cc_pF,
# cx2_fF (X2's capacitance, MN's gates), cf_fF, cx1_fF, share (currents), idd_uA. A1 = gm_in / G_out,
# G_out = cascode_G(fcas over 2 fold units + the pair's drain) + cascode_G(mcas over the mirror),
# each at its current of a side (currents: the pair at its tail's copy, the fold units at theirs,
# the cascodes and the mirror at the difference), the fold and mirror units with their knee gds;
# A2 = gm_cs / (gds_cs + gds_cur + 1/R_L). Phase margin: pm_deg (phase_margin). Supply
# I_b (4 + 4k r_fold) + m I_unit: every first-stage current passes the fold units. A share at or
# under 0 (the cascodes starved, a window miss) is taken as 0.01 here, for the report only.
proc oratrim::opamp::figures {op role corner k m c} {
    set r [dict get [roles] $role]
    set ib [dict get $op ib_A]
    set cur [currents $op $k]
    set i_in [dict get $cur in]
    set i_fc [expr {max([dict get $cur fc], 0.01 * $k * $ib)}]
    set gm1 [expr {[dict get $op in gm_id] * $i_in}]
    set g_f [expr {[gds $op fold [dict get $cur fold]] + [gds $op in $i_in]}]
    set g_fold [cascode_G $op fcas $i_fc $g_f]
    set g_mir [cascode_G $op mcas $i_fc [gds $op mir $i_fc]]
    set i2 [expr {$m * [dict get $op i_unit_A]}]
    set gm2 [expr {[dict get $op cs gm_id] * $i2}]
    set gl [expr {[dict get $r rl_ohm] > 0 ? 1.0 / [dict get $r rl_ohm] : 0.0}]
    set a1 [expr {$gm1 / ($g_fold + $g_mir)}]
    set a2 [expr {$gm2 / ([gds $op cs $i2] + [gds $op cur $i2] + $gl)}]
    set cc [expr {$c * [mim_unit_F [dict get [corners] $corner cap]]}]
    set cl [expr {1e-12 * [dict get $r load_pF]}]
    set c1 [expr {$m * [dict get $op cs cgg_F]}]
    set cf [expr {$k * [dict get $op caps cf_F]}]
    set cx1 [expr {$k * [dict get $op caps cx1_F]}]
    set gm_fc [expr {[dict get $op fcas gm_id] * $i_fc}]
    set p [phase_margin [expr {$gm1 * [fold_division $gm_fc $g_f]}] $gm2 $cc $c1 $cl $gm_fc $cf \
        [expr {[dict get $op mir gm_id_knee] * $i_fc}] $cx1]
    set to_MHz [expr {1e-6 / (2 * acos(-1))}]
    return [dict create gain_dB [expr {20 * log10($a1 * $a2)}] stage1_dB [expr {20 * log10($a1)}] \
        stage2_dB [expr {20 * log10($a2)}] g_fold_nS [expr {1e9 * $g_fold}] g_mir_nS [expr {1e9 * $g_mir}] \
        pm_deg [dict get $p pm_deg] gm_ratio [expr {$gm2 / $gm1}] \
        gbw_MHz [expr {[dict get $p gbw] * $to_MHz}] \
        p2_MHz [expr {[dict get $p p2] * $to_MHz}] pf_MHz [expr {[dict get $p pf] * $to_MHz}] \
        pmir_MHz [expr {[dict get $p pmir] * $to_MHz}] cc_pF [expr {1e12 * $cc}] cx2_fF [expr {1e15 * $c1}] \
        cf_fF [expr {1e15 * $cf}] cx1_fF [expr {1e15 * $cx1}] share [dict get $cur share] \
        idd_uA [expr {1e6 * ($ib * 4 + 2 * [dict get $cur fold] + $i2)}]]
}

# Returns the phase margin of the two-stage op-amp as a dict: pm_deg, and gbw (the unity-gain
# frequency), p2, pf, pmir in rad/s. gm1_eff (S) is the pair's gm times the fold node's current
# division (fold_division), gm2 (S) the common source's; cc the Miller capacitor, c1 X2's
# capacitance, cl the load (F); pf = gm_fc / c_f, the fold node F's pole (the fold cascode's gm
# over the capacitance at F); pmir = gm_mir / c_x1, the mirror's pole (the mirror device's gm over
# the capacitance at X1) with its zero at 2 pmir (half the signal bypasses the mirror);
# p2 = gm2 cc / (c1 cl + cc (c1 + cl)); z = gm2/cc in the right half plane. The loop gain above
# the dominant pole is gm1_eff/(s cc) (1 - s/z) (1 + s/2pmir) / ((1 + s/p2)(1 + s/pf)(1 + s/pmir));
# gbw is where its magnitude is 1 (unity_gain_rad), and the phase margin is
# 90 - atan(gbw/p2) - atan(gbw/z) - atan(gbw/pf) - atan(gbw/pmir) + atan(gbw/(2 pmir)), deg.
proc oratrim::opamp::phase_margin {gm1_eff gm2 cc c1 cl gm_fc c_f gm_mir c_x1} {
    set p2 [expr {$gm2 * $cc / ($c1 * $cl + $cc * ($c1 + $cl))}]
    set z [expr {$gm2 / $cc}]
    set pf [expr {$gm_fc / $c_f}]
    set pmir [expr {$gm_mir / $c_x1}]
    set gbw [unity_gain_rad [expr {$gm1_eff / $cc}] [list $p2 $pf $pmir] [list $z [expr {2 * $pmir}]]]
    set deg [expr {180.0 / acos(-1)}]
    set pm [expr {90.0 - $deg * (atan($gbw / $p2) + atan($gbw / $z) + atan($gbw / $pf)
        + atan($gbw / $pmir) - atan($gbw / (2 * $pmir)))}]
    return [dict create pm_deg $pm gbw $gbw p2 $p2 pf $pf pmir $pmir]
}

# Returns the frequency in rad/s where w0/w times the magnitudes of the zeros over the poles (all
# in rad/s) is 1, found from w = w0 by fixed-point steps (the poles and zeros lie well above it,
# so the factor is near 1); at most 50 steps, to 1 ppm.
proc oratrim::opamp::unity_gain_rad {w0 poles zeros} {
    set w $w0
    for {set i 0} {$i < 50} {incr i} {
        set f 1.0
        foreach p $poles { set f [expr {$f / hypot(1.0, $w / $p)}] }
        foreach z $zeros { set f [expr {$f * hypot(1.0, $w / $z)}] }
        set next [expr {$w0 * $f}]
        if {abs($next - $w) <= 1e-6 * $w} { return $next }
        set w $next
    }
    return $w
}

# Returns the fraction of the pair's signal current that the fold cascode passes on from the fold
# node F: gm_fc / (gm_fc + G_F), G_F the conductance of the fold units and the pair's drain (S).
proc oratrim::opamp::fold_division {gm_fc g_f} {
    return [expr {$gm_fc / ($gm_fc + $g_f)}]
}

# Returns the windows of role at an operating point and supply vdd (V), each edge with margin_V:
# in_lo, in_hi (the input common mode keeping the pair, the tail and the fold node saturated;
# the fold node F sits at V(SCN) (PMOS pair) or VDD - (VDD - V(SCP)) (NMOS pair), held by its
# cascode) and out_lo, out_hi (MN and MP saturated).
proc oratrim::opamp::windows {op role vdd} {
    set mg [dict get [limits] margin_V]
    foreach d {in tail cs cur} {
        set vgs($d) [dict get $op $d vgs]
        set vdsat($d) [dict get $op $d vdsat]
    }
    set out [dict create out_lo [expr {$vdsat(cs) + $mg}] out_hi [expr {$vdd - $vdsat(cur) - $mg}]]
    if {[dict get [roles] $role half] eq "opamp_half_p"} {
        set v_f [dict get $op nodes scn_V]
        return [dict merge [dict create \
            in_lo [expr {$v_f + $vdsat(in) + $mg - $vgs(in)}] \
            in_hi [expr {$vdd - $vdsat(tail) - $mg - $vgs(in)}]] $out]
    }
    set v_f [expr {$vdd - [dict get $op nodes drop_V]}]
    return [dict merge [dict create \
        in_lo [expr {$vgs(in) + $vdsat(tail) + $mg}] \
        in_hi [expr {$v_f + $vgs(in) - $vdsat(in) - $mg}]] $out]
}

# Returns the internal headroom of role's folded stage at an operating point and supply vdd, in mV
# past V_DSAT + headroom_V (negative: a miss): sink (V(SCN) against the NMOS sink under the NMOS
# cascode), source (VDD - V(SCP) against the PMOS source under the PMOS cascode), nc_x1, nc_x2,
# pc_x1, pc_x2 (each cascode's V_DS from its source node to X1 or X2). X1 is the mirror's gate
# (V_GS of sk, or VDD - V_SG of ld), X2 the common source's gate (V_GS of MN).
proc oratrim::opamp::headroom {op role vdd} {
    set hm [dict get [limits] headroom_V]
    set half [dict get [roles] $role half]
    set scn [dict get $op nodes scn_V]
    set scp [expr {$vdd - [dict get $op nodes drop_V]}]
    set x2 [dict get $op cs vgs]
    if {$half eq "opamp_half_n"} {
        lassign {mir fold mcas fcas} sink source nc pc
        set x1 [dict get $op mir vgs]
    } else {
        lassign {fold mir fcas mcas} sink source nc pc
        set x1 [expr {$vdd - [dict get $op mir vgs]}]
    }
    set out [dict create sink [expr {$scn - [dict get $op $sink vdsat]}] \
        source [expr {$vdd - $scp - [dict get $op $source vdsat]}]]
    foreach x {x1 x2} v [list $x1 $x2] {
        dict set out nc_$x [expr {$v - $scn - [dict get $op $nc vdsat]}]
        dict set out pc_$x [expr {$scp - $v - [dict get $op $pc vdsat]}]
    }
    return [dict map {key v} $out { expr {1e3 * ($v - $hm)} }]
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

# Returns the words of an edge (a window's or the internal headroom's) as messages print it.
proc oratrim::opamp::edge_words {edge} {
    return [dict get {in_low "input low edge" in_high "input high edge" out_low "output low edge"
        out_high "output high edge" sink "headroom of the NMOS sink (V(SCN) against its V_DSAT)"
        source "headroom of the PMOS source (VDD - V(SCP) against its V_DSAT)"
        nc_x1 "headroom of the NMOS cascode on X1" nc_x2 "headroom of the NMOS cascode on X2"
        pc_x1 "headroom of the PMOS cascode on X1" pc_x2 "headroom of the PMOS cascode on X2"} $edge]
}

# Returns {key value} of the least value of a dict (key -> number); on a tie, the first key.
proc oratrim::opamp::least {values} {
    set best ""
    dict for {key v} $values {
        if {$best eq "" || $v < [lindex $best 1]} { set best [list $key $v] }
    }
    return $best
}

# --- offset (Oratrim architecture 2.6, "MOS mismatch"; 3.3) --------------------------------------

# Returns the path of the committed MOS mismatch table (char/mos_mismatch.csv, `make char`).
proc oratrim::opamp::mismatch_path {} {
    variable src_dir
    return [file join [file dirname $src_dir] char mos_mismatch.csv]
}

# Returns the mismatch coefficient A of each kit MOSFET in the op-amp leaves, in mV um (sigma of
# Delta V_GS of a pair times sqrt(W L)), from the table at PATH (oratrim::mismatch); a missing or
# garbled table, or a device it lacks, is an error.
proc oratrim::opamp::mismatch_coeffs {path} {
    set table [oratrim::mismatch::table $path]
    set out [dict create]
    foreach dev {nfet_01v8 pfet_01v8 pfet_01v8_lvt} {
        dict set out $dev [oratrim::mismatch::coeff_mVum $table $dev]
    }
    return $out
}

# Returns the output lines in mV of the op-amp roles (architecture table 2.6, the same for both
# chips): log-amp op-amp offsets 0.3, A1/A2 offsets 1.3, A3 offset 0.7.
proc oratrim::opamp::output_lines_mV {} {
    return {la 0.3 a12 1.3 a3 0.7}
}

# Returns the gain from role's input offset to V_det (output mV per input mV) at the chip's gain
# and V_bias (V): la sqrt 2 gain V_T/V_bias (two op-amps in RSS, log-compressed, V_T at 25 C),
# a12 sqrt 2 gain (A1 and A2 in RSS), a3 2 (its noise gain, R3/R2 = 1).
proc oratrim::opamp::to_output {role gain vbias_V} {
    set vt [oratrim::equations::vt_V [oratrim::equations::kelvin 25]]
    switch -- $role {
        la  { return [expr {sqrt(2.0) * $gain * $vt / $vbias_V}] }
        a12 { return [expr {sqrt(2.0) * $gain}] }
        a3  { return 2.0 }
    }
    error "no op-amp role \"$role\": la, a12, a3"
}

# Returns role's offset line in mV at its input: the output line over to_output.
proc oratrim::opamp::offset_line_mV {role gain vbias_V} {
    return [expr {[dict get [output_lines_mV] $role] / [to_output $role $gain $vbias_V]}]
}

# Returns the predicted input offset sigma of role with k halves a side at the tt operating point
# op, in mV, as a dict in, fold, mir (each term's sigma) and total (their RSS): sigma^2 =
# A_in^2/(k W L)_in + (gm_fold/gm_in)^2 A_fold^2/(2k W L)_fold + (gm_mir/gm_in)^2 A_mir^2/(k W L)_mir,
# each side's pair k units at the tail's copy of I_b, its fold 2k units at theirs, its mirror k
# units at the difference (currents); gm/ID of the pair and the fold units from the tables, the
# mirror's stated at its knee. COEFFS: device -> A in mV um. The cascodes' mismatch reaches the
# output only through the fold node's conductance, and the tail is common to both sides: neither
# is counted.
proc oratrim::opamp::offset_terms {op role k coeffs} {
    set cur [currents $op $k]
    set gm_in [expr {[dict get $op in gm_id] * [dict get $cur in]}]
    set gm(fold) [expr {[dict get $op fold gm_id] * [dict get $cur fold]}]
    set gm(mir) [expr {[dict get $op mir gm_id_knee] * max([dict get $cur fc], 0.0)}]
    set units {in 1 fold 2 mir 1}
    set out [dict create]
    set sum 0.0
    foreach part {in fold mir} {
        lassign [device_of $role $part] dev w l
        set a [dict get $coeffs $dev]
        set ratio [expr {$part eq "in" ? 1.0 : $gm($part) / $gm_in}]
        set sig [expr {$ratio * $a / sqrt([dict get $units $part] * $k * $w * $l)}]
        dict set out $part $sig
        set sum [expr {$sum + $sig * $sig}]
    }
    dict set out total [expr {sqrt($sum)}]
    return $out
}

# Returns the roles of each chip whose offset line the signed-off op-amp cells miss, pending their
# rebuild from the redrawn leaves: chip -> role -> the best input sigma in mV reached so far and
# where it stands (the schematic study benches/probes/offset_redesign, attempt 4: each role's own
# leaves, every other row of the role met at the five corners; the leaves leaf/opamp_ROLE_* are
# drawn from it, the cells not rebuilt yet).
# Such a role is still sized for its other limits; its offset miss is printed, its sign-off row
# stays binding and stands on signoff/pending (tsense_a/b:spec:opamp_*_offset_sigma).
proc oratrim::opamp::offset_pending {} {
    set why "on schematics, benches/probes/offset_redesign; the cell is not rebuilt from its redrawn leaves"
    return [dict create \
        chip_a [dict create la [list 0.399 $why] a12 [list 0.250 $why] a3 [list 0.291 $why]] \
        chip_b [dict create la [list 0.399 $why] a12 [list 0.156 $why] a3 [list 0.291 $why]]]
}

# Returns the offset of a candidate of role with k halves at the tt operating point op in ctx, as
# a dict: pred_mV (offset_terms total), line_mV, terms, met (pred_mV at or under line_mV), pending (1
# when the chip's role waits for its redrawn leaves, offset_pending, as ctx's key pending holds it).
proc oratrim::opamp::offset_of {op role k ctx} {
    set terms [offset_terms $op $role $k [dict get $ctx coeffs]]
    set line [offset_line_mV $role [dict get $ctx gain] [dict get $ctx vbias_V]]
    set pred [dict get $terms total]
    return [dict create pred_mV $pred line_mV $line terms $terms met [expr {$pred <= $line}] \
        pending [dict exists $ctx pending $role]]
}

# Returns whichever of two offsets (offset_of dicts, A may be "") has the lesser pred_mV; on a tie, A.
proc oratrim::opamp::lesser_offset {a b} {
    if {$a eq "" || [dict get $b pred_mV] < [dict get $a pred_mV]} { return $b }
    return $a
}

# Returns the offset line of a choice: the prediction and its terms against the role's line, met or
# missed, and for a role pending its redrawn leaves its best figure so far and where it stands.
proc oratrim::opamp::offset_text {choice ctx} {
    set role [dict get $choice role]
    set o [dict get $choice offset]
    set t [dict get $o terms]
    set text [format "%s_offset_sigma_tt_mV = %.3f predicted (pair %.3f, fold %.3f, mirror %.3f) against its line %.4f:" \
        $role [dict get $o pred_mV] [dict get $t in] [dict get $t fold] [dict get $t mir] [dict get $o line_mV]]
    if {[dict get $o met]} { return "$text met" }
    if {![dict get $o pending]} { return "$text missed" }
    lassign [dict get $ctx pending $role] best why
    return "$text missed with the signed-off leaves, pending the rebuild from the redrawn leaves (best $best mV, $why): the sign-off row stays binding and pending"
}

# --- the required ranges ----------------------------------------------------------------

# Returns the context of a chip that the required ranges need: chip, vtop_ratio, mb_set, gain,
# m_r, r1_ohm, r2_ohm (tt, no TC, as the char deck's currents), and the char table with V_EB; and
# for the offset lines vbias_V (the sizes' V_bias), coeffs (mismatch_coeffs of the committed table)
# and pending (the chip's roles pending their redrawn leaves, offset_pending); r_unit {w l} (um), the res_xhigh_po
# finger whose card TC the current budget applies by hand.
proc oratrim::opamp::context {spec sizes table} {
    set chip [dict get $spec chip]
    set pending [expr {[dict exists [offset_pending] $chip] ? [dict get [offset_pending] $chip] : {}}]
    return [dict create chip $chip vtop_ratio [dict get $spec vtop_ratio] \
        mb_set [dict get $spec mb_set] gain [dict get $sizes gain] m_r [dict get $sizes m_r] \
        r1_ohm [dict get $sizes r1_ohm] r2_ohm [dict get $sizes r2_ohm] table $table \
        vbias_V [dict get $sizes vbias_V] coeffs [mismatch_coeffs [mismatch_path]] pending $pending \
        r_unit [list [dict get $sizes r_unit_w_um] [dict get $sizes r_unit_l_um]]]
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

# Returns a3's range: inputs stated; output Eq. 10 at the chip's gain at the corner's temperature
# +- vdet_margin_V (common: at a corner A3 sits at V_det of that temperature; the whole -40 to 125 C
# at every process corner is the tsweep rows' job), or stated over every gain (gains) or in scaled
# bias (scaled).
proc oratrim::opamp::required_a3 {ctx c vb mbs mode} {
    set st [dict get [stated] a3]
    lassign [dict get $st [expr {$mode eq "scaled" ? "in_scaled" : "in"}]] i_lo i_hi
    if {$mode eq "common"} {
        set g [dict get $ctx gain]
        set temp [dict get $c temp_C]
        set m [dict get [limits] vdet_margin_V]
        set v [oratrim::equations::eq10_vdet_V $g [dict get $ctx m_r] [oratrim::equations::kelvin $temp]]
        return [dict create in_lo $i_lo in_hi $i_hi out_lo [expr {$v - $m}] out_hi [expr {$v + $m}] \
            note "input stated; output Eq. 10 at gain $g and $temp C +- [expr {1e3 * $m}] mV"]
    }
    lassign [dict get $st out_$mode] o_lo o_hi
    set note [expr {$mode eq "gains" ? "V_det at gains 1, 3, 5 of both chips, stated" : "scaled bias, stated"}]
    return [dict create in_lo $i_lo in_hi $i_hi out_lo $o_lo out_hi $o_hi note $note]
}

# --- the choice -------------------------------------------------------------------------------

# Returns {lo hi}, the band of the input pair's gm/ID at tt in 1/V for role: gm_id_min_n to
# gm_id_max for an NMOS-input role (a12), gm_id_min_p to gm_id_max for a PMOS-input role (la, a3).
# The lvt PMOS pair reaches 18 /V only below about 24 nA/um, where the PMOS tail no longer copies
# its diode and the fold cascodes starve, and where the ff and fs tables do not reach ("Op-amp
# sizing from the gm/ID tables", section "The gm/ID band").
proc oratrim::opamp::gm_id_band {role} {
    set lim [limits]
    set kind [expr {[dict get [roles] $role half] eq "opamp_half_p" ? "p" : "n"}]
    return [list [dict get $lim gm_id_min_$kind] [dict get $lim gm_id_max]]
}

# Returns the words of role's gm/ID band (gm_id_band), e.g. "12.0 to 22.0 /V".
proc oratrim::opamp::band_text {role} {
    lassign [gm_id_band $role] lo hi
    return "$lo to $hi /V"
}

# Returns the I_b values of the grid (with the input pair's gm/ID at tt, {ib_uA gm_id} pairs) that
# put the input pair (one unit at I_b) in role's gm/ID band (gm_id_band) at tt; none is an error
# naming the role.
proc oratrim::opamp::ib_band {tables role chip} {
    lassign [gm_id_band $role] lo hi
    set out {}
    lassign [device_of $role in] dev w l
    foreach ib [ib_grid_uA] {
        if {[catch {oratrim::gmid::lookup $tables $dev tt $l id_w [expr {1e-6 * $ib / $w}] gm_id} g]} continue
        if {$g >= $lo && $g <= $hi} { lappend out $ib $g }
    }
    if {![llength $out]} {
        error "$role of $chip: no I_b of the grid ([lindex [ib_grid_uA] 0] to [lindex [ib_grid_uA] end] uA)\
            puts the input pair at gm/ID [band_text $role] at tt"
    }
    return $out
}

# Returns {ok ops} for role at ib_uA: ok 1 and a dict corner -> op_point when every corner's tables
# and the bias leaf's stated figures cover it, else ok 0 and the first corner's failure as text.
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

# Returns the common-bias misses of role at the window corners, windows and internal headroom: a
# list of {corner edge margin_mV window_V required_V} (window_V and required_V empty for the
# headroom), worst first; empty when every edge is met. Before them, the corners where the fold
# cascodes' current share (currents) is under fold_share_min, as {corner fold_share margin_pct
# share limit}, worst first.
proc oratrim::opamp::window_misses {ops role ctx} {
    set out {}
    set starved {}
    foreach corner [window_corners] {
        set vdd [dict get [corners] $corner vdd_V]
        set win [windows [dict get $ops $corner] $role $vdd]
        set req [required $role $ctx $corner common]
        dict for {edge mg} [edge_margins $win $req] {
            if {$mg < 0} {
                set key [expr {[string match in_* $edge] ? "in" : "out"}][expr {[string match *_low $edge] ? "_lo" : "_hi"}]
                lappend out [list $corner $edge $mg [dict get $win $key] [dict get $req $key]]
            }
        }
        dict for {edge mg} [headroom [dict get $ops $corner] $role $vdd] {
            if {$mg < 0} { lappend out [list $corner $edge $mg {} {}] }
        }
        set share [dict get [currents [dict get $ops $corner] 1] share]
        set lo [dict get [limits] fold_share_min]
        if {$share < $lo} { lappend starved [list $corner fold_share [expr {100 * ($share - $lo)}] $share $lo] }
    }
    return [concat [lsort -real -index 2 $starved] [lsort -real -index 2 $out]]
}

# Returns the text of a window, headroom or fold-share miss (window_misses) for role of chip.
proc oratrim::opamp::miss_text {role chip miss} {
    lassign $miss corner edge mg win req
    if {$edge eq "fold_share"} {
        return [format "%s of %s at %s: the fold cascodes carry %.0f %% of k I_b (two fold units' copies less the\
            tail's), under the %.0f %% limit" $role $chip $corner [expr {100 * $win}] [expr {100 * $req}]]
    }
    if {$win eq ""} {
        return [format "%s of %s at %s: %s missed by %.1f mV" $role $chip $corner [edge_words $edge] [expr {-$mg}]]
    }
    set side [expr {[string match *_low $edge] ? "from" : "up to"}]
    return [format "%s of %s at %s: %s missed by %.1f mV (the window reaches %s %.3f V, the required range %s %.3f V)" \
        $role $chip $corner [edge_words $edge] [expr {-$mg}] [expr {$side eq "from" ? "down to" : "up to"}] $win \
        [expr {$side eq "from" ? "starts at" : "ends at"}] $req]
}

# Returns the largest m that keeps role's supply current at tt (figures: 4 I_b + the fold units'
# currents + m I_unit) within idd_max_uA, and within m_max.
proc oratrim::opamp::m_cap {ops role k} {
    set lim [limits]
    set op [dict get $ops tt]
    set first [expr {4 * [dict get $op ib_A] + 2 * [dict get [currents $op $k] fold]}]
    set room [expr {1e-6 * [dict get $lim idd_max_uA] - $first}]
    return [expr {max(0, min([dict get $lim m_max], int(floor($room / [dict get $op i_unit_A] + 1e-9))))}]
}

# Returns the lowest gain in dB over the corners of role with k and m (c does not enter the gain).
proc oratrim::opamp::lowest_gain_dB {ops role k m} {
    set gains {}
    dict for {corner op} $ops { lappend gains [dict get [figures $op $role $corner $k $m 1] gain_dB] }
    return [tcl::mathfunc::min {*}$gains]
}

# Returns the least m (1 to m_cap) for which role with k units has a lowest gain over the corners
# of at least gain_dB, or {} when none does.
proc oratrim::opamp::least_m {ops role k gain_dB} {
    for {set m 1} {$m <= [m_cap $ops $role $k]} {incr m} {
        if {[lowest_gain_dB $ops $role $k $m] >= $gain_dB} { return $m }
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

# Returns the least m whose second-stage current sources carry, at every corner, drive_factor
# times the current that role's resistive load draws at the required output high edge (from the
# load's return, the middle of the required input range, where the benches return it; none when
# the edge is below it): the class-A stage sources at most m I_unit (its PMOS current sources),
# while its common source sinks more than that at the low edge. drive_factor (1.25) is a design
# margin, not derived: the sources' current falls as their V_SD nears V_DSAT at the high edge.
# 1 for a role with no resistive load.
proc oratrim::opamp::drive_m {ops role ctx} {
    set rl [dict get [roles] $role rl_ohm]
    if {$rl <= 0} { return 1 }
    set m 1
    dict for {corner op} $ops {
        set req [required $role $ctx $corner common]
        set vref [expr {([dict get $req in_lo] + [dict get $req in_hi]) / 2.0}]
        set i_load [expr {max(0.0, [dict get $req out_hi] - $vref) / $rl}]
        set need [expr {[dict get [limits] drive_factor] * $i_load / [dict get $op i_unit_A]}]
        set m [expr {max($m, int(ceil($need - 1e-9)))}]
    }
    return $m
}

# Returns {m c} of role with k units: the least m from least_m (the gain), and at least m_min
# (drive_m), up to m_cap for which some c meets the phase margin (least_c), with that least c;
# {m {}} or {{} {}} when none does.
proc oratrim::opamp::least_mc {ops role k {m_min 1}} {
    set m [least_m $ops $role $k [dict get [limits] gain_min_dB]]
    if {$m eq ""} { return {{} {}} }
    set m [expr {max($m, $m_min)}]
    for {} {$m <= [m_cap $ops $role $k]} {incr m} {
        set c [least_c $ops $role $k $m]
        if {$c ne ""} { return [list $m $c] }
    }
    return [list [expr {$m - 1}] {}]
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

# Returns a candidate dict (role ib_uA k m c ops leaves idd_uA) of role at ib_uA with those counts;
# leaves counts the halves, opamp_out and mim_cap units and the one opamp_bias.
proc oratrim::opamp::candidate {role ib_uA ops k m c} {
    return [dict create role $role ib_uA $ib_uA k $k m $m c $c ops $ops leaves [expr {2 * $k + $m + $c + 1}] \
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
        error "$role of $chip: no I_b in the gm/ID band ([band_text $role] at tt:\
            [lindex $ibs 0] to [lindex $ibs end] uA) can be evaluated at every corner;\
            at I_b = [lindex $ibs end] uA, $why"
    }
    return $covered
}

# Returns the best of role's covered I_b when none passes, as a candidate dict with key why (the
# reasons): the I_b with the least window miss, then the highest lowest gain at k = k_min, m_cap; its
# m the least within 0.5 dB of that gain, its c the least for the phase margin.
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
        lappend why "$role of $chip: no opamp_out unit fits within [dict get $lim idd_max_uA] uA at tt (I_b = $ib uA, k = $k)"
        return [dict create why $why]
    }
    set corner [lindex [least [dict map {c op} $ops { dict get [figures $op $role $c $k $m 1] gain_dB }]] 0]
    if {$gain < [dict get $lim gain_min_dB]} {
        lappend why [format "%s of %s: no choice meets %.0f dB at every corner within %s uA at tt; the best is %.1f dB\
            at %s (I_b = %s uA, k = %d, m = %d); m = %d, the most that %s uA allows, gives %.1f dB" $role $chip \
            [dict get $lim gain_min_dB] [dict get $lim idd_max_uA] [lowest_gain_dB $ops $role $k $m] $corner $ib $k $m \
            $cap [dict get $lim idd_max_uA] $gain]
    }
    set need [drive_m $ops $role $ctx]
    if {$need > $cap} {
        lappend why "$role of $chip: driving the load at the required output edge needs m = $need at every corner\
            ([dict get $lim drive_factor] times the load current), more than the $cap that [dict get $lim idd_max_uA] uA at tt allows (I_b = $ib uA, k = $k)"
    }
    set c [least_c $ops $role $k $m]
    if {$c eq ""} {
        set c [dict get $lim c_max]
        lappend why "$role of $chip: no c up to $c gives [dict get $lim pm_min_deg] deg at every corner (I_b = $ib uA, m = $m)"
    }
    return [dict merge [candidate $role $ib $ops $k $m $c] [dict create why $why]]
}

# Returns role's choice for a chip (ctx from context): a candidate dict (role ib_uA k m c ops
# leaves idd_uA offset). The I_b of the grid in the gm/ID band whose tables cover every corner and whose
# common-bias windows hold at the window corners, with the least k, m, c (least_mc) that meet the
# gain, the load's drive (drive_m) and the phase margin at every corner within the supply current,
# and whose predicted offset (offset_of) is within the role's line unless the chip's role is out of
# reach; of those the preferred (better). No choice is an error naming the role, the chip, and the
# corner and the edge, the best gain or the least predicted offset; its error code is {ORATRIM
# OPAMP_REJECTED best} with the best candidate (best_failed), if any.
proc oratrim::opamp::choose {tables role ctx} {
    set chip [dict get $ctx chip]
    set lim [limits]
    set covered [covered_ibs $tables $role $chip]
    set best {}
    set least_off {}
    foreach {ib ops} $covered {
        if {[llength [window_misses $ops $role $ctx]]} continue
        set m_min [drive_m $ops $role $ctx]
        for {set k [dict get $lim k_min]} {$k <= [dict get $lim k_max]} {incr k} {
            lassign [least_mc $ops $role $k $m_min] m c
            if {$c eq ""} continue
            set off [offset_of [dict get $ops tt] $role $k $ctx]
            set least_off [lesser_offset $least_off $off]
            if {![dict get $off met] && ![dict get $off pending]} continue
            set cand [dict merge [candidate $role $ib $ops $k $m $c] [dict create offset $off]]
            if {$best eq "" || [better $cand $best]} { set best $cand }
        }
    }
    if {$best ne ""} { return $best }
    if {$least_off ne ""} {
        return -code error -errorcode [list ORATRIM OPAMP_REJECTED {}] [format "%s of %s: no choice meets its offset\
            line of %.4f mV (architecture 2.6); the least predicted input offset sigma is %.4f mV (up to k = %d)" \
            $role $chip [dict get $least_off line_mV] [dict get $least_off pred_mV] [dict get $lim k_max]]
    }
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

# Returns the lines of one corner of a choice: gm/ID of each device, gain, phase margin, windows,
# the internal headroom.
proc oratrim::opamp::corner_lines {choice ctx corner} {
    set role [dict get $choice role]
    set op [dict get $choice ops $corner]
    set vdd [dict get [corners] $corner vdd_V]
    set f [figures $op $role $corner [dict get $choice k] [dict get $choice m] [dict get $choice c]]
    set win [windows $op $role $vdd]
    set req [required $role $ctx $corner common]
    set mg [edge_margins $win $req]
    set tag [expr {$corner in [window_corners] ? "" : " (windows not rejecting at this corner)"}]
    set parts [fold_parts [dict get [roles] $role half]]
    set names [lmap d {in tail fold fcas mir mcas} { string trimright [dict get [dict merge {in in tail tail} $parts] $d] 12 }]
    return [list \
        [format "%s_gm_id_per_V_%s = %s, cs %.2f, cur %.2f" $role $corner [join [lmap d {in tail fold fcas mir mcas} n $names {
            format "%s %.2f" $n [dict get $op $d gm_id] }] {, }] [dict get $op cs gm_id] [dict get $op cur gm_id]] \
        [format "%s_gain_dB_%s = %.1f (first stage %.1f dB: X2 sees %.2f nS through %s and %.2f nS through %s;\
            second %.1f dB)" $role $corner [dict get $f gain_dB] [dict get $f stage1_dB] [dict get $f g_fold_nS] \
            [dict get $parts fcas] [dict get $f g_mir_nS] [dict get $parts mcas] [dict get $f stage2_dB]] \
        [format "%s_pm_deg_%s = %.1f (unity gain %.3f MHz, p2 %.2f MHz, fold node %.1f MHz (C_F %.1f fF), mirror\
            %.1f MHz (C_X1 %.1f fF), gm2/gm1 %.1f, Cc %.3f pF, C_X2 %.0f fF)" $role $corner [dict get $f pm_deg] \
            [dict get $f gbw_MHz] [dict get $f p2_MHz] [dict get $f pf_MHz] [dict get $f cf_fF] [dict get $f pmir_MHz] \
            [dict get $f cx1_fF] [dict get $f gm_ratio] [dict get $f cc_pF] [dict get $f cx2_fF]] \
        "${role}_in_window_${corner}_V = [window_text [dict get $win in_lo] [dict get $win in_hi] \
            [dict get $req in_lo] [dict get $req in_hi] [dict get $mg in_low] [dict get $mg in_high]]$tag" \
        "${role}_out_window_${corner}_V = [window_text [dict get $win out_lo] [dict get $win out_hi] \
            [dict get $req out_lo] [dict get $req out_hi] [dict get $mg out_low] [dict get $mg out_high]]$tag" \
        [headroom_text $op $role $corner $vdd] \
        [format "%s_fold_share_pct_%s = %.0f (two fold units' copies of %.0f %% less the tail's %.0f %%, of k I_b;\
            at least %.0f)" $role $corner [expr {100 * [dict get [currents $op 1] share]}] \
            [expr {100 * [dict get $op copies fold]}] [expr {100 * [dict get $op copies tail]}] \
            [expr {100 * [dict get [limits] fold_share_min]}]]]
}

# Returns the line of the internal headroom of role's folded stage at an operating point of corner:
# the bias leaf's V(SCN) and VDD - V(SCP), and each margin past V_DSAT + headroom_V in mV.
proc oratrim::opamp::headroom_text {op role corner vdd} {
    set hr [headroom $op $role $vdd]
    set verdict [expr {[tcl::mathfunc::min {*}[dict values $hr]] < 0 ? "missed" : "met"}]
    return [format "%s_headroom_mV_%s = %s: V(SCN) %.1f mV, VDD - V(SCP) %.1f mV; margins sink %.1f, source %.1f,\
        nc on X1 %.1f, nc on X2 %.1f, pc on X1 %.1f, pc on X2 %.1f" $role $corner $verdict \
        [expr {1e3 * [dict get $op nodes scn_V]}] [expr {1e3 * [dict get $op nodes drop_V]}] \
        {*}[lmap e {sink source nc_x1 nc_x2 pc_x1 pc_x2} { dict get $hr $e }]]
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
        "${role}_role = [dict get $r name]: [dict get $r half] x k per side, opamp_out x m, mim_cap x c,\
            opamp_bias x 1; load ${rl}[dict get $r load_pF] pF (stated)" \
        [format "%s_ib_uA = %g" $role [dict get $choice ib_uA]] \
        "${role}_k = [dict get $choice k]" "${role}_m = [dict get $choice m]" "${role}_c = [dict get $choice c]" \
        [format "%s_idd_tt_uA = %.3f (4 I_b + the fold units' 4k copies of I_b + m I_unit, I_unit %.3f uA)" $role \
            [dict get $choice idd_uA] [expr {1e6 * [dict get $choice ops tt i_unit_A]}]] \
        [format "%s_gm_id_in_tt_per_V = %.2f (band %s)" $role [dict get $choice ops tt in gm_id] [band_text $role]] \
        [idd_hot_text $choice $ctx]]
    if {[dict exists $choice offset]} { lappend lines [offset_text $choice $ctx] }
    foreach corner [dict keys [corners]] { lappend lines {*}[corner_lines $choice $ctx $corner] }
    return [concat $lines [stretch_lines $choice $ctx]]
}

# Returns the sizes-dict entries of a choice: ROLE_k, ROLE_m, ROLE_c, ROLE_ib_uA, ROLE_offset_mV
# (the predicted input offset sigma at tt, offset_of).
proc oratrim::opamp::size_entries {choice} {
    set role [dict get $choice role]
    return [dict create ${role}_k [dict get $choice k] ${role}_m [dict get $choice m] ${role}_c [dict get $choice c] \
        ${role}_ib_uA [oratrim::equations::fmt [dict get $choice ib_uA]] \
        ${role}_offset_mV [format %.4f [dict get $choice offset pred_mV]]]
}

# Returns the factor by which a resistor-defined current at temp_C exceeds its tt value when the
# card's TC of the res_xhigh_po finger R_UNIT {w l} (um) is applied by hand (DR-8, DR-17): R(25 C) / R(temp_C).
proc oratrim::opamp::tc_current_factor {r_unit temp_C} {
    lassign $r_unit w l
    return [expr {[oratrim::size::r_unit_at_ohm $w $l 25.0] / [oratrim::size::r_unit_at_ohm $w $l $temp_C]}]
}

# Returns the line of a choice's supply current at ff_hot in uA: the sizing's figure at that corner
# with I_b as at tt, and times tc_current_factor at 125 C (I_b comes from the resistor-defined bias cell).
proc oratrim::opamp::idd_hot_text {choice ctx} {
    set role [dict get $choice role]
    set hot [dict get [figures [dict get $choice ops ff_hot] $role ff_hot [dict get $choice k] \
        [dict get $choice m] [dict get $choice c]] idd_uA]
    set f [tc_current_factor [dict get $ctx r_unit] 125.0]
    return [format "%s_idd_ff_hot_uA = %.3f at I_b as at tt; %.3f with the card TC applied by hand (I_b x %.3f)" \
        $role $hot [expr {$hot * $f}] $f]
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
        dict set idd $role [dict get $choice idd_uA]
    }
    if {![llength $errors]} { lappend lines [block_idd_text $idd] }
    return [list $lines $errors $entries]
}

# Returns the line of the op-amps' supply current at tt in uA (two log-amp op-amps, A1 and A2, A3)
# from IDD (role -> one op-amp's idd_uA at tt) against the 45 uA that the whole block may draw at
# tt (architecture 2.6, DR-17): a plain report, met or over.
proc oratrim::opamp::block_idd_text {idd} {
    set sum [expr {2 * [dict get $idd la] + 2 * [dict get $idd a12] + [dict get $idd a3]}]
    set verdict [expr {$sum <= 45.0 ? "within" : "over"}]
    return [format "opamps_idd_tt_uA = %.3f (2 la + 2 a12 + a3), %s the 45 uA of the whole block at tt\
        (architecture 2.6, DR-17) before the branches, divider and bias cell" $sum $verdict]
}

# --- the counts file ---------------------------------------------------------------------------

# Returns the text of CHIP's counts file for ENTRIES (ROLE_k, ROLE_m, ROLE_c, ROLE_ib_uA of every
# role): comment lines naming the generator, then one dict create command.
proc oratrim::opamp::counts_text {chip entries} {
    set lines [list \
        "# Generated file, do not edit: written by `bin/oratrim opamps $chip` (oratrim::opamp) only when" \
        "# every op-amp role passes the sizing, from chips/$chip.tcl, char/${chip}_pnp_excess.csv, gmid/*.csv and" \
        "# char/mos_mismatch.csv. Counts of the op-amp leaves per role: ROLE_k opamp_half_n or opamp_half_p a side," \
        "# ROLE_m opamp_out, ROLE_c mim_cap; ROLE_ib_uA the bias current in uA; ROLE_offset_mV the predicted input" \
        "# offset sigma at tt in mV. Read by bin/oratrim netlist-opamps, tile-opamps and size." \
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
