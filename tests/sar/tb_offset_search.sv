// Offset search testbench

`timescale 1ns / 1ps

module tb_offset_search;

`include "search_sequences.svh"

    localparam real STEP_MV = 5.0;

    // The comparator output is unknown this long after each strobe rises. The design must
    // sample it later than this and before the next strobe.
    localparam real RESOLVE_NS = 20.0;

    int  passed = 0;
    int  failed = 0;
    real strobe_rise = 0.0;
    real strobe_times[$];
    logic [5:0] strobe_codes[$];
    logic [5:0] strobed_code;
    real span_offsets[] = '{-200.0, -157.6, -156.4, 156.4, 157.6, 200.0};

    function automatic real residual_mv(real offset, logic [5:0] value);
        return offset - (2.0 * value - 63.0) * STEP_MV / 2.0;
    endfunction

    // Find the expected result by brute force, independent of the search order
    function automatic logic [5:0] expected_code(real offset);
        for (int value = 63; value >= 1; value--)
            if (residual_mv(offset, 6'(value)) > 0.0)
                return 6'(value);
        return 6'd0;
    endfunction

    // Give the code that a correct search presents at strobe number index
    function automatic logic [5:0] expected_trial(real offset, int index);
        logic [5:0] value = 6'd0;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            value[bit_index] = 1'b1;
            if (5 - bit_index == index)
                return value;
            if (residual_mv(offset, value) <= 0.0)
                value[bit_index] = 1'b0;
        end
        return value;
    endfunction

    task automatic check(input bit condition, input string message);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("  FAIL at %0.3f ns: %s", $realtime, message);
        end
    endtask

    // Model the comparator with its SR latch
    always @(posedge cmp_clk) begin
        strobes++;
        strobe_rise = $realtime;
        strobe_times.push_back($realtime);
        strobe_codes.push_back(code);
        decision = 1'bx;
        decision <= #(RESOLVE_NS) residual_mv(offset_mv, code) > 0.0;
    end

    // Check that the code holds while the comparator evaluates
    always @(posedge cmp_clk) begin
        strobed_code = code;
        #(CLOCK_PERIOD - 1.0);
        if (rst_n === 1'b1)
            check(code === strobed_code, $sformatf("code moved from %b to %b during a strobe", strobed_code, code));
    end

    // Check the strobe width
    always @(negedge cmp_clk)
        if (rst_n === 1'b1)
            check($realtime - strobe_rise > CLOCK_PERIOD - 0.01 && $realtime - strobe_rise < CLOCK_PERIOD + 0.01,
                  $sformatf("cmp_clk high for %0.3f ns", $realtime - strobe_rise));

    // Check that the LNA is muted for every strobe
    always @(posedge cmp_clk)
        if (rst_n === 1'b1)
            check(lna_on === 1'b0, "LNA on during a strobe");

    // Wait for cal_done and check the search that led to it
    task automatic expect_search(input string name, input bit verbose);
        automatic int   rises_before = done_rises;
        automatic int   count = 0;
        automatic int   index = 0;
        automatic real  elapsed;
        automatic logic [5:0] wanted = expected_code(offset_mv);

        for (int clocks = 0; clocks < 40 && done_rises == rises_before; clocks++)
            @(posedge clk);
        check(done_rises == rises_before + 1, $sformatf("%s: cal_done rose %0d times", name, done_rises - rises_before));
        elapsed = done_time - enable_time;
        check(elapsed >= EARLIEST_DONE && elapsed <= LATEST_DONE,
              $sformatf("%s: cal_done %0.3f ns after CAL_EN", name, elapsed));
        check(code === wanted, $sformatf("%s: code %b, expected %b", name, code, wanted));

        // Compare every strobe of this search with a correct search
        foreach (strobe_times[i])
            if (strobe_times[i] > enable_time + 3 * CLOCK_PERIOD) begin
                count++;
                if (index < 6)
                    check(strobe_codes[i] === expected_trial(offset_mv, index),
                          $sformatf("%s: strobe %0d at code %b, expected %b", name, index, strobe_codes[i],
                                    expected_trial(offset_mv, index)));
                index++;
            end
        check(count == 6, $sformatf("%s: %0d strobes", name, count));
        if (verbose)
            $display("  %s: offset %0.2f mV, code %0d, cal_done %0.3f ns after CAL_EN, residual %0.3f mV",
                     name, offset_mv, code, elapsed, residual_mv(offset_mv, code));
    endtask

    task automatic forget_strobes;
        strobe_times.delete();
        strobe_codes.delete();
    endtask

    initial stop_hung_run(200.0);

    initial begin : sequences
        real largest_residual;
        real residual;
        real offset;
        real earliest;
        real latest;

        // Run the shared sequences from reset
        #1 rst_n = 1'b0;
        #1 power_up();
        second_enable();
        enable_during_search();
        reset_during_search();

        sweep_enable_edge(1.0, 1'b1, earliest, latest);
        $display("  cal_done from %0.3f to %0.3f ns after CAL_EN (%0.2f to %0.2f clocks)",
                 earliest, latest, earliest / CLOCK_PERIOD, latest / CLOCK_PERIOD);

        // Sweep the offset across one step in both signs
        $display("offset swept from -%0.1f to %0.1f mV", STEP_MV, STEP_MV);
        largest_residual = 0.0;
        for (int index = -20; index <= 20; index++) begin
            offset = index * STEP_MV / 20.0;
            search_offset(offset, 11.0, $sformatf("offset %0.2f mV", offset), 1'b1);
            residual = residual_mv(offset_mv, code);
            check(residual > 0.0 && residual <= STEP_MV, $sformatf("residual %0.3f mV outside one step", residual));
            if (residual > largest_residual)
                largest_residual = residual;
        end
        $display("largest residual = %0.3f mV", largest_residual);

        search_span_ends(span_offsets);

        if (failed > 0)
            $fatal(1, "offset search failed");
        $finish;
    end

    final begin
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
    end

endmodule
