// Colfold sequencer for ngspice co-simulation, with the calibration count

module colfold_cosim_calibration (
    input  wire [8:0]  din,
    output wire [31:0] dout
);

    // Keep one vector each way, because vlnggen reorders ports.
    // d_cosim drops the bits of a Verilator port above 32, so this wrapper
    // carries cal_count where colfold_cosim carries count.
    wire [15:0] count;
    wire [23:0] stamp;

    colfold_sequencer sequencer (
        .clk        (din[8]),
        .rst_n      (din[7]),
        .az_in      (din[6]),
        .rng_in     (din[5]),
        .cal_in     (din[4]),
        .cal_limit  (din[3:2]),
        .cmp_up     (din[1]),
        .cmp_dn     (din[0]),
        .az_hold    (dout[31]),
        .cmp_hold   (dout[30]),
        .az         (dout[29]),
        .conp       (dout[28]),
        .conn       (dout[27]),
        .stp        (dout[26]),
        .rst        (dout[25]),
        .rng        (dout[24]),
        .fold_valid (dout[23]),
        .fold_up    (dout[22]),
        .overload   (dout[21]),
        .cal_busy   (dout[20]),
        .cal_valid  (dout[19]),
        .cal_void   (dout[18]),
        .cal_up     (dout[17]),
        .cal_count  (dout[16:0]),
        .count      (count),
        .stamp      (stamp),
        .stamp_wrap ()
    );

endmodule
