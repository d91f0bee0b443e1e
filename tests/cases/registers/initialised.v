// ----------------------------------------------------------------------------
// initialised.v : counter with an initial value and no reset
// ----------------------------------------------------------------------------

module initialised (
    input  wire       clock,
    input  wire       enable,
    output reg  [2:0] count = 3'd5
);

    always @(posedge clock) begin
        if (enable)
            count <= count + 3'd1;
    end

endmodule
