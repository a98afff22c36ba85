package require tcltest
namespace import ::tcltest::*
configure -singleproc 1

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases clockpath]
source [file join $root benches clockpath.tcl]

# WAVES
# A differential output that is flat at zero until start and then a sine
# of the given period and peak to peak from there until stop; the supply
# is a constant 1.5 mA. Samples every 5 ps.
proc waves {end {start 0.0} {period 2e-9} {swing 0.7} {stop ""}} {
    if {$stop eq ""} {set stop $end}
    set times {}
    set outs {}
    set supplies {}
    set count [expr {round($end / 5e-12)}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * 5e-12}]
        if {$time < $start || $time > $stop} {
            set out 0.0
        } else {
            set out [expr {$swing / 2.0 * sin(2 * acos(-1) * ($time - $start) / $period)}]
        }
        lappend times $time
        lappend outs $out
        lappend supplies 1.5e-3
    }
    return [dict create time $times out $outs supply $supplies]
}

# The block at 2 GHz: 16 input periods to settle, 6 output periods judged.
proc verdict {waves} {
    set result [divider::judge $waves 0.5e-9 16 6 0.0 0.35 4]
    return [list [dict get $result divides] [format %.4f [dict get $result worst]] [format %.3f [dict get $result swing]]]
}

# DIVIDE BY FOUR
test divide-good {an output at a quarter of the input divides} -body {
    verdict [waves 20.5e-9]
} -result {1 0.0000 0.700}

test divide-half {an output at half the input fails the ratio of four} -body {
    lrange [verdict [waves 20.5e-9 0.0 1e-9]] 0 1
} -result {0 0.5000}

test period-past {each output period 2.01% long fails} -body {
    lrange [verdict [waves 20.5e-9 0.0 [expr {2e-9 * 1.0201}]]] 0 1
} -result {0 0.0201}

test period-inside {each output period 1.99% long divides} -body {
    lrange [verdict [waves 20.5e-9 0.0 [expr {2e-9 * 1.0199}]]] 0 1
} -result {1 0.0199}

test swing-under {349 mV peak to peak fails} -body {
    verdict [waves 20.5e-9 0.0 2e-9 0.349]
} -result {0 0.0000 0.349}

test swing-over {351 mV peak to peak divides} -body {
    verdict [waves 20.5e-9 0.0 2e-9 0.351]
} -result {1 0.0000 0.351}

# WAKE
# STBY falls at 20 ns and the run must last to 20 + 100 ns and six output
# periods of 2 ns past it, 132 ns.
test wake-fifty {an output that divides from 50 ns after the fall wakes one period later} -body {
    format %.2f [expr {[clockpath::wake_time [waves 132e-9 70e-9] 0.5e-9 20e-9 4 6 0.35] * 1e9}]
} -result 52.00

test wake-never {a flat output gets the whole span after the fall} -body {
    format %.2f [expr {[clockpath::wake_time [waves 132e-9 200e-9] 0.5e-9 20e-9 4 6 0.35] * 1e9}]
} -result 112.00

test wake-stops {an output that stops before the end gets the whole span} -body {
    format %.2f [expr {[clockpath::wake_time [waves 132e-9 30e-9 2e-9 0.7 124e-9] 0.5e-9 20e-9 4 6 0.35] * 1e9}]
} -result 112.00

test wake-late-fault {a wrong period late in the run counts from after it} -body {
    set early [waves 132e-9 30e-9]
    set late [waves 132e-9 30e-9 [expr {2e-9 * 1.05}]]
    # splice: the late run's slower periods up to 90 ns, then the 2 ns
    # sine again from 90 ns
    set times [dict get $early time]
    set outs {}
    foreach time $times early_out [dict get $early out] late_out [dict get $late out] {
        if {$time < 90e-9} {lappend outs $late_out} else {
            lappend outs [expr {0.35 * sin(2 * acos(-1) * ($time - 90e-9) / 2e-9)}]
        }
    }
    dict set early out $outs
    # the slow periods end with a short one at 90 ns, 70 ns after the fall
    format %.2f [expr {[clockpath::wake_time $early 0.5e-9 20e-9 4 6 0.35] * 1e9}]
} -result 70.00

test wake-short-run {a run that ends before the judged span fails} -body {
    catch {clockpath::wake_time [waves 120e-9 30e-9] 0.5e-9 20e-9 4 6 0.35} message
    set message
} -result {the run ends at 120 ns, before 132 ns}

