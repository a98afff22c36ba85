package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::cleanupTests
::tcltest::configure -singleproc 1 {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set checker [file join $root tech templatecheck.tcl]
set cases [file join $root tests cases template]
set build [expr {[info exists env(BUILD)] ? [file normalize $env(BUILD)] : [file join $root build]}]
set case_gds [file join $build template_cases]
set used_cases {}
source [file join $root tests lib gdswrite.tcl]
source $checker
interp alias {} um {} templatecheck::um

file delete -force $case_gds
file mkdir $case_gds

# HELPERS
proc run_checker {lef gds} {
    set channel [open |[list [info nameofexecutable] $::checker $lef $gds 2>@1] r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {return -options $options $message}
        set status [lindex $code 2]
    }
    return [list $status [split [string trimright $output \n] \n]]
}

# The expected report is "ok", or a list of glob patterns of which each
# must match a problem line and which together must match every line.
proc verdict {lef gds expected} {
    lassign [run_checker $lef $gds] status lines
    set cell [file rootname [file tail $lef]]
    set faults {}
    if {$expected eq "ok"} {
        if {$status != 0 || $lines ne [list "template: $cell ok"]} {
            lappend faults "expected a pass"
        }
    } else {
        if {$status == 0} {lappend faults "exit status 0"}
        set patterns [lmap pattern $expected {string cat "template: $cell: " $pattern}]
        foreach pattern $patterns {
            if {[lsearch -glob $lines $pattern] < 0} {lappend faults "no line matches {$pattern}"}
        }
        foreach line $lines {
            set matched 0
            foreach pattern $patterns {
                if {[string match $pattern $line]} {set matched 1}
            }
            if {!$matched} {lappend faults "unexpected line {$line}"}
        }
    }
    if {[llength $faults] == 0} {return ok}
    return [join [concat $faults [list "exit status $status, output:"] $lines] \n]
}

# Writes the case's GDS when it has a shape list.
proc case_files {name} {
    lappend ::used_cases $name
    set shapes [file join $::cases $name.shapes]
    set gds [file join $::case_gds $name.gds]
    if {[file exists $shapes]} {gdswrite::from_shapes $shapes $gds}
    return [list [file join $::cases $name.lef] $gds]
}

proc case_verdict {name expected} {
    return [verdict {*}[case_files $name] $expected]
}

proc pin_rect {name pin} {
    set macro [templatecheck::read_lef [file join $::cases $name.lef]]
    return [lrange [lindex [dict get $macro pins $pin] 0] 1 end]
}

proc grid_steps {value reference} {
    return [expr {round(($value - $reference) / $::template::mfg_grid)}]
}

# Shapes of a case's top cell that the good case lacks
proc own_shapes {name} {
    set good [lindex [gdswrite::read_shapes [file join $::cases good.shapes]] 1]
    set shapes [lindex [gdswrite::read_shapes [file join $::cases $name.shapes]] 1]
    return [lmap shape $shapes {
        if {$shape in $good} {continue}
        set shape
    }]
}

# Distance of a case's own shapes from one edge
proc edge_distance {name edge} {
    set macro [templatecheck::read_lef [file join $::cases $name.lef]]
    lassign [dict get $macro size] width height
    set line [dict get [list left 0 right $width bottom 0 top $height] $edge]
    set distances {}
    foreach shape [own_shapes $name] {
        lassign $shape - - - x0 y0 x1 y1
        if {$edge in {left right}} {
            lappend distances [expr {max(0.0, $x0 - $line, $line - $x1)}]
        } else {
            lappend distances [expr {max(0.0, $y0 - $line, $line - $y1)}]
        }
    }
    return [tcl::mathfunc::min {*}$distances]
}

# Cuts the stream in the data of the first record with data past its
# middle.
proc cut_record {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set middle [expr {[string length $data] / 2}]
    set offset 0
    while 1 {
        if {[binary scan $data @${offset}Su length] != 1} {error "no record to cut in $path"}
        if {$length > 4 && $offset + $length > $middle} {break}
        incr offset $length
    }
    set channel [open $path r+]
    chan truncate $channel [expr {$offset + 4 + ($length - 4) / 2}]
    close $channel
}

# BUILT CELLS
set lefs [lsort [glob -nocomplain -directory [file join $root lef] *.lef]]

test template-built-found {the repository has committed cells to check} -body {
    expr {[llength $lefs] > 0}
} -result 1

foreach lef $lefs {
    set name [file rootname [file tail $lef]]
    test template-built-$name "built cell $name follows the template" \
        -body [list verdict $lef [file join $build gds $name.gds] ok] -result ok
}

# GOOD AND LIMIT CASES
test template-good {a cell that follows the template passes} -body {
    case_verdict good ok
} -result ok

test template-pin-at-length {a pin exactly pin_min_length long passes the pin checks} -body {
    case_verdict pin_at_length ok
} -result ok

test template-pin-short {a pin one grid step shorter than pin_min_length fails} -body {
    case_verdict pin_short [list \
        "pin A is 0.835 long, shorter than the [um $template::pin_min_length] minimum"]
} -result ok

test template-pin-at-floor {a pin starting exactly at pin_min_y passes the pin checks} -body {
    case_verdict pin_at_floor ok
} -result ok

test template-pin-low {a pin starting one grid step below pin_min_y fails} -body {
    case_verdict pin_low [list \
        "pin A bottom edge 7.495 is below the [um $template::pin_min_y] floor" \
        "pin A overlaps the STBY track band * to [um $template::pin_min_y]"]
} -result ok

# The limit cases must stay at, or one manufacturing grid step past, the
# template's limits when the template changes.
test template-limits-length {the length cases sit at and just past pin_min_length} -body {
    lmap name {pin_at_length pin_short} {
        lassign [pin_rect $name A] x0 y0 x1 y1
        grid_steps [expr {$y1 - $y0}] $template::pin_min_length
    }
} -result {0 -1}

test template-limits-floor {the floor cases sit at and just past pin_min_y} -body {
    lmap name {pin_at_floor pin_low} {
        lassign [pin_rect $name A] x0 y0 x1 y1
        grid_steps $y0 $template::pin_min_y
    }
} -result {0 -1}

test template-limits-x-grid {the off-grid pin is one grid step off the x grid} -body {
    lassign [pin_rect pin_off_grid A] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0}]
    grid_steps $x [expr {floor($x / $template::xgrid) * $template::xgrid}]
} -result 1

