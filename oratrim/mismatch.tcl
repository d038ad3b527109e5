# Oratrim MOS mismatch stage: the kit MOSFETs' pair mismatch coefficients A (mV um).
# `bin/oratrim mismatch` (driven by `make char`) writes the run copy build/mismatch/mos_mismatch.sp
# of the deck template char/mos_mismatch.sp, runs it in ngspice there (diode-connected pairs at
# 0.5 uA each, tt, 25 C, one operating point per fixed seed) and writes the committed table
# char/mos_mismatch.csv: sigma of delta V_GS per device and size, and A = sigma sqrt(W L).
# oratrim::mismatch::table reads such a table back; coeff_mVum fits one device's A over its
# sizes; sigma_mV predicts a pair's sigma from it. Units: um, mV, mV um; each proc says which.

namespace eval oratrim::mismatch {}
namespace eval oratrim::cli {}

# Returns the devices of the table: kit names without the sky130_fd_pr__ prefix.
proc oratrim::mismatch::devices {} {
    return {nfet_01v8 pfet_01v8 pfet_01v8_lvt}
}

# Returns the pair sizes of the table as {W L} in um; 20 um is the longest L of the kit's bins.
proc oratrim::mismatch::sizes_um {} {
    return {{2 1} {10 10} {20 20} {4 20}}
}

# Returns the fixed seeds of the table's run, one sample of every pair per seed (no unit).
proc oratrim::mismatch::seeds {} {
    set out {}
    for {set s 1} {$s <= 200} {incr s} { lappend out $s }
    return $out
}

# Returns the column names of a table, in their order.
proc oratrim::mismatch::columns {} {
    return {device w_um l_um samples sigma_dvgs_mV a_mV_um}
}

# Returns the path of the committed table under root.
proc oratrim::mismatch::table_file {root} {
    return [file join $root char mos_mismatch.csv]
}

# Returns the name of a pair in the deck: DEVICE_wW_lL (W, L in um).
proc oratrim::mismatch::pair_name {device w_um l_um} {
    return [format %s_w%s_l%s $device $w_um $l_um]
}

# Returns the pairs {device w_um l_um name} of every device at each size in sizes (um).
proc oratrim::mismatch::pairs {sizes} {
    set out {}
    foreach device [devices] {
        foreach size $sizes {
            lassign $size w l
            lappend out [list $device $w $l [pair_name $device $w $l]]
        }
    }
    return $out
}

# --- making a table: the run copy of the deck, the ngspice run, the samples, the file --------

# Returns nothing; an error names the template unless it holds the stated bias, temperature,
# mismatch switch and both devices of every pair (device, W, L) on lines of their own.
proc oratrim::mismatch::check_template {template path pairs} {
    foreach {pattern what} {
        {^\.param ibias = 0\.5u$}       ".param ibias = 0.5u (0.5 uA a device)"
        {^\.temp 25$}                   ".temp 25"
        {^\.param mc_mm_switch = 1$}    ".param mc_mm_switch = 1 (the kit's mismatch on)"
        {^set num_threads=1$}           "set num_threads=1 (one thread)"
    } {
        if {![regexp -line $pattern $template]} { error "$path: no line $what" }
    }
    foreach pair $pairs {
        lassign $pair device w l name
        foreach side {a b} {
            set line "^x${name}_$side gd_${name}_$side gd_${name}_$side (0 0|vdd vdd) sky130_fd_pr__$device w=$w l=$l\$"
            if {![regexp -line $line $template]} {
                error "$path: no device line x${name}_$side (sky130_fd_pr__$device, W $w um, L $l um)"
            }
        }
    }
}

# Returns the text of the run copy: the template with $PDK_ROOT, @SEEDS@ and the pair lists filled.
proc oratrim::mismatch::deck_text {template pdk_root seeds pairs} {
    set nfets {}
    set pfets {}
    foreach pair $pairs {
        if {[string match nfet_* [lindex $pair 0]]} { lappend nfets [lindex $pair 3] } else { lappend pfets [lindex $pair 3] }
    }
    set text [string map [list {$PDK_ROOT} $pdk_root @SEEDS@ $seeds \
        @NFET_PAIRS@ $nfets @PFET_PAIRS@ $pfets] $template]
    if {[regexp {@[A-Z0-9_]+@|\$PDK_ROOT} $text left]} { error "the deck template leaves $left unfilled" }
    return $text
}

# Returns the dict name -> value of every `name = value` line of an ngspice log (value as printed).
proc oratrim::mismatch::echo_values {text} {
    set out [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} $text] {
        dict set out $name $value
    }
    return $out
}

