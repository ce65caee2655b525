// Colfold sequencer for ngspice co-simulation

module colfold_cosim (
    input  wire [5:0]  din,
    output wire [25:0] dout
);

    // Keep one vector each way, because vlnggen reorders ports.
    // d_cosim drops the bits of a Verilator port above 32, so the stamp and
    // its rollover stay inside; benches take fold times from the fold_valid edge.
    wire [23:0] stamp;

    colfold_sequencer sequencer (
        .clk        (din[5]),
        .rst_n      (din[4]),
        .az_in      (din[3]),
        .rng_in     (din[2]),
        .cmp_up     (din[1]),
        .cmp_dn     (din[0]),
        .az_hold    (dout[25]),
        .az         (dout[24]),
        .conp       (dout[23]),
        .conn       (dout[22]),
        .stp        (dout[21]),
        .rst        (dout[20]),
        .rng        (dout[19]),
        .fold_valid (dout[18]),
        .fold_up    (dout[17]),
        .overload   (dout[16]),
        .count      (dout[15:0]),
        .stamp      (stamp),
        .stamp_wrap ()
    );

endmodule
