apply {{folder} {
    foreach part {settings config cells spice tables liberty verilog} {
        uplevel #0 [list source [file join $folder $part.tcl]]
    }
}} [file dirname [file normalize [info script]]]
