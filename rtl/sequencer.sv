`timescale 1ns / 1ps

// Cold-start and mode sequencer on REF. It brings up the bias with its filters bypassed until
// BIAS_OK and a hold after it, runs soft start, searches the band, trims the loop gain from two
// counts, pulls FINE in by counting (FLL), synchronises the divider with the PFD cleared and hands
// over to the PI filter. It also runs holdover, re-acquisition, calibration failure and the
// shutdown order (gate closed and ACK low before DCO, LDO and bias).
module sequencer #(
    parameter int BIAS_HOLD_CYCLES = 100,
    parameter int BIAS_TIMEOUT_CYCLES = 500,
    parameter int SOFT_START_CYCLES = 200,
    parameter int SS_STEP_CYCLES = 14,
    parameter int FLL_WINDOWS = 4,
    parameter int PLL_TIMEOUT = 512,
    parameter int RESUME_CYCLES = 64,
    parameter int ACK_TIMEOUT = 255
) (
    input  logic        clk,
    input  logic        rst_n,

    // registers
    input  logic        enable,
    input  logic        clock_enable,
    input  logic        open_loop,
    input  logic        band_override,
    input  logic        hold,
    input  logic [4:0]  n_setting,
    input  logic [3:0]  band_value,
    input  logic [6:0]  fine_value,
    input  logic [7:0]  spread_min,
    input  logic [7:0]  spread_max,
    input  logic [3:0]  settle,
    input  logic [3:0]  fll_tolerance,

    // synchronised inputs
    input  logic        ack,
    input  logic        bias_ok,
    input  logic        ref_lost,

    // analog
    input  logic [11:0] count,
    output logic        en,
    output logic        fast,
    output logic        dco_en,
    output logic        clk_en,
    output logic        clk_rstb,
    output logic [2:0]  ss,
    output logic [3:0]  band,
    output logic [4:0]  n,
    output logic        sync,
    output logic        pfd_clear,
    output logic        win,
    output logic        cnt_clr,

    // filter, lock detector, recentring, watchdog
    input  logic [6:0]  filter_fine,
    input  logic        lock,
    input  logic        loss,
    input  logic        band_up,
    input  logic        band_down,
    output logic [6:0]  preset,
    output logic        filter_load,
    output logic        filter_enable,
    output logic        detect_enable,
    output logic        recentre_active,
    output logic        recentre_init,
    output logic [7:0]  recentre_step,
    output logic        recentre_upper,
    output logic [15:0] kp,
    output logic [15:0] ki,
    output logic        watchdog_arm,
    output logic        watchdog_reset,
    output logic        lol_flag,
    output logic        holdover_flag,

    // status
    output logic [3:0]  state_code,
    output logic        cal_fail,
    output logic [4:0]  fail_reason,
    output logic [11:0] count_band,
    output logic [11:0] count_low,
    output logic [11:0] count_high,
    output logic [11:0] count_last
);

    typedef enum logic [3:0] {
        RESET       = 4'd0,
        BIAS        = 4'd1,
        SOFT_START  = 4'd2,
        BAND_SEARCH = 4'd3,
        GAIN_TRIM   = 4'd4,
        FLL         = 4'd5,
        PLL         = 4'd6,
        LOCKED      = 4'd7,
        HOLDOVER    = 4'd8,
        CAL_FAIL    = 4'd9,
        SHUTDOWN    = 4'd10,
        OPEN_LOOP   = 4'd11
    } state_t;

    localparam logic [4:0] NO_BAND     = 5'b00001;
    localparam logic [4:0] BAD_GAIN    = 5'b00010;
    localparam logic [4:0] NO_FLL      = 5'b00100;
    localparam logic [4:0] NO_LOCK     = 5'b01000;
    localparam logic [4:0] NO_BIAS     = 5'b10000;

    state_t      state;
    logic [2:0]  phase;
    logic [9:0]  timer;
    logic [6:0]  bias_hold;
    logic [3:0]  ramp;
    logic [1:0]  tries;
    logic        output_open;
    logic        clear_request;
    logic        cancel;

    // count windows
    logic        window_start, sequencer_window, search_window;
    logic        window_done;
    logic [11:0] window_value;

    // band search
    logic        search_start, search_done;
    logic [3:0]  search_band, pair_low;
    logic [11:0] search_low, search_high;
    logic [11:0] pair_spread_low, pair_spread_high;

    // gain trim
    logic        trim_start, trim_done, implausible;
    logic [15:0] codes_per_count;

    // count-to-code conversion, shared by the FLL and the first band step
    logic [11:0]        target;
    logic signed [12:0] delta;
    logic signed [29:0] product;
    logic signed [17:0] correction;
    logic signed [17:0] start_candidate, fll_candidate;
    logic [12:0]        miss;

    assign target     = {2'b0, n, 5'b0};
    assign product    = delta * $signed({1'b0, codes_per_count});
    assign correction = 18'((product + 30'sd2048) >>> 12);
    assign start_candidate = 18'sd24 + correction;
    assign fll_candidate   = $signed({11'b0, preset}) + correction;
    assign miss       = (window_value > target) ? 13'(window_value - target) : 13'(target - window_value);

    assign window_start = sequencer_window || search_window;
    assign cancel       = state == RESET || state == SHUTDOWN || state == CAL_FAIL;

    count_window window (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (window_start),
        .cancel  (cancel),
        .settle  (settle),
        .count   (count),
        .win     (win),
        .cnt_clr (cnt_clr),
        .done    (window_done),
        .value   (window_value)
    );

    band_search search (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (search_start),
        .cancel      (cancel),
        .target      (target),
        .count_done  (window_done),
        .count_value (window_value),
        .count_start (search_window),
        .band        (search_band),
        .done        (search_done),
        .pair_low    (pair_low),
        .count_low   (search_low),
        .count_high  (search_high)
    );

    gain_trim trim (
        .clk             (clk),
        .rst_n           (rst_n),
        .start           (trim_start),
        .count_low       (count_low),
        .count_high      (count_high),
        .n               (n),
        .spread_min      (spread_min),
        .spread_max      (spread_max),
        .done            (trim_done),
        .implausible     (implausible),
        .codes_per_count (codes_per_count),
        .kp              (kp),
        .ki              (ki)
    );

    assign state_code      = state;
    assign clk_en          = output_open && clock_enable;
    assign filter_load     = !(state == PLL && phase == 3'd3) && state != LOCKED && state != HOLDOVER;
    assign filter_enable   = ((state == PLL && phase == 3'd3) || state == LOCKED) && !hold;
    assign detect_enable   = (state == PLL && phase == 3'd3) || state == LOCKED;
    assign recentre_active = state == LOCKED && !hold;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            pfd_clear <= 1'b1;
        else
            pfd_clear <= clear_request;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state            <= RESET;
            phase            <= '0;
            timer            <= '0;
            bias_hold        <= '0;
            ramp             <= '0;
            tries            <= '0;
            output_open      <= 1'b0;
            clear_request    <= 1'b1;
            en               <= 1'b0;
            fast             <= 1'b0;
            dco_en           <= 1'b0;
            clk_rstb         <= 1'b0;
            ss               <= '0;
            band             <= 4'd8;
            n                <= 5'd22;
            sync             <= 1'b0;
            preset           <= 7'd64;
            sequencer_window <= 1'b0;
            search_start     <= 1'b0;
            trim_start       <= 1'b0;
            delta            <= '0;
            recentre_init    <= 1'b0;
            recentre_step    <= '0;
            recentre_upper   <= 1'b0;
            watchdog_arm     <= 1'b0;
            watchdog_reset   <= 1'b1;
            lol_flag         <= 1'b0;
            holdover_flag    <= 1'b0;
            cal_fail         <= 1'b0;
            fail_reason      <= '0;
            count_band       <= '0;
            count_low        <= '0;
            count_high       <= '0;
            count_last       <= '0;
            pair_spread_low  <= '0;
            pair_spread_high <= '0;
        end else begin
            sequencer_window <= 1'b0;
            search_start     <= 1'b0;
            trim_start       <= 1'b0;
            recentre_init    <= 1'b0;
            sync             <= 1'b0;

            if (window_done)
                count_last <= window_value;

            case (state)
                RESET: begin
                    n              <= n_setting;
                    watchdog_reset <= 1'b1;
                    clear_request  <= 1'b1;
                    lol_flag       <= 1'b0;
                    if (enable) begin
                        state          <= BIAS;
                        timer          <= '0;
                        bias_hold      <= '0;
                        en             <= 1'b1;
                        fast           <= 1'b1;
                        clk_rstb       <= 1'b1;
                        watchdog_reset <= 1'b0;
                        cal_fail       <= 1'b0;
                        fail_reason    <= '0;
                    end
                end

                // FAST stays high until BIAS_OK has been held for BIAS_HOLD_CYCLES (2 us), by
                // which the bandgap loop's ringing has died out, so the bias's mirror filters
                // close on a settled gate and IB_DAC is within about 0.07 % when SS reaches 7.
                // A BIAS_OK that drops restarts the hold; none by the timeout is a failure.
                BIAS:
                    if (bias_hold == 7'(BIAS_HOLD_CYCLES - 1)) begin
                        state  <= SOFT_START;
                        timer  <= 10'(SOFT_START_CYCLES - 1);
                        ramp   <= 4'(SS_STEP_CYCLES - 1);
                        fast   <= 1'b0;
                        dco_en <= 1'b1;
                    end else if (!bias_ok && timer == 10'(BIAS_TIMEOUT_CYCLES - 1)) begin
                        state       <= CAL_FAIL;
                        phase       <= '0;
                        timer       <= '0;
                        fail_reason <= NO_BIAS;
                    end else begin
                        bias_hold <= bias_ok ? bias_hold + 1'b1 : '0;
                        if (timer != 10'(BIAS_TIMEOUT_CYCLES - 1))
                            timer <= timer + 1'b1;
                    end

                // The ramp stops at SS 6, where the refdac's string already carries its whole
                // current. SS 7 only engages the refdac's gate filter, so it waits for the end
                // of soft start, once the string's top node has settled, and band search counts
                // on a VREF that the filter then holds.
                SOFT_START: begin
                    if (ramp == 0) begin
                        ramp <= 4'(SS_STEP_CYCLES - 1);
                        if (ss < 3'd6)
                            ss <= ss + 1'b1;
                    end else
                        ramp <= ramp - 1'b1;

                    if (timer == 0) begin
                        ss <= 3'd7;
                        if (open_loop) begin
                            state            <= OPEN_LOOP;
                            output_open      <= 1'b1;
                            band             <= band_value;
                            preset           <= fine_value;
                            sequencer_window <= 1'b1;
                        end else if (band_override) begin
                            state            <= GAIN_TRIM;
                            phase            <= '0;
                            band             <= band_value;
                            preset           <= 7'd24;
                            sequencer_window <= 1'b1;
                        end else begin
                            state        <= BAND_SEARCH;
                            preset       <= 7'd64;
                            search_start <= 1'b1;
                        end
                    end else
                        timer <= timer - 1'b1;
                end

                BAND_SEARCH: begin
                    band <= search_band;
                    if (search_done) begin
                        state            <= GAIN_TRIM;
                        phase            <= '0;
                        count_band       <= (search_band == pair_low) ? search_low : search_high;
                        pair_spread_low  <= search_low;
                        pair_spread_high <= search_high;
                        preset           <= 7'd24;
                        sequencer_window <= 1'b1;
                    end
                end

                GAIN_TRIM:
                    case (phase)
                        3'd0:
                            if (window_done) begin
                                count_low        <= window_value;
                                preset           <= 7'd104;
                                sequencer_window <= 1'b1;
                                phase            <= 3'd1;
                            end
                        3'd1:
                            if (window_done) begin
                                count_high <= window_value;
                                trim_start <= 1'b1;
                                phase      <= 3'd2;
                            end
                        3'd2:
                            if (trim_done) begin
                                if (implausible) begin
                                    state       <= CAL_FAIL;
                                    phase       <= '0;
                                    timer       <= '0;
                                    fail_reason <= BAD_GAIN;
                                end else begin
                                    delta <= $signed({1'b0, target}) - $signed({1'b0, count_low});
                                    phase <= 3'd3;
                                end
                            end
                        3'd3: begin
                            if (start_candidate < 0 || start_candidate > 127) begin
                                state       <= CAL_FAIL;
                                phase       <= '0;
                                timer       <= '0;
                                fail_reason <= NO_BAND;
                            end else begin
                                preset <= start_candidate[6:0];
                                delta  <= $signed({1'b0, pair_spread_high}) - $signed({1'b0, pair_spread_low});
                                phase  <= 3'd4;
                            end
                        end
                        default: begin
                            recentre_init    <= !band_override;
                            recentre_step    <= (correction < 0) ? 8'd0 : (correction > 255) ? 8'd255 : correction[7:0];
                            recentre_upper   <= band != pair_low;
                            state            <= FLL;
                            phase            <= '0;
                            tries            <= '0;
                            sequencer_window <= 1'b1;
                        end
                    endcase

                FLL:
                    if (phase == 0) begin
                        if (window_done) begin
                            if (miss <= 13'(fll_tolerance)) begin
                                state <= PLL;
                                phase <= '0;
                                timer <= '0;
                            end else if (tries == 2'(FLL_WINDOWS - 1)) begin
                                state       <= CAL_FAIL;
                                phase       <= '0;
                                timer       <= '0;
                                fail_reason <= NO_FLL;
                            end else begin
                                delta <= $signed({1'b0, target}) - $signed({1'b0, window_value});
                                phase <= 3'd1;
                            end
                        end
                    end else begin
                        if (fll_candidate < 0 || fll_candidate > 127) begin
                            state       <= CAL_FAIL;
                            phase       <= '0;
                            timer       <= '0;
                            fail_reason <= NO_BAND;
                        end else begin
                            preset           <= fll_candidate[6:0];
                            tries            <= tries + 1'b1;
                            phase            <= '0;
                            sequencer_window <= 1'b1;
                        end
                    end

                // SYNC for one cycle with the PFD held clear; CLR falls half a cycle after SYNC,
                // and the filter samples from the second edge after that, the first code of an
                // aligned REF and DIV pair.
                PLL: begin
                    watchdog_arm <= 1'b1;
                    case (phase)
                        3'd0: begin
                            sync  <= 1'b1;
                            phase <= 3'd1;
                        end
                        3'd1: begin
                            clear_request <= 1'b0;
                            phase         <= 3'd2;
                        end
                        3'd2:
                            phase <= 3'd3;
                        default:
                            if (lock) begin
                                state       <= LOCKED;
                                output_open <= 1'b1;
                                lol_flag    <= 1'b0;
                            end else if (timer == 10'(PLL_TIMEOUT - 1)) begin
                                state       <= CAL_FAIL;
                                phase       <= '0;
                                timer       <= '0;
                                fail_reason <= NO_LOCK;
                            end else
                                timer <= timer + 1'b1;
                    endcase
                    if (ref_lost) begin
                        state         <= HOLDOVER;
                        timer         <= '0;
                        holdover_flag <= 1'b1;
                        lol_flag      <= 1'b1;
                    end
                end

                LOCKED:
                    if (ref_lost) begin
                        state         <= HOLDOVER;
                        timer         <= '0;
                        holdover_flag <= 1'b1;
                        lol_flag      <= 1'b1;
                    end else if (loss) begin
                        state            <= FLL;
                        phase            <= '0;
                        tries            <= '0;
                        lol_flag         <= 1'b1;
                        watchdog_arm     <= 1'b0;
                        clear_request    <= 1'b1;
                        preset           <= filter_fine;
                        sequencer_window <= 1'b1;
                    end else if (band_up && band != 4'd15)
                        band <= band + 1'b1;
                    else if (band_down && band != 4'd0)
                        band <= band - 1'b1;

                HOLDOVER:
                    if (ref_lost)
                        timer <= '0;
                    else if (timer == 10'(RESUME_CYCLES - 1)) begin
                        state            <= FLL;
                        phase            <= '0;
                        tries            <= '0;
                        holdover_flag    <= 1'b0;
                        watchdog_arm     <= 1'b0;
                        clear_request    <= 1'b1;
                        preset           <= filter_fine;
                        sequencer_window <= 1'b1;
                    end else
                        timer <= timer + 1'b1;

                OPEN_LOOP: begin
                    band   <= band_value;
                    preset <= fine_value;
                    if (window_done)
                        sequencer_window <= 1'b1;
                    if (!open_loop && window_done) begin
                        output_open <= 1'b0;
                        if (band_override) begin
                            state            <= GAIN_TRIM;
                            phase            <= '0;
                            preset           <= 7'd24;
                            sequencer_window <= 1'b1;
                        end else begin
                            state        <= BAND_SEARCH;
                            preset       <= 7'd64;
                            search_start <= 1'b1;
                        end
                    end
                end

                // Shutdown order: close the gate and wait for its ACK to fall, then stop the DCO,
                // then bias and LDO. If ACK never falls the ring has no clock to close the gate
                // with, and analog_top keeps the ring enabled from ACK anyway, so we go on after
                // ACK_TIMEOUT cycles rather than hang.
                SHUTDOWN, CAL_FAIL: begin
                    output_open   <= 1'b0;
                    clear_request <= 1'b1;
                    watchdog_arm  <= 1'b0;
                    holdover_flag <= 1'b0;
                    if (state == CAL_FAIL)
                        cal_fail <= 1'b1;
                    case (phase)
                        3'd0:
                            if ((timer >= 10'd4 && !ack) || timer == 10'(ACK_TIMEOUT)) begin
                                phase  <= 3'd1;
                                timer  <= '0;
                                dco_en <= 1'b0;
                            end else
                                timer <= timer + 1'b1;
                        3'd1:
                            if (timer == 10'd3) begin
                                phase  <= 3'd2;
                                en     <= 1'b0;
                                fast   <= 1'b0;
                                ss     <= '0;
                                preset <= 7'd64;
                                band   <= 4'd8;
                            end else
                                timer <= timer + 1'b1;
                        default:
                            if (state == SHUTDOWN) begin
                                state    <= RESET;
                                phase    <= '0;
                                clk_rstb <= 1'b0;
                            end
                    endcase
                end

                default:
                    state <= RESET;
            endcase

            // leaving for SHUTDOWN
            if (!enable && state != RESET && state != SHUTDOWN) begin
                state <= SHUTDOWN;
                if (state != CAL_FAIL) begin
                    phase <= '0;
                    timer <= '0;
                end
            end
        end
    end

endmodule
