// AMBIT SAR sequencer

module ambit_seq (
    input  logic       clk,
    input  logic       en,
    input  logic [4:0] t,
    input  logic       dp,
    input  logic       dn,
    input  logic       md,
    output logic       trk,
    output logic       cmp_en,
    output logic       den,
    output logic [4:0] tq,
    output logic [5:0] sp,
    output logic [5:0] sn,
    output logic [7:0] code,
    output logic       eoc
);

    // Group 1 on vref, groups 2 to 6 on vss
    localparam logic [5:0] TRACK_STATE = 6'b011111;

    logic       en_meta, en_sync;
    logic [9:0] frame;
    logic       idle, boundary, tracking, hold_edge;
    logic [6:0] bits, bits_next;
    logic       lsb, lsb_next;
    logic       timed_out, timed_out_next;
    logic       timeout_now;
    logic       trk_next, cmp_en_next;
    logic [5:0] sp_next, sn_next;

    // Synchronise enable
    always_ff @(posedge clk) begin
        en_meta <= en;
        en_sync <= en_meta;
    end

    // Count clocks of the frame, frame[0] being clock 1
    // A one-hot ring is used rather than a counter because it shifts out to
    // all zeros while en is low, which clears every register without a reset.
    assign idle      = ~|frame;
    assign boundary  = idle | frame[9];
    assign tracking  = idle | |frame[2:0];
    assign hold_edge = frame[2];

    // Restart from clock 1 alone at the end of a frame, which also clears any
    // second bit that power-up or an upset has left in the ring.
    always_ff @(posedge clk)
        frame <= frame[9] ? {9'b0, en_sync} : {frame[8:0], en_sync & idle};

    // Register trim and delay-line enable at frame start
    always_ff @(posedge clk)
        if (boundary) begin
            den <= en_sync;
            tq  <= t;
        end

    // Register code and end of conversion
    // The code clears one clock after the last eoc once en is low, so that
    // it is never left unknown after power-up.
    always_ff @(posedge clk) begin
        eoc <= frame[9];
        if (frame[9])
            code <= {bits, lsb};
        else if (idle)
            code <= '0;
    end

    // Decide and switch on the falling edge
    assign timeout_now = md | (dp ~^ dn);

    always_comb begin
        bits_next      = bits;
        lsb_next       = lsb;
        timed_out_next = timed_out;
        trk_next       = trk;
        cmp_en_next    = cmp_en;
        sp_next        = sp;
        sn_next        = sn;

        // Clear decisions while tracking
        if (tracking) begin
            bits_next      = '0;
            lsb_next       = 1'b0;
            timed_out_next = 1'b0;
        end

        // Sample top plates, enable comparator clock
        if (hold_edge) begin
            trk_next    = 1'b0;
            cmp_en_next = 1'b1;
        end

        // Sample comparison k in clock 3 + k
        for (int k = 1; k <= 7; k++) begin
            if (frame[k + 2] && !timed_out) begin
                if (timeout_now) begin
                    for (int j = 0; j < 7; j++)
                        if (j < 7 - k)
                            bits_next[j] = 1'b1;
                    bits_next[7 - k] = 1'b0;
                    lsb_next         = 1'b1;
                    timed_out_next   = 1'b1;
                    cmp_en_next      = 1'b0;
                end else begin
                    bits_next[7 - k] = dp;
                    if (k <= 6) begin
                        sp_next[6 - k] = dp;
                        sn_next[6 - k] = ~dp;
                    end
                    if (k <= 5) begin
                        sp_next[5 - k] = 1'b0;
                        sn_next[5 - k] = 1'b0;
                    end
                end
            end
        end

        // Return to tracking after b7, and open the switches while idle
        // Tracking restarts at the falling edge of clock 10, right after b7
        // is sampled, which gives the sampler 30 ns instead of 25 ns. The
        // boosted sampler gates float while trk is high, so the switches
        // idle open and the first frame sets the boost up afresh.
        if (boundary) begin
            trk_next    = en_sync;
            cmp_en_next = 1'b0;
            sp_next     = TRACK_STATE;
            sn_next     = TRACK_STATE;
        end
    end

    always_ff @(negedge clk) begin
        bits      <= bits_next;
        lsb       <= lsb_next;
        timed_out <= timed_out_next;
        trk       <= trk_next;
        cmp_en    <= cmp_en_next;
        sp        <= sp_next;
        sn        <= sn_next;
    end

endmodule
