package require json

source [file join $root report figures.tcl]
set config signoff/abba_latch.toml
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
file delete -force $scratch
file mkdir $scratch
cd $root
set ::env(PDK) ihp-sg13g2

# COMPARISON
proc agree {measured expected tolerance} {
    if {$expected == 0} {error "nothing to compare with"}
    return [expr {abs($measured - $expected) / abs($expected) <= $tolerance}]
}

# RUNS
# The bench runs that make leaves under build/benches, from the extracted
# netlists (layout) and from the schematics; reruns work on copies.
proc bench {name {netlist layout}} {
    set source [file join $::root build benches $netlist $name]
    set wheres [lsort [glob -nocomplain -tails -type d -directory $source *]]
    if {[llength $wheres] == 0} {error "$name: no $netlist runs in $source"}
    set runs [dict create]
    foreach where $wheres {
        dict set runs $where [figures::read_log [file join $source $where run.log]]
        if {$netlist eq "layout"} {
            file mkdir [file join $::scratch $name]
            file copy [file join $source $where] [file join $::scratch $name $where]
        }
    }
    return $runs
}

proc value {runs corner name} {
    return [figures::get [dict get $runs $corner] $name $corner]
}

set bias [bench bias]
set buffer [bench buffer]
set rail [bench rail]
set latch [bench latch]
set latch_p [bench latch_p]
set bias_schematic [bench bias schematic]
set buffer_schematic [bench buffer schematic]

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Runs a copy of a bench's deck with a new control block in its own folder.
proc rerun {bench corner control} {
    set folder [file join $::scratch $bench $corner]
    set deck [read_file [file join $folder run.sp]]
    if {![regexp -indices {\n\.control\n.*?\n\.endc\n} $deck span]} {error "$bench: no control block"}
    set deck [string replace $deck [lindex $span 0] [lindex $span 1] "\n.control\nset num_threads=1\n$control\n.endc\n"]
    set handle [open [file join $folder second.sp] w]
    puts -nonewline $handle $deck
    close $handle
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b second.sp 2>@1} log]
    cd $here
    set handle [open [file join $folder second.log] w]
    puts $handle $log
    close $handle
    if {$code} {error "$bench $corner: ngspice failed: [string range $log end-300 end]"}
    return $folder
}

# Crossings of the differential input and output, read from wrdata with
# this test's own interpolation.
proc crossings {path column_p column_n} {
    set times {}
    set previous {}
    foreach line [split [read_file $path] \n] {
        if {[llength $line] < 8} continue
        set time [lindex $line 0]
        set difference [expr {[lindex $line $column_p] - [lindex $line $column_n]}]
        if {$previous ne ""} {
            lassign $previous last_time last_difference
            if {($last_difference < 0) != ($difference < 0)} {
                set at [expr {$last_time + ($time - $last_time) * double($last_difference) / ($last_difference - $difference)}]
                lappend times [list $at [expr {$difference > 0 ? "rise" : "fall"}]]
            }
        }
        set previous [list $time $difference]
    }
    return $times
}

# Latch figures from a second run's waveforms, sampled at the bench's own
# times with this test's interpolation.
proc sample {path column time} {
    set previous {}
    foreach line [split [read_file $path] \n] {
        if {[llength $line] < 2} continue
        set now [lindex $line 0]
        set value [lindex $line $column]
        if {$previous ne "" && $now >= $time} {
            lassign $previous last_time last_value
            return [expr {$last_value + ($value - $last_value) * double($time - $last_time) / ($now - $last_time)}]
        }
        set previous [list $now $value]
    }
    error "$path: no sample at $time"
}

proc bench_time {deck name} {
    if {![regexp -line "^meas tran $name find \\S+ at=(\\S+)n\$" [read_file [file join $::root benches $deck]] -> time]} {
        error "$deck: no time for $name"
    }
    return [expr {$time * 1e-9}]
}

