source [file join [file dirname [file normalize [info script]]] gradient.tcl]

namespace eval loads {
    variable limit 2                         ;# percent, the loads_hand row
    variable drop 0.175                      ;# V across each load, half the swing
    variable loaded {cml_bias cml_buf_x1 cml_dlatch_r cml_dlatch_r_sleep}
    variable unloaded {cml_dlatch_p cml_dlatch_p_sleep}
    variable supplies {VDD VSS}
    variable parameters {l {} w {} b 0 m 1}  ;# instance parameters the hand formula covers, fixed where given
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

# NUMBERS
proc loads::value {text} {
    variable number
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set lower [string tolower $text]
    foreach {suffix scale} $scales {
        set stem [string range $lower 0 end-[string length $suffix]]
        if {[string match *$suffix $lower] && [regexp $number $stem]} {
            return [expr {double($stem) * $scale}]
        }
    }
    if {![regexp $number $lower]} {error "\"$text\" is no number"}
    return [expr {double($lower)}]
}

# KIT
# The sheet resistance is rsh_rppd of the resistor section that the run's
# header names, and the head resistance rzspec / w of the rppd subcircuit
# that section includes.
proc loads::section {path name} {
    set text [runs::read_text $path]
    if {![regexp -nocase "(?:^|\\n)\\.lib\\s+$name\\s*\\n(.*?)\\n\\.endl" $text -> body]} {
        error "$path has no section $name"
    }
    return $body
}

proc loads::kit {header} {
    if {![file isfile $header]} {error "no header $header"}
    if {![regexp -nocase -line {^\.lib\s+"?([^\s"]*cornerRES\.lib)"?\s+(\S+)\s*$} [runs::read_text $header] -> library name]} {
        error "$header names no section of cornerRES.lib"
    }
    if {![file isfile $library]} {error "no resistor library $library"}
    set body [section $library $name]
    if {![regexp -line {^\s*\.param\s+rsh_rppd\s*=\s*(\S+)\s*$} $body -> sheet]} {
        error "$library: section $name sets no rsh_rppd"
    }
    if {![regexp -nocase -line {^\s*\.include\s+"?([^\s"]+)"?\s*$} $body -> model]} {
        error "$library: section $name includes no model file"
    }
    set model [file join [file dirname $library] $model]
    if {![file isfile $model]} {error "no model file $model"}
    if {![regexp -nocase {\n\.subckt\s+rppd\s(.*?)\n\.ends} "\n[runs::read_text $model]" -> subcircuit]} {
        error "$model has no subcircuit rppd"
    }
    if {![regexp {(?:^|[\s+])rzspec\s*=\s*(\S+)} $subcircuit -> head]} {error "$model: rppd sets no rzspec"}
    return [dict create section $name sheet [value $sheet] head [value $head]]
}

# HAND VALUE
# R = rsh l / w + 2 R_head, with R_head = rzspec / w; lengths in m
proc loads::hand {sheet head width length} {
    return [expr {$sheet * $length / $width + 2 * $head / $width}]
}

proc loads::difference {extracted hand} {
    if {$hand <= 0} {error "a hand value of $hand Ohm is no comparison"}
    return [expr {($extracted - $hand) / $hand * 100}]
}

# The greatest difference in magnitude, with its sign, and the loads
# beyond the limit; each entry is a label and a difference in percent.
proc loads::judge {entries} {
    variable limit
    if {![llength $entries]} {error "no loads to judge"}
    set worst ""
    set misses {}
    foreach {label percent} $entries {
        if {$worst eq "" || abs($percent) > abs($worst)} {set worst $percent}
        if {abs($percent) > $limit} {lappend misses $label}
    }
    return [dict create worst $worst misses $misses]
}

# NETLIST
# Each subcircuit instance of a cell as name, terminals, model and
# parameters; the wire capacitors are left out.
proc loads::devices {lines} {
    set found {}
    foreach line [lrange $lines 1 end-1] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} continue
        set parameters [dict create]
        while {[llength $words] > 2 && [string first = [lindex $words end]] > 0} {
            lassign [split [lindex $words end] =] key text
            dict set parameters [string tolower $key] $text
            set words [lrange $words 0 end-1]
        }
        if {[llength $words] < 3} {error "\"$line\" has no terminals"}
        lappend found [dict create name [lindex $words 0] terminals [lrange $words 1 end-1] \
            model [lindex $words end] parameters $parameters line $line]
    }
    return $found
}

