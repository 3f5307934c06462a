Design failures
===============

Each failure met while designing the blocks is kept here with its cause and its fix, so that the
same slip is not made twice. Runs are schematic simulations unless a note says otherwise.

Bias
----

- With the settle detector (blocks/biasok.spice) on the bandgap's sense nodes and the beta
  multiplier, review_r7's fixed 1 us of FAST leaves IB_DAC within 5 % only 1.466 us after EN at
  ff (0.974 us at tt) in the clean-clone run of ee748f4, where it read 0.923 to 0.963 us before.
  The sequence itself now holds FAST until BIAS_OK and 2 us more, and bias_ok_settle is met, but
  the detector's load on the bandgap's start is not traced yet (pending list).
- The vref_supply and vref_noise decks were written against the bias before it gained its
  BIAS_OK port, and the merged tree failed both with too few subcircuit nodes. Both decks now
  wire the port.
- A minimum-length PMOS pull-up on a filtered mirror gate leaked about 10 nA at 125 C. Across the
  600 kohm filter resistor that is 6.7 mV, which cost 7 % of IB_DAC. The pull-up is now W 0.42 um,
  L 1 um.
- The bandgap's five-transistor amplifier could not pull the PMOS gate low enough and latched in a
  wrong state. The amplifier now drives an NMOS into a PMOS diode.
- A DC sweep at ff -40 C found a second stable state of the bandgap with both pnp devices off. R1b
  is now 2 % shorter than R1a, so the amplifier always pushes the current up from that state.
- The bandgap start-up kicked the PMOS gate, but the amplifier output then slewed at 0.6 V/us and
  the bias took 7.6 us to settle with FAST high. The kick now drives the amplifier output, which
  gives 0.96 us.
- In cpbias, a regular transmission gate into the 0.9 V node left 7 % of the charge on C_sc because
  of body effect. The switches are lvt devices (whose PMOS has no bin below L 0.35 um).
- The settle detector's window was sized from n V_T ln 1.15, about 5 mV, but its comparators also
  need their output to swing to the NOR's threshold, and a DC sweep at tt trips at +-8.7 mV. With
  1 uA tails they also let 40 ns peaks of the start's ringing through. Doubling the tails and
  narrowing the ratio to 1.1 (+-6.6 mV) kicked the sense nodes through the pair's gate-drain
  capacitance and prolonged the ringing, so IB_DAC was 0.79 % off at SS 7 at ff with R and C high.
  The first sizing is kept, and the detector is in the pending list (biasok_window).
- With FAST high and with FAST low the bandgap settles to PG values about 0.4 mV apart at tt (AH - BH
  0.90 against 1.30 mV), so IB_DAC steps by up to 0.39 % when FAST falls and decays with the mirror
  filter's 3 us. At SS 7, 1.96 us later, that step is the largest part of IB_DAC's error
  (0.254 % at tt). The cause is not traced.

Front-end layout
----------------

- The array's bottom-plate buses were joined to trunks named BP5 and so on, while the drivers'
  nets carry the detector's instance prefix (xdac_BP5). LVS found 14 nets split in two. The
  script now names the buses' nets as the drivers do.
- Neighbouring pfet fingers 0.27 um apart put their met3 stubs 0.23 um apart (met3.2, 791
  markers in Magic). The p fingers are now 0.4 um apart.
- A gate contact 0.2 um from a p diffusion broke licon.9 with psdm.5a (0.235 um). Gate contacts now
  start 0.26 um from the diffusion.
- The pump's two res_high_po stood upright in the n row, which pushed the substrate taps 15 um
  from the small nfets (LU.2). The resistors now lie along the row under the gate pads.
- The comparator pair's second tap strip left 0.25 um of nsdm gap to its tap column (nsdm.1). The
  column now reaches the strip.
- With the PFD at the band's left end, UP and DN ran 350 um to the pump with 64 and 85 fF, and
  the PFD's own nets carried 23 to 38 fF of channel wiring. The overlap pulse grew from 0.33 ns to
  about 2 ns and frontend_mismatch read -7.4 % at tt. The PFD now sits between the pump's halves
  (37 fF on each), but the row is still missed (see the layout notes and the pending list).
- Putting each UP net and its DN mirror on one channel track balanced the gate coupling (GU to SU
  43 fF, GD to SD 45 fF) but raised both, and frontend_mismatch fell to -14.7 % at tt and -20.1 %
  at ff. That attempt was taken back.

- The bandgap amplifier's pfet_01v8 diode loads (threshold near 1 V) hold D1 1.1 to 1.25 V below
  VDD, so at 1.71 V the NMOS pair's drain sits only 0.07 to 0.08 V above TAIL at -40 C and 0.17 to
  0.20 V at 27 C, while the output side keeps 0.4 V. The pair's offset therefore follows the
  supply: between AH and BH it goes from 5.1 mV at 1.71 V to 1.3 mV at 1.89 V at tt and -40 C, and
  from 2.3 to 0.5 mV at 27 C, and a millivolt there is about 0.8 % of IB_DAC. We tried lvt loads
  at L 4 um with NMOS cascodes on the pair's drains, gated from resistors 0.2 V above the sense
  nodes. The offset then moved 0.15 mV over the range, but the bandgap loop rang after EN and
  review_r7 read 3.6 us at tt and 6.0 us at ff against 1 us (0.96 and 0.93 before). A pair of
  twice the length rang for 5 us, and a 1.6 pF dominant capacitor left PG 7.6 mV off when FAST
  fell at tt. The bias keeps its netlist until the loop is compensated for such an amplifier (DC
  sweeps of VDD on the vref_supply bench's netlist at -40, 27 and 125 C with the tt, ss and ff
  models and R and C, and review_r7 runs of 78e58fb and 6025707, hand runs).

Models
------

- The kit's pfet_01v8 has a threshold of 0.94 to 1.04 V at L >= 0.3 um, against 0.7 V at 0.15 um.
  A long PMOS near 0.9 V of gate drive is nearly off, so the ring and several bias branches use the
  lvt devices.
- The kit's dlygate4sd3_1 fails ngspice's BSIM4 parameter check at ss 125 C ("Dsub negative") and
  aborts the run. Delays use clkdlybuf4s15 and clkdlybuf4s50.

