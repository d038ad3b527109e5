# oratrim::tile: Magic layouts tiled from the leaf cells in leaf/: the PNP
# group, the resistor array and the sensing core that holds both,
# build/CHIP/mag/{pnp_group,res_array,core}.mag (bin/oratrim tile CHIP, from
# build/CHIP/sizes.tcl), and the three two-stage op-amps,
# build/CHIP/mag/opamp_{la,a12,a3}.mag (bin/oratrim tile-opamps CHIP, from the
# op-amp counts file build/CHIP/opamps.tcl); the GDS of each in build/CHIP/gds.
# Each command (plain Tcl) writes a short Magic script and runs it in
# magic -dnull; inside Magic the same file is sourced again and
# oratrim::tile::pnp_group, res_array and core, or opamps, place the cells. The
# tiler places leaves and draws only straps, vias and labels (met1 and met2;
# met3 and met4 to the MIM plates); it draws no device.

namespace eval oratrim::tile {
    variable P
    # Pitch table (um). The leaf pitches are checked against the leaves'
    # abutment boxes (FIXED_BBOX) and port labels before anything is placed.
    set P(unit)     7.50 ;# pnp_unit pitch, x and y
    set P(ring_len) 7.50 ;# guard_ring segment length (one per unit pitch)
    set P(ring_w)   0.50 ;# guard_ring width, guard_ring_corner side
    # Inside a pnp_unit, from its lower left corner (leaf/pnp_unit.tcl):
    set P(c_x)      0.25 ;# centre of the p+ collector strip (port C)
    set P(b_x)      1.45 ;# centre of the n+ base ring's left bar (port B)
    set P(e_x)      4.00 ;# centre of the emitter (port E), 3.40 um square
    set P(b1_y)     6.30 ;# base ring's top bar: met2 track B1
    set P(e1_y)     4.75 ;# met2 track E1, across the emitter
    set P(vss_y)    3.75 ;# met2 track VSS, across the emitter
    set P(e2_y)     2.75 ;# met2 track E2, across the emitter
    set P(b2_y)     1.20 ;# base ring's bottom bar: met2 track B2
    # Straps and ports:
    set P(strap_w)  0.50 ;# met2 track width (>= 0.14, m2.1)
    set P(via)      0.26 ;# via1 as Magic draws it: 0.15 cut and 0.055 of met1/met2
    set P(bar_w)    0.50 ;# met1 port bar width
    set P(bar_gap)  0.50 ;# ring met1 to first port bar, and bar to bar
    # Port bars right of the ring, from the ring outwards, in .subckt order
    # E1 E2 B1 B2 VSS for the port numbers.
    variable bars {VSS E1 E2 B1 B2}
    variable port_order {E1 E2 B1 B2 VSS}
    # Resistor array. Inside a res_finger, from its lower left corner
    # (leaf/res_finger.tcl):
    set P(res_x)       1.20  ;# res_finger pitch across, column to column
    set P(res_h)       40.34 ;# res_finger height (abutment box)
    set P(head_x0)     0.255 ;# left edge of both heads (0.69 wide)
    set P(head_x1)     0.945 ;# right edge of both heads
    set P(r1_y0)       1.02  ;# bottom head (port R1), from
    set P(r1_y1)       3.18  ;#   to
    set P(r0_y0)       38.18 ;# top head (port R0), from
    set P(r0_y1)       40.34 ;#   to
    set P(sub_y1)      0.50  ;# top of the p+ tap strip (port SUB, full width)
    # Straps of the array: met2 stubs run up and down from via1 on the heads,
    # met1 tracks run across in the channels between the rows (met3 and up
    # stay free over the array).
    set P(stub_dx)     0.215 ;# stubs at finger centre -0.215 (from a bottom head)
                              # and +0.215 (to a top head)
    set P(stub_w)      0.28  ;# met2 stub width: stubs of one finger 0.15 apart (>= 0.14, m2.2)
    set P(stub_end)    0.17  ;# met2 beyond the centre of a stub's end vias: 0.095
                              # around the cut (>= 0.085, m2.5); a riser and a stub
                              # on one x in one channel end 0.16 apart (>= 0.14, m2.2)
    set P(track_w)     0.34  ;# met1 track width: 0.095 around a via1 cut (>= 0.085, via.5a)
    set P(track_pitch) 0.50  ;# met1 track to track: 0.16 of space (>= 0.14, m1.2)
    set P(track_space) 0.20  ;# end to end of two tracks in one line (>= 0.14)
    set P(track_clear) 0.16  ;# track to a head's or a tap strip's met1 (>= 0.14)
    set P(gap_min)     0.52  ;# top head of a row to the tap strip above, >= 0.48 (poly.9)
    set P(rail_w)      0.50  ;# met2 VSS rail on each side of the array
    set P(end_stub)    0.25  ;# met1 from a string's last bottom head down onto
                              # its tap strip, from this height of the strip
    # X1 and X2 port bars (met2) right of the array's right rail, in that order.
    variable res_bars {X1 X2}
    variable res_port_order {X1 X2 VSS}
    # Core: the resistor array's left rail this far right of the PNP group's
    # last port bar.
    set P(core_gap)    2.00
    variable core_port_order {E1 E2 B1 B2 X1 X2 VSS}
    # Op-amps. The leaves' pitch table oa_leaf (oa_leaf_table builds it from the tables
    # below; checked against the leaves' FIXED_BBOX and port labels): outlines (abutment
    # boxes) and met1 port pads, x0 y0 x1 y1 from each leaf's lower left corner
    # (leaf/README.md, half ports and tracks, op-amp ports, the redrawn op-amp leaves;
    # leaf/opamp_bias.tcl). Outlines {leaf w h rails}: with rails 1 the pads vss and vdd are
    # the full-width VSS and VDD rails, oa_rail high, VSS on the bottom edge and VDD
    # oa_rail_top below the top edge. Today's leaves first, then the redrawn sets
    # (oratrim::netlist::opamp_leaf_sets).
    variable oa_outline {
        opamp_half_n   5.82   11.98  1
        opamp_half_p   5.995  14.105 1
        opamp_bias     19.67  9.32   1
        opamp_out      3.06   5.38   1
        mim_cap        11.48  12.14  0
        opamp_la_half  12.40  63.88  1
        opamp_la_bias  75.47  12.505 1
        opamp_la_out   3.06   16.88  1
        opamp_a12_half 21.32  33.085 1
        opamp_a12_bias 24.21  14.615 1
        opamp_a3_half  38.015 64.48  1
        opamp_a3_bias  23.80  60.02  1
    }
    set P(oa_rail)     0.50 ;# VSS and VDD rails of the op-amp leaves: height (met1 over li)
    set P(oa_rail_top) 0.18 ;# VDD rail's top edge below the leaf's top edge (n-well over the tap)
    # The other pads of the bias leaves, the output units and the MIM unit; a via1 sits on
    # each pad's centre unless oa_pad_vias gives its point.
    variable oa_pads {
        opamp_bias  {NB {4.840 3.870 5.240 4.270}  PB {11.055 4.870 11.455 5.270}
                     CN {18.840 1.570 19.240 1.970}  CP {0.430 7.170 0.830 7.570}}
        opamp_out   {OUT {0.400 2.050 2.295 3.150}  GN {2.435 1.095 2.835 2.015}
                     GP {2.435 3.185 2.835 4.105}}
        mim_cap     {TOP {0.74 1.40 10.74 11.40}  BOT {0.60 0.60 10.88 1.40}}
        opamp_la_bias  {NB {73.525 5.110 73.925 5.510}  PB {74.125 3.100 74.525 3.500}
                        CN {61.715 8.300 62.115 8.700}  CP {74.725 1.100 75.125 1.500}}
        opamp_la_out   {OUT {1.420 2.060 2.295 13.640}  GN {2.435 1.095 2.835 3.315}
                        GP {2.435 4.485 2.835 15.605}}
        opamp_a12_bias {NB {4.935 3.400 5.335 3.800}  PB {0.400 4.200 18.600 4.600}
                        CN {19.900 2.890 23.190 3.290}  CP {15.200 4.870 15.600 5.270}
                        FB {10.085 6.300 10.485 6.700}}
        opamp_a3_bias  {NB {0.225 1.095 0.625 57.945}  PB {23.175 40.525 23.575 59.175}
                        CN {23.175 1.095 23.575 39.685}  CP {17.665 40.200 18.065 58.745}}
    }
    # Via1 points {x y} (um, leaf coordinates) of the pads whose centres will not do: the tall
    # PB and CP pads of opamp_a3_bias have centres 0.38 apart in y, too close for two tracks.
    variable oa_pad_vias {
        opamp_a3_bias {PB {23.375 52.00} CP {17.865 46.00}}
    }
    # The halves' pads, a block per half, a row per port: its pad and the x of the via1 that
    # lands it on its track (via_x).
    variable oa_half_pads {
        opamp_half_n {
            G  {0.225 3.395 0.625 4.410}  0.425
            X  {3.160 5.355 5.055 6.450}  4.11
            XM {5.195 1.095 5.595 3.015}  5.395
            S  {0.765 3.005 2.660 3.405}  1.71
            TG {0.225 1.095 0.625 3.015}  0.425
            PB {0.225 8.785 0.625 10.705} 0.425
            CP {5.195 6.485 5.595 8.405}  5.395
            CN {5.195 3.395 5.595 5.315}  5.395
        }
        opamp_half_p {
            G  {0.380 4.200 0.780 5.120}   0.58
            X  {3.335 5.300 5.230 6.510}   4.28
            XM {5.370 10.910 5.770 12.830} 5.57
            S  {0.920 5.105 2.815 5.510}   1.87
            TG {0.380 10.890 0.780 12.830} 0.58
            NB {0.380 1.095 0.780 3.015}   0.58
            CP {5.370 8.170 5.770 10.090}  5.57
            CN {5.370 3.395 5.770 5.315}   5.57
        }
        opamp_la_half {
            G  {0.380 20.185 0.780 50.405}   0.58
            X  {10.740 19.050 11.635 54.935} 11.19
            XM {0.380 52.685 0.780 62.605}   0.58
            S  {7.740 35.150 10.600 55.490}  9.17
            TG {11.775 55.525 12.175 59.445} 11.975
            NB {0.380 1.095 0.780 19.015}    0.58
            CP {11.775 52.685 12.175 54.605} 11.975
            CN {11.775 17.095 12.175 19.015} 11.975
        }
        opamp_a12_half {
            G  {0.225 11.285 0.625 24.405}   0.425
            X  {19.600 10.350 20.555 27.305} 20.08
            XM {10.460 8.010 10.860 8.330}   10.66
            S  {0.765 10.960 2.765 22.040}   1.765
            TG {0.225 8.445 0.625 10.365}    0.425
            FB {0.225 24.845 1.600 25.165}   0.425
            CP {18.565 27.485 20.485 27.805} 19.525
            CN {20.695 8.445 21.095 10.365}  20.895
        }
        opamp_a3_half {
            G  {29.945 1.805 30.345 52.925}  30.145
            X  {18.710 62.390 19.110 63.280} 18.91
            XM {37.390 29.895 37.790 60.115} 37.59
            S  {18.925 0.880 29.665 42.960}  24.295
            TG {37.390 1.205 37.790 9.125}   37.59
            NB {0.225 1.095 0.625 57.615}    0.425
            CP {37.390 61.035 37.790 62.955} 37.59
            CN {0.225 58.535 0.625 62.955}   0.425
        }
    }
    # The halves' met2 tracks, a block per half, a row per track: its centre (y) and the net
    # it carries in an op-amp (G1 and X1 for side 1, G2 and X2 for side 2; the row-wide
    # tracks for both sides).
    variable oa_half_tracks {
        opamp_half_n {
            TG 1.50 IB  XM 2.50 X1  S 3.205 TAIL  G1 3.75 INN  G2 4.25 INP  CN 4.75 CN
            X1 5.55 X1  X2 6.05 X2  CP 7.45 CP  PB 9.75 PB
        }
        opamp_half_p {
            NB 1.50 IB  CN 3.75 CN  G1 4.40 INN  G2 4.90 INP  S 5.35 TAIL  X1 5.85 X1
            X2 6.35 X2  CP 9.10 CP  TG 11.05 PB  XM 11.95 X1
        }
        opamp_la_half {
            NB 10.00 IB  CN 18.05 CN  G1 36.00 INN  G2 36.50 INP  S 37.00 TAIL  X1 37.50 X1
            X2 38.00 X2  CP 53.65 CP  TG 57.00 PB  XM 60.00 X1
        }
        opamp_a12_half {
            XM 8.17 X1  TG 8.90 IB  CN 9.90 CN  G1 12.50 INN  G2 13.00 INP  S 15.00 TAIL
            X1 21.50 X1  X2 22.00 X2  FB 25.005 FB  CP 27.645 CP
        }
        opamp_a3_half {
            NB 3.00 IB  TG 5.00 PB  S 27.00 TAIL  G1 27.50 INN  G2 28.00 INP  XM 45.00 X1
            CN 60.50 CN  CP 62.00 CP  X1 62.55 X1  X2 63.05 X2
        }
    }
    # Nets on the pads of the bias leaves and of the output units (oratrim::netlist,
    # opamp_bias_pins and opamp_out_pins).
    variable oa_bias_nets {
        opamp_bias     {NB IB PB PB CN CN CP CP}
        opamp_la_bias  {NB IB PB PB CN CN CP CP}
        opamp_a12_bias {NB IB PB PB CN CN CP CP FB FB}
        opamp_a3_bias  {NB IB PB PB CN CN CP CP}
    }
    variable oa_out_nets {GN X2 GP PB OUT OUT}
    # Met1 ties drawn over a dummy half, each {pad pad ?w?} or {pad rail ?w?}, that put every
    # pin on a rail and turn every device off (the leaf set's dummy nets in
    # oratrim::netlist::opamp_leaf_sets): n, G S TG XM CN and X on VSS, PB (FB) and CP on VDD;
    # p, NB CN and X on VSS, G S TG XM and CP on VDD; a3's redrawn half, NB and CN on VSS and
    # every other pin on VDD (its X bar lies under the VDD rail). See oa_tie_rect for the
    # rectangle of a tie; oa_check_ties checks each against the leaf's own met1.
    variable oa_ties {
        opamp_half_n   {{TG vss} {G TG} {S G} {XM vss} {CN XM} {X CN} {PB vdd} {CP vdd}}
        opamp_half_p   {{NB vss} {CN vss} {X CN} {TG vdd} {G TG} {S G} {XM vdd} {CP XM}}
        opamp_la_half  {{NB vss} {CN vss} {X CN} {TG vdd} {CP TG} {XM vdd} {G XM} {S vdd}}
        opamp_a12_half {{TG vss} {G TG} {S G 0.50} {XM vss} {CN vss} {X CN} {FB vdd} {CP vdd}}
        opamp_a3_half  {{NB vss} {CN NB} {X vdd} {TG XM} {CP XM} {CP vdd} {G XM 0.50} {S G 0.50}}
    }
    # Channel right of the rows: met1 verticals from the left, each joining its net's
    # met2 tracks of the three rows (VSS: the rails); FB only in a cell whose leaf set has it.
    variable oa_channel {VSS IB PB FB CN CP X1 X2}
    # Op-amp straps (um):
    set P(oa_track_w)  0.26 ;# met2 track: as wide as a via1 (0.15 cut, 0.055 around; m2.1 0.14)
    set P(oa_end)      0.17 ;# met2 or met1 past the centre of an end via: 0.095 around the cut (>= 0.085, via.5a, m2.5)
    set P(oa_tie)      0.14 ;# a dummy's met1 tie reaches this far into each pad it joins (m1.1 0.14)
    set P(oa_m1_space) 0.14 ;# a tie to any met1 of the leaf not on its pads' nets, at least (m1.2)
    set P(oa_port)     0.60 ;# INP and INN run this far left of the rows, where they are labelled
    set P(oa_vdd_dx)   1.20 ;# the VDD vertical (met1, left of the rows) this far left of x = 0
    set P(oa_ch_gap)   0.50 ;# the widest row's right edge to the first channel vertical (met1)
    set P(oa_ch_w)     0.40 ;# channel verticals (met1), oa_channel from the left
    set P(oa_ch_pitch) 0.80 ;#   centre to centre: 0.40 of space
    set P(oa_stack_dx) 1.20 ;# X2's channel vertical to the centre of its met2-met3-met4 stack
    set P(oa_bot_dx)   1.30 ;# stack centre to the BOT vertical (met2, joins every row's BOT strap and OUT)
    set P(oa_cap_dx)   0.80 ;# BOT vertical to the mim_cap block; the caps are then 2.29 from the
                             # stack's met3 (>= 1.34, Magic's capm.11)
    set P(oa_strap_w)  0.40 ;# met2 BOT straps and vertical; met2 pad of a via2
    set P(oa_bot_y)    1.00 ;# via2 on each BOT strip: 0.30 below the cap (>= 0.10, capm.8)
    set P(oa_m3_in)    0.05 ;# met3 around that via2's box (>= 0.025, met3.4), inside the strip
    set P(oa_via2)     0.28 ;# via2 as Magic draws it: 0.20 cut, 0.04 around (via2.1a, via2.4)
    set P(oa_via3)     0.32 ;# via3: 0.20 cut, 0.06 around (via3.1, via3.4)
    set P(oa_m3_pad)   {1.10 0.50} ;# the stack's met3: via2 at its left end, via3 at its right (area >= 0.24, met3.6)
    set P(oa_via_dx)   0.30 ;# via2 and via3 this far left and right of the stack's centre
    set P(oa_m4_w)     0.60 ;# met4 vertical from the stack to each cap row
    set P(oa_m4_stub)  1.00 ;# met4 stubs and bridges between TOP plates: height, and reach into a plate
    variable oa_port_order {INP INN OUT IB VDD VSS}
    # Magic internal units per um (sky130A with lambda 1 2).
    variable per_um 200
}

