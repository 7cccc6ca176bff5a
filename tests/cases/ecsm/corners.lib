/* a table of three slews by two loads */
library ("nisense_ecsm_corners") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1.0000000000, pf);
  nom_voltage : 1.8000000000;
  lu_table_template (nisense_delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2");
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    pin ("A") {
      direction : input;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        rise_transition (nisense_delay_3x2) {
          index_1 ("0.01, 0.2, 1.5");
          index_2 ("0.0005, 0.0311379");
          values ("0.027, 0.3947", \
            "0.046, 0.4137", \
            "0.176, 0.5437");
          ecsm_waveform (0) {
            index_1 ("0.36, 0.72, 1.08, 1.44");
            values ("0.03924, 0.04076, 0.04228, 0.0438");
          }
          ecsm_waveform (1) {
            index_1 ("0.36, 0.72, 1.08, 1.44");
            values ("0.0003469, 0.08765, 0.175, 0.2623");
          }
          ecsm_waveform (2) {
            index_1 ("0.36, 0.72, 1.08, 1.44");
            values ("0.0461, 0.0499, 0.0537, 0.0575");
          }
          ecsm_waveform (3) {
            index_1 ("0.36, 0.72, 1.08, 1.44");
            values ("0.007207, 0.09679, 0.1864, 0.276");
          }
          ecsm_waveform (4) {
            index_1 ("0.36, 0.72, 1.08, 1.44");
            values ("0.0463, 0.0657, 0.0851, 0.1045");
          }
          ecsm_waveform (5) {
            index_1 ("0.36, 0.72, 1.08, 1.44");
            values ("0.007407, 0.1126, 0.2178, 0.323");
          }
        }
      }
    }
  }
}
