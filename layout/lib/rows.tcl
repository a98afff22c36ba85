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

# DIFFUSION STRIPS
# Two-finger units (S G D G S) placed so that neighbours share their end
# source, with a one-finger dummy sharing each end of the strip. The
# pattern names the group of every unit, "D" being the dummy at each end;
# x0 is the outer strip of the left dummy. Returns the strip's centre line,
# its finger pitch, the units as {group left drain right gate gate} and the
# dummies as {outer shared gate}, all x in cell coordinates.
proc draw::strip {prefix unit dummy pattern x0 pad_y} {
    variable grid
    set letters [split $pattern ""]
    set inner [lrange $letters 1 end-1]
    if {[lindex $letters 0] ne "D" || [lindex $letters end] ne "D" || "D" in $inner || ![llength $inner]} {
        error "strip $pattern needs units between one dummy at each end"
    }
    set fingers [fingers $unit 2]
    set pitch [snap [expr {[xof $fingers S1] - [xof $fingers D0]}]]
    set ends [terminals $dummy {D S G}]
    if {abs([xof $ends S] - [xof $ends D] - $pitch) > 1e-6} {
        error "dummy $dummy has another finger pitch than $unit"
    }

    # A label point sits half a grid step right of and above its place.
    set unit_y [expr {$pad_y - [snap [expr {[yof $fingers G0] - $grid / 2.0}]]}]
    set dummy_y [expr {$pad_y - [snap [expr {[yof $ends G] - $grid / 2.0}]]}]

    # Both generated cells are symmetric about their centre, which puts
    # their strips on the grid.
    lassign [bbox $unit] ux0 uy0 ux1 uy1
    lassign [bbox $dummy] dx0 dy0 dx1 dy1
    set unit_left [snap [expr {($ux1 - $ux0) / 2.0 - $pitch}]]
    set dummy_left [snap [expr {($dx1 - $dx0 - $pitch) / 2.0}]]

    # left dummy
    set shared [expr {$x0 + $pitch}]
    place $dummy ${prefix}_dl [expr {$x0 - $dummy_left}] $dummy_y 0 {D S G}
    set dummies [list [list $x0 $shared [expr {$x0 + $pitch / 2.0}]]]

    # units, each starting on the last one's right source
    set units {}
    set index 0
    foreach group $inner {
        set left [expr {$shared + 2 * $index * $pitch}]
        place $unit ${prefix}_$index [expr {$left - $unit_left}] $unit_y 0 {}
        lappend units [list $group $left [expr {$left + $pitch}] [expr {$left + 2 * $pitch}] \
            [expr {$left + $pitch / 2.0}] [expr {$left + 1.5 * $pitch}]]
        incr index
    }

    # right dummy
    set shared [expr {$shared + 2 * $index * $pitch}]
    place $dummy ${prefix}_dr [expr {$shared - $dummy_left}] $dummy_y 0 {D S G}
    lappend dummies [list [expr {$shared + $pitch}] $shared [expr {$shared + $pitch / 2.0}]]

    set y [expr {$unit_y + [snap [expr {[yof $fingers D0] - $grid / 2.0}]]}]
    return [dict create y $y pitch $pitch units $units dummies $dummies left $x0 right [expr {$shared + $pitch}]]
}

# Every source strip of a strip, once, from left to right.
proc draw::strip_sources {strip} {
    set sources {}
    foreach unit [dict get $strip units] {
        lassign $unit group left drain right
        if {$left ni $sources} {lappend sources $left}
        lappend sources $right
    }
    return $sources
}