Detector
--------

- A clkdlybuf4s50 in the START path swallowed the 0.4 ns reset pulse. EOC never cleared and the
  SAR stopped for good. The path now has two clkdlybuf4s15 stages.
- The bench held EN low for the first 10 ns, and cpbias's shut-down devices wiped the preset gate
  voltages. EN is high from the start.
- CODE6 was overwritten by the last decision after EOC, because the reset set the bit-6 token and
  reopened its decision latch. The token is now set only by START, and B6 takes its reset value from
  the inverted RUN signal.
- Decisions that took OUTP from 0 to 1 were lost, because OUTP came through slow skewed inverters
  and the token flop closed the latch on the old value. The output latch is now a NAND pair driven
  straight from the comparator's outputs.
- The 4 um reset switches stayed in saturation through the 1.5 ns reset, so the top plates crept up
  to 1.8 V and charge carried from one cycle to the next. The switches are 16 um and the equaliser
  8 um, and VCM was raised to VDD/3 so the comparator decides within 0.6 ns.

- The bit-6 DAC bit came from an or3_4 whose single NOR stack took 354 ps to drop the bit, and the
  comparator was clocked before the plates had settled, so bit 5 was kept on a wrong decision. The
  bit is now a nor3_2 and an inv_4, and the drivers of bits 6 to 4 are twice as wide.
- The pump's PMOS switch, with its gate at 0 V, dropped 0.47 V at a 0.9 V plate and pushed the
  current source into triode, so the plate slope fell by 40 % across the span. The switches are lvt
  devices, and VCM is VDD/4 so the plates stay lower.

- The first comparator's regular PMOS pair at L 0.35 to 0.5 um barely conducted at a 0.9 V common
  mode (the kit's threshold is 0.94 to 0.98 V at those lengths), so nothing was decided there. The
  pair is L 0.15 um and W 48 um.
- Latch devices at L 0.3 um regenerated with a time constant near 120 ps and decisions took over
  1 ns at tt. They are minimum length.
- The kit's nand2 and o22ai (hvt PMOS) took about 100 ps a level in the output latch. They were
  replaced by transistor gates, which helped little because the fixed loads dominate.
- The comparator bench's plate switches at W 10/20 um left 1.1 mV of a 1.5 mV step at 0.9 V. They are
  W 30/60 um, driven by kit buf_4 and inv_4.
- Four gate levels from the latch to RDY (buffer, two SR levels and the RDY gate) took about
  0.3 ns of a 0.97 ns decision at ss. The outputs now return to zero in precharge and RDY is a NAND
  of the latch-node buffers, two levels.
- A weak pull-down on XN could not force a decision with the pair off, because both latch nodes
  then sit at 0 V. The timer lifts XP through a 2 um PMOS instead.
- Body effect on the PMOS pair slowed decisions at 0.9 V. The pair sits in its own n-well tied to
  the tail.
- A small, fast latch (6 um PMOS) gave about 7 mV of offset at 0.45 V, where the pair leaves
  saturation and the latch PMOS threshold reaches the input almost one for one. The latch PMOS is
  12 um and the tail 20 um, which costs about 45 ps at ss.
- The kit's nfet_01v8 at w=6 nf=4 stops with a negative u0 at ss 125 C. The device uses nf=2.
- With TMAX 100 ps the comparator's threshold moved by up to 1.5 mV (a quarter LSB) against a
  resolved run, although a quarter-LSB input still decided right. Decks that make a detector code
  use TMAX 50 ps with trtol 1 and chgtol 3e-15, which agrees with TMAX 5 ps and trtol 0.1 to within
  0.16 mV at tt, ss and ff.

- In the sign-first SAR's decision slices, OUTP's and OUTN's stacks shared a node, so when the
  outputs flipped the decided rail shared charge with the other and set it too, and one bit switched
  both plates (a 16 LSB jump). Each rail has its own stack, with the enable device on top.
- Latches clocked straight from RDY were open together with the capture stack during RDY's slow
  edge, and one decision landed in two slices. The latch clock is NOR(RDY, RDYS), which opens only
  once the stacks are off.
- The CODE register was written through a transmission gate against an always-on weak feedback
  inverter and stalled at 0.8 V. The feedback inverter is clocked.
- Node names reused between the SAR's slices and its control shorted unrelated nets. They carry
  distinct prefixes.
- An odd number of inverters on the CDAC's delayed reset raised the bottom plates during reset and
  drove the top plates to -0.44 V. The path has two stages.
- Reset pull-downs of 0.42 to 1 um left bottom plates part way up at ss when RST ended, so the lift
  depended on the code (78 mV spread, a 16 ps step and -17 % mismatch). They are half the switching
  device, with a 6/3 um driver for the delayed reset.
- A 77-unit lift put decisions after the sign at 0.40 V at ff. The lift is 88 units (0.53 V).
- With ngspice's default tolerances one comparator race was crossed in a single 70 ps step and a
  -18 mV input was decided the wrong way, and points moved by up to 1.7 LSB.
- The pump's current sources were written with m=10, and the kit draws one mismatch for all ten
  copies, so the pair's mismatch sigma was 2.37 %. Each source is one 100 um device of ten fingers
  (0.85 % sigma on five samples).

- The first hand-built PFD made its reset from START through a NOR, which took 316 ps at tt and
  440 ps at ss. The reset is NAND(RN, CLRB) directly, with 0.6 um NAND NMOS setting the delay.
- The comparator's ramp timer hung on its clock inverter added about 6 fF and 7 to 10 ps of
  decision time. It has its own minimum clock inverter.
- Both ramp capacitors were first written with the gate on VSS and the drain on the node, so they
  did nothing. The gate is on the node.
- With the long device below the switch in the plate-reset ramp, charge sharing pulled the ramp
  node half way down at once, RST lasted 0.3 ns and the plates kept 20 mV of the last code. The long
  device (L 3 um) sits above the switch, and RST lasts 1.2 ns at tt and 1.8 ns at ss.
- Once the SAR's clock no longer waited for RDYS, its stop through DONE0 came too late and a runt
  clock began; with the extra load on XP0 the precharge inside the short START pulse did not finish
  and the second conversion hung. XP0 and XN0 now feed the GOB NAND, with a 0.84 um precharge on
  bit 0.
- The faster EOC shortened the code register's write window to about 0.1 ns and CODE stuck at 127
  or 66. The GB NAND and the G driver are larger.
- Without RDYS in the clock path the plates still moved 2 to 6 mV at the next clock and the LSB
  read 8 % high. The RDYB and RDYS gates, the plate drivers and the stack devices are larger.
- The comparator's reset was slow because the winning latch node drains DP and the tail through
  the latch PMOS and the pair. Its resets are 2 um (XP, XN) and 1.5 um (DP, DN, RDY stacks), and the
  reset takes 0.40 ns at ss instead of 0.645 ns for about 7 ps of decision time.
- The comparator bench loaded RDY with one inverter instead of the SAR's inverter, latch clock and
  clock driver, and read decisions about 40 ps fast. It copies the SAR's load.
- trtol 1 had resolved decisions only because the kit delay cells' internal edges forced small
  steps through the race. With the smooth ramp timer, trtol 0.5 is needed (TMAX 200 ps).
- One ss mismatch sample lost a decision: it arrived before the next slice's enable (up to
  0.58 ns through LT, LB and L), the late capture shifted the rest and an eighth clock followed.
  The enable chain's devices are larger.

