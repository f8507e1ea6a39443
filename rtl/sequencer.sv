// Start-up sequencer, band search and lock detector on rising ref_clk. After the bias wait a successive
// approximation over the six band bits counts div against the reference with vctrl preset to vmid, then the
// chosen band and its neighbour on the target's side are counted again, and an end band that still reads on the
// outside is counted once more with vctrl at the window edge before cal_fail. The pump then takes over, and lock
// is declared on four good windows with no wide phase error. `fast` bypasses the ring's fixed-current filter from
// reset or a new word until acquisition, so the bias wait settles that line before the first trial. vc_low or
// vc_high held for 16 cycles in lock sets vc_edge until the next word.
`timescale 1ns / 1ps

module sequencer (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       new_word,
    input  logic       wide_synced,
    input  logic       vc_low_synced,
    input  logic       vc_high_synced,
    input  logic [8:0] count,
    input  logic       ack_synced,
    output logic       gate,
    output logic       accumulate,
    output logic       preset,
    output logic       fast,
    output logic [1:0] psel,
    output logic [5:0] band,
    output logic       lock,
    output logic       cal_fail,
    output logic       vc_edge
);

    // timing in reference cycles
    localparam logic [7:0] BIAS_CYCLES     = 8'd150;
    localparam logic [7:0] SETTLE_CYCLES   = 8'd8;
    localparam logic [7:0] EDGE_CYCLES     = 8'd100;
    localparam logic [7:0] ACQUIRE_CYCLES  = 8'd200;
    localparam logic [7:0] DETECT_WINDOWS  = 8'd16;
    localparam logic [7:0] WAIT_CYCLES     = 8'd31;
    localparam logic [8:0] SHORT_WINDOW    = 9'd64;
    // A count is within one edge of the window's, so two counts of 256 keep the band within one count of 128 of
    // the nearer one; two counts of 128 could keep one almost two counts farther.
    localparam logic [8:0] LONG_WINDOW     = 9'd256;
    localparam logic [3:0] EDGE_HOLD       = 4'd15;

    localparam logic [1:0] PSEL_MID  = 2'b00;
    localparam logic [1:0] PSEL_LOW  = 2'b01;
    localparam logic [1:0] PSEL_HIGH = 2'b10;

    typedef enum logic [3:0] {
        IDLE, BIAS, TRIAL, NEAREST, NEIGHBOUR, BACK, EDGE_WAIT, EDGE_COUNT, ACQUIRE, DETECT, LOCKED, FAILED
    } state_t;

    typedef enum logic [1:0] {
        M_IDLE, M_GATE, M_WAIT
    } measure_t;

    state_t     state, state_next;
    measure_t   measure;
    logic [7:0] window;
    logic       acked;
    logic       long_window;
    logic       measure_start;
    logic       measure_done;
    logic [8:0] measured;

    // gated registers
    logic [7:0] timer, timer_next;
    logic [5:0] band_next;
    logic [2:0] bit_index, bit_index_next;
    logic [8:0] chosen_error, chosen_error_next;
    logic       edge_high, edge_high_next;
    logic       search_clk;
    logic       watch_clk;
    logic [3:0] edge_cycles;

    // lock detector
    logic [15:0] wide_history;
    logic [6:0]  quiet;
    logic [2:0]  good_windows, good_windows_next;
    logic [4:0]  wide_count;

    // measurement window
    // gate is high for exactly the window, then ack must fall before the count is read. A div that never
    // acknowledged counts as zero edges, and a div that stopped mid-window is read after WAIT_CYCLES.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            measure <= M_IDLE;
            window  <= 8'd0;
            gate    <= 1'b0;
            acked   <= 1'b0;
        end else if (new_word) begin
            measure <= M_IDLE;
            gate    <= 1'b0;
        end else begin
            case (measure)
                M_IDLE:
                    if (measure_start) begin
                        measure <= M_GATE;
                        window  <= long_window ? 8'd255 : 8'd63;
                        gate    <= 1'b1;
                        acked   <= 1'b0;
                    end
                M_GATE: begin
                    if (ack_synced)
                        acked <= 1'b1;
                    if (window == 8'd0) begin
                        measure <= M_WAIT;
                        window  <= WAIT_CYCLES;
                        gate    <= 1'b0;
                    end else begin
                        window <= window - 8'd1;
                    end
                end
                M_WAIT:
                    if (measure_done)
                        measure <= M_IDLE;
                    else
                        window <= window - 8'd1;
                default:
                    measure <= M_IDLE;
            endcase
        end
    end

    assign measure_done = (measure == M_WAIT) && (!ack_synced || window == 8'd0);
    assign measured     = acked ? count : 9'd0;

    // window length and start
    always_comb begin
        long_window   = (state == NEAREST) || (state == NEIGHBOUR);
        measure_start = 1'b0;
        case (state)
            TRIAL, NEAREST, NEIGHBOUR, EDGE_COUNT: measure_start = (timer == 8'd1);
            DETECT, LOCKED:                        measure_start = (measure == M_IDLE);
            default:                               measure_start = 1'b0;
        endcase
    end

    // compare with the window
    logic [8:0] target;
    logic       reads_fast;
    logic       reads_slow;
    logic [8:0] error;

    assign target     = long_window ? LONG_WINDOW : SHORT_WINDOW;
    assign reads_fast = measured > target;
    assign reads_slow = measured < target;
    assign error      = reads_fast ? measured - target : target - measured;

    // wide history
    // Its count and any-bit flags are registered with it from the same next value, so they match it in every
    // cycle and keep the count's adder off the state logic.
    logic [15:0] wide_history_next;
    logic        wide_any;
    logic        wide_loss;

    assign wide_history_next = {wide_history[14:0], wide_synced};

    always_comb begin
        wide_count = 5'd0;
        for (int k = 0; k < 16; k++)
            wide_count = wide_count + {4'd0, wide_history_next[k]};
    end

    always_ff @(posedge watch_clk or negedge rst_n) begin
        if (!rst_n) begin
            wide_history <= 16'd0;
            wide_any     <= 1'b0;
            wide_loss    <= 1'b0;
        end else begin
            wide_history <= wide_history_next;
            wide_any     <= wide_history_next != 16'd0;
            wide_loss    <= wide_count >= 5'd4;
        end
    end

    // Only DETECT reads quiet, over 300 cycles (BIAS, search, ACQUIRE) after a loss of lock restarts the search
    // clock, so quiet stops with it while locked.
    always_ff @(posedge search_clk or negedge rst_n) begin
        if (!rst_n)
            quiet <= 7'd0;
        else if (wide_synced)
            quiet <= 7'd0;
        else if (quiet != 7'd64)
            quiet <= quiet + 7'd1;
    end

    // next state
    always_comb begin
        state_next        = state;
        timer_next        = (timer != 8'd0) ? timer - 8'd1 : 8'd0;
        band_next         = band;
        bit_index_next    = bit_index;
        chosen_error_next = chosen_error;
        edge_high_next    = edge_high;
        good_windows_next = good_windows;

        case (state)
            IDLE, FAILED: ;

            BIAS:
                if (timer == 8'd0) begin
                    state_next     = TRIAL;
                    timer_next     = SETTLE_CYCLES;
                    band_next      = 6'b100000;
                    bit_index_next = 3'd5;
                end

            // successive approximation, a trial that reads fast clears its bit
            TRIAL:
                if (measure_done) begin
                    timer_next = SETTLE_CYCLES;
                    if (reads_fast)
                        band_next[bit_index] = 1'b0;
                    if (bit_index == 3'd0) begin
                        state_next = NEAREST;
                    end else begin
                        band_next[bit_index - 3'd1] = 1'b1;
                        bit_index_next = bit_index - 3'd1;
                    end
                end

            // chosen band, then its neighbour on the target's side
            NEAREST:
                if (measure_done) begin
                    chosen_error_next = error;
                    edge_high_next    = reads_slow;
                    timer_next        = SETTLE_CYCLES;
                    if (reads_fast && band != 6'd0) begin
                        state_next = NEIGHBOUR;
                        band_next  = band - 6'd1;
                    end else if (reads_slow && band != 6'd63) begin
                        state_next = NEIGHBOUR;
                        band_next  = band + 6'd1;
                    end else if (reads_fast || reads_slow) begin
                        state_next = EDGE_WAIT;
                        timer_next = EDGE_CYCLES;
                    end else begin
                        state_next = ACQUIRE;
                        timer_next = ACQUIRE_CYCLES;
                    end
                end

            // a tie keeps the band the search chose
            NEIGHBOUR:
                if (measure_done) begin
                    if (error < chosen_error) begin
                        edge_high_next = reads_slow;
                        if ((reads_fast && band == 6'd0) || (reads_slow && band == 6'd63)) begin
                            state_next = EDGE_WAIT;
                            timer_next = EDGE_CYCLES;
                        end else begin
                            state_next = ACQUIRE;
                            timer_next = ACQUIRE_CYCLES;
                        end
                    end else begin
                        band_next  = edge_high ? band - 6'd1 : band + 6'd1;
                        state_next = BACK;
                        timer_next = SETTLE_CYCLES;
                    end
                end

            // The band steps back with the ring filter still bypassed, so the fingers' kick on its line settles
            // before acquisition opens the bypass.
            BACK:
                if (timer == 8'd0) begin
                    state_next = ACQUIRE;
                    timer_next = ACQUIRE_CYCLES;
                end

            // end check at the window edge on the target's side
            EDGE_WAIT:
                if (timer == 8'd0) begin
                    state_next = EDGE_COUNT;
                    timer_next = SETTLE_CYCLES;
                end

            EDGE_COUNT:
                if (measure_done) begin
                    if (edge_high ? reads_slow : reads_fast) begin
                        state_next = FAILED;
                    end else begin
                        state_next = ACQUIRE;
                        timer_next = ACQUIRE_CYCLES;
                    end
                end

            ACQUIRE:
                if (timer == 8'd0) begin
                    state_next        = DETECT;
                    timer_next        = DETECT_WINDOWS;
                    good_windows_next = 3'd0;
                end

            // four good windows in a row and no wide phase error in the last 64 cycles
            DETECT: begin
                timer_next = timer;
                if (measure_done) begin
                    timer_next = timer - 8'd1;
                    if (error <= 9'd1)
                        good_windows_next = (good_windows == 3'd4) ? 3'd4 : good_windows + 3'd1;
                    else
                        good_windows_next = 3'd0;
                    if (good_windows_next == 3'd4 && quiet == 7'd64) begin
                        state_next = LOCKED;
                    end else if (timer == 8'd1) begin
                        state_next = BIAS;
                        timer_next = BIAS_CYCLES;
                    end
                end
            end

            // loss of lock
            LOCKED:
                if ((measure_done && error >= 9'd2) || wide_loss) begin
                    state_next = BIAS;
                    timer_next = BIAS_CYCLES;
                end

            default: begin
                state_next = IDLE;
            end
        endcase

        if (new_word) begin
            state_next = BIAS;
            timer_next = BIAS_CYCLES;
        end
    end

    // vctrl at the window's edge in lock
    // Status only: the loop still tracks there, and a search would sweep the clock through its trials. The
    // bring-up code asks for the search with a new word when it can stop the clock.
    always_ff @(posedge watch_clk or negedge rst_n) begin
        if (!rst_n) begin
            edge_cycles <= 4'd0;
            vc_edge     <= 1'b0;
        end else if (new_word) begin
            edge_cycles <= 4'd0;
            vc_edge     <= 1'b0;
        end else if (state == LOCKED && (vc_low_synced || vc_high_synced) && !vc_edge) begin
            if (edge_cycles == EDGE_HOLD) begin
                vc_edge     <= 1'b1;
                edge_cycles <= 4'd0;
            end else begin
                edge_cycles <= edge_cycles + 4'd1;
            end
        end else begin
            edge_cycles <= 4'd0;
        end
    end

    // state and registered outputs
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            accumulate   <= 1'b0;
            preset       <= 1'b1;
            fast         <= 1'b1;
            psel         <= PSEL_MID;
            lock         <= 1'b0;
            cal_fail     <= 1'b0;
        end else begin
            state        <= state_next;
            accumulate   <= !(state_next == IDLE || state_next == BIAS || state_next == FAILED);
            preset       <= !(state_next == ACQUIRE || state_next == DETECT || state_next == LOCKED);
            fast         <= !(state_next == ACQUIRE || state_next == DETECT || state_next == LOCKED);
            psel         <= (state_next == EDGE_WAIT || state_next == EDGE_COUNT)
                            ? (edge_high_next ? PSEL_HIGH : PSEL_LOW) : PSEL_MID;
            lock         <= (state_next == LOCKED);
            cal_fail     <= (state_next == FAILED);
        end
    end

    // search, timer and lock-count registers, clock stopped while locked
    clock_gate search_gate (
        .clk   (ref_clk),
        .enable(!(state == LOCKED && state_next == LOCKED)),
        .gclk  (search_clk)
    );

    // wide history and window-edge registers, clocked only while one of them would change
    // The history was the largest group of registers clocked in lock, and it is all zeros there.
    logic watch_work;

    assign watch_work = wide_synced || wide_any || (edge_cycles != 4'd0)
                        || ((vc_low_synced || vc_high_synced) && !vc_edge) || (new_word && vc_edge);

    clock_gate watch_gate (
        .clk   (ref_clk),
        .enable(watch_work),
        .gclk  (watch_clk)
    );

    always_ff @(posedge search_clk or negedge rst_n) begin
        if (!rst_n) begin
            timer        <= 8'd0;
            band         <= 6'd0;
            bit_index    <= 3'd0;
            chosen_error <= 9'd0;
            edge_high    <= 1'b0;
            good_windows <= 3'd0;
        end else begin
            timer        <= timer_next;
            band         <= band_next;
            bit_index    <= bit_index_next;
            chosen_error <= chosen_error_next;
            edge_high    <= edge_high_next;
            good_windows <= good_windows_next;
        end
    end

endmodule
