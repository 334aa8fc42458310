// Lock detector

module lock_detect #(
    parameter int LOCK_CYCLES = 32,
    // Whole LSBs, about five high-gear integral steps, wide enough for the
    // integral's dither in the high gear but narrower than a 32-cycle pull-in
    parameter int LOCK_WINDOW = 8,
    parameter int LOSS_RUN    = 16,
    // The low gear returns the high gear's limit cycle only after more than
    // LOSS_RUN equal decisions, so the run rule waits after the shift.
    parameter int LOSS_BLANK  = 64
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       track,
    input  logic       early,
    input  logic [9:0] integral_code,
    input  logic [9:0] fine_code,
    input  logic       capture,
    input  logic       railed,
    output logic       lock,
    output logic       lol,
    output logic       shift,
    output logic [15:0] shift_integral
);

    logic [9:0] anchor;
    logic [5:0] count;
    logic [4:0] run_length;
    logic       last_early;
    logic [9:0] distance;
    logic       in_window;
    logic       run_full;
    logic [6:0] blank;
    logic [14:0] code_sum, code_total;

    // Compare with the code where the count started
    assign distance  = (integral_code > anchor) ? integral_code - anchor : anchor - integral_code;
    assign in_window = (distance <= 10'(LOCK_WINDOW));

    // Count equal decisions in a row, from the end of the blank on
    assign run_full = (early == last_early) && (run_length >= 5'(LOSS_RUN - 1));

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            last_early <= 1'b0;
            run_length <= '0;
        end else if (!track) begin
            run_length <= '0;
        end else if (blank != '0) begin
            last_early <= early;
            run_length <= 5'd1;
        end else begin
            last_early <= early;
            if (early != last_early)
                run_length <= 5'd1;
            else if (run_length < 5'(LOSS_RUN))
                run_length <= run_length + 5'd1;
        end
    end

    // Centre the integral on the mean fine code at the shift
    // The high gear's duty leaves the integral up to about 10 LSB off the code
    // that the loop needs, more than the low gear returns within the blank.
    assign code_total     = code_sum + 15'(fine_code);
    assign shift          = track && !lock && in_window && !capture && count == 6'(LOCK_CYCLES - 1);
    assign shift_integral = {code_total, 1'b0};

    // Declare and drop lock
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            anchor   <= '0;
            count    <= '0;
            code_sum <= '0;
            lock     <= 1'b0;
            lol      <= 1'b0;
            blank    <= '0;
        end else if (!track) begin
            anchor   <= integral_code;
            count    <= '0;
            code_sum <= '0;
            lock     <= 1'b0;
            lol      <= 1'b0;
            blank    <= '0;
        end else if (lock) begin
            if (blank != '0)
                blank <= blank - 7'd1;
            if ((run_full && blank == '0) || railed) begin
                anchor   <= integral_code;
                count    <= '0;
                code_sum <= '0;
                lock     <= 1'b0;
                lol      <= 1'b1;
            end
        end else if (!in_window || capture) begin
            anchor   <= integral_code;
            count    <= '0;
            code_sum <= '0;
        end else if (count == 6'(LOCK_CYCLES - 1)) begin
            lock  <= 1'b1;
            lol   <= 1'b0;
            blank <= 7'(LOSS_BLANK);
        end else begin
            count    <= count + 6'd1;
            code_sum <= code_total;
        end
    end

endmodule
