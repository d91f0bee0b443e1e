// ----------------------------------------------------------------------------
// block.v : every row cell of row.lef by name
// ----------------------------------------------------------------------------

module block (input wire a, input wire b, output wire y, output wire z, output wire one);

    wire a_low;

    test_tie  constant (.L_HI(one));
    test_inv  invert (.A(a), .Y(a_low));
    test_nand #(.UNUSED(1)) gate (
        .A(a_low),
        .B(b),
        .Y(y)
    );

    /* a second inverter
       test_inv spare (.A(b), .Y(z)); */
    assign z = ~b;

endmodule
