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
    cml_dlatch_p_sleep  p_sleep_na  nA %.3g
    sg13g2_dlhq_1       kit_na      nA %.3g
}
set others {
    "cml_dlatch_r_sleep, sum of its cut-off devices" leakers_na  nA  %.3g
    "cml_dlatch_r_sleep, its tail fingers alone"     fingers_na  nA  %.3g
    "cml_dlatch_r_sleep over cml_dlatch_r"           ratio_r     A/A %.2e
    "cml_dlatch_p_sleep over cml_dlatch_p"           ratio_p     A/A %.2e
    "cml_bias, own supply"                           bias_ua     uA  %.1f
    "cml_bias, VBN part of its own supply"           bias_vbn_ua uA  %.1f
    "cml_bias, VBP part of its own supply"           bias_vbp_ua uA  %.1f
}
set nanoamperes {uA 1000.0 nA 1.0}

# clock paths
set path_latches 16
set vbp_loads {cml_dlatch_p cml_dlatch_p_sleep}

proc figure {name where} {
    global logs
    return [figures::of $logs standby $where $name]
}

proc microamperes {name unit where} {
    global nanoamperes
    return [expr {[figure $name $where] * [dict get $nanoamperes $unit] / 1000.0}]
}

proc path_current {cell name unit where} {
    global path_latches vbp_loads
    set total [expr {$path_latches * [microamperes $name $unit $where] + [figure bias_vbn_ua $where] + [figure iref_ua $where]}]
    if {$cell in $vbp_loads} {set total [expr {$total + [figure bias_vbp_ua $where]}]}
    return $total
}

# the cell of the lowest value in a list of cell and value; the first wins a tie
proc least {candidates} {
    set best ""
    foreach {cell value} $candidates {
        if {$best eq "" || $value < $lowest} {
            set best $cell
            set lowest $value
        }
    }
    return $best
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
set paths {}
foreach {cell name unit format} $latches {
    if {[string match sg13g2_* $cell]} continue
    lappend paths $cell $name $unit
    set values [lmap where $wheres {format %.1f [path_current $cell $name $unit $where]}]
    if {$cell in $vbp_loads} {
        set label "Clock path of $path_latches $cell, both parts of cml_bias and IREF"
    } else {
        set label "Clock path of $path_latches $cell, VBN part of cml_bias and IREF"
    }
    lappend lines "| $label | [join $values { | }] | uA |"
}
lappend lines ""

# LEAST CURRENT
set least_latches {}
set least_paths {}
foreach where $wheres {
    set candidates {}
    foreach {cell name unit format} $latches {
        lappend candidates $cell [expr {[figure $name $where] * [dict get $nanoamperes $unit]}]
    }
    lappend least_latches [least $candidates]
    set candidates {}
    foreach {cell name unit} $paths {
        lappend candidates $cell [path_current $cell $name $unit $where]
    }
    lappend least_paths [least $candidates]
}

if {[llength [lsort -unique $least_latches]] == 1} {
    set latch_sentence "At every column the least standby current of the latches is that of [lindex $least_latches 0]."
} else {
    set parts [lmap cell $least_latches where $wheres {format "%s at %s" $cell [figures::heading $where]}]
    set latch_sentence "The least standby current of the latches is that of [join $parts {, }]."
}

if {[llength [lsort -unique $least_paths]] == 1} {
    set path_sentence "At every column the clock path of $path_latches [lindex $least_paths 0] draws the least current."
} else {
    set parts [lmap cell $least_paths where $wheres {format "%d %s at %s" $path_latches $cell [figures::heading $where]}]
    set path_sentence "The clock path that draws the least current is that of [join $parts {, }]."
}

# NOTES
lappend lines \
    "Each cell has a supply of its own. The CML latches are transparent with D high at the CML levels, and sg13g2_dlhq_1 (extracted by the sign-off command) has GATE and D at VDD. $latch_sentence" \
    "" \
    "cml_bias is placed alone on its own supply, and its rows leave out IREF. A second operating point with IREF cut and VBN held at its level parts that supply current. What the cell still draws there is the VBP part, and the rest is the VBN part." \
    "" \
    "A clock path is charged with $path_latches latches, the VBN part of one cml_bias and its IREF, because a path that is powered down between bursts can have a bias cell of its own. A path of PMOS-load latches is charged with the VBP part as well, since the replica loop serves only the PMOS loads. $path_sentence" \
    "" \
    "The sum of cut-off devices is a second figure for cml_dlatch_r_sleep. The same bench holds copies of the ten 4/0.5 um tail fingers, the tail and pair dummies and the off 0.15/3 um PMOS of the STBY inverter, each cut off as in the latch and with its drain at the voltage of its net there, and adds their currents. The soft-start NMOS is not copied, since its source, drain and body are all on VSS." \
    "" \
    "A CML latch in standby holds no state. With its tail cut, both outputs of a sleep latch rise to VDD, and after STBY falls its state is undefined until the first transparent phase (CLK high)." \
    ""

# DOCUMENT
figures::replace_section $document report/standby.tcl $lines
