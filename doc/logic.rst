Logic
=====

The logic closes the loop and runs the PLL through its modes. It lives in rtl/ as synthesisable
SystemVerilog with namsan_logic as its top level. Everything runs on the reference clock (REF,
50 MHz) except the reference watchdog, which runs on the divided clock (DIV) so that it still
works when REF has stopped. Every flop has an asynchronous reset, and rst_n is released
synchronously in each clock domain.

Modules
-------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Module
     - Role
   * - namsan_logic
     - Top level: reset synchronisers, crossings, FINE and BAND override multiplexers
   * - sequencer
     - Cold start, FLL, PLL entry, holdover, re-acquisition, calibration failure and shutdown
   * - band_search
     - Binary search over the 16 bands with a nearest-count decision at the end
   * - gain_trim
     - kp, ki and the codes a count is worth, from the counts at FINE 24 and 104
   * - count_window
     - One 32-cycle frequency count (cnt_clr, win, then COUNT read with the window closed)
   * - serial_divider
     - Restoring divider, one quotient bit a cycle, used by gain_trim
   * - pi_filter
     - PI filter from CODE to FINE with error feedback, load and integrator preload
   * - lock_detect
     - LOCK and loss of lock from the detector code
   * - recentre
     - Band steps in LOCKED when FINE sits near an end of its range
   * - watchdog
     - REF watchdog on DIV, drives the LOL and HOLDOVER pins
   * - regs
     - Register block on the REF-synchronous bus
   * - reset_sync, synchronizer
     - Reset release and two-flop level synchronisers
   * - cosim_top
     - pi_filter alone for the ngspice loop decks (d_cosim), not part of namsan_logic

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 70

   * - Port
     - Dir
     - Bits
     - Function
   * - clk_ref
     - in
     - 1
     - REF, 50 MHz
   * - clk_div
     - in
     - 1
     - DIV from the divider, used by the watchdog only
   * - rst_n
     - in
     - 1
     - Asynchronous reset, active low
   * - addr, wdata, we
     - in
     - 4, 16, 1
     - Register bus, sampled at the REF edge
   * - rdata
     - out
     - 16
     - Read data, follows addr without a clock
   * - code, eoc
     - in
     - 7, 1
     - Detector code and end of conversion
   * - count
     - in
     - 12
     - fcount, read one cycle after win has fallen
   * - clk_ack
     - in
     - 1
     - Clock gate ACK (gate open), from the DCO domain
   * - bias_ok
     - in
     - 1
     - The bias's settle detector, from the analog top (asynchronous)
   * - en
     - out
     - 1
     - Bias, cpbias and LDO enable
   * - fast
     - out
     - 1
     - Bias filter bypass, high from enable until BIAS_OK has been held for 2 us
   * - dco_en
     - out
     - 1
     - DCO enable
   * - clk_en, clk_rstb
     - out
     - 1, 1
     - Output clock gate enable and its synchroniser reset (low in RESET)
   * - ss
     - out
     - 3
     - DAC soft-start level: 6 is the full window, 7 also closes the DAC's gate filter
   * - fine, band
     - out
     - 7, 4
     - DAC fine code and DCO band
   * - n
     - out
     - 5
     - Divide ratio, taken from CTRL while in RESET
   * - sync, pfd_clr
     - out
     - 1, 1
     - Divider restart and PFD clear
   * - win, cnt_clr
     - out
     - 1, 1
     - fcount window and clear
   * - lock
     - out
     - 1
     - Locked (REF domain, forced low by HOLDOVER)
   * - lol, holdover
     - out
     - 1, 1
     - Loss of lock and holdover, from DIV-domain flops
   * - cal_fail
     - out
     - 1
     - Calibration failed

No port was added to the fixed top level.

Register map
------------

Writes take effect at the REF edge with we high. rdata is a plain multiplexer on addr, so a reader
sets addr and samples rdata at the next REF edge. Fields not listed read as 0.

