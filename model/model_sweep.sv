// Code sweep of the real-number model, one valid code for each line of the sweep file, each
// converted from rest in its range and mode: the line's charge arrives as settle opens, and zero
// follows its sample
`timescale 1ns/1ps

module model_sweep;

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

    function automatic int word_count(input string line);
        int count = 0;
        bit in_word = 1'b0;
        for (int i = 0; i < line.len(); i++) begin
            bit blank = line[i] == 32 || line[i] == 9 || line[i] == 13 || line[i] == 10;
            if (!blank && !in_word)
                count++;
            in_word = !blank;
        end
        return count;
    endfunction

    initial begin
        string sweep_path, codes_path, line;
        int    sweep, codes, fields, line_range, line_slow, line_number;
        real   line_charge;

        if (!$value$plusargs("sweep=%s", sweep_path))
            $fatal(1, "model_sweep: no +sweep=PATH");
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "model_sweep: no +codes=PATH");
        sweep = $fopen(sweep_path, "r");
        if (sweep == 0)
            $fatal(1, "model_sweep: cannot open %s", sweep_path);
        codes = $fopen(codes_path, "w");
        if (codes == 0)
            $fatal(1, "model_sweep: cannot write %s", codes_path);
        wait (model.loaded);

        // reset, then the first line once settle opens
        repeat (4) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;

        line_number = 0;
        while ($fgets(line, sweep) > 0) begin
            line_number++;
            fields = $sscanf(line, "%d %d %g", line_range, line_slow, line_charge);
            if (word_count(line) != 3 || fields != 3 || (line_range != 0 && line_range != 1)
                    || (line_slow != 0 && line_slow != 1))
                $fatal(1, "%s line %0d: expected 'range slow charge_pc'", sweep_path,
                       line_number);
            range = line_range[0];
            slow = line_slow[0];

            // A change of slow is seen in the zero frame of the line before and takes effect
            // with the next frame, in which settle falls.
            if (settle !== 1'b0)
                @(negedge settle);
            charge_pc = line_charge;

            // zero after the sample holds settle through the next frame, which clears C_F
            @(negedge az);
            if (ramp_slow !== slow)
                $fatal(1, "%s line %0d: sampled with ramp_slow %b", sweep_path, line_number, ramp_slow);
            repeat (4) @(posedge clk);
            @(negedge clk);
            zero = 1'b1;
            charge_pc = 0.0;
            repeat (3) @(negedge clk);
            zero = 1'b0;

            @(posedge ramp_rst);
            repeat (3) @(posedge clk);
            #1;
            if (valid !== 1'b1)
                $fatal(1, "%s line %0d: the conversion is not valid", sweep_path, line_number);
            $fwrite(codes, "%0d %0d %.9g %0d\n", line_range, line_slow, line_charge, code);
        end
        if (line_number == 0)
            $fatal(1, "model_sweep: %s holds no lines", sweep_path);
        $fclose(codes);
        $finish;
    end

endmodule
