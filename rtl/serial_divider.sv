`timescale 1ns / 1ps

// Restoring division, one quotient bit a clock. A zero divisor gives an all-ones quotient.
module serial_divider #(
    parameter int NUMERATOR = 20,
    parameter int DENOMINATOR = 12
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic [NUMERATOR-1:0]   numerator,
    input  logic [DENOMINATOR-1:0] denominator,
    output logic                   done,
    output logic [NUMERATOR-1:0]   quotient
);

    logic                          busy;
    logic [$clog2(NUMERATOR+1)-1:0] bits_left;
    logic [DENOMINATOR:0]          remainder;
    logic [NUMERATOR-1:0]          dividend;
    logic [DENOMINATOR-1:0]        divisor;
    logic [DENOMINATOR:0]          shifted;

    assign shifted = {remainder[DENOMINATOR-1:0], dividend[NUMERATOR-1]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy      <= 1'b0;
            bits_left <= '0;
            remainder <= '0;
            dividend  <= '0;
            divisor   <= '0;
            quotient  <= '0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy      <= 1'b1;
                bits_left <= NUMERATOR[$bits(bits_left)-1:0];
                remainder <= '0;
                dividend  <= numerator;
                divisor   <= denominator;
            end else if (busy) begin
                dividend <= dividend << 1;
                if (shifted >= {1'b0, divisor}) begin
                    remainder <= shifted - {1'b0, divisor};
                    quotient  <= {quotient[NUMERATOR-2:0], 1'b1};
                end else begin
                    remainder <= shifted;
                    quotient  <= {quotient[NUMERATOR-2:0], 1'b0};
                end
                bits_left <= bits_left - 1'b1;
                if (bits_left == 1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
