// ----------------------------------------------------------------------------
// island_ctrl.v : switch decoder, monitor and status of a 3.3 V island
// ----------------------------------------------------------------------------

module island_ctrl (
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
    output wire [1:0] status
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

    // ------------------------------------------------------------ status register

    // Latches are named here, as synthesis would infer none of the hardened
    // ones. They follow over and alarm while strobe is high and hold them
    // for the controller while it is low.
    shade33_dlat_1  status_over  (.D(over),  .GATE(strobe), .Q(status[0]));
    shade33_dlat_1  status_alarm (.D(alarm), .GATE(strobe), .Q(status[1]));

endmodule
