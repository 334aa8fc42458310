// Speed bin registers

module bin_regs #(
    parameter int RESET_N_INT    = 24,
    parameter int RESET_NUM      = 5,
    parameter int RESET_DEN      = 48,
    parameter int RESET_FRAC     = 1,
    parameter int RESET_BAND     = 16,
    parameter int RESET_INTEGRAL = 512,
    parameter int RESET_TRIM     = 2,
    parameter int RESET_RUNNING  = 0,
    parameter int KP_HIGH        = 110,
    parameter int KI_HIGH        = 96,
    parameter int KP_LOW         = 37,
    parameter int KI_LOW         = 64,
    parameter int KP_LOW_INT     = 13,
    parameter int KI_LOW_INT     = 40,
    parameter int COARSE_UNIT    = 341
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    // register port, and its copy registered at the boundary
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [5:0]  port_addr,
    output logic [15:0] port_wdata,
    output logic        port_we,
    output logic [15:0] bin_rdata,
    output logic        bin_hit,
    output logic        refused,
    // bin taken by the next load
    input  logic [2:0]  select,
    output logic        select_valid,
    output logic [4:0]  select_band,
    output logic [2:0]  select_trim,
    output logic [9:0]  select_integral,
    // running bin
    input  logic        load,
    input  logic        store,
    input  logic [4:0]  band_code,
    input  logic [2:0]  trim_code,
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
    localparam logic [5:0] ADDR_BAND     = 6'h05;
    localparam logic [5:0] ADDR_INTEGRAL = 6'h06;
    localparam logic [5:0] ADDR_VALID    = 6'h07;
    localparam logic [5:0] ADDR_TRIM     = 6'h08;

    // Gear sets at 0x18 (fractional) and 0x1c (integer), in the order kp_high, ki_high, kp_low, ki_low
    localparam logic [2:0] GEAR_PAGE = 3'b011;
    localparam int         SET_INT   = 0;
    localparam int         SET_FRAC  = 1;

    // A band nudge moves the integral code by COARSE_UNIT and at most one Ki step, and
    // it must land short of the opposite threshold, so 4*Kp + 3*ceil(Ki/64) may not
    // pass this reach.
    localparam int GEAR_REACH = 1023 - COARSE_UNIT - 1;

    logic        clk_ref_n, run_clock;
    logic [2:0]  pointer;
    logic [4:0]  n_int    [8];
    logic [15:0] num      [8];
    logic [15:0] den      [8];
    logic [7:0]  frac;
    logic [4:0]  band     [8];
    logic [2:0]  trim     [8];
    logic [9:0]  integral [8];
    logic [7:0]  valid;
    logic        stale;

    logic [9:0]  kp_high [2];
    logic [11:0] ki_high [2];
    logic [9:0]  kp_low  [2];
    logic [11:0] ki_low  [2];

    logic        gear_address, gear_set, gear_low, gear_ki;
    logic        pointed_frac;
    logic [4:0]  pointed_n_int;
    logic [15:0] pointed_num, pointed_den;
    logic [15:0] order_low, order_high;
    logic        in_order;
    logic        take_pointer, take_n_int, take_num, take_den, take_mode, take_trim, take_gear;
    logic        accept, setting_write, setting_taken, store_codes;
    logic        write_pointer, write_mode, write_gear;
    logic        write_n_int, write_num, write_den, write_trim;

    logic [9:0]  gear_kp_value, check_kp;
    logic [11:0] gear_ki_value, check_ki;
    logic [6:0]  ki_step;
    logic [12:0] gear_sum;

    // Gate the inverted reference for the bin, gear and running words
    // A gate closes its latch on the rising edge of its clock, so on the inverted
    // reference its enable has a whole period from the falling-edge registers that
    // drive it, instead of half a period, and it can wait for the write checks.
    assign clk_ref_n = !clk_ref;

    // Register the host port
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            port_addr  <= '0;
            port_wdata <= '0;
            port_we    <= 1'b0;
        end else begin
            port_addr  <= reg_addr;
            port_wdata <= reg_wdata;
            port_we    <= reg_we;
        end
    end

    assign gear_address = (port_addr[5:3] == GEAR_PAGE);
    assign gear_set     = !port_addr[2];
    assign gear_low     = port_addr[1];
    assign gear_ki      = port_addr[0];

    // Read the pointed bin
    assign pointed_frac  = frac[pointer];
    assign pointed_n_int = n_int[pointer];
    assign pointed_num   = num[pointer];
    assign pointed_den   = den[pointer];

    // Check each field against the pointed bin
    // One compare serves num < den for a num write against the stored den, a den
    // write against the stored num, and a mode write against both. It also implies
    // den > 0.
    assign order_low  = (port_addr == ADDR_NUM) ? port_wdata : pointed_num;
    assign order_high = (port_addr == ADDR_DEN) ? port_wdata : pointed_den;
    assign in_order   = (order_low < order_high);

    assign take_pointer = (port_wdata <= 16'd7);
    assign take_n_int   = pointed_frac ? (port_wdata >= 16'd17 && port_wdata <= 16'd29)
                                       : (port_wdata >= 16'd16 && port_wdata <= 16'd31);
    assign take_num     = !pointed_frac || in_order;
    assign take_den     = !pointed_frac || in_order;
    assign take_mode    = (port_wdata == 16'd0) ||
                          (port_wdata == 16'd1 && pointed_n_int >= 5'd17 && pointed_n_int <= 5'd29 && in_order);
    assign take_trim    = (port_wdata <= 16'd7);

    // Check a gear write against its partner in the same gear
    // A Kp write pairs with the stored Ki, and a Ki write with the stored Kp.
    assign gear_kp_value = gear_low ? kp_low[gear_set] : kp_high[gear_set];
    assign gear_ki_value = gear_low ? ki_low[gear_set] : ki_high[gear_set];

    assign check_kp = gear_ki ? gear_kp_value : {2'b0, port_wdata[7:0]};
    assign check_ki = gear_ki ? port_wdata[11:0] : gear_ki_value;

    // Round the Ki step up to whole LSBs, then take it three times
    assign ki_step  = {1'b0, check_ki[11:6]} + 7'(check_ki[5:0] != 6'd0);
    assign gear_sum = {1'b0, check_kp, 2'b00} + 13'({ki_step, 1'b0}) + 13'(ki_step);

    assign take_gear = (gear_ki ? (port_wdata[15:12] == 4'd0) : (port_wdata[15:8] == 8'd0)) &&
                       (gear_sum <= 13'(GEAR_REACH));

    // A write to N, the mode or the trim clears the bin's valid flag
    always_comb begin
        bin_hit       = 1'b1;
        accept        = 1'b0;
        setting_write = 1'b0;
        if (gear_address)
            accept = take_gear;
        else
            case (port_addr)
                ADDR_POINTER: accept = take_pointer;
                ADDR_N_INT: begin
                    accept        = take_n_int;
                    setting_write = 1'b1;
                end
                ADDR_NUM: begin
                    accept        = take_num;
                    setting_write = 1'b1;
                end
                ADDR_DEN: begin
                    accept        = take_den;
                    setting_write = 1'b1;
                end
                ADDR_MODE: begin
                    accept        = take_mode;
                    setting_write = 1'b1;
                end
                ADDR_TRIM: begin
                    accept        = take_trim;
                    setting_write = 1'b1;
                end
                ADDR_BAND, ADDR_INTEGRAL, ADDR_VALID: ;
                default: bin_hit = 1'b0;
            endcase
    end

    assign refused       = port_we && bin_hit && !accept;
    assign write_pointer = port_we && port_addr == ADDR_POINTER && take_pointer;
    assign write_n_int   = port_we && port_addr == ADDR_N_INT && take_n_int;
    assign write_num     = port_we && port_addr == ADDR_NUM && take_num;
    assign write_den     = port_we && port_addr == ADDR_DEN && take_den;
    assign write_mode    = port_we && port_addr == ADDR_MODE && take_mode;
    assign write_trim    = port_we && port_addr == ADDR_TRIM && take_trim;
    assign write_gear    = port_we && gear_address && take_gear;
    assign setting_taken = port_we && setting_write && accept;

    // Store the codes of the running bin while it tracks and holds its own lock
    // store is the lock flag gated by tracking: the lock flag still reads high in the
    // cycle after the edge that takes bin_go, when running already names the new bin.
    // A write to a ratio field or the trim of the running bin marks its codes stale,
    // so the lock that follows stores nothing until the next load.
    assign store_codes = store && !stale && !load;

    // Gate the clock of each bin word
    // A word whose gate is shut sees no edge, so it needs no hold multiplexer.
    for (genvar b = 0; b < 8; b++) begin : g_bin
        logic n_int_clock, num_clock, den_clock, codes_clock, trim_clock;
        logic trim_written;

        // The genvar is sized in every compare, because Icarus 13 leaves the genvar of
        // the whole block unknown when a port expression compares it unsized.
        clock_gate u_n_int_gate (.clock(clk_ref_n), .enable(write_n_int && pointer == 3'(b)), .gated(n_int_clock));
        clock_gate u_num_gate   (.clock(clk_ref_n), .enable(write_num && pointer == 3'(b)),   .gated(num_clock));
        clock_gate u_den_gate   (.clock(clk_ref_n), .enable(write_den && pointer == 3'(b)),   .gated(den_clock));
        clock_gate u_codes_gate (.clock(clk_ref_n), .enable(store_codes && running == 3'(b)), .gated(codes_clock));

        // The trim takes a host write or the running trim when the codes are stored,
        // and a write wins, because it clears the flag at the same edge.
        assign trim_written = write_trim && pointer == 3'(b);

        clock_gate u_trim_gate (.clock(clk_ref_n), .enable(trim_written || (store_codes && running == 3'(b))),
                                .gated(trim_clock));

        always_ff @(posedge n_int_clock or negedge rst_n)
            if (!rst_n)
                n_int[b] <= 5'(RESET_N_INT);
            else
                n_int[b] <= port_wdata[4:0];

        always_ff @(posedge num_clock or negedge rst_n)
            if (!rst_n)
                num[b] <= 16'(RESET_NUM);
            else
                num[b] <= port_wdata;

        always_ff @(posedge den_clock or negedge rst_n)
            if (!rst_n)
                den[b] <= 16'(RESET_DEN);
            else
                den[b] <= port_wdata;

        always_ff @(posedge codes_clock or negedge rst_n)
            if (!rst_n) begin
                band[b]     <= 5'(RESET_BAND);
                integral[b] <= 10'(RESET_INTEGRAL);
            end else begin
                band[b]     <= band_code;
                integral[b] <= integral_code;
            end

        always_ff @(posedge trim_clock or negedge rst_n)
            if (!rst_n)
                trim[b] <= 3'(RESET_TRIM);
            else
                trim[b] <= trim_written ? port_wdata[2:0] : trim_code;
    end

    // Gate the clock of each gear word
    for (genvar s = 0; s < 2; s++) begin : g_set
        logic kp_high_clock, ki_high_clock, kp_low_clock, ki_low_clock;
        logic set_write;

        assign set_write = write_gear && gear_set == 1'(s);

        clock_gate u_kp_high_gate (.clock(clk_ref_n), .enable(set_write && !gear_low && !gear_ki), .gated(kp_high_clock));
        clock_gate u_ki_high_gate (.clock(clk_ref_n), .enable(set_write && !gear_low && gear_ki),  .gated(ki_high_clock));
        clock_gate u_kp_low_gate  (.clock(clk_ref_n), .enable(set_write && gear_low && !gear_ki),  .gated(kp_low_clock));
        clock_gate u_ki_low_gate  (.clock(clk_ref_n), .enable(set_write && gear_low && gear_ki),   .gated(ki_low_clock));

        always_ff @(posedge kp_high_clock or negedge rst_n)
            if (!rst_n)
                kp_high[s] <= 10'(KP_HIGH);
            else
                kp_high[s] <= port_wdata[9:0];

        always_ff @(posedge ki_high_clock or negedge rst_n)
            if (!rst_n)
                ki_high[s] <= 12'(KI_HIGH);
            else
                ki_high[s] <= port_wdata[11:0];

        always_ff @(posedge kp_low_clock or negedge rst_n)
            if (!rst_n)
                kp_low[s] <= (s == SET_FRAC) ? 10'(KP_LOW) : 10'(KP_LOW_INT);
            else
                kp_low[s] <= port_wdata[9:0];

        always_ff @(posedge ki_low_clock or negedge rst_n)
            if (!rst_n)
                ki_low[s] <= (s == SET_FRAC) ? 12'(KI_LOW) : 12'(KI_LOW_INT);
            else
                ki_low[s] <= port_wdata[11:0];
    end

    // Write the pointer, modes and flags
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            pointer <= '0;
            stale   <= 1'b0;
            frac    <= (RESET_FRAC != 0) ? 8'hff : 8'h00;
            valid   <= (RESET_RUNNING != 0) ? 8'b1 : 8'b0;
        end else begin
            if (load)
                stale <= 1'b0;
            else if (setting_taken && pointer == running)
                stale <= 1'b1;

            if (write_pointer)
                pointer <= port_wdata[2:0];
            if (write_mode)
                frac[pointer] <= port_wdata[0];

            // A setting write clears the flag even if the bin stores at the same edge
            for (int k = 0; k < 8; k++)
                if (setting_taken && pointer == 3'(k))
                    valid[k] <= 1'b0;
                else if (store_codes && running == 3'(k))
                    valid[k] <= 1'b1;
        end
    end

    // Copy the selected bin and the gears of its mode into the running settings
    clock_gate u_run_gate (.clock(clk_ref_n), .enable(load), .gated(run_clock));

    always_ff @(posedge run_clock or negedge rst_n) begin
        if (!rst_n) begin
            running     <= '0;
            run_n_int   <= 5'(RESET_N_INT);
            run_num     <= 16'(RESET_NUM);
            run_den     <= 16'(RESET_DEN);
            run_frac    <= (RESET_FRAC != 0);
            run_kp_high <= 10'(KP_HIGH);
            run_ki_high <= 12'(KI_HIGH);
            run_kp_low  <= (RESET_FRAC != 0) ? 10'(KP_LOW) : 10'(KP_LOW_INT);
            run_ki_low  <= (RESET_FRAC != 0) ? 12'(KI_LOW) : 12'(KI_LOW_INT);
        end else begin
            running     <= select;
            run_n_int   <= n_int[select];
            run_num     <= num[select];
            run_den     <= den[select];
            run_frac    <= frac[select];
            run_kp_high <= kp_high[frac[select]];
            run_ki_high <= ki_high[frac[select]];
            run_kp_low  <= kp_low[frac[select]];
            run_ki_low  <= ki_low[frac[select]];
        end
    end

    assign select_valid    = valid[select];
    assign select_band     = band[select];
    assign select_trim     = trim[select];
    assign select_integral = integral[select];
    assign running_valid   = valid[running];

    // Read the pointed bin or a gear
    always_comb begin
        bin_rdata = '0;
        if (gear_address)
            bin_rdata = gear_ki ? {4'b0, gear_ki_value} : {6'b0, gear_kp_value};
        else
            case (port_addr)
                ADDR_POINTER:  bin_rdata = {13'b0, pointer};
                ADDR_N_INT:    bin_rdata = {11'b0, pointed_n_int};
                ADDR_NUM:      bin_rdata = pointed_num;
                ADDR_DEN:      bin_rdata = pointed_den;
                ADDR_MODE:     bin_rdata = {15'b0, pointed_frac};
                ADDR_BAND:     bin_rdata = {11'b0, band[pointer]};
                ADDR_INTEGRAL: bin_rdata = {6'b0, integral[pointer]};
                ADDR_VALID:    bin_rdata = {15'b0, valid[pointer]};
                ADDR_TRIM:     bin_rdata = {13'b0, trim[pointer]};
                default: ;
            endcase
    end

endmodule
