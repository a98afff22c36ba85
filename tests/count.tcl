namespace eval count {}

# TOTALS
# Each test file must print its tcltest totals exactly once, and they must
# add up; anything else leaves the count unread.

proc count::totals {text files} {
    set passed 0
    set failed 0
    foreach file $files {
        set name [file tail $file]
        set found {}
        foreach line [split $text \n] {
            if {![string match "$name:*" $line]} continue
            if {![regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} $line -> total pass skip fail]} {
                error "$name: garbled totals: $line"
            }
            if {$total != $pass + $skip + $fail} {error "$name: totals do not add up: $line"}
            lappend found [list $pass $fail]
        }
        if {[llength $found] == 0} {error "$name: no totals in the log"}
        if {[llength $found] > 1} {error "$name: totals printed [llength $found] times"}
        lassign [lindex $found 0] pass fail
        incr passed $pass
        incr failed $fail
    }
    return [list $passed $failed]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh tests/count.tcl LOG TEST_FILE ..."
        exit 2
    }
    set files [lassign $argv log]
    if {[catch {
        set handle [open $log]
        set text [read $handle]
        close $handle
        count::totals $text $files
    } result]} {
        puts stderr "count: $result"
        exit 1
    }
    lassign $result passed failed
    puts "$passed passed, $failed failed"
}
