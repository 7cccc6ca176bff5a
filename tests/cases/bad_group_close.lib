library ("bad_group_close") {
    delay_model : "table_lookup";
    }
    time_unit : "1ns";
}
