set cell cml_dlatch_r_aabb
set columns 53
set track_pattern DAABBD
set abstract 0
set load {kind rppd ohm 1760.0 width 1.0}
source [file join [file dirname [file normalize [info script]]] lib latch.tcl]
