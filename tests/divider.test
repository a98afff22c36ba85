package require tcltest
namespace import ::tcltest::*
configure -singleproc 1

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases divider]
source [file join $root benches divider.tcl]
source [file join $root report figures.tcl]
set scratch [file join $root build tests divider]
file delete -force $scratch
file mkdir $scratch
cd $root

proc case {name} {
    return [divider::read_waves [file join $::cases $name.data]]
}

# The cases are clocked at 2 GHz and judged after two clock periods over
# four output periods, from 1 ns to 5 ns.
proc verdict {name {level 0.0} {least 0.35}} {
    set result [divider::judge [case $name] 0.5e-9 2 4 $level $least]
    return [list [dict get $result divides] [format %.4f [dict get $result worst]] [format %.4f [dict get $result swing]]]
}

# PERIOD
test judge-good {an output at half the clock divides} -body {
    set result [divider::judge [case good] 0.5e-9 2 4 0.0 0.35]
    list {*}[verdict good] [dict get $result periods]
} -result {1 0.0000 0.7000 3}

test period-past {a period 2.01% long fails} -body {
    verdict period_past
} -result {0 0.0201 0.7000}

test period-inside {a period 1.99% long divides} -body {
    verdict period_inside
} -result {1 0.0199 0.7000}

test period-worst-first {the worst period is found when it comes first} -body {
    verdict worst_first
} -result {1 0.0190 0.7000}

test period-worst-last {the worst period is found when it comes last} -body {
    verdict worst_last
} -result {1 0.0190 0.7000}

test period-stops {an output that stops toggling in the window fails} -body {
    lindex [verdict stops] 0
} -result 0

test period-clock-rate {an output that toggles at the clock rate fails} -body {
    lrange [verdict clock_rate] 0 1
} -result {0 0.5000}

# SWING
test swing-under {349 mV peak to peak in one output period fails} -body {
    verdict swing_under
} -match glob -result {0 0.00* 0.3490}

test swing-over {351 mV peak to peak in one output period divides} -body {
    verdict swing_over
} -match glob -result {1 0.00* 0.3510}

test swing-least-first {the least swing is found when it comes first} -body {
    lindex [verdict swing_first] 2
} -result 0.4000

test swing-least-last {the least swing is found when it comes last} -body {
    lindex [verdict swing_last] 2
} -result 0.4000

test swing-kit {the kit divider needs 90% of VDD in every output period} -body {
    list [lindex [verdict kit_full 0.6 1.08] 0] [verdict kit_short 0.6 1.08]
} -result {1 {0 0.0024 1.0700}}

# RUN FILES
test waves-missing {a missing wave file fails} -body {
    case absent
} -returnCodes error -match glob -result {no waves */absent.data}

test waves-garbled {a garbled wave file fails} -body {
    case garbled
} -returnCodes error -match glob -result {*line 8: "0.3x5" is no number}

test waves-columns {a wave file of other vectors fails} -body {
    case wrong_columns
} -returnCodes error -match glob -result {*its columns are "time v(s)", not "time out"}

test waves-truncated {a run that ends inside the window fails} -body {
    verdict truncated
} -returnCodes error -result {the run ends at 2.76 ns, before the window ends at 5 ns}

test log-good {a log that reaches the end of its run passes} -body {
    runs::check_log [file join $cases good.log]
} -result {}

test log-error {a log that reports an error fails} -body {
    runs::check_log [file join $cases error.log]
} -returnCodes error -match glob -result {*ngspice reports: Error: unknown subckt*}

test log-stopped {a log without the end of its run fails} -body {
    runs::check_log [file join $cases stopped.log]
} -returnCodes error -match glob -result {*ngspice stopped before the end of its run}

test log-missing {a missing log fails} -body {
    runs::check_log [file join $cases absent.log]
} -returnCodes error -match glob -result {no ngspice log */absent.log}

# RATE AND LOWEST POINT
# Each list is given from the lowest frequency and again from the highest.
proc backwards {points} {
    set reversed {}
    foreach {frequency divides} $points {
        set reversed [linsert $reversed 0 $frequency $divides]
    }
    return $reversed
}

set middle {0.5 0 0.7 1 1 1 2 1 3 1 4 0 5 1 6 1}

test rate-middle {points that fail in the middle give the rate below the first failure} -body {
    list [divider::rate $middle] [divider::rate [backwards $middle]]
} -result {3 3}

