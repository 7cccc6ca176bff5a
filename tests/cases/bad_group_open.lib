library ("bad_group_open") {
    delay_model : "table_lookup";
    operating_conditions ("tt") {
        voltage : 1.8;
        temperature : 25;

    default_operating_conditions : "tt";
}
