namespace eval sleep {
    # LEVELS
    # The tail gates join on a Metal2 line above the tail strap. Inside the
    # ring the switch devices hang from a pad line, with Metal2 lines above
    # it (stby_b, STBY) and below it (tg, stby_b).
    variable tg_line_y 7.65
    variable pad_y 3.60
    variable upper_y {4.30 4.87}
    variable lower_y {1.15 1.65}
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
# stby_b link, the pull-down, the inverter's NMOS, the STBY riser, the VBN
# decoupling and the soft-start capacitor on stby_b. Returns the block's
# nets and right edge.
proc sleep::inside {x0 riser switch decap soft} {
    variable gap
    variable tg_line_y
    variable upper_y
    variable lower_y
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
    set cap [place [device sg13_lv_nmos [dict get $decap w] [dict get $decap l]] sleep_decap [expr {$stby_x + 0.4}]]
    set slow [place [device sg13_lv_nmos [dict get $soft w] [dict get $soft l]] sleep_soft [expr {[dict get $cap right] + $gap}]]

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

    # STBY
    up $pull G $stby_up
    up $inverter_n G $stby_up
    link $stby_x $stby_up [template::track_y STBY]

    # VBN and VSS
    jog_up $gate_n D -0.45 $vbn
    up $cap G $vbn
    foreach points [list $pull $inverter_n] {down $points S 0}
    foreach points [list $cap $slow] {
        down $points D 0
        down $points S 0
    }

    return [dict create right [dict get $slow right] tg $tg_drop stbyb $link_x \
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
# The two PMOS devices share one n-well with an n+ tap, whose Metal1 runs
# up across the tracks to VDD.
proc sleep::outside {x0 nets switch} {
    variable gap
    variable upper_y
    variable lower_y
    lassign $upper_y stbyb_up stby_up
    lassign $lower_y tg_low stbyb_low
    set vbn [template::track_y VBN]

    set gate_p [place [device sg13_lv_pmos [dict get $switch w] [dict get $switch l]] sleep_gate_p $x0]
    set inverter_p [place [device sg13_lv_pmos [dict get $switch inverter_w] [dict get $switch inverter_l]] sleep_inverter_p \
        [expr {[dict get $gate_p right] + 0.2}]]

    # n-well and tap
    set tap_x [expr {[dict get $inverter_p right] + 0.3}]
    set low [expr {[draw::yof $inverter_p D] - 0.5}]
    set high [expr {[draw::yof $inverter_p G] + 0.1}]
    draw::ntap [expr {$tap_x - 0.08}] $low [expr {$tap_x + 0.08}] $high
    draw::rect nwell [expr {$x0 + 0.1}] [expr {$low - 0.55}] [expr {$tap_x + 0.08 + 0.07 + $draw::well_surround}] [expr {$high + 0.4}]
    draw::vwire metal1 $tap_x $low [vdd_reach $tap_x] 0.26
    draw::hwire metal1 [draw::yof $inverter_p S] [draw::xof $inverter_p S] $tap_x 0.26

    # nets from the inside block
    down $gate_p D $tg_low
    line $tg_low [dict get $nets tg] [draw::xof $gate_p D]
    down $inverter_p D $stbyb_low
    line $stbyb_low [dict get $nets stbyb] [draw::xof $inverter_p D]
    up $gate_p G $stby_up
    up $inverter_p G $stby_up
    line $stby_up [lindex [dict get $nets stby] 0] [draw::xof $inverter_p G]
    # The via sits 60 nm low on the track, so that its Metal1 clears the
    # n+ ring of PMOS loads above.
    jog_up $gate_p S 0.45 [expr {$vbn - 0.06}]

    return [expr {$tap_x + 0.08 + 0.07 + $draw::well_surround}]
}
