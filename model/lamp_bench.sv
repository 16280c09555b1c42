// 2 Hz lamp on the real-number model in each range, with zero at each lamp-on edge, and the
// largest DC input current that keeps the rest code within 1 LSB over one lamp period
`timescale 1ns/1ps

module lamp_bench;

    localparam int  FRAME = 320;
    localparam int  PERIOD_CLOCKS = 160_000;   // 500 ms at 3.125 us
    localparam int  HEATING_CLOCKS = PERIOD_CLOCKS / 2;
    localparam int  PERIODS = 5;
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

    // detector
    // Its charge follows the element's temperature, which settles towards 1 with the lamp on
    // and towards 0 with it off, with the thermal time constant. The source starts at the
    // periodic steady state, at the lowest temperature.
    typedef enum {IDLE, LAMP, DC} source_t;
    source_t source = IDLE;
    int  clocks = 0;
    int  start_clock = 0;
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
        if (in_period < HEATING_CLOCKS)
            return 1.0 + (coolest - 1.0) * $exp(-in_period * model.TCLK_S / THERMAL_S);
        x = (in_period - HEATING_CLOCKS) * model.TCLK_S;
        return (1.0 - (1.0 - coolest) * fall) * $exp(-x / THERMAL_S);
    endfunction

    // charge and zero change on the falling edge, so every reader on the rising edge sees them settled
    always @(negedge clk) begin
        int in_period;
        in_period = since_start() % PERIOD_CLOCKS;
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

    // each published conversion against the charge since settle opened at its sample
    real sample_pc = 0.0;
    int  sample_clock = 0;
    bit  published = 1'b0;

    initial forever begin
        @(negedge az);
        sample_pc = charge_pc - opened_pc;
        sample_clock = since_start();
        @(posedge ramp_rst);
        repeat (3) @(posedge clk);
        #1;
        published = 1'b1;
        #1;
        published = 1'b0;
    end

    function automatic int ideal_code(input real charge, input real full_scale);
        real lsb = full_scale / 256.0;
        if (charge < 0.0)
            return 0;
        if (charge >= 255.0 * lsb)
            return 255;
        return int'($floor(charge / lsb));
    endfunction

    task automatic start_source(input source_t kind);
        // lamp-on and the start of each DC period fall at t = 137, after the frame's sample
        @(negedge az);
        repeat (76) @(posedge clk);
        start_clock = clocks;
        source = kind;
    endtask

    task automatic stop_source();
        source = IDLE;
        repeat (4 * FRAME) @(posedge clk);
    endtask

    task automatic select_range(input int r);
        range = r[0];
        repeat (5 * FRAME) @(posedge clk);
    endtask

    // lamp
    real loss_pct [2];
    real zero_loss_pct [2];
    int  heating_codes [2];

    task automatic run_lamp(input int r);
        real full_scale = FULL_SCALE[r];
        real error_pct;
        int  period, in_period, expected;
        fall = $exp(-HEATING_CLOCKS * model.TCLK_S / THERMAL_S);
        coolest = fall / (1.0 + fall);
        lamp_scale_pc = PEAK_FS * full_scale / ((1.0 - fall) / (1.0 + fall));
        loss_pct[r] = 0.0;
        zero_loss_pct[r] = 0.0;
        heating_codes[r] = 0;
        select_range(r);
        start_source(LAMP);
        fork
            begin
                while (since_start() < PERIODS * PERIOD_CLOCKS) begin
                    @(posedge published);
                    period = sample_clock / PERIOD_CLOCKS;
                    in_period = sample_clock % PERIOD_CLOCKS;
                    if (valid === 1'b1 && period >= 1 && in_period < HEATING_CLOCKS) begin
                        expected = ideal_code(sample_pc, full_scale);
                        error_pct = 100.0 * real'(int'(code) - expected) / 256.0;
                        if (error_pct < 0.0)
                            error_pct = -error_pct;
                        if (error_pct > loss_pct[r])
                            loss_pct[r] = error_pct;
                        heating_codes[r]++;
                    end
                end
            end
            // charge that reached in between lamp-on and the opening of settle
            forever begin
                @(negedge settle);
                #1;
                if (since_start() >= PERIOD_CLOCKS && since_start() % PERIOD_CLOCKS < HEATING_CLOCKS) begin
                    error_pct = 100.0 * (opened_pc - lamp_scale_pc * coolest)
                                / (PEAK_FS * full_scale);
                    if (error_pct > zero_loss_pct[r])
                        zero_loss_pct[r] = error_pct;
                end
            end
        join_any
        disable fork;
        stop_source();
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
        select_range(r);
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

    initial begin
        real capacity_fa [2];
        wait (model.loaded);
        repeat (4) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;

        for (int r = 0; r < 2; r++)
            run_lamp(r);
        for (int r = 0; r < 2; r++)
            dc_capacity(r, capacity_fa[r]);

        $display("loss_lo_pct = %.4f", loss_pct[0]);
        $display("loss_hi_pct = %.4f", loss_pct[1]);
        $display("heating_codes_lo = %0d", heating_codes[0]);
        $display("heating_codes_hi = %0d", heating_codes[1]);
        $display("zero_loss_lo_pct = %.4f", zero_loss_pct[0]);
        $display("zero_loss_hi_pct = %.4f", zero_loss_pct[1]);
        $display("dc_capacity_lo_fa = %.4g", capacity_fa[0]);
        $display("dc_capacity_hi_fa = %.4g", capacity_fa[1]);
        $finish;
    end

endmodule
