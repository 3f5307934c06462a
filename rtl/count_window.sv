`timescale 1ns / 1ps

// One frequency count: the counter is cleared while the DCO settles, the window is opened
// for WINDOW REF cycles, and COUNT is read one cycle after the window has closed.
module count_window #(
    parameter int WINDOW = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cancel,
    input  logic [3:0]  settle,
    input  logic [11:0] count,
    output logic        win,
    output logic        cnt_clr,
    output logic        done,
    output logic [11:0] value
);

    typedef enum logic [2:0] {IDLE, CLEAR, GAP, OPEN, CLOSE} phase_t;

    phase_t     phase;
    logic [5:0] timer;

    // cnt_clr must stay low until the gate has closed behind the last window and must fall a
    // cycle before the next window opens, because the counter's first stages are reset through
    // their clock phases. Settle values below 2 are taken as 2.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase   <= IDLE;
            timer   <= '0;
            win     <= 1'b0;
            cnt_clr <= 1'b0;
            done    <= 1'b0;
            value   <= '0;
        end else if (cancel) begin
            phase   <= IDLE;
            win     <= 1'b0;
            cnt_clr <= 1'b0;
            done    <= 1'b0;
        end else begin
            done <= 1'b0;

            case (phase)
                IDLE:
                    if (start) begin
                        phase   <= CLEAR;
                        cnt_clr <= 1'b1;
                        timer   <= (settle < 4'd2) ? 6'd1 : 6'(settle) - 6'd1;
                    end
                CLEAR:
                    if (timer == 0) begin
                        phase   <= GAP;
                        cnt_clr <= 1'b0;
                    end else
                        timer <= timer - 1'b1;
                GAP: begin
                    phase <= OPEN;
                    win   <= 1'b1;
                    timer <= 6'(WINDOW - 1);
                end
                OPEN:
                    if (timer == 0) begin
                        phase <= CLOSE;
                        win   <= 1'b0;
                    end else
                        timer <= timer - 1'b1;
                CLOSE: begin
                    phase <= IDLE;
                    value <= count;
                    done  <= 1'b1;
                end
                default:
                    phase <= IDLE;
            endcase
        end
    end

endmodule
