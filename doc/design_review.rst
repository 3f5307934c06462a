Design review
=============

The plan was reviewed once before any circuit was designed. The reviewers worked concrete cases
through it (headroom, range, stability and start-up at the worst corner, the logic's sequences and
the budgets) and reported only faults they could show with a failing case. Each finding below is
kept with its fix and with the test or run that covers it. A second reading of the plan added the
cases listed under "Later cases", and a reading of the first closed loop added the second round.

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
     - met in a hand run of the logic bench: LOL 200 ns (REF stuck high) and 190 ns (stuck low)
       after REF stopped, holdover drift 0.002 % over 100 us (case ref_stop); lol_detect and
       holdover met at tt, ss and ff (bench model)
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
       schematic); ldo_regulation met at tt, ss and ff (bench ldo). With the string's base
       resistor 0.2 % shorter, VREF(127) is 1.338 and 1.374 V at tt, 1.298 and 1.350 V at ss and
       1.363 and 1.398 V at ff (-40 and 125 C), so it stays under 1.40 V at every corner (run
       review_r2, clean-clone CI run of 1846d16)
   * - R3
     - Gain trim measured the detector gain before any loop held the phase. After band search the
       divided clock slips 46 to 48 LSB a cycle, the measurement reads garbage and the sequence ends
       in CAL_FAIL.
     - serious
     - Gain trim counts K_dco only. K_tdc is known by construction (t_res = T_ref / 1600), so kp
       follows from the counted K_dco. FLL runs before PLL.
     - cold_start row (logic around the model at each corner); logic bench reset-to-lock case
     - met: lock 11.4 to 13.6 us after enable in 25 runs from N 18 to 22, and kp within 2.5 % of
       G N f_ref / (1600 K_dco) with the ring's gain scaled by 0.85 to 1.2 (logic bench cases
       reset_to_lock and gain_trim, hand run); cold_start met at tt, ss and ff (bench model)
   * - R4
     - The loop was sized for a 1 MHz crossover while the row limits the closed-loop -3 dB point.
       With ki = kp/32 no loop gain meets both the bandwidth and the peaking rows.
     - serious
     - G = 0.08 per cycle and ki = kp/64 give a -3 dB point near 1.0 MHz with about 1.3 dB of
       peaking. The model reports the closed-loop -3 dB point.
     - bandwidth and peaking rows at every corner
     - met: -3 dB point 1.06 MHz with 1.19 dB of peaking at tt after gain trim (bench model, fitted
       model); bandwidth and peaking met at tt, ss and ff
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
     - met: each plate carries a 63-unit switched array of 3.49 fF units, a lift array and fixed
       capacitance to about 1 pF. The plates are reset to ground and lifted to 0.53 V, inside the
       pump's compliance (top plates peak at 1.20 V at ss). t_res is 12.39, 12.85 and 12.10 ps at
       tt, ss and ff and the span 1.33 ns (bench tdc, schematic)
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
     - met in a hand run of the logic bench: DIV at 0.49 of the REF rate for 74 REF cycles at SS 5
       to 7 raised no LOL, and the loop locked at 11.64 us (case soft_start)
   * - R9
     - Budget arithmetic: the band-overlap rule was written backwards, the jitter total was
       mis-added and the tuning-path noise limit was 2 pi too strict.
     - minor
     - Band step <= 0.9 r, jitter budget recomputed (7.2 ps), tuning path allowed 8 nV/sqrt(Hz).
     - band_overlap and fine_step rows (bench dco); jitter row
     - met for the rows that exist: band overlap 36.2, 23.3 and 43.5 % and fine step 0.932, 0.737
       and 0.961 MHz at tt, ss and ff (bench dco, schematic). The jitter budget is not built yet.

Later cases
-----------

