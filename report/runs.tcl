source [file join [file dirname [file normalize [info script]]] figures.tcl]

# Every run folder of a bench must hold a log with figures and no error;
# whether the figures meet their rows is the sign-off run's to judge.
proc figures::check_runs {folder} {
    set wheres [lsort [glob -nocomplain -tails -type d -directory $folder *]]
    if {[llength $wheres] == 0} {error "$folder: no runs"}
    foreach where $wheres {
        set path [file join $folder $where run.log]
        set command [file join $folder $where command.log]
        if {![file exists $path] && [file exists $command]} {set path $command}
        read_log $path
    }
    return [llength $wheres]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh report/runs.tcl FOLDER"
        exit 2
    }
    if {[catch {figures::check_runs [lindex $argv 0]} message]} {
        puts stderr "runs: $message"
        exit 1
    }
}