.. list-table::
   :header-rows: 1
   :widths: 6 14 6 46 28

   * - Addr
     - Name
     - Access
     - Fields
     - Reset
   * - 0
     - CTRL
     - rw
     - 0 enable, 1 clock output enable, 2 open loop, 3 band override, 4 fine override,
       5 gain override, 6 hold, 7 recentring enable, 12:8 N
     - 0x1682 (N 22, clock output and recentring enabled)
   * - 1
     - OVERRIDE
     - rw
     - 3:0 band, 14:8 fine
     - 0x4008 (band 8, FINE 64)
   * - 2
     - KP
     - rw
     - kp used with gain override, Q16
     - 4522 (0.069)
   * - 3
     - KI
     - rw
     - ki used with gain override, Q16
     - 71
   * - 4
     - LOCK_LIMITS
     - rw
     - 6:0 lock limit on abs(e), 14:8 loss limit on abs(e)
     - 0x3004 (4 and 48)
   * - 5
     - RECENTRE
     - rw
     - 6:0 low FINE threshold, 14:8 high FINE threshold
     - 0x7708 (8 and 119)
   * - 6
     - GAIN_LIMITS
     - rw
     - 7:0 least and 15:8 largest plausible COUNT104 - COUNT24 (a least below 8 is taken as 8)
     - 0x6010 (16 and 96)
   * - 7
     - COUNTING
     - rw
     - 3:0 settle cycles before a window (at least 2), 7:4 FLL tolerance in counts,
       11:8 band-step advance in eighths of the step (above 8 taken as 8)
     - 0x0226 (6 cycles, 2 counts, advance 2)
   * - 8
     - STATUS
     - ro
     - 3:0 state, 4 lock, 5 lol, 6 holdover, 7 cal_fail, 8 no band holds the target,
       9 implausible gain, 10 FLL did not converge, 11 no lock within the PLL time-out,
       12 no BIAS_OK within 10 us, 13 bias_ok (synchronised)
     -
   * - 9
     - TUNING
     - ro
     - 3:0 band, 14:8 fine (as on the pins)
     -
   * - 10
     - COUNT_BAND
     - ro
     - Count at FINE 64 in the chosen band
     -
   * - 11
     - COUNT_LOW
     - ro
     - Count at FINE 24
     -
   * - 12
     - COUNT_HIGH
     - ro
     - Count at FINE 104
     -
   * - 13
     - COUNT_LAST
     - ro
     - Last count (FLL, or the running count in OPEN_LOOP)
     -
   * - 14
     - GAIN
     - ro
     - kp in use, Q16
     -
   * - 15
     - BAND_STEPS
     - ro
     - 7:0 step in FINE codes to the band above, 15:8 to the band below, both with the upper
       band's FINE at 64
     -

STATUS reads lol and holdover through two REF flops from the pins.

Cold start
----------

Setting CTRL bit 0 starts the sequence below. The state codes are the ones in STATUS. A count
window takes 40 REF cycles at the reset settings: 6 cycles with cnt_clr high while the DAC, LDO
and band settle, one cycle with both low, 32 cycles with win high and one cycle before COUNT is
read. The target count is N x 32.

.. list-table::
   :header-rows: 1
   :widths: 6 16 56 22

   * - Code
     - State
     - What happens
     - REF cycles
   * - 0
     - RESET
     - Everything off, clock gate reset and closed, pfd_clr high, N taken from CTRL
     - until enable
   * - 1
     - BIAS
     - en and fast high until bias_ok has been high for 100 cycles; CAL_FAIL if bias_ok is
       still low 500 cycles (10 us) after en
     - bias_ok's time, plus 102
   * - 2
     - SOFT_START
     - dco_en high, ss steps from 0 to 6 every 14 cycles, and goes to 7 at the end
     - 200 (4 us)
   * - 3
     - BAND_SEARCH
     - Five counts at FINE 64 (four binary steps, then the other band of the pair)
     - 212 (4.2 us)
   * - 4
     - GAIN_TRIM
     - Counts at FINE 24 and 104, two divisions, first FINE and first band step
     - 130 (2.6 us)
   * - 5
     - FLL
     - Counts until the count is within the tolerance, at most four
     - 42 for each count
   * - 6
     - PLL
     - SYNC with the PFD cleared, then the PI filter until LOCK (time-out 512)
     - 160 in the bench
   * - 7
     - LOCKED
     - Output clock gate open, recentring active
     -
   * - 8
     - HOLDOVER
     - FINE and BAND frozen until REF has run 64 cycles, then FLL
     -
   * - 9
     - CAL_FAIL
     - Shutdown order, cal_fail high, left by clearing enable
     -
   * - 10
     - SHUTDOWN
     - Gate closed and ACK low, then DCO, then bias and LDO, then RESET
     -
   * - 11
     - OPEN_LOOP
     - After soft start with CTRL bit 2: BAND and FINE from OVERRIDE, counts back to back
     -

