package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
::tcltest::configure -singleproc 1 {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases block]
set build [expr {[info exists env(BUILD)] ? [file normalize $env(BUILD)] : [file join $root build]}]
set scratch [file join $build block_cases]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set library [file join $root signoff abba_latch.toml]
source [file join $root block placement.tcl]
source [file join $root report block.tcl]
file delete -force $scratch
file mkdir $scratch

# HELPERS
proc run {args} {
    set channel [open |[concat $args [list 2>@1]] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {return -options $options $message}
        set status [lindex $code 2]
    }
    return [list $status [string trimright $output \n]]
}

proc blockcells {config verilog} {
    return [run $::python [file join $::root check blockcells.py] $config $verilog]
}

# The block's Verilog with the instances of one cell taken out
proc without {cell name} {
    set handle [open [file join $::root block cml_clockpath.v]]
    set text [read $handle]
    close $handle
    set kept {}
    set skipping 0
    foreach line [split $text \n] {
        if {[regexp "^\\s*$cell\\s" $line]} {set skipping 1}
        if {!$skipping} {lappend kept $line}
        if {$skipping && [string match "*;" [string trim $line]]} {set skipping 0}
    }
    set path [file join $::scratch $name.v]
    set handle [open $path w]
    puts -nonewline $handle [join $kept \n]
    close $handle
    return $path
}

# The block's Verilog with one text replaced, for the garbled cases
proc replaced {old new name} {
    set handle [open [file join $::root block cml_clockpath.v]]
    set text [read $handle]
    close $handle
    if {[string first $old $text] < 0} {error "the block's Verilog has no '$old'"}
    set path [file join $::scratch $name.v]
    set handle [open $path w]
    puts -nonewline $handle [string map [list $old $new] $text]
    close $handle
    return $path
}

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {return $message}
    return "no error"
}

# CELLS OF THE LIBRARY IN THE BLOCK
test blockcells-block {the block uses every cell of the library's configuration} -body {
    blockcells $library [file join $root block cml_clockpath.v]
} -result {0 {blockcells: ok, 6 library cells in 9 instances}}

test blockcells-one-left-out {a block without cml_dlatch_p fails and names it} -body {
    lassign [blockcells $library [without cml_dlatch_p left_out]] status output
    list $status [split $output \n]
} -result {1 {{blockcells: cml_dlatch_p is not used in */left_out.v} {blockcells: FAIL: 1 of 6 library cells are not used}}} -match glob

test blockcells-both-buffers-out {both instances of one cell taken out still fail} -body {
    lassign [blockcells $library [without cml_buf_x1 no_buffers]] status output
    list $status [lindex [split $output \n] 0]
} -result {1 {blockcells: cml_buf_x1 is not used in */no_buffers.v}} -match glob

test blockcells-garbled {a statement that is neither declaration nor instance fails} -body {
    blockcells $library [replaced "    wire VBN, VBP;\n" "    wire VBN, VBP;\n    assign OUT = IN;\n" garbled]
} -result {1 {blockcells: */garbled.v: cannot read statement: *
blockcells: FAIL: unreadable input}} -match glob

test blockcells-unbalanced {an unbalanced bracket fails} -body {
    blockcells $library [replaced ".VBP(VBP), .STBY(STBY));\n\n    cml_buf_x1 input_buffer" ".VBP(VBP), .STBY(STBY);\n\n    cml_buf_x1 input_buffer" unbalanced]
} -result {1 {blockcells: */unbalanced.v: unbalanced brackets in module cml_clockpath
blockcells: FAIL: unreadable input}} -match glob

test blockcells-two-modules {a second module fails} -body {
    lindex [blockcells $library [replaced "endmodule" "endmodule\nmodule spare (A);\n    input A;\nendmodule" two_modules]] 0
} -result 1

test blockcells-missing-verilog {a missing Verilog file fails} -body {
    blockcells $library [file join $cases no_such.v]
} -result {1 {blockcells: cannot read Verilog */no_such.v: * No such file or directory*
blockcells: FAIL: unreadable input}} -match glob

