namespace eval parts {
    # TAIL MIRROR UNIT
    variable tail_w 4.0
    variable tail_l 0.5
    variable tail_pitch 1.44

    # PAIR UNIT
    variable pair_w 2.0
    variable pair_l 0.13
    variable pair_pitch 1.08
    variable segment_gap 0.3

    # FLOORPLAN
    variable row_x0 0.9
    variable ring_x0 0.27
    variable tail_strap_y 3.0
    variable drain_bus_y {7.70 8.22}
    variable strap_y {8.95 9.60 10.25}
    variable pair_bottom 8.6
    variable gate_bus_step 0.565
    variable ring_top 12.05

    # PMOS LOADS
    # Centre-line distances that clear a via's Metal1 pad: from a vertical
    # line to the next, and from a line to the n+ ring.
    variable line_clearance 0.47
    variable ring_clearance 0.405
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
    }
    lassign [draw::bbox $unit] bx0 by0 bx1 by1
    set right [expr {$x0 + ([llength $units] - 1) * $tail_pitch + $bx1 - $bx0}]
    return [dict create units $units first $first right $right]
}

# PAIR ROW
# Segments of one pair unit side by side. Each segment is a dict with its
# pattern (A and B units, D dummies) and the nets of its terminals:
# gate_a, gate_b, drain_a, drain_b and source. A drain or source net that
# names a drain bus (buses, lowest first) reaches it by a strip running
# down under the row; a net that names a strap (straps, lowest first) gets
# a via on the strip inside the row. Gates of group A sit on a Metal2 bus
# at the pad line, those of group B on a bus one step above, reached on
# Metal1. Dummies join the source net.
proc parts::pair_row {segments buses straps x0} {
    variable pair_w
    variable pair_l
    variable pair_pitch
    variable segment_gap
    variable drain_bus_y
    variable strap_y
    variable pair_bottom
    variable gate_bus_step
    set unit [unit $pair_w $pair_l]
    set terminals [draw::terminals $unit]
    set pad_y [expr {$pair_bottom + [draw::yof $terminals G] - [draw::yof $terminals D] + $pair_w / 2.0}]
    set bus_a [expr {$pad_y + 0.065}]
    set bus_b [expr {$bus_a + $gate_bus_step}]
    lassign [draw::bbox $unit] bx0 by0 bx1 by1
    set unit_width [expr {$bx1 - $bx0}]

    set levels [dict create]
    foreach net $buses y $drain_bus_y {if {$net ne ""} {dict set levels $net [list bus $y]}}
    foreach net $straps y $strap_y {if {$net ne ""} {dict set levels $net [list strap $y]}}

    set vias [dict create]
    set placed {}
    set x $x0
    set index 0
    foreach segment $segments {
        set units [draw::unit_row pair$index $unit [dict get $segment pattern] $x $pair_pitch $pad_y]
        set gates [dict create A {} B {} D {}]
        foreach entry $units {
            lassign $entry group points
            dict lappend gates $group [draw::xof $points G]
            if {$group eq "D"} {
                draw::tie_dummy $points $pair_w
                set source [dict get $segment source]
                lassign [dict get $levels $source] kind y
                draw::via12 [draw::xof $points S] $y
                dict lappend vias $source [draw::xof $points S]
                continue
            }
            set group_name [string tolower $group]
            foreach terminal {D S} net [list [dict get $segment drain_$group_name] [dict get $segment source]] {
                if {![dict exists $levels $net]} {error "net $net has no bus or strap"}
                lassign [dict get $levels $net] kind y
                set tx [draw::xof $points $terminal]
                if {$kind eq "bus"} {draw::strip_to $points $terminal $y}
                draw::via12 $tx $y
                dict lappend vias $net $tx
            }
            if {$group eq "A"} {
                draw::gate_via_up $points
            } else {
                draw::vwire metal1 [draw::xof $points G] [draw::yof $points G] [expr {$bus_b + 0.145}] 0.26
                draw::via12 [draw::xof $points G] $bus_b
            }
        }
        set right [expr {$x + ([llength $units] - 1) * $pair_pitch + $unit_width}]
        lappend placed [dict merge $segment [dict create units $units gates $gates left $x right $right]]
        set x [expr {$right + $segment_gap + $pair_pitch - $unit_width}]
        incr index
    }
    return [dict create segments $placed vias $vias levels $levels bus_a $bus_a bus_b $bus_b \
        right [expr {$x - $segment_gap - $pair_pitch + $unit_width}]]
}

