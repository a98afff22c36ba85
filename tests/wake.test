package require tcltest
namespace import ::tcltest::*
configure -singleproc 1

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases wake]
source [file join $root benches wake.tcl]
set scratch [file join $root build tests wake]
file delete -force $scratch
file mkdir $scratch
cd $root

proc case {name} {
    return [wake::read_waves [file join $::cases $name.data]]
}

# The current cases start STBY's fall at 10 ns and average over 2 ns.
proc tail {name} {
    return [format %.4f [expr {[runs::tail_time [case $name] sleeper 2e-9 10e-9] * 1e9}]]
}

proc neighbour {name} {
    return [format %.4f [dict get [runs::fall_share [case $name] neighbour 2e-9 10e-9] share]]
}

# The Q cases are clocked at 1 GHz (CLK rises at k + 0.25 ns, falls at
# k + 0.75 ns), D changes at k, and STBY falls at 2 ns.
proc q {name {fall 2e-9}} {
    return [format %.4f [expr {[wake::q_time [case $name] 1.2 $fall] * 1e9}]]
}

proc model {name} {
    return [format %.4f [wake::model_time [file join $::cases $name.log] 10.05]]
}

# TAIL CURRENT
test tail-ramp {a ramp to 200 uA from 10 ns to 30 ns reaches 90% at 28 ns} -body {
    tail tail_ramp
} -result 18.0000

test tail-redip {a tail that falls back below 90% is timed from its last rise} -body {
    tail tail_redip
} -result 38.0000

test tail-overshoot {a tail that overshoots and settles is timed from its first rise} -body {
    tail tail_overshoot
} -result 8.1818

test tail-under {a plateau at 89.9% does not count} -body {
    expr {[tail tail_under] > 29}
} -result 1

test tail-over {a plateau at 90.1% counts} -body {
    expr {[tail tail_over] < 11}
} -result 1

test tail-moving {a final current 0.51% above the span before fails} -body {
    tail tail_moving
} -returnCodes error -match glob -result {the sleeper current is still moving at the end of the run*}

test tail-still {a final current 0.49% above the span before passes, and sets the level} -body {
    tail tail_still
} -result 18.0882

test tail-awake {a tail that already carries its current before STBY falls fails} -body {
    tail tail_awake
} -returnCodes error -result {the sleeper tail carries 200 uA when STBY falls and 200 uA at the end of the run, so it does not wake}

test tail-asleep {a tail that stays at its standby current fails} -body {
    tail tail_asleep
} -returnCodes error -result {the sleeper tail carries 0.001 uA when STBY falls and 0.001 uA at the end of the run, so it does not wake}

test tail-short-run {a run that ends inside the final span fails} -body {
    runs::tail_time [case tail_ramp] sleeper 20e-9 10e-9
} -returnCodes error -result {the run ends 50 ns after STBY falls, within the two spans of 100 ns that judge the final sleeper current}

# NEIGHBOUR
test neighbour-under {a neighbour that falls to 180.2 uA from 200 uA} -body {
    neighbour neighbour_under
} -result 0.0990

test neighbour-over {a neighbour that falls to 179.8 uA from 200 uA} -body {
    neighbour neighbour_over
} -result 0.1010

test neighbour-deeper-first {the deeper of two dips is found when it comes first} -body {
    neighbour neighbour_deeper_first
} -result 0.1000

test neighbour-deeper-last {the deeper of two dips is found when it comes last} -body {
    neighbour neighbour_deeper_last
} -result 0.1000

# Q FOLLOWS D
test q-clean {Q right from the phase ending at 6.75 ns turned right at 6.35 ns} -body {
    q q_clean
} -result 4.3500

test q-relapse {a right phase end followed by a wrong one does not count} -body {
    q q_relapse
} -result 4.3500

test q-held {Q that held the right level through the low phase counts from the CLK rise} -body {
    q q_held
} -result 4.2500

test q-under {a low output 0.5 mV below the middle of the stated levels is right} -body {
    q q_under
} -result 2.3599

test q-over {a low output 0.5 mV above the middle of the stated levels is wrong} -body {
    q q_over
} -result 4.3500

