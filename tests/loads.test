package require tcltest
namespace import ::tcltest::*
configure -singleproc 1

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases loads]
source [file join $root study loads.tcl]
source [file join $root report loads.tcl]
set scratch [file join $root build tests loads]
file delete -force $scratch
file mkdir $scratch
cd $root

set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set netlist [file join $cases cells.spice]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A header as the sign-off command writes it, naming one resistor section
proc header {name library section} {
    set path [file join $::scratch $name.spice]
    write_text $path "* $name\n.lib $library $section\n.temp 27\n.param vdd=1.2\n"
    return $path
}

proc labels {cell} {
    return [lmap load [loads::of_cell $::netlist $cell] {
        list [dict get $load label] [dict get $load text] [dict get $load name]
    }]
}

# KIT
test kit-typical {the kit's typical section gives 260 Ohm/sq and rzspec 35 Ohm um} -body {
    set values [loads::kit [header typical [file join $kit cornerRES.lib] res_typ]]
    list [dict get $values sheet] [dict get $values head]
} -result {260.0 3.5e-5}

test kit-wcs {the section the header names is the one read} -body {
    dict get [loads::kit [header wcs [file join $kit cornerRES.lib] res_wcs]] sheet
} -result 286.0

test kit-made-up {both values come from the files, rppd's own rzspec among the resistors} -body {
    set values [loads::kit [header made_up [file join $cases kit_made_up cornerRES.lib] res_typ]]
    list [dict get $values sheet] [dict get $values head]
} -result {300.0 4e-5}

test kit-no-sheet {a section without rsh_rppd fails} -body {
    loads::kit [header no_sheet [file join $cases kit_no_sheet cornerRES.lib] res_typ]
} -returnCodes error -match glob -result {*kit_no_sheet/cornerRES.lib: section res_typ sets no rsh_rppd}

test kit-no-head {an rppd without rzspec fails} -body {
    loads::kit [header no_head [file join $cases kit_no_head cornerRES.lib] res_typ]
} -returnCodes error -match glob -result {*kit_no_head/resistors_mod.lib: rppd sets no rzspec}

test kit-no-section {a section the library lacks fails} -body {
    loads::kit [header no_section [file join $cases kit_made_up cornerRES.lib] res_bcs]
} -returnCodes error -match glob -result {*cornerRES.lib has no section res_bcs}

test kit-no-library {a header without the resistor library fails} -body {
    set path [file join $scratch bare.spice]
    write_text $path "* bare\n.temp 27\n"
    loads::kit $path
} -returnCodes error -match glob -result {*bare.spice names no section of cornerRES.lib}

test kit-nokit {a header naming a missing library fails} -body {
    loads::kit [header nokit /opt/nokit/cornerRES.lib res_typ]
} -returnCodes error -result {no resistor library /opt/nokit/cornerRES.lib}

# HAND VALUE
test hand-latch {6.5 by 1 um at 260 Ohm/sq and 35 Ohm um is 1760 Ohm} -body {
    format %.6g [loads::hand 260.0 35e-6 1e-6 6.5e-6]
} -result 1760

test hand-narrow {half the width doubles both terms} -body {
    format %.6g [loads::hand 260.0 35e-6 0.5e-6 6.5e-6]
} -result 3520

# LIMIT
# Hand value 1760 Ohm: 1795.21 Ohm is 2.0006% high and 1724.79 Ohm
# 2.0006% low, 1795.19 and 1724.81 Ohm lie just inside.
proc judged {pairs} {
    set entries {}
    foreach {label extracted} $pairs {
        lappend entries $label [loads::difference $extracted 1760.0]
    }
    set verdict [loads::judge $entries]
    list [format %.4f [dict get $verdict worst]] [dict get $verdict misses]
}

test limit-high {a load just over 2% high misses} -body {
    judged {a 1750.0 b 1795.21}
} -result {2.0006 b}

test limit-low {a load just over 2% low misses} -body {
    judged {a 1750.0 b 1724.79}
} -result {-2.0006 b}

test limit-inside {loads just inside 2% either way are within} -body {
    judged {a 1795.19 b 1724.81}
} -result {1.9994 {}}

