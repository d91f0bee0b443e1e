// ----------------------------------------------------------------------------
// island_ctrl.v : switch decoder, monitor and status of a 3.3 V island
// ----------------------------------------------------------------------------

module island_ctrl (
    input  wire       clock,
    input  wire       reset,
    input  wire [2:0] mode,
    input  wire       enable,
    input  wire       fault_n,
    input  wire       wake,
    input  wire [3:0] level,
    input  wire [3:0] limit,
    input  wire       strobe,
    output wire [7:0] switch_en,
    output wire       over,
    output wire       alarm,
    output wire       parity,
    output wire       awake,
    output wire [3:0] revision,
    output wire [1:0] status,
    output wire       ready,
    output wire       tripped,
    output reg  [2:0] alarm_count
);

    // ------------------------------------------------------------ library cells by name

    // Synthesis would not choose these: the ties drive the revision code
    // and the buffer carries the wake request.
    wire fault;
    wire blocked;
    wire wake_buffered;

    shade33_tiehi   revision_3 (.L_HI(revision[3]));
    shade33_tielo   revision_2 (.L_LO(revision[2]));
    shade33_tiehi   revision_1 (.L_HI(revision[1]));
    shade33_tielo   revision_0 (.L_LO(revision[0]));
    shade33_buf_1   wake_buffer (.A(wake), .X(wake_buffered));
    shade33_inv_1   fault_invert (.A(fault_n), .Y(fault));
    shade33_nand2_1 switch_block (.A(enable), .B(fault_n), .Y(blocked));

    // ------------------------------------------------------------ switch decoder

    assign switch_en = blocked ? 8'b0 : (8'b1 << mode);

    // ------------------------------------------------------------ monitor

    assign over   = level > limit;
    assign alarm  = fault | over | (wake_buffered & ~enable);
    assign parity = ^{mode, level, limit};
    assign awake  = wake_buffered & ~blocked;

    // ------------------------------------------------------------ status latches

    // Latches are named here, as synthesis would infer none of the hardened
    // ones. They follow over and alarm while strobe is high and hold them
    // for the controller while it is low.
    shade33_dlat_1  status_over  (.D(over),  .GATE(strobe), .Q(status[0]));
    shade33_dlat_1  status_alarm (.D(alarm), .GATE(strobe), .Q(status[1]));

    // ------------------------------------------------------------ sequencer

    // The island is charged for sixteen clock cycles before it is reported
    // ready. A fault trips it, and it stays tripped until enable falls.
    localparam [1:0] OFF     = 2'd0;
    localparam [1:0] CHARGE  = 2'd1;
    localparam [1:0] ON      = 2'd2;
    localparam [1:0] TRIPPED = 2'd3;

    reg [1:0] state;
    reg [3:0] charge_time;

    always @(posedge clock) begin
        if (reset) begin
            state       <= OFF;
            charge_time <= 4'd0;
        end else begin
            case (state)
                OFF:
                    if (enable && fault_n) begin
                        state       <= CHARGE;
                        charge_time <= 4'd0;
                    end
                CHARGE:
                    if (!fault_n)
                        state <= TRIPPED;
                    else if (!enable)
                        state <= OFF;
                    else if (charge_time == 4'd15)
                        state <= ON;
                    else
                        charge_time <= charge_time + 4'd1;
                ON:
                    if (!fault_n)
                        state <= TRIPPED;
                    else if (!enable)
                        state <= OFF;
                TRIPPED:
                    if (!enable)
                        state <= OFF;
            endcase
        end
    end

    assign ready   = state == ON;
    assign tripped = state == TRIPPED;

    // ------------------------------------------------------------ alarm counter

    // Cycles with alarm asserted, held at seven until reset
    always @(posedge clock) begin
        if (reset)
            alarm_count <= 3'd0;
        else if (alarm && alarm_count != 3'd7)
            alarm_count <= alarm_count + 3'd1;
    end

endmodule
