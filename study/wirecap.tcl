source [file join [file dirname [file normalize [info script]]] flatten.tcl]

namespace eval wirecap {
    variable cells {cml_dlatch_r cml_dlatch_p cml_dlatch_r_sleep cml_dlatch_p_sleep}
    variable nets {Q Q_b tail}
    variable layout build/gds/%s.gds
    variable tolerance 0.30

    # Nominal capacitances of the kit's Magic technology file (IHP SG13G2:
    # Open Source rules and DRC, extract section, parasitic capacitance
    # values), rounded: area in aF/um^2, then perimeter in aF/um.
    variable layers {metal1 {35.0 39.6} metal2 {18.2 34.8}}

    # Magic gives a node's area and perimeter for each resist class in the
    # order of the kit's resist lines. The classes are read by place, so
    # any other list of classes is refused.
    variable classes {3000000 67000 110 88 88 88 88 18 11 7000 260000 1360000}
    variable class_of {metal1 2 metal2 3}

    variable magicrc [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}] \
        ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
}

proc wirecap::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {error "$path: no such file"}
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# EXTRACTION
# Coupling is left out, so that each node's own capacitance is its area
# and perimeter capacitance to the substrate.
proc wirecap::extract {layout cell folder} {
    variable magicrc
    if {![file isfile $layout] || ![file readable $layout]} {error "no layout $layout"}
    if {![file readable $magicrc]} {error "$magicrc: no Magic setup of the kit (is PDK_ROOT set?)"}
    return [flatten::extract $magicrc $layout $cell $folder {"extract do local" "extract no coupling"}]
}

# LAYOUT
# Metal1 and Metal2 area in um^2 and perimeter in um of each named net,
# and the node's capacitance to the substrate in aF, as a dictionary of
# net to {metal1 {area perimeter} metal2 {...} substrate C}. The scale
# line gives the capacitance scale and lambda in centimicrons.
proc wirecap::read_ext {path nets} {
    variable classes
    variable class_of
    set text [read_text $path]
    set lambda ""
    set cscale ""
    set found_classes ""
    set nodes [dict create]
    set aliases [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path:$number"
        if {![regexp {^(\w+)\s} $line -> keyword]} continue
        if {$keyword in {scale resistclasses node equiv} && [catch {llength $line}]} {
            error "$where: cannot read the $keyword line"
        }
        switch $keyword {
            scale {
                lassign [lrange $line 2 3] cscale lambda
                if {[llength $line] != 4 || ![string is double -strict $cscale] || $cscale <= 0
                    || ![string is double -strict $lambda] || $lambda <= 0} {
                    error "$where: cannot read the scale line"
                }
                set lambda [expr {$lambda / 100.0}]
            }
            resistclasses {
                set found_classes [lrange $line 1 end]
                if {$found_classes ne $classes} {
                    error "$where: the resist classes are \"$found_classes\", not the kit's \"$classes\",\
                        so Metal1 and Metal2 cannot be told apart"
                }
            }
            node {
                if {$found_classes eq ""} {error "$where: a node line before the resist classes"}
                set values [lrange $line 7 end]
                set capacitance [lindex $line 3]
                if {[llength $values] != 2 * [llength $found_classes] || ![string is double -strict $capacitance]} {
                    error "$where: cannot read the node line"
                }
                foreach value $values {
                    if {![string is entier -strict $value] || $value < 0} {error "$where: cannot read the node line"}
                }
                set name [lindex $line 1]
                if {[dict exists $nodes $name]} {error "$where: a second node $name"}
                dict set nodes $name [list $capacitance $values]
            }
            equiv {
                if {[llength $line] != 3} {error "$where: cannot read the equiv line"}
                dict set aliases [lindex $line 2] [lindex $line 1]
                dict set aliases [lindex $line 1] [lindex $line 2]
            }
        }
    }
    if {$lambda eq ""} {error "$path: no scale line"}
    if {$found_classes eq ""} {error "$path: no resist classes"}

    set geometry [dict create]
    foreach net $nets {
        set node $net
        if {![dict exists $nodes $node] && [dict exists $aliases $net]} {set node [dict get $aliases $net]}
        if {![dict exists $nodes $node]} {error "$path: no net $net"}
        lassign [dict get $nodes $node] capacitance values
        dict set geometry $net substrate [expr {$capacitance * $cscale}]
        dict for {layer class} $class_of {
            lassign [lrange $values [expr {2 * $class}] [expr {2 * $class + 1}]] area perimeter
            dict set geometry $net $layer [list [expr {$area * $lambda * $lambda}] [expr {$perimeter * $lambda}]]
        }
    }
    return $geometry
}

# ESTIMATE
# Attofarads: the whole estimate, then its area terms alone.
proc wirecap::estimate {shapes} {
    variable layers
    set whole 0.0
    set area_term 0.0
    dict for {layer coefficients} $layers {
        if {![dict exists $shapes $layer]} {error "no $layer figures"}
        lassign [dict get $shapes $layer] area perimeter
        lassign $coefficients per_area per_length
        set area_term [expr {$area_term + $area * $per_area}]
        set whole [expr {$whole + $area * $per_area + $perimeter * $per_length}]
    }
    return [list $whole $area_term]
}

# NETLIST
# SPICE values with the usual scale suffixes, in farads
proc wirecap::farads {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 meg 1e6 k 1e3}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?f?$} $text -> value suffix]} {
        return ""
    }
    if {$suffix eq ""} {return [expr {double($value)}]}
    return [expr {$value * [dict get $scales [string tolower $suffix]]}]
}

