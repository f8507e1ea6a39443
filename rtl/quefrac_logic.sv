// Logic of the loop: serial word, accumulator, start-up sequencer with band search, lock detector, vctrl edge
`timescale 1ns / 1ps

module quefrac_logic (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       sclk,
    input  logic       sdata,
    input  logic       le,
    input  logic       div,
    input  logic       wide,
    input  logic       vc_low,
    input  logic       vc_high,
    output logic       preset,
    output logic       fast,
    output logic [1:0] psel,
    output logic [5:0] band,
    output logic [3:0] n,
    output logic       ovf,
    output logic [2:0] cp,
    output logic [1:0] del,
    output logic       lock,
    output logic       cal_fail,
    output logic       word_err,
    output logic       vc_edge
);

    logic [5:0] m;
    logic [5:0] f;
    logic       word_toggle;
    logic       word_toggle_synced;
    logic       word_toggle_seen;
    logic       new_word;
    logic       wide_synced;
    logic       vc_low_synced;
    logic       vc_high_synced;
    logic       gate;
    logic       ack;
    logic       ack_synced;
    logic [8:0] count;
    logic       accumulate;

    // serial word, le domain
    serial_word word (
        .rst_n      (rst_n),
        .sclk       (sclk),
        .sdata      (sdata),
        .le         (le),
        .del        (del),
        .cp         (cp),
        .m          (m),
        .f          (f),
        .n          (n),
        .word_err   (word_err),
        .word_toggle(word_toggle)
    );

    // crossings into ref_clk
    synchroniser word_sync (
        .clk  (ref_clk),
        .rst_n(rst_n),
        .d    (word_toggle),
        .q    (word_toggle_synced)
    );

    synchroniser wide_sync (
        .clk  (ref_clk),
        .rst_n(rst_n),
        .d    (wide),
        .q    (wide_synced)
    );

    synchroniser vc_low_sync (
        .clk  (ref_clk),
        .rst_n(rst_n),
        .d    (vc_low),
        .q    (vc_low_synced)
    );

    synchroniser vc_high_sync (
        .clk  (ref_clk),
        .rst_n(rst_n),
        .d    (vc_high),
        .q    (vc_high_synced)
    );

    synchroniser ack_sync (
        .clk  (ref_clk),
        .rst_n(rst_n),
        .d    (ack),
        .q    (ack_synced)
    );

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            word_toggle_seen <= 1'b0;
        else
            word_toggle_seen <= word_toggle_synced;
    end

    assign new_word = word_toggle_synced != word_toggle_seen;

    // div edge counter
    edge_counter counter (
        .div  (div),
        .rst_n(rst_n),
        .gate (gate),
        .count(count),
        .ack  (ack)
    );

    // start-up, search and lock
    sequencer sequencer (
        .ref_clk    (ref_clk),
        .rst_n      (rst_n),
        .new_word   (new_word),
        .wide_synced(wide_synced),
        .vc_low_synced (vc_low_synced),
        .vc_high_synced(vc_high_synced),
        .count      (count),
        .ack_synced (ack_synced),
        .gate       (gate),
        .accumulate (accumulate),
        .preset     (preset),
        .fast       (fast),
        .psel       (psel),
        .band       (band),
        .lock       (lock),
        .cal_fail   (cal_fail),
        .vc_edge    (vc_edge)
    );

    // fractional part
    accumulator accumulator (
        .ref_clk(ref_clk),
        .rst_n  (rst_n),
        .enable (accumulate),
        .f      (f),
        .m      (m),
        .ovf    (ovf)
    );

endmodule
