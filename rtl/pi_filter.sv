`timescale 1ns / 1ps

// Proportional-integral loop filter from the TDC code to the DAC fine code.
// The code of reference event k-1 is sampled at edge k and FINE moves at edge k+1, so the
// loop sees two cycles of latency. FINE is the preset plus kp e + ki sum(e), truncated to
// 7 bits with first-order error feedback so that a fractional setting dithers rather than
// sitting in a limit cycle. The integrator is clamped to the code range to avoid windup,
// load returns FINE to the preset (reset gives 64, or the preset with RESET_TO_PRESET), and
// a preload adds a whole number of codes to the integrator and to FINE at the same edge.
// boost doubles kp and quadruples ki, so the bandwidth doubles and the integrator's zero keeps
// its place relative to it.
module pi_filter #(
    parameter int FRAC = 16,
    parameter bit RESET_TO_PRESET = 1'b0
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            enable,
    input  logic            load,
    input  logic [6:0]      preset,
    input  logic [FRAC-1:0] kp,
    input  logic [FRAC-1:0] ki,
    input  logic [6:0]      code,
    input  logic            eoc,
    input  logic            preload = 1'b0,
    input  logic signed [8:0] preload_step = '0,
    input  logic            boost = 1'b0,
    output logic [6:0]      fine
);

    localparam int W = FRAC + 12;

    // stage 1: detector error
    logic signed [7:0] error_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            error_q <= '0;
        else if (load)
            error_q <= '0;
        else if (enable)
            error_q <= eoc ? $signed({1'b0, code}) - 8'sd64 : 8'sd0;
    end

    // stage 2: proportional and integral paths
    logic signed [W-1:0] integral_q, residue_q;
    logic signed [W-1:0] proportional, integral_next, integral_low, integral_high;
    logic signed [W-1:0] preset_fx, target, fine_fx, preload_fx, integral_step;
    logic signed [FRAC+8:0] kp_product, ki_product;

    assign preset_fx     = $signed({{(W-7-FRAC){1'b0}}, preset, {FRAC{1'b0}}});
    assign kp_product    = error_q * $signed({1'b0, kp});
    assign ki_product    = error_q * $signed({1'b0, ki});
    assign proportional  = {{(W-FRAC-9){kp_product[FRAC+8]}}, kp_product} <<< boost;
    assign integral_step = {{(W-FRAC-9){ki_product[FRAC+8]}}, ki_product} <<< {boost, 1'b0};
    assign integral_low  = -preset_fx;
    assign integral_high = ($signed(W'(127)) <<< FRAC) - preset_fx;
    assign preload_fx    = preload ? $signed({{(W-9-FRAC){preload_step[8]}}, preload_step, {FRAC{1'b0}}})
                                   : '0;

    always_comb begin
        integral_next = integral_q + integral_step + preload_fx;
        if (integral_next < integral_low)
            integral_next = integral_low;
        else if (integral_next > integral_high)
            integral_next = integral_high;
        target = preset_fx + proportional + integral_next + residue_q;
    end

    // truncation with error feedback
    always_comb begin
        if (target < 0)
            fine_fx = '0;
        else if (target >= ($signed(W'(128)) <<< FRAC))
            fine_fx = $signed(W'(127)) <<< FRAC;
        else
            fine_fx = target & ~((W'(1) <<< FRAC) - 1);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral_q <= '0;
            residue_q  <= '0;
            fine       <= RESET_TO_PRESET ? preset : 7'd64;
        end else if (load) begin
            integral_q <= '0;
            residue_q  <= '0;
            fine       <= preset;
        end else if (enable) begin
            integral_q <= integral_next;
            // The residue is only the fraction below one LSB, so a clipped output never
            // stores the overshoot and winds up.
            residue_q  <= target & ((W'(1) <<< FRAC) - 1);
            if (target < 0)
                residue_q <= '0;
            fine <= fine_fx[FRAC+6:FRAC];
        end
    end

endmodule
