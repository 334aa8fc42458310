// Second-order modulator

module dsm2 (
    input  logic              div_clk,
    input  logic              rst_n,
    input  logic              run,
    input  logic              frac,
    input  logic [4:0]        n_int,
    input  logic [15:0]       num,
    input  logic [15:0]       den,
    output logic [3:0]        p
);

    logic signed [18:0] err_1, err_2;
    logic signed [18:0] den_s;
    logic signed [18:0] sum;
    logic signed [18:0] err_next;
    logic signed [2:0]  y_next, y;
    logic signed [6:0]  ratio;
    logic               clear_n;

    // In normal operation the clear is released while the divider is held and
    // div_clk is stopped, so this domain needs no reset synchronizer.
    assign clear_n = rst_n & run;

    // Add the shaped error of the last two cycles
    assign den_s = $signed({3'b000, den});
    assign sum   = $signed({3'b000, num}) + (err_1 <<< 1) - err_2;

    // Quantize to -1 .. +2
    always_comb begin
        if (sum < 0) begin
            y_next   = -3'sd1;
            err_next = sum + den_s;
        end else if (sum < den_s) begin
            y_next   = 3'sd0;
            err_next = sum;
        end else if (sum < (den_s <<< 1)) begin
            y_next   = 3'sd1;
            err_next = sum - den_s;
        end else begin
            y_next   = 3'sd2;
            err_next = sum - (den_s <<< 1);
        end
    end

    // Step once a division
    always_ff @(posedge div_clk or negedge clear_n) begin
        if (!clear_n) begin
            err_1 <= '0;
            err_2 <= '0;
            y     <= '0;
        end else if (!frac || den == '0) begin
            err_1 <= '0;
            err_2 <= '0;
            y     <= '0;
        end else begin
            err_1 <= err_next;
            err_2 <= err_1;
            y     <= y_next;
        end
    end

    // Form the program word, saturated to the divider range
    assign ratio = $signed({2'b00, n_int}) + 7'(y) - 7'sd16;

    assign p = (ratio < 0) ? 4'd0 :
               (ratio > 7'sd15) ? 4'd15 :
               ratio[3:0];

endmodule