# ---------------------------------------------------------------- plain Tcl

# Returns the PDK_ROOT directory; fails if it is not set or holds no sky130A.
proc oratrim::tile::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file exists $rc]} {
        error "$rc not found"
    }
    return $::env(PDK_ROOT)
}

# Returns the text of a Magic script, run by bin/oratrim COMMAND CHIP, that sources the
# stages and runs the Tcl commands CALLS (ROOT and CHIP set), printing ORATRIM-TILE-DONE.
proc oratrim::tile::script_text {root chip command calls} {
    set template {# generated by bin/oratrim @COMMAND@ @CHIP@ (oratrim::tile); runs inside magic -dnull
set root @ROOT@
set chip @CHIP@
source [file join $root oratrim spec.tcl]
source [file join $root oratrim netlist.tcl]
source [file join $root oratrim tile.tcl]
if {[catch {
@CALLS@
} msg]} {
    puts "ORATRIM-TILE-ERROR: $msg"
    puts $::errorInfo
    exit 1
}
puts "ORATRIM-TILE-DONE"
quit -noprompt
}
    return [string map [list @COMMAND@ $command @ROOT@ [list $root] @CHIP@ [list $chip] @CALLS@ $calls] $template]
}

# Returns the text of the Magic script that tiles CHIP's PNP group, resistor
# array and core.
proc oratrim::tile::magic_script {root chip} {
    set calls "    oratrim::tile::pnp_group \$root \$chip\n    oratrim::tile::res_array \$root \$chip\n    oratrim::tile::core \$root \$chip"
    return [script_text $root $chip tile $calls]
}

# Returns the text of the Magic script that tiles CHIP's three op-amps from the
# counts file COUNTS.
proc oratrim::tile::opamp_script {root chip counts} {
    return [script_text $root $chip tile-opamps "    oratrim::tile::opamps \$root \$chip [list $counts]"]
}

# Returns the paths {mag gds ...} of CELLS of CHIP: build/CHIP/mag/CELL.mag and
# build/CHIP/gds/CELL.gds of each.
proc oratrim::tile::cell_paths {root chip cells} {
    if {![regexp {^[a-z][a-z0-9_]*$} $chip]} {
        error "chip name '$chip' is not a plain name (a-z, 0-9, _)"
    }
    set dir [file join $root build $chip]
    set paths {}
    foreach cell $cells {
        lappend paths [file join $dir mag $cell.mag] [file join $dir gds $cell.gds]
    }
    return $paths
}

# Writes TEXT to the Magic script SCRIPT and runs it in magic -dnull; returns
# PATHS when the script printed ORATRIM-TILE-DONE and every path exists.
# Otherwise deletes PATHS and fails with Magic's error lines.
proc oratrim::tile::exec_magic {script text paths} {
    set rc [file join [pdk_root] sky130A libs.tech magic sky130A.magicrc]
    set f [open $script w]
    puts $f $text
    close $f
    set failed [catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1} out]
    set errs [lsearch -all -inline -regexp [split $out \n] {ORATRIM-TILE-ERROR|^Error}]
    set missing {}
    foreach p $paths {
        if {![file exists $p]} { lappend missing $p }
    }
    if {$failed || ![string match *ORATRIM-TILE-DONE* $out] || $missing ne ""} {
        if {$errs eq ""} { set errs [lrange [split $out \n] end-10 end] }
        file delete -force {*}$paths
        error "magic failed on $script: [join $errs {; }]"
    }
    return $paths
}

