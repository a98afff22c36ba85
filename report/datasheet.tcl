source [file join [file dirname [file normalize [info script]]] figures.tcl]

lassign $argv document logs lefs run

# TABLES
# title, cell whose area heads the table (or none), runs as columns, then
# rows of figure label, bench, figure name, unit and format
set tables {
    {cml_bias} cml_bias {tt ss} {
        "VBN"                                       bias   vbn_v                V   %.3f
        "Tail current of one x1 tail"               bias   tail_ua              uA  %.1f
        "VDD less V(IREF)"                          bias   iref_headroom_v      V   %.3f
        "Own supply current besides IREF"           bias   bias_supply_ua       uA  %.1f
        "VBN part of it (follower)"                 bias   vbn_supply_ua        uA  %.1f
        "VBP part of it (reference, replica, amplifier, follower)" bias vbp_supply_ua uA %.1f
        "Overshoot after a 10% IREF step"           bias   step_overshoot_light A/A %.2f
        "Same, with 35 pF more on VBN"              bias   step_overshoot_heavy A/A %.2f
        "VBP"                                       bias   vbp_v                V   %.3f
        "Replica drain less rppd reference"         bias   vbp_match_mv         mV  %.1f
        "VBP settling to 2 mV after the IREF step"  bias   vbp_settle_light_ns  ns  %.1f
        "Same, with 35 pF more on VBN and 2 pF on VBP" bias vbp_settle_heavy_ns ns  %.1f
    }
    {cml_buf_x1} cml_buf_x1 {tt ss} {
        "Single-ended swing"                        buffer swing_mv             mV  %.0f
        "Tail current"                              buffer tail_ua              uA  %.1f
        "Tail VDS"                                  buffer tail_vds_v           V   %.3f
        "Delay between two of its kind, rising"     buffer delay_rise_ps        ps  %.1f
        "Delay between two of its kind, falling"    buffer delay_fall_ps        ps  %.1f
    }
    {cml_dlatch_r} cml_dlatch_r {tt ss_temp_-40 ss_temp_125} {
        "Single-ended swing"                        latch  swing_mv             mV  %.0f
        "Tail current"                              latch  tail_ua              uA  %.1f
        "Tail VDS, least of track and hold"         latch  tail_vds_v           V   %.3f
        "Clock-pair VDS, least of track and hold"   latch  clock_vds_v          V   %.3f
        "Hold margin against an opposing D"         latch  hold_margin          V/V %.3f
        "CLK to Q, Q falling, into one cml_buf_x1"  latch  clk_q_ps             ps  %.1f
    }
    {cml_dlatch_p} cml_dlatch_p {tt ss_temp_-40 ss_temp_125} {
        "Single-ended swing"                        latch_p swing_mv            mV  %.0f
        "Tail current"                              latch_p tail_ua             uA  %.1f
        "Tail VDS, least of track and hold"         latch_p tail_vds_v          V   %.3f
        "Clock-pair VDS, least of track and hold"   latch_p clock_vds_v         V   %.3f
        "Hold margin against an opposing D"         latch_p hold_margin         V/V %.3f
        "CLK to Q, Q falling, into one cml_buf_x1"  latch_p clk_q_ps            ps  %.1f
    }
    {cml_dlatch_r_sleep} cml_dlatch_r_sleep {tt ss_temp_-40 ss_temp_125} {
        "Single-ended swing"                        latch_r_sleep swing_mv      mV  %.0f
        "Tail current"                              latch_r_sleep tail_ua       uA  %.1f
        "Tail VDS, least of track and hold"         latch_r_sleep tail_vds_v    V   %.3f
        "Clock-pair VDS, least of track and hold"   latch_r_sleep clock_vds_v   V   %.3f
        "Hold margin against an opposing D"         latch_r_sleep hold_margin   V/V %.3f
        "CLK to Q, Q falling, into one cml_buf_x1"  latch_r_sleep clk_q_ps      ps  %.1f
        "Wake-up, STBY falling to 90% tail current" wake   wake_tail_ns         ns  %.1f
        "Wake-up, STBY falling to Q following D"    wake   wake_q_ns            ns  %.1f
        "Tail-current fall of an always-on neighbour" wake neighbour_fall       A/A %.3f
        "VBN dip while it wakes"                    wake   vbn_dip_mv           mV  %.2f
    }
    {cml_dlatch_p_sleep} cml_dlatch_p_sleep {tt ss_temp_-40 ss_temp_125} {
        "Single-ended swing"                        latch_p_sleep swing_mv      mV  %.0f
        "Tail current"                              latch_p_sleep tail_ua       uA  %.1f
        "Tail VDS, least of track and hold"         latch_p_sleep tail_vds_v    V   %.3f
        "Clock-pair VDS, least of track and hold"   latch_p_sleep clock_vds_v   V   %.3f
        "Hold margin against an opposing D"         latch_p_sleep hold_margin   V/V %.3f
        "CLK to Q, Q falling, into one cml_buf_x1"  latch_p_sleep clk_q_ps      ps  %.1f
        "Wake-up, STBY falling to 90% tail current" wake_p wake_tail_ns         ns  %.1f
        "Wake-up, STBY falling to Q following D"    wake_p wake_q_ns            ns  %.1f
        "Tail-current fall of an always-on neighbour" wake_p neighbour_fall     A/A %.3f
        "VBN dip while it wakes"                    wake_p vbn_dip_mv           mV  %.2f
    }
    {Standby current, STBY asserted} none {tt_temp_27 tt_temp_125 ss_temp_27 ss_temp_125} {
        "cml_dlatch_r_sleep"                        standby r_sleep_na          nA  %.3g
        "cml_dlatch_p_sleep"                        standby p_sleep_na          nA  %.3g
        "cml_dlatch_r"                              standby r_ua                uA  %.1f
        "cml_dlatch_p"                              standby p_ua                uA  %.1f
        "cml_bias, own supply besides IREF"         standby bias_ua             uA  %.1f
        "VBN part of it"                            standby bias_vbn_ua         uA  %.1f
        "VBP part of it"                            standby bias_vbp_ua         uA  %.1f
        "sg13g2_dlhq_1, for comparison"             standby kit_na              nA  %.3g
    }
    {Dividers of two latches, sine clock at the CML levels} none {tt ss_temp_-40 ss_temp_125} {
        "Toggle rate, cml_dlatch_r"                 divider rate_r_ghz          GHz %g
        "Toggle rate, cml_dlatch_p"                 divider rate_p_ghz          GHz %g
    }
    {Dividers at tt, with the kit's for comparison} none {tt} {
        "Lowest dividing point, cml_dlatch_r"       divider lowest_r_ghz        GHz %g
        "Lowest dividing point, cml_dlatch_p"       divider lowest_p_ghz        GHz %g
        "Toggle rate, sg13g2_dfrbp_1 (rail-to-rail sine)" divider rate_kit_ghz  GHz %g
        "Lowest dividing point, sg13g2_dfrbp_1"     divider lowest_kit_ghz      GHz %g
    }
    {Rails (two rows of cml_buf_x1 sharing one rail)} none {tt ss} {
        "VSS rise, four x1 widths between straps"   rail   vss_rise_mv          mV  %.2f
        "Tail current lost by the middle cell"      rail   tail_drop_pct        %   %.2f
        "Current into one strap"                    rail   strap_current_ma     mA  %.2f
    }
    {Row of 16 cml_dlatch_r_sleep waking together} none {tt ss_temp_125} {
        "VBN dip at the far end of the row"         row    vbn_dip_mv           mV  %.2f
        "Tail-current fall of the always-on latch at the far end" row neighbour_fall A/A %.3f
        "VSS rise, greatest of any cell"            row    vss_rise_mv          mV  %.2f
        "STBY falling to every sleep latch at 90% tail current" row wake_ns ns %.1f
    }
}