test lowest-middle {the lowest point stops above the first failure below 2 GHz} -body {
    set points {0.5 1 0.7 0 1 1 2 1 3 1}
    list [divider::lowest $points] [divider::lowest [backwards $points]] [divider::lowest $middle] [divider::lowest [backwards $middle]]
} -result {1 1 0.7 0.7}

test rate-whole {a divider that divides everywhere has the top of the list} -body {
    set points {0.5 1 0.7 1 1 1 2 1 3 1 10 1}
    list [divider::rate $points] [divider::lowest $points] [divider::rate [backwards $points]] [divider::lowest [backwards $points]]
} -result {10 0.5 10 0.5}

test rate-upward {points from 2 GHz only, as at ss} -body {
    list [divider::rate {2 1 3 1 4 0}] [divider::lowest {2 1 3 1 4 0}]
} -result {3 2}

test rate-none {a divider that fails at 2 GHz has no rate} -body {
    divider::rate {0.5 1 1 1 2 0 3 1}
} -returnCodes error -result {does not divide at 2 GHz}

test rate-no-start {a list without 2 GHz has no rate} -body {
    divider::lowest {0.5 1 1 1 3 1}
} -returnCodes error -result {no run at 2 GHz}

# DECKS
test deck-clock {CLK and CLK_b swing from VDD - 0.35 V to VDD in antiphase over the counted periods} -body {
    set deck [divider::deck sine cml_dlatch_r 5 1.2 header.spice cells.spice]
    lassign [divider::counts sine 5] settle window
    list [regexp -all -inline -line {^vclk.*$} $deck] [regexp -inline -line {^tran .*$} $deck] [expr {$settle + 2 * $window}]
} -result {{{vclk clk 0 sin({vdd - 0.175} 0.175 5000000000.0 0 0 90)} {vclk_b clk_b 0 sin({vdd - 0.175} 0.175 5000000000.0 0 0 -90)}} {{tran 5e-12 3.6e-09 0 5e-12}} 18}

test deck-ramp {a start from power-up ramps VDD, sets no state and settles the start-up count} -body {
    set deck [divider::deck square cml_dlatch_p 1 1.32 header.spice {bias.spice latch.spice}]
    set ramped [divider::deck square cml_dlatch_p 1 1.32 header.spice {bias.spice latch.spice} ramp]
    list [regexp -all -line {^\.ic } $deck] [regexp -all -line {^\.ic } $ramped] \
        [regexp -inline -line {^vdd .*$} $ramped] [regexp -all -line {^\.include } $ramped] \
        [divider::settle_window square 1 ramp] [divider::settle_window square 1 ic]
} -result {1 0 {{vdd vdd 0 pwl(0 0 1e-09 {vdd})}} 3 {200 4} {4 4}}

test deck-start-garbled {an init other than ic or ramp fails} -body {
    divider::deck square cml_dlatch_p 1 1.32 header.spice cells.spice sideways
} -returnCodes error -result {no init sideways}

# SECOND SIMULATION
# The bench's tt run as make leaves it in build/benches/layout/divider/tt
# (signoff sim of signoff/abba_latch.toml, copied with its .spiceinit). The
# same divider is clocked here by a sine through a cml_buf_x1, and this
# test counts clock and output edges with its own arithmetic.
set bench_run [file join $root build benches layout divider tt]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc supply {} {
    if {![regexp -line {^\.param vdd=([0-9.]+)} [read_text [file join $::bench_run header.spice]] -> vdd]} {
        error "$::bench_run/header.spice: no vdd"
    }
    return $vdd
}

# Rising and falling crossings of column p less column n through zero
proc edges {path column_p column_n} {
    set found {}
    set previous {}
    foreach line [lrange [split [read_text $path] \n] 1 end] {
        if {[llength $line] < 5} continue
        set time [lindex $line 0]
        set difference [expr {[lindex $line $column_p] - [lindex $line $column_n]}]
        if {$previous ne ""} {
            lassign $previous last_time last_difference
            if {($last_difference < 0) != ($difference < 0)} {
                set at [expr {$last_time + ($time - $last_time) * $last_difference / ($last_difference - $difference)}]
                lappend found [list $at [expr {$difference >= 0 ? "rise" : "fall"}]]
            }
        }
        set previous [list $time $difference]
    }
    return $found
}

