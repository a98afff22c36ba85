source [file join [file dirname [file normalize [info script]]] cell.tcl]
source [file join [file dirname [file normalize [info script]]] rows.tcl]
source [file join [file dirname [file normalize [info script]]] parts.tcl]

# PARAMETERS
# The cell script sets cell, columns, track_pattern and load before it
# sources this file. Each letter of a pattern is one two-finger unit. The
# track and hold drains are the outputs, so their strips keep two contacts
# (coverage 34). That shortens the drain Metal1 facing the sources, which
# takes about 0.7 fF off each output, and leaves 50 uA a contact.
# The hold fingers are 2.86 um, 1.43 times the others, so that the hold pair
# still switches the whole tail at 125 C with the swing of bcs loads.
set tail_pattern DTTTTTD
set hold_w 2.86
set pair_pattern DABBAD
set clock [list pattern $pair_pattern gate_a CLK gate_b CLK_b drain_a ts drain_b hs source tail]
set track [list pattern $track_pattern gate_a D gate_b D_b drain_a Q_b drain_b Q source ts coverage 34]
set hold [list pattern $pair_pattern gate_a Q gate_b Q_b drain_a Q_b drain_b Q source hs coverage 34 width $hold_w]
set outdir [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]

# DRAWING
cell::begin $cell $columns
cell::rails
cell::tracks

set sleeps [info exists sleep]
if {$sleeps} {source [file join [file dirname [file normalize [info script]]] sleep.tcl]}
set tail [parts::tail_row $tail_pattern $parts::row_x0 [expr {$sleeps ? "line" : "track"}]]
set row [parts::pair_row [list $clock $track $hold] {Q Q_b} {tail hs ts} $parts::row_x0]
parts::straps $row {ts hs}
parts::tail_link $tail $row tail $parts::link_x

# hold gates back to the outputs
# The two links stand two columns apart right of the hold strip and carry
# the outputs from the row's drain buses to the hold gates. Q_b stands on
# its drain bus and Q hangs from its gate bus, so neither pin crosses the
# other net.
set q_column [expr {int(ceil(([dict get $row right] + 0.6) / $template::xgrid))}]
set q_x [cell::column_x $q_column]
set qb_x [cell::column_x [expr {$q_column + 2}]]
parts::gate_buses $row 2 [expr {$q_x + 0.145}] [expr {$qb_x + 0.145}] $parts::wire_width
parts::drain_buses $parts::drain_bus_y [lindex [parts::via_span $row Q] 0] [lindex [parts::via_span $row Q_b] 0] \
    [expr {$q_x + 0.145}] [expr {$qb_x + 0.145}]
foreach x [list $q_x $qb_x] level $parts::drain_bus_y gate [list [dict get $row bus_a] [dict get $row bus_b]] {
    draw::vwire metal1 $x $level $gate 0.26
    draw::via12 $x $level
    draw::via12 $x $gate
}
set low [expr {[lindex $parts::drain_bus_y 1] - 0.15}]
cell::signal_pin Q_b [expr {$q_column + 2}] $low [expr {$low + $template::pin_min_length}] output
set high [expr {[dict get $row bus_a] + 0.15}]
cell::signal_pin Q $q_column [expr {$high - $template::pin_min_length}] $high output

# ring
# A sleep latch's switches stand inside the ring right of the tail row,
# its VBN decoupling above them right of the Q_b link, and its PMOS right
# of the ring.
set ring_x1 [expr {max([dict get $tail right] + 0.45, $qb_x + 0.9)}]
if {$sleeps} {
    set gates [sleep::tail_gates $tail]
    set nets [sleep::inside [expr {[dict get $tail right] + 0.3}] $gates [dict get $sleep switch] [dict get $sleep decap] [dict get $sleep soft] \
        [expr {$qb_x + 0.31}]]
    set ring_x1 [expr {max($ring_x1, [dict get $nets right] + 0.45)}]
}
parts::ring $ring_x1

# input pins and loads
parts::gate_pins $row 0 CLK CLK_b
parts::gate_pins $row 1 D D_b
switch [dict get $load kind] {
    rppd {
        set right [parts::loads $ring_x1 [dict get $load ohm] [dict get $load width] $q_x $qb_x]
        set needed [parts::columns_for extblock $right]
    }
    pmos {
        set right [parts::pmos_loads $ring_x1 $load $q_x $qb_x]
        set needed [parts::columns_for nwell $right]
    }
    default {error "no load kind [dict get $load kind]"}
}
if {$sleeps} {
    set sleep_right [sleep::outside [expr {$ring_x1 + 0.15 + 0.24}] $right $nets [dict get $sleep switch]]
    set needed [expr {max($needed, [parts::columns_for nwell $sleep_right])}]
}
if {$needed > $columns} {error "$cell needs $needed columns, has $columns"}

if {![info exists abstract]} {set abstract 1}
cell::finish $outdir $abstract
quit -noprompt
