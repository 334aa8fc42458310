// Behavioural plant of the logic bench

`timescale 1ps/1fs

module logic_plant (
    input  logic [30:0] band,
    input  logic [2:0]  range_trim,
    input  logic [62:0] fine_msb,
    input  logic [3:0]  fine_lsb,
    input  logic [3:0]  p,
    input  logic        div_run,
    output logic        clk_ref,
    output logic        early,
    output logic        div_out
);

    localparam int MAX_CODES   = 8;
    localparam int SEARCH_CODES = 60;

    // Plant file contents
    real    file_ref_hz;
    int     code_count;
    int     table_code [MAX_CODES];
    real    table_freq [SEARCH_CODES][MAX_CODES];
    bit     code_seen  [SEARCH_CODES];
    real    tau_up_ps, tau_down_ps, delay_ps, release_error, detector_offset_ps;
    bit     loaded = 0;

    // Settings of the bench
    real    ref_period_ps = 8000.0;
    real    offset_hz     = 0.0;
    real    release_extra = 0.0;
    int     stop_cycles   = 0;
    real    stop_shift_ps = 0.0;

    // State seen by the bench
    real     dco_hz        = 0.0;
    real     cycles_total  = 0.0;
    realtime last_div_time = 0.0;
    int      last_modulus  = 16;
    longint  ref_count     = 0;
    bit      ref_stopped   = 0;

    event code_change, run_change;

    // Read the plant file
    // Lines in order: corner, f_ref_hz, fine_codes, a code line for each search code
    // 4*trim + band from 0 to 59, then the five scalar lines. Lines starting with # are
    // skipped.
    task automatic load(input string path, output bit ok);
        int     file, fields, number, scalars;
        string  line, key;
        real    values [MAX_CODES];
        ok = 0;
        scalars = 0;
        code_count = 0;
        for (int c = 0; c < SEARCH_CODES; c++)
            code_seen[c] = 0;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("logic_plant: cannot open plant file %0s", path);
            return;
        end
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            if (line.len() == 0 || line[0] == "#" || line == "\n")
                continue;
            void'($sscanf(line, "%s", key));
            if (key == "corner") begin
            end else if (key == "f_ref_hz") begin
                fields = $sscanf(line, "%s %f", key, file_ref_hz);
            end else if (key == "fine_codes") begin
                fields = $sscanf(line, "%s %d %d %d %d %d %d %d %d %d", key, code_count,
                                 table_code[0], table_code[1], table_code[2], table_code[3],
                                 table_code[4], table_code[5], table_code[6], table_code[7]);
                if (code_count < 2 || code_count > MAX_CODES || fields != code_count + 2) begin
                    $display("logic_plant: bad fine_codes line: %0s", line);
                    $fclose(file);
                    return;
                end
            end else if (key == "code") begin
                fields = $sscanf(line, "%s %d %f %f %f %f %f %f %f %f", key, number,
                                 values[0], values[1], values[2], values[3],
                                 values[4], values[5], values[6], values[7]);
                if (code_count == 0 || number < 0 || number >= SEARCH_CODES || fields != code_count + 2
                    || code_seen[number]) begin
                    $display("logic_plant: bad code line: %0s", line);
                    $fclose(file);
                    return;
                end
                for (int i = 0; i < code_count; i++)
                    table_freq[number][i] = values[i];
                code_seen[number] = 1;
            end else if (key == "dac_tau_up_ps") begin
                fields = $sscanf(line, "%s %f", key, tau_up_ps);
                scalars++;
            end else if (key == "dac_tau_down_ps") begin
                fields = $sscanf(line, "%s %f", key, tau_down_ps);
                scalars++;
            end else if (key == "divider_delay_ps") begin
                fields = $sscanf(line, "%s %f", key, delay_ps);
                scalars++;
            end else if (key == "release_error_cycles") begin
                fields = $sscanf(line, "%s %f", key, release_error);
                scalars++;
            end else if (key == "detector_offset_ps") begin
                fields = $sscanf(line, "%s %f", key, detector_offset_ps);
                scalars++;
            end else begin
                $display("logic_plant: unknown line in the plant file: %0s", line);
                $fclose(file);
                return;
            end
        end
        $fclose(file);
        for (int c = 0; c < SEARCH_CODES; c++)
            if (!code_seen[c]) begin
                $display("logic_plant: code %0d missing from the plant file", c);
                return;
            end
        if (scalars != 5) begin
            $display("logic_plant: %0d of the five scalar lines found", scalars);
            return;
        end
        loaded = 1;
        ok = 1;
    endtask

    // Look up a search code, linear between the table's fine codes
    function automatic real table_hz(input int search_code, input real fine_code);
        int index = 0;
        while (index < code_count - 2 && fine_code > table_code[index + 1])
            index++;
        return table_freq[search_code][index] + (fine_code - table_code[index]) /
               (table_code[index + 1] - table_code[index]) *
               (table_freq[search_code][index + 1] - table_freq[search_code][index]);
    endfunction

    // Fine code of a frequency within a search code, unclamped
    function automatic real code_of(input int search_code, input real hz);
        real low = table_hz(search_code, 0.0);
        real high = table_hz(search_code, 1023.0);
        return (hz - low) / (high - low) * 1023.0;
    endfunction

    // A trim step switches four band units, so the search code is 4*trim + band
    function automatic int present_code();
        return 4 * int'(range_trim) + $countones(band);
    endfunction

    function automatic int present_fine();
        return 16 * $countones(fine_msb) + fine_lsb;
    endfunction

    function automatic real present_hz();
        return table_hz(present_code(), present_fine()) + offset_hz;
    endfunction

    always @(band, range_trim, fine_msb, fine_lsb) -> code_change;

    task automatic set_offset(input real hz);
        offset_hz = hz;
        -> code_change;
    endtask

    // Reference and detector
    // The window latch is set by div_out and cleared by the falling edge of
    // the reference, and the decision is taken at the rising edge, shifted by
    // the detector offset.
    logic div_window = 1'b0;
    logic decision;

    always @(posedge div_out) div_window = 1'b1;
    always @(negedge clk_ref) div_window = 1'b0;

    initial begin : reference
        realtime rise;
        clk_ref = 1'b0;
        early   = 1'b0;
        wait (loaded);
        rise = 4000.0;
        forever begin
            if (stop_cycles > 0) begin
                ref_stopped = 1;
                rise = rise + stop_cycles * ref_period_ps + stop_shift_ps;
                stop_cycles = 0;
            end
            if (detector_offset_ps < 0.0) begin
                #(rise + detector_offset_ps - $realtime);
                decision = div_window;
            end
            #(rise - $realtime);
            clk_ref = 1'b1;
            ref_stopped = 0;
            ref_count++;
            if (detector_offset_ps >= 0.0) begin
                #(detector_offset_ps);
                decision = div_window;
            end
            #1;
            early = decision;
            #(rise + ref_period_ps / 2.0 - $realtime);
            clk_ref = 1'b0;
            rise = rise + ref_period_ps;
        end
    end

    // Retiming flop
    logic run = 1'b0;

    always @(posedge clk_ref) begin
        if (run !== div_run) begin
            run = div_run;
            -> run_change;
        end
    end

    // DCO and divider
    // The phase is integrated between events. A code step adds the phase
    // lost or gained while the DAC settles, as a first-order lag.
    initial begin : dco
        real     phase, target, wait_ps, next_hz;
        realtime last;
        div_out = 1'b0;
        phase   = 0.0;
        target  = 16.0;
        last    = 0.0;
        wait (loaded);
        forever begin
            if (run !== 1'b1) begin
                @(run_change);
                phase  = 0.0;
                last   = $realtime;
                target = 16.0 + p + release_error + release_extra;
                dco_hz = present_hz();
            end else begin
                wait_ps = (target - phase) / dco_hz * 1.0e12;
                if (wait_ps < 0.0)
                    wait_ps = 0.0;
                fork : wait_event
                    begin #(wait_ps) disable wait_event; end
                    begin @(code_change) disable wait_event; end
                    begin @(run_change) disable wait_event; end
                join
                phase = phase + dco_hz * ($realtime - last) * 1.0e-12;
                last  = $realtime;
                // Time steps are 1 fs, so a crossing within 1e-4 cycles counts
                if (run === 1'b1 && phase >= target - 1.0e-4) begin
                    phase         = phase - target;
                    cycles_total  = cycles_total + target;
                    last_modulus  = 16 + p;
                    target        = last_modulus;
                    div_out <= #(delay_ps) 1'b1;
                    div_out <= #(delay_ps + 1500.0) 1'b0;
                end
                next_hz = present_hz();
                if (next_hz != dco_hz)
                    phase = phase + (dco_hz - next_hz) * ((next_hz > dco_hz) ? tau_up_ps : tau_down_ps) * 1.0e-12;
                dco_hz = next_hz;
            end
        end
    end

    always @(posedge div_out) last_div_time = $realtime;

endmodule
