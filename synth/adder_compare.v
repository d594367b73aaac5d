// ----------------------------------------------------------------------------
// adder_compare.v : 4-bit adder and unsigned comparator
// ----------------------------------------------------------------------------

module adder_compare (
    input  wire [3:0] a,
    input  wire [3:0] b,
    output wire [3:0] sum,
    output wire       carry_out,
    output wire       equal,
    output wire       greater
);

    // adder
    assign {carry_out, sum} = a + b;

    // comparator
    assign equal   = (a == b);
    assign greater = (a > b);

endmodule