test limit-both-orders {the worst is the greatest magnitude whichever comes first} -body {
    list [judged {a 1730.0 b 1780.0}] [judged {b 1780.0 a 1730.0}] [judged {a 1790.0 b 1735.0}] [judged {b 1735.0 a 1790.0}]
} -result {{-1.7045 {}} {-1.7045 {}} {1.7045 {}} {1.7045 {}}}

test limit-empty {nothing to judge fails} -body {
    loads::judge {}
} -returnCodes error -result {no loads to judge}

test limit-zero {a zero hand value fails} -body {
    loads::difference 1740.0 0
} -returnCodes error -result {a hand value of 0 Ohm is no comparison}

# NETLIST
test netlist-chain {three loads in series are one chain, counted from VDD} -body {
    labels chain
} -result {{vdd_out_1 {VDD to OUT, 1 of 3} X2} {vdd_out_2 {VDD to OUT, 2 of 3} X1} {vdd_out_3 {VDD to OUT, 3 of 3} X3}}

test netlist-pair {each load of a pair is named by its ends, VDD first} -body {
    labels pair
} -result {{vdd_q {VDD to Q} X1} {vdd_q_b {VDD to Q_b} X0}}

test netlist-tapped {a net that a transistor touches parts two loads, a port before an inner net, and a continued line is read} -body {
    list [labels tapped] [lmap load [loads::of_cell $netlist tapped] {format %.4g [expr {[dict get $load width] * 1e6}]}]
} -result {{{out_mid {OUT to mid} X1} {vdd_mid {VDD to mid} X0}} {1 1}}

test netlist-sizes {w and l are read in metres} -body {
    lmap load [loads::of_cell $netlist chain] {format "%.4g %.4g" [dict get $load width] [dict get $load length]}
} -result {{1e-06 6.5e-06} {1e-06 6.5e-06} {1e-06 5e-06}}

test netlist-defaults {b=0 and m=1 written out are the hand formula's} -body {
    labels unbent
} -result {{vdd_q {VDD to Q} X0}}

test netlist-ring {loads that close a ring fail} -body {
    loads::of_cell $netlist ring
} -returnCodes error -result {ring: X0, X1 close a ring of loads}

test netlist-bent {a bent load fails} -body {
    loads::of_cell $netlist bent
} -returnCodes error -result {bent: X0 has b=1, which the hand formula does not cover}

test netlist-doubled {a load of two in parallel fails} -body {
    loads::of_cell $netlist doubled
} -returnCodes error -result {doubled: X0 has m=2, which the hand formula does not cover}

test netlist-no-length {a load without l fails} -body {
    loads::of_cell $netlist short
} -returnCodes error -result {short: X0 has no l}

test netlist-garbled {a width that is no number fails} -body {
    loads::of_cell $netlist garbled
} -returnCodes error -result {"1x" is no number}

test netlist-terminals {a load without its body terminal fails} -body {
    loads::of_cell $netlist two_terminals
} -returnCodes error -result {two_terminals: X0 has 2 terminals, not 3}

test netlist-twin {two loads between the same nets fail} -body {
    loads::of_cell $netlist twin
} -returnCodes error -result {twin: two loads are named vdd_q}

test netlist-none {a cell that should have loads and holds no rppd fails} -body {
    loads::of_cell $netlist pmos_load
} -returnCodes error -result {pmos_load holds no rppd}

test netlist-missing-cell {a cell missing from the netlist fails} -body {
    loads::of_cell $netlist nocell
} -returnCodes error -match glob -result {*cells.spice has no subcircuit nocell}

test netlist-missing-file {a missing netlist fails} -body {
    loads::of_cell [file join $cases nothing.spice] pair
} -returnCodes error -match glob -result {no netlist */nothing.spice}

test netlist-unloaded {a PMOS-load cell holds no rppd, and one with an rppd fails} -setup {
    set saved $loads::unloaded
    set loads::unloaded {pmos_load pair}
} -body {
    list [loads::of_cell $netlist pmos_load] [catch {loads::of_cell $netlist pair} message] $message
} -cleanup {
    set loads::unloaded $saved
} -result {{} 1 {pair holds rppd X0, X1, but its loads are PMOS devices}}

