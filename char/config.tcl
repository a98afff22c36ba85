package require json

namespace eval char {
    # configuration and includes as JSON
    variable toml_script {
import json, sys, tomllib
def load(path):
    with open(path, "rb") as handle:
        document = tomllib.load(handle)
    included = document.pop("include", [])
    documents = [document]
    for other in [included] if isinstance(included, str) else included:
        documents += load(other)
    return documents
print(json.dumps(load(sys.argv[1])))
}
}

# TOML
# Python's tomllib reads each file; the documents are merged here.
proc char::toml_documents {path} {
    variable toml_script
    if {![file isfile $path]} {
        error "cannot read configuration $path: no such file"
    }
    if {[catch {exec python3 -c $toml_script $path 2>@1} output]} {
        error "cannot read configuration $path: $output"
    }
    if {[catch {json::json2dict $output} documents]} {
        error "cannot read configuration $path: python3 gave no JSON"
    }
    return $documents
}

# Corners of an included file and of the configuration meet by name.
proc char::read_config {path} {
    set config [dict create path $path name [file rootname [file tail $path]] kit "" library {} cells {} corners {} models {}]
    foreach document [toml_documents $path] {
        dict for {key value} $document {
            switch -- $key {
                name - kit {dict set config $key $value}
                library {dict set config library [dict merge [dict get $config library] $value]}
                models {dict set config models [dict merge [dict get $config models] $value]}
                cell {dict set config cells [concat [dict get $config cells] $value]}
                corner {
                    foreach entry $value {
                        if {![dict exists $entry name]} {error "$path: a corner has no name"}
                        set name [dict get $entry name]
                        set known {}
                        if {[dict exists $config corners $name]} {set known [dict get $config corners $name]}
                        dict set config corners $name [dict merge $known $entry]
                    }
                }
            }
        }
    }
    variable kit
    if {[dict get $config kit] ne $kit} {
        error "$path: kit [dict get $config kit] is not $kit, the only kit whose model sections the characteriser knows"
    }
    if {[dict exists $config models waveform]} {
        check_waveform [dict get $config models waveform] "$path: models.waveform"
    }
    return $config
}

# INPUT EDGE
# The sign-off command takes a table of {time share} points whose times and
# shares both rise strictly, from share 0 to share 1.
proc char::check_waveform {table what} {
    if {[catch {llength $table} count] || $count < 2} {
        error "$what is no list of \[time, share\] points"
    }
    set previous {}
    foreach point $table {
        if {[catch {llength $point} size] || $size != 2} {error "$what: \"$point\" is no \[time, share\] point"}
        foreach value $point {
            if {![string is double -strict $value]} {error "$what: \"$point\" is no \[time, share\] point"}
        }
        if {[llength $previous]} {
            if {[lindex $point 0] <= [lindex $previous 0] || [lindex $point 1] <= [lindex $previous 1]} {
                error "$what does not rise strictly from \[[join $previous {, }]\] to \[[join $point {, }]\]"
            }
        }
        set previous $point
    }
    if {[lindex $table 0 1] != 0} {error "$what starts at share [lindex $table 0 1], not 0"}
    if {[lindex $table end 1] != 1} {error "$what ends at share [lindex $table end 1], not 1"}
    return $table
}

proc char::waveform {config} {
    if {![dict exists $config models waveform]} {return {}}
    return [dict get $config models waveform]
}

proc char::corner {config name} {
    if {![dict exists $config corners $name]} {
        error "[dict get $config path] has no corner $name; its corners are [dict keys [dict get $config corners]]"
    }
    set corner [dict merge {res typ cap typ hbt typ params {}} [dict get $config corners $name]]
    foreach key {process vdd temp} {
        if {![dict exists $corner $key]} {error "corner $name has no $key"}
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {error "corner $name: $key is no number"}
    }
    return $corner
}

# A [[cell]] entry lies over [library]; an empty string takes a default away.
proc char::cell_settings {config cell} {
    set library [dict get $config library]
    if {![dict exists $library cells] || $cell ni [dict get $library cells]} {
        error "$cell is not in library.cells of [dict get $config path]"
    }
    set settings $library
    foreach entry [dict get $config cells] {
        if {[dict exists $entry name] && [dict get $entry name] eq $cell} {
            set settings [dict merge $settings $entry]
        }
    }
    dict for {key value} $settings {
        if {$value eq ""} {dict unset settings $key}
    }
    return $settings
}

