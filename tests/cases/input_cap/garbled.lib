library ("case") {
    cell ("sa_inv_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            rise_capacitance : 0.0021;
            fall_capacitance : 0.0019;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)"