source [file join [file dirname [file normalize [info script]]] lib cell.tcl]
source [file join [file dirname [file normalize [info script]]] lib rows.tcl]
source [file join [file dirname [file normalize [info script]]] lib parts.tcl]

# PARAMETERS
set columns 47
set tail_pattern DTTTTTTTTTTD
set pair_pattern DABBAABBAD
set load_ohm 1690.0
set load_width 1.0
set outdir [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]

# DRAWING
cell::begin cml_buf_x1 $columns
cell::rails
cell::tracks

set stage [parts::stage $tail_pattern $pair_pattern]
parts::pair_gate_pins $stage A A_b 30 28
parts::loads $stage Y Y_b $load_ohm $load_width 32 2

cell::finish $outdir
quit -noprompt
