// Offset search state machine for the I and Q channels

module offset_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       iq_en,
    input  logic       decision_i,
    input  logic       decision_q,
    output logic [5:0] code_i,
    output logic [5:0] code_q,
    output logic       cmp_clk_i,
    output logic       cmp_clk_q,
    output logic       cal_done,
    output logic       lna_on,
    output logic       q_on
);

    localparam logic [5:0] MID_SCALE = 6'b100000;

    logic       enable_meta;
    logic       enable_sync;
    logic       enable_last;
    logic       start;
    logic       mode_meta;
    logic       mode_sync;
    logic       mode;
    logic [2:0] released;
    logic       mode_change;
    logic       busy;
    logic       finishing;
    logic [1:0] phase;
    logic [5:0] trial;

    // Sample cal_en
    // The first stage has no reset and keeps sampling while RST_N is low. The later stages are
    // set to one by reset, so a cal_en that is high at the last clk edge in reset and at the
    // first one after it is not an edge. A rise between those two samples is an edge, which
    // lets CAL_EN follow reset release by less than one clk period.
    always_ff @(posedge clk)
        enable_meta <= cal_en;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable_sync <= 1'b1;
            enable_last <= 1'b1;
        end else begin
            enable_sync <= enable_meta;
            enable_last <= enable_sync;
        end

    assign start = enable_sync & ~enable_last;

    // Sample iq_en
    // The three stages have no reset. released counts the clk edges after reset release, and from
    // the third one, mode holds a sample taken after release.
    always_ff @(posedge clk) begin
        mode_meta <= iq_en;
        mode_sync <= mode_meta;
        mode      <= mode_sync;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            released <= 3'b000;
        else
            released <= {released[1:0], 1'b1};

    // Power the Q channel as the pin asks while RST_N is low and the synchroniser fills
    // An operating point taken in reset then holds the pin's mode, and release changes nothing
    // while the pin holds still. From the third clk edge after release, q_on is the mode that the
    // search runs in.
    assign q_on = released[2] ? mode : iq_en;

    // Stop on a synchronised mode change
    // The codes were found for the other mode, so they no longer null the offset. The stop and the
    // new mode take the same clk edge, so the Q comparator is never clocked with q_on low.
    assign mode_change = released[2] & (mode_sync ^ mode);

    // Mute the LNA while the search runs
    // An RF tone at the input moves the comparator's decisions, and a wrong early bit is never undone.
    assign lna_on = ~busy;

    // Run the search on both channels at once
    // Each bit takes four clocks: the trial bit is set at phase 0, the DAC and IF settle
    // through phases 0 to 2, the comparator clocks are high for the whole of phase 3, and the
    // decisions are taken at the clk edge that ends phase 3. That edge also drops the comparator
    // clocks, so each comparator has had one clk period to resolve and its SR latch holds the result
    // across the edge. With the Q channel off, its code stays at mid-scale and its comparator gets
    // no clock, and the I channel's search is the same clock for clock.
    // Reset release is not synchronised. Start stays low in the first clock after release, so a
    // release close to a clk edge cannot start a search or move the codes.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code_i    <= MID_SCALE;
            code_q    <= MID_SCALE;
            trial     <= MID_SCALE;
            phase     <= 2'd0;
            busy      <= 1'b0;
            finishing <= 1'b0;
            cmp_clk_i <= 1'b0;
            cmp_clk_q <= 1'b0;
            cal_done  <= 1'b0;
        end else if (start) begin
            code_i    <= MID_SCALE;
            code_q    <= MID_SCALE;
            trial     <= MID_SCALE;
            phase     <= 2'd0;
            busy      <= 1'b1;
            finishing <= 1'b0;
            cmp_clk_i <= 1'b0;
            cmp_clk_q <= 1'b0;
            cal_done  <= 1'b0;
        end else if (mode_change) begin
            // Stop the search and return a channel that is now off to mid-scale
            // The I code holds where it was; only a new CAL_EN edge calibrates it for the new mode.
            if (!mode_sync)
                code_q <= MID_SCALE;
            trial     <= MID_SCALE;
            phase     <= 2'd0;
            busy      <= 1'b0;
            finishing <= 1'b0;
            cmp_clk_i <= 1'b0;
            cmp_clk_q <= 1'b0;
            cal_done  <= 1'b0;
        end else if (busy) begin
            phase     <= phase + 2'd1;
            cmp_clk_i <= phase == 2'd2;
            cmp_clk_q <= phase == 2'd2 && mode;

            // Keep or clear the trial bit and set the next one
            if (phase == 2'd3) begin
                code_i <= (decision_i ? code_i : code_i & ~trial) | (trial >> 1);
                if (mode)
                    code_q <= (decision_q ? code_q : code_q & ~trial) | (trial >> 1);
                trial <= trial >> 1;
                if (trial[0]) begin
                    busy      <= 1'b0;
                    finishing <= 1'b1;
                end
            end
        end else if (finishing) begin
            // Raise cal_done one clock after the last code step, so that step has begun to settle
            finishing <= 1'b0;
            cal_done  <= 1'b1;
        end

endmodule
