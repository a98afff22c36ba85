source [file join [file dirname [file dirname [file normalize [info script]]]] benches runs.tcl]

namespace eval gradient {
    variable gates {D D_b}                   ;# track pair, A then B
    variable per_unit 2                      ;# fingers
    variable layout build/gds/%s.gds
    variable cells {abba cml_dlatch_r aabb cml_dlatch_r_aabb}
    variable g 1e-3                          ;# V/um
    variable h 1e-3                          ;# V/um^2
    variable cases {none {0 0} linear {1 0} quadratic {0 1}}
    variable swing 0.35                      ;# V, single-ended, at the inputs
    variable span 0.02                       ;# V, differential, each side of zero
    variable step 5e-4                       ;# V, differential
    variable uneven 1e-3                     ;# um, pitch difference that fails

    # The default tolerances leave some 2 nV of the solver's in each offset
    # (gradient bench, tt); these leave under a picovolt at no cost in time.
    variable options "reltol=1e-6 vntol=1e-9"
}

# LAYOUT
# Magic flattens the cell and extracts it in the folder; the gate nets
# then carry the top cell's labels.
proc gradient::extract {gds cell folder} {
    global env
    if {![file isfile $gds]} {error "no layout $gds"}
    if {![info exists env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder extract.tcl] w]
    puts $handle [join [list "crashbackups stop" "drc off" "gds read [file normalize $gds]" "load $cell" \
        "flatten ${cell}_flat" "load ${cell}_flat" "extract do local" "extract all" "quit -noprompt"] \n]
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rc extract.tcl > extract.log 2>@1} message]
    cd $here
    set path [file join $folder ${cell}_flat.ext]
    if {$status || ![file isfile $path]} {error "Magic did not extract $cell: $message; see $folder/extract.log"}
    return $path
}

# Device lines of the gates' nets, as {x gate} in um. Magic places a
# device at a corner of its gate, the same corner for every finger drawn
# alike, so the corner stands for the centre once x is counted from the
# pair's centre.
proc gradient::read_fingers {path gates} {
    if {![file isfile $path]} {error "no extraction $path"}
    set scale ""
    set found {}
    set line_number 0
    foreach line [split [runs::read_text $path] \n] {
        incr line_number
        if {[regexp {^scale\s} $line]} {
            if {![regexp {^scale\s+\S+\s+\S+\s+(\S+)\s*$} $line -> scale] || ![string is double -strict $scale]} {
                error "$path: line $line_number: \"$line\" is no scale"
            }
            continue
        }
        if {![regexp {^device\s} $line]} continue
        if {[catch {llength $line} count] || $count < 12} {
            error "$path: line $line_number: \"$line\" is no device line"
        }
        set x [lindex $line 3]
        if {![string is double -strict $x] || ![string is double -strict [lindex $line 4]]} {
            error "$path: line $line_number: \"$line\" has no position"
        }
        set at 7
        while {[regexp {^\w+=} [lindex $line $at]]} {incr at}
        set gate [lindex $line $at+1]
        if {$gate in $gates} {lappend found [list $x $gate]}
    }
    if {$scale eq ""} {error "$path has no scale line"}
    return [lmap finger $found {
        list [expr {[lindex $finger 0] * $scale / 100.0}] [lindex $finger 1]
    }]
}

# Neighbouring fingers from the left make a unit. Each unit is {x gate},
# x from the pair's centre, and the units are in order of x.
proc gradient::units {fingers gates} {
    variable per_unit
    set sorted [lsort -real -index 0 $fingers]
    if {[llength $sorted] % $per_unit} {
        error "[llength $sorted] fingers on [join $gates { and }] make no whole number of $per_unit-finger units"
    }
    set units {}
    for {set at 0} {$at < [llength $sorted]} {incr at $per_unit} {
        set unit [lrange $sorted $at [expr {$at + $per_unit - 1}]]
        set nets [lsort -unique [lmap finger $unit {lindex $finger 1}]]
        if {[llength $nets] != 1} {
            error "fingers at [join [lmap finger $unit {format %.3f [lindex $finger 0]}] {, }] um share a unit but sit on [join $nets { and }]"
        }
        set sum 0.0
        foreach finger $unit {set sum [expr {$sum + [lindex $finger 0]}]}
        lappend units [list [expr {$sum / $per_unit}] [lindex $nets 0]]
    }
    set counts [lmap gate $gates {llength [lsearch -all -index 1 -exact $units $gate]}]
    if {[lsearch -exact $counts 0] >= 0 || [llength [lsort -unique $counts]] != 1} {
        error "the pair has [join [lmap gate $gates number $counts {string cat "$number units on $gate"}] { and }]"
    }
    set centre 0.0
    foreach unit $units {set centre [expr {$centre + [lindex $unit 0] / [llength $units]}]}
    return [lmap unit $units {list [expr {[lindex $unit 0] - $centre}] [lindex $unit 1]}]
}