# BROKEN CELLS
test template-wide-lef {a LEF one x grid step wider than its GDS fails} -body {
    case_verdict wide_lef [list \
        "GDS prBoundary 0.000 0.000 4.800 * disagrees with LEF SIZE 5.280 BY *" \
        "pin *: LEF shapes {metal? 0.000 * 5.280 *} differ from GDS shapes {metal? 0.000 * 4.800 *}" \
        "* band y * at the right edge is not drawn to the edge" \
        "* band y * at the bottom edge is not drawn to the edge from x 4.8?0 to 5.280" \
        "Metal1 band y * at the top edge is not drawn to the edge from x 4.800 to 5.280"]
} -result ok

test template-odd-width {a width that is not a multiple of the x grid fails} -body {
    case_verdict odd_width [list \
        "width 4.850 is not a multiple of the [um $template::xgrid] x grid"]
} -result ok

test template-pin-off-grid {a signal pin 5 nm off the x grid fails} -body {
    case_verdict pin_off_grid [list \
        "pin A centre x 1.445 is off the [um $template::xgrid] x grid"]
} -result ok

test template-track-wrong-y {a bias track at the wrong y fails} -body {
    set clearance [dict get $template::edge_layers Metal2 clearance]
    set band [lindex [template::edge_bands Metal2 left] [lsearch -exact $template::track_names VBP]]
    set lines [list "track VBP is centred at y 6.720, expected [um [template::track_y VBP]]"]
    foreach edge {left right} {
        lappend lines \
            "Metal2 0.000 6.570 4.800 6.870 is 0.000 from the $edge edge, inside its [um $clearance] clearance and outside its bands" \
            "Metal2 band y [um [lindex $band 0]] to [um [lindex $band 1]] at the $edge edge is not drawn to the edge"
    }
    case_verdict track_wrong_y $lines
} -result ok