# Returns the log text of `ngspice -n -b DECK` run in dir; a crash or an error line is an error.
proc oratrim::mismatch::simulate {ngspice dir deck} {
    set log [file join $dir [file rootname $deck].log]
    set was [pwd]
    cd $dir
    set failed [catch {exec $ngspice -n -b $deck >& $log} msg]
    cd $was
    if {$failed} { error "ngspice failed on [file join $dir $deck] ($msg); see $log" }
    set fh [open $log]
    set text [read $fh]
    close $fh
    if {[regexp -nocase -line {^.*\merror\M.*$} $text line]} { error "ngspice: \"$line\" in $log" }
    return $text
}

# Returns the sample standard deviation (n - 1) of values, in their unit; fewer than 2 is an error.
proc oratrim::mismatch::sigma {values} {
    set n [llength $values]
    if {$n < 2} { error "a sigma needs 2 or more samples, not $n" }
    set mean [expr {[tcl::mathop::+ 0.0 {*}$values] / $n}]
    set ss 0.0
    foreach v $values { set ss [expr {$ss + ($v - $mean) ** 2}] }
    return [expr {sqrt($ss / ($n - 1))}]
}

# Returns the dict pair name -> delta V_GS samples in mV (seed order) read from the deck's log;
# a missing, garbled or repeated line, counts not reported, a pair whose samples are all alike
# (the kit's mismatch off) or a sigma that disagrees with the deck's own is an error naming it.
proc oratrim::mismatch::samples_of_log {text log seeds pairs} {
    set values [echo_values $text]
    foreach {name want} [list seeds [llength $seeds] pairs [llength $pairs]] {
        if {![dict exists $values $name] || [dict get $values $name] != $want} {
            error "$log: ngspice did not report \"$name = $want\": its output can't be read"
        }
    }
    set out [dict create]
    foreach pair $pairs {
        set p [lindex $pair 3]
        set got {}
        foreach s $seeds {
            set key dvgs_${p}_seed${s}_mV
            if {![dict exists $values $key] || ![oratrim::spec::is_number [dict get $values $key]]} {
                error "$log: no number on the line $key"
            }
            lappend got [expr {double([dict get $values $key])}]
        }
        set deck_sigma [expr {[dict exists $values sigma_dvgs_${p}_mV] ? [dict get $values sigma_dvgs_${p}_mV] : "none"}]
        check_pair_samples $log $p $got $deck_sigma
        dict set out $p $got
    }
    return $out
}

# Returns nothing; an error names the pair when its samples (mV) lie within 1 uV of each other
# (the kit's mismatch off) or their sigma is more than 1e-4 of itself from the deck's sigma_mV.
proc oratrim::mismatch::check_pair_samples {log pair samples deck_sigma_mV} {
    set lo [tcl::mathfunc::min {*}$samples]
    set hi [tcl::mathfunc::max {*}$samples]
    if {$hi - $lo < 1e-3} {
        error "$log: pair $pair: delta V_GS is $lo to $hi mV over the seeds:\
            the kit's mismatch is not on (.param mc_mm_switch = 1)"
    }
    set s [sigma $samples]
    if {![oratrim::spec::is_number $deck_sigma_mV] || abs($deck_sigma_mV - $s) > 1e-4 * $s} {
        error "$log: pair $pair: the deck's sigma_dvgs_${pair}_mV = $deck_sigma_mV is not the\
            samples' sigma [format %.6g $s] mV"
    }
}

# Returns the table rows {device w_um l_um samples sigma_dvgs_mV a_mV_um} of pairs from samples (mV).
proc oratrim::mismatch::rows_of {pairs samples} {
    set rows {}
    foreach pair $pairs {
        lassign $pair device w l p
        set got [dict get $samples $p]
        set s [sigma $got]
        lappend rows [list $device $w $l [llength $got] $s [expr {$s * sqrt($w * $l)}]]
    }
    return $rows
}

# Returns one table line of a row: device, W and L (um), samples, sigma (mV, 5 decimals), A (mV um, 4).
proc oratrim::mismatch::row_line {row} {
    lassign $row device w l n s a
    return [format "%s,%g,%g,%d,%.5f,%.4f" $device $w $l $n $s $a]
}

# Returns seeds as text: "FIRST to LAST" when they run on in steps of 1, else the list.
proc oratrim::mismatch::seeds_text {seeds} {
    set run 1
    for {set k 1} {$k < [llength $seeds]} {incr k} {
        if {[lindex $seeds $k] != [lindex $seeds [expr {$k - 1}]] + 1} { set run 0 }
    }
    return [expr {$run ? "[lindex $seeds 0] to [lindex $seeds end]" : [join $seeds " "]}]
}