These cases came from a second reading of the plan.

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
     - temperature_ramp case of the logic bench around the model fitted at ss and ff
     - met: the logic recentres by band steps with the integrator preloaded (a quarter of the
       step one REF edge ahead, the rest with BAND) and the step learned from the settled
       integrator. Ramps of -40 to 125 C and back at ss (5 steps) and ff (8 steps) raise no LOL;
       the worst error at a step is 32.4 LSB and every step is back within 4 LSB in 1.12 us at
       worst (logic bench, hand run, RTL around the model fitted at ss and ff with the
       wider-range ring, each ramp in its own simulation). The ring moves 27 % over the
       range at a fixed VREG (bench divider at tt, temperature swept), so the band steps, not the
       fine range, carry the drift.
   * - L2
     - The frequency loop ends with DIV lagging REF by 12 ns. REF at 40 ns sets UP, SYNC drops the
       DIV edge due at 52 ns, and the PFD then reports a 19.8 ns lag every cycle and drives the loop
       the wrong way.
     - serious
     - The PFD has a CLR input, asserted with SYNC and released between edges, so the first aligned
       pair starts from the idle state. CLR never launches a conversion or changes CODE.
     - sync_pfd case of the logic bench; CLR run of the detector
     - met: the first pair after SYNC reads -29.5 LSB whether the PFD held UP or DN, and pfd_clr
       falls 9.6 ns or more from any edge (logic bench); CLR with UP set and mid-conversion gives no
       START and no EOC and keeps CODE (detector deck, schematic)
   * - L3
     - CODE was held only until START, about 0.5 ns after REF, while the logic's clock tree may
       delay its REF edge by as much, so the sample could catch the next conversion.
     - serious
     - CODE is registered at EOC and held to the next EOC; EOC falls at the first decision of the
       next conversion, at least 1 ns after REF.
     - code_hold case of the logic bench; the flow's hold check with CODE's window (not built)
     - met in the logic bench: FINE is identical over 1200 cycles with CODE changing 0.4 ns and 6 ns
       after the later edge. The flow is not built yet.
   * - L4
     - A binary band search keeps a band whose centre lies below the target although the next band
       is nearer, and that band cannot reach the target.
     - serious
     - The search ends with a count of the neighbouring band and the nearer count wins.
     - reset_to_lock case of the logic bench (five targets across a band step at N = 18 to 22)
     - met: 25 of 25 runs lock in 11.42 to 13.60 us (logic bench)
   * - L5
     - Clearing the enable drops the DCO, LDO and clock gate together, so the gate's last pulse is
       cut and the next start leaks start-up clocks.
     - serious
     - A SHUTDOWN state closes the gate and waits for its ACK before the DCO, LDO and bias stop.
       The DCO's enable is DCO_EN or ACK, and the gate is reset closed.
     - disable_reset case of the logic bench; buffer bench shutdown sequence
     - met: shutdown takes 0.22 us and the ring never stops with ACK high (logic bench); the buffer
       bench's shutdown and restart keep glitch_free at 45.4, 46.0 and 44.3 % at tt, ss and ff
       (schematic)

Second round: after the first transistor loop
---------------------------------------------

