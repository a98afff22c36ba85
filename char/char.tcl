apply {{folder} {
    foreach part {settings config cells spice tables constraints liberty verilog} {
        uplevel #0 [list source [file join $folder $part.tcl]]
    }
}} [file dirname [file normalize [info script]]]
