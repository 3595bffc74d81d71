// Wake-up sequencer

module wake_sequencer (
    input  logic clk,
    input  logic pd,
    input  logic refok,
    output logic ready
);

    logic       reset_n;
    logic       gated_clk;
    logic       stop;
    logic       stop_reset_n;
    logic [1:0] sync;
    logic [4:0] count;

    assign reset_n = refok & ~pd;

    // Stop the clock once ready
    // After READY only the gates' first inputs see clk, and no node inside them moves.
    // stop rises on the fall after the READY edge, while clk is low, so the gate never cuts a pulse.
    sg13g2_and2_1 clock_gate (
        .X (gated_clk),
        .A (clk),
        .B (~stop)
    );

    always_ff @(negedge gated_clk or negedge stop_reset_n)
        if (!stop_reset_n) stop <= 1'b0;
        else               stop <= ready;

    // Restart only with clk low
    // In reset stop clears on the next low half of clk, so no gated edge comes off a clk edge.
    sg13g2_or2_1 stop_release (
        .X (stop_reset_n),
        .A (clk),
        .B (sync[1])
    );

    // Synchronise refok
    // The pair also releases the counter's reset on a clock edge, so that only
    // these two flops leave reset at the asynchronous refok edge.
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) sync <= '0;
        else          sync <= {sync[0], 1'b1};

    // Count 32 cycles
    always_ff @(posedge gated_clk or negedge sync[1])
        if (!sync[1]) count <= '0;
        else          count <= count + 5'd1;

    // Raise ready
    always_ff @(posedge gated_clk or negedge sync[1])
        if (!sync[1])    ready <= 1'b0;
        else if (&count) ready <= 1'b1;

endmodule
