// Arrival replay bench

`timescale 1ns / 1ps

module replay_bench;

    logic gate;
    logic ready;
    logic pulse;
    logic armed;

    real gate_open_ns;
    real end_ns;
    longint logged = 0;

    spad_channel channel (
        .gate  (gate),
        .ready (ready),
        .pulse (pulse),
        .armed (armed)
    );

    function automatic real read_time(input string name);
        string text;

        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "replay_bench: +%s=T is required", name);
        if (!channel.is_number(text) || text.atoreal() < 0.0)
            $fatal(1, "replay_bench: +%s=%s is not a time in ns", name, text);
        return text.atoreal();
    endfunction

    // Log every firing and pulse
    // A firing's line gives its anode-back time too, which the comparison guards around.
    always @(channel.firings) begin
        if (channel.firings > logged) begin
            logged = channel.firings;
            if (channel.held)
                $display("fire %.4f back %.4f held", channel.fired_at, channel.back_at);
            else
                $display("fire %.4f back %.4f", channel.fired_at, channel.back_at);
        end
    end

    always @(posedge pulse)
        $display("pulse %.4f", $realtime);

    initial begin
        // Check the replay
        gate = 1'b0;
        ready = 1'b1;
        gate_open_ns = read_time("gate_open_ns");
        end_ns = read_time("end_ns");
        if (end_ns <= gate_open_ns)
            $fatal(1, "replay_bench: +end_ns must come after +gate_open_ns");
        wait (channel.configured);
        if (channel.arrivals_path == "")
            $fatal(1, "replay_bench: +arrivals=FILE is required");

        // Open the gate once and run to the end
        #(gate_open_ns);
        gate = 1'b1;
        #(end_ns - gate_open_ns);

        // Report the totals
        $display("firings = %0d", channel.firings);
        $display("pulses = %0d", channel.pulses);
        $display("photon_arrivals = %0d", channel.photon_arrivals);
        $display("dead_time_ns = %.6f", channel.dead_time_ns);
        $display("recharge_time_ns = %.6f", channel.recharge_time_ns);
        $finish;
    end

endmodule