- The detector bench's outermost unsaturated offsets were +-0.66 and 0.67 ns, so tdc_span could
  read no more than 1.33 ns, and each side's slope rested on a point at +-0.03 ns, where one LSB
  moves it by 1.9 %. The bench now places DIV out to +-0.78 ns besides the saturating +-0.95 ns,
  takes the slopes from points between 0.2 and 0.75 ns, and a mismatch sample converts at +-0.3 and
  +-0.6 ns only. The span row now shows the detector rather than the bench (see the README's
  results table).
- cpbias and bias started from quadratics in VDD fitted at nominal and typed into three decks.
  With cpbias's switched capacitor drawn at 160 CDAC units instead of 320, the detector bench gave
  the unpatched codes, and only its drift check (6.4 mV on the pump diode at tt) stopped it. Bias
  and cpbias are now settled from zero at the bench's own corner (namsan.reference), and the same
  slip reads a step of 23.2, 22.7 and 22.9 ps at tt, ss and ff, so tdc_step fails on it (hand runs
  of the detector bench on a patched copy). It is a planted fault of the configuration.
- Presetting the pump's reference diode from the settling run made a mismatch sample at ff relax
  6.7 mV over its first 20 ns, because that diode is drawn later in the detector deck than in the
  settling deck. The detector decks leave that node to the operating point (0.021 mV of drift in
  the same sample).

Tuning path
-----------

- The DAC string current was mirrored 21 times from 20 uA devices, and with the bias's 600 kohm
  filter resistor VREF carried 1 uV/sqrt(Hz) at 100 kHz. The DAC's mirror gate is RC-filtered (the
  filter is bypassed while SS is below 7), and soft start steers slices of the current instead of
  switching them, so the filtered gate is never disturbed.
- The OTA's PMOS loads with a threshold near 1 V put its mirror node below the input pair's source at
  VREF 1.35 V. The loads are lvt devices.
- A pfet_01v8 pass device gave only 0.18 mA at 0.9 V of gate drive at ss -40 C. The pass device
  is an lvt PMOS.
- With 50 pF of decoupling the LDO's output pole fell below crossover at light load. A Miller
  capacitor with a 305 ohm zero resistor gives 54 to 63 degrees.
- At ff 125 C 1.71 V the lvt pass device at L 0.35 um needed only 0.12 V of gate drive for 1.4 mA,
  the OTA ran out of swing and regulation was 2.6 % off. The pass device is L 0.6 um (0.35 %).
- The DAC's first window (98 mV) with the ring's gain of 12 to 14 % per 100 mV gave about 1.1 MHz a
  code at 1.1 GHz. A fifth shunt in each segment brings the window to 80 mV at tt, placed at 1.28 to
  1.36 V.
- That window is 77.9 mV at ss and 82.5 mV at ff, because each segment's shunt is about half head
  resistance while the resistors that set the string current are body resistance, and the kit moves
  head and body differently with corner and temperature. Twenty longer shunts a segment held it
  within 1.5 % over the corners in a trial; the block does not carry that change yet.

- VREF follows the supply by 0.28 to 0.49 V/V. A DC sweep of VDD from 1.71 to 1.89 V (bench
  vref_supply) moves VREF(64) by 3.4 mV per 10 mV at tt, 2.0 with the refdac's own supply swept
  alone and 1.5 with the bias's alone. Besides the bias's offset (see the bias), three paths in the
  refdac set it. The string sources' Vsd is VDD less TOP, about 0.35 V at 1.71 V, so at L 1 um
  their current follows VDD. The reference diode's Vsd comes from its level-shift resistor (0.54,
  0.44 and 0.30 V at -40, 27 and 125 C at tt), so it matches the sources' at one supply and
  temperature only. And the NMOS mirror's output drain is PGATE, which moves one for one with VDD
  (0.54 to 0.72 V at 27 C). The SS steering switch of 40 um drops about 30 mV at 240 uA, not the 6 mV
  that its comment gives.
- A cascoded refdac was tried: every source and the reference with a cascode whose gate sits one
  cascode Vsg and 0.2 V below VDD, so that every main device drops the same 0.2 V, a wide-swing
  NMOS mirror and steering switches four times wider. The refdac's own part fell to 0.16 to
  0.19 mV per 10 mV at tt, ss and ff, and with the bias repair that was tried the row was met at
  every corner (0.29, 0.51 and 0.09 codes per 10 mV at tt, ss and ff, signoff sim runs of 78e58fb). It
  is not in the netlist, because the earlier window rests on the reference's Vsd mismatch, which
  changes with temperature: with the mismatch gone, VREF(127) at ss 125 C read 1.314 V against
  1.350 V (review_r2, 7ee66c0). At the ring's 12 to 14 % per 100 mV that is about 4 % of
  frequency, which would take range_high at ss (1.126 GHz) under 1.1 GHz (an estimate; the dco
  bench was not run on it), while at -40 C VREF(127) moved by 5 mV at tt and 14 mV at ss. A fixed trim cannot hold both range_high at ss (125 C) and
  range_low at ff (-40 C), so the window must be placed again, with the bandgap's PTAT share,
  before the cascodes can land.