# Runs Magic on CHIP's tiling script; returns the paths written, {mag gds}
# of each of pnp_group, res_array and core.
proc oratrim::tile::run_magic {root chip} {
    pdk_root
    set paths [cell_paths $root $chip {pnp_group res_array core}]
    # The earlier run's layouts go first, so a failed run leaves none behind.
    file delete -force {*}$paths
    oratrim::netlist::read_sizes $root $chip
    set dir [file join $root build $chip]
    file mkdir [file join $dir mag] [file join $dir gds]
    return [exec_magic [file join $dir tile.tcl] [magic_script $root $chip] $paths]
}

# Runs Magic once on CHIP's op-amp tiling script with the counts file COUNTS
# (default build/CHIP/opamps.tcl); returns the paths written, {mag gds} of each
# of opamp_la, opamp_a12 and opamp_a3.
proc oratrim::tile::run_magic_opamps {root chip {counts ""}} {
    pdk_root
    set paths [cell_paths $root $chip [oratrim::netlist::opamp_cells]]
    # The earlier run's op-amp layouts go first, so a failed run leaves none behind.
    file delete -force {*}$paths
    if {$counts eq ""} { set counts [oratrim::netlist::counts_path $root $chip] }
    set counts [file normalize $counts]
    oratrim::netlist::read_counts $counts $chip
    set dir [file join $root build $chip]
    file mkdir [file join $dir mag] [file join $dir gds]
    return [exec_magic [file join $dir tile_opamps.tcl] [opamp_script $root $chip $counts] $paths]
}

namespace eval oratrim::cli {}

# Writes build/CHIP/mag/{pnp_group,res_array,core}.mag and the GDS of each in
# build/CHIP/gds; returns nothing (prints the paths).
proc oratrim::cli::tile {root args} {
    if {[llength $args] != 1} {
        error "usage: oratrim tile CHIP"
    }
    puts [join [oratrim::tile::run_magic $root [lindex $args 0]] \n]
}

# Writes build/CHIP/mag/opamp_{la,a12,a3}.mag and the GDS of each in build/CHIP/gds
# from COUNTS_FILE (default build/CHIP/opamps.tcl), in one Magic run; returns
# nothing (prints the paths).
proc oratrim::cli::tile-opamps {root args} {
    if {[llength $args] < 1 || [llength $args] > 2} {
        error "usage: oratrim tile-opamps CHIP ?COUNTS_FILE? (default build/CHIP/opamps.tcl)"
    }
    puts [join [oratrim::tile::run_magic_opamps $root {*}$args] \n]
}

# ------------------------------------------------- inside Magic (-dnull)

# Returns X (um) in Magic internal units.
proc oratrim::tile::iu {x} {
    variable per_um
    return [expr {round($x * $per_um)}]
}

# Sets Magic's box to x0 y0 x1 y1 (um); returns nothing.
proc oratrim::tile::box_um {x0 y0 x1 y1} {
    box values [iu $x0] [iu $y0] [iu $x1] [iu $y1]
}

# Paints LAYER over x0 y0 x1 y1 (um); returns nothing.
proc oratrim::tile::rect {layer x0 y0 x1 y1} {
    box_um $x0 $y0 $x1 $y1
    paint $layer
}

# Paints one via1 (with its met1 and met2) centred on X Y (um); returns nothing.
proc oratrim::tile::via {x y} {
    variable P
    set h [expr {$P(via) / 2.0}]
    rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Places leaf CELL as instance ID, turned by ORIENT degrees, with its lower
# left corner at X Y (um); returns nothing.
proc oratrim::tile::place {cell id orient x y} {
    box_um $x $y $x $y
    if {$orient == 0} { getcell $cell } else { getcell $cell $orient }
    identify $id
}

# Returns the abutment box {x0 y0 x1 y1} (um) of leaf CELL; fails if it has
# none or if it was not read from LEAF_DIR.
proc oratrim::tile::leaf_box {cell leaf_dir} {
    variable per_um
    if {![file exists [file join $leaf_dir $cell.mag]]} {
        error "leaf [file join $leaf_dir $cell.mag] not found"
    }
    load $cell -silent
    set from [file dirname [cellname list filepath $cell]]
    if {[file normalize $from] ne [file normalize $leaf_dir]} {
        error "leaf $cell was read from '$from', not from $leaf_dir"
    }
    if {[catch {property FIXED_BBOX} v] || [llength $v] != 4} {
        error "leaf $cell has no abutment box (FIXED_BBOX); regenerate it from leaf/$cell.tcl"
    }
    return [lmap c $v { expr {double($c) / $per_um} }]
}

# Returns the centre {x y} (um) of port label NAME in the loaded cell.
proc oratrim::tile::label_centre {cell name} {
    variable per_um
    load $cell -silent
    select top cell
    set before [box values]
    if {[catch {findlabel $name}] || [box values] eq $before} {
        error "leaf $cell has no label $name"
    }
    lassign [box values] x0 y0 x1 y1
    return [list [expr {($x0 + $x1) / 2.0 / $per_um}] [expr {($y0 + $y1) / 2.0 / $per_um}]]
}

# Checks the leaves in LEAF_DIR against the pitch table; returns nothing,
# fails on a mismatch.
proc oratrim::tile::check_leaves {leaf_dir} {
    variable P
    set want [dict create \
        pnp_unit          [list 0 0 $P(unit) $P(unit)] \
        guard_ring        [list 0 0 $P(ring_len) $P(ring_w)] \
        guard_ring_corner [list 0 0 $P(ring_w) $P(ring_w)]]
    dict for {cell box} $want {
        set got [leaf_box $cell $leaf_dir]
        foreach g $got w $box {
            if {abs($g - $w) > 0.001} { error "leaf $cell is $got um, the pitch table says $box" }
        }
    }
    foreach {port x y} [list C $P(c_x) [expr {$P(unit) / 2.0}] B $P(b_x) [expr {$P(unit) / 2.0}] \
                             E $P(e_x) $P(vss_y)] {
        lassign [label_centre pnp_unit $port] gx gy
        if {abs($gx - $x) > 0.001 || abs($gy - $y) > 0.001} {
            error "pnp_unit port $port is centred at $gx $gy um, the pitch table says $x $y"
        }
    }
}

# Places the units of GRID ({row col role} from oratrim::netlist::pnp_grid);
# returns nothing.
proc oratrim::tile::units {grid} {
    variable P
    foreach unit $grid {
        lassign $unit row col role
        place pnp_unit [oratrim::netlist::unit_name $row $col] 0 \
            [expr {$col * $P(unit)}] [expr {$row * $P(unit)}]
    }
}

# Places the closed p+ guard ring around an array of COLS x ROWS units:
# guard_ring segments on the four sides (turned by 90 degrees on the left
# and right) and guard_ring_corner at the corners. The ring abuts the
# units' collector strips, which ties it to VSS. Returns nothing.
proc oratrim::tile::guard_ring {cols rows} {
    variable P
    set w $P(ring_w)
    set width [expr {$cols * $P(unit)}]
    set height [expr {$rows * $P(unit)}]
    for {set c 0} {$c < $cols} {incr c} {
        set x [expr {$c * $P(unit)}]
        place guard_ring gr_bottom_$c 0 $x [expr {-$w}]
        place guard_ring gr_top_$c 0 $x $height
    }
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$r * $P(unit)}]
        place guard_ring gr_left_$r 90 [expr {-$w}] $y
        place guard_ring gr_right_$r 90 $width $y
    }
    place guard_ring_corner gr_corner_ll 0 [expr {-$w}] [expr {-$w}]
    place guard_ring_corner gr_corner_lr 0 $width [expr {-$w}]
    place guard_ring_corner gr_corner_ul 0 [expr {-$w}] $height
    place guard_ring_corner gr_corner_ur 0 $width $height
}

# Returns the x centre (um) of the port bar of NET, right of the ring of an
# array COLS units wide.
proc oratrim::tile::bar_x {net cols} {
    variable P
    variable bars
    set k [lsearch -exact $bars $net]
    if {$k < 0} { error "no port bar for net $net" }
    return [expr {$cols * $P(unit) + $P(ring_w) + $P(bar_gap) \
                  + $k * ($P(bar_w) + $P(bar_gap)) + $P(bar_w) / 2.0}]
}

# Returns the met2 tracks of grid row ROW as {net y_um}: the VSS track in
# every row, and B1 E1 E2 B2 in the two active rows.
proc oratrim::tile::tracks {row} {
    variable P
    set y0 [expr {$row * $P(unit)}]
    set t [list VSS [expr {$y0 + $P(vss_y)}]]
    if {$row == 1 || $row == 2} {
        foreach {net key} {B1 b1_y E1 e1_y E2 e2_y B2 b2_y} {
            lappend t $net [expr {$y0 + $P($key)}]
        }
    }
    return $t
}

# Returns the vias {x y} (um) that tie the unit at ROW COL with ROLE to its
# tracks: collector to VSS always; A: E1 and B1; B: E2 and B2; D: E and B to VSS.
proc oratrim::tile::unit_vias {row col role} {
    variable P
    set x0 [expr {$col * $P(unit)}]
    set y0 [expr {$row * $P(unit)}]
    set ex [expr {$x0 + $P(e_x)}]
    set v [list [list [expr {$x0 + $P(c_x)}] [expr {$y0 + $P(vss_y)}]]]
    switch -- $role {
        A { lappend v [list $ex [expr {$y0 + $P(e1_y)}]] [list $ex [expr {$y0 + $P(b1_y)}]] }
        B { lappend v [list $ex [expr {$y0 + $P(e2_y)}]] [list $ex [expr {$y0 + $P(b2_y)}]] }
        D { lappend v [list $ex [expr {$y0 + $P(vss_y)}]] \
                      [list [expr {$x0 + $P(b_x)}] [expr {$y0 + $P(vss_y)}]] }
        default { error "unknown unit role '$role'" }
    }
    return $v
}

# Draws the met2 tracks of every row from the array's left edge to their
# port bar, the met1 port bars with their labels, and the vias of GRID
# (COLS x ROWS units); returns nothing.
proc oratrim::tile::straps {grid cols rows} {
    variable P
    variable port_order
    set h [expr {$P(strap_w) / 2.0}]
    set span [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        foreach {net y} [tracks $row] {
            set bx [bar_x $net $cols]
            rect metal2 0 [expr {$y - $h}] [expr {$bx + $P(bar_w) / 2.0}] [expr {$y + $h}]
            via $bx $y
            dict lappend span $net $y
        }
    }
    foreach unit $grid {
        foreach xy [unit_vias {*}$unit] { via {*}$xy }
    }
    dict for {net ys} $span {
        set bx [bar_x $net $cols]
        set x0 [expr {$bx - $P(bar_w) / 2.0}]
        set x1 [expr {$bx + $P(bar_w) / 2.0}]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - $h}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + $h}]
        rect metal1 $x0 $y0 $x1 $y1
        box_um $x0 $y0 $x1 $y1
        label $net c metal1
        port make [expr {[lsearch -exact $port_order $net] + 1}]
    }
}

