library ("case") {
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
                    index_