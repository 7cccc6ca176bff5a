library ("bad_string_end") {
    delay_model : "table_lookup";
    time_unit : "1ns