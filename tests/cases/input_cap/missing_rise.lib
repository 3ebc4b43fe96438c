library ("case") {
    cell ("sa_inv_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            fall_capacitance : 0.0019;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
    cell ("sa_nand2_1") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0018;
            rise_capacitance : 0.0018;
            fall_capacitance : 0.0018;
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B))";
        }
    }
}
