set here [file dirname [file normalize [info script]]]
source [file join $here figures.tcl]
source [file join [file dirname $here] char config.tcl]

lassign $argv document logs config run

set cells {cml_dlatch_r cml_dlatch_p cml_dlatch_r_sleep cml_dlatch_p_sleep}
set nets {Q Q_b tail}
set row_name wirecap_ratio

# the row's band
set limits {}
foreach part [char::toml_documents $config] {
    if {![dict exists $part spec]} continue
    foreach row [dict get $part spec] {
        if {[dict exists $row name] && [dict get $row name] eq $row_name} {
            if {![dict exists $row min] || ![dict exists $row max]} {error "$config: $row_name has no min and max"}
            set limits [list [dict get $row min] [dict get $row max]]
        }
    }
}
if {$limits eq ""} {error "$config: no row $row_name"}

proc figure {cell net name} {
    global logs
    return [figures::of $logs wirecap tt [string tolower ${cell}_${net}_$name]]
}

proc femtofarads {value} {
    return [format %.3f $value]
}

proc span {values} {
    return [format "%.2f to %.2f fF" [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# TABLE
set lines [list "" "Wire capacitance of the latches' output and tail nets, from $run." "" \
    "| Latch | Net | Extracted (fF) | Estimate (fF) | Area terms (fF) | Extracted over estimate | Magic without coupling (fF) |" \
    "|---|---|---|---|---|---|---|"]
set worst ""
set worst_ratio [figures::of $logs wirecap tt worst_ratio]
set outside 0
foreach cell $cells {
    foreach net $nets {
        set ratio [figure $cell $net ratio]
        if {$ratio < [lindex $limits 0] || $ratio > [lindex $limits 1]} {incr outside}
        if {$worst eq "" && [format %.6g $ratio] eq [format %.6g $worst_ratio]} {set worst "$net of $cell"}
        lappend lines "| $cell | $net | [femtofarads [figure $cell $net extracted_ff]] | [femtofarads [figure $cell $net estimate_ff]]\
            | [femtofarads [figure $cell $net area_ff]] | [format %.3f $ratio] | [femtofarads [figure $cell $net uncoupled_ff]] |"
    }
}
if {$worst eq ""} {error "$logs: worst_ratio $worst_ratio is the ratio of no net in the table"}
set printed [figures::of $logs wirecap tt nets_outside]
if {$printed != $outside} {error "$logs: the bench counts $printed nets outside, the table $outside"}
lappend lines ""

# NOTES
set count [expr {[llength $cells] * [llength $nets]}]
if {$outside == 0} {
    set verdict "Every net lies inside the band of $row_name, [join $limits { to }] times its estimate."
} elseif {$outside == $count} {
    set verdict "All $count nets lie outside the band of $row_name, [join $limits { to }] times their estimates."
} else {
    set verb [expr {$outside == 1 ? "lies" : "lie"}]
    set verdict "$outside of the $count nets $verb outside the band of $row_name, [join $limits { to }] times their estimates."
}

# Magic's capacitance without coupling against the estimate: the tail
# nets have no poly, Q and Q_b carry the hold pair's gates
set tail_spread 0.0
set poly {}
set coupling {}
foreach cell $cells {
    foreach net $nets {
        set uncoupled [figure $cell $net uncoupled_ff]
        set estimate [figure $cell $net estimate_ff]
        lappend coupling [expr {[figure $cell $net extracted_ff] - $uncoupled}]
        if {$net eq "tail"} {
            set tail_spread [expr {max($tail_spread, abs($uncoupled / $estimate - 1))}]
        } else {
            lappend poly [expr {$uncoupled - $estimate}]
        }
    }
}
lappend lines \
    "$verdict The net furthest from its estimate is $worst, at [format %.3f $worst_ratio] times." \
    "" \
    "Without coupling, Magic's capacitance of each tail net lies within [format %.2f [expr {$tail_spread * 100}]]% of its estimate, and Q and Q_b carry [span $poly] more than theirs. Coupling to other nets adds [span $coupling] to a net." \
    ""

# DOCUMENT
figures::replace_section $document report/wirecap.tcl $lines
