// Offset search reset test

`timescale 1ns / 1ps

module tb_reset;

    localparam real CLOCK_PERIOD = 31.25;
    localparam int  OUTPUT_BITS = 9;
    localparam int  CLOCKS_IN_RESET = 4;
    localparam int  CLOCKS_AFTER_RELEASE = 8;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       cal_en = 1'bx;
    logic       decision = 1'bx;
    logic [5:0] code;
    logic       cmp_clk;
    logic       cal_done;
    logic       lna_on;

    logic       clock_running = 1'b0;
    bit         seen_unknown[OUTPUT_BITS];
    string      first_seen[OUTPUT_BITS];
    int         instants = 0;

    offset_search dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .cal_en  (cal_en),
        .decision(decision),
        .code    (code),
        .cmp_clk (cmp_clk),
        .cal_done(cal_done),
        .lna_on  (lna_on)
    );

    always begin
        wait (clock_running);
        #(CLOCK_PERIOD / 2) clk = ~clk;
    end

    function automatic string bit_name(int index);
        if (index < 6)
            return $sformatf("code[%0d]", index);
        case (index)
            6: return "cmp_clk";
            7: return "cal_done";
            default: return "lna_on";
        endcase
    endfunction

    // Record every output bit that is not 0 or 1
    task automatic check_outputs(input string instant);
        automatic logic [OUTPUT_BITS-1:0] outputs = {lna_on, cal_done, cmp_clk, code};
        automatic int unknown_here = 0;

        instants++;
        for (int index = 0; index < OUTPUT_BITS; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                unknown_here++;
                if (!seen_unknown[index]) begin
                    seen_unknown[index] = 1'b1;
                    first_seen[index] = instant;
                end
            end
        $display("  %0.3f ns, %s: code %b, cmp_clk %b, cal_done %b, lna_on %b, %0d unknown",
                 $realtime, instant, code, cmp_clk, cal_done, lna_on, unknown_here);
    endtask

    initial begin
        int unknowns;

        // Leave every input unknown, then assert reset alone
        $display("every input unknown");
        #20;
        $display("RST_N low, CLK, CAL_EN and DECISION unknown");
        rst_n = 1'b0;
        #5 check_outputs("reset asserted, other inputs unknown");

        // Run the clock in reset with CAL_EN and DECISION still unknown
        $display("CLK running, RST_N low, CAL_EN and DECISION unknown for %0d clocks", CLOCKS_IN_RESET);
        #5;
        clk = 1'b0;
        clock_running = 1'b1;
        repeat (CLOCKS_IN_RESET) @(posedge clk);
        #(CLOCK_PERIOD / 4) check_outputs("in reset, clock running, other inputs unknown");

        // Make the inputs known in reset
        $display("CAL_EN and DECISION low, RST_N low for %0d clocks", CLOCKS_IN_RESET);
        cal_en = 1'b0;
        decision = 1'b0;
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
        for (int index = 0; index < OUTPUT_BITS; index++)
            if (seen_unknown[index]) begin
                unknowns++;
                $display("  %s unknown, first at: %s", bit_name(index), first_seen[index]);
            end
        $display("%0d output bits checked at %0d instants", OUTPUT_BITS, instants);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