proc gradient::pitch {units} {
    variable uneven
    set steps {}
    for {set at 1} {$at < [llength $units]} {incr at} {
        lappend steps [expr {[lindex $units $at 0] - [lindex $units $at-1 0]}]
    }
    if {![llength $steps]} {error "one unit has no pitch"}
    set least [tcl::mathfunc::min {*}$steps]
    set greatest [tcl::mathfunc::max {*}$steps]
    if {$greatest - $least > $uneven} {
        error "the units stand at unequal pitches: [join [lmap step $steps {format %.3f $step}] {, }] um"
    }
    return [expr {([lindex $units end 0] - [lindex $units 0 0]) / [llength $steps]}]
}

proc gradient::pattern {units gates} {
    return [join [lmap unit $units {
        expr {[lindex $unit 1] eq [lindex $gates 0] ? "A" : "B"}
    }] ""]
}

# EQ. 15.1
# The threshold shift at x is g x + h x^2. The value is signed: the mean
# shift of the A units less that of the B units, in V.
proc gradient::shift {x g h} {
    return [expr {$g * $x + $h * $x * $x}]
}

proc gradient::eq151 {units gates g h} {
    set means {}
    foreach gate $gates {
        set sum 0.0
        set placed [lsearch -all -inline -index 1 -exact $units $gate]
        foreach unit $placed {set sum [expr {$sum + [shift [lindex $unit 0] $g $h]}]}
        lappend means [expr {$sum / [llength $placed]}]
    }
    return [expr {[lindex $means 0] - [lindex $means 1]}]
}

# Eq. 15.1's closed forms, 2gp for AABB under a linear gradient and 2hp^2
# for ABBA under a quadratic one, are magnitudes. The bound carries the
# sign of the layout's own Eq. 15.1 value, so a simulated offset of the
# wrong sign gives a negative ratio rather than a passing one.
proc gradient::bound {units gates pitch g h} {
    if {$g != 0 && $h != 0} {error "the closed forms hold for a linear or a quadratic gradient, not both"}
    set value [eq151 $units $gates $g $h]
    set magnitude [expr {2 * abs($g) * $pitch + 2 * abs($h) * $pitch * $pitch}]
    return [expr {$value < 0 ? -$magnitude : $magnitude}]
}

# OFFSET
# The offset is the differential input D - D_b at which Q - Q_b crosses
# zero, signed, linear between the two samples either side.
proc gradient::crossing {inputs outputs} {
    set found {}
    for {set at 1} {$at < [llength $inputs]} {incr at} {
        lassign [lrange $outputs $at-1 $at] v0 v1
        if {($v0 < 0) != ($v1 < 0)} {
            lassign [lrange $inputs $at-1 $at] d0 d1
            lappend found [expr {$d0 + ($d1 - $d0) * $v0 / ($v0 - $v1)}]
        }
    }
    if {![llength $found]} {
        error [format "Q - Q_b does not cross zero between %.4g and %.4g mV" [expr {[lindex $inputs 0] * 1e3}] [expr {[lindex $inputs end] * 1e3}]]
    }
    if {[llength $found] > 1} {
        error "Q - Q_b crosses zero [llength $found] times, at [join [lmap value $found {format %.4g [expr {$value * 1e3}]}] {, }] mV"
    }
    return [lindex $found 0]
}

proc gradient::offsets {waves names} {
    set offsets [dict create]
    foreach name $names {
        if {[catch {crossing [dict get $waves vd] [dict get $waves $name]} offset]} {error "$name: $offset"}
        dict set offsets $name $offset
    }
    return $offsets
}

