package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
::tcltest::configure -singleproc 1 {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases char]
set build [expr {[info exists env(BUILD)] ? [file normalize $env(BUILD)] : [file join $root build]}]
set work [file join $build char test]
set config_path signoff/abba_latch.toml
cd $root
source [file join $root char char.tcl]

file delete -force $work
file mkdir $work

# HELPERS
proc case {name} {
    return [file join $::cases $name]
}

proc delay_names {} {
    set names {}
    for {set k 0} {$k < 9} {incr k} {
        lappend names {*}[char::edge_names $k]
    }
    return $names
}

# case log read as a run's
proc read_run {name {errors ""}} {
    set text [char::read_log [case $name] [expr {$errors eq "" ? [file join $::work none.err] : [case $errors]}]]
    return [char::values $text [delay_names] $name]
}

proc run_tool {script args} {
    set channel [open |[list [info nameofexecutable] [file join $::root char $script] {*}$args 2>@1] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {return -options $options $message}
        set status [lindex $code 2]
    }
    return [list $status [string trim $output]]
}

proc copy_case {name} {
    set path [file join $::work $name]
    file copy -force [case $name] $path
    return $path
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# figures of a clean rise
proc edge_values {args} {
    set values [dict create start_0 0.85 end_0 1.2 before_end_0 1.2 \
        delay_first_0 3e-11 delay_last_0 3e-11 slew_first_0 6e-11 slew_last_0 6e-11]
    dict for {name value} $args {
        dict set values ${name}_0 $value
    }
    return $values
}

set bounds {0.9 1.15}

# NGSPICE OUTPUT
test char-log-good {a whole log gives every figure of its nine copies} -body {
    set values [read_run delay.out]
    list [dict size $values] [dict get $values delay_first_0] [dict get $values end_8]
} -result {63 2.827028e-11 1.199111}

test char-log-missing {a run that left no log fails} -body {
    read_run delay_absent.out
} -returnCodes error -match glob -result {no ngspice output */delay_absent.out}

test char-log-blank {an empty log fails} -body {
    read_run delay_blank.out
} -returnCodes error -match glob -result {ngspice stopped before the end of its run*}

test char-log-truncated {a log that stops halfway fails} -body {
    read_run delay_truncated.out
} -returnCodes error -match glob -result {ngspice stopped before the end of its run*}

test char-log-garbled {a garbled value fails} -body {
    read_run delay_garbled.out
} -returnCodes error -result {delay_garbled.out: slew_first_4 is "1.01x69e-10", no number}

test char-log-nan {a value of nan fails} -body {
    read_run delay_nan.out
} -returnCodes error -result {delay_nan.out: delay_first_7 is "nan", no number}

test char-log-measure-missing {a log that lacks one measurement fails} -body {
    read_run delay_missing.out
} -returnCodes error -result {delay_missing.out has no value of slew_last_4}

test char-log-measure-failed {a measurement that ngspice could not make fails} -body {
    read_run delay_failed.out delay_failed.err
} -returnCodes error -match glob -result {ngspice failed: meas tran slew_last_4 * failed!*}

test char-log-twice {a measurement given twice fails} -body {
    read_run delay_twice.out
} -returnCodes error -result {delay_twice.out gives delay_first_2 twice}

test char-log-error {an error on stderr fails a whole log} -body {
    read_run delay.out delay_error.err
} -returnCodes error -match glob -result {ngspice failed: Error: unknown subckt*}

test char-values-huge {a value just past 1e100 is taken for garbage} -body {
    char::values "power_0 = 1.01e100\n" power_0 text
} -returnCodes error -result {text: power_0 is "1.01e100", no number}

test char-values-large {a value just under 1e100 is a number} -body {
    char::values "power_0 = 0.99e100\n" power_0 text
} -result {power_0 9.9e+99}

test char-values-empty {a name with no value fails} -body {
    char::values "power_0 =\n" power_0 text
} -returnCodes error -result {text: power_0 is "", no number}

test char-run-no-ngspice {a machine without ngspice fails the run} -setup {
    set path $env(PATH)
    set env(PATH) [file join $work nothing]
} -body {
    char::run_ngspice [file join $work no_ngspice] no_ngspice "* nothing\n.end\n"
} -cleanup {
    set env(PATH) $path
} -returnCodes error -match glob -result {ngspice did not run: *}

test char-run-bad-deck {a deck that ngspice rejects fails the run} -body {
    char::run_ngspice [file join $work bad_deck] bad_deck \
        "* bad deck\nx1 a b nosuchcell\n.control\nop\necho \"$char::end_marker\"\nquit\n.endc\n.end\n"
} -returnCodes error -match glob -result {ngspice failed: *nosuchcell*}

# PICKS
test char-pick-capacitance {the greater charge gives a pin's capacitance, in either order} -body {
    list [char::pin_capacitance {1e-15 -3e-15} 0.1] [char::pin_capacitance {-3e-15 1e-15} 0.1]
} -result {3e-14 3e-14}

test char-pick-lightest {the lightest load of the index, in either order} -body {
    list [char::lightest {0.04 0.005}] [char::lightest {0.005 0.04}]
} -result {0.005 0.005}

test char-pick-longest-ramp {the longest ramp sets the edges' time, in either order} -body {
    set expected [expr {$char::lead + [char::ramp_duration 0.12] / 2}]
    list [expr {[char::edge_middle {0.02 0.12}] == $expected}] [expr {[char::edge_middle {0.12 0.02}] == $expected}]
} -result {1 1}

test char-pick-specify-middle {specify takes the middle entry of each table} -body {
    set verilog [copy_case marked.v]
    char::rewrite_specify $verilog [char::read_liberty [case table.lib]] cases_tt
    set channel [open $verilog r]
    set lines [split [read $channel] \n]
    close $channel
    lsearch -inline $lines "*(A => Y)*"
} -result {        (A => Y) = (0.0220, 0.0520);}

# LIMITS
test char-limit-edge-good {a clean edge gives its delay and slew} -body {
    char::edge_figures [edge_values] 0 Y rise $bounds
} -result {3e-11 6e-11}

test char-limit-settled {an output that still moves by just over its share of the swing fails} -body {
    set drift [expr {1.01 * $char::settled_share * 0.35}]
    char::edge_figures [edge_values before_end [expr {1.2 - $drift}]] 0 Y rise $bounds
} -returnCodes error -match glob -result {Y has not settled: *}

test char-limit-settled-inside {an output that moves by just under its share of the swing passes} -body {
    set drift [expr {0.99 * $char::settled_share * 0.35}]
    char::edge_figures [edge_values before_end [expr {1.2 - $drift}]] 0 Y rise $bounds
} -result {3e-11 6e-11}

test char-limit-delay-crossings {a last delay crossing just past the spread fails} -body {
    char::edge_figures [edge_values delay_last [expr {3e-11 + 1.01 * $char::crossing_spread}]] 0 Y rise $bounds
} -returnCodes error -result {Y crosses its thresholds more than once}

test char-limit-slew-crossings {a last slew crossing just past the spread fails} -body {
    char::edge_figures [edge_values slew_last [expr {6e-11 - 1.01 * $char::crossing_spread}]] 0 Y rise $bounds
} -returnCodes error -result {Y crosses its thresholds more than once}

test char-limit-slew-zero {a slew of zero fails} -body {
    char::edge_figures [edge_values slew_first 0 slew_last 0] 0 Y rise $bounds
} -returnCodes error -match glob -result {Y has a slew of 0 s}

test char-limit-start-level {an output that starts just above its highest 0 fails} -body {
    char::edge_figures [edge_values start 0.901] 0 Y rise $bounds
} -returnCodes error -result {Y is 0.9010 V before its edge, above its highest 0 (0.9000 V)}

test char-limit-end-level {an output that ends just below its lowest 1 fails} -body {
    char::edge_figures [edge_values end 1.149 before_end 1.149] 0 Y rise $bounds
} -returnCodes error -result {Y is 1.1490 V after its edge, below its lowest 1 (1.1500 V)}

test char-limit-function-level {a rest level that its function contradicts fails} -body {
    char::check_level Y_b 1.2 0 $bounds "at A&!A_b"
} -returnCodes error -result {Y_b is 1.2000 V at A&!A_b, above its highest 0 (0.9000 V)}

test char-limit-bias-volts {a bias pin that moves just under the least voltage fails} -body {
    char::bias_figure VBN 1e-13 [expr {0.99 * $char::bias_least_volts}]
} -returnCodes error -match glob -result {VBN hardly moves in AC*}

test char-limit-bias-capacitance {a bias capacitance of zero fails} -body {
    char::bias_figure VBN 0 1.0
} -returnCodes error -match glob -result {VBN shows a capacitance of 0 F*}

test char-limit-bias-good {a positive bias capacitance passes} -body {
    char::bias_figure VBN 1.7e-13 [expr {1.01 * $char::bias_least_volts}]
} -result 1.7e-13

test char-limit-power {a state that takes no power fails} -body {
    char::check_power cml_buf_x1 A&!A_b 0.0
} -returnCodes error -result {cml_buf_x1 takes 0 W at A&!A_b}

# CONFIGURATION
test char-config-kit {a configuration of another kit fails} -body {
    char::read_config [case nokit.toml]
} -returnCodes error -match glob -result {*kit nokit is not ihp-sg13g2*}

test char-config-missing {a missing configuration fails} -body {
    char::read_config [case absent.toml]
} -returnCodes error -match glob -result {cannot read configuration */absent.toml: no such file}

test char-config-corner {a corner the configuration lacks fails} -body {
    char::corner [char::read_config $config_path] ff
} -returnCodes error -match glob -result {signoff/abba_latch.toml has no corner ff*}

test char-config-levels {levels come from the configuration, as arithmetic on vdd} -body {
    set config [char::read_config $config_path]
    set settings [char::cell_settings $config cml_buf_x1]
    char::levels $settings [char::corner $config ss] A {0 1}
} -result {0.7300000000000001 1.08}

test char-config-levels-equal {levels whose high is not above their low fail} -body {
    char::levels {levels {A {{vdd - 0.35} {vdd - 0.35}}}} {vdd 1.2 params {}} A {0 1}
} -returnCodes error -result {levels of A: vdd - 0.35 is not above vdd - 0.35}

test char-config-fixture-own {cml_bias takes the place of its own instance in the library's fixture} -body {
    set config [char::read_config $config_path]
    set setup [char::setup $config cml_bias tt]
    set library_lines [lmap line [split [dict get $config library fixture] \n] {
        if {[string trim $line] eq ""} continue
        set line
    }]
    list [expr {[llength [dict get $setup fixture]] == [llength $library_lines] - 1}] \
        [lsearch -nocase -glob [dict get $setup fixture] "* cml_bias"]
} -result {1 -1}

test char-config-volts {a level that is no arithmetic on vdd fails} -body {
    char::volts {vdd - [exit 3]} {vdd 1.2 params {}}
} -returnCodes error -result {vdd - [exit 3] is no voltage: give a number or arithmetic on vdd}

test char-config-legal {a legal expression other than pairs fails} -body {
    char::legal_pairs {legal "A | A_b"} {A A_b}
} -returnCodes error -match glob -result {*reads pairs such as A ^ A_b*}

test char-config-states {pairs keep the states that legal allows} -body {
    char::legal_states {A A_b} [char::legal_pairs {legal "A ^ A_b"} {A A_b}]
} -result {{A 0 A_b 1} {A 1 A_b 0}}

test char-config-side-states {an arc with two side states fails} -body {
    set setup [dict create pairs {} functions {Y A&B|A&C} \
        states {{A 0 B 1 C 0} {A 0 B 0 C 1} {A 0 B 0 C 0} {A 1 B 1 C 0}}]
    char::arc_start $setup A Y rise
} -returnCodes error -result {Y switches with A from 2 side states; the characteriser takes one}

test char-config-no-arc {an arc that its function never shows fails} -body {
    char::arc_start [dict create pairs {} functions {Y B} states {{A 0 B 1}}] A Y rise
} -returnCodes error -result {no edge of A switches Y}

test char-lef-size {a LEF without SIZE fails} -body {
    char::read_lef [case no_size.lef] cml_buf_x1
} -returnCodes error -match glob -result {*no_size.lef: cml_buf_x1 has no SIZE}

test char-lef-area {area is the committed LEF's SIZE} -body {
    set macro [char::read_lef lef/cml_buf_x1.lef cml_buf_x1]
    format %.4f [expr {[dict get $macro width] * [dict get $macro height]}]
} -result 341.1072

test char-netlist-missing {a cell without its extracted netlist fails} -body {
    char::subcircuit_ports [case absent.spice] cml_buf_x1
} -returnCodes error -match glob -result {cannot read netlist */absent.spice: no such file*}

# LIBERTY AND VERILOG
test char-liberty-garbled {a garbled Liberty fails} -body {
    char::read_liberty [case garbled.lib]
} -returnCodes error -match glob -result {*garbled.lib: unreadable Liberty at line 12, where ; should stand}

test char-specify-no-markers {a Verilog file without the markers fails} -body {
    run_tool specify.tcl [case table.lib] [copy_case no_markers.v]
} -match glob -result {1 {specify: */no_markers.v needs one line*}}

test char-specify-swapped-markers {markers in the wrong order fail} -body {
    run_tool specify.tcl [case table.lib] [copy_case swapped_markers.v]
} -match glob -result {1 {specify: */swapped_markers.v needs one line*}}

test char-assemble-missing {a cell that was not characterised fails the library} -body {
    run_tool assemble.tcl $config_path tt [file join $work empty] [file join $work lib empty.lib]
} -match glob -result {1 {assemble: no characterised group of cml_bias at tt*}}

test char-assemble-stale {a group characterised at other conditions fails the library} -setup {
    set folder [file join $work stale]
    set config [char::read_config $config_path]
    foreach cell {cml_bias cml_buf_x1} {
        write_text [file join $folder $cell ss $cell.lib] \
            "[char::fragment_title $cell ss [char::corner $config tt]]\n  cell ($cell) \{\n  \}\n"
    }
} -body {
    run_tool assemble.tcl $config_path ss $folder [file join $work lib stale.lib]
} -match glob -result {1 {assemble: */cml_bias/ss/cml_bias.lib was not characterised at ss*}}

# INDEPENDENT COMPARISON
# A flat deck of its own, with the cell, its fixture and one load point;
# ngspice writes the waves and the crossings are found here.
proc crossing {times volts level rising} {
    for {set at 1} {$at < [llength $times]} {incr at} {
        set before [expr {[lindex $volts $at-1] - $level}]
        set after [expr {[lindex $volts $at] - $level}]
        if {$rising ? ($before < 0 && $after >= 0) : ($before > 0 && $after <= 0)} {
            set t0 [lindex $times $at-1]
            set t1 [lindex $times $at]
            return [expr {$t0 + ($t1 - $t0) * $before / ($before - $after)}]
        }
    }
    error "no crossing of $level V"
}

test char-independent-tt {a delay and a slew of cml_buf_x1 at tt, from waves, agree with the tables within 5% or 2 ps} -body {
    set library [char::read_liberty [file join $build lib abba_latch_tt.lib]]
    set config [char::read_config $config_path]
    set corner [char::corner $config tt]
    set settings [char::cell_settings $config cml_buf_x1]
    lassign [char::levels $settings $corner A {}] low high
    set cell [lindex [lmap group [char::liberty_children $library cell] {
        if {[lindex [dict get $group arguments] 0] ne "cml_buf_x1"} continue
        set group
    }] 0]
    set pin [lindex [lmap group [char::liberty_children $cell pin] {
        if {[lindex [dict get $group arguments] 0] ne "Y"} continue
        set group
    }] 0]
    set timing [lindex [char::liberty_children $pin timing] 0]
    set delay_table [char::liberty_table [lindex [char::liberty_children $timing cell_rise] 0]]
    set slew_table [char::liberty_table [lindex [char::liberty_children $timing rise_transition] 0]]
    set slew [lindex [dict get $delay_table index_1] 1]
    set load [lindex [dict get $delay_table index_2] 1]
    set stated_delay [expr {[lindex [dict get $delay_table rows] 1 1] * 1e-9}]
    set stated_slew [expr {[lindex [dict get $slew_table rows] 1 1] * 1e-9}]

    set shares [lmap name {input_threshold_pct_rise output_threshold_pct_rise slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise} {
        expr {[lindex [char::liberty_attribute $library $name] 0] / 100.0}
    }]
    lassign $shares input_share output_share lower_share upper_share
    set ramp [expr {$slew * 1e-9 / ($upper_share - $lower_share)}]
    set start 0.2e-9
    set lines [list "* independent check" {*}[char::model_lines $corner] ".temp [dict get $corner temp]"]
    foreach cell_name {cml_buf_x1 cml_bias} {
        lappend lines ".include \"[file normalize [format $char::extracted $cell_name]]\""
    }
    lappend lines "xdut a a_b y y_b vbn vbp stby vdd vss cml_buf_x1" "vvdd vdd 0 [dict get $corner vdd]" "vvss vss 0 0" \
        "vstby stby 0 [char::volts [dict get $settings bias STBY] $corner]" {*}[split [dict get $config library fixture] \n] \
        "va a 0 pwl(0 $low $start $low [expr {$start + $ramp}] $high)" \
        "va_b a_b 0 pwl(0 $high $start $high [expr {$start + $ramp}] $low)" \
        "cy y 0 ${load}p" "cy_b y_b 0 ${load}p" \
        ".control" "set num_threads=1" "set wr_singlescale" "tran 0.5p 2.5n 0 1p" "wrdata waves.txt v(a) v(y)" \
        "echo \"$char::end_marker\"" "quit" ".endc" ".end"
    set folder [file join $work independent]
    char::run_ngspice $folder independent "[join $lines \n]\n"
    set times {}
    set inputs {}
    set outputs {}
    set channel [open [file join $folder waves.txt]]
    foreach line [split [string trim [read $channel]] \n] {
        lassign $line time input output
        lappend times $time
        lappend inputs $input
        lappend outputs $output
    }
    close $channel
    set first [lindex $outputs 0]
    set last [lindex $outputs end]
    set input_time [crossing $times $inputs [expr {$low + $input_share * ($high - $low)}] 1]
    set delay [expr {[crossing $times $outputs [expr {$first + $output_share * ($last - $first)}] 1] - $input_time}]
    set slew [expr {[crossing $times $outputs [expr {$first + $upper_share * ($last - $first)}] 1]
                  - [crossing $times $outputs [expr {$first + $lower_share * ($last - $first)}] 1]}]
    set faults {}
    foreach {name measured stated} [list delay $delay $stated_delay slew $slew $stated_slew] {
        if {abs($stated - $measured) > max(0.05 * $measured, 2e-12)} {
            lappend faults "$name: table [format %.2f [expr {$stated * 1e12}]] ps, waves [format %.2f [expr {$measured * 1e12}]] ps"
        }
    }
    join $faults "; "
} -result {}

test char-cases-used {every case in tests/cases/char is read by a test} -body {
    set channel [open [info script] r]
    set text [read $channel]
    close $channel
    lsort [lmap path [glob -directory $cases *] {
        if {[string first [file tail $path] $text] >= 0} continue
        file tail $path
    }]
} -result {}

# SUMMARY
# cleanupTests clears the counts, so they are read first.
set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
if {$failed > 0 || $passed == 0} {exit 1}
