package require tcltest
namespace import ::tcltest::*
configure -singleproc 1

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases wirecap]
source [file join $root study wirecap.tcl]
set scratch [file join $root build tests wirecap]
file delete -force $scratch
file mkdir $scratch
cd $root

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

# The .nodes cases are listings in Magic's .ext format and wires.magic is
# a .mag layout. They have other names because the project ignores .ext
# and .mag files.
#
# Every net of the made-up latches has Metal1 of 5 um^2 and 50 um and
# Metal2 of 2.5 um^2 and 25 um, so its estimate is 175 + 1980 + 45.5 +
# 870 = 3070.5 aF and its area terms 220.5 aF.
proc rows {cell {nodes latch}} {
    wirecap::measure_cell [file join $::cases cells.spice] $cell {Q Q_b tail} [file join $::cases $nodes.nodes]
}

proc ratios {cell} {
    lmap row [rows $cell] {format "%s %.4f %d" [dict get $row net] [dict get $row ratio] [wirecap::within [dict get $row ratio]]}
}

proc worst_of {rows} {
    set row [wirecap::worst $rows]
    format "%s %s %.4f" [dict get $row cell] [dict get $row net] [dict get $row ratio]
}

proc attofarads {value} {
    format %.3f $value
}

# HAND CALCULATION
# wires.magic is a Magic layout of three nets drawn on the 5 nm grid:
#   Q     Metal1 20 by 0.16 um: 3.2 um^2 and 40.32 um, so
#         3.2 x 35 + 40.32 x 39.6 = 112 + 1596.672 = 1708.672 aF
#   Q_b   Metal2 10 by 0.2 um: 2 um^2 and 20.4 um, so
#         2 x 18.2 + 20.4 x 34.8 = 36.4 + 709.92 = 746.32 aF
#   tail  Metal1 10 by 0.16 um and Metal2 0.16 by 5 um, joined by a Via1
#         at the corner they share: 56 + 804.672 + 14.56 + 359.136 = 1234.368 aF
# Magic's own capacitance to the substrate uses the kit's unrounded
# values (35.015, 39.585, 18.180 and 34.798), 1708.115, 746.24 and 1234.05 aF.
test hand-rectangles {Magic's areas and perimeters give the hand estimates} -body {
    file mkdir [file join $scratch layout]
    file copy [file join $cases wires.magic] [file join $scratch layout wires.mag]
    set wirecap::layout [file join $scratch layout %s.mag]
    set rows [wirecap::measure [file join $cases wires.spice] wires {Q Q_b tail} [file join $scratch hand]]
    set wirecap::layout build/gds/%s.gds
    lmap row $rows {
        dict with row {
            list $net {*}[lmap value [list {*}[dict get $shapes metal1] {*}[dict get $shapes metal2]] {format %.4f $value}] \
                [attofarads $estimate] [attofarads $area_term] [format %.1f [dict get $shapes substrate]]
        }
    }
} -result {{Q 3.2000 40.3200 0.0000 0.0000 1708.672 112.000 1708.1} {Q_b 0.0000 0.0000 2.0000 20.4000 746.320 36.400 746.2} {tail 1.6000 20.3200 0.8000 10.3200 1234.368 70.560 1234.0}}

test hand-extracted {the extracted value sums every capacitor on the net, at either end} -body {
    lmap row [rows good] {
        list [dict get $row net] [attofarads [dict get $row extracted]] [attofarads [dict get $row estimate]] \
            [attofarads [dict get $row area_term]]
    }
} -result {{Q 3070.500 3070.500 220.500} {Q_b 3070.500 3070.500 220.500} {tail 3070.500 3070.500 220.500}}

test hand-printed {the printed figures are in um^2, um and fF} -body {
    lsearch -all -inline -regexp [wirecap::lines [rows good]] {^good_q_(metal|extracted|estimate|area|ratio|uncoupled)}
} -result {{good_q_metal1_area_um2 = 5} {good_q_metal1_perimeter_um = 50} {good_q_metal2_area_um2 = 2.5} {good_q_metal2_perimeter_um = 25} {good_q_extracted_ff = 3.0705} {good_q_estimate_ff = 3.0705} {good_q_area_ff = 0.2205} {good_q_ratio = 1} {good_q_uncoupled_ff = 3.0705}}

