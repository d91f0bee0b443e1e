// ----------------------------------------------------------------------------
// toggle_netlist.v : toggle.v drawn by hand from shade33 cells
// ----------------------------------------------------------------------------

// The next state is reset low and enable XOR q otherwise. The XOR is four
// NAND2 gates and the register is the latch pair of cells_register.v.
module toggle (clock, reset, enable, a, q, y);

    input  clock;
    input  reset;
    input  enable;
    input  a;
    output q;
    output y;

    wire enable_nand_q;
    wire enable_side;
    wire q_side;
    wire toggled;
    wire reset_low;
    wire next_low;
    wire next;
    wire clock_low;
    wire master_q;

    shade33_nand2_1 xor_middle (.A(enable), .B(q), .Y(enable_nand_q));
    shade33_nand2_1 xor_enable (.A(enable), .B(enable_nand_q), .Y(enable_side));
    shade33_nand2_1 xor_q (.A(q), .B(enable_nand_q), .Y(q_side));
    shade33_nand2_1 xor_out (.A(enable_side), .B(q_side), .Y(toggled));
    shade33_inv_1   reset_invert (.A(reset), .Y(reset_low));
    shade33_nand2_1 reset_gate (.A(reset_low), .B(toggled), .Y(next_low));
    shade33_inv_1   next_invert (.A(next_low), .Y(next));

    shade33_inv_1   clock_invert (.A(clock), .Y(clock_low));
    shade33_dlat_1  master (.D(next), .GATE(clock_low), .Q(master_q));
    shade33_dlat_1  slave (.D(master_q), .GATE(clock), .Q(q));

    shade33_nand2_1 output_gate (.A(a), .B(q), .Y(y));

endmodule
