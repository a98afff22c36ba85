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
    draw::hwire metal2 $lower [expr {min([cell::column_x $column_lower] - 0.15, [lindex [via_span $row $name_lower] 0])}] \
        [expr {$near_x + 0.145}] 0.3
    draw::hwire metal2 $upper [lindex [via_span $row $name_upper] 0] [expr {$far_x + 0.145}] 0.3

    # output pins
    set low_lower [expr {$lower - 0.15}]
    set low_upper [expr {$upper - 0.15}]
    cell::signal_pin $name_lower $column_lower $low_lower [expr {$low_lower + $template::pin_min_length}] output
    cell::signal_pin $name_upper $column_upper $low_upper [expr {$low_upper + $template::pin_min_length}] output
}
