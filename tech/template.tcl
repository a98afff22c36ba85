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

namespace eval template {
    # EDGE TIES
    # Every cell has a p+ tap along its bottom edge and a p+ tie up each
    # side, whose Activ and pSD run to the edge, so that the ties of two
    # neighbours merge into one. The left tie is the guard ring's side.
    # Contacts sit clear of the edges, since a neighbour's cuts need not
    # line up with ours.
    variable contact_width 0.16
    variable tap_y 0.18           ;# centre of the tap's contact strip
    variable tie_x 0.27           ;# centre of a side tie's contact strip, from its edge
    variable tie_top 14.0         ;# top end of the side ties, and the guard ring's top side
    variable activ_over_contact 0.07
    variable psd_over_activ 0.03  ;# the kit's Magic output grows pSD by this over p+ Activ

    # EDGE RULE
    # Within its clearance of an edge a layer is drawn only in its bands,
    # which run to the edge in every cell, so that the shapes of two
    # neighbours either merge or stand a whole spacing apart. A clearance
    # is half the layer's largest spacing rule rounded up to the grid,
    # except GatPoly, which keeps 0.15 so that a neighbour's pSD band
    # stays 0.30 from an NFET gate (pSD.j). PolyRes and HeatRes only mark
    # a resistor's GatPoly and have no spacing rule of their own.
    variable edge_layers {
        Activ    {gds {1 0}   clearance 0.105}
        GatPoly  {gds {5 0}   clearance 0.15}
        Cont     {gds {6 0}   clearance 0.10}
        Metal1   {gds {8 0}   clearance 0.11}
        Metal2   {gds {10 0}  clearance 0.12}
        pSD      {gds {14 0}  clearance 0.155}
        Via1     {gds {19 0}  clearance 0.11}
        SalBlock {gds {28 0}  clearance 0.21}
        NWell    {gds {31 0}  clearance 0.31}
        HeatRes  {gds {52 0}  clearance 0}
        EXTBlock {gds {111 0} clearance 0.155}
        PolyRes  {gds {128 0} clearance 0}
    }
}

# Bands of a layer along one edge (left, right, bottom or top), as y
# ranges. A band of the left or right edge is drawn to the edge over its
# range; one of the bottom or top edge is drawn over the whole width.
proc template::edge_bands {layer edge} {
    variable rail_width
    variable height
    variable track_names
    variable track_width
    variable tie_top
    variable tap_y
    variable contact_width
    variable activ_over_contact
    variable psd_over_activ
    set half_rail [expr {$rail_width / 2.0}]
    set activ_top [expr {$tie_top + $contact_width / 2.0 + $activ_over_contact}]
    set tap_activ_top [expr {$tap_y + $contact_width / 2.0 + $activ_over_contact}]
    switch -- $edge {
        left - right {
            switch -- $layer {
                Metal1 {
                    return [list [list [expr {-$half_rail}] $half_rail] \
                        [list [expr {$height - $half_rail}] [expr {$height + $half_rail}]]]
                }
                Metal2 {
                    set half [expr {$track_width / 2.0}]
                    return [lmap track $track_names {
                        list [expr {[track_y $track] - $half}] [expr {[track_y $track] + $half}]
                    }]
                }
                Activ {return [list [list 0 $activ_top]]}
                pSD {return [list [list [expr {-$psd_over_activ}] [expr {$activ_top + $psd_over_activ}]]]}
            }
        }
        bottom {
            switch -- $layer {
                Metal1 {return [list [list [expr {-$half_rail}] $half_rail]]}
                Activ {return [list [list 0 $tap_activ_top]]}
                pSD {return [list [list [expr {-$psd_over_activ}] [expr {$tap_activ_top + $psd_over_activ}]]]}
            }
        }
        top {
            if {$layer eq "Metal1"} {
                return [list [list [expr {$height - $half_rail}] [expr {$height + $half_rail}]]]
            }
        }
        default {error "no cell edge named $edge"}
    }
    return {}
}
