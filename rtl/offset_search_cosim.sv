// Offset search for d_cosim

// vlnggen reorders separate ports, so every input shares one vector and every output another.
// d_cosim lists the bits of a vector from its most significant bit down.
module offset_search_cosim (
    input  logic [5:0]  digital_in,  // clk, rst_n, cal_en, iq_en, decision_i, decision_q
    output logic [16:0] digital_out  // code_i[5:0], code_q[5:0], cmp_clk_i, cmp_clk_q, cal_done, lna_on, q_on
);

    offset_search search (
        .clk       (digital_in[5]),
        .rst_n     (digital_in[4]),
        .cal_en    (digital_in[3]),
        .iq_en     (digital_in[2]),
        .decision_i(digital_in[1]),
        .decision_q(digital_in[0]),
        .code_i    (digital_out[16:11]),
        .code_q    (digital_out[10:5]),
        .cmp_clk_i (digital_out[4]),
        .cmp_clk_q (digital_out[3]),
        .cal_done  (digital_out[2]),
        .lna_on    (digital_out[1]),
        .q_on      (digital_out[0])
    );

endmodule
