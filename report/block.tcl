source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval block {}

# FLOW LOG
# The figures of one run of block/flow.tcl: the flow's own lines, the
# detailed router's violations after each of its iterations, and its
# wire length and via count. A line that opens as one of these but does
# not parse, or a figure that is missing, refuses the log.
proc block::read_log {path} {
    if {![file exists $path]} {error "$path: no such log"}
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set number {[0-9]+(?:\.[0-9]+)?}
    set figures [dict create violations {} layers {}]
    foreach line $lines {
        if {[string match "flow: die *" $line]} {
            if {![regexp "^flow: die ($number) x ($number) um, core ($number) x ($number) um, (\[0-9\]+) rows, (\[0-9\]+) cells, cell area ($number) um\\^2\$" \
                    $line -> die_width die_height core_width core_height rows cells cell_area]} {
                error "$path: cannot read: $line"
            }
            foreach name {die_width die_height core_width core_height rows cells cell_area} {
                dict set figures $name [set $name]
            }
        } elseif {[string match "flow: * straps *" $line]} {
            if {![regexp "^flow: (VDD|VSS) straps (\[0-9\]+), longest rail ($number) um against ($number) um\$" \
                    $line -> net count span rule]} {
                error "$path: cannot read: $line"
            }
            dict set figures straps_$net $count
            dict set figures span_$net $span
            dict set figures strap_rule $rule
        } elseif {[regexp {^Total\s+[0-9]+\s+[0-9]+\s+[0-9.]+%} $line]} {
            if {![regexp {^Total\s+[0-9]+\s+[0-9]+\s+[0-9.]+%\s+[0-9]+\s*/\s*[0-9]+\s*/\s*([0-9]+)$} $line -> overflow]} {
                error "$path: cannot read: $line"
            }
            dict set figures overflow $overflow
        } elseif {[string match "*Number of violations =*" $line]} {
            if {![regexp {Number of violations = ([0-9]+)\.$} $line -> count]} {error "$path: cannot read: $line"}
            dict lappend figures violations $count
        } elseif {[string match "Total wire length on LAYER *" $line]} {
            if {![regexp "^Total wire length on LAYER (\\S+) = ($number) um\\.\$" $line -> layer length]} {
                error "$path: cannot read: $line"
            }
            dict set figures layers $layer $length
        } elseif {[string match "Total wire length =*" $line]} {
            if {![regexp "^Total wire length = ($number) um\\.\$" $line -> length]} {error "$path: cannot read: $line"}
            dict set figures wire_length $length
        } elseif {[string match "Total number of vias =*" $line]} {
            if {![regexp {^Total number of vias = ([0-9]+)\.$} $line -> count]} {error "$path: cannot read: $line"}
            dict set figures vias $count
        }
    }
    foreach name {die_width rows cell_area straps_VDD straps_VSS overflow wire_length vias} {
        if {![dict exists $figures $name]} {error "$path: no figure $name"}
    }
    if {[llength [dict get $figures violations]] == 0} {error "$path: no violation count of the detailed router"}
    if {[lindex [dict get $figures violations] end] != 0} {
        error "$path: the detailed router ended with [lindex [dict get $figures violations] end] violations"
    }
    if {[dict size [dict get $figures layers]] == 0} {error "$path: no wire length by layer"}
    set sum 0.0
    dict for {layer length} [dict get $figures layers] {set sum [expr {$sum + $length}]}
    # The router rounds each layer to a whole um.
    set layers [dict size [dict get $figures layers]]
    if {abs($sum - [dict get $figures wire_length]) > $layers} {
        error "$path: the layers' wire lengths add up to $sum um, the total is [dict get $figures wire_length] um"
    }
    dict set figures utilisation [expr {100.0 * [dict get $figures cell_area] / \
        ([dict get $figures core_width] * [dict get $figures core_height])}]
    return $figures
}

