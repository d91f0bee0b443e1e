// ----------------------------------------------------------------------------
// cells_register.v : positive-edge register from two shade33_dlat_1
// ----------------------------------------------------------------------------

// The flow reads the module names of this file unescaped and hands them to
// dfflegalize, which turns every other register into this one with logic for
// enables, synchronous resets and a falling clock. The master is open while
// C is low, so it closes one inverter delay after C rises and the register
// has a hold time at C of that delay plus the latch's own hold.
module $_DFF_P_ (input C, input D, output Q);

    wire clock_low;
    wire master_q;

    shade33_inv_1  \_TECHMAP_REPLACE_.clock_invert (.A(C), .Y(clock_low));
    shade33_dlat_1 \_TECHMAP_REPLACE_.master (.D(D), .GATE(clock_low), .Q(master_q));
    shade33_dlat_1 \_TECHMAP_REPLACE_.slave (.D(master_q), .GATE(C), .Q(Q));

endmodule
