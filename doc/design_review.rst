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
     - open: the quiet clean-clone run of 492ff79 took 37.7 minutes, with the loop at 23.7 to
       33.4 minutes a corner against 25 and a detector sample at 40 to 41 s of ngspice time in a
       hand run (CI's own CPU-time figure is not recorded yet); listed as loop_cpu_time and
       tdc_sample_cost, with the table in the README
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

Third round: after logic, model and corners
-------------------------------------------

What had landed was read again as at a review: the netlists of every block, the benches, the loop
bench's code, the docs and the pending list, and a clean-clone CI run on a quiet 8-core machine.
The cases below come from that reading and from a few short runs. The cases of the same round
that concern the ring against the supply and the logic's modes (G3, G5, Q1, Q2, Q4 and K1 to K4)
join this table with their repairs, and until then each stands in the pending list with its
failing case. G2 and G6 have their own rows and benches, and are still open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - C1
     - CI failed on a clean machine. With ki = 0 the PI filter's zero cancels the integrator's
       pole at z = 1, and np.roots left a root at 1.00000000 whose side of the unit circle was
       decided by rounding (numpy 2.4.6, scipy 1.17.1), so a proportional loop at G = 0.2 read
       unstable. The Python packages were not pinned.
     - serious
     - A filter with ki = 0 is written as kp alone, so no cancelled pole is left to judge. Every
       Python package is pinned in requirements.txt.
     - tests/test_model.py (no root near z = 1 for a proportional loop, stability on either side
       of G = 2); pytest in CI
     - met (pytest)
   * - C2
     - CI time was measured beside other simulations: the docs gave 106 minutes and 56 to 69
       minutes a loop corner where a quiet run took 41 minutes and the loop 17 to 28, so effort
       went to a budget that the measurement had inflated.
     - major
     - CI is timed only with nothing else on the machine. The whole-loop rows come first in the
       locked order, so the loop bench starts at once.
     - core-minute table in the README, from a quiet clean-clone run
     - met: the quiet clean-clone run of 492ff79 took 37.7 minutes, with the loop bench starting
       at once and the other command benches at a lower priority; the loop still takes 23.7 to
       33.4 minutes a corner against 25 (loop_cpu_time in the pending list; core-minute table
       in the README)
   * - T1
     - The ten transistor cycles started 150 ps (12 LSB) off, which asks for less than one FINE
       code at kp 0.056 to 0.074 codes an LSB, while the transistor ring runs 0.06 to 0.09 % off
       the chain run's reading (one code, 14 to 18 ps a cycle). The run read the sign of the
       ring's own offset, and the met figure at ss was the same artefact.
     - serious
     - The cycles start about 400 ps off, on the side that the ring's offset opposes (REF lags
       where the transistor ring runs fast). correction_sign_ok asks for the first three codes on
       the error's side, FINE moved by the third cycle and never on the other side of the preset,
       and FINE at least a code off the preset at the end. The ten cycles are compared with the
       model from the same start and the ring offset measured in the same run.
     - transistor_correction; own row transistor_model (within 20 % of the start)
     - met at tt, ss and ff in the clean-clone run of 492ff79: the first three codes read the
       start's side, FINE moved by the third cycle and ended two, two and two codes off the
       preset, and the time error stayed within 9.7, 6.8 and 7.6 % of the start from the
       model's trace (bench loop, schematic)
   * - Q5
     - A 550 ps start on the side that the ring's offset helps is 45 to 47 LSB, under 3 LSB from
       the 48 LSB loss limit, and by the sampled loop's equations it ends the ten cycles with FINE
       a single code off the preset again.
     - serious
     - About 400 ps on the opposed side, with the side taken from offsets measured on the current
       ring and the start printed in the corner's measured LSB.
     - transistor_correction
     - as T1
   * - G4
     - tdc_span read 1.33 ns at every corner and crossing because the bench's outermost unsaturated
       offsets were +-0.66 and 0.67 ns, and each side's slope rested on a point at +-0.03 ns, where
       one LSB moves it by 1.9 %.
     - major
     - The nominal run places DIV at +-0.30, +-0.60, +-0.72, +-0.78 and +-0.95 ns, and the span is
       the widest run of points within 2 LSB of the line through the points between 0.2 and
       0.75 ns. A mismatch sample converts at +-0.3 and +-0.6 ns only.
     - tdc_span, tdc_step, tdc_mismatch
     - met: see the README's results table (bench tdc)
   * - A1
     - A temperature ramp at 1.2e-3 K a reference cycle left a standing error of 4.2 LSB at ff
       against the case's own 4.0, and the case was replaced by one at 0.9e-3 K that passes.
     - serious
     - Both ramps run. The faster one is a listed miss, printed on every run as listed_misses and
       kept in the pending list. doc/logic.rst compares both rates with a chip's heating.
     - logic bench
     - listed miss (logic_ramp_fast in the pending list)
   * - A2
     - cpbias and bias started from quadratics in VDD typed into three files, fitted at nominal
       with no generator, so a planted slip of cpbias's switched capacitor gave the unpatched
       codes and was not caught.
     - serious
     - namsan.reference settles bias and cpbias into the pump's reference diode at the bench's
       own corner (from the corner's tabled nominal state, or from zero where the table has no
       entry or the short runs do not settle), and the detector, model and loop benches start
       from that state. A
       mismatch sample's settling deck draws its devices in the detector deck's order, so it
       settles its own sample. The slip (160 CDAC units for C_sc against 320) is planted again.
     - fault cpbias_half_capacitor on tdc_step
     - met: the slip reads a step of 23.2, 22.7 and 22.9 ps at tt, ss and ff (hand runs of the
       tdc bench on the patched copy)
   * - A3
     - Claims and figures that no run backed: the README said the model bench runs the TDC noise
       formula (only a test does) and that the logic bench runs on parameters fitted at each
       corner; figures disagreed between the README, the failure notes and the pending list; the
       crossings came from a configuration that was not committed; bias_startup was clamped at 0;
       fcount_count did not judge the REF window.
     - major
     - The README's results table is written by tools/results_table.py from one named run's
       values.csv, and the other documents cite it. The logic bench's ramp parameters come from
       `make case-parameters`, name their run, and a missing file fails. The crossings
       configuration is committed (crossings/, `make crossings BENCH=...`). The bias bench prints
       its settling time from the ramp's start, and the own row fcount_window judges COUNT against
       the CKV edges inside WIN.
     - the README; logic bench; bias bench; fcount_window
     - met
   * - G1
     - Calibration could start on an unsettled bias. At ff 1.89 V -40 C with R and C high, IB_DAC
       was 15 % low when FAST fell 1 us after EN and within 5 % only 5.2 us after EN, while the
       sequencer ended BIAS and soft start on fixed times. From SS 7 the refdac's 45 us gate
       filter holds the error, so about 10 % low at 3 us is VREF about 130 mV low, and band
       search picks a band too high. The bias bench hid it behind its 10 us supply ramp.
     - serious
     - The bias raises BIAS_OK from its own settle detector (blocks/biasok.spice). The sequencer
       keeps FAST high until BIAS_OK has been high for 100 REF cycles (2 us), and a BIAS_OK that
       has not come 10 us after EN ends in CAL_FAIL (STATUS bit 12). The bias_step bench steps EN
       on a settled supply and drives FAST and SS on the REF edges that the RTL gives for the
       BIAS_OK it sees.
     - own rows bias_ok_time, bias_ok_settle and bias_ok_drift (bench bias_step at the corners,
       and at the crossings with `make crossings`); logic cases bias_slow and bias_never; the
       model bench's cold start on its measured BIAS_OK
     - met: BIAS_OK 0.83 to 1.76 us after EN, IB_DAC within 0.034 % at SS 7 and VREF(64)
       drift 0.27 to 1.17 LSB at every corner and crossing (signoff sim of 15a8607, schematic).
       The logic locks 17.64 us after enable with BIAS_OK 2 us after EN and fails calibration
       10.02 us after EN without it (logic bench at 15a8607), and the model bench's cold start,
       on its own BIAS_OK and VREF settling, locks 17.26 to 17.32 us after enable at tt, ss and
       ff (signoff sim of 15a8607)
   * - Q3
     - A settle window cannot certify what the refdac's filter needs. IB_DAC must be within about
       0.3 % at SS 7 (1 % of 1.1 GHz is 5.8 mV of VREF at ss -40 C), 1 mV between the bandgap's
       sense nodes is 0.79 % of current, and at EN both sense nodes sit at 0 V, so a plain window
       reads settled at once.
     - serious
     - The detector's window on AH and BH counts only while AH is above a level, and a capacitor
       charged from the beta multiplier must ramp for 0.3 to 0.5 us inside the window before
       BIAS_OK rises. FAST is then held another 2 us, by which the start's ringing has died
       out.
     - bias_ok_settle at the corners and crossings
     - met on the row: IB_DAC +0.028, +0.016 and +0.016 % at SS 7 at tt, ss and ff and -0.021
       to +0.034 % at the crossings (bench bias_step, 15a8607). The window is wider than planned
       (+-8.7 mV at tt, about 7 %) and its comparators miss the 40 ns peaks of the start's
       ringing, so BIAS_OK rose with IB_DAC 0.3 to 5.0 % off (42de2f4), which the 2 us hold
       covers; listed as biasok_window
   * - A4
     - Hand mutations that the tests let through: the detector drift returned in V instead of mV,
       the conversion check `!= 7` loosened to `< 7`, and the PI integrator clamped at 128.
     - minor
     - Tests that fail on each, each mutation tried on a copy.
     - pytest
     - met
   * - G2
     - VREF followed the supply: 2.81, 2.62 and 4.82 mV of VREF per 10 mV of VDD at FINE 64 at tt,
       ss and ff (0.28 to 0.49 V/V, 4 to 8 codes), the refdac's own supply 1.74 to 1.84 of it.
     - serious
     - Traced by DC sweeps of VDD at -40, 27 and 125 C (failure notes, Bias and Tuning path): the
       bandgap pair's offset follows VDD, most at -40 C where its drain sits 0.07 V above the tail,
       and the refdac's sources, reference diode and NMOS mirror each see a Vsd that moves with VDD.
       A cascoded refdac with an lvt-loaded, cascoded amplifier met the row at every corner but is
       not in the netlist: the amplifier slowed the bias's start (review_r7) and the cascodes moved
       the window at 125 C.
     - own row vref_supply at every corner (bench vref_supply: one supply for bias, refdac and
       their logic, with each block's own supply swept too)
     - open: 5.49, 4.79 and 19.3 codes per 10 mV at tt, ss and ff (3.40, 2.94 and 11.7 mV), bench
       vref_supply, signoff sim of 3fab9b3, schematic; 0.29, 0.51 and 0.09 codes with the repair
       that is not landed (78e58fb)
   * - G6
     - VREF carried 84 nV/sqrt(Hz) at 100 kHz and 14 at 1 MHz, no run named, against the plan's 8.
     - serious
     - An own .noise deck at FINE 64 with the LDO as the load. The sources' gate sees the filter
       resistor's noise and the sources' own, and the DAC turns a gate voltage into VREF with a gain
       of gm/ID times VREF, about 13, so 8 nV at 0.1 MHz needs under 0.6 nV at the gate: with the
       filter's 45 us that is a resistor under about 17 kohm and 2.6 nF. The filter now has half
       the resistor and twice the capacitor at the same time constant. The attempts on the
       cascoded refdac reached 60.2 nV at 0.1 MHz.
     - own row vref_noise at tt (bench vref_noise)
     - open: 67.6, 13.5 and 4.39 nV/sqrt(Hz) at 0.1, 1 and 10 MHz at tt (bench vref_noise, signoff
       sim of 15a8607, schematic; 81.5, 13.7 and 4.39 before the filter's change)
   * - V1
     - VREF crept after SS 7: the gate filter closed on an unsettled gate, so the model's cold
       start never locked.
     - serious
     - Diode at ten times IB_DAC, whole string current from SS 6, SS 7 after 200 cycles, FAST
       held 2 us.
     - bias_ok_drift, cold_start, holdover
     - met (15a8607)
   * - V2
     - At ff, 1.89 V and 125 C the divider gave no DIV edge at 0.9 to 1.1 GHz: charge sharing in
       its TSPC first stages.
     - serious
     - Clocked PMOS next to X; a clocked NMOS empties cell 1's modulus stack.
     - divider_rate
     - met (81b32e5)
