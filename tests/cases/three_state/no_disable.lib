library ("case") {
    lu_table_template ("delay_template") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.75, 2");
        index_2 ("0.0005, 0.005");
    }
    cell ("sa_ebufn_1") {
        pin ("Z") {
            direction : "output";
            function : "(A)";
            three_state : "TE_B";
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
                cell_rise ("delay_template") {
                    index_1 ("0.01, 0.75, 2");
                    index_2 ("0.0005, 0.005");
                    values ("0.02, 0.02", \
                            "0.084, 0.094", \
                            "0.05, 0.05");
                }
                cell_fall ("delay_template") {
                    index_1 ("0.01, 0.75, 2");
                    index_2 ("0.0005, 0.005");
                    values ("0.03, 0.03", \
                            "0.144, 0.154", \
                            "0.15, 0.15");
                }
            }
        }
    }
}
