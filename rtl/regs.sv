`timescale 1ns / 1ps

// Register block on the REF-synchronous bus. Writes take effect at the REF edge with we high;
// rdata follows addr without a clock, so a reader samples it at the next edge.
module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    // control
    output logic        enable,
    output logic        clock_enable,
    output logic        open_loop,
    output logic        band_override,
    output logic        fine_override,
    output logic        gain_override,
    output logic        hold,
    output logic        recentre_enable,
    output logic [4:0]  n,
    output logic [3:0]  band_value,
    output logic [6:0]  fine_value,
    output logic [15:0] kp_value,
    output logic [15:0] ki_value,
    output logic [6:0]  lock_limit,
    output logic [6:0]  loss_limit,
    output logic [6:0]  recentre_low,
    output logic [6:0]  recentre_high,
    output logic [7:0]  spread_min,
    output logic [7:0]  spread_max,
    output logic [3:0]  settle,
    output logic [3:0]  fll_tolerance,
    output logic [3:0]  step_advance,

    // status
    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        lol,
    input  logic        holdover,
    input  logic        cal_fail,
    input  logic [4:0]  fail_reason,
    input  logic        bias_ok,
    input  logic [3:0]  band,
    input  logic [6:0]  fine,
    input  logic [11:0] count_band,
    input  logic [11:0] count_low,
    input  logic [11:0] count_high,
    input  logic [11:0] count_last,
    input  logic [15:0] kp,
    input  logic [7:0]  step_up,
    input  logic [7:0]  step_down
);

    localparam logic [3:0] CTRL        = 4'd0;
    localparam logic [3:0] OVERRIDE    = 4'd1;
    localparam logic [3:0] KP          = 4'd2;
    localparam logic [3:0] KI          = 4'd3;
    localparam logic [3:0] LOCK_LIMITS = 4'd4;
    localparam logic [3:0] RECENTRE    = 4'd5;
    localparam logic [3:0] GAIN_LIMITS = 4'd6;
    localparam logic [3:0] COUNTING    = 4'd7;
    localparam logic [3:0] STATUS      = 4'd8;
    localparam logic [3:0] TUNING      = 4'd9;
    localparam logic [3:0] COUNT_BAND  = 4'd10;
    localparam logic [3:0] COUNT_LOW   = 4'd11;
    localparam logic [3:0] COUNT_HIGH  = 4'd12;
    localparam logic [3:0] COUNT_LAST  = 4'd13;
    localparam logic [3:0] GAIN        = 4'd14;
    localparam logic [3:0] BAND_STEPS  = 4'd15;

    logic [15:0] ctrl, override, lock_limits, recentre_limits, gain_limits, counting;

    // writable registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ctrl            <= 16'h1682;
            override        <= 16'h4008;
            kp_value        <= 16'd4522;
            ki_value        <= 16'd71;
            lock_limits     <= 16'h3004;
            recentre_limits <= 16'h7708;
            gain_limits     <= 16'h6010;
            counting        <= 16'h0226;
        end else if (we) begin
            case (addr)
                CTRL:        ctrl            <= wdata & 16'h1FFF;
                OVERRIDE:    override        <= wdata & 16'h7F0F;
                KP:          kp_value        <= wdata;
                KI:          ki_value        <= wdata;
                LOCK_LIMITS: lock_limits     <= wdata & 16'h7F7F;
                RECENTRE:    recentre_limits <= wdata & 16'h7F7F;
                GAIN_LIMITS: gain_limits     <= wdata;
                COUNTING:    counting        <= wdata & 16'h0FFF;
                default:     ;
            endcase
        end
    end

    assign enable          = ctrl[0];
    assign clock_enable    = ctrl[1];
    assign open_loop       = ctrl[2];
    assign band_override   = ctrl[3];
    assign fine_override   = ctrl[4];
    assign gain_override   = ctrl[5];
    assign hold            = ctrl[6];
    assign recentre_enable = ctrl[7];
    assign n               = ctrl[12:8];
    assign band_value      = override[3:0];
    assign fine_value      = override[14:8];
    assign lock_limit      = lock_limits[6:0];
    assign loss_limit      = lock_limits[14:8];
    assign recentre_low    = recentre_limits[6:0];
    assign recentre_high   = recentre_limits[14:8];
    assign spread_min      = gain_limits[7:0];
    assign spread_max      = gain_limits[15:8];
    assign settle          = counting[3:0];
    assign fll_tolerance   = counting[7:4];
    assign step_advance    = counting[11:8];

    // read-back
    always_comb begin
        case (addr)
            CTRL:        rdata = ctrl;
            OVERRIDE:    rdata = override;
            KP:          rdata = kp_value;
            KI:          rdata = ki_value;
            LOCK_LIMITS: rdata = lock_limits;
            RECENTRE:    rdata = recentre_limits;
            GAIN_LIMITS: rdata = gain_limits;
            COUNTING:    rdata = counting;
            STATUS:      rdata = {2'b0, bias_ok, fail_reason, cal_fail, holdover, lol, lock, state};
            TUNING:      rdata = {1'b0, fine, 4'b0, band};
            COUNT_BAND:  rdata = {4'b0, count_band};
            COUNT_LOW:   rdata = {4'b0, count_low};
            COUNT_HIGH:  rdata = {4'b0, count_high};
            COUNT_LAST:  rdata = {4'b0, count_last};
            GAIN:        rdata = kp;
            BAND_STEPS:  rdata = {step_down, step_up};
            default:     rdata = '0;
        endcase
    end

endmodule
