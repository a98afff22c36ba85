namespace eval char {
    # LOGIC
    # Outputs' functions in Liberty's syntax, and the arcs to characterise
    # as {kind related_pin pin timing_sense}. Each kind of arc has its
    # procedure in char/tables.tcl or char/constraints.tcl. A latch names
    # its two states, its enable and its data_in as Liberty's latch group
    # does.
    variable latch {
        functions {Q IQ Q_b IQN}
        latch {states {IQ IQN} enable CLK data_in D}
        arcs {
            {combinational D Q positive_unate}
            {combinational D Q_b negative_unate}
            {rising_edge CLK Q non_unate}
            {rising_edge CLK Q_b non_unate}
            {setup_falling CLK D}
            {hold_falling CLK D}
            {min_pulse_width CLK CLK}
        }
    }
    variable logic {
        cml_bias {
            functions {}
            arcs {}
        }
        cml_buf_x1 {
            functions {Y A Y_b !A}
            arcs {
                {combinational A Y positive_unate}
                {combinational A Y_b negative_unate}
            }
        }
    }
    foreach cell {cml_dlatch_r cml_dlatch_p cml_dlatch_r_sleep cml_dlatch_p_sleep} {dict set logic $cell $latch}
}
