// Start-up and relock sequencer

module startup_seq #(
    parameter int RESET_RUNNING  = 0,
    parameter int RESET_BAND     = 16,
    parameter int RESET_INTEGRAL = 512,
    parameter int RESET_TRIM     = 2,
    parameter int SETTLE_CYCLES  = 32,
    parameter int HOLD_CYCLES    = 16,
    // The integral of a target inside an end band can rail for a few cycles while
    // the loop pulls in, so only a rail that holds this long fails.
    parameter int RAIL_CYCLES    = 32
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       bin_go,
    input  logic       select_valid,
    input  logic [4:0] select_band,
    input  logic [2:0] select_trim,
    input  logic [9:0] select_integral,
    input  logic       early,
    input  logic       lock,
    input  logic       railed_end,
    input  logic [9:0] kp_high,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic [4:0] search_band,
    input  logic [2:0] search_trim,
    input  logic [9:0] search_code,
    input  logic [9:0] search_preset,
    output logic [2:0] state,
    output logic       go,
    output logic       load_bin,
    output logic       search_start,
    output logic       searching,
    output logic       load,
    output logic [4:0] load_band,
    output logic [9:0] load_integral,
    output logic [2:0] range_trim,
    output logic       track,
    output logic       capture_if_early,
    output logic       capture_if_late,
    output logic       relocked,
    output logic       div_run,
    output logic       gear_high,
    output logic       cal_fail
);

    localparam logic [2:0] SETTLE  = 3'd0;
    localparam logic [2:0] SEARCH  = 3'd1;
    localparam logic [2:0] HOLD    = 3'd2;
    localparam logic [2:0] RELEASE = 3'd3;
    localparam logic [2:0] TRACK   = 3'd4;
    localparam logic [2:0] FAIL    = 3'd5;

    localparam logic [2:0] RESET_STATE = (RESET_RUNNING != 0) ? TRACK : SETTLE;

    localparam int RAIL_BITS = $clog2(RAIL_CYCLES);
    localparam logic [RAIL_BITS-1:0] RAIL_LAST = RAIL_BITS'(RAIL_CYCLES - 1);

    logic       go_last;
    logic [5:0] count;
    logic [4:0] hold_band;
    logic [2:0] hold_trim, load_trim;
    logic [9:0] hold_integral;
    logic       stored, last_early;
    logic [2:0] same_run;
    logic [6:0] capture_age;
    logic       turn_allowed, capture_open, decided;
    logic [2:0] run_longer;
    logic [4:0] idle_outcome, early_outcome, late_outcome, outcome;
    logic [9:0] preset_low, preset_high, preset_kept;
    logic [RAIL_BITS-1:0] rail_run;

    // Take bin_go on its rising edge
    // go_last resets high, so a press needs bin_go low first after reset.
    assign go = bin_go && !go_last;

    // The running bin is copied on bin_go, and at the end of the settle wait
    // so that bin 0 can be programmed after reset.
    assign load_bin     = go || (state == SETTLE && count == 6'(SETTLE_CYCLES - 1));
    assign search_start = load_bin && !(go && select_valid);

    // Keep a preset in an end band one high-gear step off the rail
    // From a preset nearer the rail, a first run of early decisions in band 0 (or late
    // ones in band 31) saturates the proportional step and rails the integral.
    assign preset_low  = kp_high + 10'd1;
    assign preset_high = 10'd1022 - kp_high;
    assign preset_kept = (search_band == 5'd0 && search_preset < preset_low)   ? preset_low :
                         (search_band == 5'd31 && search_preset > preset_high) ? preset_high :
                                                                                 search_preset;

    // Step the sequence. Tracking starts one cycle after the release, because
    // the first reference edge after it sees no divider edge.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            go_last       <= 1'b1;
            state         <= RESET_STATE;
            count         <= '0;
            div_run       <= (RESET_RUNNING != 0);
            hold_band     <= 5'(RESET_BAND);
            hold_trim     <= 3'(RESET_TRIM);
            hold_integral <= 10'(RESET_INTEGRAL);
        end else begin
            go_last <= bin_go;

            if (go && select_valid) begin
                state         <= HOLD;
                count         <= '0;
                div_run       <= 1'b0;
                hold_band     <= select_band;
                hold_trim     <= select_trim;
                hold_integral <= select_integral;
            end else if (search_start) begin
                state   <= SEARCH;
                count   <= '0;
                div_run <= 1'b1;
            end else begin
                case (state)
                    SETTLE:
                        count <= count + 6'd1;
                    SEARCH:
                        if (search_done) begin
                            count         <= '0;
                            div_run       <= 1'b0;
                            hold_band     <= search_band;
                            hold_trim     <= search_trim;
                            hold_integral <= preset_kept;
                            state         <= search_fail ? FAIL : HOLD;
                        end
                    HOLD:
                        if (count == 6'(HOLD_CYCLES - 1)) begin
                            state   <= RELEASE;
                            div_run <= 1'b1;
                        end else begin
                            count <= count + 6'd1;
                        end
                    RELEASE:
                        state <= TRACK;
                    default: ;
                endcase
            end
        end
    end

    // Hold the integral after a stored-code release until the decision turns
    // A release error of up to 8 DCO cycles can leave nearly half a period, which
    // takes about 60 one-sided cycles to slew out at the slow corner even with the
    // doubled step, and the integral would wind up meanwhile. Near
    // half a period of phase error the first decisions flip with the wrap and the
    // modulator's dither, so in the first 16 cycles only a turn after 4 equal
    // decisions ends the capture. Later any turn ends it, and a capture with no
    // turn ends after 128 cycles.
    // early settles about 1 ns after the rising edge, so the capture is worked out
    // from registers for either decision, and early only selects.
    assign turn_allowed     = same_run >= 3'd4 || capture_age >= 7'd16;
    assign capture_open     = track && stored && capture_age != 7'd127;
    assign capture_if_early = capture_open && !(!last_early && turn_allowed);
    assign capture_if_late  = capture_open && !(last_early && turn_allowed);

    // Count equal decisions for either decision
    assign run_longer = (same_run != 3'd7) ? same_run + 3'd1 : same_run;

    // Next stored, same_run and last_early for either decision
    assign decided       = track && !go;
    assign idle_outcome  = {go ? select_valid : stored, 3'd0, last_early};
    assign early_outcome = decided ? {capture_if_early, last_early ? run_longer : 3'd1, 1'b1} : idle_outcome;
    assign late_outcome  = decided ? {capture_if_late, last_early ? 3'd1 : run_longer, 1'b0} : idle_outcome;

    decision_select #(
        .WIDTH (5)
    ) u_select (
        .early    (early),
        .if_early (early_outcome),
        .if_late  (late_outcome),
        .chosen   (outcome)
    );

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            stored      <= 1'b0;
            relocked    <= 1'b0;
            same_run    <= '0;
            capture_age <= '0;
            last_early  <= 1'b0;
        end else begin
            {stored, same_run, last_early} <= outcome;
            if (go) begin
                relocked    <= select_valid;
                capture_age <= '0;
            end else if (!track) begin
                if (search_start)
                    relocked <= 1'b0;
                capture_age <= '0;
            end else begin
                // Clear relocked at the first shift, so that a shift after a loss of
                // lock takes the mean code and stale stored codes cannot bring it back.
                if (lock)
                    relocked <= 1'b0;
                if (capture_age != 7'd127)
                    capture_age <= capture_age + 7'd1;
            end
        end
    end

    assign searching = (state == SEARCH);
    assign track     = (state == TRACK);
    assign gear_high = !lock;

    // Choose the codes that the filter loads
    always_comb begin
        load          = 1'b1;
        load_band     = hold_band;
        load_trim     = hold_trim;
        load_integral = hold_integral;
        case (state)
            SETTLE: begin
                load_band     = 5'd16;
                load_trim     = 3'(RESET_TRIM);
                load_integral = 10'd512;
            end
            SEARCH: begin
                load_band     = search_band;
                load_trim     = search_trim;
                load_integral = search_code;
            end
            HOLD: ;
            default: load = 1'b0;
        endcase
    end

    // Drive the trim with every load, so that it reaches the DCO with the band
    always_ff @(negedge clk_ref or negedge rst_n)
        if (!rst_n)
            range_trim <= 3'(RESET_TRIM);
        else if (load)
            range_trim <= load_trim;

    // Count tracking cycles with the integral railed at the end of the band range
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            rail_run <= '0;
        else if (go || !track || !railed_end)
            rail_run <= '0;
        else if (rail_run != RAIL_LAST)
            rail_run <= rail_run + 1'b1;
    end

    // Flag a failed check or an integral that stays railed at the end of the band range
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            cal_fail <= 1'b0;
        else if (go)
            cal_fail <= 1'b0;
        else if ((state == SEARCH && search_done && search_fail)
                 || (track && railed_end && rail_run == RAIL_LAST))
            cal_fail <= 1'b1;
    end

endmodule
