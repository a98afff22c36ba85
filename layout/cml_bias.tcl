source [file join [file dirname [file normalize [info script]]] lib cell.tcl]
source [file join [file dirname [file normalize [info script]]] lib rows.tcl]
source [file join [file dirname [file normalize [info script]]] lib parts.tcl]

# PARAMETERS
set columns 50
set row_x0 1.2
set mirror_pattern DMHD
set follower_units 8
set follower_w 4.0
set replica_w 0.8
set follower_bottom 9.9
set replica_bottom 12.6
set decap_units 2
set decap_w 3.0
set decap_l 2.0
set comp_w 11.8
set comp_l 7.0
set comp_bottom 1.4
set zero_w 0.5
set zero_l 3.5
set mdrain_low 2.2
set helper_strap 3.0
set mdrain_high 8.3
set vbn_strap 11.9
set rmid_y 12.3
set iref_column 28
set outdir [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]

# DRAWING
set width [cell::begin cml_bias $columns]
cell::rails
cell::tracks
set vbn_y [template::track_y VBN]
set pad_gap 0.22

# mirror row: master, follower load, dummies
set unit [parts::unit $parts::tail_w $parts::tail_l]
set mirror [draw::unit_row mirror $unit $mirror_pattern $row_x0 $parts::tail_pitch [expr {$vbn_y - 0.065}]]
foreach entry $mirror {
    lassign $entry group points
    draw::strip_to $points S 0
    switch $group {
        D {
            draw::strip_to $points D 0
            draw::tie_dummy $points $parts::tail_w
        }
        M {
            draw::gate_via_up $points
            draw::via12 [draw::xof $points D] $mdrain_low
            set master_x [draw::xof $points D]
        }
        H {
            draw::gate_via_up $points
            draw::via12 [draw::xof $points D] $helper_strap
            draw::vwire metal2 [draw::xof $points D] [expr {$helper_strap - 0.145}] $vbn_y 0.29
        }
    }
}
set mirror_right [expr {$row_x0 + 3 * $parts::tail_pitch + 1.18}]

# master drain up to the replica
set link_x [expr {$mirror_right + 0.4}]
draw::hwire metal2 $mdrain_low [expr {$master_x - 0.145}] [expr {$link_x + 0.145}] 0.3
draw::via12 $link_x $mdrain_low
draw::vwire metal1 $link_x $mdrain_low $mdrain_high 0.26
draw::via12 $link_x $mdrain_high
draw::netlabel mdrain metal2 [expr {$link_x + 0.5}] $mdrain_high

