namespace eval parts {
    # UNITS
    # A cell draws its tail and pairs from two-finger units of these
    # fingers in shared strips. cml_bias places one-finger units of the same
    # sizes at the two pitches.
    variable tail_w 4.0
    variable tail_l 0.5
    variable tail_pitch 1.44
    variable pair_w 2.0
    variable pair_l 0.13
    variable pair_pitch 1.08
    variable strip_gap 0.7    ;# outer strip to outer strip of the next pair

    # FLOORPLAN
    variable link_x 0.9
    variable row_x0 1.45
    variable tail_strap_y 3.0
    variable drain_bus_y {8.70 10.20}
    variable strap_y {10.75 11.40 12.05}
    variable pair_bottom 10.5
    variable gate_bus_step 0.8
    variable wire_width 0.2   ;# Metal2 buses and straps, the layer's least width

    # PMOS LOADS
    # Centre-line distances that clear a via's Metal1 pad: from a vertical
    # line to the next, and from a line to the n+ ring. The loads stand
    # where the second level of pmos_bus_y puts them, and the lower drain
    # bus passes under the near load on the first.
    variable pmos_bus_y {7.70 8.22}
    variable line_clearance 0.47
    variable ring_clearance 0.405
    variable nring {}            ;# centre line of the loads' n+ ring, once drawn
}

proc parts::unit {w l {fingers 1} {coverage 100}} {
    return [draw::device sg13_lv_nmos w $w l $l nf $fingers guard 0 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 diffcov $coverage]
}

# TAIL ROW
# One strip on the VBN track, sources to VSS, drains to a Metal2 strap.
# Every terminal of a dummy is on VSS.
# With gates "line" the gate pads get no via, and the caller joins them
# on a line of its own.
proc parts::tail_row {pattern x0 {gates track}} {
    variable tail_w
    variable tail_l
    variable tail_strap_y
    set vbn_y [template::track_y VBN]
    set pad_y [expr {$vbn_y - 0.065}]
    set strip [draw::strip tail [unit $tail_w $tail_l 2] [unit $tail_w $tail_l] $pattern $x0 $pad_y]
    set y [dict get $strip y]

    foreach x [draw::strip_sources $strip] {
        draw::vwire metal1 $x $y 0 0.26
    }
    set drains {}
    foreach entry [dict get $strip units] {
        lassign $entry group left drain right gate_left gate_right
        foreach gate [list $gate_left $gate_right] {
            if {$gates eq "track"} {draw::via12 $gate $vbn_y}
            draw::rect metal1 [expr {$gate - 0.145}] [expr {$pad_y - 0.08}] [expr {$gate + 0.145}] [expr {$pad_y + 0.26}]
        }
        draw::via12 $drain $tail_strap_y
        lappend drains $drain
    }

    # dummies
    # The tie climbs the outer strip and turns onto the gate pad, which
    # keeps it clear of the shared strip and of the next gate's via.
    foreach entry [dict get $strip dummies] {
        lassign $entry outer shared gate
        draw::vwire metal1 $outer 0 [expr {$pad_y + 0.08}] 0.26
        draw::hwire metal1 $pad_y $outer $gate 0.16
    }
    return [dict create strip $strip drains $drains right [expr {[dict get $strip right] + 0.15}]]
}

