package require tcltest
namespace import ::tcltest::*
configure -singleproc 1

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases gradient]
source [file join $root study montecarlo.tcl]
set scratch [file join $root build tests gradient]
file delete -force $scratch
file mkdir $scratch
cd $root

# The made-up strips have fingers 1 um apart and units 2 um apart, so the
# units of a four-unit strip stand at -3, -1, 1 and 3 um.
proc layout {name} {
    return [gradient::units [gradient::read_fingers [file join $::cases $name.devices] {D D_b}] {D D_b}]
}

proc places {units} {
    return [lmap unit $units {format "%.3f %s" {*}$unit}]
}

proc millivolts {value} {
    return [format %.6g [expr {$value * 1e3}]]
}

proc eq {name g h} {
    return [millivolts [gradient::eq151 [layout $name] {D D_b} $g $h]]
}

proc sweep {name {columns a}} {
    return [runs::read_waves [file join $::cases $name.data] [gradient::columns $columns]]
}

proc offset {name} {
    set waves [sweep $name]
    return [millivolts [gradient::crossing [dict get $waves vd] [dict get $waves a]]]
}

# LAYOUT
test layout-abba {an ABBA strip reads as four units 2 um apart about its centre} -body {
    set units [layout abba]
    list [gradient::pattern $units {D D_b}] [places $units] [gradient::pitch $units]
} -result {ABBA {{-3.000 D} {-1.000 D_b} {1.000 D_b} {3.000 D}} 2.0}

test layout-reversed {device lines in the other order give the same units} -body {
    expr {[places [layout abba_reversed]] eq [places [layout abba]]}
} -result 1

test layout-uneven {unequal pitches fail, and name each} -body {
    gradient::pitch [layout uneven]
} -returnCodes error -result {the units stand at unequal pitches: 2.000, 2.000, 2.500 um}

test layout-uneven-reversed {the same unequal pitches fail when the lines come the other way} -body {
    gradient::pitch [layout uneven_reversed]
} -returnCodes error -result {the units stand at unequal pitches: 2.000, 2.000, 2.500 um}

test layout-step {a unit one 5 nm step off the pitch fails} -body {
    gradient::pitch [layout step]
} -returnCodes error -result {the units stand at unequal pitches: 2.000, 2.000, 2.005 um}

test layout-missing-unit {a pair with a unit missing fails} -body {
    layout missing
} -returnCodes error -result {the pair has 1 units on D and 2 units on D_b}

test layout-odd {a finger missing fails} -body {
    layout odd
} -returnCodes error -result {7 fingers on D and D_b make no whole number of 2-finger units}

test layout-split {a unit whose fingers are on both gates fails} -body {
    layout split
} -returnCodes error -result {fingers at 5.000, 6.000 um share a unit but sit on D and D_b}

test layout-none {an extraction without the pair fails} -body {
    gradient::units [gradient::read_fingers [file join $cases abba.devices] {A A_b}] {A A_b}
} -returnCodes error -result {the pair has 0 units on A and 0 units on A_b}

test layout-missing-file {a missing extraction fails} -body {
    gradient::read_fingers [file join $cases nothing.devices] {D D_b}
} -returnCodes error -match glob -result {no extraction */nothing.devices}