# Returns the comment lines of a table made with seeds in ngspice version.
proc oratrim::mismatch::comments {version seeds} {
    return [list \
        "Generated file, do not edit: written by `bin/oratrim mismatch` (oratrim::mismatch, `make char`)\
            with char/mos_mismatch.sp in ngspice-$version, one thread." \
        "models: \$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt, with .param mc_mm_switch = 1\
            (the kit's per-instance V_th mismatch), 25 C" \
        "pairs: two diode-connected devices at 0.5 uA each from ideal sources; NMOS source and bulk at 0 V,\
            PMOS source and bulk at VDD 1.8 V" \
        "seeds: [seeds_text $seeds] (setseed SEED, mc_source, op); one sample of each pair per seed:\
            [llength $seeds] samples a row" \
        "columns: device (kit name without sky130_fd_pr__); w_um, l_um; samples; sigma_dvgs_mV = sample standard\
            deviation (n - 1) of delta V_GS = |V_GS,a| - |V_GS,b| (mV); a_mV_um = sigma_dvgs_mV x sqrt(w_um l_um)" \
        "coefficient A of a device (oratrim::mismatch::coeff_mVum): A^2 = sum over its rows of samples x a_mV_um^2,\
            over the sum of samples"]
}

# Returns the text of a table: comment lines, the header, one line per row.
proc oratrim::mismatch::table_text {rows comments} {
    set lines [lmap c $comments { string cat "# " $c }]
    lappend lines [join [columns] ,]
    foreach row $rows { lappend lines [row_line $row] }
    return "[join $lines \n]\n"
}

# Returns the default options of a run: the template, the run folder, the seeds, the sizes (um)
# and the ngspice command.
proc oratrim::mismatch::default_options {root} {
    return [dict create template [file join $root char mos_mismatch.sp] dir [file join $root build mismatch] \
        seeds [seeds] sizes [sizes_um] ngspice ngspice]
}

# Returns {rows version} of a run of the deck with options (default_options merged with opts):
# the run copy and its log in the run folder. Any failure is an error.
proc oratrim::mismatch::measure {root {opts {}}} {
    set o [dict merge [default_options $root] $opts]
    set ngspice [oratrim::spec::require_tool ngspice [dict get $o ngspice] "the mismatch characterisation"]
    set pdk [oratrim::spec::kit_root "the mismatch deck needs the kit's model library"]
    set seeds [dict get $o seeds]
    if {[llength $seeds] < 2 || [llength [lsort -unique $seeds]] != [llength $seeds]} {
        error "seeds {$seeds}: a run needs 2 or more distinct seeds"
    }
    set pairs [pairs [dict get $o sizes]]
    set path [dict get $o template]
    if {![file isfile $path]} { error "$path: no such deck template" }
    set fh [open $path]
    set template [read $fh]
    close $fh
    check_template $template $path $pairs
    set version [oratrim::gmid::ngspice_version $ngspice]
    set dir [dict get $o dir]
    file mkdir $dir
    foreach f {mos_mismatch.sp mos_mismatch.log} { file delete -force [file join $dir $f] }
    set fh [open [file join $dir mos_mismatch.sp] w]
    puts -nonewline $fh [deck_text $template $pdk $seeds $pairs]
    close $fh
    set text [simulate $ngspice $dir mos_mismatch.sp]
    set samples [samples_of_log $text [file join $dir mos_mismatch.log] $seeds $pairs]
    return [list [rows_of $pairs $samples] $version]
}

# Returns the path of the table after running the deck and writing it through the checked
# writer (it must read back); on any failure it writes no table.
proc oratrim::mismatch::run {root {opts {}}} {
    set seeds [dict get [dict merge [default_options $root] $opts] seeds]
    lassign [measure $root $opts] rows version
    set out [expr {[dict exists $opts out] ? [dict get $opts out] : [table_file $root]}]
    set text [table_text $rows [comments $version $seeds]]
    return [oratrim::spec::write_checked $out $text oratrim::mismatch::table .mos_mismatch_tmp]
}

# Returns nothing; writes char/mos_mismatch.csv and prints each device's A, or fails writing nothing.
proc oratrim::cli::mismatch {root args} {
    if {[llength $args] != 0} { error "usage: oratrim mismatch (writes char/mos_mismatch.csv; `make char`)" }
    set path [oratrim::mismatch::run $root]
    set table [oratrim::mismatch::table $path]
    puts "wrote char/[file tail $path]: [llength [dict get $table rows]] rows"
    foreach device [dict keys [dict get $table by_device]] {
        puts [format "a_%s_mV_um = %.3f" $device [oratrim::mismatch::coeff_mVum $table $device]]
    }
}

# --- reading a table and its coefficient ------------------------------------------------------

