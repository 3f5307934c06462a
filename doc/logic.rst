Logic
=====

The logic runs on the reference clock (REF, 50 MHz) except for the holdover watchdog, which runs
on the divided clock (DIV). Only the PI filter is written so far (rtl/pi_filter.sv). The rest is
described here so that the analog blocks and the loop bench are built against it.

PI filter
---------

The filter takes the detector code, forms e = CODE - 64 and computes y = kp e + ki sum(e) with
ki = kp / 64. The code of the event k-1 is sampled at REF edge k and FINE changes at edge k+1, so
the loop sees two cycles of latency. FINE is 7 bits wide and saturates at 0 and 127. The rounding
residue of each cycle is carried into the next one, so the 0.8 MHz fine step is noise-shaped
instead of forming a limit cycle. With K_dco near 0.8 MHz per FINE step, f_ref = 50 MHz,
T_dco = 0.91 ns and t_res = 12.5 ps, a loop gain G = kp (K_dco / f_ref)(T_dco / t_res) of 0.08 a
cycle needs kp near 0.069.

Sequencer (planned)
-------------------

The states are RESET, BIAS (FAST high for 1 us), SOFT_START (SS ramps over 2 us), BAND_SEARCH
(binary search on four counts at FINE 64), GAIN_TRIM (counts at FINE 24 and 104 give K_dco of the
chosen band, and kp follows from it because t_res = T_ref / 1600 by construction), FLL, PLL (SYNC,
then the PI filter), LOCKED, HOLDOVER and CAL_FAIL.

While LOCKED, a slow recentring keeps FINE away from its ends. When the filter's integral holds
FINE outside 32 to 96 for a whole count window, the DAC's window is moved by one trim step toward
the centre, and when the trim reaches its end the band is stepped by one, with the integrator
preloaded by the counted band step so that the phase error stays inside the detector's span. Each
step is small enough for the loop to absorb within its own settling, and the recentring is
monotonic within one temperature excursion, so it cannot hunt. VREF(127) stays at or below 1.40 V.
Without it, a loop locked cold loses lock when warmed to 125 C: the ring alone moves by about 27 %
over the temperature range at a fixed VREG (see the design review).

Watchdog (planned)
------------------

The watchdog is clocked by DIV and armed only in PLL, LOCKED and HOLDOVER, where DIV runs at the
REF rate. A REF toggle flop is sampled on DIV's falling edge; no toggle for 8 DIV cycles sets
REF_LOST, which drives the LOL and HOLDOVER pins from DIV-clocked flops. FINE and BAND hold because
their clock has stopped. Re-acquisition goes through FLL once REF has run for 64 cycles.
