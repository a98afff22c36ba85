source [file join [file dirname [file normalize [info script]]] runs.tcl]

namespace eval divider {
    variable frequencies {0.5 0.7 1 2 3 4 5 6 7 8 9 10} ;# GHz
    variable start 2                                     ;# GHz
    variable square {0.1 1}                              ;# GHz
    variable tolerance 0.02
    variable least_swing 0.35                            ;# V, differential
    variable kit_share 0.9
    variable steps 40                                    ;# least time steps in a clock period
    variable full_corners {tt}
    variable latches {r cml_dlatch_r p cml_dlatch_p}
    variable kit sg13g2_dfrbp_1
    variable columns {time out}
    variable ramp 1e-9                                   ;# s, supply ramp of a start from power-up
    variable startup_wait 200e-9                         ;# s after the ramp, for VBP's loop
}

# CYCLE COUNTS
# Settling in clock periods and the window in output periods. A slow sine
# gets the longer window because the self-oscillation near its crossings is
# not locked to the clock and need not show in every period. The square
# clock has sharp edges and needs fewer.
proc divider::counts {kind ghz} {
    if {$kind eq "square"} {return {4 4}}
    if {$ghz < 2} {return {8 8}}
    return {8 5}
}

# A start from power-up settles until VBP's loop has come up.
proc divider::settle_window {kind ghz init} {
    lassign [counts $kind $ghz] settle window
    if {$init eq "ramp"} {set settle [startup_periods $ghz]}
    return [list $settle $window]
}

# Clock periods at ghz in the wait after a supply ramp, startup_wait
# unless another wait in seconds is given.
proc divider::startup_periods {ghz {wait ""}} {
    variable startup_wait
    if {$wait eq ""} {set wait $startup_wait}
    return [expr {round($wait * $ghz * 1e9)}]
}

# RUN FILES
proc divider::read_waves {path} {
    variable columns
    return [runs::read_waves $path $columns]
}

