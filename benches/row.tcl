source [file join [file dirname [file normalize [info script]]] wake.tcl]

namespace eval row {
    variable sleepers 16
    variable awake_ns {tt 110 ss 190}        ;# run after STBY falls, by process
    variable strap_um 90                     ;# most rail between two straps
    variable template build/template.spice
    variable bias cml_bias
    variable sleeper cml_dlatch_r_sleep
    variable neighbour cml_dlatch_r
}

# CELLS
# Instance names and cells from the cml_bias end of the row.
proc row::cells {} {
    variable sleepers
    variable bias
    variable sleeper
    variable neighbour
    set found [list bias $bias]
    for {set count 1} {$count <= $sleepers} {incr count} {
        lappend found sleeper_$count $sleeper
    }
    return [concat $found [list neighbour $neighbour]]
}

proc row::sleeper_names {} {
    return [lsearch -all -inline -glob [dict keys [cells]] sleeper_*]
}

proc row::columns {} {
    set names [list time stby vbn neighbour {*}[sleeper_names]]
    foreach instance [dict keys [cells]] {
        lappend names vss_$instance
    }
    return $names
}

proc row::read_waves {path} {
    return [runs::read_waves $path [columns]]
}

# TEMPLATE
proc row::template {path} {
    if {![file isfile $path]} {error "no template $path: make build/template.spice"}
    set values [dict create]
    foreach line [split [runs::read_text $path] \n] {
        if {[regexp {^\.param\s+(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set values $name $value
        }
    }
    set needed {rail_sheet rail_width track_sheet track_width}
    foreach {instance cell} [cells] {
        lappend needed width_$cell
    }
    foreach name $needed {
        if {![dict exists $values $name] || ![regexp $runs::number [dict get $values $name]]} {
            error "$path: no number for $name"
        }
    }
    return $values
}

# PLACES
# Each cell's centre in um from the cml_bias end, and the row's length.
proc row::places {values} {
    set places {}
    set x 0.0
    foreach {instance cell} [cells] {
        set width [dict get $values width_$cell]
        lappend places $instance [expr {$x + $width / 2.0}]
        set x [expr {$x + $width}]
    }
    return [list $places $x]
}

# The straps stand at the pitch from the neighbour's end, so every span over
# sleep latches is a whole one, and the short span is at the cml_bias end.
proc row::straps {length} {
    variable strap_um
    set found [list 0.0]
    for {set count 0} {1} {incr count} {
        set x [expr {$length - $count * $strap_um}]
        if {$x <= 1e-6} break
        lappend found $x
    }
    return [lsort -real $found]
}

# RESISTOR LINES
# One resistor between the centres of neighbouring cells, cut where a strap
# ties the line to the ideal net. Each cell's node is NAME_INSTANCE, and
# ohms is the resistance of 1 um of line.
proc row::line {name places straps ohms strap_net} {
    set points {}
    foreach {instance centre} $places {
        lappend points [list $centre ${name}_$instance]
    }
    foreach x $straps {
        lappend points [list $x $strap_net]
    }
    set points [lsort -real -index 0 $points]

    set lines {}
    set count 0
    for {set at 1} {$at < [llength $points]} {incr at} {
        lassign [lindex $points $at-1] x0 node0
        lassign [lindex $points $at] x1 node1
        if {$node0 eq $strap_net && $node1 eq $strap_net} continue
        incr count
        set length [expr {$x1 - $x0}]
        if {$length < 1e-6} {
            lappend lines "v${name}_$count $node0 $node1 0"
        } else {
            lappend lines [format "r%s_%d %s %s %.6g" $name $count $node0 $node1 [expr {$ohms * $length}]]
        }
    }
    return $lines
}

# Two flipped rows share each rail and draw the same current from it, so
# one row sees twice the resistance of the 1.26 um rail.
proc row::network {values} {
    lassign [places $values] places length
    set straps [straps $length]
    set rail [expr {2 * [dict get $values rail_sheet] / [dict get $values rail_width]}]
    set track [expr {[dict get $values track_sheet] / [dict get $values track_width]}]
    return [list "* VDD rail" {*}[line vdd $places $straps $rail vdd] \
        "* VSS rail" {*}[line vss $places $straps $rail vss] \
        "* VBN line" {*}[line vbn $places {} $track {}]]
}

# DECK
# Each latch's supply current is read through its own zero-volt source
# between the VDD rail and the cell.
proc row::deck {schedule values header netlist} {
    variable sleepers
    variable sleeper
    variable neighbour
    set number {format %.12g}
    set step [{*}$number [expr {[dict get $schedule period] / $wake::steps}]]
    set lines [list "* wake-up of a row of $sleepers $sleeper beside $neighbour" \
        ".include \"$header\"" ".include \"$netlist\"" \
        "vdd vdd 0 {vdd}" "vss vss 0 0" "iref vdd iref 20u" \
        {*}[wake::stimulus $schedule] {*}[network $values] "* CELLS"]
    set lets {}
    foreach {instance cell} [cells] {
        if {$instance eq "bias"} {
            lappend lines "xbias iref vbn_bias vbp stby vdd_bias vss_bias $cell"
        } else {
            lappend lines "vsupply_$instance vdd_$instance supply_$instance 0" \
                "x$instance d d_b clk clk_b q_$instance q_b_$instance vbn_$instance vbp stby supply_$instance vss_$instance $cell"
            lappend lets "let $instance = i(vsupply_$instance)"
        }
        lappend lets "let vss_$instance = v(vss_$instance)"
    }
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran $step [{*}$number [dict get $schedule stop]] 0 $step" \
        "let stby = v(stby)" "let vbn = v(vbn_neighbour)" {*}$lets \
        "wrdata waves.data [lrange [columns] 1 end]" \
        "echo \"$runs::end_marker\"" "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# FIGURES
# The row is awake when the last sleep latch carries its share of its final
# current.
proc row::wake_time {waves window fall} {
    set time {}
    set last {}
    foreach name [sleeper_names] {
        set each [runs::tail_time $waves $name $window $fall]
        if {$time eq "" || $each > $time} {
            set time $each
            set last $name
        }
    }
    return [dict create time $time last $last]
}

# Greatest centred mean of any cell's VSS from the time given to the end of
# the run.
proc row::vss_rise {waves window from} {
    set rise {}
    set highest {}
    foreach instance [dict keys [cells]] {
        lassign [runs::centred $waves vss_$instance $window $from] times means
        set each [tcl::mathfunc::max {*}$means]
        if {$rise eq "" || $each > $rise} {
            set rise $each
            set highest $instance
        }
    }
    return [dict create rise $rise highest $highest]
}

proc row::judge {waves period fall} {
    set window [expr {2 * $period}]
    set wake [wake_time $waves $window $fall]
    set neighbour [runs::fall_share $waves neighbour $window $fall]
    set vbn [runs::fall_share $waves vbn $window $fall]
    set vss [vss_rise $waves $window [expr {$fall + [dict get $wake time]}]]
    return [dict create \
        wake_ns [expr {[dict get $wake time] * 1e9}] last [dict get $wake last] \
        neighbour_fall [dict get $neighbour share] \
        neighbour_before_ua [expr {[dict get $neighbour before] * 1e6}] \
        neighbour_least_ua [expr {[dict get $neighbour least] * 1e6}] \
        vbn_dip_mv [expr {([dict get $vbn before] - [dict get $vbn least]) * 1e3}] \
        vss_rise_mv [expr {[dict get $vss rise] * 1e3}] highest [dict get $vss highest]]
}

# Each span is kept short for CI: the last sleep latches settle within the
# settled share about 100 ns after STBY falls at tt and 175 ns at ss and
# 125 C, and each span adds about 10% to that. Another process takes the
# longest span.
proc row::awake {process} {
    variable awake_ns
    if {[dict exists $awake_ns $process]} {return [dict get $awake_ns $process]}
    return [tcl::mathfunc::max {*}[dict values $awake_ns]]
}

proc row::main {} {
    global env
    variable template
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_PROCESS} {
        if {![info exists env($name)]} {error "$name is not set: run this bench through signoff"}
    }
    set folder [file join [file normalize $env(SIGNOFF_DIR)] row]
    set schedule [wake::schedule [awake $env(SIGNOFF_PROCESS)]]
    set deck [deck $schedule [template $template] [file normalize $env(SIGNOFF_HEADER)] [file normalize $env(SIGNOFF_NETLIST)]]
    set waves [runs::simulate $folder $deck [columns]]
    set figures [judge $waves [dict get $schedule period] [dict get $schedule stby_fall]]
    puts "row: [dict get $figures last] is the last to wake; the VSS of [dict get $figures highest] rises most"
    foreach name {vbn_dip_mv neighbour_fall neighbour_before_ua neighbour_least_ua vss_rise_mv wake_ns} {
        runs::figure $name [format %.4g [dict get $figures $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch row::main message]} {
        puts stderr "row: $message"
        exit 1
    }
}
