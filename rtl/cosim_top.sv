`timescale 1ns / 1ps

// pi_filter for d_cosim in ngspice, with one input and one output vector. The Icarus shim
// carries at most 32 bits a port, so the register values come in as plusargs (+kp, +ki and
// +preset in sim_args) in place of the register block.
module cosim_top (
    input  logic [11:0] in,
    output logic [6:0]  out
);

    logic [15:0] kp = 16'd4522;
    logic [15:0] ki = 16'd71;
    logic [6:0]  preset = 7'd64;
    integer      value;

    initial begin
        if ($value$plusargs("kp=%d", value)) kp = value[15:0];
        if ($value$plusargs("ki=%d", value)) ki = value[15:0];
        if ($value$plusargs("preset=%d", value)) preset = value[6:0];
    end

    // The loop decks may release LOAD before the first REF edge, so FINE resets to the preset
    // here. That reset is an asynchronous load, which is why it is kept out of namsan_logic.
    pi_filter #(.RESET_TO_PRESET(1'b1)) filter (
        .clk    (in[11]),
        .rst_n  (in[10]),
        .enable (in[9]),
        .load   (in[8]),
        .eoc    (in[7]),
        .code   (in[6:0]),
        .preset (preset),
        .kp     (kp),
        .ki     (ki),
        .fine   (out)
    );

endmodule