- In that cascoded refdac, cascode gates tied straight to their bias branch let the noise of its
  resistor and NMOS sink reach the main devices' drains, and VREF carried 144 nV/sqrt(Hz) at
  0.1 MHz against 81 (bench vref_noise). Behind 4.7 Mohm and 20 pF to VDD it read 67 nV, and with
  the gate filter's resistor halved and its capacitor doubled 60.2 nV (7ee66c0).
- The refdac's gate filter resistor (931 kohm) set most of VREF's noise at 0.1 MHz. Above the
  filter's corner its noise at the gate is sqrt(4kTR) / (2 pi f R C), so at a fixed time constant
  it falls with the square root of R. It is now 466 kohm with 96 pF, the same 45 us, and VREF carries 69.6 nV/sqrt(Hz) at 0.1 MHz against 81.5 (bench
  vref_noise, e535586).
- VREF crept up for tens of microseconds after soft start, so the model's cold start never
  locked and holdover drifted 1 to 4 %. The gate filter's capacitor followed PGATE through the
  bypass with only IB_DAC's 20 uA to slew its 96 pF and the diode's 0.2 mS to settle it, so it
  still sat 2 to 3 mV above PGATE at tt when SS reached 7. The last SS step also swung the 3-unit
  slice's drain by 1.4 V just as the bypass opened, which coupled through the sources' gate-drain
  capacitance into the filter, and the bias's 3 us mirror filter left IB_DAC 0.27 % high. The
  filter held all of it and let it out with its own 45 us: VREF(64) 62 LSB (string step) below
  its operating point 3 us after SS 7 and still 5 LSB below 100 us after it at tt, and 438 LSB of
  drift at ss (bias_step with the string's own LSB, 9f5d76e). Each mV at the gate is about 13 mV
  of VREF, so the gate must be settled to tens of uV when the filter closes. The diode now
  runs at ten times IB_DAC, the string reaches its whole current at SS 6, SS 7 comes 2.3 us later
  at the end of a 200-cycle soft start, and FAST is held 2 us after BIAS_OK. VREF(64) is within
  1.3 LSB of its operating point from 0.2 us after SS 7 at every corner and crossing (15a8607).
  A faster bias mirror filter (0.3 us) instead of the longer hold met the drift too, but raised
  VREF's noise at 0.1 MHz from 67.6 to 77.7 nV/sqrt(Hz), so it was not kept.

Divider and output
------------------

- A series PMOS in the first /2/3 cell had its gate on SYNCB instead of SYNC, so it was off in
  normal operation and the cell froze whenever N0 = 1 (N = 19 and 21 stalled). The gate is on SYNC.

- Taking DIV straight from the third /2/3 cell put three flop delays ahead of the retiming flop,
  and at ss 2 GHz the first DIV edge came one cycle late. A pipeline flop clocked by the first cell's
  output now feeds the retiming flop.
- The state just after a DIV edge has DIV high, so a plain reset made DIV rise as SYNC was asserted.
  A mask latch, set by SYNC and cleared when the third cell's output falls, holds DIV low.
- The kit latch dlxtn_1 takes 425 ps from CK falling at ss, more than half a 1.45 GHz cycle, and cut
  the first pulse after enable to 38.7 %. The clock gate uses its own two-stage latch.
- The kit and2_4 skewed duty by -2.8 % at ss and +2.7 % at ff. The gate is a sized NAND and
  inverter.
- A bench first put the 150 fF wire load in series with the clkbuf_16 input instead of to ground.
- With a direct clear on both synchroniser flops, a clock-gate reset arriving 0.12 ns into a low
  phase at 1.1 GHz (tt) cleared the second flop just before CK rose, and the open latch passed the
  late fall as a 36.8 % pulse (an 11-point sweep at 10 ps steps found it). The second flop now clears
  only through the first while CK runs, and a delayed clear (7.6 ns at tt) empties it once CK has
  stopped. The same sweep gives 47.5 % at every offset.
- The buffer bench tied the divider's SYNC low, so the divider's dynamic nodes floated on a stopped
  clock and the operating point converged only by ngspice's transient fallback. SYNC is high
  through the operating point and falls at 8 ns.
- A placed EN edge whose breakpoint fell 1e-23 s from a time point stopped the buffer bench with
  "timestep too small". Placed edges are rounded to whole picoseconds.
- The fcount bench released CLR at 6 ns, but at ss -40 C the ring's first edge came 3.5 ns after its
  enable and the counter's gate came out of the operating point open, so one pulse was counted after
  the clear. CLR is held to 10 ns and the bench fails if the gate is still open when CLR falls.
- The fcount bench marked a missing COUNT bit with -1 and tested for "< 0", so a low bit 80 nV below
  ground read as missing. The marker is -9 V.
- With CKV at 0.9 to 1.1 GHz the divider gave no DIV edge after SYNC fell at ff 125 C 1.89 V
  (divider_rate, 25 periods missing). Every TSPC first stage had its clocked PMOS at the supply end,
  so the node below it stayed charged while the clock was high. When a data input fell in that
  phase, the charge moved onto a low X (fa3_x rose from 0.07 to 0.56 V within 250 ps of a2 rising),
  and Y then discharged through its partly open NMOS over the rest of the half period (4.4 ns in
  cell 4). The same effect in cell 1's modulus flop made N 19 and 21 count one short at ff from
  0 C up at 0.9 GHz. The clocked PMOS now connects to X in every first stage except that flop.
  There, a0 falls as late as CKV at the top rate and needs the precharged inner nodes, so a
  min-size NMOS clocked by CKV empties them into X's pull-down instead. In runs of 81b32e5 and
  28853f2, divider_rate reads 0 at every corner and crossing, at ff 125 C 1.71 V and at ff and
  ss -40 C 1.71 V. The divider bench's top rate, delay and power moved by less than 1 %. Leakage
  alone moves X by about 30 mV/ns at ff 125 C, and hand runs count right down to 0.15 GHz there,
  so no keepers were added.

Oscillator
----------

- Adding parallel rings for the bands alone gives a concave curve (first step 10 %, last 3 %), so the
  first band pair did not overlap enough. Each band unit also drops a switched MIM load as it turns
  on, which keeps the steps near geometric.
- The ring's gain from VREG (12 to 14 % per 100 mV) left no room for a window wider than 80 mV
  under the 1 MHz fine-step limit, so the DAC window is the narrowest allowed and placed high.
- With a 4:1 NMOS-to-PMOS ratio the level shifter's duty was 40 to 44 %. The output is taken from
  the later phase and the ratio is 8:1.
- The full-chain oscillator bench took about 2.5 minutes for each frequency point, because the
  string DAC's 500 devices slow every time step. The bench now takes the DAC's transfer from its own
  run and feeds the LDO with those voltages for the frequency points.
- The fine step at ff read 1.022 MHz because the oscillator bench took the DAC's transfer from a
  transient at 300 ns a code. The switches' charge kicks the string's top node, which settles with
  its 100 pF against the 3.2 kohm string in 0.25 to 0.35 us, so the levels were read early and the
  segment-boundary steps came out 6 % wide (0.617 to 0.693 mV at ff against 0.650 mV at every code
  at the operating points). The drift check passed, because with a time constant near the window the
  drift over its second half is a third of what is left. The bench now takes one operating point a
  code, and the fine step is 0.961 MHz at ff.

- The oscillator bench held P1 0.2 V above the ring's switching point at the start, so the held
  ring drew about half its running current (0.33 against 0.64 mA in band 0 at tt). VREG dipped
  about 30 mV when the ring started and the LDO rang for about 50 ns, and band 0 at FINE 0 still
  drifted -0.14 % at 45 ns. P1 is now held below the switching point by a kick that makes the LDO
  supply its running current already in the operating point.
- Matching only the ring's current left the LDO's load about 1 % short, because the level
  shifter's VREG-side inverters draw more when running than when held, and the upper bands still
  read 0.03 % low at 20 ns. The kick matches the LDO's supply current instead. Holding P1 low and
  P2 high drew only a third of the running current and dipped VREG 40 to 80 mV.
- At ss a first CKV rise was interpolated 0.6 ps before the timing window opened, the point was
  refused three times and the run failed. A first rise up to one step early is accepted.
- A DC sweep of the DAC table fell into gmin stepping at about half the codes under signoff's
  compatibility mode, and the default solver was slower than KLU at ss, so the table stays a
  series of operating points.
- The oscillator bench and the model's ring points left out analog_top's 3 fF route on each ring
  phase, which slows the ring 1.4 %. With the route, band 15 at FINE 127 read 1.0957 GHz at ss on
  analog_top against 1.1 GHz needed, while the bench without it read 1.1092 GHz. Both benches now
  carry the route. The ring's headers went from 2 to 2.25 times the pull-up width and the level
  shifter's input inverters from two ring units to one, which puts range_high at ss back at
  1.126 GHz with the route, while range_low at ff stays at 0.887 GHz and fine_step at ff at
  0.984 MHz (dco bench, hand runs of the tree that carries the change).

Closed loop
-----------

- An adc_bridge with a gap between in_low and in_high passes 0, X, 1, so the Verilog saw two
  rising edges for one and the PI filter was clocked twice. Both thresholds are VDD/2.
- The Icarus shim carries at most 32 bits a port, and a 51-bit input vector arrived garbled. The
  input vector is 12 bits and kp, ki and the preset come in as plusargs.
- ngspice hosts one Icarus simulation a process, and a second d_cosim instance crashed it.
- A PWL source with one point a step ramps between codes, so the DAC fit read wrong codes. Each
  step has two points.
- The behavioural DIV started high, the detector's pairing slipped a cycle and the loop ran away.
  The phase starts with DIV low.
- FINE was undefined at t = 0 and VREG collapsed to 0.92 V. FINE resets to the preset and its nodes
  carry an initial condition.
- cpbias takes about 4 us from its operating point, so the first conversions were garbage. The
  loop starts cpbias from the node voltages of a separate settling run.
- XSPICE cuts trtol to 1 for every device, which slowed the runs badly. The decks set xtrtol to 7.
- The ring on the transistor LDO ran 1.3 % slower than the fit made on an ideal VREG, so the ten
  transistor cycles saturated the detector. The fit is made through the real DAC and LDO.
- The ring runs 1.25 % (tt), 0.94 % (ff) and 1.45 % (ss) slower on analog_top than in the fit's
  ring points at the same VREG, and the first tt transistor run drifted 250 ps a cycle. The fit is
  scaled by an analog_top run at the preset. The cause was first taken to be the heavier CKV load,
  but a swap test at ss (band 15, FINE 127, chain deck at 100 points a cycle, 1.1108 GHz) put it
  elsewhere: the real divider, counter, clock gates and output buffer on CKV moved the ring by
  under 0.001 %, the or2 on DCO_EN and the real refdac by under 0.005 %, and analog_top's 3 fF
  route on each of P1 to P3 by -1.42 %. The dco bench and the model's ring points now carry that
  route (see the oscillator's notes), and the loop bench's load guess is 1.0.
- The settling run's oscillator was anchored to an interpolated VREG, but the LDO under its DC load
  sits 0.39 mV lower, so the ring ran 0.6 MHz slow and the run still read 63 ps at its end. The
  oscillator takes its reference from the deck's own operating point.
- An .ic on VREG saturated the LDO's amplifier in the operating point, and VREG overshot to 1.64 V
  at ss. VREG is a .nodeset, the ring is held at its switching point, and SYNC falls at 15 ns.
- The REF path from the source to the detector's receiver is 378 ps at tt (240 ps of buffer and
  138 ps of receiver) against 120 ps for DIV's receiver, which is why the ten transistor cycles
  started 97 ps off. REF is placed from both measured delays.
- ngspice's `option bypass=1` broke the behavioural phase integrator (DIV drifted 200 ps a cycle).
  It is not used.
- Loading the fit's ring points as on analog_top (the divider's input gates, the counter's clock
  gate and the output gate with its buffer) brought the fit within 0.1 % of analog_top, but made
  the model bench's ring points two to three times slower (bands 9 to 10 minutes a corner under
  CI's load), which cost more than the second analog_top run it saves. The fit keeps its three
  inv_4 loads and the load correction.
  The swap test above found the CKV load itself worth under 0.001 %, so that match is not
  explained by the CKV load alone; that variant was not run again.
