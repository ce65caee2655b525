// Colfold sequencer reset test

`timescale 1ns/1ps

module colfold_reset_test;

    logic        clk = 1'b0;
    logic        run_clock = 1'b0;
    logic        rst_n = 1'b1;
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

    always #10 if (run_clock) clk = !clk;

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

    // Release rst_n 5 ns after a rising edge and watch four clocks
    task automatic release_and_watch();
        @(posedge clk);
        #5 rst_n = 1'b1;
        $display("reset test: rst_n released at %0d ns, between clock edges", $time);
        repeat (4) begin
            @(negedge clk);
            sample("after release");
        end
    endtask

    initial begin
        // Assert rst_n with the clock stopped
        // Every register starts unknown, so only an asynchronous reset through
        // the synchroniser makes the outputs known before the first edge.
        #5 rst_n = 1'b0;
        $display("reset test: rst_n asserted at %0d ns with the clock stopped", $time);
        #1 sample("1 ns after rst_n fell, before any clock edge");

        // Hold reset for four clocks with every input low
        run_clock = 1'b1;
        repeat (4) @(posedge clk);
        #5 sample("in reset");
        release_and_watch();

        // Start a calibration and let it walk
        $display("reset test: autozero with the calibration on, then the walk");
        az_in = 1'b1;
        cal_in = 1'b1;
        repeat (100) @(negedge clk);
        az_in = 1'b0;
        repeat (10) @(negedge clk);
        cal_in = 1'b0;
        cmp_dn = 1'b1;
        repeat (60) @(negedge clk);
        cmp_dn = 1'b0;
        repeat (100) @(negedge clk);
        sample($sformatf("in the walk, cal_busy %b", cal_busy));

        // Assert rst_n between clock edges in the middle of the walk
        @(posedge clk);
        #7 rst_n = 1'b0;
        $display("reset test: rst_n asserted at %0d ns, between clock edges", $time);
        #1 sample($sformatf("1 ns after rst_n fell in the walk, cal_busy %b", cal_busy));
        repeat (3) @(posedge clk);
        #5 sample("in reset");
        release_and_watch();

        unknown = $countones(unknown_bits);
        if (unknown != 0) $display("reset test: unknown bits %b", unknown_bits);
        $display("unknown = %0d", unknown);
        $finish;
    end

endmodule
