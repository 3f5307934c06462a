namsan-tick
===========

namsan-tick is the transmit clock IP of the half-rate serial transmitter on our SKY130 chip. It is
an integer-N digital PLL that makes 0.9 to 1.1 GHz from a 50 MHz reference (N = 18 to 22), at
1.8 V +-5 % and -40 to 125 C.

Its phase detector is a charge-pump time-to-digital converter. The PFD's pulse is integrated on
the CDAC of a 7-bit asynchronous SAR ADC, so the detector step is t_res = C V_lsb / I. The pump
current comes from a switched-capacitor reference clocked by REF, which makes t_res a fixed share
of the reference period (T_ref / 1600 = 12.5 ps) at every corner. The converter decides the sign
first and then switches only the higher plate down, so every later decision is taken near the
lower plate's level, by a comparator with a PMOS input pair. The oscillator is a three-stage ring
with a 4-bit bank of parallel rings as coarse bands. It runs from an LDO whose reference is a 7-bit
res_high_po string DAC, and the DAC code (FINE) is the fine tuning word. A TSPC divider closes the
loop. The logic in SystemVerilog holds the PI filter, the start-up sequencer with band search and
gain trim, lock detection, the holdover watchdog, band recentring and the registers.

Block diagram
-------------

```
              +---------------------- TDC (7 b, +-64 LSB, 12.5 ps) ----------------------+
 REF_IN ->[pfd]-UP/DN->[chargepump]->[cdac P,N]<->[comparator]<->[sarlogic]-> CODE, EOC  |
   |        ^ CLR           ^ IB_CP                                                      |
   +->[cpbias: C_sc x VDD/2 x f_ref]                                                     v
 [divider /18..22 + retime]<-CKV-+--[clkgate]->[outbuf]-> CLK_OUT        [logic (rtl/), clk REF]
   ^ N, SYNC                     +--[fcount]-> COUNT[11:0]     PI filter, sequencer, gain trim,
 [dco: ring + 4-bit bank]->[lvlshift]-> CKV                    lock detect, recentring, registers
   ^ VREG                   ^ BAND[3:0]                        watchdog, LOL, HOLDOVER (clk DIV)
 [ldo: 5T OTA + PMOS pass] <- VREF <- [refdac: res_high_po string] <- FINE[6:0], SS[2:0]
 [bias: beta multiplier + V_BG/R current, filtered mirrors, FAST bypass] -> IB_*
```

Results
-------

Every transistor figure is a schematic simulation with junction areas and estimated wire loads,
since the one drawn cell (the detector front end) is not yet simulated in these benches; the model
rows come from the loop model fitted at each corner, and cold start, loss of lock and holdover from
the RTL closed around it. tt is 1.8 V and 27 C, ss 1.71 V and 125 C, ff 1.89 V and -40 C, each with
the kit's R and C corner in the same direction. A row that is not met, or has no figure yet, is on
the pending list with its reason. The tables are written by `python3 tools/results_table.py
RUN_FOLDER COMMIT --write README.md` from the values.csv of one sign-off run, a clean-clone CI run
on this machine (8 cores, nothing else running).

<!-- results table (tools/results_table.py): begin -->

The figures below come from the signoff run of e7498ff.