- At ff, FINE 79, the analog_top runs found no operating point under the ring's start (first node
  0.2 V above its switching point, the others at it) and the references' presets: every gmin and
  source stepping failed after 8 minutes, and a 0.3 V kick failed as well. With the first node
  alone held the operating point converges at once at tt and with true gmin stepping at ff, so
  that is the start, and a run that still fails is made again with all three nodes held.
- A 25 ns profile of the ten-cycle transistor run at ff put 30 % of the time in the refdac, 35 % in
  the detector and 21 % in the frequency counter, which sits idle behind its closed gate: most of
  the cost is device evaluation of blocks that do not switch.
- `option bypass=1` made a detector sample 2.6 times faster (79 s against 204 s, the same time
  points), but it moved the comparator's decisions by 5 to 8 ps at every step size and the
  residue-refined codes by up to 1.5 LSB (conversion at +0.02 ns: 65 + 6.0 mV against 66 - 9.3 mV),
  so it is not used. chgtol 1e-14 failed the comparator's step check in all eight cases.
- The analog_top chain runs read the ring's frequency 2 ns after the first DIV edge. With the
  ring started from its first node, VREG sags about 100 mV at the start and is still coming back
  then, so at tt the chain read 1090.1 MHz at FINE 65 against 1085.6 MHz in a 120 ns run, and the
  preset came out six codes low. The chains now run about 43 ns past the first DIV edge and read
  the frequency from 29 ns after it (about 0.04 % above the settled value).
