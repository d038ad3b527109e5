# Drawing helpers of the a3 leaves (leaf/opamp_a3_half.tcl, leaf/opamp_a3_bias.tcl)
# that leaf/draw.tcl lacks: gate fingers across several diffusion columns, a
# series stack folded into columns (serpentine) whose gates share fingers, a
# contacted tap column, and met1 on a contact row within x limits. Magic Tcl,
# sourced after leaf/draw.tcl; every coordinate in um. P is the caller's pitch
# table as a dict (keys sd_end, bare, bare_end, diff_gap, pc_in, poly_head,
# gate_ext, gate_pad, cut_in).

namespace eval a3draw {}

# Returns the met1 rectangle {x0 y0 x1 y1} (um) it paints over the cut strip
# STRIP of a contact row, from X0 to X1 and m1_end_um past the strip in y,
# with an mcon strip over the cut kept m1_end_um inside X0..X1.
proc a3draw::m1_row {strip x0 x1} {
    set e $leafdraw::m1_end_um
    lassign $strip sx0 sy0 sx1 sy1
    leafdraw::rect viali [expr {max($sx0, $x0 + $e)}] $sy0 [expr {min($sx1, $x1 - $e)}] $sy1
    set r [list $x0 [expr {$sy0 - $e}] $x1 [expr {$sy1 + $e}]]
    leafdraw::rect metal1 {*}$r
    return $r
}

# Paints a contacted tap column: TAP diffusion and li over x0 y0 x1 y1 (um),
# one TAPC cut column centred in x from C0 to C1; returns nothing.
proc a3draw::tap_col {tap tapc x0 y0 x1 y1 c0 c1} {
    leafdraw::rect $tap $x0 $y0 $x1 $y1
    leafdraw::rect locali $x0 $y0 $x1 $y1
    set h [expr {$leafdraw::cut_um / 2.0}]
    set xc [expr {($x0 + $x1) / 2.0}]
    leafdraw::rect $tapc [expr {$xc - $h}] $c0 [expr {$xc + $h}] $c1
}

# Paints one gate finger over y0..y1 (um) across the diffusion columns from
# XL to XR, with its poly contact column at PC_X on SIDE (left or right);
# returns its met1 pad {x0 y0 x1 y1} (um).
proc a3draw::finger {p side pc_x xl xr y0 y1} {
    if {$side eq "left"} {
        set px0 [expr {$pc_x - [dict get $p poly_head]}]
        set px1 [expr {$xr + [dict get $p gate_ext]}]
    } else {
        set px0 [expr {$xl - [dict get $p gate_ext]}]
        set px1 [expr {$pc_x + $leafdraw::cut_um + [dict get $p poly_head]}]
    }
    set col [leafdraw::gate_poly $px0 $px1 $y0 $y1 $pc_x [dict get $p pc_in]]
    return [leafdraw::gate_pad_side $col [dict get $p gate_pad] $side]
}

# Paints a met1 bar over the pads PADS (each {x0 y0 x1 y1}, one above the
# other in one contact column) from the lowest to the highest; returns it.
proc a3draw::bar {pads} {
    set ys [lsort -real [concat {*}[lmap q $pads { list [lindex $q 1] [lindex $q 3] }]]]
    set q [lindex $pads 0]
    set out [list [lindex $q 0] [lindex $ys 0] [lindex $q 2] [lindex $ys end]]
    leafdraw::rect metal1 {*}$out
    return $out
}

# Returns the x spans {{x0 x1} ...} (um) of N columns W wide from X0, diff_gap
# apart.
proc a3draw::col_xs {p x0 w n} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set a [expr {$x0 + $i * ($w + [dict get $p diff_gap])}]
        lappend out [list $a [expr {$a + $w}]]
    }
    return $out
}

