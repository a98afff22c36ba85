namespace eval independent {
    # BENCHES
    # A cml_buf_x1 drives the related pair from its own input; that input
    # and each pair of sources follow a schedule of times and logic levels.
    # The measured edge starts at edge, the output's low level is read at
    # track, in tracking, and its high one at end. Both edges rise. The
    # latch starts in tracking, since the operating point of a holding
    # latch settles at its balance; D turns against Q while it holds. The
    # PMOS-load latch's low level settles more slowly, so it holds for
    # longer before the edge.
    variable benches {
        cml_buf_x1 {
            related {A A_b} output {Y Y_b} timing combinational table cell_rise
            drive {0 0 0.5e-9 1} sources {}
            edge 0.5e-9 track 0.5e-9 end 2.0e-9
        }
        cml_dlatch_r {
            related {CLK CLK_b} output {Q Q_b} timing rising_edge table cell_rise
            drive {0 1 0.5e-9 0 1.8e-9 1} sources {{D D_b} {0 0 1.0e-9 1}}
            edge 1.8e-9 track 0.5e-9 end 3.0e-9
        }
        cml_dlatch_r_sleep {
            related {CLK CLK_b} output {Q Q_b} timing rising_edge table cell_rise
            drive {0 1 0.5e-9 0 1.8e-9 1} sources {{D D_b} {0 0 1.0e-9 1}}
            edge 1.8e-9 track 0.5e-9 end 3.0e-9
        }
        cml_dlatch_p {
            related {CLK CLK_b} output {Q Q_b} timing rising_edge table cell_rise
            drive {0 1 0.5e-9 0 2.8e-9 1} sources {{D D_b} {0 0 1.0e-9 1}}
            edge 2.8e-9 track 0.5e-9 end 4.5e-9
        }
    }
    variable driver cml_buf_x1
    variable driver_pins {A A_b Y Y_b}
    variable corner_name tt
    variable netlists build/extracted

    # STIMULUS AND RUN
    variable ramp 30e-12
    variable longest_step 1e-12

    # LEVELS
    # An output has settled when it moves by no more than this share of its
    # swing over the window.
    variable settle_window 0.3e-9
    variable settled_share 0.01

    # AGREEMENT
    variable delay_share 0.05
    variable delay_floor 2e-12
    variable swing_share 0.05
    variable swing_figure swing_mv
}

# CONFIGURATION
proc independent::bench_of {config_path cell} {
    set found {}
    foreach document [char::toml_documents $config_path] {
        if {![dict exists $document bench]} continue
        foreach entry [dict get $document bench] {
            if {[dict exists $entry cell] && [dict get $entry cell] eq $cell} {lappend found [dict get $entry name]}
        }
    }
    if {[llength $found] != 1} {error "$config_path has [llength $found] benches of $cell; the check reads one"}
    return [lindex $found 0]
}

proc independent::subcircuit_ports {path cell} {
    return [char::subcircuit_ports $path $cell]
}

# DECKS
# Each port's net is its name unless nets gives another.
proc independent::instance {config name cell nets} {
    variable netlists
    set ports [dict get [char::cell_settings $config $cell] ports]
    set path [file join $netlists $cell.spice]
    set found [subcircuit_ports $path $cell]
    if {[string tolower $found] ne [string tolower $ports]} {
        error "$path: .subckt $cell has ports $found, the configuration $ports"
    }
    set words [lmap port $ports {
        expr {[dict exists $nets $port] ? [dict get $nets $port] : [string tolower $port]}
    }]
    return "$name [join $words] $cell"
}

proc independent::pwl {schedule low high} {
    variable ramp
    set points {}
    foreach {time level} $schedule {
        set volts [expr {$level ? $high : $low}]
        if {$time == 0} {
            lappend points 0 $volts
        } else {
            lappend points [format %.6e $time] [lindex $points end] [format %.6e [expr {$time + $ramp}]] $volts
        }
    }
    return "pwl([join $points])"
}

proc independent::pair_sources {pair schedule levels} {
    lassign $pair pin partner
    lassign $levels low high
    return [list \
        "v_[string tolower $pin] [string tolower $pin] 0 [pwl $schedule $low $high]" \
        "v_[string tolower $partner] [string tolower $partner] 0 [pwl $schedule $high $low]"]
}

proc independent::fixture_lines {config corner settings} {
    set lines [list "v_vdd vdd 0 [dict get $corner vdd]" "v_vss vss 0 0"]
    dict for {port value} [dict get $settings bias] {
        if {$value eq "open"} continue
        lappend lines "v_[string tolower $port] [string tolower $port] 0 [char::volts $value $corner]"
    }
    foreach line [split [dict get $config library fixture] \n] {
        if {[string trim $line] ne ""} {lappend lines [string trim $line]}
    }
    return $lines
}