- The same chain runs held the ring to 50 points a cycle with the simulator's own truncation
  control, which made the ring 0.09 % slow and its first DIV edge 31 ps late at tt against 100
  points a cycle, about one fine code. The detector's step setting (as in the transistor run)
  agreed with 100 points within 0.004 %. A clean-clone run with 100 points took 123 minutes,
  past CI's 120-minute limit, so the chains went back to 50 points for a while. They take 100
  again since the transistor run starts from their last point and is shorter.
- At ff every analog_top operating point goes through true gmin stepping (about 200 s), whether
  the ring is held at its first node or stopped, and with a larger Newton limit, a 1e10 or
  1e12 Ohm shunt on every node, or spice3 gmin stepping (then source stepping) in its place.
- Looser step settings for the detector were tried once more on the comparator bench: trtol 1
  with chgtol 1e-15 (two step-check misses at ss, 5.5 ps between step sizes) and trtol 2 with
  chgtol 3e-16 (one miss at ss and at tt). Neither is used.
- The ten transistor cycles started from the analog_top operating point, 30 ns ahead of the
  first REF edge, so each run paid that operating point (about 2 minutes at ff) and the run-up,
  and VREG was still coming back from the ring's start at the first REF edge (80 ps off the first
  error at tt). The run now starts from every node voltage at the end of an analog_top run, with
  uic, about 4 ns before a DIV edge.
- Started so from an analog_top run at 50 points a ring cycle, the ring ran 0.12 % faster in the
  transistor run than in the analog_top run it came from (1100.06 against 1098.78 MHz at FINE 82,
  tt). The preset, read from those runs, came out 84 against about 82.5, and the error went from
  +130 ps to -250 ps over the ten cycles with FINE ending a code below the preset (hand run of
  the loop bench at tt). The analog_top runs now take 100 points a cycle.

- The ten transistor cycles started 150 ps (12 LSB) off, which asks for less than one FINE code at
  kp 0.056 to 0.074 codes an LSB, while the transistor ring runs 0.03 to 0.09 % off the analog_top
  run's reading (7 to 21 ps a cycle). The run read the ring's offset, not the loop. The cycles now
  start about 400 ps off on the side that the ring's offset opposes, and the run is compared with
  the model from the same start and the offset measured in it (see transistor_correction below).

Frequency counter
-----------------

- A master-slave toggle with plain weak-inverter keepers did not write at tt. A 0.42 um clear
  PMOS lifted the master only to 0.54 V against a 0.42/0.5 um keeper NMOS, and the slave, written
  through a minimum transmission gate from a 0.84 um PMOS, stopped at 0.64 V against a 0.42/0.6 um
  keeper. The slave now has no keeper: it takes mb through one transmission gate while its clock
  is high and COUNT through another while it is low.
- With a plain master keeper (0.42/0.5 um NMOS), COUNT's 1.26 um PMOS could not write the master
  through a 0.42 um transmission gate at ss and -40 C. The master stayed at 0.42 V, COUNT sagged to
  1.44 V and bit 2 never toggled. A 2 um keeper worked but took about 300 ps to write. The keeper's
  pull-down is now in series with an NMOS on the stage clock, so it is off while the master is
  written.
- With that keeper, a single NMOS as the master's input pass lifted the master only to 0.77 V at
  ss and -40 C (0.89 V as an lvt device), against the master inverter's 0.82 V threshold, so bit 2
  never toggled. The pass is a full transmission gate, which makes 16 devices a stage.

Logic
-----

- The PI filter reset FINE to the preset register, a value that is not constant, which synthesises
  to a flop with an asynchronous load. Only the co-simulation wrapper keeps that reset (a
  parameter); the logic resets FINE to 64.
- The gain trim first formed kp as N r 839 with a multiplier, about 1400 cells. A second pass through
  the serial divider does it in 587.
- A band step taken from the counts can be 2 to 3 codes off, because one count is worth about two
  codes, and the first step gave a 36 to 38 LSB phase error. The step learned from the settled
  integrator replaces the counted one for every pair already crossed.
- The first band step of a temperature ramp, preloaded with the counted step (one count is worth
  about two codes), came back within 4 LSB only after 2.06 us at ss and 2.02 us at ff. While a band
  step is masked (100 cycles) the PI filter now runs with kp doubled and ki quadrupled, and first
  steps settle in 0.34 to 0.74 us. Moving a fifth of the preload one cycle early did not help: it
  raised the peak from about 21 to 33 LSB and left the size error.
