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

    // Synchronise the comparators and the autozero request.
    // The fold registers (conp, conn, stp, count) are the second stage of the
    // comparator synchronisers, so a fold starts on the second clock edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            up_sync <= 1'b0;
            dn_sync <= 1'b0;
            az_sync <= 2'b00;
        end else begin
            up_sync <= cmp_up;
            dn_sync <= cmp_dn;
            az_sync <= {az_sync[0], az_in};
        end
    end

    // Calibration not built yet: the comparators hold with the OTA
    assign cmp_hold  = az_hold;
    assign cal_busy  = 1'b0;
    assign cal_valid = 1'b0;
    assign cal_void  = 1'b0;
    assign cal_up    = 1'b0;
    assign cal_count = '0;

    assign up_now = up_sync;
    assign dn_now = dn_sync;
    assign decide = (phase == PHASE_IDLE) || (phase == PHASE_READY);

    // Count clocks for the fold stamp, modulo 2^24
    // stamp_wrap is high for the one clock in which the timer reads zero again. A
    // fold decided on the edge that wraps the timer carries the last stamp before
    // the wrap, so a record lists that fold ahead of the wrap.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer      <= '0;
            stamp_wrap <= 1'b0;
        end else begin
            timer      <= timer + 24'd1;
            stamp_wrap <= (timer == '1);
        end
    end

    // Run autozero and the fold phases
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            az_hold     <= 1'b0;
            az          <= 1'b0;
            conp        <= 1'b0;
            conn        <= 1'b0;
            stp         <= 1'b0;
            rst         <= 1'b1;
            rng         <= 1'b0;
            fold_valid  <= 1'b0;
            fold_up     <= 1'b0;
            overload    <= 1'b0;
            count       <= '0;
            stamp       <= '0;
            phase       <= PHASE_IDLE;
            repeat_seen <= 1'b0;
            from_fold   <= 1'b0;
        end else if (az_sync[1] || az_hold || az) begin
            // Hold the offset loop closed, and open az one clock after az_hold
            az_hold     <= az_sync[1];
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
                    conp <= fold_up;
                    conn <= !fold_up;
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