test template-no-vdd {a cell without its VDD rail fails} -body {
    set band [lindex [template::edge_bands Metal1 top] 0]
    set lines [list "rail VDD missing from LEF"]
    foreach edge {left right top} {
        lappend lines "Metal1 band y [um [lindex $band 0]] to [um [lindex $band 1]] at the $edge edge is not drawn to the edge"
    }
    case_verdict no_vdd $lines
} -result ok

test template-off-mfg-grid {coordinates off the manufacturing grid fail in LEF and GDS} -body {
    set grid [um $template::mfg_grid]
    case_verdict off_mfg_grid [list \
        "pin A RECT 1.290 9.002 1.590 10.682 is off the $grid manufacturing grid" \
        "GDS top cell has 2 shapes off the $grid manufacturing grid"]
} -result ok

test template-gds-pin-moved {a GDS pin away from its LEF rectangle fails} -body {
    case_verdict gds_pin_moved [list \
        "pin A: LEF shapes {metal2 1.290 9.000 1.590 10.680} differ from GDS shapes {metal2 1.770 9.000 2.070 10.680}" \
       ]
} -result ok

test template-unlabelled-pin {a GDS pin shape without its label fails} -body {
    case_verdict unlabelled_pin [list \
        "GDS pin shape on 10/2 at 1.290 9.000 1.590 10.680 has no label on 10/25" \
        "pin A has no labelled pin shape in GDS"]
} -result ok

test template-no-boundary {a GDS without prBoundary fails} -body {
    case_verdict no_boundary [list "GDS top cell has no prBoundary (189/4)"]
} -result ok

test template-no-top-cell {a GDS whose top cell has another name fails} -body {
    case_verdict no_top_cell [list "GDS has no structure named no_top_cell"]
} -result ok

test template-placed-top-cell {a GDS in which the cell is placed inside another fails} -body {
    case_verdict placed_top_cell [list \
        "GDS structure placed_top_cell is placed in another structure, so it is not a top cell" \
        "GDS has other top cells: wrapper"]
} -result ok

# EDGE RULE
test template-edge-at-clearance {shapes exactly their clearance from each edge pass} -body {
    case_verdict edge_at_clearance ok
} -result ok

foreach edge {left right bottom top} {
    test template-edge-$edge-close "a shape one grid step inside its clearance of the $edge edge fails" -body {
        set clearance [dict get $template::edge_layers GatPoly clearance]
        set distance [um [expr {$clearance - $template::mfg_grid}]]
        case_verdict edge_${edge}_close [list \
            "GatPoly * is $distance from the $edge edge, inside its [um $clearance] clearance and outside its bands"]
    } -result ok
}

test template-band-short {a band shape that stops one grid step short of the edge fails} -body {
    lassign [lindex [template::edge_bands Activ left] 0] low high
    case_verdict band_short [list \
        "Activ band y [um $low] to [um $high] at the left edge is not drawn to the edge from y 0.330 to [um $high]"]
} -result ok

test template-band-wide {a band shape one grid step longer than its band fails} -body {
    set clearance [dict get $template::edge_layers pSD clearance]
    case_verdict band_wide [list \
        "pSD 4.350 -0.030 4.830 14.185 is 0.000 from the right edge, inside its [um $clearance] clearance and outside its bands"]
} -result ok

test template-unknown-layer {a drawing layer without an edge clearance fails} -body {
    case_verdict unknown_layer [list "layer 30/0 has no edge clearance in the template"]
} -result ok

test template-mirrored-subcell {a shape placed mirrored and turned into the right clearance fails} -body {
    set clearance [dict get $template::edge_layers Metal1 clearance]
    case_verdict mirrored_subcell [list \
        "Metal1 4.700 3.500 4.900 5.500 in structure bar is 0.000 from the right edge, inside its [um $clearance] clearance and outside its bands"]
} -result ok

test template-aref-subcell {an array placement fails, since the edge rule does not flatten it} -body {
    case_verdict aref_subcell [list \
        "GDS structure aref_subcell has an AREF of dot, which the edge rule does not flatten"]
} -result ok