# Returns the header fields if they are the table's columns in order; otherwise an error naming
# the line and the first missing column.
proc oratrim::mismatch::check_header {path n fields} {
    foreach c [columns] {
        if {$c ni $fields} { error "$path line $n: the header lacks column $c (want [join [columns] ,])" }
    }
    if {$fields ne [columns]} { error "$path line $n: header \"[join $fields ,]\" is not \"[join [columns] ,]\"" }
    return $fields
}

# Returns one data line as {device w_um l_um samples sigma_dvgs_mV a_mV_um}; a short or long line,
# a bad device name, a value that is not a number above 0, a non-integer sample count under 2, or
# an A that is not sigma x sqrt(W L) is an error naming the line.
proc oratrim::mismatch::parse_row {path n fields} {
    if {[llength $fields] != [llength [columns]]} {
        error "$path line $n: [llength $fields] fields, not [llength [columns]] ([join [columns] ,])"
    }
    set device [lindex $fields 0]
    if {![regexp {^[a-z][a-z0-9_]*$} $device]} { error "$path line $n: device \"$device\" is not a kit device name" }
    foreach f [lrange $fields 1 end] c [lrange [columns] 1 end] {
        if {![oratrim::spec::is_number $f]} { error "$path line $n: $c \"$f\" is not a number" }
        if {!($f > 0)} { error "$path line $n: $c = $f is not above 0" }
    }
    lassign $fields - w l samples s a
    if {![string is integer -strict $samples] || $samples < 2} {
        error "$path line $n: samples = $samples is not a whole number of 2 or more"
    }
    set want [expr {$s * sqrt($w * $l)}]
    if {abs($a - $want) > 5e-5 + 5e-6 * sqrt($w * $l)} {
        error [format "%s line %d: a_mV_um %s is not sigma_dvgs_mV x sqrt(w_um l_um) = %.4f" $path $n $a $want]
    }
    return [list $device [expr {double($w)}] [expr {double($l)}] [expr {int($samples)}] [expr {double($s)}] [expr {double($a)}]]
}

# Returns the table in a file as a dict: file; rows (each as parse_row gives it); by_device, device ->
# its rows. A missing file, no header, a garbled line, a size given twice or a device with fewer
# than three sizes is an error naming the file and the line.
proc oratrim::mismatch::table {path} {
    if {![file isfile $path]} { error "$path: no such mismatch table (`bin/oratrim mismatch` writes it)" }
    if {[catch {open $path r} fh]} { error "$path: cannot read: $fh" }
    set lines [split [read $fh] \n]
    close $fh
    set header {}
    set rows {}
    set by [dict create]
    set first [dict create]
    set n 0
    foreach line $lines {
        incr n
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set fields [lmap f [split $line ,] { string trim $f }]
        if {$header eq ""} { set header [check_header $path $n $fields]; continue }
        set row [parse_row $path $n $fields]
        lassign $row device w l
        foreach r [expr {[dict exists $by $device] ? [dict get $by $device] : {}}] {
            if {[lindex $r 1] == $w && [lindex $r 2] == $l} {
                error "$path line $n: $device at W $w um, L $l um is given twice"
            }
        }
        if {![dict exists $first $device]} { dict set first $device $n }
        dict lappend by $device $row
        lappend rows $row
    }
    if {$header eq ""} { error "$path: no header line ([join [columns] ,])" }
    if {$rows eq ""} { error "$path: no data rows" }
    dict for {device dev_rows} $by {
        if {[llength $dev_rows] < 3} {
            error "$path line [dict get $first $device]: device $device has [llength $dev_rows] sizes, not 3 or more"
        }
    }
    return [dict create file $path rows $rows by_device $by]
}

# Returns DEVICE's mismatch coefficient A in mV um from the table: the fit of sigma^2 = A^2/(W L)
# over its sizes in relative terms, A^2 = sum of samples x a_mV_um^2 / sum of samples. A device
# that is not in the table is an error naming the ones that are.
proc oratrim::mismatch::coeff_mVum {table device} {
    set by [dict get $table by_device]
    if {![dict exists $by $device]} {
        error "[dict get $table file]: no device \"$device\" (it has [join [dict keys $by] {, }])"
    }
    set num 0.0
    set den 0
    foreach row [dict get $by $device] {
        lassign $row - - - samples - a
        set num [expr {$num + $samples * $a * $a}]
        incr den $samples
    }
    return [expr {sqrt($num / $den)}]
}

# Returns the predicted sigma in mV of delta V_GS of a DEVICE pair at W, L in um: A / sqrt(W L).
proc oratrim::mismatch::sigma_mV {table device w_um l_um} {
    if {!([oratrim::spec::is_number $w_um] && $w_um > 0 && [oratrim::spec::is_number $l_um] && $l_um > 0)} {
        error "W = $w_um um, L = $l_um um: both must be numbers above 0"
    }
    return [expr {[coeff_mVum $table $device] / sqrt($w_um * $l_um)}]
}
