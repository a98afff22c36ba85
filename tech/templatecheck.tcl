source [file join [file dirname [file normalize [info script]]] template.tcl]

namespace eval templatecheck {
    # GDS layers of the kit: drawing, pin and label datatypes
    variable gds_layers {
        metal1 {layer 8 pin 2 label 25}
        metal2 {layer 10 pin 2 label 25}
    }
    variable boundary_layer {189 4}

    # Coordinates are compared in microns as doubles; one thousandth of the
    # manufacturing grid absorbs the rounding of products such as a width
    # of 47 columns.
    variable tolerance [expr {$::template::mfg_grid / 1000.0}]

    variable problems {}
    variable words {}
    variable position 0
    variable line_number 0
    variable records {}
    variable record_index 0

    # name and data type of every GDSII record the reader accepts
    variable record_types {
        0 {HEADER 2}       1 {BGNLIB 2}      2 {LIBNAME 6}     3 {UNITS 5}
        4 {ENDLIB 0}       5 {BGNSTR 2}      6 {STRNAME 6}     7 {ENDSTR 0}
        8 {BOUNDARY 0}     9 {PATH 0}       10 {SREF 0}       11 {AREF 0}
        12 {TEXT 0}       13 {LAYER 2}      14 {DATATYPE 2}   15 {WIDTH 3}
        16 {XY 3}         17 {ENDEL 0}      18 {SNAME 6}      19 {COLROW 2}
        21 {NODE 0}       22 {TEXTTYPE 2}   23 {PRESENTATION 1} 25 {STRING 6}
        26 {STRANS 1}     27 {MAG 5}        28 {ANGLE 5}      31 {REFLIBS 6}
        32 {FONTS 6}      33 {PATHTYPE 2}   34 {GENERATIONS 2} 35 {ATTRTABLE 6}
        38 {ELFLAGS 1}    42 {NODETYPE 2}   43 {PROPATTR 2}   44 {PROPVALUE 6}
        45 {BOX 0}        46 {BOXTYPE 2}    47 {PLEX 3}       48 {BGNEXTN 3}
        49 {ENDEXTN 3}    54 {FORMAT 2}     55 {MASK 6}       56 {ENDMASKS 0}
        57 {LIBDIRSIZE 2} 58 {SRFNAME 6}    59 {LIBSECUR 2}
    }
}

# HELPERS
proc templatecheck::unreadable {message} {
    return -code error -errorcode {TEMPLATECHECK UNREADABLE} $message
}

proc templatecheck::problem {message} {
    variable problems
    lappend problems $message
}

proc templatecheck::um {value} {
    return [format %.3f $value]
}

proc templatecheck::same {a b} {
    variable tolerance
    return [expr {abs($a - $b) < $tolerance}]
}

proc templatecheck::ongrid {value step} {
    variable tolerance
    set steps [expr {$value / $step}]
    return [expr {abs($steps - round($steps)) * $step < $tolerance}]
}

proc templatecheck::read_file {path kind {mode r}} {
    if {![file isfile $path]} {
        unreadable "cannot read $kind $path: no such file"
    }
    if {[catch {open $path $mode} channel]} {
        unreadable "cannot read $kind $path: $channel"
    }
    set data [read $channel]
    close $channel
    return $data
}

# LEF READER
# Statements are read word by word as the LEF grammar has them; anything
# outside the few statements listed here makes the file unreadable.
proc templatecheck::lef_words {path} {
    set words {}
    set number 0
    foreach line [split [read_file $path LEF] \n] {
        incr number
        regsub {#.*} $line {} line
        foreach word [regexp -all -inline {\S+} $line] {
            lappend words [list $word $number]
        }
    }
    return $words
}

proc templatecheck::take {context} {
    variable words
    variable position
    variable line_number
    if {$position >= [llength $words]} {unreadable "LEF ends after line $line_number, inside $context"}
    lassign [lindex $words $position] word line_number
    incr position
    return $word
}

proc templatecheck::rest {keyword} {
    set values {}
    while {[set word [take "the $keyword statement"]] ne ";"} {
        lappend values $word
    }
    return $values
}

proc templatecheck::lef_error {message} {
    variable line_number
    unreadable "LEF line $line_number: $message"
}

proc templatecheck::numbers {values count keyword} {
    if {[llength $values] != $count} {
        lef_error "$keyword needs $count numbers, got '[join $values]'"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            lef_error "$keyword has '$value' where a number belongs"
        }
    }
    return $values
}

proc templatecheck::one_word {values keyword} {
    if {[llength $values] != 1} {lef_error "$keyword takes one word, got '[join $values]'"}
    return [lindex $values 0]
}

