// Self-checking testbench of the div edge counter against a plain count
`timescale 1ns / 1ps

module edge_counter_tb;

    localparam real PERIOD = 3.5;

    logic       div = 1'b0;
    logic       rst_n = 1'b0;
    logic       gate = 1'b0;
    logic [8:0] count;
    logic       ack;

    edge_counter dut (
        .div  (div),
        .rst_n(rst_n),
        .gate (gate),
        .count(count),
        .ack  (ack)
    );

    always #(PERIOD / 2) div = ~div;

    int errors = 0;
    int windows = 0;

    task automatic report(input string message);
        errors++;
        if (errors <= 8)
            $display("  error at %0.3f ns: %s", $realtime, message);
    endtask

    // reference: gate as the counter's synchroniser sees it, two edges late, and the edges counted while it
    // is high, from one in each window, saturated at 511
    logic [1:0] gate_seen = 2'b00;
    logic       open = 1'b0;
    int         edges = 0;

    always @(posedge div) begin
        if (!rst_n) begin
            gate_seen = 2'b00;
            open = 1'b0;
            edges = 0;
        end else begin
            if (gate_seen[1])
                edges = open ? edges + 1 : 1;
            open = gate_seen[1];
            gate_seen = {gate_seen[0], gate};
        end
    end

    // every edge
    always @(negedge div) begin
        if (rst_n) begin
            if (count !== ((edges > 511) ? 9'h1ff : 9'(edges)))
                report($sformatf("count %h, reference %0d edges", count, edges));
            if (ack !== open)
                report($sformatf("ack %b, reference %b", ack, open));
        end
    end

    // a window of n edges, then gate low until ack falls and a gap of one to four edges more
    task automatic window(input int n, input int gap);
        int held;
        if (n > 0) begin
            @(negedge div) gate = 1'b1;
            repeat (n) @(negedge div);
            gate = 1'b0;
        end
        repeat (3) @(negedge div);
        held = count;
        repeat (gap) @(negedge div);
        if (ack !== 1'b0)
            report($sformatf("window of %0d: ack still high", n));
        if (count !== held)
            report($sformatf("window of %0d: count moved from %h to %h after ack fell", n, held, count));
        if (n > 0 && count !== ((n > 511) ? 9'h1ff : 9'(n)))
            report($sformatf("window of %0d: read %h", n, count));
        windows++;
    endtask

    int unsigned seed = 32'd17;

    initial begin
        repeat (2) @(negedge div);
        rst_n = 1'b1;

        // every window length, then each again after a saturated window
        for (int n = 0; n <= 520; n++)
            window(n, 1 + $urandom(seed) % 4);
        for (int n = 0; n <= 520; n += 13) begin
            window(600, 1);
            window(n, 1 + $urandom(seed) % 4);
        end

        // gate low for a single edge: ack falls for one edge and the next window starts from one
        @(negedge div) gate = 1'b1;
        repeat (40) @(negedge div);
        gate = 1'b0;
        @(negedge div) gate = 1'b1;
        repeat (40) @(negedge div);
        gate = 1'b0;
        window(0, 2);

        $display("edge counter: %0d windows, %0d errors", windows, errors);
        if (errors != 0)
            $fatal(1, "edge counter testbench failed");
        $finish;
    end

endmodule
