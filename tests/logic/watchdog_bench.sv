`timescale 1ns / 1ps

// Watchdog: DIV runs at +div_period; REF runs at 20 ns and stops at +stop ns (high with
// +stuck_high) until +resume ns. Prints each change of ref_lost, lol and holdover.
module watchdog_bench;

    logic clk_ref = 1'b0, clk_div = 1'b0, rst_n = 1'b0, ref_toggle = 1'b0;
    logic arm, lol_request = 1'b0, holdover_request = 1'b0;
    logic ref_lost, lol, holdover;
    real  div_period, stop, resume;
    bit   running = 1'b1;

    watchdog dut (.*);

    always #(div_period / 2.0) clk_div = !clk_div;

    always begin
        #10;
        if (running)
            clk_ref = !clk_ref;
        else
            clk_ref = $test$plusargs("stuck_high");
    end

    always @(posedge clk_ref) ref_toggle <= !ref_toggle;

    always @(ref_lost or lol or holdover)
        $display("%0.1f ns ref_lost %b lol %b holdover %b", $realtime, ref_lost, lol, holdover);

    initial begin
        if (!$value$plusargs("div_period=%f", div_period)) $fatal(1, "no DIV period");
        if (!$value$plusargs("stop=%f", stop)) $fatal(1, "no stop time");
        if (!$value$plusargs("resume=%f", resume)) $fatal(1, "no resume time");
        arm = !$test$plusargs("unarmed");
        #25 rst_n = 1'b1;
        #(stop - 25) running = 1'b0;
        #(resume - stop) running = 1'b1;
        #2000 $finish;
    end

endmodule
