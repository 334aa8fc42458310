// Control logic testbench

`timescale 1ps/1fs

module ctrl_tb;

    // Fractional, running start, divider early by 600 ps
    loop_case #(.NAME("frac_early"), .REF_LATE_PS(600.0), .OFFSET_HZ(2.0e6)) frac_early ();

    // Fractional, running start, divider late by 600 ps
    loop_case #(.NAME("frac_late"), .REF_LATE_PS(-600.0), .OFFSET_HZ(-3.0e6)) frac_late ();

    // Fractional, normal start with the settle wait
    loop_case #(.NAME("frac_start"), .RESET_RUNNING(0), .REF_LATE_PS(0.0), .OFFSET_HZ(4.0e6)) frac_start ();

    // Integer mode, N = 24
    loop_case #(.NAME("integer"), .RESET_FRAC(0), .REF_LATE_PS(600.0), .OFFSET_HZ(1.0e6)) integer_mode ();

    // Loss of lock after a DCO step, then relock
    loop_case #(.NAME("lol"), .REF_LATE_PS(600.0), .OFFSET_HZ(2.0e6), .STEP_HZ(12.0e6),
                .STEP_CYCLE(500), .CYCLES(1200)) loss ();

    initial begin
        $display("ctrl_tb: five closed loops at ratios 24 + 5/48 and 24");
        wait (frac_early.done && frac_late.done && frac_start.done && integer_mode.done && loss.done);
        $display("%0d passed, %0d failed",
                 frac_early.passed + frac_late.passed + frac_start.passed + integer_mode.passed + loss.passed,
                 frac_early.failed + frac_late.failed + frac_start.failed + integer_mode.failed + loss.failed);
        $finish(0);
    end

endmodule
