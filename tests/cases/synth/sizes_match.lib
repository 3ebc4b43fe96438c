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

    cell ("sa_inv_1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.18;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_template_2x3") {
                    values ("0.01, 0.03, 0.3", \
                            "0.2, 0.25, 0.6");
                }
                rise_transition ("delay_template_2x3") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.01, 0.18");
                    values ("0.02, 0.05, 0.6", \
                            "0.3, 0.35, 0.9");
                }
                cell_fall ("delay_template_2x3") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.01, 0.18");
                    values ("0.01, 0.02, 0.2", \
                            "0.1, 0.15, 0.4");
                }
            }
        }
    }

    cell ("sa_inv_4") {
        area : 6.256;
        pin ("A") {
            direction : "input";
            capacitance : 0.008;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.56;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_template_2x4") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.003, 0.017, 0.56");
                    values ("0.01, 0.02, 0.04, 0.4", \
                            "0.2, 0.22, 0.25, 0.7");
                }
                cell_fall ("delay_template_2x4") {
                    index_1 ("0.01, 1.5");
                    index_2 ("0.0005, 0.003, 0.017, 0.56");
                    values ("0.01, 0.02, 0.03, 0.3", \
                            "0.1, 0.12, 0.15, 0.5");
                }
            }
        }
    }
}
