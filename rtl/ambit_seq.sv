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
    logic [7:1] comparing;
    logic       sampling, last_sample;
    logic [5:0] group_sample, group_clear, group_hold, group_set;
    logic       dp_last, dn_last, md_held;
    logic       running;
    logic       decision_p, decision_n, timeout_seen;
    logic [6:0] bits, bits_next;
    logic       lsb, lsb_next;
    logic       timed_out, timed_out_next;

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

    // Comparison k is made in clock 3 + k
    assign comparing = frame[9:3];
    assign sampling  = |comparing & ~timed_out;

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

    // Sample the decision into the DAC controls on the falling edge
    // dp, dn and md each reach exactly one flip-flop at a sampling edge, so a
    // decision caught between levels is read one way only. dp and dn both low
    // at a timeout leave both sides of the group on vref, with no step.
    // Comparison k samples group k and sends group k + 1 to vref, and the
    // groups return to the tracking state at a frame boundary.
    always_comb
        for (int j = 0; j < 6; j++) begin
            group_sample[j] = comparing[6 - j] & ~timed_out;
            group_clear[j]  = 1'b0;
            if (j <= 4)
                group_clear[j] = comparing[5 - j] & ~timed_out;
            group_hold[j] = ~(group_sample[j] | group_clear[j] | boundary);
            group_set[j]  = boundary & TRACK_STATE[j];
        end

    for (genvar j = 0; j < 6; j++) begin : groups
        ambit_seq_sampler p_side (
            .clk      (clk),
            .decision (dp),
            .sample   (group_sample[j]),
            .hold     (group_hold[j]),
            .set      (group_set[j]),
            .q        (sp[j])
        );
        ambit_seq_sampler n_side (
            .clk      (clk),
            .decision (dn),
            .sample   (group_sample[j]),
            .hold     (group_hold[j]),
            .set      (group_set[j]),
            .q        (sn[j])
        );
    end

    // Sample the last comparison, which has no DAC group
    assign last_sample = comparing[7] & ~timed_out;

    ambit_seq_sampler p_last (
        .clk      (clk),
        .decision (dp),
        .sample   (last_sample),
        .hold     (~last_sample),
        .set      (1'b0),
        .q        (dp_last)
    );
    ambit_seq_sampler n_last (
        .clk      (clk),
        .decision (dn),
        .sample   (last_sample),
        .hold     (~last_sample),
        .set      (1'b0),
        .q        (dn_last)
    );

    // Sample md in every comparison, clear it while tracking
    ambit_seq_sampler deadline (
        .clk      (clk),
        .decision (md),
        .sample   (sampling),
        .hold     (~(sampling | tracking)),
        .set      (1'b0),
        .q        (md_held)
    );

    // Sample top plates and start the comparator clock at the end of clock 3
    // Tracking restarts at the falling edge of clock 10, right after b7
    // is sampled, which gives the sampler 30 ns instead of 25 ns. The
    // boosted sampler gates float while trk is high, so the switches
    // idle open and the first frame sets the boost up afresh.
    always_ff @(negedge clk)
        if (boundary) begin
            trk     <= en_sync;
            running <= 1'b0;
        end else if (hold_edge) begin
            trk     <= 1'b0;
            running <= 1'b1;
        end else if (timed_out) begin
            running <= 1'b0;
        end

    // Gate the comparator clock off after a timeout
    // md stops it before the next comparison. dp equal to dn is seen only at
    // the next rising edge, so it stops the comparison after that, and the
    // extra comparison is never sampled. Both inputs are falling-edge flops,
    // and the clock gate latches cmp_en while clk is low.
    assign cmp_en = running & ~md_held;

    // Read the comparison just made from its sampling flops
    always_comb begin
        decision_p = dp_last;
        decision_n = dn_last;
        for (int k = 1; k <= 6; k++)
            if (comparing[k]) begin
                decision_p = sp[6 - k];
                decision_n = sn[6 - k];
            end
    end

    assign timeout_seen = md_held | (decision_p ~^ decision_n);

    // Assemble the code on the rising edge after each comparison
    always_comb begin
        bits_next      = bits;
        lsb_next       = lsb;
        timed_out_next = timed_out;

        // Clear decisions while tracking
        if (tracking) begin
            bits_next      = '0;
            lsb_next       = 1'b0;
            timed_out_next = 1'b0;
        end

        for (int k = 1; k <= 7; k++)
            if (comparing[k] && !timed_out) begin
                if (timeout_seen) begin
                    for (int j = 0; j < 7; j++)
                        if (j < 7 - k)
                            bits_next[j] = 1'b1;
                    bits_next[7 - k] = 1'b0;
                    lsb_next         = 1'b1;
                    timed_out_next   = 1'b1;
                end else begin
                    bits_next[7 - k] = decision_p;
                end
            end
    end

    always_ff @(posedge clk) begin
        bits      <= bits_next;
        lsb       <= lsb_next;
        timed_out <= timed_out_next;
    end

    // Register code and end of conversion
    // b7 is assembled at the same edge that loads the code. The code clears
    // one clock after the last eoc once en is low, so that it is never left
    // unknown after power-up.
    always_ff @(posedge clk) begin
        eoc <= frame[9];
        if (frame[9])
            code <= {bits_next, lsb_next};
        else if (idle)
            code <= '0;
    end

endmodule
