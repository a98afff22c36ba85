set cell cml_dlatch_r
set columns 53
set track_pattern DABBAD
set load {kind rppd ohm 1760.0 width 1.0}
source [file join [file dirname [file normalize [info script]]] lib latch.tcl]
