* divider: /2/3 TSPC chain (modulus 16 + N3..N0) with a retiming flop on CKV
.subckt divider VDD VSS CKV N4 N3 N2 N1 N0 SYNC DIV

* SYNC high holds the chain in the state that follows a DIV rising edge (DIV itself low), and the
* chain restarts on the first CKV rising edge after SYNC falls, so the first DIV rising edge comes
* on the Nth. Cell 1 is reset through its logic, so SYNC must stay high for two CKV cycles.
* N4 must be high: the four cells cover 16 to 31 and N4 is not decoded.

* The first stage of each flop has its clocked PMOS next to X. With that device at the supply end,
* the inner node stayed charged while the clock was high, and a data input falling in that phase
* shared the charge onto a low X (0.5 to 0.8 V at ff). Y then discharged through its own NMOS over
* the rest of the half period, so the slow cells failed first. Cell 1's modulus flop is the
* exception (see xfe01k).

* sync inverter
xisyn SYNCB SYNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, static control
xisyp SYNCB SYNC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; min size, static control

* cell 1, full rate
xsg0na sb0 e0 sg0_s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; AOI21 feeding a full-rate flop, 2-stack
xsg0nb sg0_s N0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; AOI21 feeding a full-rate flop, 2-stack
xsg0nc sb0 SYNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sync path, static
xsg0pa sg0_t e0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; AOI21 pull-up, 2-stack
xsg0pb sg0_t N0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; AOI21 pull-up, 2-stack
xsg0pc sb0 SYNC sg0_t VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; AOI21 pull-up, 2-stack
xfa01c fa0_x CKV fa0_pc VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; full rate: X settles in half a 2 GHz cycle at ss
xfa01p0 fa0_pc ab0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; full rate: X settles in half a 2 GHz cycle at ss
xfa01p1 fa0_pc sb0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; full rate: X settles in half a 2 GHz cycle at ss
xfa01n0 fa0_x ab0 fa0_s0 VSS sky130_fd_pr__nfet_01v8 w=1.176 l=0.15 ad=0.341 as=0.341 pd=2.93 ps=2.93 ; full rate: X settles in half a 2 GHz cycle at ss, stacked
xfa01n1 fa0_s0 sb0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.176 l=0.15 ad=0.341 as=0.341 pd=2.93 ps=2.93 ; full rate: X settles in half a 2 GHz cycle at ss, stacked
xfa02p fa0_y CKV VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; evaluates Y within 60 ps at ss
xfa02n fa0_y fa0_x fa0_ny VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; evaluates Y within 60 ps at ss
xfa02c fa0_ny CKV VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; evaluates Y within 60 ps at ss
xfa03p ab0 fa0_y VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; drives own feedback and the output inverter
xfa03n ab0 fa0_y fa0_nq VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives own feedback and the output inverter
xfa03c fa0_nq CKV VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives own feedback and the output inverter
xfe01c fe0_pc CKV VDD VDD sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.548 as=0.548 pd=4.36 ps=4.36 ; full rate: X settles in half a 2 GHz cycle at ss, 3-stack
xfe01ps fe0_ps SYNC fe0_pc VDD sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.548 as=0.548 pd=4.36 ps=4.36 ; off while SYNC pulls X low, 3-stack
xfe01ns fe0_x SYNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; sync set, static
xfe01p0 fe0_x e1 fe0_ps VDD sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.548 as=0.548 pd=4.36 ps=4.36 ; full rate: X settles in half a 2 GHz cycle at ss, 3-stack
xfe01p1 fe0_x a0 fe0_ps VDD sky130_fd_pr__pfet_01v8 w=1.89 l=0.15 ad=0.548 as=0.548 pd=4.36 ps=4.36 ; full rate: X settles in half a 2 GHz cycle at ss, 3-stack
* a0 can fall as late as CKV at the top rate, so this stack keeps CKV at the supply end, where its
* inner nodes stay precharged for X's rise. xfe01k empties them into X's pull-down while CKV is high.
xfe01k fe0_x CKV fe0_ps VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size: empties ps in the 130 ps from CKV rising to a0 falling at ff
xfe01n0 fe0_x e1 fe0_s0 VSS sky130_fd_pr__nfet_01v8 w=1.176 l=0.15 ad=0.341 as=0.341 pd=2.93 ps=2.93 ; full rate: X settles in half a 2 GHz cycle at ss, stacked
xfe01n1 fe0_s0 a0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.176 l=0.15 ad=0.341 as=0.341 pd=2.93 ps=2.93 ; full rate: X settles in half a 2 GHz cycle at ss, stacked
xfe02p fe0_y CKV VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; evaluates Y within 60 ps at ss
xfe02n fe0_y fe0_x fe0_ny VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; evaluates Y within 60 ps at ss
xfe02c fe0_ny CKV VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; evaluates Y within 60 ps at ss
xfe03p eb0 fe0_y VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; drives own feedback and the output inverter
xfe03n eb0 fe0_y fe0_nq VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives own feedback and the output inverter
xfe03c fe0_nq CKV VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives own feedback and the output inverter
xia0n a0 ab0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fans out to cell 2 clocks, about 12 fF
xia0p a0 ab0 VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 ; fans out to cell 2 clocks, about 12 fF
xie0n e0 eb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; two gate loads
xie0p e0 eb0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; two gate loads

