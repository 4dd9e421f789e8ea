library (compare_kit_small) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.25");
    index_2 ("0.001, 0.011");
  }
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.25");
    index_2 ("0.001, 0.011");
  }
  cell (sg13g2_nor4_1) {
    area : 10.8864;
    cell_leakage_power : 100;
    pin (A) { direction : input; capacitance : 0.003; }
    pin (B) { direction : input; capacitance : 0.003; }
    pin (C) { direction : input; capacitance : 0.003; }
    pin (D) { direction : input; capacitance : 0.003; }
    pin (Y) {
      direction : output;
      function : "!(A+B+C+D)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.3", "0.22, 0.42"); }
        rise_transition (delay_2x2) { values ("0.061, 0.221", "0.161, 0.321"); }
        cell_fall (delay_2x2) { values ("0.055, 0.155", "0.155, 0.255"); }
        fall_transition (delay_2x2) { values ("0.038, 0.118", "0.118, 0.198"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.09, 0.29", "0.21, 0.41"); }
        rise_transition (delay_2x2) { values ("0.061, 0.221", "0.161, 0.321"); }
        cell_fall (delay_2x2) { values ("0.045, 0.145", "0.145, 0.245"); }
        fall_transition (delay_2x2) { values ("0.038, 0.118", "0.118, 0.198"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.09, 0.29", "0.21, 0.41"); }
        rise_transition (delay_2x2) { values ("0.061, 0.221", "0.161, 0.321"); }
        cell_fall (delay_2x2) { values ("0.045, 0.145", "0.145, 0.245"); }
        fall_transition (delay_2x2) { values ("0.038, 0.118", "0.118, 0.198"); }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.09, 0.29", "0.21, 0.41"); }
        rise_transition (delay_2x2) { values ("0.061, 0.221", "0.161, 0.321"); }
        cell_fall (delay_2x2) { values ("0.045, 0.145", "0.145, 0.245"); }
        fall_transition (delay_2x2) { values ("0.038, 0.118", "0.118, 0.198"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) { values ("0.003, 0.003", "0.003, 0.003"); }
        fall_power (energy_2x2) { values ("0.002, 0.002", "0.002, 0.002"); }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) { values ("0.003, 0.003", "0.003, 0.003"); }
        fall_power (energy_2x2) { values ("0.002, 0.002", "0.002, 0.002"); }
      }
      internal_power () {
        related_pin : "C";
        rise_power (energy_2x2) { values ("0.003, 0.003", "0.003, 0.003"); }
        fall_power (energy_2x2) { values ("0.002, 0.002", "0.002, 0.002"); }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_2x2) { values ("0.003, 0.003", "0.003, 0.003"); }
        fall_power (energy_2x2) { values ("0.002, 0.002", "0.002, 0.002"); }
      }
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    cell_leakage_power : 80;
    pin (A) { direction : input; capacitance : 0.003; }
    pin (B) { direction : input; capacitance : 0.004; }
    pin (Y) {
      direction : output;
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.037, 0.157", "0.097, 0.217"); }
        rise_transition (delay_2x2) { values ("0.03, 0.13", "0.07, 0.17"); }
        cell_fall (delay_2x2) { values ("0.055, 0.205", "0.135, 0.285"); }
        fall_transition (delay_2x2) { values ("0.034, 0.124", "0.094, 0.184"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.042, 0.162", "0.102, 0.222"); }
        rise_transition (delay_2x2) { values ("0.03, 0.13", "0.07, 0.17"); }
        cell_fall (delay_2x2) { values ("0.06, 0.21", "0.14, 0.29"); }
        fall_transition (delay_2x2) { values ("0.034, 0.124", "0.094, 0.184"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) { values ("0.004, 0.004", "0.004, 0.004"); }
        fall_power (energy_2x2) { values ("0.001, 0.001", "0.001, 0.001"); }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) { values ("0.004, 0.004", "0.004, 0.004"); }
        fall_power (energy_2x2) { values ("0.001, 0.001", "0.001, 0.001"); }
      }
    }
  }
  cell (sg13g2_inv_4) {
    area : 10.8864;
    cell_leakage_power : 250;
    pin (A) { direction : input; capacitance : 0.011; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) { values ("0.025, 0.075", "0.065, 0.115"); }
        rise_transition (delay_2x2) { values ("0.016, 0.076", "0.036, 0.096"); }
        cell_fall (delay_2x2) { values ("0.027, 0.077", "0.067, 0.117"); }
        fall_transition (delay_2x2) { values ("0.016, 0.076", "0.036, 0.096"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) { values ("0.006, 0.006", "0.006, 0.006"); }
        fall_power (energy_2x2) { values ("0.005, 0.005", "0.005, 0.005"); }
      }
    }
  }
}
