// Co-simulation wrapper of the control logic

`timescale 1ps/1fs

module ctrl_cosim #(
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
    parameter int COUNT_GAIN     = 92,
    parameter int COARSE_UNIT    = 341
) (
    input  logic [3:0]  in_vec,
    output logic [13:0] out_vec3,
    output logic [31:0] out_vec2,
    output logic [31:0] out_vec1,
    output logic [31:0] out_vec0
);

    logic        rst_n, clk_ref, early, div_clk;
    logic [30:0] band;
    logic [2:0]  range_trim;
    logic [62:0] fine_msb;
    logic [3:0]  fine_lsb;
    logic [3:0]  p;
    logic        div_run, lock, lol, cal_fail, gear_high;
    logic [15:0] reg_rdata;

    assign {rst_n, clk_ref, early, div_clk} = in_vec;

    // The Icarus shim of ngspice carries at most 32 bits a port, so out_vec
    // leaves in four ports. Their concatenation keeps the SPICE bit order.
    logic [109:0] out_vec;

    assign out_vec = {lock, lol, cal_fail, gear_high, div_run, p, range_trim, fine_lsb, fine_msb, band};
    assign {out_vec3, out_vec2, out_vec1, out_vec0} = out_vec;

    // The register port is idle in co-simulation, and the presets come in as parameters.
    arubang_ctrl #(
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
        .COUNT_GAIN     (COUNT_GAIN),
        .COARSE_UNIT    (COARSE_UNIT)
    ) u_ctrl (
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .early      (early),
        .div_clk    (div_clk),
        .bin_sel    (3'd0),
        .bin_go     (1'b0),
        .reg_addr   (6'd0),
        .reg_wdata  (16'd0),
        .reg_we     (1'b0),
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

endmodule