# PAIR ROW
# One strip for each pair, left to right. Each segment is a dict with its
# pattern (A and B units between two dummies) and the nets of its
# terminals: gate_a, gate_b, drain_a, drain_b and source. A drain net that
# names a drain bus (buses, lowest first) reaches it by a strip running
# down under the row; a net that names a strap (straps, lowest first) gets
# a via on the strip inside the row. Gates of group A sit on a Metal2 bus
# at the pad line, those of group B on a bus one step above, reached on
# Metal1. A dummy's outer strip and gate climb to the ring on VSS.
# Its outer strip is not tied to the shared source, because Magic gives a
# device whose source and drain are one net the whole net's diffusion.
# A segment may also give the contact coverage of its strips in percent
# (coverage); Metal1 then covers only the contacts, and a via outside them
# is reached by a Metal1 spur from the strip. A segment with a finger
# width of its own (width) keeps the row's gate pad line and grows down.
proc parts::pair_row {segments buses straps x0} {
    variable pair_w
    variable pair_l
    variable strip_gap
    variable drain_bus_y
    variable strap_y
    variable pair_bottom
    variable gate_bus_step
    set fingers [draw::fingers [unit $pair_w $pair_l 2] 2]
    set pad_y [expr {$pair_bottom + [draw::yof $fingers G0] - [draw::yof $fingers D0] + $pair_w / 2.0}]
    set bus_a [expr {$pad_y + 0.065}]
    set bus_b [expr {$bus_a + $gate_bus_step}]

    set levels [dict create]
    foreach net $buses y $drain_bus_y {if {$net ne ""} {dict set levels $net [list bus $y]}}
    foreach net $straps y $strap_y {if {$net ne ""} {dict set levels $net [list strap $y]}}
    foreach segment $segments {
        foreach key {drain_a drain_b source} {
            if {![dict exists $levels [dict get $segment $key]]} {error "net [dict get $segment $key] has no bus or strap"}
        }
    }

    set vias [dict create]
    set placed {}
    set x $x0
    set index 0
    foreach segment $segments {
        set coverage [expr {[dict exists $segment coverage] ? [dict get $segment coverage] : 100}]
        set width [expr {[dict exists $segment width] ? [dict get $segment width] : $pair_w}]
        set unit [unit $width $pair_l 2 $coverage]
        set dummy [unit $width $pair_l 1 $coverage]
        set strip [draw::strip pair$index $unit $dummy [dict get $segment pattern] $x $pad_y]
        set y [dict get $strip y]
        set source [dict get $segment source]
        set gates [dict create A {} B {} D {}]

        # sources
        lassign [dict get $levels $source] kind level
        foreach tx [draw::strip_sources $strip] {
            draw::vwire metal1 $tx $y $level 0.26
            draw::via12 $tx $level
            dict lappend vias $source $tx
        }

        # drains and gates
        foreach entry [dict get $strip units] {
            lassign $entry group left drain right gate_left gate_right
            set net [dict get $segment drain_[string tolower $group]]
            lassign [dict get $levels $net] kind level
            draw::vwire metal1 $drain $y $level 0.26
            draw::via12 $drain $level
            dict lappend vias $net $drain
            foreach gate [list $gate_left $gate_right] {
                dict lappend gates $group $gate
                if {$group eq "A"} {
                    draw::via12 $gate $bus_a
                    draw::rect metal1 [expr {$gate - 0.145}] [expr {$pad_y - 0.08}] [expr {$gate + 0.145}] [expr {$pad_y + 0.26}]
                } else {
                    draw::vwire metal1 $gate [expr {$pad_y - 0.08}] [expr {$bus_b + 0.145}] 0.26
                    draw::via12 $gate $bus_b
                }
            }
        }

        # dummies
        foreach entry [dict get $strip dummies] {
            lassign $entry outer shared gate
            dict lappend gates D $gate
            draw::vwire metal1 $outer $y [expr {$pad_y + 0.08}] 0.26
            draw::hwire metal1 $pad_y $outer $gate 0.16
            draw::vwire metal1 $gate [expr {$pad_y - 0.08}] $template::tie_top 0.26
        }

        set right [expr {[dict get $strip right] + 0.15}]
        lappend placed [dict merge $segment [dict create strip $strip gates $gates left [expr {$x - 0.15}] right $right]]
        set x [expr {[dict get $strip right] + $strip_gap}]
        incr index
    }
    return [dict create segments $placed vias $vias levels $levels bus_a $bus_a bus_b $bus_b \
        right [expr {$x - $strip_gap + 0.15}]]
}

# Extent of the vias of a net, widened by a via's half width.
proc parts::via_span {row net} {
    set xs [dict get $row vias $net]
    return [list [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {[tcl::mathfunc::max {*}$xs] + 0.145}]]
}

# Gate buses of one segment, each from its first gate to the given x. A
# bus that a pin stands on stays as wide as the pin and the via pads, so
# that no notch opens between them.
proc parts::gate_buses {row index end_a end_b {width 0.3}} {
    set segment [lindex [dict get $row segments] $index]
    set gates [dict get $segment gates]
    draw::hwire metal2 [dict get $row bus_a] [expr {[tcl::mathfunc::min {*}[dict get $gates A]] - 0.145}] $end_a $width
    draw::hwire metal2 [dict get $row bus_b] [expr {[tcl::mathfunc::min {*}[dict get $gates B]] - 0.145}] $end_b $width
    return $segment
}

