/* A hot, low-voltage header whose levels, thresholds and load unit all
   differ from the tt header, with a few small cells for the grid reader. */
library ("sky130_fd_sc_hd__hot_100C_1v40") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1uA";
    leakage_power_unit : "1pW";
    pulling_resistance_unit : "1ohm";
    capacitive_load_unit (1, "ff");
    default_max_transition : 10.0;
    operating_conditions ("cold_n40C_1v60") {
        voltage : 1.60;
        process : 2.0;
        temperature : -40;
    }
    default_operating_conditions : "hot_100C_1v40";
    operating_conditions ("hot_100C_1v40") {
        voltage : 1.40;
        process : 1.0;
        temperature : 100;
        tree_type : "balanced_tree";
    }
    operating_conditions ("slow_150C_1v20") {
        voltage : 1.20;
        process : 3.0;
        temperature : 150;
    }
    voltage_map ("VPWR", 1.40);
    voltage_map ("VPB", 1.40);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    input_threshold_pct_rise : 40.0;
    input_threshold_pct_fall : 60.0;
    output_threshold_pct_rise : 45.0;
    output_threshold_pct_fall : 55.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_upper_threshold_pct_rise : 90.0;
    slew_lower_threshold_pct_fall : 30.0;
    slew_upper_threshold_pct_fall : 70.0;
    slew_derate_from_library : 0.5;
    nom_process : 1.0;
    nom_temperature : 100.0;
    nom_voltage : 1.40;

    cell ("inv_case_2") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_2_2") {
                    index_1 ("0.25, 3.0");
                    index_2 ("2.0, 8.0");
                    values ("1, 2", "3, 4");
                }
            }
        }
    }

    cell ("inv_case") {
        area : 1.25;
        pin ("A") {
            direction : "input";
            capacitance : 2.0;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("del_3_2") {
                    index_1 ("0.5, 1.0, 2.0");
                    index_2 ("1.0, 4.0");
                    values ("1, 2", \
                            "3, 4", \
                            "5, 6");
                }
                cell_fall ("del_3_2") {
                    index_1 ("0.5, 1.0, 2.0");
                    index_2 ("1.0, 4.0");
                    values ("1, 2", "3, 4", "5, 6");
                }
            }
        }
    }

    cell ("no_index_2_case") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_3") {
                    index_1 ("0.5, 1.0, 2.0");
                    values ("1, 2, 3");
                }
            }
        }
    }

    cell ("bad_point_case") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_2_2") {
                    index_1 ("0.5, fast");
                    index_2 ("1.0, 4.0");
                    values ("1, 2", "3, 4");
                }
            }
        }
    }

    cell ("enable_only_case") {
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "EN";
                timing_type : "three_state_enable";
                cell_rise ("del_2_2") {
                    index_1 ("0.5, 1.0");
                    index_2 ("1.0, 4.0");
                    values ("1, 2", "3, 4");
                }
            }
        }
    }
}
