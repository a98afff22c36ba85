/* cases of the independent check's Liberty reader */
library (cases) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12");
    index_2 ("0.005, 0.02, 0.04");
  }
  lu_table_template (load_first) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.005, 0.02");
    index_2 ("0.02, 0.05");
  }
  cell (cml_buf_x1) {
    pin (A) { direction : input; capacitance : 0.018; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          values ( \
            "0.01, 0.02, 0.04", \
            "0.02, 0.03, 0.06", \
            "0.05, 0.07, 0.10" );
        }
        cell_fall (load_first) {
          values ("0.01, 0.02", "0.03, 0.04");
        }
      }
    }
    pin (Y_b) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_template) {
          index_1 ("0.02, 0.05");
          index_2 ("0.005, 0.02, 0.04");
          values ("0.01, 0.02, 0.04", "0.02, 0.03");
        }
      }
    }
  }
  cell (cml_dlatch_r) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1");
          index_2 ("0.01, 0.03");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
      timing () {
        related_pin : "D";
        timing_type : combinational;
        cell_rise (delay_template) {
          values ("0.1, 0.1, 0.1", "0.1, 0.1, 0.1", "0.1, 0.1, 0.1");
        }
      }
    }
  }
}
