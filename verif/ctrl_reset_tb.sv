// Reset test of the conversion logic: unknown output bits in and after reset
`timescale 1ns/1ps

module ctrl_reset_tb;

    localparam real CLOCK_NS = 3125.0;
    localparam int  FRAME = 320;
    localparam int  FRAME_SLOW = 1088;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       range;
    logic       zero;
    logic       slow;
    logic       comp;
    logic       ramp_rst, az, sel, settle, ramp_slow, valid;
    logic [9:0] code;

    akepyr_ctrl dut (.*);

    always #(CLOCK_NS / 2) clk = ~clk;

    // comp trips 100 clocks into each ramp once it is driven
    bit comp_driven = 1'b0;
    always @(negedge ramp_rst)
        if (comp_driven) begin
            comp <= 1'b0;
            #(100.5 * CLOCK_NS);
            if (!ramp_rst)
                comp <= 1'b1;
        end
    always @(posedge ramp_rst)
        if (comp_driven)
            comp <= 1'b0;

    // unknown bits of every output at every clock, reported once per phase
    int unknown_bits = 0;
    int samples = 0;
    bit reported [5];

    function automatic string bit_name(input int index);
        case (index)
            15: return "ramp_rst";
            14: return "az";
            13: return "sel";
            12: return "settle";
            11: return "ramp_slow";
            10: return "valid";
            default: return $sformatf("code[%0d]", index);
        endcase
    endfunction

    task automatic count_unknown(input int phase_index, input string phase);
        logic [15:0] outputs;
        outputs = {ramp_rst, az, sel, settle, ramp_slow, valid, code};
        samples++;
        for (int i = 0; i < 16; i++)
            if ($isunknown(outputs[i])) begin
                unknown_bits++;
                if (!reported[phase_index]) begin
                    reported[phase_index] = 1'b1;
                    $display("%s unknown %s, first at %0d ns", bit_name(i), phase, $time);
                end
            end
    endtask

    initial begin
        // reset asserted with the clock running and the inputs left unknown
        rst_n = 1'b0;
        range = 1'bx;
        zero = 1'bx;
        slow = 1'bx;
        comp = 1'bx;
        repeat (4) @(negedge clk)
            count_unknown(0, "in reset with the inputs unknown");

        // inputs driven, still in reset
        range = 1'b0;
        zero = 1'b0;
        slow = 1'b0;
        comp = 1'b0;
        repeat (4) @(negedge clk)
            count_unknown(1, "in reset with the inputs driven");

        // release, with comp tripping in every frame, a change of range in the second, a zero
        // pulse early in the third, one over the sample in the fourth and one over the frame's
        // end, then slow pulsed for a clock, held high over slow frames and released
        comp_driven = 1'b1;
        rst_n = 1'b1;
        for (int clock = 0; clock < 9 * FRAME + 3 * FRAME_SLOW; clock++) begin
            @(negedge clk);
            if (clock == FRAME + 100)
                range = 1'b1;
            zero = (clock >= 2 * FRAME + 30 && clock < 2 * FRAME + 33)
                || (clock >= 3 * FRAME + 57 && clock < 3 * FRAME + 60)
                || (clock >= 4 * FRAME - 3 && clock < 4 * FRAME + 2);
            slow = (clock == 4 * FRAME + 200)
                || (clock >= 5 * FRAME + 10 && clock < 5 * FRAME + 3 * FRAME_SLOW);
            count_unknown(2, "after reset");
        end

        // second reset in the middle of a ramp with range, zero and slow unknown, then a power-up
        // with all three high
        comp_driven = 1'b0;
        rst_n = 1'b0;
        range = 1'bx;
        zero = 1'bx;
        slow = 1'bx;
        comp = 1'bx;
        repeat (4) @(negedge clk)
            count_unknown(3, "in the second reset with the inputs unknown");
        range = 1'b1;
        zero = 1'b1;
        slow = 1'b1;
        comp = 1'b0;
        comp_driven = 1'b1;
        @(negedge clk);
        rst_n = 1'b1;
        for (int clock = 0; clock < FRAME + 3 * FRAME_SLOW; clock++) begin
            @(negedge clk);
            if (clock == FRAME)
                zero = 1'b0;
            count_unknown(4, "after a power-up with range, zero and slow high");
        end

        $display("ctrl_reset: %0d samples, %0d unknown output bits", samples, unknown_bits);
        $finish;
    end

endmodule
