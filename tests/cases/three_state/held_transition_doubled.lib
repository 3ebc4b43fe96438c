/* Deliberate test bug: every fall_transition entry is doubled. */
library ("case") {
    lu_table_template ("delay_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.5, 1, 2");
        index_2 ("0.0005, 0.002, 0.01, 0.08");
    }
    cell ("sa_ebufn_1") {
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "TE_B";
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.5, 1, 2");
                    index_2 ("0.0005, 0.002, 0.01, 0.08");
                    values ("0.020, 0.021, 0.022, 0.024", \
                            "0.080, 0.082, 0.083, 0.086", \
                            "0.100, 0.101, 0.103, 0.105", \
                            "0.070, 0.072, 0.075, 0.079");
                }
                rise_transition ("delay_template") {
                    index_1 ("0.01, 0.5, 1, 2");
                    index_2 ("0.0005, 0.002, 0.01, 0.08");
                    values ("0.010, 0.011, 0.012, 0.014", \
                            "0.020, 0.022, 0.025, 0.029", \
                            "0.030, 0.031, 0.034, 0.038", \
                            "0.045, 0.047, 0.050, 0.056");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.5, 1, 2");
                    index_2 ("0.0005, 0.002, 0.01, 0.08");
                    values ("0.030, 0.031, 0.033, 0.036", \
                            "0.110, 0.112, 0.115, 0.119", \
                            "0.144, 0.146, 0.149, 0.153", \
                            "0.130, 0.133, 0.137, 0.142");
                }
                fall_transition ("delay_template") {
                    index_1 ("0.01, 0.5, 1, 2");
                    index_2 ("0.0005, 0.002, 0.01, 0.08");
                    values ("0.080, 0.084, 0.090, 0.100", \
                            "0.120, 0.126, 0.134, 0.144", \
                            "0.160, 0.168, 0.180, 0.194", \
                            "0.240, 0.252, 0.266, 0.282");
                }
            }
        }
    }
}
