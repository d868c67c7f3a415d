// Offset search testbench

`timescale 1ns / 1ps

module tb_offset_search;

    localparam real CLOCK_PERIOD = 31.25;
    localparam real STEP_MV = 5.0;
    localparam real EARLIEST_DONE = 27 * CLOCK_PERIOD;
    localparam real LATEST_DONE = 28 * CLOCK_PERIOD;
    localparam logic [5:0] MID_SCALE = 6'b100000;

    // The comparator output is unknown this long after each strobe rises. The design must
    // sample it later than this and before the next strobe.
    localparam real RESOLVE_NS = 20.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cal_en = 1'b0;
    logic       decision = 1'b0;
    logic [5:0] code;
    logic       cmp_clk;
    logic       cal_done;
    logic       lna_on;

    int  passed = 0;
    int  failed = 0;
    real offset_mv = 0.0;
    real enable_time = 0.0;
    real done_time = 0.0;
    real strobe_rise = 0.0;
    int  done_rises = 0;
    int  strobes = 0;
    real strobe_times[$];
    logic [5:0] strobe_codes[$];
    logic [5:0] strobed_code;
    real span_offsets[6] = '{-200.0, -157.6, -156.4, 156.4, 157.6, 200.0};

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

    always #(CLOCK_PERIOD / 2) clk = ~clk;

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

    // Check that the LNA is muted for every strobe and on once the search is done
    always @(posedge cmp_clk)
        if (rst_n === 1'b1)
            check(lna_on === 1'b0, "LNA on during a strobe");

    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b1 && cal_done === 1'b1)
            check(lna_on === 1'b1, "LNA muted after the search");
    end

    always @(posedge cal_done) begin
        done_rises++;
        done_time = $realtime;
    end

    // Raise cal_en a given time after a clk rising edge
    task automatic raise_enable(input real delay_ns);
        @(posedge clk);
        #(delay_ns);
        cal_en = 1'b1;
        enable_time = $realtime;
    endtask

    // Drop cal_en for three clocks
    task automatic drop_enable;
        cal_en = 1'b0;
        repeat (3) @(posedge clk);
    endtask

    // Wait for cal_done and check the search that led to it
    task automatic expect_search(input string name);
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
        $display("  %s: offset %0.2f mV, code %0d, cal_done %0.3f ns after CAL_EN, residual %0.3f mV",
                 name, offset_mv, code, elapsed, residual_mv(offset_mv, code));
    endtask

    task automatic forget_strobes;
        strobe_times.delete();
        strobe_codes.delete();
    endtask

    // Stop a run that hangs
    initial begin
        #200000;
        check(1'b0, "the sequences did not end within 200 us");
        $fatal(1, "offset search testbench hung");
    end

    initial begin : sequences
        real largest_residual;
        real residual;
        real earliest;
        real latest;
        int  strobes_before;

        // Power up as the whole-circuit benches do
        $display("power-up: reset released at 20 ns, CAL_EN at 40 ns");
        #1 rst_n = 1'b0;
        #4;
        check(code === MID_SCALE && cal_done === 1'b0 && cmp_clk === 1'b0,
              $sformatf("outputs in reset: code %b, cal_done %b, cmp_clk %b", code, cal_done, cmp_clk));
        offset_mv = 23.4;
        #15 rst_n = 1'b1;
        #20 cal_en = 1'b1;
        enable_time = $realtime;
        expect_search("power-up");
        repeat (10) @(posedge clk);
        check(cal_done === 1'b1, "cal_done did not stay high");

        // Enable twice without reset
        $display("second enable without reset");
        drop_enable();
        forget_strobes();
        offset_mv = -41.7;
        raise_enable(7.0);
        for (int clocks = 0; clocks < 5 && cal_done !== 1'b0; clocks++)
            @(cal_done or posedge clk);
        check(cal_done === 1'b0 && $realtime - enable_time > 2 * CLOCK_PERIOD && $realtime - enable_time <= 3 * CLOCK_PERIOD,
              $sformatf("cal_done is %b %0.3f ns after CAL_EN", cal_done, $realtime - enable_time));
        expect_search("second enable");

        // Enable again during a search
        $display("enable during a search");
        drop_enable();
        forget_strobes();
        offset_mv = 61.0;
        raise_enable(12.0);
        repeat (12) @(posedge clk);
        check(cal_done === 1'b0, "cal_done high during a search");
        drop_enable();
        offset_mv = -12.2;
        forget_strobes();
        raise_enable(3.0);
        expect_search("restart");

        // Reset during a search with CAL_EN held
        $display("RST_N low for 50 ns during a search, CAL_EN held high");
        drop_enable();
        forget_strobes();
        offset_mv = 7.7;
        raise_enable(20.0);
        repeat (14) @(posedge clk);
        #9 rst_n = 1'b0;
        #1;
        check(code === MID_SCALE && cal_done === 1'b0 && cmp_clk === 1'b0,
              $sformatf("outputs in reset: code %b, cal_done %b, cmp_clk %b", code, cal_done, cmp_clk));
        #49 rst_n = 1'b1;
        strobes_before = strobes;
        repeat (40) @(posedge clk);
        check(strobes == strobes_before, "a search ran after reset without a new CAL_EN edge");
        check(code === MID_SCALE && cal_done === 1'b0 && cmp_clk === 1'b0,
              $sformatf("outputs after reset: code %b, cal_done %b, cmp_clk %b", code, cal_done, cmp_clk));
        drop_enable();
        forget_strobes();
        raise_enable(5.0);
        expect_search("after reset");

        // Sweep the CAL_EN edge across one clk period
        $display("CAL_EN edge swept across one clk period");
        offset_mv = -3.1;
        earliest = 1.0e9;
        latest = 0.0;
        for (int delay = 0; delay < 32; delay++) begin
            drop_enable();
            forget_strobes();
            raise_enable(delay);
            expect_search($sformatf("edge %0d ns after clk", delay));
            if (done_time - enable_time < earliest)
                earliest = done_time - enable_time;
            if (done_time - enable_time > latest)
                latest = done_time - enable_time;
        end
        $display("  cal_done from %0.3f to %0.3f ns after CAL_EN (%0.2f to %0.2f clocks)",
                 earliest, latest, earliest / CLOCK_PERIOD, latest / CLOCK_PERIOD);

        // Sweep the offset across one step in both signs
        $display("offset swept from -%0.1f to %0.1f mV", STEP_MV, STEP_MV);
        largest_residual = 0.0;
        for (int index = -20; index <= 20; index++) begin
            offset_mv = index * STEP_MV / 20.0;
            drop_enable();
            forget_strobes();
            raise_enable(11.0);
            expect_search($sformatf("offset %0.2f mV", offset_mv));
            residual = residual_mv(offset_mv, code);
            check(residual > 0.0 && residual <= STEP_MV, $sformatf("residual %0.3f mV outside one step", residual));
            if (residual > largest_residual)
                largest_residual = residual;
        end
        $display("largest residual = %0.3f mV", largest_residual);

        // End the span at both sides
        $display("offsets at and beyond the span");
        foreach (span_offsets[index]) begin
            offset_mv = span_offsets[index];
            drop_enable();
            forget_strobes();
            raise_enable(25.0);
            expect_search($sformatf("offset %0.1f mV", offset_mv));
        end

        if (failed > 0)
            $fatal(1, "offset search failed");
        $finish;
    end

    final begin
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
    end

endmodule
