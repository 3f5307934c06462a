* tdc_frontend: PFD, charge pump, CDAC and comparator as one drawn cell, flat for LVS
.subckt tdc_frontend VDD VSS REF_IN DIV CLR IB_CP START RST CLKC SP5 SP4 SP3 SP2 SP1 SP0 SN5 SN4 SN3 SN2 SN1 SN0 OUTP OUTN RDY TOPP TOPN

* The devices and their sizes are those of blocks/pfd.spice, chargepump.spice, cdac.spice and
* comparator.spice, where each size is explained; inner nets carry the detector's instance
* names (xpump/GU becomes xpump_GU). The blocks' wire-load estimates are left out, since the
* extracted layout brings its own, and so is the comparator's pair-well diode, which is the
* drawn well's own junction and no device in the layout.

* ---- pfd (xpfd)
xpfd_xra1 xpfd_REFA REF_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
* about an inv_1, as the kit buffer it replaces
xpfd_xra2 xpfd_REFA REF_IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xpfd_xrb1 xpfd_REFC xpfd_REFA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives the flop's three clock gates
xpfd_xrb2 xpfd_REFC xpfd_REFA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfd_xda1 xpfd_DIVA DIV VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
* matches xra1
xpfd_xda2 xpfd_DIVA DIV VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
* matches xra2
xpfd_xdb1 xpfd_DIVC xpfd_DIVA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches xrb1
xpfd_xdb2 xpfd_DIVC xpfd_DIVA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches xrb2
xpfd_xuc1 xpfd_UC1 xpfd_RST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two in series charge X in well under the 10 ns low phase
xpfd_xuc2 xpfd_XU xpfd_REFC xpfd_UC1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfd_xur xpfd_XU xpfd_RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* in the reset path
xpfd_xup xpfd_YU xpfd_REFC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds Y high while REF is low, and xuh does while X is low
xpfd_xuh xpfd_YU xpfd_XU VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* in the reset path
xpfd_xue1 xpfd_YU xpfd_REFC xpfd_UE1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* two in series set the flop in about 40 ps
xpfd_xue2 xpfd_UE1 xpfd_XU VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xpfd_xdc1 xpfd_DC1 xpfd_RST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches xuc1
xpfd_xdc2 xpfd_XD xpfd_DIVC xpfd_DC1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches xuc2
xpfd_xdr xpfd_XD xpfd_RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches xur
xpfd_xdp xpfd_YD xpfd_DIVC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* matches xup
xpfd_xdh xpfd_YD xpfd_XD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* matches xuh
xpfd_xde1 xpfd_YD xpfd_DIVC xpfd_DE1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* matches xue1
xpfd_xde2 xpfd_DE1 xpfd_XD VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* matches xue2
xpfd_xon1 UP xpfd_YU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* UP drives the pump's NAND, the reset NAND and its wire
xpfd_xon2 UP xpfd_YU VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfd_xob1 xpfd_UPI xpfd_YU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* UPB is Y through two inverters, one gate behind UP
xpfd_xob2 xpfd_UPI xpfd_YU VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpfd_xob3 UPB xpfd_UPI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfd_xob4 UPB xpfd_UPI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfd_xdn1 DN xpfd_YD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches xon1
xpfd_xdn2 DN xpfd_YD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfd_xdb3 xpfd_DNI xpfd_YD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* matches xob1
xpfd_xdb4 xpfd_DNI xpfd_YD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpfd_xdb5 DNB xpfd_DNI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches xob3
xpfd_xdb6 DNB xpfd_DNI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfd_xna1 xpfd_RN UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* sets most of the reset delay
xpfd_xna2 xpfd_RN DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpfd_xna3 xpfd_RN UP xpfd_NA1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpfd_xna4 xpfd_NA1 DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xpfd_xst1 START xpfd_RN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* START drives the SAR's three start gates and its wire
xpfd_xst2 START xpfd_RN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfd_xcl1 xpfd_CLRB CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CLR is static between edges
xpfd_xcl2 xpfd_CLRB CLR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpfd_xrs1 xpfd_RST xpfd_RN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives four flop gates
xpfd_xrs2 xpfd_RST xpfd_CLRB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpfd_xrs3 xpfd_RST xpfd_RN xpfd_RS1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two in series
xpfd_xrs4 xpfd_RS1 xpfd_CLRB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- comparator (xcmp)
xcmp_xckn xcmp_CLKB CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* releases the resets and turns the tail on about 50 ps after CLK at ss
xcmp_xckp xcmp_CLKB CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcmp_xtail xcmp_TAIL xcmp_CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* A compromise. At 0.45 V of common mode the narrow switch limits the pair's current, which
* raises its gm/I and halves the latch PMOS offset referred to the input. At 0.9 V every
* millivolt dropped here is lost overdrive, and 32 um was about 30 ps faster at ss.
xcmp_xinp xcmp_DN TOPP xcmp_TAIL xcmp_TAIL sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
* 7.2 um2 for 3.1 mV of offset sigma on the pair (Avt 5.86 mV um). L=0.15 because only the
* shortest length still conducts at 0.9 V of common mode at ss.
xcmp_xinn xcmp_DP TOPN xcmp_TAIL xcmp_TAIL sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
* matches xinp
xcmp_xlpp xcmp_XP xcmp_XN xcmp_DP VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
* Sized for offset. At low common mode the pair leaves saturation during integration, so a
* threshold step here reaches the input at up to 0.4 times its size (6 um: about 1). Longer L
* was far slower.
xcmp_xlpn xcmp_XN xcmp_XP xcmp_DN VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
* matches xlpp
xcmp_xlnp xcmp_XP xcmp_XN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
* Low threshold, so regeneration starts about 25 ps earlier at ss. Wider NMOS clamp the
* common-mode rise and slow the decision.
xcmp_xlnn xcmp_XN xcmp_XP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
* matches xlnp
xcmp_xrxp xcmp_XP xcmp_CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The winning node drains DP and the tail through the latch PMOS and the pair, so its reset
* moves far more than its own 40 fF. 2 um here and 1.5 um on DP and DN take the reset from
* 0.64 to 0.40 ns at ss and cost about 7 ps of decision.
xcmp_xrxn xcmp_XN xcmp_CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcmp_xrdp xcmp_DP xcmp_CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
* DP and DN are cleared as well, so the last decision leaves no charge behind
xcmp_xrdn xcmp_DN xcmp_CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
xcmp_xfp xcmp_XP xcmp_FORCEB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* A pull-up rather than a pull-down on XN, so that it also decides when the pair is off and
* both latch nodes sit at 0 V. It lifts a settled low XP by about 0.13 V against xlnp.
xcmp_xfn xcmp_XN VDD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dummy, keeps XP and XN loaded alike
xcmp_xbpn xcmp_XPB xcmp_XP VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58
* The losing node rises to about 0.75 V before it falls back. The threshold still sits above
* that, and the losing buffer dips by less than 0.1 V. 3.5 um for the RDY pull-up below.
xcmp_xbpp xcmp_XPB xcmp_XP VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcmp_xbnn xcmp_XNB xcmp_XN VSS VSS sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58
xcmp_xbnp xcmp_XNB xcmp_XN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xcmp_xopn OUTP xcmp_XPB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xcmp_xopp OUTP xcmp_XPB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Stronger than the RDY pull-ups for their load, so the output leads RDY by 12 to 15 ps on the
* same edge of XPB. The loads are the SAR's input inverters and 9 fF of wire.
xcmp_xonn OUTN xcmp_XNB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xcmp_xonp OUTN xcmp_XNB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcmp_xrpa RDY xcmp_XPB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* RDY carries the SAR's inverter, latch clock and clock driver, about 40 fF
xcmp_xrpb RDY xcmp_XNB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcmp_xrna RDY xcmp_XPB xcmp_RA VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
* Two mirrored stacks, so XPB and XNB each see one top and one bottom device. Only the reset
* uses the pull-down, and the SAR starts its next bit from that edge.
xcmp_xrnb xcmp_RA xcmp_XNB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
xcmp_xrnc RDY xcmp_XNB xcmp_RB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
xcmp_xrnd xcmp_RB xcmp_XPB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
xcmp_xtbn xcmp_CLKTB CLKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* its own small clock inverter keeps the ramp off CLKB and the decision
xcmp_xtbp xcmp_CLKTB CLKC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcmp_xtr xcmp_R xcmp_CLKTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* clears R in about 30 ps
xcmp_xtc xcmp_R xcmp_CLKTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.7 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the ramp current; L sets the timeout
xcmp_xtk VSS xcmp_R VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate capacitance of the ramp, about 9 fF
xcmp_xf1n xcmp_F1 xcmp_R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* three minimum inverters square the ramp
xcmp_xf1p xcmp_F1 xcmp_R VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcmp_xf2n xcmp_F2 xcmp_F1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcmp_xf2p xcmp_F2 xcmp_F1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcmp_xf3n xcmp_FORCEB xcmp_F2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcmp_xf3p xcmp_FORCEB xcmp_F2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---- cdac (xdac)
xdac_xd1n xdac_RSTI RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two stages put RSTD about 50 ps behind the top switches on both edges
xdac_xd1p xdac_RSTI RST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2x the NMOS
xdac_xd2n xdac_RSTD xdac_RSTI VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* drives 60 um of driver gates and the lift inverters
xdac_xd2p xdac_RSTD xdac_RSTI VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 2x the NMOS
xdac_xnp5a xdac_BP5 SP5 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* about 150 ohm on 110 fF: tau 17 ps
xdac_xnp5b xdac_BP5 xdac_RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* half of xnp5a: under 0.2 ns at ss
xdac_xpp5a xdac_MP5 xdac_RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* lifts 110 fF in about 0.3 ns at ss
xdac_xpp5b xdac_BP5 SP5 xdac_MP5 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* same
xdac_xnp4a xdac_BP4 SP4 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* half of bit 5
xdac_xnp4b xdac_BP4 xdac_RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
* half of bit 5
xdac_xpp4a xdac_MP4 xdac_RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* half of bit 5
xdac_xpp4b xdac_BP4 SP4 xdac_MP4 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* same
xdac_xnp3a xdac_BP3 SP3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* half of bit 4
xdac_xnp3b xdac_BP3 xdac_RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
* half of bit 4
xdac_xpp3a xdac_MP3 xdac_RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
* half of bit 4
xdac_xpp3b xdac_BP3 SP3 xdac_MP3 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
* same
xdac_xnp2a xdac_BP2 SP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* about half of bit 3
xdac_xnp2b xdac_BP2 xdac_RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum
xdac_xpp2a xdac_MP2 xdac_RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* minimum for two in series
xdac_xpp2b xdac_BP2 SP2 xdac_MP2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* same
xdac_xnp1a xdac_BP1 SP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum from here down
xdac_xnp1b xdac_BP1 xdac_RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum
xdac_xpp1a xdac_MP1 xdac_RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* minimum for two in series
xdac_xpp1b xdac_BP1 SP1 xdac_MP1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* same
xdac_xnp0a xdac_BP0 SP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum
xdac_xnp0b xdac_BP0 xdac_RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum
xdac_xpp0a xdac_MP0 xdac_RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* minimum for two in series
xdac_xpp0b xdac_BP0 SP0 xdac_MP0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* same
xdac_xnn5a xdac_BN5 SN5 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matches xnp5a
xdac_xnn5b xdac_BN5 xdac_RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* matches xnp5b
xdac_xpn5a xdac_MN5 xdac_RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matches xpp5a
xdac_xpn5b xdac_BN5 SN5 xdac_MN5 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matches xpp5b
xdac_xnn4a xdac_BN4 SN4 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* matches xnp4a
xdac_xnn4b xdac_BN4 xdac_RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
* matches xnp4b
xdac_xpn4a xdac_MN4 xdac_RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* matches xpp4a
xdac_xpn4b xdac_BN4 SN4 xdac_MN4 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* matches xpp4b
xdac_xnn3a xdac_BN3 SN3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* matches xnp3a
xdac_xnn3b xdac_BN3 xdac_RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
* matches xnp3b
xdac_xpn3a xdac_MN3 xdac_RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
* matches xpp3a
xdac_xpn3b xdac_BN3 SN3 xdac_MN3 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
* matches xpp3b
xdac_xnn2a xdac_BN2 SN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* matches xnp2a
xdac_xnn2b xdac_BN2 xdac_RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* matches xnp2b
xdac_xpn2a xdac_MN2 xdac_RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* matches xpp2a
xdac_xpn2b xdac_BN2 SN2 xdac_MN2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* matches xpp2b
xdac_xnn1a xdac_BN1 SN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* matches xnp1a
xdac_xnn1b xdac_BN1 xdac_RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* matches xnp1b
xdac_xpn1a xdac_MN1 xdac_RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* matches xpp1a
xdac_xpn1b xdac_BN1 SN1 xdac_MN1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* matches xpp1b
xdac_xnn0a xdac_BN0 SN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* matches xnp0a
xdac_xnn0b xdac_BN0 xdac_RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* matches xnp0b
xdac_xpn0a xdac_MN0 xdac_RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* matches xpp0a
xdac_xpn0b xdac_BN0 SN0 xdac_MN0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* matches xpp0b
xdac_xlpn xdac_LP xdac_RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 25 units move only at reset
xdac_xlpp xdac_LP xdac_RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2x the NMOS
xdac_xlnn xdac_LN xdac_RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches xlpn
xdac_xlnp xdac_LN xdac_RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches xlpp
xdac_xcp5 TOPP xdac_BP5 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=32
* 2^5 units
xdac_xcp4 TOPP xdac_BP4 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=16
* 2^4 units
xdac_xcp3 TOPP xdac_BP3 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=8
* 2^3 units
xdac_xcp2 TOPP xdac_BP2 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=4
* 2^2 units
xdac_xcp1 TOPP xdac_BP1 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=2
* 2^1 units
xdac_xcp0 TOPP xdac_BP0 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=1
* 2^0 units
xdac_xcpl TOPP xdac_LP sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=25
* lift: with the 63 array units, 88 units set the reset level near 0.53 V. The decisions after
* the sign then stay inside 0.45 to 0.9 V of common mode from ff to ss.
xdac_xcpf TOPP VSS sky130_fd_pr__cap_mim_m3_1 w=17.67 l=17.67
* fixed 0.64 pF: about 1 pF on the plate with the array, pump and comparator
xdac_xcn5 TOPN xdac_BN5 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=32
* matches xcp5
xdac_xcn4 TOPN xdac_BN4 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=16
* matches xcp4
xdac_xcn3 TOPN xdac_BN3 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=8
* matches xcp3
xdac_xcn2 TOPN xdac_BN2 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=4
* matches xcp2
xdac_xcn1 TOPN xdac_BN1 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=2
* matches xcp1
xdac_xcn0 TOPN xdac_BN0 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=1
* matches xcp0
xdac_xcnl TOPN xdac_LN sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=25
* matches xcpl
xdac_xcnf TOPN VSS sky130_fd_pr__cap_mim_m3_1 w=17.67 l=17.67
* matches xcpf
xdac_xrp TOPP RST VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 100 ohm from 1.3 V: tau 0.1 ns against a reset of 1.5 ns
xdac_xrn TOPN RST VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matches xrp

