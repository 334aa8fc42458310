// PLL control logic

module arubang_ctrl #(
    parameter int RESET_N_INT    = 24,
    parameter int RESET_NUM      = 5,
    parameter int RESET_DEN      = 48,
    parameter int RESET_FRAC     = 1,
    parameter int RESET_BAND     = 16,
    parameter int RESET_INTEGRAL = 512,
    parameter int RESET_TRIM     = 2,
    parameter int RESET_RUNNING  = 0,
    // Kp in fine LSBs gives about 50 ps (high) and 17 ps (low) of divider phase a step.
    // Ki is in 1/64 LSB a cycle. At twice KI_HIGH the high-gear integral dither no longer
    // fits the lock window.
    parameter int KP_HIGH        = 110,
    parameter int KI_HIGH        = 96,
    // The low gears must follow the ring's flicker wander, so Ki is high for its Kp. A
    // larger integer Kp lets the limit cycle exceed the integer jitter limit.
    parameter int KP_LOW         = 37,
    parameter int KI_LOW         = 64,
    parameter int KP_LOW_INT     = 13,
    parameter int KI_LOW_INT     = 40,
    parameter int COUNT_GAIN     = 92,
    parameter int COARSE_UNIT    = 341
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        early,
    input  logic        div_clk,
    input  logic [2:0]  bin_sel,
    input  logic        bin_go,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic [30:0] band,
    output logic [2:0]  range_trim,
    output logic [62:0] fine_msb,
    output logic [3:0]  fine_lsb,
    output logic [3:0]  p,
    output logic        div_run,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail,
    output logic        gear_high
);

    localparam logic [5:0] ADDR_STATUS    = 6'h10;
    localparam logic [5:0] ADDR_INT_CODE  = 6'h11;
    localparam logic [5:0] ADDR_FINE_CODE = 6'h12;
    localparam logic [5:0] ADDR_BAND_CODE = 6'h13;
    localparam logic [5:0] ADDR_TRIM_CODE = 6'h14;

    logic        rst_meta_n, rst_sync_n;
    logic        refused_sticky;

    logic [5:0]  port_addr;
    logic [15:0] port_wdata, read_data;
    logic        port_we, port_go;
    logic [2:0]  port_sel;

    logic [15:0] bin_rdata;
    logic        bin_hit, bin_refused;
    logic        select_valid;
    logic [4:0]  select_band;
    logic [2:0]  select_trim;
    logic [9:0]  select_integral;
    logic [2:0]  running;
    logic        running_valid;
    logic [4:0]  run_n_int;
    logic [15:0] run_num, run_den;
    logic        run_frac;
    logic [9:0]  run_kp_high, run_kp_low;
    logic [11:0] run_ki_high, run_ki_low;

    logic [2:0]  state;
    logic        go, load_bin, search_start, searching;
    logic        load, track;
    logic [4:0]  load_band;
    logic [9:0]  load_integral;
    logic        search_busy, search_done, search_fail;
    logic [4:0]  search_band;
    logic [2:0]  search_trim;
    logic [9:0]  search_code, search_preset;
    logic [9:0]  count_value;

    logic        rail_low, rail_high, railed_end;
    logic        capture_if_early, capture_if_late, shift_if_early, shift_if_late;
    logic        relocked, hold_if_early, hold_if_late, dithered;
    logic        locked, lost, failed, high_gear;
    logic [15:0] read_held;
    logic [15:0] shift_integral, shift_value;
    logic [4:0]  band_code;
    logic [9:0]  integral_code, fine_code;

    // Synchronize the reset release
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta_n <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta_n <= 1'b1;
            rst_sync_n <= rst_meta_n;
        end
    end

    // Register the bin controls
    // The host drives them from the rising edge, as it does the register port, which
    // u_bin_regs takes. port_go resets high, so that bin_go held through reset is no press.
    always_ff @(negedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            port_sel <= '0;
            port_go  <= 1'b1;
        end else begin
            port_sel <= bin_sel;
            port_go  <= bin_go;
        end
    end

    // Speed bins
    bin_regs #(
        .RESET_N_INT    (RESET_N_INT),
        .RESET_NUM      (RESET_NUM),
        .RESET_DEN      (RESET_DEN),
        .RESET_FRAC     (RESET_FRAC),
        .RESET_BAND     (RESET_BAND),
        .RESET_INTEGRAL (RESET_INTEGRAL),
        .RESET_TRIM     (RESET_TRIM),
        .RESET_RUNNING  (RESET_RUNNING),
        .KP_HIGH        (KP_HIGH),
        .KI_HIGH        (KI_HIGH),
        .KP_LOW         (KP_LOW),
        .KI_LOW         (KI_LOW),
        .KP_LOW_INT     (KP_LOW_INT),
        .KI_LOW_INT     (KI_LOW_INT),
        .COARSE_UNIT    (COARSE_UNIT)
    ) u_bin_regs (
        .clk_ref         (clk_ref),
        .rst_n           (rst_sync_n),
        .reg_addr        (reg_addr),
        .reg_wdata       (reg_wdata),
        .reg_we          (reg_we),
        .port_addr       (port_addr),
        .port_wdata      (port_wdata),
        .port_we         (port_we),
        .bin_rdata       (bin_rdata),
        .bin_hit         (bin_hit),
        .refused         (bin_refused),
        .select          (go ? port_sel : running),
        .select_valid    (select_valid),
        .select_band     (select_band),
        .select_trim     (select_trim),
        .select_integral (select_integral),
        .load            (load_bin),
        .store           (locked && track),
        .band_code       (band_code),
        .trim_code       (range_trim),
        .integral_code   (integral_code),
        .running         (running),
        .running_valid   (running_valid),
        .run_n_int       (run_n_int),
        .run_num         (run_num),
        .run_den         (run_den),
        .run_frac        (run_frac),
        .run_kp_high     (run_kp_high),
        .run_ki_high     (run_ki_high),
        .run_kp_low      (run_kp_low),
        .run_ki_low      (run_ki_low)
    );

    // Flag refused writes
    // A refused write sets a sticky status bit, and any write to the status
    // address clears it.
    always_ff @(negedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n)
            refused_sticky <= 1'b0;
        else if (port_we) begin
            if (port_addr == ADDR_STATUS)
                refused_sticky <= 1'b0;
            else if (bin_refused || !bin_hit)
                refused_sticky <= 1'b1;
        end
    end

    // Read back from a register
    always_comb begin
        case (port_addr)
            ADDR_STATUS:    read_data = {1'b0, state, 1'b0, running, 1'b0, running_valid, refused_sticky,
                                         locked, lost, failed, high_gear, div_run};
            ADDR_INT_CODE:  read_data = {6'b0, integral_code};
            ADDR_FINE_CODE: read_data = {6'b0, fine_code};
            ADDR_BAND_CODE: read_data = {11'b0, band_code};
            ADDR_TRIM_CODE: read_data = {13'b0, range_trim};
            default:        read_data = bin_rdata;
        endcase
    end

    always_ff @(negedge clk_ref or negedge rst_sync_n)
        if (!rst_sync_n)
            read_held <= '0;
        else
            read_held <= read_data;

    // Launch the read data and the status on the rising edge
    // The host samples the ports on its rising edge. Registers on the falling edge would
    // leave the clock tree's latency, about 2 ns at slow, inside the host's half period,
    // so the ports follow the read data and the status one rising edge later.
    always_ff @(posedge clk_ref or negedge rst_sync_n)
        if (!rst_sync_n) begin
            reg_rdata                        <= '0;
            {lock, lol, cal_fail, gear_high} <= 4'b0001;
        end else begin
            reg_rdata                        <= read_held;
            {lock, lol, cal_fail, gear_high} <= {locked, lost, failed, high_gear};
        end

    // Sequencer
    startup_seq #(
        .RESET_RUNNING  (RESET_RUNNING),
        .RESET_BAND     (RESET_BAND),
        .RESET_INTEGRAL (RESET_INTEGRAL),
        .RESET_TRIM     (RESET_TRIM)
    ) u_startup_seq (
        .clk_ref          (clk_ref),
        .rst_n            (rst_sync_n),
        .bin_go           (port_go),
        .early            (early),
        .select_valid     (select_valid),
        .select_band      (select_band),
        .select_trim      (select_trim),
        .select_integral  (select_integral),
        .lock             (locked),
        .railed_end       (railed_end),
        .kp_high          (run_kp_high),
        .search_done      (search_done),
        .search_fail      (search_fail),
        .search_band      (search_band),
        .search_trim      (search_trim),
        .search_code      (search_code),
        .search_preset    (search_preset),
        .state            (state),
        .go               (go),
        .load_bin         (load_bin),
        .search_start     (search_start),
        .searching        (searching),
        .load             (load),
        .load_band        (load_band),
        .load_integral    (load_integral),
        .range_trim       (range_trim),
        .track            (track),
        .capture_if_early (capture_if_early),
        .capture_if_late  (capture_if_late),
        .relocked         (relocked),
        .div_run          (div_run),
        .gear_high        (high_gear),
        .cal_fail         (failed)
    );

    // Band search
    band_search #(
        .COUNT_GAIN (COUNT_GAIN)
    ) u_band_search (
        .clk_ref     (clk_ref),
        .rst_n       (rst_sync_n),
        .start       (search_start),
        .n_int       (run_n_int),
        .num         (run_num),
        .den         (run_den),
        .frac        (run_frac),
        .count_value (count_value),
        .busy        (search_busy),
        .done        (search_done),
        .fail        (search_fail),
        .band_code   (search_band),
        .trim_code   (search_trim),
        .search_code (search_code),
        .preset_code (search_preset)
    );

    freq_counter u_freq_counter (
        .div_clk (div_clk),
        .clk_ref (clk_ref),
        .rst_n   (rst_sync_n),
        .count   (count_value)
    );

    // Loop filter
    loop_filter #(
        .RESET_BAND     (RESET_BAND),
        .RESET_INTEGRAL (RESET_INTEGRAL),
        .COARSE_UNIT    (COARSE_UNIT)
    ) u_loop_filter (
        .clk_ref          (clk_ref),
        .rst_n            (rst_sync_n),
        .track            (track),
        .load             (load),
        .load_band        (load_band),
        .load_integral    (load_integral),
        .early            (early),
        .gear_high        (high_gear),
        .hold_integral    (relocked && high_gear),
        .capture_if_early (capture_if_early),
        .capture_if_late  (capture_if_late),
        .shift_if_early   (shift_if_early),
        .shift_if_late    (shift_if_late),
        .shift_integral   (shift_value),
        .kp_high          (run_kp_high),
        .ki_high          (run_ki_high),
        .kp_low           (run_kp_low),
        .ki_low           (run_ki_low),
        .band_code        (band_code),
        .band             (band),
        .integral_code    (integral_code),
        .fine_code        (fine_code),
        .fine_msb         (fine_msb),
        .fine_lsb         (fine_lsb),
        .rail_low         (rail_low),
        .rail_high        (rail_high)
    );

    // Hold the stored integral in the high gear after a stored-code relock
    // The high gear's mean code sits low by the phase that the fine DAC's unequal
    // up and down settling gains at each turn, and the low gear turns with a
    // smaller step, so the stored low-gear code is the better start. The high gear
    // takes no integral step up to the shift, because its walk to its own lower
    // code leaves a phase that the low gear removes only with an overshoot.
    assign shift_value = (relocked && band_code == load_band) ? {load_integral, 6'b0} : shift_integral;

    assign railed_end = (rail_low && band_code == 5'd0) || (rail_high && band_code == 5'd31);

    // Lock detector
    // A railed cal_fail leaves the sequencer tracking with the integral parked at its rail,
    // inside the lock window, so the count is held at its start while cal_fail or the rail
    // is up. Lock is never asserted beside cal_fail.
    assign hold_if_early = capture_if_early || failed || railed_end;
    assign hold_if_late  = capture_if_late || failed || railed_end;

    // Use the integer loss run when the modulator has no fraction to dither
    assign dithered = run_frac && run_num != '0;

    lock_detect u_lock_detect (
        .clk_ref        (clk_ref),
        .rst_n          (rst_sync_n),
        .track          (track),
        .frac           (dithered),
        .early          (early),
        .integral_code  (integral_code),
        .fine_code      (fine_code),
        .hold_if_early  (hold_if_early),
        .hold_if_late   (hold_if_late),
        .railed         (railed_end),
        .lock           (locked),
        .lol            (lost),
        .shift_if_early (shift_if_early),
        .shift_if_late  (shift_if_late),
        .shift_integral (shift_integral)
    );

    // Modulator
    // The running settings change only on a load, while div_run holds the
    // divider, or at the start of a search, whose first counts are discarded.
    // The search runs at modulus 16 with the modulator cleared.
    dsm2 u_dsm2 (
        .div_clk (div_clk),
        .rst_n   (rst_sync_n),
        .run     (div_run),
        .frac    (run_frac && !searching),
        .n_int   (searching ? 5'd16 : run_n_int),
        .num     (run_num),
        .den     (run_den),
        .p       (p)
    );

endmodule
