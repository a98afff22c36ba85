source [file join [file dirname [file normalize [info script]]] flatten.tcl]

namespace eval centroid {
    variable limit_nm 5.0
    variable track_letters {D A D_b B}
    variable mirror_net VBN
    variable unit_fingers 2
    variable same_nm 1.0        ;# positions closer than this are one row
    variable magicrc [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}] \
        ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
}

proc centroid::fail {message} {
    return -code error -errorcode {CENTROID FAIL} $message
}

proc centroid::count {number noun} {
    return "$number $noun[expr {$number == 1 ? "" : "s"}]"
}

proc centroid::um {nanometres} {
    return [format %.3f [expr {$nanometres / 1000.0}]]
}

# READING
# Magic gives each MOS finger as a device line whose box is the lower left
# corner of its gate, in lambda of lscale centimicrons. The generator draws
# every gate upright, so the gate's centre lies half a length right of and
# half a width above that corner.
proc centroid::read_ext {path} {
    if {![file isfile $path] || ![file readable $path]} {fail "$path: no such file"}
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set nanometres ""
    set devices {}
    set number 0
    foreach line $lines {
        incr number
        set where "$path:$number"
        if {[regexp {^\s*scale\s} $line]} {
            if {![string is list $line] || [llength $line] != 4 || ![string is double -strict [lindex $line 3]]
                || [lindex $line 3] <= 0} {
                fail "$where: cannot read the scale line"
            }
            set nanometres [expr {[lindex $line 3] * 10.0}]
            continue
        }
        if {![regexp {^\s*device\s} $line]} continue
        if {$nanometres eq ""} {fail "$where: a device line before the scale line"}
        if {![string is list $line] || [llength $line] < 7} {fail "$where: cannot read the device line"}
        set fields [lassign $line keyword class model x y x1 y1]
        foreach value [list $x $y $x1 $y1] {
            if {![string is integer -strict $value]} {fail "$where: cannot read the device line"}
        }
        if {$class ne "msubckt"} continue
        lappend devices [read_mos $fields $where $model $x $y $nanometres]
    }
    if {$nanometres eq ""} {fail "$path: no scale line"}
    return $devices
}

# Parameters, then the substrate, then the gate and each other terminal
# as a net, a length and attributes.
proc centroid::read_mos {fields where model x y nanometres} {
    set parameters {}
    while {[llength $fields] && [regexp {^(\w+)=(.*)$} [lindex $fields 0] -> name value]} {
        dict set parameters $name $value
        set fields [lrange $fields 1 end]
    }
    set terminals [lrange $fields 1 end]
    if {[llength $fields] < 1 || [llength $terminals] < 9 || [llength $terminals] % 3 != 0} {
        fail "$where: cannot read the device line"
    }
    foreach name {l w} {
        if {![dict exists $parameters $name] || ![string is integer -strict [dict get $parameters $name]]
            || [dict get $parameters $name] <= 0} {
            fail "$where: cannot read the device's $name"
        }
    }
    set length [expr {[dict get $parameters l] * $nanometres}]
    set width [expr {[dict get $parameters w] * $nanometres}]
    set nets [lmap {net size attributes} $terminals {set net}]
    return [dict create where $where model $model gate [lindex $nets 0] nets $nets l $length w $width \
        x [expr {$x * $nanometres + $length / 2.0}] y [expr {$y * $nanometres + $width / 2.0}]]
}

# EXTRACTION
proc centroid::extract {layout cell folder} {
    variable magicrc
    if {![file isfile $layout] || ![file readable $layout]} {fail "$layout: no such file"}
    if {![file readable $magicrc]} {fail "$magicrc: no Magic setup of the kit (is PDK_ROOT set?)"}
    if {[catch {flatten::extract $magicrc $layout $cell $folder} result]} {fail $result}
    return $result
}

