// Colfold model harness: the sequencer RTL around the real-number model

`timescale 1ns/1ps

module colfold_harness;

    localparam real CLOCK_NS = 20.0;
    localparam real RESET_NS = 51.0;
    localparam real AZ_START_NS = 100.0;
    localparam real AZ_LENGTH_NS = 2000.0;
    localparam real SINE_TAIL_NS = 20000.0;
    localparam real RAMP_TAIL_NS = 1000.0;
    localparam real PAIR_CLOCKS = 26.0;
    localparam real RECENTRE_MARGIN_CLOCKS = 1000.0;
    localparam real PI = 3.14159265358979323846;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        az_in = 1'b0;
    logic        rng_in = 1'b0;
    logic        cal_in = 1'b0;
    logic [1:0]  cal_limit_in = 2'd0;
    real         vin = 0.0;
    real         vout;
    logic        cmp_up, cmp_dn;
    logic        az_hold, cmp_hold, az, conp, conn, stp, rst, rng;
    logic        fold_valid, fold_up, overload, stamp_wrap;
    logic        cal_busy, cal_valid, cal_void, cal_up;
    logic [16:0] cal_count;
    logic [15:0] count;
    logic [23:0] stamp;

    // Stimulus, SI units, read from plusargs
    // The start is +start_delay after az opens, or after the calibration ends
    // when +cal=1, because +delay is the model's comparator delay. The input
    // stays at +hold_volts until then.
    real   amplitude = 0.0;
    real   frequency = 0.0;
    real   periods = 0.0;
    real   start_delay = 100.0e-9;
    real   ramp_volts = 0.0;
    real   ramp_time = 0.0;
    real   hold_volts = 0.0;
    int    range_gain = 2;
    int    cal = 0;
    int    cal_limit = 0;
    string record_path = "";
    string edges_path = "";
    int    record_file = 0;
    int    edges_file = 0;
    logic  sine = 1'b0;
    logic  ramp = 1'b0;

    // Timing read as the run goes
    real   az_release_ns = -1.0;
    real   az_open_ns = -1.0;
    real   busy_rise_ns = -1.0;
    real   busy_fall_ns = -1.0;
    real   busy_limit_ns = 0.0;
    real   origin_ns = -1.0;
    real   start_ns = -1.0;
    real   stop_ns = 0.0;
    int    folds = 0;
    int    wraps = 0;
    int    up_edges = 0;
    int    down_edges = 0;

    colfold_sequencer sequencer (
        .clk        (clk),
        .rst_n      (rst_n),
        .az_in      (az_in),
        .rng_in     (rng_in),
        .cal_in     (cal_in),
        .cal_limit  (cal_limit_in),
        .cmp_up     (cmp_up),
        .cmp_dn     (cmp_dn),
        .az_hold    (az_hold),
        .cmp_hold   (cmp_hold),
        .az         (az),
        .conp       (conp),
        .conn       (conn),
        .stp        (stp),
        .rst        (rst),
        .rng        (rng),
        .fold_valid (fold_valid),
        .fold_up    (fold_up),
        .overload   (overload),
        .count      (count),
        .stamp      (stamp),
        .stamp_wrap (stamp_wrap),
        .cal_busy   (cal_busy),
        .cal_valid  (cal_valid),
        .cal_void   (cal_void),
        .cal_up     (cal_up),
        .cal_count  (cal_count)
    );

    colfold_model model (
        .vin     (vin),
        .az_hold (az_hold),
        .az      (az),
        .conp    (conp),
        .conn    (conn),
        .stp     (stp),
        .rst     (rst),
        .rng     (rng),
        .calibrating (cal_busy),
        .cmp_up  (cmp_up),
        .cmp_dn  (cmp_dn),
        .vout    (vout)
    );

    // Read the stimulus
    initial begin
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("frequency=%f", frequency));
        void'($value$plusargs("periods=%f", periods));
        void'($value$plusargs("start_delay=%f", start_delay));
        void'($value$plusargs("ramp_volts=%f", ramp_volts));
        void'($value$plusargs("ramp_time=%f", ramp_time));
        void'($value$plusargs("hold_volts=%f", hold_volts));
        void'($value$plusargs("range=%d", range_gain));
        void'($value$plusargs("record=%s", record_path));
        void'($value$plusargs("edges=%s", edges_path));
        void'($value$plusargs("cal=%d", cal));
        void'($value$plusargs("cal_limit=%d", cal_limit));
        sine = frequency > 0.0;
        ramp = ramp_time > 0.0;
        if (sine && ramp)
            $fatal(1, "colfold_harness: give a sine (+frequency) or a ramp (+ramp_time), not both");
        if (sine && (periods <= 0.0 || amplitude < 0.0))
            $fatal(1, "colfold_harness: a sine needs +periods above zero and +amplitude not negative");
        if (range_gain != 2 && range_gain != 8)
            $fatal(1, "colfold_harness: +range must be 2 or 8, not %0d", range_gain);
        if (start_delay < 0.0)
            $fatal(1, "colfold_harness: +start_delay must not be negative");
        if ((cal != 0 && cal != 1) || cal_limit < 0 || cal_limit > 3)
            $fatal(1, "colfold_harness: +cal must be 0 or 1 and +cal_limit 0 to 3, not %0d and %0d", cal, cal_limit);
        rng_in = range_gain == 8;
        cal_in = cal == 1;
        cal_limit_in = 2'(cal_limit);

        // Bound the calibration by its pairs, with room for the re-centre
        busy_limit_ns = (real'(1 << (13 + cal_limit)) * PAIR_CLOCKS + RECENTRE_MARGIN_CLOCKS) * CLOCK_NS;
        vin = hold_volts;

        // Open the record and the edge list
        if (record_path != "") begin
            record_file = $fopen(record_path, "w");
            if (record_file == 0) $fatal(1, "colfold_harness: cannot write %s", record_path);
            $fdisplay(record_file, "# Colfold model record");
            $fdisplay(record_file, "clock %.6e", CLOCK_NS * 1.0e-9);
        end
        if (edges_path != "") begin
            edges_file = $fopen(edges_path, "w");
            if (edges_file == 0) $fatal(1, "colfold_harness: cannot write %s", edges_path);
            $fdisplay(edges_file, "# comparator rising edges: up|down, time in s");
        end
        $display("colfold_harness: %0s, range %0d, hold %g V, calibration %0d, K_max %0d",
                 sine ? "sine" : (ramp ? "ramp" : "hold"), range_gain, hold_volts, cal, 1 << (13 + cal_limit));
    end

    // Clock at 50 MHz, rising edges at 10 ns and every 20 ns after
    initial begin
        #(CLOCK_NS / 2.0);
        forever begin
            clk = !clk;
            #(CLOCK_NS / 2.0);
        end
    end

    // Release reset and request autozero for 2 us
    initial begin
        #(RESET_NS) rst_n = 1'b1;
        #(AZ_START_NS - RESET_NS) az_in = 1'b1;
        #(AZ_LENGTH_NS) az_in = 1'b0;
    end

    // Take the stamp origin: the edge where the timer leaves zero
    // A fold decided on an edge k clocks after it carries stamp k.
    always @(sequencer.timer) begin
        if (origin_ns < 0.0 && sequencer.timer == 24'd1) origin_ns = $realtime;
    end

    // Take the zero as az first opens
    always @(negedge az) begin
        if (az_release_ns < 0.0) begin
            az_release_ns = $realtime;
            if (record_file != 0) $fdisplay(record_file, "zero %.9e", vin);
            $display("colfold_harness: az opened at %.3f ns with vin %.9e V", az_release_ns, vin);
            if (!cal_in) begin
                begin_record();
            end else begin
                #1.0;
                if (!cal_busy)
                    $fatal(1, "colfold_harness: calibration requested, but cal_busy was low when az opened");
            end
        end
    end

    // Time the calibration, and begin the record as it ends
    always @(posedge cal_busy) begin
        if (busy_rise_ns < 0.0) busy_rise_ns = $realtime;
    end
    always @(negedge cal_busy) begin
        if (cal_in && busy_fall_ns < 0.0 && busy_rise_ns >= 0.0) begin
            busy_fall_ns = $realtime;
            begin_record();
        end
    end

    // Fail a calibration that outlasts its bound
    initial begin
        wait (busy_rise_ns >= 0.0);
        /* verilator lint_off ZERODLY */
        #(busy_limit_ns);
        /* verilator lint_on ZERODLY */
        if (busy_fall_ns < 0.0)
            $fatal(1, "colfold_harness: cal_busy still high %.0f ns after it rose", busy_limit_ns);
    end

    // Place the stimulus after az opens for the record, and write the cal line
    // The calibration's outputs settle on the clock edge on which az falls, so
    // they are read a nanosecond later.
    task automatic begin_record();
        az_open_ns = $realtime;
        start_ns = az_open_ns + start_delay * 1.0e9;
        if (sine)      stop_ns = start_ns + periods / frequency * 1.0e9 + SINE_TAIL_NS;
        else if (ramp) stop_ns = start_ns + ramp_time * 1.0e9 + RAMP_TAIL_NS;
        else           stop_ns = start_ns + RAMP_TAIL_NS;
        #1.0;
        if (record_file != 0 && cal_valid && cal_up)
            $fdisplay(record_file, "cal %0d up", cal_count);
        if (record_file != 0 && cal_valid && !cal_up)
            $fdisplay(record_file, "cal %0d down", cal_count);
        if (record_file != 0 && !cal_valid)
            $fdisplay(record_file, "cal none");
        $display("colfold_harness: record from az opening at %.3f ns, stimulus from %.3f ns to %.3f ns",
                 az_open_ns, start_ns, stop_ns);
    endtask

    // Drive the input every nanosecond, a quarter nanosecond before the model reads it
    initial begin
        real now_ns;
        real since_s;
        #0.25;
        forever begin
            now_ns = $realtime;
            if (start_ns >= 0.0 && now_ns >= start_ns) begin
                since_s = (now_ns - start_ns) * 1.0e-9;
                if (sine)
                    vin = hold_volts + amplitude * $sin(2.0 * PI * frequency * since_s);
                else if (ramp)
                    vin = hold_volts + ramp_volts * (since_s < ramp_time ? since_s / ramp_time : 1.0);
            end
            #1.0;
        end
    end

    // Write each fold, and a wrap after any fold of the same clock
    always @(posedge clk) begin
        if (fold_valid) begin
            folds = folds + 1;
            if (record_file != 0 && fold_up)
                $fdisplay(record_file, "fold %0d %0d up", stamp, $signed(count));
            if (record_file != 0 && !fold_up)
                $fdisplay(record_file, "fold %0d %0d down", stamp, $signed(count));
        end
        if (stamp_wrap) begin
            wraps = wraps + 1;
            if (record_file != 0) $fdisplay(record_file, "wrap");
        end
    end

    // Write the comparators' rising edges
    // Read $realtime into a variable before any arithmetic, because Verilator
    // rounds $realtime to the time unit inside an expression.
    always @(posedge cmp_up) begin
        real when_s;
        when_s = $realtime;
        when_s = when_s * 1.0e-9;
        up_edges = up_edges + 1;
        if (edges_file != 0) $fdisplay(edges_file, "up %.12e", when_s);
    end
    always @(posedge cmp_dn) begin
        real when_s;
        when_s = $realtime;
        when_s = when_s * 1.0e-9;
        down_edges = down_edges + 1;
        if (edges_file != 0) $fdisplay(edges_file, "down %.12e", when_s);
    end

    // Report progress, and finish after the stimulus
    initial begin
        real now_ns;
        real next_report;
        next_report = 0.1;
        wait (stop_ns > 0.0);
        now_ns = $realtime;
        while (now_ns < stop_ns) begin
            /* verilator lint_off ZERODLY */
            #(stop_ns - now_ns < 1000.0 ? stop_ns - now_ns : 1000.0);
            /* verilator lint_on ZERODLY */
            now_ns = $realtime;
            if ((now_ns - start_ns) / (stop_ns - start_ns) >= next_report) begin
                $display("colfold_harness: %.0f %% at %.1f us, %0d folds", 100.0 * next_report, now_ns / 1000.0, folds);
                next_report = next_report + 0.1;
            end
        end
        if (record_file != 0) $fclose(record_file);
        if (edges_file != 0) $fclose(edges_file);
        $display("az_release_s = %.12e", az_release_ns * 1.0e-9);
        $display("az_open_s = %.12e", az_open_ns * 1.0e-9);
        $display("cal = %0d", cal);
        $display("cal_valid = %0d", cal_valid);
        $display("cal_void = %0d", cal_void);
        $display("cal_up = %0d", cal_up);
        $display("cal_count = %0d", cal_count);
        $display("cal_busy_s = %.12e", cal_in ? (busy_fall_ns - busy_rise_ns) * 1.0e-9 : 0.0);
        $display("stamp_origin_s = %.12e", origin_ns * 1.0e-9);
        $display("start_s = %.12e", start_ns * 1.0e-9);
        $display("stop_s = %.12e", stop_ns * 1.0e-9);
        $display("folds = %0d", folds);
        $display("wraps = %0d", wraps);
        $display("up_edges = %0d", up_edges);
        $display("down_edges = %0d", down_edges);
        $display("overload = %0d", overload);
        $finish;
    end

endmodule
