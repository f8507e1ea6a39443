// Routed logic driven to lock by a small plant, then traced in lock for the power run. The plant's ring runs at
// a straight band curve while preset is high; a microsecond after preset falls it is on the target, and div
// follows the divider's n + ovf from the ring's cycles, as the loop makes it in lock.
`timescale 1ns / 1ps

module lock_tb;

    parameter int    N = 10;
    parameter int    F = 0;
    parameter int    M = 1;
    parameter int    CP = 7;
    parameter int    DEL = 1;
    parameter string VCD = "lock.vcd";

    localparam real REF_PERIOD = 10.0;
    localparam real TRACE_NS = 5000.0;
    localparam real LOCK_LIMIT_NS = 40000.0;

    logic       ref_clk = 1'b1;
    logic       rst_n = 1'b1;
    logic       sclk = 1'b0;
    logic       sdata = 1'b0;
    logic       le = 1'b0;
    logic       div = 1'b0;
    logic       wide = 1'b0;
    // vctrl mid-window in lock
    logic       vc_low = 1'b0;
    logic       vc_high = 1'b0;
    logic       preset;
    logic       fast;
    logic [1:0] psel;
    logic [5:0] band;
    logic [3:0] n;
    logic       ovf;
    logic [2:0] cp;
    logic [1:0] del;
    logic       lock;
    logic       cal_fail;
    logic       word_err;
    logic       vc_edge;

    quefrac_logic dut (.*);

    // rising edges at whole periods
    always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

    // plant
    real target_mhz;
    real ring_mhz;
    real last_div;
    real next_div;
    bit  tracking = 1'b0;
    bit  align = 1'b0;

    function automatic real band_mhz(input logic [5:0] b, input logic [1:0] level);
        real f;
        f = 500.0 + 12.5 * b;
        if (level == 2'b01)
            f = f - 100.0;
        else if (level == 2'b10)
            f = f + 100.0;
        return f;
    endfunction

    initial begin
        target_mhz = (N + real'(F) / M) * 1000.0 / REF_PERIOD;
        last_div = 0.0;
        next_div = 0.0;
    end

    always @(negedge preset) begin
        #1000;
        align = preset === 1'b0;
    end

    always @(posedge preset) begin
        tracking = 1'b0;
        align = 1'b0;
    end

    initial begin
        int modulus;
        @(posedge rst_n);
        next_div = $realtime + 3.0;
        forever begin
            #(next_div - $realtime);
            div = 1'b1;
            last_div = $realtime;
            // the counter loads n + ovf at its terminal count
            modulus = n + ovf;
            if (align) begin
                // phase taken up by the loop: the next div edge 0.3 ns after a reference edge
                tracking = 1'b1;
                align = 1'b0;
                next_div = REF_PERIOD * ($ceil(last_div / REF_PERIOD) + 1.0) + 0.3;
            end else begin
                ring_mhz = tracking ? target_mhz : band_mhz(band, preset ? psel : 2'b00);
                next_div = last_div + modulus * 1000.0 / ring_mhz;
            end
            #1 div = 1'b0;
        end
    end

    // wide for the cycle when the nearest div edge is over 3 ns from the reference edge
    always @(posedge ref_clk) begin
        real error;
        error = $realtime - last_div;
        if (next_div - $realtime < error)
            error = next_div - $realtime;
        #1 wide = error > 3.0;
    end

    // serial word, MSB first, data on falling sclk, 20 MHz
    task automatic write_word(input logic [22:0] word);
        for (int k = 22; k >= 0; k--) begin
            sdata = word[k];
            #25 sclk = 1'b1;
            #25 sclk = 1'b0;
        end
        #25 le = 1'b1;
        #25 le = 1'b0;
    endtask

    real lock_ns;

    initial begin
        #5 rst_n = 1'b0;
        #50 rst_n = 1'b1;
        #100 write_word({DEL[1:0], CP[2:0], M[5:0], F[5:0], N[5:0]});

        fork
            wait (lock === 1'b1);
            #(LOCK_LIMIT_NS);
        join_any
        disable fork;
        if (lock !== 1'b1) begin
            $display("no lock within %0.1f us, band %0d, cal_fail %b, word_err %b", LOCK_LIMIT_NS / 1000.0, band,
                     cal_fail, word_err);
            $fatal(1, "lock test failed");
        end
        lock_ns = $realtime;
        $display("locked at %0.2f us on band %0d", lock_ns / 1000.0, band);

        // trace in lock
        #1000;
        // the cells' pins, which read_vcd finds in the routed netlist
        $dumpfile(VCD);
        $dumpvars(2, dut);
        fork
            #(TRACE_NS);
            @(negedge lock or posedge cal_fail or posedge word_err);
        join_any
        disable fork;
        $dumpflush;
        if (lock !== 1'b1 || cal_fail !== 1'b0 || word_err !== 1'b0) begin
            $display("left lock at %0.2f us", $realtime / 1000.0);
            $fatal(1, "lock test failed");
        end
        $display("traced %0.1f us in lock", TRACE_NS / 1000.0);
        $finish;
    end

endmodule