# Input pins on a segment's gate buses. Bus A runs on to its pin, which
# stands over the segment's right dummy or, where bus B would come too
# near, further right; bus B ends on its own pin, which stands over its
# last B gate.
proc parts::gate_pins {row index name_a name_b} {
    set segment [lindex [dict get $row segments] $index]
    set gates [dict get $segment gates]
    set last_b [tcl::mathfunc::max {*}[dict get $gates B]]
    set column_b [expr {int(floor($last_b / $template::xgrid))}]
    set xb [cell::column_x $column_b]
    set end_b [expr {max($xb + 0.15, $last_b + 0.145)}]
    set column_a [expr {int(floor([lindex [dict get $gates D] end] / $template::xgrid + 0.5))}]
    while {[cell::column_x $column_a] - 0.15 < $end_b + 0.21} {incr column_a}
    set xa [cell::column_x $column_a]
    gate_buses $row $index $xa $end_b
    set low_a [expr {[dict get $row bus_a] - 0.15}]
    set low_b [expr {[dict get $row bus_b] - 0.15}]
    cell::signal_pin $name_a $column_a $low_a [expr {$low_a + $template::pin_min_length}]
    cell::signal_pin $name_b $column_b $low_b [expr {$low_b + $template::pin_min_length}]
}

# TAIL NODE AND RING
# The tail strap of the tail row and the tail strap of the pair row meet
# on a Metal1 link left of both rows; the p+ ring encloses everything left
# of the loads.
proc parts::tail_link {tail row net link_x} {
    variable tail_strap_y
    variable wire_width
    lassign [dict get $row levels $net] kind strap
    set drains [dict get $tail drains]
    draw::hwire metal2 $tail_strap_y [expr {min($link_x, [tcl::mathfunc::min {*}$drains]) - 0.145}] \
        [expr {max($link_x, [tcl::mathfunc::max {*}$drains]) + 0.145}] $wire_width
    draw::via12 $link_x $tail_strap_y
    draw::vwire metal1 $link_x $tail_strap_y $strap 0.26
    draw::via12 $link_x $strap
    lassign [via_span $row $net] low high
    draw::hwire metal2 $strap [expr {min($low, $link_x - 0.145)}] [expr {max($high, $link_x + 0.145)}] $wire_width
    draw::netlabel $net metal2 [lindex $drains 0] $tail_strap_y
}

# A strap runs from source to source over every strip it has a via in,
# so that both units of a pair see the same metal above them.
proc parts::straps {row nets} {
    variable wire_width
    dict for {net xs} [dict get $row vias] {
        if {$net ni $nets} continue
        lassign [dict get $row levels $net] kind y
        lassign [via_span $row $net] low high
        foreach segment [dict get $row segments] {
            set sources [draw::strip_sources [dict get $segment strip]]
            set first [expr {[lindex $sources 0] - 0.145}]
            set last [expr {[lindex $sources end] + 0.145}]
            if {$low < $last && $high > $first} {
                set low [expr {min($low, $first)}]
                set high [expr {max($high, $last)}]
            }
        }
        draw::hwire metal2 $y $low $high $wire_width
        draw::netlabel $net metal2 [expr {$low + 0.3}] $y
    }
}

# The ring's bottom and left sides lie on the cell's edge ties.
proc parts::ring {right} {
    draw::ring $template::tie_x $template::tap_y $right $template::tie_top
}

# Drain buses on the given levels, each from its start to its end.
proc parts::drain_buses {levels start_lower start_upper end_lower end_upper} {
    variable wire_width
    lassign $levels lower upper
    draw::hwire metal2 $lower [expr {$start_lower - 0.145}] $end_lower $wire_width
    draw::hwire metal2 $upper [expr {$start_upper - 0.145}] $end_upper $wire_width
}

# LOADS
# Two rppd loads stand right of the ring with their upper heads under the
# VDD rail. The lower drain bus runs on from start_lower to the near load,
# the upper one from start_upper to the far load. Returns the right edge
# of the far load's EXTBlock, which the extblock step grows 0.18 over its
# GatPoly.
proc parts::rppd_length {ohm width} {
    # R = 260 Ohm/sq x l / w + 2 x 35 Ohm um / w
    set length [expr {($ohm - 2 * 35.0 / $width) * $width / 260.0}]
    return [draw::snap $length]
}

proc parts::loads {ring_x1 ohm width start_lower start_upper} {
    variable drain_bus_y
    set length [rppd_length $ohm $width]
    set load [draw::device rppd w $width l $length bar 0 guard 0 vias 0]
    lassign [draw::bbox $load] bx0 by0 bx1 by1
    # The heads' pSD and EXTBlock end at the top edge's clearance.
    set top [expr {$template::height - $template::rail_width / 2.0 + 0.295}]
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
    drain_buses $drain_bus_y $start_lower $start_upper [expr {$near_x + 0.145}] [expr {$far_x + 0.145}]
    return [expr {$far_x + $width / 2.0 + 0.18}]
}

