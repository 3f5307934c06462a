* cpbias: switched-capacitor pump reference, I_cp/10 = C_sc (VDD/2) f_ref
.subckt cpbias VDD VSS EN REF IB_IN IB_CP

* non-overlapping phases: P1 charges C_sc to VDD, P2 dumps it into X
xgate REF EN VSS VSS VDD VDD REFB sky130_fd_sc_hd__nand2_1
xbuf REFB VSS VSS VDD VDD REFA sky130_fd_sc_hd__inv_1
xnor1 REFB P2D VSS VSS VDD VDD P1 sky130_fd_sc_hd__nor2_1
xnor2 REFA P1D VSS VSS VDD VDD P2 sky130_fd_sc_hd__nor2_1
xd1a P1 VSS VSS VDD VDD P1B sky130_fd_sc_hd__inv_1
xd1b P1B VSS VSS VDD VDD P1D sky130_fd_sc_hd__inv_1
xd2a P2 VSS VSS VDD VDD P2B sky130_fd_sc_hd__inv_1
xd2b P2B VSS VSS VDD VDD P2D sky130_fd_sc_hd__inv_1
xenb EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1

* switched capacitor, 320 CDAC units
xcsc T VSS sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=320
* the CDAC's own 3.5 fF unit; 320 units and the pump's 1:10 give t_res = T_ref/1600
xsw1 T P1B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 1 kOhm, 1.1 ns on 1.12 pF: settles 8 tau in the half period
xsw2n T P2 X VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt: at 0.9 V with body effect the 01v8 pair barely conducts and leaves 7 % of the charge behind
xsw2p T P2B X VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* pairs with xsw2n; the lvt pfet has no bin below L 0.35
xcx X VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4
* 5 pF hold: 170 mV ripple, and the charge error is second order in C_sc/C_x (0.5 %)

* VDD/2 reference
xdivp VDT ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 1 kOhm against 600 kOhm of string
xrd1 VDT VH VSS sky130_fd_pr__res_high_po_0p69 l=637
* 300 kOhm, 3 uA through the string
xrd2 VH VDB VSS sky130_fd_pr__res_high_po_0p69 l=637
* matched to xrd1
xdivn VDB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* roughly matches xdivp's resistance so VH stays at half
xch VH VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=2
* 2.5 pF: 400 kHz pole on the string noise

* error amplifier, X above VH raises G
xmin IB_IN IB_IN VSS VSS sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
* gm/ID 10 at 20 uA, tables/gmid_nfet_01v8_tt.csv
xmt TS IB_IN VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=1 ad=0.61 as=0.61 pd=4.78 ps=4.78
* half of xmin, 10 uA
xmte TAIL EN TS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* enable, 20 mV drop
xmi1 D1 X TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt leaves 0.3 V for the tail at a 0.86 V input; gm/ID near 10
xmi2 G VH TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matched to xmi1
xml1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gm/ID 10 at 5 uA, tables/gmid_pfet_01v8_tt.csv
xml2 G D1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matched to xml1

* loop compensation: dominant pole at G
xrz G GZ VSS sky130_fd_pr__res_high_po_0p69 l=4
* 2 kOhm, zero near 4 MHz
xcc GZ VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=16
* 20 pF. MIM because the kit's nfet shows almost no channel capacitance as a MOS capacitor
xmoff G ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* holds the sinks off while disabled

* loop sink and output sink, degenerated 0.3 V for matching and lower loop gain
xm1 X G S1 VSS sky130_fd_pr__nfet_01v8 w=6.5 l=2 m=2 ad=1.89 as=1.89 pd=13.58 ps=13.58
* gm/ID 8 at 50 uA, tables/gmid_nfet_01v8_tt.csv
xrs1 S1 VSS VSS sky130_fd_pr__res_high_po_1p41 l=26
* 6 kOhm
xm2 IB_CP GF S2 VSS sky130_fd_pr__nfet_01v8 w=6.5 l=2 m=2 ad=1.89 as=1.89 pd=13.58 ps=13.58
* matched to xm1
xrs2 S2 VSS VSS sky130_fd_pr__res_high_po_1p41 l=26
* matched to xrs1

* ripple filter on the output gate
xrf G GF VSS sky130_fd_pr__res_high_po_0p35 l=215
* 200 kOhm
xcf GF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=2
* 2.5 pF, 300 kHz pole: the 50 MHz ripple on G reaches GF 150 times smaller
xmoff2 GF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same

* wire load
Cw_REFB REFB VSS 3f
Cw_REFA REFA VSS 3f
Cw_P1 P1 VSS 3f
Cw_P2 P2 VSS 3f
Cw_P1B P1B VSS 8f
Cw_P2B P2B VSS 8f
Cw_P1D P1D VSS 2f
Cw_P2D P2D VSS 2f
Cw_ENB ENB VSS 12f
Cw_T T VSS 12f
Cw_X X VSS 15f
Cw_VDT VDT VSS 2f
Cw_VH VH VSS 9f
Cw_VDB VDB VSS 2f
Cw_TS TS VSS 2f
Cw_TAIL TAIL VSS 3f
Cw_D1 D1 VSS 3f
Cw_G G VSS 9f
Cw_GZ GZ VSS 6f
Cw_S1 S1 VSS 3f
Cw_S2 S2 VSS 3f
Cw_GF GF VSS 9f
.ends cpbias
