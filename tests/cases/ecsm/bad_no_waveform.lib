/* rise_transition has no waveform for point 2 */
library ("nisense_ecsm_cases") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1.0000000000, pf);
  nom_voltage : 1.8000000000;
  lu_table_template (nisense_delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("sky130_fd_sc_hd__a2111oi_1") {
    pin ("A1") {
      direction : input;
    }
    pin ("Y") {
      direction : output;
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "A2&!B1&!C1&!D1";
        rise_transition (nisense_delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.0311379");
          values ("0.027, 0.3947", \
            "0.176, 0.5437");
          ecsm_waveform (0) {
            index_1 ("0.18, 0.54, 0.9, 1.26, 1.62");
            values ("0.04848, 0.05, 0.05152, 0.05304, 0.05456");
          }
          ecsm_waveform (1) {
            index_1 ("0.18, 0.54, 0.9, 1.26, 1.62");
            values ("-0.03231, 0.055, 0.1423, 0.2296, 0.3169");
          }
          ecsm_waveform (3) {
            index_1 ("0.18, 0.54, 0.9, 1.26, 1.62");
            values ("-0.04019, 0.065, 0.1702, 0.2754, 0.3806");
          }
        }
        fall_transition (nisense_delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.0311379");
          values ("0.027, 0.3947", \
            "0.176, 0.5437");
          ecsm_waveform (0) {
            index_1 ("1.62, 1.26, 0.9, 0.54, 0.18");
            values ("0.01848, 0.02, 0.02152, 0.02304, 0.02456");
          }
          ecsm_waveform (1) {
            index_1 ("1.62, 1.26, 0.9, 0.54, 0.18");
            values ("-0.06531, 0.022, 0.1093, 0.1966, 0.2839");
          }
          ecsm_waveform (2) {
            index_1 ("1.62, 1.26, 0.9, 0.54, 0.18");
            values ("0.0046, 0.024, 0.0434, 0.0628, 0.0822");
          }
          ecsm_waveform (3) {
            index_1 ("1.62, 1.26, 0.9, 0.54, 0.18");
            values ("-0.07919, 0.026, 0.1312, 0.2364, 0.3416");
          }
        }
      }
    }
  }
}
