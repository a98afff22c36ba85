package require tcltest
package require json
namespace import ::tcltest::*
configure -singleproc 1

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root report figures.tcl]
set config signoff/abba_latch.toml
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set scratch [file join $root build tests figures]
file delete -force $scratch
file mkdir $scratch
cd $root
set ::env(PDK) ihp-sg13g2

# COMPARISON
proc agree {measured expected tolerance} {
    if {$expected == 0} {error "nothing to compare with"}
    return [expr {abs($measured - $expected) / abs($expected) <= $tolerance}]
}

test agree-inside {just inside the tolerance} -body {
    list [agree 104.99 100 0.05] [agree 95.01 100 0.05]
} -result {1 1}

test agree-past {just past the tolerance, either side} -body {
    list [agree 105.01 100 0.05] [agree 94.99 100 0.05] [agree -100 100 0.05]
} -result {0 0 0}

test agree-zero {a zero hand value is no comparison} -body {
    agree 1 0 0.05
} -returnCodes error -result {nothing to compare with}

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
set bias_schematic [bench bias schematic]
set buffer_schematic [bench buffer schematic]

# KIT AND DESIGN VALUES
proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc sheet_resistance {where} {
    set corner [lindex [split $where _] 0]
    set limits [json::json2dict [exec python3 -c {import json, sys, tomllib; print(json.dumps(tomllib.load(open(sys.argv[1], "rb"))))} signoff/abba_latch.limits.toml]]
    set section res_typ
    foreach entry [dict get $limits corner] {
        if {[dict get $entry name] eq $corner && [dict exists $entry res]} {set section res_[dict get $entry res]}
    }
    set text [read_file [file join $::kit cornerRES.lib]]
    if {![regexp -nocase "\\.LIB $section\\s(.*?)\\.ENDL" $text -> body] || ![regexp {rsh_rppd\s*=\s*([0-9.]+)} $body -> value]} {
        error "cornerRES.lib: no rsh_rppd in $section"
    }
    return $value
}

proc head_resistance {} {
    if {![regexp {rzspec=([0-9.eE-]+)} [read_file [file join $::kit resistors_mod.lib]] -> value]} {
        error "resistors_mod.lib: no rzspec"
    }
    return $value
}

proc netlist_size {cell device key} {
    set text [read_file [file join $::root build netlist $cell.spice]]
    if {![regexp -line "^X$device .* $key=(\\S+)" $text -> value]} {error "$cell: no $key on $device"}
    return [string map {u e-6} $value]
}

proc reference_current {deck} {
    if {![regexp -line {^iref \S+ \S+ (?:dc )?([0-9.]+)u} [read_file [file join $::root benches $deck]] -> value]} {
        error "$deck: no IREF source"
    }
    return [expr {$value * 1e-6}]
}

# HAND CALCULATIONS
# The tail copies IREF by the unit ratio of tail to master.
test tail-ratio {tail current against IREF times the unit ratio} -body {
    set ratio [expr {[netlist_size cml_buf_x1 MT m] / [netlist_size cml_bias MM m]}]
    set expected [expr {[reference_current buffer.sp] * $ratio * 1e6}]
    set result {}
    foreach corner {tt ss} {
        lappend result [agree [value $buffer $corner tail_ua] $expected 0.10] \
            [agree [value $bias $corner tail_ua] $expected 0.10]
    }
    foreach where [dict keys $latch] {
        lappend result [agree [value $latch $where tail_ua] $expected 0.10]
    }
    set result
} -result {1 1 1 1 1 1 1}

# Swing is the tail current through one load, R = rsh l / w + 2 rz / w.
test swing-ir {swing against tail current times the hand load value} -body {
    set result {}
    foreach cell {cml_buf_x1 cml_dlatch_r} runs [list $buffer $latch] {
        set width [netlist_size $cell RA w]
        set length [netlist_size $cell RA l]
        foreach corner [dict keys $runs] {
            set ohm [expr {[sheet_resistance $corner] * $length / $width + 2 * [head_resistance] / $width}]
            set expected [expr {[value $runs $corner tail_ua] * 1e-6 * $ohm * 1e3}]
            lappend result [agree [value $runs $corner swing_mv] $expected 0.05]
        }
    }
    set result
} -result {1 1 1 1 1}

# The follower's load is one mirror unit, so it carries about IREF.
test follower-current {cml_bias supply current against IREF} -body {
    set expected [expr {[reference_current bias.sp] * 1e6}]
    list [agree [value $bias tt bias_supply_ua] $expected 0.2] [agree [value $bias ss bias_supply_ua] $expected 0.2]
} -result {1 1}

