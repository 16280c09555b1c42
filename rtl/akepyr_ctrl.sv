// Conversion control of the Akepyr channel.
// A frame resets the ramp and the comparator inputs for 64 clocks, takes the sample when az falls
// at t = 61, and runs the ramp from t = 64 for 256 clocks (320-clock frame) or, in the slow range,
// for 1024 clocks at a quarter of the slope (1088-clock frame). comp is read as a level through a
// two-flop synchroniser, so the capture window runs two clocks late and the code is published
// early in the next frame, with valid low for any conversion that settle, zero, a change of range
// or a change of slow has spoilt. A change of slow takes effect at the next frame boundary.

module akepyr_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       range,
    input  logic       zero,
    input  logic       slow,
    input  logic       comp,
    output logic       ramp_rst,
    output logic       az,
    output logic       sel,
    output logic       settle,
    output logic       ramp_slow,
    output logic [9:0] code,
    output logic       valid
);

    localparam int unsigned FRAME      = 320;
    localparam int unsigned FRAME_SLOW = 1088;
    localparam int unsigned AZ_END    = 61;   // az falls here: the sampling instant
    localparam int unsigned SEL_START = 62;
    localparam int unsigned RAMP_START = 64;
    localparam int unsigned SYNC_LATENCY = 2;
    localparam int unsigned CAPTURE_FIRST = RAMP_START + SYNC_LATENCY;  // sees the first ramp edge
    localparam int unsigned PUBLISH   = SYNC_LATENCY;                   // in the next frame
    localparam int unsigned SETTLE_FRAMES = 2;
    localparam int unsigned ZERO_FRAMES = 1;

    // frame_slow is the mode of the running frame; ramp_slow follows it a clock later
    logic [10:0] t;
    logic        frame_slow;
    logic        last_clock;
    logic [10:0] t_next;

    assign last_clock = (t == (frame_slow ? 11'(FRAME_SLOW - 1) : 11'(FRAME - 1)));
    assign t_next     = last_clock ? 11'd0 : t + 11'd1;

    // frame counter and phase outputs, registered on the next count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            t        <= '0;
            ramp_rst <= 1'b1;
            az       <= 1'b1;
            sel      <= 1'b0;
        end else begin
            t        <= t_next;
            ramp_rst <= (t_next < 11'(RAMP_START));
            az       <= (t_next < 11'(AZ_END));
            sel      <= (t_next >= 11'(SEL_START));
        end
    end

    // synchronisers
    logic comp_meta, comp_sync;
    logic zero_meta, zero_sync;
    logic range_meta, range_sync, range_last;
    logic slow_meta, slow_sync, slow_last;
    logic [1:0] sync_fill;

    // The range and slow flops reset to 0, so after reset their last values are loaded from the
    // first flop until the synchroniser has filled. A power-up in the 2.4 pC range or with slow
    // high is then not taken for a change.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            comp_meta  <= 1'b0;
            comp_sync  <= 1'b0;
            zero_meta  <= 1'b0;
            zero_sync  <= 1'b0;
            range_meta <= 1'b0;
            range_sync <= 1'b0;
            range_last <= 1'b0;
            slow_meta  <= 1'b0;
            slow_sync  <= 1'b0;
            slow_last  <= 1'b0;
            sync_fill  <= 2'b00;
        end else begin
            comp_meta  <= comp;
            comp_sync  <= comp_meta;
            zero_meta  <= zero;
            zero_sync  <= zero_meta;
            range_meta <= range;
            range_sync <= range_meta;
            range_last <= sync_fill[1] ? range_sync : range_meta;
            slow_meta  <= slow;
            slow_sync  <= slow_meta;
            slow_last  <= sync_fill[1] ? slow_sync : slow_meta;
            sync_fill  <= {sync_fill[0], 1'b1};
        end
    end

    wire range_changed = sync_fill[1] && (range_sync != range_last);
    wire slow_changed  = sync_fill[1] && (slow_sync != slow_last);

    // mode
    // The first frame after reset is always an 8-bit one. ramp_slow moves one clock after
    // ramp_rst rises, so ramp_gen's mirror is switched only while the ramp is held at vrst.
    logic slow_seen;
    logic slow_spoilt;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            frame_slow  <= 1'b0;
            ramp_slow   <= 1'b0;
            slow_seen   <= 1'b0;
            slow_spoilt <= 1'b0;
        end else begin
            ramp_slow <= frame_slow;
            if (last_clock) begin
                frame_slow  <= slow_sync;
                slow_spoilt <= slow_seen || slow_changed;
                slow_seen   <= 1'b0;
            end else if (slow_changed) begin
                slow_seen <= 1'b1;
            end
        end
    end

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
    // runs from t = 66 through t = 1 of the next frame (ramp edges 1 to 256, or 1 to 1024)
    // The count limit is latched when the window opens, because its last two clocks already
    // belong to the next frame, whose mode may differ.
    logic [9:0] count;
    logic [9:0] count_limit;
    logic       found;
    logic       capturing;
    logic       sample_clean;
    logic       spoilt;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count        <= '0;
            count_limit  <= 10'd255;
            found        <= 1'b0;
            capturing    <= 1'b0;
            sample_clean <= 1'b0;
            spoilt       <= 1'b1;
            code         <= '0;
            valid        <= 1'b0;
        end else begin
            if (t == 11'(CAPTURE_FIRST - 1)) begin
                count       <= '0;
                count_limit <= frame_slow ? 10'd1023 : 10'd255;
                found       <= 1'b0;
                capturing   <= 1'b1;
            end else if (capturing) begin
                if (comp_sync)
                    found <= 1'b1;
                else if (!found && count != count_limit)
                    count <= count + 10'd1;
                if (t == 11'(PUBLISH - 1))
                    capturing <= 1'b0;
            end

            // The sample is spoilt by settle at the sampling instant or by a later change of range.
            // S leaves vout at t = 62, so a settle that zero raises up to then spoils it too.
            if (t == 11'(AZ_END - 1)) begin
                sample_clean <= !settle && !zero_sync;
                spoilt       <= range_changed;
            end else if (range_changed || (t == 11'(AZ_END) && zero_sync)) begin
                spoilt <= 1'b1;
            end

            if (t == 11'(PUBLISH)) begin
                code  <= count;
                valid <= sample_clean && !spoilt && !range_changed && !slow_spoilt;
            end
        end
    end

endmodule