# UNITS
# Fingers in one row, left to right, become units of unit_fingers
# neighbours on the same net. letters maps a gate net to its letter.
proc centroid::units {fingers letters} {
    variable unit_fingers
    variable same_nm
    set sorted [lsort -command [list apply {{same a b} {
        set dy [expr {[dict get $a y] - [dict get $b y]}]
        if {abs($dy) >= $same} {return [expr {$dy < 0 ? -1 : 1}]}
        return [expr {[dict get $a x] < [dict get $b x] ? -1 : [dict get $a x] > [dict get $b x]}]
    }} $same_nm] $fingers]

    set runs {}
    set run {}
    foreach finger $sorted {
        set last [lindex $run end]
        if {[llength $run] && ([dict get $last gate] ne [dict get $finger gate]
                || abs([dict get $last y] - [dict get $finger y]) >= $same_nm)} {
            lappend runs $run
            set run {}
        }
        lappend run $finger
    }
    if {[llength $run]} {lappend runs $run}

    set units {}
    foreach run $runs {
        set net [dict get [lindex $run 0] gate]
        if {[llength $run] % $unit_fingers} {
            fail "the run of [count [llength $run] finger] on $net from x = [um [dict get [lindex $run 0] x]] um\
                is no whole number of $unit_fingers-finger units"
        }
        for {set first 0} {$first < [llength $run]} {incr first $unit_fingers} {
            set members [lrange $run $first [expr {$first + $unit_fingers - 1}]]
            lassign [mean $members] x y
            lappend units [dict create letter [dict get $letters $net] net $net x $x y $y fingers $members]
        }
    }
    return $units
}

proc centroid::mean {fingers} {
    set x 0.0
    set y 0.0
    foreach finger $fingers {
        set x [expr {$x + [dict get $finger x]}]
        set y [expr {$y + [dict get $finger y]}]
    }
    set count [llength $fingers]
    return [list [expr {$x / $count}] [expr {$y / $count}]]
}

proc centroid::same_size {fingers what} {
    set first [lindex $fingers 0]
    foreach finger $fingers {
        if {[dict get $finger l] != [dict get $first l] || [dict get $finger w] != [dict get $first w]} {
            fail "the $what has fingers of two sizes: [size $first] at [dict get $first where]\
                and [size $finger] at [dict get $finger where]"
        }
    }
}

proc centroid::size {finger} {
    return "W [um [dict get $finger w]] L [um [dict get $finger l]] um"
}

proc centroid::xs {units} {
    return [join [lmap unit $units {um [dict get $unit x]}]]
}

# TRACK PAIR
# Returns the lines to print and the problems found.
proc centroid::track_pair {devices} {
    variable track_letters
    variable limit_nm
    set fingers [lmap device $devices {
        if {![dict exists $track_letters [dict get $device gate]]} continue
        set device
    }]
    lassign $track_letters net_a letter_a net_b letter_b
    if {![llength $fingers]} {fail "no track pair: no device has its gate on $net_a or $net_b"}
    same_size $fingers "track pair"
    set units [units $fingers $track_letters]

    set lines [list "track pair: [join [lmap unit $units {dict get $unit letter}]]"]
    lappend lines "  units at x = [xs $units] um, y = [join [lsort -unique [lmap unit $units {um [dict get $unit y]}]]] um"
    set groups {}
    foreach {net letter} $track_letters {
        set members [lmap unit $units {
            if {[dict get $unit net] ne $net} continue
            set unit
        }]
        dict set groups $letter $members
        if {![llength $members]} {
            return [list $lines [list "the track pair has no unit on $net"]]
        }
    }
    set count_a [llength [dict get $groups $letter_a]]
    set count_b [llength [dict get $groups $letter_b]]
    if {$count_a != $count_b} {
        return [list $lines [list "the track pair has [count $count_a unit] on $net_a and [count $count_b unit] on $net_b"]]
    }

    set centres {}
    foreach {net letter} $track_letters {
        set centre [mean [concat {*}[lmap unit [dict get $groups $letter] {dict get $unit fingers}]]]
        lappend centres {*}$centre
        lappend lines "  centroid of $letter ($net): [um [lindex $centre 0]] [um [lindex $centre 1]] um"
    }
    lassign $centres xa ya xb yb
    set gap [expr {hypot($xa - $xb, $ya - $yb)}]
    lappend lines [format "  %s to %s: %.1f nm, limit %g nm" $letter_a $letter_b $gap $limit_nm]
    set problems {}
    if {$gap > $limit_nm + 1e-6} {
        lappend problems [format "the track pair's %s and %s centroids are %.1f nm apart, more than %g nm" \
            $letter_a $letter_b $gap $limit_nm]
    }
    return [list $lines $problems]
}