# Rewrites the "use" lines of the .mag file at PATH so that each leaf is
# named by the relative path from PATH's folder to LEAF_DIR (Magic reads such
# a path from the parent's folder, on any checkout; where it does not
# resolve, Magic falls back to the search path); returns nothing.
proc oratrim::tile::relative_use_paths {path leaf_dir} {
    set from [file split [file dirname [file normalize $path]]]
    set to [file split [file normalize $leaf_dir]]
    set i 0
    while {$i < [llength $from] && [lindex $from $i] eq [lindex $to $i]} { incr i }
    set rel [file join {*}[lrepeat [expr {[llength $from] - $i}] ..] {*}[lrange $to $i end]]
    set f [open $path]
    set text [read $f]
    close $f
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^use (\S+) +(\S+)( +\S+)?$} $line -> cell id]} {
            set line "use $cell $id $rel"
        }
        lappend out $line
    }
    set f [open $path w]
    puts -nonewline $f [join $out \n]
    close $f
}

# Tiles CHIP's PNP group inside Magic and writes build/CHIP/mag/pnp_group.mag
# and build/CHIP/gds/pnp_group.gds; returns nothing.
proc oratrim::tile::pnp_group {root chip} {
    set sizes [oratrim::netlist::read_sizes $root $chip]
    set n [oratrim::netlist::units_per_branch $sizes]
    set grid [oratrim::netlist::pnp_grid $n]
    set cols [expr {$n + 2}]
    set rows 4
    snap internal
    addpath [file join $root leaf]
    check_leaves [file join $root leaf]
    # Work in the output folder: Magic looks there first, and "save PATH"
    # would rename the cell to PATH.
    set here [pwd]
    cd [file join $root build $chip mag]
    file delete -force pnp_group.mag
    load pnp_group -silent
    units $grid
    guard_ring $cols $rows
    straps $grid $cols $rows
    select top cell
    save pnp_group
    cd $here
    relative_use_paths [file join $root build $chip mag pnp_group.mag] [file join $root leaf]
    gds write [file join $root build $chip gds pnp_group.gds]
}

# ------------------------------------------------- resistor array (in Magic)

# Returns the x (um) of the centre of column COL of the resistor array.
proc oratrim::tile::res_cx {col} {
    variable P
    return [expr {($col + 0.5) * $P(res_x)}]
}

# Returns the y (um) of the centre of HEAD (r0: top, r1: bottom) of a finger
# whose row starts at Y.
proc oratrim::tile::head_y {head y} {
    variable P
    return [expr {$y + ($P(${head}_y0) + $P(${head}_y1)) / 2.0}]
}

# Checks leaf res_finger in LEAF_DIR against the pitch table: its abutment
# box and the centres of its ports R0, R1 and SUB. Returns nothing; fails on
# a mismatch.
proc oratrim::tile::check_res_leaf {leaf_dir} {
    variable P
    set want [list 0 0 $P(res_x) $P(res_h)]
    set got [leaf_box res_finger $leaf_dir]
    foreach g $got w $want {
        if {abs($g - $w) > 0.001} { error "leaf res_finger is $got um, the pitch table says $want" }
    }
    set cx [expr {$P(res_x) / 2.0}]
    foreach {port x y} [list R0 $cx [head_y r0 0] R1 $cx [head_y r1 0] SUB $cx [expr {$P(sub_y1) / 2.0}]] {
        lassign [label_centre res_finger $port] gx gy
        if {abs($gx - $x) > 0.001 || abs($gy - $y) > 0.001} {
            error "res_finger port $port is centred at $gx $gy um, the pitch table says $x $y"
        }
    }
}

# Returns the x centre (um) of the port bar of NET (X1 or X2, met2), right of
# the right VSS rail of an array of COLS active columns.
proc oratrim::tile::res_bar_x {net cols} {
    variable P
    variable res_bars
    set k [lsearch -exact $res_bars $net]
    if {$k < 0} { error "no port bar for net $net" }
    return [expr {($cols + 2) * $P(res_x) + $P(rail_w) + $P(bar_gap) \
                  + $k * ($P(bar_w) + $P(bar_gap)) + $P(bar_w) / 2.0}]
}

# Returns the wires of the array PLAN (oratrim::netlist::res_plan), each a
# dict: net; channel k (below row k; k = rows is above the top row); zone
# (upper: both ends come down from row k; lower: ends from both sides, or an
# X net with its port bar); pins, each {x_um row head}, head r1 (a stub down
# from a bottom head), r0 (a riser down from a top head of row k, or a stub
# up from a top head of row k-1) or bar.
proc oratrim::tile::res_wires {plan} {
    variable P
    set wires {}
    set starts [dict create]
    foreach str [dict get $plan strings] {
        lassign $str net prefix positions
        lassign [lindex $positions 0] r c
        dict lappend starts "[expr {$r + 1}] $net" [list [expr {[res_cx $c] + $P(stub_dx)}] $r r0]
        set k 0
        foreach p [lrange $positions 0 end-1] q [lrange $positions 1 end] {
            incr k
            lassign $p pr pc
            lassign $q qr qc
            lappend wires [dict create net ${prefix}_n$k channel $pr \
                zone [expr {$pr == $qr ? "upper" : "lower"}] pins [list \
                [list [expr {[res_cx $pc] - $P(stub_dx)}] $pr r1] \
                [list [expr {[res_cx $qc] + $P(stub_dx)}] $qr r0]]]
        }
    }
    dict for {key pins} $starts {
        lassign $key ch net
        lappend pins [list [res_bar_x $net [dict get $plan cols]] {} bar]
        lappend wires [dict create net $net channel $ch zone lower pins $pins]
    }
    return $wires
}

# Returns the x extent {x0 x1} (um) of WIRE's met1 track.
proc oratrim::tile::wire_span {wire} {
    variable P
    set xs [lmap pin [dict get $wire pins] { lindex $pin 0 }]
    set h [expr {$P(track_w) / 2.0}]
    return [list [expr {[tcl::mathfunc::min {*}$xs] - $h}] [expr {[tcl::mathfunc::max {*}$xs] + $h}]]
}

# Returns WIRES with a key track added: in each channel the lower zone's
# wires on tracks 0, 1, ... and the upper zone's on the tracks above them,
# packed from the left so that two wires on one track keep track_space apart.
proc oratrim::tile::assign_tracks {wires} {
    variable P
    set base [dict create]
    foreach zone {lower upper} {
        set by [dict create]
        set i 0
        foreach w $wires {
            if {[dict get $w zone] eq $zone} {
                dict lappend by [dict get $w channel] [list $i [lindex [wire_span $w] 0]]
            }
            incr i
        }
        dict for {ch items} $by {
            set first [expr {[dict exists $base $ch] ? [dict get $base $ch] : 0}]
            set ends {}
            foreach item [lsort -real -index 1 $items] {
                set i [lindex $item 0]
                lassign [wire_span [lindex $wires $i]] x0 x1
                set t 0
                while {$t < [llength $ends] && [lindex $ends $t] + $P(track_space) > $x0} { incr t }
                if {$t == [llength $ends]} { lappend ends $x1 } else { lset ends $t $x1 }
                lset wires $i [dict replace [lindex $wires $i] track [expr {$first + $t}]]
            }
            dict set base $ch [expr {$first + [llength $ends]}]
        }
    }
    return $wires
}

# Returns the bottom y (um) of each row 0 ... ROWS-1 for channels holding
# NTRACKS tracks (dict channel -> count): each channel between two rows is
# gap_min high, or as high as its tracks need with track_clear to the top
# heads below and the tap strip above.
proc oratrim::tile::res_row_y {rows ntracks} {
    variable P
    set ys [list 0.0]
    for {set k 1} {$k < $rows} {incr k} {
        set n [expr {[dict exists $ntracks $k] ? [dict get $ntracks $k] : 0}]
        set need [expr {$n * $P(track_w) + ($n - 1) * ($P(track_pitch) - $P(track_w)) \
                        + 2 * $P(track_clear)}]
        set gap [expr {max($P(gap_min), ceil($need * 100 - 1e-6) / 100.0)}]
        lappend ys [expr {round(([lindex $ys end] + $P(res_h) + $gap) * 200) / 200.0}]
    }
    return $ys
}

# Returns the y (um) of track T in channel CH for row bottoms YS: channel 0
# counts down from below row 0's tap strips, every other channel up from
# above the top heads of the row below it.
proc oratrim::tile::track_y {ch t ys} {
    variable P
    set off [expr {$P(track_clear) + $P(track_w) / 2.0 + $t * $P(track_pitch)}]
    if {$ch == 0} {
        return [expr {-$off}]
    }
    return [expr {[lindex $ys [expr {$ch - 1}]] + $P(r0_y1) + $off}]
}

# Returns the geometry of the array PLAN as a dict: wires (res_wires with
# their track and y_um) and ys (row bottoms, um).
proc oratrim::tile::res_geometry {plan} {
    set wires [assign_tracks [res_wires $plan]]
    set ntracks [dict create]
    foreach w $wires {
        set ch [dict get $w channel]
        set n [expr {[dict get $w track] + 1}]
        if {![dict exists $ntracks $ch] || [dict get $ntracks $ch] < $n} { dict set ntracks $ch $n }
    }
    set ys [res_row_y [dict get $plan rows] $ntracks]
    set wires [lmap w $wires {
        dict set w y_um [track_y [dict get $w channel] [dict get $w track] $ys]
    }]
    return [dict create wires $wires ys $ys]
}

# Paints a vertical met2 stub at X (um) from Y0 to Y1, stub_end beyond both;
# returns nothing.
proc oratrim::tile::stub {x y0 y1} {
    variable P
    set h [expr {$P(stub_w) / 2.0}]
    set lo [expr {min($y0, $y1) - $P(stub_end)}]
    set hi [expr {max($y0, $y1) + $P(stub_end)}]
    rect metal2 [expr {$x - $h}] $lo [expr {$x + $h}] $hi
}

# Draws WIRE (from res_geometry) with row bottoms YS: its met1 track, a via1
# on the track for each pin, and for a head pin a met2 stub to a via1 on
# that head; returns nothing.
proc oratrim::tile::draw_wire {wire ys} {
    variable P
    set y [dict get $wire y_um]
    set h [expr {$P(track_w) / 2.0}]
    lassign [wire_span $wire] x0 x1
    rect metal1 $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
    foreach pin [dict get $wire pins] {
        lassign $pin x row head
        via $x $y
        if {$head eq "bar"} { continue }
        set yh [head_y $head [lindex $ys $row]]
        stub $x $yh $y
        via $x $yh
    }
}

