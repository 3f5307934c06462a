`timescale 1ns / 1ps

// Gain trim arithmetic: one line of results for +low, +high, +n and the spread limits.
module gain_trim_bench;

    logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    logic [11:0] count_low, count_high;
    logic [4:0]  n;
    logic [7:0]  spread_min, spread_max;
    logic        done, implausible;
    logic [15:0] codes_per_count, kp, ki;
    integer      value, cycles = 0;

    gain_trim dut (.*);

    always #10 clk = !clk;

    initial begin
        if (!$value$plusargs("low=%d", value)) $fatal(1, "no low count");
        count_low = value;
        if (!$value$plusargs("high=%d", value)) $fatal(1, "no high count");
        count_high = value;
        if (!$value$plusargs("n=%d", value)) $fatal(1, "no N");
        n = value;
        if (!$value$plusargs("spread_min=%d", value)) $fatal(1, "no lower spread limit");
        spread_min = value;
        if (!$value$plusargs("spread_max=%d", value)) $fatal(1, "no upper spread limit");
        spread_max = value;
        #25 rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        while (!done && cycles < 200) begin
            @(posedge clk);
            #1 cycles++;
        end
        $display("done %0d implausible %0d codes_per_count %0d kp %0d ki %0d cycles %0d",
                    done, implausible, codes_per_count, kp, ki, cycles);
        $finish;
    end

endmodule
