// ----------------------------------------------------------------------------
// cleared.v : counter with an asynchronous clear, which the library lacks
// ----------------------------------------------------------------------------

module cleared (
    input  wire       clock,
    input  wire       clear_n,
    input  wire       enable,
    output reg  [2:0] count
);

    always @(posedge clock or negedge clear_n) begin
        if (!clear_n)
            count <= 3'd0;
        else if (enable)
            count <= count + 3'd1;
    end

endmodule
