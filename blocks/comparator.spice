* comparator: PMOS-input StrongARM latch with return-to-zero outputs and a decision timer
.subckt comparator VDD VSS CLK INP INN OUTP OUTN RDY

* The winning output and RDY rise one gate after the latch-node buffers, and all three return
* low in precharge. A decision that has not come when the timer runs out goes to OUTP high.

* clock
xckn CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* releases the resets and turns the tail on about 50 ps after CLK at ss
xckp CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail and input pair
xtail TAIL CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* A compromise. At 0.45 V of common mode the narrow switch limits the pair's current, which
* raises its gm/I and halves the latch PMOS offset referred to the input. At 0.9 V every
* millivolt dropped here is lost overdrive, and 32 um was about 30 ps faster at ss.
xinp DN INP TAIL TAIL sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
* 7.2 um2 for 3.1 mV of offset sigma on the pair (Avt 5.86 mV um). L=0.15 because only the
* shortest length still conducts at 0.9 V of common mode at ss.
xinn DP INN TAIL TAIL sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
* matches xinp
xwell VSS TAIL sky130_fd_pr__model__parasitic__diode_pd2nw area=152 perim=54
* The pair sits in its own n-well tied to TAIL, which removes its body effect. This diode is
* that well's junction to the substrate (about 8 x 19 um).

* latch
xlpp XP XN DP VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
* Sized for offset. At low common mode the pair leaves saturation during integration, so a
* threshold step here reaches the input at up to 0.4 times its size (6 um: about 1). Longer L
* was far slower.
xlpn XN XP DN VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
* matches xlpp
xlnp XP XN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
* Low threshold, so regeneration starts about 25 ps earlier at ss. Wider NMOS clamp the
* common-mode rise and slow the decision.
xlnn XN XP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
* matches xlnp

* reset
xrxp XP CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The winning node drains DP and the tail through the latch PMOS and the pair, so its reset
* moves far more than its own 40 fF. 2 um here and 1.5 um on DP and DN take the reset from
* 0.64 to 0.40 ns at ss and cost about 7 ps of decision.
xrxn XN CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdp DP CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
* DP and DN are cleared as well, so the last decision leaves no charge behind
xrdn DN CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58

* forced decision
xfp XP FORCEB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* A pull-up rather than a pull-down on XN, so that it also decides when the pair is off and
* both latch nodes sit at 0 V. It lifts a settled low XP by about 0.13 V against xlnp.
xfn XN VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dummy, keeps XP and XN loaded alike

* buffers
xbpn XPB XP VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58
* The losing node rises to about 0.75 V before it falls back. The threshold still sits above
* that, and the losing buffer dips by less than 0.1 V. 3.5 um for the RDY pull-up below.
xbpp XPB XP VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xbnn XNB XN VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58
xbnp XNB XN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* outputs
xopn OUTP XPB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xopp OUTP XPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Stronger than the RDY pull-ups for their load, so the output leads RDY by 12 to 15 ps on the
* same edge of XPB. The loads are the SAR's input inverters and 9 fF of wire.
xonn OUTN XNB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xonp OUTN XNB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ready
xrpa RDY XPB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* RDY carries the SAR's inverter, latch clock and clock driver, about 40 fF
xrpb RDY XNB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrna RDY XPB RA VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
* Two mirrored stacks, so XPB and XNB each see one top and one bottom device. Only the reset
* uses the pull-down, and the SAR starts its next bit from that edge.
xrnb RA XNB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
xrnc RDY XNB RB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
xrnd RB XPB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58

* timer
* R is held low while CLK is low and charged by a weak PMOS while it is high. FORCEB falls when R
* passes the first inverter's threshold, about 1.1 ns after CLK at ss and 0.6 ns at ff, and R is
* cleared within two gates of CLK falling.
xtbn CLKTB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* its own small clock inverter keeps the ramp off CLKB and the decision
xtbp CLKTB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtr R CLKTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* clears R in about 30 ps
xtc R CLKTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the ramp current; L sets the timeout
xtk VSS R VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate capacitance of the ramp, about 9 fF
xf1n F1 R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* three minimum inverters square the ramp
xf1p F1 R VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xf2n F2 F1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf2p F2 F1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xf3n FORCEB F2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xf3p FORCEB F2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* wire load
Cw_CLKB CLKB VSS 3f
Cw_TAIL TAIL VSS 3f
Cw_DP DP VSS 1.5f
Cw_DN DN VSS 1.5f
Cw_XP XP VSS 1.5f
Cw_XN XN VSS 1.5f
Cw_XPB XPB VSS 1.5f
Cw_XNB XNB VSS 1.5f
Cw_RA RA VSS 0.3f
Cw_RB RB VSS 0.3f
Cw_FORCEB FORCEB VSS 1.5f
Cw_CLKTB CLKTB VSS 0.75f
Cw_R R VSS 0.75f
Cw_F1 F1 VSS 0.75f
Cw_F2 F2 VSS 0.75f
.ends comparator