proc char::cell_path {settings key cell} {
    if {![dict exists $settings $key]} {error "$cell has no $key in the configuration"}
    set patterns [dict get $settings $key]
    if {[llength $patterns] != 1} {error "$cell: $key must name one file"}
    return [string map [list "{cell}" $cell] [lindex $patterns 0]]
}

# VOLTAGES
proc char::volts {text corner} {
    set expression [string tolower [string trim $text]]
    set names [dict merge [dict get $corner params] [dict create vdd [dict get $corner vdd]]]
    dict for {name value} $names {
        regsub -all "\\m[string tolower $name]\\M" $expression "($value)" expression
    }
    if {$expression eq "" || ![regexp {^[-+*/(). 0-9eE]+$} $expression]} {
        error "$text is no voltage: give a number or arithmetic on vdd"
    }
    if {[catch {expr $expression} value] || ![string is double -strict $value]} {
        error "$text is no voltage: give a number or arithmetic on vdd"
    }
    return [expr {double($value)}]
}

# An input's pair is its drive levels; an output's is the highest 0 and the
# lowest 1 that it may show.
proc char::levels {settings corner pin default} {
    if {![dict exists $settings levels $pin]} {return $default}
    set pair [dict get $settings levels $pin]
    if {[llength $pair] != 2} {error "levels of $pin must be two voltages"}
    lassign [lmap level $pair {volts $level $corner}] low high
    if {$low >= $high} {error "levels of $pin: [lindex $pair 1] is not above [lindex $pair 0]"}
    return [list $low $high]
}

# LEF
proc char::read_lef {path cell} {
    if {![file isfile $path]} {error "cannot read LEF $path: no such file"}
    set channel [open $path r]
    set words [regexp -all -inline {\S+} [read $channel]]
    close $channel

    # the macro
    set start [lsearch -exact $words MACRO]
    while {$start >= 0 && [lindex $words $start+1] ne $cell} {
        set start [lsearch -exact -start [expr {$start + 1}] $words MACRO]
    }
    if {$start < 0} {error "$path has no MACRO $cell"}

    # size and pins
    set macro [dict create width "" height "" pins {}]
    set pin ""
    for {set at [expr {$start + 2}]} {$at < [llength $words]} {incr at} {
        set word [lindex $words $at]
        if {$word eq "END" && [lindex $words $at+1] eq $cell} break
        if {$pin eq ""} {
            if {$word eq "SIZE"} {
                lassign [lrange $words $at+1 $at+4] width by height semicolon
                if {$by ne "BY" || $semicolon ne ";" || ![string is double -strict $width] || ![string is double -strict $height]} {
                    error "$path: unreadable SIZE of $cell"
                }
                dict set macro width $width
                dict set macro height $height
            } elseif {$word eq "PIN"} {
                set pin [lindex $words $at+1]
                dict set macro pins $pin {direction "" use SIGNAL}
                incr at
            }
        } elseif {$word eq "END" && [lindex $words $at+1] eq $pin} {
            set pin ""
            incr at
        } elseif {$word in {DIRECTION USE} && [lindex $words $at+2] eq ";"} {
            dict set macro pins $pin [string tolower $word] [lindex $words $at+1]
        }
    }

    # completeness
    if {$at >= [llength $words]} {error "$path: MACRO $cell has no END"}
    if {[dict get $macro width] eq ""} {error "$path: $cell has no SIZE"}
    if {[dict size [dict get $macro pins]] == 0} {error "$path: $cell has no PIN"}
    dict for {name pin} [dict get $macro pins] {
        if {[dict get $pin direction] ni {INPUT OUTPUT INOUT}} {error "$path: pin $name of $cell has no DIRECTION"}
    }
    return $macro
}

# NETLIST
proc char::subcircuit_ports {path cell} {
    if {![file isfile $path]} {error "cannot read netlist $path: no such file (run signoff extract)"}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            return [lrange $words 2 end]
        }
    }
    error "$path has no .subckt $cell"
}

# LOGIC
# legal pairs such as A ^ A_b
proc char::legal_pairs {settings inputs} {
    if {![dict exists $settings legal]} {return {}}
    set pairs {}
    foreach term [split [dict get $settings legal] &] {
        if {![regexp {^\s*\(?\s*(\w+)\s*\^\s*(\w+)\s*\)?\s*$} $term -> first second]} {
            error "legal = \"[dict get $settings legal]\": the characteriser reads pairs such as A ^ A_b joined by &"
        }
        foreach pin [list $first $second] {
            if {$pin ni $inputs} {error "legal names $pin, which is no signal input"}
        }
        lappend pairs $first $second
    }
    return $pairs
}

