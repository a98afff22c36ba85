source [file join [file dirname [file normalize [info script]]] figures.tcl]

namespace eval loads_table {
    variable where tt
    variable load_line {^load (\S+) (\S+) \((.+), (\S+)\): w (\S+) um, l (\S+) um, extracted (\S+) Ohm, hand (\S+) Ohm, difference ([-+]\S+)%$}
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# LOG
# The load lines of the bench's log, each checked against its own figure,
# and the worst difference against the lines.
proc loads_table::read {path} {
    variable load_line
    variable number
    set values [figures::read_log $path]
    set handle [open $path]
    set text [::read $handle]
    close $handle

    set loads {}
    set unloaded {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[regexp {^(\S+): no rppd} $line -> cell]} {
            lappend unloaded $cell
            continue
        }
        if {![string match "load *" $line]} continue
        if {![regexp $load_line $line -> cell label text name width length extracted hand difference]} {
            error "$path: line $line_number: \"$line\" is no load line"
        }
        foreach field {width length extracted hand difference} {
            if {![regexp $number [set $field]]} {error "$path: line $line_number: $field \"[set $field]\" is no number"}
        }
        set figure [figures::get $values ${cell}_${label}_ohm $path]
        if {abs($figure - $extracted) > 0.005} {
            error "$path: ${cell}_${label}_ohm is $figure, its load line says $extracted"
        }
        lappend loads [dict create cell $cell label $label text $text width $width length $length \
            extracted $extracted hand $hand difference $difference]
    }
    if {![llength $loads]} {error "$path: no load lines"}

    set worst [figures::get $values worst_deviation_pct $path]
    set greatest [tcl::mathfunc::max {*}[lmap load $loads {expr {abs([dict get $load difference])}}]]
    if {abs($worst - $greatest) > 0.0005} {
        error "$path: worst_deviation_pct is $worst, the load lines give $greatest"
    }
    return [dict create loads $loads unloaded $unloaded worst $worst \
        sheet [figures::get $values sheet_ohm $path] head [figures::get $values head_ohm_um $path]]
}

proc loads_table::lines {run read} {
    set lines [list "" "rppd loads at tt, each simulated alone from its line in the extracted netlist, from $run." "" \
        "| Cell | Load | w (um) | l (um) | Extracted (Ohm) | Hand (Ohm) | Difference |" \
        "|---|---|---|---|---|---|---|"]
    foreach load [dict get $read loads] {
        dict with load {
            lappend lines "| $cell | $text | $width | $length | $extracted | $hand | $difference% |"
        }
    }
    lappend lines "" "The hand value takes [dict get $read sheet] Ohm/sq and R_head = [dict get $read head] Ohm um / w, read in the same run from the kit's model files that the run's header names. The greatest difference is [dict get $read worst]% (loads_hand)."
    set unloaded [dict get $read unloaded]
    if {[llength $unloaded]} {
        lappend lines "" "[join $unloaded { and }] hold no rppd."
    }
    lappend lines ""
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh report/loads.tcl DOCUMENT BENCH_RUNS RUN"
        exit 2
    }
    lassign $argv document runs run
    if {[catch {
        set read [loads_table::read [file join $runs loads $loads_table::where command.log]]
        figures::replace_section $document report/loads.tcl [loads_table::lines $run $read]
    } message]} {
        puts stderr "loads: $message"
        exit 1
    }
}