test q-never {Q that is wrong at the last phase end fails} -body {
    q q_never
} -returnCodes error -result {Q does not follow D at the last phase end of the run}

test q-already {Q that is right when STBY falls fails} -body {
    q q_already 2.5e-9
} -returnCodes error -result {Q already follows D when STBY falls}

test q-data-late {D that changes at a phase end fails} -body {
    q q_data_late
} -returnCodes error -result {D is changing at the phase end at 8.75 ns}

# MODEL LOG
test model-good {Q leaves x at 110.336 ns, 100.286 ns after STBY falls} -body {
    model model_good
} -result 100.2860

test model-relapse {Q that returns to x counts from its last change out of x} -body {
    model model_relapse
} -result 100.2860

test model-standby {Q defined before STBY falls fails} -body {
    model model_standby
} -returnCodes error -match glob -result {*Q is 1 at 5.2500 ns, before STBY falls at 10.05 ns}

test model-never {Q that never leaves x fails} -body {
    model model_never
} -returnCodes error -match glob -result {*Q is unknown at the end of the run}

test model-unknown-end {Q that is x at the end of the run fails} -body {
    model model_unknown_end
} -returnCodes error -match glob -result {*Q is unknown at the end of the run}

test model-garbled {a garbled model log fails} -body {
    model model_garbled
} -returnCodes error -match glob -result {*line 2: "111.2500 Q" is no time and value of Q}

test model-stopped {a model log without its end fails} -body {
    model model_stopped
} -returnCodes error -match glob -result {*the model run stopped before its end}

test model-missing {a missing model log fails} -body {
    model absent
} -returnCodes error -match glob -result {no model log */absent.log}

# RUN FILES
test waves-missing {a missing wave file fails} -body {
    case absent
} -returnCodes error -match glob -result {no waves */absent.data}

test waves-garbled {a garbled wave file fails} -body {
    case garbled
} -returnCodes error -match glob -result {*line 3: "1O0e-6" is no number}

test waves-ragged {a line with a missing field fails} -body {
    case ragged
} -returnCodes error -match glob -result {*line 3 has 8 fields for 9 columns}

test waves-columns {a wave file of other vectors fails} -body {
    case wrong_columns
} -returnCodes error -match glob -result {*its columns are "time stby clk d q q_b sleeper neighbour"*}

test log-good {a log that reaches the end of its run passes} -body {
    runs::check_log [file join $cases good.log]
} -result {}

test log-error {a log that reports an error fails} -body {
    runs::check_log [file join $cases error.log]
} -returnCodes error -match glob -result {*ngspice reports: Error: unknown subckt*}

test log-stopped {a log without the end of its run fails} -body {
    runs::check_log [file join $cases stopped.log]
} -returnCodes error -match glob -result {*ngspice stopped before the end of its run}

test log-missing {a missing log fails} -body {
    runs::check_log [file join $cases absent.log]
} -returnCodes error -match glob -result {no ngspice log */absent.log}

