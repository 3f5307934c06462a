`timescale 1ns / 1ps

// Band search against a table of counts at FINE 64 (+counts file, one hex count a band).
module band_search_bench;

    logic        clk = 1'b0, rst_n = 1'b0, start = 1'b0, cancel = 1'b0;
    logic [11:0] target;
    logic        count_done = 1'b0, count_start, done;
    logic [11:0] count_value = '0, count_low, count_high;
    logic [3:0]  band, pair_low;
    logic [11:0] table_counts [0:15];
    integer      target_value, windows = 0;

    band_search dut (.*);

    always #10 clk = !clk;

    // a count comes back three cycles after it is asked for
    always @(posedge clk)
        if (count_start) begin
            windows++;
            repeat (3) @(posedge clk);
            count_value <= table_counts[band];
            count_done  <= 1'b1;
            @(posedge clk);
            count_done  <= 1'b0;
        end

    initial begin
        if (!$value$plusargs("target=%d", target_value)) $fatal(1, "no target");
        $readmemh("counts.txt", table_counts);
        target = target_value;
        #25 rst_n = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        @(posedge done);
        #1 $display("band %0d windows %0d pair %0d counts %0d %0d", band, windows, pair_low,
                    count_low, count_high);
        $finish;
    end

endmodule
