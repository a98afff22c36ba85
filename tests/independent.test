package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
::tcltest::configure -singleproc 1 {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases independent]
set work [file join $root build independent test]
set config_path signoff/abba_latch.toml
cd $root
source [file join $root check independent.tcl]

file delete -force $work
file mkdir $work

# HELPERS
proc case {name} {
    return [file join $::cases $name]
}

proc edges {} {
    return [independent::read_waves [case edges.data] {v(a) v(y) v(y_b) v(glitch)}]
}

proc nanoseconds {seconds} {
    return [format %.6g [expr {$seconds * 1e9}]]
}

proc table {name} {
    return [independent::read_liberty [case $name]]
}

proc run_check {args} {
    set channel [open |[list [info nameofexecutable] [file join $::root check independent.tcl] {*}$args 2>@1] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {return -options $options $message}
        set status [lindex $code 2]
    }
    return [list $status $output]
}

set times {edge 0.2e-9 track 0.2e-9 end 1.0e-9}
set drive {0.85 1.2}
set bounds {0.9 1.15}

# WRDATA FILES
test independent-waves-good {a wrdata file gives each column} -body {
    set waves [edges]
    list [llength [dict get $waves time]] [lindex [dict get $waves v(y)] 4] [lindex [dict get $waves time] end]
} -result {11 1.0 1e-9}

test independent-waves-missing {a missing wrdata file fails} -body {
    independent::read_waves [case absent.data] {v(a) v(y) v(y_b) v(glitch)}
} -returnCodes error -match glob -result {no waves */absent.data}

test independent-waves-garbled {a garbled number fails} -body {
    independent::read_waves [case garbled.data] {v(a) v(y) v(y_b) v(glitch)}
} -returnCodes error -match glob -result {*garbled.data: line 6: "1.00O00000e+00" is no number}

test independent-waves-short {a line short of a field fails} -body {
    independent::read_waves [case short_line.data] {v(a) v(y) v(y_b) v(glitch)}
} -returnCodes error -match glob -result {*short_line.data: line 7 has 3 fields for 5 columns}

test independent-waves-backwards {a time that goes back fails} -body {
    independent::read_waves [case backwards.data] {v(a) v(y) v(y_b) v(glitch)}
} -returnCodes error -match glob -result {*backwards.data: time does not rise at line 8}

test independent-waves-names {columns other than the deck's vectors fail} -body {
    independent::read_waves [case misnamed.data] {v(a) v(y) v(y_b) v(glitch)}
} -returnCodes error -match glob -result {*misnamed.data: its columns are "time v(a) v(y) v(yb) v(glitch)", not *}

test independent-waves-empty {a header without samples fails} -body {
    independent::read_waves [case header_only.data] {v(a) v(y) v(y_b) v(glitch)}
} -returnCodes error -match glob -result {*header_only.data holds no waves}

# CROSSINGS
test independent-crossing-rise {a rising edge crosses between samples} -body {
    nanoseconds [independent::crossing [edges] v(y) 1.025 rise 0 1e-9]
} -result 0.4125

test independent-crossing-fall {a falling edge crosses between samples} -body {
    nanoseconds [independent::crossing [edges] v(y_b) 1.025 fall 0 1e-9]
} -result 0.4125

test independent-crossing-on-sample {a sample on the level is the crossing} -body {
    nanoseconds [independent::crossing [edges] v(a) 1.025 rise 0 1e-9]
} -result 0.3

test independent-crossing-never {an edge that never reaches the level fails} -body {
    independent::crossing [edges] v(y) 1.25 rise 0 1e-9
} -returnCodes error -result {v(y) never crosses 1.2500 V between 0 and 1 ns}

test independent-crossing-sense {an edge of the wrong sense fails} -body {
    independent::crossing [edges] v(y_b) 1.025 rise 0 1e-9
} -returnCodes error -result {v(y_b) crosses 1.0250 V between 0 and 1 ns the wrong way: it should rise}