# Extent of the vias of a net, widened by a via's half width.
proc parts::via_span {row net} {
    set xs [dict get $row vias $net]
    return [list [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {[tcl::mathfunc::max {*}$xs] + 0.145}]]
}

# Gate buses of one segment, each from its first gate to the given x.
proc parts::gate_buses {row index end_a end_b} {
    set segment [lindex [dict get $row segments] $index]
    set gates [dict get $segment gates]
    draw::hwire metal2 [dict get $row bus_a] [expr {[tcl::mathfunc::min {*}[dict get $gates A]] - 0.145}] $end_a 0.3
    draw::hwire metal2 [dict get $row bus_b] [expr {[tcl::mathfunc::min {*}[dict get $gates B]] - 0.145}] $end_b 0.3
    return $segment
}

# Input pins on a segment's gate buses. Bus A runs on to its pin, which
# stands over the segment's right dummy; bus B ends on its own pin, which
# stands over its last B gate.
proc parts::gate_pins {row index name_a name_b} {
    set segment [lindex [dict get $row segments] $index]
    set gates [dict get $segment gates]
    set column_a [expr {int(floor([lindex [dict get $gates D] end] / $template::xgrid + 0.5))}]
    set column_b [expr {int(floor([tcl::mathfunc::max {*}[dict get $gates B]] / $template::xgrid))}]
    set xa [cell::column_x $column_a]
    set xb [cell::column_x $column_b]
    gate_buses $row $index $xa [expr {max($xb, [tcl::mathfunc::max {*}[dict get $gates B]] + 0.145)}]
    set low_a [expr {[dict get $row bus_a] - 0.15}]
    set low_b [expr {[dict get $row bus_b] - 0.15}]
    cell::signal_pin $name_a $column_a $low_a [expr {$low_a + $template::pin_min_length}]
    cell::signal_pin $name_b $column_b $low_b [expr {$low_b + $template::pin_min_length}]
}

# TAIL NODE AND RING
# The tail strap of the tail row and the tail strap of the pair row meet
# on Metal1 right of both rows; the p+ ring encloses everything left of
# the loads.
proc parts::tail_link {tail row net link_x} {
    variable tail_strap_y
    lassign [dict get $row levels $net] kind strap
    draw::hwire metal2 $tail_strap_y [expr {[dict get $tail first] - 0.145}] [expr {$link_x + 0.145}] 0.3
    draw::via12 $link_x $tail_strap_y
    draw::vwire metal1 $link_x $tail_strap_y $strap 0.26
    draw::via12 $link_x $strap
    draw::hwire metal2 $strap [lindex [via_span $row $net] 0] [expr {$link_x + 0.145}] 0.3
    draw::netlabel $net metal2 [expr {$link_x - 0.5}] $tail_strap_y
}

proc parts::straps {row nets} {
    dict for {net span} [dict get $row vias] {
        if {$net ni $nets} continue
        lassign [dict get $row levels $net] kind y
        draw::hwire metal2 $y {*}[via_span $row $net] 0.3
        draw::netlabel $net metal2 [expr {[lindex [via_span $row $net] 0] + 0.3}] $y
    }
}

proc parts::ring {right} {
    variable ring_x0
    variable ring_top
    draw::ring $ring_x0 0 $right $ring_top
}

# LOADS
# Two rppd loads stand right of the ring with their upper heads under the
# VDD rail. The lower drain bus ends on the near load, the upper one on
# the far load; output pins stand on the buses.
proc parts::rppd_length {ohm width} {
    # R = 260 Ohm/sq x l / w + 2 x 35 Ohm um / w
    set length [expr {($ohm - 2 * 35.0 / $width) * $width / 260.0}]
    return [draw::snap $length]
}

