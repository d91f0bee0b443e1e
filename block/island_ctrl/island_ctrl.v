// ----------------------------------------------------------------------------
// island_ctrl.v : switch decoder and monitor of a 3.3 V island
// ----------------------------------------------------------------------------

module island_ctrl (
    input  wire [2:0] mode,
    input  wire       enable,
    input  wire       fault_n,
    input  wire       wake,
    input  wire [3:0] level,
    input  wire [3:0] limit,
    output wire [7:0] switch_en,
    output wire       over,
    output wire       alarm,
    output wire       parity,
    output wire       awake,
    output wire [3:0] revision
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

endmodule
