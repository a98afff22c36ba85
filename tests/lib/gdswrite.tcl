namespace eval gdswrite {
    # one database unit is one nanometre
    variable micron 0.001
}

proc gdswrite::record {type datatype {body ""}} {
    return [binary format Scc [expr {4 + [string length $body]}] $type $datatype]$body
}

proc gdswrite::text_record {type text} {
    if {[string length $text] % 2} {append text \x00}
    return [record $type 6 $text]
}

proc gdswrite::real8 {value} {
    if {$value == 0} {return [binary format x8]}
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs($value)}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {round($value * 2**56)}]
    return [binary format c [expr {$sign | $exponent}]][string range [binary format W $mantissa] 1 end]
}

proc gdswrite::coordinates {values} {
    variable micron
    return [lmap value $values {expr {round($value / $micron)}}]
}

# Cells are pairs of a name and its shapes, in microns: {boundary LAYER
# DATATYPE X0 Y0 X1 Y1}, {polygon LAYER DATATYPE X0 Y0 X1 Y1 X2 Y2 ...},
# {path LAYER DATATYPE WIDTH X0 Y0 X1 Y1 ...}, {text LAYER TEXTTYPE X Y
# STRING}, {sref CELL X Y ?mirror? ?angle DEGREES?} and {aref CELL COLUMNS
# ROWS X Y COLUMN_STEP ROW_STEP}. A mirror reflects about x before the
# turn, as GDSII does.
proc gdswrite::write {path cells} {
    variable micron
    set stamp [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set data [record 0 2 [binary format S 600]]
    append data [record 1 2 $stamp] [text_record 2 [lindex $cells 0]]
    append data [record 3 5 [real8 $micron][real8 [expr {$micron * 1e-6}]]]
    foreach {cell shapes} $cells {
        append data [record 5 2 $stamp] [text_record 6 $cell] [elements $shapes] [record 7 0]
    }
    append data [record 4 0]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

proc gdswrite::elements {shapes} {
    set data ""
    foreach shape $shapes {
        switch -- [lindex $shape 0] {
            boundary {
                lassign $shape - layer datatype x0 y0 x1 y1
                set xy [coordinates [list $x0 $y0 $x0 $y1 $x1 $y1 $x1 $y0 $x0 $y0]]
                append data [record 8 0] [record 13 2 [binary format S $layer]] \
                    [record 14 2 [binary format S $datatype]] [record 16 3 [binary format I* $xy]] \
                    [record 17 0]
            }
            polygon {
                lassign $shape - layer datatype
                set xy [coordinates [concat [lrange $shape 3 end] [lrange $shape 3 4]]]
                append data [record 8 0] [record 13 2 [binary format S $layer]] \
                    [record 14 2 [binary format S $datatype]] [record 16 3 [binary format I* $xy]] \
                    [record 17 0]
            }
            path {
                lassign $shape - layer datatype width
                set xy [coordinates [lrange $shape 4 end]]
                append data [record 9 0] [record 13 2 [binary format S $layer]] \
                    [record 14 2 [binary format S $datatype]] \
                    [record 15 3 [binary format I [coordinates [list $width]]]] \
                    [record 16 3 [binary format I* $xy]] [record 17 0]
            }
            text {
                lassign $shape - layer texttype x y string
                append data [record 12 0] [record 13 2 [binary format S $layer]] \
                    [record 22 2 [binary format S $texttype]] \
                    [record 16 3 [binary format I* [coordinates [list $x $y]]]] \
                    [text_record 25 $string] [record 17 0]
            }
            sref {
                lassign $shape - cell x y
                append data [record 10 0] [text_record 18 $cell] [transformation [lrange $shape 4 end]] \
                    [record 16 3 [binary format I* [coordinates [list $x $y]]]] [record 17 0]
            }
            aref {
                lassign $shape - cell columns rows x y column_step row_step
                set xy [coordinates [list $x $y [expr {$x + $columns * $column_step}] $y \
                    $x [expr {$y + $rows * $row_step}]]]
                append data [record 11 0] [text_record 18 $cell] \
                    [record 19 2 [binary format SS $columns $rows]] \
                    [record 16 3 [binary format I* $xy]] [record 17 0]
            }
            default {
                error "unknown shape kind [lindex $shape 0]"
            }
        }
    }
    return $data
}

# STRANS and ANGLE records of a placement's options
proc gdswrite::transformation {options} {
    set flags 0
    set angle 0
    if {[lindex $options 0] eq "mirror"} {
        set flags 0x8000
        set options [lrange $options 1 end]
    }
    if {[lindex $options 0] eq "angle"} {
        set angle [lindex $options 1]
        set options [lrange $options 2 end]
    }
    if {[llength $options] > 0} {error "unknown placement options '$options'"}
    if {$flags == 0 && $angle == 0} {return ""}
    set data [record 26 1 [binary format S $flags]]
    if {$angle != 0} {append data [record 28 5 [real8 $angle]]}
    return $data
}

# In a shape list file each "cell NAME" line starts a cell, followed by
# its shape lines as above; blank lines and lines starting with # are
# skipped.
proc gdswrite::read_shapes {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set cells {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {continue}
        set count [llength $words]
        switch -- [lindex $words 0] {
            cell {
                set form_ok [expr {$count == 2}]
                set numeric {}
            }
            boundary {
                set form_ok [expr {$count == 7}]
                set numeric [lrange $words 1 6]
            }
            polygon {
                set form_ok [expr {$count >= 9 && $count % 2 == 1}]
                set numeric [lrange $words 1 end]
            }
            path {
                set form_ok [expr {$count >= 8 && $count % 2 == 0}]
                set numeric [lrange $words 1 end]
            }
            text {
                set form_ok [expr {$count == 6}]
                set numeric [lrange $words 1 4]
            }
            sref {
                set form_ok [regexp {^sref \S+ \S+ \S+( mirror)?( angle \S+)?$} [join $words]]
                set numeric [lrange $words 2 3]
                set angle [lsearch -exact -start 4 $words angle]
                if {$angle > 0} {lappend numeric [lindex $words $angle+1]}
            }
            aref {
                set form_ok [expr {$count == 8 && [string is integer -strict [lindex $words 2]] &&
                    [string is integer -strict [lindex $words 3]]}]
                set numeric [lrange $words 4 7]
            }
            default {
                error "$path line $number: unknown shape '[lindex $words 0]'"
            }
        }
        foreach value $numeric {
            if {![string is double -strict $value]} {set form_ok 0}
        }
        if {!$form_ok} {
            error "$path line $number: malformed '$line'"
        }
        if {[lindex $words 0] eq "cell"} {
            set cell [lindex $words 1]
            if {[dict exists $cells $cell]} {error "$path line $number: cell $cell appears twice"}
            dict set cells $cell {}
        } elseif {[dict size $cells] == 0} {
            error "$path line $number: shape before any cell line"
        } else {
            dict lappend cells $cell $words
        }
    }
    if {[dict size $cells] == 0} {error "$path has no cell line"}
    return $cells
}

proc gdswrite::from_shapes {shapes_path gds_path} {
    write $gds_path [read_shapes $shapes_path]
}
