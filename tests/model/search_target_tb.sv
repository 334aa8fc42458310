// Search target harness

`timescale 1ns/1ps

module search_target_tb;

    logic        clk_ref = 1'b1;
    logic        rst_n   = 1'b0;
    logic        start   = 1'b0;
    logic [4:0]  n_int   = 5'd24;
    logic [15:0] num     = '0;
    logic [15:0] den     = 16'd1;
    logic        frac    = 1'b0;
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
        .count_value (10'd0),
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
        string  stimulus_path, out_path;
        integer stimulus_file, out_file, a, b, c, d;

        if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("out=%s", out_path)) begin
            $display("search_target_tb: FATAL: +stimulus= and +out= are required");
            $finish;
        end
        stimulus_file = $fopen(stimulus_path, "r");
        out_file = $fopen(out_path, "w");
        if (stimulus_file == 0 || out_file == 0) begin
            $display("search_target_tb: FATAL: cannot open the stimulus or the output");
            $finish;
        end

        #1 rst_n = 1'b1;

        // Start a search for every ratio and read the targets once they are formed
        // The settings change with start, as when the sequencer loads a bin.
        while ($fscanf(stimulus_file, "%d %d %d %d", a, b, c, d) == 4) begin
            start = 1'b1;
            n_int = a;
            num   = b;
            den   = c;
            frac  = d[0];
            ref_cycle();
            start = 1'b0;
            repeat (7) ref_cycle();
            $fdisplay(out_file, "%0d %0d %0d", u_band_search.target_32, u_band_search.target_64,
                      u_band_search.target_128);
        end
        $fdisplay(out_file, "done");
        $fclose(out_file);
        $finish;
    end

endmodule
