`timescale 1ns / 1ps

// Recentring of FINE by band steps while locked. When FINE stays above high (or below low)
// for a whole window, the integrator is preloaded by the step of that band pair, advance eighths of
// it one edge before BAND moves and the rest with it, so that the phase the ring gains through
// the DAC and LDO delay cancels the phase it loses while FINE runs ahead. Loss of lock is masked
// while the step settles, and the step is then learned from the FINE averages before and after,
// since the ring drifts away from the counts taken at calibration. A learned step also replaces
// the counted estimate of every pair not crossed yet, because the bands are close to geometric
// and one count is worth about two codes.
//
// The step of a pair depends on where it is taken: with the ring's gain proportional to its
// frequency, it grows by (r - 1) codes for each code that the upper band's FINE sits above 64,
// where r is the band ratio and r - 1 is the step over the codes from zero frequency
// (FINE_SPAN). The table therefore holds each step referred to the upper band at FINE 64.
module recentre #(
    parameter int WINDOW = 32,
    parameter int MASK = 100,
    parameter int LEARN = 160,
    parameter int FINE_SPAN = 1296
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        active,
    input  logic        init,
    input  logic [7:0]  init_step,
    input  logic        init_upper,
    input  logic [6:0]  fine,
    input  logic [3:0]  band,
    input  logic [6:0]  low,
    input  logic [6:0]  high,
    input  logic [3:0]  advance,
    input  logic        lock,
    output logic        preload,
    output logic signed [8:0] preload_step,
    output logic        band_up,
    output logic        band_down,
    output logic        mask,
    output logic [7:0]  step_up,
    output logic [7:0]  step_down
);

    typedef enum logic [1:0] {WATCH, MOVE, SETTLING} phase_t;

    // 2^20 / FINE_SPAN, for the step's slope against FINE
    localparam int SLOPE = (2 ** 20 + FINE_SPAN / 2) / FINE_SPAN;

    phase_t      phase;
    logic [7:0]  steps [15];
    logic [14:0] learned;
    logic [6:0]  run;
    logic        upward;
    logic [11:0] sum, sum_now, sum_before;
    logic [3:0]  pair;
    logic [7:0]  timer;
    logic [7:0]  rest;

    logic        above, below;
    logic [6:0]  average, average_before;
    logic [7:0]  reference, step;
    logic signed [9:0] landing, offset;
    logic        allowed;
    logic signed [13:0] moved;
    logic signed [13:0] moved_rounded;
    logic signed [9:0]  learned_step;
    logic [3:0]  advance_eighths;
    logic [11:0] advance_product;
    logic [7:0]  ahead;

    // s (offset) / FINE_SPAN codes, rounded
    function automatic logic signed [9:0] slope(input logic [7:0] s, input logic signed [9:0] offset);
        logic signed [28:0] product;
        product = $signed({1'b0, s}) * offset * $signed(11'(SLOPE));
        return 10'((product + 29'sd524288) >>> 20);
    endfunction

    function automatic logic [7:0] clip(input logic signed [9:0] value);
        return (value < 0) ? 8'd0 : (value > 255) ? 8'd255 : value[7:0];
    endfunction

    assign step_up   = (band != 4'd15) ? steps[band] : 8'd0;
    assign step_down = (band != 4'd0) ? steps[band - 1'b1] : 8'd0;

    assign above   = fine > high;
    assign below   = fine < low;
    assign sum_now = sum + 12'(fine);
    assign average = 7'((sum_now + 12'd16) >> 5);

    // step from here: the upper band's FINE is the landing going up and the start going down
    assign reference = upward ? step_up : step_down;
    assign offset    = upward ? $signed({3'b0, average}) - $signed({2'b0, reference}) - 10'sd64
                              : $signed({3'b0, average}) - 10'sd64;
    assign step      = (reference == 0) ? 8'd0 : clip($signed({2'b0, reference}) + slope(reference, offset));
    assign landing   = upward ? $signed({3'b0, average}) - $signed({2'b0, step})
                              : $signed({3'b0, average}) + $signed({2'b0, step});
    assign allowed   = step != 0 && landing >= $signed({3'b0, low}) && landing <= $signed({3'b0, high});

    // share of the step taken one edge ahead of BAND
    assign advance_eighths = (advance > 4'd8) ? 4'd8 : advance;
    assign advance_product = step * advance_eighths + 12'd4;
    assign ahead        = advance_product[10:3];

    // FINE moves the other way to the band, so a step up is learned from the fall of FINE
    assign moved          = upward ? $signed({2'b0, sum_before}) - $signed({2'b0, sum_now})
                                   : $signed({2'b0, sum_now}) - $signed({2'b0, sum_before});
    assign moved_rounded  = (moved + 14'sd16) >>> 5;
    assign average_before = 7'((sum_before + 12'd16) >> 5);
    assign learned_step   = $signed(moved_rounded[9:0])
                            - slope(clip(moved_rounded[9:0]),
                                    $signed({3'b0, upward ? average : average_before}) - 10'sd64);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= WATCH;
            run          <= '0;
            upward       <= 1'b0;
            sum          <= '0;
            sum_before   <= '0;
            pair         <= '0;
            timer        <= '0;
            rest         <= '0;
            preload      <= 1'b0;
            preload_step <= '0;
            band_up      <= 1'b0;
            band_down    <= 1'b0;
            mask         <= 1'b0;
            learned      <= '0;
            for (int i = 0; i < 15; i++)
                steps[i] <= '0;
        end else begin
            preload   <= 1'b0;
            band_up   <= 1'b0;
            band_down <= 1'b0;

            // A step counted with the upper band's gain is short by the band ratio.
            if (init) begin
                learned <= '0;
                for (int i = 0; i < 15; i++)
                    steps[i] <= init_upper ? clip($signed({2'b0, init_step})
                                                  + slope(init_step, $signed({2'b0, init_step})))
                                           : init_step;
            end

            if (!active) begin
                phase <= WATCH;
                run   <= '0;
                sum   <= '0;
                mask  <= 1'b0;
            end else begin
                case (phase)
                    WATCH:
                        if (!(above || below) || (run != 0 && above != upward)) begin
                            run    <= '0;
                            sum    <= '0;
                            upward <= above;
                        end else if (run == 7'(WINDOW - 1)) begin
                            run <= '0;
                            sum <= '0;
                            if (allowed) begin
                                phase        <= MOVE;
                                mask         <= 1'b1;
                                preload      <= 1'b1;
                                preload_step <= upward ? -$signed({1'b0, ahead}) : $signed({1'b0, ahead});
                                rest         <= step - ahead;
                                pair         <= upward ? band : band - 1'b1;
                                sum_before   <= sum_now;
                            end
                        end else begin
                            run    <= run + 1'b1;
                            sum    <= sum_now;
                            upward <= above;
                        end
                    MOVE: begin
                        phase        <= SETTLING;
                        band_up      <= upward;
                        band_down    <= !upward;
                        preload      <= 1'b1;
                        preload_step <= upward ? -$signed({1'b0, rest}) : $signed({1'b0, rest});
                        timer     <= 8'(LEARN - 2);
                        sum       <= '0;
                    end
                    SETTLING: begin
                        if (timer == 8'(LEARN - MASK))
                            mask <= 1'b0;
                        if (timer < 8'(WINDOW))
                            sum <= sum_now;
                        if (timer == 0) begin
                            phase <= WATCH;
                            sum   <= '0;
                            if (lock && moved_rounded > 0 && learned_step > 0) begin
                                for (int i = 0; i < 15; i++)
                                    if (i == pair || !learned[i])
                                        steps[i] <= clip(learned_step);
                                learned[pair] <= 1'b1;
                            end
                        end else
                            timer <= timer - 1'b1;
                    end
                    default:
                        phase <= WATCH;
                endcase
            end
        end
    end

endmodule
