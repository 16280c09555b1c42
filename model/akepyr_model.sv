// Real-number model of one Akepyr channel around its conversion logic.
// charge_pc is the charge that has reached in. C_F holds what arrived since settle last opened,
// less what the DC path has carried off, and the output is sampled when az falls from the range's
// transfer curve plus noise (none with +noise_off). The comparator trips when the ramp table's rise
// reaches the sample's distance below vbase plus the trip error, each from the table of the mode
// that ramp_slow selects. The tables come from akepyr_params.svh, which the build finds on its
// include path.
`timescale 1ns/1ps

module akepyr_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       range,
    input  logic       zero,
    input  logic       slow,
    input  real        charge_pc,
    output logic       ramp_rst,
    output logic       az,
    output logic       sel,
    output logic       settle,
    output logic       ramp_slow,
    output logic       comp,
    output logic [9:0] code,
    output logic       valid,
    output real        vout_v,
    output real        ramp_rise_v,
    output real        threshold_v
);

    akepyr_ctrl ctrl (.clk, .rst_n, .range, .zero, .slow, .comp, .ramp_rst, .az, .sel, .settle, .ramp_slow,
                      .code, .valid);

    // parameters
    // The tables are variables, not localparams, because Icarus has no unpacked array parameters.
    `include "akepyr_params.svh"

`ifndef AKEPYR_PARAMS_END
    $fatal(1, "akepyr_params.svh ends before its last entry");
`endif

    if (TCLK_S <= 0.0)
        $fatal(1, "akepyr_params.svh: TCLK_S must be positive");
    if (NOISE_LO_V < 0.0 || NOISE_HI_V < 0.0)
        $fatal(1, "akepyr_params.svh: negative noise");
    if (CURVE_N < 2 || TRIP_N < 1 || RAMP_N < 2 || DISCHARGE_N < 2 || TRIP_SLOW_N < 1 || RAMP_SLOW_N < 2)
        $fatal(1, "akepyr_params.svh: a table is too short");

    // The ramp and trip tables of both modes sit end to end, the slow range's second, because the
    // two modes' tables differ in length. Each mode's span is a function, since Icarus has no
    // array parameters.
    localparam int RAMP_ALL_N = RAMP_N + RAMP_SLOW_N;
    localparam int TRIP_ALL_N = TRIP_N + TRIP_SLOW_N;

    function automatic int ramp_first(input int mode);
        return mode != 0 ? RAMP_N : 0;
    endfunction

    function automatic int ramp_last(input int mode);
        return mode != 0 ? RAMP_ALL_N - 1 : RAMP_N - 1;
    endfunction

    function automatic int trip_first(input int mode);
        return mode != 0 ? TRIP_N : 0;
    endfunction

    function automatic int trip_last(input int mode);
        return mode != 0 ? TRIP_ALL_N - 1 : TRIP_N - 1;
    endfunction

    real curve_q_pc [2][CURVE_N];
    real curve_vout_v [2][CURVE_N];
    real discharge_v [2][DISCHARGE_N];
    real discharge_pc_per_s [2][DISCHARGE_N];
    real ramp_time_s [RAMP_ALL_N];
    real ramp_rise_table_v [RAMP_ALL_N];
    real trip_at_level_v [TRIP_ALL_N];
    real trip_table_error_v [TRIP_ALL_N];
    real noise_v [2];
    real rest_v [2];
    bit  noise_on;
    bit  loaded = 1'b0;
    logic [63:0] state;

    // Icarus cannot pass a fixed-size table to an open array argument, hence a macro