The first closed loop was read as a designer reads it at a review: the detector's netlists and
waveforms at tt and ss, the loop bench's code and the measurements' tests. These cases follow from
that reading and from a review of the changes made for them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - D1
     - The detector's decisions were not resolved. With 400 ps steps allowed, ngspice crossed the
       comparator's 25 ps race in 2 to 19 time points, and one netlist gave code 14 or 7 for the
       same input depending on the step sequence.
     - serious
     - The comparator bench fixes the step setting that resolves a decision (the same sign and
       decision time for a quarter LSB at step h and h/2, at three common modes), and every deck
       that makes a detector code uses it.
     - comparator bench (rows comparator_sign, comparator_step, comparator_step_time); tdc rows
     - met at tt, ss and ff: no sign differs and decision times agree within 1.7 ps at h and h/2
       with trtol 1, chgtol 3e-15 and TMAX 50 ps (comparator bench, schematic). TMAX 100 ps moved
       the threshold by up to 1.5 mV.
   * - D2
     - Decisions were taken at the higher plate's level, 0.82 to 0.99 V for negative errors, where
       the comparator's tail is in triode; at ss the NMOS pair had 0.22 V of gate drive and took up
       to 13.5 ns. Wrong decisions repeated the previous one, because the output latch loaded the
       latch nodes by its state.
     - serious
     - Sign first, then only the higher plate switches down; a PMOS pair for 0.45 to 0.9 V; equal
       buffers between the latch and its outputs (return-to-zero); a timer that forces a late
       decision.
     - tdc_span and tdc_mismatch at every corner; comparator bench
     - met at tt, ss and ff nominal: span 1.33 ns, mismatch 0.66, 0.68 and 0.52 % (bench tdc,
       schematic); plates' common mode at each decision after the sign 0.46 to 0.86 V. At ss
       1.71 V -40 C the 0.9 V cases are decided by the timer (doc/crossings.rst), which is open.
   * - D3
     - Conversion ended 13.2 ns after REF at tt and 18.5 ns at ss, so at ss the plates were still in
       reset at the next edge.
     - serious
     - A custom self-timed SAR sequencer (301 MOSFETs against 588) and a faster comparator.
     - tdc_step at ss; loop at ss
     - partly met: every corner converts within the cycle (EOC 9.3, 12.1 and 7.3 ns after REF at
       tt, ss and ff), but EOC at ss misses its 8 ns budget and the plates are free only 5 ns
       before the next edge (bench tdc, schematic)
   * - D4
     - The detector bench's offsets stopped at +-0.68 ns, so it could not report a span above
       1.36 ns.
     - major
     - Offsets at +-0.03 to 0.04 ns and beyond the design span at +-0.95 ns.
     - tdc_span
     - met: the +-0.95 ns points saturate at codes 0 and 127 as they should, and the linear span
       is 1.33 ns (bench tdc)
   * - D5
     - The ten transistor cycles' count and correction sign were printed with no row, and the bench
       passed when they were 0.
     - serious
     - Locked rows transistor_count and transistor_correction judge both figures at every corner.
       The bench prints them whatever their value, so that a 0 fails its row and leaves the
       settling run's figures standing.
     - those rows at every corner
     - count met at tt and ff in hand runs of the loop bench; the sign check missed at tt once
       the preset's frequency offset carried the error across zero at cycle 7 (FINE went back to
       the preset); ss cannot reach 1.1 GHz on analog_top yet
   * - P1
     - At ss a band step is about 98 codes. BAND moved at once while the preload reached the ring
       through the DAC and LDO poles, giving 1.2 to 1.8 ns of phase error and a loss of lock on
       every step.
     - serious
     - The preload goes in ahead of BAND. With the fitted poles (8.4 ns at ss, 5.3 ns at ff rather
       than the planned 24 ns) a whole cycle ahead was too early, so a quarter of the step leads by
       one REF edge and the rest goes in with BAND.
     - temperature_ramp case of the logic bench
     - met: see L1
   * - P2
     - The counted band step carries a count or two of error on each of two counts, up to 6.9 MHz,
       and later pairs are counted at the calibration temperature.
     - serious
     - Each step is learned from the settled integrator; loss of lock is masked for 100 cycles
       after a step, while the filter runs with kp doubled and ki quadrupled; the model's ring has
       its gain and temperature coefficient per band.
     - temperature_ramp case of the logic bench at ss and ff
     - met: see L1; the first step of a ramp, on the counted estimate, settles in 0.34 to 0.74 us
   * - P3
     - CI's budget of 360 core-minutes does not close with 20 detector samples of 2 minutes at three
       corners, the loop at 25 minutes and the model at 10.
     - serious
     - A core-minute table kept from the last whole run; a detector sample of at most 1 minute.
     - CI wall time in the README
     - open: in the clean-clone run of b67f588 the benches ahead of the loop took 34 minutes of
       8 cores, a detector sample 2.4 to 4.6 minutes and the loop's ten transistor cycles 58
       minutes at tt and over 77 at ff, so CI passed 120 minutes; listed as loop_cpu_time,
       tdc_sample_cost and ci_time, with the table in the README
   * - P4
     - Halving the step fails on correct circuits: a code whose input lies within the two runs'
       numerical difference of a threshold flips, and every later code of a closed loop follows.
     - major
     - Convergence is shown on the comparator alone, and closed-loop runs are compared as phase
       traces against the model, never code by code.
     - comparator bench; model_agreement
     - met at tt and ff in hand runs: the settling run's time errors stay within 7.3 % (tt) and
       12.9 % (ff) of the step from the model's trace (loop bench)
   * - P5
     - A clock-gate reset 0.1 ns into a 0.45 ns high phase at 1.1 GHz gave an 11 % pulse.
     - serious
     - RSTB clears only the synchroniser, and its second flop clears through the first while CK
       runs (a delayed clear empties it once CK has stopped); the DCO's enable is held by ACK.
     - buffer bench reset while running
     - met: 45.4, 46.0 and 44.3 % at tt, ss and ff through resets in a high and a low phase (bench
       buffer, schematic)
