// Start-up sequencer

module startup_seq #(
    parameter int RESET_RUNNING = 0,
    parameter int SETTLE_CYCLES = 32
) (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic lock,
    input  logic rail_low,
    input  logic rail_high,
    input  logic band_bottom,
    input  logic band_top,
    output logic load,
    output logic track,
    output logic div_run,
    output logic gear_high,
    output logic cal_fail
);

    typedef enum logic [1:0] {SETTLE, RELEASE, TRACK} state_t;

    localparam state_t RESET_STATE = (RESET_RUNNING != 0) ? TRACK : SETTLE;

    state_t     state;
    logic [5:0] count;

    // Hold the divider through the settle wait. Tracking starts one cycle after
    // the release, because the first reference edge after it sees no divider edge.
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state   <= RESET_STATE;
            count   <= '0;
            div_run <= (RESET_RUNNING != 0);
        end else begin
            case (state)
                SETTLE:
                    if (count == 6'(SETTLE_CYCLES - 1)) begin
                        state   <= RELEASE;
                        div_run <= 1'b1;
                    end else begin
                        count <= count + 6'd1;
                    end
                default:
                    state <= TRACK;
            endcase
        end
    end

    assign load      = (state == SETTLE);
    assign track     = (state == TRACK);
    assign gear_high = !lock;

    // Flag a code railed at the end of the band range
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            cal_fail <= 1'b0;
        else if (track && ((rail_low && band_bottom) || (rail_high && band_top)))
            cal_fail <= 1'b1;
    end

endmodule
