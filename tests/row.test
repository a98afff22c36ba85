package require tcltest
namespace import ::tcltest::*
configure -singleproc 1

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases row]
source [file join $root benches row.tcl]
set scratch [file join $root build tests row]
file delete -force $scratch
file mkdir $scratch
cd $root

proc case {name} {
    return [row::read_waves [file join $::cases $name.data]]
}

# The cases are sampled where their piecewise-linear columns bend. STBY
# falls at 10 ns and the means span 2 ns. In the good case every sleep latch
# ramps to 200 uA from 10 ns to 40 ns, VBN and the neighbour dip by 5 mV and
# 10 uA from 13 ns to 17 ns, and each VSS ramps to its final value by 40 ns:
# 1 mV at cml_bias, 2 mV at the neighbour, 3 mV at sleeper_8, 2.5 mV at the
# others.
proc figures {name} {
    set figures [row::judge [case $name] 1e-9 10e-9]
    return [list [format %.4f [dict get $figures wake_ns]] [dict get $figures last] \
        [format %.4f [dict get $figures vss_rise_mv]] [dict get $figures highest] \
        [format %.4f [dict get $figures vbn_dip_mv]] [format %.4f [dict get $figures neighbour_fall]]]
}

proc figure {name key} {
    return [format %.4f [dict get [row::judge [case $name] 1e-9 10e-9] $key]]
}

# FIGURES
test row-good {every figure of the good case} -body {
    figures good
} -result {27.0000 sleeper_1 3.0000 sleeper_8 5.0000 0.0500}

# WAKE-UP TIME
test wake-last-first {the last latch to wake is found when it is the first of the row} -body {
    lrange [figures wake_last_first] 0 1
} -result {45.0000 sleeper_1}

test wake-last-last {the last latch to wake is found when it is the last of the row} -body {
    lrange [figures wake_last_last] 0 1
} -result {45.0000 sleeper_16}

test wake-inside {a latch that ramps until 65 ns reaches 90% 49.5 ns after STBY falls} -body {
    lrange [figures wake_inside] 0 1
} -result {49.5000 sleeper_9}

test wake-past {a latch that ramps until 66 ns reaches 90% 50.4 ns after STBY falls} -body {
    lrange [figures wake_past] 0 1
} -result {50.4000 sleeper_9}

test wake-moving {a latch still rising at the end of the run fails} -body {
    figures sleeper_moving
} -returnCodes error -match glob -result {the sleeper_12 current is still moving at the end of the run*}

test wake-asleep {a latch that never wakes fails} -body {
    figures sleeper_asleep
} -returnCodes error -match glob -result {the sleeper_5 tail carries 0 uA when STBY falls*}

# VSS RISE
test vss-first {the highest VSS is found at the first cell of the row} -body {
    lrange [figures vss_first] 2 3
} -result {4.0000 bias}

test vss-last {the highest VSS is found at the last cell of the row} -body {
    lrange [figures vss_last] 2 3
} -result {4.0000 neighbour}

test vss-inside {a VSS that settles at 4.98 mV} -body {
    figure vss_inside vss_rise_mv
} -result 4.9800

test vss-past {a VSS that settles at 5.02 mV} -body {
    figure vss_past vss_rise_mv
} -result 5.0200

test vss-early {a 6 mV rise while the row is still waking does not count} -body {
    lrange [figures vss_early] 2 3
} -result {3.0000 sleeper_8}

# VBN DIP AND NEIGHBOUR
test vbn-inside {a VBN dip of 7.95 mV} -body {
    figure vbn_inside vbn_dip_mv
} -result 7.9500

test vbn-past {a VBN dip of 8.05 mV} -body {
    figure vbn_past vbn_dip_mv
} -result 8.0500

test vbn-deeper-first {the deeper of two VBN dips is found when it comes first} -body {
    figure vbn_deeper_first vbn_dip_mv
} -result 7.0000

test vbn-deeper-last {the deeper of two VBN dips is found when it comes last} -body {
    figure vbn_deeper_last vbn_dip_mv
} -result 7.0000

test neighbour-inside {a neighbour that falls to 180.2 uA from 200 uA} -body {
    figure neighbour_inside neighbour_fall
} -result 0.0990

test neighbour-past {a neighbour that falls to 179.8 uA from 200 uA} -body {
    figure neighbour_past neighbour_fall
} -result 0.1010

# RUN FILES
test waves-missing {a missing wave file fails} -body {
    case absent
} -returnCodes error -match glob -result {no waves */absent.data}

test waves-garbled {a garbled line fails} -body {
    case garbled
} -returnCodes error -match glob -result {*line 5: "2O0e-6" is no number}

test waves-ragged {a line with a missing field fails} -body {
    case ragged
} -returnCodes error -match glob -result {*line 4 has 37 fields for 38 columns}

test waves-missing-column {a wave file without the neighbour's VSS fails} -body {
    case missing_column
} -returnCodes error -match glob -result {*its columns are "time stby vbn neighbour sleeper_1 * vss_sleeper_16", not *}

# TEMPLATE
test template-read {the widths and sheets of the template} -body {
    set values [row::template [file join $cases template.spice]]
    lmap name {rail_sheet rail_width track_sheet track_width width_cml_bias width_cml_dlatch_r_sleep width_cml_dlatch_r} {
        dict get $values $name
    }
} -result {0.135 1.26 0.103 0.30 81.600 36.960 24.960}