test layout-garbled {a device line with an open quote fails} -body {
    gradient::read_fingers [file join $cases garbled.devices] {D D_b}
} -returnCodes error -match glob -result {*garbled.devices: line 10: "device msubckt * "D_b 52 0 *" is no device line}

test layout-garbled-position {a device line whose position is no number fails} -body {
    gradient::read_fingers [file join $cases garbled_position.devices] {D D_b}
} -returnCodes error -match glob -result {*garbled_position.devices: line 9: * has no position}

test layout-no-scale {an extraction without its scale fails} -body {
    gradient::read_fingers [file join $cases no_scale.devices] {D D_b}
} -returnCodes error -match glob -result {*no_scale.devices has no scale line}

# EQ. 15.1
# g is 0.5 mV/um and h 0.25 mV/um^2 on a pitch p of 2 um, so that gp and
# hp^2 are both 1 mV.
test eq-aabb {AABB under a linear gradient leaves 2gp, A's side lower} -body {
    eq aabb 0.5e-3 0
} -result -2

test eq-bbaa {BBAA leaves 2gp of the other sign} -body {
    eq bbaa 0.5e-3 0
} -result 2

test eq-abab {ABAB leaves gp} -body {
    eq abab 0.5e-3 0
} -result -1

test eq-abba-linear {ABBA cancels a linear gradient} -body {
    expr {abs([eq abba 0.5e-3 0]) < 1e-9}
} -result 1

test eq-abba-quadratic {ABBA leaves 2hp^2 under a quadratic gradient} -body {
    eq abba 0 0.25e-3
} -result 2

test eq-aabb-quadratic {AABB leaves no quadratic term, being symmetric in x^2} -body {
    expr {abs([eq aabb 0 0.25e-3]) < 1e-9}
} -result 1

test eq-uneven {unequal positions give the same value in both orders} -body {
    list [eq uneven 1e-3 0] [eq uneven_reversed 1e-3 0] [eq uneven 0 1e-3] [eq uneven_reversed 0 1e-3]
} -result {-4.25 -4.25 -0.5625 -0.5625}

test bound-aabb {the AABB bound is 2gp with the sign of the layout's value} -body {
    list [millivolts [gradient::bound [layout aabb] {D D_b} 2.0 0.5e-3 0]] \
        [millivolts [gradient::bound [layout bbaa] {D D_b} 2.0 0.5e-3 0]]
} -result {-2 2}

test bound-abba {the ABBA bound is 2hp^2} -body {
    millivolts [gradient::bound [layout abba] {D D_b} 2.0 0 0.25e-3]
} -result 2

test bound-both {a bound for both gradients at once fails} -body {
    gradient::bound [layout abba] {D D_b} 2.0 1e-3 1e-3
} -returnCodes error -result {the closed forms hold for a linear or a quadratic gradient, not both}

# OFFSET
test offset-bent {the crossing is linear between the samples either side} -body {
    offset bent
} -result 1.25

test offset-inside-high {a crossing just inside the top of the sweep is found} -body {
    offset inside_high
} -result 9.9

test offset-outside-high {a crossing just past the top of the sweep fails} -body {
    offset outside_high
} -returnCodes error -result {Q - Q_b does not cross zero between -10 and 10 mV}

test offset-inside-low {a crossing just inside the bottom of the sweep is found} -body {
    offset inside_low
} -result -9.9

test offset-outside-low {a crossing just past the bottom of the sweep fails} -body {
    offset outside_low
} -returnCodes error -result {Q - Q_b does not cross zero between -10 and 10 mV}

test offset-falling {a falling crossing counts as well} -body {
    offset falling
} -result 2

test offset-twice {two crossings fail} -body {
    offset twice
} -returnCodes error -result {Q - Q_b crosses zero 2 times, at -6.667, 2.5 mV}

test offset-named {a copy that does not cross fails under its name} -body {
    gradient::offsets [sweep two {a b}] {a b}
} -returnCodes error -result {b: Q - Q_b does not cross zero between -10 and 10 mV}

test offset-garbled {a sweep with a garbled number fails} -body {
    sweep garbled
} -returnCodes error -match glob -result {*garbled.data: line 4: "-1.0000000Oe+00" is no number}

test offset-missing {a missing sweep fails} -body {
    sweep nothing
} -returnCodes error -match glob -result {no waves */nothing.data}

# NETLIST
test netlist-injected {each unit's fingers take the gate of its source, which sits g x + h x^2 below the input} -body {
    set lines [gradient::injected [gradient::subcircuit [file join $cases cells.spice] pair] pair_gradient [layout abba] {D D_b}]
    lmap line $lines {if {[regexp {^(X[0-8] |v|\.)} $line]} {set line} else continue}
} -result {{.subckt pair_gradient D D_b Q Q_b VSS params: g=0 h=0} {X0 Q_b unit_0 ts VSS sg13_lv_nmos w=2u l=0.13u} {X1 ts unit_0 Q_b VSS sg13_lv_nmos w=2u l=0.13u} {X2 Q unit_1 ts VSS sg13_lv_nmos w=2u l=0.13u} {X3 ts unit_1 Q VSS sg13_lv_nmos w=2u l=0.13u} {X4 ts VSS VSS VSS sg13_lv_nmos w=2u l=0.13u} {X5 ts unit_2 Q VSS sg13_lv_nmos w=2u l=0.13u} {X6 Q unit_2 ts VSS sg13_lv_nmos w=2u l=0.13u} {X7 Q_b unit_3 ts VSS sg13_lv_nmos w=2u l=0.13u} {X8 ts unit_3 Q_b VSS sg13_lv_nmos w=2u l=0.13u} {vunit_0 D unit_0 {g*(-3.000000) + h*(-3.000000)*(-3.000000)}} {vunit_1 D_b unit_1 {g*(-1.000000) + h*(-1.000000)*(-1.000000)}} {vunit_2 D_b unit_2 {g*(1.000000) + h*(1.000000)*(1.000000)}} {vunit_3 D unit_3 {g*(3.000000) + h*(3.000000)*(3.000000)}} {.ends pair_gradient}}

test netlist-short {a netlist with fewer fingers than the layout fails} -body {
    gradient::injected [gradient::subcircuit [file join $cases cells.spice] short] short_gradient [layout abba] {D D_b}
} -returnCodes error -result {short_gradient: the netlist has 3 fingers on D, the layout 4}

test netlist-more {a netlist with more fingers than the layout fails} -body {
    gradient::injected [gradient::subcircuit [file join $cases cells.spice] pair] pair_gradient {{-1 D} {1 D_b}} {D D_b}
} -returnCodes error -result {pair_gradient: the netlist has more fingers on D_b than the layout}

test netlist-no-cell {a cell the netlist does not hold fails} -body {
    gradient::subcircuit [file join $cases cells.spice] other
} -returnCodes error -match glob -result {*cells.spice has no subcircuit other}

test netlist-no-ends {a subcircuit without .ends fails} -body {
    gradient::subcircuit [file join $cases cells.spice] open
} -returnCodes error -match glob -result {*cells.spice: open has no .ends}

# FIGURES
# Made-up offsets on the made-up strips, g 0.5 mV/um and h 0.25 mV/um^2:
# each layout has 0.1 mV of its own.
proc judged {aabb_linear} {
    set kept [list $gradient::g $gradient::h]
    set gradient::g 0.5e-3
    set gradient::h 0.25e-3
    set offsets [dict create abba_none 1e-4 abba_linear 1.02e-4 abba_quadratic 2.1e-3 \
        aabb_none 1e-4 aabb_linear $aabb_linear aabb_quadratic 1e-4]
    set status [catch {gradient::judge $offsets [dict create abba [layout abba] aabb [layout aabb]]} figures]
    lassign $kept gradient::g gradient::h
    if {$status} {error $figures}
    return [lmap name {offset_ratio aabb_linear_over_eq abba_quadratic_over_eq aabb_linear_mv abba_quadratic_mv} {
        format %.4g [dict get $figures $name]
    }]
}

test figures-ratios {offsets are counted from the layout's own and set against 2gp and 2hp^2} -body {
    judged -1.9e-3
} -result {0.001 1 1 -2 2}

test figures-sign {an AABB offset of the wrong sign gives a negative ratio} -body {
    lrange [judged 2.1e-3] 0 1
} -result {0.001 -1}

# ARGUMENTS
test arguments-one {one cell fails} -body {
    gradient::main cml_dlatch_r
} -returnCodes error -result {usage: tclsh study/gradient.tcl ?ABBA_CELL AABB_CELL?}

test arguments-outside {a run outside signoff fails} -body {
    foreach name [array names env SIGNOFF_*] {unset env($name)}
    gradient::main {}
} -returnCodes error -result {SIGNOFF_HEADER is not set: run this bench through signoff}

# RANDOM OFFSET
test random-statistics {mean and the sample sigma over count - 1} -body {
    lmap value [montecarlo::statistics {1 2 3 4}] {format %.6g $value}
} -result {2.5 1.29099}

test random-same {samples that are all the same fail} -body {
    montecarlo::statistics {1e-3 1e-3 1e-3}
} -returnCodes error -result {all 3 samples give the same offset, so mismatch does not act}

test random-nominal {only the kept devices draw mismatch} -body {
    set lines [gradient::subcircuit [file join $cases cells.spice] pair]
    set kept [montecarlo::gated $lines {D D_b}]
    list $kept [lmap line [montecarlo::nominal $lines pair_nominal $kept] {
        if {[string match *mm_ok=0 $line]} {lindex $line 0} else continue
    }]
} -result {{0 1 2 3 5 6 7 8} {X4 X9}}

# REAL SWEEP
# The extracted cml_dlatch_r of the build, at tt from the library's
# configuration, with the quadratic gradient alone: its offset against
# 2hp^2 from the units Magic reads in its layout.
test real-quadratic {the simulated ABBA offset under h is 2hp^2 within 1%} -body {
    set config [char::read_config signoff/abba_latch.toml]
    set folder [file join $scratch real]
    file mkdir $folder
    set header [file join $folder header.spice]
    set handle [open $header w]
    puts $handle [join [list {*}[char::model_lines [char::corner $config tt]] ".temp 27" ".param vdd=1.2"] \n]
    close $handle
    set env(SPICE_USERINIT_DIR) [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set env(PDK) ihp-sg13g2
    set path [gradient::extract build/gds/cml_dlatch_r.gds cml_dlatch_r [file join $folder layout]]
    set units [gradient::units [gradient::read_fingers $path {D D_b}] {D D_b}]
    set netlists [lmap cell {cml_bias cml_dlatch_r} {file normalize build/extracted/$cell.spice}]
    set subcircuits [gradient::injected [gradient::subcircuit [lindex $netlists 1] cml_dlatch_r] cml_dlatch_r_gradient $units {D D_b}]
    set copies [list [list quadratic cml_dlatch_r_gradient "g=0 h=1e-3"]]
    set deck [gradient::deck "quadratic gradient on cml_dlatch_r" $header $netlists $subcircuits $copies 0.02 5e-4]
    set waves [runs::simulate [file join $folder sweep] $deck [gradient::columns quadratic]]
    set offset [gradient::crossing [dict get $waves vd] [dict get $waves quadratic]]
    set hand [expr {2 * 1e-3 * [gradient::pitch $units] ** 2}]
    list [gradient::pattern $units {D D_b}] [expr {abs($offset / $hand - 1) < 0.01}]
} -result {ABBA 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
