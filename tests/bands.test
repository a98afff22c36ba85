package require tcltest
namespace import ::tcltest::*
configure -singleproc 1

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases bands]
source [file join $root study bands.tcl]
set scratch [file join $root build tests bands]
file delete -force $scratch
file mkdir $scratch
cd $root

set bands::latches {hand latch probe_hand}
set bands::extracted [file join $cases cells.spice]
set documents [char::toml_documents [file join $cases bands.toml]]

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc three {values} {
    lmap value $values {format %.3f $value}
}

# A copy of the case runs, for the cases that spoil one
proc copy_runs {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy [file join $::cases runs] $folder
    return $folder
}

proc conditions {corner {folder ""}} {
    if {$folder eq ""} {set folder [file join $::cases runs]}
    foreach result [bands::study $::documents $folder] {
        if {[dict get $result corner] ne $corner} continue
        return [list [dict get $result band] {*}[lmap condition [dict get $result conditions] {
            dict with condition {
                list [format %g $temp] {*}[three [lmap kind {clean q qb qq} {dict get $sensitivities $kind}]] [format %.4f $term]
            }
        }]]
    }
}

# HAND CALCULATION
# cells.spice gives the latch hand C_Q = 2 + 1 = 3 fF, C_Qb = 3.5 + 0.5 =
# 4 fF and C_QQb = 1.2 + 0.3 = 1.5 fF; the capacitor from CLK and the
# devices on Q do not count.
test hand-wires {the Cw capacitors on Q, on Q_b and between them, in fF} -body {
    three [dict values [bands::wires [file join $cases cells.spice] hand]]
} -result {3.000 4.000 1.500}

# At tt the clean run gives 85.0 ps, and 2 fF on Q, 2 fF on Q_b and 1 fF
# between them 86.2, 87.0 and 87.5 ps, so S = 0.6, 1.0 and 2.5 ps/fF.
# Wire term 0.3 (0.6 x 3 + 1.0 x 4 + 2.5 x 1.5) = 0.3 x 9.55 = 2.865 ps,
# half width 2.875 ps: 82.125 to 87.875 ps, rounded out to 82.1 to 87.9.
test hand-tt {the band of one latch at tt worked by hand} -body {
    conditions tt
} -result {{82.1 87.9} {27 85.000 0.600 1.000 2.500 2.8650}}

# At ss, -40 C: 92.0 ps clean, S = 0.7, 1.1, 2.8, term 0.3 x 10.7 = 3.21 ps.
# At 125 C: 90.0 ps clean, S = 0.75, 1.2, 3.0, term 0.3 x 11.55 = 3.465 ps.
# The larger term belongs to the faster delay and widens both ends:
# 90 - 3.475 = 86.525 and 92 + 3.475 = 95.475, so 86.5 to 95.5 (each
# temperature's own term would give 95.3 at the top).
test hand-ss {the band at ss spans both temperatures, widened by the larger term} -body {
    conditions ss
} -result {{86.5 95.5} {-40 92.000 0.700 1.100 2.800 3.2100} {125 90.000 0.750 1.200 3.000 3.4650}}

test hand-linear {equal capacitors on both outputs give their slopes against S_Q + S_Qb} -body {
    set runs [bands::at [bands::runs [file join $cases runs] probe_hand {tt ss}] tt 27.0]
    set check [bands::linearity $runs [bands::sensitivities $runs hand]]
    list [dict get $check sizes] [three [dict get $check slopes]] [format %.3f [dict get $check sum]]
} -result {{1.0 2.0} {1.600 1.600} 1.600}

# ROUNDING
# Half widths of 1.8996, 1.9004 and exactly 1.9 ps about 85 ps.
test round-inside {ends just inside a step round out to that step} -body {
    list [bands::band {{85.0 1.8896}}] [bands::outward 83.1004 88.7996]
} -result {{83.1 86.9} {83.1 88.8}}

test round-past {ends just past a step round out to the next one} -body {
    list [bands::band {{85.0 1.8904}}] [bands::outward 83.0996 88.8004]
} -result {{83.0 87.0} {83.0 88.9}}

test round-on-step {ends on a step stay there} -body {
    list [bands::band {{85.0 1.89}}] [bands::outward 83.1 88.8]
} -result {{83.1 86.9} {83.1 88.8}}

