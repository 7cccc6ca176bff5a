/* small library of the histogram tests, with ecsm_waveform groups nested in the transition tables */
library ("histograms_tt") {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    pin ("A") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.02, 0.05", \
            "0.04, 0.08");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.01, 0.04", \
            "0.03, 0.07");
          ecsm_waveform (0) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (1) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (2) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (3) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.02, 0.05", \
            "0.04, 0.08");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.01, 0.04", \
            "0.03, 0.07");
          ecsm_waveform (0) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (1) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (2) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (3) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__buf_1") {
    pin ("A") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("X") {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.02, 0.05", \
            "0.04, 0.08");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.01, 0.04", \
            "0.03, 0.07");
          ecsm_waveform (0) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (1) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (2) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (3) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.02, 0.05", \
            "0.04, 0.08");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.01, 0.04", \
            "0.03, 0.07");
          ecsm_waveform (0) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (1) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (2) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (3) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__xor2_1") {
    pin ("A") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("X") {
      direction : output;
      function : "A^B";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : non_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.02, 0.05", \
            "0.04, 0.08");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.01, 0.04", \
            "0.03, 0.07");
          ecsm_waveform (0) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (1) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (2) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (3) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.02, 0.05", \
            "0.04, 0.08");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.01, 0.04", \
            "0.03, 0.07");
          ecsm_waveform (0) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (1) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (2) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (3) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__ebufn_1") {
    pin ("A") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("TE_B") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("Z") {
      direction : output;
      function : "A";
      three_state : "TE_B";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        when : "!TE_B";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.02, 0.05", \
            "0.04, 0.08");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.01, 0.04", \
            "0.03, 0.07");
          ecsm_waveform (0) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (1) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (2) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (3) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
        }
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.02, 0.05", \
            "0.04, 0.08");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.01, 0.04", \
            "0.03, 0.07");
          ecsm_waveform (0) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (1) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (2) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (3) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        when : "!A";
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.02, 0.05", \
            "0.04, 0.08");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.01, 0.04", \
            "0.03, 0.07");
          ecsm_waveform (0) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (1) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (2) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (3) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        when : "!A";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.02, 0.05", \
            "0.04, 0.08");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.01, 0.04", \
            "0.03, 0.07");
          ecsm_waveform (0) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (1) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (2) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (3) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        when : "A";
        cell_rise (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.02, 0.05", \
            "0.04, 0.08");
        }
        rise_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.01, 0.04", \
            "0.03, 0.07");
          ecsm_waveform (0) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (1) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (2) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (3) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        when : "A";
        cell_fall (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.02, 0.05", \
            "0.04, 0.08");
        }
        fall_transition (delay_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.01, 0.04", \
            "0.03, 0.07");
          ecsm_waveform (0) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (1) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (2) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
          ecsm_waveform (3) {
            index_1 ("0.1, 0.3, 0.5, 0.7, 0.9");
            values ("0.002, 0.005, 0.007, 0.009, 0.014");
          }
        }
      }
    }
  }
}
