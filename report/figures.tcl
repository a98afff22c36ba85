namespace eval figures {}

# Figures that an ngspice log prints as "name = number". A log that is
# missing, reports an error, or holds a figure line that is not a number
# is refused, so no table is made from a failed run.
proc figures::read_log {path} {
    if {![file exists $path]} {error "$path: no such log"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    set values [dict create]
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {error "$path: ngspice reports: [string trim $line]"}
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s+=\s+(\S+)(.*)$} $line -> name value rest]} continue
        if {![regexp "^$number\$" $value]} {error "$path: figure $name is not a number: $value"}
        dict set values $name $value
    }
    if {[dict size $values] == 0} {error "$path: no figures"}
    return $values
}

proc figures::get {values name source} {
    if {![dict exists $values $name]} {error "$source: no figure $name"}
    return [dict get $values $name]
}

proc figures::lef_size {path} {
    if {![file exists $path]} {error "$path: no such LEF"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {error "$path: no SIZE"}
    return [list $width $height]
}