# BENCH
# The whole bench on made-up cells at tt: a 1 um wide load lies 1.14%
# below its hand value, a 0.5 um wide one 2.25%, since the model widens
# both by 12 nm.
proc bench {name cells} {
    global env
    set folder [file join $::scratch $name]
    file mkdir $folder
    write_text [file join $folder .spiceinit] \
        "set num_threads=1\nosdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi r3_cmc.osdi]\n"
    write_text [file join $folder bench.tcl] [join [list \
        [list source [file join $::root study loads.tcl]] \
        [list set loads::loaded $cells] [list set loads::unloaded pmos_load] \
        {if {[catch loads::main message]} {puts stderr $message; exit 1}}] \n]
    set saved [array get env]
    set env(SPICE_USERINIT_DIR) $folder
    set env(SIGNOFF_HEADER) [header ${name}_header [file join $::kit cornerRES.lib] res_typ]
    set env(SIGNOFF_NETLIST) $::netlist
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] [file join $folder bench.tcl] 2>@1} output]
    array unset env
    array set env $saved
    if {$status} {error $output}
    return $output
}

test bench-within {1 um wide loads pass, with one figure each and the worst} -body {
    set output [bench within {pair}]
    list [regexp -all -inline -line {^\S+ = \S+$} $output] [regexp -all {misses} $output]
} -result {{{pair_vdd_q_ohm = 1739.97} {pair_vdd_q_b_ohm = 1739.97} {sheet_ohm = 260} {head_ohm_um = 35} {worst_deviation_pct = 1.138}} 0}

test bench-narrow {a 0.5 um wide load misses 2%, and the worst figure shows it} -body {
    set output [bench narrow {wide narrow}]
    concat [regexp -inline -line {^narrow vdd_q misses.*$} $output] [regexp -inline -line {^worst_deviation_pct = .*$} $output]
} -result {{narrow vdd_q misses the hand value by more than 2%} {worst_deviation_pct = 2.250}}

# SECOND CALCULATION
# The kit's rppd, worked in Tcl: rsh l / (w + 12 nm) + 2 rzspec / w. The
# rppd subcircuit widens w by 6 nm (weff) and its model card by its xw of
# 6 nm more. The bench's value of cml_dlatch_r's load on Q, as make leaves
# the tt run in build/benches/layout/loads, must agree within 0.05%.
set bench_log [file join $root build benches layout loads tt command.log]

proc model_ohm {sheet head width length} {
    return [expr {$sheet * $length / ($width + 12e-9) + 2 * $head / $width}]
}

test second-latch-load {the extracted load on Q of cml_dlatch_r against the model's equation} -body {
    set read [loads_table::read $bench_log]
    set load [lsearch -inline -index 1 -exact [lmap load [dict get $read loads] {list $load [dict get $load cell]_[dict get $load label]}] cml_dlatch_r_vdd_q]
    if {$load eq ""} {error "$bench_log: no load cml_dlatch_r vdd_q"}
    set load [lindex $load 0]
    set values [loads::kit [file join [file dirname $bench_log] header.spice]]
    set expected [model_ohm [dict get $values sheet] [dict get $values head] \
        [expr {[dict get $load width] * 1e-6}] [expr {[dict get $load length] * 1e-6}]]
    set share [expr {abs([dict get $load extracted] - $expected) / $expected}]
    list [expr {$share < 5e-4}] [format %.1f $expected]
} -result {1 1740.0}

test second-narrow {the model's equation also holds where the hand formula misses} -body {
    set output [bench second {narrow}]
    regexp -line {^narrow_vdd_q_ohm = (\S+)$} $output -> extracted
    set expected [model_ohm 260.0 35e-6 0.5e-6 6.5e-6]
    list [expr {abs($extracted - $expected) / $expected < 5e-4}] [format %.1f $expected]
} -result {1 3440.8}

# REPORT
proc report_case {name} {
    set folder [file join $::scratch report_$name]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::cases logs] [file join $folder logs]
    file copy [file join $::cases report_before.md] [file join $folder report.md]
    return $folder
}

proc run_report {folder} {
    exec [info nameofexecutable] [file join $::root report loads.tcl] [file join $folder report.md] \
        [file join $folder logs] "run X"
}

proc case_log {folder} {
    return [file join $folder logs loads tt command.log]
}

proc edit_log {folder pattern replacement} {
    set path [case_log $folder]
    set text [read_text $path]
    if {![regsub -line $pattern $text $replacement text]} {error "$path: nothing matches $pattern"}
    write_text $path $text
}

