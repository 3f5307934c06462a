* sarlogic: self-timed 7-step SAR sequencer and CDAC reset
.subckt sarlogic VDD VSS START OUTP OUTN RDY CLKC B6 B5 B4 B3 B2 B1 B0 RST CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 EOC

* token back to bit 6 while START is high
xist START VSS VSS VDD VDD STARTB sky130_fd_sc_hd__inv_4
* _4: STARTB clears fifteen flops and latches
xirs RST VSS VSS VDD VDD RSTB sky130_fd_sc_hd__inv_1
xrun VDD START RSTB VSS VSS VDD VDD RUN sky130_fd_sc_hd__dlrtp_4
* _4: RUN fans out to seven DAC gates and must be up before START falls
xirn RUN VSS VSS VDD VDD RUNB sky130_fd_sc_hd__inv_1

* token chain, one step a decision
xt6 RDY VSS STARTB VSS VSS VDD VDD T6 sky130_fd_sc_hd__dfstp_2
* the only token flop that sets; _2 is its smallest size with a fast Q
xt5 RDY T6 STARTB VSS VSS VDD VDD T5 sky130_fd_sc_hd__dfrtp_1
xt4 RDY T5 STARTB VSS VSS VDD VDD T4 sky130_fd_sc_hd__dfrtp_1
xt3 RDY T4 STARTB VSS VSS VDD VDD T3 sky130_fd_sc_hd__dfrtp_1
xt2 RDY T3 STARTB VSS VSS VDD VDD T2 sky130_fd_sc_hd__dfrtp_1
xt1 RDY T2 STARTB VSS VSS VDD VDD T1 sky130_fd_sc_hd__dfrtp_1
xt0 RDY T1 STARTB VSS VSS VDD VDD T0 sky130_fd_sc_hd__dfrtp_1

* end of conversion; cleared only by the next START, so it doubles as EOC
xtd RDY T0 STARTB VSS VSS VDD VDD EOC DONEB sky130_fd_sc_hd__dfrbp_1

* decisions; a latch is open while its bit is on trial, closes as the token moves on,
* and holds the code until the next START
xq6 OUTP T6 STARTB VSS VSS VDD VDD CODE6 sky130_fd_sc_hd__dlrtp_1
xq5 OUTP T5 STARTB VSS VSS VDD VDD CODE5 sky130_fd_sc_hd__dlrtp_1
xq4 OUTP T4 STARTB VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__dlrtp_1
xq3 OUTP T3 STARTB VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__dlrtp_1
xq2 OUTP T2 STARTB VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__dlrtp_1
xq1 OUTP T1 STARTB VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__dlrtp_1
xq0 OUTP T0 STARTB VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__dlrtp_1

* DAC bits: on trial, or kept while converting; the reset code 1000000 otherwise.
* Bit 6 takes its reset value from RUNB, not from its token: a token set by RST would
* reopen the bit 6 latch after the conversion and overwrite CODE6 with the last decision.
xb6n CODE6 T6 RUNB VSS VSS VDD VDD B6N sky130_fd_sc_hd__nor3_2
xb6 B6N VSS VSS VDD VDD B6 sky130_fd_sc_hd__inv_4
* or3_4 took 350 ps to drop B6 because its one-unit NOR stack drives four inverters.
* Split into nor3_2 and inv_4 it takes 260 ps.
xb5 CODE5 RUN T5 VSS VSS VDD VDD B5 sky130_fd_sc_hd__a21o_4
* _4 and _2 for the 18 um and 9 um bottom-plate drivers of bits 5 and 4
xb4 CODE4 RUN T4 VSS VSS VDD VDD B4 sky130_fd_sc_hd__a21o_2
xb3 CODE3 RUN T3 VSS VSS VDD VDD B3 sky130_fd_sc_hd__a21o_1
xb2 CODE2 RUN T2 VSS VSS VDD VDD B2 sky130_fd_sc_hd__a21o_1
xb1 CODE1 RUN T1 VSS VSS VDD VDD B1 sky130_fd_sc_hd__a21o_1
xb0 CODE0 RUN T0 VSS VSS VDD VDD B0 sky130_fd_sc_hd__a21o_1

* comparator clock; RDYD holds the next evaluation until the DAC has settled
xrdd RDY VSS VSS VDD VDD RDYD sky130_fd_sc_hd__clkdlybuf4s15_1
* 150 ps at tt, tracks the token flop and a21o delay over corners
xstp RUN DONEB STARTB VSS VSS VDD VDD STOPB sky130_fd_sc_hd__nand3_1
xclk RDY RDYD STOPB VSS VSS VDD VDD CLKC sky130_fd_sc_hd__nor3_4
* _4: three series PMOS must still lift the comparator clock in 60 ps

* CDAC reset pulse, about 1.5 ns, after the last decision
xrst EOC VDD RSTEND VSS VSS VDD VDD RST sky130_fd_sc_hd__dfrtp_2
* _2: RST drives 10 um of reset switches and the pump gate logic
xw1 RST VSS VSS VDD VDD RW1 sky130_fd_sc_hd__clkdlybuf4s50_1
xw2 RW1 VSS VSS VDD VDD RW2 sky130_fd_sc_hd__clkdlybuf4s50_1
xw3 RW2 VSS VSS VDD VDD RW3 sky130_fd_sc_hd__clkdlybuf4s50_1
xwi RW3 VSS VSS VDD VDD RSTEND sky130_fd_sc_hd__inv_1

* wire load
Cw_RUNB RUNB VSS 1.5f
Cw_B6N B6N VSS 1.5f
Cw_STARTB STARTB VSS 12f
Cw_RSTB RSTB VSS 1.5f
Cw_RUN RUN VSS 9f
Cw_T6 T6 VSS 4.5f
Cw_T5 T5 VSS 4.5f
Cw_T4 T4 VSS 4.5f
Cw_T3 T3 VSS 4.5f
Cw_T2 T2 VSS 4.5f
Cw_T1 T1 VSS 4.5f
Cw_T0 T0 VSS 4.5f
Cw_DONEB DONEB VSS 3f
Cw_RDYD RDYD VSS 1.5f
Cw_STOPB STOPB VSS 1.5f
Cw_RW1 RW1 VSS 1.5f
Cw_RW2 RW2 VSS 1.5f
Cw_RW3 RW3 VSS 1.5f
Cw_RSTEND RSTEND VSS 1.5f
.ends sarlogic
