`timescale 1ns / 1ps

// Proportional-integral loop filter from the TDC code to the DAC fine code.
// The code of reference event k-1 is sampled at edge k and FINE moves at edge k+1, so the
// loop sees two cycles of latency. FINE is the preset plus kp e + ki sum(e), truncated to
// 7 bits with first-order error feedback so that a fractional setting dithers rather than
// sitting in a limit cycle. The integrator is clamped to the code range to avoid windup,
// and reset and load both return FINE to the preset.
module pi_filter #(
    parameter int FRAC = 16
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
    logic signed [W-1:0] preset_fx, target, fine_fx;

    assign preset_fx     = $signed({{(W-7-FRAC){1'b0}}, preset, {FRAC{1'b0}}});
    assign proportional  = error_q * $signed({1'b0, kp});
    assign integral_low  = -preset_fx;
    assign integral_high = ($signed(W'(127)) <<< FRAC) - preset_fx;

    always_comb begin
        integral_next = integral_q + error_q * $signed({1'b0, ki});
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
            fine       <= preset;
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