* cell 2, 1/2 rate
xsg1na sb1 e1 sg1_s VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; NAND2, fast enough at 1/2 rate
xsg1nb sg1_s N1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; NAND2, fast enough at 1/2 rate
xsg1pa sb1 e1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; NAND2, fast enough at 1/2 rate
xsg1pb sb1 N1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; NAND2, fast enough at 1/2 rate
xfa11c fa1_x a0 fa1_pc VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; toggle at 1/2 rate
xfa11p0 fa1_pc ab1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; toggle at 1/2 rate
xfa11p1 fa1_pc sb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; toggle at 1/2 rate
xfa11n0 fa1_x ab1 fa1_s0 VSS sky130_fd_pr__nfet_01v8 w=0.896 l=0.15 ad=0.26 as=0.26 pd=2.37 ps=2.37 ; toggle at 1/2 rate, stacked
xfa11n1 fa1_s0 sb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.896 l=0.15 ad=0.26 as=0.26 pd=2.37 ps=2.37 ; toggle at 1/2 rate, stacked
xfa12p fa1_y a0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; Y at 1/2 rate
xfa12n fa1_y fa1_x fa1_ny VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; Y at 1/2 rate
xfa12c fa1_ny a0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; Y at 1/2 rate
xfa13p ab1 fa1_y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; QB at 1/2 rate
xfa13n ab1 fa1_y fa1_nq VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; QB at 1/2 rate
xfa13c fa1_nq a0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; QB at 1/2 rate
xfa1rqb ab1 SYNCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; reset: clock held low, output stage floats
xfe11c fe1_x a0 fe1_pc VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; mod at 1/2 rate
xfe11p0 fe1_pc e2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; mod at 1/2 rate
xfe11p1 fe1_pc a1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; mod at 1/2 rate
xfe11n0 fe1_x e2 fe1_s0 VSS sky130_fd_pr__nfet_01v8 w=0.896 l=0.15 ad=0.26 as=0.26 pd=2.37 ps=2.37 ; mod at 1/2 rate, stacked
xfe11n1 fe1_s0 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.896 l=0.15 ad=0.26 as=0.26 pd=2.37 ps=2.37 ; mod at 1/2 rate, stacked
xfe12p fe1_y a0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; Y at 1/2 rate
xfe12n fe1_y fe1_x fe1_ny VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; Y at 1/2 rate
xfe12c fe1_ny a0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; Y at 1/2 rate
xfe13p eb1 fe1_y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; QB at 1/2 rate
xfe13n eb1 fe1_y fe1_nq VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; QB at 1/2 rate
xfe13c fe1_nq a0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; QB at 1/2 rate
xfe1rqb eb1 SYNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; reset: clock held low, output stage floats
xia1n a1 ab1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; clock of the next cell, about 9 fF
xia1p a1 ab1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; clock of the next cell, about 9 fF
xie1n e1 eb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, two gate loads
xie1p e1 eb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; min size, two gate loads

