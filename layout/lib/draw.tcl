namespace eval draw {
    variable devices {}
    variable grid 0.005
    variable via_size 0.29
    variable well_surround 0.24    ;# NW.e, n-well around its own tap
}

# GRID
proc draw::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc draw::ongrid {value step} {
    return [expr {abs($value / $step - round($value / $step)) < 1e-6}]
}

# PAINT
proc draw::rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]] [snap [expr {min($y0, $y1)}]] \
        [snap [expr {max($x0, $x1)}]] [snap [expr {max($y0, $y1)}]]
    paint $layer
}

proc draw::hwire {layer y x0 x1 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc draw::vwire {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# One cut with the kit's enclosures on both metals.
proc draw::via {kind x y} {
    variable via_size
    set half [expr {$via_size / 2.0}]
    rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc draw::via12 {x y} {via via1 $x $y}
proc draw::via23 {x y} {via via2 $x $y}

# LABELS AND PINS
proc draw::pin {name layer x0 y0 x1 y1 {class input} {use signal}} {
    rect $layer $x0 $y0 $x1 $y1
    box values [snap $x0] [snap $y0] [snap $x1] [snap $y1]
    label $name c $layer
    port make
    port class $class
    port use $use
}

# Labels inner nets that benches probe.
proc draw::netlabel {name layer x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
}

# DEVICES
# Each distinct parameter set becomes one generated cell, reused by every
# instance. Generated cells keep the kit generator's own layers.
proc draw::device {kind args} {
    variable devices
    set key [list $kind {*}$args]
    if {[dict exists $devices $key]} {return [dict get $devices $key]}
    set name [magic::gencell_makecell sg13g2::$kind {*}$args]
    dict set devices $key $name
    return $name
}

proc draw::bbox {cellname} {
    variable bbox_cache
    if {[info exists bbox_cache($cellname)]} {return $bbox_cache($cellname)}
    set here [cellname list window]
    load $cellname
    select top cell
    set values [box values]
    load $here
    set bbox_cache($cellname) $values
    return $values
}

# Label points of a generated cell, relative to the lower-left of its box.
proc draw::terminals {cellname {names {D S G R1 R2}}} {
    variable terminal_cache
    set key [list $cellname $names]
    if {[info exists terminal_cache($key)]} {return $terminal_cache($key)}
    set here [cellname list window]
    load $cellname
    select top cell
    lassign [box values] bx by
    set points {}
    foreach name $names {
        box values -1000 -1000 -1000 -1000
        findlabel $name
        lassign [box values] x0 y0 x1 y1
        if {$x0 != -1000} {
            dict set points $name [list [expr {($x0 + $x1) / 2.0 - $bx}] [expr {($y0 + $y1) / 2.0 - $by}]]
        }
    }
    load $here
    set terminal_cache($key) $points
    return $points
}

# Places an instance with the lower-left of its box at x y and returns
# its terminals in cell coordinates.
# Orientation 90 turns the cell a quarter clockwise.
proc draw::place {cellname instname x y {orient 0} {names {D S G R1 R2}}} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cellname $orient
    identify $instname
    lassign [bbox $cellname] bx0 by0 bx1 by1
    set points {}
    dict for {name point} [terminals $cellname $names] {
        lassign $point px py
        if {$orient == 90} {
            set turned [list $py [expr {($bx1 - $bx0) - $px}]]
        } else {
            set turned [list $px $py]
        }
        dict set points $name [list [expr {$x + [lindex $turned 0]}] [expr {$y + [lindex $turned 1]}]]
    }
    return $points
}

proc draw::xof {points name} {return [lindex [dict get $points $name] 0]}
proc draw::yof {points name} {return [lindex [dict get $points $name] 1]}

# TAPS
# A tap strip with contacts and Metal1, as in the kit's guard rings.
proc draw::tap {contact diffusion x0 y0 x1 y1} {
    rect $contact $x0 $y0 $x1 $y1
    rect $diffusion [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    if {$x1 - $x0 > $y1 - $y0} {
        rect metal1 [expr {$x0 - 0.05}] $y0 [expr {$x1 + 0.05}] $y1
    } else {
        rect metal1 $x0 [expr {$y0 - 0.05}] $x1 [expr {$y1 + 0.05}]
    }
}

proc draw::ptap {x0 y0 x1 y1} {tap psc psd $x0 $y0 $x1 $y1}
proc draw::ntap {x0 y0 x1 y1} {tap nsc nsd $x0 $y0 $x1 $y1}

# A p+ guard ring on the given rectangle (centre line), with Metal1 on
# every side except over the gaps, which are x ranges of the top side
# where Metal1 of other nets crosses. With gaps "open" the top side is
# left out.
proc draw::ring {x0 y0 x1 y1 {width 0.16} {gaps {}}} {
    set half [expr {$width / 2.0}]
    ptap [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y0 + $half}]
    ptap [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x0 + $half}] [expr {$y1 + $half}]
    ptap [expr {$x1 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]
    if {$gaps eq "open"} {return}
    set start [expr {$x0 - $half}]
    foreach gap [lsort -real -index 0 $gaps] {
        lassign $gap g0 g1
        if {$g0 - $start > 0.4} {
            ptap $start [expr {$y1 - $half}] [expr {$g0 - 0.18}] [expr {$y1 + $half}]
        }
        rect psd [expr {$g0 - 0.25}] [expr {$y1 - $half - 0.07}] [expr {$g1 + 0.25}] [expr {$y1 + $half + 0.07}]
        set start [expr {$g1 + 0.18}]
    }
    ptap $start [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]
}

# N-WELL
# An n+ tap ring on the given rectangle (centre line), closed on every
# side, in one n-well that covers the ring and all it encloses.
proc draw::nring {x0 y0 x1 y1 {width 0.16}} {
    variable well_surround
    set half [expr {$width / 2.0}]
    ntap [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y0 + $half}]
    ntap [expr {$x0 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]
    ntap [expr {$x0 - $half}] [expr {$y0 - $half}] [expr {$x0 + $half}] [expr {$y1 + $half}]
    ntap [expr {$x1 - $half}] [expr {$y0 - $half}] [expr {$x1 + $half}] [expr {$y1 + $half}]
    set margin [expr {$half + 0.07 + $well_surround}]
    rect nwell [expr {$x0 - $margin}] [expr {$y0 - $margin}] [expr {$x1 + $margin}] [expr {$y1 + $margin}]
}

# One n-well over the given rectangle with a tap strip along its top edge.
# The strip's Metal1 runs up to y_rail, so the well is tied where the VDD
# rail passes above it.
proc draw::nwell_top_tap {x0 y0 x1 y1 y_rail} {
    variable well_surround
    rect nwell $x0 $y0 $x1 $y1
    set inset [expr {$well_surround + 0.07}]
    set top [expr {$y1 - $inset}]
    set bottom [expr {$top - 0.16}]
    ntap [expr {$x0 + $inset}] $bottom [expr {$x1 - $inset}] $top
    rect metal1 [expr {$x0 + $inset - 0.05}] $bottom [expr {$x1 - $inset + 0.05}] $y_rail
    return [expr {($bottom + $top) / 2.0}]
}

# FINGERS
# Label points of a multi-finger device (D0, S1, D2, ... and G0, G1, ...),
# relative to the lower-left of its box. The generator labels every strip
# but the last, which is added one strip pitch further on.
proc draw::fingers {cellname count} {
    set here [cellname list window]
    load $cellname
    select top cell
    lassign [box values] bx by
    set points {}
    for {set index 0} {$index <= $count} {incr index} {
        set strip [expr {$index % 2 ? "S$index" : "D$index"}]
        foreach name [list $strip G$index] {
            box values -1000 -1000 -1000 -1000
            findlabel $name
            lassign [box values] x0 y0 x1 y1
            if {$x0 != -1000} {
                dict set points $name [list [expr {($x0 + $x1) / 2.0 - $bx}] [expr {($y0 + $y1) / 2.0 - $by}]]
            }
        }
    }
    load $here
    lassign [dict get $points D0] first y
    set pitch [expr {[lindex [dict get $points S1] 0] - $first}]
    set last [expr {$count % 2 ? "S$count" : "D$count"}]
    dict set points $last [list [expr {$first + $count * $pitch}] $y]
    return $points
}

# Places a multi-finger device like draw::place (orientation 0) and
# returns its finger points in cell coordinates.
proc draw::place_fingers {cellname instname x y count} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cellname
    identify $instname
    set points {}
    dict for {name point} [fingers $cellname $count] {
        lassign $point px py
        dict set points $name [list [expr {$x + $px}] [expr {$y + $py}]]
    }
    return $points
}