* ---- chargepump (xpump)
xpump_xmd IB_CP IB_CP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 5 uA/um at Vsg 0.9 V; L 1 for matching and output resistance (lvt: the 01v8 pfet needs Vsg > 1.1 V at L 1)
xpump_xrgu IB_CP xpump_GU VSS sky130_fd_pr__res_high_po_0p69 l=10
* about 5 kOhm, keeps one side's switching off the other side's gate
xpump_xrgd IB_CP xpump_GD VSS sky130_fd_pr__res_high_po_0p69 l=10
* matches xrgu
xpump_xcgu xpump_GU VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gate reservoir with the filter resistor
xpump_xcgd xpump_GD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
* matches xcgu
xpump_xsu xpump_SU xpump_GU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* ten fingers of the diode's size, 100 um2 each side for 0.5 % sigma of the pair. Written as one
* 100 um device: with m=10 the kit draws one mismatch for all ten units, and the gain mismatch
* came out three times too wide.
xpump_xsd xpump_SD xpump_GD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* matches xsu
xpump_xrbn xpump_RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xpump_xrbp xpump_RSTB RST VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpump_xgu1 xpump_GSU UP xpump_GU1 VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xpump_xgu2 xpump_GU1 xpump_RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xpump_xgu3 xpump_GSU UP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpump_xgu4 xpump_GSU xpump_RSTB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpump_xgd1 xpump_GSD DN xpump_GD1 VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xpump_xgd2 xpump_GD1 xpump_RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xpump_xgd3 xpump_GSD DN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpump_xgd4 xpump_GSD xpump_RSTB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpump_xhu1 xpump_HSU UPB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xpump_xhu2 xpump_HSU RST VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xpump_xhu3 xpump_HU1 UPB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpump_xhu4 xpump_HSU RST xpump_HU1 VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpump_xhd1 xpump_HSD DNB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xpump_xhd2 xpump_HSD RST VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xpump_xhd3 xpump_HD1 DNB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpump_xhd4 xpump_HSD RST xpump_HD1 VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpump_xwu TOPP xpump_GSU xpump_SU VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
* lvt: the gate sits at 0 V, so Vsg is only the source node's 0.8 to 1.3 V
xpump_xwd TOPN xpump_GSD xpump_SD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
* matches xwu
xpump_xvu xpump_KU xpump_HSU xpump_SU VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
* same as the plate switch, so SU moves little at the hand-over
xpump_xvd xpump_KD xpump_HSD xpump_SD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
* matches xvu
xpump_xku xpump_KU xpump_KU VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.5 m=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
* 9 uA/um at Vgs 0.8 V: the dump sits inside the plates' 0.55 to 1.2 V
xpump_xkd xpump_KD xpump_KD VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.5 m=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
* matches xku
xpump_xdu TOPP xpump_HSU TOPP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* half-size dummy, takes back the switch's channel charge
xpump_xdd TOPN xpump_HSD TOPN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* matches xdu

.ends tdc_frontend