# exit code, whether the message matches, whether the document is untouched
proc report_fails {folder pattern} {
    set code [catch {run_report $folder} message]
    set kept [expr {[read_text [file join $folder report.md]] eq [read_text [file join $::cases report_before.md]]}]
    list $code [string match $pattern $message] $kept
}

test report-table {every load is a row, with its run, between the markers} -body {
    set folder [report_case table]
    run_report $folder
    set text [read_text [file join $folder report.md]]
    list [regexp -all -line {^\| cml_} $text] \
        [regexp -inline -line {^\| cml_dlatch_r \| VDD to Q \|.*$} $text] \
        [regexp -inline -line {^\| cml_bias \| VDD to vr, 3 of 5 \|.*$} $text] \
        [string match "*from run X.*" $text] [string match "*Text after the table.*" $text] \
        [regexp -inline {The greatest difference is \S+} $text] [regexp -inline {\S+ and \S+ hold no rppd} $text]
} -result {12 {{| cml_dlatch_r | VDD to Q | 1 | 6.5 | 1739.97 | 1760.00 | -1.138% |}} {{| cml_bias | VDD to vr, 3 of 5 | 1 | 6.5 | 1739.97 | 1760.00 | -1.138% |}} 1 1 {{The greatest difference is 1.138%}} {{cml_dlatch_p and cml_dlatch_p_sleep hold no rppd}}}

test report-past-limit {a log whose worst load is past 2% gives the figure that fails the row} -body {
    set folder [report_case past]
    edit_log $folder {^load cml_buf_x1 vdd_y (.*) difference -1.136%$} {load cml_buf_x1 vdd_y \1 difference -2.006%}
    edit_log $folder {^worst_deviation_pct = .*$} {worst_deviation_pct = 2.006}
    run_report $folder
    set worst [regexp -inline {The greatest difference is \S+} [read_text [file join $folder report.md]]]
    list $worst [expr {[dict get [figures::read_log [case_log $folder]] worst_deviation_pct] > $loads::limit}]
} -result {{{The greatest difference is 2.006%}} 1}

test report-missing {a missing log fails and leaves the document} -body {
    set folder [report_case missing]
    file delete [case_log $folder]
    report_fails $folder {*command.log: no such log}
} -result {1 1 1}

test report-garbled {a load line cut short fails} -body {
    set folder [report_case garbled]
    edit_log $folder {^(load cml_dlatch_r vdd_q_b .*), hand .*$} {\1}
    report_fails $folder {*line 21: "load cml_dlatch_r vdd_q_b * is no load line}
} -result {1 1 1}

test report-garbled-number {a load line whose value is no number fails} -body {
    set folder [report_case garbled_number]
    edit_log $folder {^(load cml_bias ca_oa .*) extracted 1354.59 Ohm} {\1 extracted 1354.5x Ohm}
    report_fails $folder {*extracted "1354.5x" is no number}
} -result {1 1 1}

test report-figure-disagrees {a figure unlike its load line fails} -body {
    set folder [report_case figure]
    edit_log $folder {^cml_buf_x1_vdd_y_ohm = .*$} {cml_buf_x1_vdd_y_ohm = 1680.60}
    report_fails $folder {*cml_buf_x1_vdd_y_ohm is 1680.60, its load line says 1670.60}
} -result {1 1 1}

test report-worst-disagrees {a worst figure unlike the load lines fails, whichever way} -body {
    set low [report_case worst_low]
    edit_log $low {^worst_deviation_pct = .*$} {worst_deviation_pct = 1.125}
    set high [report_case worst_high]
    edit_log $high {^worst_deviation_pct = .*$} {worst_deviation_pct = 2.276}
    list [report_fails $low {*worst_deviation_pct is 1.125, the load lines give 1.138}] \
        [report_fails $high {*worst_deviation_pct is 2.276, the load lines give 1.138}]
} -result {{1 1 1} {1 1 1}}

test report-no-loads {a log without load lines fails} -body {
    set folder [report_case no_loads]
    set path [case_log $folder]
    write_text $path [join [lsearch -all -inline -not [split [read_text $path] \n] {load *}] \n]
    report_fails $folder {*command.log: no load lines}
} -result {1 1 1}

test report-error {a log that reports an error fails} -body {
    set folder [report_case error]
    set path [case_log $folder]
    write_text $path "Error: no such vector ohm_3\n[read_text $path]"
    report_fails $folder {*ngspice reports: Error: no such vector ohm_3}
} -result {1 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