# SUPPLY
test supply-constant {the mean of a constant supply is that supply} -body {
    format %.4f [expr {[clockpath::mean_supply [waves 10e-9] 2e-9 8e-9] * 1e3}]
} -result 1.5000

test supply-ramp {the mean of a ramp is its middle value, by hand} -body {
    set waves [waves 10e-9]
    dict set waves supply [lmap time [dict get $waves time] {expr {$time * 1e5}}]
    # a ramp of 0.1 mA per ns: 0.2 mA at 2 ns, 0.8 mA at 8 ns, mean 0.5 mA
    format %.4f [expr {[clockpath::mean_supply $waves 2e-9 8e-9] * 1e3}]
} -result 0.5000

test supply-empty-span {an empty span fails} -body {
    catch {clockpath::mean_supply [waves 10e-9] 8e-9 8e-9} message
    set message
} -result {no span to average the supply over}

# RUN FILES
test log-missing {a missing ngspice log fails} -body {
    catch {runs::check_log [file join $cases no_such.log]} message
    string match "no ngspice log *" $message
} -result 1

test log-error {a log with an ngspice error fails} -body {
    catch {runs::check_log [file join $cases error.log]} message
    string match "*ngspice reports: Error: unknown subckt: xblock*" $message
} -result 1

test waves-garbled {a waves file with a word among its numbers fails} -body {
    catch {runs::read_waves [file join $cases garbled.data] $clockpath::columns} message
    set message
} -match glob -result {*garbled.data: line 3: "nan" is no number}

test waves-columns {a waves file without the supply column fails} -body {
    catch {runs::read_waves [file join $cases no_supply.data] $clockpath::columns} message
    set message
} -match glob -result {*no_supply.data: its columns are "time out", not "time out supply"}

# DECK
test deck-standby {a wake deck holds STBY high until its fall} -body {
    set deck [clockpath::deck 2 132e-9 1.2 header.spice cells.spice {load.spice} 20e-9]
    list [regexp {vstby stby 0 pwl\(0 \{vdd\} 2e-08 \{vdd\} 2.003e-08 0\)} $deck] \
        [regexp {tran 2.5e-11 1.32e-07 0 2.5e-11} $deck] [regexp {set num_threads=1} $deck]
} -result {1 1 1}

test deck-powerup {a start from power-up ramps both supplies and sets no state} -body {
    set deck [clockpath::deck 2 202e-9 1.2 header.spice cells.spice {load.spice} "" ramp]
    set set [clockpath::deck 2 14e-9 1.2 header.spice cells.spice {load.spice}]
    list [regexp -all -line {^\.ic } $deck] [regexp -all -line {^\.ic } $set] \
        [regexp -all -line {^vdd vdd 0 pwl\(0 0 1e-09 \{vdd\}\)$} $deck] \
        [regexp -all -line {^vload vdd_load 0 pwl\(0 0 1e-09 \{vdd\}\)$} $deck] [regexp {v\(xblock.second_clock\)=1.2} $set]
} -result {0 1 1 1 1}

test deck-start-garbled {an init other than ic or ramp fails} -body {
    clockpath::deck 2 14e-9 1.2 header.spice cells.spice {load.spice} "" sideways
} -returnCodes error -result {no init sideways}

test mode-garbled {a mode other than list, crossings or powerup fails} -setup {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {set ::env($name) x}
} -body {
    clockpath::main sideways
} -cleanup {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {unset ::env($name)}
} -returnCodes error -result {no mode sideways}

# WAIT AFTER THE RAMP
proc main_with_env {args} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {set ::env($name) x}
    set status [catch {clockpath::main {*}$args} result]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {unset ::env($name)}
    return -code $status $result
}

test wait-periods {a 500 ns wait holds 1000 input periods at 2 GHz, the default 400} -body {
    list [divider::startup_periods 2 500e-9] [divider::startup_periods 2]
} -result {1000 400}

test wait-short {a wait just under the 200 ns that VBP's loop needs fails} -body {
    main_with_env powerup 199.9
} -returnCodes error -result {the wait after the ramp must be at least 200.0 ns, not 199.9}

test wait-garbled {a wait that is no number fails} -body {
    main_with_env powerup soon
} -returnCodes error -result {the wait after the ramp must be at least 200.0 ns, not soon}

test wait-other-mode {a wait given to another mode than powerup fails} -body {
    main_with_env crossings 500
} -returnCodes error -result {a wait is for the powerup mode only}

cleanupTests
