namespace eval placement {
    # ROWS
    # Each row is listed from the left. Row 0 stands on the core's lower
    # edge and every odd row is flipped onto the VDD rail below it.
    variable rows {
        {bias input_buffer first_master_latch}
        {output_buffer second_slave_latch second_master_latch second_clock_buffer stage_buffer first_slave_latch}
    }
    variable core_columns 276    ;# 132.48 um, the longer row
    variable column 0.48
    variable row_height 15.12

    # PACKING
    # Sizes are integer database units, so that abutted cells meet exactly.
    # masters maps each instance of the design to its cell, widths each
    # cell to its LEF width. The result lists {instance x y orientation}.
    proc pack {rows masters widths core_x core_y core_width row_height} {
        set placed {}
        dict for {instance master} $masters {
            if {![dict exists $widths $master]} {
                error "placement: no LEF gives the size of $master (instance $instance)"
            }
        }
        set result {}
        set index 0
        foreach row $rows {
            set x $core_x
            set y [expr {$core_y + $index * $row_height}]
            set orientation [expr {$index % 2 ? "MX" : "R0"}]
            foreach instance $row {
                if {![dict exists $masters $instance]} {
                    error "placement: row $index names $instance, which the design does not have"
                }
                if {[dict exists $placed $instance]} {
                    error "placement: $instance stands in rows [dict get $placed $instance] and $index"
                }
                dict set placed $instance $index
                lappend result [list $instance $x $y $orientation]
                incr x [dict get $widths [dict get $masters $instance]]
            }
            if {$x > $core_x + $core_width} {
                error [format "placement: row %d ends %d database units past the core's right edge (row %d, core %d wide)" \
                    $index [expr {$x - $core_x - $core_width}] [expr {$x - $core_x}] $core_width]
            }
            incr index
        }
        set missing {}
        dict for {instance master} $masters {
            if {![dict exists $placed $instance]} {lappend missing "$instance ($master)"}
        }
        if {[llength $missing] > 0} {
            error "placement: no row places [join $missing {, }]"
        }
        return $result
    }

    # CORE
    # The core in database units: {width height}.
    proc core {units} {
        variable rows
        variable core_columns
        variable column
        variable row_height
        return [list [expr {round($core_columns * $column * $units)}] \
            [expr {round([llength $rows] * $row_height * $units)}]]
    }

    # OPENDB
    # setOrient turns an instance about its origin, so each instance is
    # moved by its bounding box once its orientation is set.
    proc apply {block} {
        variable rows
        variable row_height
        set units [$block getDefUnits]
        set core [$block getCoreArea]
        set masters {}
        set widths {}
        foreach instance [$block getInsts] {
            set master [$instance getMaster]
            dict set masters [$instance getName] [$master getName]
            dict set widths [$master getName] [$master getWidth]
        }
        set placements [pack $rows $masters $widths [$core xMin] [$core yMin] \
            [$core dx] [expr {round($row_height * $units)}]]
        foreach placement $placements {
            lassign $placement name x y orientation
            set instance [$block findInst $name]
            $instance setOrient $orientation
            set box [$instance getBBox]
            lassign [$instance getLocation] origin_x origin_y
            $instance setLocation [expr {$x + $origin_x - [$box xMin]}] [expr {$y + $origin_y - [$box yMin]}]
            $instance setPlacementStatus FIRM
        }
        return $placements
    }

    # STRAPS
    # A rail fed from both ends may run the strap rule's length between
    # straps, and a row's end past its last strap half of it. Returns the
    # worst of these lengths, doubled at the ends.
    proc strap_span {centres x0 x1} {
        if {[llength $centres] == 0} {error "placement: no strap on the rail"}
        set centres [lsort -real $centres]
        set worst [expr {2.0 * max(0.0, [lindex $centres 0] - $x0)}]
        set worst [expr {max($worst, 2.0 * max(0.0, $x1 - [lindex $centres end]))}]
        foreach left [lrange $centres 0 end-1] right [lrange $centres 1 end] {
            set worst [expr {max($worst, $right - $left)}]
        }
        return $worst
    }
}
