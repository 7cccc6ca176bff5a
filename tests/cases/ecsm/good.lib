/* two cells whose every waveform reads */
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
    pin ("A2") {
      direction : input;
    }
    pin ("B1") {
      direction : input;
    }
    pin ("C1") {
      direction : input;
    }
    pin ("D1") {
      direction : input;
    }
    pin ("Y") {
      direction : output;
      function : "(!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)";
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : negative_unate;
        when : "A2&!B1&!C1&!D1";
        cell_rise (nisense_delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.0311379");
          values ("0.1535, 1.119", \
            "0.4739, 1.547");
        }
        rise_transition (nisense_delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.0311379");
          values ("0.027, 0.3947", \
            "0.176, 0.5437");
          ecsm_waveform (0) {
            index_1 ("0.036, 0.09, 0.18, 0.36, 0.54, 0.72, 0.9, 1.08, 1.26, 1.44, 1.62, 1.71, 1.764");
            values ("0.04787, 0.0481, 0.04848, 0.04924, 0.05, 0.05076, 0.05152, 0.05228, 0.05304, 0.0538, 0.05456, 0.05494, 0.05517");
          }
          ecsm_waveform (1) {
            index_1 ("0.036, 0.09, 0.18, 0.36, 0.54, 0.72, 0.9, 1.08, 1.26, 1.44, 1.62, 1.71, 1.764");
            values ("-0.06723, -0.05413, -0.03231, 0.01135, 0.055, 0.09865, 0.1423, 0.186, 0.2296, 0.2733, 0.3169, 0.3387, 0.3518");
          }
          ecsm_waveform (2) {
            index_1 ("0.036, 0.09, 0.18, 0.36, 0.54, 0.72, 0.9, 1.08, 1.26, 1.44, 1.62, 1.71, 1.764");
            values ("0.03284, 0.03575, 0.0406, 0.0503, 0.06, 0.0697, 0.0794, 0.0891, 0.0988, 0.1085, 0.1182, 0.123, 0.126");
          }
          ecsm_waveform (3) {
            index_1 ("0.036, 0.09, 0.18, 0.36, 0.54, 0.72, 0.9, 1.08, 1.26, 1.44, 1.62, 1.71, 1.764");
            values ("-0.08226, -0.06648, -0.04019, 0.01241, 0.065, 0.1176, 0.1702, 0.2228, 0.2754, 0.328, 0.3806, 0.4069, 0.4226");
          }
        }
        fall_transition (nisense_delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.0311379");
          values ("0.027, 0.3947", \
            "0.176, 0.5437");
          ecsm_waveform (0) {
            index_1 ("1.764, 1.71, 1.62, 1.44, 1.26, 1.08, 0.9, 0.72, 0.54, 0.36, 0.18, 0.09, 0.036");
            values ("0.01787, 0.0181, 0.01848, 0.01924, 0.02, 0.02076, 0.02152, 0.02228, 0.02304, 0.0238, 0.02456, 0.02494, 0.02517");
          }
          ecsm_waveform (1) {
            index_1 ("1.764, 1.71, 1.62, 1.44, 1.26, 1.08, 0.9, 0.72, 0.54, 0.36, 0.18, 0.09, 0.036");
            values ("-0.1002, -0.08713, -0.06531, -0.02165, 0.022, 0.06565, 0.1093, 0.153, 0.1966, 0.2403, 0.2839, 0.3057, 0.3188");
          }
          ecsm_waveform (2) {
            index_1 ("1.764, 1.71, 1.62, 1.44, 1.26, 1.08, 0.9, 0.72, 0.54, 0.36, 0.18, 0.09, 0.036");
            values ("-0.00316, -0.00025, 0.0046, 0.0143, 0.024, 0.0337, 0.0434, 0.0531, 0.0628, 0.0725, 0.0822, 0.08705, 0.08996");
          }
          ecsm_waveform (3) {
            index_1 ("1.764, 1.71, 1.62, 1.44, 1.26, 1.08, 0.9, 0.72, 0.54, 0.36, 0.18, 0.09, 0.036");
            values ("-0.1213, -0.1055, -0.07919, -0.02659, 0.026, 0.07859, 0.1312, 0.1838, 0.2364, 0.289, 0.3416, 0.3679, 0.3836");
          }
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__ebufn_8") {
    pin ("A") {
      direction : input;
    }
    pin ("TE_B") {
      direction : input;
    }
    pin ("Z") {
      direction : output;
      function : "A";
      three_state : "TE_B";
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        when : "!A";
        fall_transition (nisense_delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.01319856, 0.3935678");
          values ("0.1794, 4.744", \
            "0.3284, 4.893");
          ecsm_waveform (0) {
            index_1 ("1.71, 1.44, 1.17, 0.9, 0.63, 0.36, 0.09");
            values ("0.03366, 0.06146, 0.08927, 0.1171, 0.1449, 0.1727, 0.2005");
          }
          ecsm_waveform (1) {
            index_1 ("1.71, 1.44, 1.17, 0.9, 0.63, 0.36, 0.09");
            values ("-1.29, -0.4631, 0.3635, 1.19, 2.017, 2.843, 3.67");
          }
          ecsm_waveform (2) {
            index_1 ("1.71, 1.44, 1.17, 0.9, 0.63, 0.36, 0.09");
            values ("0.02731, 0.06852, 0.1097, 0.151, 0.1922, 0.2334, 0.2746");
          }
          ecsm_waveform (3) {
            index_1 ("1.71, 1.44, 1.17, 0.9, 0.63, 0.36, 0.09");
            values ("-1.296, -0.456, 0.384, 1.224, 2.064, 2.904, 3.744");
          }
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        when : "!A";
        rise_transition (scalar) {
          values ("0");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        when : "A";
        rise_transition (nisense_delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.01319856, 0.3935678");
          values ("0.1794, 4.744", \
            "0.3284, 4.893");
          ecsm_waveform (0) {
            index_1 ("0.09, 0.36, 0.63, 0.9, 1.17, 1.44, 1.71");
            values ("-0.01634, 0.01146, 0.03927, 0.06708, 0.09488, 0.1227, 0.1505");
          }
          ecsm_waveform (1) {
            index_1 ("0.09, 0.36, 0.63, 0.9, 1.17, 1.44, 1.71");
            values ("-1.345, -0.5181, 0.3085, 1.135, 1.962, 2.788, 3.615");
          }
          ecsm_waveform (2) {
            index_1 ("0.09, 0.36, 0.63, 0.9, 1.17, 1.44, 1.71");
            values ("-0.03269, 0.008522, 0.04974, 0.09096, 0.1322, 0.1734, 0.2146");
          }
          ecsm_waveform (3) {
            index_1 ("0.09, 0.36, 0.63, 0.9, 1.17, 1.44, 1.71");
            values ("-1.361, -0.521, 0.319, 1.159, 1.999, 2.839, 3.679");
          }
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        when : "A";
        fall_transition (nisense_delay_2) {
          index_1 ("0.01, 1.5");
          values ("0, 0");
        }
      }
    }
  }
}
