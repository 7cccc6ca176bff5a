/* made-up round values in the layout of the disable groups, for the lookup of tests/disable_second.test */
library ("disable_second_table") {
  time_unit : "1ns";
  lu_table_template (nisense_delay_4) {
    variable_1 : input_net_transition;
    index_1 ("1, 2, 3, 4");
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
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (nisense_delay_4) {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          values ("0.3, 0.4, 0.6, 0.9");
        }
        cell_fall (nisense_delay_4) {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          values ("0.2, 0.3, 0.5, 0.8");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        when : "A";
        cell_fall (nisense_delay_4) {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          values ("0.05, 0.03, -0.02, -0.1");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_type : three_state_disable;
        timing_sense : positive_unate;
        when : "!A";
        cell_rise (nisense_delay_4) {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          values ("0.04, 0.05, 0.08, 0.12");
        }
      }
    }
  }
}
