package require tcltest
namespace import ::tcltest::*
configure -singleproc 1

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests figures]
source [file join $root tests lib figures.tcl]

test agree-inside {just inside the tolerance} -body {
    list [agree 104.99 100 0.05] [agree 95.01 100 0.05]
} -result {1 1}

test agree-past {just past the tolerance, either side} -body {
    list [agree 105.01 100 0.05] [agree 94.99 100 0.05] [agree -100 100 0.05]
} -result {0 0 0}

test agree-zero {a zero hand value is no comparison} -body {
    agree 1 0 0.05
} -returnCodes error -result {nothing to compare with}

# KIT AND DESIGN VALUES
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

# Mirror fingers of a device: its multiplier times its gate count.
proc netlist_fingers {cell device} {
    set text [read_file [file join $::root build netlist $cell.spice]]
    if {![regexp -line "^X$device .* m=(\\S+)" $text -> multiplier]} {error "$cell: no m on $device"}
    set gates 1
    regexp -line "^X$device .* ng=(\\S+)" $text -> gates
    return [expr {$multiplier * $gates}]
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
    set ratio [expr {double([netlist_fingers cml_buf_x1 MT]) / [netlist_fingers cml_bias MM]}]
    set expected [expr {[reference_current buffer.sp] * $ratio * 1e6}]
    set result {}
    foreach corner {tt ss} {
        lappend result [agree [value $buffer $corner tail_ua] $expected 0.10] \
            [agree [value $bias $corner tail_ua] $expected 0.10]
    }
    foreach runs [list $latch $latch_p] {
        foreach where [dict keys $runs] {
            lappend result [agree [value $runs $where tail_ua] $expected 0.10]
        }
    }
    set result
} -result {1 1 1 1 1 1 1 1 1 1}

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
test follower-current {VBN part of the cml_bias supply current against IREF} -body {
    set expected [expr {[reference_current bias.sp] * 1e6}]
    list [agree [value $bias tt vbn_supply_ua] $expected 0.2] [agree [value $bias ss vbn_supply_ua] $expected 0.2]
} -result {1 1}

# Every branch of the VBP part ends in mirror units on VBN: two under the
# reference, two under the replica, one under the amplifier and one under
# the follower. A unit carries a tenth of an x1 tail.
test vbp-part-units {VBP part of the cml_bias supply current against its mirror units} -body {
    set units [expr {[netlist_fingers cml_bias MVS] + [netlist_fingers cml_bias MPS] + [netlist_fingers cml_bias MAT] + [netlist_fingers cml_bias MFS]}]
    set per_unit [expr {1.0 / [netlist_fingers cml_buf_x1 MT]}]
    set result [list $units]
    foreach corner {tt ss} {
        set expected [expr {$units * $per_unit * [value $bias $corner tail_ua]}]
        lappend result [agree [value $bias $corner vbp_supply_ua] $expected 0.10] \
            [agree [expr {[value $bias $corner vbn_supply_ua] + [value $bias $corner vbp_supply_ua]}] [value $bias $corner bias_supply_ua] 0.001]
    }
    set result
} -result {6 1 1 1 1}

# The replica sets the PMOS load's drop to the rppd load's, so the two
# latches, separate runs, swing alike.
test swing-r-against-p {PMOS-load swing against the rppd latch's} -body {
    set result {}
    foreach where [dict keys $latch] {
        lappend result [agree [value $latch_p $where swing_mv] [value $latch $where swing_mv] 0.03]
    }
    set result
} -result {1 1 1}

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

# The last time after the step that VBP lies more than the band from its
# value at the end of the run, read from a second run's waveform.
proc settled_after {path start end band} {
    set samples {}
    foreach line [split [read_file $path] \n] {
        if {[llength $line] < 2} continue
        lappend samples [lrange $line 0 1]
    }
    if {[llength $samples] == 0} {error "$path: no samples"}
    set final [sample $path 1 $end]
    set last {}
    set previous {}
    foreach point $samples {
        lassign $point time value
        if {$time >= $start && $previous ne ""} {
            lassign $previous last_time last_value
            set before [expr {abs($last_value - $final) - $band}]
            set now [expr {abs($value - $final) - $band}]
            if {($before > 0) != ($now > 0)} {
                set last [expr {$last_time + ($time - $last_time) * $before / ($before - $now)}]
            }
        }
        set previous $point
    }
    if {$last eq ""} {error "$path: VBP never crosses the band after the step"}
    return [expr {$last - $start}]
}

