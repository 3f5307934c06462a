* fcount: gated 12-bit ripple counter, two TSPC stages then kit flops
.subckt fcount VDD VSS CKV WIN CLR COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0

* CLR must be asserted only while WIN is low and the gate has closed (three CKV cycles), because
* the first stage is reset with its clock low and the second with its clock high.

* gate
xgate VDD VSS CKV WIN VDD ckg gate_ack clkgate
xclrb CLR VSS VSS VDD VDD clrb sky130_fd_sc_hd__inv_4 ; ten RESET_B pins and the TSPC resets, about 45 fF

* bit 0, full rate
xt01c t0_pc ckg VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; toggles at 2 GHz at ff
xt01p t0_x qb0 t0_pc VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; toggles at 2 GHz at ff
xt01n t0_x qb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; toggles at 2 GHz at ff
xt02p t0_y ckg VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; toggles at 2 GHz at ff
xt02n t0_y t0_x t0_ny VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; toggles at 2 GHz at ff
xt02c t0_ny ckg VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; toggles at 2 GHz at ff
xt03p qb0 t0_y VDD VDD sky130_fd_pr__pfet_01v8 w=1.6758 l=0.15 ad=0.486 as=0.486 pd=3.93 ps=3.93 ; toggles at 2 GHz at ff
xt03n qb0 t0_y t0_nq VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; toggles at 2 GHz at ff
xt03c t0_nq ckg VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; toggles at 2 GHz at ff
xt0r qb0 clrb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; reset: clock low, output stage floats
xi0n COUNT0 qb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, one clock pin and the output
xi0p COUNT0 qb0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; min size, one clock pin and the output

* bit 1, half rate
xt11c t1_pc qb0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; toggles at 1 GHz at ff
xt11p t1_x qb1 t1_pc VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; toggles at 1 GHz at ff
xt11n t1_x qb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; toggles at 1 GHz at ff
xt12p t1_y qb0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; toggles at 1 GHz at ff
xt12n t1_y t1_x t1_ny VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; toggles at 1 GHz at ff
xt12c t1_ny qb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; toggles at 1 GHz at ff
xt13p qb1 t1_y VDD VDD sky130_fd_pr__pfet_01v8 w=1.1172 l=0.15 ad=0.324 as=0.324 pd=2.81 ps=2.81 ; toggles at 1 GHz at ff
xt13n qb1 t1_y t1_nq VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; toggles at 1 GHz at ff
xt13c t1_nq qb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; toggles at 1 GHz at ff
xt1r t1_y CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; reset: clock high, Y has no precharge
xi1n COUNT1 qb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, output only
xi1p COUNT1 qb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; min size, output only

* bits 2 to 11, kit flops
xb2 qb1 qn2 clrb VSS VSS VDD VDD COUNT2 qn2 sky130_fd_sc_hd__dfrbp_1 ; at most 500 MHz here
xb3 qn2 qn3 clrb VSS VSS VDD VDD COUNT3 qn3 sky130_fd_sc_hd__dfrbp_1 ; at most 500 MHz here
xb4 qn3 qn4 clrb VSS VSS VDD VDD COUNT4 qn4 sky130_fd_sc_hd__dfrbp_1 ; at most 500 MHz here
xb5 qn4 qn5 clrb VSS VSS VDD VDD COUNT5 qn5 sky130_fd_sc_hd__dfrbp_1 ; at most 500 MHz here
xb6 qn5 qn6 clrb VSS VSS VDD VDD COUNT6 qn6 sky130_fd_sc_hd__dfrbp_1 ; at most 500 MHz here
xb7 qn6 qn7 clrb VSS VSS VDD VDD COUNT7 qn7 sky130_fd_sc_hd__dfrbp_1 ; at most 500 MHz here
xb8 qn7 qn8 clrb VSS VSS VDD VDD COUNT8 qn8 sky130_fd_sc_hd__dfrbp_1 ; at most 500 MHz here
xb9 qn8 qn9 clrb VSS VSS VDD VDD COUNT9 qn9 sky130_fd_sc_hd__dfrbp_1 ; at most 500 MHz here
xb10 qn9 qn10 clrb VSS VSS VDD VDD COUNT10 qn10 sky130_fd_sc_hd__dfrbp_1 ; at most 500 MHz here
xb11 qn10 qn11 clrb VSS VSS VDD VDD COUNT11 qn11 sky130_fd_sc_hd__dfrbp_1 ; at most 500 MHz here

* wire load
Cw_ckg ckg VSS 2.25f ; wire load
Cw_gate_ack gate_ack VSS 0.45f ; wire load
Cw_clrb clrb VSS 12f ; wire load
Cw_qb0 qb0 VSS 0.9f ; wire load
Cw_qb1 qb1 VSS 0.9f ; wire load
Cw_qn10 qn10 VSS 0.9f ; wire load
Cw_qn11 qn11 VSS 0.9f ; wire load
Cw_qn2 qn2 VSS 0.9f ; wire load
Cw_qn3 qn3 VSS 0.9f ; wire load
Cw_qn4 qn4 VSS 0.9f ; wire load
Cw_qn5 qn5 VSS 0.9f ; wire load
Cw_qn6 qn6 VSS 0.9f ; wire load
Cw_qn7 qn7 VSS 0.9f ; wire load
Cw_qn8 qn8 VSS 0.9f ; wire load
Cw_qn9 qn9 VSS 0.9f ; wire load
Cw_t0_nq t0_nq VSS 0.15f ; wire load
Cw_t0_ny t0_ny VSS 0.15f ; wire load
Cw_t0_pc t0_pc VSS 0.15f ; wire load
Cw_t0_x t0_x VSS 0.9f ; wire load
Cw_t0_y t0_y VSS 0.9f ; wire load
Cw_t1_nq t1_nq VSS 0.15f ; wire load
Cw_t1_ny t1_ny VSS 0.15f ; wire load
Cw_t1_pc t1_pc VSS 0.15f ; wire load
Cw_t1_x t1_x VSS 0.9f ; wire load
Cw_t1_y t1_y VSS 0.9f ; wire load
.ends