proc independent::fixture_cells {config} {
    set cells {}
    foreach line [split [dict get $config library fixture] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]]} {lappend cells [lindex $words end]}
    }
    return $cells
}

# The load is on both outputs; the related pair comes from the driver.
proc independent::deck {config cell load waves} {
    variable benches
    variable driver
    variable corner_name
    variable netlists
    variable longest_step
    variable driver_pins
    set bench [dict get $benches $cell]
    set corner [char::corner $config $corner_name]
    set settings [char::cell_settings $config $cell]
    set driver_settings [char::cell_settings $config $driver]

    # header
    set lines [list "* $cell from a $driver at $corner_name, written by check/independent.tcl"]
    lappend lines {*}[char::model_lines $corner] ".option seed=1" ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    foreach name [lsort -unique [list $cell $driver {*}[fixture_cells $config]]] {
        set path [file join $netlists $name.spice]
        if {![file isfile $path]} {error "no netlist $path (run signoff extract)"}
        lappend lines ".include \"[file normalize $path]\""
    }
    lappend lines {*}[fixture_lines $config $corner $settings]

    # driver
    lassign [dict get $bench related] related partner
    lassign $driver_pins driver_in driver_in_b driver_out driver_out_b
    set driver_nets [dict create $driver_in in $driver_in_b in_b \
        $driver_out [string tolower $related] $driver_out_b [string tolower $partner]]
    lappend lines [instance $config xdrive $driver $driver_nets] \
        {*}[pair_sources {in in_b} [dict get $bench drive] [char::levels $driver_settings $corner $driver_in {}]]

    # cell, sources and loads
    lappend lines [instance $config xcell $cell {}]
    foreach {pair schedule} [dict get $bench sources] {
        lappend lines {*}[pair_sources $pair $schedule [char::levels $settings $corner [lindex $pair 0] {}]]
    }
    foreach pin [dict get $bench output] {
        lappend lines "c_[string tolower $pin] [string tolower $pin] 0 [format %.6e $load]"
    }

    # run
    set vectors [lmap pin [list $related [lindex [dict get $bench output] 0]] {string cat v( [string tolower $pin] )}]
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran [format %.3e $longest_step] [format %.6e [dict get $bench end]] 0 [format %.3e $longest_step]" \
        "wrdata $waves [join $vectors]" "echo \"$char::end_marker\"" "quit" ".endc" ".end"
    return [list "[join $lines \n]\n" $vectors]
}

# RUNS
# The characteriser's runner: one emptied folder per run, the kit's
# start-up file, and a refused output on any ngspice error.
proc independent::run {folder name deck} {
    char::run_ngspice $folder $name $deck
}

# MEASUREMENT
# drive holds the related pin's stated levels, bounds the output's highest
# 0 and lowest 1.
proc independent::measure {waves related output drive bounds times} {
    variable settle_window
    variable settled_share
    variable shares
    set edge [dict get $times edge]
    set end [dict get $times end]

    # levels
    set before [value_at $waves $output $edge]
    set after [value_at $waves $output $end]
    set limit [expr {$settled_share * abs($after - $before)}]
    set low [settled $waves $output [dict get $times track] $settle_window $limit]
    settled $waves $output $edge $settle_window $limit
    settled $waves $output $end $settle_window $limit
    lassign $bounds highest_zero lowest_one
    foreach {volts when} [list $low "in tracking" $before "before its edge"] {
        if {$volts > $highest_zero} {
            error "$output is [millivolts $volts] mV $when, above its highest 0 ([millivolts $highest_zero] mV)"
        }
    }
    if {$after < $lowest_one} {
        error "$output is [millivolts $after] mV after its edge, below its lowest 1 ([millivolts $lowest_one] mV)"
    }

    # crossings
    lassign $drive input_low input_high
    dict for {name share} $shares {
        set $name [crossing $waves $related [expr {$input_low + $share * ($input_high - $input_low)}] rise $edge $end]
    }
    set output_level [expr {$before + [dict get $shares middle] * ($after - $before)}]
    set output_time [crossing $waves $output $output_level rise $edge $end]
    return [dict create delay [expr {$output_time - $middle}] slew [expr {$upper - $lower}] \
        swing [expr {$after - $low}] before $before after $after low $low]
}

# COMPARISON
proc independent::agrees {own reference share floor} {
    if {$reference <= 0} {error "a reference of [format %.4g $reference] can't be compared"}
    return [expr {abs($own - $reference) <= max($share * $reference, $floor)}]
}

proc independent::bench_swing {path} {
    variable swing_figure
    set value [figures::get [figures::read_log $path] $swing_figure $path]
    return [expr {$value * 1e-3}]
}

# Bench logs as make leaves them, from the extracted netlists.
proc independent::bench_log {config bench} {
    variable corner_name
    return [file join build benches layout $bench $corner_name run.log]
}
