namespace eval independent {
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# WRDATA FILES
# The decks set wr_singlescale and wr_vecnames: one line of names, then
# the time and each vector on every line.
proc independent::read_waves {path names} {
    variable number
    if {![file isfile $path]} {error "no waves $path"}
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    # header
    set columns [list time {*}$names]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $columns} {
        error "$path: its columns are \"[join $header]\", not \"[join $columns]\""
    }

    # samples
    set waves [dict create]
    foreach column $columns {dict set waves $column {}}
    set previous ""
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "$path: line $line_number has [llength $fields] fields for [llength $columns] columns"
        }
        foreach field $fields column $columns {
            if {![regexp $number $field]} {error "$path: line $line_number: \"$field\" is no number"}
            dict lappend waves $column [expr {double($field)}]
        }
        set time [lindex $fields 0]
        if {$previous ne "" && $time <= $previous} {error "$path: time does not rise at line $line_number"}
        set previous $time
    }
    if {[llength [dict get $waves time]] < 2} {error "$path holds no waves"}
    return $waves
}

# VALUES
proc independent::value_at {waves name time} {
    set times [dict get $waves time]
    set values [dict get $waves $name]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "$name has no value at [nanoseconds $time] ns"
    }
    set at [lsearch -sorted -real -bisect $times $time]
    if {$at == [llength $times] - 1} {return [lindex $values end]}
    lassign [lrange $times $at $at+1] t0 t1
    lassign [lrange $values $at $at+1] v0 v1
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# the value at time, once the wave has moved by no more than limit over
# the window before it
proc independent::settled {waves name time window limit} {
    set last [value_at $waves $name $time]
    set least $last
    set greatest $last
    foreach t [dict get $waves time] value [dict get $waves $name] {
        if {$t < $time - $window || $t > $time} continue
        set least [expr {min($least, $value)}]
        set greatest [expr {max($greatest, $value)}]
    }
    if {$greatest - $least > $limit} {
        error "$name has not settled: it moves by [millivolts [expr {$greatest - $least}]] mV\
            in the [nanoseconds $window] ns before [nanoseconds $time] ns, more than [millivolts $limit] mV"
    }
    return $last
}

# CROSSINGS
# Linear between samples. A sample that sits on the level counts as the
# far side, so a wave that touches the level and turns back crosses once.
proc independent::crossing {waves name level sense from to} {
    set times [dict get $waves time]
    set values [dict get $waves $name]
    set found {rise {} fall {}}
    for {set at 1} {$at < [llength $times]} {incr at} {
        lassign [lrange $times $at-1 $at] t0 t1
        if {$t0 < $from || $t1 > $to} continue
        lassign [lrange $values $at-1 $at] v0 v1
        if {$v0 < $level && $v1 >= $level} {
            set edge rise
        } elseif {$v0 > $level && $v1 <= $level} {
            set edge fall
        } else {
            continue
        }
        dict lappend found $edge [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
    }

    # one edge, of its sense
    set wanted [dict get $found $sense]
    set other [dict get $found [expr {$sense eq "rise" ? "fall" : "rise"}]]
    set where "[format %.4f $level] V between [nanoseconds $from] and [nanoseconds $to] ns"
    if {[llength $wanted] == 0 && [llength $other] == 0} {
        error "$name never crosses $where"
    }
    if {[llength $wanted] == 0} {
        error "$name crosses $where the wrong way: it should $sense"
    }
    if {[llength $wanted] + [llength $other] > 1} {
        error "$name crosses $where [expr {[llength $wanted] + [llength $other]}] times"
    }
    return [lindex $wanted 0]
}

# UNITS
proc independent::nanoseconds {seconds} {
    return [format %.4g [expr {$seconds * 1e9}]]
}

proc independent::millivolts {volts} {
    return [format %.2f [expr {$volts * 1e3}]]
}
