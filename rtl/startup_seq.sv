// Start-up and relock sequencer

module startup_seq #(
    parameter int RESET_RUNNING  = 0,
    parameter int RESET_BAND     = 16,
    parameter int RESET_INTEGRAL = 512,
    parameter int SETTLE_CYCLES  = 32,
    parameter int HOLD_CYCLES    = 16
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       bin_go,
    input  logic       select_valid,
    input  logic [4:0] select_band,
    input  logic [9:0] select_integral,
    input  logic       early,
    input  logic       lock,
    input  logic       railed_end,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic [4:0] search_band,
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
    output logic       track,
    output logic       capture,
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

    logic       go_last;
    logic [5:0] count;
    logic [4:0] hold_band;
    logic [9:0] hold_integral;
    logic       stored, last_early;
    logic [2:0] same_run;
    logic [6:0] capture_age;

    // Take bin_go on its rising edge
    assign go = bin_go && !go_last;

    // The running bin is copied on bin_go, and at the end of the settle wait
    // so that bin 0 can be programmed after reset.
    assign load_bin     = go || (state == SETTLE && count == 6'(SETTLE_CYCLES - 1));
    assign search_start = load_bin && !(go && select_valid);

    // Step the sequence. Tracking starts one cycle after the release, because
    // the first reference edge after it sees no divider edge.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            go_last       <= 1'b0;
            state         <= RESET_STATE;
            count         <= '0;
            div_run       <= (RESET_RUNNING != 0);
            hold_band     <= 5'(RESET_BAND);
            hold_integral <= 10'(RESET_INTEGRAL);
        end else begin
            go_last <= bin_go;

            if (go && select_valid) begin
                state         <= HOLD;
                count         <= '0;
                div_run       <= 1'b0;
                hold_band     <= select_band;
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
                            hold_integral <= search_preset;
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
    assign capture = track && stored
                     && !((early != last_early && (same_run >= 3'd4 || capture_age >= 7'd16))
                          || capture_age == 7'd127);

    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            stored      <= 1'b0;
            relocked    <= 1'b0;
            same_run    <= '0;
            capture_age <= '0;
            last_early  <= 1'b0;
        end else if (go) begin
            stored      <= select_valid;
            relocked    <= select_valid;
            same_run    <= '0;
            capture_age <= '0;
        end else if (!track) begin
            if (search_start)
                relocked <= 1'b0;
            same_run    <= '0;
            capture_age <= '0;
        end else begin
            if (!capture)
                stored <= 1'b0;
            if (early != last_early)
                same_run <= 3'd1;
            else if (same_run != 3'd7)
                same_run <= same_run + 3'd1;
            if (capture_age != 7'd127)
                capture_age <= capture_age + 7'd1;
            last_early <= early;
        end
    end

    assign searching = (state == SEARCH);
    assign track     = (state == TRACK);
    assign gear_high = !lock;

    // Choose the codes that the filter loads
    always_comb begin
        load          = 1'b1;
        load_band     = hold_band;
        load_integral = hold_integral;
        case (state)
            SETTLE: begin
                load_band     = 5'd16;
                load_integral = 10'd512;
            end
            SEARCH: begin
                load_band     = search_band;
                load_integral = search_code;
            end
            HOLD: ;
            default: load = 1'b0;
        endcase
    end

    // Flag a failed check or an integral railed at the end of the band range
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            cal_fail <= 1'b0;
        else if (go)
            cal_fail <= 1'b0;
        else if ((state == SEARCH && search_done && search_fail) || (track && railed_end))
            cal_fail <= 1'b1;
    end

endmodule