# Places every finger of PLAN (the active fields and the dummies) with row
# bottoms YS; returns nothing.
proc oratrim::tile::res_fingers {plan ys} {
    dict for {key role} [dict get $plan roles] {
        lassign [split $key ,] row col
        place res_finger [oratrim::netlist::finger_name $row $col] 0 \
            [expr {[res_cx $col] - [res_cx 0]}] [lindex $ys $row]
    }
}

# Returns the dummies at the ends of row ROW of PLAN as {last_left
# first_right}: columns 0 ... last_left and first_right ... cols+1 hold only
# dummies. Fails on a dummy between them.
proc oratrim::tile::res_end_dummies {plan row} {
    set cols [dict get $plan cols]
    set roles [dict get $plan roles]
    set l 0
    while {[dict get $roles $row,[expr {$l + 1}]] eq "D"} { incr l }
    set r [expr {$cols + 1}]
    while {[dict get $roles $row,[expr {$r - 1}]] eq "D"} { incr r -1 }
    for {set c [expr {$l + 1}]} {$c < $r} {incr c} {
        if {[dict get $roles $row,$c] eq "D"} { error "dummy at row $row, column $c is not at a row end" }
    }
    return [list $l $r]
}

# Draws the met1 that ties both heads of the dummies at each row end of PLAN,
# and each row's tap strip, to the VSS rail on that side (met1 under the
# rail and a via1), with row bottoms YS; returns nothing.
proc oratrim::tile::res_dummies {plan ys} {
    variable P
    set w [expr {([dict get $plan cols] + 2) * $P(res_x)}]
    set xa [expr {-$P(rail_w) / 2.0}]
    set xb [expr {$w + $P(rail_w) / 2.0}]
    for {set row 0} {$row < [dict get $plan rows]} {incr row} {
        lassign [res_end_dummies $plan $row] l r
        set y [lindex $ys $row]
        set xl [expr {$l * $P(res_x) + $P(head_x1)}]
        set xr [expr {$r * $P(res_x) + $P(head_x0)}]
        foreach {y0 y1} [list [expr {$y + $P(r0_y0)}] [expr {$y + $P(r0_y1)}] \
                              [expr {$y + $P(r1_y0)}] [expr {$y + $P(r1_y1)}] \
                              $y [expr {$y + $P(sub_y1)}]] {
            rect metal1 [expr {-$P(rail_w)}] $y0 $xl $y1
            rect metal1 $xr $y0 [expr {$w + $P(rail_w)}] $y1
            via $xa [expr {($y0 + $y1) / 2.0}]
            via $xb [expr {($y0 + $y1) / 2.0}]
        }
    }
}

# Draws, for the last finger of every string of PLAN, the met1 from its
# bottom head down onto its tap strip (VSS), with row bottoms YS; returns
# nothing.
proc oratrim::tile::res_ends {plan ys} {
    variable P
    foreach str [dict get $plan strings] {
        lassign [lindex $str 2 end] row col
        set x [expr {$col * $P(res_x)}]
        set y [lindex $ys $row]
        rect metal1 [expr {$x + $P(head_x0)}] [expr {$y + $P(end_stub)}] \
            [expr {$x + $P(head_x1)}] [expr {$y + $P(r1_y0) + $P(end_stub)}]
    }
}

# Returns the port shapes of the array PLAN with geometry GEO as a dict
# net -> {layer x0 y0 x1 y1} (um): the met2 VSS rails (left and right, the
# right one carries the label) and the met2 bars of X1 and X2.
proc oratrim::tile::res_port_shapes {plan geo} {
    variable P
    set ys [dict get $geo ys]
    set w [expr {([dict get $plan cols] + 2) * $P(res_x)}]
    set top [expr {[lindex $ys end] + $P(res_h)}]
    set shapes [dict create VSS_left [list metal2 [expr {-$P(rail_w)}] 0 0 $top] \
                            VSS [list metal2 $w 0 [expr {$w + $P(rail_w)}] $top]]
    set ty [dict create]
    foreach wire [dict get $geo wires] {
        if {[dict get $wire zone] eq "lower" && [lindex [dict get $wire pins] end 2] eq "bar"} {
            dict lappend ty [dict get $wire net] [dict get $wire y_um]
        }
    }
    dict for {net yl} $ty {
        set x [res_bar_x $net [dict get $plan cols]]
        set h [expr {$P(bar_w) / 2.0}]
        dict set shapes $net [list metal2 [expr {$x - $h}] \
            [expr {[tcl::mathfunc::min {*}$yl] - $h}] [expr {$x + $h}] [expr {[tcl::mathfunc::max {*}$yl] + $h}]]
    }
    return $shapes
}

# Draws the rails and port bars of PLAN with geometry GEO and labels the
# ports X1, X2 and VSS; returns nothing.
proc oratrim::tile::res_ports {plan geo} {
    variable res_port_order
    dict for {net shape} [res_port_shapes $plan $geo] {
        rect {*}$shape
        set k [lsearch -exact $res_port_order $net]
        if {$k < 0} { continue }
        box_um {*}[lrange $shape 1 end]
        label $net c [lindex $shape 0]
        port make [expr {$k + 1}]
    }
}

# Tiles CHIP's resistor array inside Magic and writes
# build/CHIP/mag/res_array.mag and build/CHIP/gds/res_array.gds; returns nothing.
proc oratrim::tile::res_array {root chip} {
    set plan [oratrim::netlist::res_plan [oratrim::netlist::read_sizes $root $chip]]
    set geo [res_geometry $plan]
    set ys [dict get $geo ys]
    snap internal
    addpath [file join $root leaf]
    check_res_leaf [file join $root leaf]
    set here [pwd]
    cd [file join $root build $chip mag]
    file delete -force res_array.mag
    load res_array -silent
    res_fingers $plan $ys
    foreach wire [dict get $geo wires] { draw_wire $wire $ys }
    res_dummies $plan $ys
    res_ends $plan $ys
    res_ports $plan $geo
    select top cell
    save res_array
    cd $here
    relative_use_paths [file join $root build $chip mag res_array.mag] [file join $root leaf]
    gds write [file join $root build $chip gds res_array.gds]
}

# ----------------------------------------------------------- core (in Magic)

# Places cell CELL as instance ID with its own origin at X Y (um); returns
# nothing.
proc oratrim::tile::place_origin {cell id x y} {
    box_um $x $y $x $y
    getcell $cell child 0 0 parent [iu $x] [iu $y]
    identify $id
}

# Tiles CHIP's core inside Magic: its pnp_group at the origin, its res_array
# core_gap right of the group's port bars, VSS joined by a met2 strap from the
# group's bottom VSS track to the array's left rail, and the ports labelled on
# metal in the core. Writes
# build/CHIP/mag/core.mag and build/CHIP/gds/core.gds; returns nothing.
proc oratrim::tile::core {root chip} {
    variable P
    variable core_port_order
    set sizes [oratrim::netlist::read_sizes $root $chip]
    set cols [expr {[oratrim::netlist::units_per_branch $sizes] + 2}]
    set plan [oratrim::netlist::res_plan $sizes]
    set xr [expr {[bar_x B2 $cols] + $P(bar_w) / 2.0 + $P(core_gap) + $P(rail_w)}]
    set here [pwd]
    cd [file join $root build $chip mag]
    file delete -force core.mag
    load core -silent
    place_origin pnp_group xpnp 0 0
    place_origin res_array xres $xr 0
    set h [expr {$P(strap_w) / 2.0}]
    set xv [bar_x VSS $cols]
    set strap [list metal2 $xv [expr {$P(vss_y) - $h}] $xr [expr {$P(vss_y) + $h}]]
    rect {*}$strap
    set shapes [dict create VSS $strap]
    foreach net {E1 E2 B1 B2} {
        set y [dict get [tracks 1] $net]
        set x [bar_x $net $cols]
        dict set shapes $net [list metal1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
    }
    dict for {net shape} [res_port_shapes $plan [res_geometry $plan]] {
        if {$net in {X1 X2}} {
            lassign $shape layer x0 y0 x1 y1
            dict set shapes $net [list $layer [expr {$x0 + $xr}] $y0 [expr {$x1 + $xr}] [expr {$y0 + 2 * $h}]]
        }
    }
    dict for {net shape} $shapes {
        rect {*}$shape
        box_um {*}[lrange $shape 1 end]
        label $net c [lindex $shape 0]
        port make [expr {[lsearch -exact $core_port_order $net] + 1}]
    }
    select top cell
    save core
    cd $here
    gds write [file join $root build $chip gds core.gds]
}

# ------------------------------------------------------ op-amps (plain Tcl)
#
# An op-amp cell, three rows stacked in y with rails against rails: the pair row
# (the plan's half, opamp_half_n or opamp_half_p or a redrawn one, slots from
# oratrim::netlist::opamp_plan, the slots left of the centre mirrored left to right) at
# y = 0; below it, mirrored in y (VSS rail against VSS rail), the plan's bias leaf at x = 0;
# above it, mirrored in y (VDD against VDD), the m output units of the plan from x = 0. The
# plan's leaf set (oratrim::netlist::opamp_leaf_sets) names the three leaves. Halves and output units have n-wells
# of different heights, so they sit in different rows. Met2 tracks run along the rows
# over the pads they join (via1 on each pad of their net) and on to a channel of met1
# verticals right of the widest row (oa_channel), then X2's met2-met3-met4 stack, the BOT
# vertical (met2, OUT) and the mim_cap block. The VSS rails join on the channel's first
# vertical, the VDD rails on a met1 vertical left of the rows.

# Returns the op-amp leaves' pitch table as a dict by leaf: w, h (um), pads (name ->
# {x0 y0 x1 y1}, um: vss and vdd from the outline, then the leaf's own), vias (pad -> {x y},
# um, from oa_pad_vias), and for the halves tracks (name -> {y net}, y in um, bottom up) and
# via_x (pad -> x, um); from oa_outline, oa_pads, oa_pad_vias, oa_half_pads, oa_half_tracks.
proc oratrim::tile::oa_leaf_table {} {
    variable P
    variable oa_outline
    variable oa_pads
    variable oa_pad_vias
    variable oa_half_pads
    variable oa_half_tracks
    if {[llength $oa_outline] % 4} { error "pitch table oa_outline: a row is not 4 words long" }
    dict for {leaf rows} $oa_half_pads {
        if {[llength $rows] % 3} { error "pitch table oa_half_pads: a row of $leaf is not 3 words long" }
        foreach {port pad x} $rows {
            dict set more $leaf $port $pad
            dict set via $leaf $port $x
        }
    }
    dict for {leaf rows} $oa_half_tracks {
        if {[llength $rows] % 3} { error "pitch table oa_half_tracks: a row of $leaf is not 3 words long" }
        foreach {t y net} $rows { lappend tr($leaf) [list $t $y $net] }
    }
    dict for {leaf pads} $oa_pads { dict set more $leaf $pads }
    set out [dict create]
    foreach {leaf w h rails} $oa_outline {
        set pads [dict create]
        if {$rails} {
            set top [expr {$h - $P(oa_rail_top)}]
            dict set pads vss [list 0 0 $w $P(oa_rail)]
            dict set pads vdd [list 0 [format %.3f [expr {$top - $P(oa_rail)}]] $w [format %.3f $top]]
        }
        dict set out $leaf [dict create w $w h $h pads [dict merge $pads [dict get $more $leaf]]]
        if {[dict exists $oa_pad_vias $leaf]} { dict set out $leaf vias [dict get $oa_pad_vias $leaf] }
        if {[dict exists $oa_half_pads $leaf]} {
            dict set out $leaf tracks [concat {*}[lmap r [lsort -real -index 1 $tr($leaf)] {
                list [lindex $r 0] [lrange $r 1 2] }]]
            dict set out $leaf via_x [dict get $via $leaf]
        }
    }
    return $out
}

# Returns the half leaves of the pitch table (those with tracks).
proc oratrim::tile::oa_halves {} {
    variable oa_half_pads
    return [dict keys $oa_half_pads]
}
set oratrim::tile::oa_leaf [oratrim::tile::oa_leaf_table]

# Returns the outline {w h} (um) of op-amp leaf LEAF from the pitch table.
proc oratrim::tile::oa_size {leaf} {
    variable oa_leaf
    if {![dict exists $oa_leaf $leaf]} { error "no op-amp leaf $leaf in the pitch table" }
    return [list [dict get $oa_leaf $leaf w] [dict get $oa_leaf $leaf h]]
}

# Returns pad or rail NAME {x0 y0 x1 y1} (um) of LEAF in the leaf's own coordinates.
proc oratrim::tile::oa_pad {leaf name} {
    variable oa_leaf
    if {![dict exists $oa_leaf $leaf pads $name]} { error "leaf $leaf has no pad $name in the pitch table" }
    return [dict get $oa_leaf $leaf pads $name]
}

# Returns V (um) on Magic's 0.005 um grid.
proc oratrim::tile::oa_snap {v} {
    return [expr {round($v * 200) / 200.0}]
}

# Returns the cell point {x y} (um) of leaf point PX PY of instance INST {name leaf x y
# fx fy}: the leaf's outline has its lower left corner at x y, mirrored left to right
# if fx and top to bottom if fy.
proc oratrim::tile::oa_pt {inst px py} {
    lassign $inst - leaf x y fx fy
    lassign [oa_size $leaf] w h
    return [list [oa_snap [expr {$fx ? $x + $w - $px : $x + $px}]] \
                 [oa_snap [expr {$fy ? $y + $h - $py : $y + $py}]]]
}

# Returns leaf rectangle R {x0 y0 x1 y1} of instance INST in cell coordinates (um).
proc oratrim::tile::oa_rect {inst r} {
    lassign $r x0 y0 x1 y1
    lassign [oa_pt $inst $x0 $y0] a b
    lassign [oa_pt $inst $x1 $y1] c d
    return [list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]]
}

