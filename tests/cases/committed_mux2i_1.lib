/* Input of committed.test: a cell group in the form the Liberty writer gives,
   whose values are made up and come from no characterisation. */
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
        }
      }
    }
  }