proc second {cell ghz} {
    set period [expr {1e-9 / $ghz}]
    set settle 8
    set counted 12
    set folder [file join $::scratch ${cell}_$ghz]
    file mkdir $folder
    file copy -force [file join $::bench_run .spiceinit] $folder
    set vdd [supply]
    set handle [open [file join $folder second.sp] w]
    puts $handle "* $cell divider clocked through cml_buf_x1 at $ghz GHz
.include \"[file join $::bench_run header.spice]\"
.include \"[file join $::bench_run cells.spice]\"
vdd vdd 0 {vdd}
vss vss 0 0
xbias iref vbn vbp stby vdd vss cml_bias
iref vdd iref 20u
vstby stby 0 0
vin in 0 sin({vdd - 0.175} 0.175 [expr {$ghz * 1e9}])
vin_b in_b 0 sin({vdd - 0.175} -0.175 [expr {$ghz * 1e9}])
xbuffer in in_b clk clk_b vbn vbp stby vdd vss cml_buf_x1
xmaster s_b s clk clk_b m m_b vbn vbp stby vdd vss $cell
xslave m m_b clk_b clk s s_b vbn vbp stby vdd vss $cell
xnext s s_b clk clk_b n n_b vbn vbp stby vdd vss $cell
.ic v(s)=$vdd v(s_b)=[expr {$vdd - 0.35}]
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran [expr {$period / 40}] [expr {($settle + $counted) * $period}] 0 [expr {$period / 40}]
wrdata second.txt v(clk) v(clk_b) v(s) v(s_b)
.endc
.end"
    close $handle
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b second.sp > second.log 2>@1} message]
    cd $here
    set log [read_text [file join $folder second.log]]
    if {$code || [regexp -line -nocase {^\s*error} $log]} {error "$cell at $ghz GHz: ngspice failed: [string range $log end-300 end]"}

    # edges and swing in the counted window
    set path [file join $folder second.txt]
    set from [expr {$settle * $period}]
    set clock {}
    foreach edge [edges $path 1 2] {
        lassign $edge time sense
        if {$time >= $from && $sense eq "rise"} {lappend clock $time}
    }
    set output {}
    foreach edge [edges $path 3 4] {
        if {[lindex $edge 0] >= $from} {lappend output $edge}
    }
    set rises [llength [lsearch -all -index 1 $output rise]]

    # the peak of each half period between output edges
    set samples {}
    foreach line [lrange [split [read_text $path] \n] 1 end] {
        if {[llength $line] < 5} continue
        lappend samples [list [lindex $line 0] [expr {[lindex $line 3] - [lindex $line 4]}]]
    }
    set highs {}
    set lows {}
    for {set at 1} {$at < [llength $output]} {incr at} {
        set start [lindex $output $at-1 0]
        set end [lindex $output $at 0]
        set extreme 0.0
        foreach sample $samples {
            lassign $sample time difference
            if {$time >= $start && $time <= $end && abs($difference) > abs($extreme)} {set extreme $difference}
        }
        if {$extreme > 0} {lappend highs $extreme} else {lappend lows [expr {-$extreme}]}
    }
    set swing 0.0
    if {[llength $highs] && [llength $lows]} {
        set swing [expr {[tcl::mathfunc::min {*}$highs] + [tcl::mathfunc::min {*}$lows]}]
    }
    set divides [expr {abs([llength $clock] - 2 * $rises) <= 1 && [llength $clock] >= $counted - 1 && $swing >= 0.35}]
    puts [format "%s at %.3g GHz through cml_buf_x1: %d clock rises, %d output rises, swing %.0f mV" \
        $cell $ghz [llength $clock] $rises [expr {$swing * 1e3}]]
    return $divides
}

# The divider must divide below the bench's rate and fail just above the
# first list point that failed there. The buffer's clock is weaker than the
# bench's ideal sine (at tt it costs cml_dlatch_p about 10% of its rate), so
# the point below sits 15% under the rate, which still catches a factor of 2.
test second-rate {the toggle rate against a divider clocked through cml_buf_x1} -body {
    set figures [figures::read_log [file join $bench_run command.log]]
    set result {}
    foreach {name cell} $divider::latches {
        set rate [figures::get $figures rate_${name}_ghz command.log]
        set next [lindex $divider::frequencies [lsearch -real -exact $divider::frequencies $rate]+1]
        if {$next eq ""} {error "$cell divides up to the top of the list, so nothing above its rate was run"}
        lappend result [second $cell [expr {$rate * 0.85}]] [second $cell [expr {$next * 1.03}]]
    }
    set result
} -result {1 0 1 0}

