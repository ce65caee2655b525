// Colfold sequencer logic bench

`timescale 1ns/1ps

module colfold_logic_bench #(
    // Run only the stamp rollover, without the model, so that its 2^24 clocks
    // do not carry the model's nanosecond steps
    parameter bit ROLLOVER_PART = 1'b0
);

    localparam int      HALF_CLOCK_NS = 10;
    localparam longint  TIMER_CLOCKS = 64'd1 << 24;
    localparam real     STEP_VOLTS = 0.3;
    localparam int      FOLD_CLOCKS = 13;
    localparam int      AUTOZERO_CLOCKS = 100;

    // Bench signals
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        az_in = 1'b0;
    logic        rng_in = 1'b0;
    logic        cal_in = 1'b0;
    logic [1:0]  cal_limit = 2'd1;
    logic        cmp_up, cmp_dn;
    logic        model_up, model_dn;
    logic        override = 1'b1;
    logic        override_up = 1'b0;
    logic        override_dn = 1'b0;
    real         vin = 0.0;
    real         vout;

    // Sequencer outputs
    logic        az_hold, cmp_hold, az, conp, conn, stp, rst, rng;
    logic        fold_valid, fold_up, overload, stamp_wrap;
    logic [15:0] count;
    logic [23:0] stamp;
    logic        cal_busy, cal_valid, cal_void, cal_up;
    logic [16:0] cal_count;

    // Comparator lines, from the model unless the bench overrides them
    assign cmp_up = override ? override_up : model_up;
    assign cmp_dn = override ? override_dn : model_dn;

    colfold_sequencer sequencer (
        .clk, .rst_n, .az_in, .rng_in, .cal_in, .cal_limit, .cmp_up, .cmp_dn,
        .az_hold, .cmp_hold, .az, .conp, .conn, .stp, .rst, .rng,
        .fold_valid, .fold_up, .overload, .count, .stamp, .stamp_wrap,
        .cal_busy, .cal_valid, .cal_void, .cal_up, .cal_count
    );

    if (ROLLOVER_PART) begin : no_model
        assign model_up = 1'b0;
        assign model_dn = 1'b0;
        assign vout = 0.0;
    end else begin : with_model
        colfold_model channel (
            .vin, .az_hold, .az, .conp, .conn, .stp, .rst, .rng,
            .cmp_up (model_up),
            .cmp_dn (model_dn),
            .vout
        );
    end

    always #HALF_CLOCK_NS clk = !clk;

    // Count clock edges since reset release
    // After edge n the timer reads n modulo 2^24, so a fold decided on edge n
    // carries stamp n - 1.
    longint edges = 0;
    always @(posedge clk) if (rst_n) edges <= edges + 1;

    // Results
    int checks = 0;
    int failures = 0;
    int errors = 0;

    task automatic mismatch(input string message);
        errors++;
        if (errors <= 5) $display("    mismatch at clock %0d: %s", edges, message);
    endtask

    task automatic conclude(input string name);
        checks++;
        if (errors == 0) begin
            $display("check %s: pass", name);
        end else begin
            failures++;
            $display("check %s: FAIL (%0d mismatches)", name, errors);
        end
        errors = 0;
    endtask

    // Watch every clock for the rules that hold throughout
    logic [15:0] last_count = '0;
    logic [23:0] last_stamp = '0;
    logic        last_fold_valid = 1'b0;
    logic        last_overload = 1'b0;
    logic        last_stamp_wrap = 1'b0;
    int          folds_seen = 0;
    int          up_folds = 0;
    int          down_folds = 0;
    int          count_faults = 0;
    int          stamp_faults = 0;
    int          pulse_faults = 0;
    int          overlap_faults = 0;
    int          overload_faults = 0;
    int          wraps_seen = 0;
    longint      wrap_edge = -1;

    always @(negedge clk) if (rst_n) begin
        if (fold_valid) begin
            folds_seen++;
            if (fold_up) up_folds++;
            else down_folds++;
            if (count != (fold_up ? last_count + 16'd1 : last_count - 16'd1)) count_faults++;
            if (stamp != 24'(edges - 1)) stamp_faults++;
            if (last_fold_valid) pulse_faults++;
        end else begin
            if (count != last_count && !((az_hold || az) && count == 16'd0)) count_faults++;
            if (stamp != last_stamp) stamp_faults++;
        end
        if (rst && (conp || conn)) overlap_faults++;
        if (conp && conn) overlap_faults++;
        if ((conp || conn) && !stp) overlap_faults++;
        if (last_overload && !overload && !(az_hold || az)) overload_faults++;
        if (stamp_wrap) begin
            wraps_seen++;
            wrap_edge = edges;
            if (last_stamp_wrap) pulse_faults++;
        end
        last_count = count;
        last_stamp = stamp;
        last_fold_valid = fold_valid;
        last_overload = overload;
        last_stamp_wrap = stamp_wrap;
    end

    // Step to the middle of the next clock, or of the nth
    task automatic clocks(input int number);
        repeat (number) @(negedge clk);
    endtask

    // Run an autozero and wait until az has opened
    // With the model in use, its comparators reach the sequencer only once az
    // holds the model's output at zero.
    task automatic autozero(input logic range, input logic use_model = 1'b0);
        int waited = 0;
        rng_in = range;
        az_in = 1'b1;
        clocks(10);
        override = !use_model;
        clocks(AUTOZERO_CLOCKS - 10);
        az_in = 1'b0;
        while ((az_hold || az || az_in) && waited < 20) begin
            clocks(1);
            waited++;
        end
        if (az_hold || az) mismatch("az still high 20 clocks after az_in fell");
        clocks(5);
    endtask

    // Wait up to a number of clocks for the next fold
    task automatic next_fold(input int limit, output int waited);
        waited = 0;
        do begin
            clocks(1);
            waited++;
        end while (!fold_valid && waited < limit);
        if (!fold_valid) waited = -1;
    endtask

    // Pulse a comparator for one clock and step to the decision
    // The bench changes inputs and reads outputs between clock edges, so the
    // first edge samples the pulse and the second takes the decision.
    task automatic pulse_fold(input logic up);
        override_up = up;
        override_dn = !up;
        clocks(1);
        if (fold_valid) mismatch("a fold decided on the first edge after the comparator rose");
        override_up = 1'b0;
        override_dn = 1'b0;
        clocks(1);
    endtask

    // Phase expected k clocks after the decision edge
    function automatic string phase_name(input int k);
        if (k == 0) return "decision";
        if (k <= 7) return "step";
        if (k == 8) return "isolate";
        if (k <= 10) return "reset";
        return "settle";
    endfunction

    // Check the fold phases clock by clock
    // rst opens on the decision edge, and one clock later the crossbar connects
    // and the plates step for seven clocks. The packet is then isolated for one
    // clock, reset for two and settled for two, and the next decision comes on
    // the thirteenth edge.
    task automatic fold_phases(input logic up);
        string       direction = up ? "up" : "down";
        string       phases[5] = '{"decision", "step", "isolate", "reset", "settle"};
        int          phase_errors[string];
        logic [15:0] count_before = count;
        logic        expect_rst, expect_connect, expect_stp, expect_valid;

        foreach (phases[index]) phase_errors[phases[index]] = 0;
        pulse_fold(up);
        if (!fold_valid) mismatch("no fold on the second edge after the comparator rose");
        conclude($sformatf("%s fold decided on the second edge", direction));

        if (fold_up != up) mismatch("fold_up is wrong at the decision");
        if (count != (up ? count_before + 16'd1 : count_before - 16'd1)) mismatch("count did not move by one");
        if (stamp != 24'(edges - 1)) mismatch($sformatf("stamp %0d, decision edge timer %0d", stamp, 24'(edges - 1)));
        conclude($sformatf("%s fold count and stamp at the decision", direction));

        for (int k = 0; k <= FOLD_CLOCKS; k++) begin
            expect_valid = (k == 0);
            expect_rst = (k >= 9);
            expect_connect = (k >= 1 && k <= 7);
            expect_stp = (k >= 1 && k <= 8);
            if (fold_valid != expect_valid || rst != expect_rst || stp != expect_stp ||
                    conp != (expect_connect && up) || conn != (expect_connect && !up)) begin
                phase_errors[phase_name(k)]++;
                mismatch($sformatf("clock %0d after the decision: fold_valid %b rst %b conp %b conn %b stp %b",
                                   k, fold_valid, rst, conp, conn, stp));
            end
            if (k < FOLD_CLOCKS) clocks(1);
        end
        errors = 0;
        foreach (phases[index]) begin
            errors = phase_errors[phases[index]];
            conclude($sformatf("%s fold %s phase", direction, phases[index]));
        end
    endtask

    // Check that a comparator pulse inside a fold starts nothing
    task automatic blanking_pulse();
        int waited;
        pulse_fold(1'b1);
        clocks(2);
        override_up = 1'b1;
        override_dn = 1'b1;
        clocks(9);
        override_up = 1'b0;
        override_dn = 1'b0;
        next_fold(40, waited);
        if (waited != -1) mismatch($sformatf("a fold started %0d clocks after a pulse inside the fold", waited));
        if (overload) mismatch("both comparators inside a fold raised overload");
        conclude("blanking: a pulse of both comparators inside a fold starts nothing");
    endtask

    // Check that a level still high at the end of a fold folds at once
    task automatic blanking_level();
        int waited;
        pulse_fold(1'b1);
        clocks(4);
        override_dn = 1'b1;
        next_fold(40, waited);
        override_dn = 1'b0;
        if (waited != FOLD_CLOCKS - 4) mismatch($sformatf("the held level folded %0d clocks after the decision", waited + 4));
        if (fold_up) mismatch("the held down level gave an up fold");
        conclude("blanking: a level still high at the end of a fold folds at once");
        clocks(20);
    endtask

    // Check overload from both comparators, held until autozero
    task automatic overload_both();
        logic [15:0] count_before = count;
        override_up = 1'b1;
        override_dn = 1'b1;
        clocks(2);
        override_up = 1'b0;
        override_dn = 1'b0;
        if (!overload) mismatch("overload low after both comparators rose");
        if (fold_valid || conp || conn || stp || !rst) mismatch("both comparators started a fold");
        if (count != count_before) mismatch("both comparators moved the count");
        conclude("overload: both comparators high raise it and start no fold");

        for (int index = 0; index < 4; index++) begin
            clocks(50);
            pulse_fold(index % 2 == 0);
            if (!fold_valid) mismatch("no fold while overload is high");
        end
        clocks(200);
        if (!overload) mismatch("overload fell before the autozero");
        overload_cleared();
    endtask

    // Check that the next autozero clears overload on its first edge
    task automatic overload_cleared();
        int waited = 0;
        az_in = 1'b1;
        while (!az_hold && waited < 10) begin
            if (!overload) mismatch("overload fell before az_hold rose");
            clocks(1);
            waited++;
        end
        if (waited != 3) mismatch($sformatf("az_hold rose %0d clocks after az_in, not 3", waited));
        if (overload) mismatch("overload still high as az_hold rose");
        clocks(AUTOZERO_CLOCKS - waited);
        az_in = 1'b0;
        clocks(10);
        if (overload) mismatch("overload high after the autozero");
        conclude("overload: held until the next autozero and cleared by it");
    endtask

    // Check the chase: the same comparator at the first decision of two successive folds
    task automatic overload_chase();
        int waited;

        // Chase once, then let the fold end with no comparator high
        override_up = 1'b1;
        next_fold(5, waited);
        next_fold(FOLD_CLOCKS, waited);
        if (waited != FOLD_CLOCKS) mismatch("the held comparator did not fold again at once");
        override_up = 1'b0;
        clocks(30);
        override_up = 1'b1;
        next_fold(5, waited);
        next_fold(FOLD_CLOCKS, waited);
        override_up = 1'b0;
        clocks(30);
        if (overload) mismatch("two single chases apart raised overload");
        conclude("overload: a single chase leaves overload low");

        // Chase in turns up and down
        override_up = 1'b1;
        next_fold(5, waited);
        for (int index = 0; index < 4; index++) begin
            override_up = index % 2 == 1;
            override_dn = index % 2 == 0;
            next_fold(FOLD_CLOCKS, waited);
            if (waited != FOLD_CLOCKS) mismatch("the alternating comparators did not fold at once");
        end
        override_up = 1'b0;
        override_dn = 1'b0;
        clocks(30);
        if (overload) mismatch("folds at once in turns up and down raised overload");
        conclude("overload: folds at once in alternating directions leave overload low");

        // Chase twice running
        override_dn = 1'b1;
        next_fold(5, waited);
        if (overload) mismatch("overload high at the first fold");
        next_fold(FOLD_CLOCKS, waited);
        if (overload) mismatch("overload high after one chase");
        next_fold(FOLD_CLOCKS, waited);
        if (waited != FOLD_CLOCKS) mismatch("the held comparator did not fold at once");
        if (!overload) mismatch("overload low after the second chase running");
        override_dn = 1'b0;
        clocks(30);
        if (!overload) mismatch("overload fell after the chase ended");
        conclude("overload: a chase on two successive folds raises it");
        overload_cleared();

        // Hold a comparator through the end of an autozero
        // The first decision after autozero follows no fold, so only the third
        // fold in a row raises overload.
        az_in = 1'b1;
        override_up = 1'b1;
        clocks(AUTOZERO_CLOCKS);
        az_in = 1'b0;
        next_fold(20, waited);
        if (waited < 0) mismatch("no fold after the autozero");
        next_fold(FOLD_CLOCKS, waited);
        if (overload) mismatch("overload high at the first fold at once after autozero");
        next_fold(FOLD_CLOCKS, waited);
        if (!overload) mismatch("overload low after two chases running");
        override_up = 1'b0;
        conclude("overload: the first decision after autozero starts no chase");
        overload_cleared();
    endtask

    // Check autozero requested at each clock of a fold
    task automatic autozero_mid_fold();
        int waited;
        int fold_errors = 0;
        for (int k = 0; k < FOLD_CLOCKS; k++) begin
            pulse_fold(k % 2 == 0);
            clocks(k);
            az_in = 1'b1;
            waited = 0;
            while (!az_hold && waited < 10) begin
                clocks(1);
                waited++;
            end
            if (waited != 3) mismatch($sformatf("az_hold rose %0d clocks after az_in, not 3", waited));
            if (!az || !rst || conp || conn || stp || fold_valid || count != 16'd0)
                mismatch($sformatf("request %0d clocks into a fold: az %b rst %b conp %b conn %b stp %b count %0d",
                                   k, az, rst, conp, conn, stp, count));
            clocks(20);
            az_in = 1'b0;
            clocks(10);

            // Fold again after the autozero
            pulse_fold(1'b0);
            if (!fold_valid || count != 16'hffff) fold_errors++;
            clocks(FOLD_CLOCKS + 5);
        end
        conclude("autozero in the middle of a fold returns the packet to reset and clears the count");
        errors = fold_errors;
        conclude("a fold after that autozero counts from zero");
    endtask

    // Check that rng follows rng_in only during autozero
    task automatic range_latch();
        rng_in = 1'b1;
        clocks(10);
        if (rng) mismatch("rng followed rng_in outside autozero");
        az_in = 1'b1;
        clocks(5);
        if (!rng) mismatch("rng did not take rng_in during autozero");
        rng_in = 1'b0;
        clocks(2);
        if (rng) mismatch("rng did not follow rng_in during autozero");
        rng_in = 1'b1;
        clocks(AUTOZERO_CLOCKS);
        az_in = 1'b0;
        clocks(3);
        rng_in = 1'b0;
        clocks(20);
        if (!rng) mismatch("rng followed rng_in after autozero");
        conclude("range latch: rng follows rng_in only during autozero");
    endtask

    // Ramp the input linearly in steps of 1 ns
    task automatic ramp(input real target, input real duration_ns);
        real start = vin;
        int  steps = int'(duration_ns);
        for (int index = 1; index <= steps; index++) begin
            #1 vin = start + (target - start) * index / steps;
        end
    endtask

    // Check folds and count on the model's ramps
    task automatic model_ramps(input logic range);
        real gain = range ? 8.0 : 2.0;
        real top = 6.5 * STEP_VOLTS / gain;
        int  ups, downs;
        string label = range ? "gain 8" : "gain 2";

        vin = 0.0;
        autozero(range, 1'b1);

        ups = up_folds;
        downs = down_folds;
        ramp(top, 6000.0);
        clocks(50);
        if (up_folds - ups != 6 || down_folds != downs)
            mismatch($sformatf("%0d up and %0d down folds", up_folds - ups, down_folds - downs));
        if (count != 16'd6) mismatch($sformatf("count %0d", $signed(count)));
        conclude($sformatf("model, %s: a rising 6.5-step ramp gives six up folds and count 6", label));

        ups = up_folds;
        downs = down_folds;
        ramp(-top, 12000.0);
        clocks(50);
        if (down_folds - downs != 12 || up_folds != ups)
            mismatch($sformatf("%0d up and %0d down folds", up_folds - ups, down_folds - downs));
        if (count != 16'hfffa) mismatch($sformatf("count %0d", $signed(count)));
        conclude($sformatf("model, %s: a falling 13-step ramp gives twelve down folds and count -6", label));
        override = 1'b1;
    endtask

    // Check that the model's input outrunning the folds raises overload
    task automatic model_chase();
        vin = 0.0;
        autozero(1'b1, 1'b1);
        if (overload) mismatch("overload high before the fast ramp");
        ramp(0.5, 1000.0);
        clocks(20);
        if (!overload) mismatch("overload low after a ramp of 4 V/us at the output");
        conclude("model, gain 8: an input at 4 V/us at the output raises overload");
        override = 1'b1;
        vin = 0.0;
        overload_cleared();
    endtask

    // Check the 16-bit two's complement count at its ends
    task automatic count_wrap();
        int waited;
        autozero(1'b0);
        pulse_fold(1'b0);
        if (count != 16'hffff) mismatch($sformatf("count %h after one down fold from zero", count));
        clocks(20);
        autozero(1'b0);

        // Fold up at once until count reads 32767
        override_up = 1'b1;
        $display("bench: 32768 up folds");
        do next_fold(FOLD_CLOCKS + 5, waited);
        while (waited > 0 && count != 16'h7fff);
        if (count != 16'h7fff) mismatch("count did not reach 32767");
        next_fold(FOLD_CLOCKS, waited);
        override_up = 1'b0;
        override_dn = 1'b1;
        if (count != 16'h8000) mismatch($sformatf("count %h after the up fold from 32767", count));
        next_fold(FOLD_CLOCKS, waited);
        override_dn = 1'b0;
        if (count != 16'h7fff) mismatch($sformatf("count %h after the down fold from -32768", count));
        clocks(20);
        conclude("count wraps as 16-bit two's complement");
        autozero(1'b0);
    endtask

    // Check the stamp rollover
    // The wrapping edge is edge 2^24 after reset, so the comparator rises just
    // before edge 2^24 - 1 and the fold is decided on the wrapping edge.
    task automatic stamp_rollover();
        $display("bench: running to clock %0d for the stamp rollover", TIMER_CLOCKS);
        while (edges < TIMER_CLOCKS - 2) begin
            clocks(int'(TIMER_CLOCKS - 2 - edges < 64'd4194304 ? TIMER_CLOCKS - 2 - edges : 64'd4194304));
            $display("bench: clock %0d", edges);
        end
        if (wraps_seen != 0) mismatch("stamp_wrap rose before the timer wrapped");
        override_up = 1'b1;
        clocks(1);
        override_up = 1'b0;
        clocks(1);
        if (edges != TIMER_CLOCKS) mismatch("the bench missed the wrapping edge");
        if (!fold_valid || stamp != 24'hffffff) mismatch($sformatf("fold_valid %b stamp %h on the wrapping edge", fold_valid, stamp));
        if (!stamp_wrap) mismatch("stamp_wrap low after the wrapping edge");
        conclude("stamp rollover: a fold decided on the wrapping edge carries 2^24 - 1");

        clocks(1);
        if (stamp_wrap) mismatch("stamp_wrap high for more than one clock");
        clocks(30);
        pulse_fold(1'b0);
        if (stamp != 24'(edges - 1 - TIMER_CLOCKS)) mismatch($sformatf("stamp %0d after the wrap", stamp));
        clocks(20);
        if (wraps_seen != 1 || wrap_edge != TIMER_CLOCKS)
            mismatch($sformatf("%0d stamp_wrap pulses, the last after edge %0d", wraps_seen, wrap_edge));
        conclude("stamp rollover: stamp_wrap pulses once, for one clock, as the timer wraps");
    endtask

    // Check the rules watched at every clock
    task automatic watched_rules();
        errors = count_faults;
        conclude("every fold moves the count by one in its direction, and only autozero clears it");
        errors = stamp_faults;
        conclude("the stamp moves only at a fold and holds the timer of its decision edge");
        errors = pulse_faults;
        conclude("fold_valid and stamp_wrap last one clock");
        errors = overlap_faults;
        conclude("the packet is never connected while in reset or not stepped");
        errors = overload_faults;
        conclude("overload falls only at autozero");
        $display("bench: %0d folds, %0d up and %0d down", folds_seen, up_folds, down_folds);
    endtask

    // Bound the run by clocks
    initial begin
        wait (edges > (ROLLOVER_PART ? TIMER_CLOCKS + 10000 : 1000000));
        $display("bench: stopped after %0d clocks without finishing", edges);
        $fatal(1, "bench did not finish");
    end

    initial begin
        $display("bench: reset");
        clocks(4);
        if (!rst || az || az_hold || conp || conn || stp || fold_valid || overload || count != 0)
            mismatch("outputs not at rest in reset");
        rst_n = 1'b1;
        clocks(4);
        conclude("reset leaves the packet in reset and the count at zero");

        if (ROLLOVER_PART) begin
            stamp_rollover();
        end else begin
            $display("bench: autozero and range latch");
            range_latch();
            autozero(1'b0);

            $display("bench: fold phases with the comparators overridden");
            fold_phases(1'b1);
            clocks(10);
            fold_phases(1'b0);
            clocks(10);

            $display("bench: blanking");
            blanking_pulse();
            blanking_level();

            $display("bench: overload");
            overload_both();
            autozero(1'b0);
            overload_chase();

            $display("bench: autozero in the middle of a fold");
            autozero_mid_fold();

            $display("bench: the model in both ranges");
            model_ramps(1'b0);
            model_ramps(1'b1);
            model_chase();

            $display("bench: count wrap");
            count_wrap();
            if (wraps_seen != 0) mismatch("stamp_wrap rose before the timer wrapped");
            conclude("stamp_wrap stays low before the timer wraps");
        end

        watched_rules();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
