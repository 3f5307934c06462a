* dco: three-stage ring on VREG with a binary bank of parallel rings and switched loads
.subckt dco VREG VSS BAND3 BAND2 BAND1 BAND0 EN P1 P2 P3

* main ring, 23 units, enabled by EN
XMHM1 HM1 ENB VREG VREG sky130_fd_pr__pfet_01v8_lvt W=2.25 L=0.35 m=23 ad=0.653 as=0.653 pd=5.08 ps=5.08 $ header, 2.25x the pull-up: starves lightly, and keeps 1.1 GHz inside band 15 at ss under the 3 fF phase route
XMPM1 P1 P3 HM1 VREG sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 m=23 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt at its minimum L; 2x the NMOS width for equal edges at VREG 1.3 V
XMNM1 P1 P3 FM1 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.3 m=23 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ twice minimum L for flicker; 23 units set band 0 with the bank loads attached
XMFM1 FM1 EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.3 m=23 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ footer on the 1.8 V enable; its fixed drive lowers the VREG gain to about 10 % per 80 mV
XMHM2 HM2 ENB VREG VREG sky130_fd_pr__pfet_01v8_lvt W=2.25 L=0.35 m=23 ad=0.653 as=0.653 pd=5.08 ps=5.08 $ as XMHM1
XMPM2 P2 P1 HM2 VREG sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 m=23 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMPM1
XMNM2 P2 P1 FM2 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.3 m=23 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XMNM1
XMFM2 FM2 EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.3 m=23 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as XMFM1
XMHM3 HM3 ENB VREG VREG sky130_fd_pr__pfet_01v8_lvt W=2.25 L=0.35 m=23 ad=0.653 as=0.653 pd=5.08 ps=5.08 $ as XMHM1
XMPM3 P3 P2 HM3 VREG sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 m=23 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMPM1
XMNM3 P3 P2 FM3 VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.3 m=23 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XMNM1
XMFM3 FM3 EN VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.6 L=0.3 m=23 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as XMFM1

