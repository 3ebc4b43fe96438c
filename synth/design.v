// Adder and comparator behind a 2:1 select, with the result also driven onto a three-state bus.
module adder_compare (
    input  [2:0] a,
    input  [2:0] b,
    input        select,
    input        enable,
    output [2:0] result,
    output       less,
    output [2:0] bus
);

    wire [2:0] sum = a + b;

    assign less = a < b;
    assign result = select ? sum : (less ? b : a);
    assign bus = enable ? result : 3'bz;

endmodule
