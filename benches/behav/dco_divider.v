// Behavioural DCO and divider

`timescale 1ps/1fs

module dco_divider #(
    parameter TABLE = "dco_table.txt",
    parameter real LEAD_PS = 0.0
) (
    input  logic [30:0] band,
    input  logic [62:0] fine_msb,
    input  logic [3:0]  fine_lsb,
    input  logic [3:0]  p,
    input  logic        ref_clk,
    input  logic        div_run,
    output logic        div_out
);

    localparam int MAX_POINTS = 8;

    integer table_points [0:31];
    integer table_code   [0:31][0:MAX_POINTS-1];
    real    table_freq   [0:31][0:MAX_POINTS-1];
    real    delay_ps, high_ps;

    real     freq, phase, target;
    realtime last_time;
    logic    run;
    event    code_change, run_change;

    // Read the fitted table
    // Lines are "delay PS", "high PS" and "band B K C0 F0 .. CK-1 FK-1", frequencies in Hz
    // at fine codes in rising order.
    initial begin : read_table
        integer file, status, index, number, points, code;
        real value;
        reg [8*16-1:0] word;
        delay_ps = -1.0;
        high_ps = -1.0;
        for (int b = 0; b < 32; b++)
            table_points[b] = 0;
        file = $fopen(TABLE, "r");
        if (file == 0) begin
            $display("dco_divider: cannot open %0s", TABLE);
            $finish;
        end
        while ($fscanf(file, "%s", word) == 1) begin
            if (word == "delay")
                status = $fscanf(file, "%f", delay_ps);
            else if (word == "high")
                status = $fscanf(file, "%f", high_ps);
            else if (word == "band") begin
                status = $fscanf(file, "%d %d", number, points);
                if (number < 0 || number > 31 || points < 2 || points > MAX_POINTS) begin
                    $display("dco_divider: bad band line in %0s", TABLE);
                    $finish;
                end
                table_points[number] = points;
                for (index = 0; index < points; index++) begin
                    status = $fscanf(file, "%d %f", code, value);
                    table_code[number][index] = code;
                    table_freq[number][index] = value;
                end
            end else begin
                $display("dco_divider: unknown table entry %0s", word);
                $finish;
            end
        end
        $fclose(file);
        if (delay_ps < LEAD_PS || high_ps <= 0) begin
            $display("dco_divider: delay or high time missing from %0s", TABLE);
            $finish;
        end
    end

    // Look up the frequency of a code
    function automatic real code_freq(input logic [30:0] band_lines,
                                      input logic [62:0] msb_lines,
                                      input logic [3:0] lsb_code);
        integer b, fine, index;
        real share;
        if ((^{band_lines, msb_lines, lsb_code}) === 1'bx) begin
            $display("dco_divider: unknown code while running");
            $finish;
        end
        b = $countones(band_lines);
        fine = 16 * $countones(msb_lines) + lsb_code;
        if (table_points[b] < 2) begin
            $display("dco_divider: band %0d is not in %0s", b, TABLE);
            $finish;
        end
        index = 0;
        while (index < table_points[b] - 2 && fine > table_code[b][index + 1])
            index++;
        share = real'(fine - table_code[b][index]) /
                real'(table_code[b][index + 1] - table_code[b][index]);
        return table_freq[b][index] + share * (table_freq[b][index + 1] - table_freq[b][index]);
    endfunction

    always @(band, fine_msb, fine_lsb) -> code_change;

    // Load run on the reference edge, as the retiming flop does
    initial run = 1'b0;
    always @(posedge ref_clk) begin
        if (run != div_run) begin
            run = div_run;
            -> run_change;
        end
    end

    // Count DCO cycles
    // The phase is integrated between events, so a code change bends it
    // within the cycle, and a division ends at an exact crossing.
    initial begin : count
        real wait_ps;
        div_out = 1'b0;
        phase = 0.0;
        freq = 0.0;
        target = 16.0;
        last_time = 0.0;
        forever begin
            if (!run) begin
                @(run_change);
                phase = 0.0;
                last_time = $realtime;
                target = 16.0 + p;
                freq = code_freq(band, fine_msb, fine_lsb);
            end else begin
                wait_ps = (target - phase) / freq * 1.0e12;
                fork : wait_event
                    begin #(wait_ps) disable wait_event; end
                    begin @(code_change) disable wait_event; end
                    begin @(run_change) disable wait_event; end
                join
                phase = phase + freq * ($realtime - last_time) * 1.0e-12;
                last_time = $realtime;
                if (phase >= target - 1.0e-5) begin
                    phase = phase - target;
                    target = 16.0 + p;
                    div_out <= #(delay_ps - LEAD_PS) 1'b1;
                    div_out <= #(delay_ps - LEAD_PS + high_ps) 1'b0;
                end
                freq = code_freq(band, fine_msb, fine_lsb);
            end
        end
    end

endmodule


// Settling-run top with the logic

module settle_cosim #(
    parameter int RESET_N_INT    = 24,
    parameter int RESET_NUM      = 5,
    parameter int RESET_DEN      = 48,
    parameter int RESET_FRAC     = 1,
    parameter int RESET_BAND     = 16,
    parameter int RESET_INTEGRAL = 512,
    parameter int RESET_TRIM     = 4,
    parameter int RESET_RUNNING  = 1,
    parameter real LOGIC_DELAY_PS = 1000.0,
    parameter real COSIM_DELAY_PS = 300.0,
    parameter TABLE = "dco_table.txt"
) (
    input  logic [2:0] in_vec,
    output logic [6:0] out_vec
);

    logic         rst_n, clk_ref, early;
    logic         div_out;
    logic [109:0] ctrl_out;
    logic [30:0]  band, band_late;
    logic [62:0]  fine_msb, msb_late;
    logic [3:0]   fine_lsb, lsb_late;
    logic [3:0]   p, p_seen, p_late;
    logic         div_run, run_late, lock, gear_high;

    assign {rst_n, clk_ref, early} = in_vec;

    // The gears are the logic's own, so they are not set here
    ctrl_cosim #(
        .RESET_N_INT    (RESET_N_INT),
        .RESET_NUM      (RESET_NUM),
        .RESET_DEN      (RESET_DEN),
        .RESET_FRAC     (RESET_FRAC),
        .RESET_BAND     (RESET_BAND),
        .RESET_INTEGRAL (RESET_INTEGRAL),
        .RESET_TRIM     (RESET_TRIM),
        .RESET_RUNNING  (RESET_RUNNING)
    ) u_ctrl (
        .in_vec   ({rst_n, clk_ref, early, div_out}),
        .out_vec3 (ctrl_out[109:96]),
        .out_vec2 (ctrl_out[95:64]),
        .out_vec1 (ctrl_out[63:32]),
        .out_vec0 (ctrl_out[31:0])
    );

    assign band      = ctrl_out[30:0];
    assign fine_msb  = ctrl_out[93:31];
    assign fine_lsb  = ctrl_out[97:94];
    assign p         = ctrl_out[104:101];
    assign div_run   = ctrl_out[105];
    assign gear_high = ctrl_out[106];
    assign lock      = ctrl_out[109];

    // Delay the logic outputs by its clock-to-output time
    // The co-simulation adds COSIM_DELAY_PS to every output on its way to
    // SPICE, so p is delayed by the rest here and div_out leads by that much.
    assign #(LOGIC_DELAY_PS) band_late = band;
    assign #(LOGIC_DELAY_PS) msb_late  = fine_msb;
    assign #(LOGIC_DELAY_PS) lsb_late  = fine_lsb;
    assign #(LOGIC_DELAY_PS - COSIM_DELAY_PS) p_seen = p;
    assign #(COSIM_DELAY_PS) p_late    = p_seen;
    assign #(LOGIC_DELAY_PS) run_late  = div_run;

    dco_divider #(
        .TABLE   (TABLE),
        .LEAD_PS (COSIM_DELAY_PS)
    ) u_dco_divider (
        .band     (band_late),
        .fine_msb (msb_late),
        .fine_lsb (lsb_late),
        .p        (p_late),
        .ref_clk  (clk_ref),
        .div_run  (run_late),
        .div_out  (div_out)
    );

    assign out_vec = {lock, gear_high, p_seen, div_out};

endmodule