* cell 3, 1/4 rate
xsg2na sb2 e2 sg2_s VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; NAND2, fast enough at 1/2 rate
xsg2nb sg2_s N2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; NAND2, fast enough at 1/2 rate
xsg2pa sb2 e2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; NAND2, fast enough at 1/2 rate
xsg2pb sb2 N2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; NAND2, fast enough at 1/2 rate
xfa21c fa2_x a1 fa2_pc VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; toggle at 1/4 rate
xfa21p0 fa2_pc ab2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; toggle at 1/4 rate
xfa21p1 fa2_pc sb2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; toggle at 1/4 rate
xfa21n0 fa2_x ab2 fa2_s0 VSS sky130_fd_pr__nfet_01v8 w=0.896 l=0.15 ad=0.26 as=0.26 pd=2.37 ps=2.37 ; toggle at 1/4 rate, stacked
xfa21n1 fa2_s0 sb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.896 l=0.15 ad=0.26 as=0.26 pd=2.37 ps=2.37 ; toggle at 1/4 rate, stacked
xfa22p fa2_y a1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; Y at 1/4 rate
xfa22n fa2_y fa2_x fa2_ny VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; Y at 1/4 rate
xfa22c fa2_ny a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; Y at 1/4 rate
xfa23p ab2 fa2_y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; QB at 1/4 rate
xfa23n ab2 fa2_y fa2_nq VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; QB at 1/4 rate
xfa23c fa2_nq a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; QB at 1/4 rate
xfa2rqb ab2 SYNCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; reset: clock held low, output stage floats
xfe21c fe2_x a1 fe2_pc VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; mod at 1/4 rate
xfe21p0 fe2_pc e3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; mod at 1/4 rate
xfe21p1 fe2_pc a2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; mod at 1/4 rate
xfe21n0 fe2_x e3 fe2_s0 VSS sky130_fd_pr__nfet_01v8 w=0.896 l=0.15 ad=0.26 as=0.26 pd=2.37 ps=2.37 ; mod at 1/4 rate, stacked
xfe21n1 fe2_s0 a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.896 l=0.15 ad=0.26 as=0.26 pd=2.37 ps=2.37 ; mod at 1/4 rate, stacked
xfe22p fe2_y a1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; Y at 1/4 rate
xfe22n fe2_y fe2_x fe2_ny VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; Y at 1/4 rate
xfe22c fe2_ny a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; Y at 1/4 rate
xfe23p eb2 fe2_y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; QB at 1/4 rate
xfe23n eb2 fe2_y fe2_nq VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; QB at 1/4 rate
xfe23c fe2_nq a1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; QB at 1/4 rate
xfe2rqb eb2 SYNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; reset: clock held low, output stage floats
xia2n a2 ab2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; clock of the next cell, about 9 fF
xia2p a2 ab2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; clock of the next cell, about 9 fF
xie2n e2 eb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, two gate loads
xie2p e2 eb2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; min size, two gate loads

* cell 4, 1/8 rate
xsg3na sb3 e3 sg3_s VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; NAND2, fast enough at 1/2 rate
xsg3nb sg3_s N3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; NAND2, fast enough at 1/2 rate
xsg3pa sb3 e3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; NAND2, fast enough at 1/2 rate
xsg3pb sb3 N3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; NAND2, fast enough at 1/2 rate
xfa31c fa3_x a2 fa3_pc VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; toggle at 1/8 rate
xfa31p0 fa3_pc ab3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; toggle at 1/8 rate
xfa31p1 fa3_pc sb3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; toggle at 1/8 rate
xfa31n0 fa3_x ab3 fa3_s0 VSS sky130_fd_pr__nfet_01v8 w=0.588 l=0.15 ad=0.171 as=0.171 pd=1.76 ps=1.76 ; toggle at 1/8 rate, stacked
xfa31n1 fa3_s0 sb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.588 l=0.15 ad=0.171 as=0.171 pd=1.76 ps=1.76 ; toggle at 1/8 rate, stacked
xfa32p fa3_y a2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; Y at 1/8 rate
xfa32n fa3_y fa3_x fa3_ny VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; Y at 1/8 rate
xfa32c fa3_ny a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; Y at 1/8 rate
xfa33p ab3 fa3_y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; QB at 1/8 rate
xfa33n ab3 fa3_y fa3_nq VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; QB at 1/8 rate
xfa33c fa3_nq a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; QB at 1/8 rate
xfa3rqb ab3 SYNCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; reset: clock held low, output stage floats
xfe31c fe3_x a2 fe3_pc VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; mod at 1/8 rate
xfe31p0 fe3_pc a3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; mod at 1/8 rate
xfe31n0 fe3_x a3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; mod at 1/8 rate
xfe32p fe3_y a2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; Y at 1/8 rate
xfe32n fe3_y fe3_x fe3_ny VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; Y at 1/8 rate
xfe32c fe3_ny a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; Y at 1/8 rate
xfe33p eb3 fe3_y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; QB at 1/8 rate
xfe33n eb3 fe3_y fe3_nq VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; QB at 1/8 rate
xfe33c fe3_nq a2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; QB at 1/8 rate
xfe3rqb eb3 SYNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; reset: clock held low, output stage floats
xia3n a3 ab3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, two gate loads
xia3p a3 ab3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; min size, two gate loads
xie3n e3 eb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, two gate loads
xie3p e3 eb3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; min size, two gate loads

