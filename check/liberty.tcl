namespace eval independent {
    # THRESHOLDS
    # shares of a pin's levels at which the bench measures, and the
    # Liberty attributes that must give them in percent
    variable shares {lower 0.2 middle 0.5 upper 0.8}
    variable thresholds {
        input_threshold_pct_rise middle input_threshold_pct_fall middle
        output_threshold_pct_rise middle output_threshold_pct_fall middle
        slew_lower_threshold_pct_rise lower slew_lower_threshold_pct_fall lower
        slew_upper_threshold_pct_rise upper slew_upper_threshold_pct_fall upper
    }

    # UNITS
    variable time_units {ps 1e-12 ns 1e-9 us 1e-6}
    variable capacitance_units {ff 1e-15 pf 1e-12}
}

# LOOK-UP
# The characteriser's reader parses the file; a group is its dict of
# kind, arguments, attributes and groups. The look-up below is the
# bench's own.
proc independent::read_liberty {path} {
    return [char::read_liberty $path]
}

proc independent::group_name {group} {
    return "[dict get $group kind] ([join [dict get $group arguments] {, }])"
}

proc independent::groups {group kind} {
    return [char::liberty_children $group $kind]
}

# With a name, only groups of that name count.
proc independent::one_group {group kind {name ""}} {
    set found [lmap child [groups $group $kind] {
        if {$name ne "" && [lindex [dict get $child arguments] 0] ne $name} continue
        set child
    }]
    set wanted [expr {$name eq "" ? $kind : "$kind ($name)"}]
    if {[llength $found] == 0} {error "[group_name $group] has no $wanted"}
    if {[llength $found] > 1} {error "[group_name $group] has [llength $found] of $wanted"}
    return [lindex $found 0]
}

# A simple attribute (kind :) gives its one value, a complex one (kind ()
# its argument list.
proc independent::attribute {group name {kind :}} {
    set found [lmap {key values} [dict get $group attributes] {
        if {$key ne $name} continue
        set values
    }]
    if {[llength $found] == 0} {error "[group_name $group] has no $name"}
    if {[llength $found] > 1} {error "[group_name $group] has [llength $found] of $name"}
    set values [lindex $found 0]
    if {$kind eq "("} {return $values}
    if {[llength $values] != 1} {error "[group_name $group]: $name has [llength $values] values"}
    return [lindex $values 0]
}

proc independent::has_attribute {group name kind} {
    foreach {key values} [dict get $group attributes] {
        if {$key eq $name} {return 1}
    }
    return 0
}

proc independent::numbers {text what} {
    variable number
    set values [lmap field [split $text ,] {string trim $field}]
    foreach value $values {
        if {![regexp $number $value]} {error "$what: \"$value\" is no number"}
    }
    return [lmap value $values {expr {double($value)}}]
}

