namsan-tick
===========

namsan-tick is the transmit clock IP of the half-rate serial transmitter on our SKY130 chip. It is
an integer-N digital PLL that makes 0.9 to 1.1 GHz from a 50 MHz reference (N = 18 to 22), at
1.8 V +-5 % and -40 to 125 C.

Its phase detector is a charge-pump time-to-digital converter. The PFD's pulse is integrated on
the CDAC of a 7-bit asynchronous SAR ADC, so the detector step is t_res = C V_lsb / I. The pump
current comes from a switched-capacitor reference clocked by REF, which makes t_res a fixed share
of the reference period (T_ref / 1600 = 12.5 ps) at every corner. The oscillator is a three-stage
ring with a 4-bit bank of parallel rings as coarse bands. It runs from an LDO whose reference is a
7-bit res_high_po string DAC, and the DAC code (FINE) is the fine tuning word. A TSPC divider closes
the loop, and a PI filter in SystemVerilog turns the detector code into FINE.

Block diagram
-------------

```
              +---------------------- TDC (7 b, +-64 LSB, 12.5 ps) ----------------------+
 REF_IN ->[pfd]-UP/DN->[chargepump]->[cdac P,N]<->[comparator]<->[sarlogic]-> CODE, EOC  |
   |                        ^ IB_CP                                                      |
   +->[cpbias: C_sc x VDD/2 x f_ref]                                                     v
 [divider /18..22 + retime]<-CKV-+--[clkgate]->[outbuf]-> CLK_OUT        [logic: PI filter (rtl/)]
   ^ N, SYNC                     +--[fcount]-> COUNT[11:0]                        |
 [dco: ring + 4-bit bank]->[lvlshift]-> CKV                                       |
   ^ VREG                   ^ BAND[3:0]                                           |
 [ldo: 5T OTA + PMOS pass] <- VREF <- [refdac: res_high_po string] <- FINE[6:0], SS[2:0]
 [bias: beta multiplier + V_BG/R current, filtered mirrors, FAST bypass] -> IB_*
```

Results
-------

Every row of the specification is listed with its limit and the figure at the typical corner
(tt, 1.8 V, 27 C). All transistor figures come from schematic simulations with junction areas and
estimated wire loads; nothing is drawn yet. A row that is not met, or has no figure yet, is on the
pending list with its reason.

| row | limit | figure at tt | source | run | state |
|---|---|---|---|---|---|
| range_low | <= 0.9 GHz | 0.617 GHz (ss 0.429, ff 0.870) | schematic | bench dco | met |
| range_high | >= 1.1 GHz | 1.544 GHz (ss 1.110, ff 2.089) | schematic | bench dco | met |
| band_overlap | >= 10 % | 36.2 % (ss 23.2, ff 43.5) | schematic | bench dco | met |
| fine_step | <= 1.0 MHz | 0.988 MHz (ss 0.805, ff 1.022) | schematic | bench dco | pending (ff) |
| fine_monotonic | >= 0 MHz | 0.674 MHz (ss 0.561, ff 0.743) | schematic | bench dco | met |
| cold_start | <= 30 us | none | model | not built | pending |
| bandwidth | 0.7 to 1.3 MHz | none | model | not built | pending |
| peaking | <= 2 dB | none | model | not built | pending |
| jitter | <= 15 ps rms (tt) | none | model estimate | not built | pending |
| lol_detect | <= 2 us | none | model and logic | not built | pending |
| holdover | <= 1 % | none | model and logic | not built | pending |
| tdc_mismatch | within +-8 % (3 sigma, 20 samples) | 15.7 % nominal, no 3 sigma yet | schematic | bench tdc (make tdc) | pending |
| tdc_step | 10.5 to 14.5 ps | 12.70 ps (ff 12.60, ss run aborts) | schematic | bench tdc (make tdc) | pending |
| tdc_span | >= 1.2 ns | 1.18 ns (ff 1.36) | schematic | bench tdc (make tdc) | pending |
| glitch_free | >= 40 % | 45.5 % (ss 45.8, ff 44.6) | schematic | bench buffer | met |
| ldo_phase_margin | >= 45 deg | 60.7 deg (ss 65.8, ff 55.5) | schematic | bench ldo | met |
| ldo_regulation | <= 1 % | 0.04 % (ss 0.20, ff 0.01) | schematic | bench ldo | met |
| divider_top | 0 miscounts | 0 at 1.55 GHz (ss 0, ff 0) | schematic | bench divider | met |
| bias_startup | <= 2 us | 0 us (ss 0, ff 0) | schematic | bench bias | met |
| lock_typical | <= 50 ps (tt) | 21.6 ps | transistors, fitted DCO and divider | loop, settling run | met |
| lock_every_corner | <= 50 ps | none yet | schematic and fitted model | loop | pending |
| model_agreement | <= 20 % | none | model against schematic | not built | pending |
| power | <= 25 mW (tt) | 7.75 mW | schematic | loop, ten transistor cycles | met |
| logic_bench | 0 failures | none | RTL | not built | pending |
| logic_reset | 0 unknowns | none | RTL | not built | pending |
| flow_routing | 0 violations | none | flow | not built | pending |
| flow_setup | >= 0 ns | none | flow | not built | pending |
| flow_hold | >= 0 ns | none | flow | not built | pending |
| ref_spur (stretch) | <= -40 dBc | none | schematic | not built | pending |
| ripple_jitter (stretch) | <= 5 ps | none | schematic | not built | pending |

