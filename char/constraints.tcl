namespace eval char {
    # KINDS
    # the limit, and the edge of the related pin that closes the latch
    variable constraint_kinds {
        setup_rising {setup rise}
        setup_falling {setup fall}
        hold_rising {hold rise}
        hold_falling {hold fall}
        min_pulse_width {pulse ""}
    }
}

proc char::constraint_kind {timing_type} {
    variable constraint_kinds
    if {![dict exists $constraint_kinds $timing_type]} {error "no procedure characterises arcs of kind $timing_type"}
    return [dict get $constraint_kinds $timing_type]
}

# the outputs that show the latch's two states
proc char::state_pins {setup} {
    set pins {}
    foreach name [dict get $setup latch states] {
        set found [lmap pin [dict get $setup outputs] {
            if {[dict get $setup functions $pin] ne $name} continue
            set pin
        }]
        if {[llength $found] != 1} {error "[dict get $setup cell]: no single output shows the latch's state $name"}
        lappend pins [lindex $found 0]
    }
    return $pins
}

proc char::stored_value {setup state} {
    return [dict get $state [lindex [dict get $setup latch states] 0]]
}

# RACES
# The latch is open and the data pin at its level before the edge. A setup
# race moves the data first, a hold race the clock; the two orders must
# store different values.
proc char::data_race {setup related pin closing edge} {
    set open [expr {$closing eq "rise" ? 0 : 1}]
    set found {}
    foreach state [dict get $setup states] {
        if {[dict get $state $related] == $open && [dict get $state $pin] == ($edge eq "rise" ? 0 : 1)
            && [function_value [dict get $setup latch enable] $state]} {
            lappend found $state
        }
    }
    if {[llength $found] != 1} {error "[llength $found] open states let $pin $edge before $related closes the latch; the characteriser takes one"}
    set start [lindex $found 0]
    set data [moves $setup $pin $edge]
    set clock [moves $setup $related $closing]
    set setup_value [stored_value $setup [flipped $setup [flipped $setup $start $data] $clock]]
    set hold_value [stored_value $setup [flipped $setup [flipped $setup $start $clock] $data]]
    if {$setup_value == $hold_value} {error "the order of $pin $edge and $related $closing makes no difference to the latch"}
    return [dict create start $start setup $setup_value hold $hold_value]
}

# A pulse of the related pin opens the held latch and closes it again; it
# must store the data that differs from the held value.
proc char::pulse_races {setup related} {
    set races {}
    foreach state [dict get $setup states] {
        if {[function_value [dict get $setup latch enable] $state]} continue
        set first [expr {[dict get $state $related] ? "fall" : "rise"}]
        set open [flipped $setup $state [moves $setup $related $first]]
        set after [flipped $setup $open [moves $setup $related [opposite $first]]]
        if {[stored_value $setup $after] != [stored_value $setup $state]} {
            lappend races [dict create start $state first $first value [stored_value $setup $after]]
        }
    }
    if {[llength $races] == 0} {error "no pulse of $related changes what the latch holds"}
    return $races
}

# CRITERION
proc char::stored {rest least share} {
    return [expr {$least >= $share * abs($rest)}]
}

# BISECTION
# brackets holds each point's {fails works}. The judge is called with the
# step and a list of {point gap} trials, and says for each whether the
# cell works. Each step tries the middles, and each point's limit is the
# working end after the last step. A point whose middles all worked or all
# failed has its original ends tried in one more step, "ends": its
# limit may lie near an end, but its bracket may as well hold no limit or
# be the wrong way round.
proc char::bisect {brackets steps judge} {
    set original $brackets
    for {set step 1} {$step <= $steps} {incr step} {
        set trials {}
        dict for {point bracket} $brackets {
            lappend trials [list $point [expr {[tcl::mathop::+ {*}$bracket] / 2.0}]]
        }
        foreach {point bracket} $brackets works [judged $judge $step $trials] {
            dict set brackets $point [halved $bracket $works]
        }
    }

    # ends of unproved points
    set trials {}
    dict for {point bracket} $brackets {
        lassign [dict get $original $point] low high
        if {[lindex $bracket 0] == $low || [lindex $bracket 1] == $high} {
            lappend trials [list $point $low] [list $point $high]
        }
    }
    if {[llength $trials]} {
        foreach {low_trial high_trial} $trials {low_works high_works} [judged $judge ends $trials] {
            lassign $low_trial point low
            set high [lindex $high_trial 1]
            set where "at $point the cell"
            if {$low_works && $high_works} {error "$where works at both ends of its bracket, $low s and $high s"}
            if {!$low_works && !$high_works} {error "$where fails at both ends of its bracket, $low s and $high s"}
            if {$low_works} {error "$where works at $low s and fails at $high s, the wrong way round"}
        }
    }
    return [dict map {point bracket} $brackets {lindex $bracket 1}]
}

proc char::halved {bracket works} {
    lassign $bracket low high
    set middle [expr {($low + $high) / 2.0}]
    return [expr {$works ? [list $low $middle] : [list $middle $high]}]
}

proc char::judged {judge step trials} {
    set verdicts [{*}$judge $step $trials]
    set run [expr {$step eq "ends" ? "the run of the bracket ends" : "step $step of the bisection"}]
    if {[llength $verdicts] != [llength $trials]} {
        error "$run gave [llength $verdicts] verdicts for [llength $trials] trials"
    }
    foreach verdict $verdicts {
        if {$verdict ni {0 1}} {error "$run gave the verdict \"$verdict\""}
    }
    return $verdicts
}

