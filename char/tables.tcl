namespace eval char {}

# INPUT EDGES
# An edge is a list of {time share} points, timed from its start. The
# declared waveform is scaled as the sign-off command scales it: its first
# point is the start, and its time axis is stretched so that the time
# between the slew thresholds is the slew. Without one, the edge is a
# straight ramp.
proc char::edge_shape {setup slew} {
    variable slew_lower_share
    variable slew_upper_share
    set table {{0 0} {1 1}}
    if {[dict exists $setup waveform] && [llength [dict get $setup waveform]]} {
        set table [dict get $setup waveform]
    }
    set lower [shape_time $table $slew_lower_share]
    set upper [shape_time $table $slew_upper_share]
    set scale [expr {$slew * [unit time] / ($upper - $lower)}]
    set first [lindex $table 0 0]
    return [lmap point $table {
        list [expr {([lindex $point 0] - $first) * $scale}] [expr {double([lindex $point 1])}]
    }]
}

# time at which a shape first reaches share
proc char::shape_time {shape share} {
    lassign [lindex $shape 0] t0 s0
    foreach point [lrange $shape 1 end] {
        lassign $point t1 s1
        if {$s1 >= $share} {
            return [expr {$t0 + ($t1 - $t0) * ($share - $s0) / double($s1 - $s0)}]
        }
        lassign $point t0 s0
    }
    error "the edge never reaches share $share"
}

proc char::shape_share {shape time} {
    if {$time <= [lindex $shape 0 0]} {return [lindex $shape 0 1]}
    lassign [lindex $shape 0] t0 s0
    foreach point [lrange $shape 1 end] {
        lassign $point t1 s1
        if {$time <= $t1} {
            return [expr {$s0 + ($s1 - $s0) * ($time - $t0) / ($t1 - $t0)}]
        }
        lassign $point t0 s0
    }
    return [lindex $shape end 1]
}

# from the start of an edge to its threshold
proc char::edge_lead {setup slew} {
    variable delay_share
    return [shape_time [edge_shape $setup $slew] $delay_share]
}

# edge time from the longest lead
proc char::edge_middle {setup slews} {
    variable lead
    set longest 0.0
    foreach slew $slews {
        set longest [expr {max($longest, [edge_lead $setup $slew])}]
    }
    return [expr {$lead + $longest}]
}

proc char::lightest {loads} {
    set least [lindex $loads 0]
    foreach load $loads {
        if {$load < $least} {set least $load}
    }
    return $least
}

# Each event {middle slew} turns the pin over, crossing its threshold at
# middle; the edges of a short pulse overlap and add up.
proc char::wave {setup pin level events} {
    lassign [dict get $setup drive $pin] low high
    set edges {}
    set times [list 0.0]
    foreach event $events {
        lassign $event middle slew
        set shape [edge_shape $setup $slew]
        set start [expr {$middle - [edge_lead $setup $slew]}]
        if {$start < 0} {error "an edge of $pin would start [format %.3g [expr {-$start * 1e12}]] ps before the run"}
        lappend edges [list $start $shape]
        foreach point $shape {
            lappend times [expr {$start + [lindex $point 0]}]
        }
    }
    # Times that print alike are one point, since ngspice refuses a PWL
    # whose time does not rise.
    set points {}
    set previous ""
    foreach time [lsort -real -unique $times] {
        set printed [if {$time == 0} {string cat 0} {format %.6e $time}]
        if {$printed eq $previous} continue
        set previous $printed
        set share $level
        set sign [expr {$level ? -1 : 1}]
        foreach edge $edges {
            lassign $edge start shape
            set share [expr {$share + $sign * [shape_share $shape [expr {$time - $start}]]}]
            set sign [expr {-$sign}]
        }
        set share [expr {round($share * 1e9) / 1e9}]
        lappend points $printed [format %.6g [expr {$low + $share * ($high - $low)}]]
    }
    return "pwl([join $points])"
}

