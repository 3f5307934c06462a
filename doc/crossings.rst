Crossings
=========

The three sign-off corners pair a slow process with a low supply and heat, and a fast process
with a high supply and cold, and each carries the kit's resistor and capacitor corner in the same
direction. The specification's ranges allow other pairings as well, and some blocks are more
sensitive to those. Before the corners count as closed, we ran each block's shortest bench once at
four crossings, outside CI:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - R and C
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C
     - high
   * - ff_hot_low
     - ff
     - 1.71 V
     - 125 C
     - low
   * - ss_rc_low
     - ss
     - 1.71 V
     - 125 C
     - low
   * - ff_rc_high
     - ff
     - 1.89 V
     - -40 C
     - high

The first two are slow and cold, and fast and hot at the low supply. The last two set the passives
against the transistors at the corner's own supply and temperature. Every run is a schematic
simulation with junction areas and wire-load estimates, without mismatch samples. The runs used a
private configuration that holds these four corners, the benches of the sign-off configuration and
copies of their rows, so signoff judged each figure against the same limit as at the corners.

Running a bench at the crossings
--------------------------------

The crossings now have a committed configuration, crossings/namsan_tick_crossings.toml. It
includes the sign-off configuration and adds the four crossings as corners, so every bench and row
comes with it and each figure is judged against the specification's own limit. CI does not run it,
because it sits outside signoff/. One bench runs at the four crossings with::

    make crossings BENCH=bias

The runs land in build/signoff/crossings (or in CROSSINGS_OUT), and CROSSINGS_JOBS=4 runs the
crossings side by side. The
detector, model and loop benches settle cpbias and the bias at their own corner before they
start, so they run at the crossings as they are.

Results
-------

A figure in bold misses its row. Minutes are wall-clock time on a shared machine. The review_r2
rows are held at both ends of the temperature range, so that bench ran at -40 C and 125 C at each
crossing except ff_rc_high, where it ran once at -40 C.