test vbp-settle-wrdata {VBP settling after the IREF step against a second run} -body {
    set result {}
    foreach corner {tt ss} {
        set light [rerun bias $corner "tran 0.2n 500n\nwrdata light.txt v(vbp)"]
        set heavy [rerun bias $corner "alterparam vbn_extra=35p\nalterparam vbp_extra=2p\nreset\ntran 0.2n 500n\nwrdata heavy.txt v(vbp)"]
        foreach file [list [file join $light light.txt] [file join $heavy heavy.txt]] name {vbp_settle_light_ns vbp_settle_heavy_ns} {
            set settle [expr {[settled_after $file 20e-9 499e-9 2e-3] * 1e9}]
            lappend result [expr {abs($settle - [value $bias $corner $name]) <= max(0.5, 0.05 * $settle)}]
        }
    }
    set result
} -result {1 1 1 1}

# The VBP loop opened at the follower's gate on the schematic netlist: an
# AC source drives the gate through a large capacitor while a large
# inductor keeps the operating point, and the loop gain is what returns to
# the amplifier's output.
proc loop_margin {corner load} {
    set netlist [read_file [file join $::root build netlist cml_bias.spice]]
    if {![regsub -line {^(XMFO VDD) oa (VBP )} $netlist {\1 gate \2} netlist]} {error "cml_bias: no follower XMFO on oa"}
    set netlist [string map [list ".subckt cml_bias IREF VBN VBP STBY VDD VSS" ".subckt cml_bias IREF VBN VBP STBY VDD VSS oa gate"] $netlist]
    set folder [file join $::scratch loop $corner$load]
    file mkdir $folder
    file copy -force [file join $::scratch bias $corner .spiceinit] $folder
    set deck [read_file [file join $::scratch bias $corner run.sp]]
    if {![regexp {^(.*?)\n\.include cells\.spice} $deck -> header]} {error "bias $corner: no header before the cells"}
    set handle [open [file join $folder loop.sp] w]
    puts $handle "$header\n$netlist\nxbias iref vbn vbp 0 vdd 0 oa gate cml_bias\nvdd vdd 0 {vdd}\niref vdd iref 20u\ncvbp vbp 0 $load\nlbreak oa gate 1k\ncinject gate inject 1\nvinject inject 0 dc 0 ac 1"
    puts $handle ".control\nset num_threads=1\nac dec 40 1k 10g\nlet gain = -v(oa) / v(gate)\nlet magnitude = db(gain)\nlet phase = 180 / pi * cph(gain)\nmeas ac crossing when magnitude=0\nmeas ac phase_there find phase when magnitude=0\nlet margin = phase_there + 180\necho \"crossing_hz = \$&crossing\"\necho \"margin_deg = \$&margin\"\n.endc\n.end"
    close $handle
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b loop.sp 2>@1} log]
    cd $here
    if {$code} {error "loop $corner: ngspice failed: [string range $log end-300 end]"}
    set handle [open [file join $folder loop.log] w]
    puts $handle $log
    close $handle
    set values [figures::read_log [file join $folder loop.log]]
    return [list [figures::get $values crossing_hz loop.log] [figures::get $values margin_deg loop.log]]
}

test vbp-loop-margin {VBP loop phase margin with 0.2 pF and 3 pF on VBP, schematic netlist} -body {
    set result {}
    foreach corner {tt ss} {
        foreach load {0.2p 3p} {
            lassign [loop_margin $corner $load] crossing margin
            puts [format "VBP loop at %s with %s: unity gain at %.1f MHz, phase margin %.1f degrees" $corner $load [expr {$crossing / 1e6}] $margin]
            lappend result [expr {$margin >= 45}]
        }
    }
    set result
} -result {1 1 1 1}

test settled-after {a decaying ring settles at its last band crossing} -body {
    set path [file join $scratch ring.txt]
    set handle [open $path w]
    foreach {time value} {0 0  1 0  2 1  3 -0.5  4 0.25  5 -0.05  6 0  7 0} {
        puts $handle "$time $value"
    }
    close $handle
    settled_after $path 1 7 0.1
} -result {3.75}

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