- The band-step preload went in a whole REF cycle ahead of BAND, sized for the planned 24 ns of DAC
  and LDO delay. The fitted poles give 8.4 ns at ss and 5.3 ns at ff, so the ring ran 11.6 to 14.7 ns
  a step in the old band at the lowered FINE and every step peaked at 47 to 83 LSB, past the
  detector's span. A quarter of the step now goes in one edge ahead and the rest with BAND
  (COUNTING[11:8]); known or learned steps peak at 15 to 21 LSB.
- The model fit gave each unfitted band the gain ratio and temperature coefficient of its nearest
  fitted band, which put the whole difference between bands 12 and 15 on the 13/14 step at ss (89.8
  codes at -40 C against 73 for its neighbours), and the ramp's steps up peaked at 56 and 64 LSB. The
  unfitted bands now take a blend of the two fitted bands around them.
- Under read_slang an incomplete always_comb becomes a combinational loop rather than a latch, so
  `make synth` runs Yosys's `check -assert` as well as the latch check.

- The temperature ramp at 1.2e-3 K a REF cycle left a standing error of 4.2 LSB at ff against the
  case's own 4 LSB, and it was swapped for a 0.9e-3 K ramp that passes. Both ramps now run, and the
  faster one is a listed miss (listed_misses, and logic_ramp_fast in the pending list).
- The ramps' ss and ff parameter files came from hand runs of the model bench and named no origin,
  and a missing file fell back to the nominal tt set without a word. `make case-parameters` now
  writes them with the command, bench, corner and commit of their run, and the bench stops on a
  missing, garbled or unnamed file.
- The PI filter's tests let an integrator clamped at 128 through, because FINE's own clip at 127
  hides the extra code of windup until the error reverses. Exact runs at both integrator bounds and
  at FINE 0 and 127 now catch it, with seven other bound slips tried on copies.

Loop model
----------

- At the operating point the LDO holds VREG at 1.300 V with the ring parked, overshoots to 1.323 V
  30 to 40 ns after the ring starts and settles by 50 ns, so a frequency read from 30 ns ran 0.19 %
  fast. The model fit waits 45 ns for its fitted points and corrects its quick band pass by the
  error seen on the fitted bands.
- The DAC's output impedance steps down near 0.5 MHz, where the 100 pF at the string top starts to
  shunt the current sources, so a pole read against the low-frequency level came out at 0.6 MHz. The
  fit reads it against the flat level at 10 MHz (about 136 MHz).

- With ki = 0 the PI filter's zero cancels the integrator's pole at z = 1, and np.roots left a root
  at 1 to within rounding, which fell outside the unit circle on a clean machine (numpy 2.4.6, scipy
  1.17.1), so a proportional loop at G = 0.2 read unstable and CI failed. A filter with ki = 0 is now
  kp alone, and every Python package is pinned.

Benches and tools
-----------------

- The ldo and review_r2 benches started the ring from stopped, and its 1.25 mA step pulled VREG
  down 200 mV, so the 60 to 120 ns average still held the recovery (0.0385 % against 0.0249 %
  settled at tt). The ring starts held near its switching point, VREG and VREF are averaged over
  whole CKV cycles from 46 to 66 ns, and the run goes on 20 ns at a time (three times at most)
  while the window's halves differ by more than 0.01 % of VREF.
- The buffer bench's run-up was sized at tt, and at ss twenty CK periods ran past the stop and
  the power window past the first disable. The run pauses at 25 ns and places the later enable,
  reset and DCO_EN edges from the CK edges it has seen, and its windows are counted in CK periods.
- A vector made with `let` after `op` lives in that op's plot and is not seen from a later
  transient, so the ldo and review_r2 decks make it after `setplot const`.

- The clean-clone run of 1846d16 ended SIGNOFF FAIL on two pending rows alone, namsan_tick:spec:ref_spur
  and namsan_tick:spec:ripple_jitter. A stretch row gates nothing, so signoff found nothing failing
  under them and asked for their removal. Their unbuilt benches are listed under the project's own
  keys instead.
- In ngspice's .control language `>` inside an `if` is taken as output redirection. Use gt and lt.
- `compose v values -1 1 1 -1` reads a minus sign as an operator and merges neighbours into
  expressions, so the comparator bench's list of 17 cases came out as 8. The cases are coded 0, 1
  and 2.
- `.if` with alterparam makes ngspice evaluate every model of the kit, and the unused resistor and
  capacitor models name parameters that are never defined (rrdl, cp1f), so the run stops. Benches
  choose their circuits without `.if`.
- `vector(1)` in ngspice is a scalar and cannot be indexed, and a plain `let` inside an analysis plot
  makes a shadow copy, so only indexed assignments reach the constants plot.

- The bias bench's bias_startup counts from the end of its 10 us supply ramp and read 0 wherever the
  outputs settled during the ramp, which showed no margin. The bench also prints the settling time
  from the ramp's start (8.8 to 9.1 us at the corners and 8.5 to 10.3 us at the crossings, against
  the row's 12 us from that start). The row is blind to a slow start after EN on a settled supply,
  which the bias_step bench now covers (design review G1).
- The bias_step bench first ran with trapezoidal integration, and the current into the refdac's
  diode alternated by 0.4 % from one time point to the next, which moved IB_DAC's error at SS 7 by
  more than its 0.3 % row and BIAS_OK by 0.23 us at ff with R and C high. The bench integrates with
  Gear.
- The bias_step bench first took VREF's drift from its value at SS 7, but the string's top node
  follows SS with about 0.3 us and was still 300 to 430 codes low there, so the figure read 300 to
  400 codes. The drift is now taken from 3 us after SS 7, and the shortfall at SS 7 and 1 us after
  it is printed beside it.
- The bias_step bench took its LSB from a step to FINE 65 made 100 us after SS 7 and read 10 us
  later, while VREF was still creeping, and read 1.381 mV against the string's 0.634 mV at tt, so
  bias_ok_drift understated the drift about 2.2 times. The LSB now comes from operating points
  at FINE 0 and 127. The loop model took VREF as settled from the first count, so cold_start and
  holdover read met while the logic could not lock. The model bench now hands VREF's measured
  settling after SS 7 to the model.