# A sentence that follows a table.
set notes [dict create {Dividers at tt, with the kit's for comparison} \
    "These lowest points hold at tt. At 125 C with fast transistors a 0.5 GHz sine at the CML levels does not clock the cml_dlatch_p divider, so a slow clock must first be squared by a cml_buf_x1."]

set lines [list "" "Figures from $run." ""]
foreach {title cell wheres rows} $tables {
    lappend lines "### $title" ""
    if {$cell ne "none"} {
        lassign [figures::lef_size [file join $lefs $cell.lef]] width height
        lappend lines [format "Area %.2f um^2 (%s by %s um, from its LEF)." [expr {$width * $height}] $width $height] ""
    }
    set header "| Figure |"
    set rule "|---|"
    foreach where $wheres {
        append header " [figures::heading $where] |"
        append rule "---|"
    }
    lappend lines "$header Unit | Bench |" "$rule---|---|"
    foreach {label bench name unit format} $rows {
        set values {}
        foreach where $wheres {lappend values [format $format [figures::of $logs $bench $where $name]]}
        lappend lines "| $label | [join $values { | }] | $unit | $bench |"
    }
    lappend lines ""
    if {[dict exists $notes $title]} {lappend lines [dict get $notes $title] ""}
}

# DOCUMENT
figures::replace_section $document report/datasheet.tcl $lines
