`timescale 1ns / 1ps

// recentre with FINE held beyond a threshold: +fine, +advance and +step (the counted estimate).
// Prints the preload and band requests at every rising edge.
module recentre_bench;

    logic        clk = 1'b0, rst_n, active = 1'b0, init = 1'b0, lock = 1'b1;
    logic [7:0]  init_step;
    logic        init_upper = 1'b0;
    logic [6:0]  fine, low = 7'd8, high = 7'd119;
    logic [3:0]  band = 4'd5, advance;
    logic        preload, band_up, band_down, mask;
    logic signed [8:0] preload_step;
    logic [7:0]  step_up, step_down;
    integer      value, k;

    recentre dut (.*);

    // reset from x, so that the asynchronous reset sees a falling edge
    initial rst_n = 1'b0;

    initial begin
        if (!$value$plusargs("fine=%d", value)) $fatal(1, "no fine");
        fine = value[6:0];
        if (!$value$plusargs("advance=%d", value)) $fatal(1, "no advance");
        advance = value[3:0];
        if (!$value$plusargs("step=%d", value)) $fatal(1, "no step");
        init_step = value[7:0];
        #5 rst_n = 1'b1;
        init = 1'b1;
        #5 clk = 1'b1;
        #10 clk = 1'b0;
        init = 1'b0;
        active = 1'b1;
        for (k = 0; k < 48; k = k + 1) begin
            #9 $display("cycle %0d preload %0d step %0d up %0d down %0d", k, preload,
                        preload_step, band_up, band_down);
            #1 clk = 1'b1;
            #10 clk = 1'b0;
        end
        $finish;
    end

endmodule