- fcount_count compared COUNT only with the counter's own gated edges, so a gate open for the wrong
  span passed. The own row fcount_window holds COUNT to the CKV edges inside WIN within one count,
  the one that the gate's synchronizer can take or lose within its setup time of a WIN edge.

Rows met after several attempts
-------------------------------

Each attempt below is a schematic run of the named bench at tt unless a corner is given. The
figures that these rows reach now are in the README's results table, which is written from one
named sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Row
     - Attempts
   * - tdc_span
     - 1: token and decision-latch fixes, plates reset fully, 0.95 ns. 2: faster bit-6 path and
       wider drivers, lvt pump switches, VCM at VDD/4, 0.80 ns (monotonic but the negative side at
       half gain). 3: steered pump currents remove the gate kick, 1.18 ns; the cause left was the
       comparator deciding at the higher plate's level near 1 V. 4: sign-first CDAC lifted from
       ground, PMOS-pair comparator, resolved time step, 1.33 ns, which was the bench's own
       ceiling (its outermost linear points at +-0.66 ns). 5: the bench's points out to +-0.78 ns,
       which puts the span at 1.44 to 1.50 ns at the corners.
   * - tdc_mismatch
     - The first three attempts gave 9.2 %, 35.7 % and 15.7 % at nominal, from unresolved
       decisions. Attempt 4 (as for tdc_span, and single-device pump sources) meets it at nominal
       and on 20 samples at every corner. Since attempt 5 each side's slope comes from points away
       from zero, and each sample settles its own bias and cpbias.
   * - tdc_step
     - Met at tt and ff after attempt 3, while the ss run aborted on a conversion that overran the
       cycle. Attempt 4 converts at every corner, with EOC within 8 ns of REF at ss.
   * - fine_step
     - 1: DAC window narrowed from 98 to 80 mV; ff still missed by 2 % at the DAC's widest steps in
       band 3. 2: those wide steps were the bench's reading of an unsettled DAC transient; one
       operating point a code gives 0.650 mV at every code, and the row is met at every corner.
       The row still misses at the ss_cold crossing (crossing_fine_step in the pending list).
   * - lock_every_corner (ss)
     - 1: the oscillator bench's range figures are met at ss, but its CKV load is lighter than
       analog_top's. 2: analog_top's 3 fF route on each ring phase in the oscillator bench and
       the model's ring points, with headers at 2.25 times the pull-up and a one-unit level
       shifter input. Band 15 reaches 1.126 GHz at ss with the route, and the loop locks in
       band 15 at ss.
   * - transistor_correction
     - 1: REF placed from the analog_top runs, 118 ps ahead at the receivers against 150 ps.
       2: the chain runs at 100 points a ring cycle, reading the frequency on a settled VREG; REF
       then led by 148 ps, and FINE ended at the preset at tt and ff. 3: the ten cycles start from
       the last point of an analog_top run, on a settled VREG; met at ss and missed at tt and ff
       with the wider-range ring (at tt the error crossed zero and FINE ended a code below the
       preset). In all three the start was 12 LSB, which asks for less than one FINE code, while
       the transistor ring runs 0.03 to 0.09 % off the analog_top run's reading, so the tenth
       cycle read the ring's offset. 4: a 400 ps start (31 to 35 LSB at the step read from the
       first code) on the side that the ring's offset opposes, and the run compared with the
       model from the same start and offset. Hand runs of 1070737 met the row at tt, ss and ff,
       with FINE two, two and one codes off the preset at the end and the time error within
       8.5, 9.0 and 3.1 % of the start from the model's trace (transistor_model).
   * - review_r2_vref
     - 1: the flat bandgap current for IB_DAC, 1.4004 V at ff 125 C. 2: the string's base resistor
       0.2 % shorter (l 25.70 um), which lowers the whole window by about 2 mV; band 15 still
       reaches 1.126 GHz at ss.

Rows still missed, with their attempts
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 20 66

   * - Row
     - Best figure
     - Attempts
   * - comparator_decision
     - 0.537 ns at ss for half an LSB at 0.9 V of common mode (0.508 at tt), against 0.5 ns (see
       the README's results table)
     - 1: PMOS pair sized for the plates' common mode. 2: equal buffers between the latch and the
       output latch, with the SAR's real load on RDY. 3: stronger reset and a ramp timer. The
       conversion still ends within 8 ns of REF at ss, so the row's budget is the one missed.
   * - model_agreement (ss)
     - 25.1 % at ss in the clean-clone run of 492ff79 (26.7 % in those of 848cb63 and 91dff12),
       against 20 %
     - Met at every corner in earlier runs (16.4 % at ss in hand runs of 1070737). In the CI runs
       the ring's preset drift at ss changed sign and FINE dithered between 87 and 88, where the
       refdac's output first moves the wrong way (VREG up 0.45 mV for about 15 ns on the step
       from 88 to 87), so the settling run's error ramped past the model's. No repair has been
       attempted yet; the refdac's fine decode is the first suspect.
   * - CPU time (detector sample)
     - 40 and 41 s of ngspice time at ss in a hand run of a8ede79 with one loop corner beside it,
       against 60 s. CI's figure waits for the CPU time that the harness now records, because
       the samples run at a lower priority beside the loop there.
     - 1: lean PFD, pump and comparator timer (613 to 482 detector devices). 2: step settings;
       trtol 0.7 and chgtol 1e-14 fail the comparator's step check. 3: device bypass, 2.6 times
       faster but it moved decisions and refined codes. 4: four conversions in a mismatch sample
       against six, with each sample settling its own bias and cpbias (10 us, 33 to 43 s of the
       sample's CPU). 5: the settling run starts from the corner's tabled state and lasts 3 us
       (9 to 12 s), continued from its own state where the check fails.
   * - CPU time (loop bench)
     - 33.4 minutes at ff in the clean-clone run of 492ff79 (28.1 at tt, 23.7 at ss), against 25
     - 1: the detector reference from its tabled state (saves about 25 s of the fit). 2: the
       other command benches at niceness 5, so the loop's six simulations keep their cores (43.5
       to 33.4 minutes at ff in CI). The ten transistor cycles alone take 24 to 27 minutes at ff,
       most of it in evaluating blocks that hardly switch (refdac, idle counter).
