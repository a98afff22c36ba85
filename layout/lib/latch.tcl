source [file join [file dirname [file normalize [info script]]] cell.tcl]
source [file join [file dirname [file normalize [info script]]] rows.tcl]
source [file join [file dirname [file normalize [info script]]] parts.tcl]

# PARAMETERS
# The cell script sets cell, columns, track_pattern and load before it
# sources this file.
set tail_pattern DTTTTTTTTTTD
set pair_pattern DABBAABBAD
set track [list pattern $track_pattern gate_a D gate_b D_b drain_a Q_b drain_b Q source ts]
set clock [list pattern $pair_pattern gate_a CLK gate_b CLK_b drain_a ts drain_b hs source tail]
set hold [list pattern $pair_pattern gate_a Q gate_b Q_b drain_a Q_b drain_b Q source hs]
set link_pitch 0.5
set outdir [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]

# DRAWING
cell::begin $cell $columns
cell::rails
cell::tracks

set tail [parts::tail_row $tail_pattern $parts::row_x0]
set row [parts::pair_row [list $track $clock $hold] {Q_b Q} {ts tail hs} $parts::row_x0]
parts::straps $row {ts hs}

# hold gates back to the outputs
lassign $parts::drain_bus_y lower upper
set q_x [expr {[dict get $row right] + 0.45}]
set qb_x [expr {$q_x + $link_pitch}]
parts::gate_buses $row 2 [expr {$q_x + 0.145}] [expr {$qb_x + 0.145}]
foreach x [list $q_x $qb_x] from [list $upper $lower] to [list [dict get $row bus_a] [dict get $row bus_b]] {
    draw::via12 $x $from
    draw::vwire metal1 $x $from $to 0.26
    draw::via12 $x $to
}

# tail node and ring
set link_x [expr {max([dict get $tail right], $qb_x) + $link_pitch}]
parts::tail_link $tail $row tail $link_x
set ring_x1 [expr {$link_x + 0.45}]
parts::ring $ring_x1

# pins and loads
parts::gate_pins $row 0 D D_b
parts::gate_pins $row 1 CLK CLK_b
set hold_left [dict get [lindex [dict get $row segments] 2] left]
set q_column [expr {int(ceil(($hold_left + 1.0) / $template::xgrid))}]
switch [dict get $load kind] {
    rppd {parts::loads $row $ring_x1 Q_b Q [dict get $load ohm] [dict get $load width] 2 $q_column}
    pmos {parts::pmos_loads $row $ring_x1 Q_b Q $load 2 $q_column}
    default {error "no load kind [dict get $load kind]"}
}

cell::finish $outdir
quit -noprompt