# Returns the centre {x y} (um, leaf coordinates, on the grid) of pad NAME of LEAF, or
# the via1 point the pitch table gives the pad (oa_pad_vias).
proc oratrim::tile::oa_pad_centre {leaf name} {
    variable oa_leaf
    if {[dict exists $oa_leaf $leaf vias $name]} { return [dict get $oa_leaf $leaf vias $name] }
    lassign [oa_pad $leaf $name] x0 y0 x1 y1
    return [list [oa_snap [expr {($x0 + $x1) / 2.0}]] [oa_snap [expr {($y0 + $y1) / 2.0}]]]
}

# Returns the {track y net} (y in um, leaf coordinates) of every via1 that lands the pads
# of half LEAF in pair role SIDE (L or R): G on G1 or G2, X on X1 or X2, every other pad
# on its own track.
proc oratrim::tile::oa_half_lands {leaf side} {
    variable oa_leaf
    set out {}
    dict for {pad x} [dict get $oa_leaf $leaf via_x] {
        set t [expr {$pad in {G X} ? "$pad[dict get {L 1 R 2} $side]" : $pad}]
        lassign [dict get $oa_leaf $leaf tracks $t] y net
        lappend out [list $pad $t $x $y $net]
    }
    return $out
}

# Returns 1 when a via1 (0.26 um square) centred at X Y (um) lies inside pad PAD of LEAF.
proc oratrim::tile::oa_via_in_pad {leaf pad x y} {
    variable P
    set h [expr {$P(via) / 2.0}]
    lassign [oa_pad $leaf $pad] x0 y0 x1 y1
    return [expr {$x - $h >= $x0 - 1e-9 && $x + $h <= $x1 + 1e-9 && $y - $h >= $y0 - 1e-9 && $y + $h <= $y1 + 1e-9}]
}

# Returns nothing; fails naming the pad when a half's via1 (via_x, track y; 0.26 square)
# does not lie inside its pad in the pitch table, or a track names no net; or when a via1
# of oa_pad_vias does not lie inside its pad.
proc oratrim::tile::oa_check_table {} {
    variable oa_leaf
    foreach leaf [oa_halves] {
        foreach side {L R} {
            foreach land [oa_half_lands $leaf $side] {
                lassign $land pad t x y net
                if {![oa_via_in_pad $leaf $pad $x $y]} {
                    error "$leaf: the via1 at $x $y um (track $t) is not inside pad $pad {[oa_pad $leaf $pad]}"
                }
                if {$net eq ""} { error "$leaf: track $t carries no net" }
            }
        }
    }
    dict for {leaf d} $oa_leaf {
        if {![dict exists $d vias]} { continue }
        dict for {pad xy} [dict get $d vias] {
            lassign $xy x y
            if {![oa_via_in_pad $leaf $pad $x $y]} {
                error "$leaf: the via1 at $x $y um is not inside pad $pad {[oa_pad $leaf $pad]}"
            }
        }
    }
}

# Returns the met1 rectangle (um, leaf coordinates) of tie T {a b ?w?} of LEAF (pads or
# rails a and b): across x, the two pads' common span if they share one, else from oa_tie
# inside the left one to oa_tie inside the right one; across y the same, a span shared
# by less than oa_tie counting as none. With W, a common span is cut to W about its centre.
proc oratrim::tile::oa_tie_rect {leaf t} {
    variable P
    set w [lindex $t 2]
    set r {}
    foreach {lo hi} {0 2 1 3} {
        set a [lmap i [list $lo $hi] { lindex [oa_pad $leaf [lindex $t 0]] $i }]
        set b [lmap i [list $lo $hi] { lindex [oa_pad $leaf [lindex $t 1]] $i }]
        if {[lindex $a 0] > [lindex $b 0]} { lassign [list $b $a] a b }
        set s0 [expr {max([lindex $a 0], [lindex $b 0])}]
        set s1 [expr {min([lindex $a 1], [lindex $b 1])}]
        if {$s1 - $s0 >= $P(oa_tie) - 1e-9 && $w ne ""} {
            set c [expr {($s0 + $s1) / 2.0}]
            lappend r [oa_snap [expr {$c - $w / 2.0}]] [oa_snap [expr {$c + $w / 2.0}]]
        } elseif {$s1 - $s0 >= $P(oa_tie) - 1e-9} {
            lappend r $s0 $s1
        } else {
            lappend r [expr {[lindex $a 1] - $P(oa_tie)}] [expr {[lindex $b 0] + $P(oa_tie)}]
        }
    }
    lassign $r x0 x1 y0 y1
    return [list $x0 $y0 $x1 $y1]
}

# Returns the met1 rectangles {x0 y0 x1 y1} (um) of the leaf layout PATH: its metal1 and
# viali (mcon, met1 over the cut) boxes, Magic's 0.005 um units (magscale 1 2).
proc oratrim::tile::oa_mag_met1 {path} {
    variable per_um
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    set layer ""
    set out {}
    foreach l $lines {
        if {[regexp {^<< (\S+) >>} $l -> layer]} { continue }
        if {$layer in {metal1 viali} && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $l -> a b c d]} {
            lappend out [lmap v [list $a $b $c $d] { expr {double($v) / $per_um} }]
        }
    }
    return $out
}

# Returns 1 if rectangles A and B {x0 y0 x1 y1} (um) overlap or come closer than GAP.
proc oratrim::tile::oa_near {a b gap} {
    lassign $a a0 a1 a2 a3
    lassign $b b0 b1 b2 b3
    set e [expr {$gap - 1e-9}]
    return [expr {$a0 < $b2 + $e && $b0 < $a2 + $e && $a1 < $b3 + $e && $b1 < $a3 + $e}]
}

# Returns the met1 of RECTS joined to SEED (a list of rectangles, um): every rectangle that
# overlaps or abuts one already joined, grown until nothing more joins.
proc oratrim::tile::oa_joined {rects seed} {
    set in $seed
    set rest $rects
    set grew 1
    while {$grew} {
        set grew 0
        set left {}
        foreach r $rest {
            set hit 0
            foreach q $in { if {[oa_near $r $q 1e-6]} { set hit 1; break } }
            if {$hit} { lappend in $r; set grew 1 } else { lappend left $r }
        }
        set rest $left
    }
    return $in
}

# Returns nothing; fails naming the leaf and the tie when a dummy's met1 tie (oa_ties,
# oa_tie_rect) comes closer than oa_m1_space to leaf met1 that is not joined to one of the
# two pads or rails it ties (leaf layouts LEAF_DIR/LEAF.mag).
proc oratrim::tile::oa_check_ties {leaf_dir} {
    variable P
    variable oa_ties
    dict for {leaf ties} $oa_ties {
        set rects [oa_mag_met1 [file join $leaf_dir $leaf.mag]]
        foreach t $ties {
            set own [oa_joined $rects [list [oa_pad $leaf [lindex $t 0]] [oa_pad $leaf [lindex $t 1]]]]
            set r [oa_tie_rect $leaf $t]
            foreach q $rects {
                if {[oa_near $r $q $P(oa_m1_space)] && $q ni $own} {
                    error "$leaf: tie {$t} at {$r} um comes within $P(oa_m1_space) um of met1 {$q} of another net"
                }
            }
        }
    }
}

