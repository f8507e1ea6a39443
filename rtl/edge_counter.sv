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

    logic gate_synced;

    synchroniser gate_sync (
        .clk  (div),
        .rst_n(rst_n),
        .d    (gate),
        .q    (gate_synced)
    );

    // a window starts from zero on its first edge and saturates
    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            count <= 9'd0;
            ack   <= 1'b0;
        end else begin
            ack <= gate_synced;
            if (gate_synced) begin
                if (!ack)
                    count <= 9'd1;
                else if (count != 9'h1ff)
                    count <= count + 9'd1;
            end
        end
    end

endmodule