* bank 0, 1 unit
XMHB01 HB01 ENB0 VREG VREG sky130_fd_pr__pfet_01v8_lvt W=2.43 L=0.35 m=1 ad=0.705 as=0.705 pd=5.44 ps=5.44 $ unit is 1.08x a main-ring unit, so 15 units add 70 % drive; header 2.25x its pull-up as the main ring's
XMPB01 P1 P3 HB01 VREG sky130_fd_pr__pfet_01v8_lvt W=1.08 L=0.35 m=1 ad=0.313 as=0.313 pd=2.74 ps=2.74
XMNB01 P1 P3 FB01 VSS sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.3 m=1 ad=0.157 as=0.157 pd=1.66 ps=1.66
XMFB01 FB01 BAND0 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.3 m=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ gate at the 1.8 V band bit, as the main footer
XCB01 P1 CB01 sky130_fd_pr__cap_mim_m3_1 W=1.61 L=1.61 $ 5.2 fF a unit, dropped as the unit turns on so the band steps stay near geometric
XMSB01 CB01 ENB0 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum switch, 0.6 kOhm x 5 fF is far below a stage delay
XMHB02 HB02 ENB0 VREG VREG sky130_fd_pr__pfet_01v8_lvt W=2.43 L=0.35 m=1 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMPB02 P2 P1 HB02 VREG sky130_fd_pr__pfet_01v8_lvt W=1.08 L=0.35 m=1 ad=0.313 as=0.313 pd=2.74 ps=2.74
XMNB02 P2 P1 FB02 VSS sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.3 m=1 ad=0.157 as=0.157 pd=1.66 ps=1.66
XMFB02 FB02 BAND0 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.3 m=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XCB02 P2 CB02 sky130_fd_pr__cap_mim_m3_1 W=1.61 L=1.61
XMSB02 CB02 ENB0 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHB03 HB03 ENB0 VREG VREG sky130_fd_pr__pfet_01v8_lvt W=2.43 L=0.35 m=1 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMPB03 P3 P2 HB03 VREG sky130_fd_pr__pfet_01v8_lvt W=1.08 L=0.35 m=1 ad=0.313 as=0.313 pd=2.74 ps=2.74
XMNB03 P3 P2 FB03 VSS sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.3 m=1 ad=0.157 as=0.157 pd=1.66 ps=1.66
XMFB03 FB03 BAND0 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.3 m=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XCB03 P3 CB03 sky130_fd_pr__cap_mim_m3_1 W=1.61 L=1.61
XMSB03 CB03 ENB0 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 m=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bank 1, 2 units
XMHB11 HB11 ENB1 VREG VREG sky130_fd_pr__pfet_01v8_lvt W=2.43 L=0.35 m=2 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMPB11 P1 P3 HB11 VREG sky130_fd_pr__pfet_01v8_lvt W=1.08 L=0.35 m=2 ad=0.313 as=0.313 pd=2.74 ps=2.74
XMNB11 P1 P3 FB11 VSS sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.3 m=2 ad=0.157 as=0.157 pd=1.66 ps=1.66
XMFB11 FB11 BAND1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.3 m=2 ad=0.189 as=0.189 pd=1.88 ps=1.88
XCB11 P1 CB11 sky130_fd_pr__cap_mim_m3_1 W=3.22 L=1.61
XMSB11 CB11 ENB1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHB12 HB12 ENB1 VREG VREG sky130_fd_pr__pfet_01v8_lvt W=2.43 L=0.35 m=2 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMPB12 P2 P1 HB12 VREG sky130_fd_pr__pfet_01v8_lvt W=1.08 L=0.35 m=2 ad=0.313 as=0.313 pd=2.74 ps=2.74
XMNB12 P2 P1 FB12 VSS sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.3 m=2 ad=0.157 as=0.157 pd=1.66 ps=1.66
XMFB12 FB12 BAND1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.3 m=2 ad=0.189 as=0.189 pd=1.88 ps=1.88
XCB12 P2 CB12 sky130_fd_pr__cap_mim_m3_1 W=3.22 L=1.61
XMSB12 CB12 ENB1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHB13 HB13 ENB1 VREG VREG sky130_fd_pr__pfet_01v8_lvt W=2.43 L=0.35 m=2 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMPB13 P3 P2 HB13 VREG sky130_fd_pr__pfet_01v8_lvt W=1.08 L=0.35 m=2 ad=0.313 as=0.313 pd=2.74 ps=2.74
XMNB13 P3 P2 FB13 VSS sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.3 m=2 ad=0.157 as=0.157 pd=1.66 ps=1.66
XMFB13 FB13 BAND1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.3 m=2 ad=0.189 as=0.189 pd=1.88 ps=1.88
XCB13 P3 CB13 sky130_fd_pr__cap_mim_m3_1 W=3.22 L=1.61
XMSB13 CB13 ENB1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bank 2, 4 units
XMHB21 HB21 ENB2 VREG VREG sky130_fd_pr__pfet_01v8_lvt W=2.43 L=0.35 m=4 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMPB21 P1 P3 HB21 VREG sky130_fd_pr__pfet_01v8_lvt W=1.08 L=0.35 m=4 ad=0.313 as=0.313 pd=2.74 ps=2.74
XMNB21 P1 P3 FB21 VSS sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.3 m=4 ad=0.157 as=0.157 pd=1.66 ps=1.66
XMFB21 FB21 BAND2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.3 m=4 ad=0.189 as=0.189 pd=1.88 ps=1.88
XCB21 P1 CB21 sky130_fd_pr__cap_mim_m3_1 W=6.44 L=1.61
XMSB21 CB21 ENB2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHB22 HB22 ENB2 VREG VREG sky130_fd_pr__pfet_01v8_lvt W=2.43 L=0.35 m=4 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMPB22 P2 P1 HB22 VREG sky130_fd_pr__pfet_01v8_lvt W=1.08 L=0.35 m=4 ad=0.313 as=0.313 pd=2.74 ps=2.74
XMNB22 P2 P1 FB22 VSS sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.3 m=4 ad=0.157 as=0.157 pd=1.66 ps=1.66
XMFB22 FB22 BAND2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.3 m=4 ad=0.189 as=0.189 pd=1.88 ps=1.88
XCB22 P2 CB22 sky130_fd_pr__cap_mim_m3_1 W=6.44 L=1.61
XMSB22 CB22 ENB2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHB23 HB23 ENB2 VREG VREG sky130_fd_pr__pfet_01v8_lvt W=2.43 L=0.35 m=4 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMPB23 P3 P2 HB23 VREG sky130_fd_pr__pfet_01v8_lvt W=1.08 L=0.35 m=4 ad=0.313 as=0.313 pd=2.74 ps=2.74
XMNB23 P3 P2 FB23 VSS sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.3 m=4 ad=0.157 as=0.157 pd=1.66 ps=1.66
XMFB23 FB23 BAND2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.3 m=4 ad=0.189 as=0.189 pd=1.88 ps=1.88
XCB23 P3 CB23 sky130_fd_pr__cap_mim_m3_1 W=6.44 L=1.61
XMSB23 CB23 ENB2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bank 3, 8 units
XMHB31 HB31 ENB3 VREG VREG sky130_fd_pr__pfet_01v8_lvt W=2.43 L=0.35 m=8 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMPB31 P1 P3 HB31 VREG sky130_fd_pr__pfet_01v8_lvt W=1.08 L=0.35 m=8 ad=0.313 as=0.313 pd=2.74 ps=2.74
XMNB31 P1 P3 FB31 VSS sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.3 m=8 ad=0.157 as=0.157 pd=1.66 ps=1.66
XMFB31 FB31 BAND3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.3 m=8 ad=0.189 as=0.189 pd=1.88 ps=1.88
XCB31 P1 CB31 sky130_fd_pr__cap_mim_m3_1 W=12.88 L=1.61
XMSB31 CB31 ENB3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHB32 HB32 ENB3 VREG VREG sky130_fd_pr__pfet_01v8_lvt W=2.43 L=0.35 m=8 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMPB32 P2 P1 HB32 VREG sky130_fd_pr__pfet_01v8_lvt W=1.08 L=0.35 m=8 ad=0.313 as=0.313 pd=2.74 ps=2.74
XMNB32 P2 P1 FB32 VSS sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.3 m=8 ad=0.157 as=0.157 pd=1.66 ps=1.66
XMFB32 FB32 BAND3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.3 m=8 ad=0.189 as=0.189 pd=1.88 ps=1.88
XCB32 P2 CB32 sky130_fd_pr__cap_mim_m3_1 W=12.88 L=1.61
XMSB32 CB32 ENB3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMHB33 HB33 ENB3 VREG VREG sky130_fd_pr__pfet_01v8_lvt W=2.43 L=0.35 m=8 ad=0.705 as=0.705 pd=5.44 ps=5.44
XMPB33 P3 P2 HB33 VREG sky130_fd_pr__pfet_01v8_lvt W=1.08 L=0.35 m=8 ad=0.313 as=0.313 pd=2.74 ps=2.74
XMNB33 P3 P2 FB33 VSS sky130_fd_pr__nfet_01v8_lvt W=0.54 L=0.3 m=8 ad=0.157 as=0.157 pd=1.66 ps=1.66
XMFB33 FB33 BAND3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.65 L=0.3 m=8 ad=0.189 as=0.189 pd=1.88 ps=1.88
XCB33 P3 CB33 sky130_fd_pr__cap_mim_m3_1 W=12.88 L=1.61
XMSB33 CB33 ENB3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

