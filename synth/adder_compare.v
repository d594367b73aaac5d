// ----------------------------------------------------------------------------
// adder_compare.v : 4-bit adder and magnitude comparator
// ----------------------------------------------------------------------------

module adder_compare (
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       carry_in,
    output wire [3:0] sum,
    output wire       carry_out,
    output wire       equal,
    output wire       greater
);

    // adder
    assign {carry_out, sum} = a + b + {3'b000, carry_in};

    // comparator, a against b, unsigned
    assign equal   = (a == b);
    assign greater = (a > b);

endmodule
