library ("case") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit (1, "pf");
    lu_table_template ("delay_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.1, 1.5");
        index_2 ("0.001, 0.01, 0.1");
    }
    cell ("inv") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_template") {
                    values ("0.02, 0.05, 0.4", \
                            "0.06, 0.09, 0.45", \
                            "0.5, 0.6, 1.9");
                }
                rise_transition ("delay_template") {
                    values ("0.015, 0.08, 0.7", \
                            "0.02, 0.09, 0.75", \
                            "0.25, 0.3, 0.9");
                }
                cell_fall ("delay_template") {
                    values ("0.015, 0.04, 0.3", \
                            "0.05, 0.08, 0.35", \
                            "0.4, 0.5, 1.7");
                }
                fall_transition ("delay_template") {
                    values ("0.02, 0.1, 0.9", \
                            "0.03, 0.11, 0.95", \
                            "0.3, 0.4, 1.2");
                }
            }
        }
    }
}
