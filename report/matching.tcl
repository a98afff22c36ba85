source [file join [file dirname [file normalize [info script]]] figures.tcl]

lassign $argv document logs run

proc figure {name} {
    global logs
    return [figures::of $logs gradient tt $name]
}

# Millivolts to a tenth of a microvolt, without a sign on zero
proc millivolts {value} {
    set text [format %.4f $value]
    if {$text == 0} {return 0.0000}
    return $text
}

# TABLE
# gradient, role, pattern, cell and the row of its ratio
set rows {
    linear    abba ABBA cml_dlatch_r      {}
    linear    aabb AABB cml_dlatch_r_aabb aabb_linear_over_eq
    quadratic abba ABBA cml_dlatch_r      abba_quadratic_over_eq
    quadratic aabb AABB cml_dlatch_r_aabb {}
}
set g [figure g_mv_per_um]
set h [figure h_mv_per_um2]
set gradients [dict create linear "linear, g = $g mV/um" quadratic "quadratic, h = $h mV/um^2"]

set lines [list "" "Offsets of the track pair under injected gradients, from $run." "" \
    "| Gradient | Layout | Cell | Simulated offset (mV) | Eq. 15.1 (mV) | Simulated over the closed form |" \
    "|---|---|---|---|---|---|"]
foreach {gradient role pattern cell ratio} $rows {
    set over ""
    if {$ratio ne ""} {set over [format %.4f [figure $ratio]]}
    lappend lines "| [dict get $gradients $gradient] | $pattern | $cell | [millivolts [figure ${role}_${gradient}_mv]] | [millivolts [figure ${role}_${gradient}_eq_mv]] | $over |"
}
lappend lines ""

# NOTES
# An offset without a gradient under a nanovolt is the solver's.
proc own_offset {name} {
    set value [figure $name]
    if {abs($value) < 1e-6} {return "below 1 nV"}
    return "[millivolts $value] mV"
}

set abba_pitch [figure abba_pitch_um]
set aabb_pitch [figure aabb_pitch_um]
if {$abba_pitch == $aabb_pitch} {
    set pitch_sentence "Magic reads a unit pitch p of $abba_pitch um in both layouts."
} else {
    set pitch_sentence "Magic reads a unit pitch p of $abba_pitch um in cml_dlatch_r and $aabb_pitch um in cml_dlatch_r_aabb."
}
lappend lines \
    "$pitch_sentence Under the linear gradient the ABBA offset is [format %.3g [figure offset_ratio]] times the AABB offset (gradient_ratio, at most 0.1). The AABB offset is [format %.4f [figure aabb_linear_over_eq]] times 2gp = [millivolts [expr {abs([figure aabb_linear_bound_mv])}]] mV (eq151_linear_aabb), and the ABBA offset under the quadratic gradient is [format %.4f [figure abba_quadratic_over_eq]] times 2hp^2 = [millivolts [expr {abs([figure abba_quadratic_bound_mv])}]] mV (eq151_quadratic_abba). Both rows allow 0.9 to 1.1." \
    "" \
    "Each offset is counted from that of the same layout without a gradient, which is [own_offset abba_none_mv] for cml_dlatch_r and [own_offset aabb_none_mv] for cml_dlatch_r_aabb." \
    ""

# DOCUMENT
figures::replace_section $document report/matching.tcl $lines