.. list-table::
   :header-rows: 1
   :widths: 10 10 56 8 8

   * - Bench
     - Crossing
     - Figures (limit)
     - State
     - Minutes
   * - bias
     - ss_cold
     - bias_startup 0.255 us (<= 2)
     - met
     - < 0.1
   * - bias
     - ff_hot_low
     - bias_startup 0 us (<= 2)
     - met
     - < 0.1
   * - bias
     - ss_rc_low
     - bias_startup 0 us (<= 2)
     - met
     - < 0.1
   * - bias
     - ff_rc_high
     - bias_startup 0 us (<= 2)
     - met
     - < 0.1
   * - review_r7
     - ss_cold
     - review_r7_settle 0.989 us (<= 1)
     - met
     - < 0.1
   * - review_r7
     - ff_hot_low
     - review_r7_settle 0.713 us (<= 1)
     - met
     - < 0.1
   * - review_r7
     - ss_rc_low
     - review_r7_settle 0.614 us (<= 1)
     - met
     - < 0.1
   * - review_r7
     - ff_rc_high
     - **review_r7_settle 5.2 us (<= 1)**
     - missed
     - < 0.1
   * - review_r5
     - ss_cold
     - review_r5_step 13.15 ps (>= 10.5 and <= 14.5)
     - met
     - 1.8
   * - review_r5
     - ff_hot_low
     - review_r5_step 11.63 ps (>= 10.5 and <= 14.5)
     - met
     - 1.6
   * - review_r5
     - ss_rc_low
     - review_r5_step 12.28 ps (>= 10.5 and <= 14.5)
     - met
     - 1.5
   * - review_r5
     - ff_rc_high
     - review_r5_step 12.48 ps (>= 10.5 and <= 14.5)
     - met
     - 2.1
   * - ldo
     - ss_cold
     - ldo_phase_margin 74.35 deg (>= 45); ldo_regulation 0.0394 % (<= 1)
     - met
     - 8.3
   * - ldo
     - ff_hot_low
     - ldo_phase_margin 54.02 deg (>= 45); ldo_regulation 0.316 % (<= 1)
     - met
     - 5.8
   * - ldo
     - ss_rc_low
     - ldo_phase_margin 50.21 deg (>= 45); ldo_regulation 0.0887 % (<= 1)
     - met
     - 4.9
   * - ldo
     - ff_rc_high
     - ldo_phase_margin 71.01 deg (>= 45); ldo_regulation 0.0565 % (<= 1)
     - met
     - 5.4
   * - review_r2
     - ss_cold
     - review_r2_vref 1.300 V at -40 C, 1.352 V at 125 C (<= 1.40); review_r2_regulation 0.039 % at -40 C, 0.200 % at 125 C (<= 1)
     - met
     - 7.2
   * - review_r2
     - ff_hot_low
     - review_r2_vref 1.276 V at -40 C, 1.348 V at 125 C (<= 1.40); review_r2_regulation 0.012 % at -40 C, 0.316 % at 125 C (<= 1)
     - met
     - 7.2
   * - review_r2
     - ss_rc_low
     - review_r2_vref 1.265 V at -40 C, 1.337 V at 125 C (<= 1.40); review_r2_regulation 0.014 % at -40 C, 0.089 % at 125 C (<= 1)
     - met
     - 10.1
   * - review_r2
     - ff_rc_high
     - review_r2_vref 1.375 V (<= 1.40); review_r2_regulation 0.057 % (<= 1)
     - met
     - 7.9
   * - divider
     - ss_cold
     - divider_top 0 (<= 0)
     - met
     - 7.4
   * - divider
     - ff_hot_low
     - divider_top 0 (<= 0)
     - met
     - 6.7
   * - divider
     - ss_rc_low
     - divider_top 0 (<= 0)
     - met
     - 5.7
   * - divider
     - ff_rc_high
     - divider_top 0 (<= 0)
     - met
     - 6.0
   * - buffer
     - ss_cold
     - **glitch_free 39.50 % (>= 40)**; 42.45 % with the ring on 1.300 V (8.4 minutes)
     - missed, met on the real VREF
     - 8.2
   * - buffer
     - ff_hot_low
     - glitch_free 45.94 % (>= 40)
     - met
     - 7.0
   * - buffer
     - ss_rc_low
     - glitch_free 45.96 % (>= 40)
     - met
     - 7.6
   * - buffer
     - ff_rc_high
     - glitch_free 44.32 % (>= 40)
     - met
     - 6.5
   * - comparator
     - ss_cold
     - **comparator_sign 2 (<= 0)**; **comparator_step 3 (<= 0)**; **comparator_step_time 4.12 ps (<= 3)**; **comparator_decision 1.42 ns (<= 0.5)**; comparator_forced 1.44 ns (<= 1.6); **comparator_timer 0.0122 ns (>= 0.3)**; comparator_output_lead 38.96 ps (>= 0)
     - missed
     - 0.2
   * - comparator
     - ff_hot_low
     - comparator_sign 0 (<= 0); comparator_step 0 (<= 0); comparator_step_time 1.85 ps (<= 3); comparator_decision 0.336 ns (<= 0.5); comparator_forced 0.944 ns (<= 1.6); comparator_timer 0.594 ns (>= 0.3); comparator_output_lead 25.89 ps (>= 0)
     - met
     - 0.2
   * - comparator
     - ss_rc_low
     - comparator_sign 0 (<= 0); comparator_step 0 (<= 0); comparator_step_time 2.79 ps (<= 3); **comparator_decision 0.539 ns (<= 0.5)**; comparator_forced 1.38 ns (<= 1.6); comparator_timer 0.823 ns (>= 0.3); comparator_output_lead 34.70 ps (>= 0)
     - missed
     - 0.2
   * - comparator
     - ff_rc_high
     - comparator_sign 0 (<= 0); comparator_step 0 (<= 0); comparator_step_time 2.36 ps (<= 3); comparator_decision 0.384 ns (<= 0.5); comparator_forced 0.751 ns (<= 1.6); comparator_timer 0.353 ns (>= 0.3); comparator_output_lead 24.44 ps (>= 0)
     - met
     - 0.2
   * - fcount
     - ss_cold
     - fcount_count 0 (<= 0)
     - met
     - 2.0
   * - fcount
     - ff_hot_low
     - fcount_count 0 (<= 0)
     - met
     - 1.7
   * - fcount
     - ss_rc_low
     - fcount_count 0 (<= 0)
     - met
     - 2.1
   * - fcount
     - ff_rc_high
     - fcount_count 0 (<= 0)
     - met
     - 2.6

