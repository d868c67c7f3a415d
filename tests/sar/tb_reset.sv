// Offset search reset test

// Two copies of the search run side by side from the same inputs, one with IQ_EN held low and one
// with it held high, because q_on follows the IQ_EN pin while RST_N is low and an unknown pin would
// make it unknown by design. Every other input starts unknown.

`timescale 1ns / 1ps

module tb_reset;

    localparam real CLOCK_PERIOD = 31.25;
    localparam int  OUTPUT_BITS = 17;
    localparam int  CLOCKS_IN_RESET = 4;
    localparam int  CLOCKS_AFTER_RELEASE = 8;

    logic        clk = 1'bx;
    logic        rst_n = 1'bx;
    logic        cal_en = 1'bx;
    logic        decision_i = 1'bx;
    logic        decision_q = 1'bx;
    wire  [16:0] outputs_low;
    wire  [16:0] outputs_high;

    logic        clock_running = 1'b0;
    bit          seen_unknown[2][OUTPUT_BITS];
    string       first_seen[2][OUTPUT_BITS];
    int          instants = 0;

    // Outputs of each copy, from the most significant bit: code_i, code_q, cmp_clk_i, cmp_clk_q,
    // cal_done, lna_on, q_on
    offset_search dut_low (
        .clk       (clk),
        .rst_n     (rst_n),
        .cal_en    (cal_en),
        .iq_en     (1'b0),
        .decision_i(decision_i),
        .decision_q(decision_q),
        .code_i    (outputs_low[16:11]),
        .code_q    (outputs_low[10:5]),
        .cmp_clk_i (outputs_low[4]),
        .cmp_clk_q (outputs_low[3]),
        .cal_done  (outputs_low[2]),
        .lna_on    (outputs_low[1]),
        .q_on      (outputs_low[0])
    );

    offset_search dut_high (
        .clk       (clk),
        .rst_n     (rst_n),
        .cal_en    (cal_en),
        .iq_en     (1'b1),
        .decision_i(decision_i),
        .decision_q(decision_q),
        .code_i    (outputs_high[16:11]),
        .code_q    (outputs_high[10:5]),
        .cmp_clk_i (outputs_high[4]),
        .cmp_clk_q (outputs_high[3]),
        .cal_done  (outputs_high[2]),
        .lna_on    (outputs_high[1]),
        .q_on      (outputs_high[0])
    );

    always begin
        wait (clock_running);
        #(CLOCK_PERIOD / 2) clk = ~clk;
    end

    function automatic string bit_name(int index);
        if (index >= 11)
            return $sformatf("code_i[%0d]", index - 11);
        if (index >= 5)
            return $sformatf("code_q[%0d]", index - 5);
        case (index)
            4: return "cmp_clk_i";
            3: return "cmp_clk_q";
            2: return "cal_done";
            1: return "lna_on";
            default: return "q_on";
        endcase
    endfunction

    // Record every output bit that is not 0 or 1
    task automatic check_outputs(input string instant);
        automatic int unknown_here;
        automatic logic [16:0] outputs;

        instants++;
        for (int mode = 0; mode < 2; mode++) begin
            outputs = mode == 1 ? outputs_high : outputs_low;
            unknown_here = 0;
            for (int index = 0; index < OUTPUT_BITS; index++)
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                    unknown_here++;
                    if (!seen_unknown[mode][index]) begin
                        seen_unknown[mode][index] = 1'b1;
                        first_seen[mode][index] = instant;
                    end
                end
            $display("  %0.3f ns, %s, IQ_EN %0d: code_i %b, code_q %b, cmp_clk %b%b, cal_done %b, lna_on %b, q_on %b, %0d unknown",
                     $realtime, instant, mode, outputs[16:11], outputs[10:5], outputs[4],
                     outputs[3], outputs[2], outputs[1], outputs[0], unknown_here);
        end
    endtask

    initial begin
        int unknowns;

        // Leave every input but IQ_EN unknown, then assert reset alone
        $display("every input unknown but IQ_EN");
        #20;
        $display("RST_N low, CLK, CAL_EN and the decisions unknown");
        rst_n = 1'b0;
        #5 check_outputs("reset asserted, other inputs unknown");

        // Run the clock in reset with CAL_EN and the decisions still unknown
        $display("CLK running, RST_N low, CAL_EN and the decisions unknown for %0d clocks", CLOCKS_IN_RESET);
        #5;
        clk = 1'b0;
        clock_running = 1'b1;
        repeat (CLOCKS_IN_RESET) @(posedge clk);
        #(CLOCK_PERIOD / 4) check_outputs("in reset, clock running, other inputs unknown");

        // Make the inputs known in reset
        $display("CAL_EN and the decisions low, RST_N low for %0d clocks", CLOCKS_IN_RESET);
        cal_en = 1'b0;
        decision_i = 1'b0;
        decision_q = 1'b0;
        repeat (CLOCKS_IN_RESET) @(posedge clk);
        #(CLOCK_PERIOD / 4) check_outputs("in reset, inputs known");

        // Release reset between clk edges and check every clock after it
        $display("RST_N released, %0d clocks checked", CLOCKS_AFTER_RELEASE);
        #(CLOCK_PERIOD / 4) rst_n = 1'b1;
        #1 check_outputs("at release");
        for (int clocks = 1; clocks <= CLOCKS_AFTER_RELEASE; clocks++) begin
            @(posedge clk);
            #(CLOCK_PERIOD / 4) check_outputs($sformatf("clock %0d after release", clocks));
        end

        unknowns = 0;
        for (int mode = 0; mode < 2; mode++)
            for (int index = 0; index < OUTPUT_BITS; index++)
                if (seen_unknown[mode][index]) begin
                    unknowns++;
                    $display("  %s unknown with IQ_EN %0d, first at: %s", bit_name(index), mode, first_seen[mode][index]);
                end
        $display("%0d output bits of each of 2 copies checked at %0d instants", OUTPUT_BITS, instants);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