# Returns GEO with a met2 track of width oa_track_w at Y (um) and a via1 at each x of
# XS; the track runs oa_end past the outer vias, or from LO and to HI where given. Adds
# Y to the channel vertical of NET (key vy) when XS holds that vertical's x.
proc oratrim::tile::oa_track {geo y xs {lo ""} {hi ""}} {
    variable P
    set h [expr {$P(oa_track_w) / 2.0}]
    if {$lo eq ""} { set lo [expr {[tcl::mathfunc::min {*}$xs] - $P(oa_end)}] }
    if {$hi eq ""} { set hi [expr {[tcl::mathfunc::max {*}$xs] + $P(oa_end)}] }
    dict lappend geo shapes [list metal2 $lo [expr {$y - $h}] $hi [expr {$y + $h}]]
    foreach x $xs { dict lappend geo vias [list via1 $x $y] }
    return $geo
}

# Returns GEO with the met2 track of NET at Y (um) over the via1 x's XS and on to NET's
# channel vertical (a via1 there too, and Y noted under key vy for the vertical), running
# on to HI where given.
proc oratrim::tile::oa_to_channel {geo net y xs {hi ""}} {
    set xv [dict get $geo cols $net]
    set ys [expr {[dict exists $geo vy $net] ? [dict get $geo vy $net] : {}}]
    dict set geo vy $net [lappend ys $y]
    return [oa_track $geo $y [list {*}$xs $xv] "" $hi]
}

# Returns the rows of op-amp PLAN as a dict: insts (each {name leaf x y fx fy}: the pair
# row's slots, xbias and the output units), w1, wb and w2 (the widths of the pair row,
# the bias row and the output row), h1 (the pair row's height), hb (the bias leaf's) and
# w (the widest row), all in um.
proc oratrim::tile::oa_rows {plan} {
    set leaf [dict get $plan leaf]
    set bias [dict get $plan bias]
    set out [dict get $plan out]
    lassign [oa_size $leaf] wh hh
    lassign [oa_size $bias] wb hb
    lassign [oa_size $out] wo ho
    set insts {}
    set s 0
    foreach slot [dict get $plan slots] {
        lappend insts [list xh_s$s $leaf [oa_snap [expr {$s * $wh}]] 0.0 [lindex $slot 1] 0]
        incr s
    }
    lappend insts [list xbias $bias 0.0 [expr {-$hb}] 0 1]
    for {set i 0} {$i < [dict get $plan m]} {incr i} {
        lappend insts [list xo_$i $out [oa_snap [expr {$i * $wo}]] $hh 0 1]
    }
    set w1 [oa_snap [expr {$s * $wh}]]
    set w2 [oa_snap [expr {[dict get $plan m] * $wo}]]
    return [dict create insts $insts w1 $w1 wb $wb w2 $w2 h1 $hh hb $hb w [expr {max($w1, $wb, $w2)}]]
}

# Returns the nets of op-amp PLAN's channel verticals, from the left: oa_channel without
# FB unless the plan's leaf set has it (fb 1).
proc oratrim::tile::oa_channel_nets {plan} {
    variable oa_channel
    if {[dict get $plan fb]} { return $oa_channel }
    return [lsearch -all -inline -exact -not $oa_channel FB]
}

# Returns the x (um) of the verticals and the cap block of rows ROWS (oa_rows) of PLAN as a
# dict: one key per net of oa_channel_nets (met1 verticals right of the rows), vdd (the met1
# vertical left of the rows), stack (X2's stack centre), bot (the BOT vertical), cap (the
# mim_cap block's left edge).
proc oratrim::tile::oa_columns {rows plan} {
    variable P
    set x [expr {[dict get $rows w] + $P(oa_ch_gap) + $P(oa_ch_w) / 2.0}]
    set c [dict create vdd [expr {-$P(oa_vdd_dx)}]]
    foreach net [oa_channel_nets $plan] {
        dict set c $net $x
        set x [expr {$x + $P(oa_ch_pitch)}]
    }
    dict set c stack [expr {[dict get $c X2] + $P(oa_stack_dx)}]
    dict set c bot [expr {[dict get $c stack] + $P(oa_bot_dx)}]
    dict set c cap [expr {[dict get $c bot] + $P(oa_cap_dx)}]
    return [dict map {k v} $c { oa_snap $v }]
}

# Returns GEO with the pair row's straps for PLAN: met1 ties on the dummies, a via1 on
# every pad of an L or R half at its track, and the met2 tracks: INN and INP (G1, G2)
# from oa_port left of the row (their y under key ty), TAIL (S) over the halves, every
# other track on to its net's channel vertical.
proc oratrim::tile::oa_pair {geo plan} {
    variable P
    variable oa_leaf
    variable oa_ties
    set leaf [dict get $plan leaf]
    set xs [dict create]
    set s 0
    foreach slot [dict get $plan slots] {
        set inst [lindex [dict get $geo insts] $s]
        incr s
        set role [lindex $slot 0]
        if {$role eq "D"} {
            foreach t [dict get $oa_ties $leaf] {
                dict lappend geo shapes [list metal1 {*}[oa_rect $inst [oa_tie_rect $leaf $t]]]
            }
            continue
        }
        foreach land [oa_half_lands $leaf $role] {
            lassign $land pad t x
            dict lappend xs $t [lindex [oa_pt $inst $x 0] 0]
        }
    }
    dict for {t yn} [dict get $oa_leaf $leaf tracks] {
        lassign $yn y net
        set txs [dict get $xs $t]
        switch -- $net {
            INN - INP {
                dict set geo ty $net $y
                set geo [oa_track $geo $y $txs [expr {-$P(oa_port)}]]
            }
            TAIL { set geo [oa_track $geo $y $txs] }
            default { set geo [oa_to_channel $geo $net $y $txs] }
        }
    }
    return $geo
}

# Returns GEO with the bias leaf's tracks: from a via1 on each of its pads (NB, PB, CN,
# CP, and FB where the leaf has it) on to the channel vertical of the pad's net.
proc oratrim::tile::oa_bias {geo} {
    variable oa_bias_nets
    set bias [lsearch -inline -index 0 [dict get $geo insts] xbias]
    set leaf [lindex $bias 1]
    dict for {pad net} [dict get $oa_bias_nets $leaf] {
        lassign [oa_pt $bias {*}[oa_pad_centre $leaf $pad]] x y
        set geo [oa_to_channel $geo $net $y [list $x]]
    }
    return $geo
}

# Returns GEO with the output row's tracks: GP (PB) on to PB's channel vertical, GN (X2)
# on to X2's vertical and its stack, OUT on to the BOT vertical (its y under key ty).
proc oratrim::tile::oa_stage2 {geo plan} {
    variable P
    variable oa_out_nets
    set xs [dict create]
    set ys [dict create]
    set out [dict get $plan out]
    foreach inst [dict get $geo insts] {
        if {[lindex $inst 1] ne $out} { continue }
        dict for {pad net} $oa_out_nets {
            lassign [oa_pt $inst {*}[oa_pad_centre $out $pad]] x y
            dict lappend xs $net $x
            dict set ys $net $y
        }
    }
    set col [dict get $geo cols]
    set h [expr {$P(oa_strap_w) / 2.0}]
    set geo [oa_to_channel $geo PB [dict get $ys PB] [dict get $xs PB]]
    set geo [oa_to_channel $geo X2 [dict get $ys X2] [dict get $xs X2] \
        [expr {[dict get $col stack] - $P(oa_via_dx) + $h}]]
    dict set geo ty X2 [dict get $ys X2]
    dict set geo ty OUT [dict get $ys OUT]
    return [oa_track $geo [dict get $ys OUT] [dict get $xs OUT] "" [expr {[dict get $col bot] + $h}]]
}

# Returns GEO with the channel and the rails: a met1 vertical per net of oa_channel but
# VSS over the y's of its tracks (key vy); the VSS vertical from the pair row's VSS rail
# to the output row's, both rails run on to it (the bias leaf's VSS rail lies against the
# pair row's); the VDD vertical left of the rows from the bias leaf's VDD rail to the
# output row's, with the bias rail run on to it and one met1 strap over the VDD rails of
# the pair and output rows. Sets key port_rects (IB, VDD, VSS).
proc oratrim::tile::oa_channel {geo plan} {
    variable P
    set leaf [dict get $plan leaf]
    set bleaf [dict get $plan bias]
    set oleaf [dict get $plan out]
    set insts [dict get $geo insts]
    set row1 [lindex $insts 0]
    set bias [lsearch -inline -index 0 $insts xbias]
    set out0 [lsearch -inline -index 0 $insts xo_0]
    set col [dict get $geo cols]
    set h [expr {$P(oa_ch_w) / 2.0}]
    set xv [dict get $col VSS]
    lassign [oa_rect $row1 [oa_pad $leaf vss]] - a0 - a1
    lassign [oa_rect $out0 [oa_pad $oleaf vss]] - o0 - o1
    dict set geo port_rects VSS [list metal1 [expr {$xv - $h}] $a0 [expr {$xv + $h}] $o1]
    dict lappend geo shapes [dict get $geo port_rects VSS] \
        [list metal1 [dict get $geo w1] $a0 $xv $a1] [list metal1 [dict get $geo w2] $o0 $xv $o1]
    set xd [dict get $col vdd]
    lassign [oa_rect $bias [oa_pad $bleaf vdd]] - b0 - b1
    lassign [oa_rect $row1 [oa_pad $leaf vdd]] - v0
    lassign [oa_rect $out0 [oa_pad $oleaf vdd]] - - - v1
    dict set geo port_rects VDD [list metal1 [expr {$xd - $h}] $b0 [expr {$xd + $h}] $v1]
    dict lappend geo shapes [dict get $geo port_rects VDD] [list metal1 $xd $b0 0.0 $b1] \
        [list metal1 $xd $v0 [expr {min([dict get $geo w1], [dict get $geo w2])}] $v1]
    foreach net [lrange [oa_channel_nets $plan] 1 end] {
        set x [dict get $col $net]
        set ys [dict get $geo vy $net]
        set r [list metal1 [expr {$x - $h}] [expr {[tcl::mathfunc::min {*}$ys] - $P(oa_end)}] \
                           [expr {$x + $h}] [expr {[tcl::mathfunc::max {*}$ys] + $P(oa_end)}]]
        dict lappend geo shapes $r
        if {$net eq "IB"} { dict set geo port_rects IB $r }
    }
    return $geo
}

