# Oratrim spec stage: loads a chip's spec dict (chips/CHIP.tcl) in a safe
# child interpreter and checks every key against its allowed range.
# A spec dict holds only what a chip's user states; everything else is
# derived by oratrim::equations.

namespace eval oratrim::spec {}
namespace eval oratrim::cli {}

# Returns the required keys of a spec dict, each with its allowed range as text.
proc oratrim::spec::keys {} {
    return {
        chip            "a name of lower-case letters, digits and _, starting with a letter"
        m_r             "a number, 0 < m_r < 1"
        default_gain    "3 or 5, and in gain_set"
        gain_set        "a list of distinct gains from {1 3 5}"
        mb_set          "a list of distinct m_b values from {1 2 3 4}"
        vtop_ratio      "a number, 0 < vtop_ratio, with >= 0.2 V branch-mirror headroom at vdd_V min"
        vdd_V           "a list {min nom max} in V, 0 < min <= nom <= max"
        temp_C          "a list {min max} in C, -273.15 < min < max"
        fuse_intact_ohm "a number in ohm, > 0"
        fuse_blown_ohm  "a number in ohm, > fuse_intact_ohm"
    }
}

# V_EB,max = 0.80 V at -40 C and the low-branch current (0.15 uA) is a stated
# bound, given in the plan of this build step and not measured by this tool;
# it is to be replaced by the PNP characterisation table of a later build step.
#
# Returns the largest PNP emitter-base voltage V_EB,max in V used by the headroom check.
proc oratrim::spec::veb_max_V {} {
    return 0.80
}

# Returns the least branch-mirror headroom in V that a spec may leave at vdd_V min.
proc oratrim::spec::headroom_min_V {} {
    return 0.2
}

# Returns the largest dict file that the loader reads, in bytes.
proc oratrim::spec::max_file_bytes {} {
    return 65536
}

# Returns 1 if v is a finite number, 0 otherwise (no unit).
proc oratrim::spec::is_number {v} {
    if {![string is double -strict $v] || [catch {expr {double($v)}} d]} {
        return 0
    }
    return [expr {$d > -Inf && $d < Inf}]
}

# Returns a safe child interpreter whose only commands are dict create, list and a plain-arithmetic expr.
proc oratrim::spec::sandbox {} {
    set child [interp create -safe]
    set globals [$child eval {info commands}]
    set names {}
    foreach ns [lrange [namespaces $child ::] 1 end] {
        lappend names {*}[$child eval [list info commands ${ns}::*]]
    }
    # info's own subcommands go last: the existence test below needs them.
    set info [lsearch -all -inline -glob $names ::tcl::info::*]
    foreach name [lsearch -all -inline -not -glob $names ::tcl::info::*] {
        if {[llength [$child eval [list info commands $name]]]} {
            $child eval [list rename $name {}]
        }
    }
    foreach name $info {
        $child eval [list rename $name {}]
    }
    foreach name $globals {
        if {$name ni {rename}} { $child hide $name }
    }
    $child hide rename
    $child alias dict oratrim::spec::child_dict
    $child alias list oratrim::spec::child_list
    $child alias expr oratrim::spec::child_expr
    interp limit $child command -value 10000
    return $child
}

# Returns every namespace under ns in the child interpreter, ns included.
proc oratrim::spec::namespaces {child ns} {
    set out [list $ns]
    foreach kid [$child eval [list namespace children $ns]] {
        lappend out {*}[namespaces $child $kid]
    }
    return $out
}

# Returns a dict for `dict create k v ...` in a dict file; any other use or a repeated key is an error.
proc oratrim::spec::child_dict {args} {
    set words [lassign $args sub]
    if {$sub ne "create"} {
        error "a dict file may use only \"dict create\", not \"dict $sub\""
    }
    if {[llength $words] % 2} {
        error "dict create has an odd number of words ([llength $words])"
    }
    set d [dict create]
    foreach {k v} $words {
        if {[dict exists $d $k]} { error "key $k is given twice" }
        dict set d $k $v
    }
    return $d
}

# Returns the list of its arguments, for `list ...` in a dict file.
proc oratrim::spec::child_list {args} {
    return $args
}

# Returns the value of plain arithmetic (digits, . e E + - * / parentheses) for `expr` in a dict file.
proc oratrim::spec::child_expr {args} {
    set e [join $args " "]
    if {![regexp {^[-+*/(). 0-9eE]+$} $e] || [string match {*\*\**} $e]} {
        error "expr in a dict file takes only numbers and + - * / ( ), got \"$e\""
    }
    return [expr $e]
}