# VBN decoupling
set decap [draw::device sg13_lv_nmos w $decap_w l $decap_l nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
lassign [draw::bbox $decap] bx0 by0 bx1 by1
set decap_pitch [expr {$bx1 - $bx0 + 0.32}]
set decap_x0 [expr {$link_x + 0.5}]
set decaps [draw::unit_row decap $decap [string repeat C $decap_units] $decap_x0 $decap_pitch [expr {$vbn_y - 0.065}]]
foreach entry $decaps {
    lassign $entry group points
    draw::strip_to $points S 0
    draw::strip_to $points D 0
    draw::gate_via_up $points
}
set decap_right [expr {$decap_x0 + ($decap_units - 1) * $decap_pitch + $bx1 - $bx0}]

# compensation capacitor on IREF, full height
set comp [draw::device sg13_lv_nmos w $comp_w l $comp_l nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
lassign [draw::bbox $comp] cx0 cy0 cx1 cy1
set comp_x [expr {$decap_right + 0.6}]
set comp_terminals [draw::terminals $comp]
set comp_y [expr {$comp_bottom - ([draw::yof $comp_terminals D] - $comp_w / 2.0)}]
set capacitor [draw::place $comp comp0 $comp_x $comp_y]
set comp_low [expr {$comp_bottom - 0.3}]
draw::strip_to $capacitor D $comp_low
draw::strip_to $capacitor S $comp_low
draw::hwire metal1 $comp_low [expr {[draw::xof $capacitor D] - 0.13}] [expr {[draw::xof $capacitor S] + 0.13}] 0.26
draw::netlabel comp metal1 [draw::xof $capacitor G] $comp_low
set comp_gate_y [draw::gate_via_up $capacitor]
set comp_right [expr {$comp_x + $cx1 - $cx0}]

# zero resistor, turned so its gate pad faces the ring
set zero [draw::device sg13_lv_nmos w $zero_w l $zero_l nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
lassign [draw::bbox $zero] zx0 zy0 zx1 zy1
set zero_x [expr {$comp_right + 0.5}]
set zero_y [expr {$comp_bottom + $comp_w - ($zx1 - $zx0) - 0.6}]
set resistor [draw::place $zero zero0 $zero_x $zero_y 90]
draw::hwire metal1 [draw::yof $resistor D] [draw::xof $capacitor S] [draw::xof $resistor D] 0.26
set ring_x1 [expr {$width - 0.27}]
draw::vwire metal1 [draw::xof $resistor S] 0 [draw::yof $resistor S] 0.26
draw::via12 [draw::xof $resistor G] [draw::yof $resistor G]
draw::vwire metal2 [draw::xof $resistor G] [draw::yof $resistor G] [expr {$template::height - 0.5}] 0.29
draw::via12 [draw::xof $resistor G] [expr {$template::height - 0.5}]

# follower: drains to VDD, sources to VBN, gates on IREF
set follower_unit [draw::device sg13_lv_nmos w $follower_w l $parts::pair_l nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
set follower_terminals [draw::terminals $follower_unit]
set pad_y [expr {$follower_bottom - $pad_gap}]
set follower [draw::unit_row follow $follower_unit [string repeat F $follower_units] $row_x0 $parts::pair_pitch $pad_y]
set iref_y [expr {$pad_y - 0.065}]
foreach entry $follower {
    lassign $entry group points
    draw::strip_to $points D [expr {$template::height - 0.3}]
    draw::via12 [draw::xof $points S] $vbn_strap
    draw::gate_via_down $points
}
set first_gate [draw::xof [lindex $follower 0 1] G]
set vbn_link 0.78
draw::hwire metal2 $vbn_strap [expr {$vbn_link - 0.145}] [expr {[draw::xof [lindex $follower end 1] S] + 0.145}] 0.3
draw::via12 $vbn_link $vbn_strap
draw::vwire metal1 $vbn_link $vbn_y $vbn_strap 0.26
draw::via12 $vbn_link $vbn_y

# stack replica: data and clock devices at a tenth of the pair width
set replica_unit [draw::device sg13_lv_nmos w $replica_w l $parts::pair_l nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set replica_terminals [draw::terminals $replica_unit]
set replica_pad [expr {$replica_bottom + $replica_w + $pad_gap}]
set replica_x [expr {$row_x0 + $follower_units * $parts::pair_pitch + 0.3}]
set replica [draw::unit_row replica $replica_unit RC $replica_x $parts::pair_pitch $replica_pad]
foreach entry $replica {
    lassign $entry group points
    draw::vwire metal1 [draw::xof $points G] [draw::yof $points G] [expr {$template::height - 0.3}] 0.26
}
set data [lindex $replica 0 1]
set clock [lindex $replica 1 1]
draw::strip_to $data D $iref_y
draw::via12 [draw::xof $data D] $iref_y
draw::strip_to $data S $rmid_y
draw::strip_to $clock D $rmid_y
draw::hwire metal1 $rmid_y [expr {[draw::xof $data S] - 0.13}] [expr {[draw::xof $clock D] + 0.13}] 0.26
draw::netlabel rmid metal1 [expr {([draw::xof $data S] + [draw::xof $clock D]) / 2.0}] $rmid_y
draw::strip_to $clock S $mdrain_high
draw::via12 [draw::xof $clock S] $mdrain_high
draw::hwire metal2 $mdrain_high [expr {$link_x - 0.145}] [expr {[draw::xof $clock S] + 0.145}] 0.3

# IREF net: follower gates, replica drain, compensation gate, pin
set comp_gate_x [draw::xof $capacitor G]
draw::hwire metal2 $iref_y [expr {$first_gate - 0.145}] [expr {$comp_gate_x + 0.145}] 0.3
draw::vwire metal2 $comp_gate_x $iref_y $comp_gate_y 0.29
set low [expr {$iref_y - 0.15}]
cell::signal_pin IREF $iref_column $low [expr {$low + $template::pin_min_length}] input

# substrate ring, open at the top where VDD comes down
draw::ring 0.27 0 $ring_x1 [expr {$template::height - 1.05}] 0.16 open

cell::finish $outdir
quit -noprompt
