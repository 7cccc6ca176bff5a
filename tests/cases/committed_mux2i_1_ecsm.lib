/* Input of committed.test: the cell group of committed_mux2i_1.lib with an
   ECSM waveform group at every point of its transition tables, in the form
   the Liberty writer gives. The values are made up. */
  cell ("sky130_fd_sc_hd__mux2i_1") {
    area : 10;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin ("S") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.0019;
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "(!A0&!S) | (!A1&S)";
      timing () {
        related_pin : "S";
        timing_type : combinational;
        timing_sense : non_unate;
        when : "!A0&A1";
        cell_rise (nisense_delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.0686745");
          values ("0.01, 0.02", \
            "0.03, 0.04");
        }
        rise_transition (nisense_delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.0686745");
          values ("0.01, 0.02", \
            "0.03, 0.04");
          ecsm_waveform (0) {
            index_1 ("0.036, 0.09, 0.18, 0.36, 0.54, 0.72, 0.9, 1.08, 1.26, 1.44, 1.62, 1.71, 1.764");
            values ("0.005, 0.007, 0.009, 0.011, 0.013, 0.015, 0.017, 0.019, 0.021, 0.023, 0.025, 0.027, 0.029");
          }
          ecsm_waveform (1) {
            index_1 ("0.036, 0.09, 0.18, 0.36, 0.54, 0.72, 0.9, 1.08, 1.26, 1.44, 1.62, 1.71, 1.764");
            values ("0.015, 0.019, 0.023, 0.027, 0.031, 0.035, 0.039, 0.043, 0.047, 0.051, 0.055, 0.059, 0.063");
          }
          ecsm_waveform (2) {
            index_1 ("0.036, 0.09, 0.18, 0.36, 0.54, 0.72, 0.9, 1.08, 1.26, 1.44, 1.62, 1.71, 1.764");
            values ("0.025, 0.031, 0.037, 0.043, 0.049, 0.055, 0.061, 0.067, 0.073, 0.079, 0.085, 0.091, 0.097");
          }
          ecsm_waveform (3) {
            index_1 ("0.036, 0.09, 0.18, 0.36, 0.54, 0.72, 0.9, 1.08, 1.26, 1.44, 1.62, 1.71, 1.764");
            values ("0.035, 0.043, 0.051, 0.059, 0.067, 0.075, 0.083, 0.091, 0.099, 0.107, 0.115, 0.123, 0.131");
          }
        }
        cell_fall (nisense_delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.0686745");
          values ("0.01, 0.02", \
            "0.03, 0.04");
        }
        fall_transition (nisense_delay_2x2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.0686745");
          values ("0.01, 0.02", \
            "0.03, 0.04");
          ecsm_waveform (0) {
            index_1 ("1.764, 1.71, 1.62, 1.44, 1.26, 1.08, 0.9, 0.72, 0.54, 0.36, 0.18, 0.09, 0.036");
            values ("0.005, 0.007, 0.009, 0.011, 0.013, 0.015, 0.017, 0.019, 0.021, 0.023, 0.025, 0.027, 0.029");
          }
          ecsm_waveform (1) {
            index_1 ("1.764, 1.71, 1.62, 1.44, 1.26, 1.08, 0.9, 0.72, 0.54, 0.36, 0.18, 0.09, 0.036");
            values ("0.015, 0.019, 0.023, 0.027, 0.031, 0.035, 0.039, 0.043, 0.047, 0.051, 0.055, 0.059, 0.063");
          }
          ecsm_waveform (2) {
            index_1 ("1.764, 1.71, 1.62, 1.44, 1.26, 1.08, 0.9, 0.72, 0.54, 0.36, 0.18, 0.09, 0.036");
            values ("0.025, 0.031, 0.037, 0.043, 0.049, 0.055, 0.061, 0.067, 0.073, 0.079, 0.085, 0.091, 0.097");
          }
          ecsm_waveform (3) {
            index_1 ("1.764, 1.71, 1.62, 1.44, 1.26, 1.08, 0.9, 0.72, 0.54, 0.36, 0.18, 0.09, 0.036");
            values ("0.035, 0.043, 0.051, 0.059, 0.067, 0.075, 0.083, 0.091, 0.099, 0.107, 0.115, 0.123, 0.131");
          }
        }
      }
    }
  }
