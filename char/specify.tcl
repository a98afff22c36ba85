source [file join [file dirname [file normalize [info script]]] char.tcl]

if {[llength $argv] < 2} {
    puts stderr "usage: tclsh char/specify.tcl LIBERTY VERILOG..."
    exit 2
}
if {[catch {
    set library [char::read_liberty [lindex $argv 0]]
    foreach verilog [lrange $argv 1 end] {
        char::rewrite_specify $verilog $library [lindex [dict get $library arguments] 0]
    }
} message]} {
    puts stderr "specify: $message"
    exit 1
}
