// Directed checks of akepyr_ctrl: the level capture at both ends of the code range, the
// publication latency, settle and valid around reset, a change of range and zero, and the slow
// range with its changes.
`timescale 1ns/1ps

module ctrl_directed_tb;

    localparam real CLOCK_NS = 3125.0;

    logic clk = 1'b0, rst_n = 1'b0, range = 1'b0, zero = 1'b0, slow = 1'b0, comp = 1'b0;
    logic ramp_rst, az, sel, settle, ramp_slow, valid;
    logic [9:0] code;
    int failures = 0;
    int checks = 0;

    akepyr_ctrl dut (.*);

    always #(CLOCK_NS / 2) clk = ~clk;

    // comp model: high once the ramp has run trip_at clocks plus a little comparator delay,
    // or from the start (trip_at < 0); never when trip_at is beyond the ramp (255 or 1023)
    int trip_at = 300;
    real ramp_start;
    always @(negedge ramp_rst) ramp_start = $realtime;
    always @(posedge ramp_rst) comp <= 1'b0;
    always begin
        @(negedge ramp_rst);
        if (trip_at < 0) comp <= 1'b1;
        else if (trip_at <= (ramp_slow ? 1023 : 255)) begin
            #(trip_at * CLOCK_NS + 700.0);
            if (!ramp_rst) comp <= 1'b1;
        end
    end

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    // runs one frame with the given trip and checks the code published in the next frame
    task automatic convert(input int trip, input int expected, input bit expect_valid);
        trip_at = trip;
        @(negedge ramp_rst);
        @(posedge ramp_rst);
        repeat (4) @(posedge clk);
        #1;
        check(code === 10'(expected), $sformatf("trip %0d: code %0d, expected %0d", trip, code, expected));
        check(valid == expect_valid, $sformatf("trip %0d: valid %0b, expected %0b", trip, valid, expect_valid));
    endtask

    // Reference for the zero checks, from the last reset on: the frame position, two-flop copies
    // of zero and range, and the settle and valid they imply. settle is held through hold_frame,
    // and a conversion is valid if its sample sees settle low, zero is not seen at t = 60 or 61
    // and the range does not change from t = 60 until the code is published at t = 2.
    localparam int FRAME = 320;
    localparam int FRAMES_TRACED = 64;

    bit   modelling = 1'b0;
    int   frame = 0, position = 0, hold_frame = 1;
    int   next_frame, next_hold;
    logic zero_1 = 1'b0, zero_2 = 1'b0;
    logic range_1 = 1'b0, range_2 = 1'b0, range_3 = 1'b0;
    logic expect_settle = 1'b1;
    bit   conversion_clean = 1'b0, expect_valid = 1'b0;
    int   settle_wrong = -1;
    logic settle_wrong_level;
    bit [FRAME-1:0] settle_trace [FRAMES_TRACED];
    bit   valid_trace [FRAMES_TRACED];

    wire range_seen = (range_2 != range_3);
    wire [31:0] clock_index = frame * FRAME + position;

    always @(posedge clk or negedge rst_n) begin : frame_model
        if (!rst_n) begin
            frame         <= 0;
            position      <= 0;
            hold_frame    <= 1;
            expect_settle <= 1'b1;
            zero_1        <= 1'b0;
            zero_2        <= 1'b0;
            range_1       <= range;
            range_2       <= range;
            range_3       <= range;
        end else begin
            next_frame = (position == FRAME - 1) ? frame + 1 : frame;
            next_hold = hold_frame;
            if (zero_2 && next_hold < frame + 1)
                next_hold = frame + 1;
            if (range_seen && next_hold < frame + 2)
                next_hold = frame + 2;
            frame         <= next_frame;
            position      <= (position == FRAME - 1) ? 0 : position + 1;
            hold_frame    <= next_hold;
            expect_settle <= (next_hold >= next_frame);
            zero_1        <= zero;
            zero_2        <= zero_1;
            range_1       <= range;
            range_2       <= range_1;
            range_3       <= range_2;
        end
    end

    // settle in every clock, valid and code at every publication (t = 3)
    always @(negedge clk) begin : frame_check
        if (!rst_n) begin
            conversion_clean = 1'b0;
            expect_valid = 1'b0;
            settle_wrong = -1;
        end else if (modelling) begin
            if (frame < FRAMES_TRACED)
                settle_trace[frame][position] = settle;
            if (settle !== expect_settle && settle_wrong < 0) begin
                settle_wrong = clock_index;
                settle_wrong_level = expect_settle;
            end

            if (position == 60)
                conversion_clean = !expect_settle && !zero_2 && !range_seen;
            else if (position == 61)
                conversion_clean = conversion_clean && !zero_2 && !range_seen;
            else
                conversion_clean = conversion_clean && !range_seen;
            if (position == 2)
                expect_valid = conversion_clean;

            if (position == 3) begin
                check(settle_wrong < 0, $sformatf("settle %0b expected in frame %0d t = %0d",
                      settle_wrong_level, settle_wrong / FRAME, settle_wrong % FRAME));
                settle_wrong = -1;
                check(valid === expect_valid, $sformatf("valid %b of the conversion of frame %0d, expected %0b",
                      valid, frame - 1, expect_valid));
                if (expect_valid)
                    check(code === 10'(trip_at), $sformatf("code %0d of frame %0d, expected %0d",
                          code, frame - 1, trip_at));
                if (frame >= 1 && frame <= FRAMES_TRACED)
                    valid_trace[frame - 1] = valid;
            end
        end
    end

    task automatic wait_clock(input int index);
        do @(negedge clk); while (clock_index != index);
    endtask

    // the pins change at the negedge two clocks before the logic sees them
    task automatic zero_seen(input int at_frame, input int at_position, input int clocks);
        wait_clock(at_frame * FRAME + at_position - 2);
        zero = 1'b1;
        wait_clock(at_frame * FRAME + at_position - 2 + clocks);
        zero = 1'b0;
    endtask

    task automatic range_seen_at(input int at_frame, input int at_position);
        wait_clock(at_frame * FRAME + at_position - 2);
        range = !range;
    endtask

    task automatic reset_at_negedge();
        @(negedge clk);
        rst_n = 1'b0;
        #(10 * CLOCK_NS);
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    // settle over clocks first to last (frame, position) of the trace
    task automatic settle_span(input int first_frame, input int first_position, input int last_frame,
                               input int last_position, input bit level, input string what);
        int wrong = -1;
        for (int index = first_frame * FRAME + first_position; index <= last_frame * FRAME + last_position; index++)
            if (settle_trace[index / FRAME][index % FRAME] !== level && wrong < 0)
                wrong = index;
        check(wrong < 0, $sformatf("%s: settle %0b expected from frame %0d t = %0d to frame %0d t = %0d, not at frame %0d t = %0d",
              what, level, first_frame, first_position, last_frame, last_position, wrong / FRAME, wrong % FRAME));
    endtask

    // settle rises after clock (frame, position) of the trace and falls at the start of frame low_frame
    task automatic settle_held(input int rise_frame, input int rise_position, input int low_frame, input string what);
        settle_span(rise_frame, rise_position, rise_frame, rise_position, 1'b0, what);
        settle_span(rise_frame, rise_position + 1, low_frame - 1, FRAME - 1, 1'b1, what);
        settle_span(low_frame, 0, low_frame, 0, 1'b0, what);
    endtask

    task automatic valids(input int first_frame, input bit [15:0] levels, input int count, input string what);
        for (int k = 0; k < count; k++)
            check(valid_trace[first_frame + k] === levels[count - 1 - k],
                  $sformatf("%s: valid %b of the conversion of frame %0d, expected %0b",
                  what, valid_trace[first_frame + k], first_frame + k, levels[count - 1 - k]));
    endtask


    // slow range: ramp length and ramp_slow of each frame, measured at the rise of ramp_rst that
    // ends it; ramp_slow may move only one clock after ramp_rst rises
    real ramp_fall = 0.0, ramp_rise = 0.0;
    int  ramp_clocks = 0;
    bit  ramp_mode = 1'b0;

    always @(negedge ramp_rst) begin
        ramp_fall = $realtime;
        ramp_mode = ramp_slow;
    end

    always @(posedge ramp_rst) begin
        ramp_rise = $realtime;
        ramp_clocks = $rtoi(($realtime - ramp_fall) / CLOCK_NS + 0.5);
    end

    always @(ramp_slow)
        if (rst_n === 1'b1)
            check(ramp_rst === 1'b1 && $realtime - ramp_rise > 0.5 * CLOCK_NS && $realtime - ramp_rise < 1.5 * CLOCK_NS,
                  $sformatf("ramp_slow moved to %b %.1f clocks after ramp_rst rose", ramp_slow,
                            ($realtime - ramp_rise) / CLOCK_NS));

    // one frame from before its ramp: the code and valid published early in the next frame, its
    // ramp length and its mode
    task automatic convert_mode(input int trip, input int expected, input bit expect_valid, input bit mode,
                                input string what);
        trip_at = trip;
        @(negedge ramp_rst);
        @(posedge ramp_rst);
        repeat (4) @(posedge clk);
        #1;
        check(ramp_mode === mode && ramp_clocks == (mode ? 1024 : 256),
              $sformatf("%s: ramp of %0d clocks with ramp_slow %b, expected %0d clocks with %b", what,
                        ramp_clocks, ramp_mode, mode ? 1024 : 256, mode));
        check(valid === expect_valid, $sformatf("%s: valid %b, expected %0b", what, valid, expect_valid));
        if (expect_valid)
            check(code === 10'(expected), $sformatf("%s: code %0d, expected %0d", what, code, expected));
    endtask

    // the falling clock edge in clock t = position of a frame, the first one from now; a pin
    // changed there is seen by the logic two clocks later
    task automatic at_position(input int position);
        do @(negedge clk); while (dut.t != 11'(position));
    endtask

    task automatic zero_pulse_at(input int position);
        at_position(position);
        zero = 1'b1;
        @(negedge clk);
        zero = 1'b0;
    endtask

    initial begin
        // reset state
        #(10 * CLOCK_NS);
        check(ramp_rst && az && !sel && settle && !valid, "outputs in reset");
        rst_n = 1'b1;

        // settle through the first two frames
        @(negedge az);
        check(settle, "settle high at the first sample after reset");
        convert(100, 100, 1'b0);
        @(negedge az);
        check(settle, "settle high at the second sample after reset");
        convert(100, 100, 1'b0);
        @(negedge az);
        check(!settle, "settle low in the third frame");
        convert(100, 100, 1'b1);

        // both ends of the range and a few codes between
        convert(-1, 0, 1'b1);
        convert(0, 0, 1'b1);
        convert(1, 1, 1'b1);
        convert(128, 128, 1'b1);
        convert(254, 254, 1'b1);
        convert(255, 255, 1'b1);
        convert(400, 255, 1'b1);

        // a change of range after the sample spoils that conversion and the two after it
        @(negedge az);
        #(20 * CLOCK_NS) range = 1'b1;
        #(10 * CLOCK_NS);
        check(settle, "settle high after a change of range");
        trip_at = 50;
        @(posedge ramp_rst);
        repeat (4) @(posedge clk);
        #1;
        check(!valid, "conversion sampled before a change of range is not valid");
        convert(60, 60, 1'b0);
        convert(70, 70, 1'b0);
        @(negedge az);
        check(!settle, "settle low in the third frame after a change of range");
        convert(80, 80, 1'b1);

        // power-up in the 2.4 pC range is not a change of range: settle and valid as after the
        // first reset, with the reset taken in the middle of a ramp
        trip_at = 90;
        @(negedge ramp_rst);
        #(30 * CLOCK_NS);
        rst_n = 1'b0;
        #(10 * CLOCK_NS);
        check(ramp_rst && az && !sel && settle && !valid, "outputs in the second reset");
        check(code === 10'd0, "code cleared in the second reset");
        #(10 * CLOCK_NS);
        rst_n = 1'b1;
        @(negedge az);
        check(settle, "range high: settle high at the first sample after reset");
        convert(90, 90, 1'b0);
        @(negedge az);
        check(settle, "range high: settle high at the second sample after reset");
        convert(90, 90, 1'b0);
        @(negedge az);
        check(!settle, "range high: settle low in the third frame");
        convert(90, 90, 1'b1);
        convert(20, 20, 1'b1);

        // a change of range a few clocks after reset is still seen as a change
        @(negedge clk);
        rst_n = 1'b0;
        #(10 * CLOCK_NS);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        range = 1'b0;
        trip_at = 40;
        repeat (2) @(negedge az);
        check(settle, "range changed after reset: settle high at the second sample");
        convert(40, 40, 1'b0);
        @(negedge az);
        check(settle, "range changed after reset: settle high at the third sample");
        convert(40, 40, 1'b0);
        @(negedge az);
        check(!settle, "range changed after reset: settle low in the fourth frame");
        convert(40, 40, 1'b1);

        // zero: from a fresh reset, frame f of the checks starts f frames after it
        range = 1'b0;
        trip_at = 77;
        reset_at_negedge();
        modelling = 1'b1;

        // one-clock pulses early in a frame, after the sample, on the last clock, and on the pin
        // in the last clock
        zero_seen(3, 20, 1);
        zero_seen(6, 200, 1);
        zero_seen(9, 319, 1);
        zero_seen(13, 1, 1);

        // around the sample: az falls at t = 61 and S leaves vout at t = 62
        zero_seen(16, 59, 1);
        zero_seen(19, 60, 1);
        zero_seen(22, 61, 1);
        zero_seen(25, 62, 1);

        // held over several frames, released mid-frame and on the last clock
        zero_seen(28, 100, 3 * FRAME + 51);
        zero_seen(34, 100, FRAME + 220);

        // with a change of range: the range's hold is longer, the zero's is longer, zero first,
        // the range on the last clock, both on the same clock
        range_seen_at(38, 100);
        zero_seen(38, 150, 1);
        range_seen_at(42, 100);
        zero_seen(44, 50, 1);
        zero_seen(47, 50, 1);
        range_seen_at(48, 100);
        zero_seen(52, 100, 1);
        range_seen_at(52, 319);
        wait_clock(56 * FRAME + 28);
        range = !range;
        zero = 1'b1;
        @(negedge clk);
        zero = 1'b0;
        wait_clock(61 * FRAME + 10);

        valids(2, 4'b1001, 4, "one-clock zero at t = 20");
        settle_held(3, 20, 5, "one-clock zero at t = 20");
        valids(6, 3'b101, 3, "one-clock zero at t = 200");
        settle_held(6, 200, 8, "one-clock zero at t = 200");
        valids(9, 3'b101, 3, "zero seen on the last clock");
        settle_held(9, 319, 11, "zero seen on the last clock");
        valids(12, 4'b1001, 4, "zero pin high on the last clock");
        settle_held(13, 1, 15, "zero pin high on the last clock");
        valids(16, 3'b001, 3, "zero seen at t = 59");
        settle_held(16, 59, 18, "zero seen at t = 59");
        valids(19, 3'b001, 3, "zero seen at t = 60");
        settle_held(19, 60, 21, "zero seen at t = 60");
        valids(22, 3'b001, 3, "zero seen at t = 61");
        settle_held(22, 61, 24, "zero seen at t = 61");
        valids(25, 3'b101, 3, "zero seen at t = 62");
        settle_held(25, 62, 27, "zero seen at t = 62");
        valids(28, 6'b100001, 6, "zero held for three frames");
        settle_held(28, 100, 33, "zero held for three frames");
        valids(34, 4'b1001, 4, "zero held to the last clock");
        settle_held(34, 100, 37, "zero held to the last clock");
        valids(38, 4'b0001, 4, "zero after a change of range");
        settle_held(38, 100, 41, "zero after a change of range");
        valids(42, 5'b00001, 5, "zero in the last frame of a range hold");
        settle_held(42, 100, 46, "zero in the last frame of a range hold");
        valids(47, 5'b00001, 5, "change of range after zero");
        settle_held(47, 50, 51, "change of range after zero");
        valids(52, 4'b0001, 4, "change of range on the last clock");
        settle_held(52, 100, 55, "change of range on the last clock");
        valids(56, 4'b0001, 4, "zero and range on the same clock");
        settle_held(56, 30, 59, "zero and range on the same clock");

        // zero high in reset: released early in frame 0 settle is as after reset, held it keeps
        // settle high until the frame after the one where it is last seen
        zero = 1'b1;
        reset_at_negedge();
        check(settle, "settle high with zero high after reset");
        zero_seen(0, 8, 1);
        wait_clock(3 * FRAME + 10);
        valids(0, 3'b001, 3, "zero released in frame 0");
        settle_span(0, 0, 1, FRAME - 1, 1'b1, "zero released in frame 0");
        settle_span(2, 0, 2, FRAME - 1, 1'b0, "zero released in frame 0");
        zero = 1'b1;
        reset_at_negedge();
        zero_seen(2, 100, 1);
        wait_clock(5 * FRAME + 10);
        valids(0, 5'b00001, 5, "zero held from reset into frame 2");
        settle_span(0, 0, 3, FRAME - 1, 1'b1, "zero held from reset into frame 2");
        settle_span(4, 0, 4, FRAME - 1, 1'b0, "zero held from reset into frame 2");


        // slow range: power-up with slow high, the first frame 8-bit and settle as after reset
        zero = 1'b0;
        range = 1'b0;
        slow = 1'b1;
        reset_at_negedge();
        modelling = 1'b0;
        convert_mode(100, 100, 1'b0, 1'b0, "slow at power-up, frame 0");
        convert_mode(100, 100, 1'b0, 1'b1, "slow at power-up, frame 1");
        convert_mode(100, 100, 1'b1, 1'b1, "slow at power-up, frame 2");

        // codes at both ends of the slow range and between
        convert_mode(-1, 0, 1'b1, 1'b1, "slow, comp high from the start");
        convert_mode(0, 0, 1'b1, 1'b1, "slow, trip 0");
        convert_mode(1, 1, 1'b1, 1'b1, "slow, trip 1");
        convert_mode(255, 255, 1'b1, 1'b1, "slow, trip 255");
        convert_mode(256, 256, 1'b1, 1'b1, "slow, trip 256");
        convert_mode(512, 512, 1'b1, 1'b1, "slow, trip 512");
        convert_mode(1022, 1022, 1'b1, 1'b1, "slow, trip 1022");
        convert_mode(1023, 1023, 1'b1, 1'b1, "slow, trip 1023");
        convert_mode(3000, 1023, 1'b1, 1'b1, "slow, no trip");

        // to the 8-bit range after the sample: that conversion is not valid, the next frame is 8-bit
        fork begin at_position(600); slow = 1'b0; end join_none
        convert_mode(400, 400, 1'b0, 1'b1, "slow to 8-bit after the sample");
        convert_mode(200, 200, 1'b1, 1'b0, "first frame after slow to 8-bit");
        convert_mode(3000, 255, 1'b1, 1'b0, "8-bit, no trip");

        // to the slow range early in a frame
        fork begin at_position(10); slow = 1'b1; end join_none
        convert_mode(100, 100, 1'b0, 1'b0, "8-bit to slow early in the frame");
        convert_mode(700, 700, 1'b1, 1'b1, "first frame after 8-bit to slow");

        // seen in the last clock of a frame: that frame's conversion is spoilt
        fork begin at_position(1085); slow = 1'b0; end join_none
        convert_mode(800, 800, 1'b0, 1'b1, "slow to 8-bit seen in the last clock");
        convert_mode(30, 30, 1'b1, 1'b0, "first frame after a change in the last clock");
        fork begin at_position(317); slow = 1'b1; end join_none
        convert_mode(30, 30, 1'b0, 1'b0, "8-bit to slow seen in the last clock");
        convert_mode(1000, 1000, 1'b1, 1'b1, "first frame after a change in the last clock");

        // seen in the capture window's tail in the next frame: the converting frame keeps its mode
        // and its count limit, and the frame in which the change is seen is spoilt
        fork begin at_position(1086); slow = 1'b0; end join_none
        convert_mode(3000, 1023, 1'b1, 1'b1, "slow, no trip, before a change seen at t = 0");
        convert_mode(3000, 1023, 1'b0, 1'b1, "frame of slow to 8-bit seen at t = 0");
        convert_mode(3000, 255, 1'b1, 1'b0, "first 8-bit frame after a change seen at t = 0");
        fork begin at_position(319); slow = 1'b1; end join_none
        convert_mode(3000, 255, 1'b1, 1'b0, "8-bit, no trip, before a change seen at t = 1");
        check(code[9:8] === 2'b00, "8-bit code with code[9:8] low");
        convert_mode(3000, 255, 1'b0, 1'b0, "frame of 8-bit to slow seen at t = 1");
        convert_mode(900, 900, 1'b1, 1'b1, "first slow frame after a change seen at t = 1");

        // a pulse on slow keeps the mode and spoils its frame
        fork
            begin
                at_position(200);
                slow = 1'b0;
                at_position(210);
                slow = 1'b1;
            end
        join_none
        convert_mode(300, 300, 1'b0, 1'b1, "slow pulsed low");
        convert_mode(300, 300, 1'b1, 1'b1, "frame after slow pulsed low");

        // zero and a change of range hold settle for as many frames as in the 8-bit range
        fork zero_pulse_at(20); join_none
        convert_mode(50, 50, 1'b0, 1'b1, "slow, frame of an early zero");
        check(settle, "slow: settle held in the frame after zero");
        convert_mode(50, 50, 1'b0, 1'b1, "slow, frame after an early zero");
        check(!settle, "slow: settle low in the second frame after zero");
        convert_mode(50, 50, 1'b1, 1'b1, "slow, second frame after an early zero");
        fork begin at_position(700); range = 1'b1; end join_none
        convert_mode(60, 60, 1'b0, 1'b1, "slow, frame of a change of range");
        convert_mode(60, 60, 1'b0, 1'b1, "slow, first frame after a change of range");
        convert_mode(60, 60, 1'b0, 1'b1, "slow, second frame after a change of range");
        convert_mode(60, 60, 1'b1, 1'b1, "slow, third frame after a change of range");

        // the count limit with slow held and the range high
        convert_mode(3000, 1023, 1'b1, 1'b1, "slow, range high, no trip");
        range = 1'b0;

        $display("ctrl_directed: %0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

endmodule
