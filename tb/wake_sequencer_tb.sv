// Wake-up sequencer bench

`timescale 1ns / 10ps

module wake_sequencer_tb;

    localparam real PERIOD = 20.0;
    localparam int  WAKE_EDGES = 34;

    logic clk = 1'b0;
    logic pd = 1'b0;
    logic refok = 1'b1;
    logic ready;

    int passed = 0;
    int failed = 0;
    int clk_edges = 0;
    int gated_edges = 0;
    int unknown_outputs = 0;

    wake_sequencer dut (
        .clk   (clk),
        .pd    (pd),
        .refok (refok),
        .ready (ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Count edges
    always @(posedge clk) clk_edges++;
    always @(posedge dut.gated_clk) gated_edges++;

    // Watch ready for unknowns after the first reset
    initial begin
        #2;
        forever begin
            if ($isunknown(ready)) begin
                unknown_outputs++;
                $display("%0t: ready is %b", $time, ready);
            end
            @(ready);
        end
    end

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
            $display("pass: %s", name);
        end else begin
            failed++;
            $display("FAIL: %s (at %0t)", name, $time);
        end
    endtask

    // Wait for ready and return the clk edges taken
    task automatic wait_ready(output int edges, input int limit);
        int start;
        start = clk_edges;
        while (ready !== 1'b1 && clk_edges - start < limit)
            @(posedge clk or ready);
        edges = clk_edges - start;
    endtask

    // Wake from a refok rise at a given phase of clk
    task automatic wake_at_phase(input real phase, input string name);
        int edges;
        @(negedge clk);
        pd = 1'b0;
        refok = 1'b0;
        #1;
        check(ready === 1'b0, {name, ": ready low in reset"});
        @(posedge clk);
        #(phase);
        refok = 1'b1;
        wait_ready(edges, 100);
        check(edges == WAKE_EDGES, $sformatf("%s: ready on edge %0d after refok, %0d expected",
                                            name, edges, WAKE_EDGES));
    endtask

    initial begin
        int edges;
        int stopped_at;

        // Reset by power-down
        // Raise pd after time zero, since a reset level set at time zero gives
        // the flops no edge to act on.
        $display("reset by power-down");
        #1;
        pd = 1'b1;
        #1;
        check(ready === 1'b0, "ready low and known under pd");
        #(3 * PERIOD);
        check(ready === 1'b0, "ready held low under pd");

        // Wake from pd release with refok high
        $display("wake from pd release");
        @(posedge clk);
        #3;
        pd = 1'b0;
        wait_ready(edges, 100);
        check(edges == WAKE_EDGES, $sformatf("ready on edge %0d after release, %0d expected",
                                            edges, WAKE_EDGES));

        // Clock stops after ready
        $display("clock gate");
        #1;
        stopped_at = gated_edges;
        #(100 * PERIOD);
        check(ready === 1'b1, "ready held for 100 cycles");
        check(gated_edges == stopped_at, $sformatf("%0d gated edges after ready",
                                                 gated_edges - stopped_at));

        // Power-down clears ready at once
        $display("power-down while ready");
        #7;
        pd = 1'b1;
        #0.1;
        check(ready === 1'b0, "ready low at once on pd");
        #(5 * PERIOD);
        check(ready === 1'b0, "ready held low under pd");

        // Wake from refok at several phases
        $display("wake from refok");
        wake_at_phase(1.0, "refok after a rising edge");
        wake_at_phase(9.0, "refok before a falling edge");
        wake_at_phase(11.0, "refok after a falling edge");
        wake_at_phase(19.0, "refok before a rising edge");

        // Loss of refok clears ready
        $display("loss of refok");
        #(3.3);
        refok = 1'b0;
        #0.1;
        check(ready === 1'b0, "ready low at once on loss of refok");

        // Interrupted count restarts
        $display("interrupted count");
        @(posedge clk);
        #2;
        refok = 1'b1;
        repeat (20) @(posedge clk);
        #2;
        pd = 1'b1;
        #(PERIOD);
        check(ready === 1'b0, "ready low after pd during the count");
        @(posedge clk);
        #2;
        pd = 1'b0;
        wait_ready(edges, 100);
        check(edges == WAKE_EDGES, $sformatf("count restarted: ready on edge %0d, %0d expected",
                                            edges, WAKE_EDGES));

        // Glitch on refok restarts the count
        $display("refok glitch");
        pd = 1'b1;
        #(2 * PERIOD);
        @(posedge clk);
        #2;
        pd = 1'b0;
        repeat (10) @(posedge clk);
        #5;
        refok = 1'b0;
        #1;
        refok = 1'b1;
        wait_ready(edges, 100);
        check(edges == WAKE_EDGES, $sformatf("glitch restarted the count: ready on edge %0d",
                                            edges));

        check(unknown_outputs == 0, $sformatf("%0d unknown outputs after reset", unknown_outputs));
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "sequencer bench failed");
        $finish;
    end

    // Time-out
    initial begin
        #(2000 * PERIOD);
        failed++;
        $display("FAIL: time-out");
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "sequencer bench failed");
        $finish;
    end

endmodule
