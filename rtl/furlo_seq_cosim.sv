// Sequencer ports for ngspice co-simulation

// d_cosim maps the first node of each vector to its top bit, so the bits run
// in the order of the SPICE ports of furlo_seq
module furlo_seq_cosim (
    input  logic [3:0] in,
    output logic [5:0] out
);

    furlo_seq seq (
        .clk    (in[3]),
        .rst_n  (in[2]),
        .en     (in[1]),
        .det    (in[0]),
        .ref_en (out[5]),
        .ldo_en (out[4]),
        .bias_en(out[3]),
        .det_clk(out[2]),
        .ready  (out[1]),
        .fault  (out[0])
    );

endmodule
