`timescale 1ns / 1ps

// Logic top level: everything runs on REF except the reference watchdog, which runs on DIV and
// drives LOL and HOLDOVER.
module namsan_logic (
    input  logic        clk_ref,
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    input  logic [6:0]  code,
    input  logic        eoc,
    input  logic [11:0] count,
    input  logic        clk_ack,
    input  logic        bias_ok,
    output logic        en,
    output logic        fast,
    output logic        dco_en,
    output logic        clk_en,
    output logic        clk_rstb,
    output logic [2:0]  ss,
    output logic [6:0]  fine,
    output logic [3:0]  band,
    output logic [4:0]  n,
    output logic        sync,
    output logic        pfd_clr,
    output logic        win,
    output logic        cnt_clr,
    output logic        lock,
    output logic        lol,
    output logic        holdover,
    output logic        cal_fail
);

    logic ref_rst_n, div_rst_n;

    // register fields
    logic        enable, clock_enable, open_loop, band_override, fine_override;
    logic        gain_override, hold, recentre_enable;
    logic [4:0]  n_setting;
    logic [3:0]  band_value, settle, fll_tolerance, step_advance;
    logic [6:0]  fine_value, lock_limit, loss_limit, recentre_low, recentre_high;
    logic [15:0] kp_value, ki_value;
    logic [7:0]  spread_min, spread_max;

    // sequencer
    logic [3:0]  state, sequencer_band;
    logic [4:0]  fail_reason;
    logic [6:0]  preset, filter_fine;
    logic        filter_load, filter_enable, detect_enable;
    logic        recentre_active, recentre_init, recentre_upper;
    logic [7:0]  recentre_step;
    logic [15:0] kp_trim, ki_trim;
    logic        watchdog_arm, watchdog_reset, lol_flag, holdover_flag;
    logic [11:0] count_band, count_low, count_high, count_last;

    // lock detector and recentring
    logic        locked, loss, mask;
    logic        preload, band_up, band_down;
    logic signed [8:0] preload_step;
    logic [7:0]  step_up, step_down;

    // crossings
    logic        ack, bias_ready, ref_lost, ref_lost_div, ref_toggle, lol_ref, holdover_ref;

    // resets
    reset_sync ref_reset (.clk(clk_ref), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
    reset_sync div_reset (.clk(clk_div), .rst_n(rst_n && !watchdog_reset), .rst_sync_n(div_rst_n));

    // REF-domain crossings
    synchronizer ack_sync (.clk(clk_ref), .rst_n(ref_rst_n), .d(clk_ack), .q(ack));
    synchronizer bias_sync (.clk(clk_ref), .rst_n(ref_rst_n), .d(bias_ok), .q(bias_ready));
    synchronizer lost_sync (.clk(clk_ref), .rst_n(ref_rst_n), .d(ref_lost_div), .q(ref_lost));
    synchronizer lol_sync (.clk(clk_ref), .rst_n(ref_rst_n), .d(lol), .q(lol_ref));
    synchronizer holdover_sync (.clk(clk_ref), .rst_n(ref_rst_n), .d(holdover), .q(holdover_ref));

    always_ff @(posedge clk_ref or negedge ref_rst_n) begin
        if (!ref_rst_n)
            ref_toggle <= 1'b0;
        else
            ref_toggle <= !ref_toggle;
    end

    regs registers (
        .clk             (clk_ref),
        .rst_n           (ref_rst_n),
        .addr            (addr),
        .wdata           (wdata),
        .we              (we),
        .rdata           (rdata),
        .enable          (enable),
        .clock_enable    (clock_enable),
        .open_loop       (open_loop),
        .band_override   (band_override),
        .fine_override   (fine_override),
        .gain_override   (gain_override),
        .hold            (hold),
        .recentre_enable (recentre_enable),
        .n               (n_setting),
        .band_value      (band_value),
        .fine_value      (fine_value),
        .kp_value        (kp_value),
        .ki_value        (ki_value),
        .lock_limit      (lock_limit),
        .loss_limit      (loss_limit),
        .recentre_low    (recentre_low),
        .recentre_high   (recentre_high),
        .spread_min      (spread_min),
        .spread_max      (spread_max),
        .settle          (settle),
        .fll_tolerance   (fll_tolerance),
        .step_advance    (step_advance),
        .state           (state),
        .lock            (lock),
        .lol             (lol_ref),
        .holdover        (holdover_ref),
        .cal_fail        (cal_fail),
        .fail_reason     (fail_reason),
        .bias_ok         (bias_ready),
        .band            (band),
        .fine            (fine),
        .count_band      (count_band),
        .count_low       (count_low),
        .count_high      (count_high),
        .count_last      (count_last),
        .kp              (gain_override ? kp_value : kp_trim),
        .step_up         (step_up),
        .step_down       (step_down)
    );

    sequencer control (
        .clk             (clk_ref),
        .rst_n           (ref_rst_n),
        .enable          (enable),
        .clock_enable    (clock_enable),
        .open_loop       (open_loop),
        .band_override   (band_override),
        .hold            (hold),
        .n_setting       (n_setting),
        .band_value      (band_value),
        .fine_value      (fine_value),
        .spread_min      (spread_min),
        .spread_max      (spread_max),
        .settle          (settle),
        .fll_tolerance   (fll_tolerance),
        .ack             (ack),
        .bias_ok         (bias_ready),
        .ref_lost        (ref_lost),
        .count           (count),
        .en              (en),
        .fast            (fast),
        .dco_en          (dco_en),
        .clk_en          (clk_en),
        .clk_rstb        (clk_rstb),
        .ss              (ss),
        .band            (sequencer_band),
        .n               (n),
        .sync            (sync),
        .pfd_clear       (pfd_clr),
        .win             (win),
        .cnt_clr         (cnt_clr),
        .filter_fine     (filter_fine),
        .lock            (locked),
        .loss            (loss),
        .band_up         (band_up),
        .band_down       (band_down),
        .preset          (preset),
        .filter_load     (filter_load),
        .filter_enable   (filter_enable),
        .detect_enable   (detect_enable),
        .recentre_active (recentre_active),
        .recentre_init   (recentre_init),
        .recentre_step   (recentre_step),
        .recentre_upper  (recentre_upper),
        .kp              (kp_trim),
        .ki              (ki_trim),
        .watchdog_arm    (watchdog_arm),
        .watchdog_reset  (watchdog_reset),
        .lol_flag        (lol_flag),
        .holdover_flag   (holdover_flag),
        .state_code      (state),
        .cal_fail        (cal_fail),
        .fail_reason     (fail_reason),
        .count_band      (count_band),
        .count_low       (count_low),
        .count_high      (count_high),
        .count_last      (count_last)
    );

    // The filter runs boosted for as long as a band step masks loss of lock.
    pi_filter filter (
        .clk          (clk_ref),
        .rst_n        (ref_rst_n),
        .enable       (filter_enable),
        .load         (filter_load),
        .preset       (preset),
        .kp           (gain_override ? kp_value : kp_trim),
        .ki           (gain_override ? ki_value : ki_trim),
        .code         (code),
        .eoc          (eoc),
        .preload      (preload),
        .preload_step (preload_step),
        .boost        (mask),
        .fine         (filter_fine)
    );

    lock_detect detector (
        .clk        (clk_ref),
        .rst_n      (ref_rst_n),
        .enable     (detect_enable),
        .code       (code),
        .eoc        (eoc),
        .lock_limit (lock_limit),
        .loss_limit (loss_limit),
        .mask       (mask),
        .lock       (locked),
        .loss       (loss)
    );

    recentre recentring (
        .clk          (clk_ref),
        .rst_n        (ref_rst_n),
        .active       (recentre_active && recentre_enable && !band_override && !fine_override),
        .init         (recentre_init),
        .init_step    (recentre_step),
        .init_upper   (recentre_upper),
        .fine         (filter_fine),
        .band         (sequencer_band),
        .low          (recentre_low),
        .high         (recentre_high),
        .advance      (step_advance),
        .lock         (locked),
        .preload      (preload),
        .preload_step (preload_step),
        .band_up      (band_up),
        .band_down    (band_down),
        .mask         (mask),
        .step_up      (step_up),
        .step_down    (step_down)
    );

    watchdog reference_watchdog (
        .clk_div          (clk_div),
        .rst_n            (div_rst_n),
        .ref_toggle       (ref_toggle),
        .arm              (watchdog_arm),
        .lol_request      (lol_flag),
        .holdover_request (holdover_flag),
        .ref_lost         (ref_lost_div),
        .lol              (lol),
        .holdover         (holdover)
    );

    // pins
    assign fine = fine_override ? fine_value : filter_fine;
    assign band = band_override ? band_value : sequencer_band;

    // LOCK comes from REF flops, which stop with REF, so the DIV-domain HOLDOVER masks it
    assign lock = locked && !holdover;

endmodule
