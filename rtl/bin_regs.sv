// Speed bin registers

module bin_regs #(
    parameter int RESET_N_INT    = 24,
    parameter int RESET_NUM      = 5,
    parameter int RESET_DEN      = 48,
    parameter int RESET_FRAC     = 1,
    parameter int RESET_BAND     = 16,
    parameter int RESET_INTEGRAL = 512,
    parameter int RESET_RUNNING  = 0,
    parameter int KP_HIGH        = 110,
    parameter int KI_HIGH        = 96,
    parameter int KP_LOW         = 37,
    parameter int KI_LOW         = 64,
    parameter int KP_LOW_INT     = 13,
    parameter int KI_LOW_INT     = 40
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    // register port
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic        reg_hit,
    output logic        refused,
    // bin taken by the next load
    input  logic [2:0]  select,
    output logic        select_valid,
    output logic [4:0]  select_band,
    output logic [9:0]  select_integral,
    // running bin
    input  logic        load,
    input  logic        store,
    input  logic [4:0]  band_code,
    input  logic [9:0]  integral_code,
    output logic [2:0]  running,
    output logic        running_valid,
    output logic [4:0]  run_n_int,
    output logic [15:0] run_num,
    output logic [15:0] run_den,
    output logic        run_frac,
    output logic [9:0]  run_kp_high,
    output logic [11:0] run_ki_high,
    output logic [9:0]  run_kp_low,
    output logic [11:0] run_ki_low
);

    localparam logic [5:0] ADDR_POINTER  = 6'h00;
    localparam logic [5:0] ADDR_N_INT    = 6'h01;
    localparam logic [5:0] ADDR_NUM      = 6'h02;
    localparam logic [5:0] ADDR_DEN      = 6'h03;
    localparam logic [5:0] ADDR_MODE     = 6'h04;
    localparam logic [5:0] ADDR_KP_HIGH  = 6'h05;
    localparam logic [5:0] ADDR_KI_HIGH  = 6'h06;
    localparam logic [5:0] ADDR_KP_LOW   = 6'h07;
    localparam logic [5:0] ADDR_KI_LOW   = 6'h08;
    localparam logic [5:0] ADDR_BAND     = 6'h09;
    localparam logic [5:0] ADDR_INTEGRAL = 6'h0a;
    localparam logic [5:0] ADDR_VALID    = 6'h0b;

    localparam logic [9:0]  LOW_KP_FRAC = 10'(KP_LOW);
    localparam logic [11:0] LOW_KI_FRAC = 12'(KI_LOW);
    localparam logic [9:0]  LOW_KP_INT  = 10'(KP_LOW_INT);
    localparam logic [11:0] LOW_KI_INT  = 12'(KI_LOW_INT);

    logic [2:0]  pointer;
    logic [4:0]  n_int    [8];
    logic [15:0] num      [8];
    logic [15:0] den      [8];
    logic        frac     [8];
    logic [9:0]  kp_high  [8];
    logic [11:0] ki_high  [8];
    logic [9:0]  kp_low   [8];
    logic [11:0] ki_low   [8];
    logic [4:0]  band     [8];
    logic [9:0]  integral [8];
    logic [7:0]  valid;
    logic        stale;

    logic        write_bin, accept, ratio_write;
    logic        n_int_fits_frac, n_int_fits_int;

    // Check a write against the other fields of the pointed bin
    assign n_int_fits_frac = (reg_wdata >= 16'd17) && (reg_wdata <= 16'd29);
    assign n_int_fits_int  = (reg_wdata >= 16'd16) && (reg_wdata <= 16'd31);

    always_comb begin
        reg_hit     = 1'b1;
        accept      = 1'b0;
        ratio_write = 1'b0;
        case (reg_addr)
            ADDR_POINTER:  accept = (reg_wdata <= 16'd7);
            ADDR_N_INT: begin
                accept      = frac[pointer] ? n_int_fits_frac : n_int_fits_int;
                ratio_write = 1'b1;
            end
            ADDR_NUM: begin
                accept      = !frac[pointer] || (reg_wdata < den[pointer]);
                ratio_write = 1'b1;
            end
            ADDR_DEN: begin
                accept      = !frac[pointer] || (reg_wdata != 16'd0 && num[pointer] < reg_wdata);
                ratio_write = 1'b1;
            end
            ADDR_MODE: begin
                accept      = (reg_wdata == 16'd0) ||
                              (reg_wdata == 16'd1 && n_int[pointer] >= 5'd17 && n_int[pointer] <= 5'd29 &&
                               den[pointer] != 16'd0 && num[pointer] < den[pointer]);
                ratio_write = 1'b1;
            end
            ADDR_KP_HIGH, ADDR_KP_LOW: accept = (reg_wdata <= 16'd1023);
            ADDR_KI_HIGH, ADDR_KI_LOW: accept = (reg_wdata <= 16'd4095);
            ADDR_BAND, ADDR_INTEGRAL, ADDR_VALID: accept = 1'b0;
            default: reg_hit = 1'b0;
        endcase
    end

    assign write_bin = reg_we && reg_hit && accept;
    assign refused   = reg_we && reg_hit && !accept;

    // Write the bins and store the running codes
    // A write to a ratio field of the running bin marks its codes stale, so
    // the lock that follows stores nothing until the next load.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            pointer <= '0;
            stale   <= 1'b0;
            for (int b = 0; b < 8; b++) begin
                n_int[b]    <= 5'(RESET_N_INT);
                num[b]      <= 16'(RESET_NUM);
                den[b]      <= 16'(RESET_DEN);
                frac[b]     <= (RESET_FRAC != 0);
                kp_high[b]  <= 10'(KP_HIGH);
                ki_high[b]  <= 12'(KI_HIGH);
                kp_low[b]   <= (RESET_FRAC != 0) ? LOW_KP_FRAC : LOW_KP_INT;
                ki_low[b]   <= (RESET_FRAC != 0) ? LOW_KI_FRAC : LOW_KI_INT;
                band[b]     <= 5'(RESET_BAND);
                integral[b] <= 10'(RESET_INTEGRAL);
            end
            valid <= (RESET_RUNNING != 0) ? 8'b1 : 8'b0;
        end else begin
            if (load)
                stale <= 1'b0;
            else if (write_bin && ratio_write && pointer == running)
                stale <= 1'b1;

            if (store && !stale && !load && !(write_bin && ratio_write && pointer == running)) begin
                band[running]     <= band_code;
                integral[running] <= integral_code;
                valid[running]    <= 1'b1;
            end

            if (write_bin) begin
                case (reg_addr)
                    ADDR_POINTER: pointer <= reg_wdata[2:0];
                    ADDR_N_INT:   n_int[pointer] <= reg_wdata[4:0];
                    ADDR_NUM:     num[pointer] <= reg_wdata;
                    ADDR_DEN:     den[pointer] <= reg_wdata;
                    ADDR_MODE: begin
                        frac[pointer]    <= reg_wdata[0];
                        kp_high[pointer] <= 10'(KP_HIGH);
                        ki_high[pointer] <= 12'(KI_HIGH);
                        kp_low[pointer]  <= reg_wdata[0] ? LOW_KP_FRAC : LOW_KP_INT;
                        ki_low[pointer]  <= reg_wdata[0] ? LOW_KI_FRAC : LOW_KI_INT;
                    end
                    ADDR_KP_HIGH: kp_high[pointer] <= reg_wdata[9:0];
                    ADDR_KI_HIGH: ki_high[pointer] <= reg_wdata[11:0];
                    ADDR_KP_LOW:  kp_low[pointer] <= reg_wdata[9:0];
                    ADDR_KI_LOW:  ki_low[pointer] <= reg_wdata[11:0];
                    default: ;
                endcase
                if (ratio_write)
                    valid[pointer] <= 1'b0;
            end
        end
    end

    // Copy the selected bin into the running settings
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            running     <= '0;
            run_n_int   <= 5'(RESET_N_INT);
            run_num     <= 16'(RESET_NUM);
            run_den     <= 16'(RESET_DEN);
            run_frac    <= (RESET_FRAC != 0);
            run_kp_high <= 10'(KP_HIGH);
            run_ki_high <= 12'(KI_HIGH);
            run_kp_low  <= (RESET_FRAC != 0) ? LOW_KP_FRAC : LOW_KP_INT;
            run_ki_low  <= (RESET_FRAC != 0) ? LOW_KI_FRAC : LOW_KI_INT;
        end else if (load) begin
            running     <= select;
            run_n_int   <= n_int[select];
            run_num     <= num[select];
            run_den     <= den[select];
            run_frac    <= frac[select];
            run_kp_high <= kp_high[select];
            run_ki_high <= ki_high[select];
            run_kp_low  <= kp_low[select];
            run_ki_low  <= ki_low[select];
        end
    end

    assign select_valid    = valid[select];
    assign select_band     = band[select];
    assign select_integral = integral[select];
    assign running_valid   = valid[running];

    // Read the pointed bin
    always_comb begin
        case (reg_addr)
            ADDR_POINTER:  reg_rdata = {13'b0, pointer};
            ADDR_N_INT:    reg_rdata = {11'b0, n_int[pointer]};
            ADDR_NUM:      reg_rdata = num[pointer];
            ADDR_DEN:      reg_rdata = den[pointer];
            ADDR_MODE:     reg_rdata = {15'b0, frac[pointer]};
            ADDR_KP_HIGH:  reg_rdata = {6'b0, kp_high[pointer]};
            ADDR_KI_HIGH:  reg_rdata = {4'b0, ki_high[pointer]};
            ADDR_KP_LOW:   reg_rdata = {6'b0, kp_low[pointer]};
            ADDR_KI_LOW:   reg_rdata = {4'b0, ki_low[pointer]};
            ADDR_BAND:     reg_rdata = {11'b0, band[pointer]};
            ADDR_INTEGRAL: reg_rdata = {6'b0, integral[pointer]};
            ADDR_VALID:    reg_rdata = {15'b0, valid[pointer]};
            default:       reg_rdata = '0;
        endcase
    end

endmodule
