package require tcltest
namespace import ::tcltest::*
configure -singleproc 1

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests latch_runs]
source [file join $root tests lib figures.tcl]

# SECOND RUNS OF THE LATCH BENCHES
# One rerun of each bench and corner writes the waveforms that both tests
# below read.
proc latch_rerun {bench corner} {
    set folder [file join $::scratch $bench $corner]
    if {![file isfile [file join $folder edges.txt]]} {
        rerun $bench $corner "tran 1p 5n\nwrdata waves.txt v(q) v(q_b) v(xdut.tail) v(xdut.ts) v(xdut.hs)\nwrdata edges.txt v(clk) v(clk_b) v(q) v(q_b)"
    }
    return $folder
}

test latch-wrdata {hold margin, tail and clock-pair VDS from a second run} -body {
    set result {}
    set track [bench_time latch.inc tracked]
    set held [bench_time latch.inc held]
    set hold [bench_time latch.inc tail_hold]
    foreach bench {latch latch_p} {
        set runs [set $bench]
        foreach corner [dict keys $runs] {
            set folder [latch_rerun $bench $corner]
            set file [file join $folder waves.txt]
            set margin [expr {([sample $file 1 $held] - [sample $file 3 $held]) / ([sample $file 1 $track] - [sample $file 3 $track])}]
            set tail_vds [expr {min([sample $file 5 $track], [sample $file 5 $hold])}]
            set clock_vds [expr {min([sample $file 7 $track] - [sample $file 5 $track], [sample $file 9 $hold] - [sample $file 5 $hold])}]
            lappend result [agree [value $runs $corner hold_margin] $margin 0.01] \
                [agree [value $runs $corner tail_vds_v] $tail_vds 0.01] \
                [agree [value $runs $corner clock_vds_v] $clock_vds 0.02]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

# CLK opens the latch at 4 ns with D against the stored state, so Q falls.
test clk-q-wrdata {CLK to Q against crossings of a second run} -body {
    set result {}
    foreach bench {latch latch_p} {
        set runs [set $bench]
        foreach corner [dict keys $runs] {
            set folder [latch_rerun $bench $corner]
            set file [file join $folder edges.txt]
            set clock [lsearch -index 1 -inline [lmap crossing [crossings $file 1 3] {
                if {[lindex $crossing 0] < 3.9e-9} continue
                set crossing
            }] rise]
            set output [lsearch -index 1 -inline [lmap crossing [crossings $file 5 7] {
                if {[lindex $crossing 0] < 3.9e-9} continue
                set crossing
            }] fall]
            if {$clock eq "" || $output eq ""} {error "$bench $corner: no clock or output crossing after 3.9 ns"}
            set delay [expr {([lindex $output 0] - [lindex $clock 0]) * 1e12}]
            lappend result [expr {abs($delay - [value $runs $corner clk_q_ps]) <= 2.0}]
        }
    }
    set result
} -result {1 1 1 1 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
