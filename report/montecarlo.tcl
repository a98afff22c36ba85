source [file join [file dirname [file normalize [info script]]] figures.tcl]

lassign $argv document log run

set values [figures::read_log $log]
proc figure {name} {
    global values log
    return [figures::get $values $name $log]
}

# TABLE
set rows {
    "Mean offset, mismatch in the track pair alone"     pair_mean_mv             mV
    "Sigma, mismatch in the track pair alone"           pair_sigma_mv            mV
    "Mean offset, mismatch in every device of the cell" cell_mean_mv             mV
    "Sigma, mismatch in every device of the cell"       cell_sigma_mv            mV
    "Unit pitch p"                                      pitch_um                 um
    "Gradient at which AABB's 2gp equals the pair's sigma" sigma_gradient_mv_per_um mV/um
}
set lines [list "" "Random offset of cml_dlatch_r at tt, [figure count] samples of each set in [figure runs] ngspice runs at seeds [figure first_seed] to [figure last_seed], from $run, which took [figure seconds] s." "" \
    "| Figure | Value | Unit |" "|---|---|---|"]
foreach {label name unit} $rows {
    lappend lines "| $label | [figure $name] | $unit |"
}
lappend lines ""

# NOTES
# a mean in standard errors, sigma over the root of the count
proc errors {kind} {
    return [format %.2f [expr {abs([figure ${kind}_mean_mv]) / ([figure ${kind}_sigma_mv] / sqrt([figure count]))}]]
}

set gradient [figure sigma_gradient_mv_per_um]
lappend lines \
    "An AABB pair would need a linear gradient of $gradient mV/um, [format %.3g $gradient] V/mm, across its track pair before its systematic offset 2gp reached the pair's random sigma of [figure pair_sigma_mv] mV. The ABBA pair cancels the linear part at any gradient." \
    "" \
    "The mean offsets lie [errors pair] (track pair alone) and [errors cell] (every device) standard errors from zero, the standard error being sigma over the square root of the count." \
    ""

# DOCUMENT
figures::replace_section $document report/montecarlo.tcl $lines