`define AKEPYR_ASCENDING(table, count, strict) \
        for (int i = 1; i < count; i++) \
            if (table[i] < table[i - 1] || (strict && table[i] == table[i - 1])) \
                $fatal(1, "akepyr_params.svh: %s is not ascending at entry %0d", `"table`", i);

    initial begin
        `AKEPYR_ASCENDING(curve_lo_q_pc, CURVE_N, 1'b1)
        `AKEPYR_ASCENDING(curve_hi_q_pc, CURVE_N, 1'b1)
        `AKEPYR_ASCENDING(trip_level_v, TRIP_N, 1'b1)
        `AKEPYR_ASCENDING(trip_slow_level_v, TRIP_SLOW_N, 1'b1)
        `AKEPYR_ASCENDING(ramp_t_s, RAMP_N, 1'b1)
        `AKEPYR_ASCENDING(ramp_v, RAMP_N, 1'b0)
        `AKEPYR_ASCENDING(ramp_slow_t_s, RAMP_SLOW_N, 1'b1)
        `AKEPYR_ASCENDING(ramp_slow_v, RAMP_SLOW_N, 1'b0)
        `AKEPYR_ASCENDING(discharge_lo_v, DISCHARGE_N, 1'b1)
        `AKEPYR_ASCENDING(discharge_hi_v, DISCHARGE_N, 1'b1)
        if (ramp_t_s[0] != 0.0 || ramp_v[0] != 0.0 || ramp_slow_t_s[0] != 0.0 || ramp_slow_v[0] != 0.0)
            $fatal(1, "akepyr_params.svh: the ramp tables must start at 0 s and 0 V");
        for (int i = 0; i < RAMP_N; i++) begin
            ramp_time_s[i] = ramp_t_s[i];
            ramp_rise_table_v[i] = ramp_v[i];
        end
        for (int i = 0; i < RAMP_SLOW_N; i++) begin
            ramp_time_s[RAMP_N + i] = ramp_slow_t_s[i];
            ramp_rise_table_v[RAMP_N + i] = ramp_slow_v[i];
        end
        for (int i = 0; i < TRIP_N; i++) begin
            trip_at_level_v[i] = trip_level_v[i];
            trip_table_error_v[i] = trip_error_v[i];
        end
        for (int i = 0; i < TRIP_SLOW_N; i++) begin
            trip_at_level_v[TRIP_N + i] = trip_slow_level_v[i];
            trip_table_error_v[TRIP_N + i] = trip_slow_error_v[i];
        end
        for (int i = 0; i < CURVE_N; i++) begin
            curve_q_pc[0][i] = curve_lo_q_pc[i];
            curve_q_pc[1][i] = curve_hi_q_pc[i];
            curve_vout_v[0][i] = curve_lo_vout_v[i];
            curve_vout_v[1][i] = curve_hi_vout_v[i];
        end
        for (int i = 0; i < DISCHARGE_N; i++) begin
            discharge_v[0][i] = discharge_lo_v[i];
            discharge_v[1][i] = discharge_hi_v[i];
            discharge_pc_per_s[0][i] = discharge_lo_pc_per_s[i];
            discharge_pc_per_s[1][i] = discharge_hi_pc_per_s[i];
        end
        noise_v[0] = NOISE_LO_V;
        noise_v[1] = NOISE_HI_V;
        rest_v[0] = curve_at(0, 0.0);
        rest_v[1] = curve_at(1, 0.0);
        noise_on = !$test$plusargs("noise_off");
        state = SEED ^ 64'h9e37_79b9_7f4a_7c15;
        loaded = 1'b1;
    end

    // table lookups, held at the end values outside each table
    function automatic real curve_at(input int r, input real q);
        int i = 1;
        if (q <= curve_q_pc[r][0])
            return curve_vout_v[r][0];
        if (q >= curve_q_pc[r][CURVE_N - 1])
            return curve_vout_v[r][CURVE_N - 1];
        while (curve_q_pc[r][i] < q)
            i++;
        return curve_vout_v[r][i - 1] + (q - curve_q_pc[r][i - 1])
               * (curve_vout_v[r][i] - curve_vout_v[r][i - 1]) / (curve_q_pc[r][i] - curve_q_pc[r][i - 1]);
    endfunction

    function automatic real discharge_at(input int r, input real v);
        int i = 1;
        if (v <= discharge_v[r][0])
            return discharge_pc_per_s[r][0];
        if (v >= discharge_v[r][DISCHARGE_N - 1])
            return discharge_pc_per_s[r][DISCHARGE_N - 1];
        while (discharge_v[r][i] < v)
            i++;
        return discharge_pc_per_s[r][i - 1] + (v - discharge_v[r][i - 1])
               * (discharge_pc_per_s[r][i] - discharge_pc_per_s[r][i - 1])
               / (discharge_v[r][i] - discharge_v[r][i - 1]);
    endfunction

    function automatic real trip_error_at(input int mode, input real d);
        int first = trip_first(mode);
        int last = trip_last(mode);
        int i = first + 1;
        if (d <= trip_at_level_v[first])
            return trip_table_error_v[first];
        if (d >= trip_at_level_v[last])
            return trip_table_error_v[last];
        while (trip_at_level_v[i] < d)
            i++;
        return trip_table_error_v[i - 1] + (d - trip_at_level_v[i - 1])
               * (trip_table_error_v[i] - trip_table_error_v[i - 1]) / (trip_at_level_v[i] - trip_at_level_v[i - 1]);
    endfunction

    function automatic real rise_at(input int mode, input real t);
        int low = ramp_first(mode);
        int high = ramp_last(mode);
        if (t <= 0.0)
            return 0.0;
        if (t >= ramp_time_s[high])
            return ramp_rise_table_v[high];
        while (high - low > 1) begin
            int middle = (low + high) / 2;
            if (ramp_time_s[middle] <= t)
                low = middle;
            else
                high = middle;
        end
        return ramp_rise_table_v[low] + (t - ramp_time_s[low]) * (ramp_rise_table_v[high] - ramp_rise_table_v[low])
               / (ramp_time_s[high] - ramp_time_s[low]);
    endfunction

    // time from the ramp start at which the rise reaches level, -1 if it never does
    function automatic real trip_time(input int mode, input real level);
        int i = ramp_first(mode) + 1;
        if (level <= 0.0)
            return 0.0;
        if (level > ramp_rise_table_v[ramp_last(mode)])
            return -1.0;
        while (ramp_rise_table_v[i] < level)
            i++;
        return ramp_time_s[i - 1] + (level - ramp_rise_table_v[i - 1]) * (ramp_time_s[i] - ramp_time_s[i - 1])
               / (ramp_rise_table_v[i] - ramp_rise_table_v[i - 1]);
    endfunction

    // noise: xorshift64 and Box-Muller
    // The two uniforms are drawn in separate statements because simulators evaluate the
    // arguments of one call in different orders.

    function automatic real uniform();
        state ^= state << 13;
        state ^= state >> 7;
        state ^= state << 17;
        return (real'(state >> 11) + 1.0) / 9007199254740992.0;
    endfunction

    function automatic real gauss();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // charge on C_F
    // Settle shorts C_F, so while it is high the reference follows the input. Once it opens,
    // the DC path's discharge is integrated clock by clock at the output the held charge gives.
    real reference_pc = 0.0;
    real lost_pc = 0.0;

    function automatic real held_pc();
        return charge_pc - reference_pc - lost_pc;
    endfunction

    always @(posedge clk) begin
        int r;
        if (settle !== 1'b0) begin
            reference_pc = charge_pc;
            lost_pc = 0.0;
        end else begin
            r = int'(range);
            lost_pc += discharge_at(r, curve_at(r, held_pc()) - rest_v[r]) * TCLK_S;
        end
    end

    // sample
    // ramp_slow holds from the second clock of a frame into the next one, so the mode at the
    // sample is the mode of the ramp that follows it.
    real trip_ns = -1.0;
    real ramp_start_ns = 0.0;
    int  bank;
    int  ramp_mode = 0;

    initial begin
        vout_v = 0.0;
        threshold_v = 0.0;
        ramp_rise_v = 0.0;
    end

    always @(negedge az) begin
        real level;
        if ($isunknown(range) || $isunknown(settle) || $isunknown(ramp_slow))
            $fatal(1, "akepyr_model: range, settle or ramp_slow unknown at the sample (%0t)", $time);
        bank = int'(range);
        if (settle)
            vout_v = rest_v[bank];
        else if (noise_on)
            vout_v = curve_at(bank, held_pc()) + noise_v[bank] * gauss();
        else
            vout_v = curve_at(bank, held_pc());
        level = VBASE_V - vout_v;
        threshold_v = level + trip_error_at(int'(ramp_slow), level);
    end

    // comparator
    initial comp = 1'b0;

    always @(posedge az or posedge ramp_rst)
        comp = 1'b0;

    always @(posedge sel)
        if (threshold_v <= 0.0)
            comp = 1'b1;

    always @(negedge ramp_rst) begin
        ramp_start_ns = $realtime;
        ramp_mode = int'(ramp_slow);
        trip_ns = trip_time(ramp_mode, threshold_v);
        if (trip_ns >= 0.0) begin
            trip_ns = trip_ns * 1.0e9;
            fork
                #(trip_ns) comp = 1'b1;
                @(posedge ramp_rst);
            join_any
            disable fork;
        end
    end

    // the ramp table is in seconds, so the clock must run at the period of the block runs
    real last_edge_ns = -1.0;

    always @(posedge clk) begin
        real error_ns;
        error_ns = $realtime - last_edge_ns - TCLK_S * 1.0e9;
        if (last_edge_ns >= 0.0 && (error_ns > 1.0e-3 || error_ns < -1.0e-3))
            $fatal(1, "akepyr_model: clock period %.3f ns, TCLK_S gives %.3f ns", $realtime - last_edge_ns,
                   TCLK_S * 1.0e9);
        last_edge_ns = $realtime;
    end

    always @(posedge clk or ramp_rst)
        ramp_rise_v = ramp_rst ? 0.0 : rise_at(ramp_mode, ($realtime - ramp_start_ns) * 1.0e-9);

endmodule