proc parts::loads {row ring_x1 name_lower name_upper ohm width column_lower column_upper} {
    variable drain_bus_y
    set length [rppd_length $ohm $width]
    set load [draw::device rppd w $width l $length bar 0 guard 0 vias 0]
    lassign [draw::bbox $load] bx0 by0 bx1 by1
    set top [expr {$template::height - $template::rail_width / 2.0 + 0.32}]
    set y [expr {$top - ($by1 - $by0)}]
    set near_x [expr {$ring_x1 + 1.15}]
    set far_x [expr {$near_x + 1.7}]
    set near [draw::place $load load_lower [expr {$near_x - ($bx1 - $bx0) / 2.0}] $y]
    set far [draw::place $load load_upper [expr {$far_x - ($bx1 - $bx0) / 2.0}] $y]
    lassign $drain_bus_y lower upper

    # upper heads join the VDD rail
    foreach points [list $near $far] {
        draw::vwire metal1 [draw::xof $points R1] [draw::yof $points R1] [expr {$template::height - 0.3}] 0.3
    }

    # lower heads to the drain buses
    draw::vwire metal1 $near_x [draw::yof $near R2] [expr {$lower - 0.145}] 0.3
    draw::via12 $near_x $lower
    draw::via12 $far_x $upper
    draw::vwire metal1 $far_x [draw::yof $far R2] $upper 0.3
    outputs $row $name_lower $name_upper $column_lower $column_upper [expr {$near_x + 0.145}] [expr {$far_x + 0.145}]
}

# Drain buses from the pair row to the given ends, with the output pins
# standing on them.
proc parts::outputs {row name_lower name_upper column_lower column_upper end_lower end_upper} {
    variable drain_bus_y
    lassign $drain_bus_y lower upper
    draw::hwire metal2 $lower [expr {min([cell::column_x $column_lower] - 0.15, [lindex [via_span $row $name_lower] 0])}] \
        $end_lower 0.3
    draw::hwire metal2 $upper [expr {min([cell::column_x $column_upper] - 0.15, [lindex [via_span $row $name_upper] 0])}] \
        $end_upper 0.3

    # output pins
    set low_lower [expr {$lower - 0.15}]
    set low_upper [expr {$upper - 0.15}]
    cell::signal_pin $name_lower $column_lower $low_lower [expr {$low_lower + $template::pin_min_length}] output
    cell::signal_pin $name_upper $column_upper $low_upper [expr {$low_upper + $template::pin_min_length}] output
}

