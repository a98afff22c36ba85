namespace eval runs {
    variable end_marker "end of run"
    variable error_pattern {(?i)^\s*(error|fatal)\M|failed!|simulation\(s\) aborted|timestep too small|no such vector|unable to open|no such command|is not a valid|undefined parameter|too (few|many) parameters|unknown subckt|could not find}
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    variable share 0.9                       ;# of the final current
    variable settled 0.005                   ;# last two spans of the run agree within this share
    variable final_windows 5                 ;# averaging windows in the span of the final current
}

# RUN FILES
proc runs::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc runs::check_log {path} {
    variable error_pattern
    variable end_marker
    if {![file isfile $path]} {error "no ngspice log $path"}
    set lines [split [read_text $path] \n]
    foreach line $lines {
        if {[regexp $error_pattern $line]} {error "$path: ngspice reports: [string trim $line]"}
    }
    if {[lsearch -exact [lmap line $lines {string trim $line}] $end_marker] < 0} {
        error "$path: ngspice stopped before the end of its run"
    }
}

# wrdata with wr_singlescale and wr_vecnames: a line of names, then the
# scale (time, or the swept source of a DC run) and every vector on each
# line
proc runs::read_waves {path columns} {
    variable number
    if {![file isfile $path]} {error "no waves $path"}
    set lines [split [string trim [read_text $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$names ne $columns} {
        error "$path: its columns are \"[string trim [lindex $lines 0]]\", not \"$columns\""
    }
    set waves [dict create]
    foreach name $columns {dict set waves $name {}}
    set line_number 1
    set last {}
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "$path: line $line_number has [llength $fields] fields for [llength $columns] columns"
        }
        foreach field $fields {
            if {![regexp $number $field]} {error "$path: line $line_number: \"$field\" is no number"}
        }
        set scale [lindex $fields 0]
        if {$last ne "" && $scale <= $last} {error "$path: [lindex $columns 0] does not rise at line $line_number"}
        set last $scale
        foreach name $columns field $fields {
            dict lappend waves $name [expr {double($field)}]
        }
    }
    if {[llength [dict get $waves [lindex $columns 0]]] < 2} {error "$path holds no waves"}
    return $waves
}

# RUNS
# the deck run in a folder of its own; returns its checked log
proc runs::run_deck {folder deck} {
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder run.sp] w]
    puts -nonewline $handle $deck
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b run.sp >& run.log} message options]
    cd $here
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {error "ngspice did not run: $message"}
    set log [file join $folder run.log]
    check_log $log
    if {$status} {error "ngspice failed: $message; see $log"}
    return $log
}

proc runs::simulate {folder deck columns} {
    run_deck $folder $deck
    return [read_waves [file join $folder waves.data] $columns]
}

# FIGURES
# a figure as the sign-off command reads it
proc runs::figure {name value} {
    puts "$name = $value"
    flush stdout
}

# AVERAGES
# Running integral of a column by trapezoids. Between samples the column is
# taken as linear, so the integral at any time is exact for the samples.
proc runs::integral {waves name} {
    set times [dict get $waves time]
    set values [dict get $waves $name]
    set sum 0.0
    set found [list 0.0]
    for {set at 1} {$at < [llength $times]} {incr at} {
        set sum [expr {$sum + ([lindex $times $at] - [lindex $times $at-1]) * ([lindex $values $at] + [lindex $values $at-1]) / 2}]
        lappend found $sum
    }
    return $found
}

proc runs::sample {times time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error [format "%.4g ns lies outside the run" [expr {$time * 1e9}]]
    }
    set at [lsearch -sorted -real -bisect $times $time]
    return [expr {min($at, [llength $times] - 2)}]
}

