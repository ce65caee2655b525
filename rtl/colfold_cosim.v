// Colfold sequencer for ngspice co-simulation

module colfold_cosim (
    input  wire [8:0]  din,
    output wire [30:0] dout
);

    // Keep one vector each way, because vlnggen reorders ports.
    // d_cosim drops the bits of a Verilator port above 32, so the stamp, its
    // rollover and the calibration count stay inside; benches take fold times
    // from the fold_valid edge.
    wire [23:0] stamp;
    wire [16:0] cal_count;

    colfold_sequencer sequencer (
        .clk        (din[8]),
        .rst_n      (din[7]),
        .az_in      (din[6]),
        .rng_in     (din[5]),
        .cal_in     (din[4]),
        .cal_limit  (din[3:2]),
        .cmp_up     (din[1]),
        .cmp_dn     (din[0]),
        .az_hold    (dout[30]),
        .cmp_hold   (dout[29]),
        .az         (dout[28]),
        .conp       (dout[27]),
        .conn       (dout[26]),
        .stp        (dout[25]),
        .rst        (dout[24]),
        .rng        (dout[23]),
        .fold_valid (dout[22]),
        .fold_up    (dout[21]),
        .overload   (dout[20]),
        .cal_busy   (dout[19]),
        .cal_valid  (dout[18]),
        .cal_void   (dout[17]),
        .cal_up     (dout[16]),
        .count      (dout[15:0]),
        .stamp      (stamp),
        .stamp_wrap (),
        .cal_count  (cal_count)
    );

endmodule
