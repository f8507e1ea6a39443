// Serial register and the applied word. Bits shift in MSB first on rising sclk, and a rising le checks the
// shifted word and applies it when it has exactly 23 bits and every field is legal. A bad word leaves the
// applied word as it was and sets word_err until the next good one. A bare le, with no sclk since the last
// one, changes nothing. Each applied word flips word_toggle, which the reference domain synchronises to restart
// the sequencer.
`timescale 1ns / 1ps

module serial_word (
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       sdata,
    input  logic       le,
    output logic [1:0] del,
    output logic [2:0] cp,
    output logic [5:0] m,
    output logic [5:0] f,
    output logic [3:0] n,
    output logic       word_err,
    output logic       word_toggle
);

    logic [22:0] shift;
    logic [4:0]  bits;
    logic        le_toggle;
    logic        bits_toggle;

    // shift register and bit count
    // The count restarts on the first sclk after each le, seen as a change of le_toggle. sclk is idle
    // around le, so le_toggle is steady when sclk samples it.
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            shift       <= 23'd0;
            bits        <= 5'd0;
            bits_toggle <= 1'b0;
        end else begin
            shift <= {shift[21:0], sdata};
            if (bits_toggle != le_toggle) begin
                bits        <= 5'd1;
                bits_toggle <= le_toggle;
            end else if (bits != 5'd31) begin
                bits <= bits + 5'd1;
            end
        end
    end

    // word rules
    logic [5:0] new_n;
    logic [5:0] new_f;
    logic [5:0] new_m;
    logic       word_ok;
    logic       fresh;

    assign new_m = shift[17:12];
    assign new_f = shift[11:6];
    assign new_n = shift[5:0];

    // bits shifted since the last le, or since reset
    assign fresh = (bits_toggle == le_toggle) && (bits != 5'd0);

    assign word_ok = fresh && (bits == 5'd23)
                     && (new_m != 6'd0) && (new_f < new_m)
                     && (new_n >= 6'd5) && (new_n <= 6'd10)
                     && !(new_n == 6'd10 && new_f != 6'd0);

    // applied word, reset to 1 GHz in integer mode
    always_ff @(posedge le or negedge rst_n) begin
        if (!rst_n) begin
            le_toggle   <= 1'b0;
            word_toggle <= 1'b0;
            word_err    <= 1'b0;
            del         <= 2'd1;
            cp          <= 3'd7;
            m           <= 6'd1;
            f           <= 6'd0;
            n           <= 4'd10;
        end else if (fresh) begin
            // A bare le must not flip le_toggle either: a second flip would let the next word's bits count on
            // from this one's.
            le_toggle <= ~le_toggle;
            word_err  <= ~word_ok;
            if (word_ok) begin
                word_toggle <= ~word_toggle;
                del         <= shift[22:21];
                cp          <= shift[20:18];
                m           <= new_m;
                f           <= new_f;
                n           <= new_n[3:0];
            end
        end
    end

endmodule
