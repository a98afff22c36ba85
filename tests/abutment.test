package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
::tcltest::configure -singleproc 1 {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases abutment]
set build [expr {[info exists env(BUILD)] ? [file normalize $env(BUILD)] : [file join $root build]}]
set case_gds [file join $build abutment_cases]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set used_cases {}
source [file join $root tests lib gdswrite.tcl]
file delete -force $case_gds
file mkdir $case_gds

# HELPERS
proc run_check {config gds} {
    set channel [open |[list $::python [file join $::root check abutment.py] $config $gds 2>@1] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {return -options $options $message}
        set status [lindex $code 2]
    }
    return [list $status [split [string trimright $output \n] \n]]
}

# The expected report is "ok", or glob patterns of which each must match
# a line and which together match every line but the closing FAIL.
proc verdict {config gds expected} {
    lassign [run_check $config $gds] status lines
    set faults {}
    if {$expected eq "ok"} {
        if {$status != 0 || [llength $lines] != 1 || ![string match "abutment: ok, * cells" [lindex $lines 0]]} {
            lappend faults "expected a pass"
        }
    } else {
        if {$status == 0} {lappend faults "exit status 0"}
        if {![string match "abutment: FAIL: *" [lindex $lines end]]} {lappend faults "no closing FAIL line"}
        foreach pattern $expected {
            if {[lsearch -glob $lines "abutment: $pattern"] < 0} {lappend faults "no line matches {$pattern}"}
        }
        foreach line [lrange $lines 0 end-1] {
            set matched 0
            foreach pattern $expected {
                if {[string match "abutment: $pattern" $line]} {set matched 1}
            }
            if {!$matched} {lappend faults "unexpected line {$line}"}
        }
    }
    if {[llength $faults] == 0} {return ok}
    return [join [concat $faults [list "exit status $status, output:"] $lines] \n]
}

