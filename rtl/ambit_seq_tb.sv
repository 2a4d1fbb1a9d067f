// AMBIT sequencer testbench

`timescale 1ns / 10ps

module ambit_seq_tb;

    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic [4:0] t = '0;
    logic       dp, dn, md;
    logic       trk, cmp_en, den, eoc;
    logic [4:0] tq;
    logic [5:0] sp, sn;
    logic [7:0] code;

    ambit_seq sequencer (.*);

    string      stimulus_name, trace_name;
    int         stimulus, trace, fields, clock;
    logic       next_en;
    logic [4:0] next_t;
    logic [2:0] decision, between;

    // Write the outputs after one clock edge
    task automatic sample(input string edge_name);
        $fdisplay(trace, "%0d %s %b %b %b %b %b %b %b %b", clock, edge_name,
                  trk, cmp_en, den, tq, sp, sn, code, eoc);
    endtask

    // Each stimulus line is one clock. en and t are set in its low phase, so
    // the next rising edge takes them. The first dp dn md field is the
    // decision, driven from 4.5 ns after the rising edge to 0.5 ns after the
    // next as the detector holds it, and the second is driven in between.
    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus_name)
                || !$value$plusargs("trace=%s", trace_name))
            $fatal(1, "usage: +stimulus=FILE +trace=FILE");
        stimulus = $fopen(stimulus_name, "r");
        if (stimulus == 0)
            $fatal(1, "cannot read %s", stimulus_name);
        trace = $fopen(trace_name, "w");
        if (trace == 0)
            $fatal(1, "cannot write %s", trace_name);

        #5;
        clock = 0;
        while (!$feof(stimulus)) begin
            fields = $fscanf(stimulus, "%b %d %b %b\n", next_en, next_t, decision, between);
            if (fields != 4)
                $fatal(1, "unreadable stimulus line %0d", clock + 1);

            // Rising edge, then the values between decisions
            clk = 1'b1;
            #0.5 {dp, dn, md} = between;
            #4.0 {dp, dn, md} = decision;
            #0.4 sample("r");

            // Falling edge, then enable and trim for the next rising edge
            #0.1 clk = 1'b0;
            #2.0 en = next_en;
            t = next_t;
            #2.9 sample("f");
            #0.1 clock++;
        end

        $fdisplay(trace, "end %0d", clock);
        $fclose(trace);
        $fclose(stimulus);
        $finish;
    end

endmodule
