// This first-order accumulator with a programmable modulus sets the fractional part of the divide ratio.
// On each falling edge of ref_clk it adds F to a residue kept in 0 to M - 1, and when the sum reaches M it
// subtracts M and sets ovf for that reference cycle, so F cycles in every M see ovf high.
// The overflow test and the wrapped sum both use M - F, formed from the static word, which leaves one
// 6-bit compare and one 6-bit add or subtract in the loop.
// While enable is low the residue is held at zero and ovf stays low.
`timescale 1ns / 1ps

module accumulator (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [5:0] f,
    input  logic [5:0] m,
    output logic       ovf
);

    logic [5:0] residue;
    logic [5:0] modulus_minus_fraction;
    logic       overflow;

    // static word
    assign modulus_minus_fraction = m - f;

    // F = 0 must never overflow, even for a modulus of 0 that the word check rejects
    assign overflow = (f != 6'd0) && (residue >= modulus_minus_fraction);

    // falling-edge update
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            residue <= 6'd0;
            ovf     <= 1'b0;
        end else if (!enable) begin
            residue <= 6'd0;
            ovf     <= 1'b0;
        end else begin
            residue <= overflow ? residue - modulus_minus_fraction : residue + f;
            ovf     <= overflow;
        end
    end

endmodule
