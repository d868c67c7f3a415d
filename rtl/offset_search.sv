// Offset search state machine

module offset_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       decision,
    output logic [5:0] code,
    output logic       cmp_clk,
    output logic       cal_done,
    output logic       lna_on
);

    localparam logic [5:0] MID_SCALE = 6'b100000;

    logic       enable_meta;
    logic       enable_sync;
    logic       enable_last;
    logic       start;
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

    // Mute the LNA while the search runs
    // An RF tone at the input moves the comparator's decisions, and a wrong early bit is never undone.
    assign lna_on = ~busy;

    // Run the search
    // Each bit takes four clocks: the trial bit is set at phase 0, the DAC and IF settle
    // through phases 0 to 2, cmp_clk is high for the whole of phase 3, and the decision is
    // taken at the clk edge that ends phase 3. That edge also drops cmp_clk, so the comparator
    // has had one clk period to resolve and its SR latch holds the result across the edge.
    // Reset release is not synchronised. Start stays low in the first clock after release, so a
    // release close to a clk edge cannot start a search or move the code.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code      <= MID_SCALE;
            trial     <= MID_SCALE;
            phase     <= 2'd0;
            busy      <= 1'b0;
            finishing <= 1'b0;
            cmp_clk   <= 1'b0;
            cal_done  <= 1'b0;
        end else if (start) begin
            code      <= MID_SCALE;
            trial     <= MID_SCALE;
            phase     <= 2'd0;
            busy      <= 1'b1;
            finishing <= 1'b0;
            cmp_clk   <= 1'b0;
            cal_done  <= 1'b0;
        end else if (busy) begin
            phase   <= phase + 2'd1;
            cmp_clk <= phase == 2'd2;

            // Keep or clear the trial bit and set the next one
            if (phase == 2'd3) begin
                code  <= (decision ? code : code & ~trial) | (trial >> 1);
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