# STIMULUS
# The model must see the edges where the SPICE sources cross their middle.
test stimulus-same {CLK rises, D changes and STBY falls at the same times in both benches} -body {
    set schedule [wake::schedule]
    set deck [wake::deck $schedule header.spice cells.spice]
    set bench [wake::testbench $schedule cml_dlatch_r_sleep]
    set level {\{[^\}]*\}}
    regexp -line "^vclk clk 0 pulse\\($level $level (\\S+) (\\S+) \\S+ (\\S+) (\\S+)\\)" $deck -> delay edge width period
    regexp -line "^vd d 0 pulse\\($level $level (\\S+) (\\S+)" $deck -> data_delay data_edge
    regexp -line "^vstby stby 0 pwl\\(0 $level (\\S+) $level (\\S+) 0\\)" $deck -> stby_start stby_end
    regexp {initial #\((\S+)\) STBY} $bench -> stby
    regexp {#\((\S+)\);\s+forever begin\s+CLK} $bench -> rise
    regexp {#\((\S+)\);\s+forever begin\s+D} $bench -> change
    list [format %.4f [expr {($delay + $edge / 2) * 1e9 - $rise}]] \
        [format %.4f [expr {($data_delay + $data_edge / 2) * 1e9 - $change}]] \
        [format %.4f [expr {($stby_start + $stby_end) / 2 * 1e9 - $stby}]] \
        [format %.4f [expr {($width + $edge) * 1e9}]] [format %.4f [expr {$period * 1e9}]]
} -result {0.0000 0.0000 0.0000 0.5000 1.0000}

# MODEL
# Icarus runs the model against a written testbench; every change of Q is
# printed with its time in ns.
proc icarus {name text args} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set handle [open [file join $folder bench.v] w]
    puts -nonewline $handle $text
    close $handle
    exec iverilog -g2005 -o [file join $folder bench.vvp] [file join $folder bench.v] {*}$args
    return [string trim [exec vvp -n [file join $folder bench.vvp]]]
}

set sleeper [file join $root verilog cml_dlatch_r_sleep.v]
set twin [file join $root verilog cml_dlatch_r.v]

test model-twin {with STBY low from time zero the model matches cml_dlatch_r over 2000 random steps} -body {
    icarus twin {`timescale 1ns/1ps
module bench;
    reg D = 1'b0, D_b = 1'b1, CLK = 1'b0, CLK_b = 1'b1, STBY = 1'b0;
    wire Q, Q_b, Q_twin, Q_b_twin, VBN, VBP;
    integer seed = 7, count, differ = 0;
    cml_dlatch_r_sleep sleeper (.D(D), .D_b(D_b), .CLK(CLK), .CLK_b(CLK_b), .Q(Q), .Q_b(Q_b), .VBN(VBN), .VBP(VBP), .STBY(STBY));
    cml_dlatch_r twin (.D(D), .D_b(D_b), .CLK(CLK), .CLK_b(CLK_b), .Q(Q_twin), .Q_b(Q_b_twin), .VBN(VBN), .VBP(VBP), .STBY(STBY));
    initial begin
        for (count = 0; count < 2000; count = count + 1) begin
            #0.137;
            if ({Q, Q_b} !== {Q_twin, Q_b_twin}) differ = differ + 1;
            if ($random(seed) & 1) begin CLK = ~CLK; CLK_b = ~CLK_b; end
            else begin D = ~D; D_b = ~D_b; end
        end
        $display("%0d differ", differ);
    end
endmodule
} $sleeper $twin
} -result {0 differ}

# The case sets the pulse width, which char/specify.tcl rewrites in the
# model. STBY falls at 5 ns, rises at 8 ns and falls again at 9 ns, so the 10 ns
# wake-up ends at 19 ns. The CLK pulse at 17 ns comes before it and the one
# at 20.5 ns is 50 ps short, so Q is released 85.6 ps (86 ps at 1 ps
# precision) after CLK rises at 21.55 ns. An unknown STBY at 25.25 ns puts
# Q back to x, and with CLK low it stays x.
test model-window {Q is x from standby until CLK has been high for its pulse width after the wake-up time} -body {
    icarus window {`timescale 1ns/1ps
module bench;
    reg D = 1'b1, D_b = 1'b0, CLK = 1'b0, CLK_b = 1'b1, STBY = 1'b1;
    wire Q, Q_b, VBN, VBP;
    cml_dlatch_r_sleep #(.wake_ns(10), .pulse_ns(0.0856)) dut (.D(D), .D_b(D_b), .CLK(CLK), .CLK_b(CLK_b), .Q(Q), .Q_b(Q_b), .VBN(VBN), .VBP(VBP), .STBY(STBY));
    always @(Q or Q_b) $display("%.3f %b %b", $realtime, Q, Q_b);
    initial begin
        #1 CLK = 1;
        #1 CLK = 0;
        #3 STBY = 0;
        #3 STBY = 1;
        #1 STBY = 0;
        #8 CLK = 1;
        #1 CLK = 0;
        #2.5 CLK = 1;
        #0.05 CLK = 0;
        #1 CLK = 1;
        #0.2 CLK = 0;
        #1 D = 0;
        #1 CLK = 1;
        #0.5 CLK = 0;
        #1 STBY = 1'bx;
        #1 STBY = 0;
        #20 $finish(0);
    end
endmodule
} $sleeper
} -result {21.636 1 0
23.750 0 1
25.250 x x}

# The bench's own sequence with the model's wake-up time set to zero: Q
# leaves x one CLK rise and pulse width after STBY falls (CLK rises 0.2 ns
# after it), far short of the circuit's 14 ns at tt, so the margin row fails.
test model-no-wake {a model without a wake-up time is read as leaving x within a clock period} -body {
    set schedule [wake::schedule]
    set folder [file join $scratch no_wake]
    file mkdir $folder
    set handle [open [file join $folder model.log] w]
    puts -nonewline $handle [icarus no_wake [wake::testbench $schedule cml_dlatch_r_sleep {#(.wake_ns(0), .pulse_ns(0.0856))}] $sleeper]
    close $handle
    format %.3f [wake::model_time [file join $folder model.log] [expr {[dict get $schedule stby_fall] * 1e9}]]
} -result 0.286

test model-twin-p {with STBY low from time zero the model of cml_dlatch_p_sleep matches cml_dlatch_p over 2000 random steps} -body {
    icarus twin_p {`timescale 1ns/1ps
module bench;
    reg D = 1'b0, D_b = 1'b1, CLK = 1'b0, CLK_b = 1'b1, STBY = 1'b0;
    wire Q, Q_b, Q_twin, Q_b_twin, VBN, VBP;
    integer seed = 11, count, differ = 0;
    cml_dlatch_p_sleep sleeper (.D(D), .D_b(D_b), .CLK(CLK), .CLK_b(CLK_b), .Q(Q), .Q_b(Q_b), .VBN(VBN), .VBP(VBP), .STBY(STBY));
    cml_dlatch_p twin (.D(D), .D_b(D_b), .CLK(CLK), .CLK_b(CLK_b), .Q(Q_twin), .Q_b(Q_b_twin), .VBN(VBN), .VBP(VBP), .STBY(STBY));
    initial begin
        for (count = 0; count < 2000; count = count + 1) begin
            #0.137;
            if ({Q, Q_b} !== {Q_twin, Q_b_twin}) differ = differ + 1;
            if ($random(seed) & 1) begin CLK = ~CLK; CLK_b = ~CLK_b; end
            else begin D = ~D; D_b = ~D_b; end
        end
        $display("%0d differ", differ);
    end
endmodule
} [file join $root verilog cml_dlatch_p_sleep.v] [file join $root verilog cml_dlatch_p.v]
} -result {0 differ}

test model-no-wake-p {the model of cml_dlatch_p_sleep without a wake-up time also leaves x within a clock period} -body {
    set schedule [wake::schedule]
    set folder [file join $scratch no_wake_p]
    file mkdir $folder
    set handle [open [file join $folder model.log] w]
    puts -nonewline $handle [icarus no_wake_p [wake::testbench $schedule cml_dlatch_p_sleep {#(.wake_ns(0), .pulse_ns(0.0856))}] [file join $root verilog cml_dlatch_p_sleep.v]]
    close $handle
    format %.3f [wake::model_time [file join $folder model.log] [expr {[dict get $schedule stby_fall] * 1e9}]]
} -result 0.286

# ARGUMENTS
test arguments-one {a sleeper named without its twin fails} -body {
    wake::main cml_dlatch_p_sleep
} -returnCodes error -result {usage: tclsh benches/wake.tcl ?SLEEPER NEIGHBOUR?}

test arguments-three {three names fail} -body {
    wake::main {cml_dlatch_p_sleep cml_dlatch_p extra}
} -returnCodes error -result {usage: tclsh benches/wake.tcl ?SLEEPER NEIGHBOUR?}

test model-markers {the model keeps one pair of specify markers for char/specify.tcl} -body {
    set handle [open $sleeper]
    set lines [lmap line [split [read $handle] \n] {string trim $line}]
    close $handle
    list [llength [lsearch -all -exact $lines {// BEGIN specify, generated by char/specify.tcl}]] \
        [llength [lsearch -all -exact $lines {// END specify, generated by char/specify.tcl}]] \
        [llength [lsearch -all -regexp $lines {^module\s}]]
} -result {1 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
