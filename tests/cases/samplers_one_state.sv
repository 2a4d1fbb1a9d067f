// One flip-flop that samples dp in one state of a count

module samplers_one_state (
    input  logic       clk,
    input  logic       en,
    input  logic       dp,
    input  logic       dn,
    input  logic       md,
    output logic [2:0] count,
    output logic       held
);

    always_ff @(posedge clk)
        count <= en ? count + 3'd1 : 3'd0;

    always_ff @(negedge clk)
        if (count == 3'd5)
            held <= dp;

endmodule
