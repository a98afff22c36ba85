source [file join [file dirname [file normalize [info script]]] lib cell.tcl]
source [file join [file dirname [file normalize [info script]]] lib rows.tcl]
source [file join [file dirname [file normalize [info script]]] lib parts.tcl]

# PARAMETERS
set columns 47
set tail_pattern DTTTTTTTTTTD
set pair {pattern DABBAABBAD gate_a A gate_b A_b drain_a Y_b drain_b Y source tail}
set load_ohm 1690.0
set load_width 1.0
set outdir [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]

# DRAWING
cell::begin cml_buf_x1 $columns
cell::rails
cell::tracks

set tail [parts::tail_row $tail_pattern $parts::row_x0]
set row [parts::pair_row [list $pair] {Y_b Y} {"" tail ""} $parts::row_x0]
set link_x [expr {max([dict get $tail right], [dict get $row right]) + 0.38}]
parts::tail_link $tail $row tail $link_x
set ring_x1 [expr {$link_x + 0.45}]
parts::ring $ring_x1

parts::gate_pins $row 0 A A_b
parts::loads $row $ring_x1 Y_b Y $load_ohm $load_width 2 32

cell::finish $outdir
quit -noprompt