proc loads::ports {lines} {
    return [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end]
}

proc loads::resistors {cell devices} {
    variable parameters
    set found {}
    foreach device $devices {
        if {[string tolower [dict get $device model]] ne "rppd"} continue
        set name [dict get $device name]
        if {[llength [dict get $device terminals]] != 3} {error "$cell: $name has [llength [dict get $device terminals]] terminals, not 3"}
        set given [dict get $device parameters]
        foreach key {l w} {
            if {![dict exists $given $key]} {error "$cell: $name has no $key"}
        }
        dict for {key text} $given {
            if {![dict exists $parameters $key]} {error "$cell: $name has $key=$text, which the hand formula does not cover"}
            set wanted [dict get $parameters $key]
            if {$wanted ne "" && [value $text] != $wanted} {
                error "$cell: $name has $key=$text, which the hand formula does not cover"
            }
        }
        set width [value [dict get $given w]]
        set length [value [dict get $given l]]
        if {$width <= 0 || $length <= 0} {error "$cell: $name is $length by $width m"}
        lappend found [dict merge $device [dict create width $width length $length]]
    }
    return $found
}

# LABELS
# Loads in series through a net that nothing else touches make a chain,
# named by its two ends, a supply first, then a port, then by name. A
# chain member gets its place counted from the first end.
proc loads::rank {net ports} {
    variable supplies
    if {$net in $supplies} {return [list 0 $net]}
    if {$net in $ports} {return [list 1 $net]}
    return [list 2 $net]
}

proc loads::label_text {text} {
    return [string tolower [regsub -all {[^A-Za-z0-9]+} $text _]]
}

proc loads::chains {cell resistors devices ports} {
    set uses [dict create]
    foreach device $devices {
        set terminals [dict get $device terminals]
        if {[string tolower [dict get $device model]] eq "rppd"} {
            foreach net [lrange $terminals 0 1] {dict lappend uses $net [dict get $device name]}
            dict lappend uses [lindex $terminals 2] other
        } else {
            foreach net $terminals {dict lappend uses $net other}
        }
    }
    set inner {}
    dict for {net users} $uses {
        if {$net ni $ports && [llength $users] == 2 && "other" ni $users} {lappend inner $net}
    }

    set by_name [dict create]
    foreach resistor $resistors {dict set by_name [dict get $resistor name] $resistor}
    set left [dict keys $by_name]
    set chains {}
    while {[llength $left]} {
        # start at a member with an outer end
        set name ""
        foreach candidate $left {
            lassign [dict get $by_name $candidate terminals] one two
            if {$one ni $inner || $two ni $inner} {set name $candidate; break}
        }
        if {$name eq ""} {error "$cell: [join $left {, }] close a ring of loads"}
        lassign [dict get $by_name $name terminals] one two
        if {$one ni $inner} {
            set first $one
            set going $two
        } else {
            set first $two
            set going $one
        }
        set members [list $name]
        while {$going in $inner} {
            set name [lsearch -inline -not -exact [dict get $uses $going] $name]
            lappend members $name
            lassign [dict get $by_name $name terminals] one two
            set going [expr {$one eq $going ? $two : $one}]
        }
        set left [lmap candidate $left {if {$candidate in $members} continue; set candidate}]
        set ends [list $first $going]
        set ranks [lmap net $ends {rank $net $ports}]
        if {[lsort $ranks] ne $ranks} {
            set ends [lreverse $ends]
            set members [lreverse $members]
        }
        lappend chains [list $ends $members]
    }

    set labelled {}
    set seen {}
    foreach chain [lsort -index 0 $chains] {
        lassign $chain ends members
        set count [llength $members]
        set place 0
        foreach name $members {
            incr place
            set label [label_text [join $ends _]]
            set text "[lindex $ends 0] to [lindex $ends 1]"
            if {$count > 1} {
                append label _$place
                append text ", $place of $count"
            }
            if {$label in $seen} {error "$cell: two loads are named $label"}
            lappend seen $label
            lappend labelled [dict merge [dict get $by_name $name] [dict create label $label text $text]]
        }
    }
    return $labelled
}

