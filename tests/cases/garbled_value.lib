library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (inverter) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          index_1 ("0.1, 0.3");
          index_2 ("0.001, 0.011");
          values ("0.020, 0.0x40", \
                  "0.060, 0.100");
        }
      }
    }
  }
}
