source [file join [file dirname [file normalize [info script]]] runs.tcl]

namespace eval wake {
    variable ghz 1                           ;# clock
    variable asleep_ns 10                    ;# STBY high before it falls
    variable awake_ns 250                    ;# run after STBY falls
    variable steps 20                        ;# least time steps in a clock period
    variable edge_ps 30                      ;# CLK and D edges
    variable stby_edge_ps 100
    variable swing 0.35                      ;# V, single-ended, at the inputs
    variable stated {0.3 0.05}               ;# V below VDD, Q's stated low and high levels
    variable sleeper cml_dlatch_r_sleep
    variable neighbour cml_dlatch_r
    variable model verilog/cml_dlatch_r_sleep.v
    variable columns {time stby clk d q q_b vbn sleeper neighbour}
}

# SCHEDULE
# Times in seconds. CLK rises a quarter period in and D changes in the
# middle of each low phase, so D toggles every clock period and Q must
# change in every transparent phase.
proc wake::schedule {{awake ""}} {
    variable ghz
    variable asleep_ns
    variable awake_ns
    variable edge_ps
    variable stby_edge_ps
    if {$awake eq ""} {set awake $awake_ns}
    set period [expr {1e-9 / $ghz}]
    set edge [expr {$edge_ps * 1e-12}]
    set clock_delay [expr {$period / 4 - $edge / 2}]
    return [dict create period $period edge $edge \
        clock_delay $clock_delay clock_width [expr {$period / 2 - $edge}] \
        clock_rise [expr {$clock_delay + $edge / 2}] \
        data_width [expr {$period - $edge}] data_change [expr {$edge / 2}] \
        stby_start [expr {$asleep_ns * 1e-9}] stby_edge [expr {$stby_edge_ps * 1e-12}] \
        stby_fall [expr {$asleep_ns * 1e-9 + $stby_edge_ps * 0.5e-12}] \
        stop [expr {($asleep_ns + $awake) * 1e-9}]]
}

# RUN FILES
proc wake::read_waves {path} {
    variable columns
    return [runs::read_waves $path $columns]
}

# Q FOLLOWS D
# Q is right where Q - Q_b has D's sign and each output lies on its own
# side of the middle of the stated levels. The phase ends are the falling
# crossings of CLK - CLK_b after STBY falls. The first right phase end of
# the run that lasts to the end of the run is found, and the time is the
# last moment in that transparent phase at which Q turned right, or the
# CLK rise where Q was right through the whole phase.
proc wake::crossings {times values from sense} {
    set found {}
    for {set at 1} {$at < [llength $times]} {incr at} {
        lassign [lrange $times $at-1 $at] t0 t1
        if {$t1 < $from} continue
        lassign [lrange $values $at-1 $at] v0 v1
        if {($sense eq "fall" && $v0 > 0 && $v1 <= 0) || ($sense eq "rise" && $v0 < 0 && $v1 >= 0)} {
            set time [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}]
            if {$time >= $from} {lappend found $time}
        }
    }
    return $found
}

proc wake::rightness {waves middle sign at} {
    set q [lindex [dict get $waves q] $at]
    set q_b [lindex [dict get $waves q_b] $at]
    return [expr {min($sign * ($q - $middle), $sign * ($middle - $q_b))}]
}

proc wake::q_time {waves vdd fall} {
    variable stated
    variable swing
    set middle [expr {$vdd - ([lindex $stated 0] + [lindex $stated 1]) / 2}]
    set times [dict get $waves time]
    set ends [crossings $times [dict get $waves clk] $fall fall]
    if {[llength $ends] == 0} {error "CLK never falls after STBY falls"}

    set signs {}
    set right {}
    foreach end $ends {
        set d [runs::at $times [dict get $waves d] $end]
        if {abs($d) < $swing / 2} {error [format "D is changing at the phase end at %.4g ns" [expr {$end * 1e9}]]}
        set sign [expr {$d > 0 ? 1 : -1}]
        set q [runs::at $times [dict get $waves q] $end]
        set q_b [runs::at $times [dict get $waves q_b] $end]
        lappend signs $sign
        lappend right [expr {min($sign * ($q - $middle), $sign * ($middle - $q_b)) > 0}]
    }
    if {![lindex $right end]} {error "Q does not follow D at the last phase end of the run"}
    set wrong [lsearch -all -exact $right 0]
    set first [expr {[llength $wrong] ? [lindex $wrong end] + 1 : 0}]
    set end [lindex $ends $first]
    set sign [lindex $signs $first]

    # back from the phase end to the last sample where Q was wrong
    set start $fall
    foreach rise [crossings $times [dict get $waves clk] $fall rise] {
        if {$rise < $end} {set start $rise}
    }
    set at [lsearch -sorted -real -bisect $times $end]
    while {[lindex $times $at] > $start && [rightness $waves $middle $sign $at] > 0} {incr at -1}
    if {[lindex $times $at] <= $start} {
        if {$start == $fall} {error "Q already follows D when STBY falls"}
        return [expr {$start - $fall}]
    }
    set r0 [rightness $waves $middle $sign $at]
    set r1 [rightness $waves $middle $sign [expr {$at + 1}]]
    lassign [lrange $times $at $at+1] t0 t1
    set turned [expr {$t0 + ($t1 - $t0) * $r0 / ($r0 - $r1)}]
    return [expr {max($turned, $start) - $fall}]
}