test independent-crossing-twice {a wave that crosses three times fails} -body {
    independent::crossing [edges] v(glitch) 1.0 rise 0 1e-9
} -returnCodes error -result {v(glitch) crosses 1.0000 V between 0 and 1 ns 3 times}

test independent-crossing-window {a crossing outside the window does not count} -body {
    independent::crossing [edges] v(y) 1.025 rise 0.5e-9 1e-9
} -returnCodes error -result {v(y) never crosses 1.0250 V between 0.5 and 1 ns}

# LEVELS
set drift {time {0 1e-10 2e-10 3e-10} v {1.0 1.0 1.0 1.0}}

test independent-settled-inside {drift just under the limit passes, upward and downward} -body {
    list [independent::settled [dict replace $drift v {1.0 1.0 1.0 1.00099}] v 3e-10 3e-10 0.001] \
        [independent::settled [dict replace $drift v {1.00099 1.0 1.0 1.0}] v 3e-10 3e-10 0.001]
} -result {1.00099 1.0}

test independent-settled-up {drift just past the limit fails, greatest last} -body {
    independent::settled [dict replace $drift v {1.0 1.0 1.0 1.00101}] v 3e-10 3e-10 0.001
} -returnCodes error -match glob -result {v has not settled: it moves by 1.01 mV in the 0.3 ns before 0.3 ns*}

test independent-settled-down {drift just past the limit fails, greatest first} -body {
    independent::settled [dict replace $drift v {1.00101 1.0 1.0 1.0}] v 3e-10 3e-10 0.001
} -returnCodes error -match glob -result {v has not settled: it moves by 1.01 mV*}

test independent-value-outside {a value after the last sample fails} -body {
    independent::value_at [edges] v(y) 1.1e-9
} -returnCodes error -result {v(y) has no value at 1.1 ns}

# MEASUREMENT
test independent-measure-good {a clean pair of edges gives delay, slew and swing} -body {
    set figures [independent::measure [edges] v(a) v(y) $drive $bounds $times]
    list [nanoseconds [dict get $figures delay]] [nanoseconds [dict get $figures slew]] [format %.4f [dict get $figures swing]]
} -result {0.1125 0.12 0.3500}

test independent-measure-low-start {an output just above its highest 0 before its edge fails} -body {
    independent::measure [edges] v(a) v(y) $drive {0.849 1.15} $times
} -returnCodes error -result {v(y) is 850.00 mV in tracking, above its highest 0 (849.00 mV)}

test independent-measure-high-end {an output just under its lowest 1 after its edge fails} -body {
    independent::measure [edges] v(a) v(y) $drive {0.9 1.201} $times
} -returnCodes error -result {v(y) is 1200.00 mV after its edge, below its lowest 1 (1201.00 mV)}

test independent-measure-input-short {an input that stops short of 80% of its levels fails} -body {
    independent::measure [edges] v(a) v(y) {0.85 1.3} $bounds $times
} -returnCodes error -match glob -result {v(a) never crosses 1.2100 V*}

test independent-measure-wrong-sense {an output that falls where it should rise fails} -body {
    independent::measure [edges] v(a) v(y_b) $drive {1.3 0.8} $times
} -returnCodes error -match glob -result {v(y_b) crosses 1.0250 V * the wrong way: it should rise}

# LIBERTY
test independent-liberty-table {a table with the template's index, in seconds and farads} -body {
    set table [independent::timing_table [table table.lib] cml_buf_x1 Y A combinational cell_rise]
    list [lmap value [dict get $table slews] {nanoseconds $value}] [lmap value [dict get $table loads] {format %.6g [expr {$value * 1e12}]}] \
        [lmap value [lindex [dict get $table rows] 2] {nanoseconds $value}]
} -result {{0.02 0.05 0.12} {0.005 0.02 0.04} {0.05 0.07 0.1}}

test independent-liberty-units {a Liberty in ps and fF reads in seconds and farads} -body {
    set table [independent::timing_table [table units.lib] cml_buf_x1 Y A combinational cell_rise]
    list [format %.6g [lindex [dict get $table slews] 0]] [format %.6g [lindex [dict get $table loads] 0]] \
        [format %.6g [lindex [dict get $table rows] 0 0]]
} -result {2e-14 5e-18 1e-14}

