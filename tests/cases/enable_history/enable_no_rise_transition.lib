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
                    values ("0.020, 0.021, 0.022, 0.024", \
                            "0.080, 0.082, 0.083, 0.086", \
                            "0.100, 0.101, 0.103, 0.105", \
                            "0.070, 0.072, 0.075, 0.079");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("delay_template") {
                    values ("0.100, 0.110, 0.130, 0.200", \
                            "0.120, 0.132, 0.154, 0.226", \
                            "0.150, 0.163, 0.186, 0.260", \
                            "0.210, 0.224, 0.250, 0.330");
                }
                cell_fall ("delay_template") {
                    values ("0.080, 0.091, 0.112, 0.180", \
                            "0.101, 0.113, 0.135, 0.204", \
                            "0.132, 0.145, 0.168, 0.238", \
                            "0.190, 0.204, 0.229, 0.301");
                }
                fall_transition ("delay_template") {
                    values ("0.015, 0.026, 0.055, 0.290", \
                            "0.036, 0.048, 0.078, 0.314", \
                            "0.066, 0.079, 0.110, 0.347", \
                            "0.125, 0.139, 0.171, 0.410");
                }
            }
        }
    }
}
