// Wake-up sequencer bench

`timescale 1ns / 10ps

module wake_sequencer_tb;

    localparam real PERIOD = 20.0;
    localparam int  WAKE_EDGES = 34;
    localparam real RELEASE_DELAY = 3.0;
    localparam real PULSE_ALLOWANCE = 1.0;
    localparam real QUIET_TIME = 2000.0;
    localparam real TIME_LIMIT = 1.0e6;

    logic clk = 1'b0;
    logic pd = 1'b0;
    logic refok = 1'b1;
    logic gate = 1'b1;
    logic ready;
    logic pulse;
    logic armed;

    int  checks = 0;
    int  failures = 0;
    int  clk_edges = 0;
    int  gated_edges = 0;
    int  stray_edges = 0;
    int  pulses = 0;
    int  early_pulses = 0;
    real last_rise = 0.0;
    real ready_fall = 0.0;
    bit  watching = 1'b0;

    // List the interrupted states, as clk edges after release, and the phases after the edge
    int    counts[10] = '{0, 1, 2, 3, 4, 18, 32, 33, 34, 40};
    real   phases[3] = '{5.0, 15.0, 19.0};
    real   wake_phases[4] = '{1.0, 9.0, 11.0, 19.0};
    string kinds[2] = '{"refok", "pd"};

    wake_sequencer dut (
        .clk   (clk),
        .pd    (pd),
        .refok (refok),
        .ready (ready)
    );

    spad_channel channel (
        .gate  (gate),
        .ready (ready),
        .pulse (pulse),
        .armed (armed)
    );

    // Run the clock
    // Count the edge and log its time before raising clk, so that anything woken by the edge
    // already sees them.
    initial forever begin
        #(PERIOD / 2);
        clk_edges++;
        last_rise = $realtime;
        clk = 1'b1;
        #(PERIOD / 2);
        clk = 1'b0;
    end

    // Log gated edges
    always @(posedge dut.gated_clk) begin
        gated_edges++;
        if (watching && (last_rise != $realtime || clk !== 1'b1)) begin
            stray_edges++;
            $display("FAIL: gated clock edge away from a clk edge at %0.2f ns", $realtime);
        end
    end

    // Watch the channel's pulses
    // A photon that lands just before READY falls still fires, and the model raises pulse 0.5 ns
    // after the firing, so edges within PULSE_ALLOWANCE of the fall are let through.
    always @(negedge ready) ready_fall = $realtime;

    always @(posedge pulse) begin
        if (watching) begin
            pulses++;
            if (ready !== 1'b1 && $realtime - ready_fall > PULSE_ALLOWANCE) begin
                early_pulses++;
                $display("FAIL: channel pulse at %0.2f ns with ready %b", $realtime, ready);
            end
        end
    end

    task automatic check(input bit condition, input string name);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL: %s, at %0.2f ns", name, $realtime);
        end
    endtask

    function automatic string state_name(input int edges);
        if (edges == 0)
            return "after release, before the first edge";
        if (edges == 1)
            return "in synchroniser stage 1";
        if (edges == 2)
            return "in synchroniser stage 2 at count 0";
        if (edges < WAKE_EDGES)
            return $sformatf("at count %0d", edges - 2);
        if (edges == WAKE_EDGES)
            return "on the READY edge";
        return "after READY, clock stopped";
    endfunction

    function automatic string event_name(input string kind);
        if (kind == "pd")
            return "pd rise";
        return "refok fall";
    endfunction

    function automatic string outcome(input int prior_failures);
        if (failures == prior_failures)
            return "ok";
        return "FAILED";
    endfunction

    // Drive the inputs
    task automatic disturb(input string kind);
        if (kind == "pd")
            pd = 1'b1;
        else
            refok = 1'b0;
    endtask

    task automatic release_at_phase(input string kind, input real phase);
        @(posedge clk);
        #(phase);
        if (kind == "pd")
            pd = 1'b0;
        else
            refok = 1'b1;
    endtask

    // Count clk edges from release to ready
    // Every edge must pass the clock gate while waking, and ready must rise with one of them.
    task automatic expect_wake(input string name);
        int start_clk;
        int start_gated;
        int edges;
        start_clk = clk_edges;
        start_gated = gated_edges;
        while (ready !== 1'b1 && clk_edges - start_clk < WAKE_EDGES + 20)
            @(posedge clk or ready);
        edges = clk_edges - start_clk;
        check(edges == WAKE_EDGES, $sformatf("%s: ready on clk edge %0d, %0d expected",
                                              name, edges, WAKE_EDGES));
        check(last_rise == $realtime, $sformatf("%s: ready rose away from a clk edge", name));
        check(gated_edges - start_gated == edges,
              $sformatf("%s: %0d gated edges while waking, %0d expected",
                        name, gated_edges - start_gated, edges));
    endtask

    // Check that ready stays low for some edges
    task automatic expect_low(input int edges, input string name);
        repeat (edges) begin
            @(posedge clk);
            #1;
            check(ready === 1'b0, $sformatf("%s: ready %b while held", name, ready));
        end
    endtask

    // Enter reset by power-down
    task automatic power_down(input int edges);
        #1;
        pd = 1'b1;
        refok = 1'b1;
        repeat (edges) @(posedge clk);
    endtask

    // Interrupt a wake at a given state and phase
    task automatic interrupt(input string kind, input int edges, input real phase);
        string name;
        int prior_failures;
        prior_failures = failures;
        name = $sformatf("%s %s, %0.0f ns after the edge",
                         event_name(kind), state_name(edges), phase);

        // Start from a fresh wake
        power_down(2);
        release_at_phase("pd", RELEASE_DELAY);
        if (edges == 0)
            #(phase - RELEASE_DELAY);
        else begin
            repeat (edges) @(posedge clk);
            #(phase);
        end
        check(ready === (edges >= WAKE_EDGES), $sformatf("%s: ready %b before", name, ready));

        // Disturb and restart
        disturb(kind);
        #0.1;
        check(ready === 1'b0, $sformatf("%s: ready %b just after", name, ready));
        expect_low(3, name);
        release_at_phase(kind, RELEASE_DELAY);
        expect_wake(name);

        $display("%s: %s", name, outcome(prior_failures));
    endtask

    // Disturb while already held in reset by the other input
    task automatic interrupt_in_reset(input string kind, input real phase);
        string name;
        int prior_failures;
        prior_failures = failures;
        name = $sformatf("%s in reset, %0.0f ns after the edge",
                         event_name(kind), phase);

        @(posedge clk);
        #(phase);
        if (kind == "pd") begin
            pd = 1'b0;
            refok = 1'b0;
            #1;
            pd = 1'b1;
            #1;
            refok = 1'b1;
        end else begin
            refok = 1'b1;
            pd = 1'b1;
            #1;
            refok = 1'b0;
            #1;
            pd = 1'b0;
        end
        #0.1;
        check(ready === 1'b0, $sformatf("%s: ready %b in reset", name, ready));
        expect_low(3, name);
        release_at_phase(kind, RELEASE_DELAY);
        expect_wake(name);

        $display("%s: %s", name, outcome(prior_failures));
    endtask

    // Dip one input for 1 ns during the count
    task automatic glitch(input string kind, input int edges);
        string name;
        int prior_failures;
        prior_failures = failures;
        name = $sformatf("1 ns %s glitch at count %0d", kind, edges - 2);

        power_down(2);
        release_at_phase("pd", RELEASE_DELAY);
        repeat (edges) @(posedge clk);
        #7;
        disturb(kind);
        #0.1;
        check(ready === 1'b0, $sformatf("%s: ready %b in the glitch", name, ready));
        #0.9;
        if (kind == "pd")
            pd = 1'b0;
        else
            refok = 1'b1;
        expect_wake(name);

        $display("%s: %s", name, outcome(prior_failures));
    endtask

    initial begin
        real rate_hz;
        int prior_failures;
        int stopped_at;
        int stuck_high;
        int start_pulses;

        if ($value$plusargs("rate_hz=%f", rate_hz))
            $display("channel model at %0.3g Hz photon rate, gate open", rate_hz);
        else
            $display("channel model at its default photon rate, gate open");

        // Reset by power-down
        // Raise pd after time zero, since a reset level set at time zero gives the flops no edge
        // to act on.
        $display("reset by power-down");
        #1;
        pd = 1'b1;
        #0.1;
        check(ready === 1'b0, $sformatf("ready %b at once under pd", ready));
        watching = 1'b1;
        expect_low(3, "first pd");

        // Wake from pd release and from refok rise at several phases
        $display("wake count");
        release_at_phase("pd", RELEASE_DELAY);
        expect_wake("pd release");
        foreach (wake_phases[i]) begin
            prior_failures = failures;
            refok = 1'b0;
            #(PERIOD);
            release_at_phase("refok", wake_phases[i]);
            expect_wake($sformatf("refok rise %0.0f ns after the edge", wake_phases[i]));
            $display("refok rise %0.0f ns after the edge: %s", wake_phases[i],
                     outcome(prior_failures));
        end

        // Check that the clock stops after ready
        $display("clock gate");
        prior_failures = failures;
        stopped_at = gated_edges;
        stuck_high = 0;
        repeat (100) begin
            @(posedge clk);
            #1;
            if (dut.gated_clk !== 1'b0)
                stuck_high++;
        end
        check(ready === 1'b1, "ready held for 100 cycles");
        check(gated_edges == stopped_at, $sformatf("%0d gated edges after ready",
                                                   gated_edges - stopped_at));
        check(stuck_high == 0, $sformatf("gated clock not low at %0d samples after ready",
                                         stuck_high));

        // Restart the clock with a power-down cycle
        power_down(5);
        release_at_phase("pd", RELEASE_DELAY);
        expect_wake("wake after a pd cycle");
        stopped_at = gated_edges;
        repeat (50) @(posedge clk);
        check(gated_edges == stopped_at, $sformatf("%0d gated edges after the second ready",
                                                   gated_edges - stopped_at));
        $display("clock stop and restart: %s", outcome(prior_failures));

        // Interrupt each state
        $display("interrupted wakes");
        foreach (kinds[k]) begin
            foreach (phases[i])
                interrupt_in_reset(kinds[k], phases[i]);
            foreach (counts[j])
                foreach (phases[i])
                    interrupt(kinds[k], counts[j], phases[i]);
        end
        glitch("refok", 12);
        glitch("pd", 12);

        // Check that the channel stays quiet until ready
        $display("channel load");
        prior_failures = failures;
        power_down(0);
        start_pulses = pulses;
        #(QUIET_TIME);
        check(pulses == start_pulses, $sformatf("%0d channel pulses in %0.0f ns of pd",
                                                pulses - start_pulses, QUIET_TIME));
        start_pulses = pulses;
        release_at_phase("pd", RELEASE_DELAY);
        expect_wake("channel wake");
        check(pulses == start_pulses, $sformatf("%0d channel pulses while waking",
                                                pulses - start_pulses));

        // Count channel pulses once ready
        start_pulses = pulses;
        #(QUIET_TIME);
        check(pulses > start_pulses, $sformatf("no channel pulse in %0.0f ns with ready high",
                                               QUIET_TIME));
        $display("channel: %0d pulses in %0.0f ns with ready high: %s", pulses - start_pulses,
                 QUIET_TIME, outcome(prior_failures));

        // Judge the whole-run watches
        check(stray_edges == 0, $sformatf("%0d gated edges away from clk edges", stray_edges));
        check(early_pulses == 0, $sformatf("%0d channel pulses with ready low", early_pulses));

        $display("sequencer bench: %0d checks, %0d failed, %0d channel pulses in all",
                 checks, failures, pulses);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop at the time-out
    initial begin
        #(TIME_LIMIT);
        failures++;
        $display("FAIL: time-out at %0.0f ns", $realtime);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
