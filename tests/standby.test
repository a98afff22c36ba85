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
    regexp {(?:At every column|The least standby current)[^\n]*} [read_text [file join $folder report.md]] sentence
    return $sentence
}

set every_kit "At every column the least standby current of the latches is that of sg13g2_dlhq_1."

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
    standby_fails $folder "*figure r_sleep_na is not a number: 161.8.7*"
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

test standby-no-section {a document without the standby section fails and is left alone} -body {
    set folder [standby_case no_section]
    set path [file join $folder report.md]
    write_text $path [string map {report/standby.tcl report/other.tcl} [read_text $path]]
    set before [read_text $path]
    set code [catch {run_standby $folder} message]
    list $code [string match "*no generated section of report/standby.tcl*" $message] [expr {[read_text $path] eq $before}]
} -result {1 1 1}

# LEAST CURRENT
# The sleep latch reads 13.4054 nA at tt, 27 C in the case logs.
test least-kit {the kit latch just below the sleep latch is the least} -body {
    set folder [standby_case least_kit]
    set_figure $folder tt_temp_27 kit_na 13.4053
    least_sentence $folder
} -result $every_kit

test least-sleep {the sleep latch just below the kit latch is the least} -body {
    set folder [standby_case least_sleep]
    set_figure $folder tt_temp_27 kit_na 13.4055
    least_sentence $folder
} -result "The least standby current of the latches is that of cml_dlatch_r_sleep at tt, 27 C, sg13g2_dlhq_1 at tt, 125 C, sg13g2_dlhq_1 at ss, 27 C, sg13g2_dlhq_1 at ss, 125 C."

test least-tie {of two equal currents the one listed first is the least} -body {
    set folder [standby_case least_tie]
    set_figure $folder tt_temp_27 kit_na 13.4054
    least_sentence $folder
} -result "The least standby current of the latches is that of cml_dlatch_r_sleep at tt, 27 C, sg13g2_dlhq_1 at tt, 125 C, sg13g2_dlhq_1 at ss, 27 C, sg13g2_dlhq_1 at ss, 125 C."

test least-microamperes-below {a figure in uA just below one in nA is the least} -body {
    set folder [standby_case least_ua_below]
    foreach where {tt_temp_27 tt_temp_125 ss_temp_27 ss_temp_125} {set_figure $folder $where kit_na 1e6}
    set_figure $folder ss_temp_125 r_ua 0.161871
    least_sentence $folder
} -result "The least standby current of the latches is that of cml_dlatch_r_sleep at tt, 27 C, cml_dlatch_r_sleep at tt, 125 C, cml_dlatch_r_sleep at ss, 27 C, cml_dlatch_r at ss, 125 C."

test least-microamperes-above {a figure in uA just above one in nA is not the least} -body {
    set folder [standby_case least_ua_above]
    foreach where {tt_temp_27 tt_temp_125 ss_temp_27 ss_temp_125} {set_figure $folder $where kit_na 1e6}
    set_figure $folder ss_temp_125 r_ua 0.161873
    least_sentence $folder
} -result "At every column the least standby current of the latches is that of cml_dlatch_r_sleep."

# CLOCK PATH
test path-sum {a clock path is two latches, the bias cell's own supply and IREF} -body {
    set folder [standby_case path_sum]
    set_figure $folder tt_temp_27 r_sleep_na 500
    set_figure $folder tt_temp_27 bias_ua 100
    set_figure $folder tt_temp_27 iref_ua 20
    run_standby $folder
    regexp -line {^\| Clock path of two cml_dlatch_r_sleep, cml_bias and IREF \| ([^ ]+) \|} \
        [read_text [file join $folder report.md]] -> total
    set total
} -result 121.0

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