In the logic bench lock comes 14.96 to 17.22 us after the enable write over N 18 to 22 and
targets across a whole band step, against the 30 us limit, with BIAS_OK 0.5 us after EN (signoff
sim of the logic bench at 15a8607). Band search and gain trim take longer than the 3 us and 2 us
planned for them, and FLL and PLL take less.

BIAS does not end on a fixed time. The refdac's gate filter holds whatever its capacitor carries
from SS 7 on for about 45 us, so the bias and the DAC's gate must have settled by then. The bias
block raises bias_ok from its own settle detector, and bias_ok reaches the sequencer through two
REF flops. In BIAS the sequencer counts the cycles with bias_ok high, restarts the count whenever
bias_ok falls, and leaves for SOFT_START once it has seen 100 of them in a row, with fast falling
on that edge. By then (2 us) the bandgap's start-up ringing has died out, so the bias's mirror
filters close on a settled gate. A bias_ok that is still low 500 cycles (10 us) after en rose
sends the sequencer to CAL_FAIL with STATUS bit 12, and en and fast then fall in the shutdown
order.

SOFT_START lasts 200 cycles. ss steps up every 14 cycles to 6, where the refdac's string already
carries its whole current, and goes to 7 on the last cycle. SS 7 switches no current source and
only closes the refdac's gate filter, and the 2.3 us at SS 6 let the string's top node settle, so
band search counts on a settled VREF. For example, with bias_ok 1.3 us after en (tt), fast falls
3.34 us after en and SS reaches 7 at 7.34 us. The bias_step bench drives the analog blocks with
this timing, computed from the sequencer's parameters.

Band search
~~~~~~~~~~~

Bands rise in frequency with the band code. The first four counts are a binary search for the
highest band whose count is at or below the target. The last of them tested an odd band t. If t
was kept, the fifth count is at t + 1 (t - 1 for band 15), otherwise it is at t - 1, so both
bands of the pair around the target have been counted and the one whose count is nearer the
target wins (the lower one on a tie). For example, with bands at 1.045 and 1.106 GHz and
N = 22 (target 704, counts 669 and 708) the search keeps 669 after four counts and then picks
the upper band because it is 4 counts off rather than 35.

Gain trim and FLL
~~~~~~~~~~~~~~~~~

With S = COUNT104 - COUNT24, the filter gains are kp = 0.128 N / S and ki = kp / 64, which gives
a loop gain of 0.08 because the detector step is T_ref / 1600 by construction. A spread outside
GAIN_LIMITS ends in CAL_FAIL. A first division gives r = 80 x 4096 / S, the FINE codes a count
is worth in Q12. The FLL starts from FINE = 24 + r (N x 32 - COUNT24) / 4096 and corrects by
r (N x 32 - COUNT) / 4096 after each count. A FINE outside 0 to 127 means no band holds the
target and ends in CAL_FAIL, as do four counts without reaching the tolerance.

PLL entry
~~~~~~~~~

pfd_clr stays high outside PLL, LOCKED and HOLDOVER, so the detector makes no conversions and
EOC stays at its last value. The sequencer asserts SYNC for one REF cycle. pfd_clr is driven by
a flop on the falling REF edge, so it falls half a cycle after SYNC, between edges. The divider
restarts on the CKV edge after SYNC falls and its first DIV edge comes near the next REF edge,
so the first conversion is of an aligned pair. The filter leaves load at that REF edge and
samples its first code at the one after.

PI filter
---------

The filter forms e = CODE - 64 and FINE = preset + kp e + ki sum(e). The code of event k-1 is
sampled at REF edge k and FINE changes at edge k+1, so the loop sees two cycles of latency. kp
and ki are Q16. FINE is 7 bits and saturates at 0 and 127, and the fraction below one code is
carried to the next cycle (first-order error feedback), so a fractional setting dithers instead
of forming a limit cycle. The integrator is clamped to -preset and 127 - preset codes, so that
preset plus integrator stays within the code range. While the filter is not
running it is held in load, so FINE follows the sequencer's preset one cycle late. A preload adds
a whole number of codes to the integrator and to FINE at the same edge. Note that a sample is
taken whenever EOC is high at the edge, so the detector must convert every cycle while the
filter runs.

