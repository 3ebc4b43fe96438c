library ("sizes") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("delay_template_2x3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 1.5");
        index_2 ("0.0005, 0.01, 0.18");
    }
    lu_table_template ("delay_template_2x4") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 1.5");
        index_2 ("0.0005, 0.003, 0.017, 0.56");
    }

}