# Returns GEO with the mim_cap units of PLAN (xc_rR_cC, unturned, from the block's lower
# left corner at y = 0), a via2 on every unit's BOT strip and met4 bridges between the
# TOP plates of a cap row. Sets key bot_x (cap row -> x of its last via2, um).
proc oratrim::tile::oa_caps {geo plan} {
    variable P
    lassign [oa_size mim_cap] wc hc
    lassign [oa_pad mim_cap TOP] tx0 ty0 tx1 ty1
    set bx [lindex [oa_pad_centre mim_cap BOT] 0]
    set ty [expr {($ty0 + $ty1) / 2.0}]
    set g [expr {$P(oa_m4_stub) / 2.0}]
    foreach rc [oratrim::netlist::opamp_cap_cells $plan] {
        lassign $rc r c
        set x [expr {[dict get $geo cols cap] + $c * $wc}]
        set y [expr {$r * $hc}]
        dict lappend geo insts [list xc_r${r}_c$c mim_cap $x $y 0 0]
        set vx [expr {$x + $bx}]
        set vy [expr {$y + $P(oa_bot_y)}]
        dict lappend geo vias [list via2 $vx $vy]
        dict lappend geo shapes [list metal3 {*}[oa_square $vx $vy $P(oa_via2) $P(oa_m3_in)]]
        if {$c > 0} {
            dict lappend geo shapes [list metal4 [expr {$x - $wc + $tx1 - $P(oa_m4_stub)}] [expr {$y + $ty - $g}] \
                                                [expr {$x + $tx0 + $P(oa_m4_stub)}] [expr {$y + $ty + $g}]]
        }
        dict set geo bot_x $r $vx
    }
    return $geo
}

# Returns GEO with the mim_cap block's straps: a met2 BOT strap along each cap row, the
# BOT vertical (met2) that joins them and the OUT track; a met4 stub from each row's
# first TOP plate to the met4 vertical over X2's stack (met2 pad, via2, met3, via3) at
# the end of the output row's X2 track.
proc oratrim::tile::oa_cap_straps {geo} {
    variable P
    set hc [lindex [oa_size mim_cap] 1]
    lassign [oa_pad mim_cap TOP] tx0 ty0 - ty1
    set col [dict get $geo cols]
    set h [expr {$P(oa_strap_w) / 2.0}]
    set g [expr {$P(oa_m4_stub) / 2.0}]
    set xs [dict get $col stack]
    set ysk [dict get $geo ty X2]
    set m4x [expr {$xs + $P(oa_via_dx)}]
    set ys [list [dict get $geo ty OUT]]
    set tys [list $ysk]
    dict for {r xl} [dict get $geo bot_x] {
        set yb [expr {$r * $hc + $P(oa_bot_y)}]
        set yt [expr {$r * $hc + ($ty0 + $ty1) / 2.0}]
        dict lappend geo shapes \
            [list metal2 [expr {[dict get $col bot] - $h}] [expr {$yb - $h}] [expr {$xl + $h}] [expr {$yb + $h}]] \
            [list metal4 [expr {$m4x - $P(oa_m4_w) / 2.0}] [expr {$yt - $g}] \
                         [expr {[dict get $col cap] + $tx0 + $P(oa_m4_stub)}] [expr {$yt + $g}]]
        lappend ys $yb
        lappend tys $yt
    }
    lassign $P(oa_m3_pad) mw mh
    dict lappend geo shapes \
        [list metal2 [expr {[dict get $col bot] - $h}] [expr {[tcl::mathfunc::min {*}$ys] - $h}] \
                     [expr {[dict get $col bot] + $h}] [expr {[tcl::mathfunc::max {*}$ys] + $h}]] \
        [list metal4 [expr {$m4x - $P(oa_m4_w) / 2.0}] [expr {[tcl::mathfunc::min {*}$tys] - $g}] \
                     [expr {$m4x + $P(oa_m4_w) / 2.0}] [expr {[tcl::mathfunc::max {*}$tys] + $g}]] \
        [list metal2 {*}[oa_square [expr {$xs - $P(oa_via_dx)}] $ysk $P(oa_strap_w) 0]] \
        [list metal3 [expr {$xs - $mw / 2.0}] [expr {$ysk - $mh / 2.0}] [expr {$xs + $mw / 2.0}] [expr {$ysk + $mh / 2.0}]]
    dict lappend geo vias [list via2 [expr {$xs - $P(oa_via_dx)}] $ysk] [list via3 $m4x $ysk]
    return $geo
}

# Returns the square {x0 y0 x1 y1} (um) of side SIDE + 2 MORE centred on X Y.
proc oratrim::tile::oa_square {x y side more} {
    set h [expr {$side / 2.0 + $more}]
    return [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
}

# Returns GEO with the port labels, each {net layer x0 y0 x1 y1}: INP and INN on their
# met2 tracks left of the row, OUT on its met2 track over the channel, IB and VSS on their
# channel verticals and VDD on its vertical left of the rows (met1).
proc oratrim::tile::oa_ports {geo plan} {
    variable P
    set h [expr {$P(oa_track_w) / 2.0}]
    foreach net {INP INN} {
        set y [dict get $geo ty $net]
        dict lappend geo labels [list $net metal2 [expr {-$P(oa_port)}] [expr {$y - $h}] 0.0 [expr {$y + $h}]]
    }
    set y [dict get $geo ty OUT]
    set col [dict get $geo cols]
    dict lappend geo labels [list OUT metal2 [dict get $col VSS] [expr {$y - $h}] \
        [dict get $col [lindex [oa_channel_nets $plan] end]] [expr {$y + $h}]]
    foreach net {IB VDD VSS} {
        dict lappend geo labels [list $net {*}[dict get $geo port_rects $net]]
    }
    return $geo
}

# Returns the whole geometry of op-amp PLAN as a dict: insts ({name leaf x y fx fy}),
# shapes ({layer x0 y0 x1 y1}), vias ({via1|via2|via3 x y}), labels ({net layer x0 y0 x1
# y1}), cols (oa_columns), vy (net -> the y's of its tracks at its channel vertical), ty
# (y of the INN, INP, X2 and OUT tracks by net), port_rects, bot_x, and oa_rows' keys (um).
proc oratrim::tile::oa_geometry {plan} {
    oa_check_table
    set geo [oa_rows $plan]
    dict set geo cols [oa_columns $geo $plan]
    foreach k {shapes vias labels} { dict set geo $k {} }
    dict set geo vy [dict create]
    dict set geo ty [dict create]
    set geo [oa_pair $geo $plan]
    set geo [oa_bias $geo]
    set geo [oa_stage2 $geo $plan]
    set geo [oa_channel $geo $plan]
    set geo [oa_caps $geo $plan]
    set geo [oa_cap_straps $geo]
    return [oa_ports $geo $plan]
}
# ---------------------------------------------------- op-amps (in Magic)

# Returns the box {x0 y0 x1 y1} (um) of port label NAME in leaf CELL.
proc oratrim::tile::label_box {cell name} {
    variable per_um
    load $cell -silent
    select top cell
    set before [box values]
    if {[catch {findlabel $name}] || [box values] eq $before} {
        error "leaf $cell has no label $name"
    }
    return [lmap v [box values] { expr {double($v) / $per_um} }]
}

# Checks the op-amp leaves in LEAF_DIR against the pitch table: each abutment box, each
# port label's box against its pad (or rail), and the dummies' ties against the halves' met1
# (oa_check_ties). Returns nothing; fails on a mismatch.
proc oratrim::tile::check_opamp_leaves {leaf_dir} {
    variable oa_leaf
    oa_check_table
    oa_check_ties $leaf_dir
    dict for {leaf d} $oa_leaf {
        set want [list 0 0 [dict get $d w] [dict get $d h]]
        set got [leaf_box $leaf $leaf_dir]
        foreach g $got w $want {
            if {abs($g - $w) > 0.001} { error "leaf $leaf is $got um, the pitch table says $want" }
        }
        dict for {port r} [dict get $d pads] {
            if {$port in {vss vdd}} { set port [string toupper $port] }
            set got [label_box $leaf $port]
            foreach g $got w $r {
                if {abs($g - $w) > 0.001} {
                    error "$leaf port $port is labelled over {$got} um, the pitch table's pad is {$r}"
                }
            }
        }
    }
}

# Places op-amp leaf instance INST {name leaf x y fx fy} (um); returns nothing.
proc oratrim::tile::oa_place {inst} {
    lassign $inst id leaf x y fx fy
    lassign [oa_size $leaf] w h
    set orient [lindex {0 h v 180} [expr {$fx + 2 * $fy}]]
    set px [iu [expr {$fx ? $x + $w : $x}]]
    set py [iu [expr {$fy ? $y + $h : $y}]]
    box values $px $py $px $py
    if {$orient eq "0"} {
        getcell $leaf child 0 0 parent $px $py
    } else {
        getcell $leaf $orient child 0 0 parent $px $py
    }
    identify $id
}

# Paints the geometry GEO (oa_geometry) into the edit cell: the leaves, the shapes, the
# vias and the port labels; returns nothing.
proc oratrim::tile::oa_paint {geo} {
    variable P
    variable oa_port_order
    foreach inst [dict get $geo insts] { oa_place $inst }
    foreach s [dict get $geo shapes] { rect {*}$s }
    foreach v [dict get $geo vias] {
        lassign $v type x y
        switch -- $type {
            via1 { via $x $y }
            via2 { rect via2 {*}[oa_square $x $y $P(oa_via2) 0] }
            via3 { rect via3 {*}[oa_square $x $y $P(oa_via3) 0] }
        }
    }
    foreach l [dict get $geo labels] {
        lassign $l net layer x0 y0 x1 y1
        box_um $x0 $y0 $x1 $y1
        label $net c $layer
        port make [expr {[lsearch -exact $oa_port_order $net] + 1}]
    }
}

# Tiles op-amp ROLE of CHIP with COUNTS (a counts dict) inside Magic and writes
# build/CHIP/mag/opamp_ROLE.mag and build/CHIP/gds/opamp_ROLE.gds; returns nothing.
proc oratrim::tile::opamp {root chip counts role} {
    set plan [oratrim::netlist::opamp_plan $counts $role]
    set geo [oa_geometry $plan]
    set cell opamp_$role
    set here [pwd]
    cd [file join $root build $chip mag]
    file delete -force $cell.mag
    load $cell -silent
    oa_paint $geo
    select top cell
    save $cell
    cd $here
    relative_use_paths [file join $root build $chip mag $cell.mag] [file join $root leaf]
    gds write [file join $root build $chip gds $cell.gds]
}

# Tiles CHIP's three op-amps (la, a12, a3) inside Magic from the counts file COUNTS,
# after checking their leaves; returns nothing.
proc oratrim::tile::opamps {root chip counts} {
    set n [oratrim::netlist::read_counts $counts $chip]
    snap internal
    addpath [file join $root leaf]
    check_opamp_leaves [file join $root leaf]
    foreach role [dict keys $oratrim::netlist::opamp_roles] {
        opamp $root $chip $n $role
    }
}
