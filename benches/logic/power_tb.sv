// Switching activity of an integer lock

`timescale 1ps/1fs

module power_tb #(
    parameter real CODE_DELAY_PS = 1.0
) ();

    localparam int LOCK_LIMIT    = 1000;
    localparam int SETTLE_CYCLES = 200;
    localparam int WINDOW_CYCLES = 400;

    localparam logic [5:0] ADDR_POINTER = 6'h00;
    localparam logic [5:0] ADDR_N_INT   = 6'h01;
    localparam logic [5:0] ADDR_NUM     = 6'h02;
    localparam logic [5:0] ADDR_DEN     = 6'h03;
    localparam logic [5:0] ADDR_MODE    = 6'h04;

    // Logic and plant
    logic        rst_n     = 1'b0;
    logic [2:0]  bin_sel   = '0;
    logic        bin_go    = 1'b0;
    logic [5:0]  reg_addr  = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we    = 1'b0;
    logic [15:0] reg_rdata;
    logic        clk_ref, early, div_out;
    logic [30:0] band;
    logic [2:0]  range_trim;
    logic [62:0] fine_msb;
    logic [3:0]  fine_lsb;
    logic [3:0]  p;
    logic        div_run, lock, lol, cal_fail, gear_high;
    logic [30:0] band_settled;
    logic [2:0]  range_trim_settled;
    logic [62:0] fine_msb_settled;
    logic [3:0]  fine_lsb_settled;

    arubang_ctrl dut (
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .early      (early),
        .div_clk    (div_out),
        .bin_sel    (bin_sel),
        .bin_go     (bin_go),
        .reg_addr   (reg_addr),
        .reg_wdata  (reg_wdata),
        .reg_we     (reg_we),
        .reg_rdata  (reg_rdata),
        .band       (band),
        .range_trim (range_trim),
        .fine_msb   (fine_msb),
        .fine_lsb   (fine_lsb),
        .p          (p),
        .div_run    (div_run),
        .lock       (lock),
        .lol        (lol),
        .cal_fail   (cal_fail),
        .gear_high  (gear_high)
    );

    // Pass the codes to the plant through an inertial delay
    // A zero-delay netlist can glitch its codes within one time step, and the plant
    // charges every step it sees with the DAC's lag, so it must see settled codes only.
    // An RTL run takes the netlist's register delay on top, so that both runs see the
    // same code edges.
    assign #(CODE_DELAY_PS) band_settled       = band;
    assign #(CODE_DELAY_PS) range_trim_settled = range_trim;
    assign #(CODE_DELAY_PS) fine_msb_settled   = fine_msb;
    assign #(CODE_DELAY_PS) fine_lsb_settled   = fine_lsb;

    logic_plant plant (
        .band       (band_settled),
        .range_trim (range_trim_settled),
        .fine_msb   (fine_msb_settled),
        .fine_lsb   (fine_lsb_settled),
        .p          (p),
        .div_run    (div_run),
        .clk_ref    (clk_ref),
        .early      (early),
        .div_out    (div_out)
    );

    longint cycle = 0;
    int     trace = 0;

    always @(posedge clk_ref) cycle++;

    function automatic int fine_code();
        return 16 * $countones(fine_msb) + fine_lsb;
    endfunction

    // Trace the codes after every falling edge, to compare the netlist with the RTL
    always @(negedge clk_ref) if (trace != 0) begin
        #100;
        $fdisplay(trace, "%0d %0d %0d %0d %b %b %b %b", cycle, range_trim, $countones(band), fine_code(), early,
                  lock, lol, gear_high);
    end

    // Write a register as the logic bench does
    task automatic write_register(input logic [5:0] address, input int value);
        @(posedge clk_ref);
        #100;
        reg_addr  = address;
        reg_wdata = 16'(value);
        reg_we    = 1'b1;
        @(posedge clk_ref);
        #100;
        reg_we    = 1'b0;
    endtask

    initial begin
        string  path, vcd, trace_path;
        bit     ok;
        longint lock_cycle, start;
        int     lost;

        // Read the arguments and the plant
        if (!$value$plusargs("plant=%s", path))
            path = "benches/logic/plant_typ.txt";
        if (!$value$plusargs("vcd=%s", vcd)) begin
            $display("power_tb: FATAL no +vcd= file given");
            $finish(1);
        end
        if ($value$plusargs("trace=%s", trace_path)) begin
            trace = $fopen(trace_path, "w");
            if (trace == 0) begin
                $display("power_tb: FATAL cannot write %0s", trace_path);
                $finish(1);
            end
        end
        plant.load(path, ok);
        if (!ok) begin
            $display("power_tb: FATAL plant file %0s not read", path);
            $finish(1);
        end
        $display("power_tb: plant %0s", path);

        // Reset and program bin 0 to integer N = 24, as in the case integer_3g of logic_tb
        plant.ref_period_ps = 8000.0;
        repeat (3) @(posedge clk_ref);
        #2000;
        rst_n = 1'b1;
        start = cycle;
        write_register(ADDR_POINTER, 0);
        write_register(ADDR_MODE, 0);
        write_register(ADDR_N_INT, 24);
        write_register(ADDR_NUM, 0);
        write_register(ADDR_DEN, 48);

        // Wait for lock
        while (cycle - start < LOCK_LIMIT && lock !== 1'b1)
            @(negedge clk_ref);
        if (lock !== 1'b1) begin
            $display("power_tb: FATAL no lock within %0d cycles (trim %0d, band %0d, fine %0d, cal_fail %b)",
                     LOCK_LIMIT, range_trim, $countones(band), fine_code(), cal_fail);
            $finish(1);
        end
        lock_cycle = cycle - start;
        $display("power_tb: lock at cycle %0d, trim %0d, band %0d, fine %0d", lock_cycle, range_trim, $countones(band),
                 fine_code());

        // Dump a window of tracking in the low gear
        repeat (SETTLE_CYCLES) @(posedge clk_ref);
        $display("power_tb: dumping cycles %0d to %0d into %0s", cycle - start, cycle - start + WINDOW_CYCLES, vcd);
        $dumpfile(vcd);
        $dumpvars(0, dut);
        lost = 0;
        repeat (WINDOW_CYCLES) begin
            @(negedge clk_ref);
            if (lol === 1'b1 || lock !== 1'b1)
                lost++;
        end
        @(posedge clk_ref);
        $dumpflush;

        // Judge the window
        if (lost != 0) begin
            $display("power_tb: FATAL out of lock in %0d cycles of the window", lost);
            $finish(1);
        end
        $display("power_tb: lock held over the window, trim %0d, band %0d, fine %0d, gear_high %b",
                 range_trim, $countones(band), fine_code(), gear_high);
        if (trace != 0)
            $fclose(trace);
        $display("power_tb: done");
        $finish(0);
    end

endmodule