test independent-liberty-arc-type {the arc of the stated type is taken beside another from its pin} -body {
    set table [independent::timing_table [table table.lib] cml_dlatch_r Q CLK rising_edge cell_rise]
    lmap value [lindex [dict get $table rows] 1] {nanoseconds $value}
} -result {0.3 0.4}

test independent-liberty-missing {a missing Liberty fails} -body {
    independent::read_liberty [case absent.lib]
} -returnCodes error -match glob -result {cannot read Liberty */absent.lib: no such file}

test independent-liberty-garbled {a statement without its semicolon fails} -body {
    independent::read_liberty [case garbled.lib]
} -returnCodes error -match glob -result {*garbled.lib: unreadable Liberty at line 36, where ; should stand}

test independent-liberty-open-comment {a comment without its end fails} -body {
    independent::read_liberty [case open_comment.lib]
} -returnCodes error -match glob -result {*open_comment.lib: a comment at line * has no end}

test independent-liberty-no-cell {a missing cell fails} -body {
    independent::timing_table [table table.lib] cml_nothing Y A combinational cell_rise
} -returnCodes error -result {library (cases) has no cell (cml_nothing)}

test independent-liberty-no-pin {a missing pin fails} -body {
    independent::timing_table [table table.lib] cml_buf_x1 Z A combinational cell_rise
} -returnCodes error -result {cell (cml_buf_x1) has no pin (Z)}

test independent-liberty-no-arc {a missing arc fails} -body {
    independent::timing_table [table table.lib] cml_dlatch_r Q CLK falling_edge cell_rise
} -returnCodes error -result {pin Q of cml_dlatch_r has no falling_edge arc from CLK}

test independent-liberty-no-table {a missing table fails} -body {
    independent::timing_table [table table.lib] cml_buf_x1 Y_b A combinational cell_rise
} -returnCodes error -result {timing () has no cell_rise}

test independent-liberty-short-row {a row short of the loads fails} -body {
    independent::timing_table [table table.lib] cml_buf_x1 Y_b A combinational cell_fall
} -returnCodes error -result {cell_fall of cml_buf_x1 A to Y_b has a row of 2 for 3 loads}

test independent-liberty-template {a table indexed by load first fails} -body {
    independent::timing_table [table table.lib] cml_buf_x1 Y A combinational cell_fall
} -returnCodes error -result {cell_fall of cml_buf_x1 A to Y: lu_table_template (load_first) is not indexed by input slew, then load}

test independent-liberty-empty {a library without the cell fails} -body {
    independent::timing_table [table no_cells.lib] cml_buf_x1 Y A combinational cell_rise
} -returnCodes error -result {library (no_cells) has no cell (cml_buf_x1)}

