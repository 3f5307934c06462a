Design review
=============

The plan was reviewed once before any circuit was designed. The reviewers worked concrete cases
through it (headroom, range, stability and start-up at the worst corner, the logic's sequences and
the budgets) and reported only faults they could show with a failing case. Each finding below is
kept with its fix and with the test or run that covers it. A second reading of the plan added the
case listed under "Later cases".

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 22 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - The reference stops while locked. The watchdog (clocked by DIV) sees it within 80 ns, but LOL
       and HOLDOVER were driven through two REF-clocked flops that never clock again, so LOL stays
       low until REF returns.
     - serious
     - LOL and HOLDOVER pins come straight from DIV-clocked flops. The REF domain sees ref_lost
       only for the sequencer.
     - lol_detect row read on the LOL pin; logic bench cases with REF stuck high and stuck low
     - open: the watchdog and the logic bench are not written yet
   * - R2
     - VREF = IB_DAC R_string with IB_DAC from the beta multiplier rises 30 to 60 % from 27 to
       125 C, so the 1.2 to 1.4 V window moves above what the LDO can deliver at 1.71 V and fine
       tuning vanishes at ss.
     - serious
     - IB_DAC is a flat current V_BG / R_set built on pnp_05v5, and R_set is res_high_po like the
       string, so VREF = V_BG R_string / R_set. VREF(127) must stay at or below 1.40 V.
     - ldo_regulation row; range rows at ss and ff; run review_r2 (VREF(127) and regulation at -40,
       27 and 125 C)
     - met at tt: VREF(127) is 1.340, 1.360 and 1.377 V at -40, 27 and 125 C (-1.5 and +1.2 %), and
       VREG is within 0.003, 0.038 and 0.132 % of VREF with the ring running (run review_r2,
       schematic); ldo_regulation met at tt, ss and ff (bench ldo)
   * - R3
     - Gain trim measured the detector gain before any loop held the phase. After band search the
       divided clock slips 46 to 48 LSB a cycle, the measurement reads garbage and the sequence ends
       in CAL_FAIL.
     - serious
     - Gain trim counts K_dco only. K_tdc is known by construction (t_res = T_ref / 1600), so kp
       follows from the counted K_dco. FLL runs before PLL.
     - cold_start row (logic around the model at each corner); logic bench reset-to-lock case
     - open: the sequencer, gain trim and model are not written yet
   * - R4
     - The loop was sized for a 1 MHz crossover while the row limits the closed-loop -3 dB point.
       With ki = kp/32 no loop gain meets both the bandwidth and the peaking rows.
     - serious
     - G = 0.08 per cycle and ki = kp/64 give a -3 dB point near 1.0 MHz with about 1.3 dB of
       peaking. The model reports the closed-loop -3 dB point.
     - bandwidth and peaking rows at every corner
     - open: the PI filter uses ki = kp/64; the model is not written yet
   * - R5
     - With a pump current of the form 1/R the detector step moves with the kit's R and C by +48 and
       -33 % at the corners. At fast and hot the span falls under one DCO period.
     - serious
     - cpbias sets I_cp = k C_sc (VDD/2) f_ref with C_sc built of CDAC units, so t_res =
       T_ref / 1600 at every corner.
     - tdc_step and tdc_span rows; run review_r5 (t_res with cpbias against a fixed current at the
       ss and ff R and C corners)
     - met at tt, ss and ff: t_res with cpbias is 12.41, 12.84 and 12.08 ps against 12.40, 14.48 and
       9.73 ps with a fixed current (run review_r5, schematic, C_u measured in the same deck)
   * - R6
     - A 7.8 fF unit switched rail to rail gives a 28 ps step at 0.5 mA, and switching from VCM would
       lift the leading top plate above the pump's compliance.
     - major
     - 3.5 fF units (0.45 pF binary array) plus 0.55 pF fixed on each top plate, reset to
       VCM <= 0.7 V.
     - tdc_step and tdc_span rows (bench tdc)
     - open: the CDAC step gives t_res = 10.51 ps at tt (tdc_step met), but the detector's span and
       gain mismatch rows are not met yet (bench tdc, schematic)
   * - R7
     - Mirror-gate filters below 100 kHz take about 8 us to settle to 5 %, against 2 us for
       bias_startup, so soft start would begin with IB_DAC 15 to 55 % low.
     - serious
     - A FAST input shorts the filter resistors for the first 1 us. The sequencer holds soft start
       until FAST falls.
     - bias_startup row; run review_r7 (settling with and without FAST)
     - met: with FAST high for 1 us the outputs settle in 0.96 us at tt (0.92 at ss, 0.93 at ff),
       against 19.7 us without it (22.9 and 16.0); bias_startup met at tt, ss and ff (run review_r7
       and bench bias, schematic)
   * - R8
     - During soft start at N = 22 the divided clock runs at half the REF rate, so the watchdog sees
       runs of DIV cycles without a REF toggle and raises REF_LOST mid-start.
     - major
     - The watchdog is armed only in PLL, LOCKED and HOLDOVER, with a threshold of 8 DIV cycles and
       the REF toggle sampled on DIV's falling edge.
     - logic bench cases (soft start with slow DIV raises no REF_LOST; REF stopped while locked
       raises it within 2 us)
     - open: the watchdog and logic bench are not written yet
   * - R9
     - Budget arithmetic: the band-overlap rule was written backwards, the jitter total was
       mis-added and the tuning-path noise limit was 2 pi too strict.
     - minor
     - Band step <= 0.9 r, jitter budget recomputed (7.2 ps), tuning path allowed 8 nV/sqrt(Hz).
     - band_overlap and fine_step rows (bench dco); jitter row
     - open: the oscillator bench is being restructured to run within the time budget, so the
       band_overlap and fine_step rows have no figure yet

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - L1
     - The loop locks cold and then warms to 125 C without a restart (or the reverse). Bands are
       about 5.8 % apart, so the chosen band's centre can sit 2.9 % from the target, leaving 1.1 to
       2.6 % of fine range. The allowed VREF drift of 3 % and the ring's own drift shift frequency by
       more than that, FINE reaches 0 or 127 and lock is lost, because nothing moves the band or the
       window while LOCKED. Every row starts afresh at a fixed temperature, so none shows it.
     - serious
     - A slow, monotonic recentring of FINE while LOCKED: a DAC window trim in steps small enough
       for the loop to track, and band steps with a preloaded integrator once the trim runs out,
       within VREF(127) <= 1.40 V. Ramps in both directions are to be tested.
     - temperature ramp case of the logic bench around the model (planned)
     - not built yet: the rule is written into the sequencer's description and the trim is on the
       pending list (vref_recentre).
       The case holds, and is worse than stated: with VREG held at 1.36 V in the top band, the
       ring runs at 1.748 GHz at -40 C and 1.333 GHz at 125 C (bench divider at tt with the
       temperature swept, schematic), a change of 27 % against a fine range of about 10 %. A
       VREF trim within 1.40 V cannot absorb that, so the recentring must also step the band
       while locked, one band at a time with the integrator preloaded by the band step.
