// Colfold sequencer reset test

`timescale 1ns/1ps

module colfold_reset_test;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        az_in = 1'b0;
    logic        rng_in = 1'b0;
    logic        cal_in = 1'b0;
    logic [1:0]  cal_limit = 2'd0;
    logic        cmp_up = 1'b0;
    logic        cmp_dn = 1'b0;
    logic        az_hold, cmp_hold, az, conp, conn, stp, rst, rng;
    logic        fold_valid, fold_up, overload, stamp_wrap;
    logic [15:0] count;
    logic [23:0] stamp;
    logic        cal_busy, cal_valid, cal_void, cal_up;
    logic [16:0] cal_count;

    localparam int OUTPUT_BITS = 11 + $bits(count) + $bits(stamp) + 1 + 4 + $bits(cal_count);

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown_bits = '0;
    int          unknown;

    colfold_sequencer sequencer (.*);

    assign outputs = {az_hold, cmp_hold, az, conp, conn, stp, rst, rng, fold_valid, fold_up,
                      overload, count, stamp, stamp_wrap, cal_busy, cal_valid, cal_void, cal_up,
                      cal_count};

    always #10 clk = !clk;

    // Mark every output bit that is not a known level
    task automatic sample(input string moment);
        int found = 0;
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown_bits[bit_index] = 1'b1;
                found++;
            end
        end
        $display("reset test: %0d unknown output bits %s", found, moment);
    endtask

    initial begin
        // Hold reset for four clocks with every input low
        $display("reset test: holding rst_n low, every input low");
        repeat (4) @(posedge clk);
        #5 sample("in reset");

        // Release reset between clock edges and watch four clocks
        rst_n = 1'b1;
        $display("reset test: rst_n released at %0d ns", $time);
        repeat (4) begin
            @(negedge clk);
            sample("after release");
        end

        unknown = $countones(unknown_bits);
        if (unknown != 0) $display("reset test: unknown bits %b", unknown_bits);
        $display("unknown = %0d", unknown);
        $finish;
    end

endmodule
