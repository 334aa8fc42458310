// Logic bench

`timescale 1ps/1fs

module logic_tb #(
    parameter int RESET_RUNNING = 0
) ();

    localparam real NOMINAL_REF_HZ = 125.0e6;
    localparam int  COLD_LIMIT     = 1000;   // 8 us at 125 MHz
    localparam int  RELOCK_LIMIT   = 187;    // 1.5 us at 125 MHz
    localparam int  HOLD_CYCLES    = 200;
    localparam int  BEYOND_CYCLES  = 4000;
    localparam int  STEP_LOSS_LIMIT = 100;
    localparam real SLIP_CYCLES    = 8.0;

    localparam int STATE_SETTLE  = 0;
    localparam int STATE_SEARCH  = 1;
    localparam int STATE_HOLD    = 2;
    localparam int STATE_RELEASE = 3;
    localparam int STATE_TRACK   = 4;
    localparam int STATE_FAIL    = 5;

    localparam logic [5:0] ADDR_POINTER = 6'h00;
    localparam logic [5:0] ADDR_N_INT   = 6'h01;
    localparam logic [5:0] ADDR_NUM     = 6'h02;
    localparam logic [5:0] ADDR_DEN     = 6'h03;
    localparam logic [5:0] ADDR_MODE    = 6'h04;
    localparam logic [5:0] ADDR_BAND    = 6'h05;
    localparam logic [5:0] ADDR_VALID   = 6'h07;
    localparam logic [5:0] ADDR_TRIM    = 6'h08;
    localparam logic [5:0] ADDR_STATUS  = 6'h10;
    localparam int         BIN_FIELDS   = 8;

    localparam int SEARCH_STEPS = 6;
    localparam int CHECK_STEP   = 6;
    localparam int CODE_MAX     = 59;

    // Fractional gear set, and the integer set 4 addresses above
    localparam logic [5:0] ADDR_KP_HIGH = 6'h18;
    localparam logic [5:0] ADDR_KI_HIGH = 6'h19;
    localparam logic [5:0] ADDR_KP_LOW  = 6'h1a;
    localparam logic [5:0] ADDR_KI_LOW  = 6'h1b;
    localparam logic [5:0] INTEGER_SET  = 6'h04;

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

    arubang_ctrl #(
        .RESET_RUNNING (RESET_RUNNING)
    ) dut (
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

    logic_plant plant (
        .band       (band),
        .range_trim (range_trim),
        .fine_msb   (fine_msb),
        .fine_lsb   (fine_lsb),
        .p          (p),
        .div_run    (div_run),
        .clk_ref    (clk_ref),
        .early      (early),
        .div_out    (div_out)
    );

    // Results
    int    passed = 0;
    int    failed = 0;
    int    unknown_outputs = 0;
    string case_name = "start";

    task automatic check(input bit ok, input string what, input string detail = "");
        string note;
        note = "";
        if (detail.len() > 0)
            note = {" (", detail, ")"};
        if (ok) begin
            passed++;
            $display("PASS %0s: %0s%0s", case_name, what, note);
        end else begin
            failed++;
            $display("FAIL %0s: %0s%0s", case_name, what, note);
        end
    endtask

    // Count every unknown output from the first clock on
    // Icarus 13 misreads $isunknown on wide concatenations, so each port is
    // checked through a reduction XOR.
    bit watch_unknown = 0;
    int case_unknown  = 0;

    function automatic int unknown_ports();
        int count = 0;
        if ((^reg_rdata) === 1'bx)  count++;
        if ((^band) === 1'bx)       count++;
        if ((^range_trim) === 1'bx) count++;
        if ((^fine_msb) === 1'bx)   count++;
        if ((^fine_lsb) === 1'bx)   count++;
        if ((^p) === 1'bx)          count++;
        if (div_run === 1'bx || div_run === 1'bz)     count++;
        if (lock === 1'bx || lock === 1'bz)           count++;
        if (lol === 1'bx || lol === 1'bz)             count++;
        if (cal_fail === 1'bx || cal_fail === 1'bz)   count++;
        if (gear_high === 1'bx || gear_high === 1'bz) count++;
        return count;
    endfunction

    task automatic sample_unknown();
        int count = unknown_ports();
        if (count > 0) begin
            if (unknown_outputs == 0)
                $display("logic_tb: unknown output in %0s at %0.0f ps", case_name, $realtime);
            unknown_outputs += count;
            case_unknown += count;
        end
    endtask

    initial begin
        @(posedge clk_ref);
        watch_unknown = 1;
    end

    always @(posedge clk_ref) if (watch_unknown) begin #1; sample_unknown(); end
    always @(negedge clk_ref) if (watch_unknown) begin #1; sample_unknown(); end

    // Watch the run
    longint cycle = 0;
    int     lock_rises, lock_falls, lol_rises, gear_changes, search_entries;
    bit     lock_seen, cal_fail_seen, bad_thermometer;
    int     y_min, y_max;
    logic   lock_last, lol_last, gear_last;
    int     state_last;

    function automatic int sequencer_state();
        return int'(dut.u_startup_seq.state);
    endfunction

    function automatic int band_code();
        return $countones(band);
    endfunction

    function automatic int trim_code();
        return int'(range_trim);
    endfunction

    // Search code of the present trim and band
    function automatic int search_code();
        return 4 * trim_code() + band_code();
    endfunction

    function automatic int fine_code();
        return 16 * $countones(fine_msb) + fine_lsb;
    endfunction

    function automatic int integral_code();
        return int'(dut.u_loop_filter.integral_code);
    endfunction

    function automatic bit is_thermometer(input logic [62:0] lines);
        return ((^lines) !== 1'bx) && (((lines + 63'd1) & lines) == '0);
    endfunction

    task automatic clear_watch();
        lock_rises     = 0;
        lock_falls     = 0;
        lol_rises      = 0;
        gear_changes   = 0;
        search_entries = 0;
        lock_seen      = 0;
        cal_fail_seen  = 0;
        bad_thermometer = 0;
        y_min          = 0;
        y_max          = 0;
        case_unknown   = 0;
    endtask

    always @(posedge clk_ref) cycle++;

    always @(negedge clk_ref) begin
        #2;
        if (rst_n === 1'b1) begin
            if (lock === 1'b1 && lock_last === 1'b0) lock_rises++;
            if (lock === 1'b0 && lock_last === 1'b1) lock_falls++;
            if (lol === 1'b1 && lol_last === 1'b0) lol_rises++;
            if (gear_high !== gear_last) gear_changes++;
            if (sequencer_state() == STATE_SEARCH && state_last != STATE_SEARCH) search_entries++;
            if (lock === 1'b1) lock_seen = 1;
            if (cal_fail === 1'b1) cal_fail_seen = 1;
            if (!is_thermometer(fine_msb) || !is_thermometer({32'b0, band})) bad_thermometer = 1;
        end
        lock_last  = lock;
        lol_last   = lol;
        gear_last  = gear_high;
        state_last = sequencer_state();
    end

    // Modulator output, at every divider edge
    always @(posedge div_out) begin
        #1;
        if (rst_n === 1'b1) begin
            if (int'(dut.u_dsm2.y) < y_min) y_min = int'(dut.u_dsm2.y);
            if (int'(dut.u_dsm2.y) > y_max) y_max = int'(dut.u_dsm2.y);
        end
    end

    // Modulator errors in every search
    // The error loop of dsm2 is timed for fractional divisions only, so its registers
    // must stay at zero while the search counts at modulus 16. A search begun from
    // tracking clears them at its first division, so its first cycle is not checked.
    int search_cycles      = 0;
    int searches_watched   = 0;
    int searches_uncleared = 0;
    bit search_uncleared   = 0;

    always @(negedge clk_ref) begin
        #2;
        if (rst_n === 1'b1 && sequencer_state() == STATE_SEARCH) begin
            search_cycles++;
        end else if (search_cycles > 0) begin
            searches_watched++;
            if (search_uncleared)
                searches_uncleared++;
            search_cycles    = 0;
            search_uncleared = 0;
        end
    end

    always @(posedge div_out) begin
        #1;
        if (search_cycles >= 2 && (dut.u_dsm2.err_1 !== '0 || dut.u_dsm2.err_2 !== '0)) begin
            if (!search_uncleared)
                $display("logic_tb: modulator error left in the search of %0s at %0.0f ps", case_name, $realtime);
            search_uncleared = 1;
        end
    end

    // Counted codes of the present search and their counts
    int counted_codes [SEARCH_STEPS];
    int counted_counts [SEARCH_STEPS];
    int counted_steps    = 0;
    int search_step_last = -1;
    int search_code_last = 0;

    always @(negedge clk_ref) begin
        #2;
        if (rst_n === 1'b1 && sequencer_state() == STATE_SEARCH) begin
            if (search_step_last < 0)
                counted_steps = 0;
            else if (search_step_last < SEARCH_STEPS && int'(dut.u_band_search.step) != search_step_last
                     && counted_steps < SEARCH_STEPS) begin
                counted_codes[counted_steps]  = search_code_last;
                counted_counts[counted_steps] = int'(dut.u_band_search.measured);
                counted_steps++;
            end
            search_step_last = int'(dut.u_band_search.step);
            search_code_last = 4 * int'(dut.u_band_search.trim_code) + int'(dut.u_band_search.band_code);
        end else begin
            search_step_last = -1;
        end
    end

    // Phase error in DCO cycles against the ideal output, at every divider edge
    bit  phase_watch = 0;
    real phase_ratio, phase_start_time, phase_start_cycles, phase_min, phase_max;

    always @(posedge div_out) begin
        real error;
        if (phase_watch) begin
            error = (plant.cycles_total - phase_start_cycles)
                    - phase_ratio * ($realtime - phase_start_time) / plant.ref_period_ps;
            if (error < phase_min) phase_min = error;
            if (error > phase_max) phase_max = error;
        end
    end

    // Register port
    // The port is registered on the falling edge, so a write lands one cycle after the
    // falling edge that takes it, and read data appear at the second rising edge.
    task automatic write_register(input logic [5:0] address, input int value);
        @(posedge clk_ref);
        #100;
        reg_addr  = address;
        reg_wdata = 16'(value);
        reg_we    = 1'b1;
        @(posedge clk_ref);
        #100;
        reg_we    = 1'b0;
        @(negedge clk_ref);
        #3;
    endtask

    task automatic read_register(input logic [5:0] address, output int value);
        @(posedge clk_ref);
        #100;
        reg_addr = address;
        repeat (2) @(posedge clk_ref);
        #10;
        value = int'(reg_rdata);
    endtask

    function automatic bit write_refused();
        return dut.refused_sticky;
    endfunction

    // Program a bin through integer mode, so that no field is refused on the way
    task automatic program_bin(input int bin, input int n_int, input int num, input int den, input bit frac);
        write_register(ADDR_POINTER, bin);
        write_register(ADDR_MODE, 0);
        write_register(ADDR_N_INT, n_int);
        write_register(ADDR_NUM, num);
        write_register(ADDR_DEN, den);
        if (frac)
            write_register(ADDR_MODE, 1);
        if (write_refused()) begin
            $display("logic_tb: programming bin %0d to %0d + %0d/%0d was refused", bin, n_int, num, den);
            write_register(ADDR_STATUS, 0);
        end
    endtask

    // Start a case from reset
    longint start_cycle;

    task automatic start_case(input string name, input real ref_hz, input real release_extra);
        case_name = name;
        $display("logic_tb: case %0s, reference %0.4f MHz", name, ref_hz / 1.0e6);
        #1500;
        rst_n = 1'b0;
        bin_go = 1'b0;
        reg_we = 1'b0;
        phase_watch = 0;
        plant.ref_period_ps = 1.0e12 / ref_hz;
        plant.release_extra = release_extra;
        plant.set_offset(0.0);
        repeat (3) @(posedge clk_ref);
        #2000;
        rst_n = 1'b1;
        clear_watch();
        start_cycle = cycle;
    endtask

    function automatic longint since_start();
        return cycle - start_cycle;
    endfunction

    // Wait for lock, then watch it held
    task automatic wait_lock(input int limit, output int lock_cycle);
        lock_cycle = -1;
        while (since_start() < limit && lock !== 1'b1)
            @(negedge clk_ref);
        #2;
        if (lock === 1'b1)
            lock_cycle = since_start();
    endtask

    task automatic hold_lock(input int cycles, input real ratio, output bit held, output string detail);
        int falls_before, lol_before;
        falls_before = lock_falls;
        lol_before   = lol_rises;
        @(posedge div_out);
        #1;
        phase_ratio        = ratio;
        phase_start_time   = plant.last_div_time;
        phase_start_cycles = plant.cycles_total;
        phase_min          = 0.0;
        phase_max          = 0.0;
        phase_watch        = 1;
        repeat (cycles) @(negedge clk_ref);
        #3;
        phase_watch = 0;
        held = (lock === 1'b1) && lock_falls == falls_before && lol_rises == lol_before &&
               (phase_max - phase_min) < SLIP_CYCLES && cal_fail !== 1'b1;
        detail = $sformatf("phase %0.2f to %0.2f DCO cycles over %0d cycles, %0d losses",
                           phase_min, phase_max, cycles, lol_rises - lol_before);
    endtask

    task automatic bin_go_to(input int bin);
        @(posedge clk_ref);
        #100;
        bin_sel = 3'(bin);
        bin_go  = 1'b1;
        start_cycle = cycle;
        repeat (2) @(negedge clk_ref);
        #3;
        bin_go  = 1'b0;

        // Return once the sequencer has taken the press, a cycle after the boundary, and
        // the status ports have followed it on the next rising edge
        @(negedge clk_ref);
        @(posedge clk_ref);
        #3;
    endtask

    // Cold start with lock and hold judged
    task automatic cold_start(input string name, input real ref_hz, input real extra, input int n_int,
                              input int num, input int den, input bit frac);
        int    lock_cycle;
        bit    held;
        string detail;
        start_case(name, ref_hz, extra);
        program_bin(0, n_int, num, den, frac);
        wait_lock(COLD_LIMIT, lock_cycle);
        if (lock_cycle < 0) begin
            check(0, "lock within 8 us", $sformatf("no lock in %0d cycles, trim %0d, band %0d, fine %0d, cal_fail %0b",
                                                   COLD_LIMIT, trim_code(), band_code(), fine_code(), cal_fail));
            return;
        end
        hold_lock(HOLD_CYCLES, n_int + (frac ? real'(num) / den : 0.0), held, detail);
        check(held && !cal_fail_seen, $sformatf("lock at cycle %0d, held", lock_cycle),
              $sformatf("trim %0d, band %0d, fine %0d, %0s", trim_code(), band_code(), fine_code(), detail));
    endtask

    // Plant figures used to place the edge cases, by search code and fine code
    function automatic real plant_hz(input int code, input real fine);
        return plant.table_hz(code, fine);
    endfunction

    // Cases
    string only = "";

    function automatic bit selected(input string name);
        return only.len() == 0 || only == name;
    endfunction

    task automatic cases_cold();
        real   phases [4] = '{0.0, 4.0, 8.0, 12.0};
        int    n_ints [3] = '{19, 24, 25};
        int    nums   [3] = '{1, 5, 3};
        int    dens   [3] = '{5, 48, 5};
        for (int r = 0; r < 3; r++)
            for (int k = 0; k < 4; k++)
                cold_start($sformatf("cold_%0d+%0d/%0d_phase%0d", n_ints[r], nums[r], dens[r], int'(phases[k])),
                           NOMINAL_REF_HZ, phases[k], n_ints[r], nums[r], dens[r], 1);
    endtask

    // Targets across search code 24, band 16 at the reset trim of 2
    localparam int SWEEP_CODE = 24;

    task automatic cases_sweep();
        real target, ratio;
        int  n_int, num;
        for (int k = 0; k < 12; k++) begin
            target = plant_hz(SWEEP_CODE, 1023.0 * k / 11.0);
            ratio  = target / NOMINAL_REF_HZ;
            n_int  = int'($floor(ratio));
            num    = int'((ratio - n_int) * 1000.0);
            for (int phase = 0; phase < 16; phase += 4)
                cold_start($sformatf("sweep_code%0d_fine%0d_phase%0d", SWEEP_CODE, int'(1023.0 * k / 11.0), phase),
                           NOMINAL_REF_HZ, phase, n_int, num, 1000, 1);
        end
    endtask

    task automatic case_integer();
        int    lock_cycle;
        bit    held;
        string detail;
        int    gear_before;
        start_case("integer_3g", NOMINAL_REF_HZ, 0.0);
        program_bin(0, 24, 0, 48, 0);
        wait_lock(COLD_LIMIT, lock_cycle);
        check(lock_cycle > 0, "integer mode N = 24 locks within 8 us", $sformatf("lock at cycle %0d", lock_cycle));
        if (lock_cycle < 0) return;
        gear_before = gear_changes;
        hold_lock(2000, 24.0, held, detail);
        check(held, "2,000 low-gear cycles with no loss of lock", detail);
        check(gear_changes == gear_before && gear_high === 1'b0, "no gear toggling",
              $sformatf("%0d gear changes", gear_changes - gear_before));
    endtask

    task automatic case_offset(input string name, input real offset);
        int    lock_cycle;
        bit    held;
        string detail;
        start_case(name, NOMINAL_REF_HZ, 0.0);
        while (sequencer_state() != STATE_HOLD && since_start() < COLD_LIMIT)
            @(negedge clk_ref);
        plant.set_offset(offset);
        wait_lock(COLD_LIMIT, lock_cycle);
        check(lock_cycle > 0, $sformatf("DCO %0.0f MHz off after the search locks within 8 us", offset / 1.0e6),
              $sformatf("lock at cycle %0d", lock_cycle));
        if (lock_cycle < 0) return;
        hold_lock(HOLD_CYCLES, 24.0 + 5.0 / 48.0, held, detail);
        check(held && !cal_fail_seen, "lock held", detail);
    endtask

    task automatic case_cal_fail(input string name, input real ref_hz, input int n_int, input string why);
        start_case(name, ref_hz, 0.0);
        program_bin(0, n_int, 0, 48, 0);
        while (since_start() < 1500)
            @(negedge clk_ref);
        check(cal_fail === 1'b1 && !lock_seen, {"cal_fail asserted and lock never asserted, ", why},
              $sformatf("state %0d, trim %0d, band %0d, preset %0d", sequencer_state(), trim_code(), band_code(),
                        dut.u_band_search.preset_code));
    endtask

    task automatic cases_edges();
        real low, high, nominal;
        int  n_low, n_high;
        low  = plant_hz(0, 0.0);
        high = plant_hz(CODE_MAX, 1023.0);
        $display("logic_tb: plant reach %0.4f to %0.4f GHz", low / 1.0e9, high / 1.0e9);

        // Nominal targets at the edges of the reach, references 20% off
        n_low = 16;
        while (n_low < 31 && n_low * NOMINAL_REF_HZ < plant_hz(0, 128.0)) n_low++;
        n_high = 31;
        while (n_high > 16 && n_high * NOMINAL_REF_HZ > plant_hz(CODE_MAX, 895.0)) n_high--;
        case_name = "ref_low_20";
        check(n_low * 0.8 * NOMINAL_REF_HZ < low, "the shifted target lies below code 0",
              $sformatf("N = %0d, %0.4f GHz", n_low, n_low * 0.8 * NOMINAL_REF_HZ / 1.0e9));
        case_cal_fail("ref_low_20", 0.8 * NOMINAL_REF_HZ, n_low, "reference 20% low");
        case_name = "ref_high_20";
        check(n_high * 1.2 * NOMINAL_REF_HZ > high, "the shifted target lies above code 59",
              $sformatf("N = %0d, %0.4f GHz", n_high, n_high * 1.2 * NOMINAL_REF_HZ / 1.0e9));
        case_cal_fail("ref_high_20", 1.2 * NOMINAL_REF_HZ, n_high, "reference 20% high");
        case_name = "unreachable_200mhz";
        check(24 * 200.0e6 > high, "the target lies above code 59", $sformatf("%0.4f GHz", 24 * 200.0e6 / 1.0e9));
        case_cal_fail("unreachable_200mhz", 200.0e6, 24, "N = 24 from 200 MHz");

        // Targets just inside code 0 and code 59, four count phases each
        for (int phase = 0; phase < 16; phase += 4) begin
            nominal = plant_hz(0, 128.0);
            cold_start($sformatf("inside_code0_phase%0d", phase), nominal / (24.0 + 5.0 / 48.0), phase,
                       24, 5, 48, 1);
            check(trim_code() == 0 && band_code() == 0, "locked at code 0, trim 0 and band 0",
                  $sformatf("trim %0d, band %0d", trim_code(), band_code()));
            nominal = plant_hz(CODE_MAX, 895.0);
            cold_start($sformatf("inside_code59_phase%0d", phase), nominal / (24.0 + 5.0 / 48.0), phase,
                       24, 5, 48, 1);
            check(trim_code() == 7 && band_code() == 31, "locked at code 59, trim 7 and band 31",
                  $sformatf("trim %0d, band %0d", trim_code(), band_code()));
        end

        // Targets just beyond code 0 and code 59, which rail the integral after the check
        for (int phase = 0; phase < 16; phase += 8) begin
            case_beyond($sformatf("beyond_code0_phase%0d", phase), 0, phase);
            case_beyond($sformatf("beyond_code59_phase%0d", phase), CODE_MAX, phase);
        end
    endtask

    // Target beyond an end code by 2% of the code's fine span
    task automatic case_beyond(input string name, input int code_end, input real extra);
        real    span, target;
        longint fail_cycle;
        span   = plant_hz(code_end, 1023.0) - plant_hz(code_end, 0.0);
        target = (code_end == 0) ? plant_hz(0, 0.0) - 0.02 * span : plant_hz(CODE_MAX, 1023.0) + 0.02 * span;
        start_case(name, target / (24.0 + 5.0 / 48.0), extra);
        program_bin(0, 24, 5, 48, 1);
        fail_cycle = -1;
        while (since_start() < BEYOND_CYCLES) begin
            @(negedge clk_ref);
            #2;
            if (cal_fail === 1'b1 && fail_cycle < 0)
                fail_cycle = since_start();
        end
        check(cal_fail === 1'b1 && !lock_seen, $sformatf("cal_fail asserted and lock never asserted over %0d cycles",
                                                         BEYOND_CYCLES),
              $sformatf("cal_fail at cycle %0d, state %0d, trim %0d, band %0d, integral %0d", fail_cycle,
                        sequencer_state(), trim_code(), band_code(), integral_code()));
    endtask

    task automatic relock(input int bin, input real ratio, input bit stored, input int limit);
        int    lock_cycle, searches;
        bit    held;
        string detail;
        searches = search_entries;
        bin_go_to(bin);
        wait_lock(limit, lock_cycle);
        check(lock_cycle > 0 && (search_entries > searches) == !stored,
              $sformatf("bin_go to bin %0d (N = %0.4f) %0s, locks within %0d cycles", bin, ratio,
                        stored ? "relocks from stored codes" : "runs the search", limit),
              $sformatf("lock at cycle %0d, %0d searches", lock_cycle, search_entries - searches));
        if (lock_cycle < 0) return;
        hold_lock(HOLD_CYCLES, ratio, held, detail);
        check(held, $sformatf("bin %0d lock held", bin), detail);
    endtask

    task automatic case_bins();
        int value;
        cold_start("bin_first", NOMINAL_REF_HZ, 0.0, 20, 0, 48, 1);
        program_bin(1, 25, 0, 48, 1);
        write_register(ADDR_POINTER, 0);
        read_register(ADDR_VALID, value);
        check(value == 1 && lock === 1'b1, "bin 0 valid after lock, writes to bin 1 leave the loop locked");
        relock(1, 25.0, 0, COLD_LIMIT);
        write_register(ADDR_POINTER, 0);
        write_register(ADDR_N_INT, 21);
        read_register(ADDR_VALID, value);
        check(value == 0, "a write to N of bin 0 clears its valid flag");
        relock(0, 21.0, 0, COLD_LIMIT);
    endtask

    // Relock across bins calibrated at trims two or more steps apart
    task automatic case_bin_trims();
        int trim_a, trim_b, value, searches;
        cold_start("bin_trims", NOMINAL_REF_HZ, 0.0, 19, 1, 5, 1);
        write_register(ADDR_POINTER, 0);
        read_register(ADDR_TRIM, trim_a);
        program_bin(1, 25, 3, 5, 1);
        relock(1, 25.6, 0, COLD_LIMIT);
        write_register(ADDR_POINTER, 1);
        read_register(ADDR_TRIM, trim_b);
        read_register(ADDR_VALID, value);
        check(value == 1 && trim_b - trim_a >= 2 && trim_b == trim_code(),
              "bins 0 and 1 stored at trims two or more steps apart",
              $sformatf("bin 0 trim %0d, bin 1 trim %0d, valid %0d, running trim %0d", trim_a, trim_b, value,
                        trim_code()));

        // Back to bin 0, which must relock from its own trim
        relock(0, 19.2, 1, RELOCK_LIMIT);
        check(trim_code() == trim_a, "bin_go back to bin 0 relocks at its stored trim",
              $sformatf("trim %0d, band %0d", trim_code(), band_code()));

        // A trim write clears the flag, and the next bin_go searches back to the trim
        write_register(ADDR_POINTER, 0);
        write_register(ADDR_TRIM, trim_b);
        read_register(ADDR_VALID, value);
        check(value == 0 && !write_refused() && lock === 1'b1, "a trim write to bin 0 clears its valid flag",
              $sformatf("valid %0d", value));
        read_register(ADDR_TRIM, value);
        check(value == trim_b && trim_code() == trim_a, "the written trim reads back and waits for bin_go",
              $sformatf("bin 0 trim %0d, running trim %0d", value, trim_code()));
        searches = search_entries;
        relock(0, 19.2, 0, COLD_LIMIT);
        read_register(ADDR_TRIM, value);
        check(search_entries == searches + 1 && trim_code() == trim_a && value == trim_a,
              "the search finds the trim of bin 0 again and stores it",
              $sformatf("running trim %0d, stored %0d", trim_code(), value));
    endtask

    // Leave a bin before its search locks, from a locked bin
    // The codes of a bin are stored only while it runs, tracks and holds its own lock,
    // so a bin left while its search runs keeps its valid flag at 0, and the next
    // bin_go to it runs the search again and locks at its own ratio.
    task automatic case_bin_leave();
        int value, trim_left;
        cold_start("bin_leave", NOMINAL_REF_HZ, 0.0, 24, 5, 48, 1);
        program_bin(1, 19, 1, 5, 1);
        program_bin(2, 25, 3, 5, 1);
        relock(1, 19.2, 0, COLD_LIMIT);
        bin_go_to(2);
        while (since_start() < 250)
            @(negedge clk_ref);
        check(sequencer_state() == STATE_SEARCH, "bin 2's search still runs 250 cycles after its bin_go",
              $sformatf("state %0d", sequencer_state()));
        relock(1, 19.2, 1, RELOCK_LIMIT);
        write_register(ADDR_POINTER, 2);
        read_register(ADDR_TRIM, trim_left);
        read_register(ADDR_VALID, value);
        check(value == 0, "bin 2, left while its search ran, reads valid 0",
              $sformatf("valid %0d, trim %0d, running trim %0d", value, trim_left, trim_code()));
        relock(2, 25.6, 0, COLD_LIMIT);
    endtask

    // Leave a locked bin for a bin whose search ends in cal_fail
    // At 100 MHz, N = 16 lies below code 0, as the case ref_low_20 checks.
    task automatic case_bin_leave_cal_fail();
        int value, searches;
        cold_start("bin_leave_cal_fail", 100.0e6, 0.0, 25, 3, 5, 1);
        program_bin(1, 16, 0, 48, 0);
        searches = search_entries;
        bin_go_to(1);
        while (since_start() < 1500)
            @(negedge clk_ref);
        write_register(ADDR_POINTER, 1);
        read_register(ADDR_VALID, value);
        check(cal_fail === 1'b1 && value == 0, "bin 1, whose search ends in cal_fail, reads valid 0",
              $sformatf("cal_fail %0b, valid %0d, %0d searches", cal_fail, value, search_entries - searches));
        relock(0, 25.6, 1, RELOCK_LIMIT);
        // lock follows the press a rising edge late, so it is watched from the return of
        // bin_go_to, once the sequencer has taken the press
        searches = search_entries;
        bin_go_to(1);
        lock_seen = 0;
        while (since_start() < 1500)
            @(negedge clk_ref);
        check(search_entries == searches + 1 && cal_fail === 1'b1 && !lock_seen,
              "bin_go back to bin 1 runs the search again, ends in cal_fail, and never asserts lock",
              $sformatf("%0d searches, cal_fail %0b, lock seen %0b", search_entries - searches, cal_fail, lock_seen));
    endtask

    task automatic case_relock_sequence(input string name, input bit move_release, input real release_total);
        int   bin_list [4]   = '{1, 2, 3, 0};
        real  ratios [4] = '{25.6, 19.2, 20.0, 24.0 + 5.0 / 48.0};
        cold_start(name, NOMINAL_REF_HZ, 0.0, 24, 5, 48, 1);
        program_bin(1, 25, 3, 5, 1);
        program_bin(2, 19, 1, 5, 1);
        program_bin(3, 20, 0, 48, 0);
        for (int tour = 0; tour < 2; tour++) begin
            if (tour > 0 && move_release) begin
                plant.release_extra = release_total - plant.release_error;
                $display("logic_tb: release error moved to %0.2f DCO cycles", release_total);
            end
            for (int k = 0; k < 4; k++)
                relock(bin_list[k], ratios[k], tour > 0 || bin_list[k] == 0,
                       (tour > 0 || bin_list[k] == 0) ? RELOCK_LIMIT : COLD_LIMIT);
        end
        check(y_min >= -1 && y_max <= 2, "modulator output within -1 to +2 throughout",
              $sformatf("%0d to %0d", y_min, y_max));
    endtask

    task automatic case_drift(input string name, input real rate_hz);
        int    lock_cycle, start_band, lol_before, falls_before, steps;
        real   target, offset;
        bit    held;
        string detail;
        start_case(name, NOMINAL_REF_HZ, 0.0);

        // Settle the loop near the rail with an offset applied after the search
        while (sequencer_state() != STATE_HOLD && since_start() < COLD_LIMIT)
            @(negedge clk_ref);
        #3;
        target = (24.0 + 5.0 / 48.0) * NOMINAL_REF_HZ;
        offset = target - plant_hz(4 * int'(dut.u_startup_seq.hold_trim) + int'(dut.u_startup_seq.hold_band),
                                   rate_hz > 0.0 ? 300.0 : 723.0);
        plant.set_offset(offset);
        wait_lock(2 * COLD_LIMIT, lock_cycle);
        check(lock_cycle > 0, "lock near the rail", $sformatf("lock at cycle %0d, fine %0d, offset %0.1f MHz",
                                                              lock_cycle, fine_code(), offset / 1.0e6));
        if (lock_cycle < 0) return;
        repeat (100) @(negedge clk_ref);

        // Drift until the band moves
        start_band   = band_code();
        lol_before   = lol_rises;
        falls_before = lock_falls;
        steps = 0;
        while (band_code() == start_band && steps < 8000) begin
            @(negedge clk_ref);
            offset = offset + rate_hz;
            plant.set_offset(offset);
            steps++;
        end
        repeat (50) @(negedge clk_ref);
        check(band_code() == start_band + (rate_hz > 0.0 ? -1 : 1) && lol_rises == lol_before && lock_falls == falls_before,
              $sformatf("drift of %0.0f kHz a cycle nudges the band with no loss of lock", rate_hz / 1.0e3),
              $sformatf("band %0d to %0d after %0d cycles, fine %0d, %0d losses", start_band, band_code(), steps,
                        fine_code(), lol_rises - lol_before));
        hold_lock(HOLD_CYCLES, 24.0 + 5.0 / 48.0, held, detail);
        check(held, "lock held after the nudge", detail);
    endtask

    int         first_read [8][BIN_FIELDS];
    int         second_read [8][BIN_FIELDS];
    localparam int REFUSED_KINDS = 12;

    int         refused_bin [REFUSED_KINDS]     = '{3, 3, 3, 3, 3, 3, 2, 2, 2, 0, 0, 0};
    logic [5:0] refused_address [REFUSED_KINDS] = '{ADDR_N_INT, ADDR_N_INT, ADDR_N_INT, ADDR_NUM, ADDR_DEN, ADDR_DEN,
                                                    ADDR_N_INT, ADDR_MODE, ADDR_MODE, ADDR_N_INT, ADDR_KP_HIGH,
                                                    ADDR_TRIM};
    int         refused_value [REFUSED_KINDS]   = '{30, 16, 40, 5, 0, 3, 15, 1, 2, 12, 2000, 8};
    string      refused_what [REFUSED_KINDS]    = '{"n_int 30 in fractional mode", "n_int 16 in fractional mode",
                                                    "n_int 40", "num equal to den", "den 0 in fractional mode",
                                                    "den equal to num", "n_int 15 in integer mode",
                                                    "fractional mode with den 0", "mode 2",
                                                    "n_int 12 in the running bin", "kp_high 2000",
                                                    "trim 8 in the running bin"};

    task automatic read_bins(input bit second);
        int value;
        for (int b = 0; b < 8; b++) begin
            write_register(ADDR_POINTER, b);
            for (int f = 0; f < BIN_FIELDS; f++) begin
                read_register(6'(f + 1), value);
                if (second)
                    second_read[b][f] = value;
                else
                    first_read[b][f] = value;
            end
        end
    endtask

    task automatic case_bad_input();
        int value, start_band;
        bit same_running, same_others, ok;
        cold_start("bad_input", NOMINAL_REF_HZ, 0.0, 24, 5, 48, 1);
        program_bin(2, 20, 5, 48, 0);
        write_register(ADDR_DEN, 0);
        program_bin(3, 25, 3, 5, 1);
        check(!write_refused(), "legal writes to bins 2 and 3 are accepted");
        start_band = band_code();
        read_bins(0);

        // Each refused write sets the status bit, which a write to status clears
        for (int k = 0; k < REFUSED_KINDS; k++) begin
            write_register(ADDR_POINTER, refused_bin[k]);
            write_register(refused_address[k], refused_value[k]);
            read_register(ADDR_STATUS, value);
            ok = value[5];
            write_register(ADDR_STATUS, 0);
            read_register(ADDR_STATUS, value);
            check(ok && !value[5], {"refused: ", refused_what[k]});
        end

        // Compare every bin with its copy, the stored codes of the running bin aside
        read_bins(1);
        same_running = 1;
        same_others  = 1;
        for (int b = 0; b < 8; b++)
            for (int f = 0; f < BIN_FIELDS; f++)
                if (!(b == 0 && (f == ADDR_BAND - 1 || f == ADDR_BAND)) && first_read[b][f] != second_read[b][f]) begin
                    if (b == 0) same_running = 0;
                    else same_others = 0;
                end
        check(same_running, "the running bin is untouched");
        check(same_others, "the other bins are untouched");
        check(lock === 1'b1 && lol_rises == 0 && lock_falls == 0 && band_code() == start_band,
              "the loop stays locked through the writes", $sformatf("band %0d", band_code()));

        // A legal write to the running mode's gears waits for the next bin_go
        write_register(ADDR_POINTER, 0);
        write_register(ADDR_KP_LOW, 60);
        repeat (20) @(negedge clk_ref);
        #3;
        check(dut.u_bin_regs.run_kp_low == 10'd37 && lock === 1'b1 && lol_rises == 0,
              "a gear written to the running mode's set leaves the running gear until bin_go",
              $sformatf("running kp_low %0d", dut.u_bin_regs.run_kp_low));
    endtask

    // Code choice by distance on the 128-cycle scale
    // At this reference and ratio the target lies between a code counted over a shorter
    // window and a nearer code counted over 128 cycles, whose raw count distance is the
    // larger.
    localparam real NEARER_REF_HZ = 116.48e6;
    localparam int  NEARER_N_INT  = 25;
    localparam int  NEARER_NUM    = 3;
    localparam int  NEARER_DEN    = 50;

    function automatic int search_window(input int step);
        return (step < 2) ? 32 : (step < 4) ? 64 : 128;
    endfunction

    function automatic int window_target(input int window, input int n_int, input int num, input int den);
        return (window / 16) * n_int + (2 * window * num + 16 * den) / (32 * den);
    endfunction

    // Repeat the choice from the recorded counts, with raw or scaled distances
    // A probe above code 59 is counted at code 59, and a slow count keeps the probe.
    function automatic int search_choice(input int n_int, input int num, input int den, input bit scaled);
        int sar, probe, best_code, best_distance, window, target, distance;
        sar           = 0;
        best_code     = 32;
        best_distance = 1 << 30;
        for (int k = 0; k < counted_steps; k++) begin
            probe    = sar | (32 >> k);
            window   = search_window(k);
            target   = window_target(window, n_int, num, den);
            distance = (counted_counts[k] > target) ? counted_counts[k] - target : target - counted_counts[k];
            if (scaled)
                distance = distance * (128 / window);
            if (distance <= best_distance) begin
                best_distance = distance;
                best_code     = counted_codes[k];
            end
            if (counted_counts[k] < target)
                sar = probe;
        end
        return (sar == 0) ? 0 : best_code;
    endfunction

    task automatic case_search_nearer(input string name, input real extra);
        real   target_hz, gap, best_gap;
        int    nearest, raw_choice, scaled_choice, chosen, lock_cycle;
        bit    held;
        string detail, counted;
        target_hz = (NEARER_N_INT + real'(NEARER_NUM) / NEARER_DEN) * NEARER_REF_HZ;
        start_case(name, NEARER_REF_HZ, extra);
        program_bin(0, NEARER_N_INT, NEARER_NUM, NEARER_DEN, 1);

        // Wait for the check count, which counts the chosen code
        while (!(sequencer_state() == STATE_SEARCH && int'(dut.u_band_search.step) == CHECK_STEP)
               && since_start() < COLD_LIMIT)
            @(negedge clk_ref);
        #3;
        chosen = 4 * int'(dut.u_band_search.trim_code) + int'(dut.u_band_search.band_code);

        // Find the counted code nearest the target on the plant
        nearest  = -1;
        best_gap = 1.0e30;
        counted  = "";
        for (int k = 0; k < counted_steps; k++) begin
            gap = plant_hz(counted_codes[k], 512.0) - target_hz;
            counted = {counted, $sformatf(" %0d:%0d(%0.1f MHz)", counted_codes[k], counted_counts[k], gap / 1.0e6)};
            if (gap < 0.0)
                gap = -gap;
            if (gap < best_gap) begin
                best_gap = gap;
                nearest  = counted_codes[k];
            end
        end
        raw_choice    = search_choice(NEARER_N_INT, NEARER_NUM, NEARER_DEN, 0);
        scaled_choice = search_choice(NEARER_N_INT, NEARER_NUM, NEARER_DEN, 1);
        check(counted_steps == SEARCH_STEPS && raw_choice != nearest && scaled_choice == nearest,
              "the raw count distances keep a farther code",
              $sformatf("code:count(offset)%0s, raw choice %0d, scaled choice %0d", counted, raw_choice, scaled_choice));
        check(chosen == nearest, "the search chooses the nearest counted code",
              $sformatf("chosen %0d, nearest %0d", chosen, nearest));

        // Lock as after any cold start
        wait_lock(COLD_LIMIT, lock_cycle);
        if (lock_cycle < 0) begin
            check(0, "lock within 8 us", $sformatf("no lock in %0d cycles, code %0d, fine %0d", COLD_LIMIT,
                                                   search_code(), fine_code()));
            return;
        end
        hold_lock(HOLD_CYCLES, NEARER_N_INT + real'(NEARER_NUM) / NEARER_DEN, held, detail);
        check(held && !cal_fail_seen, $sformatf("lock at cycle %0d, held", lock_cycle),
              $sformatf("band %0d, fine %0d, %0s", band_code(), fine_code(), detail));
    endtask

    task automatic case_reference_stop();
        int    band_before, fine_before, lol_before, lock_cycle;
        bit    held;
        string detail;
        cold_start("reference_stop", NOMINAL_REF_HZ, 0.0, 24, 5, 48, 1);
        repeat (100) @(negedge clk_ref);
        #10;
        band_before = band_code();
        fine_before = fine_code();
        lol_before  = lol_rises;
        plant.stop_shift_ps = 2500.0;
        plant.stop_cycles   = 10;
        @(posedge clk_ref);
        #1;
        check(band_code() == band_before && fine_code() == fine_before, "the DCO holds its codes while the reference stops",
              $sformatf("band %0d, fine %0d", band_code(), fine_code()));
        start_cycle = cycle;
        while (lol_rises == lol_before && since_start() < 300)
            @(negedge clk_ref);
        check(lol_rises > lol_before, "loss of lock after the reference returns 2.5 ns late",
              $sformatf("at cycle %0d", since_start()));
        wait_lock(COLD_LIMIT, lock_cycle);
        check(lock_cycle > 0, "lock again", $sformatf("at cycle %0d", lock_cycle));
        if (lock_cycle < 0) return;
        hold_lock(HOLD_CYCLES, 24.0 + 5.0 / 48.0, held, detail);
        check(held, "lock held after the return", detail);
    endtask

    // Host port cases
    // Write a register and judge the refusal flag and the value read back
    task automatic host_write(input logic [5:0] address, input int value, input bit take, input int wanted,
                              input string what);
        int status, readback;
        write_register(address, value);
        read_register(ADDR_STATUS, status);
        read_register(address, readback);
        write_register(ADDR_STATUS, 0);
        check(status[5] == !take && readback == wanted, what,
              $sformatf("status bit 5 %0b, read %0d", status[5], readback));
    endtask

    // Hold bin_go high through reset, then release it and press it again
    // Reference frequency step under a held lock in the low gear
    task automatic case_reference_step(input string name, input int n_int, input int num, input int den,
                                       input bit frac, input real step);
        int    lol_before;
        longint step_cycle;
        cold_start(name, NOMINAL_REF_HZ, 0.0, n_int, num, den, frac);
        if (lock !== 1'b1) return;
        lol_before = lol_rises;
        plant.ref_period_ps = 1.0e12 / (NOMINAL_REF_HZ * (1.0 + step));
        step_cycle = since_start();
        while (lol_rises == lol_before && since_start() - step_cycle < STEP_LOSS_LIMIT)
            @(negedge clk_ref);
        check(lol_rises > lol_before, $sformatf("loss of lock after a reference step of %+0.1f%%", 100.0 * step),
              $sformatf("%0d cycles after the step", since_start() - step_cycle));
    endtask

    task automatic case_host_go_through_reset();
        int search_cycle, lock_cycle, searches;
        bit late_press;
        start_case("host_go_through_reset", NOMINAL_REF_HZ, 0.0);
        rst_n  = 1'b0;
        bin_go = 1'b1;
        repeat (3) @(posedge clk_ref);
        #2000;
        rst_n = 1'b1;
        clear_watch();
        start_cycle = cycle;

        // Wait for the search with bin_go still high
        while (sequencer_state() != STATE_SEARCH && since_start() < 200)
            @(negedge clk_ref);
        search_cycle = since_start();
        check(search_cycle >= 34 && search_cycle < 40,
              "bin_go held through reset is no press, the search starts after the settle wait",
              $sformatf("search at cycle %0d", search_cycle));
        wait_lock(COLD_LIMIT, lock_cycle);
        check(lock_cycle > 0 && search_entries == 1, "lock with bin_go still high and no second search",
              $sformatf("lock at cycle %0d, %0d searches", lock_cycle, search_entries));

        // Release bin_go and press it, which relocks bin 0 from its codes
        @(posedge clk_ref);
        #100;
        bin_go = 1'b0;
        @(posedge clk_ref);
        #100;
        bin_go   = 1'b1;
        searches = search_entries;
        late_press = 0;
        @(negedge clk_ref);
        #3;
        late_press = (sequencer_state() == STATE_TRACK);
        @(negedge clk_ref);
        #3;
        check(late_press && sequencer_state() == STATE_HOLD && search_entries == searches,
              "a press after bin_go was low relocks one cycle after the edge that takes it",
              $sformatf("state %0d", sequencer_state()));
        @(posedge clk_ref);
        #100;
        bin_go = 1'b0;
    endtask

    // Gear writes refused against their partners, and the per-mode sets
    task automatic case_host_gears();
        int lock_cycle, value;
        bit held;
        string detail;
        cold_start("host_gears", NOMINAL_REF_HZ, 0.0, 24, 5, 48, 1);
        if (lock !== 1'b1) return;

        // Kp against Ki of the same gear: 4 Kp + 3 ceil(Ki/64) may reach 681
        host_write(ADDR_KP_HIGH, 169, 0, 110, "kp_high 169 refused against ki_high 96");
        host_write(ADDR_KP_HIGH, 1023, 0, 110, "kp_high 1023 refused");
        host_write(ADDR_KP_HIGH, 168, 1, 168, "kp_high 168 taken against ki_high 96");
        host_write(ADDR_KI_HIGH, 193, 0, 96, "ki_high 193 refused against kp_high 168");
        host_write(ADDR_KI_HIGH, 192, 1, 192, "ki_high 192 taken against kp_high 168");
        host_write(ADDR_KP_LOW + INTEGER_SET, 170, 0, 13, "integer kp_low 170 refused against ki_low 40");
        host_write(ADDR_KP_LOW + INTEGER_SET, 169, 1, 169, "integer kp_low 169 taken against ki_low 40");
        host_write(ADDR_KI_LOW + INTEGER_SET, 65, 0, 40, "integer ki_low 65 refused against kp_low 169");
        host_write(ADDR_KP_HIGH + INTEGER_SET, 169, 0, 110, "integer kp_high 169 refused against its own ki_high 96");
        host_write(ADDR_KI_LOW + INTEGER_SET, 4096, 0, 40, "integer ki_low 4096 refused");

        // Give both sets gears the loop runs on, apart from their defaults
        host_write(ADDR_KI_HIGH, 96, 1, 96, "ki_high 96 taken back");
        host_write(ADDR_KP_HIGH, 110, 1, 110, "kp_high 110 taken back");
        host_write(ADDR_KP_LOW, 36, 1, 36, "kp_low 36 taken");
        host_write(ADDR_KP_LOW + INTEGER_SET, 14, 1, 14, "integer kp_low 14 taken");
        host_write(ADDR_KI_LOW + INTEGER_SET, 32, 1, 32, "integer ki_low 32 taken");
        check(lock === 1'b1 && lol_rises == 0 && dut.u_bin_regs.run_kp_low == 10'd37 &&
              dut.u_bin_regs.run_ki_low == 12'd64, "the fractional loop keeps its gears and lock through the writes",
              $sformatf("running %0d/%0d", dut.u_bin_regs.run_kp_low, dut.u_bin_regs.run_ki_low));

        // A fractional relock takes the fractional set
        relock(0, 24.0 + 5.0 / 48.0, 1, RELOCK_LIMIT);
        check(dut.u_bin_regs.run_kp_high == 10'd110 && dut.u_bin_regs.run_ki_high == 12'd96 &&
              dut.u_bin_regs.run_kp_low == 10'd36 && dut.u_bin_regs.run_ki_low == 12'd64,
              "a fractional bin runs on the fractional set",
              $sformatf("running %0d/%0d and %0d/%0d", dut.u_bin_regs.run_kp_high, dut.u_bin_regs.run_ki_high,
                        dut.u_bin_regs.run_kp_low, dut.u_bin_regs.run_ki_low));

        // An integer bin takes the integer set
        program_bin(1, 24, 0, 48, 0);
        relock(1, 24.0, 0, COLD_LIMIT);
        check(dut.u_bin_regs.run_kp_high == 10'd110 && dut.u_bin_regs.run_ki_high == 12'd96 &&
              dut.u_bin_regs.run_kp_low == 10'd14 && dut.u_bin_regs.run_ki_low == 12'd32,
              "an integer bin runs on the integer set",
              $sformatf("running %0d/%0d and %0d/%0d", dut.u_bin_regs.run_kp_high, dut.u_bin_regs.run_ki_high,
                        dut.u_bin_regs.run_kp_low, dut.u_bin_regs.run_ki_low));
    endtask

    // Write and read latency of the registered port
    task automatic case_host_latency();
        int value, old_value, new_value, early_read;
        start_case("host_latency", NOMINAL_REF_HZ, 0.0);
        repeat (4) @(negedge clk_ref);
        write_register(ADDR_POINTER, 2);
        read_register(ADDR_POINTER, value);
        check(value == 2, "the pointer reads back", $sformatf("read %0d", value));

        // A write lands at the second falling edge after the host drives it
        @(posedge clk_ref);
        #100;
        reg_addr  = ADDR_N_INT;
        reg_wdata = 16'd20;
        reg_we    = 1'b1;
        @(negedge clk_ref);
        #3;
        old_value = int'(dut.u_bin_regs.n_int[2]);
        @(posedge clk_ref);
        #100;
        reg_we = 1'b0;
        @(negedge clk_ref);
        #3;
        new_value = int'(dut.u_bin_regs.n_int[2]);
        check(old_value == 24 && new_value == 20, "a write lands one cycle after the boundary takes it",
              $sformatf("n_int %0d, then %0d", old_value, new_value));

        // Read data come from a register loaded from the registered address
        @(posedge clk_ref);
        #100;
        reg_addr = ADDR_POINTER;
        repeat (2) @(posedge clk_ref);
        #10;
        old_value = int'(reg_rdata);
        reg_addr = ADDR_N_INT;

        // Sample as the host does, at its rising edges
        repeat (2) @(posedge clk_ref);
        early_read = int'(reg_rdata);
        @(posedge clk_ref);
        new_value = int'(reg_rdata);
        check(old_value == 2 && early_read == 2 && new_value == 20,
              "the host takes the new read data at the third rising edge after the address",
              $sformatf("%0d, %0d at the second edge, %0d at the third", old_value, early_read, new_value));
    endtask

    task automatic cases_host();
        case_host_latency();
        case_host_go_through_reset();
        case_host_gears();
    endtask

    // Reset in every state of the sequencer
    // The fail state is reached with a target 10% above code 59 at the reset ratio
    task automatic reset_in(input string name, input int state, input int search_step, input bit counting, input bit locked);
        int unknown_before;
        start_case({"reset_in_", name},
                   state == STATE_FAIL ? 1.1 * plant_hz(CODE_MAX, 1023.0) / (24.0 + 5.0 / 48.0) : NOMINAL_REF_HZ, 0.0);
        while (since_start() < 2000) begin
            @(negedge clk_ref);
            #3;
            if (sequencer_state() == state &&
                (search_step < 0 || (int'(dut.u_band_search.step) == search_step &&
                              (dut.u_band_search.cycle >= 8'd4) == counting)) &&
                (!locked || lock === 1'b1))
                break;
        end
        check(sequencer_state() == state && (!locked || lock === 1'b1), "state reached",
              $sformatf("state %0d at cycle %0d", sequencer_state(), since_start()));
        unknown_before = unknown_outputs;
        #1000;
        rst_n = 1'b0;
        #100;
        sample_unknown();
        repeat (3) @(posedge clk_ref);
        #2000;
        rst_n = 1'b1;
        repeat (20) @(negedge clk_ref);
        #3;
        check(unknown_outputs == unknown_before && sequencer_state() == (RESET_RUNNING != 0 ? STATE_TRACK : STATE_SETTLE),
              "every output known from reset on, restart in the first state",
              $sformatf("%0d unknown output samples", unknown_outputs - unknown_before));
    endtask

    task automatic cases_reset();
        reset_in("settle", STATE_SETTLE, -1, 0, 0);
        reset_in("search_wait", STATE_SEARCH, 0, 0, 0);
        reset_in("search_count", STATE_SEARCH, 2, 1, 0);
        reset_in("check_count", STATE_SEARCH, CHECK_STEP, 1, 0);
        reset_in("hold", STATE_HOLD, -1, 0, 0);
        reset_in("release", STATE_RELEASE, -1, 0, 0);
        reset_in("track", STATE_TRACK, -1, 0, 0);
        reset_in("track_locked", STATE_TRACK, -1, 0, 1);
        reset_in("fail", STATE_FAIL, -1, 0, 0);
    endtask

    // Running start, as in the co-simulated benches
    task automatic case_running(input string name, input real lead_ps);
        int    lock_cycle;
        bit    held;
        string detail;
        real   ref_hz, dco_hz, extra;
        dco_hz = plant_hz(4 * dut.RESET_TRIM + dut.RESET_BAND, 512.0);
        ref_hz = (dco_hz + 2.0e6) / (24.0 + 5.0 / 48.0);
        extra  = -(lead_ps + plant.delay_ps) * 1.0e-12 * dco_hz - plant.release_error + (24.0 + 5.0 / 48.0 - 24.0);
        start_case(name, ref_hz, extra);
        wait_lock(250, lock_cycle);
        check(lock_cycle > 0, "running start locks within 250 cycles", $sformatf("lock at cycle %0d", lock_cycle));
        if (lock_cycle < 0) return;
        check(gear_high === 1'b0, "low gear with lock");
        hold_lock(300, 24.0 + 5.0 / 48.0, held, detail);
        check(held && !cal_fail_seen, "lock held", detail);
    endtask

    // Run the cases
    initial begin
        string path;
        bit    ok;
        if (!$value$plusargs("plant=%s", path))
            path = "benches/logic/plant_typ.txt";
        void'($value$plusargs("only=%s", only));
        plant.load(path, ok);
        if (!ok) begin
            $display("logic_tb: FATAL plant file %0s not read", path);
            $finish(1);
        end
        $display("logic_tb: plant %0s, RESET_RUNNING %0d", path, RESET_RUNNING);

        if (RESET_RUNNING != 0) begin
            if (selected("running")) begin
                case_running("running_early", 600.0);
                case_running("running_late", -600.0);
            end
        end else begin
            if (selected("reset"))    cases_reset();
            if (selected("cold"))     cases_cold();
            if (selected("sweep"))    cases_sweep();
            if (selected("integer"))  case_integer();
            if (selected("offset")) begin
                case_offset("offset_fast", 30.0e6);
                case_offset("offset_slow", -30.0e6);
            end
            if (selected("edges"))    cases_edges();
            if (selected("bins"))     case_bins();
            if (selected("trims"))    case_bin_trims();
            if (selected("leave")) begin
                case_bin_leave();
                case_bin_leave_cal_fail();
            end
            if (selected("drift")) begin
                case_drift("drift_down", 8.0e3);
                case_drift("drift_up", -8.0e3);
            end
            if (selected("relock"))   case_relock_sequence("relock_sequence", 0, 0.0);
            if (selected("release")) begin
                case_relock_sequence("relock_release_late", 1, 8.0);
                case_relock_sequence("relock_release_early", 1, -8.0);
            end
            if (selected("bad_input")) case_bad_input();
            if (selected("stop")) begin
                case_reference_stop();
                case_reference_step("reference_step_up", 24, 5, 48, 1, 0.01);
                case_reference_step("reference_step_down", 24, 5, 48, 1, -0.01);
                case_reference_step("reference_step_up_integer", 24, 0, 48, 0, 0.01);
                case_reference_step("reference_step_down_integer", 24, 0, 48, 0, -0.01);
            end
            if (selected("search"))
                for (int phase = 0; phase < 16; phase += 4)
                    case_search_nearer($sformatf("search_nearer_phase%0d", phase), phase);
            if (selected("host"))     cases_host();
        end

        // Judge the modulator errors over every search of the build
        if (RESET_RUNNING == 0 && case_name != "start") begin
            if (search_cycles > 0)
                searches_watched++;
            if (search_uncleared)
                searches_uncleared++;
            case_name = "search_clear";
            check(searches_watched > 0 && searches_uncleared == 0, "dsm2 error registers held at zero in every search",
                  $sformatf("%0d searches, %0d with an error left", searches_watched, searches_uncleared));
        end

        $display("logic_tb: %0d passed, %0d failed, %0d unknown output samples", passed, failed, unknown_outputs);
        $display("logic_tb: done");
        $finish(0);
    end

endmodule
