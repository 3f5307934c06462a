`timescale 1ns / 1ps

// Shell around namsan_logic for the cocotb bench. REF runs on a fixed grid (rising edges at
// 10 + 20 k ns) and can be held high or low. The bench computes DIV, CODE, EOC and ACK edges a
// cycle ahead and writes them as delays, so Python wakes once a REF cycle.
module logic_harness;

    logic        clk_ref = 1'b0, clk_div = 1'b0, rst_n;
    logic [3:0]  addr = 4'd8;
    logic [15:0] wdata = '0;
    logic        we = 1'b0;
    logic [15:0] rdata;
    logic [6:0]  code = 7'd64;
    logic        eoc = 1'b0;
    logic [11:0] count = '0;
    logic        clk_ack = 1'b0;
    logic        bias_ok = 1'b0;
    logic        en, fast, dco_en, clk_en, clk_rstb, sync, pfd_clr, win, cnt_clr;
    logic        lock, lol, holdover, cal_fail;
    logic [2:0]  ss;
    logic [6:0]  fine;
    logic [3:0]  band;
    logic [4:0]  n;

    namsan_logic dut (.*);

    // power-on reset from x, so that every asynchronous reset sees a falling edge
    initial rst_n = 1'b0;

    // REF: 0 runs, 1 holds high, 2 holds low
    logic [1:0] ref_mode = 2'd0;

    always begin
        #10 clk_ref = ref_mode == 2'd0 || ref_mode == 2'd1;
        #10 clk_ref = ref_mode == 2'd1;
    end

    // Edge plans as delays in ps from the write, A in bits 14:0 and B in bits 30:16 (15'h7FFF for
    // none). Bit 31 toggles on every write, so that a repeated plan is still an event.
    int div_plan = '1;              // DIV rising edges
    int div_extra = '1;             // third and fourth DIV edges in a REF cycle
    int div_high = 5000;            // DIV high time
    int conversion = '1;            // A: EOC falls, B: CODE and EOC rise
    int code_next = 64;
    int ack_plan = '1;              // A: ACK moves to bit 16

    function automatic real after(input int field);
        return field / 1000.0;
    endfunction

    task automatic place_div(input int plan);
        if (plan[14:0] != 15'h7FFF) begin
            clk_div <= #(after(plan[14:0])) 1'b1;
            clk_div <= #(after(plan[14:0] + div_high)) 1'b0;
        end
        if (plan[30:16] != 15'h7FFF) begin
            clk_div <= #(after(plan[30:16])) 1'b1;
            clk_div <= #(after(plan[30:16] + div_high)) 1'b0;
        end
    endtask

    always @(div_plan) place_div(div_plan);
    always @(div_extra) place_div(div_extra);

    always @(conversion) begin
        if (conversion[14:0] != 15'h7FFF)
            eoc <= #(after(conversion[14:0])) 1'b0;
        if (conversion[30:16] != 15'h7FFF) begin
            code <= #(after(conversion[30:16])) code_next[6:0];
            eoc  <= #(after(conversion[30:16])) 1'b1;
        end
    end

    // BIAS_OK rises this long after EN (ns), or never where it is negative. It moves 1 ns later
    // than asked, so that it never lands on a REF edge and the synchroniser sees no race.
    real bias_ok_delay = 500.0;
    int  bias_enables = 0;

    task automatic release_bias(input int enable_count);
        #(bias_ok_delay + 1.0);
        if (en && bias_enables == enable_count)
            bias_ok = 1'b1;
    endtask

    always @(en) begin
        bias_ok = 1'b0;
        bias_enables++;
        if (en && bias_ok_delay >= 0.0)
            fork
                release_bias(bias_enables);
            join_none
    end

    always @(ack_plan)
        if (ack_plan[14:0] != 15'h7FFF)
            clk_ack <= #(after(ack_plan[14:0])) ack_plan[16];

    // pins in one read
    logic [31:0] pins;

    assign pins = {en, fast, dco_en, clk_en, clk_rstb, ss, fine, band, n, sync, pfd_clr, win,
                   cnt_clr, lock, lol, holdover, cal_fail};

    // times of the pins that move between REF edges
    real clr_time = 0.0, lol_time = 0.0, holdover_time = 0.0;

    always @(pfd_clr) clr_time = $realtime;
    always @(lol) lol_time = $realtime;
    always @(holdover) holdover_time = $realtime;

endmodule
