# UNIT ROWS
# A row places one unit cell at a fixed pitch, all in the same orientation,
# with its gate pads at the top on a common line. Each entry of the pattern
# names the net group of that unit; "D" is a dummy.
proc draw::unit_row {prefix cellname pattern x0 pitch pad_y} {
    set offset [dict get [terminals $cellname] G]
    set y [expr {$pad_y - [lindex $offset 1]}]
    set units {}
    set index 0
    foreach group [split $pattern ""] {
        set x [expr {$x0 + $index * $pitch}]
        set points [place $cellname ${prefix}$index $x $y]
        lappend units [list $group $points]
        incr index
    }
    return $units
}

# Half the height of the source and drain strips of a one-finger unit.
proc draw::strip_half {width} {
    return [expr {$width / 2.0 - 0.07}]
}

# Metal1 over the gate pad and both strips, so a dummy unit has gate,
# source and drain on one net.
proc draw::tie_dummy {points width} {
    set half [strip_half $width]
    set gy [yof $points G]
    if {$gy > [yof $points D]} {
        set edge [expr {[yof $points D] + $half}]
        rect metal1 [expr {[xof $points D] - 0.13}] [expr {$edge - 0.3}] \
            [expr {[xof $points S] + 0.13}] [expr {$gy + 0.08}]
    } else {
        set edge [expr {[yof $points D] - $half}]
        rect metal1 [expr {[xof $points D] - 0.13}] [expr {$gy - 0.08}] \
            [expr {[xof $points S] + 0.13}] [expr {$edge + 0.3}]
    }
}

# Via from a top gate pad to the Metal2 line at pad_y + 0.065; the cut is
# kept above the strips by the pad's own clearance, and its Metal1 grows
# upward to the minimum area.
proc draw::gate_via_up {points} {
    set x [xof $points G]
    set y [yof $points G]
    via12 $x [expr {$y + 0.065}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.08}] [expr {$x + 0.145}] [expr {$y + 0.26}]
    return [expr {[yof $points G] + 0.065}]
}

# Via from a bottom gate pad to the Metal2 line at pad_y - 0.065.
proc draw::gate_via_down {points} {
    set x [xof $points G]
    set y [yof $points G]
    via12 $x [expr {$y - 0.065}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.26}] [expr {$x + 0.145}] [expr {$y + 0.08}]
    return [expr {$y - 0.065}]
}

# Metal1 from a strip end to y, 0.26 wide like the strip.
proc draw::strip_to {points terminal y} {
    set x [xof $points $terminal]
    vwire metal1 $x [yof $points $terminal] $y 0.26
}
