// Yosys three-state buffer onto the kit's three-state cell. A template: `serviceage synth`
// writes it beside the mapped netlist with @CELL@, @DATA@, @ENABLE@ and @OUTPUT@ filled in
// from config/KIT/cells.toml (sky130: sa_ebufn_1, A, TE_B, Z).
module \$_TBUF_ (input A, input E, output Y);
    wire enable_low;

    // The enable is active low. The inverter is a gate-level $_NOT_ so that the abc run after
    // this techmap maps it onto a cell of the library.
    \$_NOT_ invert (.A(E), .Y(enable_low));
    @CELL@ _TECHMAP_REPLACE_ (.@DATA@(A), .@ENABLE@(enable_low), .@OUTPUT@(Y));
endmodule