Lock detection
--------------

LOCK is asserted after 32 codes in a row with abs(e) <= 4. Loss of lock is flagged after 4 codes
in a row with abs(e) >= 48, and LOCK falls with it. A cycle without EOC breaks both runs. Both
limits are in LOCK_LIMITS. A loss in LOCKED sets the LOL flag and sends the sequencer back
through FLL (from the present FINE and band) and PLL.

Recentring
----------

The ring drifts by about 27 % over temperature at a fixed VREG, far more than the fine range, so
in LOCKED the band is stepped when FINE has stayed above 119 (or below 8) for 32 cycles. For a
step up, the integrator and FINE are preloaded by minus the step for that band pair, in two
parts. The advance share (COUNTING bits 11:8, in eighths, a quarter at reset) goes in one REF edge
before BAND moves up, and the rest goes in at the same edge as BAND. The step is only taken if
the average FINE minus the step lands between the two thresholds, so the band cannot hunt. Loss
of lock is masked for 100 cycles (2 us) from the first preload.

The split is there because BAND changes the ring at once, while FINE reaches it only through the
DAC and LDO poles, a delay of tau = 1 / (2 pi f_dac) + 1 / (2 pi f_ldo). If a share a of the step
goes in a cycle ahead, the ring's phase after the step is off by s (tau - a T_ref) in code-seconds,
and it also drifts by a s (T_ref - tau) during the advance cycle before coming back. The fitted poles
give tau = 8.4 ns at ss and 5.3 ns at ff, and a quarter keeps both terms at 3.7 ns or less, which
is 15 to 18 LSB for a step of 5 to 6 % of the frequency. The first design put the whole step a
cycle ahead to match the 24 ns of the planned poles, which left 11.6 ns (ss) and 14.7 ns (ff) of
phase uncorrected on the fitted parameters, so every step peaked at 47 to 83 LSB. In a Python
stand-in of the loop around the Plant, a quarter keeps the peak of an exactly known step under 30
LSB for tau from 3 to 11 ns, and for a larger tau the advance field must be raised (8/8 is the old
timing).

A step in codes is not a constant of the pair. With the ring's gain proportional to its
frequency, the FINE codes of equal frequency in bands k and k+1 obey x - 64 = r (y - 64) + s,
where r is the band ratio, y the upper band's FINE and s the step at y = 64. So the step grows by
r - 1 codes for each code that y sits above 64, and r - 1 is s over the 1296 codes from zero
frequency that a 9.8 % fine range gives (FINE_SPAN in recentre). At ss a step up from FINE 120
is 75.4 codes and a step down to FINE 7 is 73.2, and a table of plain steps would be 2 codes
off on every reversal. The table therefore holds each pair's s. A step up from x is taken as
s + (r - 1)(x - s - 64) and a step down from y as s + (r - 1)(y - 64).

A step is learned from the FINE average over cycles 128 to 160 after the preload, against the
average over the 32 cycles before it, and referred back to y = 64. Learning any earlier leaves
part of the integrator's settling (time constant about 64 cycles) in the table. The learned value
for a pair also replaces the estimate of every pair not crossed yet. The first estimate comes
from the band search's pair of counts, C_high - C_low times the codes a count is worth (from gain
trim). When the band that was trimmed is the upper one of the pair, its gain is r times the lower
band's, so the estimate is scaled up by r. Recentring is off when BAND or FINE is overridden, in
hold, or with CTRL bit 7 clear.

The first estimate can be a few codes off, because a 32-cycle count is worth about two codes and
both the pair difference and the gain-trim spread carry a count of error. A step that is off by
one code leaves a frequency error that the proportional path holds at about 15 LSB of phase, and
at the normal gains only the integrator drains it (time constant about 64 cycles), so it takes
1.5 to 2 us to get back within 4 LSB. Counts fine enough for a quarter of a code would need
windows eight times longer and add about 18 us to the cold start. We therefore run the filter
with kp doubled and ki quadrupled while loss of lock is masked after a step (boost in pi_filter,
driven by the mask). That doubles the bandwidth at a phase margin of 52 degrees instead of 66 in
the sampled loop model on the fitted ss and ff parameters, and the integrator drains the error
four times faster. Every step gets
the boost, learned or not.

