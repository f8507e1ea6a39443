// Self-checking testbench of the programmable-modulus accumulator
`timescale 1ns / 1ps

module accumulator_tb;

    localparam real PERIOD = 10.0;

    logic       ref_clk = 1'b1;
    logic       rst_n = 1'b1;
    logic       enable = 1'b0;
    logic [5:0] f = 6'd0;
    logic [5:0] m = 6'd1;
    logic       ovf;

    accumulator dut (
        .ref_clk(ref_clk),
        .rst_n  (rst_n),
        .enable (enable),
        .f      (f),
        .m      (m),
        .ovf    (ovf)
    );

    always #(PERIOD / 2) ref_clk = ~ref_clk;

    int  passed = 0;
    int  failed = 0;
    int  case_errors = 0;
    bit  watching = 1'b0;
    real last_fall = -1.0;
    real last_reset = -1.0;

    task automatic report(input string message);
        case_errors++;
        if (case_errors <= 8)
            $display("  error at %0.3f ns: %s", $realtime, message);
    endtask

    // edge log
    always @(negedge ref_clk) last_fall = $realtime;
    always @(negedge rst_n) last_reset = $realtime;

    // ovf may move only on a falling ref edge or on reset
    always @(ovf) begin
        if (watching && $realtime != last_fall && $realtime != last_reset)
            report($sformatf("ovf changed to %b away from a falling ref edge", ovf));
    end

    // no unknown output once reset has been applied
    always @(ovf or ref_clk) begin
        if (watching && $isunknown(ovf))
            report($sformatf("ovf is %b", ovf));
    end

    // Reference model, written as add-then-wrap rather than the design's compare against M - F
    task automatic model_step(inout int residue, input int fraction, input int modulus,
                              output bit overflow);
        residue += fraction;
        overflow = residue >= modulus;
        if (overflow)
            residue -= modulus;
    endtask

    task automatic apply_reset(input int fraction, input int modulus, input bit enabled);
        @(posedge ref_clk);
        #2 rst_n = 1'b0;
        watching = 1'b1;
        f = fraction[5:0];
        m = modulus[5:0];
        enable = enabled;
        #0.1;
        if (ovf !== 1'b0)
            report($sformatf("ovf is %b during reset", ovf));
        repeat (2) @(posedge ref_clk);
        #1 rst_n = 1'b1;
    endtask

    task automatic finish_case(input string name);
        if (case_errors == 0) begin
            passed++;
            $display("pass %s", name);
        end else begin
            failed++;
            $display("FAIL %s (%0d errors)", name, case_errors);
        end
        case_errors = 0;
    endtask

    // F/M pattern over several moduli, checked cycle by cycle and by window
    task automatic check_fraction(input int fraction, input int modulus);
        int residue = 0;
        int cycles = (3 * modulus < 12) ? 12 : 3 * modulus;
        bit pattern[$];
        bit expected;
        int count;

        apply_reset(fraction, modulus, 1'b1);
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(negedge ref_clk);
            #1;
            model_step(residue, fraction, modulus, expected);
            if (ovf !== expected)
                report($sformatf("cycle %0d: ovf %b, model %b", cycle, ovf, expected));
            pattern.push_back(ovf);
        end

        for (int start = 0; start + modulus <= cycles; start++) begin
            count = 0;
            for (int k = start; k < start + modulus; k++)
                count += pattern[k];
            if (count != fraction)
                report($sformatf("cycles %0d to %0d: %0d overflows, want %0d",
                                 start, start + modulus - 1, count, fraction));
        end

        finish_case($sformatf("%0d/%0d", fraction, modulus));
    endtask

    // enable low holds ovf low, and the pattern restarts from zero each time it rises
    task automatic check_enable();
        int residue;
        bit expected;

        apply_reset(1, 3, 1'b0);
        repeat (6) begin
            @(negedge ref_clk);
            #1;
            if (ovf !== 1'b0)
                report($sformatf("ovf %b with enable low", ovf));
        end

        // 7 cycles leave a residue of 1, so a held residue would overflow a cycle early
        for (int run = 0; run < 2; run++) begin
            @(posedge ref_clk);
            #1 enable = 1'b1;
            residue = 0;
            for (int cycle = 0; cycle < 7; cycle++) begin
                @(negedge ref_clk);
                #1;
                model_step(residue, 1, 3, expected);
                if (ovf !== expected)
                    report($sformatf("run %0d, cycle %0d after enable: ovf %b, model %b",
                                     run, cycle, ovf, expected));
            end

            @(posedge ref_clk);
            #1 enable = 1'b0;
            repeat (3) begin
                @(negedge ref_clk);
                #1;
                if (ovf !== 1'b0)
                    report($sformatf("ovf %b after enable fell", ovf));
            end
        end

        finish_case("enable");
    endtask

    // reset in mid-cycle while ovf is high clears it at once
    task automatic check_async_reset();
        int residue = 0;
        bit expected;

        apply_reset(62, 63, 1'b1);
        for (int cycle = 0; cycle < 2; cycle++) begin
            @(negedge ref_clk);
            #1;
            model_step(residue, 62, 63, expected);
            if (ovf !== expected)
                report($sformatf("cycle %0d: ovf %b, model %b", cycle, ovf, expected));
        end
        if (ovf !== 1'b1)
            report("ovf not high before the mid-cycle reset");

        #1.5 rst_n = 1'b0;
        #0.1;
        if (ovf !== 1'b0)
            report($sformatf("ovf %b 0.1 ns after reset", ovf));
        @(posedge ref_clk);
        #1 rst_n = 1'b1;

        residue = 0;
        for (int cycle = 0; cycle < 6; cycle++) begin
            @(negedge ref_clk);
            #1;
            model_step(residue, 62, 63, expected);
            if (ovf !== expected)
                report($sformatf("cycle %0d after reset: ovf %b, model %b", cycle, ovf, expected));
        end

        finish_case("reset in mid-cycle");
    endtask

    initial begin
        check_fraction(1, 3);
        check_fraction(2, 3);
        check_fraction(1, 2);
        check_fraction(62, 63);
        check_fraction(0, 1);
        check_fraction(1, 63);
        check_fraction(0, 5);
        check_fraction(0, 63);
        check_fraction(2, 4);
        check_fraction(5, 7);
        check_fraction(31, 32);
        check_fraction(40, 61);
        check_enable();
        check_async_reset();

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "accumulator testbench failed");
        $finish;
    end

endmodule
