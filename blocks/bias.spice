* bias: beta-multiplier and V_BE-referred currents with filtered output mirrors
.subckt bias VDD VSS EN FAST IB_DAC IB_LDO IB_CP

* enable and filter-bypass logic
xenb EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1
xfastb FAST VSS VSS VDD VDD FASTB sky130_fd_sc_hd__inv_1

* beta multiplier, 10 uA a branch
xmp1 NB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 10 at 0.61 uA/um, tables/gmid_pfet_01v8_tt.csv; L 2 for output resistance
xmp2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same unit as xmp1
xmn1 NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* gm/ID 14 at 1 uA/um, tables/gmid_nfet_01v8_tt.csv
xmn2 PB NB NS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 8x xmn1 for the delta-VGS across rb
xrb NS VSS VSS sky130_fd_pr__res_high_po_1p41 l=38
* sets 10 uA; delta-VGS about 60 mV

* beta multiplier start-up
xms1 SU ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long weak pull-up, about 0.2 uA
xms2 SU NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* outpulls xms1 once NB passes 0.45 V
xms3 PB SU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* kick sized to start the PMOS diode, not to hold it
xms4 SU ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size, holds SU low while disabled

* bandgap-referred current: I = V_BG / R1 per branch (Banba)
xmpa AH PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same unit as the beta multiplier, 10 uA
xmpb BH PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to xmpa
xrsa AH A VSS sky130_fd_pr__res_high_po_1p41 l=88
* level shift of 0.2 V keeps the NMOS pair in saturation at 125 C
xrsb BH B VSS sky130_fd_pr__res_high_po_1p41 l=88
* matched to xrsa
xr1a A VSS VSS sky130_fd_pr__res_high_po_1p41 l=523
* R1, CTAT share of the current
xr1b B VSS VSS sky130_fd_pr__res_high_po_1p41 l=513
* 2 % below xr1a on purpose. With both pnps off, A and B then differ by 10 mV and the
* amplifier raises the current, so the only stable state is the one with the pnps conducting.
xr2 B E2 VSS sky130_fd_pr__res_high_po_1p41 l=58.4
* R2, sets the PTAT share; R1/R2 trimmed for flat V_BG
xq1 VSS VSS A sky130_fd_pr__pnp_05v5_W3p40L3p40
* unit emitter
xq2 VSS VSS E2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8
* 8 units for delta-V_BE = V_T ln 8

* error amplifier: V_BH - V_AH lowers OX and raises PG
xmt TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* one xmn1 unit, 5 uA tail
xmi1 D1 AH TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gm/ID 18, weak inversion; area for 1 mV offset
xmi2 OX BH TAIL VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* matched to xmi1
xml1 D1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID 8 at 2.5 uA, low load gm
xml2 OX D1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched to xml1
xcox OX VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* dominant pole of the bandgap loop, 0.8 pF

* The amplifier drives PG through an NMOS into a PMOS diode: PG sits 1.1 to 1.35 V below VDD,
* lower than a 5-transistor amplifier's output can reach at 1.71 V and -40 C.
xmx PG OX VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
* gm/ID 12 at 5 uA
xmpd PG PG VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* half a branch, 5 uA

* bandgap start-up
xms5 SB ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long weak pull-up, about 0.2 uA
xms6 SB AH VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* AH sits 0.3 V above V_BE, so this stays on at 125 C
xms7 VDD SB OX VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Kicks OX rather than PG: the amplifier alone slews OX at 0.6 V/us from the pnp-off state.
xms8 SB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size, holds SB low while disabled

* shut-down
xme1 PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* min-length switch, leakage only when on
xme2 NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same
xme3 PG EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same
xme6 OX ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same
xme4 PBF EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* long and narrow: at 125 C a min-length switch leaks 10 nA, 6 mV across the filter resistor
xme5 PGF EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* same

* mirror-gate filters, 40 kHz, bypassed while FAST is high
xrfb PB PBF VSS sky130_fd_pr__res_high_po_0p35 l=640
* 600 kOhm
xcfb PBF VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4
* 5 pF
xtfbn PB FAST PBF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bypass gate, a few kOhm against 600 kOhm
xtfbp PB FASTB PBF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same
xrfg PG PGF VSS sky130_fd_pr__res_high_po_0p35 l=640
* 600 kOhm
xcfg PGF VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=4
* 5 pF
xtfgn PG FAST PGF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bypass gate
xtfgp PG FASTB PGF VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* same

* output mirrors, 20 uA each
xmoldo IB_LDO PBF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2x the xmp2 branch
xmocp IB_CP PBF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2x the xmp2 branch
xmodac IB_DAC PGF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2x the xmpa branch

* wire load
Cw_PB PB VSS 9f
Cw_NB NB VSS 6f
Cw_NS NS VSS 2f
Cw_SU SU VSS 2f
Cw_PG PG VSS 9f
Cw_AH AH VSS 5f
Cw_BH BH VSS 5f
Cw_A A VSS 5f
Cw_B B VSS 5f
Cw_E2 E2 VSS 3f
Cw_TAIL TAIL VSS 2f
Cw_D1 D1 VSS 2f
Cw_OX OX VSS 4f
Cw_SB SB VSS 2f
Cw_PBF PBF VSS 15f
Cw_PGF PGF VSS 12f
Cw_ENB ENB VSS 8f
Cw_FASTB FASTB VSS 6f
.ends bias