# Columns a cell needs for what stands right of its ring: EXTBlock keeps
# 0.31 from the right tie's pSD (EXTB.c), an n-well 0.24 from its Activ
# (NW.f).
proc parts::columns_for {kind right} {
    switch -- $kind {
        extblock {set edge [expr {$right + 0.31 + $cell::width - [cell::tie_psd_left]}]}
        nwell {set edge [expr {$right + 0.24 + $cell::width - [cell::tie_activ_left]}]}
        default {error "no clearance to the edge tie for $kind"}
    }
    return [expr {int(ceil([draw::snap $edge] / $template::xgrid - 1e-6))}]
}

# PMOS LOADS
# Two PMOS loads stand right of the p+ ring, turned a quarter so that
# their fingers run across, in one n-well inside an n+ ring. Each load
# has its drain comb on Metal1 to the west, its gate line to the east and
# its sources on a Metal2 spine over the strips. The lower drain bus runs
# under the near load to the far one, so the two buses never cross.
proc parts::pmos_loads {ring_x1 load start_lower start_upper} {
    variable pmos_bus_y
    variable drain_bus_y
    variable line_clearance
    variable ring_clearance
    variable wire_width
    lassign $pmos_bus_y lower anchor
    lassign $drain_bus_y row_lower upper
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
    set y [expr {$anchor - $bottom_strip}]
    set ring_y0 [expr {[template::track_y VBP] - $ring_clearance}]
    set ring_y1 [expr {$y + $height + 0.1}]
    set well_right [expr {$ring_x2 + 0.15 + $draw::well_surround}]
    set needed [columns_for nwell $well_right]
    if {$needed * $template::xgrid > $cell::width + 1e-6} {
        error "PMOS loads need $needed columns, the cell is $cell::width um wide"
    }
    set near [draw::place $device load_upper $near_x $y 90 $names]
    set far [draw::place $device load_lower $far_x $y 90 $names]

    # n-well and its ring to the VDD rail
    set rail_low [expr {$template::height - $template::rail_width / 2.0}]
    draw::nring $ring_x0 $ring_y0 $ring_x2 $ring_y1
    variable nring [list $ring_x0 $ring_y0 $ring_x2 $ring_y1]
    draw::rect metal1 [expr {$ring_x0 - 0.08}] $ring_y1 [expr {$ring_x2 + 0.08}] $rail_low

    set rail_y [expr {$template::height - 0.3}]
    foreach points [list $near $far] bus [list $upper $lower] spine_from [list $anchor $lower] {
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
        draw::vwire metal1 $spine_x [expr {$spine_from - 0.145}] [expr {$first + $strip_pitch + 0.13}] 0.2
        draw::via12 $spine_x $bus

        # A bus via between two comb fingers joins the nearer one, which
        # closes the Metal1 notch between them (M1.b).
        if {$bus != $spine_from} {
            set gaps {}
            for {set index 1} {$index < $fingers} {incr index 2} {
                set finger_y [expr {$first + $index * $strip_pitch}]
                lappend gaps [list [expr {abs($finger_y - $bus)}] $finger_y]
            }
            set finger_y [lindex [lsort -real -index 0 $gaps] 0 1]
            draw::rect metal1 [expr {$spine_x - 0.1}] [expr {min($bus, $finger_y)}] [expr {$spine_x + 0.145}] [expr {max($bus, $finger_y)}]
        }

        # gate line down to VBP
        draw::vwire metal1 $gate_x [template::track_y VBP] [expr {$first + $fingers * $strip_pitch + 0.2}] 0.16
        draw::via12 $gate_x [template::track_y VBP]
    }

    set near_spine [expr {[draw::xof $near D0] - $strip_offset + $spine_offset}]
    set far_spine [expr {[draw::xof $far D0] - $strip_offset + $spine_offset}]

    # buses from the links
    # The lower bus steps down at the near drain spine to pass under the
    # near load's source spine.
    draw::hwire metal2 $upper [expr {$start_upper - 0.145}] [expr {$near_spine + 0.145}] $wire_width
    draw::hwire metal2 $row_lower [expr {$start_lower - 0.145}] [expr {$near_spine + 0.1}] $wire_width
    draw::vwire metal2 $near_spine [expr {$lower - 0.1}] [expr {$row_lower + 0.1}] $wire_width
    draw::hwire metal2 $lower [expr {$near_spine - 0.1}] [expr {$far_spine + 0.145}] $wire_width
    return $well_right
}
