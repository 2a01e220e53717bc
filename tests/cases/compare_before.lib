library (nokit_compare) {
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10");
    index_2 ("1, 2");
  }
  lu_table_template (passive_template_2x1) {
    variable_1 : input_transition_time;
    index_1 ("5, 10");
  }
  cell (CELLx1) {
    cell_leakage_power : 10.5;
    leakage_power () {
      when : "A";
      value : 11.0;
    }
    pin (A) {
      direction : input;
      capacitance : 0.5;
      internal_power () {
        rise_power (passive_template_2x1) {
          values ("0.1, 0.2");
        }
      }
    }
    pin (Z) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_template_2x2) {
          index_2 ("1, 3");
          values ("10, 11", \
            "12, 13");
        }
      }
    }
  }
}
