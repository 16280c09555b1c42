// Lamps of 1, 2 and 4 Hz on the real-number model in each range, with zero at each lamp-on edge,
// a 2 Hz lamp in the slow range, and the largest DC input current that keeps the rest code within
// 1 LSB over one 2 Hz lamp period
`timescale 1ns/1ps

module lamp_bench;

    localparam int  FRAME = 320;
    localparam int  SLOW_FRAME = 1088;
    localparam int  PERIOD_CLOCKS = 160_000;   // 2 Hz, 500 ms at 3.125 us
    localparam int  PERIODS = 5;
    // the other lamps need fewer periods: the first is never judged and the rest repeat
    localparam int  SHORT_PERIODS = 3;
    localparam int  ZERO_CLOCKS = 3;
    localparam real THERMAL_S = 0.15;
    localparam real PEAK_FS = 0.8;
    localparam real FULL_SCALE [2] = '{0.6, 2.4};
    localparam int  SEARCH_STEPS = 12;
    localparam int  AVERAGED = 16;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       range = 1'b0;
    logic       zero = 1'b0;
    real        charge_pc = 0.0;
    logic       slow = 1'b0;
    logic       ramp_rst, az, sel, settle, ramp_slow, comp, valid;
    logic [9:0] code;
    real        vout_v, ramp_rise_v, threshold_v;

    akepyr_model model (.*);

    initial begin
        wait (model.loaded);
        forever #(model.TCLK_S * 0.5e9) clk = ~clk;
    end

    // detector
    // Its charge follows the element's temperature, which settles towards 1 with the lamp on
    // and towards 0 with it off, with the thermal time constant. The source starts at the
    // periodic steady state, at the lowest temperature.
    typedef enum {IDLE, LAMP, DC} source_t;
    source_t source = IDLE;
    int  clocks = 0;
    int  start_clock = 0;
    int  period_clocks = PERIOD_CLOCKS;
    int  heating_clocks = PERIOD_CLOCKS / 2;
    real lamp_scale_pc = 0.0;
    real dc_pc_per_s = 0.0;
    real fall = 0.0;
    real coolest = 0.0;

    always @(posedge clk)
        clocks++;

    function automatic int since_start();
        return clocks - start_clock;
    endfunction

    function automatic real temperature(input int in_period);
        real x;
        if (in_period < heating_clocks)
            return 1.0 + (coolest - 1.0) * $exp(-in_period * model.TCLK_S / THERMAL_S);
        x = (in_period - heating_clocks) * model.TCLK_S;
        return (1.0 - (1.0 - coolest) * fall) * $exp(-x / THERMAL_S);
    endfunction

    // charge and zero change on the falling edge, so every reader on the rising edge sees them settled
    always @(negedge clk) begin
        int in_period;
        in_period = since_start() % period_clocks;
        case (source)
            LAMP: charge_pc = lamp_scale_pc * temperature(in_period);
            DC: charge_pc = dc_pc_per_s * since_start() * model.TCLK_S;
            default: charge_pc = 0.0;
        endcase
        zero = source != IDLE && in_period < ZERO_CLOCKS;
    end

    // charge since settle last opened
    real opened_pc = 0.0;

    always @(posedge clk)
        if (settle !== 1'b0)
            opened_pc = charge_pc;

    // each published conversion against the charge since settle opened at its sample, and the
    // charge that the model's DC path had carried off by then
    real sample_pc = 0.0;
    real sample_lost_pc = 0.0;
    int  sample_clock = 0;
    bit  published = 1'b0;

    initial forever begin
        @(negedge az);
        sample_pc = charge_pc - opened_pc;
        sample_lost_pc = model.lost_pc;
        sample_clock = since_start();
        @(posedge ramp_rst);
        repeat (3) @(posedge clk);
        #1;
        published = 1'b1;
        #1;
        published = 1'b0;
    end

    function automatic int ideal_code(input real charge, input real full_scale, input int codes);
        real lsb = full_scale / real'(codes);
        if (charge < 0.0)
            return 0;
        if (charge >= real'(codes - 1) * lsb)
            return codes - 1;
        return int'($floor(charge / lsb));
    endfunction

    task automatic start_source(input source_t kind);
        // lamp-on and the start of each DC period fall at t = 137, after the frame's sample
        @(negedge az);
        repeat (76) @(posedge clk);
        start_clock = clocks;
        source = kind;
    endtask

    function automatic int frame_clocks();
        return slow ? SLOW_FRAME : FRAME;
    endfunction

    task automatic stop_source();
        source = IDLE;
        repeat (4 * frame_clocks()) @(posedge clk);
    endtask

    task automatic select(input int r, input bit slow_range);
        range = r[0];
        slow = slow_range;
        repeat (5 * frame_clocks()) @(posedge clk);
    endtask

    // lamp
    // One lamp in one range: the largest code error and the largest DC-path loss of a sample in
    // the heating halves, both in % of full scale, the largest charge lost while zero holds
    // settle in % of the heating swing, and the count of valid codes judged.
    typedef struct {
        real loss_pct;
        real dc_loss_pct;
        real zero_loss_pct;
        int  heating_codes;
    } lamp_t;

    // A fork may not write a task's output after a wait in Verilator 5, so the lamp's figures
    // gather here and are copied out at the end.
    lamp_t tally;

    task automatic run_lamp(input int r, input bit slow_range, input int period, input int periods,
                            output lamp_t result);
        real full_scale = FULL_SCALE[r];
        int  codes = slow_range ? 1024 : 256;
        real error_pct;
        int  number, in_period, expected;
        period_clocks = period;
        heating_clocks = period / 2;
        fall = $exp(-heating_clocks * model.TCLK_S / THERMAL_S);
        coolest = fall / (1.0 + fall);
        lamp_scale_pc = PEAK_FS * full_scale / ((1.0 - fall) / (1.0 + fall));
        tally = '{0.0, 0.0, 0.0, 0};
        select(r, slow_range);
        start_source(LAMP);
        fork
            begin
                while (since_start() < periods * period_clocks) begin
                    @(posedge published);
                    number = sample_clock / period_clocks;
                    in_period = sample_clock % period_clocks;
                    if (valid === 1'b1 && number >= 1 && in_period < heating_clocks) begin
                        expected = ideal_code(sample_pc, full_scale, codes);
                        error_pct = 100.0 * real'(int'(code) - expected) / real'(codes);
                        if (error_pct < 0.0)
                            error_pct = -error_pct;
                        if (error_pct > tally.loss_pct)
                            tally.loss_pct = error_pct;
                        error_pct = 100.0 * sample_lost_pc / full_scale;
                        if (error_pct < 0.0)
                            error_pct = -error_pct;
                        if (error_pct > tally.dc_loss_pct)
                            tally.dc_loss_pct = error_pct;
                        tally.heating_codes++;
                    end
                end
            end
            // charge that reached in between lamp-on and the opening of settle
            forever begin
                @(negedge settle);
                #1;
                if (since_start() >= period_clocks && since_start() % period_clocks < heating_clocks) begin
                    error_pct = 100.0 * (opened_pc - lamp_scale_pc * coolest)
                                / (PEAK_FS * full_scale);
                    if (error_pct > tally.zero_loss_pct)
                        tally.zero_loss_pct = error_pct;
                end
            end
        join_any
        disable fork;
        result = tally;
        stop_source();
        period_clocks = PERIOD_CLOCKS;
        heating_clocks = PERIOD_CLOCKS / 2;
    endtask

    function automatic string label(input int r);
        return r == 0 ? "lo" : "hi";
    endfunction

    task automatic report(input string name, input int r, input lamp_t result, input bit codes);
        if (codes) begin
            $display("%sloss_%s_pct = %.4f", name, label(r), result.loss_pct);
            $display("%sheating_codes_%s = %0d", name, label(r), result.heating_codes);
        end
        $display("%sdc_loss_%s_pct = %.4f", name, label(r), result.dc_loss_pct);
        $display("%szero_loss_%s_pct = %.4f", name, label(r), result.zero_loss_pct);
    endtask

    // DC capacity
    // The rest code is the mean of the valid codes over a period with no input; a current moves
    // it by the mean of the last codes before the next zero.
    real rest_code;

    task automatic dc_period(input real current_pc_per_s, output real mean_code);
        real codes [$];
        real total = 0.0;
        dc_pc_per_s = current_pc_per_s;
        start_source(DC);
        while (since_start() < PERIOD_CLOCKS) begin
            @(posedge published);
            if (valid === 1'b1 && sample_clock < PERIOD_CLOCKS)
                codes.push_back(real'(int'(code)));
        end
        stop_source();
        if (codes.size() < AVERAGED)
            $fatal(1, "lamp_bench: %0d valid codes in a DC period", codes.size());
        for (int i = codes.size() - AVERAGED; i < codes.size(); i++)
            total += codes[i];
        mean_code = total / AVERAGED;
    endtask

    task automatic dc_capacity(input int r, output real capacity_fa);
        real lsb_pc = FULL_SCALE[r] / 256.0;
        real low = 0.0;
        real high = 20.0 * lsb_pc / 0.5;
        real middle, moved;
        select(r, 1'b0);
        dc_period(0.0, rest_code);
        dc_period(high, moved);
        if (moved - rest_code <= 1.0)
            $fatal(1, "lamp_bench: %.3g fA still keeps the rest code", high * 1.0e3);
        for (int step = 0; step < SEARCH_STEPS; step++) begin
            middle = 0.5 * (low + high);
            dc_period(middle, moved);
            if (moved - rest_code <= 1.0)
                low = middle;
            else
                high = middle;
        end
        // pC/s is 1e3 fA
        capacity_fa = low * 1.0e3;
    endtask

    // The 2 Hz lamp in the 8-bit range gives the code loss and the DC-path loss that rows judge;
    // 1 and 4 Hz and the slow range give the application's other figures.
    initial begin
        lamp_t result;
        real capacity_fa [2];
        wait (model.loaded);
        repeat (4) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;

        for (int r = 0; r < 2; r++) begin
            run_lamp(r, 1'b0, PERIOD_CLOCKS, PERIODS, result);
            report("", r, result, 1'b1);
            run_lamp(r, 1'b0, 2 * PERIOD_CLOCKS, SHORT_PERIODS, result);
            report("hz1_", r, result, 1'b0);
            run_lamp(r, 1'b0, PERIOD_CLOCKS / 2, SHORT_PERIODS, result);
            report("hz4_", r, result, 1'b0);
            run_lamp(r, 1'b1, PERIOD_CLOCKS, SHORT_PERIODS, result);
            report("slow_", r, result, 1'b1);
        end
        for (int r = 0; r < 2; r++)
            dc_capacity(r, capacity_fa[r]);

        $display("dc_capacity_lo_fa = %.4g", capacity_fa[0]);
        $display("dc_capacity_hi_fa = %.4g", capacity_fa[1]);
        $finish;
    end

endmodule
