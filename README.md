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
| range_low | <= 0.9 GHz | DCO_LOW | schematic | bench dco | DCO_STATE |
| range_high | >= 1.1 GHz | DCO_HIGH | schematic | bench dco | DCO_STATE |
| band_overlap | >= 10 % | DCO_OVERLAP | schematic | bench dco | DCO_STATE |
| fine_step | <= 1.0 MHz | DCO_STEPMAX | schematic | bench dco | DCO_STATE |
| fine_monotonic | >= 0 MHz | DCO_STEPMIN | schematic | bench dco | DCO_STATE |
| cold_start | <= 30 us | none | model | not built | pending |
| bandwidth | 0.7 to 1.3 MHz | none | model | not built | pending |
| peaking | <= 2 dB | none | model | not built | pending |
| jitter | <= 15 ps rms (tt) | none | model estimate | not built | pending |
| lol_detect | <= 2 us | none | model and logic | not built | pending |
| holdover | <= 1 % | none | model and logic | not built | pending |
| tdc_mismatch | within +-8 % (3 sigma, 20 samples) | TDC_MISMATCH | schematic | bench tdc | pending |
| tdc_step | 10.5 to 14.5 ps | TDC_STEP | schematic | bench tdc | TDC_STEP_STATE |
| tdc_span | >= 1.2 ns | TDC_SPAN | schematic | bench tdc | TDC_SPAN_STATE |
| glitch_free | >= 40 % | 45.5 % (ss 44.0, ff 44.6) | schematic | bench buffer | met |
| ldo_phase_margin | >= 45 deg | 60.7 deg (ss 65.8, ff 55.5) | schematic | bench ldo | met |
| ldo_regulation | <= 1 % | 0.04 % (ss 0.20, ff 0.01) | schematic | bench ldo | met |
| divider_top | 0 miscounts | 0 at 1.55 GHz (ss 0 at 1.12, ff 0 at 2.08) | schematic | bench divider | met |
| bias_startup | <= 2 us | 0 us (ss 0, ff 0) | schematic | bench bias | met |
| lock_typical | <= 50 ps (tt) | LOCK_ERR | schematic and fitted model | loop, settling run | LOCK_STATE |
| lock_every_corner | <= 50 ps | none yet | schematic and fitted model | loop | pending |
| model_agreement | <= 20 % | none | model against schematic | not built | pending |
| power | <= 25 mW (tt) | POWER | schematic | loop, ten transistor cycles | POWER_STATE |
| logic_bench | 0 failures | none | RTL | not built | pending |
| logic_reset | 0 unknowns | none | RTL | not built | pending |
| flow_routing | 0 violations | none | flow | not built | pending |
| flow_setup | >= 0 ns | none | flow | not built | pending |
| flow_hold | >= 0 ns | none | flow | not built | pending |
| ref_spur (stretch) | <= -40 dBc | none | schematic | not built | pending |
| ripple_jitter (stretch) | <= 5 ps | none | schematic | not built | pending |

Figures in brackets are the same bench at the slow (ss, 1.71 V, 125 C) and fast (ff, 1.89 V,
-40 C) corners. The design review runs are in doc/design_review.rst, and the failures met on the way
in doc/failures.rst.

![tuning curves](doc/plots/tuning_curves.png)

![lock transient](doc/plots/lock_transient.png)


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
`signoff sim signoff/namsan_tick.toml dco --corner tt`.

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
