set cell cml_dlatch_p
set columns 55
set track_pattern DABBAD
set load {kind pmos width 0.4 length 0.13 fingers 10}
source [file join [file dirname [file normalize [info script]]] lib latch.tcl]