* enables in the VREG domain
XIENB EN VSS VSS VREG VREG ENB sky130_fd_sc_hd__inv_1
XNENB0 BAND0 EN VSS VSS VREG VREG ENB0 sky130_fd_sc_hd__nand2_1
XNENB1 BAND1 EN VSS VSS VREG VREG ENB1 sky130_fd_sc_hd__nand2_1
XNENB2 BAND2 EN VSS VSS VREG VREG ENB2 sky130_fd_sc_hd__nand2_1
XNENB3 BAND3 EN VSS VSS VREG VREG ENB3 sky130_fd_sc_hd__nand2_1

* stop state P1 low, P2 high, P3 low
XMRST1 P1 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, holds a stopped ring
XMRST2 P2 EN VREG VREG sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum; off with EN at 1.8 V above VREG
XMRST3 P3 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XMRST1

* level-shifter input dummy on P3
XMDUMN DUM P3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.3 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copies the lvlshift input inverter (one ring unit) on P1 and P2
XMDUMP DUM P3 VREG VREG sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMDUMN

* wire load
Cw_P1 P1 VSS 7.5f $ 50 um across the bank
Cw_P2 P2 VSS 7.5f
Cw_P3 P3 VSS 7.5f
Cw_ENB ENB VSS 4.5f
Cw_ENB0 ENB0 VSS 4.5f
Cw_ENB1 ENB1 VSS 4.5f
Cw_ENB2 ENB2 VSS 4.5f
Cw_ENB3 ENB3 VSS 4.5f
Cw_DUM DUM VSS 4f
Cw_HM1 HM1 VSS 0.5f
Cw_FM1 FM1 VSS 0.5f
Cw_HM2 HM2 VSS 0.5f
Cw_FM2 FM2 VSS 0.5f
Cw_HM3 HM3 VSS 0.5f
Cw_FM3 FM3 VSS 0.5f
Cw_HB01 HB01 VSS 0.5f
Cw_FB01 FB01 VSS 0.5f
Cw_CB01 CB01 VSS 0.3f
Cw_HB02 HB02 VSS 0.5f
Cw_FB02 FB02 VSS 0.5f
Cw_CB02 CB02 VSS 0.3f
Cw_HB03 HB03 VSS 0.5f
Cw_FB03 FB03 VSS 0.5f
Cw_CB03 CB03 VSS 0.3f
Cw_HB11 HB11 VSS 0.5f
Cw_FB11 FB11 VSS 0.5f
Cw_CB11 CB11 VSS 0.3f
Cw_HB12 HB12 VSS 0.5f
Cw_FB12 FB12 VSS 0.5f
Cw_CB12 CB12 VSS 0.3f
Cw_HB13 HB13 VSS 0.5f
Cw_FB13 FB13 VSS 0.5f
Cw_CB13 CB13 VSS 0.3f
Cw_HB21 HB21 VSS 0.5f
Cw_FB21 FB21 VSS 0.5f
Cw_CB21 CB21 VSS 0.3f
Cw_HB22 HB22 VSS 0.5f
Cw_FB22 FB22 VSS 0.5f
Cw_CB22 CB22 VSS 0.3f
Cw_HB23 HB23 VSS 0.5f
Cw_FB23 FB23 VSS 0.5f
Cw_CB23 CB23 VSS 0.3f
Cw_HB31 HB31 VSS 0.5f
Cw_FB31 FB31 VSS 0.5f
Cw_CB31 CB31 VSS 0.3f
Cw_HB32 HB32 VSS 0.5f
Cw_FB32 FB32 VSS 0.5f
Cw_CB32 CB32 VSS 0.3f
Cw_HB33 HB33 VSS 0.5f
Cw_FB33 FB33 VSS 0.5f
Cw_CB33 CB33 VSS 0.3f
.ends dco