proc templatecheck::read_lef {path} {
    variable words [lef_words $path]
    variable position 0
    set macros {}
    set ended 0
    while {!$ended && $position < [llength $words]} {
        set keyword [take "the library"]
        switch -- $keyword {
            VERSION - NOWIREEXTENSIONATPIN - DIVIDERCHAR - BUSBITCHARS - NAMESCASESENSITIVE {
                rest $keyword
            }
            MACRO {
                lappend macros [read_macro [take MACRO]]
            }
            END {
                set name [take END]
                if {$name ne "LIBRARY"} {lef_error "END $name outside any MACRO"}
                set ended 1
            }
            default {
                lef_error "unexpected statement $keyword"
            }
        }
    }
    if {!$ended} {unreadable "LEF ends without END LIBRARY"}
    if {$position < [llength $words]} {
        take "the library"
        lef_error "text after END LIBRARY"
    }
    if {[llength $macros] != 1} {unreadable "LEF holds [llength $macros] macros, expected one"}
    return [lindex $macros 0]
}

proc templatecheck::read_macro {name} {
    set macro [dict create name $name pins {}]
    while 1 {
        set keyword [take "MACRO $name"]
        switch -- $keyword {
            CLASS {
                dict set macro class [rest CLASS]
            }
            FOREIGN - SYMMETRY {
                rest $keyword
            }
            ORIGIN {
                dict set macro origin [numbers [rest ORIGIN] 2 ORIGIN]
            }
            SIZE {
                set values [rest SIZE]
                if {[llength $values] != 3 || [lindex $values 1] ne "BY"} {
                    lef_error "SIZE is '[join $values]', not 'width BY height'"
                }
                dict set macro size [numbers [lreplace $values 1 1] 2 SIZE]
            }
            PIN {
                set pin [take PIN]
                if {[dict exists $macro pins $pin]} {lef_error "PIN $pin appears twice"}
                dict set macro pins $pin [read_pin $pin]
            }
            OBS {
                while {[take OBS] ne "END"} {}
            }
            END {
                set closing [take "MACRO $name"]
                if {$closing ne $name} {lef_error "MACRO $name closed by END $closing"}
                return $macro
            }
            default {
                lef_error "unexpected statement $keyword in MACRO $name"
            }
        }
    }
}

proc templatecheck::read_pin {name} {
    set rects {}
    while 1 {
        set keyword [take "PIN $name"]
        switch -glob -- $keyword {
            DIRECTION - USE - SHAPE {
                one_word [rest $keyword] $keyword
            }
            ANTENNA* {
                rest $keyword
            }
            PORT {
                lappend rects {*}[read_port $name]
            }
            END {
                set closing [take "PIN $name"]
                if {$closing ne $name} {lef_error "PIN $name closed by END $closing"}
                return $rects
            }
            default {
                lef_error "unexpected statement $keyword in PIN $name"
            }
        }
    }
}

