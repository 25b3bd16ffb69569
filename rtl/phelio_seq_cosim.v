// phelio_seq for d_cosim. vlnggen reorders the ports of the top module, so the wrapper gives it
// one input and one output vector whose bit order we set here.
module phelio_seq_cosim (
    input  wire [5:0] seq_in,
    output wire [6:0] seq_out
);

    phelio_seq seq (
        .clk(seq_in[5]),
        .rst_n(seq_in[4]),
        .en(seq_in[3]),
        .start(seq_in[2]),
        .flag_lo(seq_in[1]),
        .flag_hi(seq_in[0]),
        .test_en(seq_out[6]),
        .tl(seq_out[5:2]),
        .done(seq_out[1]),
        .pass(seq_out[0])
    );

endmodule
