set here [file dirname [file normalize [info script]]]
source [file join $here wirecap.tcl]
source [file join [file dirname $here] report figures.tcl]
source [file join [file dirname $here] char config.tcl]

namespace eval bands {
    # cell, its CI bench and its probe bench
    variable latches {
        cml_dlatch_r       latch         probe_r
        cml_dlatch_r_sleep latch_r_sleep probe_r_sleep
        cml_dlatch_p       latch_p       probe_p
        cml_dlatch_p_sleep latch_p_sleep probe_p_sleep
    }
    variable corners {tt ss}
    variable extracted build/extracted/%s.spice
    variable scatter 0.01                    ;# ps, on each side
    variable step 0.1                        ;# ps, the bands' rounding
    variable probes {q Q qb Q_b qq {Q and Q_b}}
}

# WIRE CAPACITANCE
# Femtofarads of the Cw capacitors from Q to every net but Q_b, from Q_b
# to every net but Q, and between Q and Q_b.
proc bands::wires {netlist cell} {
    set sums {q 0.0 qb 0.0 qq 0.0}
    set counts {q 0 qb 0 qq 0}
    foreach numbered [wirecap::subcircuit $netlist $cell] {
        lassign $numbered number line
        if {![string match -nocase cw* $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {error "$netlist:$number: cannot read the capacitor \"$line\""}
        lassign $words name one two value
        set farads [wirecap::farads $value]
        if {$farads eq "" || $farads < 0} {error "$netlist:$number: the capacitor $name has no value in \"$line\""}
        set on_q [expr {[string equal -nocase $one Q] + [string equal -nocase $two Q]}]
        set on_qb [expr {[string equal -nocase $one Q_b] + [string equal -nocase $two Q_b]}]
        if {$on_q == 2 || $on_qb == 2} {error "$netlist:$number: the capacitor $name has both ends on one net"}
        if {$on_q && $on_qb} {
            set set qq
        } elseif {$on_q} {
            set set q
        } elseif {$on_qb} {
            set set qb
        } else {
            continue
        }
        dict set sums $set [expr {[dict get $sums $set] + $farads * 1e15}]
        dict incr counts $set
    }
    foreach {set words} {q "from Q to another net" qb "from Q_b to another net" qq "between Q and Q_b"} {
        if {![dict get $counts $set]} {error "$netlist: $cell has no Cw capacitor $words"}
    }
    return $sums
}

# RUNS
# Every run of a probe bench as {corner temp kind size delay path}. The
# corner and temperature come from the folder that the sign-off command
# names (ss_cq_2f_temp_-40.0), the added capacitors in fF and CLK to Q in
# ps from the run's log. Kind is clean, q, qb, qq, or both for equal
# capacitors on Q and Q_b.
proc bands::runs {folder bench corners} {
    set paths [lsort [glob -nocomplain -types d [file join $folder * spec $bench *]]]
    if {![llength $paths]} {error "$folder: no runs of $bench"}
    set runs {}
    foreach path $paths {
        set where [file tail $path]
        set corner ""
        foreach name $corners {
            if {[string match ${name}_* $where] && [string length $name] > [string length $corner]} {set corner $name}
        }
        if {$corner eq ""} {error "$path: a run at none of the corners $corners"}
        if {![regexp {_temp_(-?[0-9]+(?:\.[0-9]*)?)$} $where -> temp]} {error "$path: the folder names no temperature"}

        set log [file join $path run.log]
        set values [figures::read_log $log]
        lassign [lmap name {probe_q_ff probe_qb_ff probe_qq_ff clk_q_ps} {figures::get $values $name $log}] q qb qq delay
        if {$q == 0 && $qb == 0 && $qq == 0} {
            lassign {clean 0.0} kind size
        } elseif {$qb == 0 && $qq == 0} {
            lassign [list q $q] kind size
        } elseif {$q == 0 && $qq == 0} {
            lassign [list qb $qb] kind size
        } elseif {$q == 0 && $qb == 0} {
            lassign [list qq $qq] kind size
        } elseif {$q == $qb && $qq == 0} {
            lassign [list both $q] kind size
        } else {
            error "$log: capacitors of $q, $qb and $qq fF on Q, Q_b and between them at once"
        }
        if {$size < 0} {error "$log: a negative capacitor"}
        lappend runs [list $corner [expr {double($temp)}] $kind [expr {double($size)}] [expr {double($delay)}] $path]
    }
    return $runs
}

# The runs of one corner and temperature
proc bands::at {runs corner temp} {
    lmap run $runs {
        if {[lindex $run 0] ne $corner || [lindex $run 1] != $temp} continue
        set run
    }
}

# Clean CLK to Q and the sensitivities S_Q, S_Qb and S_QQb in ps/fF, from
# one run of each kind
proc bands::sensitivities {runs where} {
    set found [dict create]
    foreach run $runs {
        lassign $run corner temp kind size delay path
        if {$kind eq "both"} continue
        if {[dict exists $found $kind]} {error "$where: two runs [describe $kind]: [dict get $found $kind path] and $path"}
        dict set found $kind [dict create size $size delay $delay path $path]
    }
    foreach kind {clean q qb qq} {
        if {![dict exists $found $kind]} {error "$where: no run [describe $kind]"}
    }
    set clean [dict get $found clean delay]
    set result [dict create clean $clean]
    foreach kind {q qb qq} {
        dict set result $kind [expr {([dict get $found $kind delay] - $clean) / [dict get $found $kind size]}]
    }
    return $result
}

proc bands::describe {kind} {
    variable probes
    if {$kind eq "clean"} {return "without an added capacitor"}
    if {$kind in {q qb}} {return "with a capacitor on [dict get $probes $kind]"}
    return "with a capacitor between Q and Q_b"
}

# ARITHMETIC
# The delay change that the wire-capacitance rule's window allows, in ps
proc bands::wire_term {sensitivities wires} {
    set sum 0.0
    foreach kind {q qb qq} {
        set sum [expr {$sum + [dict get $sensitivities $kind] * [dict get $wires $kind]}]
    }
    return [expr {$wirecap::tolerance * $sum}]
}

# A corner's band over its temperatures, each given as {clean term}: the
# span of the clean delays, widened on each side by the largest term and
# the scatter
proc bands::band {conditions} {
    variable scatter
    if {![llength $conditions]} {error "no temperatures to span"}
    set cleans [lmap condition $conditions {lindex $condition 0}]
    set terms [lmap condition $conditions {lindex $condition 1}]
    set half [expr {[tcl::mathfunc::max {*}$terms] + $scatter}]
    return [outward [expr {[tcl::mathfunc::min {*}$cleans] - $half}] [expr {[tcl::mathfunc::max {*}$cleans] + $half}]]
}

# The margin of a millionth of a step keeps a value that lies on a step
# there, where its binary fraction falls a little to one side.
proc bands::outward {low high} {
    variable step
    set low [expr {floor($low / $step + 1e-6) * $step}]
    set high [expr {ceil($high / $step - 1e-6) * $step}]
    return [list [format %.1f $low] [format %.1f $high]]
}

# ROWS
proc bands::corner_temp {documents corner} {
    set temp ""
    foreach document $documents {
        if {![dict exists $document corner]} continue
        foreach entry [dict get $document corner] {
            if {[dict exists $entry name] && [dict get $entry name] eq $corner && [dict exists $entry temp]} {
                set temp [dict get $entry temp]
            }
        }
    }
    if {$temp eq ""} {error "no corner $corner with a temperature"}
    return $temp
}

# The CLK-to-Q row of a bench at a corner: its limits and the
# temperatures it is judged at, its own or else the corner's
proc bands::row {documents bench corner} {
    set found {}
    foreach document $documents {
        if {![dict exists $document spec]} continue
        foreach entry [dict get $document spec] {
            if {![dict exists $entry figure] || [dict get $entry figure] ne "$bench.clk_q_ps"} continue
            if {[dict exists $entry corners] && $corner ni [dict get $entry corners]} continue
            lappend found $entry
        }
    }
    if {[llength $found] != 1} {error "[llength $found] rows hold $bench.clk_q_ps at $corner, not one"}
    set row [lindex $found 0]
    foreach key {name min max} {
        if {![dict exists $row $key]} {error "the row of $bench.clk_q_ps at $corner has no $key"}
    }
    set temps [expr {[dict exists $row at temp] ? [dict get $row at temp] : [list [corner_temp $documents $corner]]}]
    if {![llength $temps]} {error "the row of $bench.clk_q_ps at $corner names no temperature"}
    return [dict create name [dict get $row name] min [dict get $row min] max [dict get $row max] \
        temps [lmap temp $temps {expr {double($temp)}}]]
}

# STUDY
# For each latch and corner: the wires, the conditions at each temperature
# of the row, the band, and the row it is compared with
proc bands::study {documents folder} {
    variable latches
    variable corners
    variable extracted
    set results {}
    foreach {cell bench probe} $latches {
        set wires [wires [format $extracted $cell] $cell]
        set runs [runs $folder $probe $corners]
        foreach corner $corners {
            set row [row $documents $bench $corner]
            set conditions {}
            foreach temp [dict get $row temps] {
                set where "$probe at $corner, [format %g $temp] C"
                set found [at $runs $corner $temp]
                set sensitivities [sensitivities $found $where]
                set term [wire_term $sensitivities $wires]
                lappend conditions [dict create temp $temp sensitivities $sensitivities term $term \
                    linear [linearity $found $sensitivities]]
            }
            foreach run $runs {
                lassign $run run_corner temp
                if {$run_corner eq $corner && $temp ni [dict get $row temps]} {
                    error "[lindex $run end]: a run at [format %g $temp] C, which the row [dict get $row name] does not name"
                }
            }
            set band [band [lmap condition $conditions {
                list [dict get $condition sensitivities clean] [dict get $condition term]
            }]]
            lappend results [dict create cell $cell corner $corner wires $wires row $row conditions $conditions band $band]
        }
    }
    return $results
}

# Slopes in ps/fF from each size of equal capacitors on Q and Q_b to the
# next, starting from the clean run, against S_Q + S_Qb
proc bands::linearity {runs sensitivities} {
    set sizes {}
    foreach run $runs {
        lassign $run corner temp kind size delay path
        if {$kind ne "both"} continue
        if {[dict exists $sizes $size]} {error "two runs with $size fF on Q and Q_b: $path"}
        dict set sizes $size $delay
    }
    if {![dict size $sizes]} {return {}}
    set previous [list 0.0 [dict get $sensitivities clean]]
    set slopes {}
    foreach size [lsort -real [dict keys $sizes]] {
        set delay [dict get $sizes $size]
        lappend slopes [expr {($delay - [lindex $previous 1]) / ($size - [lindex $previous 0])}]
        set previous [list $size $delay]
    }
    return [dict create sizes [lsort -real [dict keys $sizes]] slopes $slopes \
        sum [expr {[dict get $sensitivities q] + [dict get $sensitivities qb]}]]
}

# TABLE
proc bands::two {values} {
    join [lmap value $values {format %.2f $value}] ", "
}

proc bands::spoken {items} {
    if {[llength $items] < 2} {return [join $items]}
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

proc bands::lines {results documents config run} {
    set lines [list "" "Figures from $run." "" \
        "| Latch | C_Q, C_Qb, C_QQb (fF) | Corner | Clean CLK to Q (ps) | S_Q, S_Qb, S_QQb (ps/fF) | Wire term (ps) | Band (ps) |" \
        "|---|---|---|---|---|---|---|"]
    set previous ""
    set linear {}
    set differing {}
    foreach result $results {
        dict with result {
            set first "| | |"
            if {$cell ne $previous} {set first "| $cell | [two [lmap kind {q qb qq} {dict get $wires $kind}]] |"}
            set previous $cell
            set temps [dict get $row temps]
            set label $corner
            if {[llength $temps] > 1 || $temps != [corner_temp $documents $corner]} {
                set label "$corner, [spoken [lmap temp $temps {format "%g C" $temp}]]"
            }
            set cleans [two [lmap condition $conditions {dict get $condition sensitivities clean}]]
            set slopes [join [lmap condition $conditions {
                two [lmap kind {q qb qq} {dict get $condition sensitivities $kind}]
            }] " and "]
            set terms [two [lmap condition $conditions {dict get $condition term}]]
            lappend lines "$first $label | $cleans | $slopes | $terms | [join $band { to }] |"

            foreach condition $conditions {
                if {[dict size [dict get $condition linear]]} {
                    lappend linear [list $cell $corner [dict get $condition temp] [dict get $condition linear]]
                }
            }
            if {[dict get $row min] != [lindex $band 0] || [dict get $row max] != [lindex $band 1]} {
                lappend differing "[dict get $row name] ([dict get $row min] to [dict get $row max] ps)"
            }
        }
    }
    lappend lines ""

    # linearity
    if {![llength $linear]} {error "no runs with equal capacitors on Q and Q_b, so the sensitivities are not checked for linearity"}
    foreach entry $linear {
        lassign $entry cell corner temp check
        set sizes [spoken [lmap size [dict get $check sizes] {format %g $size}]]
        set slopes [dict get $check slopes]
        set where $corner
        if {$temp != [corner_temp $documents $corner]} {set where "$corner, [format %g $temp] C"}
        lappend lines "With equal capacitors of $sizes fF on both outputs of $cell at $where, CLK to Q rose by\
            [format %.3f [tcl::mathfunc::min {*}$slopes]] to [format %.3f [tcl::mathfunc::max {*}$slopes]] ps/fF\
            from each size to the next, against [format %.3f [dict get $check sum]] ps/fF for S_Q + S_Qb." ""
    }

    # rows
    if {[llength $differing]} {
        lappend lines "These bands differ from the limits of their rows in $config: [spoken $differing]." ""
    } else {
        lappend lines "Every band equals the limits of its row in $config." ""
    }
    return [list $lines $differing]
}

# MAIN
# The table is written also when a band differs from its row, so that the
# datasheet shows it; the run then ends with status 1.
proc bands::main {arguments} {
    if {[llength $arguments] != 4} {error "usage: tclsh study/bands.tcl DOCUMENT CONFIG FOLDER RUN"}
    lassign $arguments document config folder run
    set documents [char::toml_documents $config]
    set results [study $documents $folder]
    lassign [lines $results $documents $config $run] lines differing
    figures::replace_section $document study/bands.tcl $lines
    if {[llength $differing]} {error "bands differ from their rows: [join $differing {, }]"}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {bands::main $::argv} message]} {
        puts "bands: FAIL: $message"
        exit 1
    }
}
