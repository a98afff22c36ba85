source [file join [file dirname [file normalize [info script]]] lib cell.tcl]
source [file join [file dirname [file normalize [info script]]] lib rows.tcl]
source [file join [file dirname [file normalize [info script]]] lib parts.tcl]

# PARAMETERS
set columns 36
set tail_pattern DTTTTTD
set pair {pattern DABBAD gate_a A gate_b A_b drain_a Y_b drain_b Y source tail coverage 34}
set load_ohm 1690.0
set load_width 1.0
set outdir [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]

# DRAWING
cell::begin cml_buf_x1 $columns
cell::rails
cell::tracks

set tail [parts::tail_row $tail_pattern $parts::row_x0]
set row [parts::pair_row [list $pair] {Y Y_b} {tail "" ""} $parts::row_x0]
parts::tail_link $tail $row tail $parts::link_x
set ring_x1 [expr {[dict get $tail right] + 0.45}]
parts::ring $ring_x1

# pins
# Y hangs from its drain bus and Y_b stands on its own, so neither pin
# crosses the other bus.
parts::gate_pins $row 0 A A_b
lassign $parts::drain_bus_y lower upper
set y_column [expr {int(ceil(([dict get $row right] + 0.6) / $template::xgrid))}]
set high [expr {$lower + 0.1}]
cell::signal_pin Y $y_column [expr {$high - $template::pin_min_length}] $high output
set low [expr {$upper - 0.15}]
cell::signal_pin Y_b [expr {$y_column + 1}] $low [expr {$low + $template::pin_min_length}] output

set right [parts::loads $ring_x1 $load_ohm $load_width \
    [expr {[lindex [parts::via_span $row Y] 0] + 0.145}] [expr {[lindex [parts::via_span $row Y_b] 0] + 0.145}]]
set needed [parts::columns_for extblock $right]
if {$needed > $columns} {error "cml_buf_x1 needs $needed columns, has $columns"}

cell::finish $outdir
quit -noprompt
