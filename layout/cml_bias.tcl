source [file join [file dirname [file normalize [info script]]] lib cell.tcl]
source [file join [file dirname [file normalize [info script]]] lib rows.tcl]
source [file join [file dirname [file normalize [info script]]] lib parts.tcl]

# PARAMETERS
set columns 170
set row_x0 1.2
set mirror_pattern DMHVVPPTFD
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
set column_step 0.5
set outdir [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]

# VBP generator
set vbp_replica_pattern TTCCCCTT ;# reference chain, then replica chain
set reference_units 5
set reference_l 6.5
set resistor_pitch 1.7
set head_y 14.1 ;# upper heads of the rppd, clear of the VDD rail
set zero_r_l 5.0
set amp_w 4.0
set amp_l 1.0
set amp_pitch 1.94
set amp_pattern DABBAD
set load_w 4.0
set load_l 1.0
set load_fingers 8
set load_drains {ad oa oa ad ad oa oa ad} ;# drain net of each finger, ABBAABBA
set replica_finger_w 0.4
set replica_fingers 2
set pmos_diff_top 13.5
set out_units 2
set cc_w 13.0
set cc_l 6.0
set cc_units 3
set cc_bottom 0.8

# Metal2 levels, under the VBN track and over the STBY track
set vrs_low 1.45
set vps_low 3.0
set at_low 3.52
set vbp_low 4.04
set ad_low 4.04
set oa_low 4.56
set vr_band 7.66
set vp_band 8.82
set ad_high 10.6
set oa_high 11.2
set chain_join 11.68
set chain_mid 12.2

# DRAWING
set width [cell::begin cml_bias $columns]
cell::rails
cell::tracks
set vbn_y [template::track_y VBN]
set vbp_y [template::track_y VBP]
set rail_tie [expr {$template::height - 0.3}]
set pad_gap 0.22

# mirror row: master, follower load, VBP sinks, dummies
set unit [parts::unit $parts::tail_w $parts::tail_l]
lassign [draw::bbox $unit] ux0 uy0 ux1 uy1
set mirror [draw::unit_row mirror $unit $mirror_pattern $row_x0 $parts::tail_pitch [expr {$vbn_y - 0.065}]]
set sink_levels [dict create V $vrs_low P $vps_low T $at_low F $vbp_low]
set sink_x [dict create]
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
        default {
            draw::gate_via_up $points
            draw::via12 [draw::xof $points D] [dict get $sink_levels $group]
            dict lappend sink_x $group [draw::xof $points D]
        }
    }
}
set mirror_right [expr {$row_x0 + ([string length $mirror_pattern] - 1) * $parts::tail_pitch + $ux1 - $ux0}]

# master drain up to the replica
set link_x [expr {$mirror_right + 0.4}]
draw::hwire metal2 $mdrain_low [expr {$master_x - 0.145}] [expr {$link_x + 0.145}] 0.3
draw::via12 $link_x $mdrain_low
draw::vwire metal1 $link_x $mdrain_low $mdrain_high 0.26
draw::via12 $link_x $mdrain_high

