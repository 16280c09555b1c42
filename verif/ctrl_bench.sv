// Self-checking bench of the conversion logic around the real-number model of the ideal channel
`timescale 1ns/1ps

module ctrl_bench;

    localparam int  FRAME = 320;
    localparam int  FRAME_SLOW = 1088;
    localparam real Q_LO = 0.6;
    localparam real Q_HI = 2.4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       range = 1'b0;
    logic       zero = 1'b0;
    logic       slow = 1'b0;
    real        charge_pc = 0.0;
    logic       ramp_rst, az, sel, settle, ramp_slow, comp, valid;
    logic [9:0] code;
    real        vout_v, ramp_rise_v, threshold_v;

    akepyr_model model (.*);

    initial begin
        wait (model.loaded);
        forever #(model.TCLK_S * 0.5e9) clk = ~clk;
    end

    initial begin
        #(30.0e9);
        $fatal(1, "ctrl_bench: no summary after 30 s");
    end

    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0d ns: %s", $time, what);
        end
    endtask

    // position in the frame, counted from the release of reset, and the mode of this frame and
    // of the one before; the first frame after reset is an 8-bit one
    bit running = 1'b0;
    int t = 0;
    int frame = 0;
    int clock_count = 0;
    bit mode = 1'b0;
    bit mode_before = 1'b0;

    function automatic int frame_length(input bit slow_frame);
        return slow_frame ? FRAME_SLOW : FRAME;
    endfunction

    // settle is high through frame settle_last_frame, and is not checked in the clocks that
    // the range synchroniser needs after a change
    int settle_last_frame = 1;
    int settle_free_until = 0;

    // zero and slow as the logic sees them, two flops late
    logic zero_meta = 1'b0;
    logic zero_seen = 1'b0;
    logic slow_meta = 1'b0;
    logic slow_seen = 1'b0;

    // Seen high before a clock edge, zero holds settle from that edge through the frame after
    // the one that edge ends a clock of. slow as seen in a frame's last clock is the next
    // frame's mode.
    always @(posedge clk)
        if (running) begin
            if (zero_seen && settle_last_frame < frame + 1)
                settle_last_frame = frame + 1;
            clock_count++;
            if (t == frame_length(mode) - 1) begin
                t = 0;
                frame++;
                mode_before = mode;
                mode = slow_seen;
            end else begin
                t++;
            end
            zero_seen = zero_meta;
            zero_meta = zero;
            slow_seen = slow_meta;
            slow_meta = slow;
        end else begin
            zero_meta = 1'b0;
            zero_seen = 1'b0;
            slow_meta = 1'b0;
            slow_seen = 1'b0;
        end

    // charge since settle last opened: the bench's detector adds each conversion's charge to
    // what had reached in when settle was last seen high
    real opened_pc = 0.0;

    always @(posedge clk)
        if (settle !== 1'b0)
            opened_pc = charge_pc;

    task automatic apply(input real charge);
        charge_pc = opened_pc + charge;
    endtask

    // frame timing, one check for each signal and frame at the first clock that differs
    int ramp_rst_wrong = -1;
    int az_wrong = -1;
    int sel_wrong = -1;
    int settle_wrong = -1;
    int comp_wrong = -1;
    int ramp_slow_wrong = -1;

    function automatic void note(inout int first_wrong, input bit ok);
        if (!ok && first_wrong < 0)
            first_wrong = t;
    endfunction

    function automatic string phase(input string name, input int wrong, input string rule);
        return $sformatf("frame %0d: %s expected %s, differs at t %0d", frame, name, rule, wrong);
    endfunction

    always @(negedge clk)
        if (running) begin
            note(ramp_rst_wrong, ramp_rst === (t < 64));
            note(az_wrong, az === (t < 61));
            note(sel_wrong, sel === (t >= 62));
            if (clock_count >= settle_free_until)
                note(settle_wrong, settle === (frame <= settle_last_frame));
            if (az)
                note(comp_wrong, comp === 1'b0);
            note(ramp_slow_wrong, ramp_slow === (t == 0 ? mode_before : mode));
            if (t == frame_length(mode) - 1) begin
                check(ramp_rst_wrong < 0, phase("ramp_rst", ramp_rst_wrong, "high for t < 64"));
                check(az_wrong < 0, phase("az", az_wrong, "high for t < 61"));
                check(sel_wrong < 0, phase("sel", sel_wrong, "high for t >= 62"));
                check(settle_wrong < 0, phase("settle", settle_wrong,
                      frame <= settle_last_frame ? "high" : "low"));
                check(comp_wrong < 0, phase("comp", comp_wrong, "low while az is high"));
                check(ramp_slow_wrong < 0, phase("ramp_slow", ramp_slow_wrong,
                      $sformatf("%0b from t 1 of a %0d-clock frame", mode, frame_length(mode))));
                ramp_rst_wrong = -1;
                az_wrong = -1;
                sel_wrong = -1;
                settle_wrong = -1;
                comp_wrong = -1;
                ramp_slow_wrong = -1;
            end
        end

    function automatic int codes_of(input bit slow_frame);
        return slow_frame ? 1024 : 256;
    endfunction

    function automatic int ideal_code(input real charge, input real full_scale, input bit slow_frame);
        int top = codes_of(slow_frame) - 1;
        real lsb = full_scale / codes_of(slow_frame);
        if (charge < 0.0)
            return 0;
        if (charge >= top * lsb)
            return top;
        return int'($floor(charge / lsb));
    endfunction

    // charge at the middle of a code's interval, so the trip falls mid-clock
    function automatic real middle(input int code_value, input real full_scale, input bit slow_frame = 1'b0);
        return (code_value + 0.5) * full_scale / codes_of(slow_frame);
    endfunction

    // waits from early in a frame until the conversion sampled in it is published
    task automatic publication();
        @(negedge az);
        @(posedge ramp_rst);
        repeat (3) @(posedge clk);
        #1;
    endtask

    // the conversion of the frame before this one, read early in this one
    task automatic expect_code(input real charge, input bit expect_valid, input string what);
        real full_scale = range ? Q_HI : Q_LO;
        int expected = ideal_code(charge, full_scale, mode_before);
        check(valid === expect_valid, $sformatf("%s (%.4g pC, range %0b, slow %0b): valid expected %0b, seen %b",
              what, charge, range, mode_before, expect_valid, valid));
        if (expect_valid)
            check(code === 10'(expected), $sformatf("%s (%.4g pC, range %0b, slow %0b): code expected %0d, seen %0d",
                  what, charge, range, mode_before, expected, code));
    endtask

    // charge since settle opened, applied early in a frame, and the code of that frame's sample
    task automatic convert(input real charge, input bit expect_valid, input string what);
        apply(charge);
        publication();
        expect_code(charge, expect_valid, what);
    endtask

    task automatic change_range(input logic value);
        @(negedge clk);
        range = value;
        settle_free_until = clock_count + 3;
        settle_last_frame = frame + 2;
    endtask

    task automatic pulse_zero(input int clocks);
        @(negedge clk);
        zero = 1'b1;
        repeat (clocks) @(negedge clk);
        zero = 1'b0;
    endtask

    // reset in the middle of a frame with the clock running and range and slow at their
    // power-up levels, then the two frames sampled with settle high and the first valid code;
    // zero_in_reset raises zero during reset and drops it a clock after the release
    task automatic power_up(input logic value, input bit zero_in_reset, input logic slow_value = 1'b0);
        real full_scale = value ? Q_HI : Q_LO;
        @(negedge clk);
        rst_n = 1'b0;
        running = 1'b0;
        range = value;
        slow = slow_value;
        repeat (3) @(posedge clk);
        @(negedge clk);
        zero = zero_in_reset;
        repeat (7) @(posedge clk);
        @(negedge clk);
        check(ramp_rst === 1'b1 && az === 1'b1 && sel === 1'b0 && settle === 1'b1 && ramp_slow === 1'b0
              && valid === 1'b0, $sformatf("in reset (range %0b, slow %0b): ramp_rst az sel settle ramp_slow valid expected 110100, seen %b%b%b%b%b%b",
                        value, slow_value, ramp_rst, az, sel, settle, ramp_slow, valid));

        t = 0;
        frame = 0;
        mode = 1'b0;
        mode_before = 1'b0;
        clock_count = 0;
        settle_last_frame = 1;
        settle_free_until = 0;
        ramp_rst_wrong = -1;
        az_wrong = -1;
        sel_wrong = -1;
        settle_wrong = -1;
        comp_wrong = -1;
        ramp_slow_wrong = -1;
        rst_n = 1'b1;
        running = 1'b1;
        @(negedge clk);
        zero = 1'b0;
        repeat (2) @(posedge clk);
        #1;

        convert(middle(100, full_scale), 1'b0, "first frame after reset");
        convert(middle(100, full_scale), 1'b0, "second frame after reset");
        convert(middle(100, full_scale, slow_value), 1'b1, "third frame after reset");
    endtask


    // flips slow at the falling edge in clock position of frame frame_index, as the bench counts them
    task automatic flip_slow_at(input int frame_index, input int position);
        do @(negedge clk); while (!(frame == frame_index && t == position));
        slow = !slow;
    endtask

    // A change of slow seen at t = position of the frame after this one, called early in a
    // frame whose conversion is valid. Seen from t = 2 on, the change spoils its own frame and the
    // next frame runs in the new mode. Seen at t = 0 or 1, it falls in the capture window's tail
    // of the frame before, which keeps its mode, count limit and valid, and it spoils the frame in
    // which it is seen.
    task automatic mode_change(input int position, input real charge_old, input real charge_new);
        bit from = mode;
        int first = frame;
        string what = $sformatf("slow %0b to %0b seen at t %0d", from, !from, position);
        if (position >= 2)
            fork flip_slow_at(first + 1, position - 2); join_none
        else
            fork flip_slow_at(first + 1, frame_length(from) - 2 + position); join_none
        convert(charge_old, 1'b1, {what, ", frame before"});
        if (position < 2)
            convert(charge_old, 1'b1, {what, ", last frame in the old mode"});
        convert(charge_old, 1'b0, {what, ", frame of the change"});
        convert(charge_new, 1'b1, {what, ", first frame in the new mode"});
    endtask

    initial begin
        wait (model.loaded);
        repeat (10) @(posedge clk);
        power_up(1'b0, 1'b0);

        // codes in the 0.6 pC range
        convert(middle(0, Q_LO), 1'b1, "code 0");
        convert(middle(1, Q_LO), 1'b1, "code 1");
        convert(middle(128, Q_LO), 1'b1, "code 128");
        convert(middle(254, Q_LO), 1'b1, "code 254");
        convert(middle(255, Q_LO), 1'b1, "code 255");
        convert(1.05 * Q_LO, 1'b1, "no trip within the ramp");
        convert(1.2 * Q_LO, 1'b1, "no trip beyond the transfer curve");
        convert(-0.05 * Q_LO, 1'b1, "comp high from the ramp start");
        convert(middle(1, Q_LO), 1'b1, "code 1 after comp high from the start");

        // zero early in a frame spoils that frame's sample and the next; what reached in
        // meanwhile is not held
        pulse_zero(3);
        convert(middle(90, Q_LO), 1'b0, "frame of an early zero");
        convert(middle(220, Q_LO), 1'b0, "frame after an early zero");
        convert(middle(90, Q_LO), 1'b1, "first frame after an early zero");

        // zero after the sample leaves that frame's conversion valid and spoils the next one
        apply(middle(150, Q_LO));
        @(negedge az);
        repeat (200) @(posedge clk);
        pulse_zero(3);
        @(posedge ramp_rst);
        repeat (3) @(posedge clk);
        #1;
        expect_code(middle(150, Q_LO), 1'b1, "frame of a late zero");
        convert(middle(150, Q_LO), 1'b0, "frame after a late zero");
        convert(middle(70, Q_LO), 1'b1, "first frame after a late zero");

        // zero held over frames keeps settle high until the frame after it falls
        @(negedge clk);
        zero = 1'b1;
        convert(middle(30, Q_LO), 1'b0, "zero held, first frame");
        convert(middle(30, Q_LO), 1'b0, "zero held, second frame");
        repeat (100) @(posedge clk);
        @(negedge clk);
        zero = 1'b0;
        @(posedge ramp_rst);
        repeat (3) @(posedge clk);
        #1;
        check(valid === 1'b0, $sformatf("zero held, third frame: valid expected 0, seen %b", valid));
        convert(middle(30, Q_LO), 1'b0, "frame after zero held");
        convert(middle(30, Q_LO), 1'b1, "first frame after zero held");

        // a change of range after the sample spoils that conversion, and the next two are
        // sampled with settle high
        apply(middle(128, Q_LO));
        @(negedge az);
        repeat (40) @(posedge clk);
        change_range(1'b1);
        @(posedge ramp_rst);
        repeat (3) @(posedge clk);
        #1;
        check(valid === 1'b0, $sformatf("range changed after the sample: valid expected 0, seen %b", valid));
        convert(middle(128, Q_HI), 1'b0, "first frame after a change of range");
        convert(middle(128, Q_HI), 1'b0, "second frame after a change of range");

        // codes in the 2.4 pC range
        convert(middle(128, Q_HI), 1'b1, "code 128");
        convert(middle(1, Q_HI), 1'b1, "code 1");
        convert(middle(254, Q_HI), 1'b1, "code 254");
        convert(middle(255, Q_HI), 1'b1, "code 255");
        convert(1.05 * Q_HI, 1'b1, "no trip within the ramp");
        convert(-0.05 * Q_HI, 1'b1, "comp high from the ramp start");

        // a change of range early in the frame spoils that frame's sample and the next two
        change_range(1'b0);
        convert(middle(60, Q_LO), 1'b0, "frame of a change of range");
        convert(middle(60, Q_LO), 1'b0, "first frame after a change of range");
        convert(middle(60, Q_LO), 1'b0, "second frame after a change of range");
        convert(middle(60, Q_LO), 1'b1, "third frame after a change of range");
        convert(middle(200, Q_LO), 1'b1, "code 200");

        // zero together with a change of range: the range's longer hold wins
        fork
            change_range(1'b1);
            pulse_zero(3);
        join
        convert(middle(80, Q_HI), 1'b0, "frame of zero and a change of range");
        convert(middle(80, Q_HI), 1'b0, "first frame after zero and a change of range");
        convert(middle(80, Q_HI), 1'b0, "second frame after zero and a change of range");
        convert(middle(80, Q_HI), 1'b1, "third frame after zero and a change of range");

        // power-up in the 2.4 pC range with zero raised during reset, reset taken in the
        // middle of a ramp
        apply(middle(30, Q_HI));
        @(negedge ramp_rst);
        repeat (100) @(posedge clk);
        power_up(1'b1, 1'b1);
        convert(middle(200, Q_HI), 1'b1, "code 200 after power-up");


        // slow range from power-up: the first frame is 8-bit, then as after any reset
        power_up(1'b0, 1'b0, 1'b1);

        // codes in the slow range, 0.6 pC
        convert(middle(0, Q_LO, 1), 1'b1, "slow, code 0");
        convert(middle(1, Q_LO, 1), 1'b1, "slow, code 1");
        convert(middle(255, Q_LO, 1), 1'b1, "slow, code 255");
        convert(middle(256, Q_LO, 1), 1'b1, "slow, code 256");
        convert(middle(512, Q_LO, 1), 1'b1, "slow, code 512");
        convert(middle(1022, Q_LO, 1), 1'b1, "slow, code 1022");
        convert(middle(1023, Q_LO, 1), 1'b1, "slow, code 1023");
        convert(1.05 * Q_LO, 1'b1, "slow, no trip within the ramp");
        convert(1.2 * Q_LO, 1'b1, "slow, no trip beyond the transfer curve");
        convert(-0.05 * Q_LO, 1'b1, "slow, comp high from the ramp start");
        convert(middle(1, Q_LO, 1), 1'b1, "slow, code 1 after comp high from the start");

        // A change of slow seen at every clock of a slow frame, each followed by the change back
        // at the same clock of an 8-bit frame (modulo its length). The frame before a change seen
        // in the capture window's tail converts out of range, to show its own count limit.
        for (int position = 0; position < FRAME_SLOW; position++) begin
            automatic int back = position % FRAME;
            mode_change(position, position < 2 ? 1.05 * Q_LO : middle((position * 389) % 1024, Q_LO, 1),
                        middle((position * 37) % 256, Q_LO));
            mode_change(back, back < 2 ? 1.05 * Q_LO : middle((position * 53) % 256, Q_LO),
                        middle((position * 619) % 1024, Q_LO, 1));
        end

        // zero early in a slow frame spoils that frame's sample and the next
        pulse_zero(3);
        convert(middle(300, Q_LO, 1), 1'b0, "slow, frame of an early zero");
        convert(middle(900, Q_LO, 1), 1'b0, "slow, frame after an early zero");
        convert(middle(300, Q_LO, 1), 1'b1, "slow, first frame after an early zero");

        // zero late in the slow ramp leaves that frame's conversion valid and spoils the next
        apply(middle(600, Q_LO, 1));
        @(negedge az);
        repeat (900) @(posedge clk);
        pulse_zero(3);
        @(posedge ramp_rst);
        repeat (3) @(posedge clk);
        #1;
        expect_code(middle(600, Q_LO, 1), 1'b1, "slow, frame of a late zero");
        convert(middle(600, Q_LO, 1), 1'b0, "slow, frame after a late zero");
        convert(middle(280, Q_LO, 1), 1'b1, "slow, first frame after a late zero");

        // zero held over slow frames
        @(negedge clk);
        zero = 1'b1;
        convert(middle(30, Q_LO, 1), 1'b0, "slow, zero held, first frame");
        convert(middle(30, Q_LO, 1), 1'b0, "slow, zero held, second frame");
        repeat (500) @(posedge clk);
        @(negedge clk);
        zero = 1'b0;
        @(posedge ramp_rst);
        repeat (3) @(posedge clk);
        #1;
        check(valid === 1'b0, $sformatf("slow, zero held, third frame: valid expected 0, seen %b", valid));
        convert(middle(30, Q_LO, 1), 1'b0, "slow, frame after zero held");
        convert(middle(30, Q_LO, 1), 1'b1, "slow, first frame after zero held");

        // a change of range late in a slow frame spoils it and the next two
        apply(middle(700, Q_LO, 1));
        @(negedge az);
        repeat (1000) @(posedge clk);
        change_range(1'b1);
        @(posedge ramp_rst);
        repeat (3) @(posedge clk);
        #1;
        check(valid === 1'b0, $sformatf("slow, range changed after the sample: valid expected 0, seen %b", valid));
        convert(middle(700, Q_HI, 1), 1'b0, "slow, first frame after a change of range");
        convert(middle(700, Q_HI, 1), 1'b0, "slow, second frame after a change of range");

        // codes in the slow range, 2.4 pC
        convert(middle(512, Q_HI, 1), 1'b1, "slow, code 512");
        convert(middle(1, Q_HI, 1), 1'b1, "slow, code 1");
        convert(middle(1022, Q_HI, 1), 1'b1, "slow, code 1022");
        convert(middle(1023, Q_HI, 1), 1'b1, "slow, code 1023");
        convert(1.05 * Q_HI, 1'b1, "slow, no trip within the ramp");
        convert(-0.05 * Q_HI, 1'b1, "slow, comp high from the ramp start");

        // changes of slow in the 2.4 pC range, at the sample and in the capture window's tail
        mode_change(61, middle(800, Q_HI, 1), middle(100, Q_HI));
        mode_change(1, 1.05 * Q_HI, middle(1000, Q_HI, 1));
        mode_change(0, 1.05 * Q_HI, middle(5, Q_HI));
        mode_change(62, middle(200, Q_HI), middle(333, Q_HI, 1));

        // a change of range early in a slow frame spoils that frame's sample and the next two
        change_range(1'b0);
        convert(middle(640, Q_LO, 1), 1'b0, "slow, frame of a change of range");
        convert(middle(640, Q_LO, 1), 1'b0, "slow, first frame after a change of range");
        convert(middle(640, Q_LO, 1), 1'b0, "slow, second frame after a change of range");
        convert(middle(640, Q_LO, 1), 1'b1, "slow, third frame after a change of range");

        // zero, a change of range and a change of slow on one clock: the range's hold wins and
        // the next frame is 8-bit
        fork
            change_range(1'b1);
            pulse_zero(3);
            begin
                @(negedge clk);
                slow = 1'b0;
            end
        join
        convert(middle(80, Q_HI, 1), 1'b0, "frame of zero, range and slow");
        convert(middle(80, Q_HI), 1'b0, "first frame after zero, range and slow");
        convert(middle(80, Q_HI), 1'b0, "second frame after zero, range and slow");
        convert(middle(80, Q_HI), 1'b1, "third frame after zero, range and slow");

        // power-up in the 2.4 pC range with slow high and zero raised during reset, reset taken
        // in the middle of a ramp
        apply(middle(30, Q_HI));
        @(negedge ramp_rst);
        repeat (100) @(posedge clk);
        power_up(1'b1, 1'b1, 1'b1);
        convert(middle(777, Q_HI, 1), 1'b1, "slow, code 777 after power-up");

        // let the frame timing checks see one more whole frame
        @(posedge ramp_rst);
        @(posedge ramp_rst);
        #1;
        $display("ctrl_bench: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
