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
    // raw offsets and noise. Die 0 carries the sequences, and every die gets its own offsets.
    localparam int  DIES = 24;
    localparam int  OFFSETS_PER_DIE = 100;
    localparam real SPAN_MV = 31.5 * STEP_MV;
    localparam int  MAX_PRINTED = 20;

    integer die_seed = 2417;
    integer offset_seed = 5303;
    integer noise_seed = 8861;

    // Model state
    real unit_ua[UNITS];
    real dac_mv[64];
    real comparator_offset_mv = 0.0;
    real largest_step_mv;
    real least_step_mv;
    real dac_start_mv = 0.0;
    real dac_target_mv = 0.0;
    real dac_change = 0.0;
    real settle_limit_mv;
    real comparator_noise_mv;

    // Bench state
    int  passed = 0;
    int  failures = 0;
    bit  watching = 1'b0;
    real mute_time = 0.0;
    real strobe_times[$];
    real strobe_noise[$];
    real span_offsets[] = '{-200.0, -160.0, -157.6, -156.4, 156.4, 157.6, 160.0, 200.0};
    real last_residual_mv;
    real least_residual_mv;
    real greatest_residual_mv;
    int  noise_decided = 0;
    int  beyond_span = 0;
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

    // Draw unit normal numbers from the die and noise seeds
    function automatic real die_normal();
        return $dist_normal(die_seed, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real noise_normal();
        return $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
    endfunction

    // Give the code bit that steers a unit
    // Bit b owns units 2**b - 1 to 2**(b + 1) - 2.
    function automatic int unit_bit(int unit);
        return $clog2(unit + 2) - 1;
    endfunction

    // Sum the unit currents through the load
    function automatic real dac_level(logic [5:0] value);
        real level = 0.0;
        for (int unit = 0; unit < UNITS; unit++)
            level += (value[unit_bit(unit)] === 1'b1 ? 1.0 : -1.0) * unit_ua[unit] * LOAD_KOHM;
        return level;
    endfunction

    // Draw one die: unit currents and comparator offset
    task automatic draw_die(input int index);
        for (int unit = 0; unit < UNITS; unit++)
            unit_ua[unit] = UNIT_UA * (1.0 + UNIT_SIGMA * die_normal());
        comparator_offset_mv = COMPARATOR_SIGMA_MV * die_normal();

        largest_step_mv = 0.0;
        least_step_mv = 1.0e9;
        for (int value = 0; value < 64; value++) begin
            dac_mv[value] = dac_level(6'(value));
            if (value > 0 && dac_mv[value] - dac_mv[value - 1] > largest_step_mv)
                largest_step_mv = dac_mv[value] - dac_mv[value - 1];
            if (value > 0 && dac_mv[value] - dac_mv[value - 1] < least_step_mv)
                least_step_mv = dac_mv[value] - dac_mv[value - 1];
        end

        dac_start_mv = dac_level(code);
        dac_target_mv = dac_start_mv;
        dac_change = $realtime;
        $display("die %0d: comparator offset %0.2f mV, steps %0.3f to %0.3f mV, span %0.1f to %0.1f mV",
                 index, comparator_offset_mv, least_step_mv, largest_step_mv, dac_mv[0], dac_mv[63]);

        // Check that the DAC is monotonic, because the brute-force search assumes it
        check(least_step_mv > 0.0, $sformatf("die %0d: DAC not monotonic", index));
    endtask

    // Settle the DAC output through the IF pole
    function automatic real dac_now();
        return dac_target_mv + (dac_start_mv - dac_target_mv) * $exp(-($realtime - dac_change) / SETTLE_NS);
    endfunction

    always @(code) begin
        dac_start_mv = dac_now();
        dac_target_mv = dac_level(code);
        dac_change = $realtime;
    end

    // Find the expected code by brute force over the settled levels, without noise
    function automatic int brute_force(real effective_mv);
        for (int value = 63; value >= 1; value--)
            if (effective_mv - dac_mv[value] > 0.0)
                return value;
        return 0;
    endfunction

    // Resolve the comparator and hold its decision
    always @(posedge cmp_clk) begin
        comparator_noise_mv = NOISE_MV * noise_normal();
        strobes++;
        strobe_times.push_back($realtime);
        strobe_noise.push_back(comparator_noise_mv);
        decision = 1'bx;
        decision <= #(RESOLVE_NS) offset_mv - dac_now() + comparator_offset_mv + comparator_noise_mv > 0.0;
    end

    // Check the mute at every strobe and through the settling ahead of it
    // The IF settles for three clocks before each strobe, and a tone let through in that time moves
    // the decision as much as one during the strobe.
    always @(negedge lna_on)
        mute_time = $realtime;

    always @(posedge cmp_clk)
        if (rst_n === 1'b1)
            check(lna_on === 1'b0 && $realtime - mute_time > 3 * CLOCK_PERIOD - 0.01,
                  $sformatf("LNA on at a strobe or in the three clocks before it (lna_on %b, muted %0.3f ns before)",
                            lna_on, $realtime - mute_time));

    // Check every output change for unknown bits
    always @(code or cmp_clk or cal_done or lna_on)
        if (watching)
            check((^{code, cmp_clk, cal_done, lna_on}) !== 1'bx,
                  $sformatf("unknown output: code %b, cmp_clk %b, cal_done %b, lna_on %b", code, cmp_clk, cal_done, lna_on));

    task automatic forget_strobes;
        strobe_times.delete();
        strobe_noise.delete();
    endtask

    // Wait for cal_done and check the search that led to it
    // The residual must lie in (-Vos - N - S, D - Vos + N + S], where Vos is the die's comparator
    // offset, D its largest DAC step, N six sigma of the comparator noise and S the settling error
    // after three clocks. It is checked only where the offset plus Vos lies in (V(0), V(63) + D].
    // Noise flips a decision only when the input lies closer to the trial level than the noise drawn
    // for it, and a flip moves the final code by one at most. A code one step from the brute-force
    // result is therefore accepted when the input lies within the search's largest noise sample,
    // plus S, of the level between the two codes.
    task automatic expect_search(input string name, input bit verbose);
        automatic int  rises_before = done_rises;
        automatic int  count = 0;
        automatic real elapsed;
        automatic real effective_mv;
        automatic int  wanted;
        automatic int  found;
        automatic real noise_mv = 0.0;
        automatic real distance_mv;

        for (int clocks = 0; clocks < 40 && done_rises == rises_before; clocks++)
            @(posedge clk);
        searches++;
        check(done_rises == rises_before + 1, $sformatf("%s: cal_done rose %0d times", name, done_rises - rises_before));
        elapsed = done_time - enable_time;
        check(elapsed >= EARLIEST_DONE && elapsed <= LATEST_DONE,
              $sformatf("%s: cal_done %0.3f ns after CAL_EN", name, elapsed));

        foreach (strobe_times[index])
            if (strobe_times[index] > enable_time + 3 * CLOCK_PERIOD) begin
                count++;
                if (magnitude(strobe_noise[index]) > noise_mv)
                    noise_mv = magnitude(strobe_noise[index]);
            end
        check(count == 6, $sformatf("%s: %0d strobes", name, count));

        // Compare the code with the brute-force result
        effective_mv = offset_mv + comparator_offset_mv;
        wanted = brute_force(effective_mv);
        found = (^code) === 1'bx ? -1 : int'(code);
        if (found == wanted + 1 || found == wanted - 1) begin
            distance_mv = effective_mv - dac_mv[found > wanted ? found : wanted];
            check(magnitude(distance_mv) <= noise_mv + settle_limit_mv,
                  $sformatf("%s: code %0d, brute force %0d, input %0.3f mV from the level between them, noise up to %0.3f mV",
                            name, found, wanted, distance_mv, noise_mv));
            if (magnitude(distance_mv) <= noise_mv + settle_limit_mv)
                noise_decided++;
        end else begin
            check(found == wanted, $sformatf("%s: code %0d, brute force %0d", name, found, wanted));
        end

        // Bound the residual inside the span
        last_residual_mv = found < 0 ? 0.0 : offset_mv - dac_mv[found];
        if (effective_mv > dac_mv[0] && effective_mv <= dac_mv[63] + largest_step_mv) begin
            check(last_residual_mv > -comparator_offset_mv - NOISE_LIMIT_MV - settle_limit_mv &&
                  last_residual_mv <= largest_step_mv - comparator_offset_mv + NOISE_LIMIT_MV + settle_limit_mv,
                  $sformatf("%s: residual %0.3f mV outside the bound", name, last_residual_mv));
            if (last_residual_mv < least_residual_mv)
                least_residual_mv = last_residual_mv;
            if (last_residual_mv > greatest_residual_mv)
                greatest_residual_mv = last_residual_mv;
        end else begin
            beyond_span++;
        end

        if (verbose)
            $display("  %s: offset %0.2f mV, code %0d, brute force %0d, cal_done %0.3f ns after CAL_EN, residual %0.3f mV",
                     name, offset_mv, found, wanted, elapsed, last_residual_mv);
    endtask

    initial stop_hung_run(4000.0);

    initial begin : sequences
        real earliest;
        real latest;
        real offset;
        real delay_ns;
        int  failures_before;

        settle_limit_mv = 2.0 * SPAN_MV * $exp(-3.0 * CLOCK_PERIOD / SETTLE_NS);
        $display("model: %0d units of %0.3f uA with %0.1f%% sigma, %0.1f kohm load, %0.1f ns IF pole",
                 UNITS, UNIT_UA, 100.0 * UNIT_SIGMA, LOAD_KOHM, SETTLE_NS);
        $display("comparator: %0.1f mV offset sigma, %0.2f mV rms noise, resolved %0.1f ns after cmp_clk rises",
                 COMPARATOR_SIGMA_MV, NOISE_MV, RESOLVE_NS);
        $display("residual bound: (-Vos - %0.3f mV, Dmax - Vos + %0.3f mV]",
                 NOISE_LIMIT_MV + settle_limit_mv, NOISE_LIMIT_MV + settle_limit_mv);

        // Draw the first die in reset
        #1 rst_n = 1'b0;
        #1 watching = 1'b1;
        draw_die(0);

        // Run the shared sequences
        power_up();
        second_enable();
        enable_during_search();
        reset_during_search();

        failures_before = failures;
        sweep_enable_edge(0.25, 1'b0, earliest, latest);
        $display("  cal_done %0.3f to %0.3f ns after CAL_EN (%0.3f to %0.3f clocks), %0d failures",
                 earliest, latest, earliest / CLOCK_PERIOD, latest / CLOCK_PERIOD, failures - failures_before);

        search_span_ends(span_offsets);

        // Draw offsets across the span on every die
        $display("%0d drawn offsets on each of %0d dies", OFFSETS_PER_DIE, DIES);
        for (int die = 0; die < DIES; die++) begin
            failures_before = failures;
            least_residual_mv = 1.0e9;
            greatest_residual_mv = -1.0e9;
            if (die > 0) begin
                drop_enable();
                draw_die(die);
            end
            for (int index = 0; index < OFFSETS_PER_DIE; index++) begin
                offset = $dist_uniform(offset_seed, -157500, 157500) / 1000.0;
                delay_ns = $dist_uniform(offset_seed, 1, 30);
                search_offset(offset, delay_ns, $sformatf("die %0d offset %0.3f mV", die, offset), 1'b0);
            end
            $display("  die %0d: residual %0.3f to %0.3f mV, bound %0.3f to %0.3f mV, %0d failures",
                     die, least_residual_mv, greatest_residual_mv, -comparator_offset_mv - NOISE_LIMIT_MV - settle_limit_mv,
                     largest_step_mv - comparator_offset_mv + NOISE_LIMIT_MV + settle_limit_mv,
                     failures - failures_before);
        end

        $display("%0d searches, %0d codes a step from brute force within the noise, %0d offsets beyond the span",
                 searches, noise_decided, beyond_span);
        $display("%0d checks passed", passed);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
