library (cases_tt) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.12");
    index_2 ("0.005, 0.02, 0.04");
  }
  cell (cml_buf_x1) {
    area : 341.1072;
    pin (A) { direction : input; capacitance : 0.018; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.05, 0.12");
          index_2 ("0.005, 0.02, 0.04");
          values ( \
            "0.011, 0.012, 0.013", \
            "0.021, 0.022, 0.023", \
            "0.031, 0.032, 0.033" );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.05, 0.12");
          index_2 ("0.005, 0.02, 0.04");
          values ( \
            "0.041, 0.042, 0.043", \
            "0.051, 0.052, 0.053", \
            "0.061, 0.062, 0.063" );
        }
      }
    }
  }
}
