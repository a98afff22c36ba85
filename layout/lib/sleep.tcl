namespace eval sleep {
    # LEVELS
    # The tail gates join on a Metal2 line above the tail strap. Inside the
    # ring the switch devices hang from a pad line, with Metal2 lines above
    # it (stby_b, STBY) and below it (tg, stby_b).
    variable tg_line_y 7.65
    variable pad_y 3.60
    variable upper_y {4.30 4.87}
    variable lower_y {1.15 1.65}
    variable decap_top 13.5       ;# box top of the upright VBN decoupling
    variable gap 0.6              ;# box to box between neighbouring devices
    variable stub_width 0.2
    variable line_width 0.2
}

proc sleep::device {kind w l} {
    return [draw::device $kind w $w l $l nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
}

# Places a one-finger device with its box's left edge at x and its gate
# pad on the pad line; returns its terminals and right edge.
proc sleep::place {cellname instname x} {
    variable pad_y
    lassign [draw::bbox $cellname] bx0 by0 bx1 by1
    set offset [draw::terminals $cellname {D S G}]
    set y [expr {$pad_y - [draw::yof $offset G]}]
    set points [draw::place $cellname $instname $x $y 0 {D S G}]
    dict set points right [expr {$x + $bx1 - $bx0}]
    dict set points bottom $y
    dict set points top [expr {$y + $by1 - $by0}]
    return $points
}

# WIRING
proc sleep::down {points terminal y} {
    variable stub_width
    set x [draw::xof $points $terminal]
    draw::vwire metal1 $x $y [draw::yof $points $terminal] $stub_width
    if {$y > 0} {draw::via12 $x $y}
}

proc sleep::up {points terminal y} {
    set x [draw::xof $points $terminal]
    draw::vwire metal1 $x [expr {[draw::yof $points $terminal] - 0.08}] [expr {$y + 0.145}] 0.26
    draw::via12 $x $y
}

# A source or drain at the end of a long gate rises clear of the gate's
# contact bar, stepping dx aside first.
proc sleep::jog_up {points terminal dx y} {
    set x [draw::xof $points $terminal]
    set from [draw::yof $points $terminal]
    draw::hwire metal1 $from $x [expr {$x + $dx}] 0.16
    draw::vwire metal1 [expr {$x + $dx}] [expr {$from - 0.08}] [expr {$y + 0.145}] 0.26
    draw::via12 [expr {$x + $dx}] $y
}

proc sleep::line {y x0 x1} {
    variable line_width
    draw::hwire metal2 $y [expr {min($x0, $x1) - 0.145}] [expr {max($x0, $x1) + 0.145}] $line_width
}

# Vertical Metal1 between two Metal2 levels, with a via at each end.
proc sleep::link {x y0 y1} {
    draw::vwire metal1 $x [expr {min($y0, $y1) - 0.145}] [expr {max($y0, $y1) + 0.145}] 0.26
    draw::via12 $x $y0
    draw::via12 $x $y1
}

# TAIL GATE LINE
# The VBN track covers the tail gate pads and the strips leave no room for
# a via between them, so a Metal1 bar joins the pads and one riser crosses
# the tracks to a Metal2 line above them. Returns the riser's x.
proc sleep::tail_gates {tail} {
    variable tg_line_y
    set gates {}
    foreach entry [dict get $tail strip units] {
        lassign $entry group left drain right gate_left gate_right
        lappend gates $gate_left $gate_right
    }
    set pad [expr {[template::track_y VBN] - 0.065}]
    set first [tcl::mathfunc::min {*}$gates]
    set last [tcl::mathfunc::max {*}$gates]
    draw::hwire metal1 $pad [expr {$first - 0.145}] [expr {$last + 0.145}] 0.16
    draw::vwire metal1 $last [expr {$pad - 0.08}] [expr {$tg_line_y + 0.145}] 0.26
    draw::via12 $last $tg_line_y
    return $last
}

# SWITCH BLOCK INSIDE THE RING
# Left to right: the tg drop, the NMOS half of the transmission gate, the
# stby_b link, the pull-down, the inverter's NMOS, the STBY riser and the
# soft-start capacitor on stby_b. The VBN decoupling stands upright above
# the tracks, from upper_x0 right of the pair strips, and hangs from the
# top of the ring. Returns the block's nets and right edge.
proc sleep::inside {x0 riser switch decap soft upper_x0} {
    variable gap
    variable tg_line_y
    variable upper_y
    variable lower_y
    variable decap_top
    variable stub_width
    lassign $upper_y stbyb_up stby_up
    lassign $lower_y tg_low stbyb_low
    set vbn [template::track_y VBN]

    set tg_drop [expr {$x0 + 0.13}]
    set x [expr {$tg_drop + 0.13 + 0.9}]
    set gate_n [place [device sg13_lv_nmos [dict get $switch w] [dict get $switch l]] sleep_gate_n $x]
    set link_x [expr {[dict get $gate_n right] + 0.35}]
    set x [expr {$link_x + 0.35}]
    set small [device sg13_lv_nmos [dict get $switch small_w] 0.13]
    set pull [place $small sleep_pull $x]
    set inverter_n [place $small sleep_inverter_n [expr {[dict get $pull right] + $gap}]]
    set stby_x [expr {[dict get $inverter_n right] + 0.4}]
    set slow [place [device sg13_lv_nmos [dict get $soft w] [dict get $soft l]] sleep_soft [expr {$stby_x + 0.4}]]

    # upright decoupling
    # A quarter turn puts the drain on top, the source at the bottom and
    # the gate contact up the east side.
    set upright [device sg13_lv_nmos [dict get $decap w] [dict get $decap l]]
    lassign [draw::bbox $upright] bx0 by0 bx1 by1
    set cap [draw::place $upright sleep_decap $upper_x0 [expr {$decap_top - ($bx1 - $bx0)}] 90 {D S G}]
    set cap_right [expr {$upper_x0 + $by1 - $by0}]

    # tg
    line $tg_line_y $riser $tg_drop
    link $tg_drop $tg_line_y $tg_low
    down $gate_n S $tg_low
    down $pull D $tg_low
    draw::netlabel tg metal2 $tg_drop $tg_low

    # stby_b
    up $gate_n G $stbyb_up
    up $slow G $stbyb_up
    line $stbyb_up [draw::xof $gate_n G] [draw::xof $slow G]
    link $link_x $stbyb_up $stbyb_low
    down $inverter_n D $stbyb_low
    line $stbyb_low $link_x [draw::xof $inverter_n D]

    # STBY
    up $pull G $stby_up
    up $inverter_n G $stby_up
    link $stby_x $stby_up [template::track_y STBY]

    # VBN and VSS
    # The decoupling's gate drops to VBN on a line barely wider than its
    # contact, which keeps M1.b to the drain; its centre is off the 5 nm
    # grid, so 0.16 would snap under M1.a. A bar down the west side joins
    # drain and source, and the drain rises to the ring.
    jog_up $gate_n D -0.45 $vbn
    foreach points [list $pull $inverter_n $slow] {down $points S 0}
    down $slow D 0
    draw::vwire metal1 [draw::xof $cap G] [expr {$vbn - 0.145}] [draw::yof $cap G] 0.17
    draw::via12 [draw::xof $cap G] $vbn
    draw::vwire metal1 [expr {$upper_x0 + 0.15}] [expr {[draw::yof $cap S] - 0.13}] [expr {[draw::yof $cap D] + 0.13}] 0.26
    draw::vwire metal1 [draw::xof $cap D] [draw::yof $cap D] $template::tie_top $stub_width

    return [dict create right [expr {max([dict get $slow right], $cap_right)}] tg $tg_drop stbyb $link_x \
        stby [list [draw::xof $pull G] $stby_x]]
}

# Top of the tap's line to VDD: the rail, or the bottom of the PMOS loads'
# n+ ring where the line stands under it.
proc sleep::vdd_reach {x} {
    if {[llength $parts::nring]} {
        lassign $parts::nring x0 y0 x1 y1
        if {$x > $x0 - 0.5 && $x < $x1 + 0.5} {return [expr {$y0 + 0.08}]}
    }
    return [expr {$template::height - 0.3}]
}

# SWITCH BLOCK OUTSIDE THE RING
# The transmission gate's PMOS stands under the tracks. The inverter's
# PMOS stands upright right of the loads with its gate contact on the STBY
# track, and its n-well runs down to take in the other's, so that one n+
# tap above the inverter ties both to VDD. Returns the block's right edge.
proc sleep::outside {x0 loads_right nets switch} {
    variable upper_y
    variable lower_y
    lassign $upper_y stbyb_up stby_up
    lassign $lower_y tg_low
    set vbn [template::track_y VBN]
    set stby [template::track_y STBY]

    set gate_p [place [device sg13_lv_pmos [dict get $switch w] [dict get $switch l]] sleep_gate_p $x0]

    # upright inverter
    # A quarter turn puts the drain on top, the source at the bottom and
    # the gate contact up the east side. Beside the PMOS loads the well
    # overlaps theirs, because NW.b wants 0.62 between wells. Beside rppd
    # loads, whose right edge is their EXTBlock, 0.18 over the GatPoly, the
    # well stands 0.05 clear of their SalBlock, 0.2 over the GatPoly.
    set upright [device sg13_lv_pmos [dict get $switch inverter_w] [dict get $switch inverter_l]]
    lassign [draw::bbox $upright] bx0 by0 bx1 by1
    set x [expr {[llength $parts::nring] ? $loads_right - 0.2 : $loads_right + 0.07}]
    set y [expr {$stby - 0.95}]
    set inverter_p [draw::place $upright sleep_inverter_p $x $y 90 {D S G}]
    set right [expr {$x + $by1 - $by0}]

    # n-well and tap
    # The tap's diffusion keeps Act.b from the drain's, and its Metal1
    # takes the drain to VDD.
    set top [expr {$y + $bx1 - $bx0 + 0.54}]
    set bottom [dict get $gate_p bottom]
    draw::rect nwell $x0 $bottom $right [dict get $gate_p top]
    set tap_y [draw::nwell_top_tap $x $bottom $right $top [vdd_reach [draw::xof $inverter_p D]]]
    draw::vwire metal1 [draw::xof $inverter_p D] [draw::yof $inverter_p D] $tap_y 0.16

    # nets from the inside block
    down $gate_p D $tg_low
    line $tg_low [dict get $nets tg] [draw::xof $gate_p D]
    down $inverter_p S $stbyb_up
    line $stbyb_up [dict get $nets stbyb] [draw::xof $inverter_p S]
    up $gate_p G $stby_up
    line $stby_up [lindex [dict get $nets stby] 0] [draw::xof $gate_p G]
    draw::via12 [draw::xof $inverter_p G] $stby
    # The via sits 60 nm low on the track, so that its Metal1 clears the
    # n+ ring of PMOS loads above.
    jog_up $gate_p S 0.3 [expr {$vbn - 0.06}]

    return $right
}
