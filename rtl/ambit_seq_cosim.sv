// AMBIT sequencer for d_cosim

// vlnggen reorders the ports of the top module, so the sequencer is seen
// through one input and one output vector. The d_cosim instance lists each
// vector from its most significant bit down.
//
//   din[9]      clk        dout[28]     trk
//   din[8]      en         dout[27]     cmp_en
//   din[7:3]    t[4:0]     dout[26]     den
//   din[2]      dp         dout[25:21]  tq[4:0]
//   din[1]      dn         dout[20:15]  sp[5:0]
//   din[0]      md         dout[14:9]   sn[5:0]
//                          dout[8:1]    code[7:0]
//                          dout[0]      eoc

module ambit_seq_cosim (
    input  logic [9:0]  din,
    output logic [28:0] dout
);

    ambit_seq sequencer (
        .clk    (din[9]),
        .en     (din[8]),
        .t      (din[7:3]),
        .dp     (din[2]),
        .dn     (din[1]),
        .md     (din[0]),
        .trk    (dout[28]),
        .cmp_en (dout[27]),
        .den    (dout[26]),
        .tq     (dout[25:21]),
        .sp     (dout[20:15]),
        .sn     (dout[14:9]),
        .code   (dout[8:1]),
        .eoc    (dout[0])
    );

endmodule
