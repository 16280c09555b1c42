// Real-number model of one Akepyr channel around its conversion logic.
// The amplifier output is sampled when az falls, from the range's transfer curve plus noise, and
// the comparator trips when the ramp table's rise reaches the sample's distance below vbase plus
// the trip error. Every table comes from the parameter file named by +model_params.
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

    localparam int CURVE_MAX = 64;
    localparam int TRIP_MAX  = 16;
    localparam int RAMP_MAX  = 1200;

    akepyr_ctrl ctrl (.clk, .rst_n, .range, .zero, .comp, .ramp_rst, .az, .sel, .settle, .code, .valid);

    // parameters
    real         vbase_v;
    real         tclk_s;
    logic [63:0] seed;
    real         noise_v [2];
    int          curve_n [2];
    real         curve_q_pc [2][CURVE_MAX];
    real         curve_vout_v [2][CURVE_MAX];
    int          trip_n;
    real         trip_level_v [TRIP_MAX];
    real         trip_error_v [TRIP_MAX];
    int          ramp_n;
    real         ramp_t_s [RAMP_MAX];
    real         ramp_v [RAMP_MAX];
    bit          loaded = 1'b0;
    logic [63:0] state;

    // parameter file reader
    string path;
    int    fd;
    int    line_number;
    bit    line_ended;
    real   entry [RAMP_MAX];
    int    entry_count;

    // Icarus reads "\r" as "r", so characters are compared by code
    localparam int NEWLINE = 10;

    function automatic bit is_blank(input int c);
        return c == 32 || c == 9 || c == 13;
    endfunction

    // next word of the current line, "" once the line has ended
    function automatic string next_word();
        string word = "";
        int c;
        if (line_ended)
            return "";
        c = $fgetc(fd);
        while (is_blank(c))
            c = $fgetc(fd);
        while (c != -1 && c != NEWLINE && !is_blank(c)) begin
            word = $sformatf("%s%c", word, 8'(c));
            c = $fgetc(fd);
        end
        if (c == -1 || c == NEWLINE)
            line_ended = 1'b1;
        return word;
    endfunction

    function automatic bit is_number(input string word);
        real value;
        if (word.len() == 0)
            return 1'b0;
        for (int i = 0; i < word.len(); i++)
            if (!(word[i] >= "0" && word[i] <= "9") && word[i] != "." && word[i] != "+"
                && word[i] != "-" && word[i] != "e" && word[i] != "E")
                return 1'b0;
        return $sscanf(word, "%g", value) == 1;
    endfunction

    function automatic bit is_count(input string word);
        if (word.len() == 0 || word.len() > 6)
            return 1'b0;
        for (int i = 0; i < word.len(); i++)
            if (word[i] < "0" || word[i] > "9")
                return 1'b0;
        return 1'b1;
    endfunction

    // reads one line "name count value1 ... valueN" into entry
    task automatic read_entry(input string name, input int max_count);
        string word;
        line_number++;
        line_ended = 1'b0;
        word = next_word();
        if (word != name)
            $fatal(1, "%s line %0d: expected %s, found '%s'", path, line_number, name, word);
        word = next_word();
        if (!is_count(word))
            $fatal(1, "%s line %0d: %s has no count", path, line_number, name);
        entry_count = word.atoi();
        if (entry_count < 1 || entry_count > max_count)
            $fatal(1, "%s line %0d: %s count %0d outside 1 to %0d", path, line_number, name,
                   entry_count, max_count);
        for (int i = 0; i < entry_count; i++) begin
            word = next_word();
            if (word == "")
                $fatal(1, "%s line %0d: %s has %0d values, not %0d", path, line_number, name, i,
                       entry_count);
            if (!is_number(word))
                $fatal(1, "%s line %0d: %s value '%s' is not a number", path, line_number, name, word);
            void'($sscanf(word, "%g", entry[i]));
        end
        if (next_word() != "")
            $fatal(1, "%s line %0d: %s has values beyond its count of %0d", path, line_number, name,
                   entry_count);
    endtask

    task automatic check_ascending(input string name, input bit strict);
        for (int i = 1; i < entry_count; i++)
            if (entry[i] < entry[i - 1] || (strict && entry[i] == entry[i - 1]))
                $fatal(1, "%s line %0d: %s is not ascending", path, line_number, name);
    endtask

    task automatic read_curve(input int r, input string q_name, input string vout_name);
        read_entry(q_name, CURVE_MAX);
        check_ascending(q_name, 1'b1);
        curve_n[r] = entry_count;
        for (int i = 0; i < entry_count; i++)
            curve_q_pc[r][i] = entry[i];
        read_entry(vout_name, curve_n[r]);
        if (entry_count != curve_n[r])
            $fatal(1, "%s line %0d: %s has %0d points, %s has %0d", path, line_number, vout_name,
                   entry_count, q_name, curve_n[r]);
        for (int i = 0; i < entry_count; i++)
            curve_vout_v[r][i] = entry[i];
    endtask

    initial begin
        string word;
        if (!$value$plusargs("model_params=%s", path))
            $fatal(1, "akepyr_model: no +model_params=PATH");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "akepyr_model: cannot open %s", path);
        line_number = 0;

        read_entry("vbase_v", 1);
        vbase_v = entry[0];
        read_entry("tclk_s", 1);
        tclk_s = entry[0];
        if (tclk_s <= 0.0)
            $fatal(1, "%s line %0d: tclk_s must be positive", path, line_number);
        read_entry("seed", 1);
        if (entry[0] < 0.0 || entry[0] != $floor(entry[0]) || entry[0] >= 9.0e15)
            $fatal(1, "%s line %0d: seed must be a whole number below 9e15", path, line_number);
        seed = 64'(longint'(entry[0]));
        read_entry("noise_lo_v", 1);
        noise_v[0] = entry[0];
        read_entry("noise_hi_v", 1);
        noise_v[1] = entry[0];
        if (noise_v[0] < 0.0 || noise_v[1] < 0.0)
            $fatal(1, "%s: negative noise", path);

        read_curve(0, "curve_lo_q_pc", "curve_lo_vout_v");
        read_curve(1, "curve_hi_q_pc", "curve_hi_vout_v");

        read_entry("trip_level_v", TRIP_MAX);
        check_ascending("trip_level_v", 1'b1);
        trip_n = entry_count;
        for (int i = 0; i < trip_n; i++)
            trip_level_v[i] = entry[i];
        read_entry("trip_error_v", trip_n);
        if (entry_count != trip_n)
            $fatal(1, "%s line %0d: trip_error_v has %0d points, trip_level_v %0d", path,
                   line_number, entry_count, trip_n);
        for (int i = 0; i < trip_n; i++)
            trip_error_v[i] = entry[i];

        read_entry("ramp_t_s", RAMP_MAX);
        check_ascending("ramp_t_s", 1'b1);
        if (entry[0] != 0.0)
            $fatal(1, "%s line %0d: ramp_t_s must start at 0", path, line_number);
        ramp_n = entry_count;
        for (int i = 0; i < ramp_n; i++)
            ramp_t_s[i] = entry[i];
        read_entry("ramp_rise_v", ramp_n);
        check_ascending("ramp_rise_v", 1'b0);
        if (entry_count != ramp_n || entry[0] != 0.0)
            $fatal(1, "%s line %0d: ramp_rise_v must have %0d points and start at 0", path,
                   line_number, ramp_n);
        for (int i = 0; i < ramp_n; i++)
            ramp_v[i] = entry[i];

        // nothing but blank lines may follow
        while (!$feof(fd)) begin
            line_number++;
            line_ended = 1'b0;
            word = next_word();
            if (word != "")
                $fatal(1, "%s line %0d: unexpected '%s' after the last entry", path, line_number, word);
        end
        $fclose(fd);
        state = seed ^ 64'h9e37_79b9_7f4a_7c15;
        loaded = 1'b1;
    end

    // table lookups, held at the end values outside each table
    function automatic real curve_at(input int r, input real q);
        int i = 1;
        if (q <= curve_q_pc[r][0])
            return curve_vout_v[r][0];
        if (q >= curve_q_pc[r][curve_n[r] - 1])
            return curve_vout_v[r][curve_n[r] - 1];
        while (curve_q_pc[r][i] < q)
            i++;
        return curve_vout_v[r][i - 1] + (q - curve_q_pc[r][i - 1])
               * (curve_vout_v[r][i] - curve_vout_v[r][i - 1]) / (curve_q_pc[r][i] - curve_q_pc[r][i - 1]);
    endfunction

    function automatic real trip_error_at(input real d);
        int i = 1;
        if (d <= trip_level_v[0])
            return trip_error_v[0];
        if (d >= trip_level_v[trip_n - 1])
            return trip_error_v[trip_n - 1];
        while (trip_level_v[i] < d)
            i++;
        return trip_error_v[i - 1] + (d - trip_level_v[i - 1])
               * (trip_error_v[i] - trip_error_v[i - 1]) / (trip_level_v[i] - trip_level_v[i - 1]);
    endfunction

    function automatic real rise_at(input real t);
        int low = 0;
        int high = ramp_n - 1;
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
        return ramp_v[low] + (t - ramp_t_s[low]) * (ramp_v[high] - ramp_v[low]) / (ramp_t_s[high] - ramp_t_s[low]);
    endfunction

    // time from the ramp start at which the rise reaches level, -1 if it never does
    function automatic real trip_time(input real level);
        int i = 1;
        if (level <= 0.0)
            return 0.0;
        if (level > ramp_v[ramp_n - 1])
            return -1.0;
        while (ramp_v[i] < level)
            i++;
        return ramp_t_s[i - 1] + (level - ramp_v[i - 1]) * (ramp_t_s[i] - ramp_t_s[i - 1]) / (ramp_v[i] - ramp_v[i - 1]);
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
            vout_v = curve_at(bank, 0.0);
        else
            vout_v = curve_at(bank, charge_pc) + noise_v[bank] * gauss();
        level = vbase_v - vout_v;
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
        error_ns = $realtime - last_edge_ns - tclk_s * 1.0e9;
        if (last_edge_ns >= 0.0 && (error_ns > 1.0e-3 || error_ns < -1.0e-3))
            $fatal(1, "akepyr_model: clock period %.3f ns, tclk_s gives %.3f ns", $realtime - last_edge_ns,
                   tclk_s * 1.0e9);
        last_edge_ns = $realtime;
    end

    always @(posedge clk or ramp_rst)
        ramp_rise_v = ramp_rst ? 0.0 : rise_at(($realtime - ramp_start_ns) * 1.0e-9);

endmodule
