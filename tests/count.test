package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
::tcltest::configure -singleproc 1 {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases count]
source [file join $root tests count.tcl]

proc case {name} {
    set handle [open [file join $::cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

test count-good {passed and failed summed over the files} -body {
    count::totals [case good.txt] {tests/a.test tests/b.test}
} -result {39 1}

test count-garbled {a totals line that is no count fails} -body {
    count::totals [case garbled.txt] {tests/a.test tests/b.test}
} -returnCodes error -match glob -result {b.test: garbled totals: *}

test count-missing {a file whose totals are missing fails} -body {
    count::totals [case missing.txt] {tests/a.test tests/b.test}
} -returnCodes error -result {b.test: no totals in the log}

test count-unequal {totals that do not add up fail} -body {
    count::totals [case unequal.txt] {tests/a.test tests/b.test}
} -returnCodes error -match glob -result {b.test: totals do not add up: *}

test count-twice {a file counted twice fails} -body {
    count::totals [case twice.txt] {tests/a.test tests/b.test}
} -returnCodes error -result {a.test: totals printed 2 times}

test count-program {the program prints the count line and fails on a missing log} -body {
    set good [exec tclsh [file join $root tests count.tcl] [file join $cases good.txt] tests/a.test tests/b.test]
    set code [catch {exec tclsh [file join $root tests count.tcl] [file join $cases absent.txt] tests/a.test} message]
    list $good $code [string match "count: *" $message]
} -result {{39 passed, 1 failed} 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
