namespace eval template {
    # CELL GRID
    variable track 0.42
    variable height_tracks 36
    variable height [expr {$track * $height_tracks}]
    variable xgrid 0.48
    variable mfg_grid 0.005

    # RAILS
    # The kit's tech LEF allows 1 mA per um of Metal1 (DCCURRENTDENSITY
    # AVERAGE 1) and gives 0.135 Ohm/sq, which size the rails and the strap
    # spacing in the datasheet.
    variable rail_layer metal1
    variable rail_width 1.26
    variable rail_jmax_ma_per_um 1.0
    variable rail_sheet_ohm 0.135

    # BIAS TRACKS
    # The kit's tech LEF gives Metal2 0.103 Ohm/sq, for the resistance of
    # the VBN line along a row.
    variable track_layer metal2
    variable track_names {VBN VBP STBY}
    variable track_width 0.30
    variable track_sheet_ohm 0.103
    variable track_first_y 5.46
    variable track_pitch 0.84

    # SIGNAL PINS
    variable pin_layer metal2
    variable pin_width 0.30
    variable pin_min_length 0.84
    variable pin_min_y 7.50
}

proc template::track_y {name} {
    variable track_names
    variable track_first_y
    variable track_pitch
    set index [lsearch -exact $track_names $name]
    if {$index < 0} {error "no bias track named $name"}
    return [expr {$track_first_y + $index * $track_pitch}]
}
