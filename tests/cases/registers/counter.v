// ----------------------------------------------------------------------------
// counter.v : counter with an enable and a synchronous reset
// ----------------------------------------------------------------------------

module counter (
    input  wire       clock,
    input  wire       reset,
    input  wire       enable,
    output reg  [2:0] count
);

    always @(posedge clock) begin
        if (reset)
            count <= 3'd0;
        else if (enable)
            count <= count + 3'd1;
    end

endmodule
