// Conversion control of the Akepyr channel.
// A frame is 320 clocks: the ramp and the comparator inputs are reset for 64 clocks, the sample
// is taken when az falls at t = 61, and the ramp runs for 256 clocks from t = 64. comp is read as
// a level through a two-flop synchroniser, so the capture window runs two clocks late and the
// code is published early in the next frame, with valid low for any conversion that settle or
// a change of range has spoilt. zero clears C_F on request: seen high, it holds settle for the
// rest of that frame and the next one.

module akepyr_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       range,
    input  logic       zero,
    input  logic       comp,
    output logic       ramp_rst,
    output logic       az,
    output logic       sel,
    output logic       settle,
    output logic [7:0] code,
    output logic       valid
);

    localparam int unsigned FRAME     = 320;
    localparam int unsigned AZ_END    = 61;   // az falls here: the sampling instant
    localparam int unsigned SEL_START = 62;
    localparam int unsigned RAMP_START = 64;
    localparam int unsigned SYNC_LATENCY = 2;
    localparam int unsigned CAPTURE_FIRST = RAMP_START + SYNC_LATENCY;  // sees the first ramp edge
    localparam int unsigned PUBLISH   = SYNC_LATENCY;                   // in the next frame
    localparam int unsigned SETTLE_FRAMES = 2;
    localparam int unsigned ZERO_FRAMES = 1;

    logic [8:0] t;
    logic       last_clock;
    logic [8:0] t_next;

    assign last_clock = (t == 9'(FRAME - 1));
    assign t_next     = last_clock ? 9'd0 : t + 9'd1;

    // frame counter and phase outputs, registered on the next count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            t        <= '0;
            ramp_rst <= 1'b1;
            az       <= 1'b1;
            sel      <= 1'b0;
        end else begin
            t        <= t_next;
            ramp_rst <= (t_next < 9'(RAMP_START));
            az       <= (t_next < 9'(AZ_END));
            sel      <= (t_next >= 9'(SEL_START));
        end
    end

    // synchronisers
    logic comp_meta, comp_sync;
    logic zero_meta, zero_sync;
    logic range_meta, range_sync, range_last;
    logic [1:0] range_fill;

    // The range flops reset to 0, so after reset range_last is loaded from range_meta until the
    // synchroniser has filled. A power-up in the 2.4 pC range is then not taken for a change.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            comp_meta  <= 1'b0;
            comp_sync  <= 1'b0;
            zero_meta  <= 1'b0;
            zero_sync  <= 1'b0;
            range_meta <= 1'b0;
            range_sync <= 1'b0;
            range_last <= 1'b0;
            range_fill <= 2'b00;
        end else begin
            comp_meta  <= comp;
            comp_sync  <= comp_meta;
            zero_meta  <= zero;
            zero_sync  <= zero_meta;
            range_meta <= range;
            range_sync <= range_meta;
            range_last <= range_fill[1] ? range_sync : range_meta;
            range_fill <= {range_fill[0], 1'b1};
        end
    end

    wire range_changed = range_fill[1] && (range_sync != range_last);

    // settle: held through reset and the two frames after it, after a change of range through
    // the rest of that frame and the two frames after it, and while zero is seen through the rest
    // of that frame and the next one
    logic [1:0] settle_left;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settle_left <= 2'(SETTLE_FRAMES);
            settle      <= 1'b1;
        end else if (range_changed) begin
            settle_left <= last_clock ? 2'(SETTLE_FRAMES) : 2'(SETTLE_FRAMES + 1);
            settle      <= 1'b1;
        end else if (zero_sync) begin
            settle <= 1'b1;
            if (last_clock)
                settle_left <= (settle_left > 2'(ZERO_FRAMES + 1)) ? settle_left - 2'd1 : 2'(ZERO_FRAMES);
            else if (settle_left < 2'(ZERO_FRAMES + 1))
                settle_left <= 2'(ZERO_FRAMES + 1);
        end else if (last_clock && settle_left != 0) begin
            settle_left <= settle_left - 2'd1;
            settle      <= (settle_left > 2'd1);
        end
    end

    // capture: comp_sync in clock t shows comp as sampled on ramp edge t - 65, so the window
    // runs from t = 66 through t = 1 of the next frame (ramp edges 1 to 256)
    logic [7:0] count;
    logic       found;
    logic       capturing;
    logic       sample_clean;
    logic       spoilt;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count        <= '0;
            found        <= 1'b0;
            capturing    <= 1'b0;
            sample_clean <= 1'b0;
            spoilt       <= 1'b1;
            code         <= '0;
            valid        <= 1'b0;
        end else begin
            if (t == 9'(CAPTURE_FIRST - 1)) begin
                count     <= '0;
                found     <= 1'b0;
                capturing <= 1'b1;
            end else if (capturing) begin
                if (comp_sync)
                    found <= 1'b1;
                else if (!found && count != 8'hff)
                    count <= count + 8'd1;
                if (t == 9'(PUBLISH - 1))
                    capturing <= 1'b0;
            end

            // The sample is spoilt by settle at the sampling instant or by a later change of range.
            // S leaves vout at t = 62, so a settle that zero raises up to then spoils it too.
            if (t == 9'(AZ_END - 1)) begin
                sample_clean <= !settle && !zero_sync;
                spoilt       <= range_changed;
            end else if (range_changed || (t == 9'(AZ_END) && zero_sync)) begin
                spoilt <= 1'b1;
            end

            if (t == 9'(PUBLISH)) begin
                code  <= count;
                valid <= sample_clean && !spoilt && !range_changed;
            end
        end
    end

endmodule
