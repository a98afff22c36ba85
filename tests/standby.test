package require tcltest
namespace import ::tcltest::*
configure -singleproc 1

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases standby]
set scratch [file join $root build tests standby]
file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# CASES
# Each test works on its own copy of the case logs and document.
proc standby_case {name} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    file copy [file join $::cases logs] [file join $folder logs]
    file copy [file join $::cases report_before.md] [file join $folder report.md]
    return $folder
}

proc run_standby {folder} {
    exec [info nameofexecutable] [file join $::root report standby.tcl] [file join $folder report.md] \
        [file join $folder logs] "run X"
}

proc log_of {folder where} {
    return [file join $folder logs standby $where run.log]
}

# sets one figure of one run's log, which must print it already
proc set_figure {folder where name value} {
    set path [log_of $folder $where]
    set text [read_text $path]
    if {![regsub -line "^$name = .*\$" $text "$name = $value" text]} {error "$path: no line of $name"}
    write_text $path $text
}

# a failed run: exit code, whether the message matches, whether the document is untouched
proc standby_fails {folder pattern} {
    set code [catch {run_standby $folder} message]
    set kept [expr {[read_text [file join $folder report.md]] eq [read_text [file join $::cases report_before.md]]}]
    list $code [string match $pattern $message] $kept
}

# the sentence that names the least latch, which ends its paragraph
proc least_sentence {folder} {
    run_standby $folder
    regexp {(?:At every column the least|The least standby current)[^\n]*} [read_text [file join $folder report.md]] sentence
    return $sentence
}

# the sentence that names the least clock path, which ends its paragraph
proc least_path_sentence {folder} {
    run_standby $folder
    regexp {(?:At every column the clock path|The clock path that)[^\n]*} [read_text [file join $folder report.md]] sentence
    return $sentence
}

# the clock path of 16 latches of a cell at tt, 27 C, as the table prints it
proc path_total {folder cell} {
    regexp -line "^\\| Clock path of 16 $cell, \[^|\]* \\| (\[^ \]+) \\|" \
        [read_text [file join $folder report.md]] -> total
    return $total
}

set every_kit "At every column the least standby current of the latches is that of sg13g2_dlhq_1."
set every_r_sleep_path "At every column the clock path of 16 cml_dlatch_r_sleep draws the least current."

# TABLE
test standby-good {a full set of logs gives the expected table and leaves the study's section} -body {
    set folder [standby_case good]
    run_standby $folder
    expr {[read_text [file join $folder report.md]] eq [read_text [file join $cases report_after.md]]}
} -result 1

test standby-missing-log {a missing log fails and leaves the document} -body {
    set folder [standby_case missing_log]
    file delete [log_of $folder ss_temp_125]
    standby_fails $folder "*standby/ss_temp_125/run.log: no such log*"
} -result {1 1 1}

test standby-missing-run {a run folder that is missing fails} -body {
    set folder [standby_case missing_run]
    file delete -force [file join $folder logs standby tt_temp_125]
    standby_fails $folder "*standby/tt_temp_125/run.log: no such log*"
} -result {1 1 1}

test standby-garbled-log {a figure that is not a number fails} -body {
    set folder [standby_case garbled_log]
    file copy -force [file join $cases garbled.log] [log_of $folder ss_temp_125]
    standby_fails $folder "*figure r_sleep_na is not a number: 161.6.46*"
} -result {1 1 1}

test standby-error-log {a log with an ngspice error fails} -body {
    set folder [standby_case error_log]
    file copy -force [file join $cases error.log] [log_of $folder ss_temp_125]
    standby_fails $folder "*ngspice reports: Error: no such vector xsleep.tail*"
} -result {1 1 1}

test standby-missing-figure {a figure missing from a log fails} -body {
    set folder [standby_case missing_figure]
    file copy -force [file join $cases no_iref.log] [log_of $folder ss_temp_125]
    standby_fails $folder "*standby/ss_temp_125/run.log: no figure iref_ua*"
} -result {1 1 1}

test standby-missing-vbp {a log without the VBP part of cml_bias fails} -body {
    set folder [standby_case missing_vbp]
    file copy -force [file join $cases no_vbp.log] [log_of $folder ss_temp_125]
    standby_fails $folder "*standby/ss_temp_125/run.log: no figure bias_vbp_ua*"
} -result {1 1 1}

test standby-no-section {a document without the standby section fails and is left alone} -body {
    set folder [standby_case no_section]
    set path [file join $folder report.md]
    write_text $path [string map {report/standby.tcl report/other.tcl} [read_text $path]]
    set before [read_text $path]
    set code [catch {run_standby $folder} message]
    list $code [string match "*no generated section of report/standby.tcl*" $message] [expr {[read_text $path] eq $before}]
} -result {1 1 1}

# LEAST CURRENT
# The sleep latch reads 13.3699 nA at tt, 27 C in the case logs.
test least-kit {the kit latch just below the sleep latch is the least} -body {
    set folder [standby_case least_kit]
    set_figure $folder tt_temp_27 kit_na 13.3698
    least_sentence $folder
} -result $every_kit

test least-sleep {the sleep latch just below the kit latch is the least} -body {
    set folder [standby_case least_sleep]
    set_figure $folder tt_temp_27 kit_na 13.3700
    least_sentence $folder
} -result "The least standby current of the latches is that of cml_dlatch_r_sleep at tt, 27 C, sg13g2_dlhq_1 at tt, 125 C, sg13g2_dlhq_1 at ss, 27 C, sg13g2_dlhq_1 at ss, 125 C."

