source [file join [file dirname [file normalize [info script]]] divider.tcl]

namespace eval startup {
    variable ghz 1
}

# Each divider of the divider bench, clocked through a cml_buf_x1 by a
# square at the CML levels, from a supply ramp with no state set.
proc startup::main {} {
    global env
    variable ghz
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {error "$name is not set: run this bench through signoff"}
    }
    set setup [dict create vdd $env(SIGNOFF_VDD) dir [file normalize $env(SIGNOFF_DIR)] init ramp \
        header [file normalize $env(SIGNOFF_HEADER)] netlist [file normalize $env(SIGNOFF_NETLIST)]]
    foreach {name cell} $divider::latches {
        set verdict [divider::verdict $setup startup_$name square $cell $ghz]
        runs::figure divides_$name [dict get $verdict divides]
        runs::figure swing_${name}_mv [format %.6g [expr {[dict get $verdict swing] * 1e3}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch startup::main message]} {
        puts stderr "startup: $message"
        exit 1
    }
}