test blockcells-garbled-configuration {a configuration that is not TOML fails} -body {
    lindex [blockcells [file join $root tests cases abutment garbled.toml] [file join $root block cml_clockpath.v]] 0
} -result 1

# PLACEMENT ARITHMETIC
set masters {a cell_a b cell_b c cell_c}
set widths {cell_a 1000 cell_b 2500 cell_c 600}

test placement-fits-exactly {a row as wide as the core is placed} -body {
    placement::pack {{a b} {c}} $masters $widths 0 0 3500 15120
} -result {{a 0 0 R0} {b 1000 0 R0} {c 0 15120 MX}}

test placement-overrun {a row one database unit wider than the core fails} -body {
    error_of {placement::pack {{a b} {c}} $masters $widths 0 0 3499 15120}
} -result {placement: row 0 ends 1 database units past the core's right edge (row 3500, core 3499 wide)}

test placement-overrun-second-row {an overrun in the flipped row names that row} -body {
    error_of {placement::pack {{c} {a b}} $masters $widths 0 0 3499 15120}
} -result {placement: row 1 ends 1 database units past the core's right edge (row 3500, core 3499 wide)}

test placement-unplaced {an instance of the design that no row names fails} -body {
    error_of {placement::pack {{a b}} $masters $widths 0 0 5000 15120}
} -result {placement: no row places c (cell_c)}

test placement-unknown {a row that names an instance the design lacks fails} -body {
    error_of {placement::pack {{a b c d}} $masters $widths 0 0 9000 15120}
} -result {placement: row 0 names d, which the design does not have}

test placement-twice {an instance in two rows fails} -body {
    error_of {placement::pack {{a b c} {a}} $masters $widths 0 0 9000 15120}
} -result {placement: a stands in rows 0 and 1}

test placement-no-lef {a cell without a LEF size fails} -body {
    error_of {placement::pack {{a b c}} $masters {cell_a 1000 cell_b 2500} 0 0 9000 15120}
} -result {placement: no LEF gives the size of cell_c (instance c)}

test placement-both-orders {cells of unequal widths abut in either order and end alike} -body {
    set forward [placement::pack {{a b c}} $masters $widths 4800 4800 9000 15120]
    set backward [placement::pack {{c b a}} $masters $widths 4800 4800 9000 15120]
    set result {}
    foreach placed [list $forward $backward] {
        set x 4800
        set gaps 0
        foreach item $placed {
            lassign $item instance left
            if {$left != $x} {incr gaps}
            set x [expr {$left + [dict get $widths [dict get $masters $instance]]}]
        }
        lappend result $gaps $x
    }
    set result
} -result {0 8900 0 8900}

test placement-core {the core holds the longest row and two rows of the template} -body {
    lassign [placement::core 1000] width height
    list $width $height [expr {$width >= 3 * 17280 + 26400 + 28800 + 25440}]
} -result {132480 30240 1}

# STRAP SPANS
test straps-between {the span between two straps is their distance} -body {
    placement::strap_span {10.0 70.0} 0.0 80.0
} -result 60.0

test straps-end-doubled {a row's end past its last strap counts twice} -body {
    placement::strap_span {30.0} 0.0 100.0
} -result 140.0

test straps-both-orders {unequal gaps give the same span in either order} -body {
    list [placement::strap_span {0.0 50.0 130.0} 0.0 130.0] [placement::strap_span {130.0 0.0 50.0} 0.0 130.0]
} -result {80.0 80.0}

test straps-none {a rail without a strap fails} -body {
    error_of {placement::strap_span {} 0.0 100.0}
} -result {placement: no strap on the rail}

# FLOW
test flow-missing-lef {the flow fails when a cell of the Verilog has no LEF} -body {
    set lefs [lsearch -all -inline -not [lsort [glob [file join $root lef *.lef]]] *cml_dlatch_p.lef]
    set env(BLOCK_LEFS) $lefs
    set env(BLOCK_OUTPUT) [file join $scratch missing_lef]
    lassign [run openroad -threads 1 -exit -no_init -no_splash [file join $root block flow.tcl]] status output
    unset env(BLOCK_LEFS) env(BLOCK_OUTPUT)
    list $status [regexp {cml_dlatch_p} [lsearch -inline -all -regexp [split $output \n] {ERROR|Error}]] \
        [file exists [file join $scratch missing_lef cml_clockpath.odb]]
} -result {1 1 0}

test flow-off-site {a latch moved off its site fails make block with check_placement's reason} -body {
    set copy [file join $scratch off_site]
    file mkdir $copy
    file copy [file join $root block] [file join $root lef] $copy
    lassign [run patch -d $copy -p1 -i [file join $cases off_site.patch]] patched
    set env(BLOCK_OUTPUT) [file join $copy out]
    lassign [run openroad -threads 1 -exit -no_init -no_splash [file join $copy block flow.tcl]] status output
    unset env(BLOCK_OUTPUT)
    list $patched $status [llength [lsearch -all -regexp [split $output \n] {ERROR DPL-0033}]] \
        [file exists [file join $copy out cml_clockpath.odb]]
} -result {0 1 1 0}

test flow-route-violations {a route stopped after one iteration fails make block with the router's report} -body {
    set copy [file join $scratch one_iteration]
    file mkdir $copy
    file copy [file join $root block] [file join $root lef] $copy
    lassign [run patch -d $copy -p1 -i [file join $cases one_iteration.patch]] patched
    set env(BLOCK_OUTPUT) [file join $copy out]
    lassign [run openroad -threads 1 -exit -no_init -no_splash [file join $copy block flow.tcl]] status output
    unset env(BLOCK_OUTPUT)
    list $patched $status [regexp {flow: detailed_route ended with [1-9][0-9]* violations:\nviolation type: } $output] \
        [file exists [file join $copy out cml_clockpath.odb]]
} -result {0 1 1 0}

# FLOW LOG
test log-figures {the figures of a flow log, and the utilisation by hand} -body {
    set figures [block::read_log [file join $cases flow.log]]
    # 225.12 um of cells in rows of 15.12 um over a core of 127.2 by 30.24 um
    set hand [expr {100.0 * 225.12 * 15.12 / (127.2 * 30.24)}]
    list [dict get $figures violations] [dict get $figures wire_length] [dict get $figures vias] \
        [dict get $figures overflow] [expr {abs([dict get $figures utilisation] - $hand) < 0.01}] \
        [format %.2f $hand]
} -result {{2 1 0} 678 76 0 1 88.49}

test log-cell-area {the log's cell area is the sum of the cells' LEF sizes} -body {
    set area 0.0
    foreach {cell count} {cml_bias 1 cml_buf_x1 2 cml_dlatch_r 1 cml_dlatch_r_sleep 1 cml_dlatch_p 1 cml_dlatch_p_sleep 1} {
        lassign [figures::lef_size [file join $root lef $cell.lef]] width height
        set area [expr {$area + $count * $width * $height}]
    }
    format %.2f $area
} -result [dict get [block::read_log [file join $cases flow.log]] cell_area]

test log-missing {a missing log fails} -body {
    error_of {block::read_log [file join $cases no_such.log]}
} -result "[file join $cases no_such.log]: no such log"

test log-garbled {a flow line that does not parse fails} -body {
    error_of {block::read_log [file join $cases flow_garbled.log]}
} -result "[file join $cases flow_garbled.log]: cannot read: flow: die 136.80 by 39.84 um, core 127.20 x 30.24 um, 2 rows, 7 cells, cell area 3403.81 um^2"

test log-violations-left {a route that ends with violations fails} -body {
    error_of {block::read_log [file join $cases flow_violations.log]}
} -result "[file join $cases flow_violations.log]: the detailed router ended with 1 violations"

test log-no-vias {a log without the via count fails} -body {
    error_of {block::read_log [file join $cases flow_no_vias.log]}
} -result "[file join $cases flow_no_vias.log]: no figure vias"

test log-layers-disagree {layer lengths that do not add up to the total fail} -body {
    error_of {block::read_log [file join $cases flow_layers.log]}
} -result "[file join $cases flow_layers.log]: the layers' wire lengths add up to 1177.0 um, the total is 678 um"

# BENCH TABLE
set benches [file join $cases benches]

test bench-table {the bench table takes each column from its own corner's run} -body {
    set lines [block::bench_table $benches $benches "run X"]
    list [lsearch -inline -glob $lines "| Toggle rate of the divider*"] \
        [lsearch -inline -glob $lines "| STBY falling*"] [lsearch -inline -glob $lines "| quarter, quarter_b *"]
} -result {{| Toggle rate of the divider of two cml_dlatch_r | 4 | 4 | GHz |} {| STBY falling to the first of the output periods that divide, input at 1 GHz | 53.6 | 111.6 | ns |} {| quarter, quarter_b | 20.31 | 16.95 | 3.37 | fF |}}

test bench-table-missing-log {a missing run fails} -body {
    error_of {block::bench_table $benches [file join $scratch none] "run X"}
} -result "[file join $scratch none divider tt run.log]: no such log"

test bench-table-missing-figure {a run without a figure fails} -body {
    set folder [file join $scratch benches]
    file delete -force $folder
    file copy $benches $folder
    set path [file join $folder clockpath ss command.log]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [regsub -line {^wake_ns = .*$} $text ""]
    close $handle
    error_of {block::bench_table $folder $benches "run X"}
} -result "[file join $scratch benches clockpath ss command.log]: no figure wake_ns"

# BUILT BLOCK
# A second count of the routed block: its DEF's signal wires and vias,
# against the router's own totals in the log of the same run.
proc def_wiring {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set start [string first "\nNETS " $text]
    set stop [string first "\nEND NETS" $text]
    if {$start < 0 || $stop < 0} {error "$path: no NETS section"}
    set lengths {}
    set vias 0
    set point {\(\s*(-?[0-9]+|\*)\s+(-?[0-9]+|\*)(?:\s+-?[0-9]+)?\s*\)}
    foreach line [split [string range $text $start $stop] \n] {
        if {![regexp {(?:ROUTED|NEW)\s+(\S+)\s+(.*)$} $line -> layer rest]} continue
        if {[string match "*RECT*" $rest]} continue
        set previous {}
        foreach {match x y} [regexp -all -inline $point $rest] {
            if {[llength $previous] == 2} {
                lassign $previous px py
                if {$x eq "*"} {set x $px}
                if {$y eq "*"} {set y $py}
                dict incr lengths $layer [expr {abs($x - $px) + abs($y - $py)}]
            } elseif {$x eq "*" || $y eq "*"} {
                error "$path: a wire starts at an unknown point: $line"
            }
            set previous [list $x $y]
        }
        if {[regexp {\)\s+(Via[0-9]\S*|TopVia[0-9]\S*)\s*;?\s*$} $rest]} {incr vias}
    }
    return [list $lengths $vias]
}

test built-wiring {the routed DEF's wire length and vias agree with the router's log} -body {
    set figures [block::read_log [file join $build block flow.log]]
    lassign [def_wiring [file join $build block cml_clockpath.def]] lengths vias
    set faults {}
    dict for {layer length} [dict get $figures layers] {
        set counted [expr {([dict exists $lengths $layer] ? [dict get $lengths $layer] : 0) / 1000.0}]
        if {abs($counted - $length) > 1.0 + 0.02 * $length} {lappend faults "$layer: DEF $counted um, log $length um"}
    }
    if {$vias != [dict get $figures vias]} {lappend faults "vias: DEF $vias, log [dict get $figures vias]"}
    set faults
} -result {}

test built-cells {the routed block's Verilog uses every library cell} -body {
    lindex [blockcells $library [file join $build block cml_clockpath.v]] 0
} -result 0

cleanupTests