| row | limit | tt | ss | ff | source, bench | state |
|---|---|---|---|---|---|---|
| lock_typical | <= 50 ps (tt) | 6.711 |  |  | schematic, loop | met |
| lock_every_corner | <= 50 ps | 6.711 | 20.69 | 15.99 | schematic, loop | met |
| transistor_count | >= 1 | 1 | 1 | 1 | schematic, loop | met |
| transistor_correction | >= 1 | 1 | 1 | 1 | schematic, loop | met |
| model_agreement | <= 20 % | 16.07 | 22.15 | 12.38 | schematic, loop | pending |
| power | <= 25 mW (tt) | 8.179 |  |  | schematic, loop | met |
| tdc_mismatch | -8 to 8 % (3sigma of 20 samples) | -2.9 to 2.134 | -2.838 to 2.464 | -2.485 to 2.499 | schematic, tdc | met |
| tdc_step | 10.5 to 14.5 ps | 11.86 | 12.15 | 11.8 | schematic, tdc | met |
| tdc_span | >= 1.2 ns | 1.44 | 1.5 | 1.44 | schematic, tdc | met |
| cold_start | <= 30 us | 17.32 | 17.3 | 17.26 | model, model | met |
| bandwidth | 0.7 to 1.3 MHz | 1.055 | 1.05 | 1.089 | model, model | met |
| peaking | <= 2 dB | 1.198 | 1.21 | 1.161 | model, model | met |
| jitter | <= 15 ps rms (tt) |  |  |  | model, model | pending |
| lol_detect | <= 2 us | 0.2 | 0.2 | 0.2 | model, model | met |
| holdover | <= 1 % | 0.03719 | 0.02396 | 0.05211 | model, model | met |
| range_low | <= 0.9 GHz | 0.628 | 0.4362 | 0.8874 | schematic, dco | met |
| range_high | >= 1.1 GHz | 1.568 | 1.126 | 2.122 | schematic, dco | met |
| band_overlap | >= 10 % | 36.47 | 24.06 | 43.61 | schematic, dco | met |
| fine_step | <= 1 MHz | 0.8969 | 0.7479 | 0.9841 | schematic, dco | met |
| fine_monotonic | >= 0 MHz | 0.7163 | 0.6139 | 0.7912 | schematic, dco | met |
| glitch_free | >= 40 % | 47.45 | 47.02 | 47.2 | schematic, buffer | met |
| ldo_phase_margin | >= 45 deg | 60.73 | 65.84 | 55.44 | schematic, ldo | met |
| ldo_regulation | <= 1 % | 0.0243 | 0.09036 | 0.0102 | schematic, ldo | met |
| divider_top | <= 0 | 0 | 0 | 0 | schematic, divider | met |
| bias_startup | <= 2 us | 0 | 0 | 0 | schematic, bias | met |
| logic_bench | <= 0 (tt) | 0 |  |  | RTL, logic | met |
| logic_reset | <= 0 (tt) | 0 |  |  | RTL, logic | met |
| flow_routing | <= 0 (tt) |  |  |  | RTL, flow | pending |
| flow_setup | >= 0 ns (tt) |  |  |  | RTL, flow | pending |
| flow_hold | >= 0 ns (tt) |  |  |  | RTL, flow | pending |
| ref_spur (stretch) | <= -40 dBc |  |  |  | loop | gates nothing, not measured |
| ripple_jitter (stretch) | <= 5 ps |  |  |  | supply | gates nothing, not measured |

The project's own rows:

| row | limit | tt | ss | ff | source, bench | state |
|---|---|---|---|---|---|---|
| transistor_model | <= 20 % | 10.86 | 13.96 | 8.747 | schematic, loop | met |
| review_r2_vref (temp=-40; temp=125) | <= 1.4 V | 1.338, 1.375 | 1.298, 1.35 | 1.363, 1.398 | schematic, review_r2 | met |
| review_r2_regulation (temp=-40; temp=125) | <= 1 % | 0.005532, 0.1308 | 0.01002, 0.09036 | 0.0102, 0.3136 | schematic, review_r2 | met |
| review_r5_step | 10.5 to 14.5 ps | 12.41 | 12.84 | 12.08 | schematic, review_r5 | met |
| review_r7_settle | <= 1 us | 0.9766 | 0.9738 | 1.466 | schematic, review_r7 | pending |
| bias_ok_time | <= 10 us | 1.3 | 1.443 | 1.111 | schematic, bias_step | met |
| bias_ok_settle | <= 0.3 % | 0.02847 | 0.01642 | 0.01631 | schematic, bias_step | met |
| bias_ok_drift | <= 2 | 1.003 | 0.544 | 0.8788 | schematic, bias_step | met |
| vref_supply | <= 1 codes | 5.485 | 4.79 | 19.34 | schematic, vref_supply | pending |
| vref_noise | <= 8 nV/sqrt(Hz) (tt) | 67.57 |  |  | schematic, vref_noise | pending |
| divider_rate (temp=125 vdd=1.89) | <= 0 | 0 | 0 | 0 | schematic, divider_rate | met |
| fcount_count | <= 0 | 0 | 0 | 0 | schematic, fcount | met |
| fcount_window | -1 to 1 | 0 | 0 | 1 | schematic, fcount | met |
| comparator_sign | <= 0 | 0 | 0 | 0 | schematic, comparator | met |
| comparator_step | <= 0 | 0 | 0 | 0 | schematic, comparator | met |
| comparator_step_time | <= 3 ps | 1.81 | 2.72 | 2.07 | schematic, comparator | met |
| comparator_decision | <= 0.5 ns | 0.5077 | 0.5369 | 0.3876 | schematic, comparator | pending |
| comparator_forced | <= 1.6 ns | 1.007 | 1.383 | 0.7527 | schematic, comparator | met |
| comparator_timer | >= 0.3 ns | 0.4811 | 0.8261 | 0.3496 | schematic, comparator | met |
| comparator_output_lead | >= 0 ps | 31.13 | 36.32 | 25.64 | schematic, comparator | met |

