source [file join [file dirname [file normalize [info script]]] figures.tcl]

lassign $argv document logs run

# TABLE
# run folders of the standby bench as columns; latches as cell, figure,
# unit and format, the kit's last; then the other rows
set wheres {tt_temp_27 tt_temp_125 ss_temp_27 ss_temp_125}
set latches {
    cml_dlatch_r        r_ua        uA %.1f
    cml_dlatch_r_sleep  r_sleep_na  nA %.3g
    cml_dlatch_p        p_ua        uA %.1f
    sg13g2_dlhq_1       kit_na      nA %.3g
}
set others {
    "cml_dlatch_r_sleep, sum of its cut-off devices" leakers_na nA  %.3g
    "cml_dlatch_r_sleep, its tail fingers alone"     fingers_na nA  %.3g
    "cml_dlatch_r_sleep over cml_dlatch_r"           ratio_r    A/A %.2e
    "cml_bias, own supply"                           bias_ua    uA  %.1f
}
set nanoamperes {uA 1000.0 nA 1.0}

proc figure {name where} {
    global logs
    return [figures::of $logs standby $where $name]
}

set header "| Cell | "
set rule "|---|"
foreach where $wheres {
    append header "[figures::heading $where] | "
    append rule "---|"
}
set lines [list "" "Standby currents with STBY asserted, from $run." "" "${header}Unit |" "$rule---|"]

foreach {label name unit format} [concat $latches $others] {
    set values [lmap where $wheres {format $format [figure $name $where]}]
    lappend lines "| $label | [join $values { | }] | $unit |"
}

# CLOCK PATHS
# two latches of a kind with the whole of one cml_bias and its IREF
foreach {cell name unit format} $latches {
    if {[string match sg13g2_* $cell]} continue
    set values {}
    foreach where $wheres {
        set latch [expr {[figure $name $where] * [dict get $nanoamperes $unit] / 1000.0}]
        lappend values [format %.1f [expr {2 * $latch + [figure bias_ua $where] + [figure iref_ua $where]}]]
    }
    lappend lines "| Clock path of two $cell, cml_bias and IREF | [join $values { | }] | uA |"
}
lappend lines ""

# LEAST CURRENT
# The first latch of the list wins a tie.
set least {}
foreach where $wheres {
    set best ""
    foreach {cell name unit format} $latches {
        set value [expr {[figure $name $where] * [dict get $nanoamperes $unit]}]
        if {$best eq "" || $value < $lowest} {
            set best $cell
            set lowest $value
        }
    }
    lappend least $best
}
if {[llength [lsort -unique $least]] == 1} {
    set sentence "At every column the least standby current of the latches is that of [lindex $least 0]."
} else {
    set parts [lmap cell $least where $wheres {format "%s at %s" $cell [figures::heading $where]}]
    set sentence "The least standby current of the latches is that of [join $parts {, }]."
}

# NOTES
lappend lines \
    "Each cell has a supply of its own. The CML latches are transparent with D high at the CML levels, and sg13g2_dlhq_1 (extracted by the sign-off command) has GATE and D at VDD. cml_bias is placed alone on its own supply, and its row leaves out IREF. A clock path is charged with two latches and the whole of one cml_bias, own supply and IREF together, because a path that is powered down between bursts can have a bias cell of its own. $sentence" \
    "" \
    "The sum of cut-off devices is a second figure for the sleep latch. The same bench holds copies of the ten 4/0.5 um tail fingers, the tail and pair dummies and the off PMOS of the STBY inverter, each cut off as in the latch and with its drain at the voltage of its net there, and adds their currents." \
    "" \
    "A CML latch in standby holds no state. With its tail cut, both outputs of a sleep latch rise to VDD, and after STBY falls its state is undefined until the first transparent phase (CLK high)." \
    ""

# DOCUMENT
figures::replace_section $document report/standby.tcl $lines