proc block::table {figures run} {
    set lines [list "" "The routed block cml_clockpath, from $run." "" "| Figure | Value | Unit |" "|---|---|---|"]
    lappend lines "| Die | [dict get $figures die_width] x [dict get $figures die_height] | um |"
    lappend lines "| Core | [dict get $figures core_width] x [dict get $figures core_height] | um |"
    lappend lines "| Rows | [dict get $figures rows] | |"
    lappend lines "| Cells | [dict get $figures cells] | |"
    lappend lines "| Cell area | [dict get $figures cell_area] | um^2 |"
    lappend lines "| Utilisation of the core | [format %.1f [dict get $figures utilisation]] | % |"
    lappend lines "| Straps on TopMetal1, VDD and VSS | [dict get $figures straps_VDD] and [dict get $figures straps_VSS] | |"
    lappend lines "| Longest rail between straps (ends doubled), against the strap rule | [format %.2f [expr {max([dict get $figures span_VDD], [dict get $figures span_VSS])}]] of [dict get $figures strap_rule] | um |"
    dict for {layer length} [dict get $figures layers] {
        if {$length > 0} {lappend lines "| Signal wire on $layer | $length | um |"}
    }
    lappend lines "| Signal wire in all | [dict get $figures wire_length] | um |"
    lappend lines "| Vias of signal nets | [dict get $figures vias] | |"
    lappend lines "| Global router's overflow | [dict get $figures overflow] | |"
    lappend lines "| Detailed router's violations after each iteration | [join [dict get $figures violations] {, }] | |"
    lappend lines ""
    return $lines
}

# BLOCK BENCH
# The block bench's figures at tt and at ss, 125 C, beside the rate of the
# divider of two cml_dlatch_r in the library's divider bench.
proc block::bench_table {benches divider_benches run} {
    # run folders of each column: the block configuration's and the library's
    set columns {{tt tt} {ss ss_temp_125}}
    set lines [list "" "The routed block on its extracted netlist (the clockpath bench), and the divider of two cml_dlatch_r on the latches' own (the divider bench), from $run." "" \
        "| Figure | tt | ss, 125 C | Unit |" "|---|---|---|---|"]
    set rows {
        "Highest list point from 2 GHz up to which cml_clockpath divides by four (the list ends at 4 GHz)" clockpath rate_ghz GHz %s
        "List points from 1 to 4 GHz at which it divides" clockpath divided_points "" %s
        "Toggle rate of the divider of two cml_dlatch_r" divider rate_r_ghz GHz %s
        "Supply current of the block at 2 GHz, IREF included" clockpath supply_ma mA %.3f
        "STBY falling to the first of the output periods that divide, input at 1 GHz" clockpath wake_ns ns %.1f
    }
    foreach {label bench name unit format} $rows {
        set values {}
        foreach column $columns {
            lassign $column block_corner library_corner
            if {$bench eq "divider"} {
                lappend values [format $format [figures::of $divider_benches divider $library_corner $name]]
            } else {
                lappend values [format $format [figures::of $benches clockpath $block_corner $name]]
            }
        }
        lappend lines "| $label | [join $values { | }] | $unit |"
    }
    lappend lines "" "Wiring of each differential pair in the extracted block (the cells' own wiring of the net included), from the same run." "" \
        "| Pair | True wire | Complement | Difference | Unit |" "|---|---|---|---|---|"
    foreach pair {IN clock first_master half half_buffered second_clock second_master quarter OUT} {
        set true [figures::of $benches clockpath tt wiring_${pair}_ff]
        set complement [figures::of $benches clockpath tt wiring_${pair}_b_ff]
        set difference [figures::of $benches clockpath tt imbalance_${pair}_ff]
        lappend lines [format "| %s, %s_b | %.2f | %.2f | %.2f | fF |" $pair $pair $true $complement $difference]
    }
    lappend lines ""
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv document log run benches divider_benches bench_run
    figures::replace_section $document report/block.tcl \
        [concat [block::table [block::read_log $log] $run] [block::bench_table $benches $divider_benches $bench_run]]
}