# stack replica: data and clock devices at a tenth of the pair width
set replica_unit [draw::device sg13_lv_nmos w $replica_w l $parts::pair_l nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set replica_terminals [draw::terminals $replica_unit]
set replica_pad [expr {$replica_bottom + $replica_w + $pad_gap}]
set replica_x [expr {$row_x0 + $follower_units * $parts::pair_pitch + 0.3}]
set replica [draw::unit_row replica $replica_unit RC $replica_x $parts::pair_pitch $replica_pad]
foreach entry $replica {
    lassign $entry group points
    draw::vwire metal1 [draw::xof $points G] [draw::yof $points G] $rail_tie 0.26
}
set data [lindex $replica 0 1]
set clock [lindex $replica 1 1]
draw::strip_to $data S $rmid_y
draw::strip_to $clock D $rmid_y
draw::hwire metal1 $rmid_y [expr {[draw::xof $data S] - 0.13}] [expr {[draw::xof $clock D] + 0.13}] 0.26
draw::netlabel rmid metal1 [expr {([draw::xof $data S] + [draw::xof $clock D]) / 2.0}] $rmid_y
draw::strip_to $clock S $mdrain_high
draw::via12 [draw::xof $clock S] $mdrain_high
draw::hwire metal2 $mdrain_high [expr {[draw::xof $clock S] - 0.145}] [expr {$link_x + 0.145}] 0.3
draw::netlabel mdrain metal2 [expr {([draw::xof $clock S] + $link_x) / 2.0}] $mdrain_high

# reference and replica stacks of the VBP loop, in the same row
# T units copy a latch's track device and C units its clock device.
set chains [draw::unit_row vreplica $replica_unit $vbp_replica_pattern \
    [expr {$replica_x + 2 * $parts::pair_pitch}] $parts::pair_pitch $replica_pad]
foreach entry $chains {
    lassign $entry group points
    draw::vwire metal1 [draw::xof $points G] [draw::yof $points G] $rail_tie 0.26
}
foreach name {vr_track_a vr_track_b vr_clock_a vr_clock_b vp_clock_a vp_clock_b vp_track_a vp_track_b} entry $chains {
    set $name [lindex $entry 1]
}

# middle nodes (vrm, vpm) on one level, each chain's sinks joined above
foreach chain [list [list $vr_track_a S $vr_track_b S $vr_clock_a D $vr_clock_b D] [list $vp_clock_a D $vp_clock_b D $vp_track_a S $vp_track_b S]] {
    set xs {}
    foreach {points terminal} $chain {
        draw::strip_to $points $terminal $chain_mid
        draw::via12 [draw::xof $points $terminal] $chain_mid
        lappend xs [draw::xof $points $terminal]
    }
    draw::hwire metal2 $chain_mid [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] 0.3
}
draw::netlabel vrm metal2 [expr {[draw::xof $vr_track_b S] + 0.3}] $chain_mid
draw::netlabel vpm metal2 [expr {[draw::xof $vp_clock_b D] + 0.3}] $chain_mid

# chain sinks drop to the mirror drains; the second C strip is the column
set vrs_x [draw::xof $vr_clock_b S]
set vps_x [draw::xof $vp_clock_a S]
foreach {first second low} [list $vr_clock_a $vr_clock_b $vrs_low $vp_clock_b $vp_clock_a $vps_low] {
    draw::strip_to $first S $chain_join
    draw::via12 [draw::xof $first S] $chain_join
    draw::via12 [draw::xof $second S] $chain_join
    draw::hwire metal2 $chain_join [expr {min([draw::xof $first S], [draw::xof $second S]) - 0.145}] \
        [expr {max([draw::xof $first S], [draw::xof $second S]) + 0.145}] 0.3
    draw::vwire metal1 [draw::xof $second S] $low [draw::yof $second S] 0.26
    draw::via12 [draw::xof $second S] $low
}
draw::hwire metal2 $vrs_low [expr {[lindex [dict get $sink_x V] 0] - 0.145}] [expr {$vrs_x + 0.145}] 0.3
draw::hwire metal2 $vps_low [expr {[lindex [dict get $sink_x P] 0] - 0.145}] [expr {$vps_x + 0.145}] 0.3
draw::netlabel vrs metal2 [expr {$vrs_x - 0.5}] $vrs_low
draw::netlabel vps metal2 [expr {$vps_x - 0.5}] $vps_low

# reference and replica drains down to the loop levels
foreach points [list $vr_track_a $vr_track_b] {
    draw::strip_to $points D $vr_band
    draw::via12 [draw::xof $points D] $vr_band
}
foreach points [list $vp_track_a $vp_track_b] {
    draw::strip_to $points D $vp_band
    draw::via12 [draw::xof $points D] $vp_band
}

# VBP sink up to its track
set vbp_x [expr {$vps_x + $column_step}]
draw::hwire metal2 $vbp_low [expr {[dict get $sink_x F] - 0.145}] [expr {$vbp_x + 0.145}] 0.3
draw::via12 $vbp_x $vbp_low
draw::vwire metal1 $vbp_x $vbp_low $vbp_y 0.26
draw::via12 $vbp_x $vbp_y

# compensation capacitor on IREF, full height
set comp [draw::device sg13_lv_nmos w $comp_w l $comp_l nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
lassign [draw::bbox $comp] cx0 cy0 cx1 cy1
set comp_x [expr {max($vbp_x, [draw::xof $vp_track_b S]) + 0.6}]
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

# zero resistor, turned so its gate pad faces right
set zero [draw::device sg13_lv_nmos w $zero_w l $zero_l nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
lassign [draw::bbox $zero] zx0 zy0 zx1 zy1
set zero_x [expr {$comp_right + 0.5}]
set zero_y [expr {$comp_bottom + $comp_w - ($zx1 - $zx0) - 0.6}]
set resistor [draw::place $zero zero0 $zero_x $zero_y 90]
draw::hwire metal1 [draw::yof $resistor D] [draw::xof $capacitor S] [draw::xof $resistor D] 0.26
draw::vwire metal1 [draw::xof $resistor S] 0 [draw::yof $resistor S] 0.26
draw::via12 [draw::xof $resistor G] [draw::yof $resistor G]
draw::vwire metal2 [draw::xof $resistor G] [draw::yof $resistor G] [expr {$template::height - 0.5}] 0.29
draw::via12 [draw::xof $resistor G] [expr {$template::height - 0.5}]
set zero_right [expr {$zero_x + $zy1 - $zy0}]

# follower: drains to VDD, sources to VBN, gates on IREF
set follower_unit [draw::device sg13_lv_nmos w $follower_w l $parts::pair_l nf 1 guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
set follower_terminals [draw::terminals $follower_unit]
set pad_y [expr {$follower_bottom - $pad_gap}]
set follower [draw::unit_row follow $follower_unit [string repeat F $follower_units] $row_x0 $parts::pair_pitch $pad_y]
set iref_y [expr {$pad_y - 0.065}]
foreach entry $follower {
    lassign $entry group points
    draw::strip_to $points D $rail_tie
    draw::via12 [draw::xof $points S] $vbn_strap
    draw::gate_via_down $points
}
set first_gate [draw::xof [lindex $follower 0 1] G]
set vbn_link 0.78
draw::hwire metal2 $vbn_strap [expr {$vbn_link - 0.145}] [expr {[draw::xof [lindex $follower end 1] S] + 0.145}] 0.3
draw::via12 $vbn_link $vbn_strap
draw::vwire metal1 $vbn_link $vbn_y $vbn_strap 0.26
draw::via12 $vbn_link $vbn_y

# IREF net: follower gates, replica drain, compensation gate, pin
draw::strip_to $data D $iref_y
draw::via12 [draw::xof $data D] $iref_y
set comp_gate_x [draw::xof $capacitor G]
draw::hwire metal2 $iref_y [expr {$first_gate - 0.145}] [expr {$comp_gate_x + 0.145}] 0.3
draw::vwire metal2 $comp_gate_x $iref_y $comp_gate_y 0.29
set low [expr {$iref_y - 0.15}]
cell::signal_pin IREF $iref_column $low [expr {$low + $template::pin_min_length}] input

# REFERENCE RESISTORS
# Five r-load rppd in series from VDD, joined head to head.
set reference [draw::device rppd w 1.0 l $reference_l bar 0 guard 0 vias 0]
lassign [draw::bbox $reference] rx0 ry0 rx1 ry1
set reference_terminals [draw::terminals $reference]
set chain_x [expr {$zero_right + 1.0}]
set chain_y [expr {$head_y - [draw::yof $reference_terminals R1]}]
set references {}
for {set index 0} {$index < $reference_units} {incr index} {
    lappend references [draw::place $reference ref$index [expr {$chain_x + $index * $resistor_pitch}] $chain_y]
}
draw::vwire metal1 [draw::xof [lindex $references 0] R1] $head_y $rail_tie 0.3
for {set index 0} {$index < $reference_units - 1} {incr index} {
    set head [expr {$index % 2 ? "R1" : "R2"}]
    set current [lindex $references $index]
    set next [lindex $references [expr {$index + 1}]]
    draw::hwire metal1 [draw::yof $current $head] [expr {[draw::xof $current $head] - 0.3}] [expr {[draw::xof $next $head] + 0.3}] 0.2
}
set last [lindex $references end]
draw::vwire metal1 [draw::xof $last R2] [draw::yof $last R2] $vr_band 0.26
draw::via12 [draw::xof $last R2] $vr_band
set chain_right [expr {$chain_x + ($reference_units - 1) * $resistor_pitch + $rx1 - $rx0}]

# VBN decoupling, under the reference resistors
set decap [draw::device sg13_lv_nmos w $decap_w l $decap_l nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
lassign [draw::bbox $decap] bx0 by0 bx1 by1
set decap_pitch [expr {$bx1 - $bx0 + 0.32}]
set decap_x0 $chain_x
set decaps [draw::unit_row decap $decap [string repeat C $decap_units] $decap_x0 $decap_pitch [expr {$vbn_y - 0.065}]]
foreach entry $decaps {
    lassign $entry group points
    draw::strip_to $points S 0
    draw::strip_to $points D 0
    draw::gate_via_up $points
}

# PMOS LOADS AND REPLICA
# The amplifier loads share one eight-finger device (gates on ad, drains
# ABBAABBA); the replica is two fingers of the latch load's device.
set oa_x [expr {$chain_right + 0.7}]
set ad_x [expr {$oa_x + $column_step}]
set loads [draw::device sg13_lv_pmos w $load_w l $load_l nf $load_fingers guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
lassign [draw::bbox $loads] lx0 ly0 lx1 ly1
set load_x [expr {$ad_x + 0.1}]
set load_points [draw::fingers $loads $load_fingers]
set load_y [expr {$pmos_diff_top - [draw::yof $load_points D0] - $load_w / 2.0}]
set load [draw::place_fingers $loads loads0 $load_x $load_y $load_fingers]
set gate_y [draw::yof $load G0]

set replica_pmos [draw::device sg13_lv_pmos w $replica_finger_w l $parts::pair_l nf $replica_fingers guard 0 topc 0 botc 1 viasrc 0 viadrn 0 viagate 0]
lassign [draw::bbox $replica_pmos] mx0 my0 mx1 my1
set replica_pmos_x [expr {$load_x + $lx1 - $lx0 + 0.3}]
set replica_pmos_points [draw::fingers $replica_pmos $replica_fingers]
set replica_pmos_y [expr {$gate_y - [draw::yof $replica_pmos_points G0]}]
set replica_load [draw::place_fingers $replica_pmos mpr0 $replica_pmos_x $replica_pmos_y $replica_fingers]
set well_right [expr {$replica_pmos_x + $mx1 - $mx0}]

# well and its tap
set well_bottom $load_y
set tap_y [draw::nwell_top_tap $load_x $well_bottom $well_right [expr {$pmos_diff_top + 0.95}] $rail_tie]

# sources up to the tap
# The replica's outer strips, D0 and D2 to the generator, are its sources,
# so its drain (vp) is the one middle strip.
for {set index 1} {$index < $load_fingers} {incr index 2} {
    draw::vwire metal1 [draw::xof $load S$index] [draw::yof $load S$index] $tap_y 0.26
}
foreach name {D0 D2} {
    draw::vwire metal1 [draw::xof $replica_load $name] [draw::yof $replica_load $name] $tap_y 0.26
}

# load drains on ad and oa
# A drain strip serves the fingers on both its sides, which share a net.
set drains [dict create ad {} oa {}]
for {set index 0} {$index <= $load_fingers} {incr index 2} {
    set finger [expr {min($index, $load_fingers - 1)}]
    set net [lindex $load_drains $finger]
    set y [expr {$net eq "ad" ? $ad_high : $oa_high}]
    draw::via12 [draw::xof $load D$index] $y
    dict lappend drains $net [draw::xof $load D$index]
}
draw::hwire metal2 $ad_high [expr {$ad_x - 0.145}] [expr {[tcl::mathfunc::max {*}[dict get $drains ad]] + 0.145}] 0.3

# load gates on ad
set last_gate [draw::xof $load G[expr {$load_fingers - 1}]]
draw::hwire metal1 $gate_y [expr {$ad_x - 0.13}] [expr {$last_gate + 0.48}] 0.16

# replica load: gates to VBP, middle strip (vp) up and over to the loop level
draw::hwire metal1 [draw::yof $replica_load G0] [expr {[draw::xof $replica_load G0] - 0.13}] \
    [expr {[draw::xof $replica_load G1] + 0.13}] 0.16
set vbp_drop_x [draw::xof $replica_load S1]
draw::vwire metal1 $vbp_drop_x $vbp_y [draw::yof $replica_load G0] 0.26
draw::via12 $vbp_drop_x $vbp_y
set vp_via [expr {[draw::yof $replica_load S1] + 0.6}]
draw::vwire metal1 [draw::xof $replica_load S1] [draw::yof $replica_load S1] $vp_via 0.26
draw::via12 [draw::xof $replica_load S1] $vp_via
draw::vwire metal2 [draw::xof $replica_load S1] $vp_band $vp_via 0.3

# ERROR AMPLIFIER PAIR
# A units are MA1 (vp, drains on ad), B units MA2 (vr, drains on oa).
set amp_unit [parts::unit $amp_w $amp_l]
set amp [draw::unit_row amp $amp_unit $amp_pattern [expr {$ad_x + 0.5}] $amp_pitch [expr {$vbn_y - 0.065}]]
set amp_x [dict create S {} A {} B {}]
foreach entry $amp {
    lassign $entry group points
    if {$group eq "D"} {
        draw::strip_to $points S 0
        draw::strip_to $points D 0
        draw::tie_dummy $points $amp_w
        continue
    }
    draw::via12 [draw::xof $points S] $at_low
    dict lappend amp_x S [draw::xof $points S]
    set band [expr {$group eq "A" ? $vp_band : $vr_band}]
    set drain_low [expr {$group eq "A" ? $ad_low : $oa_low}]
    draw::via12 [draw::xof $points D] $drain_low
    dict lappend amp_x $group [draw::xof $points D]
    draw::vwire metal1 [draw::xof $points G] [draw::yof $points G] $band 0.26
    draw::via12 [draw::xof $points G] $band
    dict lappend amp_x gate$group [draw::xof $points G]
}
draw::hwire metal2 $at_low [expr {[dict get $sink_x T] - 0.145}] [expr {[tcl::mathfunc::max {*}[dict get $amp_x S]] + 0.145}] 0.3
draw::hwire metal2 $ad_low [expr {$ad_x - 0.145}] [expr {[tcl::mathfunc::max {*}[dict get $amp_x A]] + 0.145}] 0.3
draw::hwire metal2 $oa_low [expr {$oa_x - 0.145}] [expr {[tcl::mathfunc::max {*}[dict get $amp_x B]] + 0.145}] 0.3
draw::netlabel at metal2 [expr {[tcl::mathfunc::min {*}[dict get $amp_x S]] + 0.3}] $at_low

# ad and oa columns from the pair up to the loads
draw::via12 $ad_x $ad_low
draw::vwire metal1 $ad_x $ad_low $ad_high 0.26
draw::via12 $ad_x $ad_high
draw::via12 $oa_x $oa_low
draw::vwire metal1 $oa_x $oa_low $oa_high 0.26
draw::via12 $oa_x $oa_high
draw::netlabel ad metal2 [expr {$ad_x + 0.6}] $ad_high

# loop levels
draw::hwire metal2 $vr_band [expr {[draw::xof $vr_track_a D] - 0.145}] \
    [expr {max([tcl::mathfunc::max {*}[dict get $amp_x gateB]], [draw::xof $last R2]) + 0.145}] 0.3
draw::hwire metal2 $vp_band [expr {[draw::xof $vp_track_a D] - 0.145}] [expr {[draw::xof $replica_load S1] + 0.15}] 0.3
draw::netlabel vr metal2 [expr {[draw::xof $vr_track_b D] + 0.4}] $vr_band
draw::netlabel vp metal2 [expr {[draw::xof $vp_track_b D] + 0.4}] $vp_band

# COMPENSATION AND FOLLOWER
set zero_r [draw::device rppd w 1.0 l $zero_r_l bar 0 guard 0 vias 0]
set zero_r_terminals [draw::terminals $zero_r]
set zero_r_x [expr {$well_right + 0.8}]
set zero_r_y [expr {$head_y - [draw::yof $zero_r_terminals R1]}]
set rz [draw::place $zero_r rz0 $zero_r_x $zero_r_y]
set rz_x [draw::xof $rz R1]
draw::hwire metal2 $oa_high [expr {$oa_x - 0.145}] [expr {$rz_x + 0.145}] 0.3
draw::via12 $rz_x [draw::yof $rz R2]
draw::vwire metal2 $rz_x [draw::yof $rz R2] $oa_high 0.3
draw::via12 $rz_x [draw::yof $rz R1]
draw::netlabel oa metal2 [expr {$rz_x - 0.6}] $oa_high

# follower of the loop: drains to VDD, sources to VBP, gates on oa
set out_x [expr {$zero_r_x + 1.6}]
set out_gate_y [expr {$pad_y - 0.065}]
set out_strap $vbn_strap
set out [draw::unit_row vbpfollow $follower_unit [string repeat O $out_units] $out_x $parts::pair_pitch $pad_y]
set out_sources {}
foreach entry $out {
    lassign $entry group points
    draw::strip_to $points D $rail_tie
    draw::via12 [draw::xof $points S] $out_strap
    lappend out_sources [draw::xof $points S]
    draw::gate_via_down $points
}
draw::hwire metal2 $out_gate_y [expr {$rz_x - 0.15}] [expr {[draw::xof [lindex $out end 1] G] + 0.145}] 0.3
set out_link [expr {[lindex $out_sources end] + 0.6}]
draw::hwire metal2 $out_strap [expr {[lindex $out_sources 0] - 0.145}] [expr {$out_link + 0.145}] 0.3
draw::via12 $out_link $out_strap
draw::vwire metal1 $out_link $vbp_y $out_strap 0.26
draw::via12 $out_link $vbp_y

# compensation capacitor from ca to VSS
set cc [draw::device sg13_lv_nmos w $cc_w l $cc_l nf 1 guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
lassign [draw::bbox $cc] kx0 ky0 kx1 ky1
set cc_terminals [draw::terminals $cc]
set cc_pad [expr {$cc_bottom + $cc_w + [draw::yof $cc_terminals G] - [draw::yof $cc_terminals D] - $cc_w / 2.0}]
set cc_x0 [expr {$out_link + 0.6}]
set cc_pitch [expr {$kx1 - $kx0 + 0.32}]
set ccs [draw::unit_row cc $cc [string repeat C $cc_units] $cc_x0 $cc_pitch $cc_pad]
set ca_y [expr {$cc_pad + 0.065}]
foreach entry $ccs {
    lassign $entry group points
    draw::strip_to $points S 0
    draw::strip_to $points D 0
    draw::gate_via_up $points
}
draw::hwire metal2 $ca_y [expr {$rz_x - 0.15}] [expr {[draw::xof [lindex $ccs end 1] G] + 0.145}] 0.3
draw::vwire metal2 $rz_x $ca_y [draw::yof $rz R1] 0.3
draw::netlabel ca metal2 [expr {$rz_x + 1.0}] $ca_y
set cc_right [expr {$cc_x0 + ($cc_units - 1) * $cc_pitch + $kx1 - $kx0}]
if {$cc_right > $width - 0.7} {error "cml_bias: the capacitor ends at $cc_right, too close to the ring; add columns"}

# substrate ring, open at the top where VDD comes down
# Its sides are the cell's edge ties.
draw::ring $template::tie_x $template::tap_y [expr {$width - $template::tie_x}] $template::tie_top 0.16 open

cell::finish $outdir
quit -noprompt
