// Divider edge counter

module freq_counter #(
    parameter int WIDTH = 10
) (
    input  logic             div_clk,
    input  logic             clk_ref,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] binary, binary_next;
    logic [WIDTH-1:0] gray, gray_meta, gray_sync;

    // Count div_out edges in Gray code
    // The reset is released while the divider is held, except on a running
    // start, where the first count may be lost. The search comes later.
    assign binary_next = binary + 1'b1;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary_next;
            gray   <= binary_next ^ (binary_next >> 1);
        end
    end

    // Bring the count into the reference domain
    always_ff @(negedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end
    end

    // Convert back to binary
    always_comb begin
        for (int i = 0; i < WIDTH; i++)
            count[i] = ^(gray_sync >> i);
    end

endmodule
