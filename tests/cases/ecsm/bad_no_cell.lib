/* a library without cells */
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
}