What missed
-----------

Three benches missed rows at a crossing: comparator, review_r7 and buffer. The first version of
the fcount bench also reported a miss, which turned out to be the bench's own. No block was changed,
and each case is listed here for its owner.

**Comparator at ss_cold.** At a plate common mode of 0.9 V the cases of 1/4 and 1/2 LSB took
1.41 to 1.42 ns, about the same as the case that only the timer can decide (1.44 ns), and all four
came out on the same side. The pair does not decide by itself there, which points to the PMOS
input pair's source-gate voltage falling below its threshold at ss, 1.71 V and -40 C. One of the
two 1/4 LSB cases and one of the two 1/2 LSB cases are therefore wrong, the step check differs in
three cases, and the timer margin drops to 12 ps. At 0.45 V and 0.65 V every sign is right, but a
half-LSB decision at 0.65 V takes 0.76 ns against the 0.5 ns limit. The detector needs an input
pair that conducts at 0.9 V in this corner or plates that stay lower. At ss_rc_low the slowest
half-LSB decision is 0.539 ns, just over the limit. The comparator was being reworked while these
runs were made, so both results belong to the netlist of that moment.

**Bias settling at ff_rc_high (review R7).** With FAST high for the first microsecond, IB_LDO and
IB_CP settle in 0.28 us, but IB_DAC (the bandgap-referred output) is at 7.6 uA of its final 18.1 uA
0.5 us after EN and is still 15 % low when FAST falls. The bandgap's PMOS gate reaches its final
value about 1.5 us after EN, so the rest of the step goes through the output filter with FAST low
and IB_DAC enters the 5 % band only 5.2 us after EN. The bias bench with its supply ramp still
meets bias_startup here, because the 10 us ramp hides the slow start. A faster bandgap start at
fast, cold and high-R conditions, or a FAST window that ends only once PG has settled, would close
the case.

**Output pulse at ss_cold.** The narrowest CLK_OUT pulse is 39.5 % of a period, and it is the
ordinary high time of every cycle rather than a glitch. A short open-gate run of the output path
shows where the period is lost:

.. list-table::
   :header-rows: 1

   * - Case
     - CKV high
     - CKG high
     - CLK_OUT high
   * - tt
     - 48.6 %
     - 45.9 %
     - 46.0 %
   * - ss_cold, ring on 1.352 V
     - 44.8 %
     - 40.4 %
     - 40.5 %
   * - ss_cold, ring on 1.300 V
     - 47.3 %
     - 43.2 %
     - 43.3 %

The ring and level shifter give up about 4 points of the high time at -40 C, and the clock gate
another 4.5. Note that the buffer, divider and fcount benches run the ring from a fixed source at
VREF(127) as measured at the three sign-off corners, which follows the supply but not the
temperature. At ss_cold that source is 1.352 V, while review_r2 measured VREF(127) at 1.300 V for
this crossing. On the lower supply the ring's duty cycle recovers and the open-gate output is
43.3 % high. The whole buffer bench rerun with its ring source at 1.300 V gives a narrowest pulse
of 42.4 % at ss_cold, which meets glitch_free, so the miss comes from a ring supply that the real
tuning chain cannot reach at -40 C. The margin is still the smallest of any corner, and the loss in
the clock gate at -40 C is the place to win it back if the bench's source is corrected.