test template-missing {a template without the Metal2 sheet fails} -body {
    row::template [file join $cases template_old.spice]
} -returnCodes error -match glob -result {*template_old.spice: no number for track_sheet}

# RAIL NETWORK
# The case template is the one of the soft-start sleep latch. sleeper_1
# stands at 81.6 + 36.96 / 2 = 100.08 um. The straps stand every 90 um from
# the neighbour's end at 697.92 um, so the nearest are at 67.92 um and
# 157.92 um, 32.16 um and 57.84 um away. Two rows share the 1.26 um rail:
# 2 * 0.135 / 1.26 = 0.214286 Ohm/um, so 6.8914 Ohm on one side and
# 12.3943 Ohm on the other, in parallel 4.4289 Ohm, and 1 mA raises
# sleeper_1's VSS by 4.4289 mV and lowers its VDD as much. The VBN line runs
# from cml_bias's centre at 40.8 um to the neighbour's at
# 697.92 - 24.96 / 2 = 685.44 um: 644.64 um at 0.103 / 0.30 = 0.343333
# Ohm/um, 221.33 Ohm.
proc operating_point {lines expressions} {
    set folder [file join $::scratch network]
    file mkdir $folder
    set handle [open [file join $folder network.sp] w]
    puts $handle [join [list "* rail network of the row bench" "vdd vdd 0 1.2" "vss vss 0 0" {*}$lines \
        ".control" "op" {*}[concat {*}[lmap {name expression} $expressions {list "let $name = $expression" "echo \"$name = \$&$name\""}]] \
        "echo \"$runs::end_marker\"" "quit" ".endc" ".end"] \n]
    close $handle
    set here [pwd]
    cd $folder
    catch {exec ngspice -b network.sp >& network.log}
    cd $here
    runs::check_log [file join $folder network.log]
    set found {}
    foreach line [split [runs::read_text [file join $folder network.log]] \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {dict set found $name $value}
    }
    return $found
}

test network-hand {1 mA at sleeper_1 on each rail and at the neighbour's end of VBN against the hand values} -body {
    set values [row::template [file join $cases template.spice]]
    set found [operating_point [list {*}[row::network $values] \
        "ivss 0 vss_sleeper_1 1m" "ivdd vdd_sleeper_1 0 1m" "vhold vbn_bias 0 0" "ivbn 0 vbn_neighbour 1m"] \
        {vss_rise v(vss_sleeper_1) vdd_drop v(vdd)-v(vdd_sleeper_1) vbn_rise v(vbn_neighbour)}]
    lmap name {vss_rise vdd_drop vbn_rise} {format %.2f [expr {[dict get $found $name] * 1e3}]}
} -result {4.43 4.43 221.33}

test network-straps {no two straps lie more than 90 um apart, and both ends of the row have one} -body {
    lassign [row::places [row::template [file join $cases template.spice]]] places length
    set straps [row::straps $length]
    set widest 0
    for {set at 1} {$at < [llength $straps]} {incr at} {
        set widest [expr {max($widest, [lindex $straps $at] - [lindex $straps $at-1])}]
    }
    list [lindex $straps 0] [format %.2f [lindex $straps end]] [format %.2f $widest] [llength $straps]
} -result {0.0 697.92 90.00 9}

# DECK
test deck-stimulus {the row is driven by the wake bench's STBY, CLK and D} -body {
    set schedule [wake::schedule 110]
    set deck [split [row::deck $schedule [row::template [file join $cases template.spice]] header.spice cells.spice] \n]
    set missing {}
    foreach line [wake::stimulus $schedule] {
        if {$line ni $deck} {lappend missing $line}
    }
    list $missing [lsearch -inline -glob $deck {tran *}]
} -result {{} {tran 5e-11 1.2e-07 0 5e-11}}

test deck-cells {each latch sits on its own rail and line nodes, with its supply read on its own} -body {
    set deck [row::deck [wake::schedule 110] [row::template [file join $cases template.spice]] header.spice cells.spice]
    list [llength [regexp -all -inline -line {^xsleeper_\d+ .* cml_dlatch_r_sleep$} $deck]] \
        [regexp -inline -line {^xsleeper_7 .*$} $deck] [regexp -inline -line {^vsupply_sleeper_7 .*$} $deck] \
        [regexp -inline -line {^xneighbour .*$} $deck] [regexp -inline -line {^xbias .*$} $deck]
} -result {16 {{xsleeper_7 d d_b clk clk_b q_sleeper_7 q_b_sleeper_7 vbn_sleeper_7 vbp stby supply_sleeper_7 vss_sleeper_7 cml_dlatch_r_sleep}} {{vsupply_sleeper_7 vdd_sleeper_7 supply_sleeper_7 0}} {{xneighbour d d_b clk clk_b q_neighbour q_b_neighbour vbn_neighbour vbp stby supply_neighbour vss_neighbour cml_dlatch_r}} {{xbias iref vbn_bias vbp stby vdd_bias vss_bias cml_bias}}}

test awake-spans {the awake span by process, and the longest for another} -body {
    lmap process {tt ss ff} {row::awake $process}
} -result {110 190 190}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