# Four cells a row on a rail fed from both ends: the strap takes four
# tails, and the middle node sits 4 I R above it.
test rail-hand {rail rise and strap current against the ladder by hand} -body {
    set template [read_file [file join $root build template.spice]]
    regexp {rail_width = ([0-9.]+)} $template -> rail_width
    regexp {rail_sheet = ([0-9.]+)} $template -> rail_sheet
    regexp {width_cml_buf_x1 = ([0-9.]+)} $template -> cell_width
    set segment [expr {$rail_sheet * $cell_width / $rail_width}]
    set result {}
    foreach corner {tt ss} {
        set tail [expr {[value $buffer $corner tail_ua] * 1e-6}]
        lappend result [agree [value $rail $corner vss_rise_mv] [expr {4 * $tail * $segment * 1e3}] 0.05] \
            [agree [value $rail $corner strap_current_ma] [expr {4 * $tail * 1e3}] 0.05]
    }
    set result
} -result {1 1 1 1}

# SECOND SIMULATIONS
test schematic-vbn {VBN, IREF headroom and tail VDS from the schematic netlists} -body {
    set result {}
    foreach corner {tt ss} {
        lappend result [agree [value $bias $corner vbn_v] [value $bias_schematic $corner vbn_v] 0.05] \
            [agree [value $bias $corner iref_headroom_v] [value $bias_schematic $corner iref_headroom_v] 0.05] \
            [agree [value $buffer $corner tail_vds_v] [value $buffer_schematic $corner tail_vds_v] 0.05]
    }
    set result
} -result {1 1 1 1 1 1}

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

# A lumped VSS lift on the reference cell, equal to the rail's rise,
# loses about the tail current the rail bench reports for the middle cell.
test rail-drop-lumped {tail drop against a lumped VSS lift} -body {
    set result {}
    foreach corner {tt ss} {
        set rise [expr {[value $rail $corner vss_rise_mv] / 1000.0}]
        set folder [file join $scratch rail $corner]
        set deck [read_file [file join $folder run.sp]]
        set deck [string map [list "vref vss cml_buf_x1" "vref lift cml_buf_x1\nvlift lift 0 0"] $deck]
        set handle [open [file join $folder run.sp] w]
        puts -nonewline $handle $deck
        close $handle
        rerun rail $corner "op\nlet base = i(vref)\necho \"base_current = \$&base\"\nalter vlift dc=$rise\nop\nlet lifted = i(vref)\necho \"lifted_current = \$&lifted\""
        set currents [figures::read_log [file join $folder second.log]]
        set base [figures::get $currents base_current $corner]
        set lumped [expr {($base - [figures::get $currents lifted_current $corner]) / $base * 100}]
        lappend result [agree [value $rail $corner tail_drop_pct] $lumped 0.15]
    }
    set result
} -result {1 1}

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

test buffer-delay-wrdata {bench delays against crossings of a second run} -body {
    set result {}
    foreach corner {tt ss} {
        set folder [rerun buffer $corner "tran 1p 5n\nwrdata edges.txt v(a) v(a_b) v(y) v(y_b)"]
        set file [file join $folder edges.txt]
        set inputs [crossings $file 1 3]
        set outputs [crossings $file 5 7]
        if {[llength $inputs] < 2 || [llength $outputs] < 2} {error "$corner: too few crossings"}
        foreach edge {rise fall} name {delay_rise_ps delay_fall_ps} {
            set in [lindex [lsearch -index 1 -inline $inputs $edge] 0]
            set out [lindex [lsearch -index 1 -inline $outputs $edge] 0]
            set delay [expr {($out - $in) * 1e12}]
            lappend result [expr {abs($delay - [value $buffer $corner $name]) <= 2.0}]
        }
    }
    set result
} -result {1 1 1 1}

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

test latch-wrdata {hold margin, tail and clock-pair VDS from a second run} -body {
    set result {}
    foreach corner [dict keys $latch] {
        set folder [rerun latch $corner "tran 1p 5n\nwrdata waves.txt v(q) v(q_b) v(xdut.tail) v(xdut.ts) v(xdut.hs)"]
        set file [file join $folder waves.txt]
        set track [bench_time latch.sp tracked]
        set held [bench_time latch.sp held]
        set hold [bench_time latch.sp tail_hold]
        set margin [expr {([sample $file 1 $held] - [sample $file 3 $held]) / ([sample $file 1 $track] - [sample $file 3 $track])}]
        set tail_vds [expr {min([sample $file 5 $track], [sample $file 5 $hold])}]
        set clock_vds [expr {min([sample $file 7 $track] - [sample $file 5 $track], [sample $file 9 $hold] - [sample $file 5 $hold])}]
        lappend result [agree [value $latch $corner hold_margin] $margin 0.01] \
            [agree [value $latch $corner tail_vds_v] $tail_vds 0.01] \
            [agree [value $latch $corner clock_vds_v] $clock_vds 0.02]
    }
    set result
} -result {1 1 1 1 1 1 1 1 1}

test crossings-sense {a falling difference is a fall, a rising one a rise} -body {
    set path [file join $scratch crossings.txt]
    set handle [open $path w]
    foreach {time p n} {0 1 0  1 1 0  2 0 1  3 0 1  4 1 0} {
        puts $handle "$time $p $time $n $time 0 $time 0"
    }
    close $handle
    crossings $path 1 3
} -result {{1.5 fall} {3.5 rise}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
