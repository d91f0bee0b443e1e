// ----------------------------------------------------------------------------
// toggle.v : register that toggles while enabled, with a synchronous reset
// ----------------------------------------------------------------------------

module toggle (
    input  wire clock,
    input  wire reset,
    input  wire enable,
    input  wire a,
    output reg  q,
    output wire y
);

    always @(posedge clock) begin
        if (reset)
            q <= 1'b0;
        else if (enable)
            q <= ~q;
    end

    assign y = ~(a & q);

endmodule
