set here [file dirname [file normalize [info script]]]
source [file join $here .. .. tech template.tcl]
source [file join $here draw.tcl]

namespace eval cell {
    variable name
    variable width
}

proc cell::begin {cellname columns} {
    variable name $cellname
    variable width [expr {$columns * $template::xgrid}]
    units microns
    snap internal
    drc off
    load $cellname -force
    box values 0 0 0 0
    return $width
}

# RAILS
proc cell::rails {} {
    variable width
    set half [expr {$template::rail_width / 2.0}]
    set top $template::height
    draw::pin VSS metal1 0 [expr {-$half}] $width $half inout ground
    port shape abutment
    draw::pin VDD metal1 0 [expr {$top - $half}] $width [expr {$top + $half}] inout power
    port shape abutment
    ties
}

# EDGE TIES
# The tap under VSS and the tie up each side paint p+ diffusion to the
# edges, so that they merge with a neighbour's; their contacts keep the
# Cont clearance from every edge.
proc cell::ties {} {
    variable width
    set half [expr {$template::contact_width / 2.0}]
    set over $template::activ_over_contact
    set low [expr {$template::tap_y - $half}]
    set high [expr {$template::tap_y + $half}]
    set top [expr {$template::tie_top + $half}]
    draw::ptap 0.12 $low [expr {$width - 0.12}] $high
    draw::rect psd 0 0 $width [expr {$high + $over}]
    foreach x [list $template::tie_x [expr {$width - $template::tie_x}]] {
        draw::ptap [expr {$x - $half}] $low [expr {$x + $half}] $top
    }
    draw::rect psd 0 0 [expr {$template::tie_x + $half + $over}] [expr {$top + $over}]
    draw::rect psd [expr {$width - $template::tie_x - $half - $over}] 0 $width [expr {$top + $over}]
}

# x of the inner side of the right tie's Activ and of its pSD.
proc cell::tie_activ_left {} {
    variable width
    return [expr {$width - $template::tie_x - $template::contact_width / 2.0 - $template::activ_over_contact}]
}

proc cell::tie_psd_left {} {
    return [expr {[tie_activ_left] - $template::psd_over_activ}]
}

# BIAS TRACKS
# Every track crosses the whole cell, so abutted cells join them.
proc cell::tracks {} {
    variable width
    foreach track $template::track_names {
        set y [template::track_y $track]
        set half [expr {$template::track_width / 2.0}]
        set class [expr {$track eq "STBY" ? "input" : "inout"}]
        draw::pin $track $template::track_layer 0 [expr {$y - $half}] $width [expr {$y + $half}] $class
    }
}

# Vertical Metal2 stub centred on column x; the router lands on it from
# Metal3.
proc cell::signal_pin {pinname column y0 y1 {class input}} {
    set x [expr {$column * $template::xgrid}]
    set half [expr {$template::pin_width / 2.0}]
    draw::pin $pinname $template::pin_layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1 $class
    return $x
}

# FINISH
# A study layout gets no LEF, so that it is not taken for a library cell.
proc cell::finish {outdir {abstract 1}} {
    variable name
    variable width
    select top cell
    property FIXED_BBOX [format "0 0 %.3f %.3f" $width $template::height]
    property LEFclass BLOCK
    property LEFsymmetry "X Y"
    file mkdir [file join $outdir gds] [file join $outdir lef]
    gds write [file join $outdir gds $name.gds]
    if {$abstract} {lef write [file join $outdir lef $name.lef] -hide}
}

proc cell::column_x {column} {
    return [expr {$column * $template::xgrid}]
}