# Draws NSTK series stacks of n+ gates W wide, each folded into three columns
# c1 c2 c3 from X0 rightwards and from Y0 up, all gates one net: c1 holds VSS,
# the source gate (L_S), then the rows A and B (L_M each); c2 rows B and A; c3
# rows A and B and the drain gate (L_D) under the drain row D. Series order:
# VSS - gS - gA(c1) - gB(c1) - gB(c2) - gA(c2) - gA(c3) - gB(c3) - gD - D. The
# fingers of gS, A, B and gD run across all the columns, contacted at PC_X on
# SIDE. li joins c1-c2 at the top and c2-c3 at the bottom, and each c1's VSS
# row down to y 0. Returns a dict: cols (x spans), d (each stack's drain cut
# strip), pads (the finger pads, bottom up), top (y of the drain rows' top).
proc a3draw::serpentine {p side pc_x x0 y0 w nstk l_s l_m l_d} {
    set se [dict get $p sd_end]
    set be [dict get $p bare_end]
    set b [dict get $p bare]
    set cols [col_xs $p $x0 $w [expr {3 * $nstk}]]
    set c1 [list [list row VSS $se] [list gate gS $l_s] [list bare n7 $be] [list gate gA $l_m] \
        [list bare n6 $b] [list gate gB $l_m] [list row n5 $se]]
    set c2 [list [list row n3 $se] [list gate gA $l_m] [list bare n4 $b] [list gate gB $l_m] [list row n5 $se]]
    set c3 [list [list row n3 $se] [list gate gA $l_m] [list bare n2 $b] [list gate gB $l_m] \
        [list bare n1 $be] [list gate gD $l_d] [list row D $se]]
    set y23 [expr {$y0 + $l_s + $be}]
    set out [dict create cols $cols d {}]
    for {set s 0} {$s < $nstk} {incr s} {
        set k {}
        foreach items [list $c1 $c2 $c3] yb [list $y0 $y23 $y23] i {0 1 2} {
            lassign [lindex $cols [expr {3 * $s + $i}]] d0 d1
            lappend k [leafdraw::column ndiffusion ndcontact $d0 $d1 $yb $items [dict get $p cut_in]]
        }
        lassign $k k1 k2 k3
        lassign [lindex $cols [expr {3 * $s}]] a0 a1
        lassign [lindex $cols [expr {3 * $s + 1}]] b0 b1
        lassign [lindex $cols [expr {3 * $s + 2}]] e0 e1
        leafdraw::twocol_li_across [list $a0 $a1] [list $b0 $b1] [dict get $k1 n5] [dict get $k2 n5]
        leafdraw::twocol_li_across [list $b0 $b1] [list $e0 $e1] [dict get $k2 n3] [dict get $k3 n3]
        leafdraw::rect locali $a0 0 $a1 [lindex [dict get $k1 VSS] 3]
        dict lappend out d [dict get $k3 D]
        dict set out top [dict get $k3 top]
    }
    set xl [lindex $cols 0 0]
    set xr [lindex $cols end 1]
    set pads {}
    foreach {kk g} [list $k1 gS $k1 gA $k1 gB $k3 gD] {
        lappend pads [finger $p $side $pc_x $xl $xr {*}[dict get $kk $g]]
    }
    dict set out pads $pads
    return $out
}

# Draws a series stack of NCOL x NROW n+ gates W wide and L long, folded into
# NCOL columns from X0 rightwards and from Y0 up, all gates one net, fingers
# across all columns contacted at PC_X on SIDE: each column a bottom row b,
# NROW gates, a top row t; li joins the bottoms of columns 1-2, 3-4, ... and
# the tops of 2-3, 4-5, ...; the stack's ends are column 1's top and the last
# column's top (NCOL even). Returns a dict: cols (x spans), k (each column's
# leafdraw::column dict), pads (the finger pads, bottom up), top.
proc a3draw::meander {p side pc_x x0 y0 w ncol nrow l} {
    set se [dict get $p sd_end]
    set items [list [list row b $se]]
    for {set r 1} {$r <= $nrow} {incr r} {
        lappend items [list gate g$r $l]
        if {$r < $nrow} { lappend items [list bare m$r [dict get $p bare]] }
    }
    lappend items [list row t $se]
    set cols [col_xs $p $x0 $w $ncol]
    set k [lmap c $cols { leafdraw::column ndiffusion ndcontact {*}$c $y0 $items [dict get $p cut_in] }]
    for {set i 0} {$i < $ncol - 1} {incr i} {
        set row [expr {$i % 2 ? "t" : "b"}]
        leafdraw::twocol_li_across [lindex $cols $i] [lindex $cols [expr {$i + 1}]] \
            [dict get [lindex $k $i] $row] [dict get [lindex $k [expr {$i + 1}]] $row]
    }
    set pads {}
    for {set r 1} {$r <= $nrow} {incr r} {
        lappend pads [finger $p $side $pc_x [lindex $cols 0 0] [lindex $cols end 1] {*}[dict get [lindex $k 0] g$r]]
    }
    return [dict create cols $cols k $k pads $pads top [dict get [lindex $k 0] top]]
}

# Prints each port's met1 pad of the saved MAG (labels, units of 0.005 um) and
# its via1 x (the pad's centre), prefixed by CELL; returns nothing.
proc a3draw::report_pads {cell mag} {
    set fh [open $mag]
    foreach line [split [read $fh] \n] {
        if {[lindex $line 0] ne "rlabel"} { continue }
        lassign [lmap v [lrange $line 2 5] { expr {$v / 200.0} }] x0 y0 x1 y1
        puts [format "%s: pad %-3s x %.3f to %.3f, y %.3f to %.3f, via1 x %.4g" \
            $cell [lindex $line end] $x0 $x1 $y0 $y1 [expr {($x0 + $x1) / 2.0}]]
    }
    close $fh
}
