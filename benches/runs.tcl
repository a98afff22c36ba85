namespace eval runs {
    variable end_marker "end of run"
    variable error_pattern {(?i)^\s*(error|fatal)\M|failed!|simulation\(s\) aborted|timestep too small|no such vector|unable to open|no such command|is not a valid|undefined parameter|too (few|many) parameters|unknown subckt|could not find}
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# RUN FILES
proc runs::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc runs::check_log {path} {
    variable error_pattern
    variable end_marker
    if {![file isfile $path]} {error "no ngspice log $path"}
    set lines [split [read_text $path] \n]
    foreach line $lines {
        if {[regexp $error_pattern $line]} {error "$path: ngspice reports: [string trim $line]"}
    }
    if {[lsearch -exact [lmap line $lines {string trim $line}] $end_marker] < 0} {
        error "$path: ngspice stopped before the end of its run"
    }
}

# wrdata with wr_singlescale and wr_vecnames: a line of names, then the
# time and every vector on each line
proc runs::read_waves {path columns} {
    variable number
    if {![file isfile $path]} {error "no waves $path"}
    set lines [split [string trim [read_text $path]] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$names ne $columns} {
        error "$path: its columns are \"[string trim [lindex $lines 0]]\", not \"$columns\""
    }
    set waves [dict create]
    foreach name $columns {dict set waves $name {}}
    set line_number 1
    set last {}
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $columns]} {
            error "$path: line $line_number has [llength $fields] fields for [llength $columns] columns"
        }
        foreach field $fields {
            if {![regexp $number $field]} {error "$path: line $line_number: \"$field\" is no number"}
        }
        set time [lindex $fields 0]
        if {$last ne "" && $time <= $last} {error "$path: time does not rise at line $line_number"}
        set last $time
        foreach name $columns field $fields {
            dict lappend waves $name [expr {double($field)}]
        }
    }
    if {[llength [dict get $waves time]] < 2} {error "$path holds no waves"}
    return $waves
}