proc char::partner {pairs pin} {
    foreach {first second} $pairs {
        if {$pin eq $first} {return $second}
        if {$pin eq $second} {return $first}
    }
    return ""
}

proc char::legal_states {inputs pairs} {
    set states {}
    set count [llength $inputs]
    for {set number 0} {$number < (1 << $count)} {incr number} {
        set state {}
        for {set at 0} {$at < $count} {incr at} {
            dict set state [lindex $inputs $at] [expr {($number >> ($count - 1 - $at)) & 1}]
        }
        set legal 1
        foreach {first second} $pairs {
            if {[dict get $state $first] == [dict get $state $second]} {set legal 0}
        }
        if {$legal} {lappend states $state}
    }
    return $states
}

# Liberty function at a state
proc char::function_value {function state} {
    set expression ""
    foreach token [regexp -all -inline {\w+|\S} $function] {
        if {[regexp {^\w+$} $token]} {
            if {![dict exists $state $token]} {error "function $function names $token, which is no input"}
            append expression [dict get $state $token]
        } elseif {[dict exists {! ! & && * && | || + || ^ ^ ( ( ) )} $token]} {
            append expression " [dict get {! ! & && * && | || + || ^ ^ ( ( ) )} $token] "
        } else {
            error "function $function: unreadable $token"
        }
    }
    return [expr "($expression) ? 1 : 0"]
}

# STORED STATES
# While its enable holds, a latch stores its data_in; otherwise either
# value.
proc char::stored_states {states latch} {
    if {[dict size $latch] == 0} {return $states}
    lassign [dict get $latch states] true false
    set found {}
    foreach state $states {
        set values {0 1}
        if {[function_value [dict get $latch enable] $state]} {
            set values [list [function_value [dict get $latch data_in] $state]]
        }
        foreach value $values {
            lappend found [dict merge $state [dict create $true $value $false [expr {1 - $value}]]]
        }
    }
    return $found
}

# a state after its inputs moved
proc char::latched {setup state} {
    set latch [dict get $setup latch]
    if {[dict size $latch] == 0 || ![function_value [dict get $latch enable] $state]} {return $state}
    lassign [dict get $latch states] true false
    set value [function_value [dict get $latch data_in] $state]
    return [dict merge $state [dict create $true $value $false [expr {1 - $value}]]]
}

# The inputs, and for a latch the output that shows its state, as the
# kit's latches give them.
proc char::when_text {setup state} {
    set terms {}
    foreach pin [dict get $setup inputs] {
        lappend terms [expr {[dict get $state $pin] ? $pin : "!$pin"}]
    }
    set latch [dict get $setup latch]
    if {[dict size $latch]} {
        set true [lindex [dict get $latch states] 0]
        foreach pin [dict get $setup outputs] {
            if {[dict get $setup functions $pin] eq $true} {
                lappend terms [expr {[dict get $state $true] ? $pin : "!$pin"}]
            }
        }
    }
    return [join $terms &]
}

# SUPPLIES
# by the LEF's USE
proc char::supplies {settings macro cell corner} {
    if {![dict exists $settings ports]} {error "$cell has no ports in the configuration"}
    set supplies {}
    foreach port [dict get $settings ports] {
        if {![dict exists $macro pins $port]} {error "the LEF of $cell has no pin $port"}
        set use [dict get $macro pins $port use]
        if {$use ni {POWER GROUND}} continue
        if {[dict exists $settings bias $port]} {
            set volts [volts [dict get $settings bias $port] $corner]
        } else {
            set volts [expr {$use eq "POWER" ? double([dict get $corner vdd]) : 0.0}]
        }
        dict set supplies $port [list $use $volts]
    }
    return $supplies
}

