// Real-number model of one Akepyr channel around its conversion logic.
// charge_pc is the charge that has reached in. C_F holds what arrived since settle last opened,
// less what the DC path has carried off, and the output is sampled when az falls from the range's
// transfer curve plus noise. The comparator trips when the ramp table's rise reaches the
// sample's distance below vbase plus the trip error. The tables come from akepyr_params.svh,
// which the build finds on its include path.
`timescale 1ns/1ps

module akepyr_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       range,
    input  logic       zero,
    input  real        charge_pc,
    output logic       ramp_rst,
    output logic       az,
    output logic       sel,
    output logic       settle,
    output logic       comp,
    output logic [7:0] code,
    output logic       valid,
    output real        vout_v,
    output real        ramp_rise_v,
    output real        threshold_v
);

    akepyr_ctrl ctrl (.clk, .rst_n, .range, .zero, .comp, .ramp_rst, .az, .sel, .settle, .code, .valid);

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
    if (CURVE_N < 2 || TRIP_N < 1 || RAMP_N < 2 || DISCHARGE_N < 2)
        $fatal(1, "akepyr_params.svh: a table is too short");

    real curve_q_pc [2][CURVE_N];
    real curve_vout_v [2][CURVE_N];
    real discharge_v [2][DISCHARGE_N];
    real discharge_pc_per_s [2][DISCHARGE_N];
    real noise_v [2];
    real rest_v [2];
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
        `AKEPYR_ASCENDING(ramp_t_s, RAMP_N, 1'b1)
        `AKEPYR_ASCENDING(ramp_v, RAMP_N, 1'b0)
        `AKEPYR_ASCENDING(discharge_lo_v, DISCHARGE_N, 1'b1)
        `AKEPYR_ASCENDING(discharge_hi_v, DISCHARGE_N, 1'b1)
        if (ramp_t_s[0] != 0.0 || ramp_v[0] != 0.0)
            $fatal(1, "akepyr_params.svh: the ramp table must start at 0 s and 0 V");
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

    function automatic real trip_error_at(input real d);
        int i = 1;
        if (d <= trip_level_v[0])
            return trip_error_v[0];
        if (d >= trip_level_v[TRIP_N - 1])
            return trip_error_v[TRIP_N - 1];
        while (trip_level_v[i] < d)
            i++;
        return trip_error_v[i - 1] + (d - trip_level_v[i - 1])
               * (trip_error_v[i] - trip_error_v[i - 1]) / (trip_level_v[i] - trip_level_v[i - 1]);
    endfunction

    function automatic real rise_at(input real t);
        int low = 0;
        int high = RAMP_N - 1;
        if (t <= 0.0)
            return 0.0;
        if (t >= ramp_t_s[high])
            return ramp_v[high];
        while (high - low > 1) begin
            int middle = (low + high) / 2;
            if (ramp_t_s[middle] <= t)
                low = middle;
            else
                high = middle;
        end
        return ramp_v[low] + (t - ramp_t_s[low]) * (ramp_v[high] - ramp_v[low])
               / (ramp_t_s[high] - ramp_t_s[low]);
    endfunction

    // time from the ramp start at which the rise reaches level, -1 if it never does
    function automatic real trip_time(input real level);
        int i = 1;
        if (level <= 0.0)
            return 0.0;
        if (level > ramp_v[RAMP_N - 1])
            return -1.0;
        while (ramp_v[i] < level)
            i++;
        return ramp_t_s[i - 1] + (level - ramp_v[i - 1]) * (ramp_t_s[i] - ramp_t_s[i - 1])
               / (ramp_v[i] - ramp_v[i - 1]);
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
    real trip_ns = -1.0;
    real ramp_start_ns = 0.0;
    int  bank;

    initial begin
        vout_v = 0.0;
        threshold_v = 0.0;
        ramp_rise_v = 0.0;
    end

    always @(negedge az) begin
        real level;
        if ($isunknown(range) || $isunknown(settle))
            $fatal(1, "akepyr_model: range or settle unknown at the sample (%0t)", $time);
        bank = int'(range);
        if (settle)
            vout_v = rest_v[bank];
        else
            vout_v = curve_at(bank, held_pc()) + noise_v[bank] * gauss();
        level = VBASE_V - vout_v;
        threshold_v = level + trip_error_at(level);
        trip_ns = trip_time(threshold_v);
        if (trip_ns >= 0.0)
            trip_ns = trip_ns * 1.0e9;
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
        if (trip_ns >= 0.0) begin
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
        ramp_rise_v = ramp_rst ? 0.0 : rise_at(($realtime - ramp_start_ns) * 1.0e-9);

endmodule
