// Colfold fold sequencer

module colfold_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        az_in,
    input  logic        rng_in,
    input  logic        cal_in,
    input  logic [1:0]  cal_limit,
    input  logic        cmp_up,
    input  logic        cmp_dn,
    output logic        az_hold,
    output logic        cmp_hold,
    output logic        az,
    output logic        conp,
    output logic        conn,
    output logic        stp,
    output logic        rst,
    output logic        rng,
    output logic        fold_valid,
    output logic        fold_up,
    output logic        overload,
    output logic [15:0] count,
    output logic [23:0] stamp,
    output logic        stamp_wrap,
    output logic        cal_busy,
    output logic        cal_valid,
    output logic        cal_void,
    output logic        cal_up,
    output logic [16:0] cal_count
);

    // Phase of a fold, counted in clocks after the decision edge
    // The packet stays in reset between folds, so its floating top plates cannot
    // drift, and rst opens on the decision edge, one clock before connect and step.
    localparam int          CONNECT       = 7;
    localparam logic [3:0] PHASE_IDLE    = 4'd0;
    localparam logic [3:0] PHASE_CONNECT = 4'd1;
    localparam logic [3:0] PHASE_ISOLATE = 4'(1 + CONNECT);
    localparam logic [3:0] PHASE_RESET   = 4'(2 + CONNECT);
    localparam logic [3:0] PHASE_SETTLE  = 4'(4 + CONNECT);
    localparam logic [3:0] PHASE_READY   = 4'(6 + CONNECT);

    // Calibration modes
    localparam logic [1:0] MODE_FOLD     = 2'd0;
    localparam logic [1:0] MODE_WALK     = 2'd1;
    localparam logic [1:0] MODE_RECENTRE = 2'd2;

    // Walk packet that ends at the next decision point
    localparam logic [1:0] WALK_START = 2'd0;
    localparam logic [1:0] WALK_UP    = 2'd1;
    localparam logic [1:0] WALK_DOWN  = 2'd2;
    localparam logic [1:0] WALK_EXTRA = 2'd3;

    // Spans of the walk counted so far
    localparam logic [1:0] SPAN_NONE    = 2'd0;
    localparam logic [1:0] SPAN_PARTIAL = 2'd1;
    localparam logic [1:0] SPAN_FIRST   = 2'd2;

    // Ways a walk ends
    localparam logic [1:0] END_NONE   = 2'd0;
    localparam logic [1:0] END_RESULT = 2'd1;
    localparam logic [1:0] END_VOID   = 2'd2;
    localparam logic [1:0] END_EMPTY  = 2'd3;

    // Clocks that cmp_hold stays high in the re-centre
    localparam logic [5:0] RECENTRE_CLOCKS = 6'd50;

    // Earlier reads running that, with the read in hand, arm, confirm or nudge
    localparam logic [3:0] CONFIRM_READS = 4'd15;

    logic [1:0]  reset_sync;
    logic        reset_n;
    logic        up_sync;
    logic        dn_sync;
    logic [1:0]  az_sync;
    logic [3:0]  phase;
    logic [23:0] timer;
    logic        repeat_seen;
    logic        from_fold;
    logic        decide;
    logic        up_now;
    logic        dn_now;
    logic        packet_up;
    logic        cal_on;
    logic [1:0]  limit;
    logic [1:0]  mode;
    logic [1:0]  walk_packet;
    logic [1:0]  span_state;
    logic        span_up;
    logic        down_trip;
    logic        up_armed;
    logic        down_armed;
    logic [3:0]  up_highs;
    logic [3:0]  down_highs;
    logic [3:0]  up_lows;
    logic [3:0]  down_lows;
    logic        up_confirmed;
    logic        down_confirmed;
    logic        trip_down;
    logic        down_event;
    logic        up_event;
    logic        nudge_down;
    logic        nudge_up;
    logic        jump_down;
    logic        jump_up;
    logic [16:0] pairs;
    logic [16:0] span;
    logic [16:0] first_span;
    logic [16:0] pair_limit;
    logic [16:0] tolerance;
    logic [5:0]  recentre_clock;
    logic        read_between;
    logic        read_after;
    logic        walk_overload;
    logic        trip;
    logic        trip_up;
    logic        spans_agree;
    logic [17:0] span_reach;
    logic [16:0] span_mean;
    logic        new_pair;
    logic [1:0]  walk_end;

    // Synchronise the reset release
    // rst_n asserts at once and is released on the second clock edge after it rises.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    // Synchronise the comparators and the autozero request.
    // The fold registers (conp, conn, stp, count) are the second stage of the
    // comparator synchronisers, so a fold starts on the second clock edge.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            up_sync <= 1'b0;
            dn_sync <= 1'b0;
            az_sync <= 2'b00;
        end else begin
            up_sync <= cmp_up;
            dn_sync <= cmp_dn;
            az_sync <= {az_sync[0], az_in};
        end
    end

    assign up_now = up_sync;
    assign dn_now = dn_sync;
    assign decide = (phase == PHASE_IDLE) || (phase == PHASE_READY);

    // Bound the walk and the spans' agreement
    // Each packet carries a random kT/C charge of about 0.034 % of a step (0.040 %
    // at ff_hot), which walks the output by that times sqrt(2K) over a span of K
    // pairs, so a span's count spreads by about 0.05 % of K times sqrt(K): 1 % at
    // K = 400 and 6 % at 2^14. The tolerance is about four sigma of the
    // difference of two spans, K / 16 below 512 and doubling every two octaves,
    // so a void marks a moved input and not the die's own noise. Output noise
    // and a trip level drift of 2 mV move a span by far less.
    always_comb begin
        if (first_span[16:15] != 2'b00)      tolerance = 17'd1 + first_span;
        else if (first_span[14:13] != 2'b00) tolerance = 17'd1 + (first_span >> 1);
        else if (first_span[12:11] != 2'b00) tolerance = 17'd1 + (first_span >> 2);
        else if (first_span[10:9] != 2'b00)  tolerance = 17'd1 + (first_span >> 3);
        else                                 tolerance = 17'd1 + (first_span >> 4);
    end
    assign pair_limit  = 17'd1 << (5'd13 + 5'(limit));
    assign span_reach  = {1'b0, first_span} + {1'b0, tolerance};
    assign spans_agree = ({1'b0, span} <= span_reach) && ({1'b0, first_span} <= {1'b0, span} + {1'b0, tolerance});
    assign span_mean   = 17'(({1'b0, first_span} + {1'b0, span} + 18'd1) >> 1);

    // Read the comparators at a walk decision
    // The down comparator is read between the packets of a pair and the up
    // comparator after the pair, unless the down comparator jumped in it. Near
    // its level a comparator reads high and low in turn for many pairs when d is
    // small, through the output noise and the packets' kT/C charge, so reads
    // count in runs of 16. Both comparators start disarmed, and each arms after
    // 16 low reads running. The first trip, and any trip of the other
    // comparator, needs 16 high reads running while armed. After the first trip,
    // its comparator trips again at its first high read once armed, which times
    // each span.
    assign read_between   = walk_packet == WALK_UP;
    assign read_after     = walk_packet == WALK_DOWN;
    assign walk_overload  = (read_between || read_after) && up_now && dn_now;
    assign down_event     = read_between && dn_now;
    assign up_event       = read_after && !down_trip && up_now;
    assign down_confirmed = down_highs == CONFIRM_READS;
    assign up_confirmed   = up_highs == CONFIRM_READS;
    assign trip_down      = down_event && down_armed
                         && ((span_state != SPAN_NONE && !span_up) || down_confirmed);
    assign trip_up        = up_event && up_armed && ((span_state != SPAN_NONE && span_up) || up_confirmed);
    assign trip           = trip_down || trip_up;

    // Nudge a walk that starts outside its range
    // The walk starts at zero output. Where the step exceeds the trip level, zero
    // lies below the range of levels on which neither comparator trips, so the
    // down comparator reads high at once whatever d. Before the first trip, a
    // disarmed comparator high at 16 reads running gets one packet of its own
    // direction, which is not counted. The nudges alternate and close in on the
    // range from the side that d walks into. After a trip the comparators are
    // never nudged. There the extra packet lands the output past the other
    // comparator's level by up to twice the step less the trip level, and d
    // always takes it back, in about 2 (s - T) / |d| pairs, well within a span.
    assign nudge_down = down_event && !down_armed && span_state == SPAN_NONE && down_confirmed;
    assign nudge_up   = up_event && !up_armed && span_state == SPAN_NONE && up_confirmed;
    assign jump_down  = trip_down || nudge_down;
    assign jump_up    = trip_up || nudge_up;
    assign new_pair   = walk_packet == WALK_START || walk_packet == WALK_EXTRA
                     || (read_after && !down_trip && !jump_up);

    // Decide whether the walk ends here, and how
    // A turn before the first full span ends it with no result and no flag. A
    // second span already longer than the first by the tolerance cannot agree.
    // Two spans that agree give their mean, rounded, and at K_max a walk keeps
    // its first span if it has one.
    always_comb begin
        walk_end = END_NONE;
        if (walk_overload) begin
            walk_end = END_VOID;
        end else if (trip && span_state == SPAN_PARTIAL && trip_up != span_up) begin
            walk_end = END_EMPTY;
        end else if (trip && span_state == SPAN_FIRST) begin
            walk_end = (trip_up == span_up && spans_agree) ? END_RESULT : END_VOID;
        end else if (new_pair && span_state == SPAN_FIRST && {1'b0, span} >= span_reach) begin
            walk_end = END_VOID;
        end else if (new_pair && pairs == pair_limit) begin
            walk_end = (span_state == SPAN_FIRST) ? END_RESULT : END_EMPTY;
        end
    end

    // Count clocks for the fold stamp, modulo 2^24
    // stamp_wrap is high for the one clock in which the timer reads zero again. A
    // fold decided on the edge that wraps the timer carries the last stamp before
    // the wrap, so a record lists that fold ahead of the wrap.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            timer      <= '0;
            stamp_wrap <= 1'b0;
        end else begin
            timer      <= timer + 24'd1;
            stamp_wrap <= (timer == '1);
        end
    end

    // Run autozero, the fold phases and the calibration
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            az_hold        <= 1'b0;
            cmp_hold       <= 1'b0;
            az             <= 1'b0;
            conp           <= 1'b0;
            conn           <= 1'b0;
            stp            <= 1'b0;
            rst            <= 1'b1;
            rng            <= 1'b0;
            fold_valid     <= 1'b0;
            fold_up        <= 1'b0;
            overload       <= 1'b0;
            count          <= '0;
            stamp          <= '0;
            phase          <= PHASE_IDLE;
            repeat_seen    <= 1'b0;
            from_fold      <= 1'b0;
            packet_up      <= 1'b0;
            cal_on         <= 1'b0;
            limit          <= 2'd0;
            cal_busy       <= 1'b0;
            cal_valid      <= 1'b0;
            cal_void       <= 1'b0;
            cal_up         <= 1'b0;
            cal_count      <= '0;
            mode           <= MODE_FOLD;
            walk_packet    <= WALK_START;
            span_state     <= SPAN_NONE;
            span_up        <= 1'b0;
            down_trip      <= 1'b0;
            up_armed       <= 1'b0;
            down_armed     <= 1'b0;
            up_highs       <= '0;
            down_highs     <= '0;
            up_lows        <= '0;
            down_lows      <= '0;
            pairs          <= '0;
            span           <= '0;
            first_span     <= '0;
            recentre_clock <= '0;
        end else if (az_sync[1] || az_hold || (az && mode != MODE_RECENTRE)) begin
            // Hold the offset loop closed, and open az one clock after az_hold
            az_hold     <= az_sync[1];
            cmp_hold    <= az_sync[1];
            az          <= az_sync[1] || az_hold;
            rst         <= 1'b1;
            rng         <= az_sync[1] ? rng_in : rng;
            conp        <= 1'b0;
            conn        <= 1'b0;
            stp         <= 1'b0;
            fold_valid  <= 1'b0;
            overload    <= 1'b0;
            count       <= '0;
            phase       <= PHASE_SETTLE;
            repeat_seen <= 1'b0;
            from_fold   <= 1'b0;

            // Latch the calibration with the range, and walk once az opens
            cal_on         <= az_sync[1] ? cal_in : cal_on;
            limit          <= az_sync[1] ? cal_limit : limit;
            cal_busy       <= az_sync[1] ? cal_in : cal_on;
            mode           <= (az_sync[1] || az_hold || !cal_on) ? MODE_FOLD : MODE_WALK;
            walk_packet    <= WALK_START;
            span_state     <= SPAN_NONE;
            span_up        <= 1'b0;
            down_trip      <= 1'b0;
            up_armed       <= 1'b0;
            down_armed     <= 1'b0;
            up_highs       <= '0;
            down_highs     <= '0;
            up_lows        <= '0;
            down_lows      <= '0;
            pairs          <= '0;
            span           <= '0;
            first_span     <= '0;
            recentre_clock <= '0;

            // Void a busy calibration, or clear the last result as autozero starts
            if (mode != MODE_FOLD) begin
                cal_valid <= 1'b0;
                cal_void  <= 1'b1;
                cal_up    <= 1'b0;
                cal_count <= '0;
            end else if (!az_hold && !az) begin
                cal_valid <= 1'b0;
                cal_void  <= 1'b0;
                cal_up    <= 1'b0;
                cal_count <= '0;
            end
        end else if (mode == MODE_RECENTRE) begin
            // Return the output to zero with the OTA's offset store left open
            recentre_clock <= recentre_clock + 6'd1;
            if (recentre_clock == RECENTRE_CLOCKS - 6'd1) cmp_hold <= 1'b0;
            if (recentre_clock == RECENTRE_CLOCKS) begin
                az          <= 1'b0;
                cal_busy    <= 1'b0;
                mode        <= MODE_FOLD;
                count       <= '0;
                phase       <= PHASE_SETTLE;
                repeat_seen <= 1'b0;
                from_fold   <= 1'b0;
            end
        end else if (decide && mode == MODE_WALK) begin
            fold_valid <= 1'b0;
            if (walk_end != END_NONE) begin
                // End the walk and close az and cmp_hold, the packet still in reset
                mode           <= MODE_RECENTRE;
                az             <= 1'b1;
                cmp_hold       <= 1'b1;
                recentre_clock <= '0;
                cal_valid      <= walk_end == END_RESULT;
                cal_void       <= walk_end == END_VOID;
                cal_up         <= walk_end == END_RESULT && span_up;
                cal_count      <= walk_end != END_RESULT ? '0 : (trip ? span_mean : first_span);
            end else begin
                // Count a trip: the first ends the partial span, the second the first full span
                // A confirmed trip came 15 pairs after the first of its high reads,
                // so the span after it starts at 15. The extra packet moves the
                // output by one step whenever it comes, so the next trip falls where
                // it would have fallen after a trip at that first read.
                if (trip) begin
                    span       <= (span_state == SPAN_NONE) ? 17'(CONFIRM_READS) : '0;
                    span_up    <= trip_up;
                    span_state <= (span_state == SPAN_NONE) ? SPAN_PARTIAL : SPAN_FIRST;
                    if (span_state == SPAN_PARTIAL) first_span <= span;
                end

                // Disarm both comparators at a trip or a nudge, and count each one's
                // low and high reads running, up to 16
                if (trip || nudge_down || nudge_up) begin
                    up_armed   <= 1'b0;
                    down_armed <= 1'b0;
                    up_highs   <= '0;
                    down_highs <= '0;
                    up_lows    <= '0;
                    down_lows  <= '0;
                end else begin
                    if (read_between) begin
                        down_armed <= down_armed || (!dn_now && down_lows == CONFIRM_READS);
                        down_highs <= !dn_now ? '0 : (down_confirmed ? down_highs : down_highs + 4'd1);
                        down_lows  <= dn_now ? '0 : (down_lows == CONFIRM_READS ? down_lows : down_lows + 4'd1);
                    end
                    if (read_after && !down_trip) begin
                        up_armed <= up_armed || (!up_now && up_lows == CONFIRM_READS);
                        up_highs <= !up_now ? '0 : (up_confirmed ? up_highs : up_highs + 4'd1);
                        up_lows  <= up_now ? '0 : (up_lows == CONFIRM_READS ? up_lows : up_lows + 4'd1);
                    end
                end

                // Start the next packet: the pair's down packet, a new pair or one after a trip
                rst   <= 1'b0;
                phase <= PHASE_CONNECT;
                if (read_between) begin
                    packet_up   <= 1'b0;
                    walk_packet <= WALK_DOWN;
                    down_trip   <= jump_down;
                end else if (new_pair) begin
                    packet_up   <= 1'b1;
                    walk_packet <= WALK_UP;
                    down_trip   <= 1'b0;
                    pairs       <= pairs + 17'd1;
                    span        <= span + 17'd1;
                end else begin
                    packet_up   <= jump_up;
                    walk_packet <= WALK_EXTRA;
                end
            end
        end else if (decide) begin
            fold_valid <= 1'b0;
            if (up_now && dn_now) begin
                overload <= 1'b1;
                phase    <= PHASE_IDLE;
            end else if (up_now || dn_now) begin
                // Take the decision: release the packet from reset on this edge
                rst        <= 1'b0;
                fold_valid <= 1'b1;
                fold_up    <= up_now;
                packet_up  <= up_now;
                count      <= up_now ? count + 16'd1 : count - 16'd1;
                stamp      <= timer;
                phase      <= PHASE_CONNECT;
                from_fold  <= 1'b1;

                // Flag a chase: the same comparator high again at once, twice running
                if (phase == PHASE_READY && from_fold && up_now == fold_up) begin
                    if (repeat_seen) overload <= 1'b1;
                    repeat_seen <= 1'b1;
                end else begin
                    repeat_seen <= 1'b0;
                end
            end else begin
                phase       <= PHASE_IDLE;
                repeat_seen <= 1'b0;
            end
        end else begin
            fold_valid <= 1'b0;
            phase      <= phase + 4'd1;
            case (phase)
                PHASE_CONNECT: begin
                    conp <= packet_up;
                    conn <= !packet_up;
                    stp  <= 1'b1;
                end
                PHASE_ISOLATE: begin
                    conp <= 1'b0;
                    conn <= 1'b0;
                end
                PHASE_RESET: begin
                    stp <= 1'b0;
                    rst <= 1'b1;
                end
                default: ;
            endcase
        end
    end

endmodule
