// Accumulator with one input and one output vector, for the d_cosim bridge
`timescale 1ps / 1ps

module accumulator_cosim (
    input  wire [14:0] digital_in,
    output wire [0:0]  digital_out
);

    wire       ref_clk;
    wire       rst_n;
    wire       enable;
    wire [5:0] f;
    wire [5:0] m;

    // d_cosim gives the first bit of its input list to the vector's top bit
    assign {ref_clk, rst_n, enable, f, m} = digital_in;

    accumulator accumulator (
        .ref_clk(ref_clk),
        .rst_n  (rst_n),
        .enable (enable),
        .f      (f),
        .m      (m),
        .ovf    (digital_out[0])
    );

endmodule
