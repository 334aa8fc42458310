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
    // Ki is in 1/64 LSB a cycle. A discrete-time loop simulation with these values settles
    // 600 ps within about 65 cycles with up to 8 MHz of DCO offset. At twice KI_HIGH the
    // high-gear integral dither no longer fits the lock window.
    parameter int KP_HIGH        = 110,
    parameter int KI_HIGH        = 96,
    parameter int KP_LOW         = 37,
    parameter int KI_LOW         = 8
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

    localparam logic [5:0] ADDR_N_INT     = 6'h00;
    localparam logic [5:0] ADDR_NUM       = 6'h01;
    localparam logic [5:0] ADDR_DEN       = 6'h02;
    localparam logic [5:0] ADDR_MODE      = 6'h03;
    localparam logic [5:0] ADDR_KP_HIGH   = 6'h04;
    localparam logic [5:0] ADDR_KI_HIGH   = 6'h05;
    localparam logic [5:0] ADDR_KP_LOW    = 6'h06;
    localparam logic [5:0] ADDR_KI_LOW    = 6'h07;
    localparam logic [5:0] ADDR_BAND      = 6'h08;
    localparam logic [5:0] ADDR_INTEGRAL  = 6'h09;
    localparam logic [5:0] ADDR_TRIM      = 6'h0a;
    localparam logic [5:0] ADDR_STATUS    = 6'h10;
    localparam logic [5:0] ADDR_INT_CODE  = 6'h11;
    localparam logic [5:0] ADDR_FINE_CODE = 6'h12;
    localparam logic [5:0] ADDR_BAND_CODE = 6'h13;

    logic        rst_meta_n, rst_sync_n;
    logic [4:0]  n_int;
    logic [15:0] num, den;
    logic        frac;
    logic [9:0]  kp_high, kp_low;
    logic [11:0] ki_high, ki_low;
    logic [4:0]  preset_band;
    logic [9:0]  preset_integral;
    logic        load, track;
    logic        rail_low, rail_high;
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

    // Setting registers
    always_ff @(negedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            n_int           <= 5'(RESET_N_INT);
            num             <= 16'(RESET_NUM);
            den             <= 16'(RESET_DEN);
            frac            <= (RESET_FRAC != 0);
            kp_high         <= 10'(KP_HIGH);
            ki_high         <= 12'(KI_HIGH);
            kp_low          <= 10'(KP_LOW);
            ki_low          <= 12'(KI_LOW);
            preset_band     <= 5'(RESET_BAND);
            preset_integral <= 10'(RESET_INTEGRAL);
            range_trim      <= 3'(RESET_TRIM);
        end else if (reg_we) begin
            case (reg_addr)
                ADDR_N_INT:    n_int           <= reg_wdata[4:0];
                ADDR_NUM:      num             <= reg_wdata;
                ADDR_DEN:      den             <= reg_wdata;
                ADDR_MODE:     frac            <= reg_wdata[0];
                ADDR_KP_HIGH:  kp_high         <= reg_wdata[9:0];
                ADDR_KI_HIGH:  ki_high         <= reg_wdata[11:0];
                ADDR_KP_LOW:   kp_low          <= reg_wdata[9:0];
                ADDR_KI_LOW:   ki_low          <= reg_wdata[11:0];
                ADDR_BAND:     preset_band     <= reg_wdata[4:0];
                ADDR_INTEGRAL: preset_integral <= reg_wdata[9:0];
                ADDR_TRIM:     range_trim      <= reg_wdata[2:0];
                default: ;
            endcase
        end
    end

    // Read back
    always_comb begin
        case (reg_addr)
            ADDR_N_INT:     reg_rdata = {11'b0, n_int};
            ADDR_NUM:       reg_rdata = num;
            ADDR_DEN:       reg_rdata = den;
            ADDR_MODE:      reg_rdata = {15'b0, frac};
            ADDR_KP_HIGH:   reg_rdata = {6'b0, kp_high};
            ADDR_KI_HIGH:   reg_rdata = {4'b0, ki_high};
            ADDR_KP_LOW:    reg_rdata = {6'b0, kp_low};
            ADDR_KI_LOW:    reg_rdata = {4'b0, ki_low};
            ADDR_BAND:      reg_rdata = {11'b0, preset_band};
            ADDR_INTEGRAL:  reg_rdata = {6'b0, preset_integral};
            ADDR_TRIM:      reg_rdata = {13'b0, range_trim};
            ADDR_STATUS:    reg_rdata = {11'b0, lock, lol, cal_fail, gear_high, div_run};
            ADDR_INT_CODE:  reg_rdata = {6'b0, integral_code};
            ADDR_FINE_CODE: reg_rdata = {6'b0, fine_code};
            ADDR_BAND_CODE: reg_rdata = {11'b0, band_code};
            default:        reg_rdata = '0;
        endcase
    end

    // Sequencer
    startup_seq #(
        .RESET_RUNNING (RESET_RUNNING)
    ) u_startup_seq (
        .clk_ref     (clk_ref),
        .rst_n       (rst_sync_n),
        .lock        (lock),
        .rail_low    (rail_low),
        .rail_high   (rail_high),
        .band_bottom (band_code == 5'd0),
        .band_top    (band_code == 5'd31),
        .load        (load),
        .track       (track),
        .div_run     (div_run),
        .gear_high   (gear_high),
        .cal_fail    (cal_fail)
    );

    // Loop filter
    loop_filter #(
        .RESET_BAND     (RESET_BAND),
        .RESET_INTEGRAL (RESET_INTEGRAL)
    ) u_loop_filter (
        .clk_ref       (clk_ref),
        .rst_n         (rst_sync_n),
        .track         (track),
        .load          (load),
        .load_band     (preset_band),
        .load_integral (preset_integral),
        .early         (early),
        .gear_high     (gear_high),
        .kp_high       (kp_high),
        .ki_high       (ki_high),
        .kp_low        (kp_low),
        .ki_low        (ki_low),
        .band_code     (band_code),
        .band          (band),
        .integral_code (integral_code),
        .fine_code     (fine_code),
        .fine_msb      (fine_msb),
        .fine_lsb      (fine_lsb),
        .rail_low      (rail_low),
        .rail_high     (rail_high)
    );

    // Lock detector
    lock_detect u_lock_detect (
        .clk_ref       (clk_ref),
        .rst_n         (rst_sync_n),
        .track         (track),
        .early         (early),
        .integral_code (integral_code),
        .railed        (rail_low || rail_high),
        .lock          (lock),
        .lol           (lol)
    );

    // Modulator
    // The setting registers cross into the div_clk domain unsynchronized. They
    // are rewritten only while div_run holds the divider and the modulator.
    dsm2 u_dsm2 (
        .div_clk (div_clk),
        .rst_n   (rst_sync_n),
        .run     (div_run),
        .frac    (frac),
        .n_int   (n_int),
        .num     (num),
        .den     (den),
        .p       (p)
    );

endmodule