A step that is off by d codes is the other part of the peak. The phase error grows by about
1.1 d LSB a cycle (G / kp) for the three cycles or so that the filter needs to respond, and the
boosted filter then needs a few more cycles to catch it. In the stand-in each code of error adds
4 to 5 LSB to the peak, so a step must be within about 6 codes of the truth to stay under the
48 LSB loss threshold. A larger boost does not buy much, because kp x 4 and ki x 16 leave only
23 to 26 degrees of phase margin in the sampled model at ss and ff.

Watchdog and holdover
---------------------

A toggle flop on REF is sampled on DIV's falling edge through two flops, half a cycle away from
the aligned edges. The watchdog is armed only in PLL, LOCKED and HOLDOVER, where DIV runs at the
REF rate. With no change for 8 DIV cycles ref_lost is set, and the LOL and HOLDOVER pins, which
are DIV-domain flops, rise with it. In the logic bench LOL rose 200 ns after REF stopped high and
190 ns after it stopped low. FINE and BAND hold because their clock has stopped, and LOCK is
forced low by HOLDOVER. ref_lost clears after 4 REF toggles. It reaches the sequencer through two REF flops,
which moves the sequencer to HOLDOVER once REF is back. After 64 REF cycles without ref_lost
the sequencer re-acquires through FLL and PLL, and LOL stays high until LOCKED.

The DIV domain is held in reset while the sequencer is in RESET, so LOL and HOLDOVER are low
even when DIV is not running.

Shutdown and failures
---------------------

Clearing enable in any state leads to SHUTDOWN. clk_en falls first. When the synchronised ACK is
low (at the earliest 4 cycles later), dco_en falls, and 4 cycles after that en falls and ss
returns to 0. If ACK never falls, the ring has no clock to close the gate with, and analog_top
keeps the ring enabled from ACK anyway, so the sequencer carries on after 255 cycles rather than
hang. CAL_FAIL runs the same order and then waits with cal_fail high until enable is cleared.
The sequencer then returns to RESET, and cal_fail and the reason in STATUS stay until the next
enable, so the failure can still be read after the block has been switched off.

Crossings
---------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Signal
     - Crossing
   * - REF toggle into DIV
     - Two flops on DIV's falling edge
   * - ref_lost, lol, holdover into REF
     - Two flops each
   * - Arm, LOL and holdover flags into DIV
     - Two flops each (levels that are static whenever REF has stopped)
   * - clk_ack into REF
     - Two flops
   * - bias_ok into REF
     - Two flops
   * - COUNT
     - Read one REF cycle after win falls, and cleared only while win is low
   * - CODE
     - Sampled at the REF edge after its EOC; the SAR holds it until the next EOC

Verification
------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - Result
   * - make synth (Yosys, read_slang, synth)
     - No latch, every flop with an asynchronous reset, no Yosys or front-end warning;
       10862 generic cells. The three small multipliers of the recentring step model added
       about 2.5k generic cells, the filter boost 23 and the split preload about 250.
   * - python3 -m namsan.logic_reset
     - reset_unknowns = 0
   * - tests/test_rtl_units.py
     - Lock and loss thresholds at both signs, watchdog delay with REF stuck high and low, band
       search choices, gain trim arithmetic, filter boost at both signs and after it ends, the
       band-step preload split around the band edge both ways and at four advance settings
   * - tests/test_pi_filter.py
     - Gains, latency, error feedback, and exact runs at the integrator's top and bottom and
       at FINE 0 and 127 with a preset of 40. Each bound run is shown to catch two slips in a
       copy of the filter: the integrator clamped at 128 or 126, its floor a code low or high,
       FINE clipped from 129 or to 126, and FINE floored from -1 or to 1.
   * - python3 -m namsan.logic_bench
     - The logic bench below, then the reset test

Logic bench
-----------

The bench closes namsan_logic around the Plant of the loop model (namsan.model) in Icarus
through cocotb. tests/logic/logic_harness.sv puts REF on a fixed 20 ns grid that can be held high
or low, and the bench (tests/logic/logic_cases.py) wakes once per REF cycle. It reads the pins,
applies them to the Plant from that REF edge, advances the Plant to the next edge and writes the
DIV, CODE, EOC and ACK edges of that interval into the harness as delays. The rest of the analog
side is modelled around the Plant as follows:

