// Self-checking bench of the conversion logic around the real-number model of the ideal channel
`timescale 1ns/1ps

module ctrl_bench;

    localparam int  FRAME = 320;
    localparam real Q_LO = 0.6;
    localparam real Q_HI = 2.4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       range = 1'b0;
    logic       zero = 1'b0;
    real        charge_pc = 0.0;
    logic       ramp_rst, az, sel, settle, comp, valid;
    logic [7:0] code;
    real        vout_v, ramp_rise_v, threshold_v;

    akepyr_model model (.*);

    initial begin
        wait (model.loaded);
        forever #(model.TCLK_S * 0.5e9) clk = ~clk;
    end

    initial begin
        #200_000_000;
        $fatal(1, "ctrl_bench: no summary after 200 ms");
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

    // position in the frame, counted from the release of reset
    bit running = 1'b0;
    int t = 0;
    int frame = 0;
    int clock_count = 0;

    // settle is high through frame settle_last_frame, and is not checked in the clocks that
    // the range synchroniser needs after a change
    int settle_last_frame = 1;
    int settle_free_until = 0;

    // zero as the logic sees it, two flops late
    logic zero_meta = 1'b0;
    logic zero_seen = 1'b0;

    // Seen high before a clock edge, zero holds settle from that edge through the frame after
    // the one that edge ends a clock of.
    always @(posedge clk)
        if (running) begin
            if (zero_seen && settle_last_frame < frame + 1)
                settle_last_frame = frame + 1;
            clock_count++;
            t = (t == FRAME - 1) ? 0 : t + 1;
            if (t == 0)
                frame++;
            zero_seen = zero_meta;
            zero_meta = zero;
        end else begin
            zero_meta = 1'b0;
            zero_seen = 1'b0;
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
            if (t == FRAME - 1) begin
                check(ramp_rst_wrong < 0, phase("ramp_rst", ramp_rst_wrong, "high for t < 64"));
                check(az_wrong < 0, phase("az", az_wrong, "high for t < 61"));
                check(sel_wrong < 0, phase("sel", sel_wrong, "high for t >= 62"));
                check(settle_wrong < 0, phase("settle", settle_wrong,
                      frame <= settle_last_frame ? "high" : "low"));
                check(comp_wrong < 0, phase("comp", comp_wrong, "low while az is high"));
                ramp_rst_wrong = -1;
                az_wrong = -1;
                sel_wrong = -1;
                settle_wrong = -1;
                comp_wrong = -1;
            end
        end

    function automatic int ideal_code(input real charge, input real full_scale);
        real lsb = full_scale / 256.0;
        if (charge < 0.0)
            return 0;
        if (charge >= 255.0 * lsb)
            return 255;
        return int'($floor(charge / lsb));
    endfunction

    // charge at the middle of a code's interval, so the trip falls mid-clock
    function automatic real middle(input int code_value, input real full_scale);
        return (code_value + 0.5) * full_scale / 256.0;
    endfunction

    // waits from early in a frame until the conversion sampled in it is published
    task automatic publication();
        @(negedge az);
        @(posedge ramp_rst);
        repeat (3) @(posedge clk);
        #1;
    endtask

    task automatic expect_code(input real charge, input bit expect_valid, input string what);
        real full_scale = range ? Q_HI : Q_LO;
        int expected = ideal_code(charge, full_scale);
        check(valid === expect_valid, $sformatf("%s (%.4g pC, range %0b): valid expected %0b, seen %b",
              what, charge, range, expect_valid, valid));
        if (expect_valid)
            check(code === 8'(expected), $sformatf("%s (%.4g pC, range %0b): code expected %0d, seen %0d",
                  what, charge, range, expected, code));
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

    // reset in the middle of a frame with the clock running and range at its power-up level,
    // then the two frames sampled with settle high and the first valid code; zero_in_reset
    // raises zero during reset and drops it a clock after the release
    task automatic power_up(input logic value, input bit zero_in_reset);
        real full_scale = value ? Q_HI : Q_LO;
        @(negedge clk);
        rst_n = 1'b0;
        running = 1'b0;
        range = value;
        repeat (3) @(posedge clk);
        @(negedge clk);
        zero = zero_in_reset;
        repeat (7) @(posedge clk);
        @(negedge clk);
        check(ramp_rst === 1'b1 && az === 1'b1 && sel === 1'b0 && settle === 1'b1 && valid === 1'b0,
              $sformatf("in reset (range %0b): ramp_rst az sel settle valid expected 11010, seen %b%b%b%b%b",
                        value, ramp_rst, az, sel, settle, valid));

        t = 0;
        frame = 0;
        clock_count = 0;
        settle_last_frame = 1;
        settle_free_until = 0;
        ramp_rst_wrong = -1;
        az_wrong = -1;
        sel_wrong = -1;
        settle_wrong = -1;
        comp_wrong = -1;
        rst_n = 1'b1;
        running = 1'b1;
        @(negedge clk);
        zero = 1'b0;
        repeat (2) @(posedge clk);
        #1;

        convert(middle(100, full_scale), 1'b0, "first frame after reset");
        convert(middle(100, full_scale), 1'b0, "second frame after reset");
        convert(middle(100, full_scale), 1'b1, "third frame after reset");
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

        // let the frame timing checks see one more whole frame
        @(posedge ramp_rst);
        @(posedge ramp_rst);
        #1;
        $display("ctrl_bench: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
