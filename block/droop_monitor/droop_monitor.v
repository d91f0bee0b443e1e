// ----------------------------------------------------------------------------
// droop_monitor.v : supply droop against a reference, datapath apart
// ----------------------------------------------------------------------------

module droop_monitor (
    input  wire        clock,
    input  wire        reset,
    input  wire [15:0] sample,
    input  wire [15:0] reference,
    input  wire [15:0] allowance,
    output reg  [15:0] droop,
    output reg         low,
    output reg  [3:0]  low_count
);

    wire [15:0] difference;
    wire        exceeded;

    // ------------------------------------------------------------ datapath

    // The subtractor and comparator lie in their own module, so that
    // hierarchical synthesis keeps them as one of ABC's boxes.
    droop_datapath datapath (
        .sample     (sample),
        .reference  (reference),
        .allowance  (allowance),
        .difference (difference),
        .exceeded   (exceeded)
    );

    // ------------------------------------------------------------ results

    // Cycles with the droop over its allowance, held at fifteen until reset
    always @(posedge clock) begin
        droop <= difference;
        low   <= exceeded;
        if (reset)
            low_count <= 4'd0;
        else if (exceeded && low_count != 4'd15)
            low_count <= low_count + 4'd1;
    end

endmodule

module droop_datapath (
    input  wire [15:0] sample,
    input  wire [15:0] reference,
    input  wire [15:0] allowance,
    output wire [15:0] difference,
    output wire        exceeded
);

    assign difference = reference - sample;
    assign exceeded   = $signed(difference) > $signed(allowance);

endmodule