# MODEL
# Icarus runs the model with the same STBY, CLK and D, without specify
# delays, and prints every change of Q. Q must stay unknown until STBY falls,
# and its first defined time is the last change from unknown to 0 or 1.
proc wake::testbench {schedule cell {parameters ""}} {
    set ns [lmap key {period clock_rise data_change stby_fall stop} {
        format %.6f [expr {[dict get $schedule $key] * 1e9}]
    }]
    lassign $ns period clock_rise data_change stby_fall stop
    set half [format %.6f [expr {$period / 2}]]
    return "`timescale 1ns/1ps
module wake_bench;
    reg D = 1'b0, D_b = 1'b1, CLK = 1'b0, CLK_b = 1'b1, STBY = 1'b1;
    wire Q, Q_b, VBN, VBP;

    $cell $parameters dut (.D(D), .D_b(D_b), .CLK(CLK), .CLK_b(CLK_b), .Q(Q), .Q_b(Q_b), .VBN(VBN), .VBP(VBP), .STBY(STBY));

    initial #($stby_fall) STBY = 1'b0;
    initial begin
        #($clock_rise);
        forever begin
            CLK = 1'b1; CLK_b = 1'b0;
            #($half);
            CLK = 1'b0; CLK_b = 1'b1;
            #($half);
        end
    end
    initial begin
        #($data_change);
        forever begin
            D = ~D; D_b = ~D_b;
            #($period);
        end
    end

    always @(Q) \$display(\"%.4f %b\", \$realtime, Q);
    initial begin
        #($stop);
        \$display(\"$runs::end_marker\");
        \$finish;
    end
endmodule
"
}

proc wake::model_time {path fall_ns} {
    if {![file isfile $path]} {error "no model log $path"}
    set value x
    set defined {}
    set line_number 0
    set ended 0
    foreach line [split [string trim [runs::read_text $path]] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq $runs::end_marker} {
            set ended 1
            break
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![regexp $runs::number [lindex $fields 0]] || ![regexp -nocase {^[01xz]$} [lindex $fields 1]]} {
            error "$path: line $line_number: \"$line\" is no time and value of Q"
        }
        lassign $fields time next
        set next [string tolower $next]
        if {$next in {x z}} {
            set defined {}
        } elseif {$time <= $fall_ns} {
            error "$path: Q is $next at $time ns, before STBY falls at $fall_ns ns"
        } elseif {$value in {x z}} {
            set defined $time
        }
        set value $next
    }
    if {!$ended} {error "$path: the model run stopped before its end"}
    if {$defined eq ""} {error "$path: Q is unknown at the end of the run"}
    return [expr {$defined - $fall_ns}]
}

proc wake::run_model {folder schedule root} {
    variable model
    variable sleeper
    set handle [open [file join $folder model_bench.v] w]
    puts -nonewline $handle [testbench $schedule $sleeper]
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {
        exec iverilog -g2005 -o model.vvp model_bench.v [file join $root $model] >& model_build.log
        exec vvp -n model.vvp > model.log 2> model_errors.log
    } message]
    cd $here
    if {$status} {error "the model run failed: $message; see $folder"}
    return [model_time [file join $folder model.log] [expr {[dict get $schedule stby_fall] * 1e9}]]
}

# DECK
# STBY, CLK, CLK_b, D and D_b; the row bench drives its cells with the same
# sources.
proc wake::stimulus {schedule} {
    variable swing
    set number {format %.12g}
    dict with schedule {}
    set clock "pulse({vdd - $swing} {vdd} [{*}$number $clock_delay] [{*}$number $edge] [{*}$number $edge] [{*}$number $clock_width] [{*}$number $period])"
    set clock_b "pulse({vdd} {vdd - $swing} [{*}$number $clock_delay] [{*}$number $edge] [{*}$number $edge] [{*}$number $clock_width] [{*}$number $period])"
    set data "pulse({vdd - $swing} {vdd} 0 [{*}$number $edge] [{*}$number $edge] [{*}$number $data_width] [{*}$number [expr {2 * $period}]])"
    set data_b "pulse({vdd} {vdd - $swing} 0 [{*}$number $edge] [{*}$number $edge] [{*}$number $data_width] [{*}$number [expr {2 * $period}]])"
    return [list "vstby stby 0 pwl(0 {vdd} [{*}$number $stby_start] {vdd} [{*}$number [expr {$stby_start + $stby_edge}]] 0)" \
        "vclk clk 0 $clock" "vclk_b clk_b 0 $clock_b" "vd d 0 $data" "vd_b d_b 0 $data_b"]
}

