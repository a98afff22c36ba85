package require json
source [file join [file dirname [file normalize [info script]]] figures.tcl]

lassign $argv document folder run

# TABLES
# title, cells with their benches as rows at each run folder, then columns
# of label, figure name, unit and format
set tables {
    "Latches" {cml_dlatch_r latch cml_dlatch_p latch_p} {
        "Swing"              swing_mv    mV  %.0f
        "Tail current"       tail_ua     uA  %.1f
        "Hold margin"        hold_margin V/V %.3f
        "Tail VDS"           tail_vds_v  V   %.3f
        "Clock-pair VDS"     clock_vds_v V   %.3f
    }
    "Dividers from power-up" {dividers startup} {
        "cml_dlatch_r divides"       divides_r   "1 divides" %d
        "cml_dlatch_r, least differential swing"  swing_r_mv  mV  %.0f
        "cml_dlatch_p divides"       divides_p   "1 divides" %d
        "cml_dlatch_p, least differential swing"  swing_p_mv  mV  %.0f
    }
    "VBP loop of cml_bias" {cml_bias bias} {
        "VBP"                vbp_v                 V  %.3f
        "VBP match"          vbp_match_mv          mV %.2f
        "Settling"           vbp_settle_light_ns   ns %.1f
        "Settling, loaded"   vbp_settle_heavy_ns   ns %.1f
        "Ripple"             vbp_ripple_light_mv   mV %.3f
        "Ripple, loaded"     vbp_ripple_heavy_mv   mV %.3f
    }
}

# Corners in the order of the corner table; others follow by name.
set corner_order {tt ss ss_cold ff sf fs tt_rlow}

# RUN FOLDERS
proc runs {bench} {
    global folder
    set path [file join $folder spec $bench]
    set wheres [glob -nocomplain -tails -type d -directory $path *]
    if {[llength $wheres] == 0} {error "$path: no runs of bench $bench"}
    return $wheres
}

proc where_key {where} {
    global corner_order
    set corner $where
    set temperature ""
    set vdd 0
    set sample 0
    if {![regexp {^(.+?)_temp_(-?[0-9.]+?)(?:_vdd_([0-9.]+))?(?:_sample_([0-9]+))?$} $where -> corner temperature vdd sample]} {
        regexp {^(.+?)_sample_([0-9]+)$} $where -> corner sample
    }
    if {$vdd eq ""} {set vdd 0}
    if {$sample eq ""} {set sample 0}
    set rank [lsearch -exact $corner_order $corner]
    if {$rank < 0} {set rank [llength $corner_order]}
    if {$temperature eq ""} {return [list $rank $corner 0 0 $vdd $sample]}
    return [list $rank $corner 1 $temperature $vdd $sample]
}

proc compare_wheres {first second} {
    foreach one [where_key $first] two [where_key $second] {
        if {$one < $two} {return -1}
        if {$one > $two} {return 1}
    }
    return 0
}

# VERDICTS
proc spec_items {} {
    global folder
    set path [file join $folder report.json]
    if {![file exists $path]} {error "$path: no such report"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {json::json2dict $text} report]} {error "$path: no JSON: $report"}
    if {[catch {dict get $report checks spec} check]} {error "$path: no spec check"}
    foreach key {status items} {
        if {![dict exists $check $key]} {error "$path: the spec check has no $key"}
    }
    foreach item [dict get $check items] {
        foreach key {name status text} {
            if {![dict exists $item $key]} {error "$path: a spec item has no $key"}
        }
    }
    return $check
}

# LINES
set lines [list "" "Figures from $run." ""]
foreach {title pairs columns} $tables {
    set wheres {}
    foreach {cell bench} $pairs {
        foreach where [runs $bench] {
            if {$where ni $wheres} {lappend wheres $where}
        }
    }
    set wheres [lsort -command compare_wheres $wheres]

    set several [expr {[llength $pairs] > 2}]
    set header "| Corner |[expr {$several ? { Cell |} : {}}]"
    set rule "|---|[expr {$several ? {---|} : {}}]"
    foreach {label name unit format} $columns {
        append header " $label ($unit) |"
        append rule "---|"
    }
    lappend lines "### $title" "" $header $rule
    foreach where $wheres {
        foreach {cell bench} $pairs {
            set row "| [figures::heading $where] |[expr {$several ? " $cell |" : {}}]"
            foreach {label name unit format} $columns {
                append row " [format $format [figures::of [file join $folder spec] $bench $where $name]] |"
            }
            lappend lines $row
        }
    }
    lappend lines ""
}

set check [spec_items]
set missed {}
foreach item [dict get $check items] {
    if {[dict get $item status] eq "pass"} continue
    set text [string map [list "[file normalize $folder]/" "$folder/"] [dict get $item text]]
    lappend missed "- [dict get $item name] ([dict get $item status]): $text"
}
set count [llength [dict get $check items]]
lappend lines "### Rows not passed" ""
if {[llength $missed] == 0} {
    lappend lines "The spec check's status is [dict get $check status], and all its $count rows passed."
} else {
    lappend lines "The spec check's status is [dict get $check status], and [llength $missed] of its $count rows did not pass:" "" {*}$missed
}
lappend lines ""

# DOCUMENT
figures::replace_section $document report/corners.tcl $lines