test hand-suffixes {SPICE values with and without scale suffixes} -body {
    list {*}[lmap text {2.5e-15 2.5f 2.5fF 2.5F 0.0025p 2.5e-3pF 1meg} {format %.6g [wirecap::farads $text]}] \
        [wirecap::farads 2.5x] [wirecap::farads f]
} -result {2.5e-15 2.5e-15 2.5e-15 2.5e-15 2.5e-15 2.5e-15 1e+06 {} {}}

# TOLERANCE
test doubled {a net doubled fails} -body {
    ratios doubled
} -result {{Q 2.0000 0} {Q_b 1.0000 1} {tail 1.0000 1}}

test halved {a net halved fails} -body {
    ratios halved
} -result {{Q 1.0000 1} {Q_b 0.5000 0} {tail 1.0000 1}}

test inside-high {a net 29.9% above its estimate passes} -body {
    ratios inside_high
} -result {{Q 1.0000 1} {Q_b 1.0000 1} {tail 1.2990 1}}

test outside-high {a net 30.1% above its estimate fails} -body {
    ratios outside_high
} -result {{Q 1.0000 1} {Q_b 1.0000 1} {tail 1.3010 0}}

test inside-low {a net 29.9% below its estimate passes} -body {
    ratios inside_low
} -result {{Q 0.7010 1} {Q_b 1.0000 1} {tail 1.0000 1}}

test outside-low {a net 30.1% below its estimate fails} -body {
    ratios outside_low
} -result {{Q 0.6990 0} {Q_b 1.0000 1} {tail 1.0000 1}}

test summary-outside {the summary counts the nets outside and prints the worst} -body {
    lrange [wirecap::lines [concat [rows doubled] [rows halved] [rows good]]] end-2 end
} -result {{worst: Q of doubled, 2.000 times its estimate; 2 of 9 nets outside 30%} {worst_ratio = 2} {nets_outside = 2}}

# WORST
# high_low has Q at 1.2 and tail at 0.75, low_high Q at 1.27 and tail at 0.8.
test worst-last {the worst net of a cell is found when it comes last, below its estimate} -body {
    worst_of [rows high_low]
} -result {high_low tail 0.7500}

test worst-first {the worst net of a cell is found when it comes first, above its estimate} -body {
    worst_of [rows low_high]
} -result {low_high Q 1.2700}

test worst-orders {the worst of two cells is the same in both orders} -body {
    list [worst_of [concat [rows high_low] [rows low_high]]] [worst_of [concat [rows low_high] [rows high_low]]]
} -result {{low_high Q 1.2700} {low_high Q 1.2700}}

test worst-none {no nets to judge fails} -body {
    wirecap::worst {}
} -returnCodes error -result {no nets to judge}

# NETLIST
test netlist-missing-net {a net without a capacitor fails} -body {
    rows no_tail
} -returnCodes error -match glob -result {*cells.spice: no_tail has no capacitor on tail}

test netlist-garbled-value {a capacitor whose value is no number fails} -body {
    rows garbled_value
} -returnCodes error -match glob -result {*cells.spice:*: the capacitor C0 has no value in "C0 Q VSS 2.57O5e-15"}

test netlist-garbled-line {a capacitor without its value fails} -body {
    rows garbled_short
} -returnCodes error -match glob -result {*cells.spice:*: cannot read the capacitor "C1 Q Q_b"}

test netlist-garbled-words {a capacitor with more than its value fails} -body {
    rows garbled_long
} -returnCodes error -match glob -result {*cells.spice:*: cannot read the capacitor "C0 Q VSS 2.5705e-15 m=2"}

test netlist-no-ends {a subcircuit without .ends fails} -body {
    rows open
} -returnCodes error -match glob -result {*cells.spice: open has no .ends}

test netlist-no-cell {a cell the netlist does not hold fails} -body {
    rows other
} -returnCodes error -match glob -result {*cells.spice has no subcircuit other}

