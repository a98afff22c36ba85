source [file join [file dirname [file normalize [info script]]] char.tcl]

proc char::write_atomic {path text} {
    set channel [open $path.part w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.part $path
}

proc char::characterise {config_path cell corner_name out} {
    variable runs
    set started [clock milliseconds]
    set config [read_config $config_path]
    set setup [setup $config $cell $corner_name]
    set folder [file join $out $cell $corner_name]
    file delete -force $folder
    file mkdir $folder

    # STATIC FIGURES
    set rest [leakage $setup $folder]
    dict set setup rest [dict get $rest rest]
    set results [dict create leakage [dict get $rest power] timing {}]
    dict set results capacitance [dict merge [signal_capacitance $setup $folder] [bias_capacitance $setup $folder]]

    # ARCS
    set edge_arcs [lmap arc [dict get $setup arcs] {
        if {[lindex $arc 0] ni {combinational rising_edge falling_edge}} continue
        set arc
    }]
    set delays [delay_tables $setup $edge_arcs $folder]
    set timing {}
    foreach arc [dict get $setup arcs] {
        lassign $arc kind related pin sense
        switch -- $kind {
            combinational - rising_edge - falling_edge {
                set tables {}
                foreach output_edge {rise fall} {
                    set found [dict get $delays [list $arc $output_edge]]
                    dict set tables cell_$output_edge [dict get $found delay]
                    dict set tables ${output_edge}_transition [dict get $found slew]
                }
                dict lappend timing $pin [list $related $sense $kind $tables]
            }
            default {
                dict lappend timing $pin [list $related "" $kind [constraint_tables $setup $arc $folder]]
            }
        }
    }
    dict set results timing $timing

    # RESULTS
    write_atomic [file join $folder $cell.lib] [cell_group $setup $results]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    variable seed_notes
    set notes [join [lmap note $seed_notes {string cat "  " $note \n}] ""]
    write_atomic [file join $folder summary.txt] "$cell at $corner_name: $runs ngspice runs, [format %.1f $seconds] s\n$notes"
}

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh char/characterise.tcl CONFIG CELL CORNER FOLDER"
    exit 2
}
if {[catch {char::characterise {*}$argv} message]} {
    puts stderr "characterise: $message"
    exit 1
}