The same source offset means that the divider and fcount benches ran the ring about 7 % faster at
ss_cold than the real tuning chain can (1.406 GHz against 1.309 GHz in the ldo bench), which makes
those counting checks harder, not easier. At ff_rc_high the offset goes the other way. There the
real VREF(127) is 10 mV above the bench's source, and the ldo bench's ring ran at 2.110 GHz while
the divider bench drove the divider at 2.084 GHz, so the divider's top margin at that crossing
rests on a ring 1.2 % slower than the real one.

**fcount at ss_cold, first version of the bench.** The first fcount bench released CLR at 6 ns.
At ss_cold the ring's first edge came 3.5 ns after its enable, the counter's clock gate came out of
the operating point open, and CLR fell 0.6 ns before the gate had closed. One pulse was counted
after the clear, so COUNT started the window at 1 and miscounts read 1. In the product CLR is held
for at least two reference cycles after the oscillator runs. The bench now holds CLR to 10 ns and
fails if the gate is still open when CLR falls, and the rerun counted every cycle.

VREF at the cold end
--------------------

review_r2 also shows how far VREF(127) moves with temperature at 1.71 V: 1.300 V against 1.352 V
at ss with high R and C, 1.276 V against 1.348 V at ff with low R and C, and 1.265 V against
1.337 V at ss with low R and C (-40 C against 125 C in each pair). The whole fine window therefore
sits 50 to 75 mV lower at -40 C. At -40 C it also follows the supply. With ff and low R and C it
is 1.365 V at 1.89 V (the ff corner) and 1.276 V at 1.71 V, which a bandgap-referred string should
not do, and we have not traced the cause yet. Regulation stayed within 0.32 % at every point and
VREF(127) never came near 1.40 V, but the oscillator's range rows were not run at these crossings
(see below).

The fcount bench
----------------

fcount had no bench of its own, so benches/fcount.sp was written for these runs. The ring runs at
its top setting (BAND 15, VREG at VREF(127) as on the divider bench) through the level shifter,
and CKV carries the output clock gate and the divider's clock pins as well as the counter. CLR and
WIN come through kit buffers on reference edges: CLR is released, one reference cycle passes, and
WIN is open for two reference cycles (40 ns). COUNT is read 10 ns after WIN falls, half a cycle
before the logic reads it. The bench counts rising edges of the gated clock inside the counter from
WIN's rise to the read, and miscounts is the difference between COUNT and that number. It also
prints the CKV edges inside WIN at the pin (window_edges), which may differ from COUNT by one
because WIN is asynchronous to CKV.

The window is two reference cycles instead of the logic's 32, because a run costs about 1.1 s per
nanosecond of CKV at tt, most of it in the ring. A 32-cycle window takes 12 to 14 minutes a corner
(it was run once at ss -40 C and at ff 125 C 1.71 V, 900 and 977 counts, no miscount), and two
cycles keep a run near 1.5 minutes. About 45 to 85 counts exercise bits 0 to 6, which include both
TSPC stages that run at the full and half rates. Bits 7 to 11 are the same static toggle as bits 2
to 6 and toggle at most at 1/128 of CKV.

The table's fcount rows were made with bits 2 to 11 as kit flops. The counter with static toggle
stages was run again at ss_cold and ff_hot_low only, with no miscount in the two-cycle and the
32-cycle windows; ss_rc_low and ff_rc_high were not run again.

The time step is 15 ps, at least 32 steps per CKV cycle at 2.08 GHz. Halving it to 7.5 ps moved
the ring's phase against WIN enough for the gate to pass one more cycle, and COUNT followed: 62
against 61 at tt and 84 against 83 at ff_rc_high with the first version of the bench, and 84
against 83 at ff with the final one. Miscounts stayed 0 at both steps.

