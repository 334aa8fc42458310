// Bang-bang loop filter

module loop_filter #(
    parameter int RESET_BAND     = 16,
    parameter int RESET_INTEGRAL = 512,
    parameter int COARSE_UNIT    = 341
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        track,
    input  logic        load,
    input  logic [4:0]  load_band,
    input  logic [9:0]  load_integral,
    input  logic        early,
    input  logic        gear_high,
    input  logic        boost,
    input  logic        shift,
    input  logic [15:0] shift_integral,
    input  logic [9:0]  kp_high,
    input  logic [11:0] ki_high,
    input  logic [9:0]  kp_low,
    input  logic [11:0] ki_low,
    output logic [4:0]  band_code,
    output logic [30:0] band,
    output logic [9:0]  integral_code,
    output logic [9:0]  fine_code,
    output logic [62:0] fine_msb,
    output logic [3:0]  fine_lsb,
    output logic        rail_low,
    output logic        rail_high
);

    // The integral carries six fractional bits, so Ki is in 1/64 LSB.
    localparam int FRACTION = 6;
    localparam logic [15:0] INTEGRAL_MAX = 16'hffff;

    logic [15:0]        integral;
    logic [9:0]         kp;
    logic [11:0]        ki;
    logic signed [17:0] integral_step;
    logic [15:0]        integral_next;
    logic [9:0]         step_code;
    logic [10:0]        twice_kp;
    logic               nudge_down, nudge_up;
    logic signed [17:0] nudged_step;
    logic [15:0]        integral_nudged;
    logic [4:0]         band_next;
    logic [10:0]        kp_step;
    logic signed [12:0] code_sum;
    logic [9:0]         code_next;

    // Select the gear
    assign kp = gear_high ? kp_high : kp_low;
    assign ki = gear_high ? ki_high : ki_low;

    // Step the integral, saturated
    assign integral_step = early ? $signed({2'b00, integral}) - $signed({6'b0, ki})
                                 : $signed({2'b00, integral}) + $signed({6'b0, ki});

    assign integral_next = (integral_step < 0) ? '0 :
                           (integral_step > $signed({2'b00, INTEGRAL_MAX})) ? INTEGRAL_MAX :
                           integral_step[15:0];

    // Nudge the band within two proportional steps of a rail
    assign step_code  = integral_next[15:FRACTION];
    assign twice_kp   = {kp, 1'b0};
    assign nudge_down = ({1'b0, step_code} <= twice_kp) && (band_code != 5'd0);
    assign nudge_up   = !nudge_down && ({2'b0, step_code} + {1'b0, twice_kp} >= 12'd1023) && (band_code != 5'd31);

    assign nudged_step = nudge_down ? $signed({2'b00, integral_next}) + $signed(18'(COARSE_UNIT << FRACTION)) :
                         nudge_up   ? $signed({2'b00, integral_next}) - $signed(18'(COARSE_UNIT << FRACTION)) :
                                      $signed({2'b00, integral_next});

    assign integral_nudged = (nudged_step < 0) ? '0 :
                             (nudged_step > $signed({2'b00, INTEGRAL_MAX})) ? INTEGRAL_MAX :
                             nudged_step[15:0];

    assign band_next = nudge_down ? band_code - 5'd1 :
                       nudge_up   ? band_code + 5'd1 :
                                    band_code;

    // Add the proportional step, doubled by boost, saturated
    assign kp_step  = boost ? twice_kp : {1'b0, kp};
    assign code_sum = early ? $signed({3'b000, integral_nudged[15:FRACTION]}) - $signed({2'b00, kp_step})
                            : $signed({3'b000, integral_nudged[15:FRACTION]}) + $signed({2'b00, kp_step});

    assign code_next = (code_sum < 0) ? '0 :
                       (code_sum > 13'sd1023) ? 10'd1023 :
                       code_sum[9:0];

    // Decode the DAC lines
    function automatic logic [62:0] fine_thermometer(input logic [9:0] code);
        for (int i = 0; i < 63; i++)
            fine_thermometer[i] = (i < code[9:4]);
    endfunction

    function automatic logic [30:0] band_thermometer(input logic [4:0] code);
        for (int i = 0; i < 31; i++)
            band_thermometer[i] = (i < code);
    endfunction

    // Register the codes. The DAC and band lines come straight from flops to
    // avoid decoder glitches in the ring current.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            integral  <= 16'(RESET_INTEGRAL) << FRACTION;
            fine_code <= 10'(RESET_INTEGRAL);
            fine_msb  <= fine_thermometer(10'(RESET_INTEGRAL));
            fine_lsb  <= 4'(RESET_INTEGRAL);
            band_code <= 5'(RESET_BAND);
            band      <= band_thermometer(5'(RESET_BAND));
        end else if (load) begin
            integral  <= {load_integral, {FRACTION{1'b0}}};
            fine_code <= load_integral;
            fine_msb  <= fine_thermometer(load_integral);
            fine_lsb  <= load_integral[3:0];
            band_code <= load_band;
            band      <= band_thermometer(load_band);
        end else if (track) begin
            integral  <= shift ? shift_integral : integral_nudged;
            fine_code <= code_next;
            fine_msb  <= fine_thermometer(code_next);
            fine_lsb  <= code_next[3:0];
            band_code <= band_next;
            band      <= band_thermometer(band_next);
        end
    end

    assign integral_code = integral[15:FRACTION];
    assign rail_low      = (integral == '0);
    assign rail_high     = (integral == INTEGRAL_MAX);

endmodule