proc wake::deck {schedule header netlist} {
    variable sleeper
    variable neighbour
    variable steps
    set number {format %.12g}
    set step [{*}$number [expr {[dict get $schedule period] / $steps}]]
    set lines [list "* wake-up of $sleeper beside $neighbour" \
        ".include \"$header\"" ".include \"$netlist\"" \
        "vdd vdd 0 {vdd}" "vss vss 0 0" \
        "xbias iref vbn vbp stby vdd vss cml_bias" "iref vdd iref 20u" \
        {*}[stimulus $schedule] \
        "vsleeper vsleeper 0 {vdd}" \
        "xsleeper d d_b clk clk_b q q_b vbn vbp stby vsleeper vss $sleeper" \
        "vneighbour vneighbour 0 {vdd}" \
        "xneighbour d d_b clk clk_b n n_b vbn vbp stby vneighbour vss $neighbour" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "tran $step [{*}$number [dict get $schedule stop]] 0 $step" \
        "let clk = v(clk) - v(clk_b)" "let d = v(d) - v(d_b)" "let stby = v(stby)" \
        "let q = v(q)" "let q_b = v(q_b)" "let vbn = v(vbn)" \
        "let sleeper = -i(vsleeper)" "let neighbour = -i(vneighbour)" \
        "wrdata waves.data stby clk d q q_b vbn sleeper neighbour" \
        "echo \"$runs::end_marker\"" "quit" ".endc" ".end"]
    return "[join $lines \n]\n"
}

proc wake::judge {waves schedule vdd} {
    set period [dict get $schedule period]
    set window [expr {2 * $period}]
    set fall [dict get $schedule stby_fall]
    set figures [dict create]
    dict set figures wake_tail_ns [expr {[runs::tail_time $waves sleeper $window $fall] * 1e9}]
    dict set figures wake_q_ns [expr {[q_time $waves $vdd $fall] * 1e9}]
    set neighbour [runs::fall_share $waves neighbour $window $fall]
    dict set figures neighbour_fall [dict get $neighbour share]
    dict set figures neighbour_before_ua [expr {[dict get $neighbour before] * 1e6}]
    dict set figures neighbour_least_ua [expr {[dict get $neighbour least] * 1e6}]
    dict set figures tail_final_ua [expr {[runs::final $waves sleeper $window $fall] * 1e6}]
    set vbn [runs::fall_share $waves vbn $window $fall]
    dict set figures vbn_dip_mv [expr {([dict get $vbn before] - [dict get $vbn least]) * 1e3}]
    return $figures
}

# The sleeper and its always-on twin may be named on the command line; the
# model is the sleeper's own.
proc wake::main {arguments} {
    global env
    variable columns
    variable sleeper
    variable neighbour
    variable model
    switch [llength $arguments] {
        0 {}
        2 {
            lassign $arguments sleeper neighbour
            set model verilog/$sleeper.v
        }
        default {error "usage: tclsh benches/wake.tcl ?SLEEPER NEIGHBOUR?"}
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {error "$name is not set: run this bench through signoff"}
    }
    set root [pwd]
    set vdd $env(SIGNOFF_VDD)
    set folder [file join [file normalize $env(SIGNOFF_DIR)] wake]
    set schedule [schedule]
    set deck [deck $schedule [file normalize $env(SIGNOFF_HEADER)] [file normalize $env(SIGNOFF_NETLIST)]]
    set waves [runs::simulate $folder $deck $columns]
    set figures [judge $waves $schedule $vdd]
    dict set figures model_q_ns [run_model $folder $schedule $root]
    dict set figures model_margin_ns [expr {[dict get $figures model_q_ns] - [dict get $figures wake_q_ns]}]
    foreach name {wake_tail_ns wake_q_ns model_q_ns model_margin_ns neighbour_fall neighbour_before_ua neighbour_least_ua tail_final_ua vbn_dip_mv} {
        runs::figure $name [format %.4g [dict get $figures $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {wake::main $argv} message]} {
        puts stderr "wake: $message"
        exit 1
    }
}
