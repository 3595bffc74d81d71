// Wake-up sequencer

module wake_sequencer (
    input  logic clk,
    input  logic pd,
    input  logic refok,
    output logic ready
);

    logic       reset_n;
    logic       gated_clk;
    logic [1:0] sync;
    logic [4:0] count;

    assign reset_n = refok & ~pd;

    // Stop the clock once ready
    // The gate's latch is transparent while clk is low, so the edge that sets
    // ready passes whole and every later edge is blocked.
    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clk),
        .CLK  (clk),
        .GATE (~ready)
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
