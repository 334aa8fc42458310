// Behavioural loop around the control logic

`timescale 1ps/1fs

module loop_case #(
    parameter string NAME          = "case",
    parameter int    RESET_FRAC    = 1,
    parameter int    RESET_N_INT   = 24,
    parameter int    RESET_NUM     = 5,
    parameter int    RESET_DEN     = 48,
    parameter int    RESET_RUNNING = 1,
    parameter real   REF_LATE_PS   = 600.0,
    parameter real   OFFSET_HZ     = 2.0e6,
    parameter real   STEP_HZ       = 0.0,
    parameter int    STEP_CYCLE    = 0,
    parameter int    CYCLES        = 900,
    parameter int    LOCK_LIMIT    = 250,
    parameter real   ERROR_SPAN_PS = 200.0
) ();

    localparam real T_REF   = 8000.0;
    localparam real KDCO    = 170.0e3;
    localparam real KBAND   = 60.0e6;
    localparam real N_WANT  = RESET_N_INT + ((RESET_FRAC != 0) ? real'(RESET_NUM) / RESET_DEN : 0.0);
    localparam real F_WANT  = N_WANT / (T_REF * 1.0e-12);

    // Logic under test
    logic        clk_ref = 1'b0;
    logic        rst_n   = 1'b1;
    logic        early   = 1'b0;
    logic        div_out = 1'b0;
    logic [5:0]  reg_addr  = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we    = 1'b0;
    logic [15:0] reg_rdata;
    logic [30:0] band;
    logic [2:0]  range_trim;
    logic [62:0] fine_msb;
    logic [3:0]  fine_lsb;
    logic [3:0]  p;
    logic        div_run, lock, lol, cal_fail, gear_high;

    arubang_ctrl #(
        .RESET_N_INT   (RESET_N_INT),
        .RESET_NUM     (RESET_NUM),
        .RESET_DEN     (RESET_DEN),
        .RESET_FRAC    (RESET_FRAC),
        .RESET_RUNNING (RESET_RUNNING)
    ) dut (
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .early      (early),
        .div_clk    (div_out),
        .bin_sel    (3'd0),
        .bin_go     (1'b0),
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

    int passed = 0;
    int failed = 0;
    bit done   = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
            $display("%s: pass: %s", NAME, what);
        end else begin
            failed++;
            $display("%s: FAIL: %s", NAME, what);
        end
    endtask

    // Icarus 13 misreads $isunknown on a concatenation wider than 64 bits,
    // so the outputs are checked through a reduction XOR.
    function automatic bit outputs_unknown(input bit with_rdata);
        outputs_unknown = (^{band, range_trim, fine_msb, fine_lsb, p, div_run, lock, lol, cal_fail, gear_high}) === 1'bx
                          || (with_rdata && (^reg_rdata) === 1'bx);
    endfunction

    // Reference, rising at every multiple of T_REF
    int ref_cycle = 0;

    initial begin
        #(T_REF / 2);
        forever begin
            #(T_REF / 2);
            clk_ref = 1'b1;
            ref_cycle++;
            #(T_REF / 2);
            clk_ref = 1'b0;
        end
    end

    // Window latch, StrongARM and SR latch
    logic div_win = 1'b0;
    always @(posedge div_out) div_win = 1'b1;
    always @(negedge clk_ref) div_win = 1'b0;
    always @(posedge clk_ref) early <= div_win;

    // Retiming flop
    logic run_retimed = (RESET_RUNNING != 0);
    always @(posedge clk_ref) run_retimed <= div_run;

    // Decode the DCO codes
    function automatic int ones(input logic [62:0] lines);
        ones = 0;
        for (int i = 0; i < 63; i++)
            if (lines[i]) ones++;
    endfunction

    function automatic bit is_thermometer(input logic [62:0] lines);
        is_thermometer = !$isunknown(lines) && (((lines + 63'd1) & lines) == '0);
    endfunction

    real extra_hz = 0.0;

    function automatic real dco_hz();
        int band_code, fine_code;
        band_code = ones({32'b0, band});
        fine_code = 16 * ones(fine_msb) + fine_lsb;
        dco_hz = F_WANT + OFFSET_HZ + extra_hz + (band_code - 16) * KBAND + (fine_code - 512) * KDCO;
    endfunction

    // DCO and divider
    // The codes change on the falling edge of clk_ref, so the phase is
    // integrated piecewise between those edges and the divider edges.
    real phase = 0.0;
    real target;
    real frequency;
    real last_div_time = -1.0;
    int  last_ratio = 0;
    int  div_count = 0;

    function automatic real next_tick();
        next_tick = T_REF * ($floor(($realtime - T_REF / 2 - 1.0) / T_REF) + 1.0) + T_REF / 2 + 1.0;
    endfunction

    initial begin : dco
        real wait_edge, wait_tick, now;
        // Place the first divider edge REF_LATE_PS ahead of the first tracked
        // reference edge on a running start, or start on the released edge
        #20;
        target    = 16 + p;
        frequency = dco_hz();
        if (RESET_RUNNING != 0)
            #(3.0 * T_REF - REF_LATE_PS - target / frequency * 1.0e12 - 20.0);
        else
            @(posedge run_retimed);
        forever begin
            now       = $realtime;
            wait_edge = (target - phase) / frequency * 1.0e12;
            wait_tick = next_tick() - now;
            if (wait_edge <= wait_tick) begin
                #(wait_edge);
                phase         = 0.0;
                last_ratio    = int'(target);
                target        = 16 + p;
                last_div_time = $realtime;
                div_count++;
                div_out = 1'b1;
                div_out <= #2500 1'b0;
            end else begin
                #(wait_tick);
                phase     = phase + frequency * wait_tick * 1.0e-12;
                frequency = dco_hz();
                if (!run_retimed) begin
                    @(posedge run_retimed);
                    phase = 0.0;
                end
            end
        end
    end

    // Modulator-corrected timing error at each divider edge
    longint excess = 0;
    real    timing_error_ps = 0.0;
    real    corrected_ps = 0.0;
    real    start_error_ps = 0.0;

    always @(posedge div_out) begin
        excess          = excess + (last_ratio - RESET_N_INT) * RESET_DEN - ((RESET_FRAC != 0) ? RESET_NUM : 0);
        timing_error_ps = $realtime - T_REF * $floor($realtime / T_REF + 0.5);
        corrected_ps    = timing_error_ps - real'(excess) / RESET_DEN / F_WANT * 1.0e12;
        if (div_count == 1)
            start_error_ps = timing_error_ps;
    end

    // Events of the run
    int lock_cycle   = -1;
    int shift_cycle  = -1;
    int lol_cycle    = -1;
    int relock_cycle = -1;
    int release_cycle = -1;

    always @(posedge clk_ref) begin
        #2;
        if (div_run && release_cycle < 0) release_cycle = ref_cycle;
        if (lock && lock_cycle < 0) lock_cycle = ref_cycle;
        if (!gear_high && shift_cycle < 0) shift_cycle = ref_cycle;
        if (lol && lol_cycle < 0) lol_cycle = ref_cycle;
        if (lol_cycle > 0 && lock && relock_cycle < 0) relock_cycle = ref_cycle;
        if (STEP_HZ != 0.0 && ref_cycle == STEP_CYCLE) begin
            extra_hz = STEP_HZ;
            $display("%s: DCO stepped by %0.1f MHz at cycle %0d", NAME, STEP_HZ / 1.0e6, ref_cycle);
        end
    end

    // Collect the error and mean frequency after the gear shift
    int     divs_at_shift = -1;
    real    time_at_shift;
    longint ratio_total = 0;
    longint ratio_at_shift;
    real    ppm = 0.0;
    bit     ppm_done = 0;
    real    error_min = 1.0e9;
    real    error_max = -1.0e9;
    real    error_sum = 0.0;
    int     error_count = 0;

    always @(posedge div_out) begin
        ratio_total = ratio_total + last_ratio;
        if (shift_cycle > 0 && divs_at_shift < 0) begin
            divs_at_shift  = div_count;
            time_at_shift  = last_div_time;
            ratio_at_shift = ratio_total;
        end
        if (divs_at_shift > 0 && !ppm_done && div_count == divs_at_shift + 192) begin
            ppm = ((ratio_total - ratio_at_shift) / ((last_div_time - time_at_shift) * 1.0e-12) / F_WANT - 1.0) * 1.0e6;
            ppm_done = 1;
        end
        if (divs_at_shift > 0 && div_count > divs_at_shift + 64 && (STEP_HZ == 0.0 || ref_cycle < STEP_CYCLE)) begin
            if (corrected_ps < error_min) error_min = corrected_ps;
            if (corrected_ps > error_max) error_max = corrected_ps;
            error_sum = error_sum + corrected_ps;
            error_count++;
        end
    end

    // Watch every output on every cycle
    int bad_codes = 0;
    int unknown_cycles = 0;

    always @(negedge clk_ref) begin
        if (outputs_unknown(0)) begin
            if (unknown_cycles == 0)
                $display("%s: unknown output at %0.0f ps", NAME, $realtime);
            unknown_cycles++;
        end
        if (!is_thermometer(fine_msb) || !is_thermometer({32'b0, band}))
            bad_codes++;
    end

    // Reset and read back
    initial begin
        #10;
        rst_n = 1'b0;
        #40;
        check(!outputs_unknown(1), "no output unknown in reset, clock stopped");
        #50;
        rst_n = 1'b1;
        #(3 * T_REF);
        check(!outputs_unknown(1), "no output unknown after reset");
        reg_addr = 6'h00; #1;
        check(reg_rdata == RESET_N_INT, "n_int reads back");
        reg_addr = 6'h02; #1;
        check(reg_rdata == RESET_DEN, "den reads back");
        reg_addr = 6'h04; #1;
        check(reg_rdata == dut.KP_HIGH, "kp_high reads back");
        check(div_run == (RESET_RUNNING != 0) && gear_high, "start state");
    end

    // Write a register and read it back
    initial begin
        #(8 * T_REF);
        @(posedge clk_ref);
        reg_addr  = 6'h0a;
        reg_wdata = 16'h0005;
        reg_we    = 1'b1;
        @(posedge clk_ref);
        reg_we    = 1'b0;
        #1;
        check(reg_rdata == 16'd5 && range_trim == 3'd5, "range_trim written and read back");
    end

    // Judge the run
    real error_mean;

    initial begin
        wait (ref_cycle == CYCLES);
        #2;
        error_mean = error_count > 0 ? error_sum / error_count : 0.0;
        $display("%s: start error %0.1f ps, released at cycle %0d, lock at %0d, gear shift at %0d, lol at %0d, relock at %0d",
                 NAME, start_error_ps, release_cycle, lock_cycle, shift_cycle, lol_cycle, relock_cycle);
        $display("%s: corrected error after the shift %0.1f to %0.1f ps, mean %0.1f ps, %0.1f ppm over 192 divisions",
                 NAME, error_min, error_max, error_mean, ppm);
        check(unknown_cycles == 0, "no output unknown while running");
        check(bad_codes == 0, "band and fine lines are thermometer codes");
        if (RESET_RUNNING == 0)
            check(release_cycle >= 34 && release_cycle <= 36, "divider held through the settle wait");
        check(lock_cycle > 0 && lock_cycle <= LOCK_LIMIT, $sformatf("lock within %0d cycles", LOCK_LIMIT));
        check(shift_cycle == lock_cycle, "gear shifts to low when lock is asserted");
        check(!cal_fail, "cal_fail stays low");
        check(error_count > 100 && error_max - error_min < ERROR_SPAN_PS,
              $sformatf("corrected error within %0.0f ps peak to peak after the shift", ERROR_SPAN_PS));
        if (RESET_FRAC == 0)
            check(error_mean < 30.0 && error_mean > -30.0, "integer mode error centred within 30 ps");
        if (STEP_HZ == 0.0) begin
            check(lock && !lol && !gear_high, "lock held in the low gear to the end");
            check(ppm_done && ppm < 100.0 && ppm > -100.0, "frequency within 100 ppm over 192 divisions after the shift");
        end else begin
            check(lol_cycle > STEP_CYCLE, "loss of lock flagged after the DCO step");
            check(relock_cycle > lol_cycle, "lock regained after the loss");
            check(lock && !lol && !gear_high, "low gear again after the relock");
        end
        done = 1;
    end

endmodule
