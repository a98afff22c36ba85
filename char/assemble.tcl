source [file join [file dirname [file normalize [info script]]] char.tcl]

# Each cell's group must come from a run at this corner's conditions.
proc char::assemble {config_path corner_name folder output} {
    set config [read_config $config_path]
    set corner [corner $config $corner_name]
    if {![dict exists $config library cells]} {error "$config_path has no library.cells"}
    set voltages {}
    set groups ""
    foreach cell [dict get $config library cells] {
        # supplies
        set settings [cell_settings $config $cell]
        set macro [read_lef [cell_path $settings lef $cell] $cell]
        dict for {port supply} [supplies $settings $macro $cell $corner] {
            set volts [lindex $supply 1]
            if {[dict exists $voltages $port] && [dict get $voltages $port] != $volts} {
                error "$port is [dict get $voltages $port] V in one cell and $volts V in $cell"
            }
            dict set voltages $port $volts
        }

        # cell group
        set path [file join $folder $cell $corner_name $cell.lib]
        if {![file isfile $path]} {error "no characterised group of $cell at $corner_name: $path is missing"}
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set title [fragment_title $cell $corner_name $corner]
        if {[lindex [split $text \n] 0] ne $title} {
            error "$path was not characterised at $corner_name as the configuration has it now"
        }
        if {![regexp "\n  cell \\($cell\\) \\{\n.*\n  \\}\n\$" $text]} {
            error "$path holds no whole cell group of $cell"
        }
        append groups $text
    }

    # library
    set name [dict get $config name]_$corner_name
    file mkdir [file dirname $output]
    set channel [open $output.part w]
    puts -nonewline $channel "[library_header $name $corner_name $corner $voltages]$groups\}\n"
    close $channel
    file rename -force $output.part $output
}

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh char/assemble.tcl CONFIG CORNER FOLDER OUTPUT"
    exit 2
}
if {[catch {char::assemble {*}$argv} message]} {
    puts stderr "assemble: $message"
    exit 1
}
