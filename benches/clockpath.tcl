source [file join [file dirname [file normalize [info script]]] divider.tcl]
source [file join [file dirname [file normalize [info script]]] tracks.tcl]

namespace eval clockpath {
    variable frequencies {1 2 3 4}      ;# GHz, the divider list's points from 1 to 4 GHz
    variable crossing_frequencies {1 2} ;# GHz, the points that every crossing must divide
    variable powerup_ghz 2
    variable ratio 4                    ;# input periods in an output period
    variable settle 12                  ;# input periods before the window
    variable window 4                   ;# output periods judged
    variable steps 20                   ;# least time steps in an input period
    variable wake_ghz 1
    variable supply_ghz 2
    variable standby 5e-9               ;# s of standby before STBY falls
    variable published_wake 100e-9      ;# s
    variable columns {time out supply}
    variable load_cells {cml_buf_x1 cml_bias}
    variable corners {tt ss}            ;# the corners of the block's rows
    variable pairs {IN clock first_master half half_buffered second_clock second_master quarter OUT}
}

# DECKS
# The block divides a sine at the CML levels on IN and IN_b, and a
# cml_buf_x1 with a cml_bias of its own, on a supply of its own, loads OUT
# and OUT_b. With init ic, the divider states start as the divider
# bench's do, with the input high, so that each master tracks its slave's
# stored state. With init ramp, both supplies rise from 0 V as in the
# divider bench's start from power-up, and nothing is set. With a
# stby_fall time, STBY is high from the start and falls then.
proc clockpath::deck {ghz stop vdd header netlist loads {stby_fall ""} {init ic}} {
    variable steps
    set frequency [expr {$ghz * 1e9}]
    set step [format %.12g [expr {1.0 / $frequency / $steps}]]
    set low [format %.6g [expr {$vdd - 0.35}]]
    set lines [list "* cml_clockpath at $ghz GHz, sine input" ".include \"$header\"" ".include \"$netlist\""]
    foreach load $loads {lappend lines ".include \"$load\""}
    switch -- $init {
        ic {set supply "{vdd}"}
        ramp {set supply "pwl(0 0 [format %.12g $divider::ramp] {vdd})"}
        default {error "no init $init"}
    }
    lappend lines "vdd vdd 0 $supply" "vload vdd_load 0 $supply" "iref vdd iref 20u"
    if {$stby_fall eq ""} {
        lappend lines "vstby stby 0 0"
    } else {
        set fall [format %.12g $stby_fall]
        lappend lines "vstby stby 0 pwl(0 {vdd} $fall {vdd} [format %.12g [expr {$stby_fall + 30e-12}]] 0)"
    }
    lappend lines \
        "vin in 0 sin({vdd - 0.175} 0.175 $frequency 0 0 90)" \
        "vin_b in_b 0 sin({vdd - 0.175} 0.175 $frequency 0 0 -90)" \
        "xblock in in_b out out_b stby iref vdd 0 cml_clockpath" \
        "iload vdd_load load_iref 20u" \
        "xload_bias load_iref load_vbn load_vbp 0 vdd_load 0 cml_bias" \
        "xload out out_b load_y load_y_b load_vbn load_vbp 0 vdd_load 0 cml_buf_x1"
    if {$init eq "ic"} {
        lappend lines ".ic v(xblock.clock)=$vdd v(xblock.clock_b)=$low v(xblock.half)=$vdd v(xblock.half_b)=$low v(xblock.half_buffered)=$vdd v(xblock.half_buffered_b)=$low v(xblock.second_clock)=$vdd v(xblock.second_clock_b)=$low v(xblock.first_master)=$low v(xblock.first_master_b)=$vdd v(xblock.quarter)=$vdd v(xblock.quarter_b)=$low v(xblock.second_master)=$low v(xblock.second_master_b)=$vdd"
    }
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran $step [format %.12g $stop] 0 $step" "let out = v(out) - v(out_b)" "let supply = -i(vdd)" \
        "wrdata waves.data out supply" "echo \"$runs::end_marker\"" "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# SUPPLY
# The mean of the supply current over a span, by the trapezoid rule, with
# the samples either side of each end interpolated to it.
proc clockpath::mean_supply {waves from to} {
    if {$to <= $from} {error "no span to average the supply over"}
    set area 0.0
    set times [dict get $waves time]
    set values [dict get $waves supply]
    for {set at 1} {$at < [llength $times]} {incr at} {
        lassign [lrange $times $at-1 $at] t0 t1
        lassign [lrange $values $at-1 $at] v0 v1
        set left [expr {max($t0, $from)}]
        set right [expr {min($t1, $to)}]
        if {$right <= $left} continue
        set slope [expr {($v1 - $v0) / ($t1 - $t0)}]
        set area [expr {$area + ($right - $left) * ($v0 + $slope * (($left + $right) / 2.0 - $t0))}]
    }
    if {[lindex $times 0] > $from || [lindex $times end] < $to * (1 - 1e-6)} {
        error "the run does not span the supply's average"
    }
    return [expr {$area / ($to - $from)}]
}

# WAKE
# The time from STBY's fall to the output rise from which every output
# period up to the end of the run is ratio input periods within the
# divider bench's tolerance and swings at least least_swing. The run must
# go on past the published wake-up time for window output periods; a
# block that never divides again gets the whole span after the fall.
proc clockpath::wake_time {waves period fall ratio window least_swing} {
    variable published_wake
    set end [lindex [dict get $waves time] end]
    set needed [expr {$fall + $published_wake + $window * $ratio * $period}]
    if {$end < $needed * (1 - 1e-6)} {
        error [format "the run ends at %.4g ns, before %.4g ns" [expr {$end * 1e9}] [expr {$needed * 1e9}]]
    }
    set rises [divider::rises $waves 0.0 $fall $end]
    set expected [expr {double($ratio) * $period}]
    set awake [expr {$end - $fall}]
    for {set at [expr {[llength $rises] - 1}]} {$at > 0} {incr at -1} {
        set from [lindex $rises $at-1]
        set to [lindex $rises $at]
        set off [expr {abs($to - $from - $expected) / $expected}]
        if {$off > $divider::tolerance || [divider::peak_to_peak $waves $from $to] < $least_swing} break
        set awake [expr {$from - $fall}]
    }
    # The stretch after the last rise must not be a stopped output.
    if {[llength $rises] == 0 || $end - [lindex $rises end] > $expected * (1 + $divider::tolerance)} {
        set awake [expr {$end - $fall}]
    }
    return $awake
}

# RUNS
# A start from power-up waits wait seconds after the ramp, by default as
# long as the divider bench does.
proc clockpath::point {setup ghz {init ic} {wait ""}} {
    variable ratio
    variable window
    variable columns
    set period [expr {1e-9 / $ghz}]
    set settle $clockpath::settle
    if {$init eq "ramp"} {set settle [divider::startup_periods $ghz $wait]}
    set stop [expr {($settle + $ratio * $window) * $period}]
    set folder [file join [dict get $setup dir] [divider::folder_name block_$init $ghz]]
    set deck [deck $ghz $stop [dict get $setup vdd] [dict get $setup header] [dict get $setup netlist] [dict get $setup loads] "" $init]
    set waves [runs::simulate $folder $deck $columns]
    set verdict [divider::judge $waves $period $settle $window 0.0 $divider::least_swing $ratio]
    set from [expr {$settle * $period}]
    set supply [mean_supply $waves $from [expr {$from + $ratio * $window * $period}]]
    puts [format "cml_clockpath at %s GHz from %s: %s, worst period %.2f%% off over %d periods, least swing %.0f mV, supply %.3f mA" \
        $ghz [expr {$init eq "ic" ? "set states" : "power-up"}] [expr {[dict get $verdict divides] ? "divides" : "fails"}] [expr {[dict get $verdict worst] * 100}] \
        [dict get $verdict periods] [expr {[dict get $verdict swing] * 1e3}] [expr {$supply * 1e3}]]
    flush stdout
    return [list [dict get $verdict divides] $supply [dict get $verdict swing]]
}

proc clockpath::wake {setup} {
    variable wake_ghz
    variable standby
    variable published_wake
    variable ratio
    variable window
    variable columns
    set period [expr {1e-9 / $wake_ghz}]
    set stop [expr {$standby + $published_wake + $ratio * $window * $period}]
    set folder [file join [dict get $setup dir] wake]
    set deck [deck $wake_ghz $stop [dict get $setup vdd] [dict get $setup header] [dict get $setup netlist] \
        [dict get $setup loads] $standby]
    set waves [runs::simulate $folder $deck $columns]
    return [wake_time $waves $period $standby $ratio $window $divider::least_swing]
}

# mode is list (the list points, supply, wiring and wake), crossings
# (the points that every crossing of supply and temperature must divide)
# or powerup (one point from a supply ramp, judged wait ns after it).
proc clockpath::main {{mode list} {wait ""}} {
    global env
    variable frequencies
    variable load_cells
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists env($name)]} {error "$name is not set: run this bench through signoff"}
    }
    if {$mode ni {list crossings powerup}} {error "no mode $mode"}
    if {$wait ne ""} {
        if {$mode ne "powerup"} {error "a wait is for the powerup mode only"}
        if {![string is double -strict $wait] || $wait * 1e-9 < $divider::startup_wait} {
            error "the wait after the ramp must be at least [expr {$divider::startup_wait * 1e9}] ns, not $wait"
        }
        set wait [expr {$wait * 1e-9}]
    }
    if {$mode eq "list" && $env(SIGNOFF_CORNER) ni $clockpath::corners} {
        puts "* no run at $env(SIGNOFF_CORNER): the block's list rows hold at [join $clockpath::corners { and }]"
        return
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    set loads [lmap cell $load_cells {file join $root build extracted $cell.spice}]
    foreach load $loads {
        if {![file isfile $load]} {error "no extracted load $load: run make views"}
    }
    set setup [dict create vdd $env(SIGNOFF_VDD) dir [file normalize $env(SIGNOFF_DIR)] loads $loads \
        header [file normalize $env(SIGNOFF_HEADER)] netlist [file normalize $env(SIGNOFF_NETLIST)]]

    if {$mode eq "crossings"} {
        set divided 0
        foreach ghz $clockpath::crossing_frequencies {
            incr divided [lindex [point $setup $ghz] 0]
        }
        runs::figure divided_points $divided
        return
    }
    if {$mode eq "powerup"} {
        lassign [point $setup $clockpath::powerup_ghz ramp $wait] divides supply swing
        runs::figure divides $divides
        runs::figure swing_mv [format %.6g [expr {$swing * 1e3}]]
        return
    }

    # WIRING
    # Capacitance of both wires of each pair in the extracted block, which
    # no corner changes.
    set wiring [tracks::capacitances [dict get $setup netlist]]
    foreach pair $clockpath::pairs {
        set values {}
        foreach net [list $pair ${pair}_b] {
            if {![dict exists $wiring $net]} {error "the extracted block has no capacitance on $net"}
            lappend values [expr {[dict get $wiring $net] * 1e15}]
            runs::figure wiring_${net}_ff [format %.4g [lindex $values end]]
        }
        runs::figure imbalance_${pair}_ff [format %.4g [expr {abs([lindex $values 0] - [lindex $values 1])}]]
    }

    set points [dict create]
    foreach ghz $frequencies {
        lassign [point $setup $ghz] divides supply
        dict set points $ghz $divides
        if {$ghz == $clockpath::supply_ghz} {set point_supply $supply}
    }
    runs::figure divided_points [llength [lsearch -all [dict values $points] 1]]
    if {[catch {divider::rate $points} rate]} {set rate 0}
    runs::figure rate_ghz $rate
    runs::figure supply_ma [format %.4g [expr {$point_supply * 1e3}]]
    runs::figure wake_ns [format %.4g [expr {[wake $setup] * 1e9}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {clockpath::main {*}$argv} message]} {
        puts stderr "clockpath: $message"
        exit 1
    }
}
