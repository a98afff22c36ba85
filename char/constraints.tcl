namespace eval char {
    # committed Liberty files by path, and what each search started from
    variable committed {}
    variable seed_notes {}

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
# brackets holds each point's {fails works}; steps cut it into 2^steps
# cells, and a point's limit is the working end of the cell where the
# cell of the library starts to work. The judge is called with a round and
# a list of {point gap} trials, and says for each whether the cell works.
# A point without a seed tries the middle of what is left in each round,
# so it takes steps rounds. A point with a seed, the limit of an earlier
# run, tries the seed and then its neighbours at strides of 1, 2, 4 and so
# on until it holds a working and a failing trial, and then their middles:
# two trials when the limit has not moved. Where the verdicts rise once
# along the bracket, both give the same limit. A point whose search never
# tried one of its ends has both original ends tried in one more round,
# "ends": its limit may lie near an end, but its bracket may as well hold
# no limit or be the wrong way round.
proc char::bisect {brackets steps judge {seeds {}}} {
    set cells [expr {2 ** $steps}]
    set searches {}
    dict for {point bracket} $brackets {
        set search [dict create fails 0 works $cells stride 1 seed ""]
        if {[dict exists $seeds $point]} {
            dict set search seed [seed_index $bracket $cells [dict get $seeds $point]]
        }
        dict set searches $point $search
    }
    set round 0
    while 1 {
        set trials {}
        set probes {}
        dict for {point search} $searches {
            set index [next_index $search $cells]
            if {$index eq ""} continue
            lappend trials [list $point [grid_value [dict get $brackets $point] $cells $index]]
            lappend probes $point $index
        }
        if {![llength $trials]} break
        incr round
        foreach {point index} $probes verdict [judged $judge $round $trials] {
            dict with searches $point {
                if {$seed ne "" && $index != $seed && ($fails == 0 || $works == $cells)} {
                    set stride [expr {2 * $stride}]
                }
                if {$verdict} {set works $index} else {set fails $index}
            }
        }
    }

    # ends of unproved points
    set trials {}
    dict for {point search} $searches {
        if {[dict get $search fails] == 0 || [dict get $search works] == $cells} {
            lassign [dict get $brackets $point] low high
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
    return [dict map {point search} $searches {
        grid_value [dict get $brackets $point] $cells [dict get $search works]
    }]
}

# the bracket's end when index is 0 or cells, else the middle that a
# bisection's halvings reach at that index, to the last bit
proc char::grid_value {bracket cells index} {
    lassign $bracket low high
    if {$index == 0} {return $low}
    if {$index == $cells} {return $high}
    set low_index 0
    set high_index $cells
    while 1 {
        set middle_index [expr {($low_index + $high_index) / 2}]
        set middle [expr {($low + $high) / 2.0}]
        if {$index == $middle_index} {return $middle}
        if {$index < $middle_index} {
            lassign [list $low $middle $low_index $middle_index] low high low_index high_index
        } else {
            lassign [list $middle $high $middle_index $high_index] low high low_index high_index
        }
    }
}

# the cell a seed's limit ends, kept off the bracket's ends, which only
# the run of the ends tries
proc char::seed_index {bracket cells seed} {
    lassign $bracket low high
    if {![string is double -strict $seed]} {error "the seed \"$seed\" is no number"}
    set index [expr {round(($seed - $low) / ($high - $low) * $cells)}]
    return [expr {min($cells - 1, max(1, $index))}]
}

# A search with a seed tries the seed first, then walks away from the end
# it has tried until it has tried both sides; any other search halves what
# is left. It ends when the working and the failing index are neighbours.
proc char::next_index {search cells} {
    dict with search {}
    if {$works - $fails <= 1} {return ""}
    if {$seed ne ""} {
        if {$fails == 0 && $works == $cells} {return $seed}
        if {$fails == 0} {return [expr {max(1, $works - $stride)}]}
        if {$works == $cells} {return [expr {min($cells - 1, $fails + $stride)}]}
    }
    return [expr {($fails + $works) / 2}]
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

# SEEDS
# The committed Liberty of the corner holds each point's limit from the
# run that wrote it; that limit starts the point's search. It sets how
# many runs the search takes, not the limit it finds, so the
# characterisation does not depend on the file. A corner without the
# file, a cell or arc not in it, or a table of other slews gives no seeds,
# and the points are bisected; a file that is there but unreadable fails.
# A pulse table holds the widest limit of the values, which seeds each.
proc char::constraint_seeds {setup arc points} {
    variable constraint_slews
    variable seed_notes
    lassign $arc timing_type related pin
    set kind [lindex [constraint_kind $timing_type] 0]
    set cell [dict get $setup cell]
    set found {}
    set missing {}
    foreach path [dict get $setup corner lib] {
        if {![file isfile $path]} {
            lappend missing $path
            continue
        }
        foreach group [liberty_children [committed_liberty $path] cell] {
            if {[lindex [dict get $group arguments] 0] ne $cell} continue
            foreach pin_group [liberty_children $group pin] {
                if {[lindex [dict get $pin_group arguments] 0] ne $pin} continue
                foreach timing [liberty_children $pin_group timing] {
                    if {[liberty_attribute $timing timing_type] eq $timing_type
                        && [liberty_attribute $timing related_pin] eq $related} {
                        lappend found $path $timing
                    }
                }
            }
        }
    }
    set what "$timing_type of $pin against $related"
    if {[llength $found] != 2} {
        set count [expr {[llength $found] / 2}]
        set where [expr {[llength $missing] ? "the committed Liberty, with [join $missing {, }] missing" : "the committed Liberty"}]
        lappend seed_notes "$what: [expr {$count ? "$count timing groups" : "no timing group"}] in $where, so bisected"
        return {}
    }
    lassign $found path timing
    set tables {}
    foreach table [dict get $timing groups] {
        dict set tables [dict get $table kind] [liberty_table $table]
    }
    set seeds {}
    dict for {point bracket} $points {
        if {$kind eq "pulse"} {
            lassign $point value slew
            set names [lsearch -all -inline -glob [dict keys $tables] *_constraint]
            if {[llength $names] != 1} {error "$path: $what has [llength $names] tables"}
            set table [dict get $tables [lindex $names 0]]
            set row 0
            set column [lsearch -exact -real [dict get $table index_1] $slew]
            set slews "[join [dict get $table index_1] {, }] ns"
        } else {
            lassign $point edge data_slew clock_slew
            if {![dict exists $tables ${edge}_constraint]} {error "$path: $what has no ${edge}_constraint table"}
            set table [dict get $tables ${edge}_constraint]
            set row [lsearch -exact -real [dict get $table index_1] $data_slew]
            set column [lsearch -exact -real [dict get $table index_2] $clock_slew]
            set slews "[join [dict get $table index_1] {, }] by [join [dict get $table index_2] {, }] ns"
        }
        if {$row < 0 || $column < 0} {
            lappend seed_notes "$what: the committed Liberty's table is of slews $slews, not [join $constraint_slews {, }] ns, so bisected"
            return {}
        }
        dict set seeds $point [expr {[lindex [dict get $table rows] $row $column] * [unit time]}]
    }
    lappend seed_notes "$what: seeded from $path"
    return $seeds
}

proc char::committed_liberty {path} {
    variable committed
    if {![dict exists $committed $path]} {
        dict set committed $path [read_liberty $path]
    }
    return [dict get $committed $path]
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
    set seeds [constraint_seeds $setup $arc $points]
    if {[catch {bisect $points $bisection_steps [list char::race_run $setup $arc $folder] $seeds} limits]} {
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
