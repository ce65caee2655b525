// Colfold sequencer logic bench

`timescale 1ns/1ps

module colfold_logic_bench #(
    // Run only the long parts without the model, the calibration walks to each
    // K_max and the stamp rollover, so that their millions of clocks do not
    // carry the model's nanosecond steps
    parameter bit LONG_PART = 1'b0
);

    localparam int      HALF_CLOCK_NS = 10;
    localparam longint  TIMER_CLOCKS = 64'd1 << 24;
    localparam real     STEP_VOLTS = 0.3;
    localparam int      FOLD_CLOCKS = 13;
    localparam int      AUTOZERO_CLOCKS = 100;
    localparam int      RECENTRE_CLOCKS = 50;
    localparam int      RESET_SYNC_EDGES = 2;

    // Reads that a scripted walk forces in a pair
    // A trip, and a nudge alike, gets an extra packet of its direction. A high
    // read that the sequencer must not take as a trip gets none.
    localparam int      TRIP_DOWN = 1;
    localparam int      TRIP_UP = 2;
    localparam int      TRIP_BOTH = 3;
    localparam int      HIGH_DOWN = 4;
    localparam int      HIGH_UP = 5;

    // High reads running that confirm a walk's first trip
    localparam int      CONFIRM_READS = 16;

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

    // The model's fold steps that the bench asks for, applied at each request
    real         step_up_wanted = STEP_VOLTS;
    real         step_down_wanted = STEP_VOLTS;
    int          step_requests = 0;

    task automatic set_steps(input real up, input real down);
        if (LONG_PART) $fatal(1, "bench: the long part has no model to step %g and %g V", up, down);
        step_up_wanted = up;
        step_down_wanted = down;
        step_requests++;
        #0;
    endtask

    // The model, or none in the long part
    if (LONG_PART) begin : no_model
        assign model_up = 1'b0;
        assign model_dn = 1'b0;
        assign vout = 0.0;
    end else begin : with_model
        colfold_model channel (
            .vin, .az_hold, .az, .conp, .conn, .stp, .rst, .rng,
            .calibrating (cal_busy),
            .cmp_up (model_up),
            .cmp_dn (model_dn),
            .vout
        );

        always @(step_requests) begin
            channel.step_up = step_up_wanted;
            channel.step_down = step_down_wanted;
        end
    end

    always #HALF_CLOCK_NS clk = !clk;

    // Count clock edges since the sequencer left reset
    // The sequencer's synchroniser releases its logic on the second edge after
    // rst_n rises. After edge n of this count the timer reads n modulo 2^24, so
    // a fold decided on edge n carries stamp n - 1.
    longint edges = 0;
    int     release_edges = 0;
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            edges <= 0;
            release_edges <= 0;
        end else if (release_edges < RESET_SYNC_EDGES) begin
            release_edges <= release_edges + 1;
        end else begin
            edges <= edges + 1;
        end
    end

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

    always @(negedge clk) if (!rst_n) begin
        last_count = count;
        last_stamp = stamp;
        last_fold_valid = fold_valid;
        last_overload = overload;
        last_stamp_wrap = stamp_wrap;
    end else begin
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

    // Watch the calibration at every clock
    // A walk starts as az opens with cal_busy high and ends as az closes again
    // for the re-centre. Its packets follow each other every 13 clocks, the
    // first three clocks after az opens, each with the fold phases.
    int          busy_clocks = 0;
    int          calibration_outputs = 0;
    int          hold_faults = 0;
    int          walk_faults = 0;
    int          shape_faults = 0;
    int          spacing_faults = 0;
    int          walk_up_packets = 0;
    int          walk_down_packets = 0;
    int          packet_clock = -1;
    logic        walking = 1'b0;
    logic        last_az = 1'b0;
    logic        last_rst = 1'b1;
    longint      walk_start_edge = 0;
    longint      last_packet_edge = -1;
    real         walk_high = 0.0;
    real         walk_low = 0.0;

    always @(negedge clk) if (!rst_n) begin
        walking = 1'b0;
        packet_clock = -1;
        last_az = az;
        last_rst = rst;
    end else begin
        if (cal_busy) busy_clocks++;
        if (cal_valid || cal_void || cal_up || cal_count != 0) calibration_outputs++;
        if (cmp_hold != az_hold && !(cal_busy && az && !az_hold)) hold_faults++;

        // Start and end a walk
        if (last_az && !az && cal_busy) begin
            walking = 1'b1;
            walk_start_edge = edges;
            last_packet_edge = -1;
            walk_up_packets = 0;
            walk_down_packets = 0;
            walk_high = vout;
            walk_low = vout;
        end else if (walking && (az || az_hold || !cal_busy)) begin
            walking = 1'b0;
        end

        // Check each packet's spacing and phases
        if (walking) begin
            if (last_rst && !rst) begin
                if (edges - (last_packet_edge < 0 ? walk_start_edge : last_packet_edge)
                        != (last_packet_edge < 0 ? 64'd3 : 64'(FOLD_CLOCKS))) spacing_faults++;
                last_packet_edge = edges;
                packet_clock = 0;
            end
            if (packet_clock >= 0 && packet_clock < FOLD_CLOCKS) begin
                if (rst != (packet_clock >= 9) || stp != (packet_clock >= 1 && packet_clock <= 8)
                        || (conp || conn) != (packet_clock >= 1 && packet_clock <= 7) || (conp && conn))
                    shape_faults++;
                if (packet_clock == 1 && conp) walk_up_packets++;
                if (packet_clock == 1 && conn) walk_down_packets++;
            end
            if (packet_clock >= 0) packet_clock++;
            if (fold_valid || count != 16'd0) walk_faults++;
            if (vout > walk_high) walk_high = vout;
            if (vout < walk_low) walk_low = vout;
        end else begin
            packet_clock = -1;
        end
        last_az = az;
        last_rst = rst;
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

    // Run an autozero with the calibration on and wait until the walk starts
    // cal_in stays high until az opens, since the sequencer latches it while
    // az is high, and falls after it, which the walk must ignore.
    task automatic calibrate(input logic range, input logic [1:0] limit, input logic use_model);
        int waited = 0;
        rng_in = range;
        cal_in = 1'b1;
        cal_limit = limit;
        az_in = 1'b1;
        clocks(10);
        override = !use_model;
        if (!cal_busy) mismatch("cal_busy low in an autozero with cal_in high");
        clocks(AUTOZERO_CLOCKS - 10);
        az_in = 1'b0;
        while ((az_hold || az) && waited < 20) begin
            clocks(1);
            waited++;
        end
        cal_in = 1'b0;
        cal_limit = ~limit;
        if (az_hold || az) mismatch("az still high 20 clocks after az_in fell");
        if (!cal_busy) mismatch("cal_busy low as the walk starts");
    endtask

    // Wait for the walk to end and check the re-centre clock by clock
    // az and cmp_hold close on one edge with the packet in reset and az_hold
    // low. cmp_hold opens 50 clocks later and az one clock after it, with
    // cal_busy.
    task automatic finish_walk(input string label, input int limit);
        int   waited = 0;
        logic rst_before = rst;
        logic expect_az, expect_hold;
        while (!az && waited < limit) begin
            rst_before = rst;
            clocks(1);
            waited++;
        end
        if (!az) begin
            mismatch($sformatf("the walk did not end within %0d clocks", limit));
            conclude($sformatf("%s: re-centre phases", label));
            return;
        end
        $display("bench: %s: the walk took %0d clocks, %0d up and %0d down packets",
                 label, edges - walk_start_edge, walk_up_packets, walk_down_packets);
        if (!rst_before || !rst) mismatch("the packet was not in reset as az closed");
        if (!cmp_hold || az_hold || !cal_busy || conp || conn || stp)
            mismatch($sformatf("as az closed: cmp_hold %b az_hold %b cal_busy %b conp %b conn %b stp %b",
                               cmp_hold, az_hold, cal_busy, conp, conn, stp));
        for (int k = 1; k <= RECENTRE_CLOCKS + 1; k++) begin
            clocks(1);
            expect_az = k <= RECENTRE_CLOCKS;
            expect_hold = k < RECENTRE_CLOCKS;
            if (az != expect_az || cmp_hold != expect_hold || cal_busy != expect_az || az_hold || !rst
                    || count != 16'd0)
                mismatch($sformatf("clock %0d of the re-centre: az %b cmp_hold %b cal_busy %b az_hold %b rst %b count %0d",
                                   k, az, cmp_hold, cal_busy, az_hold, rst, count));
        end
        conclude($sformatf("%s: re-centre phases, az_hold low, count zero and busy low after", label));
    endtask

    // Check the outcome that a walk left
    task automatic expect_outcome(input string label, input logic valid, input logic void_flag,
                                  input logic up, input int least, input int most);
        if (cal_busy) mismatch("cal_busy still high");
        if (cal_valid != valid || cal_void != void_flag)
            mismatch($sformatf("cal_valid %b cal_void %b, expected %b and %b", cal_valid, cal_void, valid, void_flag));
        if (valid && (cal_up != up || cal_count < 17'(least) || cal_count > 17'(most)))
            mismatch($sformatf("cal_up %b cal_count %0d, expected %b and %0d to %0d", cal_up, cal_count, up, least, most));
        if (!valid && (cal_up || cal_count != 0)) mismatch($sformatf("no result, yet cal_up %b cal_count %0d", cal_up, cal_count));
        conclude(label);
    endtask

    // Script high reads of one comparator in a run of pairs
    task automatic high_reads(ref int script[int], input logic up, input int first, input int last);
        for (int pair = first; pair <= last; pair++) script[pair] = up ? HIGH_UP : HIGH_DOWN;
    endtask

    // Script a trip that ends a run of high reads long enough to confirm it
    task automatic confirmed_trip(ref int script[int], input logic up, input int pair);
        high_reads(script, up, pair - CONFIRM_READS + 1, pair - 1);
        script[pair] = up ? TRIP_UP : TRIP_DOWN;
    endtask

    // Script two later down trips that give spans of 40 and 41 pairs
    // A confirmed first trip at pair first starts the span 15 pairs back.
    task automatic down_spans(ref int script[int], input int first);
        script[first + 25] = TRIP_DOWN;
        script[first + 66] = TRIP_DOWN;
    endtask

    // Drive a walk through the comparator overrides and follow its packets
    // script maps a pair to the read forced in it: the down comparator high at
    // the read between its packets, the up comparator high at the read after
    // it, or both between them. The task expects an extra down packet after
    // each down trip and an extra up packet after each up trip, none after a
    // high read alone, checks each packet's direction against that, and counts
    // the pairs until the walk ends.
    task automatic scripted_walk(input int script[int], output int pairs);
        int   waited;
        int   action = 0;
        int   wrong = 0;
        int   next = 0;
        logic extra_up = 1'b0;
        logic raise_up, raise_dn;
        pairs = 0;
        forever begin
            waited = 0;
            while (!(conp || conn) && !az && waited < 20) begin
                clocks(1);
                waited++;
            end
            if (az) break;
            if (!(conp || conn)) begin
                mismatch("no walk packet and no re-centre");
                break;
            end

            // Check the packet, and choose the comparator to raise for its read
            raise_up = 1'b0;
            raise_dn = 1'b0;
            case (next)
                0: begin
                    if (!conp) wrong++;
                    pairs++;
                    action = script.exists(pairs) ? script[pairs] : 0;
                    raise_dn = action == TRIP_DOWN || action == TRIP_BOTH || action == HIGH_DOWN;
                    raise_up = action == TRIP_BOTH;
                    next = 1;
                end
                1: begin
                    if (!conn) wrong++;
                    raise_up = action == TRIP_UP || action == HIGH_UP;
                    extra_up = action == TRIP_UP;
                    next = (action == TRIP_DOWN || action == TRIP_UP) ? 2 : 0;
                end
                default: begin
                    if (conp != extra_up) wrong++;
                    next = 0;
                end
            endcase
            clocks(10);
            override_up = raise_up;
            override_dn = raise_dn;
            clocks(2);
            override_up = 1'b0;
            override_dn = 1'b0;
        end
        if (wrong != 0) mismatch($sformatf("%0d walk packets in the wrong direction", wrong));
    endtask

    // Check a scripted walk's outcome and length
    task automatic scripted_case(input string label, input int script[int], input logic [1:0] limit,
                                 input logic valid, input logic void_flag, input logic up, input int result,
                                 input int expected_pairs);
        int pairs;
        calibrate(1'b0, limit, 1'b0);
        scripted_walk(script, pairs);
        finish_walk(label, 20);
        if (pairs != expected_pairs) mismatch($sformatf("%0d pairs, expected %0d", pairs, expected_pairs));
        expect_outcome($sformatf("%s: outcome and pairs", label), valid, void_flag, up, result, result);
        clocks(10);
    endtask

    // Walk around the model with unequal steps
    // With d = s_up - s_dn, the spans end on down trips for d > 0, where each
    // span's extra packet takes back K d = s_dn, and on up trips for d < 0,
    // where it takes back s_up, so K is that step over |d| within one count.
    // The model's trip levels are 0.3 V. Where a step exceeds them, the extra
    // packet lands the output past the other level by up to twice the excess,
    // and a confirmation of 16 reads carries it 16 |d| further, so the output
    // stays within the larger step, twice its excess and 17 |d|.
    task automatic model_walk(input logic range, input real up_step, input real down_step);
        real   d = up_step - down_step;
        real   size = d < 0.0 ? -d : d;
        real   expected = (d < 0.0 ? up_step : down_step) / size;
        real   largest = up_step > down_step ? up_step : down_step;
        real   excess = largest > STEP_VOLTS ? largest - STEP_VOLTS : 0.0;
        real   bound = largest + 2.0 * excess + 17.0 * size + 1e-3;
        real   gain = range ? 8.0 : 2.0;
        string label = $sformatf("model, gain %0d, steps %.2f and %.2f mV", range ? 8 : 2,
                                 1e3 * up_step, 1e3 * down_step);
        string trips;
        set_steps(up_step, down_step);
        vin = 0.0;
        calibrate(range, 2'd0, 1'b1);
        finish_walk(label, int'(40.0 * (5.0 * expected + 100.0)));
        if (d < 0.0) trips = "up";
        else trips = "down";
        expect_outcome($sformatf("%s: K is the span's step over |d| = %.1f within one count, spans on %s trips",
                                 label, expected, trips),
                       1'b1, 1'b0, d < 0.0, int'($floor(expected - 1.0)), int'($ceil(expected + 1.0)));
        $display("bench: %s: cal_count %0d, cal_up %b, output from %.4f to %.4f V", label, cal_count, cal_up,
                 walk_low, walk_high);

        if (walk_high > bound || walk_low < -bound)
            mismatch($sformatf("the output reached %.4f and %.4f V, beyond %.4f V", walk_low, walk_high, bound));
        if (walk_faults != 0 || shape_faults != 0 || spacing_faults != 0)
            mismatch($sformatf("%0d fold or count, %0d phase and %0d spacing faults in the walk",
                               walk_faults, shape_faults, spacing_faults));
        conclude($sformatf("%s: the walk stays in the window with fold phases and no fold or count", label));

        // Fold normally from count zero after the re-centre
        clocks(5);
        ramp(1.5 * STEP_VOLTS / gain, 1500.0);
        clocks(50);
        if (count != 16'd1 || cal_valid != 1'b1) mismatch($sformatf("count %0d, cal_valid %b after a 1.5-step ramp", count, cal_valid));
        conclude($sformatf("%s: the first fold after the re-centre leaves count 1, the result held", label));
        set_steps(STEP_VOLTS, STEP_VOLTS);
        override = 1'b1;
        vin = 0.0;
        autozero(1'b0);
        if (cal_valid || cal_void || cal_count != 0) mismatch("the next autozero left the result");
        conclude($sformatf("%s: the next autozero clears the result", label));
    endtask

    // Check an az_in request during the walk and during the re-centre
    task automatic autozero_in_walk();
        int script[int];
        int pairs;
        int waited;

        // Request an autozero in the walk, with cal_in low
        calibrate(1'b0, 2'd0, 1'b0);
        clocks(300);
        az_in = 1'b1;
        waited = 0;
        while (!az_hold && waited < 10) begin
            clocks(1);
            waited++;
        end
        if (waited != 3) mismatch($sformatf("az_hold rose %0d clocks after az_in, not 3", waited));
        if (!cal_void || cal_valid || cal_busy || !az || !rst || conp || conn || stp)
            mismatch($sformatf("cal_void %b cal_valid %b cal_busy %b az %b rst %b as az_hold rose",
                               cal_void, cal_valid, cal_busy, az, rst));
        clocks(AUTOZERO_CLOCKS);
        az_in = 1'b0;
        clocks(20);
        if (!cal_void || cal_busy) mismatch("cal_void low or cal_busy high after the autozero that the request started");
        pulse_fold(1'b1);
        if (!fold_valid || count != 16'd1) mismatch("no fold from count zero after that autozero");
        clocks(20);
        if (!cal_void) mismatch("cal_void fell before the next autozero");
        conclude("void: az_in in the walk starts a normal autozero and holds cal_void until the next one");
        autozero(1'b0);
        if (cal_void) mismatch("cal_void still high after the next autozero");
        conclude("void: the next autozero clears cal_void");

        // Request one in the re-centre of a walk that turned back
        confirmed_trip(script, 1'b0, 32);
        confirmed_trip(script, 1'b1, 64);
        calibrate(1'b0, 2'd0, 1'b0);
        scripted_walk(script, pairs);
        clocks(20);
        az_in = 1'b1;
        clocks(AUTOZERO_CLOCKS);
        az_in = 1'b0;
        clocks(20);
        if (!cal_void || cal_valid || cal_busy) mismatch($sformatf("cal_void %b cal_valid %b cal_busy %b", cal_void, cal_valid, cal_busy));
        conclude("void: az_in in the re-centre voids the calibration");

        // Request one in the walk with cal_in high, so a new calibration replaces the void
        script.delete();
        confirmed_trip(script, 1'b0, 32);
        down_spans(script, 32);
        calibrate(1'b0, 2'd0, 1'b0);
        clocks(100);
        calibrate(1'b0, 2'd0, 1'b0);
        if (!cal_void) mismatch("cal_void low in the calibration after the request");
        scripted_walk(script, pairs);
        finish_walk("void then a new calibration", 20);
        expect_outcome("void: a calibration that the request started replaces the void with its result",
                       1'b1, 1'b0, 1'b0, 41, 41);
        autozero(1'b0);
    endtask

    // Check a reset asserted in the middle of a walk and its release
    task automatic reset_in_walk();
        int edge_index;
        calibrate(1'b0, 2'd0, 1'b0);
        clocks(200);

        // Assert rst_n a quarter clock after an edge
        @(posedge clk);
        #(HALF_CLOCK_NS / 2);
        rst_n = 1'b0;
        #1;
        if (az_hold || cmp_hold || az || conp || conn || stp || !rst || rng || fold_valid || fold_up || overload
                || count != 0 || stamp != 0 || stamp_wrap || cal_busy || cal_valid || cal_void || cal_up
                || cal_count != 0)
            mismatch("an output not at its reset level 1 ns after rst_n fell between edges");
        conclude("reset in the walk: rst_n sets every output at once, between clock edges");
        clocks(3);

        // Release it with a comparator high, and see the fold decided on the fourth edge
        // The synchroniser holds the logic in reset for two edges, the comparator
        // synchroniser takes the third and the decision the fourth.
        rst_n = 1'b1;
        override_up = 1'b1;
        edge_index = 0;
        repeat (5) begin
            clocks(1);
            edge_index++;
            if (fold_valid != (edge_index == 4)) mismatch($sformatf("fold_valid %b after edge %0d of the release", fold_valid, edge_index));
            if (edge_index == 4 && stamp != 24'd1) mismatch($sformatf("stamp %0d at the first decision, not 1", stamp));
        end
        override_up = 1'b0;
        if (cal_busy || cal_valid || cal_void) mismatch("calibration outputs high after the reset");
        conclude("reset synchroniser: the logic leaves reset on the second edge after rst_n rises");
        clocks(20);
        autozero(1'b0);
    endtask

    // Run the calibration cases around the model and through the overrides
    task automatic calibration_cases();
        int script[int];

        // Check that cal off left everything as it was
        if (busy_clocks != 0 || calibration_outputs != 0 || hold_faults != 0)
            mismatch($sformatf("%0d busy clocks, %0d clocks of calibration results and %0d cmp_hold faults with cal off",
                               busy_clocks, calibration_outputs, hold_faults));
        conclude("cal off: cal_busy and the results stay low and cmp_hold follows az_hold");

        // Walk with the steps at the trip levels, d at the specification's 0.3 %
        $display("bench: calibration walks around the model");
        model_walk(1'b0, STEP_VOLTS + 0.45e-3, STEP_VOLTS - 0.45e-3);
        model_walk(1'b1, STEP_VOLTS - 0.45e-3, STEP_VOLTS + 0.45e-3);

        // Walk with the steps 1 to 3 mV above the trip levels, both signs of d
        // The extra packet after a trip then lands past the other trip level,
        // where that comparator reads high for 2 (s - T) / |d| pairs, up to
        // 40 pairs at K near 2000.
        model_walk(1'b0, STEP_VOLTS + 2.45e-3, STEP_VOLTS + 1.55e-3);
        model_walk(1'b0, STEP_VOLTS + 1.55e-3, STEP_VOLTS + 2.45e-3);
        model_walk(1'b0, STEP_VOLTS + 1.075e-3, STEP_VOLTS + 0.925e-3);
        model_walk(1'b1, STEP_VOLTS + 0.925e-3, STEP_VOLTS + 1.075e-3);
        model_walk(1'b0, STEP_VOLTS + 3.15e-3, STEP_VOLTS + 2.85e-3);
        model_walk(1'b0, STEP_VOLTS + 2.85e-3, STEP_VOLTS + 3.15e-3);

        // Script the walks through the overrides
        // Each comparator arms after 16 low reads running, so the first trip
        // comes at pair 32 at the earliest, at the end of 16 high reads from
        // pair 17, and the span after it counts from pair 17. The same
        // comparator then re-arms after 16 low reads and trips at its next
        // high read.
        $display("bench: calibration walks through the overrides");
        confirmed_trip(script, 1'b0, 32);
        down_spans(script, 32);
        scripted_case("two down spans of 40 and 41 pairs give their mean", script, 2'd0, 1'b1, 1'b0, 1'b0, 41, 98);
        script.delete();
        confirmed_trip(script, 1'b1, 32);
        script[77] = TRIP_UP;
        script[136] = TRIP_UP;
        scripted_case("two up spans of 60 and 59 pairs give their mean", script, 2'd0, 1'b1, 1'b0, 1'b1, 60, 136);
        script.delete();
        confirmed_trip(script, 1'b0, 32);
        script[57] = TRIP_DOWN;
        script[93] = TRIP_DOWN;
        scripted_case("void: spans of 40 and 36 pairs disagree beyond 1 + 40/16", script, 2'd0, 1'b0, 1'b1, 1'b0, 0, 93);
        script[93] = 0;
        scripted_case("void: a second span past 43 pairs cannot agree with 40", script, 2'd0, 1'b0, 1'b1, 1'b0, 0, 100);
        confirmed_trip(script, 1'b1, 89);
        scripted_case("void: the up comparator confirmed after a full down span", script, 2'd0, 1'b0, 1'b1, 1'b0, 0, 89);
        script.delete();
        confirmed_trip(script, 1'b0, 32);
        script[35] = TRIP_BOTH;
        scripted_case("void: both comparators high in the walk", script, 2'd0, 1'b0, 1'b1, 1'b0, 0, 35);
        script.delete();
        confirmed_trip(script, 1'b0, 32);
        confirmed_trip(script, 1'b1, 64);
        scripted_case("a walk that turns back before its first full span gives no result and no flag",
                      script, 2'd0, 1'b0, 1'b0, 1'b0, 0, 64);

        // Script the reads that must not count as trips
        script.delete();
        high_reads(script, 1'b0, 17, 24);
        high_reads(script, 1'b0, 26, 40);
        script[41] = TRIP_DOWN;
        down_spans(script, 41);
        scripted_case("a low read in a run of high reads starts the confirmation again", script, 2'd0,
                      1'b1, 1'b0, 1'b0, 41, 107);
        script.delete();
        confirmed_trip(script, 1'b0, 32);
        high_reads(script, 1'b1, 33, 39);
        high_reads(script, 1'b1, 41, 56);
        down_spans(script, 32);
        scripted_case("one low read of the other comparator past its level does not arm it", script, 2'd0,
                      1'b1, 1'b0, 1'b0, 41, 98);
        script.delete();
        confirmed_trip(script, 1'b0, 32);
        high_reads(script, 1'b1, 33, 56);
        down_spans(script, 32);
        scripted_case("the other comparator high for 24 reads after the first trip gets no nudge", script, 2'd0,
                      1'b1, 1'b0, 1'b0, 41, 98);

        // Script a nudge, which gets an extra packet like a trip but counts no span
        script.delete();
        high_reads(script, 1'b0, 1, 15);
        script[16] = TRIP_DOWN;
        confirmed_trip(script, 1'b0, 48);
        down_spans(script, 48);
        scripted_case("a comparator high from the start is nudged once, at its 16th read", script, 2'd0,
                      1'b1, 1'b0, 1'b0, 41, 114);

        $display("bench: autozero requests and reset in the calibration");
        autozero_in_walk();
        reset_in_walk();

        errors = walk_faults;
        conclude("walk packets raise no fold_valid and leave count at zero");
        errors = shape_faults;
        conclude("walk packets keep the fold phases");
        errors = spacing_faults;
        conclude("walk packets follow each other every 13 clocks, the first 3 clocks after az opens");
        errors = hold_faults;
        conclude("cmp_hold differs from az_hold only in a re-centre");
    endtask

    // Walk to each K_max through the overrides
    // With no trip the walk ends after K_max pairs with no result. A first
    // span of 5000 pairs at K_max 8192 leaves no room for a second, so its
    // count is the result, and one of 40000 at 65536 shows the count's width.
    // Each span counts from the first of the 16 high reads that confirm the
    // first trip.
    task automatic walk_limits();
        int script[int];
        for (int limit = 0; limit < 4; limit++) begin
            scripted_case($sformatf("K_max %0d reached before a full span", 1 << (13 + limit)), script,
                          2'(limit), 1'b0, 1'b0, 1'b0, 0, 1 << (13 + limit));
        end
        confirmed_trip(script, 1'b0, 32);
        script[5017] = TRIP_DOWN;
        scripted_case("K_max 8192 reached with no room for a second span", script, 2'd0, 1'b1, 1'b0, 1'b0, 5000, 8192);
        script.delete();
        confirmed_trip(script, 1'b1, 32);
        script[40017] = TRIP_UP;
        scripted_case("K_max 65536 reached after a span of 40000", script, 2'd3, 1'b1, 1'b0, 1'b1, 40000, 65536);
        errors = shape_faults + spacing_faults + walk_faults;
        conclude("the long walks keep the fold phases, spacing, no fold and count zero");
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
        wait (edges > (LONG_PART ? TIMER_CLOCKS + 10000 : 2000000));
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

        if (LONG_PART) begin
            $display("bench: calibration walks to each K_max");
            walk_limits();
            $display("bench: stamp rollover");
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

            calibration_cases();
        end

        watched_rules();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