* restart mask, set by SYNC and cleared once e2 falls
xmln1 m eb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; NOR latch, static, min size
xmln2 m mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; NOR latch, static, min size
xmlp1 ml_s1 eb2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; NOR latch pull-up, 2-stack
xmlp2 m mb ml_s1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; NOR latch pull-up, 2-stack
xmln3 mb SYNC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; NOR latch, static, min size
xmln4 mb m VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; NOR latch, static, min size
xmlp3 ml_s2 SYNC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; NOR latch pull-up, 2-stack
xmlp4 mb m ml_s2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; NOR latch pull-up, 2-stack

* pipeline flop on a0, then retiming flop on CKV
xfq1c fq_x a0 fq_pc VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; samples e2 two CKV cycles after it moves
xfq1p0 fq_pc e2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; samples e2 two CKV cycles after it moves
xfq1p1 fq_pc mb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; samples e2 two CKV cycles after it moves
xfq1n0 fq_x e2 fq_s0 VSS sky130_fd_pr__nfet_01v8 w=0.896 l=0.15 ad=0.26 as=0.26 pd=2.37 ps=2.37 ; samples e2 two CKV cycles after it moves, stacked
xfq1n1 fq_s0 mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.896 l=0.15 ad=0.26 as=0.26 pd=2.37 ps=2.37 ; samples e2 two CKV cycles after it moves, stacked
xfq2p fq_y a0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; Y at 1/2 rate
xfq2n fq_y fq_x fq_ny VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; Y at 1/2 rate
xfq2c fq_ny a0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; Y at 1/2 rate
xfq3p qb2 fq_y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; QB at 1/2 rate
xfq3n qb2 fq_y fq_nq VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; QB at 1/2 rate
xfq3c fq_nq a0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; QB at 1/2 rate
xfqrqb qb2 SYNCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; reset: clock held low, output stage floats
xiqn q2 qb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; feeds the full-rate retiming flop
xiqp q2 qb2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; feeds the full-rate retiming flop
xfr1c fr_x CKV fr_pc VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; full rate: X settles in half a 2 GHz cycle at ss
xfr1p0 fr_pc q2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; full rate: X settles in half a 2 GHz cycle at ss
xfr1n0 fr_x q2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; full rate: X settles in half a 2 GHz cycle at ss
xfr2p fr_y CKV VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; evaluates Y within 60 ps at ss
xfr2n fr_y fr_x fr_ny VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; evaluates Y within 60 ps at ss
xfr2c fr_ny CKV VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; evaluates Y within 60 ps at ss
xfr3p rb fr_y VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; drives own feedback and the output inverter
xfr3n rb fr_y fr_nq VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives own feedback and the output inverter
xfr3c fr_nq CKV VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives own feedback and the output inverter
xio1n DIV rb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the PFD input and 20 fF of wire in 40 ps
xio1p DIV rb VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; drives the PFD input and 20 fF of wire in 40 ps