# A plan defines cells by their prBoundary (cell NAME WIDTH HEIGHT) and
# lists each row from the left (lower or upper): NAME~ is the mirror image,
# NAME^ the cell turned a quarter, and +UM a gap before the next cell.
proc case_gds {name} {
    lappend ::used_cases $name
    set gds [file join $::case_gds $name.gds]
    set handle [open [file join $::cases $name.plan]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set cells {}
    set placed {}
    foreach line $lines {
        set words [lassign $line kind]
        switch -- $kind {
            cell {
                lassign $words cell width height
                dict set sizes $cell [list $width $height]
                lappend cells $cell [list [list boundary 189 4 0 0 $width $height]]
            }
            lower - upper {
                set x 0.0
                foreach token $words {
                    if {[string index $token 0] eq "+"} {
                        set x [expr {$x + [string range $token 1 end]}]
                        continue
                    }
                    lassign [dict get $sizes [string trimright $token ~^]] width height
                    set lower [expr {$kind eq "lower"}]
                    switch -- [string index $token end] {
                        ~ {set place [expr {$lower ? [list [expr {$x + $width}] 0 mirror angle 180] : [list [expr {$x + $width}] [expr {2 * $height}] angle 180]}]}
                        ^ {set place [list [expr {$x + $height}] [expr {$lower ? 0 : $height}] angle 90]}
                        default {set place [expr {$lower ? [list $x 0] : [list $x [expr {2 * $height}] mirror]}]}
                    }
                    lappend placed [list sref [string trimright $token ~^] {*}$place]
                    set x [expr {$x + $width}]
                }
            }
            default {error "$name.plan: cannot read '$line'"}
        }
    }
    gdswrite::write $gds [concat $cells [list cml_row $placed]]
    return $gds
}

proc case_config {name} {
    lappend ::used_cases $name
    return [file join $::cases $name.toml]
}

# BUILT ARRAY
test abutment-built {the built cml_row holds every library cell in every pair} -body {
    verdict [file join $root signoff abba_latch.toml] [file join $build gds cml_row.gds] ok
} -result ok

# PLANS
test abutment-good {an array of every pair and mirror of two cells passes} -body {
    verdict [case_config two] [case_gds good] ok
} -result ok

test abutment-missing-cell {a library cell missing from the array fails} -body {
    verdict [case_config three] [case_gds good] [list \
        "lower row lacks cell_c" "upper row lacks cell_c" "* row lacks cell_* beside cell_c" \
        "* row lacks cell_c beside *"]
} -result ok

test abutment-missing-pair {an ordered pair missing from a row fails} -body {
    verdict [case_config two] [case_gds no_pair] [list "lower row lacks cell_b beside cell_a"]
} -result ok

test abutment-mirror-right {a cell never beside its mirror image on its right fails} -body {
    verdict [case_config two] [case_gds no_mirror_right] [list \
        "lower row lacks cell_a beside its mirror image on its right"]
} -result ok

test abutment-mirror-left {a cell never beside its mirror image on its left fails} -body {
    verdict [case_config two] [case_gds no_mirror_left] [list \
        "upper row lacks cell_a beside its mirror image on its left"]
} -result ok

test abutment-gap {a gap of one grid step between neighbours fails} -body {
    verdict [case_config two] [case_gds gap] [list \
        "lower row: cell_b at x 9.605 is 0.005 um from cell_a, not abutted" \
        "lower row lacks cell_a beside cell_b"]
} -result ok

test abutment-overlap {neighbours overlapping by one grid step fail} -body {
    verdict [case_config two] [case_gds overlap] [list \
        "lower row: cell_b at x 9.595 is -0.005 um from cell_a, not abutted" \
        "lower row lacks cell_a beside cell_b"]
} -result ok

test abutment-foreign {a cell that is not in the library fails} -body {
    verdict [case_config two] [case_gds foreign] [list "lower row holds cell_d, which is not a library cell"]
} -result ok

test abutment-turned {a cell turned a quarter fails} -body {
    verdict [case_config two] [case_gds turned] [list \
        "cell_a at x * y 15.120 is in no row or turned (r90 *)" \
        "upper row lacks cell_a beside its mirror image on its left"]
} -result ok

# UNREADABLE INPUTS
test abutment-no-gds {a missing GDS fails} -body {
    verdict [case_config two] [file join $case_gds absent.gds] [list "FAIL: cannot read GDS *absent.gds*"]
} -result ok

test abutment-garbled-gds {a GDS cut off in the middle fails} -body {
    set gds [case_gds good]
    set size [file size $gds]
    set channel [open $gds r+]
    chan truncate $channel [expr {$size / 2}]
    close $channel
    verdict [case_config two] $gds [list "FAIL: cannot read GDS *"]
} -result ok

test abutment-garbled-config {a configuration that is not TOML fails} -body {
    verdict [case_config garbled] [case_gds good] [list "FAIL: cannot read configuration *garbled.toml*"]
} -result ok

test abutment-no-cells {a configuration without library cells fails} -body {
    verdict [case_config no_cells] [case_gds good] [list "FAIL: configuration *no_cells.toml names no library cells"]
} -result ok

# TRACK CAPACITANCE
source [file join $root benches tracks.tcl]

proc track_ratios {netlist plan} {
    lappend ::used_cases $netlist $plan cells
    set results [tracks::ratios [file join $::cases $netlist.spice] [file join $::cases $plan.plan] \
        [file join $::cases cells]]
    return [lmap result $results {
        lassign $result net in_array in_cells ratio
        format "%s %.4f" $net $ratio
    }]
}

# Worked by hand: the lower row is cell_a and two cell_b, so its VBN
# carries 1.5 + 2 x 2.0 = 5.5 fF in the cells and 5.555 fF in the array.
test tracks-hand {each track's ratio equals the hand calculation} -body {
    track_ratios tracks tracks
} -result {{VBN 1.0100} {VBP 0.9900} {STBY 1.0000} {VBN_upper 1.0000} {VBP_upper 1.0000} {STBY_upper 1.0100}}

test tracks-garbled-capacitor {a capacitor line without a value fails} -body {
    track_ratios tracks_garbled tracks
} -returnCodes error -match glob -result {*tracks_garbled.spice line 6: cannot read the capacitor 'C3 STBY VSS four'}

test tracks-missing-net {an array without one of the tracks fails} -body {
    track_ratios tracks_no_net tracks
} -returnCodes error -match glob -result {*tracks_no_net.spice has no capacitance on STBY_upper}

test tracks-garbled-plan {a plan line with a field missing fails} -body {
    track_ratios tracks tracks_garbled
} -returnCodes error -match glob -result {*tracks_garbled.plan line 2: cannot read 'lower 1 cell_b 2.400'}

test tracks-missing-cell {a cell of the plan without a netlist fails} -body {
    track_ratios tracks tracks_missing_cell
} -returnCodes error -match glob -result {cannot read netlist *cell_c.spice: no such file}

test tracks-missing-netlist {a missing array netlist fails} -body {
    track_ratios absent tracks
} -returnCodes error -match glob -result {cannot read netlist *absent.spice: no such file}

test abutment-cases-used {every case in tests/cases/abutment is run} -body {
    set unused {}
    foreach path [glob -directory $cases *] {
        set name [file rootname [file tail $path]]
        if {$name ni $used_cases && $name ni $unused} {lappend unused $name}
    }
    lsort $unused
} -result {}

# SUMMARY
# cleanupTests clears the counts, so they are read first.
set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
if {$failed > 0 || $passed == 0} {exit 1}