proc templatecheck::read_port {pin} {
    set layer ""
    set rects {}
    while 1 {
        set keyword [take "PORT of PIN $pin"]
        switch -- $keyword {
            LAYER {
                set layer [one_word [rest LAYER] LAYER]
            }
            RECT {
                if {$layer eq ""} {lef_error "RECT before any LAYER in PIN $pin"}
                lassign [numbers [rest RECT] 4 RECT] x0 y0 x1 y1
                lappend rects [list $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
                    [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
            }
            END {
                return $rects
            }
            default {
                lef_error "unsupported statement $keyword in PORT of PIN $pin"
            }
        }
    }
}

# GDS READER
proc templatecheck::real8 {bytes} {
    binary scan $bytes cu8 octets
    set first [lindex $octets 0]
    set mantissa 0
    foreach octet [lrange $octets 1 end] {
        set mantissa [expr {$mantissa * 256 + $octet}]
    }
    set value [expr {$mantissa / 2.0**56 * 16.0**(($first & 0x7f) - 64)}]
    return [expr {$first & 0x80 ? -$value : $value}]
}

proc templatecheck::record_values {name datatype body offset} {
    set length [string length $body]
    set sizes {0 0 1 2 2 2 3 4 5 8 6 1}
    set size [dict get $sizes $datatype]
    if {($size == 0 && $length > 0) || ($size > 0 && $length % $size != 0)} {
        unreadable "GDS record $name at byte $offset has $length data bytes"
    }
    switch -- $datatype {
        0 {return {}}
        1 - 2 {binary scan $body S* values}
        3 {binary scan $body I* values}
        5 {
            set values {}
            for {set start 0} {$start < $length} {incr start 8} {
                lappend values [real8 [string range $body $start [expr {$start + 7}]]]
            }
        }
        6 {set values [string trimright $body \x00]}
    }
    return $values
}

proc templatecheck::gds_records {data} {
    variable record_types
    set size [string length $data]
    set offset 0
    set records {}
    while {$offset < $size} {
        if {$size - $offset < 4} {
            unreadable "GDS truncated: [expr {$size - $offset}] bytes at byte $offset are less than a record header"
        }
        binary scan $data @${offset}Sucucu length type datatype
        if {$length < 4 || $length % 2} {
            unreadable "GDS record at byte $offset has length $length"
        }
        if {$offset + $length > $size} {
            unreadable "GDS truncated: record at byte $offset needs $length bytes, [expr {$size - $offset}] left"
        }
        if {![dict exists $record_types $type]} {
            unreadable "GDS record type $type at byte $offset is unknown"
        }
        lassign [dict get $record_types $type] name expected
        if {$datatype != $expected} {
            unreadable "GDS record $name at byte $offset has data type $datatype, expected $expected"
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        lappend records [list $name [record_values $name $datatype $body $offset]]
        incr offset $length
        if {$name eq "ENDLIB"} {break}
    }

    # Streams may be padded with zeros to a block size after ENDLIB.
    if {[string trimright [string range $data $offset end] \x00] ne ""} {
        unreadable "GDS has data after ENDLIB at byte $offset"
    }
    return $records
}

proc templatecheck::next_record {context} {
    variable records
    variable record_index
    if {$record_index >= [llength $records]} {unreadable "GDS ends inside $context"}
    set record [lindex $records $record_index]
    incr record_index
    return $record
}

proc templatecheck::read_gds {path} {
    variable records [gds_records [read_file $path GDS rb]]
    variable record_index 0

    # library header
    foreach expected {HEADER BGNLIB} {
        lassign [next_record "the library header"] name
        if {$name ne $expected} {unreadable "GDS has $name where $expected belongs"}
    }
    while 1 {
        lassign [next_record "the library header"] name values
        switch -- $name {
            LIBNAME - REFLIBS - FONTS - ATTRTABLE - GENERATIONS - FORMAT - MASK - ENDMASKS -
            LIBDIRSIZE - SRFNAME - LIBSECUR {}
            UNITS {break}
            default {unreadable "GDS has $name in the library header"}
        }
    }
    if {[llength $values] != 2 || [lindex $values 1] <= 0} {unreadable "GDS UNITS record is '$values'"}
    set library [dict create micron [expr {[lindex $values 1] * 1e6}] structures {}]

    # structures
    while 1 {
        lassign [next_record "the library"] name
        switch -- $name {
            BGNSTR {
                lassign [read_structure] structure elements
                if {[dict exists $library structures $structure]} {
                    unreadable "GDS defines structure $structure twice"
                }
                dict set library structures $structure $elements
            }
            ENDLIB {
                return $library
            }
            default {
                unreadable "GDS has $name between structures"
            }
        }
    }
}

proc templatecheck::read_structure {} {
    lassign [next_record "a structure"] name structure
    if {$name ne "STRNAME"} {unreadable "GDS has $name after BGNSTR"}
    set elements {}
    while 1 {
        lassign [next_record "structure $structure"] name
        switch -- $name {
            BOUNDARY - BOX - PATH - TEXT - SREF - AREF - NODE {
                lappend elements [read_element $name $structure]
            }
            ENDSTR {
                return [list $structure $elements]
            }
            default {
                unreadable "GDS has $name in structure $structure"
            }
        }
    }
}

proc templatecheck::read_element {kind structure} {
    set element [dict create kind $kind]
    while 1 {
        lassign [next_record "a $kind in $structure"] name values
        switch -- $name {
            LAYER - DATATYPE - TEXTTYPE - BOXTYPE - NODETYPE {
                dict set element [string tolower $name] [lindex $values 0]
            }
            XY - STRING - SNAME {
                dict set element [string tolower $name] $values
            }
            STRANS {
                dict set element strans [expr {[lindex $values 0] & 0xffff}]
            }
            MAG - ANGLE {
                dict set element [string tolower $name] [lindex $values 0]
            }
            ELFLAGS - PLEX - PROPATTR - PROPVALUE - WIDTH - PATHTYPE - BGNEXTN - ENDEXTN -
            PRESENTATION - COLROW {}
            ENDEL {
                break
            }
            default {
                unreadable "GDS has $name inside a $kind in $structure"
            }
        }
    }

    # required records
    set required [dict get {
        BOUNDARY {layer datatype xy} BOX {layer boxtype xy} PATH {layer datatype xy}
        TEXT {layer texttype xy string} SREF {sname xy} AREF {sname xy} NODE {layer nodetype xy}
    } $kind]
    foreach field $required {
        if {![dict exists $element $field]} {
            unreadable "GDS has a $kind without [string toupper $field] in $structure"
        }
    }
    if {[llength [dict get $element xy]] % 2} {
        unreadable "GDS has a $kind with an odd XY count in $structure"
    }
    return $element
}

# GEOMETRY
proc templatecheck::points {element micron} {
    set points {}
    foreach value [dict get $element xy] {
        lappend points [expr {$value * $micron}]
    }
    return $points
}

# Returns x0 y0 x1 y1 of a closed axis-parallel rectangle, or nothing.
proc templatecheck::rectangle {points} {
    if {[llength $points] != 10} {return {}}
    if {![same [lindex $points 0] [lindex $points 8]] || ![same [lindex $points 1] [lindex $points 9]]} {
        return {}
    }
    set xs [lsort -real [lrange [lmap {x y} $points {set x}] 0 3]]
    set ys [lsort -real [lrange [lmap {x y} $points {set y}] 0 3]]
    foreach {x y} [lrange $points 0 7] {next_x next_y} [concat [lrange $points 2 7] [lrange $points 0 1]] {
        if {![same $x $next_x] && ![same $y $next_y]} {return {}}
    }
    lassign $xs x0 - - x1
    lassign $ys y0 - - y1
    if {[same $x0 $x1] || [same $y0 $y1]} {return {}}
    return [list $x0 $y0 $x1 $y1]
}

proc templatecheck::shape_text {layer x0 y0 x1 y1} {
    return [list [string tolower $layer] [um $x0] [um $y0] [um $x1] [um $y1]]
}

proc templatecheck::bounding_box {points} {
    set xs [lmap {x y} $points {set x}]
    set ys [lmap {x y} $points {set y}]
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# FLATTENING
# Returns what keeps a placement from being flattened, or nothing.
proc templatecheck::unsupported_placement {element} {
    set strans [expr {[dict exists $element strans] ? [dict get $element strans] : 0}]
    set angle [expr {[dict exists $element angle] ? [dict get $element angle] : 0.0}]
    set mag [expr {[dict exists $element mag] ? [dict get $element mag] : 1.0}]
    if {$strans & 0x0006} {
        return "an absolute angle or magnification"
    }
    if {abs($mag - 1.0) > 1e-9} {
        return "magnification [format %g $mag]"
    }
    set quarters [expr {$angle / 90.0}]
    if {abs($quarters - round($quarters)) > 1e-9} {
        return "angle [format %g $angle]"
    }
    return ""
}

# A transform is {xx xy yx yy dx dy}: the point x y lands at
# xx*x + xy*y + dx, yx*x + yy*y + dy. Placements turn by quarter turns
# only, so the matrix holds 0 and +-1 and rectangles stay rectangles.
proc templatecheck::placement_transform {element micron} {
    set strans [expr {[dict exists $element strans] ? [dict get $element strans] : 0}]
    set angle [expr {[dict exists $element angle] ? [dict get $element angle] : 0.0}]

    # reflection about x, then rotation
    set quarters [expr {round($angle / 90.0) % 4}]
    lassign [lindex {{1 0} {0 1} {-1 0} {0 -1}} $quarters] cosine sine
    set flip [expr {$strans & 0x8000 ? -1 : 1}]
    lassign [dict get $element xy] x y
    return [list $cosine [expr {-$sine * $flip}] $sine [expr {$cosine * $flip}] \
        [expr {$x * $micron}] [expr {$y * $micron}]]
}

# The transform that applies inner, then outer.
proc templatecheck::compose {outer inner} {
    lassign $outer xx xy yx yy dx dy
    lassign $inner inner_xx inner_xy inner_yx inner_yy inner_dx inner_dy
    return [list \
        [expr {$xx * $inner_xx + $xy * $inner_yx}] [expr {$xx * $inner_xy + $xy * $inner_yy}] \
        [expr {$yx * $inner_xx + $yy * $inner_yx}] [expr {$yx * $inner_xy + $yy * $inner_yy}] \
        [expr {$xx * $inner_dx + $xy * $inner_dy + $dx}] [expr {$yx * $inner_dx + $yy * $inner_dy + $dy}]]
}

# Returns the datatype 0 shapes of a structure and of everything placed
# in it, as {layer datatype x0 y0 x1 y1 polygon structure} in the top
# cell's microns; a polygon is given by its bounding box.
proc templatecheck::flatten {structures name micron} {
    variable flat_shapes {}
    variable flat_problems {}
    flatten_structure $structures $name {1 0 0 1 0.0 0.0} [list $name] $micron

    # One subcell placed many times would repeat its problems.
    foreach message [lsort -unique $flat_problems] {
        problem $message
    }
    return $flat_shapes
}

proc templatecheck::flatten_structure {structures name transform path micron} {
    variable flat_shapes
    variable flat_problems
    lassign $transform xx xy yx yy dx dy
    foreach element [dict get $structures $name] {
        set kind [dict get $element kind]
        switch -- $kind {
            BOUNDARY - BOX {
                set datatype [dict get $element [expr {$kind eq "BOX" ? "boxtype" : "datatype"}]]
                if {$datatype != 0} {continue}
                set points {}
                foreach {x y} [points $element $micron] {
                    lappend points [expr {$xx * $x + $xy * $y + $dx}] [expr {$yx * $x + $yy * $y + $dy}]
                }
                set rect [rectangle $points]
                set polygon [expr {$rect eq ""}]
                if {$polygon} {set rect [bounding_box $points]}
                lappend flat_shapes [list [dict get $element layer] 0 {*}$rect $polygon $name]
            }
            PATH {
                if {[dict get $element datatype] == 0} {
                    lappend flat_problems "GDS structure $name has a PATH on [dict get $element layer]/0, which the edge rule does not read"
                }
            }
            AREF {
                lappend flat_problems "GDS structure $name has an AREF of [dict get $element sname], which the edge rule does not flatten"
            }
            SREF {
                set child [dict get $element sname]
                if {![dict exists $structures $child]} {
                    lappend flat_problems "GDS structure $name places $child, which the GDS does not define"
                    continue
                }
                if {$child in $path} {
                    set through [lrange $path [lsearch -exact $path $child]+1 end]
                    set message "GDS structure $child places itself"
                    if {[llength $through] > 0} {append message " through [join $through {, }]"}
                    lappend flat_problems $message
                    continue
                }
                set reason [unsupported_placement $element]
                if {$reason ne ""} {
                    lappend flat_problems "GDS structure $name places $child with $reason, which the edge rule does not flatten"
                    continue
                }
                set placement [placement_transform $element $micron]
                flatten_structure $structures $child [compose $transform $placement] \
                    [concat $path [list $child]] $micron
            }
        }
    }
}

# LEF RULES
proc templatecheck::check_band {pins kind name layer centre thickness width} {
    if {![dict exists $pins $name]} {
        problem "$kind $name missing from LEF"
        return
    }
    set rects [dict get $pins $name]
    if {[llength $rects] != 1} {
        problem "$kind $name has [llength $rects] shapes in LEF, expected one"
        return
    }
    lassign [lindex $rects 0] shape_layer x0 y0 x1 y1
    if {![string equal -nocase $shape_layer $layer]} {
        problem "$kind $name is on $shape_layer, expected $layer"
    }
    if {![same $x0 0] || ![same $x1 $width]} {
        problem "$kind $name spans x [um $x0] to [um $x1], not the cell width 0.000 to [um $width]"
    }
    set y [expr {($y0 + $y1) / 2.0}]
    if {![same $y $centre]} {
        problem "$kind $name is centred at y [um $y], expected [um $centre]"
    }
    if {![same [expr {$y1 - $y0}] $thickness]} {
        problem "$kind $name is [um [expr {$y1 - $y0}]] wide, expected [um $thickness]"
    }
}

proc templatecheck::check_signal_pin {name rects width height bands} {
    namespace upvar ::template pin_layer pin_layer pin_width pin_width \
        pin_min_length pin_min_length pin_min_y pin_min_y xgrid xgrid
    variable tolerance
    if {[llength $rects] != 1} {
        problem "pin $name has [llength $rects] shapes in LEF, expected one stub"
        return
    }
    lassign [lindex $rects 0] layer x0 y0 x1 y1
    if {![string equal -nocase $layer $pin_layer]} {
        problem "pin $name is on $layer, expected $pin_layer"
    }
    if {![same [expr {$x1 - $x0}] $pin_width]} {
        problem "pin $name is [um [expr {$x1 - $x0}]] wide, expected [um $pin_width]"
    }
    set x [expr {($x0 + $x1) / 2.0}]
    if {![ongrid $x $xgrid]} {
        problem "pin $name centre x [um $x] is off the [um $xgrid] x grid"
    }
    if {$y1 - $y0 < $pin_min_length - $tolerance} {
        problem "pin $name is [um [expr {$y1 - $y0}]] long, shorter than the [um $pin_min_length] minimum"
    }
    if {$y0 < $pin_min_y - $tolerance} {
        problem "pin $name bottom edge [um $y0] is below the [um $pin_min_y] floor"
    }
    foreach {track bottom top} $bands {
        if {$y0 < $top - $tolerance && $y1 > $bottom + $tolerance} {
            problem "pin $name overlaps the $track track band [um $bottom] to [um $top]"
        }
    }
    if {$x0 < -$tolerance || $x1 > $width + $tolerance || $y1 > $height + $tolerance} {
        problem "pin $name lies partly outside the cell"
    }
}

proc templatecheck::check_lef {macro cell} {
    namespace upvar ::template height height xgrid xgrid mfg_grid mfg_grid \
        rail_layer rail_layer rail_width rail_width track_layer track_layer \
        track_names track_names track_width track_width pin_min_y pin_min_y

    if {[dict get $macro name] ne $cell} {
        problem "LEF file $cell.lef holds MACRO [dict get $macro name]"
    }
    if {![dict exists $macro class]} {
        problem "LEF has no CLASS"
    } elseif {[dict get $macro class] ne "BLOCK"} {
        problem "CLASS is [dict get $macro class], expected BLOCK"
    }
    if {![dict exists $macro origin]} {
        problem "LEF has no ORIGIN"
        dict set macro origin {0 0}
    } elseif {![same [lindex [dict get $macro origin] 0] 0] || ![same [lindex [dict get $macro origin] 1] 0]} {
        problem "ORIGIN is [dict get $macro origin], expected 0 0"
    }
    if {![dict exists $macro size]} {
        problem "LEF has no SIZE"
        return
    }

    # size
    lassign [dict get $macro size] width cell_height
    if {![same $cell_height $height]} {
        problem "height [um $cell_height] is not the template height [um $height]"
    }
    if {$width <= 0 || ![ongrid $width $xgrid]} {
        problem "width [um $width] is not a multiple of the [um $xgrid] x grid"
    }

    # manufacturing grid
    foreach value [concat [dict get $macro size] [dict get $macro origin]] {
        if {![ongrid $value $mfg_grid]} {
            problem "SIZE or ORIGIN value $value is off the [um $mfg_grid] manufacturing grid"
        }
    }
    set pins [dict get $macro pins]
    dict for {name rects} $pins {
        foreach rect $rects {
            foreach value [lrange $rect 1 end] {
                if {![ongrid $value $mfg_grid]} {
                    problem "pin $name RECT [lmap value [lrange $rect 1 end] {um $value}] is off the [um $mfg_grid] manufacturing grid"
                    break
                }
            }
        }
    }

    # rails and tracks
    check_band $pins rail VSS $rail_layer 0 $rail_width $width
    check_band $pins rail VDD $rail_layer $height $rail_width $width
    foreach track $track_names {
        check_band $pins track $track $track_layer [template::track_y $track] $track_width $width
    }

    # signal pins
    # The template gives no Metal2 spacing of its own: pin_min_y sits one
    # spacing above the top edge of the highest track, so it is read back
    # from there.
    set highest [tcl::mathfunc::max {*}[lmap track $track_names {template::track_y $track}]]
    set spacing [expr {$pin_min_y - $highest - $track_width / 2.0}]
    set bands {}
    foreach track $track_names {
        set reach [expr {$track_width / 2.0 + $spacing}]
        lappend bands $track [expr {[template::track_y $track] - $reach}] [expr {[template::track_y $track] + $reach}]
    }
    dict for {name rects} $pins {
        if {$name in [concat VDD VSS $track_names]} {continue}
        check_signal_pin $name $rects $width $height $bands
    }
}

# GDS RULES
proc templatecheck::check_gds {library macro} {
    variable gds_layers
    variable boundary_layer
    set micron [dict get $library micron]
    set structures [dict get $library structures]

    # top cell
    set name [dict get $macro name]
    if {![dict exists $structures $name]} {
        problem "GDS has no structure named $name"
        return
    }
    set placed {}
    dict for {structure elements} $structures {
        foreach element $elements {
            if {[dict exists $element sname]} {lappend placed [dict get $element sname]}
        }
    }
    if {$name in $placed} {
        problem "GDS structure $name is placed in another structure, so it is not a top cell"
    }
    set others {}
    foreach structure [dict keys $structures] {
        if {$structure ne $name && $structure ni $placed} {lappend others $structure}
    }
    if {[llength $others] > 0} {
        problem "GDS has other top cells: [join $others]"
    }

    # manufacturing grid
    set elements [dict get $structures $name]
    set off_grid 0
    foreach element $elements {
        if {[dict get $element kind] ni {BOUNDARY BOX PATH}} {continue}
        foreach value [points $element $micron] {
            if {![ongrid $value $::template::mfg_grid]} {
                incr off_grid
                break
            }
        }
    }
    if {$off_grid > 0} {
        problem "GDS top cell has $off_grid shapes off the [um $::template::mfg_grid] manufacturing grid"
    }

    # boundary
    set boundaries {}
    foreach element $elements {
        if {[dict get $element kind] eq "BOUNDARY" &&
            [list [dict get $element layer] [dict get $element datatype]] eq $boundary_layer} {
            lappend boundaries [rectangle [points $element $micron]]
        }
    }
    if {[llength $boundaries] == 0} {
        problem "GDS top cell has no prBoundary ([join $boundary_layer /])"
    } elseif {[llength $boundaries] > 1} {
        problem "GDS top cell has [llength $boundaries] prBoundary shapes, expected one"
    } elseif {[lindex $boundaries 0] eq ""} {
        problem "GDS prBoundary is not a rectangle"
    } elseif {[dict exists $macro size]} {
        lassign [lindex $boundaries 0] x0 y0 x1 y1
        lassign [dict get $macro size] width height
        if {![same $x0 0] || ![same $y0 0] || ![same $x1 $width] || ![same $y1 $height]} {
            problem "GDS prBoundary [um $x0] [um $y0] [um $x1] [um $y1] disagrees with LEF SIZE [um $width] BY [um $height]"
        }
    }

    # pin shapes and labels
    set gds_pins {}
    dict for {layer numbers} $gds_layers {
        set number [dict get $numbers layer]
        set pin_type [dict get $numbers pin]
        set label_type [dict get $numbers label]
        set labels {}
        foreach element $elements {
            if {[dict get $element kind] eq "TEXT" && [dict get $element layer] == $number &&
                [dict get $element texttype] == $label_type} {
                lappend labels [dict get $element string] {*}[lrange [points $element $micron] 0 1]
            }
        }
        foreach element $elements {
            if {![dict exists $element layer] || [dict get $element layer] != $number ||
                ![dict exists $element datatype] || [dict get $element datatype] != $pin_type} {
                continue
            }
            if {[dict get $element kind] ne "BOUNDARY"} {
                problem "GDS has a [dict get $element kind] on pin layer $number/$pin_type, which the checker does not read"
                continue
            }
            set rect [rectangle [points $element $micron]]
            if {$rect eq ""} {
                problem "GDS pin shape on $number/$pin_type is not a rectangle"
                continue
            }
            lassign $rect x0 y0 x1 y1
            set names {}
            foreach {text x y} $labels {
                if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} {lappend names $text}
            }
            if {[llength $names] == 0} {
                problem "GDS pin shape on $number/$pin_type at [um $x0] [um $y0] [um $x1] [um $y1] has no label on $number/$label_type"
            }
            foreach text [lsort -unique $names] {
                dict lappend gds_pins $text [shape_text $layer {*}$rect]
            }
        }
    }

    # agreement with the LEF
    dict for {pin rects} [dict get $macro pins] {
        set lef_shapes {}
        set unmapped {}
        foreach rect $rects {
            set layer [string tolower [lindex $rect 0]]
            if {![dict exists $gds_layers $layer]} {
                lappend unmapped $layer
            }
            lappend lef_shapes [shape_text {*}$rect]
        }
        if {[llength $unmapped] > 0} {
            problem "pin $pin is on [join [lsort -unique $unmapped]], which has no GDS pin layer in the checker"
            continue
        }
        if {![dict exists $gds_pins $pin]} {
            problem "pin $pin has no labelled pin shape in GDS"
            continue
        }
        set gds_shapes [lsort [dict get $gds_pins $pin]]
        if {[lsort $lef_shapes] ne $gds_shapes} {
            problem "pin $pin: LEF shapes {[join [lsort $lef_shapes] {, }]} differ from GDS shapes {[join $gds_shapes {, }]}"
        }
    }
    foreach pin [dict keys $gds_pins] {
        if {![dict exists $macro pins $pin]} {
            problem "GDS pin $pin is not in the LEF"
        }
    }
}

# EDGE RULE
# Within its clearance of an edge a layer is drawn only in its bands, and
# every band is drawn by shapes that reach the edge line.
proc templatecheck::check_edges {library macro} {
    set structures [dict get $library structures]
    set name [dict get $macro name]
    if {![dict exists $structures $name] || ![dict exists $macro size]} {return}
    lassign [dict get $macro size] width height

    # layers by GDS number
    set layer_names {}
    dict for {layer rule} $::template::edge_layers {
        dict set layer_names [dict get $rule gds] $layer
    }
    set shapes {}
    set unknown {}
    foreach shape [flatten $structures $name [dict get $library micron]] {
        set gds [lrange $shape 0 1]
        if {[dict exists $layer_names $gds]} {
            dict lappend shapes [dict get $layer_names $gds] $shape
        } else {
            lappend unknown $gds
        }
    }
    foreach gds [lsort -unique -integer -index 0 $unknown] {
        problem "layer [join $gds /] has no edge clearance in the template"
    }

    # each layer at each edge
    dict for {layer rule} $::template::edge_layers {
        set clearance [dict get $rule clearance]
        set layer_shapes [expr {[dict exists $shapes $layer] ? [dict get $shapes $layer] : {}}]
        foreach {edge line} [list left 0.0 right $width bottom 0.0 top $height] {
            set bands [template::edge_bands $layer $edge]
            if {$clearance > 0} {
                check_clearance $layer $layer_shapes $edge $line $clearance $bands $name
            }
            foreach band $bands {
                check_band_drawn $layer $layer_shapes $edge $line $band $width
            }
        }
    }
}

# Extents of a shape {x0 y0 x1 y1} across an edge and along it.
proc templatecheck::edge_extents {edge x0 y0 x1 y1} {
    if {$edge in {left right}} {
        return [list $x0 $x1 $y0 $y1]
    }
    return [list $y0 $y1 $x0 $x1]
}

proc templatecheck::check_clearance {layer shapes edge line clearance bands top_cell} {
    variable tolerance
    foreach shape $shapes {
        lassign $shape - - x0 y0 x1 y1 polygon structure
        lassign [edge_extents $edge $x0 $y0 $x1 $y1] low high

        # A shape exactly one clearance away passes.
        if {$low >= $line + $clearance - $tolerance || $high <= $line - $clearance + $tolerance} {
            continue
        }

        # y extent of the part within the clearance
        if {$edge in {left right}} {
            set part_low $y0
            set part_high $y1
        } else {
            set part_low [expr {max($y0, $line - $clearance)}]
            set part_high [expr {min($y1, $line + $clearance)}]
        }
        set inside 0
        foreach band $bands {
            lassign $band band_low band_high
            if {$part_low >= $band_low - $tolerance && $part_high <= $band_high + $tolerance} {
                set inside 1
                break
            }
        }
        if {$inside} {continue}

        set distance [expr {max(0.0, $low - $line, $line - $high)}]
        set text "$layer [um $x0] [um $y0] [um $x1] [um $y1]"
        if {$polygon} {set text "$layer polygon within [um $x0] [um $y0] [um $x1] [um $y1]"}
        if {$structure ne $top_cell} {append text " in structure $structure"}
        problem "$text is [um $distance] from the $edge edge, inside its [um $clearance] clearance and outside its bands"
    }
}

# Polygons never count towards a band: their bounding box could cover
# more of the edge than they do.
proc templatecheck::check_band_drawn {layer shapes edge line band width} {
    variable tolerance
    lassign $band band_low band_high
    if {$edge in {left right}} {
        set axis y
        set low $band_low
        set high $band_high
    } else {
        set axis x
        set low 0.0
        set high $width
    }

    # spans of the shapes that reach the edge line
    set spans {}
    foreach shape $shapes {
        lassign $shape - - x0 y0 x1 y1 polygon
        if {$polygon} {continue}
        lassign [edge_extents $edge $x0 $y0 $x1 $y1] across_low across_high along_low along_high
        if {$across_low > $line + $tolerance || $across_high < $line - $tolerance} {continue}
        lappend spans [list $along_low $along_high]
    }

    # gaps between them
    set gaps {}
    set reached $low
    foreach span [lsort -real -index 0 $spans] {
        lassign $span start end
        if {$start > $reached + $tolerance} {
            lappend gaps "[um $reached] to [um [expr {min($start, $high)}]]"
        }
        set reached [expr {max($reached, $end)}]
        if {$reached >= $high - $tolerance} {break}
    }
    if {$reached < $high - $tolerance} {
        lappend gaps "[um $reached] to [um $high]"
    }

    set text "$layer band y [um $band_low] to [um $band_high] at the $edge edge is not drawn to the edge"
    if {$gaps eq [list "[um $low] to [um $high]"]} {
        problem $text
    } elseif {[llength $gaps] > 0} {
        problem "$text from $axis [join $gaps {, }]"
    }
}

# ENTRY
# Returns the list of problems; an empty list means the cell follows the
# template.
proc templatecheck::check {lef_path gds_path} {
    variable problems {}
    set cell [file rootname [file tail $lef_path]]
    set macro {}
    set library {}
    foreach {kind path} [list LEF $lef_path GDS $gds_path] {
        if {[catch {read_[string tolower $kind] $path} result options]} {
            if {[dict get $options -errorcode] ne {TEMPLATECHECK UNREADABLE}} {
                return -options $options $result
            }
            problem $result
        } elseif {$kind eq "LEF"} {
            set macro $result
        } else {
            set library $result
        }
    }
    if {$macro ne ""} {
        check_lef $macro $cell
    }
    if {$macro ne "" && $library ne ""} {
        check_gds $library $macro
        check_edges $library $macro
    }
    return $problems
}

proc templatecheck::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh templatecheck.tcl CELL.lef CELL.gds"
        exit 2
    }
    lassign $arguments lef_path gds_path
    set cell [file rootname [file tail $lef_path]]
    set problems [check $lef_path $gds_path]
    foreach message $problems {
        puts "template: $cell: $message"
    }
    if {[llength $problems] > 0} {exit 1}
    puts "template: $cell ok"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    templatecheck::main $::argv
}