proc runs::at {times values time} {
    set at [sample $times $time]
    lassign [lrange $times $at $at+1] t0 t1
    lassign [lrange $values $at $at+1] v0 v1
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

proc runs::mean {waves name sums from to} {
    set times [dict get $waves time]
    set values [dict get $waves $name]
    set ends {}
    foreach time [list $from $to] {
        set at [sample $times $time]
        set t0 [lindex $times $at]
        lappend ends [expr {[lindex $sums $at] + ($time - $t0) * ([lindex $values $at] + [at $times $values $time]) / 2}]
    }
    return [expr {([lindex $ends 1] - [lindex $ends 0]) / ($to - $from)}]
}

# The mean over a window centred on each point of a grid of window / 20,
# from the first centre to the end of the run: a list of times and means.
proc runs::centred {waves name window from} {
    set sums [integral $waves $name]
    set end [expr {[lindex [dict get $waves time] end] - $window / 2}]
    set step [expr {$window / 20}]
    set times {}
    set means {}
    for {set count 0} {1} {incr count} {
        set centre [expr {$from + $count * $step}]
        if {$centre > $end} break
        lappend times $centre
        lappend means [mean $waves $name $sums [expr {$centre - $window / 2}] [expr {$centre + $window / 2}]]
    }
    return [list $times $means]
}

# TAIL CURRENT
# The final current is the mean over the last windows of the run, and the
# run must have settled: the last span and the one before agree within
# the settled share. The wake-up time runs from STBY falling to the moment
# after which the centred mean stays at or above the share of the final
# current.
proc runs::final {waves name window fall} {
    variable final_windows
    variable settled
    set sums [integral $waves $name]
    set end [lindex [dict get $waves time] end]
    set span [expr {$final_windows * $window}]
    if {$end - 2 * $span < $fall} {
        error [format "the run ends %.4g ns after STBY falls, within the two spans of %.4g ns that judge the final %s current" \
            [expr {($end - $fall) * 1e9}] [expr {$span * 1e9}] $name]
    }
    set last [mean $waves $name $sums [expr {$end - $span}] $end]
    set before [mean $waves $name $sums [expr {$end - 2 * $span}] [expr {$end - $span}]]
    if {abs($last - $before) > $settled * abs($last)} {
        error [format "the %s current is still moving at the end of the run: %.4g uA, then %.4g uA" \
            $name [expr {$before * 1e6}] [expr {$last * 1e6}]]
    }
    return $last
}

proc runs::tail_time {waves name window fall} {
    variable share
    set final [final $waves $name $window $fall]
    set level [expr {$share * $final}]
    lassign [centred $waves $name $window [expr {$fall - $window / 2}]] times means
    if {[lindex $means 0] >= $level} {
        error [format "the %s tail carries %.4g uA when STBY falls and %.4g uA at the end of the run, so it does not wake" \
            $name [expr {[lindex $means 0] * 1e6}] [expr {$final * 1e6}]]
    }
    set below 0
    for {set at 0} {$at < [llength $means]} {incr at} {
        if {[lindex $means $at] < $level} {set below $at}
    }
    if {$below == [llength $means] - 1} {error "the $name tail never reaches [expr {$share * 100}]% of its final current"}
    lassign [lrange $times $below $below+1] t0 t1
    lassign [lrange $means $below $below+1] m0 m1
    return [expr {$t0 + ($t1 - $t0) * ($level - $m0) / ($m1 - $m0) - $fall}]
}

# The share of a column lost after STBY falls: its mean over the windows
# just before the fall against the least centred mean after it.
proc runs::fall_share {waves name window fall} {
    variable final_windows
    set sums [integral $waves $name]
    set before [mean $waves $name $sums [expr {$fall - $final_windows * $window}] $fall]
    if {$before <= 0} {error [format "the %s current before STBY falls is %.4g uA" $name [expr {$before * 1e6}]]}
    lassign [centred $waves $name $window $fall] times means
    set least [tcl::mathfunc::min {*}$means]
    return [dict create share [expr {1 - $least / $before}] before $before least $least]
}
