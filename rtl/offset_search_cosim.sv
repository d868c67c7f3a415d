// Offset search for d_cosim

// vlnggen reorders separate ports, so every input shares one vector and every output another.
// d_cosim lists the bits of a vector from its most significant bit down.
module offset_search_cosim (
    input  logic [3:0] digital_in,  // clk, rst_n, cal_en, decision
    output logic [8:0] digital_out  // code[5:0], cmp_clk, cal_done, lna_on
);

    offset_search search (
        .clk     (digital_in[3]),
        .rst_n   (digital_in[2]),
        .cal_en  (digital_in[1]),
        .decision(digital_in[0]),
        .code    (digital_out[8:3]),
        .cmp_clk (digital_out[2]),
        .cal_done(digital_out[1]),
        .lna_on  (digital_out[0])
    );

endmodule
