// Offset search bench around the front end model

`timescale 1ns / 1ps

module tb_sar_bench;

`include "search_sequences.svh"

    // DAC and IF load at typical
    // Bit b steers its own 2**b units, each to one side of the load or the other, so one code step
    // moves two unit currents through the load.
    localparam int  UNITS = 63;
    localparam real STEP_MV = 5.0;
    localparam real LOAD_KOHM = 1.3;
    localparam real UNIT_UA = STEP_MV / (2.0 * LOAD_KOHM);
    localparam real UNIT_SIGMA = 0.01;
    localparam real SETTLE_NS = 10.0;

    // StrongARM comparator with its SR latch
    // The decision is driven unknown until it resolves, so a search that samples it early reads X.
    localparam real COMPARATOR_SIGMA_MV = 4.0;
    localparam real NOISE_MV = 0.5;
    localparam real NOISE_LIMIT_MV = 6.0 * NOISE_MV;
    localparam real RESOLVE_NS = 20.0;

    // Drawn dies and offsets
    // Every draw comes from fixed seeds, so each run repeats the same units, comparator offsets,
    // raw offsets and noise. Each channel draws from its own seeds, and the I channel's seeds and
    // their order are those of the single-channel bench, so its dies and offsets with IQ_EN low are
    // the same. Die 0 carries the sequences, and every die gets its own offsets in each mode.
    localparam int  DIES = 24;
    localparam int  OFFSETS_PER_DIE = 100;
    localparam int  PAIRS_PER_DIE = 50;
    localparam real SPAN_MV = 31.5 * STEP_MV;
    localparam int  MAX_PRINTED = 20;
    localparam int  DIE_SEED_I = 2417;
    localparam int  DIE_SEED_Q = 7129;

    localparam int  CHANNEL_I = 0;
    localparam int  CHANNEL_Q = 1;

    integer die_seed_i = DIE_SEED_I;
    integer die_seed_q = DIE_SEED_Q;
    integer noise_seed_i = 8861;
    integer noise_seed_q = 4483;
    integer offset_seed = 5303;
    integer offset_seed_q = 6173;

    // Model state, one set a channel
    real unit_ua[2][UNITS];
    real dac_mv[2][64];
    real comparator_offset_mv[2];
    real largest_step_mv[2];
    real least_step_mv[2];
    real dac_start_mv[2];
    real dac_target_mv[2];
    real dac_change[2];
    real settle_limit_mv;
    real comparator_noise_mv;

    // Bench state
    int  passed = 0;
    int  failures = 0;
    bit  watching = 1'b0;
    real mute_time = 0.0;
    real strobe_times_i[$];
    real strobe_noise_i[$];
    real strobe_times_q[$];
    real strobe_noise_q[$];
    real span_offsets[] = '{-200.0, -160.0, -157.6, -156.4, 156.4, 157.6, 160.0, 200.0};
    real span_pairs_q[] = '{157.6, 200.0, 156.4, -157.6, -160.0, -156.4, -200.0, 3.1};
    real last_residual_mv[2];
    real least_residual_mv[2];
    real greatest_residual_mv[2];
    int  noise_decided[2] = '{0, 0};
    int  beyond_span[2] = '{0, 0};
    int  judged[2] = '{0, 0};
    int  searches = 0;

    task automatic check(input bit condition, input string message);
        if (condition) begin
            passed++;
        end else begin
            failures++;
            if (failures <= MAX_PRINTED)
                $display("  FAIL at %0.3f ns: %s", $realtime, message);
            if (failures == MAX_PRINTED)
                $display("  further failures are counted, not printed");
        end
    endtask

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic string channel_name(int channel);
        return channel == CHANNEL_Q ? "Q" : "I";
    endfunction

    // Draw unit normal numbers from a channel's die and noise seeds
    function automatic real die_normal(int channel);
        if (channel == CHANNEL_Q)
            return $dist_normal(die_seed_q, 0, 1000000) / 1.0e6;
        return $dist_normal(die_seed_i, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real noise_normal(int channel);
        if (channel == CHANNEL_Q)
            return $dist_normal(noise_seed_q, 0, 1000000) / 1.0e6;
        return $dist_normal(noise_seed_i, 0, 1000000) / 1.0e6;
    endfunction

    // Give the code bit that steers a unit
    // Bit b owns units 2**b - 1 to 2**(b + 1) - 2.
    function automatic int unit_bit(int unit);
        return $clog2(unit + 2) - 1;
    endfunction

    // Sum a channel's unit currents through its load
    function automatic real dac_level(int channel, logic [5:0] value);
        real level = 0.0;
        for (int unit = 0; unit < UNITS; unit++)
            level += (value[unit_bit(unit)] === 1'b1 ? 1.0 : -1.0) * unit_ua[channel][unit] * LOAD_KOHM;
        return level;
    endfunction

    function automatic logic [5:0] channel_code(int channel);
        return channel == CHANNEL_Q ? code_q : code_i;
    endfunction

    // Draw one channel of a die: unit currents and comparator offset
    task automatic draw_channel(input int index, input int channel);
        automatic real step_mv;

        for (int unit = 0; unit < UNITS; unit++)
            unit_ua[channel][unit] = UNIT_UA * (1.0 + UNIT_SIGMA * die_normal(channel));
        comparator_offset_mv[channel] = COMPARATOR_SIGMA_MV * die_normal(channel);

        largest_step_mv[channel] = 0.0;
        least_step_mv[channel] = 1.0e9;
        for (int value = 0; value < 64; value++) begin
            dac_mv[channel][value] = dac_level(channel, 6'(value));
            if (value > 0) begin
                step_mv = dac_mv[channel][value] - dac_mv[channel][value - 1];
                if (step_mv > largest_step_mv[channel])
                    largest_step_mv[channel] = step_mv;
                if (step_mv < least_step_mv[channel])
                    least_step_mv[channel] = step_mv;
            end
        end

        dac_start_mv[channel] = dac_level(channel, channel_code(channel));
        dac_target_mv[channel] = dac_start_mv[channel];
        dac_change[channel] = $realtime;
        $display("die %0d %s: comparator offset %0.2f mV, steps %0.3f to %0.3f mV, span %0.1f to %0.1f mV",
                 index, channel_name(channel), comparator_offset_mv[channel], least_step_mv[channel],
                 largest_step_mv[channel], dac_mv[channel][0], dac_mv[channel][63]);

        // Check that the DAC is monotonic, because the brute-force search assumes it
        check(least_step_mv[channel] > 0.0, $sformatf("die %0d %s: DAC not monotonic", index, channel_name(channel)));
    endtask

    task automatic draw_die(input int index);
        draw_channel(index, CHANNEL_I);
        draw_channel(index, CHANNEL_Q);
    endtask

    // Settle each DAC output through its IF pole
    function automatic real dac_now(int channel);
        return dac_target_mv[channel] +
               (dac_start_mv[channel] - dac_target_mv[channel]) * $exp(-($realtime - dac_change[channel]) / SETTLE_NS);
    endfunction

    always @(code_i) begin
        dac_start_mv[CHANNEL_I] = dac_now(CHANNEL_I);
        dac_target_mv[CHANNEL_I] = dac_level(CHANNEL_I, code_i);
        dac_change[CHANNEL_I] = $realtime;
    end

    always @(code_q) begin
        dac_start_mv[CHANNEL_Q] = dac_now(CHANNEL_Q);
        dac_target_mv[CHANNEL_Q] = dac_level(CHANNEL_Q, code_q);
        dac_change[CHANNEL_Q] = $realtime;
    end

    // Find the expected code by brute force over the settled levels, without noise
    function automatic int brute_force(int channel, real effective_mv);
        for (int value = 63; value >= 1; value--)
            if (effective_mv - dac_mv[channel][value] > 0.0)
                return value;
        return 0;
    endfunction

    // Resolve each comparator and hold its decision
    always @(posedge cmp_clk_i) begin
        comparator_noise_mv = NOISE_MV * noise_normal(CHANNEL_I);
        strobes++;
        strobe_times_i.push_back($realtime);
        strobe_noise_i.push_back(comparator_noise_mv);
        decision_i = 1'bx;
        decision_i <= #(RESOLVE_NS)
            offset_mv - dac_now(CHANNEL_I) + comparator_offset_mv[CHANNEL_I] + comparator_noise_mv > 0.0;
    end

    always @(posedge cmp_clk_q) begin
        comparator_noise_mv = NOISE_MV * noise_normal(CHANNEL_Q);
        strobes_q++;
        strobe_times_q.push_back($realtime);
        strobe_noise_q.push_back(comparator_noise_mv);
        decision_q = 1'bx;
        decision_q <= #(RESOLVE_NS)
            offset_q_mv - dac_now(CHANNEL_Q) + comparator_offset_mv[CHANNEL_Q] + comparator_noise_mv > 0.0;
    end

    // Check the mute at every strobe and through the settling ahead of it
    // The IF settles for three clocks before each strobe, and a tone let through in that time moves
    // the decision as much as one during the strobe.
    always @(negedge lna_on)
        mute_time = $realtime;

    always @(posedge cmp_clk_i or posedge cmp_clk_q)
        if (rst_n === 1'b1)
            check(lna_on === 1'b0 && $realtime - mute_time > 3 * CLOCK_PERIOD - 0.01,
                  $sformatf("LNA on at a strobe or in the three clocks before it (lna_on %b, muted %0.3f ns before)",
                            lna_on, $realtime - mute_time));

    // Check that the Q comparator is clocked only with q_on, and together with the I comparator
    always @(posedge cmp_clk_q) begin
        #0.1;
        check(q_on === 1'b1 && cmp_clk_i === 1'b1,
              $sformatf("Q strobe with q_on %b and cmp_clk_i %b", q_on, cmp_clk_i));
    end

    // Check that the Q channel rests while it is off
    // Its code returns to mid-scale at the clk edge where q_on falls.
    always @(posedge clk) begin
        #1;
        if (watching && q_on === 1'b0)
            check(code_q === MID_SCALE && cmp_clk_q === 1'b0,
                  $sformatf("Q channel off with code %b and cmp_clk_q %b", code_q, cmp_clk_q));
    end

    // Check every output change for unknown bits
    always @(code_i or code_q or cmp_clk_i or cmp_clk_q or cal_done or lna_on or q_on)
        if (watching)
            check((^{code_i, code_q, cmp_clk_i, cmp_clk_q, cal_done, lna_on, q_on}) !== 1'bx,
                  $sformatf("unknown output: codes %b %b, cmp_clk %b %b, cal_done %b, lna_on %b, q_on %b",
                            code_i, code_q, cmp_clk_i, cmp_clk_q, cal_done, lna_on, q_on));

    task automatic forget_strobes;
        strobe_times_i.delete();
        strobe_noise_i.delete();
        strobe_times_q.delete();
        strobe_noise_q.delete();
    endtask

    // Judge one channel's search
    // The residual must lie in (-Vos - N - S, D - Vos + N + S], where Vos is the channel's comparator
    // offset, D its largest DAC step, N six sigma of the comparator noise and S the settling error
    // after three clocks. It is checked only where the offset plus Vos lies in (V(0), V(63) + D].
    // Noise flips a decision only when the input lies closer to the trial level than the noise drawn
    // for it, and a flip moves the final code by one at most. A code one step from the brute-force
    // result is therefore accepted when the input lies within the search's largest noise sample,
    // plus S, of the level between the two codes.
    task automatic judge_channel(input string name, input int channel, input real offset, output int found,
                                 output int wanted);
        automatic int  count = 0;
        automatic int  size = channel == CHANNEL_Q ? strobe_times_q.size() : strobe_times_i.size();
        automatic real noise_mv = 0.0;
        automatic real strobe_time;
        automatic real strobe_noise;
        automatic real effective_mv;
        automatic real distance_mv;
        automatic real residual_mv;
        automatic logic [5:0] value = channel_code(channel);

        judged[channel]++;
        for (int index = 0; index < size; index++) begin
            strobe_time = channel == CHANNEL_Q ? strobe_times_q[index] : strobe_times_i[index];
            strobe_noise = channel == CHANNEL_Q ? strobe_noise_q[index] : strobe_noise_i[index];
            if (strobe_time > enable_time + 3 * CLOCK_PERIOD) begin
                count++;
                if (magnitude(strobe_noise) > noise_mv)
                    noise_mv = magnitude(strobe_noise);
            end
        end
        check(count == 6, $sformatf("%s: %0d %s strobes", name, count, channel_name(channel)));

        // Compare the code with the brute-force result
        effective_mv = offset + comparator_offset_mv[channel];
        wanted = brute_force(channel, effective_mv);
        found = (^value) === 1'bx ? -1 : int'(value);
        if (found == wanted + 1 || found == wanted - 1) begin
            distance_mv = effective_mv - dac_mv[channel][found > wanted ? found : wanted];
            check(magnitude(distance_mv) <= noise_mv + settle_limit_mv,
                  $sformatf("%s: %s code %0d, brute force %0d, input %0.3f mV from the level between them, noise up to %0.3f mV",
                            name, channel_name(channel), found, wanted, distance_mv, noise_mv));
            if (magnitude(distance_mv) <= noise_mv + settle_limit_mv)
                noise_decided[channel]++;
        end else begin
            check(found == wanted, $sformatf("%s: %s code %0d, brute force %0d", name, channel_name(channel), found, wanted));
        end

        // Bound the residual inside the span
        residual_mv = found < 0 ? 0.0 : offset - dac_mv[channel][found];
        last_residual_mv[channel] = residual_mv;
        if (effective_mv > dac_mv[channel][0] && effective_mv <= dac_mv[channel][63] + largest_step_mv[channel]) begin
            check(residual_mv > -comparator_offset_mv[channel] - NOISE_LIMIT_MV - settle_limit_mv &&
                  residual_mv <= largest_step_mv[channel] - comparator_offset_mv[channel] + NOISE_LIMIT_MV + settle_limit_mv,
                  $sformatf("%s: %s residual %0.3f mV outside the bound", name, channel_name(channel), residual_mv));
            if (residual_mv < least_residual_mv[channel])
                least_residual_mv[channel] = residual_mv;
            if (residual_mv > greatest_residual_mv[channel])
                greatest_residual_mv[channel] = residual_mv;
        end else begin
            beyond_span[channel]++;
        end
    endtask

    // Wait for cal_done and check the search that led to it in the mode that q_on gives
    task automatic expect_search(input string name, input bit verbose);
        automatic int  rises_before = done_rises;
        automatic real elapsed;
        automatic int  found;
        automatic int  wanted;
        automatic int  found_q;
        automatic int  wanted_q;

        for (int clocks = 0; clocks < 40 && done_rises == rises_before; clocks++)
            @(posedge clk);
        searches++;
        check(done_rises == rises_before + 1, $sformatf("%s: cal_done rose %0d times", name, done_rises - rises_before));
        elapsed = done_time - enable_time;
        check(elapsed >= EARLIEST_DONE && elapsed <= LATEST_DONE,
              $sformatf("%s: cal_done %0.3f ns after CAL_EN", name, elapsed));
        check(q_on === iq_en, $sformatf("%s: q_on %b with IQ_EN %b", name, q_on, iq_en));

        judge_channel(name, CHANNEL_I, offset_mv, found, wanted);
        if (q_on === 1'b1) begin
            judge_channel(name, CHANNEL_Q, offset_q_mv, found_q, wanted_q);
        end else begin
            check(code_q === MID_SCALE, $sformatf("%s: Q code %b with the Q channel off", name, code_q));
            check(strobe_times_q.size() == 0, $sformatf("%s: %0d Q strobes with the Q channel off", name, strobe_times_q.size()));
        end

        if (verbose && q_on === 1'b1)
            $display("  %s: offsets %0.2f and %0.2f mV, codes %0d and %0d, brute force %0d and %0d, cal_done %0.3f ns after CAL_EN, residuals %0.3f and %0.3f mV",
                     name, offset_mv, offset_q_mv, found, found_q, wanted, wanted_q, elapsed,
                     last_residual_mv[CHANNEL_I], last_residual_mv[CHANNEL_Q]);
        else if (verbose)
            $display("  %s: offset %0.2f mV, code %0d, brute force %0d, cal_done %0.3f ns after CAL_EN, residual %0.3f mV",
                     name, offset_mv, found, wanted, elapsed, last_residual_mv[CHANNEL_I]);
    endtask

    // Clear the residual range of each channel
    task automatic clear_residuals;
        least_residual_mv = '{1.0e9, 1.0e9};
        greatest_residual_mv = '{-1.0e9, -1.0e9};
    endtask

    // Print one channel's residual range against its bound, and the die's failures after the last channel
    task automatic report_residuals(input string name, input int channel, input int failures_before, input bit last);
        automatic string range = $sformatf("  %s %s: residual %0.3f to %0.3f mV, bound %0.3f to %0.3f mV", name,
                                           channel_name(channel), least_residual_mv[channel], greatest_residual_mv[channel],
                                           -comparator_offset_mv[channel] - NOISE_LIMIT_MV - settle_limit_mv,
                                           largest_step_mv[channel] - comparator_offset_mv[channel] + NOISE_LIMIT_MV + settle_limit_mv);
        if (last)
            $display("%s, %0d failures", range, failures - failures_before);
        else
            $display("%s", range);
    endtask

    // Print the counts of one mode and start the next
    task automatic report_mode(input string mode);
        $display("%s: %0d searches, %0d and %0d codes (I, Q) a step from brute force within the noise, %0d and %0d offsets beyond the span",
                 mode, searches, noise_decided[CHANNEL_I], noise_decided[CHANNEL_Q], beyond_span[CHANNEL_I],
                 beyond_span[CHANNEL_Q]);
        searches = 0;
        noise_decided = '{0, 0};
        beyond_span = '{0, 0};
    endtask

    initial stop_hung_run(12000.0);

    initial begin : sequences
        real earliest;
        real latest;
        real offset;
        real other;
        real delay_ns;
        int  failures_before;

        settle_limit_mv = 2.0 * SPAN_MV * $exp(-3.0 * CLOCK_PERIOD / SETTLE_NS);
        $display("model: %0d units of %0.3f uA with %0.1f%% sigma, %0.1f kohm load, %0.1f ns IF pole, one set a channel",
                 UNITS, UNIT_UA, 100.0 * UNIT_SIGMA, LOAD_KOHM, SETTLE_NS);
        $display("comparator: %0.1f mV offset sigma, %0.2f mV rms noise, resolved %0.1f ns after cmp_clk rises",
                 COMPARATOR_SIGMA_MV, NOISE_MV, RESOLVE_NS);
        $display("residual bound: (-Vos - %0.3f mV, Dmax - Vos + %0.3f mV]",
                 NOISE_LIMIT_MV + settle_limit_mv, NOISE_LIMIT_MV + settle_limit_mv);

        // Draw the first die in reset
        $display("IQ_EN low throughout: the I channel alone");
        #1 rst_n = 1'b0;
        #1 watching = 1'b1;
        draw_die(0);

        // Run the shared sequences with IQ_EN low
        power_up();
        second_enable();
        enable_during_search();
        reset_during_search();

        failures_before = failures;
        sweep_enable_edge(0.25, 1'b0, earliest, latest);
        $display("  cal_done %0.3f to %0.3f ns after CAL_EN (%0.3f to %0.3f clocks), %0d failures",
                 earliest, latest, earliest / CLOCK_PERIOD, latest / CLOCK_PERIOD, failures - failures_before);

        search_span_ends(span_offsets);

        // Draw offsets across the span on every die with IQ_EN low
        $display("%0d drawn offsets on each of %0d dies, IQ_EN low", OFFSETS_PER_DIE, DIES);
        for (int die = 0; die < DIES; die++) begin
            failures_before = failures;
            clear_residuals();
            if (die > 0) begin
                drop_enable();
                draw_die(die);
            end
            for (int index = 0; index < OFFSETS_PER_DIE; index++) begin
                offset = $dist_uniform(offset_seed, -157500, 157500) / 1000.0;
                delay_ns = $dist_uniform(offset_seed, 1, 30);
                search_offset(offset, delay_ns, $sformatf("die %0d offset %0.3f mV", die, offset), 1'b0);
            end
            report_residuals($sformatf("die %0d", die), CHANNEL_I, failures_before, 1'b1);
        end

        enable_pulses();
        reset_in_mode(1'b0);
        search_offset(17.3, 4.0, "I alone after a reset", 1'b1);
        check(judged[CHANNEL_Q] == 0, $sformatf("%0d Q searches judged with IQ_EN low", judged[CHANNEL_Q]));
        report_mode("IQ_EN low");

        // Enter the two-channel mode through a reset and draw the same dies again
        reset_in_mode(1'b1);
        $display("IQ_EN high: both channels, the dies drawn again from their seeds");
        drop_enable();
        die_seed_i = DIE_SEED_I;
        die_seed_q = DIE_SEED_Q;
        draw_die(0);

        // Run the shared sequences with both channels and unequal offsets, in both orders
        clear_residuals();
        foreach (span_offsets[index]) begin
            search_offset_iq(span_offsets[index], span_pairs_q[index], 12.0, "span pair", 1'b1);
            search_offset_iq(span_pairs_q[index], span_offsets[index], 21.0, "span pair swapped", 1'b1);
        end
        search_offset_iq(23.4, -41.7, 5.0, "pair", 1'b1);
        second_enable();
        enable_during_search();
        reset_during_search();

        failures_before = failures;
        sweep_enable_edge(0.5, 1'b0, earliest, latest);
        $display("  cal_done %0.3f to %0.3f ns after CAL_EN (%0.3f to %0.3f clocks), %0d failures",
                 earliest, latest, earliest / CLOCK_PERIOD, latest / CLOCK_PERIOD, failures - failures_before);
        enable_pulses();

        // Draw offset pairs across the span on every die with IQ_EN high
        $display("%0d drawn offset pairs on each of %0d dies, IQ_EN high, each pair in both orders", PAIRS_PER_DIE, DIES);
        for (int die = 0; die < DIES; die++) begin
            failures_before = failures;
            clear_residuals();
            if (die > 0) begin
                drop_enable();
                draw_die(die);
            end
            for (int index = 0; index < PAIRS_PER_DIE; index++) begin
                offset = $dist_uniform(offset_seed, -157500, 157500) / 1000.0;
                other = $dist_uniform(offset_seed_q, -157500, 157500) / 1000.0;
                delay_ns = $dist_uniform(offset_seed, 1, 30);
                search_offset_iq(offset, other, delay_ns, $sformatf("die %0d offsets %0.3f and %0.3f mV", die, offset, other), 1'b0);
                search_offset_iq(other, offset, 31.0 - delay_ns,
                                 $sformatf("die %0d offsets %0.3f and %0.3f mV", die, other, offset), 1'b0);
            end
            report_residuals($sformatf("die %0d", die), CHANNEL_I, failures_before, 1'b0);
            report_residuals($sformatf("die %0d", die), CHANNEL_Q, failures_before, 1'b1);
        end
        report_mode("IQ_EN high");

        // Change IQ_EN around searches on the last die, in both directions
        mode_changes(23.4, -41.7);
        mode_changes(-12.2, 61.0);
        report_mode("IQ_EN changed");

        check(judged[CHANNEL_Q] > 0, "no Q search was judged");
        $display("%0d I and %0d Q searches judged", judged[CHANNEL_I], judged[CHANNEL_Q]);
        $display("%0d checks passed", passed);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
