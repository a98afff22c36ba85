source [file join [file dirname [file normalize [info script]]] gradient.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char char.tcl]

namespace eval montecarlo {
    variable cell cml_dlatch_r
    variable bias cml_bias
    variable corner tt
    variable count 200
    variable batch 10                        ;# samples of each set in one run
    variable seed 12                         ;# of the first run, one more for each next
    variable span 0.08                       ;# V, differential, each side of zero
    variable step 2e-3                       ;# V, differential
    variable extracted build/extracted/%s.spice
    variable sets {pair cell}
}

# SUBCIRCUITS
# A subcircuit again as NAME, with mm_ok=0 on every device line but those
# at the indices kept, so that only those draw mismatch.
proc montecarlo::nominal {lines name {kept {}}} {
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set found [list ".subckt $name [join [lrange $header 2 end]]"]
    set index 0
    foreach line [lrange $lines 1 end-1] {
        if {[string match -nocase x* $line] && $index ni $kept} {append line " mm_ok=0"}
        lappend found $line
        incr index
    }
    lappend found ".ends $name"
    return $found
}

# Indices, among the lines inside the subcircuit, of the devices whose
# gate is on one of the nets.
proc montecarlo::gated {lines gates} {
    set found {}
    set index 0
    foreach line [lrange $lines 1 end-1] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [lindex $words 2] in $gates} {lappend found $index}
        incr index
    }
    return $found
}

# STATISTICS
# The sample standard deviation, over count - 1.
proc montecarlo::statistics {values} {
    set count [llength $values]
    if {$count < 2} {error "$count samples give no spread"}
    set sum 0.0
    foreach value $values {set sum [expr {$sum + $value}]}
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {set squares [expr {$squares + ($value - $mean) ** 2}]}
    set sigma [expr {sqrt($squares / ($count - 1))}]
    if {$sigma == 0} {error "all $count samples give the same offset, so mismatch does not act"}
    return [list $mean $sigma]
}

# RUN
# Each copy of the latch draws its own devices when ngspice reads the
# deck. A run slows down faster than it grows (20 copies took 12 s, and
# 400 copies had not finished after 15 minutes), so the samples are split
# over runs of batch copies of each set, each run at its own seed. The
# bias has no mismatch and serves every copy of its run.
proc montecarlo::run {config_path folder} {
    global env
    variable cell
    variable bias
    variable corner
    variable count
    variable batch
    variable seed
    variable span
    variable step
    variable extracted
    variable sets
    set started [clock milliseconds]
    set config [char::read_config $config_path]
    set conditions [char::corner $config $corner]
    if {$count % $batch} {error "$count samples do not split into runs of $batch"}
    file delete -force $folder
    file mkdir $folder
    set folder [file normalize $folder]
    set env(SPICE_USERINIT_DIR) [file join $env(PDK_ROOT) $char::kit libs.tech ngspice]
    set env(PDK) $char::kit

    # unit pitch from the layout
    set fingers [gradient::read_fingers [gradient::extract [format $gradient::layout $cell] $cell [file join $folder layout]] $gradient::gates]
    set pitch [gradient::pitch [gradient::units $fingers $gradient::gates]]

    # subcircuits
    set netlists [lmap name [list $bias $cell] {file normalize [format $extracted $name]}]
    set lines [gradient::subcircuit [lindex $netlists 1] $cell]
    set subcircuits [concat [nominal [gradient::subcircuit [lindex $netlists 0] $bias] ${bias}_nominal] \
        [nominal $lines ${cell}_pair [gated $lines $gradient::gates]]]

    # runs
    set offsets [dict create]
    set runs [expr {$count / $batch}]
    for {set run 0} {$run < $runs} {incr run} {
        set header [file join $folder header_[expr {$seed + $run}].spice]
        set handle [open $header w]
        puts $handle [join [list {*}[char::model_lines $conditions 1] ".option seed=[expr {$seed + $run}]" \
            ".temp [dict get $conditions temp]" ".param vdd=[dict get $conditions vdd]"] \n]
        close $handle
        set copies {}
        foreach kind $sets subcircuit [list ${cell}_pair $cell] {
            for {set sample [expr {$run * $batch}]} {$sample < ($run + 1) * $batch} {incr sample} {
                lappend copies [list ${kind}_$sample $subcircuit ""]
            }
        }
        set names [lmap copy $copies {lindex $copy 0}]
        set deck [gradient::deck "random offset of $cell, seed [expr {$seed + $run}]" $header $netlists $subcircuits \
            $copies $span $step ${bias}_nominal]
        set waves [runs::simulate [file join $folder run_[expr {$seed + $run}]] $deck [gradient::columns $names]]
        set offsets [dict merge $offsets [gradient::offsets $waves $names]]
    }

    # figures
    set figures [dict create count $count runs $runs first_seed $seed last_seed [expr {$seed + $runs - 1}] pitch_um [format %.6g $pitch]]
    set handle [open [file join $folder offsets.txt] w]
    foreach kind $sets {
        set values [lmap name [dict keys $offsets] {
            if {![string match ${kind}_* $name]} continue
            dict get $offsets $name
        }]
        puts $handle "$kind [join [lmap value $values {format %.6e $value}]]"
        lassign [statistics $values] mean sigma
        dict set figures ${kind}_mean_mv [format %.4g [expr {$mean * 1e3}]]
        dict set figures ${kind}_sigma_mv [format %.4g [expr {$sigma * 1e3}]]
    }
    close $handle
    set sigma [expr {[dict get $figures pair_sigma_mv] * 1e-3}]
    dict set figures sigma_gradient_mv_per_um [format %.4g [expr {$sigma / (2 * $pitch) * 1e3}]]
    dict set figures seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
    return $figures
}

proc montecarlo::main {arguments} {
    if {[llength $arguments] != 2} {error "usage: tclsh study/montecarlo.tcl CONFIG FOLDER"}
    lassign $arguments config_path folder
    set figures [run $config_path $folder]
    set text [join [lmap {name value} $figures {string cat "$name = $value"}] \n]
    set handle [open [file join $folder montecarlo.log] w]
    puts $handle $text
    close $handle
    puts $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {montecarlo::main $argv} message]} {
        puts stderr "montecarlo: $message"
        exit 1
    }
}
