/* A small library for the lookup tests: one cell whose tables have four different corners in every cell of the grid. */
library (lookup_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  lu_table_template (t3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1.5");
    index_2 ("0.0005, 0.004, 0.03");
  }
  cell (lookup_inv) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (t3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.004, 0.03");
          values ("0.011, 0.052, 0.330", "0.043, 0.091, 0.380", "0.270, 0.340, 0.720");
        }
        rise_transition (t3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.004, 0.03");
          values ("0.021, 0.072, 0.430", "0.053, 0.101, 0.480", "0.370, 0.440, 0.820");
        }
        cell_fall (t3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.004, 0.03");
          values ("0.012, 0.051, 0.310", "0.044, 0.092, 0.360", "0.260, 0.330, 0.700");
        }
        fall_transition (t3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.0005, 0.004, 0.03");
          values ("0.022, 0.071, 0.410", "0.054, 0.102, 0.460", "0.360, 0.430, 0.800");
        }
      }
    }
  }
}
