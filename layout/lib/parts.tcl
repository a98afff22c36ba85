namespace eval parts {
    # TAIL MIRROR UNIT
    variable tail_w 4.0
    variable tail_l 0.5
    variable tail_pitch 1.44

    # PAIR UNIT
    variable pair_w 2.0
    variable pair_l 0.13
    variable pair_pitch 1.2

    # FLOORPLAN
    variable row_x0 0.9
    variable ring_x0 0.27
    variable tail_strap_y 3.0
    variable pair_drain_y {7.70 8.22}
    variable pair_bottom 8.6
    variable pair_strap_y 9.6
    variable gate_bus_step 0.565
    variable ring_top 12.05
}

proc parts::unit {w l} {
    return [draw::device sg13_lv_nmos w $w l $l nf 1 guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0]
}

# TAIL ROW
# Units on the VBN track, sources to VSS, drains to a Metal2 strap.
proc parts::tail_row {pattern x0} {
    variable tail_w
    variable tail_l
    variable tail_pitch
    variable tail_strap_y
    set unit [unit $tail_w $tail_l]
    set vbn_y [template::track_y VBN]
    set units [draw::unit_row tail $unit $pattern $x0 $tail_pitch [expr {$vbn_y - 0.065}]]
    set first {}
    set last {}
    foreach entry $units {
        lassign $entry group points
        draw::strip_to $points S 0
        if {$group eq "D"} {
            draw::strip_to $points D 0
            draw::tie_dummy $points $tail_w
            continue
        }
        draw::gate_via_up $points
        draw::via12 [draw::xof $points D] $tail_strap_y
        if {$first eq ""} {set first [draw::xof $points D]}
        set last [draw::xof $points S]
    }
    set right [expr {$x0 + ([llength $units] - 1) * $tail_pitch + [lindex [draw::bbox $unit] 2] - [lindex [draw::bbox $unit] 0]}]
    return [dict create units $units first $first last $last right $right]
}

# PAIR ROW
# Group A drains to the first drain bus, group B to the second; gates go to
# two Metal2 buses above the row, the B pads reaching the upper one on
# Metal1. Sources and dummies join the pair strap.
proc parts::pair_row {pattern x0} {
    variable pair_w
    variable pair_l
    variable pair_pitch
    variable pair_drain_y
    variable pair_bottom
    variable pair_strap_y
    variable gate_bus_step
    set unit [unit $pair_w $pair_l]
    set terminals [draw::terminals $unit]
    set bottom_to_pad [expr {[draw::yof $terminals G] - [draw::yof $terminals D] + $pair_w / 2.0}]
    set pad_y [expr {$pair_bottom + $bottom_to_pad}]
    set units [draw::unit_row pair $unit $pattern $x0 $pair_pitch $pad_y]
    set bus_a [expr {$pad_y + 0.065}]
    set bus_b [expr {$bus_a + $gate_bus_step}]
    set extent {}
    foreach entry $units {
        lassign $entry group points
        set x [draw::xof $points G]
        draw::via12 [draw::xof $points S] $pair_strap_y
        dict lappend extent strap $x
        switch $group {
            D {
                draw::tie_dummy $points $pair_w
            }
            A {
                draw::strip_to $points D [lindex $pair_drain_y 0]
                draw::via12 [draw::xof $points D] [lindex $pair_drain_y 0]
                draw::gate_via_up $points
                dict lappend extent drain_a [draw::xof $points D]
                dict lappend extent gate_a $x
            }
            B {
                draw::strip_to $points D [lindex $pair_drain_y 1]
                draw::via12 [draw::xof $points D] [lindex $pair_drain_y 1]
                draw::vwire metal1 $x [draw::yof $points G] [expr {$bus_b + 0.145}] 0.26
                draw::via12 $x $bus_b
                dict lappend extent drain_b [draw::xof $points D]
                dict lappend extent gate_b $x
            }
        }
    }
    return [dict create units $units extent $extent bus_a $bus_a bus_b $bus_b]
}