# MIRROR ROW
# The units on the bias net and the nearest finger of their size beyond
# each end, its dummy, must be symmetric about the dummies' centre.
proc centroid::mirror_row {devices} {
    variable mirror_net
    variable limit_nm
    variable same_nm
    set fingers [lmap device $devices {
        if {[dict get $device gate] ne $mirror_net} continue
        set device
    }]
    if {![llength $fingers]} {fail "no mirror row: no device has its gate on $mirror_net"}
    same_size $fingers "mirror row"
    set first [lindex $fingers 0]
    set y [dict get $first y]
    foreach finger $fingers {
        if {abs([dict get $finger y] - $y) >= $same_nm} {
            fail "the mirror units stand in more than one row: [dict get $first where] and [dict get $finger where]"
        }
    }
    set units [units $fingers [list $mirror_net T]]

    # dummies
    set row [lmap device $devices {
        if {abs([dict get $device y] - $y) >= $same_nm || [dict get $device l] != [dict get $first l]
            || [dict get $device w] != [dict get $first w]} continue
        set device
    }]
    set row [lsort -command [list apply {{a b} {
        expr {[dict get $a x] < [dict get $b x] ? -1 : [dict get $a x] > [dict get $b x]}
    }}] $row]
    set low [tcl::mathfunc::min {*}[lmap finger $fingers {dict get $finger x}]]
    set high [tcl::mathfunc::max {*}[lmap finger $fingers {dict get $finger x}]]
    set left {}
    set right {}
    foreach device $row {
        set x [dict get $device x]
        if {$x < $low} {
            set left $device
        } elseif {$x > $high} {
            if {$right eq ""} {set right $device}
        } elseif {[dict get $device gate] ne $mirror_net} {
            fail "a finger on [dict get $device gate] stands among the mirror units at x = [um $x] um"
        }
    }
    set pattern [concat [expr {$left eq "" ? "" : "D"}] [lmap unit $units {dict get $unit letter}] \
        [expr {$right eq "" ? "" : "D"}]]
    set lines [list "mirror row: [join $pattern]"]
    lappend lines "  units at x = [xs $units] um, y = [um $y] um"
    foreach {side dummy} [list left $left right $right] {
        if {$dummy eq ""} {return [list $lines [list "the mirror row has no dummy $side of its units"]]}
    }

    # symmetry
    set centre [expr {([dict get $left x] + [dict get $right x]) / 2.0}]
    set mean_x [lindex [mean $fingers] 0]
    lappend lines "  dummies at x = [um [dict get $left x]] [um [dict get $right x]] um,\
        centre [um $centre] um, centroid of the units [um $mean_x] um"
    set worst 0.0
    set worst_x ""
    foreach finger $fingers {
        set image [expr {2.0 * $centre - [dict get $finger x]}]
        set nearest [tcl::mathfunc::min {*}[lmap other $fingers {expr {abs([dict get $other x] - $image)}}]]
        if {$nearest > $worst} {
            set worst $nearest
            set worst_x [dict get $finger x]
        }
    }
    lappend lines [format "  worst mirror image: %.1f nm, limit %g nm" $worst $limit_nm]
    set problems {}
    if {$worst > $limit_nm + 1e-6} {
        lappend problems [format "the mirror row is not symmetric about its dummies' centre at %s um:\
            the image of the finger at x = %s um is %.1f nm from the nearest unit finger" [um $centre] [um $worst_x] $worst]
    }
    return [list $lines $problems]
}

# MAIN
proc centroid::check {ext} {
    set devices [read_ext $ext]
    set lines {}
    set problems {}
    foreach part {track_pair mirror_row} {
        lassign [$part $devices] more found
        lappend lines {*}$more
        lappend problems {*}$found
    }
    return [list $lines $problems]
}

proc centroid::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh study/centroid.tcl LAYOUT CELL  (LAYOUT a .gds or a .mag, or a listing of Magic's device lines)"
        exit 2
    }
    lassign $arguments layout cell
    puts "centroid: $cell from $layout"
    try {
        if {[file extension $layout] in {.gds .mag}} {
            set ext [extract $layout $cell [file join build centroid $cell]]
        } else {
            set ext $layout
        }
        lassign [check $ext] lines problems
    } trap {CENTROID FAIL} message {
        puts "centroid: FAIL: $message"
        exit 1
    }
    puts [join $lines \n]
    foreach problem $problems {
        puts "centroid: FAIL: $problem"
    }
    if {[llength $problems]} {exit 1}
    puts "centroid: $cell passes"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    centroid::main $::argv
}