test least-tie {of two equal currents the one listed first is the least} -body {
    set folder [standby_case least_tie]
    set_figure $folder tt_temp_27 kit_na 13.3699
    least_sentence $folder
} -result "The least standby current of the latches is that of cml_dlatch_r_sleep at tt, 27 C, sg13g2_dlhq_1 at tt, 125 C, sg13g2_dlhq_1 at ss, 27 C, sg13g2_dlhq_1 at ss, 125 C."

test least-p-sleep {the PMOS-load sleep latch below the rppd one is the least} -body {
    set folder [standby_case least_p_sleep]
    set_figure $folder tt_temp_27 kit_na 1e6
    set_figure $folder tt_temp_27 p_sleep_na 13.3698
    least_sentence $folder
} -result "The least standby current of the latches is that of cml_dlatch_p_sleep at tt, 27 C, sg13g2_dlhq_1 at tt, 125 C, sg13g2_dlhq_1 at ss, 27 C, sg13g2_dlhq_1 at ss, 125 C."

# The sleep latch reads 161.646 nA at ss, 125 C.
test least-microamperes-below {a figure in uA just below one in nA is the least} -body {
    set folder [standby_case least_ua_below]
    foreach where {tt_temp_27 tt_temp_125 ss_temp_27 ss_temp_125} {set_figure $folder $where kit_na 1e6}
    set_figure $folder ss_temp_125 r_ua 0.161645
    least_sentence $folder
} -result "The least standby current of the latches is that of cml_dlatch_r_sleep at tt, 27 C, cml_dlatch_r_sleep at tt, 125 C, cml_dlatch_r_sleep at ss, 27 C, cml_dlatch_r at ss, 125 C."

test least-microamperes-above {a figure in uA just above one in nA is not the least} -body {
    set folder [standby_case least_ua_above]
    foreach where {tt_temp_27 tt_temp_125 ss_temp_27 ss_temp_125} {set_figure $folder $where kit_na 1e6}
    set_figure $folder ss_temp_125 r_ua 0.161647
    least_sentence $folder
} -result "At every column the least standby current of the latches is that of cml_dlatch_r_sleep."

# CLOCK PATH
# Each sum is 16 latches, 30 uA of VBN part, 20 uA of IREF and, for the
# PMOS loads, 100 uA of VBP part, so two latches in place of 16 or a lost
# VBP part each give another total.
proc path_case {name} {
    set folder [standby_case $name]
    set_figure $folder tt_temp_27 r_sleep_na 500
    set_figure $folder tt_temp_27 p_sleep_na 250
    set_figure $folder tt_temp_27 bias_vbn_ua 30
    set_figure $folder tt_temp_27 bias_vbp_ua 100
    set_figure $folder tt_temp_27 iref_ua 20
    return $folder
}

test path-sum-r {a path of r-load latches is 16 latches, the VBN part and IREF} -body {
    set folder [path_case path_sum_r]
    run_standby $folder
    path_total $folder cml_dlatch_r_sleep
} -result 58.0

test path-sum-p {a path of PMOS-load latches is 16 latches, both parts and IREF} -body {
    set folder [path_case path_sum_p]
    run_standby $folder
    path_total $folder cml_dlatch_p_sleep
} -result 154.0

test path-sum-on {the always-on paths are summed the same way} -body {
    set folder [path_case path_sum_on]
    set_figure $folder tt_temp_27 r_ua 200
    set_figure $folder tt_temp_27 p_ua 200
    run_standby $folder
    list [path_total $folder cml_dlatch_r] [path_total $folder cml_dlatch_p]
} -result {3250.0 3350.0}

test path-vbp-share {the VBP part goes to the PMOS-load paths and not to the r-load ones} -body {
    set before [path_case path_vbp_before]
    set after [path_case path_vbp_after]
    set_figure $after tt_temp_27 bias_vbp_ua 150
    run_standby $before
    run_standby $after
    lmap cell {cml_dlatch_r cml_dlatch_r_sleep cml_dlatch_p cml_dlatch_p_sleep} {
        format %.1f [expr {[path_total $after $cell] - [path_total $before $cell]}]
    }
} -result {0.0 0.0 50.0 50.0}

# LEAST CLOCK PATH
# With a VBP part of 1.6 uA and 100 nA in each p_sleep latch, the p_sleep
# path is 3.2 uA above the VBN part and IREF, as 200 nA in each r_sleep
# latch would be.
proc least_path_case {name r_sleep_na} {
    set folder [standby_case $name]
    set_figure $folder tt_temp_27 bias_vbp_ua 1.6
    set_figure $folder tt_temp_27 p_sleep_na 100
    set_figure $folder tt_temp_27 r_sleep_na $r_sleep_na
    return $folder
}

test least-path-good {the case logs give the r_sleep path at every column} -body {
    least_path_sentence [standby_case least_path_good]
} -result $every_r_sleep_path

test least-path-r-sleep {an r_sleep path just below the p_sleep path is the least} -body {
    least_path_sentence [least_path_case least_path_r_sleep 199.99]
} -result $every_r_sleep_path

test least-path-p-sleep {a p_sleep path just below the r_sleep path is the least} -body {
    least_path_sentence [least_path_case least_path_p_sleep 200.01]
} -result "The clock path that draws the least current is that of 16 cml_dlatch_p_sleep at tt, 27 C, 16 cml_dlatch_r_sleep at tt, 125 C, 16 cml_dlatch_r_sleep at ss, 27 C, 16 cml_dlatch_r_sleep at ss, 125 C."

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