* The PFD pairs REF and DIV edges by its own state, and CLR holds both flops clear.
* A conversion takes EOC low 0.4 ns after the later edge of a pair and brings CODE and EOC back
  6 ns after it, and CODE is held to the next EOC.
* The divider is held while SYNC is high and restarts as it falls.
* COUNT counts the ring's cycles while win is high and is cleared by cnt_clr.
* ACK follows clk_en and clk_rstb 2.5 ring cycles later (0.5 when clk_rstb falls), moving only
  while the ring runs, and the ring's enable is dco_en or ACK as in analog_top.

A second set of monitors runs in every case: no unknown pin, dco_en never falls and SS never
drops while ACK is high, en falls only after dco_en, clk_en rises only with clk_rstb high,
clk_rstb falls only with the gate closed, and the ring never stops with ACK high. Each monitor
is one check a case. python3 -m namsan.logic_run runs the cold start and the REF stops on one
parameter file for the model bench.

The bench first prints the parameters that each case runs on. Every case but the two ramps runs
on the nominal tt set (Parameters.nominal), scaled or reshaped as the table below says. The ramps
run on the model's fits at ss and ff, kept in tests/cases/parameters_ss.json and
parameters_ff.json. make case-parameters writes both files. It runs the model bench at each
corner through signoff (signoff sim signoff/namsan_tick.toml model --corner ss -j 1), and
namsan.case_parameters copies the fit that the bench leaves in its run folder
(model_parameters.json) with a generator note naming the command, the bench, the corner and the
commit of the run. The bench stops with an error on a missing or garbled file, or on one without
that note, and never puts the nominal set in its place. The files in tests/cases come from the
model bench runs of commit 714f8f7 (schematic, 1.7 minutes at ss and 1.4 at ff), and they agree
with the hand-run files they replaced to within 4e-10.