test netlist-missing-file {a missing netlist fails} -body {
    wirecap::extracted [file join $cases nothing.spice] good {Q}
} -returnCodes error -match glob -result {*nothing.spice: no such file}

# LAYOUT
test layout-alias {a net that Magic names by an alias is found} -body {
    dict get [wirecap::read_ext [file join $cases latch.nodes] {tail}] tail metal2
} -result {2.5 25.0}

test layout-missing-net {a net missing from the layout fails} -body {
    rows good no_tail
} -returnCodes error -match glob -result {*no_tail.nodes: no net tail}

test layout-garbled {a node line with a garbled area fails} -body {
    rows good garbled
} -returnCodes error -match glob -result {*garbled.nodes:9: cannot read the node line}

test layout-classes {an extraction with other resist classes fails} -body {
    rows good other_classes
} -returnCodes error -match glob -result {*other_classes.nodes:6: the resist classes are * so Metal1 and Metal2 cannot be told apart}

test layout-no-scale {an extraction without its scale fails} -body {
    rows good no_scale
} -returnCodes error -match glob -result {*no_scale.nodes: no scale line}

test layout-missing-gds {a missing GDS fails before Magic starts} -body {
    set wirecap::layout [file join $scratch absent %s.gds]
    set status [catch {wirecap::measure [file join $cases cells.spice] good {Q} [file join $scratch absent]} message]
    set wirecap::layout build/gds/%s.gds
    list $status $message
} -match glob -result {1 {no layout */absent/good.gds}}

test layout-garbled-gds {a GDS file that Magic cannot read fails} -body {
    set path [file join $scratch garbled.gds]
    write_text $path "not a stream file\n"
    wirecap::extract $path garbled [file join $scratch garbled]
} -returnCodes error -match glob -result {Magic did not extract garbled from *garbled.gds*}

# BENCH
# The bench run as signoff runs it, from a folder that has no build/gds.
proc bench {folder environment} {
    set here [pwd]
    file mkdir $folder
    cd $folder
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {unset ::env($name)}
    array set ::env $environment
    try {
        set status [catch {exec [info nameofexecutable] [file join $::root study wirecap.tcl] 2>@1} output]
    } finally {
        foreach name [array names ::env SIGNOFF_*] {unset ::env($name)}
        array set ::env $saved
        cd $here
    }
    set lines [lsearch -all -inline -not -exact [split $output \n] "child process exited abnormally"]
    return [list $status [lindex $lines end]]
}

test bench-outside {a run outside signoff fails} -body {
    bench [file join $scratch outside] {}
} -result {1 {wirecap: FAIL: SIGNOFF_NETLIST is not set: run this bench through signoff}}

test bench-missing-gds {a bench whose latch has no GDS fails} -body {
    set folder [file join $scratch no_gds]
    bench $folder [list SIGNOFF_NETLIST [file join $cases cells.spice] SIGNOFF_DIR $folder]
} -result {1 {wirecap: FAIL: no layout build/gds/cml_dlatch_r.gds}}

# BUILT LATCH
# The tail net of cml_dlatch_r has only Metal1 and Metal2, so its estimate
# must agree with Magic's own capacitance to the substrate.
test built-tail {the estimate of the built tail net is Magic's substrate figure within 0.5%} -body {
    set rows [wirecap::measure build/extracted/cml_dlatch_r.spice {cml_dlatch_r} {Q Q_b tail} [file join $scratch built]]
    set tail [lindex $rows 2]
    list [dict get $tail net] [expr {abs([dict get $tail estimate] / [dict get $tail shapes substrate] - 1) < 0.005}] \
        [expr {[dict get $tail extracted] > [dict get $tail estimate]}]
} -result {tail 1 1}

# REPORT
proc report_case {name rows {config wirecap.toml}} {
    set folder [file join $::scratch report $name]
    file mkdir [file join $folder logs wirecap tt]
    write_text [file join $folder logs wirecap tt command.log] "[join [wirecap::lines $rows] \n]\n"
    write_text [file join $folder report.md] [read_text [file join $::cases report_before.md]]
    set status [catch {exec [info nameofexecutable] [file join $::root report wirecap.tcl] [file join $folder report.md] \
        [file join $folder logs] [file join $::cases $config] "run X" 2>@1} output]
    return [list $status $output [read_text [file join $folder report.md]]]
}

