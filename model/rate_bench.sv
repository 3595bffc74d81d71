// Count-rate bench

`timescale 1ns / 1ps

module rate_bench;

    localparam real WINDOW_START_NS = 1000.0;

    logic gate;
    logic ready;
    logic pulse;
    logic armed;

    longint counts;
    longint counted = 0;
    real    start_ns;
    real    elapsed_s;
    real    limit_ns;
    longint firings_start;
    longint photon_start;
    longint dark_start;
    longint afterpulse_start;

    spad_channel channel (
        .gate  (gate),
        .ready (ready),
        .pulse (pulse),
        .armed (armed)
    );

    function automatic longint read_counts();
        string  text;
        longint value = 0;

        if (!$value$plusargs("counts=%s", text))
            $fatal(1, "rate_bench: +counts=N is required");
        if (text.len() == 0 || text.len() > 15)
            $fatal(1, "rate_bench: +counts=%s is not a count", text);
        for (int i = 0; i < text.len(); i++) begin
            if (text[i] < "0" || text[i] > "9")
                $fatal(1, "rate_bench: +counts=%s is not a count", text);
            value = value * 10 + longint'(text[i]) - longint'("0");
        end
        if (value <= 0)
            $fatal(1, "rate_bench: +counts must be positive");
        return value;
    endfunction

    // Count pulses in the window
    always @(posedge pulse)
        counted++;

    initial begin
        // Open the gate from the start
        gate = 1'b1;
        ready = 1'b1;

        // Check the point
        counts = read_counts();
        if (!$test$plusargs("rate_hz="))
            $fatal(1, "rate_bench: +rate_hz=R is required");
        wait (channel.configured);
        if (channel.rate_hz <= 0.0)
            $fatal(1, "rate_bench: +rate_hz must be positive");

        // Open the window once the gate has settled
        #(WINDOW_START_NS);
        start_ns = $realtime;
        counted = 0;
        firings_start = channel.firings;
        photon_start = channel.photon_firings;
        dark_start = channel.dark_firings;
        afterpulse_start = channel.afterpulse_firings;

        // Stop at the last pulse
        // The limit is simulated time, ten times the Poisson time of the counts plus their dead time.
        limit_ns = 10.0 * counts * (1.0e9 / channel.rate_hz + channel.rearm_time_ns);
        fork
            wait (counted >= counts);
            #(limit_ns);
        join_any
        if (counted < counts)
            $fatal(1, "rate_bench: %0d of %0d counts in %.3e s", counted, counts, limit_ns * 1.0e-9);
        elapsed_s = ($realtime - start_ns) * 1.0e-9;

        // Report the figures
        $display("counts = %0d", counted);
        $display("elapsed_s = %.12e", elapsed_s);
        $display("firings = %0d", channel.firings - firings_start);
        $display("photon_firings = %0d", channel.photon_firings - photon_start);
        $display("dark_firings = %0d", channel.dark_firings - dark_start);
        $display("afterpulse_firings = %0d", channel.afterpulse_firings - afterpulse_start);
        $display("dead_time_ns = %.6f", channel.dead_time_ns);
        $display("rearm_time_ns = %.6f", channel.rearm_time_ns);
        $display("rate_hz = %.9e", channel.rate_hz);
        $display("dcr_hz = %.9e", channel.dcr_hz);
        $display("p_ap = %.9e", channel.p_ap);
        $finish;
    end

endmodule
