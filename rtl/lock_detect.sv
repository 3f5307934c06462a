`timescale 1ns / 1ps

// Lock and loss-of-lock detection on the detector code. Each code is taken at the REF edge
// after its EOC, as the filter takes it. LOCK is asserted after LOCK_RUN codes in a row with
// |e| <= lock_limit, and a loss is flagged after LOSS_RUN codes in a row with |e| >= loss_limit
// unless mask is high. A cycle without a conversion breaks both runs.
module lock_detect #(
    parameter int LOCK_RUN = 32,
    parameter int LOSS_RUN = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [6:0] code,
    input  logic       eoc,
    input  logic [6:0] lock_limit,
    input  logic [6:0] loss_limit,
    input  logic       mask,
    output logic       lock,
    output logic       loss
);

    logic       valid;
    logic [6:0] magnitude;
    logic       good, bad;
    logic [$clog2(LOCK_RUN+1)-1:0] good_run;
    logic [$clog2(LOSS_RUN+1)-1:0] bad_run;

    // sample
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            valid     <= 1'b0;
            magnitude <= '0;
        end else begin
            valid     <= enable && eoc;
            magnitude <= code[6] ? code - 7'd64 : 7'd64 - code;
        end
    end

    assign good = valid && magnitude <= lock_limit;
    assign bad  = valid && magnitude >= loss_limit;

    // runs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            good_run <= '0;
            bad_run  <= '0;
            lock     <= 1'b0;
            loss     <= 1'b0;
        end else if (!enable) begin
            good_run <= '0;
            bad_run  <= '0;
            lock     <= 1'b0;
            loss     <= 1'b0;
        end else begin
            loss <= 1'b0;

            if (!good)
                good_run <= '0;
            else if (good_run != LOCK_RUN[$bits(good_run)-1:0])
                good_run <= good_run + 1'b1;

            if (!bad || mask)
                bad_run <= '0;
            else if (bad_run == LOSS_RUN[$bits(bad_run)-1:0] - 1'b1) begin
                bad_run <= '0;
                loss    <= 1'b1;
                lock    <= 1'b0;
            end else
                bad_run <= bad_run + 1'b1;

            if (good && good_run == LOCK_RUN[$bits(good_run)-1:0] - 1'b1)
                lock <= 1'b1;
        end
    end

endmodule
