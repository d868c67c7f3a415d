// Offset search stimulus sequences

    // This file is included in the body of a testbench module, which must define the tasks
    // check(condition, message), expect_search(name, verbose) and forget_strobes(). The module's
    // comparator model must drive decision and count strobes at every cmp_clk rise.

    // Search timing
    localparam real CLOCK_PERIOD = 31.25;
    localparam real EARLIEST_DONE = 27 * CLOCK_PERIOD;
    localparam real LATEST_DONE = 28 * CLOCK_PERIOD;
    localparam logic [5:0] MID_SCALE = 6'b100000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cal_en = 1'b0;
    logic       decision = 1'b0;
    logic [5:0] code;
    logic       cmp_clk;
    logic       cal_done;
    logic       lna_on;

    real offset_mv = 0.0;
    real enable_time = 0.0;
    real done_time = 0.0;
    int  done_rises = 0;
    int  strobes = 0;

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

    always @(posedge cal_done) begin
        done_rises++;
        done_time = $realtime;
    end

    // Check that the LNA is on once the search is done
    always @(posedge clk) begin
        #1;
        if (rst_n === 1'b1 && cal_done === 1'b1)
            check(lna_on === 1'b1, "LNA muted after the search");
    end

    // Stop a run that hangs
    task automatic stop_hung_run(input real limit_us);
        #(limit_us * 1000.0);
        check(1'b0, $sformatf("the sequences did not end within %0g us", limit_us));
        $fatal(1, "offset search sequences hung");
    endtask

    // Check the outputs of a search that has not started
    task automatic check_idle(input string when);
        check(code === MID_SCALE && cal_done === 1'b0 && cmp_clk === 1'b0 && lna_on === 1'b1,
              $sformatf("outputs %s: code %b, cal_done %b, cmp_clk %b, lna_on %b", when, code, cal_done, cmp_clk, lna_on));
    endtask

    // Raise cal_en a given time after a clk rising edge
    task automatic raise_enable(input real delay_ns);
        @(posedge clk);
        #(delay_ns);
        cal_en = 1'b1;
        enable_time = $realtime;
        forget_strobes();
    endtask

    // Drop cal_en for three clocks
    task automatic drop_enable;
        cal_en = 1'b0;
        repeat (3) @(posedge clk);
    endtask

    // Start a search for an offset from a CAL_EN edge a given time after clk
    // The offset changes only after cal_en has dropped, because a search that is still running
    // strobes the comparator in those three clocks.
    task automatic start_search(input real offset, input real delay_ns);
        drop_enable();
        offset_mv = offset;
        raise_enable(delay_ns);
    endtask

    // Search for one offset and check the result
    task automatic search_offset(input real offset, input real delay_ns, input string name, input bit verbose);
        start_search(offset, delay_ns);
        expect_search(name, verbose);
    endtask

    // Power up as the whole-circuit benches do
    // Call this at 2 ns with RST_N low from 1 ns. The testbench can set up its models in reset
    // before the call.
    task automatic power_up;
        $display("power-up: reset released at 20 ns, CAL_EN at 40 ns");
        #3;
        check_idle("in reset");
        offset_mv = 23.4;
        #15 rst_n = 1'b1;
        #20 cal_en = 1'b1;
        enable_time = $realtime;
        forget_strobes();
        expect_search("power-up", 1'b1);
        repeat (10) @(posedge clk);
        check(cal_done === 1'b1, "cal_done did not stay high");
    endtask

    // Enable twice without reset
    task automatic second_enable;
        $display("second enable without reset");
        start_search(-41.7, 7.0);
        for (int clocks = 0; clocks < 5 && cal_done !== 1'b0; clocks++)
            @(cal_done or posedge clk);
        check(cal_done === 1'b0 && $realtime - enable_time > 2 * CLOCK_PERIOD && $realtime - enable_time <= 3 * CLOCK_PERIOD,
              $sformatf("cal_done is %b %0.3f ns after CAL_EN", cal_done, $realtime - enable_time));
        expect_search("second enable", 1'b1);
    endtask

    // Enable again during a search
    task automatic enable_during_search;
        $display("enable during a search");
        start_search(61.0, 12.0);
        repeat (12) @(posedge clk);
        check(cal_done === 1'b0, "cal_done high during a search");
        search_offset(-12.2, 3.0, "restart", 1'b1);
    endtask

    // Reset during a search with CAL_EN held
    task automatic reset_during_search;
        automatic int strobes_before;

        $display("RST_N low for 50 ns during a search, CAL_EN held high");
        start_search(7.7, 20.0);
        repeat (14) @(posedge clk);
        #9 rst_n = 1'b0;
        #1;
        check_idle("in reset");
        #49 rst_n = 1'b1;
        strobes_before = strobes;
        repeat (40) @(posedge clk);
        check(strobes == strobes_before, "a search ran after reset without a new CAL_EN edge");
        check_idle("after reset");
        search_offset(offset_mv, 5.0, "after reset", 1'b1);
    endtask

    // Sweep the CAL_EN edge across one clk period
    task automatic sweep_enable_edge(input real step_ns, input bit verbose, output real earliest, output real latest);
        $display("CAL_EN edge swept across one clk period in %0g ns steps", step_ns);
        earliest = 1.0e9;
        latest = 0.0;
        for (int step = 0; step * step_ns < CLOCK_PERIOD; step++) begin
            search_offset(-3.1, step * step_ns, $sformatf("edge %0g ns after clk", step * step_ns), verbose);
            if (done_time - enable_time < earliest)
                earliest = done_time - enable_time;
            if (done_time - enable_time > latest)
                latest = done_time - enable_time;
        end
    endtask

    // End the span at both sides
    task automatic search_span_ends(input real offsets[]);
        $display("offsets at and beyond the span");
        foreach (offsets[index])
            search_offset(offsets[index], 25.0, $sformatf("offset %0.1f mV", offsets[index]), 1'b1);
    endtask
