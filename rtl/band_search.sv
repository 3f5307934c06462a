`timescale 1ns / 1ps

// Band search at FINE 64. Four counts run a binary search for the highest band whose count is
// at or below the target, and a fifth counts the other band of the pair around the target, so
// the band whose count is nearest the target wins even when it lies just above.
module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cancel,
    input  logic [11:0] target,
    input  logic        count_done,
    input  logic [11:0] count_value,
    output logic        count_start,
    output logic [3:0]  band,
    output logic        done,
    output logic [3:0]  pair_low,
    output logic [11:0] count_low,
    output logic [11:0] count_high
);

    logic       busy;
    logic [2:0] step;
    logic [3:0] result;
    logic [3:0] tested_band;
    logic [11:0] tested_count;

    logic        kept;
    logic [3:0]  kept_result;
    logic [3:0]  other_band;
    logic [3:0]  low_band;
    logic [11:0] low_count, high_count;
    logic [12:0] low_distance, high_distance;

    function automatic logic [12:0] distance(input logic [11:0] a, input logic [11:0] b);
        return (a > b) ? 13'(a - b) : 13'(b - a);
    endfunction

    assign kept        = count_value <= target;
    assign kept_result = kept ? band : result;

    // the pair around the target once the fourth count is in
    assign other_band = !kept ? band - 1'b1 : (band == 4'd15) ? 4'd14 : band + 1'b1;

    // the fifth count is in
    assign low_band      = (band < tested_band) ? band : tested_band;
    assign low_count     = (band < tested_band) ? count_value : tested_count;
    assign high_count    = (band < tested_band) ? tested_count : count_value;
    assign low_distance  = distance(low_count, target);
    assign high_distance = distance(high_count, target);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy         <= 1'b0;
            step         <= '0;
            result       <= '0;
            band         <= 4'd8;
            tested_band  <= '0;
            tested_count <= '0;
            count_start  <= 1'b0;
            done         <= 1'b0;
            pair_low     <= '0;
            count_low    <= '0;
            count_high   <= '0;
        end else begin
            count_start <= 1'b0;
            done        <= 1'b0;

            if (cancel)
                busy <= 1'b0;
            else if (start) begin
                busy        <= 1'b1;
                step        <= '0;
                result      <= '0;
                band        <= 4'd8;
                count_start <= 1'b1;
            end else if (busy && count_done) begin
                if (step < 3'd3) begin
                    result      <= kept_result;
                    band        <= kept_result | (4'd4 >> step);
                    step        <= step + 1'b1;
                    count_start <= 1'b1;
                end else if (step == 3'd3) begin
                    result       <= kept_result;
                    tested_band  <= band;
                    tested_count <= count_value;
                    band         <= other_band;
                    step         <= 3'd4;
                    count_start  <= 1'b1;
                end else begin
                    busy       <= 1'b0;
                    done       <= 1'b1;
                    pair_low   <= low_band;
                    count_low  <= low_count;
                    count_high <= high_count;
                    band       <= (low_distance <= high_distance) ? low_band : low_band + 1'b1;
                end
            end
        end
    end

endmodule