<!-- results table (tools/results_table.py): end -->

The loop locks at every corner, in band 9 at FINE 43 at tt, band 15 at FINE 87 at ss and band 3
at FINE 40 at ff. In the ten transistor cycles every DIV cycle counted 22 CKV periods. The start
was -391 ps at tt, +419 ps at ss and -384 ps at ff at the pins (31 to 35 LSB at the step read
from the first code), on the side that each ring's offset opposes (+0.065, -0.091 and +0.020 %
against the analog_top run's reading). FINE moved two or three codes by the third cycle and
ended one to two codes off the preset, and the time error stayed within 10.9, 14.0 and 8.7 % of
the start from the model's trace. model_agreement misses at ss (22.15 %). There FINE dithers
across a refdac transition that moves VREG the wrong way first, and the pending list gives the
analysis.

The design review and its runs are in doc/design_review.rst, the crossings of the corners in
doc/crossings.rst and the failures met on the way, with the rows still missed and their attempts,
in doc/failures.rst.

Pins
----

| pin | dir | bits | function |
|---|---|---|---|
| VDD, VSS | supply | | 1.8 V +-5 % |
| REF_IN | in | 1 | 50 MHz reference |
| CLK_OUT | out | 1 | 0.9 to 1.1 GHz clock into the serializer's input |
| rst_n | in | 1 | asynchronous reset, active low |
| addr, wdata, we | in | 4, 16, 1 | register bus, sampled at the REF edge |
| rdata | out | 16 | read data, follows addr without a clock |
| lock | out | 1 | locked (REF domain, forced low in holdover) |
| lol, holdover | out | 1, 1 | loss of lock and holdover, straight from DIV-clocked flops |
| cal_fail | out | 1 | calibration failed (no BIAS_OK within 10 us, no band holds the target, or an implausible gain) |

The analog top (blocks/analog_top.spice) and the logic (rtl/namsan_logic.sv) meet on CODE, EOC,
COUNT, CLK_ACK, BIAS_OK, EN, FAST, DCO_EN, CLK_EN, CLK_RSTB, SS, FINE, BAND, N, SYNC, PFD_CLR, WIN and CLR.
doc/logic.rst gives every port of the logic.

Registers
---------

Writes take effect at the REF edge with we high. rdata is a plain multiplexer on addr.

| addr | name | access | fields | reset |
|---|---|---|---|---|
| 0 | CTRL | rw | 0 enable, 1 clock output enable, 2 open loop, 3 band override, 4 fine override, 5 gain override, 6 hold, 7 recentring enable, 12:8 N | 0x1682 |
| 1 | OVERRIDE | rw | 3:0 band, 14:8 fine | 0x4008 |
| 2 | KP | rw | kp used with gain override, Q16 | 4522 |
| 3 | KI | rw | ki used with gain override, Q16 | 71 |
| 4 | LOCK_LIMITS | rw | 6:0 lock limit on abs(e), 14:8 loss limit | 0x3004 |
| 5 | RECENTRE | rw | 6:0 low FINE threshold, 14:8 high FINE threshold | 0x7708 |
| 6 | GAIN_LIMITS | rw | 7:0 least and 15:8 largest plausible COUNT104 - COUNT24 | 0x6010 |
| 7 | COUNTING | rw | 3:0 settle cycles before a window, 7:4 FLL tolerance, 11:8 band-step advance in eighths | 0x0226 |
| 8 | STATUS | ro | 3:0 state, 4 lock, 5 lol, 6 holdover, 7 cal_fail, 8 to 12 failure causes, 13 bias_ok | |
| 9 | TUNING | ro | 3:0 band, 14:8 fine | |
| 10 to 13 | COUNT_BAND, COUNT_LOW, COUNT_HIGH, COUNT_LAST | ro | counts at FINE 64, 24 and 104, and the last count | |
| 14 | GAIN | ro | kp in use, Q16 | |
| 15 | BAND_STEPS | ro | 7:0 step in FINE codes to the band above, 15:8 to the band below | |

doc/logic.rst describes the sequencer, the recentring and the watchdog in full.

Closed loop
-----------

An all-transistor settling run at 1.1 GHz would take hours in ngspice, so the `loop` bench makes
two runs in its place at each corner, after short fits of the tuning chain.

1. Fit. The model fit's own runs (namsan.fit) give the DAC transfer, the LDO and DAC poles and
   ring points through the real bias, refdac, LDO, ring and level shifter. The bands around
   1.1 GHz run at FINE 64 and the band whose count is nearest the target wins, as in the
   sequencer. That band also runs at FINE 24 and 104, whose counts give kp and ki as the logic's
   gain trim does (kp = G N f_ref / (1600 K_dco), with the detector step taken from the design).