# Returns the dict that a dict file's last command gives; a missing or garbled file is an error naming it.
proc oratrim::spec::read_dict_file {path} {
    if {![file exists $path]} { error "$path: no such dict file" }
    if {![file isfile $path]} { error "$path: not a regular file" }
    if {[file size $path] > [max_file_bytes]} {
        error "$path: [file size $path] bytes, over the [max_file_bytes]-byte limit of a dict file"
    }
    if {[catch {open $path r} fh]} { error "$path: cannot read: $fh" }
    set script [read $fh]
    close $fh
    set child [sandbox]
    set failed [catch {$child eval $script} value]
    interp delete $child
    if {$failed} {
        error "$path: Tcl error in dict file: $value (a dict file may use only dict create, list and plain arithmetic in expr)"
    }
    if {![string is list $value]} {
        error "$path: the last command's value is not a list, so not a dict"
    }
    if {[llength $value] % 2} {
        error "$path: the last command's value has an odd number of elements ([llength $value]), so not a dict: key [lindex $value end] has no value"
    }
    if {[llength $value] != 2 * [dict size $value]} {
        error "$path: the last command's value repeats a key, so not a dict"
    }
    return $value
}

# Returns PATH after writing TEXT to it through a temp file in its folder and a rename. The
# temp file is first passed to the command prefix CHECK (it must return normally, e.g. a
# reader that reads it back); on any error nothing is written and the temp file goes. The temp
# file is named PREFIX (default .NAME_tmp, NAME the file's root name) and a random tail.
proc oratrim::spec::write_checked {path text check {prefix ""}} {
    set dir [file dirname $path]
    file mkdir $dir
    if {$prefix eq ""} { set prefix .[file rootname [file tail $path]]_tmp }
    set fh [file tempfile tmp [file join $dir $prefix]]
    if {[catch {
        puts -nonewline $fh $text
        close $fh
        {*}$check $tmp
        file attributes $tmp -permissions 0644
        file rename -force $tmp $path
    } msg opts]} {
        catch {close $fh}
        file delete -force $tmp
        return -options $opts $msg
    }
    return $path
}

# Returns the checked spec dict read from a spec file.
proc oratrim::spec::load {path} {
    set spec [read_dict_file $path]
    if {[catch {check $spec} msg]} {
        error "$path: $msg"
    }
    return $spec
}

# Returns spec unchanged if it is valid; otherwise raises an error naming the key and its range.
proc oratrim::spec::check {spec} {
    if {![string is list $spec] || [llength $spec] % 2} {
        error "spec is not a dict (a list of key value pairs)"
    }
    set allowed [keys]
    foreach key [dict keys $spec] {
        if {![dict exists $allowed $key]} {
            error "unknown key $key: allowed keys are [dict keys $allowed]"
        }
    }
    dict for {key range} $allowed {
        if {![dict exists $spec $key]} {
            error "missing key $key: $range"
        }
    }
    check_chip $spec
    check_m_r $spec
    check_sets $spec
    check_supply $spec
    check_headroom $spec
    check_temp_fuse $spec
    return $spec
}

# Returns nothing; raises an error naming key when value is not a finite number.
proc oratrim::spec::require_number {key value} {
    if {![is_number $value]} {
        error "$key = \"$value\": not a number; allowed: [dict get [keys] $key]"
    }
}

# Returns nothing; raises an error unless chip is a plain lower-case name.
proc oratrim::spec::check_chip {spec} {
    set chip [dict get $spec chip]
    if {![regexp {^[a-z][a-z0-9_]*$} $chip]} {
        error "chip = \"$chip\": allowed: [dict get [keys] chip]"
    }
}

# Returns nothing; raises an error unless 0 < m_r < 1.
proc oratrim::spec::check_m_r {spec} {
    set m_r [dict get $spec m_r]
    require_number m_r $m_r
    if {!($m_r > 0 && $m_r < 1)} {
        error "m_r = $m_r: outside the allowed range 0 < m_r < 1"
    }
}

# Returns nothing; raises an error unless gain_set, mb_set and default_gain are allowed values.
proc oratrim::spec::check_sets {spec} {
    foreach {key allowed} {gain_set {1 3 5} mb_set {1 2 3 4}} {
        set values [dict get $spec $key]
        if {![string is list $values] || [llength $values] == 0} {
            error "$key = \"$values\": allowed: [dict get [keys] $key]"
        }
        foreach v $values {
            if {$v ni $allowed} {
                error "$key holds $v: allowed values are {$allowed}"
            }
        }
        if {[llength [lsort -unique $values]] != [llength $values]} {
            error "$key = {$values} repeats a value: allowed: [dict get [keys] $key]"
        }
    }
    set gain [dict get $spec default_gain]
    # The 2-bit trim code decodes 00 to the default gain and 10 to the other of 3 and 5.
    if {$gain ni {3 5}} {
        error "default_gain = $gain: allowed values are 3 and 5 (the trim code's 10 selects the other one)"
    }
    if {$gain ni [dict get $spec gain_set]} {
        error "default_gain = $gain: allowed values are gain_set {[dict get $spec gain_set]}"
    }
}