.. list-table::
   :header-rows: 1

   * - Corner
     - CKV
     - COUNT
     - Miscounts
     - Minutes
   * - tt
     - 1.540 GHz
     - 61
     - 0
     - 2.4
   * - ss
     - 1.107 GHz
     - 44
     - 0
     - 1.9
   * - ff
     - 2.081 GHz
     - 83
     - 0
     - 2.3
   * - ss_cold
     - 1.405 GHz
     - 56
     - 0
     - 2.0
   * - ff_hot_low
     - 1.526 GHz
     - 61
     - 0
     - 1.7
   * - ss_rc_low
     - 1.108 GHz
     - 45
     - 0
     - 2.1
   * - ff_rc_high
     - 2.079 GHz
     - 83
     - 0
     - 2.6

Oscillator, detector and model
------------------------------

These benches were run at the four crossings later, on the netlists with the wider-range ring and
the trimmed string (each a hand run of the shortest bench, schematic, no mismatch samples). The
oscillator bench ran on 1846d16. The detector bench ran again on 860959c through the committed
configuration, once it settled cpbias and the bias at its own corner, and the model bench ran on
15a8607, with VREF's settling after SS 7 from the bias_step sequence at each crossing; before that,
their decks started from presets fitted at the three sign-off corners, which stopped the detector
bench on its drift check at two crossings. The detector bench on 860959c places DIV out to
+-0.78 ns, so its span is no longer held at the bench's 1.33 ns.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 18 18

   * - Figure (limit)
     - ss_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - range_low (<= 0.9 GHz)
     - 0.459
     - 0.682
     - 0.476
     - 0.803
   * - range_high (>= 1.1 GHz)
     - 1.328
     - 1.554
     - 1.109
     - 2.143
   * - band_overlap (>= 10 %)
     - 49.5
     - 23.5
     - 33.6
     - 35.1
   * - fine_step (<= 1 MHz)
     - **1.188**
     - 0.742
     - 0.765
     - 0.943
   * - fine_monotonic (>= 0 MHz)
     - 0.955
     - 0.510
     - 0.617
     - 0.760
   * - tdc_step (10.5 to 14.5 ps)
     - 12.59
     - 10.99
     - 11.59
     - 11.95
   * - tdc_span (>= 1.2 ns)
     - 1.56
     - 1.20
     - 1.44
     - 1.44
   * - tdc gain mismatch (nominal, %)
     - +0.13
     - +1.48
     - -0.04
     - +0.44
   * - EOC after REF (ns, no row)
     - 11.69
     - 6.02
     - 7.84
     - 5.19
   * - bandwidth (0.7 to 1.3 MHz)
     - 0.975
     - 1.200
     - 1.147
     - 1.078
   * - peaking (<= 2 dB)
     - 1.25
     - 1.11
     - 1.15
     - 1.19
   * - cold_start (<= 30 us)
     - 17.9
     - 16.4
     - 15.9
     - 18.0
   * - lol_detect (<= 2 us)
     - 0.20
     - 0.20
     - 0.20
     - 0.20
   * - holdover (<= 1 %)
     - 0.113
     - 0.024
     - 0.030
     - 0.055

The oscillator bench took 9.3 to 12.8 minutes a crossing and the model bench about 4.

**Fine step at ss_cold.** The ring's gain from VREG grows at -40 C on the slow process, and the
DAC's step does not shrink with it (0.611 mV), so the ring gains 1.17 MHz a code at the 1.1 GHz
preset (band 13) against 0.74 at ss. The widest step in the bands that cover 0.9 to 1.1 GHz is
1.188 MHz. One point of that run drifted 1.3 % between the halves of its timing window, so the
figure is not settled to better than a few percent, but the gain alone puts the step above 1 MHz.
A DAC window that narrows at cold, or a smaller step in the string's upper segments, would close
it. The case is listed as crossing_fine_step.

**Detector at ss_cold and ff_hot_low.** At ss_cold the conversion ends 11.7 ns after REF, against
the 8 ns planned at ss and inside the 20 ns cycle. At ff_hot_low the span meets its row only just
(1.20 ns). The step there is 10.99 ps, 0.5 ps inside its row, so 64 steps cover only 0.70 ns and
the points at +-0.72 ns already clip at codes 127 and 0. The bench's span is then the run of points
out to +-0.6 ns, and the detector's own linear range (about 1.4 ns) is not resolved by its points.
Steps and span are met at every crossing, and the model's figures with them.