2. analog_top at the preset. The whole analog top runs twice side by side, at the fit's preset
   and two codes above it. The fit's ring points carry analog_top's 3 fF route on each ring
   phase, so the two runs bracket the preset. The first run scales the fitted ring and the
   preset is chosen again, with the frequency at that preset interpolated in FINE between the two
   runs. The ring starts from its first node,
   and VREG sags about 100 mV at that start and settles some 60 ns later (tt), so these runs go
   on to 4 ns before the third DIV edge and read the ring's frequency from 27 ns after the
   first. Their REF edges come about 0.45 ns ahead of the expected DIV edges, as they will in
   step 4, and the detector is held clear. They take 100 points a ring cycle: at 50 the ring
   ran 0.09 to 0.12 % slower than in step 4 (about 1.4 codes at the preset, tt). Every node
   voltage at a run's last point is kept for step 4.
3. Settling run. Bias, cpbias, refdac, LDO and the whole TDC are transistors, the PI filter runs in
   Icarus through d_cosim, and the DCO and divider are a phase integrator fitted in step 1. The
   loop starts at N = 22 with a 200 ps phase error. The fitted model (namsan.model.Loop), run from
   the same start, chooses the number of cycles: the last ten must hold within 10 ps, and four
   more are added. `lock_error_ps` is the peak-to-peak time error at the detector over the last
   ten cycles, and `step_mismatch_pct` is the largest difference between that run's time errors
   and the model's phase trace, as a share of the first error.
4. Ten reference cycles with every analog block as transistors. The run starts from the last
   point of the analog_top run nearest the preset (every node voltage as an initial condition,
   with uic), so the ring is running and VREG has settled, and neither a run-up nor an operating
   point is needed. The filter loads the preset, a few codes from that run's FINE at most. REF's
   next edge is placed 400 ps (about 33 LSB) off DIV's at the PFD's receivers, on the side that
   the transistor ring's own offset opposes: the ring on transistors runs a few hundredths of a
   percent off the analog_top run's reading, and where it runs fast REF lags, so that the loop
   must move FINE by about two codes to undo both. A start of a few LSB would ask for less than
   one code and the run would read the ring's offset rather than the loop. The ten cycles give
   `count_ok` (22 CKV periods in every DIV cycle), `correction_sign_ok` (the first three codes
   read the error's side, FINE has moved to undo it by the third cycle and never stands on the
   other side of the preset, and it ends at least a code off the preset on the right side) and
   `power_mw`, each judged by its own row. The bench also measures the ring's offset in the same
   run (its frequency over the first cycles, while FINE still holds the preset) and runs the
   fitted model from the same start with that offset. `transistor_model_pct`, the largest
   difference of the two time-error traces as a share of the start, is held by the project's
   own row transistor_model (at most 20 %).

Every run that makes a detector code uses the comparator bench's step setting: trapezoidal
integration with trtol 0.5, chgtol 3e-15 and at most 200 ps (18 ps in the transistor run, for
the ring's 50 points a cycle). The detector's current reference and the bias start from the
state of a short settling run of bias and cpbias at the bench's own corner (namsan.reference),
and the drift of the pump diode over the settling run must stay below 1 mV. The analog_top runs of step 2 start the ring with its first node held 0.2 V above its
switching point. Holding all three nodes made an operating point that failed at ff, so that
start is only the fallback.

| corner | lock_error_ps | step_mismatch_pct | count_ok | correction_sign_ok | transistor_model_pct | power_mw | band, preset FINE | minutes |
|---|---|---|---|---|---|---|---|---|
| tt | 6.71 | 16.07 | 1 | 1 | 10.86 | 8.18 | 9, 43 | 24.1 |
| ss | 20.69 | 22.15 | 1 | 1 | 13.96 | 7.77 | 15, 87 | 20.7 |
| ff | 15.99 | 12.38 | 1 | 1 | 8.75 | 8.71 | 3, 40 | 29.9 |

The settling run's fitted DCO starts at the preset's own offset from 1.1 GHz, as the analog_top
runs read it: -2.99 ps a cycle at tt, +4.02 at ss and +6.06 at ff. The runs take 41, 45 and 50
cycles, as the model chooses. The figures are those of the clean-clone run of e7498ff (minutes
are wall time there, with the other benches beside the loop at a lower priority). The plot below is the settling run
at tt in the CI run of 1846d16, with the model's trace from the same start (drawn by
tools/plot_lock.py from the run folder); it was not drawn again from the later run.

![lock transient](doc/plots/lock_transient.png)

Detector
--------

