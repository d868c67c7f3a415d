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
    real strobe_rise_q = 0.0;
    real strobe_times[$];
    real strobe_times_q[$];
    logic [5:0] strobe_codes[$];
    logic [5:0] strobe_codes_q[$];
    logic [5:0] strobed_code;
    logic [5:0] strobed_code_q;
    real pair_i[] = '{23.4, 61.0, -157.6, 156.4, -200.0, 3.1, 0.1, -3.1, 157.6};
    real pair_q[] = '{-41.7, -12.2, 157.6, -156.4, 200.0, 2.9, -0.1, -2.6, 156.4};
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

    // Model each channel's comparator with its SR latch
    always @(posedge cmp_clk_i) begin
        strobes++;
        strobe_rise = $realtime;
        strobe_times.push_back($realtime);
        strobe_codes.push_back(code_i);
        decision_i = 1'bx;
        decision_i <= #(RESOLVE_NS) residual_mv(offset_mv, code_i) > 0.0;
    end

    always @(posedge cmp_clk_q) begin
        strobes_q++;
        strobe_rise_q = $realtime;
        strobe_times_q.push_back($realtime);
        strobe_codes_q.push_back(code_q);
        decision_q = 1'bx;
        decision_q <= #(RESOLVE_NS) residual_mv(offset_q_mv, code_q) > 0.0;
    end

    // Check that the codes hold while the comparators evaluate
    always @(posedge cmp_clk_i) begin
        strobed_code = code_i;
        strobed_code_q = code_q;
        #(CLOCK_PERIOD - 1.0);
        if (rst_n === 1'b1)
            check(code_i === strobed_code && code_q === strobed_code_q,
                  $sformatf("codes moved from %b %b to %b %b during a strobe", strobed_code, strobed_code_q, code_i, code_q));
    end

    // Check the strobe widths, and that the Q strobe comes with the I strobe and only with q_on
    always @(negedge cmp_clk_i)
        if (rst_n === 1'b1)
            check($realtime - strobe_rise > CLOCK_PERIOD - 0.01 && $realtime - strobe_rise < CLOCK_PERIOD + 0.01,
                  $sformatf("cmp_clk_i high for %0.3f ns", $realtime - strobe_rise));

    always @(negedge cmp_clk_q)
        if (rst_n === 1'b1)
            check($realtime - strobe_rise_q > CLOCK_PERIOD - 0.01 && $realtime - strobe_rise_q < CLOCK_PERIOD + 0.01,
                  $sformatf("cmp_clk_q high for %0.3f ns", $realtime - strobe_rise_q));

    always @(posedge cmp_clk_q) begin
        #0.1;
        check(cmp_clk_i === 1'b1 && strobe_rise == strobe_rise_q && q_on === 1'b1,
              $sformatf("Q strobe with cmp_clk_i %b, I strobe at %0.3f ns, q_on %b", cmp_clk_i, strobe_rise, q_on));
    end

    // Check that the LNA is muted for every strobe
    always @(posedge cmp_clk_i or posedge cmp_clk_q)
        if (rst_n === 1'b1)
            check(lna_on === 1'b0, "LNA on during a strobe");

    // Compare the strobes of one channel since CAL_EN with a correct search
    task automatic check_strobes(input string name, input bit channel_q, input real offset, input int wanted);
        automatic int count = 0;
        automatic int size = channel_q ? strobe_times_q.size() : strobe_times.size();
        automatic real strobe_time;
        automatic logic [5:0] strobe_code;

        for (int i = 0; i < size; i++) begin
            strobe_time = channel_q ? strobe_times_q[i] : strobe_times[i];
            strobe_code = channel_q ? strobe_codes_q[i] : strobe_codes[i];
            if (strobe_time > enable_time + 3 * CLOCK_PERIOD) begin
                if (count < 6)
                    check(strobe_code === expected_trial(offset, count),
                          $sformatf("%s: strobe %0d at code %b, expected %b", name, count, strobe_code,
                                    expected_trial(offset, count)));
                count++;
            end
        end
        check(count == wanted, $sformatf("%s: %0d strobes, expected %0d", name, count, wanted));
    endtask

    // Wait for cal_done and check the search that led to it
    task automatic expect_search(input string name, input bit verbose);
        automatic int   rises_before = done_rises;
        automatic real  elapsed;
        automatic logic [5:0] wanted = expected_code(offset_mv);
        automatic logic [5:0] wanted_q = q_on ? expected_code(offset_q_mv) : MID_SCALE;

        for (int clocks = 0; clocks < 40 && done_rises == rises_before; clocks++)
            @(posedge clk);
        check(done_rises == rises_before + 1, $sformatf("%s: cal_done rose %0d times", name, done_rises - rises_before));
        elapsed = done_time - enable_time;
        check(elapsed >= EARLIEST_DONE && elapsed <= LATEST_DONE,
              $sformatf("%s: cal_done %0.3f ns after CAL_EN", name, elapsed));
        check(code_i === wanted, $sformatf("%s: I code %b, expected %b", name, code_i, wanted));
        check(code_q === wanted_q, $sformatf("%s: Q code %b, expected %b with q_on %b", name, code_q, wanted_q, q_on));

        // Compare every strobe of this search with a correct search; the Q comparator is strobed only with q_on
        check_strobes({name, ", I"}, 1'b0, offset_mv, 6);
        check_strobes({name, ", Q"}, 1'b1, offset_q_mv, q_on ? 6 : 0);
        if (verbose && q_on)
            $display("  %s: offsets %0.2f and %0.2f mV, codes %0d and %0d, cal_done %0.3f ns after CAL_EN, residuals %0.3f and %0.3f mV",
                     name, offset_mv, offset_q_mv, code_i, code_q, elapsed, residual_mv(offset_mv, code_i),
                     residual_mv(offset_q_mv, code_q));
        else if (verbose)
            $display("  %s: offset %0.2f mV, code %0d, cal_done %0.3f ns after CAL_EN, residual %0.3f mV",
                     name, offset_mv, code_i, elapsed, residual_mv(offset_mv, code_i));
    endtask

    task automatic forget_strobes;
        strobe_times.delete();
        strobe_codes.delete();
        strobe_times_q.delete();
        strobe_codes_q.delete();
    endtask

    // Sweep the I offset across one step in both signs, with a Q offset that differs
    // With the Q channel on, the Q offset runs the other way across its own step, and the run is
    // repeated with the two offsets swapped.
    task automatic sweep_offsets(input bit both);
        automatic real largest = 0.0;
        automatic real offset;
        automatic real other;
        automatic real residual;

        $display("offset swept from -%0.1f to %0.1f mV%s", STEP_MV, STEP_MV, both ? ", Q offset 2.5 steps the other way, then swapped" : "");
        for (int index = -20; index <= 20; index++) begin
            offset = index * STEP_MV / 20.0;
            other = 2.5 * STEP_MV - offset;
            for (int order = 0; order < (both ? 2 : 1); order++) begin
                if (order == 0)
                    search_offset_iq(offset, other, 11.0, $sformatf("offsets %0.2f and %0.2f mV", offset, other), 1'b0);
                else
                    search_offset_iq(other, offset, 19.0, $sformatf("offsets %0.2f and %0.2f mV", other, offset), 1'b0);
                residual = residual_mv(offset_mv, code_i);
                check(residual > 0.0 && residual <= STEP_MV, $sformatf("I residual %0.3f mV outside one step", residual));
                if (residual > largest)
                    largest = residual;
                if (both) begin
                    residual = residual_mv(offset_q_mv, code_q);
                    check(residual > 0.0 && residual <= STEP_MV, $sformatf("Q residual %0.3f mV outside one step", residual));
                    if (residual > largest)
                        largest = residual;
                end
            end
        end
        $display("largest residual = %0.3f mV", largest);
    endtask

    initial stop_hung_run(800.0);

    initial begin : sequences
        real earliest;
        real latest;

        // IQ_EN low throughout: the I channel alone, as the whole circuit runs it
        $display("IQ_EN low throughout");
        #1 rst_n = 1'b0;
        #1 power_up();
        second_enable();
        enable_during_search();
        reset_during_search();

        sweep_enable_edge(1.0, 1'b1, earliest, latest);
        $display("  cal_done from %0.3f to %0.3f ns after CAL_EN (%0.2f to %0.2f clocks)",
                 earliest, latest, earliest / CLOCK_PERIOD, latest / CLOCK_PERIOD);
        sweep_offsets(1'b0);
        search_span_ends(span_offsets);
        enable_pulses();

        // IQ_EN held through reset at each level
        reset_in_mode(1'b0);
        search_offset(17.3, 4.0, "I alone after a reset", 1'b1);
        change_after_release(1'b0);
        change_after_release(1'b1);
        reset_in_mode(1'b1);

        // IQ_EN high: both channels with unequal offsets, in both orders
        $display("IQ_EN high: both channels");
        foreach (pair_i[index]) begin
            search_offset_iq(pair_i[index], pair_q[index], 14.0, "pair", 1'b1);
            search_offset_iq(pair_q[index], pair_i[index], 24.0, "pair swapped", 1'b1);
        end
        second_enable();
        enable_during_search();
        reset_during_search();
        sweep_enable_edge(4.0, 1'b0, earliest, latest);
        $display("  cal_done from %0.3f to %0.3f ns after CAL_EN (%0.2f to %0.2f clocks)",
                 earliest, latest, earliest / CLOCK_PERIOD, latest / CLOCK_PERIOD);
        sweep_offsets(1'b1);
        enable_pulses();

        // IQ_EN changed around searches, in both directions
        mode_changes(23.4, -41.7);
        mode_changes(-12.2, 61.0);

        if (failed > 0)
            $fatal(1, "offset search failed");
        $finish;
    end

    final begin
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
    end

endmodule
