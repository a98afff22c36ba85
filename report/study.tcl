set here [file dirname [file normalize [info script]]]
source [file join $here figures.tcl]
source [file join [file dirname $here] char config.tcl]

lassign $argv document logs config run

# TABLE
# latches as label and bench, run folders as columns, then rows of figure
# label, figure name, unit and format
set latches {
    cml_dlatch_r       latch
    cml_dlatch_p       latch_p
    cml_dlatch_r_sleep latch_r_sleep
    cml_dlatch_p_sleep latch_p_sleep
}
set wheres {tt ss_temp_-40 ss_temp_125}
set rows {
    "Single-ended swing"                  swing_mv    mV  %.0f
    "Tail current"                        tail_ua     uA  %.1f
    "Hold margin against an opposing D"   hold_margin V/V %.3f
    "CLK to Q, falling Q (band)"          clk_q_ps    ps  %.1f
}
set banded clk_q_ps

# BANDS
# A row holds at a run folder when its corners name the corner (or it has
# none) and its temperatures name the folder's; a folder without a
# temperature takes only rows without one.
proc holds_at {row where} {
    set corner $where
    set temperature ""
    regexp {^(\w+)_temp_(-?[0-9]+)$} $where -> corner temperature
    if {[dict exists $row corners] && $corner ni [dict get $row corners]} {return 0}
    set temperatures {}
    if {[dict exists $row at temp]} {set temperatures [dict get $row at temp]}
    if {$temperature eq ""} {return [expr {[llength $temperatures] == 0}]}
    foreach value $temperatures {
        if {$value == $temperature} {return 1}
    }
    return 0
}

proc band {specs figure where} {
    global config
    set found {}
    foreach row $specs {
        if {![dict exists $row figure] || [dict get $row figure] ne $figure} continue
        if {![dict exists $row min] || ![dict exists $row max]} continue
        if {[holds_at $row $where]} {lappend found $row}
    }
    set place [figures::heading $where]
    if {[llength $found] == 0} {error "$config: no row gives $figure a min and a max at $place"}
    if {[llength $found] > 1} {
        set names [lmap row $found {expr {[dict exists $row name] ? [dict get $row name] : "?"}}]
        error "$config: rows [join $names {, }] each give $figure a band at $place"
    }
    set row [lindex $found 0]
    return [list [dict get $row min] [dict get $row max]]
}

set specs {}
foreach part [char::toml_documents $config] {
    if {[dict exists $part spec]} {lappend specs {*}[dict get $part spec]}
}

# LINES
set header "| Figure | Latch |"
set rule "|---|---|"
foreach where $wheres {
    append header " [figures::heading $where] |"
    append rule "---|"
}
set lines [list "" "Active figures of every latch, from $run." "" "$header Unit |" "$rule---|"]
foreach {label name unit format} $rows {
    foreach {cell bench} $latches {
        set values {}
        foreach where $wheres {
            set value [format $format [figures::of $logs $bench $where $name]]
            if {$name eq $banded} {
                lassign [band $specs $bench.$name $where] low high
                append value [format " (%g to %g)" $low $high]
            }
            lappend values $value
        }
        lappend lines "| $label | $cell | [join $values { | }] | $unit |"
    }
}
lappend lines ""

# DIVIDERS
# Two latches of a kind as master and slave, clocked by a sine at the CML
# levels; the kit's divider runs at tt only, rail to rail.
set dividers {cml_dlatch_r r cml_dlatch_p p}
set slow_clock "These lowest points hold at tt. At 125 C with fast transistors a 0.5 GHz sine at the CML levels does not clock the cml_dlatch_p divider, so a slow clock must first be squared by a cml_buf_x1."
lappend lines "Toggle rates of a divider of two latches of each kind, from the divider bench of the same run." "" \
    "$header Unit |" "$rule---|"
foreach {cell key} $dividers {
    set values [lmap where $wheres {format %g [figures::of $logs divider $where rate_${key}_ghz]}]
    lappend lines "| Toggle rate | $cell | [join $values { | }] | GHz |"
}
set kit_rate [figures::of $logs divider tt rate_kit_ghz]
set lowest [lmap {cell key} $dividers {format "%g GHz (%s)" [figures::of $logs divider tt lowest_${key}_ghz] $cell}]
lappend lines "" [format "At tt the divider of the kit's sg13g2_dfrbp_1, clocked rail to rail, divides from %g GHz up to %g GHz, so the CML dividers reach %s times its rate. The CML dividers divide from %s upward. %s" \
    [figures::of $logs divider tt lowest_kit_ghz] $kit_rate \
    [join [lmap {cell key} $dividers {format %g [figures::of $logs divider tt ratio_$key]}] " and "] \
    [join $lowest " and "] $slow_clock] ""

# DOCUMENT
figures::replace_section $document report/study.tcl $lines
