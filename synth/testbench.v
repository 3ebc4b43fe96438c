// Every input vector through the RTL and the mapped netlist, high impedance compared as a value.
module testbench;
    reg  [2:0] a, b;
    reg        select, enable;
    wire [2:0] result_rtl, result_mapped;
    wire [2:0] bus_rtl, bus_mapped;
    wire       less_rtl, less_mapped;
    integer    vector, mismatches;

    adder_compare rtl (
        .a(a), .b(b), .select(select), .enable(enable),
        .result(result_rtl), .less(less_rtl), .bus(bus_rtl)
    );

    adder_compare_mapped mapped (
        .a(a), .b(b), .select(select), .enable(enable),
        .result(result_mapped), .less(less_mapped), .bus(bus_mapped)
    );

    initial begin
        mismatches = 0;
        for (vector = 0; vector < 256; vector = vector + 1) begin
            {a, b, select, enable} = vector;
            #1;
            if ({result_rtl, less_rtl, bus_rtl} !== {result_mapped, less_mapped, bus_mapped}) begin
                mismatches = mismatches + 1;
                $display("MISMATCH a=%b b=%b select=%b enable=%b: rtl %b %b %b, mapped %b %b %b",
                         a, b, select, enable, result_rtl, less_rtl, bus_rtl,
                         result_mapped, less_mapped, bus_mapped);
            end
        end
        $display("SIMULATION %0d vectors %0d mismatches", vector, mismatches);
        $finish;
    end
endmodule
