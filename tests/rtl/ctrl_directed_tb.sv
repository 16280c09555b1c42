// Directed checks of akepyr_ctrl: the level capture at both ends of the code range, the
// publication latency, and settle and valid around reset and a change of range.
`timescale 1ns/1ps

module ctrl_directed_tb;

    localparam real CLOCK_NS = 3125.0;

    logic clk = 1'b0, rst_n = 1'b0, range = 1'b0, zero = 1'b0, comp = 1'b0;
    logic ramp_rst, az, sel, settle, valid;
    logic [7:0] code;
    int failures = 0;
    int checks = 0;

    akepyr_ctrl dut (.*);

    always #(CLOCK_NS / 2) clk = ~clk;

    // comp model: high once the ramp has run trip_at clocks plus a little comparator delay,
    // or from the start (trip_at < 0); never when trip_at > 255
    int trip_at = 300;
    real ramp_start;
    always @(negedge ramp_rst) ramp_start = $realtime;
    always @(posedge ramp_rst) comp <= 1'b0;
    always begin
        @(negedge ramp_rst);
        if (trip_at < 0) comp <= 1'b1;
        else if (trip_at <= 255) begin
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
        check(code == 8'(expected), $sformatf("trip %0d: code %0d, expected %0d", trip, code, expected));
        check(valid == expect_valid, $sformatf("trip %0d: valid %0b, expected %0b", trip, valid, expect_valid));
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
        check(code == 8'd0, "code cleared in the second reset");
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

        $display("ctrl_directed: %0d passed, %0d failed", checks - failures, failures);
        $finish;
    end

endmodule
