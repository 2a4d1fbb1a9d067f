// AMBIT sequencer decision sampler

// The flop loads decision while sample is high, keeps its state while hold is
// high, loads 1 while set is high and 0 otherwise. At most one of the three
// may be high.
module ambit_seq_sampler (
    input  logic clk,
    input  logic decision,
    input  logic sample,
    input  logic hold,
    input  logic set,
    output logic q
);

    // Keep the decision's NAND gate apart
    // Synthesis would otherwise merge the two NAND gates into one AND-OR gate,
    // and its series stack misses setup at the slow corner. The decision then
    // passes two simple gates to D.
    (* keep *) logic pick_n;
    (* keep *) logic rest_n;

    assign pick_n = ~(decision & sample);
    assign rest_n = ~((q & hold) | set);

    always_ff @(negedge clk)
        q <= ~(pick_n & rest_n);

endmodule