# SPAN
# 92 and 90 ps clean with terms of 3 and 4 ps: the half width is 4.01 ps
# however the terms are spread, so 85.99 to 96.01 ps, 85.9 to 96.1.
test span-larger-term-fast {the larger term at the faster temperature, in both orders} -body {
    list [bands::band {{92.0 3.0} {90.0 4.0}}] [bands::band {{90.0 4.0} {92.0 3.0}}]
} -result {{85.9 96.1} {85.9 96.1}}

test span-larger-term-slow {the larger term at the slower temperature, in both orders} -body {
    list [bands::band {{92.0 4.0} {90.0 3.0}}] [bands::band {{90.0 3.0} {92.0 4.0}}]
} -result {{85.9 96.1} {85.9 96.1}}

test span-none {no temperature fails} -body {
    bands::band {}
} -returnCodes error -result {no temperatures to span}

# DOCUMENT
test document-table {the generated section holds the table, the linearity and the rows' verdict} -body {
    set document [file join $scratch datasheet.md]
    file copy -force [file join $cases datasheet_before.md] $document
    bands::main [list $document [file join $cases bands.toml] [file join $cases runs] "the case runs"]
    string trim [string map [list $cases CASES] [read_text $document]]
} -result {# Datasheet

## CLK-to-Q bands

<!-- generated by study/bands.tcl; do not edit by hand -->

Figures from the case runs.

| Latch | C_Q, C_Qb, C_QQb (fF) | Corner | Clean CLK to Q (ps) | S_Q, S_Qb, S_QQb (ps/fF) | Wire term (ps) | Band (ps) |
|---|---|---|---|---|---|---|
| hand | 3.00, 4.00, 1.50 | tt | 85.00 | 0.60, 1.00, 2.50 | 2.87 | 82.1 to 87.9 |
| | | ss, -40 C and 125 C | 92.00, 90.00 | 0.70, 1.10, 2.80 and 0.75, 1.20, 3.00 | 3.21, 3.47 | 86.5 to 95.5 |

With equal capacitors of 1 and 2 fF on both outputs of hand at tt, CLK to Q rose by 1.600 to 1.600 ps/fF from each size to the next, against 1.600 ps/fF for S_Q + S_Qb.

Every band equals the limits of its row in CASES/bands.toml.

<!-- end of generated tables -->

The doubled output wire.}

test document-row-differs {a band that differs from its row is written and then fails} -body {
    set document [file join $scratch datasheet.md]
    file copy -force [file join $cases datasheet_before.md] $document
    set status [catch {bands::main [list $document [file join $cases other.toml] [file join $cases runs] "the case runs"]} message]
    list $status $message [lsearch -inline -glob [split [read_text $document] \n] These*]
} -match glob -result {1 {bands differ from their rows: hand_clk_q_tt (82.0 to 87.9 ps)} {These bands differ from the limits of their rows in *other.toml: hand_clk_q_tt (82.0 to 87.9 ps).}}

test document-no-marker {a document without the section fails} -body {
    set document [file join $scratch plain.md]
    write_text $document "# Datasheet\n"
    bands::main [list $document [file join $cases bands.toml] [file join $cases runs] "the case runs"]
} -returnCodes error -match glob -result {*plain.md: no generated section of study/bands.tcl}

# MISSING AND GARBLED INPUTS
test log-missing {a run without its log fails} -body {
    set folder [copy_runs no_log]
    file delete [file join $folder ss.cqb spec probe_hand ss_cqb_2f_temp_-40.0 run.log]
    conditions ss $folder
} -returnCodes error -match glob -result {*ss_cqb_2f_temp_-40.0/run.log: no such log}

test run-missing {a missing run fails} -body {
    set folder [copy_runs no_run]
    file delete -force [file join $folder ss.cqb spec probe_hand ss_cqb_2f_temp_-40.0]
    conditions ss $folder
} -returnCodes error -result {probe_hand at ss, -40 C: no run with a capacitor on Q_b}

test runs-missing {a folder without runs of the bench fails} -body {
    bands::runs [file join $scratch nothing] probe_hand {tt ss}
} -returnCodes error -match glob -result {*nothing: no runs of probe_hand}