# PMOS LOADS
# Two PMOS loads stand right of the p+ ring, turned a quarter so that
# their fingers run across, in one n-well inside an n+ ring. Each load
# has its drain comb on Metal1 to the west, its gate line to the east and
# its sources on a Metal2 spine over the strips. The lower drain bus runs
# under the near load to the far one, so the two buses never cross.
proc parts::pmos_loads {row ring_x1 name_lower name_upper load column_lower column_upper} {
    variable drain_bus_y
    variable line_clearance
    variable ring_clearance
    lassign $drain_bus_y lower upper
    set fingers [dict get $load fingers]
    set device [draw::device sg13_lv_pmos w [dict get $load width] l [dict get $load length] nf $fingers \
        guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 conn_gates 1]
    set names {D0 S1 G}

    # offsets in the turned device
    # A quarter turn takes a point x y of the device to y, width - x.
    set terminals [draw::terminals $device $names]
    lassign [draw::bbox $device] bx0 by0 bx1 by1
    set height [expr {$bx1 - $bx0}]
    set strip_offset [draw::yof $terminals D0]
    set gate_offset [draw::yof $terminals G]
    set first_strip [expr {$height - [draw::xof $terminals D0]}]
    set strip_pitch [expr {[draw::xof $terminals D0] - [draw::xof $terminals S1]}]
    set bottom_strip [expr {$first_strip + $fingers * $strip_pitch}]

    # The drain spine stands 0.55 west of the strips, so that its bus via
    # clears the source spine on Metal2.
    set spine_offset [expr {$strip_offset - 0.55}]

    # placement
    # The p+ ring's diffusion ends 0.15 past its centre line, and NW.f
    # keeps the n-well 0.24 from it.
    set ring_x0 [expr {$ring_x1 + 0.15 + 0.24 + $draw::well_surround + 0.15}]
    set near_x [expr {$ring_x0 + $ring_clearance - $spine_offset}]
    set far_x [expr {$near_x + $gate_offset - $spine_offset + $line_clearance}]
    set ring_x2 [expr {$far_x + $gate_offset + $ring_clearance}]
    set y [expr {$upper - $bottom_strip}]
    set ring_y0 [expr {[template::track_y VBP] - $ring_clearance}]
    set ring_y1 [expr {$y + $height + 0.1}]
    set well_right [expr {$ring_x2 + 0.15 + $draw::well_surround}]
    if {$well_right > $cell::width - 0.31} {
        error "PMOS loads need [draw::snap [expr {$well_right + 0.31}]] um, the cell is $cell::width um wide"
    }
    set near [draw::place $device load_upper $near_x $y 90 $names]
    set far [draw::place $device load_lower $far_x $y 90 $names]

    # n-well and its ring to the VDD rail
    set rail_low [expr {$template::height - $template::rail_width / 2.0}]
    draw::nring $ring_x0 $ring_y0 $ring_x2 $ring_y1
    draw::rect metal1 [expr {$ring_x0 - 0.08}] $ring_y1 [expr {$ring_x2 + 0.08}] $rail_low

    set rail_y [expr {$template::height - 0.3}]
    foreach points [list $near $far] bus [list $upper $lower] {
        set strip_x [draw::xof $points D0]
        set spine_x [expr {$strip_x - $strip_offset + $spine_offset}]
        set gate_x [draw::xof $points G]
        set first [draw::yof $points D0]

        # sources up to the rail
        # The even strips, both ends included, are wired as sources (the
        # kit's labels call them D), so each output sees only inner strips.
        # A via's pad alone is under the Metal1 area rule (M1.d), so each
        # pad runs on westward along its strip.
        for {set index 0} {$index <= $fingers} {incr index 2} {
            set strip_y [expr {$first + $index * $strip_pitch}]
            draw::via12 $strip_x $strip_y
            draw::rect metal1 [expr {$strip_x - 0.22}] [expr {$strip_y - 0.145}] $strip_x [expr {$strip_y + 0.145}]
        }
        draw::vwire metal2 $strip_x [expr {$first + $fingers * $strip_pitch - 0.145}] [expr {$rail_y + 0.145}] 0.3
        draw::via12 $strip_x $rail_y

        # drain comb down to its bus
        for {set index 1} {$index < $fingers} {incr index 2} {
            set strip_y [expr {$first + $index * $strip_pitch}]
            draw::rect metal1 [expr {$spine_x - 0.1}] [expr {$strip_y - 0.13}] [expr {$strip_x + 0.13}] [expr {$strip_y + 0.13}]
        }
        draw::vwire metal1 $spine_x [expr {$bus - 0.145}] [expr {$first + $strip_pitch + 0.13}] 0.2
        draw::via12 $spine_x $bus

        # gate line down to VBP
        draw::vwire metal1 $gate_x [template::track_y VBP] [expr {$first + $fingers * $strip_pitch + 0.2}] 0.16
        draw::via12 $gate_x [template::track_y VBP]
    }

    set near_spine [expr {[draw::xof $near D0] - $strip_offset + $spine_offset}]
    set far_spine [expr {[draw::xof $far D0] - $strip_offset + $spine_offset}]
    outputs $row $name_lower $name_upper $column_lower $column_upper [expr {$far_spine + 0.145}] [expr {$near_spine + 0.145}]
}