The detector bench (`tdc`, a command bench around benches/tdc.sp) runs the PFD, pump, CDAC,
comparator and SAR with the bias and cpbias as transistors. It first settles bias and cpbias at its
own corner into the pump's reference diode, then converts from that state with no lead-in cycle.
The settling run starts from the nominal settled state of its corner, taken from
namsan/reference_start.json (written by tools/reference_start.py from the bench's nominal runs at
the sign-off corners and the crossings), and lasts 3 us. The last 1 us must hold within 0.5 mV,
as for a run from zero; a run that does not is continued from its own last state, at most three
runs, and then a 10 us run from zero decides. A corner missing from the table settles from zero.
The bench prints which of these made its start. In the nominal run ten DIV edges against REF (+0.30, -0.60, +0.60, -0.30, +0.72,
-0.95, +0.78, -0.72, +0.95 and -0.78 ns) alternate in sign and size, so a code that depends on the
previous conversion shows in the fit. The step and each side's slope come from the points between
0.2 and 0.75 ns, away from zero where one LSB would move a slope by 2 %. The span is the widest run
of points within 2 LSB of that line, and the points at +-0.95 ns must saturate. A mismatch sample
converts only the first four edges (+-0.3 and +-0.6 ns), enough for both slopes. Its settling deck
places bias and cpbias in the same netlist order as the detector deck, so the sample's own devices
are settled. Each code is refined by the plate residue ahead of the last decision. The comparator
bench fixes the step setting that resolves a decision: at +-1/4 LSB on 1 pF plates, the sign and
the decision time are the same at trtol 0.5 with 200 ps and at a quarter of that with 100 ps,
within 3 ps, at every corner.

The front end (PFD, pump, CDAC and comparator) is drawn as one cell, tdc_frontend, by the gdstk
script layout/tdc_frontend.py (`make gds`). Its floor plan, its checks and the frontend_mismatch
figures of the extracted layout are in [the layout notes](doc/layout.rst). The detector and loop
benches still run the four blocks as schematics. The drawn front end does not meet the detector
rows yet. At ss its conversions do not finish within a reference period and its codes are not
monotonic, and its frontend_mismatch at ff (-10.17 %, signoff run of 5a2b05d) is outside the
specification's 8 % as well as the own 2 %.

Bias start
----------

The refdac's gate filter (466 kOhm and 96 pF, about 45 us) holds whatever its capacitor carries
when SS reaches 7, so the filter must close on a settled gate. Three things see to that. The bias
block carries its own settle detector (blocks/biasok.spice). Two comparators watch the bandgap
amplifier's sense nodes (AH and BH) and trip at +-8.7 mV of AH - BH at tt (a DC sweep), a level
detector ignores them while AH is still near ground (at EN both sit at 0 V, which a plain window
would read as settled), and a 0.45 pF capacitor charged from the beta multiplier must ramp for
0.3 to 0.5 us without a break before BIAS_OK rises. The sequencer keeps FAST high until BIAS_OK
has been high for 100 REF cycles (2 us), by which the bandgap's start-up ringing has died out, so
the bias's mirror filters close on a settled gate. A BIAS_OK that has not come 500 cycles (10 us)
after EN ends in CAL_FAIL with STATUS bit 12.

In the refdac, the reference diode runs at ten times IB_DAC, so it slews and settles the filter's
96 pF within a few hundred ns while the bypass is closed. Soft start lasts 200 cycles. SS steps
every 14 cycles up to 6, where the string already carries its whole current, and goes to 7 only
at the end, once the string's top node (100 pF, 0.33 us) has settled for 2.3 us. SS 7 switches no
current source, so no drain swing couples into the filter as it closes, and band search counts
on a VREF that the filter then holds.