# STAGE
# Tail row, pair row, the tail node joining them at the right end, and
# the p+ guard ring around both. Returns what the cell needs to finish
# its buses.
proc parts::stage {tail_pattern pair_pattern} {
    variable row_x0
    variable ring_x0
    variable tail_strap_y
    variable pair_strap_y
    variable ring_top

    set tail [tail_row $tail_pattern $row_x0]
    set pair [pair_row $pair_pattern $row_x0]
    set extent [dict get $pair extent]

    # tail node
    set link_x [expr {[dict get $tail right] + 0.38}]
    draw::hwire metal2 $tail_strap_y [expr {[dict get $tail first] - 0.145}] [expr {$link_x + 0.145}] 0.3
    draw::via12 $link_x $tail_strap_y
    draw::vwire metal1 $link_x $tail_strap_y $pair_strap_y 0.26
    draw::via12 $link_x $pair_strap_y
    draw::hwire metal2 $pair_strap_y [expr {[tcl::mathfunc::min {*}[dict get $extent strap]] - 0.6}] \
        [expr {$link_x + 0.145}] 0.3
    draw::netlabel tail metal2 [expr {$link_x - 0.5}] $tail_strap_y

    # guard ring
    set ring_x1 [expr {$link_x + 0.45}]
    draw::ring $ring_x0 0 $ring_x1 $ring_top
    return [dict create tail $tail pair $pair ring_x1 $ring_x1 link_x $link_x]
}

# GATE BUSES AND INPUT PINS
# Bus A runs further right than bus B, so pin B stands on its bus end
# while bus A passes under it.
proc parts::pair_gate_pins {stage name_a name_b column_a column_b} {
    set pair [dict get $stage pair]
    set extent [dict get $pair extent]
    set bus_a [dict get $pair bus_a]
    set bus_b [dict get $pair bus_b]
    set xa [expr {$column_a * $template::xgrid}]
    set xb [expr {$column_b * $template::xgrid}]
    draw::hwire metal2 $bus_a [expr {[tcl::mathfunc::min {*}[dict get $extent gate_a]] - 0.145}] $xa 0.3
    draw::hwire metal2 $bus_b [expr {[tcl::mathfunc::min {*}[dict get $extent gate_b]] - 0.145}] $xb 0.3
    set low_a [expr {$bus_a - 0.15}]
    set low_b [expr {$bus_b - 0.15}]
    cell::signal_pin $name_a $column_a $low_a [expr {$low_a + $template::pin_min_length}]
    cell::signal_pin $name_b $column_b $low_b [expr {$low_b + $template::pin_min_length}]
}

# LOADS
# Two rppd loads stand right of the ring with their upper heads under the
# VDD rail. The first drain bus (group A, output name_b) ends on the near
# load, the second (group B, output name_a) on the far one.
proc parts::rppd_length {ohm width} {
    # R = 260 Ohm/sq x l / w + 2 x 35 Ohm um / w
    set length [expr {($ohm - 2 * 35.0 / $width) * $width / 260.0}]
    return [draw::snap $length]
}

proc parts::loads {stage name_a name_b ohm width column_a column_b} {
    variable pair_drain_y
    set pair [dict get $stage pair]
    set extent [dict get $pair extent]
    set length [rppd_length $ohm $width]
    set load [draw::device rppd w $width l $length bar 0 guard 0 vias 0]
    lassign [draw::bbox $load] bx0 by0 bx1 by1
    set body [expr {$by1 - $by0}]
    set top [expr {$template::height - $template::rail_width / 2.0 + 0.32}]
    set y [expr {$top - $body}]
    set near_x [expr {[dict get $stage ring_x1] + 1.15}]
    set far_x [expr {$near_x + 1.7}]
    set near [draw::place $load loadb [expr {$near_x - ($bx1 - $bx0) / 2.0}] $y]
    set far [draw::place $load loada [expr {$far_x - ($bx1 - $bx0) / 2.0}] $y]
    lassign $pair_drain_y drain_a drain_b

    # upper heads join the VDD rail
    foreach points [list $near $far] {
        draw::vwire metal1 [draw::xof $points R1] [draw::yof $points R1] [expr {$template::height - 0.3}] 0.3
    }

    # lower heads to the drain buses
    draw::vwire metal1 $near_x [draw::yof $near R2] [expr {$drain_a - 0.145}] 0.3
    draw::via12 $near_x $drain_a
    draw::via12 $far_x $drain_b
    draw::vwire metal1 $far_x [draw::yof $far R2] $drain_b 0.3
    draw::hwire metal2 $drain_a [expr {[cell::column_x $column_b] - 0.15}] [expr {$near_x + 0.145}] 0.3
    draw::hwire metal2 $drain_b [expr {[tcl::mathfunc::min {*}[dict get $extent drain_b]] - 0.145}] \
        [expr {$far_x + 0.145}] 0.3

    # output pins
    set low_a [expr {$drain_b - 0.15}]
    set low_b [expr {$drain_a - 0.15}]
    cell::signal_pin $name_a $column_a $low_a [expr {$low_a + $template::pin_min_length}] output
    cell::signal_pin $name_b $column_b $low_b [expr {$low_b + $template::pin_min_length}] output
}
