// Yosys three-state buffer onto sa_ebufn_1.
module \$_TBUF_ (input A, input E, output Y);
    wire enable_low;

    // TE_B is active low. The inverter is a gate-level $_NOT_ so that the abc run after this
    // techmap maps it onto a cell of the library.
    \$_NOT_ invert (.A(E), .Y(enable_low));
    sa_ebufn_1 _TECHMAP_REPLACE_ (.A(A), .TE_B(enable_low), .Z(Y));
endmodule