test template-angle-subcell {a placement at 45 degrees fails, since the edge rule does not flatten it} -body {
    case_verdict angle_subcell [list \
        "GDS structure angle_subcell places dot with angle 45, which the edge rule does not flatten"]
} -result ok

# A polygon counts as its bounding box in the clearance, and not at all
# towards drawing a band.
test template-polygon-shapes {polygons are checked by their bounding box and draw no band} -body {
    set clearance [dict get $template::edge_layers Metal1 clearance]
    lassign [lindex [template::edge_bands Activ left] 0] low high
    case_verdict polygon_shapes [list \
        "Metal1 polygon within 0.050 0.300 2.000 3.000 is 0.050 from the left edge, inside its [um $clearance] clearance and outside its bands" \
        "Activ band y [um $low] to [um $high] at the left edge is not drawn to the edge from y 0.330 to [um $high]"]
} -result ok

test template-path-shape {a drawn PATH fails, since the edge rule does not read it} -body {
    case_verdict path_shape [list \
        "GDS structure path_shape has a PATH on 8/0, which the edge rule does not read"]
} -result ok

test template-broken-references {a placement of an undefined structure or of itself fails} -body {
    case_verdict broken_references [list \
        "GDS structure broken_references places missing, which the GDS does not define" \
        "GDS structure loop_a places itself through loop_b"]
} -result ok

# The edge cases must stay at, or one manufacturing grid step past, the
# template's clearances and bands when the template changes.
test template-limits-edge-clearance {the edge cases sit at and one grid step inside the GatPoly clearance} -body {
    set clearance [dict get $template::edge_layers GatPoly clearance]
    lmap edge {left right bottom top} {
        list [grid_steps [edge_distance edge_at_clearance $edge] $clearance] \
            [grid_steps [edge_distance edge_${edge}_close $edge] $clearance]
    }
} -result {{0 -1} {0 -1} {0 -1} {0 -1}}

test template-limits-band-short {the short band shape ends one grid step from the left edge} -body {
    lassign [lindex [template::edge_bands Activ left] 0] low high
    lassign [lindex [own_shapes band_short] 0] - - - x0 y0 x1 y1
    list [grid_steps $x0 0] [grid_steps $y0 $low] [grid_steps $y1 $high]
} -result {1 0 0}

test template-limits-band-wide {the wide band shape runs one grid step past its band} -body {
    set macro [templatecheck::read_lef [file join $cases band_wide.lef]]
    lassign [dict get $macro size] width
    lassign [lindex [template::edge_bands pSD right] 0] low high
    lassign [lindex [own_shapes band_wide] 0] - - - x0 y0 x1 y1
    list [expr {$x1 >= $width}] [grid_steps $y0 $low] [grid_steps $y1 $high]
} -result {1 0 1}

# UNREADABLE INPUTS
test template-garbled-lef {a LEF statement with a number missing fails} -body {
    case_verdict garbled_lef [list "LEF line 34: RECT needs 4 numbers, got '0.000 5.310 4.800'"]
} -result ok

test template-truncated-lef {a LEF cut off inside a pin fails} -body {
    case_verdict truncated_lef [list "LEF ends after line 55, inside the USE statement"]
} -result ok

test template-truncated-gds {a GDS cut off inside a record fails} -body {
    lassign [case_files truncated_gds] lef gds
    cut_record $gds
    verdict $lef $gds [list "GDS truncated: record at byte * needs * bytes, * left"]
} -result ok

test template-no-gds {a cell whose GDS is missing fails} -body {
    case_verdict no_gds [list "cannot read GDS */no_gds.gds: no such file"]
} -result ok

test template-no-lef {a cell whose LEF is missing fails} -body {
    case_verdict no_lef [list "cannot read LEF */no_lef.lef: no such file"]
} -result ok

test template-cases-used {every case in tests/cases/template is run} -body {
    set unused {}
    foreach path [glob -directory $cases *] {
        set name [file rootname [file tail $path]]
        if {$name ni $used_cases && $name ni $unused} {lappend unused $name}
    }
    lsort $unused
} -result {}

# SUMMARY
# cleanupTests clears the counts, so they are read first.
set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
if {$failed > 0 || $passed == 0} {exit 1}
