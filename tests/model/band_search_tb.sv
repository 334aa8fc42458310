// Band search harness

`timescale 1ns/1ps

module band_search_tb;

    localparam int STEP_SETTLE  = 4;
    localparam int CHECK_STEP   = 6;
    localparam int RECOUNT_STEP = 7;
    localparam int CODES        = 60;

    logic        clk_ref     = 1'b1;
    logic        rst_n       = 1'b0;
    logic        start       = 1'b0;
    logic [4:0]  n_int       = 5'd24;
    logic [15:0] num         = '0;
    logic [15:0] den         = 16'd1;
    logic        frac        = 1'b0;
    logic [9:0]  count_value = '0;
    logic        busy, done, fail;
    logic [4:0]  band_code;
    logic [2:0]  trim_code;
    logic [9:0]  search_code, preset_code;

    band_search u_band_search (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .start       (start),
        .n_int       (n_int),
        .num         (num),
        .den         (den),
        .frac        (frac),
        .count_value (count_value),
        .busy        (busy),
        .done        (done),
        .fail        (fail),
        .band_code   (band_code),
        .trim_code   (trim_code),
        .search_code (search_code),
        .preset_code (preset_code)
    );

    // One falling edge of ref_clk
    task automatic ref_cycle;
        #4 clk_ref = 1'b0;
        #4 clk_ref = 1'b1;
    endtask

    initial begin : stimulus
        string  stimulus_path, out_path, word, rest;
        integer stimulus_file, out_file, status, a, b, c, d, shift, cycles;
        int     table_count [CODES];
        int     step, window, code, count;

        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("out=%s", out_path)) begin
            $display("band_search_tb: FATAL: +stimulus= and +out= are required");
            $finish;
        end
        stimulus_file = $fopen(stimulus_path, "r");
        out_file = $fopen(out_path, "w");
        if (stimulus_file == 0 || out_file == 0) begin
            $display("band_search_tb: FATAL: cannot open the stimulus or the output");
            $finish;
        end

        #1 rst_n = 1'b1;

        // Each search line gives the ratio, the recount's count shift and the 128-cycle
        // count at every search code
        while ($fscanf(stimulus_file, "%s", word) == 1) begin
            if (word[0] == "#") begin
                status = $fgets(rest, stimulus_file);
                continue;
            end
            if (word != "search") begin
                $display("band_search_tb: FATAL: unknown command %0s", word);
                $finish;
            end
            status = $fscanf(stimulus_file, "%d %d %d %d %d", a, b, c, d, shift);
            if (status != 5) begin
                $display("band_search_tb: FATAL: bad search line");
                $finish;
            end
            for (int k = 0; k < CODES; k++) begin
                status = $fscanf(stimulus_file, "%d", table_count[k]);
                if (status != 1) begin
                    $display("band_search_tb: FATAL: %0d of %0d counts", k, CODES);
                    $finish;
                end
            end

            // Start with the settings, as when the sequencer loads a bin
            start = 1'b1;
            n_int = a;
            num   = b;
            den   = c;
            frac  = d[0];
            ref_cycle();
            start = 1'b0;

            // Feed each step's count after its snapshot, and report it when it is judged
            cycles = 0;
            while (busy && cycles < 2000) begin
                ref_cycle();
                cycles++;
                #1;
                step   = int'(u_band_search.step);
                window = int'(u_band_search.window_end) - STEP_SETTLE;
                code   = 4 * int'(trim_code) + int'(band_code);
                if (step <= RECOUNT_STEP && u_band_search.cycle == 8'(STEP_SETTLE + 1)) begin
                    count = (step < CHECK_STEP) ? table_count[code] * window / 128 : table_count[code];
                    if (step == RECOUNT_STEP)
                        count = count + shift;
                    count_value = count_value + 10'(count);
                end
                // A step that ends the search leaves its number with the cycle at 0
                if (!busy)
                    break;
                if (step < CHECK_STEP && u_band_search.cycle == u_band_search.window_end)
                    $fdisplay(out_file, "step %0d %0d %0d %0d %0d %0d %0d", step, u_band_search.code, trim_code,
                              band_code, window, u_band_search.target, count);
                if (step == CHECK_STEP && u_band_search.cycle == 8'd0)
                    $fdisplay(out_file, "chosen %0d %0d %0d", u_band_search.code, trim_code, band_code);
                if (step == RECOUNT_STEP && u_band_search.cycle == 8'd0)
                    $fdisplay(out_file, "recount %0d", search_code);
            end
            if (busy || !done) begin
                $display("band_search_tb: FATAL: the search did not finish");
                $finish;
            end
            if (fail)
                $fdisplay(out_file, "done 1");
            else
                $fdisplay(out_file, "done 0 %0d", preset_code);
        end
        $fdisplay(out_file, "done");
        $fclose(out_file);
        $finish;
    end

endmodule
