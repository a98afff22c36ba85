package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests ::tcltest::testConstraint
::tcltest::configure -singleproc 1 {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set checker [file join $root study centroid.tcl]
set cases [file join $root tests cases centroid]
set scratch [file join $root build tests centroid]
file delete -force $scratch
file mkdir $scratch

testConstraint magic [expr {[auto_execok magic] ne "" && [info exists env(PDK_ROOT)]}]
foreach cell {cml_dlatch_r cml_dlatch_r_aabb} {
    testConstraint $cell [file exists [file join $root build gds $cell.gds]]
}

# HELPERS
# Runs the check from the scratch folder, where Magic's runs go, and
# returns its exit status and output lines.
proc run_check {args} {
    set here [pwd]
    cd $::scratch
    try {
        set channel [open |[list [info nameofexecutable] $::checker {*}$args 2>@1] r]
        set output [read $channel]
        set status 0
        if {[catch {close $channel} message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {return -options $options $message}
            set status [lindex $code 2]
        }
    } finally {
        cd $here
    }
    return [list $status [split [string trimright $output \n] \n]]
}

proc check_case {name} {
    run_check [file join $::cases $name.devices] $name
}

# status, then 1 for each pattern that some line matches
proc verdict {result patterns} {
    lassign $result status lines
    set found [lmap pattern $patterns {expr {[lsearch -glob $lines $pattern] >= 0}}]
    return [list $status {*}$found]
}

proc line_of {result pattern} {
    return [lsearch -inline -glob [lindex $result 1] $pattern]
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# TRACK PAIR
test centroid-abba {the ABBA latch passes and prints its pattern} -body {
    verdict [check_case abba] {"track pair: A B B A" "  A to B: 0.0 nm, limit 5 nm" "centroid: abba passes"}
} -result {0 1 1 1}

test centroid-aabb {the AABB latch fails on its centroids} -body {
    verdict [check_case aabb] {"track pair: A A B B"
        "centroid: FAIL: the track pair's A and B centroids are 2040.0 nm apart, more than 5 nm"}
} -result {1 1 1}

test centroid-baab {A and B swapped still share their centroid} -body {
    verdict [check_case baab] {"track pair: B A A B" "centroid: baab passes"}
} -result {0 1 1}

test centroid-scale {the same layout in 1 nm units reads the same positions} -body {
    set coarse [check_case abba]
    set fine [check_case abba_1nm]
    list [lindex $fine 0] [expr {[line_of $coarse "  units at*"] eq [line_of $fine "  units at*"]}] \
        [expr {[line_of $coarse "  dummies at*"] eq [line_of $fine "  dummies at*"]}]
} -result {0 1 1}

# One A or B unit is moved right; a group of two units moves its centroid
# by half as much.
test centroid-a-past {an A unit 11 nm off puts the centroids 5.5 nm apart} -body {
    verdict [check_case a_moved_11nm] {"centroid: FAIL: the track pair's A and B centroids are 5.5 nm apart*"}
} -result {1 1}

test centroid-b-past {a B unit 11 nm off fails the same way} -body {
    verdict [check_case b_moved_11nm] {"centroid: FAIL: the track pair's A and B centroids are 5.5 nm apart*"}
} -result {1 1}

test centroid-on-limit {an A unit 10 nm off puts the centroids on the limit, which passes} -body {
    verdict [check_case a_moved_10nm] {"  A to B: 5.0 nm, limit 5 nm" "centroid: a_moved_10nm passes"}
} -result {0 1 1}

test centroid-inside {an A unit 8 nm off puts the centroids 4 nm apart} -body {
    verdict [check_case a_moved_8nm] {"  A to B: 4.0 nm, limit 5 nm" "centroid: a_moved_8nm passes"}
} -result {0 1 1}

test centroid-missing-unit {a missing A unit fails} -body {
    verdict [check_case missing_unit] {"track pair: A B B" "centroid: FAIL: the track pair has 1 unit on D and 2 units on D_b"}
} -result {1 1 1}

test centroid-missing-finger {a unit that lost a finger fails} -body {
    verdict [check_case missing_finger] {"centroid: FAIL: the run of 1 finger on D from x = 11.075 um is no whole number of 2-finger units"}
} -result {1 1}

test centroid-other-size {a finger of another width fails} -body {
    verdict [check_case other_size] {"centroid: FAIL: the track pair has fingers of two sizes: W 2.100 L 0.130 um*"}
} -result {1 1}

test centroid-no-pair {a layout without a track pair fails} -body {
    verdict [check_case no_track_pair] {"centroid: FAIL: no track pair: no device has its gate on D or D_b"}
} -result {1 1}

# MIRROR ROW
test centroid-mirror-left {the left tail unit 10 nm off fails} -body {
    verdict [check_case tail_left_moved_10nm] {"centroid: FAIL: the mirror row is not symmetric*10.0 nm from the nearest unit finger"}
} -result {1 1}

test centroid-mirror-right {the right tail unit 10 nm off fails} -body {
    verdict [check_case tail_right_moved_10nm] {"centroid: FAIL: the mirror row is not symmetric*10.0 nm from the nearest unit finger"}
} -result {1 1}

test centroid-mirror-inside {the left tail unit 4 nm off passes} -body {
    verdict [check_case tail_left_moved_4nm] {"  worst mirror image: 4.0 nm, limit 5 nm" "centroid: tail_left_moved_4nm passes"}
} -result {0 1 1}

test centroid-mirror-dummy {a mirror row without its right dummy fails} -body {
    verdict [check_case no_mirror_dummy] {"mirror row: D T T T T T" "centroid: FAIL: the mirror row has no dummy right of its units"}
} -result {1 1 1}

test centroid-no-mirror {a layout without mirror units fails} -body {
    verdict [check_case no_mirror] {"centroid: FAIL: no mirror row: no device has its gate on VBN"}
} -result {1 1}

# INPUTS
test centroid-garbled {a device line with a garbled coordinate fails} -body {
    verdict [check_case garbled] {"centroid: FAIL: *garbled.devices:25: cannot read the device line"}
} -result {1 1}

test centroid-truncated {a device line cut short fails} -body {
    verdict [check_case truncated] {"centroid: FAIL: *truncated.devices:25: cannot read the device line"}
} -result {1 1}

test centroid-no-scale {a file without a scale line fails} -body {
    verdict [check_case no_scale] {"centroid: FAIL: *no_scale.devices:1: a device line before the scale line"}
} -result {1 1}

test centroid-missing-listing {a missing device listing fails} -body {
    verdict [run_check [file join $cases absent.devices] absent] {"centroid: FAIL: *absent.devices: no such file"}
} -result {1 1}

test centroid-missing-gds {a missing GDS file fails before Magic starts} -body {
    verdict [run_check [file join $scratch absent.gds] absent] {"centroid: FAIL: *absent.gds: no such file"}
} -result {1 1}

test centroid-usage {a call without the cell is refused} -body {
    verdict [run_check [file join $cases abba.devices]] {"usage: *"}
} -result {2 1}

# BUILT LAYOUTS
test centroid-built-abba {the built cml_dlatch_r passes} -constraints {magic cml_dlatch_r} -body {
    verdict [run_check [file join $root build gds cml_dlatch_r.gds] cml_dlatch_r] \
        {"track pair: A B B A" "mirror row: D T T T T T D" "centroid: cml_dlatch_r passes"}
} -result {0 1 1 1}

test centroid-built-aabb {the built cml_dlatch_r_aabb fails} -constraints {magic cml_dlatch_r_aabb} -body {
    verdict [run_check [file join $root build gds cml_dlatch_r_aabb.gds] cml_dlatch_r_aabb] \
        {"track pair: A A B B" "centroid: FAIL: the track pair's A and B centroids are 2040.0 nm apart*"}
} -result {1 1 1}

test centroid-built-other-cell {a cell that the GDS does not hold fails} -constraints {magic cml_dlatch_r} -body {
    verdict [run_check [file join $root build gds cml_dlatch_r.gds] cml_dlatch_q] \
        {"centroid: FAIL: Magic did not extract cml_dlatch_q*no cell cml_dlatch_q in*"}
} -result {1 1}

test centroid-garbled-gds {a GDS file that Magic cannot read fails} -constraints magic -body {
    set path [file join $scratch garbled.gds]
    write_text $path "not a stream file\n"
    verdict [run_check $path garbled] {"centroid: FAIL: Magic did not extract garbled*"}
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