# the made-up rows as the four latches
proc latches {args} {
    set found {}
    foreach cell {cml_dlatch_r cml_dlatch_p cml_dlatch_r_sleep cml_dlatch_p_sleep} case $args {
        foreach row [rows $case] {
            dict set row cell $cell
            lappend found $row
        }
    }
    return $found
}

test report-table {the table holds every net and names the worst} -body {
    lassign [report_case table [latches good high_low doubled good]] status output text
    list $status [regexp -all -line {^\| cml_dlatch_} $text] \
        [regexp -inline -line {^\| cml_dlatch_p \| tail \|.*$} $text] \
        [regexp -inline -line {^.*The net furthest.*$} $text]
} -result {0 12 {{| cml_dlatch_p | tail | 2.303 | 3.071 | 0.221 | 0.750 | 3.071 |}} {{1 of the 12 nets lies outside the band of wirecap_ratio, 0.7 to 1.3 times their estimates. The net furthest from its estimate is Q of cml_dlatch_r_sleep, at 2.000 times.}}}

test report-worst-orders {the report names the worst net in both orders} -body {
    lmap order {{high_low low_high good good} {low_high high_low good good}} {
        lassign [report_case [join $order _] [latches {*}$order]] status output text
        regexp -inline -line {The net furthest.*$} $text
    }
} -result {{{The net furthest from its estimate is Q of cml_dlatch_p, at 1.270 times.}} {{The net furthest from its estimate is Q of cml_dlatch_r, at 1.270 times.}}}

test report-run {the table names the run and keeps the text around it} -body {
    lassign [report_case run [latches good good good good]] status output text
    list [regexp {from run X\.} $text] [regexp {Every net lies inside} $text] [string match "# Before*After\n" $text]
} -result {1 1 1}

test report-missing-figure {a log without a net's figures fails} -body {
    lassign [report_case short [lrange [latches good good good good] 0 end-1]] status output
    list $status [string match "*no figure cml_dlatch_p_sleep_tail_ratio*" $output]
} -result {1 1}

test report-count {a count of nets outside that the table does not give fails} -body {
    set folder [file join $scratch report count]
    lassign [report_case count [latches good good good doubled]] status
    set path [file join $folder logs wirecap tt command.log]
    write_text $path [string map {{nets_outside = 1} {nets_outside = 0}} [read_text $path]]
    set status [catch {exec [info nameofexecutable] [file join $root report wirecap.tcl] [file join $folder report.md] \
        [file join $folder logs] [file join $cases wirecap.toml] "run X" 2>@1} output]
    list $status [string match "*the bench counts 0 nets outside, the table 1*" $output]
} -result {1 1}

test report-worst-unknown {a worst ratio that no net has fails} -body {
    set folder [file join $scratch report unknown]
    report_case unknown [latches good good good doubled]
    set path [file join $folder logs wirecap tt command.log]
    write_text $path [string map {{worst_ratio = 2} {worst_ratio = 2.5}} [read_text $path]]
    set status [catch {exec [info nameofexecutable] [file join $root report wirecap.tcl] [file join $folder report.md] \
        [file join $folder logs] [file join $cases wirecap.toml] "run X" 2>@1} output]
    list $status [string match "*worst_ratio 2.5 is the ratio of no net in the table*" $output]
} -result {1 1}

test report-no-row {a configuration without the row fails} -body {
    lassign [report_case no_row [latches good good good good] other.toml] status output
    list $status [string match "*no row wirecap_ratio*" $output]
} -result {1 1}

test report-missing-log {a missing log fails} -body {
    set folder [file join $scratch report missing]
    file mkdir $folder
    write_text [file join $folder report.md] [read_text [file join $cases report_before.md]]
    set status [catch {exec [info nameofexecutable] [file join $root report wirecap.tcl] [file join $folder report.md] \
        [file join $folder logs] [file join $cases wirecap.toml] "run X" 2>@1} output]
    list $status [string match "*no such log*" $output]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
