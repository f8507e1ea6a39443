// Latch and AND clock gate: the latch is open while clk is low, so enable may only move the gated clock on
// the next rising edge and a glitch on enable never reaches gclk.
`timescale 1ns / 1ps

module clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gclk = clk & enable_latched;

endmodule