test independent-liberty-thresholds {a Liberty that measures slews from 10% fails} -body {
    independent::timing_table [table thresholds.lib] cml_buf_x1 Y A combinational cell_rise
} -returnCodes error -result {the Liberty's slew_lower_threshold_pct_rise is 10; the bench measures at 20%}

# INTERPOLATION
set grid [independent::timing_table [table table.lib] cml_buf_x1 Y A combinational cell_rise]

proc at {slew load} {
    nanoseconds [independent::interpolate $::grid [expr {$slew * 1e-9}] [expr {$load * 1e-12}]]
}

test independent-interpolate-inside {a point inside the table, off both middles} -body {
    at 0.026 0.035
} -result 0.0385

test independent-interpolate-corner {the table's last corner} -body {
    at 0.12 0.04
} -result 0.1

test independent-interpolate-edge {a point on the table's last slew} -body {
    at 0.12 0.03
} -result 0.085

test independent-interpolate-first {the table's first corner} -body {
    at 0.02 0.005
} -result 0.01

test independent-interpolate-slew-below {a slew just below the table fails} -body {
    at 0.0199 0.02
} -returnCodes error -result {a slew of 1.99e-11 s lies outside the table, 2e-11 to 1.2e-10 s}

test independent-interpolate-slew-above {a slew just above the table fails} -body {
    at 0.1201 0.02
} -returnCodes error -result {a slew of 1.201e-10 s lies outside the table, 2e-11 to 1.2e-10 s}

test independent-interpolate-load-above {a load just above the table fails} -body {
    at 0.05 0.0401
} -returnCodes error -result {a load of 4.01e-14 F lies outside the table, 5e-15 to 4e-14 F}

# AGREEMENT
test independent-delay-share-inside {a delay just inside 5%, either side} -body {
    list [independent::agrees 104.9e-12 100e-12 0.05 2e-12] [independent::agrees 95.1e-12 100e-12 0.05 2e-12]
} -result {1 1}

test independent-delay-share-past {a delay just past 5%, either side} -body {
    list [independent::agrees 105.1e-12 100e-12 0.05 2e-12] [independent::agrees 94.9e-12 100e-12 0.05 2e-12]
} -result {0 0}

test independent-delay-floor-inside {a short delay just inside 2 ps, either side} -body {
    list [independent::agrees 31.9e-12 30e-12 0.05 2e-12] [independent::agrees 28.1e-12 30e-12 0.05 2e-12]
} -result {1 1}

test independent-delay-floor-past {a short delay just past 2 ps, either side} -body {
    list [independent::agrees 32.1e-12 30e-12 0.05 2e-12] [independent::agrees 27.9e-12 30e-12 0.05 2e-12]
} -result {0 0}

test independent-swing-inside {a swing just inside 5%, either side} -body {
    list [independent::agrees 0.3674 0.35 0.05 0] [independent::agrees 0.3326 0.35 0.05 0]
} -result {1 1}

test independent-swing-past {a swing just past 5%, either side} -body {
    list [independent::agrees 0.3676 0.35 0.05 0] [independent::agrees 0.3324 0.35 0.05 0]
} -result {0 0}

test independent-agree-zero {a reference of zero is no comparison} -body {
    independent::agrees 0.35 0 0.05 0
} -returnCodes error -result {a reference of 0 can't be compared}

test independent-verdict-order {one failed row fails the whole, first or last} -body {
    set good [independent::row cell figure 1 1 bench pass]
    set bad [independent::row cell figure 1 2 bench FAIL]
    list [independent::all_pass [list $good $bad]] [independent::all_pass [list $bad $good]] \
        [independent::all_pass [list $good $good]] [independent::all_pass {}]
} -result {0 0 1 0}

# BENCH LOGS
test independent-bench-good {the bench log gives its swing in volts} -body {
    format %.6g [independent::bench_swing [case bench.out]]
} -result 0.350316

test independent-bench-missing {a missing bench log fails} -body {
    independent::bench_swing [case absent.out]
} -returnCodes error -match glob -result {*absent.out: no such log}

test independent-bench-no-figure {a log without swing_mv fails} -body {
    independent::bench_swing [case no_swing.out]
} -returnCodes error -match glob -result {*no_swing.out: no figure swing_mv}

test independent-bench-garbled {a garbled swing_mv fails} -body {
    independent::bench_swing [case garbled_swing.out]
} -returnCodes error -match glob -result {*garbled_swing.out: figure swing_mv is not a number: 350.3l6}

test independent-bench-of {each timed cell has one bench, and a cell without one fails} -body {
    list [independent::bench_of $config_path cml_buf_x1] [independent::bench_of $config_path cml_dlatch_r] \
        [catch {independent::bench_of $config_path cml_nothing} message] $message
} -result {buffer latch 1 {signoff/abba_latch.toml has 0 benches of cml_nothing; the check reads one}}

# RUNS
test independent-run-no-ngspice {a machine without ngspice fails the run} -setup {
    set path $env(PATH)
    set env(PATH) [file join $work nothing]
} -body {
    independent::run [file join $work no_ngspice] no_ngspice "* nothing\n.end\n"
} -cleanup {
    set env(PATH) $path
} -returnCodes error -match glob -result {ngspice did not run: *}

test independent-run-no-kit {a kit root without the kit fails the run} -setup {
    set kit_root $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $work nokit]
} -body {
    independent::run [file join $work no_kit] no_kit "* nothing\n.end\n"
} -cleanup {
    set env(PDK_ROOT) $kit_root
} -returnCodes error -match glob -result {cannot read */nokit/ihp-sg13g2/libs.tech/ngspice/.spiceinit}

test independent-run-bad-deck {a deck that ngspice rejects fails the run} -body {
    independent::run [file join $work bad_deck] bad_deck \
        "* bad deck\nx1 a b nosuchcell\n.control\nop\necho \"$char::end_marker\"\nquit\n.endc\n.end\n"
} -returnCodes error -match glob -result {ngspice failed: *nosuchcell*}

test independent-run-no-end {a run that stops before its end marker fails} -body {
    independent::run [file join $work no_end] no_end "* no end\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nquit\n.endc\n.end\n"
} -returnCodes error -match glob -result {ngspice stopped before the end of its run*}

test independent-run-buffer {the buffer's own run gives a delay, a swing between its stated levels and its waves} -body {
    set config [char::read_config $config_path]
    lassign [independent::check_cell $config $config_path cml_buf_x1 $work] delay swing
    set stated [char::levels [char::cell_settings $config cml_buf_x1] [char::corner $config tt] Y {}]
    list [dict get $delay source] [expr {[dict get $delay own] > 0}] [string is double -strict [dict get $delay reference]] \
        [expr {[dict get $swing own] > [lindex $stated 1] - [lindex $stated 0]}] \
        [file isfile [file join $work cml_buf_x1 tt waves.data]]
} -result {Liberty 1 1 1 1}

test independent-netlist-missing {a cell without its extracted netlist fails} -body {
    independent::subcircuit_ports [case absent.spice] cml_buf_x1
} -returnCodes error -match glob -result {cannot read netlist */absent.spice: no such file (run signoff extract)}

# PROGRAM
test independent-program-no-cells {a Liberty without the cells fails every row and the program} -body {
    lassign [run_check [case no_cells.toml] [file join $work program]] status output
    list $status [regexp -all {FAIL} $output] [regexp -all {not measured: library \(no_cells\) has no cell} $output]
} -result {1 8 8}

test independent-program-no-config {a missing configuration fails the program} -body {
    run_check [case absent.toml] [file join $work program]
} -match glob -result {1 {independent: cannot read configuration */absent.toml: no such file*}}

test independent-cases-used {every case in tests/cases/independent is read by a test} -body {
    set channel [open [info script] r]
    set text [read $channel]
    close $channel
    lsort [lmap path [glob -directory $cases *] {
        if {[string first [file tail $path] $text] >= 0} continue
        file tail $path
    }]
} -result {}

# LISTED MISSES
test listed-keys {only independent rows of the pending list count} -body {
    independent::listed [case pending.txt]
} -result {independent:cml_buf_x1:delay independent:cml_dlatch_r:swing}

test listed-missing {a missing pending list fails} -body {
    independent::listed [case no_pending.txt]
} -returnCodes error -match glob -result {*no such pending list}

test listed-verdicts {a listed failure is a miss, a listed pass fails, others keep their verdict} -body {
    set rows [list \
        [independent::row cml_buf_x1 "delay A to Y, rise" 1 2 Liberty FAIL] \
        [independent::row cml_buf_x1 "swing of Y" 1 1 bench pass] \
        [independent::row cml_dlatch_r "swing of Q" 1 1 bench pass] \
        [independent::row cml_dlatch_r "delay CLK to Q, rise" 1 2 Liberty FAIL]]
    set checked [independent::apply_listed $rows [independent::listed [case pending.txt]]]
    list [lmap row $checked {dict get $row verdict}] [independent::all_pass $checked] \
        [independent::all_pass [lrange $checked 0 1]]
} -result {{{miss, listed in pending} pass {FAIL, listed in pending but met} FAIL} 0 1}

# SUMMARY
# cleanupTests clears the counts, so they are read first.
set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
if {$failed > 0 || $passed == 0} {exit 1}
