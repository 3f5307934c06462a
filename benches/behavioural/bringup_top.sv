`timescale 1ns / 1fs

// Detector model and PI filter in one Icarus run, because ngspice hosts one VVP a process.
module bringup_top (
    input  logic [4:0]  in,
    output logic [14:0] out
);

    logic [7:0] detector;
    logic [6:0] fine;

    tdc_model tdc (.in({in[4], in[0]}), .out(detector));
    cosim_top logic_top (.in({in[4:1], detector[0], detector[7:1]}), .out(fine));

    assign out = {detector, fine};

endmodule