The `bias_step` bench (benches/bias_step_bench.py) steps EN on a settled supply with bias, biasok
and refdac as transistors. A first run holds FAST high and finds BIAS_OK. A second run drives FAST
and SS on the REF edges that the sequencer would use for that BIAS_OK (the timing is read from the
RTL's parameters) and holds FINE at 64 for 150 us after SS reaches 7. Operating points of the same
netlist at FINE 0, 64, 65 and 127 give VREF(64)'s settled value and the LSB, the string's own step
(VREF(127) - VREF(0)) / 127. Its rows are bias_ok_time (BIAS_OK within 10 us), bias_ok_settle
(IB_DAC within 0.3 % of its final value when SS reaches 7) and bias_ok_drift (VREF(64) within
2 LSB of its value 3 us after SS 7 up to 100 us after it). The model bench runs the same sequence
at its corner and hands VREF(64)'s shortfall after SS 7 to the loop model, so the cold start and
the holdover take it.

The figures below are schematic runs of commit 15a8607 (`signoff sim signoff/namsan_tick.toml
bias_step --corner tt,ss,ff` and `make crossings BENCH=bias_step`). The shortfall columns give
VREF(64) below its operating point, in LSB, 0.2 us and 12 us after SS 7 (a negative figure is
above it). A bench run takes about 50 s of wall time, of which the sequence run's analysis takes
the seconds in the last column.

| corner | BIAS_OK after EN | FAST falls after EN | IB_DAC at SS 7 | shortfall 0.2 us, 12 us | VREF(64) drift | ngspice s |
|---|---|---|---|---|---|---|
| tt | 1.300 us | 3.340 us | +0.028 % | -0.8, -0.9 | 1.00 LSB | 36.8 |
| ss | 1.443 us | 3.480 us | +0.016 % | 0.0, -0.5 | 0.54 LSB | 35.8 |
| ff | 1.111 us | 3.140 us | +0.016 % | -0.7, -0.7 | 0.88 LSB | 37.6 |
| ss_cold | 1.660 us | 3.700 us | +0.034 % | -0.7, -1.1 | 1.17 LSB | 38.1 |
| ff_hot_low | 1.078 us | 3.100 us | +0.010 % | -0.3, -0.4 | 0.43 LSB | 38.8 |
| ss_rc_low | 0.834 us | 2.860 us | +0.012 % | -0.4, -0.4 | 0.47 LSB | 37.8 |
| ff_rc_high | 1.760 us | 3.780 us | -0.021 % | +0.4, -0.2 | 0.27 LSB | 39.6 |

Every row is met at every corner and crossing. What VREF still carries after SS 7 (about one LSB
above its operating point at tt, relaxing with the filter) is mostly the charge of the bypass
switches as they open. The comparators of the settle detector do not catch every peak of the
start's ringing (up to 13 mV at tt while the capacitor charged), so BIAS_OK can rise a few
percent early, and the 2 us hold is what covers it. The detector's window and speed are in the
pending list (biasok_window).

Model and logic bench
---------------------

The `model` bench measures the blocks at its own corner (the DAC transfer, the DAC and LDO poles,
ring points in the bands around both targets with their temperature coefficient, and four
detector conversions from the references settled at that corner), fits namsan.model.Parameters
and runs the sampled loop after the gain trim at N = 22 and 18: the closed-loop -3 dB point and
peaking, with the crossover and the phase margin (also by the latency equation) in its notes.
Cold start, loss of lock (on the LOL pin) and holdover come from the RTL closed around that fitted
model in cocotb. The TDC noise formula is in namsan.model and its tests, and no bench runs it yet.
The `logic` bench runs the RTL in Icarus around the loop model's plant. Ten of its twelve cases run
on the nominal tt parameters (Parameters.nominal, scaled or reshaped for each case): reset to lock
at N = 18 to 22, a calibration that can't succeed, the gain trim, REF stuck high and low, soft
start, SYNC in either PFD state, CODE changing after the sampling edge, disable and reset
while running, a bias as slow as at the slowest crossing and a bias that never settles. BIAS_OK
comes 0.5 us after EN unless a case sets it, and the model bench's cold start takes the BIAS_OK
time that it measures at its corner with the bias_step bench's first run, and VREF's settling
after SS 7 from the bench's sequence run. At tt BIAS_OK comes 1.300 us after EN, and the cold
start then locks 17.3 us after enable at N 22, 17.1 us at N 18 and 18.1 us at N 20 (signoff sim
of the model bench at 15a8607 and namsan.logic_run by hand on its fit for N 18 and 20). The two temperature ramps (-40 to 125 C and back, at 0.9e-3 and 1.2e-3 K a
reference cycle) run on the model bench's fits at ss and ff in tests/cases, which `make
case-parameters` writes with the command, corner and commit of their run. The bench stops if
either file is missing, garbled or names no run. The faster ramp leaves 4.3 LSB of standing error
at ff against the case's own 4 LSB, and it is kept as a listed miss (printed as listed_misses and
in the pending list, not counted in failures). An Icarus reset test fails on any unknown output.
`make synth` reads the RTL into Yosys
with read_slang and synthesises it without latches.

Tuning
------

The `dco` bench takes the DAC's transfer for all 128 codes from operating points of the real bias
and refdac, then measures the real LDO, ring and level shifter with the LDO's input set to those
DAC voltages, at FINE 0 and 127 in every band and at 32, 64 and 96 in the bands that reach 0.9 to
1.1 GHz. Each point starts the ring held just below its switching point, so that the LDO already
supplies its running current, and times ten CKV periods from 25 ns. f(FINE) follows by
interpolation in VREF. In the clean-clone run of 492ff79 the DAC window is 1.278 to 1.358 V at tt,
the ring gains 0.89 MHz a code at 1.1 GHz and draws 0.97 mA from VREG there, and the 1.1 GHz
preset is band 9, FINE 44 at tt, band 15, FINE 92 at ss and band 3, FINE 42 at ff. The bench
carries analog_top's 3 fF route on each ring phase, and the loop bench's analog_top runs in the
same run put the preset within four codes of these (FINE 43, 88 and 40).

![tuning curves](doc/plots/tuning_curves.png)

VREF against the supply and its noise have rows of our own, both still open. The `vref_supply`
bench sweeps one supply for the bias, the refdac and their logic from 1.71 to 1.89 V in DC steps
of 10 mV and reads VREF(64) against the DAC's own step from FINE 64 to 65 in the same sweep. It
also sweeps each block's supply alone. In signoff sim runs of 3fab9b3 (schematic) VREF(64) moves
5.49, 4.79 and 19.3 codes per 10 mV at tt, ss and ff against one, and at tt the refdac's own
supply gives 2.0 mV per 10 mV and the bias's 1.5. The `vref_noise` bench is a .noise run of the
bias and refdac at FINE 64 with the LDO as VREF's load, on ngspice's default solver. It reads
67.6, 13.5 and 4.39 nV/sqrt(Hz) at 0.1, 1 and 10 MHz at tt against 8 (signoff sim of 15a8607,
with the refdac's reference diode at ten times IB_DAC; 69.6 nV at 0.1 MHz with the diode at
IB_DAC, and 81.5 nV before the gate filter had half the resistor and twice the capacitor). The traces, the repairs tried and why they are not in the netlist are in the failure
notes (Bias, Tuning path), and the pending list gives the figures of each attempt. A
`vref_supply` run takes 24 to 39 s a corner and a `vref_noise` run about 5 s (signoff sim wall
time, the kit's models included).

Both plots are generated: tools/plot_lock.py draws the settling run and tools/plot_tuning.py the
tuning curves, from the files that the loop and dco benches leave in their run folders.

CI time
-------

CI must finish within 45 minutes on 8 cores. The clean-clone run of commit e7498ff, with an empty
HOME and nothing else on the machine, took 2295 s (38.3 minutes) and ended SIGNOFF OPEN for both
configurations, with pytest's 598 tests passed beside it (the main configuration's spec check
34 minutes, its three planted faults 4.4). The loop rows come first in the locked order, so
signoff starts the loop bench at each corner at once, and each of them runs two simulations in its
one slot. Every other command bench (tdc, dco, model, bias_step) starts ngspice at niceness 5, so
the loop's six simulations keep their cores and the other benches take what is left. The loop then
took 24.1, 20.7 and 29.9 minutes at tt, ss and ff (at ff its fit and analog_top runs 6, the
settling run 20.5 and the ten transistor cycles 23.6, side by side). Each detector run settles
bias and cpbias from its corner's tabled state in 3 us (namsan.reference) instead of 10 us from
zero.

The table gives the core-minutes of that run by bench, written by tools/core_minutes.py from the
run folders. It takes each simulation's CPU time (NAME.cpu, which the harness writes) where there
is one, and the deck's wall time otherwise, so the benches at niceness 5 do not count the time
they waited for a core. A detector mismatch sample's runs took 52.9 to 74.9 CPU seconds (mean
60.0) against the plan's one minute, and the loop's 29.9 minutes at ff are over its 25; both stand
in the pending list.

| bench | runs | core-minutes | wall minutes a run |
|---|---|---|---|
| loop | 3 | 131 | 20.7 to 29.9 |
| tdc | 63 | 65 | 1.0 to 3.0 |
| dco | 3 | 14 | 3.9 to 6.1 |
| model | 3 | 12 | 3.6 to 4.2 |
| review_r2 | 6 | 7 | 1.0 to 1.3 |
| divider_rate | 3 | 6 | 2.1 |
| buffer | 3 | 4 | 1.2 to 1.4 |
| review_r5 | 3 | 4 | 1.1 to 1.3 |
| ldo | 3 | 4 | 1.1 to 1.2 |
| divider | 3 | 3 | 0.9 to 1.0 |
| bias_step | 3 | 3 | 1.0 |
| logic | 1 | 2 | 1.6 |
| vref_supply | 3 | 1 | 0.3 to 0.7 |
| fcount | 3 | 1 | 0.4 to 0.5 |
| comparator | 3 | 0 | 0.1 |
| review_r7 | 3 | 0 | 0.0 |
| bias | 3 | 0 | 0.0 |
| vref_noise | 1 | 0 | 0.1 |
| all | 113 | 257 | |

The results table above comes from the same run.

The loop at ff still takes 33.4 minutes against the 25 planned, mostly in its ten transistor
cycles (27 minutes at the detector's step setting, 38,500 accepted and 18,300 rejected time
points). The refdac's 540 MOSFETs and the idle frequency counter's 266, which hardly switch, are
evaluated at every one of them. That figure is on the pending list.

Sign-off
--------

The project needs the `signoff` command, which is installed on the design machines and in CI. It
judges every row above from the project's benches at the typical, slow and fast corners, with the
specification's limits in `signoff/namsan_tick.limits.toml` (an exact copy of the locked file) and
the project's own rows for the design review runs, the comparator and the frequency counter in
`signoff/namsan_tick.toml`. Three planted slips, each a patch in tests/faults/ that signoff
applies to a copy, must fail their rows: a CDAC unit redrawn without the pump reference's
capacitor (bandwidth), cpbias's switched capacitor drawn with half its CDAC units (tdc_step) and a
watchdog clocked by REF (logic_bench). The drawn front end has a configuration of its own,
`signoff/tdc_frontend.toml` (kind analog, on the locked `signoff/tdc_frontend.limits.toml`), with
Magic and KLayout DRC, netgen LVS, the extraction, the frontend bench and a planted missing via
that LVS must catch. `make test` runs `signoff run` on every configuration in signoff/, the
smaller ones beside the main one (their output follows the main one's). The last line of
`signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed
in `signoff/pending`, which also names every part and fault of the specification that is not
built yet, each with its reason. The drawn front end has its own configuration,
signoff/tdc_frontend.toml, on its locked limits: `make gds` writes its GDS, then `signoff run
signoff/tdc_frontend.toml` checks DRC, LVS and extraction, runs the frontend_mismatch row at the
three corners and plants its slip.

Getting started
---------------

Two commands do the whole set-up on a fresh machine with the design tools (ngspice, Icarus and
`signoff`) on its PATH:

```
make setup loop     # installs the Python packages, then runs the closed loop at typical
make setup test     # installs the Python packages, then runs pytest beside the whole sign-off
```

`make loop` runs the loop bench at typical through `signoff sim`. On a quiet 8-core machine it
takes about 30 minutes (two cores), prints the bench's notes (the fit, the analog_top
runs, the settling run and the ten transistor cycles with their codes and FINE) and then one line
for each row that the bench feeds: lock_typical, lock_every_corner, transistor_count,
transistor_correction, model_agreement, power and transistor_model, each met or missed. It exits
non-zero when a row is missed as well as when a run fails, so a non-zero exit after the rows
are printed means a missed row (which the pending list may already name), not a broken install.
A failed run prints `loop bench failed:` or `loop bench: ...` with its reason instead of figures.
`make test` is what CI runs (`.ci/run` installs the Debian and Python packages first). While
designing, one bench at one corner is run with `make bench BENCH=dco CORNER=tt`, which calls
`signoff sim signoff/namsan_tick.toml dco --corner tt --samples 0` (without `--samples 0` the
detector bench runs its 20 mismatch samples). `make crossings BENCH=dco` runs a bench at the four
crossings of doc/crossings.rst, outside CI.

