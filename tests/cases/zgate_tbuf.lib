/* A small library for the zgate tests: one three-state buffer whose output has its own capacitance (12.5 fF), so each index_2 is a load outside the pin plus 0.0125 pF. The four corners of every grid cell differ. */
library (zgate_case) {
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
  lu_table_template (t3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template (t3) {
    variable_1 : input_net_transition;
    index_1 ("1, 2, 3");
  }
  cell (zgate_tbuf) {
    area : 1;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (TE_B) { direction : input; capacitance : 0.003; }
    pin (Z) {
      direction : output;
      capacitance : 0.0125;
      function : "A";
      three_state : "TE_B";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "!TE_B";
        cell_rise (t3x3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.013, 0.0165, 0.0425");
          values ("0.031, 0.062, 0.350", "0.053, 0.101, 0.390", "0.280, 0.360, 0.740");
        }
        rise_transition (t3x3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.013, 0.0165, 0.0425");
          values ("0.021, 0.072, 0.430", "0.053, 0.101, 0.480", "0.370, 0.440, 0.820");
        }
        cell_fall (t3x3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.013, 0.0165, 0.0425");
          values ("0.041, 0.069, 0.310", "0.066, 0.112, 0.372", "0.295, 0.381, 0.705");
        }
        fall_transition (t3x3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.013, 0.0165, 0.0425");
          values ("0.018, 0.051, 0.360", "0.029, 0.083, 0.395", "0.210, 0.290, 0.610");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        when : "A";
        cell_rise (t3x3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.013, 0.0165, 0.0425");
          values ("0.025, 0.057, 0.340", "0.047, 0.093, 0.385", "0.262, 0.348, 0.731");
        }
        rise_transition (t3x3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.013, 0.0165, 0.0425");
          values ("0.022, 0.074, 0.433", "0.057, 0.104, 0.486", "0.381, 0.452, 0.829");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        when : "!A";
        cell_fall (t3x3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.013, 0.0165, 0.0425");
          values ("0.044, 0.072, 0.318", "0.069, 0.117, 0.379", "0.301, 0.388, 0.716");
        }
        fall_transition (t3x3) {
          index_1 ("0.01, 0.1, 1.5");
          index_2 ("0.013, 0.0165, 0.0425");
          values ("0.017, 0.049, 0.357", "0.031, 0.085, 0.398", "0.214, 0.297, 0.618");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        when : "!A";
        cell_rise (t3) {
          index_1 ("0.01, 0.1, 1.5");
          values ("0.043, 0.081, 0.156");
        }
        rise_transition (scalar) {
          values ("0");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        when : "A";
        cell_fall (t3) {
          index_1 ("0.01, 0.1, 1.5");
          values ("0.032, 0.019, -0.108");
        }
        fall_transition (scalar) {
          values ("0");
        }
      }
    }
  }
}
