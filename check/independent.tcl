namespace eval independent {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
foreach part {settings config spice liberty} {
    source [file join $independent::root char $part.tcl]
}
source [file join $independent::root report figures.tcl]
foreach part {waves liberty bench} {
    source [file join $independent::root check $part.tcl]
}

# ROWS
# A row is {cell figure own reference source verdict note}: seconds or
# volts, and a verdict of pass or FAIL.
proc independent::row {cell figure own reference source verdict {note ""}} {
    return [dict create cell $cell figure $figure own $own reference $reference source $source verdict $verdict note $note]
}

proc independent::liberty_path {corner} {
    if {![dict exists $corner lib] || [llength [dict get $corner lib]] != 1} {
        error "corner [dict get $corner name] names no single Liberty file"
    }
    return [lindex [dict get $corner lib] 0]
}

# One cell: its own run, its delay against the Liberty and its swing
# against its bench's log. An error fails the rows that it touches.
proc independent::check_cell {config config_path cell out} {
    variable benches
    variable corner_name
    variable delay_share
    variable delay_floor
    variable swing_share
    variable driver
    set bench [dict get $benches $cell]
    set corner [char::corner $config $corner_name]
    set related [lindex [dict get $bench related] 0]
    set output [lindex [dict get $bench output] 0]
    set delay_figure "delay $related to $output, rise"
    set swing_figure "swing of $output"

    # own run
    try {
        set settings [char::cell_settings $config $cell]
        set table [timing_table [read_liberty [liberty_path $corner]] $cell $output $related \
            [dict get $bench timing] [dict get $bench table]]
        set loads [dict get $table loads]
        set load [lindex $loads [expr {[llength $loads] / 2}]]
        lassign [deck $config $cell $load waves.data] text vectors
        set folder [file join $out $cell $corner_name]
        run $folder $cell $text
        set waves [read_waves [file join $folder waves.data] $vectors]
        set figures [measure $waves {*}$vectors [char::levels $settings $corner $related {}] \
            [char::levels $settings $corner $output {}] $bench]
    } on error message {
        set note "not measured: $message"
        return [list [row $cell $delay_figure "" "" "" FAIL $note] [row $cell $swing_figure "" "" "" FAIL $note]]
    }
    set point "$related rose with a 20-80% slew of [format %.1f [expr {[dict get $figures slew] * 1e12}]] ps\
        from a $driver, [format %.4g [expr {$load * 1e15}]] fF on [join [dict get $bench output] { and }]; run in $folder"

    # delay
    set own [dict get $figures delay]
    try {
        set reference [interpolate $table [dict get $figures slew] $load]
        set verdict [expr {[agrees $own $reference $delay_share $delay_floor] ? "pass" : "FAIL"}]
        set rows [list [row $cell $delay_figure $own $reference Liberty $verdict $point]]
    } on error message {
        set rows [list [row $cell $delay_figure $own "" Liberty FAIL "$message; $point"]]
    }

    # swing
    set own [dict get $figures swing]
    try {
        set reference [bench_swing [bench_log $config [bench_of $config_path $cell]]]
        set verdict [expr {[agrees $own $reference $swing_share 0] ? "pass" : "FAIL"}]
        lappend rows [row $cell $swing_figure $own $reference bench $verdict]
    } on error message {
        lappend rows [row $cell $swing_figure $own "" bench FAIL $message]
    }
    return $rows
}

# TABLE
# delays in ps, swings in mV
proc independent::scaled {figure value} {
    if {[string match delay* $figure]} {return [list [expr {$value * 1e12}] ps 2]}
    return [list [expr {$value * 1e3}] mV 1]
}

proc independent::quantity {figure value} {
    if {$value eq ""} {return "-"}
    lassign [scaled $figure $value] number unit digits
    return [format "%.${digits}f $unit" $number]
}

# Rounded first, so that a difference of nothing shows no sign.
proc independent::difference {figure own reference} {
    if {$own eq "" || $reference eq ""} {return "-"}
    lassign [scaled $figure [expr {$own - $reference}]] number unit digits
    set number [expr {round($number * 10 ** $digits) / double(10 ** $digits)}]
    set percent [expr {round(1000.0 * ($own - $reference) / $reference) / 10.0}]
    return [format "%+.${digits}f $unit (%+.1f%%)" [expr {$number + 0.0}] [expr {$percent + 0.0}]]
}

proc independent::table {rows} {
    set format "%-13s %-22s %-11s %-21s %-19s %s"
    set lines [list [format $format cell figure own reference difference verdict]]
    set notes {}
    foreach row $rows {
        dict with row {
            set stated [quantity $figure $reference]
            if {$reference ne ""} {append stated " ($source)"}
            lappend lines [format $format $cell $figure [quantity $figure $own] $stated [difference $figure $own $reference] $verdict]
            if {$note ne ""} {lappend notes "$cell, $figure: $note"}
        }
    }
    return [join [concat $lines {""} $notes] \n]
}

# Misses listed in the pending list beside the configuration (rows
# independent:CELL:delay or independent:CELL:swing) stay in the table
# without failing the run; a listed row that passes fails, so the list
# cannot go stale.
proc independent::listed {path} {
    if {![file exists $path]} {error "$path: no such pending list"}
    set keys {}
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        if {[regexp {^(independent:\S+)\s+\S} $line -> key]} {lappend keys $key}
    }
    close $handle
    return $keys
}

proc independent::apply_listed {rows keys} {
    set checked {}
    foreach row $rows {
        set key "independent:[dict get $row cell]:[lindex [dict get $row figure] 0]"
        set verdict [dict get $row verdict]
        if {$key in $keys} {
            set verdict [expr {$verdict eq "pass" ? "FAIL, listed in pending but met" : "miss, listed in pending"}]
        }
        lappend checked [dict replace $row verdict $verdict]
    }
    return $checked
}

proc independent::all_pass {rows} {
    foreach row $rows {
        if {[dict get $row verdict] ni {pass "miss, listed in pending"}} {return 0}
    }
    return [expr {[llength $rows] > 0}]
}

# MAIN
proc independent::main {arguments} {
    variable benches
    if {[llength $arguments] > 2} {
        puts stderr "usage: tclsh check/independent.tcl \[CONFIG \[FOLDER\]\]"
        exit 2
    }
    lassign [concat $arguments [lrange {signoff/abba_latch.toml build/independent} [llength $arguments] end]] config_path out
    set started [clock milliseconds]
    set config [char::read_config $config_path]
    set rows {}
    foreach cell [dict keys $benches] {
        lappend rows {*}[check_cell $config $config_path $cell $out]
    }
    set rows [apply_listed $rows [listed [file join [file dirname $config_path] pending]]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set text "[table $rows]\n[llength $rows] comparisons in [format %.1f $seconds] s\n"
    puts -nonewline $text
    file mkdir $out
    set channel [open [file join $out summary.txt] w]
    puts -nonewline $channel $text
    close $channel
    return [all_pass $rows]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set arguments [lmap argument $argv {file normalize $argument}]
    cd $independent::root
    if {[catch {independent::main $arguments} passed]} {
        puts stderr "independent: $passed"
        exit 1
    }
    exit [expr {$passed ? 0 : 1}]
}
