library (compare_ckpd_4) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  leakage_power_unit : "1nW";
  time_unit : "1ps";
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
    index_1 ("50, 250");
    index_2 ("1, 11");
  }
  power_lut_template (energy_2x2) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_transition_time;
    index_1 ("1, 11");
    index_2 ("50, 250");
  }
  cell (ckpd_4) {
    area : 10.0;
    cell_leakage_power : 0.5;
    pin (CK) { direction : input; capacitance : 10; }
    pin (PCK) {
      direction : output;
      function : "!CK";
      timing () {
        related_pin : "CK";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("25, 75", "65, 115"); }
        rise_transition (delay_2x2) { values ("16, 76", "36, 96"); }
        cell_fall (delay_2x2) { values ("27, 77", "67, 117"); }
        fall_transition (delay_2x2) { values ("16, 76", "36, 96"); }
      }
      internal_power () {
        related_pin : "CK";
        rise_power (energy_2x2) { values ("2.6, 4.6", "3.6, 5.6"); }
        fall_power (energy_2x2) { values ("1.5, 1.5", "1.5, 1.5"); }
      }
    }
  }
}