# Returns nothing; raises an error unless vdd_V is {min nom max} with 0 < min <= nom <= max.
proc oratrim::spec::check_supply {spec} {
    set vdd [dict get $spec vdd_V]
    if {![string is list $vdd] || [llength $vdd] != 3} {
        error "vdd_V = \"$vdd\": allowed: [dict get [keys] vdd_V]"
    }
    foreach v $vdd { require_number vdd_V $v }
    lassign $vdd lo nom hi
    if {!($lo > 0 && $lo <= $nom && $nom <= $hi)} {
        error "vdd_V = {$vdd}: allowed: [dict get [keys] vdd_V]"
    }
}

# Returns the branch-mirror headroom in V at vdd_V min: VDD_min - (vtop_ratio * VDD_min + V_EB,max).
proc oratrim::spec::headroom_V {spec} {
    set vdd_min [lindex [dict get $spec vdd_V] 0]
    return [expr {$vdd_min - ([dict get $spec vtop_ratio] * $vdd_min + [veb_max_V])}]
}

# Returns nothing; raises an error unless vtop_ratio > 0 leaves >= 0.2 V of headroom at vdd_V min.
proc oratrim::spec::check_headroom {spec} {
    set ratio [dict get $spec vtop_ratio]
    require_number vtop_ratio $ratio
    set vdd_min [lindex [dict get $spec vdd_V] 0]
    set bound [expr {($vdd_min - [veb_max_V] - [headroom_min_V]) / $vdd_min}]
    if {$ratio <= 0} {
        error "vtop_ratio = $ratio: allowed range 0 < vtop_ratio <= [format %.6g $bound]"
    }
    set room [headroom_V $spec]
    if {$room < [headroom_min_V]} {
        error [format "vtop_ratio = %s: branch-mirror headroom at vdd_V min %s V is %.4g V, under %s V\
            (VDD_min - (vtop_ratio * VDD_min + V_EB,max %s V)); allowed range 0 < vtop_ratio <= %.6g" \
            $ratio $vdd_min $room [headroom_min_V] [veb_max_V] $bound]
    }
}

# Returns nothing; raises an error unless temp_C is {min max} with min < max and the fuse values are ordered.
proc oratrim::spec::check_temp_fuse {spec} {
    set temp [dict get $spec temp_C]
    if {![string is list $temp] || [llength $temp] != 2} {
        error "temp_C = \"$temp\": allowed: [dict get [keys] temp_C]"
    }
    foreach t $temp { require_number temp_C $t }
    lassign $temp lo hi
    if {!($lo > -273.15 && $lo < $hi)} {
        error "temp_C = {$temp}: allowed: [dict get [keys] temp_C]"
    }
    set intact [dict get $spec fuse_intact_ohm]
    set blown [dict get $spec fuse_blown_ohm]
    require_number fuse_intact_ohm $intact
    require_number fuse_blown_ohm $blown
    if {!($intact > 0)} {
        error "fuse_intact_ohm = $intact: allowed: [dict get [keys] fuse_intact_ohm]"
    }
    if {!($blown > $intact)} {
        error "fuse_blown_ohm = $blown: allowed: [dict get [keys] fuse_blown_ohm] ($intact)"
    }
}

# Returns nothing; prints OK when a spec file loads, checks and sizes, and raises its error otherwise.
proc oratrim::cli::check-spec {root args} {
    if {[llength $args] != 1} {
        error "usage: oratrim check-spec FILE"
    }
    oratrim::equations::sizes [oratrim::spec::load [lindex $args 0]]
    puts OK
}

# Returns the executable of tool CMD (shown as NAME); a tool that is not found is an error
# saying that WHAT can't run without it.
proc oratrim::spec::require_tool {name cmd what} {
    set found [auto_execok $cmd]
    if {$found eq ""} { error "$name not found (\"$cmd\"): $what can't run without it" }
    return [lindex $found 0]
}

# Returns the kit root from $PDK_ROOT; unset (WHY says what needs it), or without the combined
# model library, is an error.
proc oratrim::spec::kit_root {why} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set: $why"
    }
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $lib]} { error "$lib: no such model library (PDK_ROOT = $::env(PDK_ROOT))" }
    return $::env(PDK_ROOT)
}
