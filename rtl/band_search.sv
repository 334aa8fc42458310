// Band search

module band_search #(
    parameter int COUNT_GAIN  = 92,
    parameter int STEP_SETTLE = 4
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic [4:0]  n_int,
    input  logic [15:0] num,
    input  logic [15:0] den,
    input  logic        frac,
    input  logic [9:0]  count_value,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic [4:0]  band_code,
    output logic [9:0]  search_code,
    output logic [9:0]  preset_code
);

    localparam int CHECK_STEP   = 5;
    localparam int RECOUNT_STEP = 6;
    localparam int DIVIDE_STEP  = 7;

    logic [2:0]          step;
    logic [7:0]          cycle;
    logic [4:0]          sar, sar_next, bit_next;
    logic [4:0]          best_band, chosen_band;
    logic [10:0]         best_error;
    logic [9:0]          snapshot, measured;
    logic [7:0]          window;
    logic [3:0]          round_64, round_128;
    logic [8:0]          target_64, target_128, target;
    logic                slow;
    logic [9:0]          error;
    logic                nearer;
    logic signed [11:0]  residual;
    logic signed [19:0]  preset_raw;
    logic                preset_fails;
    logic                recount_low;
    logic                recount_fails;
    logic [9:0]          check_measured;
    logic signed [10:0]  span_raw;
    logic [9:0]          span;
    logic signed [11:0]  reach_raw;
    logic [9:0]          reach;
    logic [19:0]         remainder, trial;
    logic [8:0]          quotient;

    // Round scale·num/den, ties up
    function automatic logic [3:0] rounded(input logic [15:0] num_value, input logic [15:0] den_value,
                                           input int scale);
        logic [21:0] twice_num;
        logic [3:0]  quotient;
        twice_num = 22'(num_value) * 22'(2 * scale) + 22'(den_value);
        quotient  = '0;
        for (int k = 1; k <= scale; k++)
            if (22'(2 * k) * 22'(den_value) <= twice_num)
                quotient = quotient + 4'd1;
        return quotient;
    endfunction

    assign round_64  = rounded(num, den, 4);
    assign round_128 = rounded(num, den, 8);

    // Form the targets of both windows
    assign target_64  = {2'b0, n_int, 2'b0} + (frac ? 9'(round_64) : 9'd0);
    assign target_128 = {1'b0, n_int, 3'b0} + (frac ? 9'(round_128) : 9'd0);

    assign window   = (step < 3) ? 8'd64 : 8'd128;
    assign target   = (step < 3) ? target_64 : target_128;
    assign measured = count_value - snapshot;

    // Judge a count
    assign slow   = ({1'b0, measured} < {1'b0, target});
    assign error  = slow ? 10'(target) - measured : measured - 10'(target);
    assign nearer = ({1'b0, error} <= best_error);

    assign sar_next = slow ? band_code : sar;
    assign bit_next = 5'd8 >> step;

    // Keep the nearer band. Band 0 is never counted, so a search that drops
    // every bit takes it.
    assign chosen_band = (sar_next == 5'd0) ? 5'd0 :
                         nearer ? band_code : best_band;

    // Preset the integral code from the check count
    assign residual     = $signed({3'b0, target_128}) - $signed({2'b0, measured});
    assign preset_raw   = 20'sd512 + residual * 20'(COUNT_GAIN);
    assign preset_fails = (preset_raw < -20'(COUNT_GAIN)) || (preset_raw > 20'(1023 + COUNT_GAIN));

    // Judge the recount at the end code
    // The target is out of reach only when the end code misses it by more than one count.
    assign recount_low   = (search_code == 10'd1);
    assign recount_fails = recount_low ? (residual < -12'sd1) : (residual > 12'sd1);

    // Scale the recount by the band's own gain
    // The counts between the check and the recount span 511 codes, so the preset offset
    // is round(511 * reach / span), divided serially after the recount.
    assign span_raw  = recount_low ? $signed({1'b0, check_measured}) - $signed({1'b0, measured})
                                   : $signed({1'b0, measured}) - $signed({1'b0, check_measured});
    assign span      = (span_raw < 11'sd1) ? 10'd1 : span_raw[9:0];
    assign reach_raw = recount_low ? residual : -residual;
    assign reach     = (reach_raw < 12'sd0) ? 10'd0 :
                       (reach_raw > $signed({2'b0, span})) ? span : reach_raw[9:0];

    // Step through the search and the check count
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            busy           <= 1'b0;
            done           <= 1'b0;
            fail           <= 1'b0;
            step           <= '0;
            cycle          <= '0;
            sar            <= '0;
            band_code      <= 5'd16;
            best_band      <= 5'd16;
            best_error     <= '1;
            snapshot       <= '0;
            search_code    <= 10'd512;
            preset_code    <= 10'd512;
            check_measured <= '0;
            trial          <= '0;
            remainder      <= '0;
            quotient       <= '0;
        end else if (start) begin
            busy           <= 1'b1;
            done           <= 1'b0;
            fail           <= 1'b0;
            step           <= '0;
            cycle          <= '0;
            sar            <= '0;
            band_code      <= 5'd16;
            best_band      <= 5'd16;
            best_error     <= '1;
            search_code    <= 10'd512;
        end else if (!busy) begin
            done <= 1'b0;
        end else if (step == 3'(DIVIDE_STEP)) begin
            cycle <= cycle + 8'd1;

            // Take one quotient bit a cycle, then hand over the preset
            if (cycle == 8'd9) begin
                busy        <= 1'b0;
                done        <= 1'b1;
                fail        <= 1'b0;
                search_code <= 10'd512;
                preset_code <= recount_low ? 10'd1 + 10'(quotient) : 10'd1022 - 10'(quotient);
            end else begin
                trial    <= trial >> 1;
                quotient <= {quotient[7:0], remainder >= trial};
                if (remainder >= trial)
                    remainder <= remainder - trial;
            end
        end else begin
            cycle <= cycle + 8'd1;

            if (cycle == 8'(STEP_SETTLE - 1))
                snapshot <= count_value;

            if (cycle == 8'(STEP_SETTLE - 1) + window) begin
                cycle <= '0;
                if (step == 3'(CHECK_STEP) && preset_fails) begin
                    // Count again at the end code on the target's side
                    step           <= 3'(RECOUNT_STEP);
                    check_measured <= measured;
                    search_code    <= (residual < 0) ? 10'd1 : 10'd1022;
                end else if (step == 3'(RECOUNT_STEP) && recount_fails) begin
                    busy        <= 1'b0;
                    done        <= 1'b1;
                    fail        <= 1'b1;
                    search_code <= 10'd512;
                end else if (step == 3'(RECOUNT_STEP)) begin
                    step      <= 3'(DIVIDE_STEP);
                    trial     <= 20'({span, 1'b0}) << 8;
                    remainder <= 20'(reach) * 20'd1022 + 20'(span);
                    quotient  <= '0;
                end else if (step == 3'(CHECK_STEP)) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                    fail <= 1'b0;
                    // Keep the preset off the codes that read as a railed integral at band 0
                    preset_code <= (preset_raw < 20'sd1) ? 10'd1 :
                                   (preset_raw > 20'sd1022) ? 10'd1022 :
                                   preset_raw[9:0];
                end else begin
                    step <= step + 3'd1;
                    sar  <= sar_next;
                    if (nearer) begin
                        best_error <= {1'b0, error};
                        best_band  <= band_code;
                    end
                    band_code <= (step == 3'd4) ? chosen_band : (sar_next | bit_next);
                end
            end
        end
    end

endmodule