* wire load
Cw_SYNCB SYNCB VSS 6f ; wire load
Cw_a0 a0 VSS 3.75f ; wire load
Cw_a1 a1 VSS 3.75f ; wire load
Cw_a2 a2 VSS 3.75f ; wire load
Cw_a3 a3 VSS 0.9f ; wire load
Cw_ab0 ab0 VSS 1.5f ; wire load
Cw_ab1 ab1 VSS 0.9f ; wire load
Cw_ab2 ab2 VSS 0.9f ; wire load
Cw_ab3 ab3 VSS 0.9f ; wire load
Cw_e0 e0 VSS 1.5f ; wire load
Cw_e1 e1 VSS 0.9f ; wire load
Cw_e2 e2 VSS 1.5f ; wire load
Cw_e3 e3 VSS 0.9f ; wire load
Cw_eb0 eb0 VSS 0.9f ; wire load
Cw_eb1 eb1 VSS 0.9f ; wire load
Cw_eb2 eb2 VSS 1.5f ; wire load
Cw_eb3 eb3 VSS 0.9f ; wire load
Cw_fa0_nq fa0_nq VSS 0.15f ; wire load
Cw_fa0_ny fa0_ny VSS 0.15f ; wire load
Cw_fa0_pc fa0_pc VSS 0.15f ; wire load
Cw_fa0_s0 fa0_s0 VSS 0.15f ; wire load
Cw_fa0_x fa0_x VSS 0.9f ; wire load
Cw_fa0_y fa0_y VSS 0.9f ; wire load
Cw_fa1_nq fa1_nq VSS 0.15f ; wire load
Cw_fa1_ny fa1_ny VSS 0.15f ; wire load
Cw_fa1_pc fa1_pc VSS 0.15f ; wire load
Cw_fa1_s0 fa1_s0 VSS 0.15f ; wire load
Cw_fa1_x fa1_x VSS 0.9f ; wire load
Cw_fa1_y fa1_y VSS 0.9f ; wire load
Cw_fa2_nq fa2_nq VSS 0.15f ; wire load
Cw_fa2_ny fa2_ny VSS 0.15f ; wire load
Cw_fa2_pc fa2_pc VSS 0.15f ; wire load
Cw_fa2_s0 fa2_s0 VSS 0.15f ; wire load
Cw_fa2_x fa2_x VSS 0.9f ; wire load
Cw_fa2_y fa2_y VSS 0.9f ; wire load
Cw_fa3_nq fa3_nq VSS 0.15f ; wire load
Cw_fa3_ny fa3_ny VSS 0.15f ; wire load
Cw_fa3_pc fa3_pc VSS 0.15f ; wire load
Cw_fa3_s0 fa3_s0 VSS 0.15f ; wire load
Cw_fa3_x fa3_x VSS 0.9f ; wire load
Cw_fa3_y fa3_y VSS 0.9f ; wire load
Cw_fe0_nq fe0_nq VSS 0.15f ; wire load
Cw_fe0_ny fe0_ny VSS 0.15f ; wire load
Cw_fe0_pc fe0_pc VSS 0.15f ; wire load
Cw_fe0_ps fe0_ps VSS 0.15f ; wire load
Cw_fe0_s0 fe0_s0 VSS 0.15f ; wire load
Cw_fe0_x fe0_x VSS 0.9f ; wire load
Cw_fe0_y fe0_y VSS 0.9f ; wire load
Cw_fe1_nq fe1_nq VSS 0.15f ; wire load
Cw_fe1_ny fe1_ny VSS 0.15f ; wire load
Cw_fe1_pc fe1_pc VSS 0.15f ; wire load
Cw_fe1_s0 fe1_s0 VSS 0.15f ; wire load
Cw_fe1_x fe1_x VSS 0.9f ; wire load
Cw_fe1_y fe1_y VSS 0.9f ; wire load
Cw_fe2_nq fe2_nq VSS 0.15f ; wire load
Cw_fe2_ny fe2_ny VSS 0.15f ; wire load
Cw_fe2_pc fe2_pc VSS 0.15f ; wire load
Cw_fe2_s0 fe2_s0 VSS 0.15f ; wire load
Cw_fe2_x fe2_x VSS 0.9f ; wire load
Cw_fe2_y fe2_y VSS 0.9f ; wire load
Cw_fe3_nq fe3_nq VSS 0.15f ; wire load
Cw_fe3_ny fe3_ny VSS 0.15f ; wire load
Cw_fe3_pc fe3_pc VSS 0.15f ; wire load
Cw_fe3_x fe3_x VSS 0.9f ; wire load
Cw_fe3_y fe3_y VSS 0.9f ; wire load
Cw_fq_nq fq_nq VSS 0.15f ; wire load
Cw_fq_ny fq_ny VSS 0.15f ; wire load
Cw_fq_pc fq_pc VSS 0.15f ; wire load
Cw_fq_s0 fq_s0 VSS 0.15f ; wire load
Cw_fq_x fq_x VSS 0.9f ; wire load
Cw_fq_y fq_y VSS 0.9f ; wire load
Cw_fr_nq fr_nq VSS 0.15f ; wire load
Cw_fr_ny fr_ny VSS 0.15f ; wire load
Cw_fr_pc fr_pc VSS 0.15f ; wire load
Cw_fr_x fr_x VSS 0.9f ; wire load
Cw_fr_y fr_y VSS 0.9f ; wire load
Cw_m m VSS 1.5f ; wire load
Cw_mb mb VSS 1.5f ; wire load
Cw_ml_s1 ml_s1 VSS 0.15f ; wire load
Cw_ml_s2 ml_s2 VSS 0.15f ; wire load
Cw_q2 q2 VSS 1.5f ; wire load
Cw_qb2 qb2 VSS 0.9f ; wire load
Cw_rb rb VSS 1.5f ; wire load
Cw_sb0 sb0 VSS 1.5f ; wire load
Cw_sb1 sb1 VSS 0.9f ; wire load
Cw_sb2 sb2 VSS 0.9f ; wire load
Cw_sb3 sb3 VSS 0.9f ; wire load
Cw_sg0_s sg0_s VSS 0.15f ; wire load
Cw_sg0_t sg0_t VSS 0.15f ; wire load
Cw_sg1_s sg1_s VSS 0.15f ; wire load
Cw_sg2_s sg2_s VSS 0.15f ; wire load
Cw_sg3_s sg3_s VSS 0.15f ; wire load
.ends