proc char::opposite {edge} {
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

proc char::input_threshold {setup pin} {
    variable delay_share
    lassign [dict get $setup drive $pin] low high
    return [expr {$low + $delay_share * ($high - $low)}]
}

# input sources; events holds the edges of each pin that moves
proc char::input_lines {setup state events} {
    set lines {}
    foreach pin [dict get $setup inputs] {
        if {[dict exists $events $pin]} {
            set value [wave $setup $pin [dict get $state $pin] [dict get $events $pin]]
        } else {
            set value [lindex [dict get $setup drive $pin] [dict get $state $pin]]
        }
        lappend lines "vin_[node $pin] [net $setup $pin] 0 $value"
    }
    return $lines
}

# a pin and its partner, turned over together
proc char::edge_events {setup pin slew middle {events {}}} {
    foreach moved [list $pin [partner [dict get $setup pairs] $pin]] {
        if {$moved ne ""} {dict lappend events $moved [list $middle $slew]}
    }
    return $events
}

# A latch that holds is bistable. ngspice finds its operating point by gmin
# stepping, which ignores .nodeset and lands between the two states, so
# the outputs are held by .ic until the transient starts: at the levels
# that the leakage run left, or, in that run, at their bounds.
proc char::hold_lines {setup k state} {
    set latch [dict get $setup latch]
    if {[dict size $latch] == 0 || [function_value [dict get $latch enable] $state]} {return {}}
    set when [when_text $setup $state]
    set lines {}
    foreach pin [dict get $setup outputs] {
        if {[dict exists $setup rest $when $pin]} {
            set volts [dict get $setup rest $when $pin]
        } else {
            set volts [lindex [dict get $setup bounds $pin] [function_value [dict get $setup functions $pin] $state]]
        }
        lappend lines ".ic v(x$k.d_[node $pin])=$volts"
    }
    return $lines
}

# the first state in which no latch holds, for runs that start from the
# operating point alone
proc char::open_state {setup} {
    set latch [dict get $setup latch]
    foreach state [dict get $setup states] {
        if {[dict size $latch] == 0 || [function_value [dict get $latch enable] $state]} {return $state}
    }
    error "[dict get $setup cell] holds in every state"
}

proc char::load_lines {setup load} {
    return [lmap pin [dict get $setup outputs] {
        string cat "cload_[node $pin] [net $setup $pin] 0 " [format %.6e [expr {$load * [unit capacitive_load]}]]
    }]
}

# a pin and its partner
proc char::moves {setup pin edge} {
    set moves [dict create $pin $edge]
    set partner [partner [dict get $setup pairs] $pin]
    if {$partner ne ""} {dict set moves $partner [opposite $edge]}
    return $moves
}

proc char::flipped {setup state moves} {
    dict for {pin edge} $moves {
        dict set state $pin [expr {$edge eq "rise" ? 1 : 0}]
    }
    return [latched $setup $state]
}

proc char::related_edge {kind sense output_edge} {
    switch -- $kind {
        rising_edge {return rise}
        falling_edge {return fall}
    }
    switch -- $sense {
        positive_unate {return $output_edge}
        negative_unate {return [opposite $output_edge]}
    }
    error "a $kind arc that is $sense has no edge of its related pin"
}

# start state of an arc
proc char::arc_start {setup related pin edge output_edge} {
    set moves [moves $setup $related $edge]
    set function [dict get $setup functions $pin]
    set before [expr {$output_edge eq "rise" ? 0 : 1}]
    set found {}
    foreach state [dict get $setup states] {
        if {[dict get $state $related] != ($edge eq "rise" ? 0 : 1)} continue
        if {[function_value $function $state] == $before && [function_value $function [flipped $setup $state $moves]] != $before} {
            lappend found $state
        }
    }
    if {[llength $found] == 0} {error "no $edge of $related makes $pin $output_edge"}
    if {[llength $found] > 1} {error "$pin switches with $related from [llength $found] side states; the characteriser takes one"}
    return [lindex $found 0]
}

# LEVELS
# against the highest 0 and lowest 1
proc char::check_level {pin volts level bounds where} {
    lassign $bounds highest_zero lowest_one
    if {$level == 0 && $volts > $highest_zero} {
        error "$pin is [format %.4f $volts] V $where, above its highest 0 ([format %.4f $highest_zero] V)"
    }
    if {$level == 1 && $volts < $lowest_one} {
        error "$pin is [format %.4f $volts] V $where, below its lowest 1 ([format %.4f $lowest_one] V)"
    }
}

# EDGE MEASURES
# The output's thresholds are shares of its own levels before and after the
# edge, as the sign-off command takes them. The names end in tag, since
# one run may measure more than one output of copy k.
proc char::edge_measures {k tag input input_edge input_level output output_edge end} {
    variable delay_share
    variable slew_lower_share
    variable slew_upper_share
    variable settle_window
    if {$output_edge eq "rise"} {
        set shares [list $delay_share $slew_lower_share $slew_upper_share]
    } else {
        set shares [list [expr {1 - $delay_share}] [expr {1 - $slew_upper_share}] [expr {1 - $slew_lower_share}]]
    }
    lassign $shares middle first second
    set in "v(x$k.$input)"
    set out "v(x$k.$output)"
    set trigger "trig $in val=$input_level $input_edge=1"
    return [list \
        "meas tran start_$tag find $out at=0" \
        "meas tran end_$tag find $out at=[format %.6e $end]" \
        "meas tran before_end_$tag find $out at=[format %.6e [expr {$end - $settle_window}]]" \
        "let middle_$tag = start_$tag + $middle * (end_$tag - start_$tag)" \
        "let first_$tag = start_$tag + $first * (end_$tag - start_$tag)" \
        "let second_$tag = start_$tag + $second * (end_$tag - start_$tag)" \
        "meas tran delay_first_$tag $trigger targ $out val=\$&middle_$tag $output_edge=1" \
        "meas tran delay_last_$tag $trigger targ $out val=\$&middle_$tag $output_edge=last" \
        "meas tran slew_first_$tag trig $out val=\$&first_$tag $output_edge=1 targ $out val=\$&second_$tag $output_edge=1" \
        "meas tran slew_last_$tag trig $out val=\$&first_$tag $output_edge=last targ $out val=\$&second_$tag $output_edge=last"]
}

proc char::edge_names {tag} {
    return [lmap name {start end before_end delay_first delay_last slew_first slew_last} {string cat $name _ $tag}]
}

# checked figures of one copy
proc char::edge_figures {values tag pin output_edge bounds} {
    variable settled_share
    variable crossing_spread
    variable settle_window
    foreach name {start end before_end delay_first delay_last slew_first slew_last} {
        set $name [dict get $values ${name}_$tag]
    }
    set before [expr {$output_edge eq "rise" ? 0 : 1}]
    check_level $pin $start $before $bounds "before its edge"
    check_level $pin $end [expr {1 - $before}] $bounds "after its edge"
    set swing [expr {abs($end - $start)}]
    if {abs($end - $before_end) > $settled_share * $swing} {
        error "$pin has not settled: it moved by [format %.3g [expr {abs($end - $before_end)}]] V over the last [format %.3g [expr {$settle_window * 1e9}]] ns of the run"
    }
    if {abs($delay_last - $delay_first) > $crossing_spread || abs($slew_last - $slew_first) > $crossing_spread} {
        error "$pin crosses its thresholds more than once"
    }
    if {$slew_first <= 0} {error "$pin has a slew of [format %.3g $slew_first] s"}
    return [list $delay_first $slew_first]
}

# DELAY AND SLEW TABLES
# Each point of a table is a run of its own, a copy of the cell and its
# fixture, since in a deck of several copies the PWL breakpoints of each
# force time steps on all: on cml_dlatch_r at tt a delay run of 9 copies
# took 28.0 s against 2.1 s for one alone, and a setup step of 8 copies
# 22.6 s against 1.85 s. Loads sit on every output, and a pin's partner
# in legal moves the other way. Arcs whose related pin makes the same edge
# from the same state share the runs, since their copies are the same;
# each output has its own measures.
proc char::settle_time {setup} {
    variable settle
    variable settle_by_cell
    set cell [dict get $setup cell]
    if {[dict exists $settle_by_cell $cell]} {return [dict get $settle_by_cell $cell]}
    return $settle
}

# related pin, its edge and the start state
proc char::stimulus {setup arc output_edge} {
    lassign $arc kind related pin sense
    set edge [related_edge $kind $sense $output_edge]
    return [list $related $edge [arc_start $setup $related $pin $edge $output_edge]]
}

# the tables of each {arc output_edge}
proc char::delay_tables {setup arcs folder} {
    variable slews
    variable loads
    variable longest_step
    variable run_past
    set middle [edge_middle $setup $slews]
    set end [expr {2 * $middle + [settle_time $setup]}]

    # arcs by stimulus
    set served {}
    foreach arc $arcs {
        foreach output_edge {rise fall} {
            dict lappend served [stimulus $setup $arc $output_edge] [list $arc $output_edge]
        }
    }

    set tables {}
    dict for {stimulus arc_edges} $served {
        lassign $stimulus related edge state
        set level [input_threshold $setup $related]
        set outputs [lmap arc_edge $arc_edges {list [lindex $arc_edge 0 2] [lindex $arc_edge 1]}]
        set name [join [concat $related $edge {*}$outputs] _]
        set title "$related $edge to [join [lmap output $outputs {join $output " "}] { and }]"

        # one run per point, rows by slew, columns by load
        set rows {}
        set k 0
        foreach slew $slews {
            set row {}
            foreach load $loads {
                set lines [concat [input_lines $setup $state [edge_events $setup $related $slew $middle]] [load_lines $setup $load]]
                set copy [concat [copy_lines $setup 0 $lines] [hold_lines $setup 0 $state]]
                set control [list "tran 1p [format %.6e [expr {$end + $run_past}]] 0 $longest_step"]
                set j 0
                foreach output $outputs {
                    lassign $output pin output_edge
                    lappend control {*}[edge_measures 0 $j [net $setup $related] $edge $level [net $setup $pin] $output_edge $end]
                    incr j
                }
                set run "$name point $k"
                set deck [deck $setup "$title, point $k, $slew ns, $load pF" [list $copy] $control]
                lappend row [point_figures $setup [run_ngspice [file join $folder $name point_$k] $name $deck] $run $outputs]
                incr k
            }
            lappend rows $row
        }

        # tables of each output
        set j 0
        foreach arc_edge $arc_edges {
            set delays [lmap row $rows {lmap figures $row {expr {[lindex $figures $j 0] / [unit time]}}}]
            set transitions [lmap row $rows {lmap figures $row {expr {[lindex $figures $j 1] / [unit time]}}}]
            dict set tables $arc_edge [dict create delay $delays slew $transitions]
            incr j
        }
    }
    return $tables
}

# checked {delay slew} of each output of one point's run, {pin output_edge}
proc char::point_figures {setup text run outputs} {
    set names {}
    for {set j 0} {$j < [llength $outputs]} {incr j} {
        lappend names {*}[edge_names $j]
    }
    set values [values $text $names "the log of $run"]
    set figures {}
    set j 0
    foreach output $outputs {
        lassign $output pin output_edge
        lappend figures [edge_figures $values $j $pin $output_edge [dict get $setup bounds $pin]]
        incr j
    }
    return $figures
}

# SIGNAL PIN CAPACITANCE
# Charge over swing, as the sign-off command takes it: the pin and its
# partner switch with the lightest load on the outputs, and the charge is
# what the pin's source delivers beyond its standing current.
proc char::pin_capacitance {charges swing} {
    set most 0.0
    foreach charge $charges {
        if {abs($charge) > $most} {set most [expr {abs($charge)}]}
    }
    return [expr {$most / $swing}]
}

proc char::signal_capacitance {setup folder} {
    variable loads
    variable capacitance_slew
    variable settle
    variable longest_step
    variable run_past
    set inputs [dict get $setup inputs]
    if {[llength $inputs] == 0} {return {}}
    set middle [edge_middle $setup [list $capacitance_slew]]
    set end [expr {2 * $middle + $settle}]

    # both edges of each pin and partner
    set copies {}
    set control [list "tran 1p [format %.6e [expr {$end + $run_past}]] 0 $longest_step"]
    set names {}
    set copies_of {}
    set k 0
    set done {}
    foreach pin $inputs {
        if {$pin in $done} continue
        foreach edge {rise fall} {
            set moves [moves $setup $pin $edge]
            set state ""
            foreach candidate [dict get $setup states] {
                if {[dict get $candidate $pin] == ($edge eq "rise" ? 0 : 1)} {
                    set state $candidate
                    break
                }
            }
            if {$state eq ""} {error "no legal state lets $pin $edge"}
            set lines [concat [input_lines $setup $state [edge_events $setup $pin $capacitance_slew $middle]] \
                [load_lines $setup [lightest $loads]]]
            lappend copies [concat [copy_lines $setup $k $lines] [hold_lines $setup $k $state]]
            foreach moved [dict keys $moves] {
                set current "i(v.x$k.vp_[node $moved])"
                lappend control "meas tran charge_${k}_[node $moved] integ $current from=0 to=[format %.6e $end]" \
                    "meas tran current_${k}_[node $moved] find $current at=[format %.6e $end]"
                lappend names charge_${k}_[node $moved] current_${k}_[node $moved]
                dict lappend copies_of $moved $k
            }
            incr k
        }
        lappend done {*}[dict keys $moves]
    }
    set text [run_ngspice [file join $folder capacitance] capacitance [deck $setup "pin capacitance" $copies $control]]
    set values [values $text $names "the log of capacitance"]

    # charge over swing
    set result {}
    foreach pin $inputs {
        set charges [lmap k [dict get $copies_of $pin] {
            expr {[dict get $values charge_${k}_[node $pin]] - [dict get $values current_${k}_[node $pin]] * $end}
        }]
        lassign [dict get $setup drive $pin] low high
        dict set result $pin [pin_capacitance $charges [expr {$high - $low}]]
    }
    return $result
}

# BIAS PIN CAPACITANCE
# The admittance into the pin at the operating point, from the current
# through its ammeter and the current beside it. The ammeter's AC reaches a
# pin that a source holds, the current one that a current source feeds.
proc char::bias_figure {pin capacitance volts} {
    variable bias_least_volts
    if {$volts < $bias_least_volts} {
        error "$pin hardly moves in AC ([format %.3g $volts] V per volt and ampere); its capacitance can't be read"
    }
    if {$capacitance <= 0} {
        error "$pin shows a capacitance of [format %.3g $capacitance] F at the operating point"
    }
    return $capacitance
}

proc char::bias_capacitance {setup folder} {
    variable bias_frequency
    set pins [dict get $setup bias_pins]
    if {[llength $pins] == 0} {return {}}
    set state [open_state $setup]
    set copies {}
    set control [list "ac lin 1 $bias_frequency $bias_frequency"]
    set names {}
    set k 0
    foreach pin $pins {
        lappend copies [concat [copy_lines $setup $k [input_lines $setup $state {}] $pin] [hold_lines $setup $k $state]]
        set volts "v(x$k.d_[node $pin])"
        lappend control \
            "let capacitance_$k = real(imag((1 + i(v.x$k.vp_[node $pin])) / $volts) / (2 * pi * $bias_frequency))" \
            "let volts_$k = real(mag($volts))" \
            "print capacitance_$k" "print volts_$k"
        lappend names capacitance_$k volts_$k
        incr k
    }
    set text [run_ngspice [file join $folder bias] bias [deck $setup "bias pin capacitance" $copies $control]]
    set values [values $text $names "the log of bias"]

    # checked figures
    set result {}
    set k 0
    foreach pin $pins {
        dict set result $pin [bias_figure $pin [dict get $values capacitance_$k] [dict get $values volts_$k]]
        incr k
    }
    return $result
}

# LEAKAGE
proc char::check_power {cell when watts} {
    if {$watts <= 0} {error "$cell takes [format %.3g $watts] W at [expr {$when eq "" ? "rest" : $when}]"}
    return $watts
}

proc char::check_rest {cell when watts before} {
    variable settled_share
    if {abs($watts - $before) > $settled_share * abs($watts)} {
        error "$cell has not settled at [expr {$when eq "" ? "rest" : $when}]: its power moved from [format %.4g $before] W to [format %.4g $watts] W"
    }
    return $watts
}

# The power that enters the cell through all its ports in each legal
# state; the fixture's own is not the cell's. It is read at the end of a
# transient, since the operating point loses a latch's stored value. The
# outputs must show the levels that their functions give, and these levels
# start the held copies of later runs.
proc char::leakage {setup folder} {
    variable settle
    variable settle_window
    variable run_past
    set end [format %.6e $settle]
    set before [format %.6e [expr {$settle - $settle_window}]]
    set copies {}
    set control [list "tran [format %.6e [expr {$settle_window / 25}]] [format %.6e [expr {$settle + $run_past}]]"]
    set names {}
    set k 0
    foreach state [dict get $setup states] {
        lappend copies [concat [copy_lines $setup $k [input_lines $setup $state {}]] [hold_lines $setup $k $state]]
        set terms [lmap port [dict get $setup ports] {
            string cat "v(x$k.d_[node $port]) * i(v.x$k.vp_[node $port])"
        }]
        lappend control "let watts_$k = [join $terms { + }]" \
            "meas tran power_$k find watts_$k at=$end" "meas tran before_$k find watts_$k at=$before"
        lappend names power_$k before_$k
        set j 0
        foreach pin [dict get $setup outputs] {
            lappend control "meas tran level_${k}_$j find v(x$k.d_[node $pin]) at=$end"
            lappend names level_${k}_$j
            incr j
        }
        incr k
    }
    set text [run_ngspice [file join $folder leakage] leakage [deck $setup "leakage" $copies $control]]
    set values [values $text $names "the log of leakage"]

    # levels, then power
    set power {}
    set rest {}
    set k 0
    foreach state [dict get $setup states] {
        set when [when_text $setup $state]
        set j 0
        foreach pin [dict get $setup outputs] {
            set volts [dict get $values level_${k}_$j]
            check_level $pin $volts [function_value [dict get $setup functions $pin] $state] [dict get $setup bounds $pin] "at $when"
            dict set rest $when $pin $volts
            incr j
        }
        set watts [check_power [dict get $setup cell] $when [dict get $values power_$k]]
        dict set power $when [check_rest [dict get $setup cell] $when $watts [dict get $values before_$k]]
        incr k
    }
    return [dict create power $power rest $rest]
}
