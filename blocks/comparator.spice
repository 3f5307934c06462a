* comparator: StrongARM latch with an SR output latch
.subckt comparator VDD VSS CLK INP INN OUTP OUTN RDY

* tail and input pair
xm0 TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* about 0.5 mA peak: integration phase near 80 ps at tt
xm1 DP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt for a 0.6 V common mode at ss cold; 2.8 um2 for 2.5 mV sigma
xm2 DN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matches xm1

* cross-coupled latch
xm3 XP XN DP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* regeneration tau near 25 ps at tt
xm4 XN XP DN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches xm3
xm5 XP XN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same drive as the NMOS half at the crossing
xm6 XN XP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches xm5

* precharge
xm7 XP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* resets XP in about 60 ps against the output latch load
xm8 XN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches xm7
xm9 DP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clears the input pair drains, removes memory of the last decision
xm10 DN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches xm9

* ready. XP and XN first fall together before the latch splits them (to about
* 0.85 V at 0.2 mV input), so they are read through inverters skewed low: only the losing side crosses.
xip XPB XP VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* strong NMOS holds the threshold near Vtn
xipp XPB XP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* twice minimum: a 0.42 um pull-up cost 60 ps on the rising edge
xin XNB XN VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* matches xip
xinp XNB XN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* matches xipp
* The output latch reads XP and XN directly, so OUTP is valid before RDY rises: through the
* skewed inverters it came 150 ps after RDY and the decision latches missed it.
xsp XP OUTN VSS VSS VDD VDD OUTP sky130_fd_sc_hd__nand2_2
* _2: OUTP drives the seven decision latches
xsn XN OUTP VSS VSS VDD VDD OUTN sky130_fd_sc_hd__nand2_2
* matches xsp, equal loads on XP and XN
xrdy XPB XNB VSS VSS VDD VDD RDY sky130_fd_sc_hd__or2_2

* wire load
Cw_TAIL TAIL VSS 1.5f
Cw_DP DP VSS 1.5f
Cw_DN DN VSS 1.5f
Cw_XP XP VSS 2f
Cw_XN XN VSS 2f
Cw_XPB XPB VSS 2f
Cw_XNB XNB VSS 2f
.ends comparator