The Python packages are numpy, scipy, control, cocotb, gdstk, pytest and matplotlib, all served
under their own names and pinned in requirements.txt with their dependencies.

Layout of the repository
------------------------

| folder | contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit per analog block; tdc.spice and analog_top.spice are the levels above |
| benches/ | block benches (plain ngspice decks) and the design-review runs |
| rtl/ | SystemVerilog logic: namsan_logic.sv and its modules, and cosim_top.sv for the co-simulated PI filter |
| loop/ | the closed-loop command bench and its decks |
| namsan/ | the Python package: ngspice harness, measurements, kit-cell extraction, the loop model and its fit, the logic bench |
| mk/ | make fragments for the co-simulation, the logic (synth, reset test, case parameters), the crossings and the front end's GDS |
| layout/ | the gdstk script that draws the detector front end |
| tables/ | gm/ID and inverter-delay tables, generated by tools/sizing_tables.py |
| tools/ | sizing-table generator, the README's results table (results_table.py) and core-minute table (core_minutes.py), plot scripts and the tool check that CI runs |
| doc/ | design review, failure notes, logic description, plots |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| crossings/ | the configuration of the four crossings, run outside CI by `make crossings` |
| tests/ | pytest tests; cases/ holds inputs the project writes, faults/ the planted slips, logic/ the cocotb cases |
