// Colfold channel real-number model

`timescale 1ns/1ps

module colfold_model (
    input  real  vin,
    input  logic az_hold, az, conp, conn, stp, rst, rng,
    input  logic calibrating,
    output logic cmp_up, cmp_dn,
    output real  vout
);

    // The model steps every nanosecond, half a nanosecond off the clock edges,
    // and also at every change of the phases, so a fold starts on its edge.
    localparam real STEP_NS = 1.0;

    // Noise band
    // The noise is a first-order spectrum with its corner at +noise_corner,
    // sized so that its rms from 312.5 Hz to 20 kHz equals +noise. The model
    // benches fit the corner to the noise bench's output noise in the band and
    // up to 1 GHz. The comparators read the output at every crossing, so the
    // noise above the band moves the fold times too.
    localparam real BAND_LOW_HZ = 312.5;
    localparam real BAND_HIGH_HZ = 20.0e3;
    localparam real PI = 3.14159265358979323846;

    // Parameters, SI units, read from plusargs
    real gain2 = 2.0;
    real gain8 = 8.0;
    real trip_up = 0.3;
    real trip_down = 0.3;
    real delay = 12.0e-9;
    real step_up = 0.3;
    real step_down = 0.3;
    real tau = 10.0e-9;
    real dead_time = 0.0;
    real drift = 0.0;
    real noise = 0.0;
    real noise_corner = 0.0;
    real packet_noise = 0.0;
    real cal_error = 0.0;
    real match_drift = 0.0;
    int  seed = 1;

    // State
    real         zero = 0.0;
    real         released_ns = 0.0;
    real         match_now = 0.0;
    real         folded = 0.0;
    real         target = 0.0;
    real         arriving = 0.0;
    real         arrival_ns = -1.0;
    real         last_ns = 0.0;
    real         noise_now = 0.0;
    real         noise_sigma = 0.0;
    real         noise_pole = 0.0;
    real         up_margin = 0.0;
    real         down_margin = 0.0;
    logic        up_level = 1'b0;
    logic        down_level = 1'b0;
    logic        delivering = 1'b0;
    logic        holding = 1'b1;
    logic        storing = 1'b1;
    logic        tick = 1'b0;
    logic        last_tick = 1'b0;
    logic [63:0] random_state;

    // Draw a uniform number in (0, 1) from a 64-bit xorshift
    function automatic real uniform();
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 7);
        random_state = random_state ^ (random_state << 17);
        return (real'(random_state[63:11]) + 0.5) / 9007199254740992.0;
    endfunction

    // Draw a unit Gaussian by Box-Muller
    function automatic real gaussian();
        real radius;
        real angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * PI * uniform();
        return radius * $cos(angle);
    endfunction

    // Read the parameters
    initial begin
        void'($value$plusargs("gain2=%f", gain2));
        void'($value$plusargs("gain8=%f", gain8));
        void'($value$plusargs("trip_up=%f", trip_up));
        void'($value$plusargs("trip_down=%f", trip_down));
        void'($value$plusargs("delay=%f", delay));
        void'($value$plusargs("step_up=%f", step_up));
        void'($value$plusargs("step_down=%f", step_down));
        void'($value$plusargs("tau=%f", tau));
        void'($value$plusargs("dead_time=%f", dead_time));
        void'($value$plusargs("drift=%f", drift));
        void'($value$plusargs("noise=%f", noise));
        void'($value$plusargs("noise_corner=%f", noise_corner));
        void'($value$plusargs("packet_noise=%f", packet_noise));
        void'($value$plusargs("cal_error=%f", cal_error));
        void'($value$plusargs("match_drift=%f", match_drift));
        void'($value$plusargs("seed=%d", seed));
        if (tau <= 0.0 || dead_time < 0.0 || dead_time > 200.0e-9 || delay < 2.0e-9 || noise < 0.0 || packet_noise < 0.0)
            $fatal(1, "colfold_model: tau must be positive, dead_time 0 to 200 ns, delay at least 2 ns and the noises not negative");
        if (noise > 0.0 && !(noise_corner > BAND_HIGH_HZ && noise_corner < 0.05 / (STEP_NS * 1.0e-9)))
            $fatal(1, "colfold_model: +noise needs a +noise_corner above the band and under 50 MHz, not %g Hz",
                   noise_corner);

        // Size the filtered noise so that its rms in the band equals noise
        // A first-order spectrum S0 / (1 + (f/fc)^2) holds S0 fc (atan(fH/fc) - atan(fL/fc))
        // in the band and S0 fc pi/2 in all.
        if (noise > 0.0) begin
            noise_sigma = noise * $sqrt((PI / 2.0)
                / ($atan(BAND_HIGH_HZ / noise_corner) - $atan(BAND_LOW_HZ / noise_corner)));
            noise_pole = $exp(-2.0 * PI * noise_corner * STEP_NS * 1.0e-9);
        end
        random_state = 64'h9E3779B97F4A7C15 ^ 64'(seed);
        if (random_state == 64'd0) random_state = 64'd1;
        noise_now = noise_sigma * gaussian();

        $display("colfold_model: gain %g and %g, trips %g and %g V, delay %g s, steps %g and %g V, dead time %g s, tau %g s, drift %g V/s, noise %g V to %g Hz, seed %0d",
                 gain2, gain8, trip_up, trip_down, delay, step_up, step_down, dead_time, tau, drift, noise, noise_corner, seed);
        $display("colfold_model: packet noise %g V, walk's match error %g V, match drift %g V/s",
                 packet_noise, cal_error, match_drift);
    end

    // Tick every nanosecond, off the clock edges
    initial begin
        #(STEP_NS / 2.0);
        forever begin
            tick = !tick;
            #(STEP_NS);
        end
    end

    // Step the channel on every tick and phase change
    always @(tick or az_hold or az or conp or conn or stp or rst or rng) begin
        real now_ns;
        real elapsed_ns;
        real gain;
        real since_s;
        real was_up_margin;
        real was_down_margin;
        logic new_up;
        logic new_down;
        now_ns = $realtime;
        elapsed_ns = now_ns - last_ns;
        gain = rng ? gain8 : gain2;

        // Draw the noise on the ticks
        if (tick != last_tick && noise > 0.0)
            noise_now = noise_pole * noise_now
                      + $sqrt(1.0 - noise_pole * noise_pole) * noise_sigma * gaussian();
        last_tick = tick;

        // Settle the output toward the level of the folds so far
        // A packet's charge reaches the output a dead time after it connects,
        // while the bottom plates step and the amplifier slews, and the output
        // then settles with the time constant tau.
        if (elapsed_ns > 0.0) begin
            if (arrival_ns >= 0.0 && arrival_ns <= now_ns) begin
                folded = target + (folded - target) * $exp(-(arrival_ns - last_ns) * 1.0e-9 / tau);
                target = target + arriving;
                folded = target + (folded - target) * $exp(-(now_ns - arrival_ns) * 1.0e-9 / tau);
                arrival_ns = -1.0;
            end else begin
                folded = target + (folded - target) * $exp(-elapsed_ns * 1.0e-9 / tau);
            end
        end
        last_ns = now_ns;

        // Take the time at which the amplifier's offset store opens
        // The window centre and the up/down difference drift from here on. The
        // re-centre after a calibration keeps az_hold low, so it does not restart them.
        if (az_hold) begin
            storing = 1'b1;
        end else if (storing) begin
            storing = 1'b0;
            released_ns = now_ns;
        end
        since_s = (now_ns - released_ns) * 1.0e-9;

        // Start a packet
        // A packet out of reset that connects and steps moves one step of charge.
        // The output follows after the dead time, and keeps settling after the
        // packet is isolated, because the charge is already on Cf and the
        // amplifier is still answering it. The up/down difference drifts, the
        // walk's packets carry cal_error more of it than the signal's folds, and
        // every packet carries its sampled charge noise. A packet never starts
        // within a dead time of the last, but one that did would land the last
        // at once.
        if (((conp || conn) && stp && !rst) != delivering) begin
            delivering = (conp || conn) && stp && !rst;
            if (delivering) begin
                if (arrival_ns >= 0.0) target = target + arriving;
                match_now = step_up - step_down + match_drift * since_s + (calibrating ? cal_error : 0.0);
                if (conp) arriving = (step_up + step_down + match_now) / 2.0;
                else      arriving = -(step_up + step_down - match_now) / 2.0;
                if (packet_noise > 0.0) arriving = arriving + packet_noise * gaussian();
                arrival_ns = now_ns + dead_time * 1.0e9;
            end
        end

        // Hold the output at zero during autozero, and take the zero as it opens
        if (az) begin
            holding = 1'b1;
            folded = 0.0;
            target = 0.0;
            arrival_ns = -1.0;
            vout = 0.0;
        end else begin
            if (holding) begin
                holding = 1'b0;
                zero = vin;
            end
            vout = gain * (vin + noise_now - zero - drift * since_s) - folded;
        end

        // Compare, and pass each crossing on after the delay
        // The crossing time is interpolated inside the step, so the delay holds
        // to well under a nanosecond.
        was_up_margin = up_margin;
        was_down_margin = down_margin;
        up_margin = vout - trip_up;
        down_margin = -vout - trip_down;
        new_up = !az && up_margin >= 0.0;
        new_down = !az && down_margin >= 0.0;
        if (new_up != up_level) begin
            up_level = new_up;
            pass_up(delay * 1.0e9 - crossing_lead(was_up_margin, up_margin, elapsed_ns), new_up);
        end
        if (new_down != down_level) begin
            down_level = new_down;
            pass_down(delay * 1.0e9 - crossing_lead(was_down_margin, down_margin, elapsed_ns), new_down);
        end
    end

    // Set a comparator output after a delay, ns
    // A delayed nonblocking assignment rounds its delay to the time unit here, so
    // each change waits in its own process, at the 1 ps precision.
    /* verilator lint_off ZERODLY */
    task automatic pass_up(real wait_ns, logic level);
        fork
            begin
                #(wait_ns);
                cmp_up = level;
            end
        join_none
    endtask

    task automatic pass_down(real wait_ns, logic level);
        fork
            begin
                #(wait_ns);
                cmp_dn = level;
            end
        join_none
    endtask
    /* verilator lint_on ZERODLY */

    // Time from a crossing inside the last step to now, ns
    function automatic real crossing_lead(real earlier, real later, real elapsed_ns);
        if ((earlier < 0.0) == (later < 0.0) || elapsed_ns <= 0.0) return 0.0;
        return elapsed_ns * later / (later - earlier);
    endfunction

endmodule
