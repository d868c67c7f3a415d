// Offset search stimulus sequences

    // This file is included in the body of a testbench module, which must define the tasks
    // check(condition, message), expect_search(name, verbose) and forget_strobes(). The module's
    // comparator models must drive decision_i and decision_q, count strobes and strobes_q at every
    // cmp_clk_i and cmp_clk_q rise, and judge a search in the mode that q_on gives.

    // Search timing
    localparam real CLOCK_PERIOD = 31.25;
    localparam real EARLIEST_DONE = 27 * CLOCK_PERIOD;
    localparam real LATEST_DONE = 28 * CLOCK_PERIOD;
    localparam logic [5:0] MID_SCALE = 6'b100000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cal_en = 1'b0;
    logic       iq_en = 1'b0;
    logic       decision_i = 1'b0;
    logic       decision_q = 1'b0;
    logic [5:0] code_i;
    logic [5:0] code_q;
    logic       cmp_clk_i;
    logic       cmp_clk_q;
    logic       cal_done;
    logic       lna_on;
    logic       q_on;

    real offset_mv = 0.0;
    real offset_q_mv = 0.0;
    real enable_time = 0.0;
    real done_time = 0.0;
    int  done_rises = 0;
    int  strobes = 0;
    int  strobes_q = 0;

    offset_search dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .cal_en    (cal_en),
        .iq_en     (iq_en),
        .decision_i(decision_i),
        .decision_q(decision_q),
        .code_i    (code_i),
        .code_q    (code_q),
        .cmp_clk_i (cmp_clk_i),
        .cmp_clk_q (cmp_clk_q),
        .cal_done  (cal_done),
        .lna_on    (lna_on),
        .q_on      (q_on)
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
        check(code_i === MID_SCALE && code_q === MID_SCALE && cal_done === 1'b0 && cmp_clk_i === 1'b0 &&
              cmp_clk_q === 1'b0 && lna_on === 1'b1 && q_on === iq_en,
              $sformatf("outputs %s: codes %b %b, cal_done %b, cmp_clk %b %b, lna_on %b, q_on %b with iq_en %b", when,
                        code_i, code_q, cal_done, cmp_clk_i, cmp_clk_q, lna_on, q_on, iq_en));
    endtask

    // Raise cal_en now and time the search from here
    task automatic assert_enable;
        cal_en = 1'b1;
        enable_time = $realtime;
        forget_strobes();
    endtask

    // Raise cal_en a given time after a clk rising edge
    task automatic raise_enable(input real delay_ns);
        @(posedge clk);
        #(delay_ns);
        assert_enable();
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

    // Search for an offset on each channel and check the result
    task automatic search_offset_iq(input real offset_i, input real offset_q, input real delay_ns, input string name,
                                    input bit verbose);
        drop_enable();
        offset_mv = offset_i;
        offset_q_mv = offset_q;
        raise_enable(delay_ns);
        expect_search(name, verbose);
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
        #20 assert_enable();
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
        strobes_before = strobes + strobes_q;
        repeat (40) @(posedge clk);
        check(strobes + strobes_q == strobes_before, "a search ran after reset without a new CAL_EN edge");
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

    // Change IQ_EN a given time after a clk rising edge and check what follows
    // The pin passes two flops, and at the third clk edge q_on follows, CAL_DONE falls, a running
    // search stops and a channel that is now off returns to mid-scale. The I code holds. Neither
    // comparator is clocked for the next 40 clocks.
    task automatic change_mode(input bit mode, input real delay_ns, input string name);
        automatic logic [5:0] code_before;
        automatic int   strobes_before;
        automatic int   done_before;

        @(posedge clk);
        #(delay_ns);
        iq_en = mode;
        repeat (2) @(posedge clk);
        #1;
        check(q_on === !mode, $sformatf("%s: q_on %b two clk edges after IQ_EN went %b", name, q_on, mode));
        @(posedge clk);
        #1;
        check(q_on === mode, $sformatf("%s: q_on %b three clk edges after IQ_EN went %b", name, q_on, mode));
        check(cal_done === 1'b0, $sformatf("%s: cal_done %b three clk edges after IQ_EN changed", name, cal_done));
        check(lna_on === 1'b1, $sformatf("%s: lna_on %b, the search did not stop", name, lna_on));
        check(code_q === MID_SCALE || mode, $sformatf("%s: Q code %b with the Q channel off", name, code_q));
        check(cmp_clk_q === 1'b0, $sformatf("%s: cmp_clk_q high after the change", name));
        strobes_before = strobes + strobes_q;
        done_before = done_rises;
        code_before = code_i;
        repeat (40) @(posedge clk);
        check(strobes + strobes_q == strobes_before, $sformatf("%s: a comparator was clocked after the change", name));
        check(done_rises == done_before && cal_done === 1'b0, $sformatf("%s: cal_done rose after the change", name));
        check(code_i === code_before, $sformatf("%s: I code moved from %b to %b after the change", name, code_before, code_i));
        check(code_q === MID_SCALE || mode, $sformatf("%s: Q code %b with the Q channel off", name, code_q));
    endtask

    // Change IQ_EN before, during and after searches, in both directions
    // CAL_EN stays high through each change, so only the next rising edge starts a search.
    task automatic mode_changes(input real offset_i, input real offset_q);
        $display("IQ_EN changed before, during and after searches");
        iq_en = 1'b0;
        search_offset_iq(offset_i, offset_q, 9.0, "I alone before the changes", 1'b1);

        // After a search in each direction, then a search in the new mode
        change_mode(1'b1, 4.0, "IQ_EN raised after a search");
        search_offset_iq(offset_q, offset_i, 17.0, "both channels after the change", 1'b1);
        change_mode(1'b0, 22.0, "IQ_EN dropped after a search");
        search_offset_iq(offset_i, offset_q, 2.0, "I alone after the change", 1'b1);

        // During a search in each direction
        start_search(offset_i, 6.0);
        repeat (13) @(posedge clk);
        change_mode(1'b1, 11.0, "IQ_EN raised during a search");
        search_offset_iq(offset_i, offset_q, 28.0, "both channels after a stopped search", 1'b1);
        start_search(offset_q, 30.0);
        repeat (18) @(posedge clk);
        change_mode(1'b0, 15.0, "IQ_EN dropped during a search");

        // Before a search: the change goes in while CAL_EN is low
        drop_enable();
        change_mode(1'b1, 0.5, "IQ_EN raised before a search");
        search_offset_iq(-offset_i, -offset_q, 13.0, "both channels, searched after the change", 1'b1);
        drop_enable();
        change_mode(1'b0, 29.0, "IQ_EN dropped before a search");
        search_offset_iq(-offset_q, offset_i, 8.0, "I alone, searched after the change", 1'b1);

        // CAL_EN three clk periods after the change
        change_then_enable(1'b1, offset_q, -offset_i, "both channels, CAL_EN three periods after IQ_EN");
        change_then_enable(1'b0, offset_i, offset_q, "I alone, CAL_EN three periods after IQ_EN");
    endtask

    // Raise CAL_EN three clk periods after an IQ_EN change
    // The search must run whole in the new mode.
    task automatic change_then_enable(input bit mode, input real offset_i, input real offset_q, input string name);
        drop_enable();
        offset_mv = offset_i;
        offset_q_mv = offset_q;
        @(posedge clk);
        #4 iq_en = mode;
        #(3.0 * CLOCK_PERIOD) assert_enable();
        expect_search(name, 1'b1);
        check(q_on === mode, $sformatf("%s: q_on %b after the search", name, q_on));
    endtask

    // Pulse CAL_EN for a given time, a given time after a clk rising edge, and count the searches
    // CAL_EN is sampled on rising clk edges, so a pulse that spans none starts nothing, and one
    // that spans two starts exactly one search.
    task automatic pulse_enable(input real delay_ns, input real width_ns, input int searches, input string name);
        automatic logic [5:0] codes_before = code_i;
        automatic logic [5:0] codes_q_before = code_q;
        automatic logic       done_before = cal_done;
        automatic int         rises_before;
        automatic int         strobes_before;

        drop_enable();
        rises_before = done_rises;
        strobes_before = strobes + strobes_q;
        raise_enable(delay_ns);
        #(width_ns);
        cal_en = 1'b0;
        if (searches > 0)
            expect_search(name, 1'b0);
        repeat (40) @(posedge clk);
        check(done_rises - rises_before == searches,
              $sformatf("%s: cal_done rose %0d times, expected %0d", name, done_rises - rises_before, searches));
        if (searches == 0) begin
            check(strobes + strobes_q == strobes_before, $sformatf("%s: a comparator was clocked", name));
            check(code_i === codes_before && code_q === codes_q_before && cal_done === done_before,
                  $sformatf("%s: codes %b %b and cal_done %b moved from %b %b and %b", name, code_i, code_q, cal_done,
                            codes_before, codes_q_before, done_before));
        end
    endtask

    // CAL_EN pulses of R27 of the design review
    // Rising clk edges fall every CLOCK_PERIOD; a 10 ns pulse 3 ns after one spans none.
    task automatic enable_pulses;
        $display("CAL_EN pulses: 10 ns between two clk edges, two clk periods, and two periods low");
        pulse_enable(3.0, 10.0, 0, "10 ns pulse between clk edges");
        pulse_enable(CLOCK_PERIOD - 12.0, 10.0, 0, "10 ns pulse ending 2 ns before a clk edge");
        for (int step = 0; step < 4; step++)
            pulse_enable(step * CLOCK_PERIOD / 4.0 + 0.5, 2.0 * CLOCK_PERIOD, 1,
                         $sformatf("two-period pulse %0.2f ns after clk", step * CLOCK_PERIOD / 4.0 + 0.5));

        // Low for two periods in the middle of a search restarts it once
        drop_enable();
        raise_enable(7.0);
        repeat (9) @(posedge clk);
        #5 cal_en = 1'b0;
        #(2.0 * CLOCK_PERIOD) assert_enable();
        expect_search("restart after two periods low", 1'b1);
    endtask

    // Hold IQ_EN through a reset and release it between clk edges
    // q_on equals the pin while RST_N is low, also when the pin moves, and does not move at
    // release or in the clocks after it. The pin moves back 4 ns before release, after the last
    // clk edge in reset, so a q_on taken from the synchroniser too early shows the old value.
    task automatic reset_in_mode(input bit mode);
        automatic int strobes_before;

        $display("IQ_EN held %b through a reset, moved in reset and back 4 ns before release", mode);
        drop_enable();
        iq_en = mode;
        repeat (4) @(posedge clk);
        #7 rst_n = 1'b0;
        #1 check_idle($sformatf("in reset with IQ_EN %b", mode));
        iq_en = !mode;
        #1 check(q_on === !mode, $sformatf("q_on %b in reset with IQ_EN moved to %b", q_on, !mode));
        repeat (3) begin
            @(posedge clk);
            #1 check_idle($sformatf("in reset with IQ_EN moved to %b, clock running", !mode));
        end
        #5 iq_en = mode;
        #1 check_idle($sformatf("in reset with IQ_EN back at %b", mode));
        #3 rst_n = 1'b1;
        strobes_before = strobes + strobes_q;
        #0.5 check_idle($sformatf("at release with IQ_EN %b", mode));
        for (int clocks = 1; clocks <= 8; clocks++) begin
            @(posedge clk);
            #0.5 check_idle($sformatf("%0d clk edges after release with IQ_EN %b", clocks, mode));
        end
        check(strobes + strobes_q == strobes_before, "a comparator was clocked after reset");
    endtask

    // Change IQ_EN between the third and fourth clk edges after a reset release
    // From the third edge q_on is the synchronised pin, so it holds until the pin has passed
    // all three flops.
    task automatic change_after_release(input bit mode);
        $display("IQ_EN held %b through a reset, changed between the third and fourth clk edges after release", mode);
        drop_enable();
        iq_en = mode;
        repeat (4) @(posedge clk);
        #7 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #13 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #5 iq_en = !mode;
        #1 check(q_on === mode, $sformatf("q_on %b right after IQ_EN moved to %b, three edges after release", q_on, !mode));
        repeat (2) @(posedge clk);
        #1 check(q_on === mode, $sformatf("q_on %b two edges after IQ_EN moved to %b", q_on, !mode));
        @(posedge clk);
        #1 check(q_on === !mode, $sformatf("q_on %b three edges after IQ_EN moved to %b", q_on, !mode));
        repeat (3) @(posedge clk);
        check_idle("after an IQ_EN change soon after release");
    endtask