# RACE RUNS
# Each trial of a bisection step is a run of its own, as each point of a
# delay table is, a copy of the cell and its fixture with the lightest
# load on its outputs.
proc char::race_run {setup arc folder step trials} {
    variable criteria
    variable brackets
    variable constraint_slews
    variable constraint_settle
    variable longest_step
    variable run_past
    variable loads
    lassign $arc timing_type related pin
    lassign [constraint_kind $timing_type] kind closing
    lassign [dict get $brackets $kind] low high
    set base [expr {[edge_middle $setup $constraint_slews] + max(0.0, -$low * [unit time])}]
    set end [format %.6e [expr {$base + $high * [unit time] + $constraint_settle}]]
    set after [dict get $criteria $kind after]
    lassign [state_pins $setup] true_pin false_pin
    set name ${kind}_$step
    set title [expr {$step eq "ends" ? "bracket ends" : "step $step"}]

    set verdicts {}
    set k 0
    foreach trial $trials {
        lassign $trial point gap
        if {$kind eq "pulse"} {
            lassign $point value slew
            foreach race [pulse_races $setup $related] {
                if {[dict get $race value] == $value} {set start [dict get $race start]}
            }
            set events [edge_events $setup $related $slew $base]
            set events [edge_events $setup $related $slew [expr {$base + $gap}] $events]
            set close [expr {$base + $gap}]
        } else {
            lassign $point edge data_slew clock_slew
            set race [data_race $setup $related $pin $closing $edge]
            set start [dict get $race start]
            set value [dict get $race $kind]
            if {$kind eq "setup"} {
                set events [edge_events $setup $pin $data_slew $base]
                set events [edge_events $setup $related $clock_slew [expr {$base + $gap}] $events]
                set close [expr {$base + $gap}]
            } else {
                set events [edge_events $setup $related $clock_slew $base]
                set events [edge_events $setup $pin $data_slew [expr {$base + $gap}] $events]
                set close $base
            }
        }
        set lines [concat [input_lines $setup $start $events] [load_lines $setup [lightest $loads]]]
        set copy [concat [copy_lines $setup 0 $lines] [hold_lines $setup 0 $start]]
        lassign [expr {$value ? [list $true_pin $false_pin] : [list $false_pin $true_pin]}] high_pin low_pin
        set control [list "tran 1p [format %.6e [expr {$end + $run_past}]] 0 $longest_step" \
            "let right = v(x0.d_[node $high_pin]) - v(x0.d_[node $low_pin])" \
            "meas tran rest find right at=0" \
            "meas tran least min right from=[format %.6e [expr {$close + $after}]] to=$end"]
        set j 0
        foreach output [dict get $setup outputs] {
            lappend control "meas tran start_$j find v(x0.d_[node $output]) at=0"
            incr j
        }
        set run "$name point $k"
        set deck [deck $setup "$kind of $pin, $title, point $k" [list $copy] $control]
        set text [run_ngspice [file join $folder $name point_$k] $name $deck]
        lappend verdicts [race_verdict $setup $text $run $start [dict get $criteria $kind share]]
        incr k
    }
    return $verdicts
}

# A run must start at the levels of its state; one that doesn't is broken,
# not a failed trial.
proc char::race_verdict {setup text run start share} {
    set outputs [dict get $setup outputs]
    set names {rest least}
    for {set j 0} {$j < [llength $outputs]} {incr j} {
        lappend names start_$j
    }
    set values [values $text $names "the log of $run"]
    set j 0
    foreach output $outputs {
        set level [function_value [dict get $setup functions $output] $start]
        check_level $output [dict get $values start_$j] $level [dict get $setup bounds $output] "at the start of $run"
        incr j
    }
    return [stored [dict get $values rest] [dict get $values least] $share]
}

# TABLES
# A pulse must serve for storing either value.
proc char::widest {limits values slew} {
    set widest [dict get $limits [list [lindex $values 0] $slew]]
    foreach value $values {
        set widest [expr {max($widest, [dict get $limits [list $value $slew]])}]
    }
    return $widest
}

# rows by the constrained pin's slew, columns by the related pin's
proc char::constraint_tables {setup arc folder} {
    variable constraint_slews
    variable brackets
    variable bisection_steps
    lassign $arc timing_type related pin
    set kind [lindex [constraint_kind $timing_type] 0]
    set bracket [lmap end [dict get $brackets $kind] {expr {$end * [unit time]}}]
    set points {}
    if {$kind eq "pulse"} {
        set races [pulse_races $setup $related]
        foreach race $races {
            foreach slew $constraint_slews {
                dict set points [list [dict get $race value] $slew] $bracket
            }
        }
    } else {
        foreach edge {rise fall} {
            foreach data_slew $constraint_slews {
                foreach clock_slew $constraint_slews {
                    dict set points [list $edge $data_slew $clock_slew] $bracket
                }
            }
        }
    }
    if {[catch {bisect $points $bisection_steps [list char::race_run $setup $arc $folder]} limits]} {
        error "$timing_type of $pin against $related: $limits"
    }

    set tables {}
    if {$kind eq "pulse"} {
        set values [lmap race $races {dict get $race value}]
        set row [lmap slew $constraint_slews {expr {[widest $limits $values $slew] / [unit time]}}]
        dict set tables [dict get [lindex $races 0] first]_constraint [list $row]
    } else {
        foreach edge {rise fall} {
            dict set tables ${edge}_constraint [lmap data_slew $constraint_slews {
                lmap clock_slew $constraint_slews {
                    expr {[dict get $limits [list $edge $data_slew $clock_slew]] / [unit time]}
                }
            }]
        }
    }
    return $tables
}