# Every load of a cell with its label, from the cell's subcircuit in the
# netlist.
proc loads::of_cell {netlist cell} {
    variable loaded
    variable unloaded
    set lines [gradient::subcircuit $netlist $cell]
    set devices [devices $lines]
    set resistors [resistors $cell $devices]
    if {$cell in $unloaded} {
        if {[llength $resistors]} {error "$cell holds rppd [join [lmap resistor $resistors {dict get $resistor name}] {, }], but its loads are PMOS devices"}
        return {}
    }
    if {![llength $resistors]} {error "$cell holds no rppd"}
    return [chains $cell $resistors $devices [ports $lines]]
}

# DECK
# Each load, as its netlist line gives it, hangs from VDD through a
# current sense with its other end held drop below VDD and its body on
# VSS. One operating point gives every load.
proc loads::deck {header resistors} {
    variable drop
    set lines [list "* rppd loads, extracted" ".include \"$header\"" "vdd vdd 0 {vdd}" \
        "vlow low 0 {vdd - $drop}"]
    set index 0
    foreach resistor $resistors {
        incr index
        set parameters [join [lmap {key text} [dict get $resistor parameters] {string cat $key = $text}]]
        lappend lines "vsense_$index vdd top_$index 0" "xload_$index top_$index low 0 [dict get $resistor model] $parameters"
    }
    lappend lines ".control" "set num_threads=1" "op"
    for {set at 1} {$at <= $index} {incr at} {
        lappend lines "let ohm_$at = $drop / i(vsense_$at)" "print ohm_$at"
    }
    lappend lines "echo \"$runs::end_marker\"" "quit" ".endc" ".end"
    return "[join $lines \n]\n"
}

# The printed values, checked for count and sign.
proc loads::read_values {path count} {
    runs::check_log $path
    set values {}
    foreach line [split [runs::read_text $path] \n] {
        if {![regexp {^\s*ohm_(\d+)\s*=\s*(\S+)\s*$} $line -> index text]} continue
        if {[catch {value $text} ohm] || $ohm <= 0} {error "$path: load $index reads \"$text\" Ohm"}
        dict set values $index $ohm
    }
    for {set index 1} {$index <= $count} {incr index} {
        if {![dict exists $values $index]} {error "$path: no value for load $index"}
    }
    if {[dict size $values] != $count} {error "$path: [dict size $values] values for $count loads"}
    return [lmap index [lsort -integer [dict keys $values]] {dict get $values $index}]
}

proc loads::simulate {folder deck count} {
    return [read_values [runs::run_deck $folder $deck] $count]
}

proc loads::main {} {
    global env
    variable loaded
    variable unloaded
    variable limit
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)]} {error "$name is not set: run this bench through signoff"}
    }
    set header [file normalize $env(SIGNOFF_HEADER)]
    set netlist [file normalize $env(SIGNOFF_NETLIST)]
    set kit [kit $header]

    set resistors {}
    foreach cell $loaded {
        foreach resistor [of_cell $netlist $cell] {
            lappend resistors [dict merge $resistor [dict create cell $cell]]
        }
    }
    foreach cell $unloaded {
        of_cell $netlist $cell
        puts "$cell: no rppd, its loads are PMOS devices"
    }

    set values [simulate [file join [file normalize $env(SIGNOFF_DIR)] loads] [deck $header $resistors] [llength $resistors]]
    set entries {}
    foreach resistor $resistors extracted $values {
        set width [dict get $resistor width]
        set length [dict get $resistor length]
        set expected [hand [dict get $kit sheet] [dict get $kit head] $width $length]
        set percent [difference $extracted $expected]
        set cell [dict get $resistor cell]
        set label [dict get $resistor label]
        lappend entries "$cell $label" $percent
        puts [format "load %s %s (%s, %s): w %.4g um, l %.4g um, extracted %.2f Ohm, hand %.2f Ohm, difference %+.3f%%" \
            $cell $label [dict get $resistor text] [dict get $resistor name] [expr {$width * 1e6}] [expr {$length * 1e6}] \
            $extracted $expected $percent]
        runs::figure ${cell}_${label}_ohm [format %.2f $extracted]
    }
    set verdict [judge $entries]
    foreach miss [dict get $verdict misses] {puts "$miss misses the hand value by more than $limit%"}
    runs::figure sheet_ohm [format %.6g [dict get $kit sheet]]
    runs::figure head_ohm_um [format %.6g [expr {[dict get $kit head] * 1e6}]]
    runs::figure worst_deviation_pct [format %.3f [expr {abs([dict get $verdict worst])}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch loads::main message]} {
        puts stderr "loads: $message"
        exit 1
    }
}
