library (compare_order) {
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
  cell (slow_a) {
    area : 5.0;
    cell_leakage_power : 10;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "(A+B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.2, 0.2", "0.2, 0.2"); }
        rise_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
        cell_fall (delay_2x2) { values ("0.1, 0.1", "0.1, 0.1"); }
        fall_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.15, 0.15", "0.15, 0.15"); }
        rise_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
        cell_fall (delay_2x2) { values ("0.12, 0.12", "0.12, 0.12"); }
        fall_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) { values ("0.003, 0.003", "0.003, 0.003"); }
        fall_power (energy_2x2) { values ("0.001, 0.001", "0.001, 0.001"); }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) { values ("0.005, 0.005", "0.005, 0.005"); }
        fall_power (energy_2x2) { values ("0.002, 0.002", "0.002, 0.002"); }
      }
    }
  }
  cell (slow_b) {
    area : 5.0;
    cell_leakage_power : 10;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "(A+B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.15, 0.15", "0.15, 0.15"); }
        rise_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
        cell_fall (delay_2x2) { values ("0.12, 0.12", "0.12, 0.12"); }
        fall_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { values ("0.2, 0.2", "0.2, 0.2"); }
        rise_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
        cell_fall (delay_2x2) { values ("0.1, 0.1", "0.1, 0.1"); }
        fall_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) { values ("0.003, 0.003", "0.003, 0.003"); }
        fall_power (energy_2x2) { values ("0.001, 0.001", "0.001, 0.001"); }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) { values ("0.005, 0.005", "0.005, 0.005"); }
        fall_power (energy_2x2) { values ("0.002, 0.002", "0.002, 0.002"); }
      }
    }
  }
  cell (parity) {
    area : 8.0;
    cell_leakage_power : 20;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (X) {
      direction : output;
      function : "(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        when : "!B";
        cell_rise (delay_2x2) { values ("0.3, 0.3", "0.3, 0.3"); }
        rise_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
        cell_fall (delay_2x2) { values ("0.2, 0.2", "0.2, 0.2"); }
        fall_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        when : "B";
        cell_rise (delay_2x2) { values ("0.25, 0.25", "0.25, 0.25"); }
        rise_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
        cell_fall (delay_2x2) { values ("0.22, 0.22", "0.22, 0.22"); }
        fall_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        cell_rise (delay_2x2) { values ("0.1, 0.1", "0.1, 0.1"); }
        rise_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
        cell_fall (delay_2x2) { values ("0.1, 0.1", "0.1, 0.1"); }
        fall_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (energy_2x2) { values ("0.007, 0.007", "0.007, 0.007"); }
        fall_power (energy_2x2) { values ("0.001, 0.001", "0.001, 0.001"); }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (energy_2x2) { values ("0.002, 0.002", "0.002, 0.002"); }
        fall_power (energy_2x2) { values ("0.003, 0.003", "0.003, 0.003"); }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) { values ("0.001, 0.001", "0.001, 0.001"); }
        fall_power (energy_2x2) { values ("0.001, 0.001", "0.001, 0.001"); }
      }
    }
  }
  cell (latch) {
    area : 20.0;
    cell_leakage_power : 30;
    pin (D) { direction : input; capacitance : 0.002; }
    pin (GN) { direction : input; capacitance : 0.002; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.2, 0.2", "0.2, 0.2"); }
        rise_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
        cell_fall (delay_2x2) { values ("0.18, 0.18", "0.18, 0.18"); }
        fall_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
      }
      timing () {
        related_pin : "GN";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_2x2) { values ("0.3, 0.3", "0.3, 0.3"); }
        rise_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
        cell_fall (delay_2x2) { values ("0.25, 0.25", "0.25, 0.25"); }
        fall_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_2x2) { values ("0.001, 0.001", "0.001, 0.001"); }
        fall_power (energy_2x2) { values ("0.001, 0.001", "0.001, 0.001"); }
      }
      internal_power () {
        related_pin : "GN";
        rise_power (energy_2x2) { values ("0.002, 0.002", "0.002, 0.002"); }
        fall_power (energy_2x2) { values ("0.002, 0.002", "0.002, 0.002"); }
      }
    }
  }
  cell (edge_load) {
    area : 1.0;
    cell_leakage_power : 1;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { index_2 ("0.001, 0.0059"); values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
        cell_fall (delay_2x2) { values ("0.1, 0.1", "0.1, 0.1"); }
        fall_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) { values ("0.001, 0.001", "0.001, 0.001"); }
        fall_power (energy_2x2) { values ("0.001, 0.001", "0.001, 0.001"); }
      }
    }
  }
  cell (edge_slew) {
    area : 1.0;
    cell_leakage_power : 1;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { index_1 ("0.0967, 0.25"); values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
        cell_fall (delay_2x2) { values ("0.1, 0.1", "0.1, 0.1"); }
        fall_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) { values ("0.001, 0.001", "0.001, 0.001"); }
        fall_power (energy_2x2) { values ("0.001, 0.001", "0.001, 0.001"); }
      }
    }
  }
  cell (edge_exact) {
    area : 1.0;
    cell_leakage_power : 1;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) { index_1 ("0.0966, 0.25"); index_2 ("0.001, 0.006"); values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
        cell_fall (delay_2x2) { values ("0.1, 0.1", "0.1, 0.1"); }
        fall_transition (delay_2x2) { values ("0.05, 0.05", "0.05, 0.05"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) { values ("0.001, 0.001", "0.001, 0.001"); }
        fall_power (energy_2x2) { values ("0.001, 0.001", "0.001, 0.001"); }
      }
    }
  }
}