# NETLIST
# The lines of a cell's subcircuit, continuation lines joined.
proc gradient::subcircuit {path cell} {
    if {![file isfile $path]} {error "no netlist $path"}
    set lines {}
    foreach line [split [runs::read_text $path] \n] {
        if {[string match "+*" $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set first [lsearch -regexp $lines "(?i)^\\.subckt\\s+[string map {. \\.} $cell]\\s"]
    if {$first < 0} {error "$path has no subcircuit $cell"}
    set last [lsearch -start $first -regexp $lines {(?i)^\.ends\M}]
    if {$last < 0} {error "$path: $cell has no .ends"}
    return [lrange $lines $first $last]
}

# The cell again as NAME with parameters g and h. Each unit's fingers take
# their gate from a node of the unit, which a source holds g x + h x^2
# below the input: a positive value raises the unit's threshold. The
# fingers of one gate net are parallel devices between the same three
# nets, so which netlist line takes which unit of that net does not change
# the circuit; only the count must agree with the layout.
proc gradient::injected {lines name units gates} {
    variable per_unit
    set header [lindex $lines 0]
    set body {}
    set taken [dict create]
    foreach gate $gates {dict set taken $gate 0}
    foreach line [lrange $lines 1 end-1] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [lindex $words 2] in $gates} {
            set gate [lindex $words 2]
            set index [dict get $taken $gate]
            dict incr taken $gate
            set placed [lsearch -all -index 1 -exact $units $gate]
            set unit [lindex $placed [expr {$index / $per_unit}]]
            if {$unit eq ""} {error "$name: the netlist has more fingers on $gate than the layout"}
            lset words 2 unit_$unit
            lappend body [join $words]
        } else {
            lappend body $line
        }
    }
    foreach gate $gates {
        set wanted [expr {$per_unit * [llength [lsearch -all -index 1 -exact $units $gate]]}]
        if {[dict get $taken $gate] != $wanted} {
            error "$name: the netlist has [dict get $taken $gate] fingers on $gate, the layout $wanted"
        }
    }
    set sources {}
    set at 0
    foreach unit $units {
        lassign $unit x gate
        set x [format %.6f $x]
        lappend sources "vunit_$at $gate unit_$at {g*($x) + h*($x)*($x)}"
        incr at
    }
    set ports [lrange [regexp -all -inline {\S+} $header] 2 end]
    return [list ".subckt $name [join $ports] params: g=0 h=0" {*}$body {*}$sources ".ends $name"]
}

# DECK
# One cml_bias serves every copy: VBN and VBP drive gates only, so at DC
# the copies do not load it. CLK is held high, so the latch is
# transparent, and D and D_b part symmetrically about the middle of the
# CML levels.
proc gradient::deck {title header netlists subcircuits copies span step {bias cml_bias}} {
    variable swing
    variable options
    set number {format %.12g}
    set lines [list "* $title" ".include \"$header\"" {*}[lmap path $netlists {string cat ".include \"" $path "\""}] {*}$subcircuits \
        "vdd vdd 0 {vdd}" "vss vss 0 0" "vstby stby 0 0" \
        "vclk clk 0 {vdd}" "vclk_b clk_b 0 {vdd - $swing}" \
        "vcommon common 0 {vdd - [expr {$swing / 2}]}" "vhalf d common 0" "ehalf common d_b d common 1" \
        "iref vdd iref 20u" "xbias iref vbn vbp stby vdd vss $bias"]
    set names {}
    foreach copy $copies {
        lassign $copy name cell parameters
        lappend names $name
        lappend lines [string trim "x$name d d_b clk clk_b q_$name q_b_$name vbn vbp stby vdd vss $cell $parameters"]
    }
    lappend lines ".option $options" ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "dc vhalf [{*}$number [expr {-$span / 2}]] [{*}$number [expr {$span / 2}]] [{*}$number [expr {$step / 2}]]" \
        "let vd = v(d) - v(d_b)"
    foreach name $names {
        lappend lines "let $name = v(q_$name) - v(q_b_$name)"
    }
    lappend lines "wrdata waves.data vd [join $names]" "echo \"$runs::end_marker\"" "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

proc gradient::columns {names} {
    return [list v-sweep vd {*}$names]
}

# Offsets are signed and counted from the copy with no gradient, so that
# the layout's own offset is not laid to the gradient.
proc gradient::judge {offsets layouts} {
    variable g
    variable h
    variable cases
    variable gates
    set figures [dict create]
    foreach role {abba aabb} {
        set units [dict get $layouts $role]
        set pitch [pitch $units]
        dict set figures ${role}_pitch_um $pitch
        set none [dict get $offsets ${role}_none]
        dict set figures ${role}_none_mv [expr {$none * 1e3}]
        foreach {case scales} $cases {
            if {$case eq "none"} continue
            lassign $scales linear quadratic
            set slope [expr {$linear * $g}]
            set curve [expr {$quadratic * $h}]
            set offset [expr {[dict get $offsets ${role}_$case] - $none}]
            dict set figures ${role}_${case}_mv [expr {$offset * 1e3}]
            dict set figures ${role}_${case}_eq_mv [expr {[eq151 $units $gates $slope $curve] * 1e3}]
            dict set figures ${role}_${case}_bound_mv [expr {[bound $units $gates $pitch $slope $curve] * 1e3}]
        }
    }
    dict set figures offset_ratio [expr {abs([dict get $figures abba_linear_mv]) / abs([dict get $figures aabb_linear_mv])}]
    dict set figures aabb_linear_over_eq [expr {[dict get $figures aabb_linear_mv] / [dict get $figures aabb_linear_bound_mv]}]
    dict set figures abba_quadratic_over_eq [expr {[dict get $figures abba_quadratic_mv] / [dict get $figures abba_quadratic_bound_mv]}]
    dict set figures g_mv_per_um [expr {$g * 1e3}]
    dict set figures h_mv_per_um2 [expr {$h * 1e3}]
    return $figures
}

proc gradient::main {arguments} {
    global env
    variable cells
    variable layout
    variable gates
    variable cases
    variable g
    variable h
    variable span
    variable step
    switch [llength $arguments] {
        0 {}
        2 {set cells [list abba [lindex $arguments 0] aabb [lindex $arguments 1]]}
        default {error "usage: tclsh study/gradient.tcl ?ABBA_CELL AABB_CELL?"}
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {error "$name is not set: run this bench through signoff"}
    }
    set folder [file join [file normalize $env(SIGNOFF_DIR)] gradient]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]

    # layouts
    set layouts [dict create]
    set subcircuits {}
    dict for {role cell} $cells {
        set path [extract [format $layout $cell] $cell [file join $folder layout_$cell]]
        set units [units [read_fingers $path $gates] $gates]
        puts "$role: $cell reads [pattern $units $gates], units at [join [lmap unit $units {format %.3f [lindex $unit 0]}] {, }] um"
        dict set layouts $role $units
        lappend subcircuits {*}[injected [subcircuit $netlist $cell] ${cell}_gradient $units $gates]
    }

    # sweep
    set copies {}
    dict for {role cell} $cells {
        foreach {case scales} $cases {
            lassign $scales linear quadratic
            lappend copies [list ${role}_$case ${cell}_gradient "g=[expr {$linear * $g}] h=[expr {$quadratic * $h}]"]
        }
    }
    set names [lmap copy $copies {lindex $copy 0}]
    set deck [deck "gradient study of [join [dict values $cells] { and }]" [file normalize $env(SIGNOFF_HEADER)] [list $netlist] \
        $subcircuits $copies $span $step]
    set waves [runs::simulate [file join $folder sweep] $deck [columns $names]]
    set figures [judge [offsets $waves $names] $layouts]
    foreach name {abba_pitch_um aabb_pitch_um g_mv_per_um h_mv_per_um2 abba_none_mv aabb_none_mv
                  abba_linear_mv aabb_linear_mv abba_linear_eq_mv aabb_linear_eq_mv aabb_linear_bound_mv
                  abba_quadratic_mv aabb_quadratic_mv abba_quadratic_eq_mv aabb_quadratic_eq_mv abba_quadratic_bound_mv
                  offset_ratio aabb_linear_over_eq abba_quadratic_over_eq} {
        runs::figure $name [format %.6g [dict get $figures $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {gradient::main $argv} message]} {
        puts stderr "gradient: $message"
        exit 1
    }
}
