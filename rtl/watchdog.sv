`timescale 1ns / 1ps

// Reference watchdog in the DIV domain. A toggle flop in the REF domain is sampled on DIV's
// falling edge, half a cycle away from the aligned edges, and no change for QUIET DIV cycles
// sets ref_lost. LOL and HOLDOVER come from flops here, so they still move after REF has
// stopped. ref_lost clears once REF has toggled RESUME times.
module watchdog #(
    parameter int QUIET = 8,
    parameter int RESUME = 4
) (
    input  logic clk_div,
    input  logic rst_n,
    input  logic ref_toggle,
    input  logic arm,
    input  logic lol_request,
    input  logic holdover_request,
    output logic ref_lost,
    output logic lol,
    output logic holdover
);

    logic toggle_meta, toggle_sync, toggle_last;
    logic armed, lol_held, holdover_held;
    logic changed, lost_next;
    logic [$clog2(QUIET+1)-1:0]  quiet;
    logic [$clog2(RESUME+1)-1:0] seen;

    // REF toggle, falling edge
    always_ff @(negedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            toggle_meta <= 1'b0;
            toggle_sync <= 1'b0;
        end else begin
            toggle_meta <= ref_toggle;
            toggle_sync <= toggle_meta;
        end
    end

    // REF-domain levels, which are static whenever REF has stopped
    synchronizer arm_sync (.clk(clk_div), .rst_n(rst_n), .d(arm), .q(armed));
    synchronizer lol_sync (.clk(clk_div), .rst_n(rst_n), .d(lol_request), .q(lol_held));
    synchronizer holdover_sync (.clk(clk_div), .rst_n(rst_n), .d(holdover_request), .q(holdover_held));

    assign changed = toggle_sync != toggle_last;

    always_comb begin
        lost_next = ref_lost;
        if (!armed)
            lost_next = 1'b0;
        else if (changed && ref_lost && seen == RESUME[$bits(seen)-1:0] - 1'b1)
            lost_next = 1'b0;
        else if (!changed && quiet == QUIET[$bits(quiet)-1:0] - 1'b1)
            lost_next = 1'b1;
    end

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            toggle_last <= 1'b0;
            quiet       <= '0;
            seen        <= '0;
            ref_lost    <= 1'b0;
            lol         <= 1'b0;
            holdover    <= 1'b0;
        end else begin
            toggle_last <= toggle_sync;
            ref_lost    <= lost_next;
            lol         <= lost_next || lol_held;
            holdover    <= lost_next || holdover_held;

            if (!armed || changed)
                quiet <= '0;
            else if (quiet != QUIET[$bits(quiet)-1:0])
                quiet <= quiet + 1'b1;

            if (!armed || !ref_lost)
                seen <= '0;
            else if (changed)
                seen <= seen + 1'b1;
        end
    end

endmodule
