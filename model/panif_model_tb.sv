// Panif model testbench: gain, two tones and the offset search

`timescale 1ns / 1ps

module panif_model_tb;

    localparam real PI = 3.141592653589793;
    localparam real CLOCK_PERIOD = 31.25;
    localparam real SOURCE_OHMS = 50.0;
    localparam real IF_MHZ = 2.0;
    localparam real STEP = 10.0;
    localparam real GAIN_SPAN = 5000.0;
    localparam real TWO_TONE_SPAN = 5000.0;
    localparam real TONE_LOW_MHZ = 1.0;
    localparam real TONE_HIGH_MHZ = 2.2;
    localparam real GAIN_DBM = -50.0;
    localparam real SEARCH_TONE_DBM = -65.0;

    logic       clk;
    logic       rst_n;
    logic       cal_en;
    real        rf_source;
    real        rf_pin;
    real        if_out;
    logic       cal_done;
    logic [5:0] code;

    integer runs;
    integer seed;
    integer record;
    string  folder;
    real    comparator_sigma;

    panif_model dut (.*);

    // Run the 32 MHz calibration clock
    initial clk = 1'b0;
    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // Open-circuit source amplitude of an available power in dBm
    function automatic real source_amplitude(input real dbm);
        return $sqrt(8.0 * SOURCE_OHMS * 1.0e-3 * 10.0 ** (dbm / 10.0));
    endfunction

    function real uniform();
        return $dist_uniform(seed, 0, 1000000) / 1.0e6;
    endfunction

    function real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Record the IF output for a -50 dBm tone 2 MHz above the LO, DAC at mid code
    task automatic gain_run();
        real amplitude;
        real start;
        amplitude = source_amplitude(GAIN_DBM);
        record = $fopen({folder, "/model_gain.dat"}, "w");
        $fdisplay(record, "time rf_pin if_out");
        start = $realtime;
        while ($realtime - start < GAIN_SPAN + STEP / 2) begin
            rf_source = amplitude * $cos(2.0 * PI * IF_MHZ * 1.0e-3 * ($realtime - start));
            #0;
            $fdisplay(record, "%.6e %.9e %.9e", ($realtime - start) * 1.0e-9, rf_pin, if_out);
            #(STEP);
        end
        rf_source = 0.0;
        $fclose(record);
    endtask

    // Record two equal tones 1 and 2.2 MHz above the LO from -60 dBm up, noise off
    task automatic two_tone_run();
        real level;
        real amplitude;
        real start;
        real phase_low;
        real phase_high;
        dut.noise_on = 1'b0;
        record = $fopen({folder, "/model_two_tone.dat"}, "w");
        $fdisplay(record, "level_dbm time if_out");
        for (level = -60.0; level <= -20.0; level += 5.0) begin
            amplitude = source_amplitude(level);
            start = $realtime;
            while ($realtime - start < TWO_TONE_SPAN - STEP / 2) begin
                phase_low = 2.0 * PI * TONE_LOW_MHZ * 1.0e-3 * ($realtime - start);
                phase_high = 2.0 * PI * TONE_HIGH_MHZ * 1.0e-3 * ($realtime - start);
                rf_source = amplitude * ($cos(phase_low) + $cos(phase_high));
                #0;
                $fdisplay(record, "%.1f %.6e %.12e", level, ($realtime - start) * 1.0e-9, if_out);
                #(STEP);
            end
        end
        rf_source = 0.0;
        dut.noise_on = 1'b1;
        $fclose(record);
    endtask

    // Run the search from offsets drawn across the DAC's span, with or without a tone
    // The tone's value is updated at each clock edge, which is where the comparator samples it.
    task automatic search_runs(input string name, input bit tone);
        integer run;
        real low;
        real high;
        real offset;
        real phase;
        real amplitude;
        real start;
        bit  cleared;
        low = -dut.dac[0];
        high = -dut.dac[63];
        amplitude = tone ? source_amplitude(SEARCH_TONE_DBM) : 0.0;
        record = $fopen({folder, "/", name}, "w");
        $fdisplay(record, "run offset comparator phase code residual");
        for (run = 0; run < runs; run++) begin
            offset = low + (high - low) * uniform();
            dut.mismatch_if = offset - dut.if_offset;
            dut.mismatch_comparator = comparator_sigma * normal();
            phase = 2.0 * PI * uniform();

            // Wait for CAL_DONE to clear and then to rise again
            @(negedge clk) cal_en = 1'b1;
            start = $realtime;
            cleared = !cal_done;
            while (!(cleared && cal_done)) begin
                @(posedge clk);
                rf_source = amplitude * $cos(2.0 * PI * IF_MHZ * 1.0e-3 * ($realtime - start) + phase);
                cleared = cleared || !cal_done;
                if ($realtime - start > 100.0 * CLOCK_PERIOD)
                    $fatal(1, "panif_model_tb: run %0d: no CAL_DONE", run);
            end
            rf_source = 0.0;
            $fdisplay(record, "%0d %.9e %.9e %.6f %0d %.9e", run, offset, dut.mismatch_comparator,
                      phase, code, dut.if_static(code));
            @(negedge clk) cal_en = 1'b0;
            repeat (3) @(negedge clk);
        end
        $fclose(record);
    endtask

    initial begin
        if (!$value$plusargs("runs=%d", runs))
            runs = 10000;
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        if (!$value$plusargs("folder=%s", folder))
            folder = ".";
        if (!$value$plusargs("comparator_sigma=%g", comparator_sigma))
            $fatal(1, "panif_model_tb: no +comparator_sigma=VOLTS");
        seed = seed + 7919;
        rf_source = 0.0;
        cal_en = 1'b0;
        rst_n = 1'b0;
        #(3 * CLOCK_PERIOD) rst_n = 1'b1;
        #(2 * CLOCK_PERIOD);

        $display("panif_model_tb: gain at %.0f dBm", GAIN_DBM);
        gain_run();
        $display("panif_model_tb: two tones from -60 to -20 dBm");
        two_tone_run();
        $display("panif_model_tb: %0d searches", runs);
        search_runs("model_search.dat", 1'b0);
        $display("panif_model_tb: %0d searches with a %.0f dBm tone", runs, SEARCH_TONE_DBM);
        search_runs("model_search_tone.dat", 1'b1);
        $display("panif_model_tb: done");
        $finish;
    end

endmodule