set failed $::tcltest::numTests(Failed)
# START-UP, SECOND SIMULATION
# The startup bench's hot run at tt, as make adopt leaves it. The divider
# of two cml_dlatch_p is run again from its own deck, with clock edges of
# 60 ps in place of 30 and a time step a third shorter, and its edges and
# swing are counted here.
set startup_run [file join $root build benches layout startup tt_temp_125]

proc second_startup {cell} {
    set period 1e-9
    set settle 200
    set counted 16
    set folder [file join $::scratch startup_$cell]
    file mkdir $folder
    file copy -force [file join $::startup_run .spiceinit] $folder
    if {![regexp -line {^\.param vdd=([0-9.]+)} [read_text [file join $::startup_run header.spice]] -> vdd]} {
        error "$::startup_run/header.spice: no vdd"
    }
    set low [expr {$vdd - 0.35}]
    set handle [open [file join $folder second.sp] w]
    puts $handle "* $cell divider from a supply ramp, clocked through cml_buf_x1
.include \"[file join $::startup_run header.spice]\"
.include \"[file join $::startup_run cells.spice]\"
vdd vdd 0 pwl(0 0 1n $vdd)
vss vss 0 0
xbias iref vbn vbp stby vdd vss cml_bias
iref vdd iref 20u
vstby stby 0 0
vin in 0 pulse($low $vdd 0.25n 60p 60p 0.44n 1n)
vin_b in_b 0 pulse($vdd $low 0.25n 60p 60p 0.44n 1n)
xbuffer in in_b clk clk_b vbn vbp stby vdd vss cml_buf_x1
xmaster s_b s clk clk_b m m_b vbn vbp stby vdd vss $cell
xslave m m_b clk_b clk s s_b vbn vbp stby vdd vss $cell
xnext s s_b clk clk_b n n_b vbn vbp stby vdd vss $cell
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 16.6p [expr {($settle + $counted) * $period}] 0 16.6p
wrdata second.txt v(clk) v(clk_b) v(s) v(s_b)
.endc
.end"
    close $handle
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b second.sp > second.log 2>@1} message]
    cd $here
    set log [read_text [file join $folder second.log]]
    if {$code || [regexp -line -nocase {^\s*error} $log]} {error "$cell from power-up: ngspice failed: [string range $log end-300 end]"}

    set path [file join $folder second.txt]
    set from [expr {$settle * $period}]
    set clock 0
    foreach edge [edges $path 1 2] {
        if {[lindex $edge 0] >= $from && [lindex $edge 1] eq "rise"} {incr clock}
    }
    set rises 0
    foreach edge [edges $path 3 4] {
        if {[lindex $edge 0] >= $from && [lindex $edge 1] eq "rise"} {incr rises}
    }
    set least {}
    set greatest {}
    foreach line [lrange [split [read_text $path] \n] 1 end] {
        if {[llength $line] < 5 || [lindex $line 0] < $from} continue
        set difference [expr {[lindex $line 3] - [lindex $line 4]}]
        if {$least eq "" || $difference < $least} {set least $difference}
        if {$greatest eq "" || $difference > $greatest} {set greatest $difference}
    }
    if {$least eq ""} {error "$path: nothing after the settling time"}
    return [list $clock $rises [expr {$greatest - $least}]]
}

# The bench's swing is the least of its output periods, this one the whole
# window's, so this one may only be larger, and by a few percent.
test second-startup {the start from power-up of the cml_dlatch_p divider against a second simulation} -body {
    set figures [figures::read_log [file join $startup_run command.log]]
    set divides [figures::get $figures divides_p command.log]
    set swing [expr {[figures::get $figures swing_p_mv command.log] / 1e3}]
    lassign [second_startup cml_dlatch_p] clock rises second_swing
    puts [format "cml_dlatch_p from power-up, second simulation: %d clock rises, %d output rises, %.0f mV against the bench's %.0f mV" \
        $clock $rises [expr {$second_swing * 1e3}] [expr {$swing * 1e3}]]
    list $divides [expr {abs($clock - 2 * $rises) <= 1 && $rises >= 7}] \
        [expr {$second_swing >= $swing * 0.98 && $second_swing <= $swing * 1.1}]
} -result {1 1 1}

cleanupTests
exit [expr {$failed > 0}]
