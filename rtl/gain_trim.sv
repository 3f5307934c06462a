`timescale 1ns / 1ps

// Loop gains from the counts at FINE 24 and 104 in the chosen band. The detector's gain is
// 1600 / N LSB a DCO period by construction, so kp = G N / (1600 K_dco), which for a 32-cycle
// window is 0.128 N / (COUNT104 - COUNT24), and ki = kp / 64. A first division gives the FINE
// codes a count is worth (Q12), used by the FLL and for the first band steps.
module gain_trim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [11:0] count_low,
    input  logic [11:0] count_high,
    input  logic [4:0]  n,
    input  logic [7:0]  spread_min,
    input  logic [7:0]  spread_max,
    output logic        done,
    output logic        implausible,
    output logic [15:0] codes_per_count,
    output logic [15:0] kp,
    output logic [15:0] ki
);

    // 80 codes between the two counts, Q12
    localparam logic [18:0] CODES_Q12 = 19'd327680;

    // kp x 2^16 = 0.128 x 2^16 x N / spread, with G = 0.08
    localparam logic [13:0] KP_SCALE = 14'd8389;

    logic signed [12:0] spread;
    logic [7:0]         floor_min;
    logic               out_of_range;
    logic               first, second;
    logic               divide_start, divide_done;
    logic [18:0]        numerator, quotient;
    logic [15:0]        saturated;

    // Spreads under 8 counts are refused whatever the register says: one count is then more
    // than 12 % of the gain, and the Q12 ratio would overflow.
    assign spread       = $signed({1'b0, count_high}) - $signed({1'b0, count_low});
    assign floor_min    = (spread_min < 8'd8) ? 8'd8 : spread_min;
    assign out_of_range = spread < $signed({5'b0, floor_min}) || spread > $signed({5'b0, spread_max});

    // codes per count first, then kp, both rounded
    assign numerator = (first ? CODES_Q12 : 19'(KP_SCALE) * 19'(n)) + 19'(spread[11:1]);
    assign saturated = (quotient[18:16] != 0) ? 16'hFFFF : quotient[15:0];

    serial_divider #(.NUMERATOR(19), .DENOMINATOR(12)) divider (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (divide_start),
        .numerator   (numerator),
        .denominator (spread[11:0]),
        .done        (divide_done),
        .quotient    (quotient)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first           <= 1'b0;
            second          <= 1'b0;
            divide_start    <= 1'b0;
            done            <= 1'b0;
            implausible     <= 1'b0;
            codes_per_count <= '0;
            kp              <= '0;
            ki              <= '0;
        end else begin
            done         <= 1'b0;
            divide_start <= 1'b0;

            if (start) begin
                implausible  <= out_of_range;
                first        <= !out_of_range;
                divide_start <= !out_of_range;
                done         <= out_of_range;
            end else if (first && divide_done) begin
                first           <= 1'b0;
                second          <= 1'b1;
                divide_start    <= 1'b1;
                codes_per_count <= saturated;
            end else if (second && divide_done) begin
                second <= 1'b0;
                kp     <= saturated;
                ki     <= 16'((17'(saturated) + 17'd32) >> 6);
                done   <= 1'b1;
            end
        end
    end

endmodule
