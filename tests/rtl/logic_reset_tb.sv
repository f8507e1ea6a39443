// Reset test of quefrac_logic: every output bit must be known from 1 ns after rst_n falls, through the reset
// and for 200 reference cycles after it, with the clocks idle and then running
`timescale 1ns / 1ps

module logic_reset_tb;

    logic       ref_clk = 1'b1;
    logic       rst_n = 1'b1;
    logic       sclk = 1'b0;
    logic       sdata = 1'b0;
    logic       le = 1'b0;
    logic       div = 1'b0;
    logic       wide = 1'b0;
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

    logic [25:0] outputs;
    logic [25:0] unknown_bits = 26'd0;
    bit          watching = 1'b0;
    bit          clocks = 1'b0;

    assign outputs = {preset, fast, psel, band, n, ovf, cp, del, lock, cal_fail, word_err, vc_edge};

    // clocks, started only in the second pass
    always #5 if (clocks) ref_clk = ~ref_clk;
    always #2.1 if (clocks) div = ~div;

    always @(outputs or watching) begin
        if (watching)
            for (int k = 0; k < 26; k++)
                if ($isunknown(outputs[k]))
                    unknown_bits[k] = 1'b1;
    end

    task automatic pass_reset(input bit running);
        clocks = running;
        #3 rst_n = 1'b0;
        #1 watching = 1'b1;
        #100 rst_n = 1'b1;
        #2000;
        watching = 1'b0;
    endtask

    initial begin
        // from power-up with every register unknown
        pass_reset(1'b0);
        pass_reset(1'b1);

        // a word half shifted when reset comes
        repeat (11) begin
            #25 sclk = 1'b1;
            sdata = ~sdata;
            #25 sclk = 1'b0;
        end
        wide = 1'b1;
        vc_high = 1'b1;
        pass_reset(1'b1);

        for (int k = 0; k < 26; k++)
            if (unknown_bits[k])
                $display("unknown output bit %0d after reset", k);
        $display("reset_unknown = %0d", $countones(unknown_bits));
        if (unknown_bits != 26'd0)
            $fatal(1, "reset test failed");
        $finish;
    end

endmodule
