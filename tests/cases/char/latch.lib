library (cases_tt) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.12");
    index_2 ("0.005, 0.04");
  }
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.12");
    index_2 ("0.02, 0.12");
  }
  lu_table_template (width_template) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.12");
  }
  cell (cml_dlatch_r) {
    area : 602.3808;
    pin (D) {
      direction : input;
      capacitance : 0.012;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.02, 0.12");
          index_2 ("0.02, 0.12");
          values ( \
            "0.051, 0.065", \
            "0.052, 0.053" );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.02, 0.12");
          index_2 ("0.02, 0.12");
          values ( \
            "0.050, 0.061", \
            "0.049, 0.055" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.02, 0.12");
          index_2 ("0.02, 0.12");
          values ( \
            "0.003, 0.018", \
            "0.015, 0.031" );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.02, 0.12");
          index_2 ("0.02, 0.12");
          values ( \
            "0.006, 0.021", \
            "0.018, 0.034" );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : input;
      capacitance : 0.016;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_template) {
          index_1 ("0.02, 0.12");
          values ( \
            "0.098, 0.120" );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.12");
          index_2 ("0.005, 0.04");
          values ( \
            "0.101, 0.102", \
            "0.111, 0.112" );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.12");
          index_2 ("0.005, 0.04");
          values ( \
            "0.121, 0.122", \
            "0.131, 0.132" );
        }
      }
    }
    pin (Q_b) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.02, 0.12");
          index_2 ("0.005, 0.04");
          values ( \
            "0.141, 0.142", \
            "0.151, 0.152" );
        }
        cell_fall (delay_template) {
          index_1 ("0.02, 0.12");
          index_2 ("0.005, 0.04");
          values ( \
            "0.161, 0.162", \
            "0.171, 0.172" );
        }
      }
    }
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
  }
}