Figures in brackets are the same bench at the slow (ss, 1.71 V, 125 C) and fast (ff, 1.89 V,
-40 C) corners. The detector bench runs 63 times for its three rows (20 mismatch samples and a
nominal run at each corner), which takes over an hour, so it is run by `make tdc` through
benches/tdc_sweep.toml and stays out of the CI configuration until it is faster. The design review runs are in doc/design_review.rst, and the failures met on the way
in doc/failures.rst.

Closed loop
-----------

An all-transistor settling run at 1.1 GHz would take hours in ngspice, so the `loop` bench makes
two runs in its place at each corner, after short fits of the tuning chain.

1. Fit. The real DAC, LDO, ring, level shifter and divider run at FINE 32 and 96 in the chosen band
   (band 10 at tt). The two points give the preset FINE for 1.1 GHz, K_dco (0.89 MHz a code at tt)
   and the ring's supply current, and from these kp is set for G = 0.08 a cycle.
2. Settling run. Bias, cpbias, DAC, LDO and the whole TDC are transistors, the PI filter runs in
   Icarus through d_cosim, and the DCO and divider are a phase integrator fitted in step 1. The
   loop starts at N = 22 with a 200 ps phase error and runs 80 reference cycles. `lock_error_ps` is
   the peak-to-peak time error at the detector over the last ten cycles: 21.6 ps at tt.
3. Ten reference cycles with every analog block as transistors, started at the fitted preset. They
   give the DIV count (22 CKV periods in every cycle at tt), the sign of the correction and
   `power_mw` (7.75 mW at tt). At tt the run started 97 ps off instead of the intended 150 ps lead,
   because the REF buffer's delay is not yet taken out of the start time, and the time error over
   the ten cycles was 80.5 ps peak to peak.

Both runs took 34 minutes together at tt. The plot below is the settling run at tt. The dip near
0.72 us is a detector misconversion (it read 1 for about +35 ps), which the loop rides out.

![lock transient](doc/plots/lock_transient.png)

Tuning
------

The `dco` bench takes the DAC's transfer for all 128 codes from one run of the real bias and
refdac, then measures the real LDO, ring and level shifter with the LDO's input set to those DAC
voltages, at FINE 0 and 127 in every band and at 32, 64 and 96 in the bands that reach 0.9 to
1.1 GHz. f(FINE) follows by interpolation in VREF. The DAC window is 1.280 to 1.360 V at tt, the
ring gains about 0.85 MHz a code at 1.1 GHz (K_dco) and draws 0.98 mA from VREG there. The 1.1 GHz
preset is band 9, FINE 65 at tt, band 15, FINE 114 at ss and band 3, FINE 64 at ff. The fine step
at ff (1.022 MHz, band 3) misses its limit by 2 %, at one of the DAC's widest steps.

![tuning curves](doc/plots/tuning_curves.png)

Both plots are generated: tools/plot_lock.py draws the settling run and tools/plot_tuning.py the
tuning curves, from the files that the loop and dco benches leave in their run folders.

Sign-off
--------

The project needs the `signoff` command, which is installed on the design machines and in CI. It
judges every row above from the project's benches at the typical, slow and fast corners, with the
specification's limits in `signoff/namsan_tick.limits.toml` (an exact copy of the locked file).
The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`, which also names every part and fault
of the specification that is not built yet, each with its reason.

Getting started
---------------

Two commands do the whole set-up on a fresh machine with the design tools (ngspice, Icarus and
`signoff`) on its PATH:

```
make setup loop     # installs the Python packages, then runs the closed loop at typical
make setup test     # installs the Python packages, then runs pytest and the whole sign-off
```

`make loop` prints the lock figures of the closed loop at typical. `make test` is what CI runs
(`.ci/run` installs the Debian and Python packages first). While designing, one bench at one corner
is run with `make bench BENCH=dco CORNER=tt`, which calls
`signoff sim signoff/namsan_tick.toml dco --corner tt --samples 0` (without `--samples 0` the
detector bench runs its 20 mismatch samples).

The Python packages are numpy, scipy, control, cocotb, gdstk, pytest and matplotlib, all served
under their own names.

Layout of the repository
------------------------

| folder | contents |
|---|---|
| blocks/ | one hand-written SPICE subcircuit per analog block; tdc.spice and analog_top.spice are the levels above |
| benches/ | block benches (plain ngspice decks) and the design-review runs |
| rtl/ | SystemVerilog logic (the PI filter so far) |
| loop/ | the closed-loop command bench and its decks |
| tables/ | gm/ID and inverter-delay tables, generated by tools/sizing_tables.py |
| tools/ | table generator and plot scripts |
| doc/ | design review, failure notes, logic description, plots |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests; cases/ holds inputs the project writes |