# SETUP
# A cell that the library's fixture instantiates is characterised in that
# instance's place, which gives cml_bias its reference current.
proc char::setup {config cell corner_name} {
    variable logic
    variable extracted
    set corner [corner $config $corner_name]
    set settings [cell_settings $config $cell]
    if {![dict exists $logic $cell]} {error "$cell has no entry in char/cells.tcl"}

    # netlist and LEF
    if {![dict exists $settings ports]} {error "$cell has no ports in the configuration"}
    set ports [dict get $settings ports]
    set netlist [format $extracted $cell]
    set found [subcircuit_ports $netlist $cell]
    if {[string tolower $found] ne [string tolower $ports]} {
        error "$netlist: .subckt $cell has ports $found, the configuration $ports"
    }
    set lef_path [cell_path $settings lef $cell]
    set macro [read_lef $lef_path $cell]
    set vdd [dict get $corner vdd]

    # PORTS
    set bias {}
    if {[dict exists $settings bias]} {set bias [dict get $settings bias]}
    set supplies [supplies $settings $macro $cell $corner]
    set held {}
    set inputs {}
    set outputs {}
    set bias_pins {}
    foreach port $ports {
        set given [expr {[dict exists $bias $port] ? [dict get $bias $port] : ""}]
        if {[dict exists $supplies $port]} {
            continue
        } elseif {$given ne ""} {
            lappend bias_pins $port
            if {$given ne "open"} {dict set held $port [volts $given $corner]}
        } elseif {[dict get $macro pins $port direction] eq "OUTPUT"} {
            lappend outputs $port
        } else {
            lappend inputs $port
        }
    }

    # logic and levels
    set functions [dict get $logic $cell functions]
    set latch {}
    if {[dict exists $logic $cell latch]} {
        set latch [dict get $logic $cell latch]
        foreach key {states enable data_in} {
            if {![dict exists $latch $key]} {error "$cell: the latch in char/cells.tcl has no $key"}
        }
        if {[llength [dict get $latch states]] != 2} {error "$cell: the latch in char/cells.tcl must name two states"}
    }
    if {[lsort [dict keys $functions]] ne [lsort $outputs]} {
        error "$cell: char/cells.tcl gives functions of [dict keys $functions], the LEF has outputs $outputs"
    }
    set drive {}
    foreach pin $inputs {dict set drive $pin [levels $settings $corner $pin [list 0.0 $vdd]]}
    set bounds {}
    foreach pin $outputs {
        dict set bounds $pin [levels $settings $corner $pin [list [expr {0.1 * $vdd}] [expr {0.9 * $vdd}]]]
    }
    set pairs [legal_pairs $settings $inputs]

    # FIXTURE
    set fixture_text [expr {[dict exists $settings fixture] ? [dict get $settings fixture] : ""}]
    set library_fixture [expr {[dict exists $config library fixture] ? [dict get $config library fixture] : ""}]
    set nets [lmap port $ports {string tolower $port}]
    set fixture {}
    set own 0
    foreach line [split $library_fixture \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [string equal -nocase [lindex $words end] $cell]} {
            set nets [lmap net [lrange $words 1 end-1] {string tolower $net}]
            if {[llength $nets] != [llength $ports]} {error "fixture line \"$line\" does not give $cell its [llength $ports] ports"}
            set own 1
        } elseif {[llength $words]} {
            lappend fixture [join $words]
        }
    }
    if {!$own} {
        set fixture [lmap line [split $fixture_text \n] {
            if {[string trim $line] eq ""} continue
            string trim $line
        }]
    } else {
        # The characteriser drives the cell's own supplies, so a fixture
        # source on the net that the cell's supply takes would short it.
        set supply_nets [lmap port $ports net $nets {
            if {![dict exists $supplies $port]} continue
            set net
        }]
        set fixture [lmap line $fixture {
            set words [regexp -all -inline {\S+} $line]
            if {[string match -nocase v* [lindex $words 0]] && [string tolower [lindex $words 1]] in $supply_nets} continue
            set line
        }]
    }

    # netlists of fixture cells
    set included [list $netlist]
    foreach line $fixture {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]]} {
            set other [lindex $words end]
            set path [format $extracted $other]
            if {$path ni $included} {
                subcircuit_ports $path $other
                lappend included $path
            }
        }
    }

    set net_of {}
    foreach port $ports net $nets {
        dict set net_of $port $net
    }
    return [dict create cell $cell corner $corner corner_name $corner_name ports $ports nets $net_of \
        supplies $supplies held $held bias_pins $bias_pins inputs $inputs outputs $outputs \
        drive $drive bounds $bounds pairs $pairs states [stored_states [legal_states $inputs $pairs] $latch] \
        functions $functions latch $latch arcs [dict get $logic $cell arcs] fixture $fixture included $included \
        waveform [waveform $config] \
        area [expr {[dict get $macro width] * [dict get $macro height]}] macro $macro]
}
