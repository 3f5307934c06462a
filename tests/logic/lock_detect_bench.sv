`timescale 1ns / 1ps

// Lock detector: codes from +codes, one a REF cycle; prints lock and loss each cycle.
module lock_detect_bench;

    logic       clk = 1'b0, rst_n = 1'b1, enable = 1'b1, eoc = 1'b1, mask = 1'b0;
    logic [6:0] code = 7'd64, lock_limit = 7'd4, loss_limit = 7'd48;
    logic       lock, loss;
    logic [7:0] stimulus [0:1023];
    integer     cycles, k;

    lock_detect dut (.*);

    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no cycle count");
        $readmemh("codes.txt", stimulus, 0, cycles - 1);
        #1 rst_n = 1'b0;
        #4 rst_n = 1'b1;
        for (k = 0; k < cycles; k++) begin
            // bit 7 masks loss of lock
            {mask, code} = stimulus[k];
            #9 $display("cycle %0d lock %0d loss %0d", k, lock, loss);
            #1 clk = 1'b1;
            #10 clk = 1'b0;
        end
        $finish;
    end

endmodule
