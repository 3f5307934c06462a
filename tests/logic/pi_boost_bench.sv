`timescale 1ns / 1ps

// pi_filter with boost: one line of codes.txt a REF cycle (boost, then the code in hex), kp and
// ki from +kp and +ki. Prints FINE just before each rising edge.
module pi_boost_bench;

    logic        clk = 1'b0, rst_n = 1'b0, enable = 1'b1, load = 1'b1, eoc = 1'b1, boost;
    logic [6:0]  code, preset = 7'd64, fine;
    logic [15:0] kp, ki;
    logic [7:0]  lines [0:255];
    integer      cycles, k;

    pi_filter dut (.*);

    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no cycle count");
        if (!$value$plusargs("kp=%d", kp)) $fatal(1, "no kp");
        if (!$value$plusargs("ki=%d", ki)) $fatal(1, "no ki");
        $readmemh("codes.txt", lines);
        {boost, code} = 8'h40;
        #5 rst_n = 1'b1;
        #5 clk = 1'b1;
        #10 clk = 1'b0;
        load = 1'b0;
        for (k = 0; k < cycles; k = k + 1) begin
            {boost, code} = lines[k];
            #9 $display("cycle %0d fine %0d", k, fine);
            #1 clk = 1'b1;
            #10 clk = 1'b0;
        end
        $finish;
    end

endmodule
