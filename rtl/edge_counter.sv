// Counts rising div edges while the reference domain holds gate high. gate is synchronised onto div, and
// ack echoes the synchronised gate one div edge later, so once the reference domain sees ack low after
// dropping gate, the count is still and can be read as held data.
`timescale 1ns / 1ps

module edge_counter (
    input  logic       div,
    input  logic       rst_n,
    input  logic       gate,
    output logic [8:0] count,
    output logic       ack
);

    logic       gate_synced;
    logic [4:0] low;
    logic [3:0] high;
    logic       carry;

    synchroniser gate_sync (
        .clk  (div),
        .rst_n(rst_n),
        .d    (gate),
        .q    (gate_synced)
    );

    // a window starts from one on its first edge and saturates at 0x1ff
    // The low half counts alone. carry is registered one edge ahead (low at 31), so the high half steps on it
    // without waiting on the low half's increment, and the count is exact after every edge.
    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            low   <= 5'd0;
            high  <= 4'd0;
            carry <= 1'b0;
            ack   <= 1'b0;
        end else begin
            ack <= gate_synced;
            if (gate_synced) begin
                if (!ack) begin
                    low   <= 5'd1;
                    high  <= 4'd0;
                    carry <= 1'b0;
                end else if (!(carry && high == 4'hf)) begin
                    low   <= low + 5'd1;
                    carry <= low == 5'd30;
                    if (carry)
                        high <= high + 4'd1;
                end
            end
        end
    end

    assign count = {high, low};

endmodule
