// Three-state buffer split into data and enable for the proof.
module \$_TBUF_ (input A, input E, output Y);
    wire \_TECHMAP_REPLACE_.enable ;  // named after the buffer, which the proof exposes

    assign Y = A;
    assign \_TECHMAP_REPLACE_.enable = E;
endmodule
