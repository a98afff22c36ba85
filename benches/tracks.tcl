namespace eval tracks {
    variable names {VBN VBP STBY}
    variable suffixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

# NETLISTS
# Total capacitance of each net of an extracted netlist, in farads, from
# its capacitor lines; a capacitor between a net and itself adds nothing.
proc tracks::capacitances {path} {
    variable suffixes
    if {![file isfile $path]} {error "cannot read netlist $path: no such file"}
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle
    set totals [dict create]
    set count 0
    set number 0
    foreach line $lines {
        incr number
        if {![string match -nocase {c*} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4 ||
            ![regexp -nocase {^([0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$} [lindex $fields 3] -> value suffix] ||
            ![string is double -strict $value]} {
            error "$path line $number: cannot read the capacitor '$line'"
        }
        if {$suffix ne ""} {set value [expr {$value * [dict get $suffixes [string tolower $suffix]]}]}
        lassign $fields - first second
        incr count
        if {$first eq $second} continue
        foreach net [list $first $second] {
            set known [expr {[dict exists $totals $net] ? [dict get $totals $net] : 0.0}]
            dict set totals $net [expr {$known + $value}]
        }
    }
    if {$count == 0} {error "$path holds no capacitor"}
    return $totals
}

# PLAN
# Cells of each row of the array, counted, from the plan that
# layout/cml_row.py writes beside the schematic.
proc tracks::row_counts {path} {
    if {![file isfile $path]} {error "cannot read plan $path: no such file"}
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set counts [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[llength $line] != 5 || [lindex $line 0] ni {lower upper} ||
            [lindex $line 3] ni {upright mirrored} || ![string is double -strict [lindex $line 4]]} {
            error "$path line $number: cannot read '$line'"
        }
        dict update counts [lindex $line 0] row {
            dict incr row [lindex $line 2]
        }
    }
    foreach row {lower upper} {
        if {![dict exists $counts $row]} {error "$path has no $row row"}
    }
    return $counts
}

# RATIOS
# Each track of each row in the array against the sum of the same track in
# its cells' own netlists. The upper row's tracks carry the suffix _upper.
proc tracks::ratios {array_path plan_path cell_folder} {
    variable names
    set array [capacitances $array_path]
    set counts [row_counts $plan_path]
    set cells [dict create]
    set results {}
    dict for {row row_counts} $counts {
        foreach track $names {
            set net [expr {$row eq "upper" ? "${track}_upper" : $track}]
            if {![dict exists $array $net]} {error "$array_path has no capacitance on $net"}
            set sum 0.0
            dict for {cell count} $row_counts {
                if {![dict exists $cells $cell]} {
                    dict set cells $cell [capacitances [file join $cell_folder $cell.spice]]
                }
                if {![dict exists $cells $cell $track]} {error "the netlist of $cell has no capacitance on $track"}
                set sum [expr {$sum + $count * [dict get $cells $cell $track]}]
            }
            lappend results [list $net [dict get $array $net] $sum [expr {[dict get $array $net] / $sum}]]
        }
    }
    return $results
}

proc tracks::main {arguments} {
    global env
    lassign $arguments array_path plan_path cell_folder
    if {$array_path eq ""} {set array_path $env(SIGNOFF_NETLIST)}
    if {$plan_path eq ""} {set plan_path build/xschem/cml_row.plan}
    if {$cell_folder eq ""} {set cell_folder build/extracted}
    if {[catch {ratios $array_path $plan_path $cell_folder} results]} {
        puts stderr "tracks: $results"
        exit 1
    }
    foreach result $results {
        lassign $result net in_array in_cells ratio
        puts [format "* %s: %.2f fF in the array, %.2f fF in its cells" $net [expr {$in_array * 1e15}] [expr {$in_cells * 1e15}]]
        puts [format "capacitance_ratio = %.4f" $ratio]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    tracks::main $argv
}
