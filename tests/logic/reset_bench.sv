`timescale 1ns / 1ps

// Reset test: random bus and analog inputs while rst_n is low, then every output bit and every
// register's read-back is checked for x and z. Prints the number of distinct unknown bits.
module reset_bench;

    logic        clk_ref = 1'b0, clk_div = 1'b0, rst_n = 1'b0;
    logic [3:0]  addr;
    logic [15:0] wdata;
    logic        we;
    logic [15:0] rdata;
    logic [6:0]  code;
    logic        eoc;
    logic [11:0] count;
    logic        clk_ack;
    logic        bias_ok;
    logic        en, fast, dco_en, clk_en, clk_rstb, sync, pfd_clr, win, cnt_clr;
    logic        lock, lol, holdover, cal_fail;
    logic [2:0]  ss;
    logic [6:0]  fine;
    logic [3:0]  band;
    logic [4:0]  n;

    namsan_logic dut (.*);

    integer seed, unknowns, cycle, bit_index, address;
    logic [15:0] seen_rdata [16];
    logic [31:0] seen_pins;
    logic [31:0] pins;

    always #10 clk_ref = !clk_ref;
    always #9.7 clk_div = !clk_div;

    assign pins = {en, fast, dco_en, clk_en, clk_rstb, ss, fine, band, n, sync, pfd_clr, win,
                   cnt_clr, lock, lol, holdover, cal_fail};

    task automatic randomise_inputs();
        addr    = $random(seed);
        wdata   = $random(seed);
        we      = $random(seed);
        code    = $random(seed);
        eoc     = $random(seed);
        count   = $random(seed);
        clk_ack = $random(seed);
        bias_ok = $random(seed);
    endtask

    task automatic check_pins();
        for (bit_index = 0; bit_index < $bits(pins); bit_index++)
            if ($isunknown(pins[bit_index]))
                seen_pins[bit_index] = 1'b1;
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        seen_pins = '0;
        for (address = 0; address < 16; address++)
            seen_rdata[address] = '0;

        // reset held with clocks running
        for (cycle = 0; cycle < 16; cycle++) begin
            @(negedge clk_ref);
            randomise_inputs();
        end

        @(negedge clk_ref);
        rst_n = 1'b1;
        we    = 1'b0;

        // a few cycles, then every register read back
        for (cycle = 0; cycle < 4; cycle++) begin
            @(negedge clk_ref);
            check_pins();
        end
        for (address = 0; address < 16; address++) begin
            addr = address;
            @(negedge clk_ref);
            check_pins();
            for (bit_index = 0; bit_index < 16; bit_index++)
                if ($isunknown(rdata[bit_index]))
                    seen_rdata[address][bit_index] = 1'b1;
        end

        unknowns = $countones(seen_pins);
        for (address = 0; address < 16; address++)
            unknowns += $countones(seen_rdata[address]);
        for (bit_index = 0; bit_index < $bits(pins); bit_index++)
            if (seen_pins[bit_index])
                $display("unknown pin bit %0d", bit_index);
        for (address = 0; address < 16; address++)
            if (seen_rdata[address] != 0)
                $display("unknown rdata at address %0d: %b", address, seen_rdata[address]);
        $display("reset_unknowns %0d", unknowns);
        $finish;
    end

endmodule
