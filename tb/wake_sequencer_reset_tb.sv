// Wake-up sequencer reset test

`timescale 1ns / 10ps

module wake_sequencer_reset_tb;

    localparam real PERIOD = 20.0;
    localparam int  CASES = 6;

    logic clk = 1'bx;
    logic [CASES - 1:0] done = '0;

    int samples = 0;
    int unknown_outputs = 0;

    // Start the clock late
    // Until then clk is unknown like everything else.
    initial begin
        #10;
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // Build one sequencer for each first reset, by pd or refok, while clk is unknown, high or low
    for (genvar i = 0; i < CASES; i++) begin : cases
        localparam bit  BY_PD = (i % 2 == 0);
        localparam real RESET_AT = i < 2 ? 5.0 : i < 4 ? 43.0 : 57.0;
        localparam real SECOND_PHASE = i < 2 ? 3.0 : i < 4 ? 17.0 : 5.0;

        logic pd = 1'bx;
        logic refok = 1'bx;
        logic ready;
        logic gated_clk;
        bit   watch_ready = 1'b0;
        bit   watch_clock = 1'b0;
        int   unknown = 0;
        real  ready_at = -1.0;
        string name;

        wake_sequencer dut (
            .clk   (clk),
            .pd    (pd),
            .refok (refok),
            .ready (ready)
        );

        assign gated_clk = dut.gated_clk;

        task automatic note_unknown(input string signal, input logic value);
            unknown++;
            if (unknown <= 3)
                $display("FAIL: %s: %s is %b at %0.2f ns", name, signal, value, $realtime);
        endtask

        // Sample every nanosecond, between clk edges
        initial begin
            #0.5;
            forever begin
                if (watch_ready) begin
                    samples++;
                    if ($isunknown(ready))
                        note_unknown("ready", ready);
                end
                if (watch_clock) begin
                    samples++;
                    if ($isunknown(gated_clk))
                        note_unknown("gated clock", gated_clk);
                end
                #1;
            end
        end

        // Catch short unknowns between samples
        always @(ready)
            if (watch_ready && $isunknown(ready))
                note_unknown("ready", ready);

        always @(posedge ready)
            if (ready === 1'b1 && ready_at < 0.0)
                ready_at = $realtime;

        // Reset from unknown inputs
        // The gate's latch holds whatever it held until clk goes low, so the gated clock is
        // watched only from then on.
        initial begin
            if (BY_PD)
                name = $sformatf("pd reset at %0.0f ns", RESET_AT);
            else
                name = $sformatf("refok reset at %0.0f ns", RESET_AT);
            #(RESET_AT);
            if (BY_PD)
                pd = 1'b1;
            else
                refok = 1'b0;
            watch_ready = 1'b1;
            if (clk !== 1'b0)
                @(negedge clk);
            watch_clock = 1'b1;

            // Settle the other input, then release
            #(3 * PERIOD);
            if (BY_PD)
                refok = 1'b1;
            else
                pd = 1'b0;
            #(2 * PERIOD);
            if (BY_PD)
                pd = 1'b0;
            else
                refok = 1'b1;
            #(40 * PERIOD);
            if (ready_at < 0.0)
                $display("%s: no ready after release", name);
            else
                $display("%s: ready at %0.0f ns", name, ready_at);

            // Reset again by the other input
            ready_at = -1.0;
            @(posedge clk);
            #(SECOND_PHASE);
            if (BY_PD)
                refok = 1'b0;
            else
                pd = 1'b1;
            #(3 * PERIOD);
            if (BY_PD)
                refok = 1'b1;
            else
                pd = 1'b0;
            #(40 * PERIOD);
            if (ready_at < 0.0)
                $display("%s: no ready after the second reset", name);
            else
                $display("%s: ready again at %0.0f ns, %0d unknown samples", name, ready_at,
                         unknown);

            unknown_outputs += unknown;
            done[i] = 1'b1;
        end
    end

    // Wait for every case
    initial begin
        $display("reset test: %0d sequencers start unknown", CASES);
        wait (&done);
        $display("reset test: %0d samples", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