# UNITS AND THRESHOLDS
proc independent::liberty_scales {library} {
    variable time_units
    variable capacitance_units
    set time [attribute $library time_unit]
    if {![regexp {^(1|10|100)([a-z]+)$} $time -> time_count time_unit] || ![dict exists $time_units $time_unit]} {
        error "time_unit $time is none the bench reads"
    }
    set load [attribute $library capacitive_load_unit (]
    lassign $load load_count load_unit
    set load_unit [string tolower $load_unit]
    if {[llength $load] != 2 || $load_count ni {1 10 100} || ![dict exists $capacitance_units $load_unit]} {
        error "capacitive_load_unit ([join $load ,]) is none the bench reads"
    }
    return [dict create \
        time [expr {$time_count * [dict get $time_units $time_unit]}] \
        load [expr {$load_count * [dict get $capacitance_units $load_unit]}]]
}

proc independent::check_thresholds {library} {
    variable shares
    variable thresholds
    dict for {name share} $thresholds {
        set percent [expr {round(100 * [dict get $shares $share])}]
        set value [attribute $library $name]
        if {![string is double -strict $value] || $value != $percent} {
            error "the Liberty's $name is $value; the bench measures at $percent%"
        }
    }
    if {[has_attribute $library slew_derate_from_library :] && [attribute $library slew_derate_from_library] != 1} {
        error "the Liberty derates its slews; the bench reads them as measured"
    }
}

# TABLES
# Slews and values in seconds, loads in farads. A timing group without
# timing_type is combinational, as Liberty has it.
proc independent::timing_table {library cell pin related type table} {
    check_thresholds $library
    set scales [liberty_scales $library]
    set pin_group [one_group [one_group $library cell $cell] pin $pin]
    set arcs [lmap timing [groups $pin_group timing] {
        set kind [expr {[has_attribute $timing timing_type :] ? [attribute $timing timing_type] : "combinational"}]
        if {[attribute $timing related_pin] ne $related || $kind ne $type} continue
        set timing
    }]
    if {[llength $arcs] == 0} {error "pin $pin of $cell has no $type arc from $related"}
    if {[llength $arcs] > 1} {error "pin $pin of $cell has [llength $arcs] $type arcs from $related"}
    set table_group [one_group [lindex $arcs 0] $table]
    set where "$table of $cell $related to $pin"

    # template
    set template [one_group $library lu_table_template [lindex [dict get $table_group arguments] 0]]
    if {[attribute $template variable_1] ne "input_net_transition" || [attribute $template variable_2] ne "total_output_net_capacitance"} {
        error "$where: [group_name $template] is not indexed by input slew, then load"
    }
    foreach index {index_1 index_2} {
        set source [expr {[has_attribute $table_group $index (] ? $table_group : $template}]
        set $index [numbers [lindex [attribute $source $index (] 0] "$where, $index"]
    }

    # rows by slew
    set rows [lmap row [attribute $table_group values (] {numbers $row "$where, values"}]
    if {[llength $rows] != [llength $index_1]} {error "$where has [llength $rows] rows for [llength $index_1] slews"}
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {error "$where has a row of [llength $row] for [llength $index_2] loads"}
    }
    set time [dict get $scales time]
    return [dict create \
        slews [lmap value $index_1 {expr {$value * $time}}] \
        loads [lmap value $index_2 {expr {$value * [dict get $scales load]}}] \
        rows [lmap row $rows {lmap value $row {expr {$value * $time}}}]]
}

# INTERPOLATION
# Bilinear inside the table; a point outside it fails, since the bench
# does not extrapolate.
proc independent::bracket {index value what unit} {
    if {[llength $index] < 2} {error "the table has [llength $index] ${what}s; it needs two"}
    for {set at 1} {$at < [llength $index]} {incr at} {
        if {[lindex $index $at] <= [lindex $index $at-1]} {error "the table's ${what}s do not rise"}
    }
    if {$value < [lindex $index 0] || $value > [lindex $index end]} {
        error "a $what of [format %.4g $value] $unit lies outside the table, [format %.4g [lindex $index 0]] to [format %.4g [lindex $index end]] $unit"
    }
    for {set at 1} {$at < [llength $index] - 1 && $value > [lindex $index $at]} {incr at} {}
    lassign [lrange $index $at-1 $at] low high
    return [list [expr {$at - 1}] [expr {($value - $low) / ($high - $low)}]]
}

proc independent::interpolate {table slew load} {
    lassign [bracket [dict get $table slews] $slew slew s] i u
    lassign [bracket [dict get $table loads] $load load F] j v
    set rows [dict get $table rows]
    set v00 [lindex $rows $i $j]
    set v01 [lindex $rows $i $j+1]
    set v10 [lindex $rows $i+1 $j]
    set v11 [lindex $rows $i+1 $j+1]
    return [expr {(1 - $u) * (1 - $v) * $v00 + (1 - $u) * $v * $v01 + $u * (1 - $v) * $v10 + $u * $v * $v11}]
}
