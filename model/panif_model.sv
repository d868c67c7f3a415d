// Panif real-number receiver model

`timescale 1ns / 1ps

module panif_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  real        rf_source,
    output real        rf_pin,
    output real        if_out,
    output logic       cal_done,
    output logic [5:0] code
);

    // Block parameters at one corner, in volts, V/V, V/V^3, V/sqrt(Hz) and Hz
    real match_on;
    real match_muted;
    real lna_a1;
    real lna_a3;
    real lna_a1_muted;
    real lna_noise;
    real mixer_a1;
    real mixer_a3;
    real mixer_noise;
    real if_a1;
    real if_a3;
    real if_noise;
    real noise_bandwidth;
    real if_offset;
    real dac [0:63];
    real comparator_offset;
    real comparator_noise;

    // One instance: drawn mismatch, noise switch and seed, set by the testbench
    real    mismatch_if;
    real    mismatch_comparator;
    bit     noise_on;
    integer seed;

    logic decision;
    logic cmp_clk;
    logic lna_on;

    // Read the parameter file
    string parameter_file;
    initial begin
        mismatch_if = 0.0;
        mismatch_comparator = 0.0;
        noise_on = 1'b1;
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        if (!$value$plusargs("parameters=%s", parameter_file))
            $fatal(1, "panif_model: no +parameters=FILE");
        load_parameters(parameter_file);
    end

    // Place of a named parameter after the 64 DAC levels, or -1
    function automatic integer named_index(input string name);
        if (name == "match_on")          return 64;
        if (name == "match_muted")       return 65;
        if (name == "lna_a1")            return 66;
        if (name == "lna_a3")            return 67;
        if (name == "lna_a1_muted")      return 68;
        if (name == "lna_noise")         return 69;
        if (name == "mixer_a1")          return 70;
        if (name == "mixer_a3")          return 71;
        if (name == "mixer_noise")       return 72;
        if (name == "if_a1")             return 73;
        if (name == "if_a3")             return 74;
        if (name == "if_noise")          return 75;
        if (name == "noise_bandwidth")   return 76;
        if (name == "if_offset")         return 77;
        if (name == "comparator_offset") return 78;
        if (name == "comparator_noise")  return 79;
        return -1;
    endfunction

    task automatic load_parameters(input string path);
        integer handle;
        integer count;
        integer index;
        string  name;
        real    value;
        bit     seen [0:79];

        for (index = 0; index < 80; index++)
            seen[index] = 1'b0;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "panif_model: cannot open %s", path);
        while (!$feof(handle)) begin
            count = $fscanf(handle, "%s = %g\n", name, value);
            if (count != 2)
                $fatal(1, "panif_model: %s: unreadable line near '%s'", path, name);
            index = named_index(name);
            case (index)
                64: match_on = value;
                65: match_muted = value;
                66: lna_a1 = value;
                67: lna_a3 = value;
                68: lna_a1_muted = value;
                69: lna_noise = value;
                70: mixer_a1 = value;
                71: mixer_a3 = value;
                72: mixer_noise = value;
                73: if_a1 = value;
                74: if_a3 = value;
                75: if_noise = value;
                76: noise_bandwidth = value;
                77: if_offset = value;
                78: comparator_offset = value;
                79: comparator_noise = value;
                default: begin

                    // Take DAC levels, named dac_0 to dac_63
                    if ($sscanf(name, "dac_%d", index) != 1 || index < 0 || index > 63
                            || name != $sformatf("dac_%0d", index))
                        $fatal(1, "panif_model: %s: unknown parameter %s", path, name);
                    dac[index] = value;
                end
            endcase
            if (seen[index])
                $fatal(1, "panif_model: %s: %s given twice", path, name);
            seen[index] = 1'b1;
        end
        $fclose(handle);

        for (index = 0; index < 64; index++)
            if (!seen[index])
                $fatal(1, "panif_model: %s: no dac_%0d", path, index);
        for (index = 64; index < 80; index++)
            if (!seen[index])
                $fatal(1, "panif_model: %s: named parameter %0d of 16 missing", path, index - 63);
    endtask

    // Stage equations
    function automatic real cubic(input real x, input real a1, input real a3);
        return a1 * x + a3 * x * x * x;
    endfunction

    // Draw a unit normal sample, resolved to 1e-6
    function real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Draw a stage's input-referred noise over the IF noise bandwidth
    function real noise(input real density);
        return noise_on ? density * $sqrt(noise_bandwidth) * normal() : 0.0;
    endfunction

    // Static IF output at a code: raw offset, drawn offset and DAC
    function real if_static(input logic [5:0] level);
        return if_offset + mismatch_if + dac[level];
    endfunction

    // Run the chain once: RF pin, LNA (muted while lna_on is low), mixer, IF amplifier
    // The model is baseband. An RF tone at the LO frequency plus f arrives as a real tone at f with
    // the RF tone's amplitude and phase, and every stage acts on that IF image. For a memoryless
    // cubic its fundamental and in-band third-order products equal those of the RF signal.
    // rf_source is the open-circuit source voltage behind 50 ohm.
    function real front_end(input real source, input logic enabled, input logic [5:0] level);
        real pin;
        real lna_out;
        real mixer_out;
        real if_amp_out;

        pin = (enabled ? match_on : match_muted) * source;
        if (enabled)
            lna_out = cubic(pin + noise(lna_noise), lna_a1, lna_a3);
        else
            lna_out = lna_a1_muted * (pin + noise(lna_noise));
        mixer_out = cubic(lna_out + noise(mixer_noise), mixer_a1, mixer_a3);
        if_amp_out = cubic(mixer_out + noise(if_noise), if_a1, if_a3);
        return if_amp_out + if_static(level);
    endfunction

    always @(rf_source or lna_on or code) begin
        rf_pin = (lna_on ? match_on : match_muted) * rf_source;
        if_out = front_end(rf_source, lna_on, code);
    end

    // Comparator: decide on its own fresh sample of the IF output at each strobe
    // decision high means IF_P above IF_N, which keeps the trial bit and lowers IF_P.
    always @(posedge cmp_clk)
        decision <= front_end(rf_source, lna_on, code) + (noise_on ? comparator_noise * normal() : 0.0)
                    > comparator_offset + mismatch_comparator;

    // Offset search, the project's RTL as it is, in its I-only mode as on the top level
    offset_search search (
        .clk       (clk),
        .rst_n     (rst_n),
        .cal_en    (cal_en),
        .iq_en     (1'b0),
        .decision_i(decision),
        .decision_q(1'b0),
        .code_i    (code),
        .code_q    (),
        .cmp_clk_i (cmp_clk),
        .cmp_clk_q (),
        .cal_done  (cal_done),
        .lna_on    (lna_on),
        .q_on      ()
    );

endmodule
