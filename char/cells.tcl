namespace eval char {
    # LOGIC
    # Outputs' functions in Liberty's syntax, and the arcs to characterise
    # as {kind related_pin pin timing_sense}. Each kind of arc has its
    # procedure in char/tables.tcl.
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
}