**Output pulse at ss_cold with the new ring.** The buffer bench with its ring source at the
corners' fit of VREF(127) (1.350 V, about 52 mV above the real VREF(127) at -40 C) now gives a
narrowest pulse of 42.3 %, which meets glitch_free (39.5 % with the earlier ring and level
shifter). Which of the two changes gained the margin was not separated.

Divider at the loop's rates
---------------------------

Fast transistors at the high supply and 125 C are inside the specification's ranges, but none of
the four crossings takes them, and the divider bench runs the ring at its top setting, where the
slow cells' half-periods are short. There the divider gave no DIV edge at 0.9 to 1.1 GHz, because
its TSPC first stages shared the charge of the clocked stack's inner node onto a low X (see the
failure notes, Divider and output). The divider_rate bench drives CKV from a 40 ps-edge source
through the level shifter's output cells at 0.9 GHz (N 18, 19 and 22), 1.0 GHz (N 20) and
1.1 GHz (N 18, 21 and 22), and its own row holds it at every corner at 125 C and 1.89 V. The row's
conditions also apply at the crossings, so ss_cold runs as ss_rc_low and ff_hot_low as
ff_rc_high there. The table gives missing or miscounted DIV periods, from signoff sim runs of the
divider before its repair (589e0d8, five cases without N 19 and 21) and after it (81b32e5 and
28853f2), schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Conditions
     - Before
     - After
   * - ff, 125 C, 1.89 V (the row at ff)
     - **25 (no DIV edge)**
     - 0
   * - tt and ss, 125 C, 1.89 V
     - 0, 0
     - 0, 0
   * - ff, 125 C, 1.71 V
     - 0
     - 0
   * - ff and ss, -40 C, 1.71 V
     - 0, 0
     - 0, 0
   * - ss crossings at 125 C, 1.89 V
     - 0
     - 0
   * - ff crossings at 125 C, 1.89 V
     - **25**
     - 0
   * - ff, 27 C, 1.89 V, with N 19 and 21
     - **8 (each odd-N period one short)**
     - 0

The divider bench (row divider_top, the ring at its top setting) reads 0 miscounts at the four
crossings after the repair as before, with its top rate, DIV delay and power within 1 % of the
earlier netlist (1.449 GHz at ss_cold, 2.150 GHz at ff_rc_high). The fcount bench still counts
right at ff, 125 C and 1.89 V (a check, no row).

Bias start
----------

The bias_step bench (EN stepped on a settled supply, FAST and SS on the sequencer's REF edges
after BIAS_OK) ran at the four crossings on 15a8607 with `make crossings BENCH=bias_step
CROSSINGS_JOBS=4`, schematic, no mismatch samples, about 50 s a crossing. The drift is in the
string's own LSB, from operating points at the same crossing.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure (limit)
     - ss_cold
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
   * - bias_ok_time (<= 10 us)
     - 1.660
     - 1.078
     - 0.834
     - 1.760
   * - bias_ok_settle (<= 0.3 %)
     - 0.034
     - 0.010
     - 0.012
     - 0.021
   * - bias_ok_drift (<= 2 LSB)
     - 1.17
     - 0.43
     - 0.47
     - 0.27

At ff_rc_high, where review_r7 finds IB_DAC within 5 % only 5.2 us after EN with a fixed 1 us of
FAST, BIAS_OK comes 1.76 us after EN, FAST falls 3.78 us after EN with IB_DAC 0.13 % off, and
IB_DAC is 0.021 % off when SS reaches 7. VREF(64) is within 1.3 LSB of its operating point from
0.2 us after SS 7 at every crossing.

Not run
-------

The loop bench was not run at the crossings. It takes about 25 to 35 minutes and two cores a
corner on a quiet machine. The
comparator bench was run at the crossings on the netlist of the moment, as described above.
