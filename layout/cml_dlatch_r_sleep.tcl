set cell cml_dlatch_r_sleep
set columns 59
set track_pattern DABBAD
set load {kind rppd ohm 1760.0 width 1.0}
set sleep {switch {w 0.15 l 2 small_w 0.3 inverter_w 0.15 inverter_l 3} decap {w 1.5 l 3} soft {w 2 l 1}}
source [file join [file dirname [file normalize [info script]]] lib latch.tcl]
