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
    output logic [2:0]  trim_code,
    output logic [9:0]  search_code,
    output logic [9:0]  preset_code
);

    localparam int LAST_STEP    = 5;
    localparam int CHECK_STEP   = 6;
    localparam int RECOUNT_STEP = 7;
    localparam int DIVIDE_STEP  = 8;

    localparam logic [5:0] CODE_MAX = 6'd59;

    // A residual of this size fails the check at either sign
    localparam int PRESET_LIMIT = (512 + COUNT_GAIN) / COUNT_GAIN + 1;
    localparam int NEAR_WIDTH   = $clog2(PRESET_LIMIT + 1) + 1;
    localparam int PRESET_WIDTH = $clog2(1024 + PRESET_LIMIT * COUNT_GAIN) + 1;

    logic [3:0]          step;
    logic [7:0]          cycle;
    logic [5:0]          sar, sar_next, probe, probe_next;
    logic [5:0]          code, best_code, chosen_code, code_next;
    logic [4:0]          band_next;
    logic [2:0]          trim_next;
    logic [11:0]         best_distance;
    logic [9:0]          count, snapshot, measured, check_measured;
    logic                short_window, middle_window;
    logic [7:0]          window_end;
    logic [3:0]          fraction;
    logic [1:0]          round_32;
    logic [2:0]          round_64;
    logic [3:0]          round_128;
    logic [8:0]          target_32, target_64, target_128, target;
    logic signed [10:0]  residual, residual_negated;
    logic                slow;
    logic [9:0]          error;
    logic [11:0]         distance;
    logic                nearer;
    logic signed [NEAR_WIDTH-1:0]   residual_near;
    logic signed [PRESET_WIDTH-1:0] preset_raw;
    logic                preset_fails;
    logic                recount_low;
    logic                recount_fails;
    logic [9:0]          span_from, span_to;
    logic signed [10:0]  span_raw;
    logic [9:0]          span;
    logic signed [10:0]  reach_raw;
    logic [9:0]          reach, recount_reach;
    logic [19:0]         dividend;
    logic [15:0]         remainder;
    logic [8:0]          quotient;
    logic                first;
    logic [15:0]         divisor, subtrahend;
    logic [16:0]         partial;
    logic [17:0]         difference;
    logic                take;
    logic [9:0]          offset;

    // Split a search code into its trim and band
    // A trim step is four band units, so codes 14 to 45 land on bands 14 to 17.
    function automatic logic [7:0] split(input logic [5:0] value);
        logic [2:0] trim;
        if (value < 6'd14)
            trim = 3'd0;
        else if (value > 6'd45)
            trim = 3'd7;
        else
            trim = 3'((value - 6'd14) >> 2);
        return {trim, 5'(value - {1'b0, trim, 2'b00})};
    endfunction

    // Round 2·num/den, 4·num/den and 8·num/den from q = floor(16·num/den), ties up
    // The first quotient bit is num >= den, which saturates q at 15.
    assign fraction  = quotient[4] ? 4'd15 : quotient[3:0];
    assign round_32  = 2'((5'(fraction) + 5'd4) >> 3);
    assign round_64  = 3'((5'(fraction) + 5'd2) >> 2);
    assign round_128 = 4'((5'(fraction) + 5'd1) >> 1);

    // Count 32 cycles in steps 0 and 1, 64 in steps 2 and 3, and 128 from step 4 on
    assign short_window  = (step < 4'd2);
    assign middle_window = (step == 4'd2 || step == 4'd3);
    assign window_end    = short_window  ? 8'(STEP_SETTLE + 32) :
                           middle_window ? 8'(STEP_SETTLE + 64) : 8'(STEP_SETTLE + 128);
    assign target        = short_window  ? target_32 :
                           middle_window ? target_64 : target_128;

    // Judge a count by its residual, target minus count
    // Distances are compared on the scale of the 128-cycle windows, so a 32-cycle
    // distance counts four times and a 64-cycle distance twice.
    assign residual_negated = -residual;
    assign slow             = (residual > 11'sd0);
    assign error            = slow ? 10'(residual) : 10'(residual_negated);
    assign distance         = short_window  ? {error, 2'b00} :
                              middle_window ? {1'b0, error, 1'b0} : {2'b00, error};
    assign nearer           = (distance <= best_distance);

    // Bisect the code from bit 5 down, applying the probe limited to the last code
    assign probe      = sar | (6'd32 >> step);
    assign sar_next   = slow ? probe : sar;
    assign probe_next = sar_next | (6'd16 >> step);

    // Keep the nearest counted code. Code 0 is never counted, so a search that drops
    // every bit takes it.
    assign chosen_code = (sar_next == 6'd0) ? 6'd0 :
                         nearer ? code : best_code;
    assign code_next   = (step == 4'(LAST_STEP)) ? chosen_code :
                         (probe_next > CODE_MAX) ? CODE_MAX : probe_next;
    assign {trim_next, band_next} = split(code_next);

    // Preset the integral code from the check count
    // Only a residual within the limit can give a preset in range, so the product
    // is formed from the residual clipped to it.
    assign residual_near = (residual < 11'(-PRESET_LIMIT)) ? NEAR_WIDTH'(-PRESET_LIMIT) :
                           (residual > 11'(PRESET_LIMIT))  ? NEAR_WIDTH'(PRESET_LIMIT) :
                           NEAR_WIDTH'(residual);
    assign preset_raw    = PRESET_WIDTH'(512) + residual_near * PRESET_WIDTH'(COUNT_GAIN);
    assign preset_fails  = (preset_raw < PRESET_WIDTH'(-COUNT_GAIN)) || (preset_raw > PRESET_WIDTH'(1023 + COUNT_GAIN));

    // Judge the recount at the end code
    // The target is out of reach only when the end code misses it by more than one count.
    assign recount_low   = (search_code == 10'd1);
    assign recount_fails = recount_low ? (residual < -11'sd1) : (residual > 11'sd1);

    // Scale the recount by the band's own gain
    // The counts between the check and the recount span 511 codes, so the preset offset
    // is round(511 * reach / span), divided serially after the recount.
    assign span_from = recount_low ? check_measured : measured;
    assign span_to   = recount_low ? measured : check_measured;
    assign span_raw  = $signed({1'b0, span_from}) - $signed({1'b0, span_to});
    assign span      = (span_raw < 11'sd1) ? 10'd1 : span_raw[9:0];
    assign reach_raw = recount_low ? residual : residual_negated;
    assign reach     = (reach_raw < 11'sd0) ? 10'd0 :
                       (reach_raw > $signed({1'b0, span})) ? span : reach_raw[9:0];

    // Move the end code toward mid-scale by the quotient, with 1022 - q taken as ~(q + 1)
    assign offset = 10'(quotient) + 10'd1;

    // Divide serially, one quotient bit a cycle
    // The search starts with q = floor(16·num/den) in cycles 0 to 4 of its first step,
    // one cycle after start because the bin's settings load with it. Cycle 0 compares
    // num with den and keeps den, so that later changes of den are not seen. After a
    // recount, cycles 1 to 9 of the division step take the preset offset
    // floor((1022·reach + span) / (2·span)). The low dividend bits shift out of the
    // quotient register as the quotient bits shift in.
    assign first      = (step == 4'd0 && cycle == 8'd0);
    assign dividend   = 20'({recount_reach, divisor[10:1]}) - 20'({recount_reach, 1'b0});
    assign partial    = first ? {1'b0, num} : {remainder, quotient[8]};
    assign subtrahend = first ? den : divisor;
    assign difference = {1'b0, partial} - {2'b0, subtrahend};
    assign take       = !difference[17];

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            divisor   <= '0;
            remainder <= '0;
            quotient  <= '0;
        end else if (busy && !start) begin
            if (first)
                divisor <= den;
            else if (step == 4'(RECOUNT_STEP) && cycle == window_end + 8'd1)
                divisor <= 16'({span, 1'b0});

            if (step == 4'(DIVIDE_STEP) && cycle == 8'd0) begin
                remainder <= 16'(dividend[19:9]);
                quotient  <= dividend[8:0];
            end else if ((step == 4'd0 && cycle <= 8'd4) || (step == 4'(DIVIDE_STEP) && cycle <= 8'd9)) begin
                remainder <= take ? difference[15:0] : partial[15:0];
                quotient  <= first ? {8'd0, take} : {quotient[7:0], take};
            end
        end
    end

    // Step through the search and the check count
    // The count is registered after its Gray decode, and the difference of two counts
    // and its residual one cycle later, so a step judges its count two cycles after the
    // window ends.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            busy           <= 1'b0;
            done           <= 1'b0;
            fail           <= 1'b0;
            step           <= '0;
            cycle          <= '0;
            sar            <= '0;
            code           <= 6'd32;
            band_code      <= 5'd16;
            trim_code      <= 3'd4;
            best_code      <= 6'd32;
            best_distance  <= '1;
            count          <= '0;
            snapshot       <= '0;
            measured       <= '0;
            residual       <= '0;
            target_32      <= '0;
            target_64      <= '0;
            target_128     <= '0;
            search_code    <= 10'd512;
            preset_code    <= 10'd512;
            check_measured <= '0;
            recount_reach  <= '0;
        end else begin
            count <= count_value;

            if (start) begin
                busy          <= 1'b1;
                done          <= 1'b0;
                fail          <= 1'b0;
                step          <= '0;
                cycle         <= '0;
                sar           <= '0;
                code          <= 6'd32;
                band_code     <= 5'd16;
                trim_code     <= 3'd4;
                best_code     <= 6'd32;
                best_distance <= '1;
                search_code   <= 10'd512;
            end else if (!busy) begin
                done <= 1'b0;
            end else if (step == 4'(DIVIDE_STEP)) begin
                cycle <= cycle + 8'd1;

                // Hand over the preset after the last quotient bit
                if (cycle == 8'd10) begin
                    busy        <= 1'b0;
                    done        <= 1'b1;
                    fail        <= 1'b0;
                    search_code <= 10'd512;
                    preset_code <= recount_low ? offset : ~offset;
                end
            end else begin
                cycle <= cycle + 8'd1;

                // Form the targets once q is in
                if (step == 4'd0 && cycle == 8'd5) begin
                    target_32  <= {3'b0, n_int, 1'b0} + (frac ? 9'(round_32) : 9'd0);
                    target_64  <= {2'b0, n_int, 2'b0} + (frac ? 9'(round_64) : 9'd0);
                    target_128 <= {1'b0, n_int, 3'b0} + (frac ? 9'(round_128) : 9'd0);
                end

                // Count over the window
                if (cycle == 8'(STEP_SETTLE))
                    snapshot <= count;

                if (cycle == window_end) begin
                    measured <= count - snapshot;
                    residual <= $signed({2'b0, target}) - $signed({1'b0, count - snapshot});
                end

                if (cycle == window_end + 8'd1) begin
                    cycle <= '0;
                    if (step == 4'(CHECK_STEP) && preset_fails) begin
                        // Count again at the end code on the target's side
                        step           <= 4'(RECOUNT_STEP);
                        check_measured <= measured;
                        search_code    <= (residual < 0) ? 10'd1 : 10'd1022;
                    end else if (step == 4'(RECOUNT_STEP) && recount_fails) begin
                        busy        <= 1'b0;
                        done        <= 1'b1;
                        fail        <= 1'b1;
                        search_code <= 10'd512;
                    end else if (step == 4'(RECOUNT_STEP)) begin
                        step          <= 4'(DIVIDE_STEP);
                        recount_reach <= reach;
                    end else if (step == 4'(CHECK_STEP)) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                        fail <= 1'b0;
                        // Keep the preset off the codes that read as a railed integral at band 0
                        preset_code <= (preset_raw < PRESET_WIDTH'(1)) ? 10'd1 :
                                       (preset_raw > PRESET_WIDTH'(1022)) ? 10'd1022 :
                                       preset_raw[9:0];
                    end else begin
                        step      <= step + 4'd1;
                        sar       <= sar_next;
                        code      <= code_next;
                        band_code <= band_next;
                        trim_code <= trim_next;
                        if (nearer) begin
                            best_distance <= distance;
                            best_code     <= code;
                        end
                    end
                end
            end
        end
    end

endmodule