test log-garbled {a log whose delay is no number fails} -body {
    set folder [copy_runs garbled]
    file copy -force [file join $cases garbled.log] [file join $folder tt.clean spec probe_hand tt_temp_27.0 run.log]
    conditions tt $folder
} -returnCodes error -match glob -result {*tt_temp_27.0/run.log: figure clk_q_ps is not a number: 8S.000}

test log-error {a log with an ngspice error fails} -body {
    set folder [copy_runs error]
    set log [file join $folder tt.cq spec probe_hand tt_cq_2f_temp_27.0 run.log]
    write_text $log "Error: measure clk_q_ps failed\n[read_text $log]"
    conditions tt $folder
} -returnCodes error -match glob -result {*tt_cq_2f_temp_27.0/run.log: ngspice reports: Error: measure clk_q_ps failed}

test log-no-probe {a log that does not give its capacitors fails} -body {
    set folder [copy_runs no_probe]
    set log [file join $folder tt.cqq spec probe_hand tt_cqq_1f_temp_27.0 run.log]
    write_text $log [regsub -line {^probe_qq_ff.*$} [read_text $log] {}]
    conditions tt $folder
} -returnCodes error -match glob -result {*tt_cqq_1f_temp_27.0/run.log: no figure probe_qq_ff}

test run-twice {two runs of one kind at one temperature fail} -body {
    set folder [copy_runs twice]
    file copy [file join $folder tt.cq spec probe_hand tt_cq_2f_temp_27.0] [file join $folder tt.cq spec probe_hand tt_cq_2.0f_temp_27.0]
    conditions tt $folder
} -returnCodes error -match glob -result {probe_hand at tt, 27 C: two runs with a capacitor on Q: *}

test run-other-temperature {a run at a temperature that the row does not name fails} -body {
    set folder [copy_runs other_temperature]
    file copy [file join $folder ss.clean spec probe_hand ss_temp_125.0] [file join $folder ss.clean spec probe_hand ss_temp_85.0]
    conditions ss $folder
} -returnCodes error -match glob -result {*ss_temp_85.0: a run at 85 C, which the row hand_clk_q_ss does not name}

test run-two-capacitors {a run with capacitors on Q and between the outputs fails} -body {
    set folder [copy_runs two_capacitors]
    set log [file join $folder tt.cq spec probe_hand tt_cq_2f_temp_27.0 run.log]
    write_text $log [string map {"probe_qq_ff = 0" "probe_qq_ff = 1"} [read_text $log]]
    conditions tt $folder
} -returnCodes error -match glob -result {*run.log: capacitors of 2, 0 and 1 fF on Q, Q_b and between them at once}

test linear-missing {runs without equal capacitors on both outputs fail} -body {
    set folder [copy_runs no_linear]
    file delete -force [file join $folder tt.cboth]
    bands::lines [bands::study $documents $folder] $documents bands.toml "the case runs"
} -returnCodes error -result {no runs with equal capacitors on Q and Q_b, so the sensitivities are not checked for linearity}

test wires-no-qq {a latch without a Cw capacitor between Q and Q_b fails} -body {
    bands::wires [file join $cases cells.spice] no_qq
} -returnCodes error -match glob -result {*cells.spice: no_qq has no Cw capacitor between Q and Q_b}

test wires-none {a latch without Cw capacitors fails} -body {
    bands::wires [file join $cases cells.spice] no_wires
} -returnCodes error -match glob -result {*cells.spice: no_wires has no Cw capacitor from Q to another net}

test wires-garbled {a Cw capacitor whose value is no number fails} -body {
    bands::wires [file join $cases cells.spice] garbled
} -returnCodes error -match glob -result {*cells.spice:*: the capacitor Cw1 has no value in "Cw1 Q_b VSS 3.5O-15"}

test wires-no-netlist {a missing netlist fails} -body {
    bands::wires [file join $cases nothing.spice] hand
} -returnCodes error -match glob -result {*nothing.spice: no such file}

test wires-no-cell {a latch that the netlist does not hold fails} -body {
    bands::wires [file join $cases cells.spice] other
} -returnCodes error -match glob -result {*cells.spice has no subcircuit other}

test row-missing {a latch without a CLK-to-Q row at a corner fails} -body {
    bands::row $documents latch_p tt
} -returnCodes error -result {0 rows hold latch_p.clk_q_ps at tt, not one}

cleanupTests
