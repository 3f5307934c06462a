* clkgate: EN synchroniser, low-transparent latch and AND
.subckt clkgate VDD VSS CK EN RSTB CKG ACK

* synchroniser on CK rising
xs1 CK EN RSTB VSS VSS VDD VDD s1 sky130_fd_sc_hd__dfrtp_1 ; kit flop with clear, EN changes at most once in many cycles
xs2 CK s1 rsd VSS VSS VDD VDD s2 sky130_fd_sc_hd__dfrtp_1 ; second stage resolves a metastable s1 within a CK cycle

* late clear of s2
* While CK runs, s2 is cleared through s1 and falls just after a CK rising edge. A direct clear of s2
* can land at the end of a low phase, where the open latch passes a late fall into the next pulse
* and cuts it (a 37 % pulse at 1.1 GHz for RSTB 0.12 ns into a low phase at tt). The direct clear
* therefore comes 5.7 to 9.8 ns after RSTB falls, which only matters with CK stopped, and it is
* released within about 0.2 ns of RSTB rising.
xrsi RSTB VSS VSS VDD VDD rstbn sky130_fd_sc_hd__inv_1 ; drives one small gate
xrsp rsx rstbn VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; recharges rsx in about 0.2 ns, so a short RSTB high pulse restores the full delay
xrsr RSTB rsx VSS sky130_fd_pr__res_high_po_0p35 l=150 ; with xrsc, 7.6 ns from RSTB to rsd at tt, 5.7 at ff, more than two CK cycles
xrsc rsx VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 ; about 50 fF, sets the delay with xrsr
xrsb rsx VSS VSS VDD VDD rsd sky130_fd_sc_hd__buf_1 ; squares the slow RC edge

* latch transparent on CK low, so its output settles before CK rises
* A kit latch takes 425 ps from CK falling at ss, more than half a 1.45 GHz cycle, so this one is
* two clocked stages of our own.
xlci CK VSS VSS VDD VDD ckb sky130_fd_sc_hd__clkinv_1 ; local clock for the latch only
xlp1 lt1 s2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; input stage, 2-stack, settles in 60 ps at ss
xlp2 lb CK lt1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; input stage, 2-stack
xln2 lb ckb lt2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; input stage, 2-stack
xln1 lt2 s2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; input stage, 2-stack
xlp3 en_l lb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; drives the gate's en_l pair and the ACK buffer, about 10 fF
xln3 en_l lb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the gate's en_l pair and the ACK buffer, about 10 fF
xlp4 lt3 en_l VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, min size
xlp5 lb ckb lt3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, min size
xln5 lb CK lt4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, min size
xln4 lt4 en_l VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, min size

* gate state for the DCO enable and the logic
xack en_l VSS VSS VDD VDD ACK sky130_fd_sc_hd__buf_1 ; or2 input and the route to the logic

* gate
xgn1 ckgb CK gs VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2-stack, falls with the same delay as the PMOS rise
xgn2 gs en_l VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2-stack, static input at the bottom
xgp1 ckgb CK VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; sized with xgn3 for equal high and low at CKG
xgp2 ckgb en_l VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds ckgb high while disabled
xgn3 CKG ckgb VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; drives about 30 fF, fanout 4
xgp3 CKG ckgb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 ; 2.5x the NMOS for equal edges

* wire load
Cw_s1 s1 VSS 0.75f ; wire load
Cw_s2 s2 VSS 0.75f ; wire load
Cw_en_l en_l VSS 0.75f ; wire load
Cw_ckb ckb VSS 0.75f ; wire load
Cw_lb lb VSS 0.45f ; wire load
Cw_lt1 lt1 VSS 0.15f ; wire load
Cw_lt2 lt2 VSS 0.15f ; wire load
Cw_lt3 lt3 VSS 0.15f ; wire load
Cw_lt4 lt4 VSS 0.15f ; wire load
Cw_ckgb ckgb VSS 0.75f ; wire load
Cw_gs gs VSS 0.15f ; wire load
Cw_rstbn rstbn VSS 0.45f ; wire load
Cw_rsx rsx VSS 0.45f ; wire load
Cw_rsd rsd VSS 0.75f ; wire load
.ends
