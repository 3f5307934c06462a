`timescale 1ns / 1fs

// Detector for bring-up: a PFD pair of edges becomes CODE = 64 + (t_DIV - t_REF) / t_res
// after the conversion time, held with EOC high until the next pair.
module tdc_model (
    input  logic [1:0] in,
    output logic [7:0] out
);

    localparam real STEP_NS = 0.0125;
    localparam real START_NS = 0.2;
    localparam real CONVERT_NS = 7.0;

    wire ref_in = in[1];
    wire div = in[0];
    logic [6:0] code = 7'd64;
    logic eoc = 1'b0;
    real t_ref, t_div, value;
    logic seen_ref = 0, seen_div = 0;

    assign out = {code, eoc};

    task automatic convert();
        integer count;
        value = 64.0 + (t_div - t_ref) / STEP_NS;
        count = $rtoi(value + 0.5 + 1000.0) - 1000;
        if (count < 0) count = 0;
        if (count > 127) count = 127;
        seen_ref = 0;
        seen_div = 0;
        eoc <= #(START_NS) 1'b0;
        code <= #(CONVERT_NS) count[6:0];
        eoc <= #(CONVERT_NS + 0.1) 1'b1;
    endtask

    always @(posedge ref_in) begin
        t_ref = $realtime;
        seen_ref = 1;
        if (seen_div) convert();
    end

    always @(posedge div) begin
        t_div = $realtime;
        seen_div = 1;
        if (seen_ref) convert();
    end

endmodule
