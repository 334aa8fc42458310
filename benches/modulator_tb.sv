// Modulator testbench

`timescale 1ns/1ps

module modulator_tb;

    logic        div_clk = 1'b0;
    logic        rst_n   = 1'b0;
    logic        run     = 1'b0;
    logic [4:0]  n_int;
    logic [15:0] num, den;
    logic [3:0]  p;
    int          cycles, fd, n, value;
    string       out_path;

    dsm2 u_dsm2 (
        .div_clk (div_clk),
        .rst_n   (rst_n),
        .run     (run),
        .frac    (1'b1),
        .n_int   (n_int),
        .num     (num),
        .den     (den),
        .p       (p)
    );

    always #4 div_clk = ~div_clk;

    initial begin
        // Read the setting
        if (!$value$plusargs("n_int=%d", value)) $fatal(1, "missing +n_int");
        n_int = value[4:0];
        if (!$value$plusargs("num=%d", value)) $fatal(1, "missing +num");
        num = value[15:0];
        if (!$value$plusargs("den=%d", value)) $fatal(1, "missing +den");
        den = value[15:0];
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "missing +cycles");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "missing +out");
        fd = $fopen(out_path, "w");
        if (fd == 0) $fatal(1, "cannot open %s", out_path);
        $display("modulator_tb: ratio %0d + %0d/%0d, %0d cycles", n_int, num, den, cycles);

        // Release reset, then the modulator while the clock is low
        repeat (3) @(posedge div_clk);
        rst_n = 1'b1;
        repeat (2) @(posedge div_clk);
        #2 run = 1'b1;

        // Record the ratio after every divider edge
        for (n = 0; n < cycles; n++) begin
            @(posedge div_clk);
            #1;
            if ($isunknown(p)) $fatal(1, "unknown program word at cycle %0d", n);
            $fdisplay(fd, "%0d", 16 + p);
        end
        $fdisplay(fd, "done %0d", cycles);
        $fclose(fd);
        $display("modulator_tb: wrote %0d ratios to %s", cycles, out_path);
        $finish;
    end

endmodule