# The lines of a cell's subcircuit, continuation lines joined
proc wirecap::subcircuit {path cell} {
    set lines {}
    set numbers {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
            lappend numbers $number
        }
    }
    set first [lsearch -regexp $lines "(?i)^\\.subckt\\s+[string map {. \\.} $cell](\\s|$)"]
    if {$first < 0} {error "$path has no subcircuit $cell"}
    set last [lsearch -start $first -regexp $lines {(?i)^\.ends\M}]
    if {$last < 0} {error "$path: $cell has no .ends"}
    return [lmap line [lrange $lines $first $last] number [lrange $numbers $first $last] {list $number $line}]
}

# Attofarads of every capacitor with one end on the net, the other end
# anywhere else
proc wirecap::extracted {path cell nets} {
    set lines [subcircuit $path $cell]
    set sums [dict create]
    set counts [dict create]
    foreach net $nets {
        dict set sums $net 0.0
        dict set counts $net 0
    }
    foreach numbered $lines {
        lassign $numbered number line
        if {![string match -nocase c* $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 4} {error "$path:$number: cannot read the capacitor \"$line\""}
        lassign $words name one two value
        set farads [farads $value]
        if {$farads eq "" || $farads < 0} {error "$path:$number: the capacitor $name has no value in \"$line\""}
        foreach net $nets {
            set here [expr {[string equal -nocase $one $net] + [string equal -nocase $two $net]}]
            if {$here != 1} continue
            dict set sums $net [expr {[dict get $sums $net] + $farads * 1e18}]
            dict incr counts $net
        }
    }
    dict for {net count} $counts {
        if {!$count} {error "$path: $cell has no capacitor on $net"}
    }
    return $sums
}

# JUDGING
proc wirecap::within {ratio} {
    variable tolerance
    return [expr {abs($ratio - 1.0) <= $tolerance + 1e-12}]
}

# The row whose ratio lies furthest from 1, the first of a tie
proc wirecap::worst {rows} {
    set found ""
    foreach row $rows {
        set distance [expr {abs([dict get $row ratio] - 1.0)}]
        if {$found eq "" || $distance > $furthest} {
            set found $row
            set furthest $distance
        }
    }
    if {$found eq ""} {error "no nets to judge"}
    return $found
}

# Rows of cell, net, the Metal1 and Metal2 figures, and in aF the
# extracted value, the estimate and its area terms, with the ratio
proc wirecap::measure_cell {netlist cell nets ext} {
    set geometry [read_ext $ext $nets]
    set sums [extracted $netlist $cell $nets]
    set rows {}
    foreach net $nets {
        set shapes [dict get $geometry $net]
        lassign [estimate $shapes] whole area_term
        if {$whole <= 0} {error "$net of $cell has no Metal1 or Metal2 in its layout"}
        set value [dict get $sums $net]
        lappend rows [dict create cell $cell net $net shapes $shapes extracted $value \
            estimate $whole area_term $area_term ratio [expr {$value / $whole}]]
    }
    return $rows
}

proc wirecap::measure {netlist cells nets folder} {
    variable layout
    set rows {}
    foreach cell $cells {
        set ext [extract [format $layout $cell] $cell [file join $folder $cell]]
        lappend rows {*}[measure_cell $netlist $cell $nets $ext]
    }
    return $rows
}

# PRINTING
proc wirecap::figure {name value} {
    return "$name = [format %.6g $value]"
}

proc wirecap::femtofarads {attofarads} {
    return [format %.3f [expr {$attofarads / 1e3}]]
}

proc wirecap::lines {rows} {
    variable tolerance
    set percent [expr {$tolerance * 100}]
    set lines {}
    foreach row $rows {
        dict with row {
            set prefix [string tolower ${cell}_$net]
            set uncoupled [dict get $shapes substrate]
            lappend lines [format "%s %s: extracted %s fF, estimate %s fF (area terms %s fF), ratio %.3f, %s %g%%;\
                Magic without coupling %s fF" $cell $net [femtofarads $extracted] [femtofarads $estimate] \
                [femtofarads $area_term] $ratio [expr {[within $ratio] ? "inside" : "outside"}] $percent \
                [femtofarads $uncoupled]]
            foreach layer {metal1 metal2} {
                lassign [dict get $shapes $layer] area perimeter
                lappend lines [figure ${prefix}_${layer}_area_um2 $area] [figure ${prefix}_${layer}_perimeter_um $perimeter]
            }
            lappend lines [figure ${prefix}_extracted_ff [expr {$extracted / 1e3}]] \
                [figure ${prefix}_estimate_ff [expr {$estimate / 1e3}]] \
                [figure ${prefix}_area_ff [expr {$area_term / 1e3}]] \
                [figure ${prefix}_ratio $ratio] \
                [figure ${prefix}_uncoupled_ff [expr {$uncoupled / 1e3}]]
        }
    }
    set worst [worst $rows]
    set missed [llength [lmap row $rows {if {[within [dict get $row ratio]]} continue; set row}]]
    lappend lines [format "worst: %s of %s, %.3f times its estimate; %d of %d nets outside %g%%" \
        [dict get $worst net] [dict get $worst cell] [dict get $worst ratio] $missed [llength $rows] $percent] \
        [figure worst_ratio [dict get $worst ratio]] [figure nets_outside $missed]
    return $lines
}

# MAIN
# The figures are printed whether or not every net lies within the
# tolerance, since the row wirecap_ratio judges them. A net that can't be
# measured ends the run with status 1.
proc wirecap::main {arguments} {
    global env
    variable cells
    variable nets
    if {[llength $arguments]} {set cells $arguments}
    foreach name {SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {error "$name is not set: run this bench through signoff"}
    }
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set folder [file join [file normalize $env(SIGNOFF_DIR)] wirecap]
    puts [join [lines [measure $netlist $cells $nets $folder]] \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {wirecap::main $::argv} message]} {
        puts "wirecap: FAIL: $message"
        exit 1
    }
}
