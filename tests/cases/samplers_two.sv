// Two flip-flops that sample dp while en is high

module samplers_two (
    input  logic clk,
    input  logic en,
    input  logic dp,
    input  logic dn,
    input  logic md,
    output logic first,
    output logic second,
    output logic either
);

    always_ff @(negedge clk) begin
        first <= dp;
        if (en)
            second <= ~dp;
        either <= dn | md;
    end

endmodule