# PERIOD AND SWING
# Rising crossings of the level in the window, linear between samples.
proc divider::rises {waves level from to} {
    set times [dict get $waves time]
    set values [dict get $waves out]
    set found {}
    for {set at 1} {$at < [llength $times]} {incr at} {
        lassign [lrange $times $at-1 $at] t0 t1
        if {$t1 < $from || $t0 > $to} continue
        lassign [lrange $values $at-1 $at] v0 v1
        if {$v0 < $level && $v1 >= $level} {
            set crossing [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
            if {$crossing >= $from && $crossing <= $to} {lappend found $crossing}
        }
    }
    return $found
}

proc divider::peak_to_peak {waves from to} {
    set least {}
    set greatest {}
    foreach time [dict get $waves time] value [dict get $waves out] {
        if {$time < $from || $time > $to} continue
        if {$least eq "" || $value < $least} {set least $value}
        if {$greatest eq "" || $value > $greatest} {set greatest $value}
    }
    if {$least eq ""} {return 0.0}
    return [expr {$greatest - $least}]
}

# Judges the window that follows settle clock periods and lasts window
# output periods. worst is the largest share by which an output period
# misses ratio clock periods (two for a divider of two latches). The
# stretches before the first and after the last rise count as periods once
# they are longer than one, so an output that stops toggling fails. swing
# is the least peak to peak of an output period.
proc divider::judge {waves period settle window level least_swing {ratio 2}} {
    variable tolerance
    set from [expr {$settle * $period}]
    set to [expr {$from + $ratio * $window * $period}]
    set expected [expr {double($ratio) * $period}]
    set end [lindex [dict get $waves time] end]
    if {$end < $to * (1 - 1e-6)} {
        error [format "the run ends at %.4g ns, before the window ends at %.4g ns" [expr {$end * 1e9}] [expr {$to * 1e9}]]
    }

    set rises [divider::rises $waves $level $from $to]
    set edges [list $from {*}$rises $to]
    set worst 0.0
    for {set at 1} {$at < [llength $edges]} {incr at} {
        set length [expr {[lindex $edges $at] - [lindex $edges $at-1]}]
        set whole [expr {$at > 1 && $at < [llength $edges] - 1}]
        if {$whole || $length > $expected} {
            set worst [expr {max($worst, abs($length - $expected) / $expected)}]
        }
    }

    set swing {}
    for {set at 1} {$at < [llength $rises]} {incr at} {
        set each [peak_to_peak $waves [lindex $rises $at-1] [lindex $rises $at]]
        if {$swing eq "" || $each < $swing} {set swing $each}
    }
    if {$swing eq ""} {set swing [peak_to_peak $waves $from $to]}

    set divides [expr {$worst <= $tolerance && $swing >= $least_swing}]
    return [dict create divides $divides worst $worst swing $swing periods [expr {max(0, [llength $rises] - 1)}]]
}

# RATE AND LOWEST POINT
# points maps each frequency run (GHz) to 1 where the divider divides. The
# rate is the highest frequency up to which every point from the start
# divides, and the lowest point the lowest down to which every point below
# the start divides. A divider that fails at the start has neither.
proc divider::ordered {points} {
    variable start
    set frequencies [lsort -real [dict keys $points]]
    set at [lsearch -real -exact $frequencies $start]
    if {$at < 0} {error "no run at $start GHz"}
    if {![dict get $points [lindex $frequencies $at]]} {error "does not divide at $start GHz"}
    return [list $frequencies $at]
}

proc divider::rate {points} {
    lassign [ordered $points] frequencies at
    set found [lindex $frequencies $at]
    foreach frequency [lrange $frequencies $at+1 end] {
        if {![dict get $points $frequency]} break
        set found $frequency
    }
    return $found
}

proc divider::lowest {points} {
    lassign [ordered $points] frequencies at
    set found [lindex $frequencies $at]
    foreach frequency [lreverse [lrange $frequencies 0 $at-1]] {
        if {![dict get $points $frequency]} break
        set found $frequency
    }
    return $found
}

# DECKS
proc divider::folder_name {name ghz} {
    return ${name}_[string map {. p} $ghz]ghz
}

# kind is sine (the CML levels), square (an ideal CML pulse through a
# cml_buf_x1) or kit (a rail-to-rail sine into the kit's flip-flop).
# netlists lists the files that hold the cells. init is ic (the states
# set apart) or ramp (the supply rises from 0 V and nothing is set).
proc divider::deck {kind cell ghz vdd header netlists {init ic}} {
    variable steps
    variable ramp
    set frequency [expr {$ghz * 1e9}]
    set period [expr {1.0 / $frequency}]
    lassign [settle_window $kind $ghz $init] settle window
    set step [format %.12g [expr {$period / $steps}]]
    set stop [format %.12g [expr {($settle + 2 * $window) * $period}]]
    set low [format %.6g [expr {$vdd - 0.35}]]
    set lines [list "* divider of $cell at $ghz GHz, $kind clock" ".include \"$header\""]
    foreach netlist $netlists {lappend lines ".include \"$netlist\""}
    switch -- $init {
        ic {lappend lines "vdd vdd 0 {vdd}"}
        ramp {lappend lines "vdd vdd 0 pwl(0 0 [format %.12g $ramp] {vdd})"}
        default {error "no init $init"}
    }
    lappend lines "vss vss 0 0"

    if {$kind eq "kit"} {
        lappend lines \
            "vclk clk 0 sin({vdd / 2} {vdd / 2} $frequency 0 0 -90)" \
            "xdivider q q_n clk q_n vdd vdd vss $cell" \
            "xnext n n_n clk q vdd vdd vss $cell"
        set output "v(q)"
    } else {
        lappend lines \
            "xbias iref vbn vbp stby vdd vss cml_bias" "iref vdd iref 20u" "vstby stby 0 0" \
            "xmaster s_b s clk clk_b m m_b vbn vbp stby vdd vss $cell" \
            "xslave m m_b clk_b clk s s_b vbn vbp stby vdd vss $cell" \
            "xnext s s_b clk clk_b n n_b vbn vbp stby vdd vss $cell"
        if {$kind eq "sine"} {
            # CLK starts high, so the master tracks the slave's stored state.
            lappend lines \
                "vclk clk 0 sin({vdd - 0.175} 0.175 $frequency 0 0 90)" \
                "vclk_b clk_b 0 sin({vdd - 0.175} 0.175 $frequency 0 0 -90)"
            if {$init eq "ic"} {lappend lines ".ic v(m)=$low v(m_b)=$vdd v(s)=$vdd v(s_b)=$low"}
        } elseif {$kind eq "square"} {
            set width [format %.12g [expr {$period / 2 - 30e-12}]]
            set delay [format %.12g [expr {$period / 4}]]
            lappend lines \
                "vin in 0 pulse({vdd - 0.35} {vdd} $delay 30p 30p $width $period)" \
                "vin_b in_b 0 pulse({vdd} {vdd - 0.35} $delay 30p 30p $width $period)" \
                "xclock in in_b clk clk_b vbn vbp stby vdd vss cml_buf_x1"
            if {$init eq "ic"} {lappend lines ".ic v(m)=$vdd v(m_b)=$low v(s)=$vdd v(s_b)=$low"}
        } else {
            error "no clock of kind $kind"
        }
        set output "v(s) - v(s_b)"
    }

    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran $step $stop 0 $step" "let out = $output" "wrdata waves.data out" \
        "echo \"$runs::end_marker\"" "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# RUNS
# One divider at one frequency, judged and reported on a line of its own.
# Returns the verdict of judge.
proc divider::verdict {setup name kind cell ghz} {
    variable least_swing
    variable kit_share
    variable columns
    set vdd [dict get $setup vdd]
    set folder [file join [dict get $setup dir] [folder_name $name $ghz]]
    set init [expr {[dict exists $setup init] ? [dict get $setup init] : "ic"}]
    set waves [runs::simulate $folder [deck $kind $cell $ghz $vdd [dict get $setup header] [dict get $setup netlist] $init] $columns]
    lassign [settle_window $kind $ghz $init] settle window

    # Q of the kit divider is judged where it crosses VDD/2, and must swing
    # 90% of VDD in every output period. A static flip-flop that toggles
    # reaches both rails, and one past its limit stops short or drops a
    # toggle. The 10% left over allows for the rounded edges at the fastest
    # points.
    if {$kind eq "kit"} {
        set verdict [judge $waves [expr {1e-9 / $ghz}] $settle $window [expr {$vdd / 2}] [expr {$kit_share * $vdd}]]
    } else {
        set verdict [judge $waves [expr {1e-9 / $ghz}] $settle $window 0.0 $least_swing]
    }
    puts [format "%s, %s clock at %s GHz: %s, worst period %.2f%% off over %d periods, least swing %.0f mV" \
        $cell $kind $ghz [expr {[dict get $verdict divides] ? "divides" : "fails"}] \
        [expr {[dict get $verdict worst] * 100}] [dict get $verdict periods] [expr {[dict get $verdict swing] * 1e3}]]
    flush stdout
    return $verdict
}

proc divider::point {setup name kind cell ghz} {
    return [dict get [verdict $setup $name $kind $cell $ghz] divides]
}

# The whole list, or from the start upward until the first point that
# fails.
proc divider::sweep {setup name kind cell whole} {
    variable frequencies
    variable start
    set points [dict create]
    foreach ghz $frequencies {
        if {!$whole && $ghz < $start} continue
        dict set points $ghz [point $setup $name $kind $cell $ghz]
        if {!$whole && ![dict get $points $ghz]} break
    }
    return $points
}

proc divider::main {} {
    global env
    variable latches
    variable kit
    variable square
    variable full_corners
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists env($name)]} {error "$name is not set: run this bench through signoff"}
    }
    set setup [dict create vdd $env(SIGNOFF_VDD) dir [file normalize $env(SIGNOFF_DIR)] \
        header [file normalize $env(SIGNOFF_HEADER)] netlist [file normalize $env(SIGNOFF_NETLIST)]]
    set whole [expr {$env(SIGNOFF_CORNER) in $full_corners}]

    # A divider that never divides is reported after the others have run.
    set failures {}
    set rates [dict create]
    foreach {name cell} $latches {
        set points [sweep $setup $name sine $cell $whole]
        if {[catch {dict set rates $name [rate $points]} message]} {
            lappend failures "$cell $message"
            continue
        }
        runs::figure rate_${name}_ghz [dict get $rates $name]
        if {$whole} {runs::figure lowest_${name}_ghz [lowest $points]}
    }
    if {!$whole} {
        if {[llength $failures]} {error [join $failures "; "]}
        return
    }

    # KIT DIVIDER
    set points [sweep $setup kit kit $kit 1]
    if {[catch {set kit_rate [rate $points]} message]} {
        lappend failures "$kit $message"
    } else {
        runs::figure rate_kit_ghz $kit_rate
        runs::figure lowest_kit_ghz [lowest $points]
        dict for {name rate} $rates {
            runs::figure ratio_$name [format %.4g [expr {double($rate) / $kit_rate}]]
        }
    }

    # SQUARE CLOCK
    foreach {name cell} $latches {
        foreach ghz $square {
            set divides [point $setup ${name}_square square $cell $ghz]
            runs::figure square_${name}_[expr {$ghz < 1 ? "[expr {round($ghz * 1000)}]mhz" : "[expr {round($ghz)}]ghz"}] $divides
        }
    }
    if {[llength $failures]} {error [join $failures "; "]}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch divider::main message]} {
        puts stderr "divider: $message"
        exit 1
    }
}