After the cases the bench prints one line a case, then failures (failed checks), listed_misses
and reset_unknowns. A listed case is one of our own that fails and stays in. Its line reads MISS,
its failed checks count in listed_misses and not in failures, and it has a row of its own in the
pending list. temperature_ramp_fast is the one listed case.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Case
     - What is run and checked
     - Result
   * - reset_to_lock
     - Cold start at N 18 to 22 with the tt bands scaled so that N f_ref sits 0, 0.2, 0.4, 0.6
       and 0.8 of the way from one band centre to the next. Lock within 30 us, the band with the
       nearest count, counts, kp and the locked frequency.
     - 25 of 25 runs locked, 14.96 to 17.22 us after enable
   * - cal_fail
     - Every band below the target, every band above it, and a ring gain of a tenth. CAL_FAIL
       within 30 us with the right reason, everything off, and RESET once enable is cleared.
     - CAL_FAIL 12.54 to 13.40 us after enable
   * - gain_trim
     - N 18 and 22 with the ring gain scaled by 0.85, 1 and 1.2. kp within 5 % of
       G N f_ref / (1600 K_dco) for the Plant's K_dco at the locked FINE, equal to the value from
       the counts, and no conversion before SYNC.
     - kp 4.1 % off at worst
   * - ref_stop
     - REF held high and then low while locked at N 22. LOL within 2 us and within 12 DIV cycles
       (the watchdog's own delay), HOLDOVER high and LOCK low, FINE and BAND held, the output
       within 1 % for 100 us, then lock again with LOL and HOLDOVER low.
     - LOL after 200 ns (high) and 190 ns (low), drift 0.002 %
   * - soft_start
     - Bands with band 8 at 0.55 GHz through the top of soft start, so DIV runs at half the REF
       rate at N 22 (design review R8). No LOL or HOLDOVER, and lock.
     - DIV at 0.49 of REF for 174 cycles at SS 5 to 7, no LOL, lock 16.48 us
   * - sync_pfd
     - The PFD forced into its UP and then its DN state as SYNC rises (L2). CLR high at SYNC,
       the PFD idle when CLR falls, CLR 2 ns or more from any edge, and the first 20 pairs
       after it within 5 ns of each other and read right.
     - First pair +9.4 LSB apart in both runs, CLR 10.0 ns or more from any edge
   * - code_hold
     - The same cold start with CODE 6 ns and 0.4 ns after the later edge (L3). FINE must be the
       same in every one of 1200 cycles.
     - Identical
   * - temperature_ramp
     - Lock at -40 C, then a ramp to 125 C and back without a restart, with the fitted ss
       parameters at N 22 and the fitted ff parameters at N 18 (L1, P1, P2). No LOL, LOCK high,
       steps both ways, after every band step an error of at most 48 LSB and a return within
       4 LSB of the level before the step within 2 us, and a standing error of at most 4 LSB.
       The ramp is compressed to 0.0009 K a REF cycle (3.67 ms each way).
     - ff: 8 band steps, worst 31.6 LSB. ss: 5 band steps, worst 31.9 LSB. Peak 35.0 LSB, back
       within 4 LSB in 1.14 us at worst, standing 3.5 LSB
   * - temperature_ramp_fast
     - The same ramp and checks at 0.0012 K a REF cycle (2.75 ms each way). Listed miss.
     - Miss at ff: standing 4.3 LSB against 4. ff: 8 band steps, worst 31.9 LSB. ss: 5 band
       steps, worst 32.1 LSB. Peak 35.9 LSB, back within 4 LSB in 1.16 us at worst
   * - disable_reset
     - Enable cleared while locked and during band search, and rst_n while locked with the gate
       open. RESET within 10 us, everything off, and lock again after each.
     - Shutdown 0.22 us, relock after rst_n 15.10 us
   * - bias_slow
     - bias_ok 2 us after en, later than at any corner or crossing of the bias_step bench
       (1.76 us at ff_rc_high). fast falls 100 to 103 cycles after bias_ok, soft start begins
       only after it, lock within 30 us, and the locked checks of reset_to_lock.
     - fast fell 4.04 us after en, lock 17.64 us after enable
   * - bias_never
     - No bias_ok. CAL_FAIL 500 to 503 cycles after en with reason 16 (no BIAS_OK), fast never
       falls early and soft start never begins, everything off, RESET once enable is cleared, and
       lock on the next enable with a bias that settles.
     - CAL_FAIL 10.02 us after en; the next enable locked in 16.14 us

The results in the table come from the signoff sim run of the logic bench at 15a8607, with the
RTL closed around the loop model. The ramps run on the parameters that the model bench fitted on
the schematic at ss and ff (tests/cases), from the ring with 2.25-times headers and analog_top's
phase route. At ff the slower ramp crosses 8 band steps with no
LOL and LOCK high throughout, and at ss 5. The worst step peaks at 31.9 LSB, the whole ramp's
error at 35.0 LSB, and every step is back within 4 LSB in 1.14 us at most. Most of each peak is the timing part of the preload; the rest is the
difference between the step learned on the pair below and the pair being crossed. The unfitted
bands take a blend of the two fitted bands around them. An earlier fit that gave each unfitted
band the gain and temperature coefficient of its nearest fitted band put the whole difference
between bands 12 and 15 on the 13/14 pair at ss, and the two steps up then peaked at 56 and
64 LSB.

Both ramps are far faster than any heating a chip sees. A REF cycle is 20 ns, so the two rates
are

* 0.0009 K / 20 ns = 45,000 K/s (45 kK/s), 165 K in 3.67 ms, and
* 0.0012 K / 20 ns = 60,000 K/s (60 kK/s), 165 K in 2.75 ms.

A package heats and cools slowly, well under 1 K/s in ordinary operation. At 1 K/s the same 165 K
takes 165 s, so against 1 K/s the bench's ramps are 45,000 and 60,000 times faster, and more
against a slower package. The type-2 loop follows a ramp with a standing error that grows with
the rate, so at 1 K/s the ramp's part of it is a small fraction of an LSB and what is left is
the detector's offset (-1.3 LSB at ss and -0.9 LSB at ff in the fitted files).

The faster ramp is the one the bench ran until the fitted parameters came in. On the ff file it
leaves a standing error of 4.3 LSB near 125 C, where the ring's gain has fallen by a quarter,
against the case's own 4 LSB, while the slower ramp leaves 3.5 LSB. It stays in beside the
slower ramp as a listed miss. Every other check of the faster ramp passes at both corners,
including every band step.

Each ramp corner runs in a simulation of its own, except the slower ramp at ss, which runs with
the other cases. Two simulations run at a time (--parallel), and the whole bench, with the reset
test, took 1.8 minutes on two cores (signoff sim of 9f9c2eb, 471 checks).
