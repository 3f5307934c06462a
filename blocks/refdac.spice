* refdac: 7-bit segmented res_high_po string on a bandgap-referred current
.subckt refdac VDD VSS IB_DAC FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 SS2 SS1 SS0 VREF

* bias input and level-shifted PMOS diode
* The diode runs at ten times IB_DAC, so its gm (about 2 mS) slews and settles the 96 pF gate
* filter within a few hundred ns while the bypass is closed.
XMNIN IB_DAC IB_DAC VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ gm/ID 12 at 20 uA, tables/gmid_nfet_01v8_tt.csv; L 2 for mirror accuracy
XMNMIR PGATE IB_DAC VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 m=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 10 units of XMNIN, 200 uA, drain near its Vds
XRSHIFT0 PDIODE PGATE VSS sky130_fd_pr__res_high_po_0p35 l=36 $ ten 35 kOhm units in parallel, 0.7 V at 200 uA: diode Vsd 0.45 V like the sources'
XRSHIFT1 PDIODE PGATE VSS sky130_fd_pr__res_high_po_0p35 l=36
XRSHIFT2 PDIODE PGATE VSS sky130_fd_pr__res_high_po_0p35 l=36
XRSHIFT3 PDIODE PGATE VSS sky130_fd_pr__res_high_po_0p35 l=36
XRSHIFT4 PDIODE PGATE VSS sky130_fd_pr__res_high_po_0p35 l=36
XRSHIFT5 PDIODE PGATE VSS sky130_fd_pr__res_high_po_0p35 l=36
XRSHIFT6 PDIODE PGATE VSS sky130_fd_pr__res_high_po_0p35 l=36
XRSHIFT7 PDIODE PGATE VSS sky130_fd_pr__res_high_po_0p35 l=36
XRSHIFT8 PDIODE PGATE VSS sky130_fd_pr__res_high_po_0p35 l=36
XRSHIFT9 PDIODE PGATE VSS sky130_fd_pr__res_high_po_0p35 l=36
XMPDIODE PDIODE PGATE VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1 m=10 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 10 source units, gm/ID 10 at 20 uA a unit, tables/gmid_pfet_01v8_tt.csv

* gate filter, bypassed while SS is below 7
* SS 7 comes at the end of soft start, after the string has carried its whole current from SS 6
* for over 2 us, so the filter closes on a settled gate and nothing it holds relaxes afterwards.
* On its own the filter takes about 200 us to settle, so VREF is slow after a power-up that
* skips the SS ramp. Operating-point starts are not affected.
XRFILT PGATE PFILT VSS sky130_fd_pr__res_high_po_0p35 l=500 $ 466 kOhm, 3.5 kHz with XMCFILT; half the resistance and twice the capacitance of the first filter, for 15 % less VREF noise at 0.1 MHz
XMCFILT VDD PFILT VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=10 m=120 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 96 pF to VDD, so the sources' Vsg is held and not their gate
XMNBYP PGATE NALL7 PFILT VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bypass, 0.2 kOhm against the diode's 0.5 kOhm; about 2 fC into 96 pF as it opens; no Vds in normal operation, so no leakage
XMPBYP PGATE ALL7 PFILT VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same size, cancels part of XMNBYP's gate charge
XDALL7 SS2 SS1 SS0 VSS VSS VDD VDD NALL7 sky130_fd_sc_hd__nand3_1
XIALL7 NALL7 VSS VSS VDD VDD ALL7 sky130_fd_sc_hd__inv_1

* string current: 21 units, SS0..2 steer 3, 6 and 12 of them into the string or to VSS
* Steering keeps every source on. The 3-unit slice is also on at SS 6, so SS 1 to 6 give 3, 6, 9,
* 12, 15 and 21 units and SS 7 switches no source. A slice's drain swings 1.4 V as it is steered,
* which its gate-drain capacitance couples into the filter, so no slice may move as it closes.
XMPSRC0 SDRAIN0 PFILT VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1 m=3 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 3 of XMPDIODE's units
XMPSRC1 SDRAIN1 PFILT VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1 m=6 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 6 of XMPDIODE's units
XMPSRC2 SDRAIN2 PFILT VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=1 m=12 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 12 of XMPDIODE's units
XMPSTEER0 SDRAIN0 SSB0 TOP VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 10 um, 6 mV at 60 uA, inside the 0.3 V headroom at ss
XMNDUMP0 SDRAIN0 SSB0 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump, any size that sinks the slice
XISSB0 SS1 SS2 SS0 VSS VSS VDD VDD SSB0 sky130_fd_sc_hd__a21oi_1 $ on for SS0 or SS1 and SS2
XMPSTEER1 SDRAIN1 SSB1 TOP VDD sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 20 um, 6 mV at 120 uA, inside the 0.3 V headroom at ss
XMNDUMP1 SDRAIN1 SSB1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump, any size that sinks the slice
XISSB1 SS1 VSS VSS VDD VDD SSB1 sky130_fd_sc_hd__inv_1
XMPSTEER2 SDRAIN2 SSB2 TOP VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ 40 um, 6 mV at 240 uA, inside the 0.3 V headroom at ss
XMNDUMP2 SDRAIN2 SSB2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump, any size that sinks the slice
XISSB2 SS2 VSS VSS VDD VDD SSB2 sky130_fd_sc_hd__inv_1

* string top filter
XMCTOP VSS TOP VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=10 m=120 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 100 pF; shunts the sources' own noise above 0.5 MHz

* base resistor and window: 8 segments, each a 16-unit fine string beside a shunt
XRBASE B0 VSS VSS sky130_fd_pr__res_high_po_2p85 l=25.70 $ 3.04 kOhm sets VREF(0) near 1.28 V and keeps VREF(127) under 1.40 V at ff 125 C; long body like the bias R1
XRSH0_0 B1 B0 VSS sky130_fd_pr__res_high_po_5p73 l=0.9 $ 125 Ohm, 5 in parallel take 98.5 % of the segment current and set the 80 mV window
XRSH0_1 B1 B0 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH0_2 B1 B0 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH0_3 B1 B0 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH0_4 B1 B0 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRF0_0 T0_1 B0 VSS sky130_fd_pr__res_high_po_5p73 l=0.5 $ 101 Ohm unit, tap impedance at most 400 Ohm
XRF0_1 T0_2 T0_1 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF0_2 T0_3 T0_2 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF0_3 T0_4 T0_3 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF0_4 T0_5 T0_4 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF0_5 T0_6 T0_5 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF0_6 T0_7 T0_6 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF0_7 T0_8 T0_7 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF0_8 T0_9 T0_8 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF0_9 T0_10 T0_9 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF0_10 T0_11 T0_10 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF0_11 T0_12 T0_11 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF0_12 T0_13 T0_12 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF0_13 T0_14 T0_13 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF0_14 T0_15 T0_14 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF0_15 B1 T0_15 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRSH1_0 B2 B1 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH1_1 B2 B1 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH1_2 B2 B1 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH1_3 B2 B1 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH1_4 B2 B1 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRF1_0 T1_1 B1 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF1_1 T1_2 T1_1 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF1_2 T1_3 T1_2 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF1_3 T1_4 T1_3 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF1_4 T1_5 T1_4 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF1_5 T1_6 T1_5 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF1_6 T1_7 T1_6 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF1_7 T1_8 T1_7 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF1_8 T1_9 T1_8 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF1_9 T1_10 T1_9 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF1_10 T1_11 T1_10 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF1_11 T1_12 T1_11 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF1_12 T1_13 T1_12 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF1_13 T1_14 T1_13 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF1_14 T1_15 T1_14 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF1_15 B2 T1_15 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRSH2_0 B3 B2 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH2_1 B3 B2 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH2_2 B3 B2 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH2_3 B3 B2 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH2_4 B3 B2 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRF2_0 T2_1 B2 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF2_1 T2_2 T2_1 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF2_2 T2_3 T2_2 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF2_3 T2_4 T2_3 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF2_4 T2_5 T2_4 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF2_5 T2_6 T2_5 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF2_6 T2_7 T2_6 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF2_7 T2_8 T2_7 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF2_8 T2_9 T2_8 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF2_9 T2_10 T2_9 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF2_10 T2_11 T2_10 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF2_11 T2_12 T2_11 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF2_12 T2_13 T2_12 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF2_13 T2_14 T2_13 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF2_14 T2_15 T2_14 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF2_15 B3 T2_15 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRSH3_0 B4 B3 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH3_1 B4 B3 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH3_2 B4 B3 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH3_3 B4 B3 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH3_4 B4 B3 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRF3_0 T3_1 B3 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF3_1 T3_2 T3_1 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF3_2 T3_3 T3_2 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF3_3 T3_4 T3_3 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF3_4 T3_5 T3_4 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF3_5 T3_6 T3_5 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF3_6 T3_7 T3_6 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF3_7 T3_8 T3_7 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF3_8 T3_9 T3_8 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF3_9 T3_10 T3_9 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF3_10 T3_11 T3_10 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF3_11 T3_12 T3_11 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF3_12 T3_13 T3_12 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF3_13 T3_14 T3_13 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF3_14 T3_15 T3_14 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF3_15 B4 T3_15 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRSH4_0 B5 B4 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH4_1 B5 B4 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH4_2 B5 B4 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH4_3 B5 B4 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH4_4 B5 B4 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRF4_0 T4_1 B4 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF4_1 T4_2 T4_1 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF4_2 T4_3 T4_2 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF4_3 T4_4 T4_3 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF4_4 T4_5 T4_4 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF4_5 T4_6 T4_5 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF4_6 T4_7 T4_6 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF4_7 T4_8 T4_7 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF4_8 T4_9 T4_8 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF4_9 T4_10 T4_9 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF4_10 T4_11 T4_10 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF4_11 T4_12 T4_11 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF4_12 T4_13 T4_12 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF4_13 T4_14 T4_13 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF4_14 T4_15 T4_14 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF4_15 B5 T4_15 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRSH5_0 B6 B5 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH5_1 B6 B5 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH5_2 B6 B5 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH5_3 B6 B5 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH5_4 B6 B5 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRF5_0 T5_1 B5 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF5_1 T5_2 T5_1 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF5_2 T5_3 T5_2 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF5_3 T5_4 T5_3 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF5_4 T5_5 T5_4 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF5_5 T5_6 T5_5 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF5_6 T5_7 T5_6 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF5_7 T5_8 T5_7 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF5_8 T5_9 T5_8 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF5_9 T5_10 T5_9 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF5_10 T5_11 T5_10 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF5_11 T5_12 T5_11 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF5_12 T5_13 T5_12 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF5_13 T5_14 T5_13 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF5_14 T5_15 T5_14 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF5_15 B6 T5_15 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRSH6_0 B7 B6 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH6_1 B7 B6 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH6_2 B7 B6 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH6_3 B7 B6 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH6_4 B7 B6 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRF6_0 T6_1 B6 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF6_1 T6_2 T6_1 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF6_2 T6_3 T6_2 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF6_3 T6_4 T6_3 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF6_4 T6_5 T6_4 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF6_5 T6_6 T6_5 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF6_6 T6_7 T6_6 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF6_7 T6_8 T6_7 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF6_8 T6_9 T6_8 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF6_9 T6_10 T6_9 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF6_10 T6_11 T6_10 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF6_11 T6_12 T6_11 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF6_12 T6_13 T6_12 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF6_13 T6_14 T6_13 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF6_14 T6_15 T6_14 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF6_15 B7 T6_15 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRSH7_0 TOP B7 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH7_1 TOP B7 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH7_2 TOP B7 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH7_3 TOP B7 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRSH7_4 TOP B7 VSS sky130_fd_pr__res_high_po_5p73 l=0.9
XRF7_0 T7_1 B7 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF7_1 T7_2 T7_1 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF7_2 T7_3 T7_2 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF7_3 T7_4 T7_3 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF7_4 T7_5 T7_4 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF7_5 T7_6 T7_5 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF7_6 T7_7 T7_6 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF7_7 T7_8 T7_7 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF7_8 T7_9 T7_8 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF7_9 T7_10 T7_9 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF7_10 T7_11 T7_10 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF7_11 T7_12 T7_11 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF7_12 T7_13 T7_12 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF7_13 T7_14 T7_13 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF7_14 T7_15 T7_14 VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRF7_15 TOP T7_15 VSS sky130_fd_pr__res_high_po_5p73 l=0.5

* fine decode, FINE3..0 one-hot
XIFB0 FINE0 VSS VSS VDD VDD FB0 sky130_fd_sc_hd__inv_1
XIFB1 FINE1 VSS VSS VDD VDD FB1 sky130_fd_sc_hd__inv_1
XIFB2 FINE2 VSS VSS VDD VDD FB2 sky130_fd_sc_hd__inv_1
XIFB3 FINE3 VSS VSS VDD VDD FB3 sky130_fd_sc_hd__inv_1
XIFB4 FINE4 VSS VSS VDD VDD FB4 sky130_fd_sc_hd__inv_1
XIFB5 FINE5 VSS VSS VDD VDD FB5 sky130_fd_sc_hd__inv_1
XIFB6 FINE6 VSS VSS VDD VDD FB6 sky130_fd_sc_hd__inv_1
XDF0 FINE0 FINE1 FINE2 FINE3 VSS VSS VDD VDD FS0 sky130_fd_sc_hd__nor4_1
XIFS0 FS0 VSS VSS VDD VDD FSB0 sky130_fd_sc_hd__inv_1
XDF1 FB0 FINE1 FINE2 FINE3 VSS VSS VDD VDD FS1 sky130_fd_sc_hd__nor4_1
XIFS1 FS1 VSS VSS VDD VDD FSB1 sky130_fd_sc_hd__inv_1
XDF2 FINE0 FB1 FINE2 FINE3 VSS VSS VDD VDD FS2 sky130_fd_sc_hd__nor4_1
XIFS2 FS2 VSS VSS VDD VDD FSB2 sky130_fd_sc_hd__inv_1
XDF3 FB0 FB1 FINE2 FINE3 VSS VSS VDD VDD FS3 sky130_fd_sc_hd__nor4_1
XIFS3 FS3 VSS VSS VDD VDD FSB3 sky130_fd_sc_hd__inv_1
XDF4 FINE0 FINE1 FB2 FINE3 VSS VSS VDD VDD FS4 sky130_fd_sc_hd__nor4_1
XIFS4 FS4 VSS VSS VDD VDD FSB4 sky130_fd_sc_hd__inv_1
XDF5 FB0 FINE1 FB2 FINE3 VSS VSS VDD VDD FS5 sky130_fd_sc_hd__nor4_1
XIFS5 FS5 VSS VSS VDD VDD FSB5 sky130_fd_sc_hd__inv_1
XDF6 FINE0 FB1 FB2 FINE3 VSS VSS VDD VDD FS6 sky130_fd_sc_hd__nor4_1
XIFS6 FS6 VSS VSS VDD VDD FSB6 sky130_fd_sc_hd__inv_1
XDF7 FB0 FB1 FB2 FINE3 VSS VSS VDD VDD FS7 sky130_fd_sc_hd__nor4_1
XIFS7 FS7 VSS VSS VDD VDD FSB7 sky130_fd_sc_hd__inv_1
XDF8 FINE0 FINE1 FINE2 FB3 VSS VSS VDD VDD FS8 sky130_fd_sc_hd__nor4_1
XIFS8 FS8 VSS VSS VDD VDD FSB8 sky130_fd_sc_hd__inv_1
XDF9 FB0 FINE1 FINE2 FB3 VSS VSS VDD VDD FS9 sky130_fd_sc_hd__nor4_1
XIFS9 FS9 VSS VSS VDD VDD FSB9 sky130_fd_sc_hd__inv_1
XDF10 FINE0 FB1 FINE2 FB3 VSS VSS VDD VDD FS10 sky130_fd_sc_hd__nor4_1
XIFS10 FS10 VSS VSS VDD VDD FSB10 sky130_fd_sc_hd__inv_1
XDF11 FB0 FB1 FINE2 FB3 VSS VSS VDD VDD FS11 sky130_fd_sc_hd__nor4_1
XIFS11 FS11 VSS VSS VDD VDD FSB11 sky130_fd_sc_hd__inv_1
XDF12 FINE0 FINE1 FB2 FB3 VSS VSS VDD VDD FS12 sky130_fd_sc_hd__nor4_1
XIFS12 FS12 VSS VSS VDD VDD FSB12 sky130_fd_sc_hd__inv_1
XDF13 FB0 FINE1 FB2 FB3 VSS VSS VDD VDD FS13 sky130_fd_sc_hd__nor4_1
XIFS13 FS13 VSS VSS VDD VDD FSB13 sky130_fd_sc_hd__inv_1
XDF14 FINE0 FB1 FB2 FB3 VSS VSS VDD VDD FS14 sky130_fd_sc_hd__nor4_1
XIFS14 FS14 VSS VSS VDD VDD FSB14 sky130_fd_sc_hd__inv_1
XDF15 FB0 FB1 FB2 FB3 VSS VSS VDD VDD FS15 sky130_fd_sc_hd__nor4_1
XIFS15 FS15 VSS VSS VDD VDD FSB15 sky130_fd_sc_hd__inv_1

* coarse decode, FINE6..4 one-hot
XDC0 FINE4 FINE5 FINE6 VSS VSS VDD VDD CS0 sky130_fd_sc_hd__nor3_1
XICS0 CS0 VSS VSS VDD VDD CSB0 sky130_fd_sc_hd__inv_1
XDC1 FB4 FINE5 FINE6 VSS VSS VDD VDD CS1 sky130_fd_sc_hd__nor3_1
XICS1 CS1 VSS VSS VDD VDD CSB1 sky130_fd_sc_hd__inv_1
XDC2 FINE4 FB5 FINE6 VSS VSS VDD VDD CS2 sky130_fd_sc_hd__nor3_1
XICS2 CS2 VSS VSS VDD VDD CSB2 sky130_fd_sc_hd__inv_1
XDC3 FB4 FB5 FINE6 VSS VSS VDD VDD CS3 sky130_fd_sc_hd__nor3_1
XICS3 CS3 VSS VSS VDD VDD CSB3 sky130_fd_sc_hd__inv_1
XDC4 FINE4 FINE5 FB6 VSS VSS VDD VDD CS4 sky130_fd_sc_hd__nor3_1
XICS4 CS4 VSS VSS VDD VDD CSB4 sky130_fd_sc_hd__inv_1
XDC5 FB4 FINE5 FB6 VSS VSS VDD VDD CS5 sky130_fd_sc_hd__nor3_1
XICS5 CS5 VSS VSS VDD VDD CSB5 sky130_fd_sc_hd__inv_1
XDC6 FINE4 FB5 FB6 VSS VSS VDD VDD CS6 sky130_fd_sc_hd__nor3_1
XICS6 CS6 VSS VSS VDD VDD CSB6 sky130_fd_sc_hd__inv_1
XDC7 FB4 FB5 FB6 VSS VSS VDD VDD CS7 sky130_fd_sc_hd__nor3_1
XICS7 CS7 VSS VSS VDD VDD CSB7 sky130_fd_sc_hd__inv_1

* tap switches: fine tap onto its segment line, segment line onto VREF
XMNF0_0 B0 FS0 SEG0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ min width, passes low VREF in soft start
XMPF0_0 B0 FSB0 SEG0 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ 12 um PMOS, 0.5 kOhm at 1.3 V; two in series add 4 nV/sqrt(Hz)
XMNF0_1 T0_1 FS1 SEG0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF0_1 T0_1 FSB1 SEG0 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF0_2 T0_2 FS2 SEG0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF0_2 T0_2 FSB2 SEG0 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF0_3 T0_3 FS3 SEG0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF0_3 T0_3 FSB3 SEG0 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF0_4 T0_4 FS4 SEG0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF0_4 T0_4 FSB4 SEG0 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF0_5 T0_5 FS5 SEG0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF0_5 T0_5 FSB5 SEG0 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF0_6 T0_6 FS6 SEG0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF0_6 T0_6 FSB6 SEG0 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF0_7 T0_7 FS7 SEG0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF0_7 T0_7 FSB7 SEG0 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF0_8 T0_8 FS8 SEG0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF0_8 T0_8 FSB8 SEG0 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF0_9 T0_9 FS9 SEG0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF0_9 T0_9 FSB9 SEG0 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF0_10 T0_10 FS10 SEG0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF0_10 T0_10 FSB10 SEG0 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF0_11 T0_11 FS11 SEG0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF0_11 T0_11 FSB11 SEG0 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF0_12 T0_12 FS12 SEG0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF0_12 T0_12 FSB12 SEG0 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF0_13 T0_13 FS13 SEG0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF0_13 T0_13 FSB13 SEG0 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF0_14 T0_14 FS14 SEG0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF0_14 T0_14 FSB14 SEG0 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF0_15 T0_15 FS15 SEG0 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF0_15 T0_15 FSB15 SEG0 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF1_0 B1 FS0 SEG1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF1_0 B1 FSB0 SEG1 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF1_1 T1_1 FS1 SEG1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF1_1 T1_1 FSB1 SEG1 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF1_2 T1_2 FS2 SEG1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF1_2 T1_2 FSB2 SEG1 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF1_3 T1_3 FS3 SEG1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF1_3 T1_3 FSB3 SEG1 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF1_4 T1_4 FS4 SEG1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF1_4 T1_4 FSB4 SEG1 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF1_5 T1_5 FS5 SEG1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF1_5 T1_5 FSB5 SEG1 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF1_6 T1_6 FS6 SEG1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF1_6 T1_6 FSB6 SEG1 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF1_7 T1_7 FS7 SEG1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF1_7 T1_7 FSB7 SEG1 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF1_8 T1_8 FS8 SEG1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF1_8 T1_8 FSB8 SEG1 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF1_9 T1_9 FS9 SEG1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF1_9 T1_9 FSB9 SEG1 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF1_10 T1_10 FS10 SEG1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF1_10 T1_10 FSB10 SEG1 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF1_11 T1_11 FS11 SEG1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF1_11 T1_11 FSB11 SEG1 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF1_12 T1_12 FS12 SEG1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF1_12 T1_12 FSB12 SEG1 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF1_13 T1_13 FS13 SEG1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF1_13 T1_13 FSB13 SEG1 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF1_14 T1_14 FS14 SEG1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF1_14 T1_14 FSB14 SEG1 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF1_15 T1_15 FS15 SEG1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF1_15 T1_15 FSB15 SEG1 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF2_0 B2 FS0 SEG2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF2_0 B2 FSB0 SEG2 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF2_1 T2_1 FS1 SEG2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF2_1 T2_1 FSB1 SEG2 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF2_2 T2_2 FS2 SEG2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF2_2 T2_2 FSB2 SEG2 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF2_3 T2_3 FS3 SEG2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF2_3 T2_3 FSB3 SEG2 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF2_4 T2_4 FS4 SEG2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF2_4 T2_4 FSB4 SEG2 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF2_5 T2_5 FS5 SEG2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF2_5 T2_5 FSB5 SEG2 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF2_6 T2_6 FS6 SEG2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF2_6 T2_6 FSB6 SEG2 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF2_7 T2_7 FS7 SEG2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF2_7 T2_7 FSB7 SEG2 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF2_8 T2_8 FS8 SEG2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF2_8 T2_8 FSB8 SEG2 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF2_9 T2_9 FS9 SEG2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF2_9 T2_9 FSB9 SEG2 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF2_10 T2_10 FS10 SEG2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF2_10 T2_10 FSB10 SEG2 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF2_11 T2_11 FS11 SEG2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF2_11 T2_11 FSB11 SEG2 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF2_12 T2_12 FS12 SEG2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF2_12 T2_12 FSB12 SEG2 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF2_13 T2_13 FS13 SEG2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF2_13 T2_13 FSB13 SEG2 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF2_14 T2_14 FS14 SEG2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF2_14 T2_14 FSB14 SEG2 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF2_15 T2_15 FS15 SEG2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF2_15 T2_15 FSB15 SEG2 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF3_0 B3 FS0 SEG3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF3_0 B3 FSB0 SEG3 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF3_1 T3_1 FS1 SEG3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF3_1 T3_1 FSB1 SEG3 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF3_2 T3_2 FS2 SEG3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF3_2 T3_2 FSB2 SEG3 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF3_3 T3_3 FS3 SEG3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF3_3 T3_3 FSB3 SEG3 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF3_4 T3_4 FS4 SEG3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF3_4 T3_4 FSB4 SEG3 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF3_5 T3_5 FS5 SEG3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF3_5 T3_5 FSB5 SEG3 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF3_6 T3_6 FS6 SEG3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF3_6 T3_6 FSB6 SEG3 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF3_7 T3_7 FS7 SEG3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF3_7 T3_7 FSB7 SEG3 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF3_8 T3_8 FS8 SEG3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF3_8 T3_8 FSB8 SEG3 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF3_9 T3_9 FS9 SEG3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF3_9 T3_9 FSB9 SEG3 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF3_10 T3_10 FS10 SEG3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF3_10 T3_10 FSB10 SEG3 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF3_11 T3_11 FS11 SEG3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF3_11 T3_11 FSB11 SEG3 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF3_12 T3_12 FS12 SEG3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF3_12 T3_12 FSB12 SEG3 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF3_13 T3_13 FS13 SEG3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF3_13 T3_13 FSB13 SEG3 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF3_14 T3_14 FS14 SEG3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF3_14 T3_14 FSB14 SEG3 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF3_15 T3_15 FS15 SEG3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF3_15 T3_15 FSB15 SEG3 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF4_0 B4 FS0 SEG4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF4_0 B4 FSB0 SEG4 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF4_1 T4_1 FS1 SEG4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF4_1 T4_1 FSB1 SEG4 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF4_2 T4_2 FS2 SEG4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF4_2 T4_2 FSB2 SEG4 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF4_3 T4_3 FS3 SEG4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF4_3 T4_3 FSB3 SEG4 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF4_4 T4_4 FS4 SEG4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF4_4 T4_4 FSB4 SEG4 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF4_5 T4_5 FS5 SEG4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF4_5 T4_5 FSB5 SEG4 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF4_6 T4_6 FS6 SEG4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF4_6 T4_6 FSB6 SEG4 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF4_7 T4_7 FS7 SEG4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF4_7 T4_7 FSB7 SEG4 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF4_8 T4_8 FS8 SEG4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF4_8 T4_8 FSB8 SEG4 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF4_9 T4_9 FS9 SEG4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF4_9 T4_9 FSB9 SEG4 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF4_10 T4_10 FS10 SEG4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF4_10 T4_10 FSB10 SEG4 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF4_11 T4_11 FS11 SEG4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF4_11 T4_11 FSB11 SEG4 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF4_12 T4_12 FS12 SEG4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF4_12 T4_12 FSB12 SEG4 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF4_13 T4_13 FS13 SEG4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF4_13 T4_13 FSB13 SEG4 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF4_14 T4_14 FS14 SEG4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF4_14 T4_14 FSB14 SEG4 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF4_15 T4_15 FS15 SEG4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF4_15 T4_15 FSB15 SEG4 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF5_0 B5 FS0 SEG5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF5_0 B5 FSB0 SEG5 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF5_1 T5_1 FS1 SEG5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF5_1 T5_1 FSB1 SEG5 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF5_2 T5_2 FS2 SEG5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF5_2 T5_2 FSB2 SEG5 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF5_3 T5_3 FS3 SEG5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF5_3 T5_3 FSB3 SEG5 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF5_4 T5_4 FS4 SEG5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF5_4 T5_4 FSB4 SEG5 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF5_5 T5_5 FS5 SEG5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF5_5 T5_5 FSB5 SEG5 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF5_6 T5_6 FS6 SEG5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF5_6 T5_6 FSB6 SEG5 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF5_7 T5_7 FS7 SEG5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF5_7 T5_7 FSB7 SEG5 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF5_8 T5_8 FS8 SEG5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF5_8 T5_8 FSB8 SEG5 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF5_9 T5_9 FS9 SEG5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF5_9 T5_9 FSB9 SEG5 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF5_10 T5_10 FS10 SEG5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF5_10 T5_10 FSB10 SEG5 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF5_11 T5_11 FS11 SEG5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF5_11 T5_11 FSB11 SEG5 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF5_12 T5_12 FS12 SEG5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF5_12 T5_12 FSB12 SEG5 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF5_13 T5_13 FS13 SEG5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF5_13 T5_13 FSB13 SEG5 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF5_14 T5_14 FS14 SEG5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF5_14 T5_14 FSB14 SEG5 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF5_15 T5_15 FS15 SEG5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF5_15 T5_15 FSB15 SEG5 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF6_0 B6 FS0 SEG6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF6_0 B6 FSB0 SEG6 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF6_1 T6_1 FS1 SEG6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF6_1 T6_1 FSB1 SEG6 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF6_2 T6_2 FS2 SEG6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF6_2 T6_2 FSB2 SEG6 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF6_3 T6_3 FS3 SEG6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF6_3 T6_3 FSB3 SEG6 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF6_4 T6_4 FS4 SEG6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF6_4 T6_4 FSB4 SEG6 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF6_5 T6_5 FS5 SEG6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF6_5 T6_5 FSB5 SEG6 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF6_6 T6_6 FS6 SEG6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF6_6 T6_6 FSB6 SEG6 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF6_7 T6_7 FS7 SEG6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF6_7 T6_7 FSB7 SEG6 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF6_8 T6_8 FS8 SEG6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF6_8 T6_8 FSB8 SEG6 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF6_9 T6_9 FS9 SEG6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF6_9 T6_9 FSB9 SEG6 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF6_10 T6_10 FS10 SEG6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF6_10 T6_10 FSB10 SEG6 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF6_11 T6_11 FS11 SEG6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF6_11 T6_11 FSB11 SEG6 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF6_12 T6_12 FS12 SEG6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF6_12 T6_12 FSB12 SEG6 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF6_13 T6_13 FS13 SEG6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF6_13 T6_13 FSB13 SEG6 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF6_14 T6_14 FS14 SEG6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF6_14 T6_14 FSB14 SEG6 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF6_15 T6_15 FS15 SEG6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF6_15 T6_15 FSB15 SEG6 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF7_0 B7 FS0 SEG7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF7_0 B7 FSB0 SEG7 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF7_1 T7_1 FS1 SEG7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF7_1 T7_1 FSB1 SEG7 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF7_2 T7_2 FS2 SEG7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF7_2 T7_2 FSB2 SEG7 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF7_3 T7_3 FS3 SEG7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF7_3 T7_3 FSB3 SEG7 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF7_4 T7_4 FS4 SEG7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF7_4 T7_4 FSB4 SEG7 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF7_5 T7_5 FS5 SEG7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF7_5 T7_5 FSB5 SEG7 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF7_6 T7_6 FS6 SEG7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF7_6 T7_6 FSB6 SEG7 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF7_7 T7_7 FS7 SEG7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF7_7 T7_7 FSB7 SEG7 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF7_8 T7_8 FS8 SEG7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF7_8 T7_8 FSB8 SEG7 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF7_9 T7_9 FS9 SEG7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF7_9 T7_9 FSB9 SEG7 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF7_10 T7_10 FS10 SEG7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF7_10 T7_10 FSB10 SEG7 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF7_11 T7_11 FS11 SEG7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF7_11 T7_11 FSB11 SEG7 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF7_12 T7_12 FS12 SEG7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF7_12 T7_12 FSB12 SEG7 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF7_13 T7_13 FS13 SEG7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF7_13 T7_13 FSB13 SEG7 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF7_14 T7_14 FS14 SEG7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF7_14 T7_14 FSB14 SEG7 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNF7_15 T7_15 FS15 SEG7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPF7_15 T7_15 FSB15 SEG7 VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNC0 SEG0 CS0 VREF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMNF0_0
XMPC0 SEG0 CSB0 VREF VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ as XMPF0_0
XMNC1 SEG1 CS1 VREF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC1 SEG1 CSB1 VREF VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNC2 SEG2 CS2 VREF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC2 SEG2 CSB2 VREF VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNC3 SEG3 CS3 VREF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC3 SEG3 CSB3 VREF VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNC4 SEG4 CS4 VREF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC4 SEG4 CSB4 VREF VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNC5 SEG5 CS5 VREF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC5 SEG5 CSB5 VREF VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNC6 SEG6 CS6 VREF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC6 SEG6 CSB6 VREF VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMNC7 SEG7 CS7 VREF VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC7 SEG7 CSB7 VREF VDD sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6

* wire load
Cw_PGATE PGATE VSS 3f $ wire load
Cw_PFILT PFILT VSS 12f
Cw_PDIODE PDIODE VSS 3f
Cw_TOP TOP VSS 12f
Cw_NALL7 NALL7 VSS 1.5f
Cw_ALL7 ALL7 VSS 1.5f
Cw_SDRAIN0 SDRAIN0 VSS 6f
Cw_SSB0 SSB0 VSS 2.25f
Cw_SDRAIN1 SDRAIN1 VSS 6f
Cw_SSB1 SSB1 VSS 2.25f
Cw_SDRAIN2 SDRAIN2 VSS 6f
Cw_SSB2 SSB2 VSS 2.25f
Cw_B0 B0 VSS 1.8f
Cw_T0_1 T0_1 VSS 0.9f
Cw_T0_2 T0_2 VSS 0.9f
Cw_T0_3 T0_3 VSS 0.9f
Cw_T0_4 T0_4 VSS 0.9f
Cw_T0_5 T0_5 VSS 0.9f
Cw_T0_6 T0_6 VSS 0.9f
Cw_T0_7 T0_7 VSS 0.9f
Cw_T0_8 T0_8 VSS 0.9f
Cw_T0_9 T0_9 VSS 0.9f
Cw_T0_10 T0_10 VSS 0.9f
Cw_T0_11 T0_11 VSS 0.9f
Cw_T0_12 T0_12 VSS 0.9f
Cw_T0_13 T0_13 VSS 0.9f
Cw_T0_14 T0_14 VSS 0.9f
Cw_T0_15 T0_15 VSS 0.9f
Cw_SEG0 SEG0 VSS 6f
Cw_CS0 CS0 VSS 3f
Cw_CSB0 CSB0 VSS 3f
Cw_B1 B1 VSS 1.8f
Cw_T1_1 T1_1 VSS 0.9f
Cw_T1_2 T1_2 VSS 0.9f
Cw_T1_3 T1_3 VSS 0.9f
Cw_T1_4 T1_4 VSS 0.9f
Cw_T1_5 T1_5 VSS 0.9f
Cw_T1_6 T1_6 VSS 0.9f
Cw_T1_7 T1_7 VSS 0.9f
Cw_T1_8 T1_8 VSS 0.9f
Cw_T1_9 T1_9 VSS 0.9f
Cw_T1_10 T1_10 VSS 0.9f
Cw_T1_11 T1_11 VSS 0.9f
Cw_T1_12 T1_12 VSS 0.9f
Cw_T1_13 T1_13 VSS 0.9f
Cw_T1_14 T1_14 VSS 0.9f
Cw_T1_15 T1_15 VSS 0.9f
Cw_SEG1 SEG1 VSS 6f
Cw_CS1 CS1 VSS 3f
Cw_CSB1 CSB1 VSS 3f
Cw_B2 B2 VSS 1.8f
Cw_T2_1 T2_1 VSS 0.9f
Cw_T2_2 T2_2 VSS 0.9f
Cw_T2_3 T2_3 VSS 0.9f
Cw_T2_4 T2_4 VSS 0.9f
Cw_T2_5 T2_5 VSS 0.9f
Cw_T2_6 T2_6 VSS 0.9f
Cw_T2_7 T2_7 VSS 0.9f
Cw_T2_8 T2_8 VSS 0.9f
Cw_T2_9 T2_9 VSS 0.9f
Cw_T2_10 T2_10 VSS 0.9f
Cw_T2_11 T2_11 VSS 0.9f
Cw_T2_12 T2_12 VSS 0.9f
Cw_T2_13 T2_13 VSS 0.9f
Cw_T2_14 T2_14 VSS 0.9f
Cw_T2_15 T2_15 VSS 0.9f
Cw_SEG2 SEG2 VSS 6f
Cw_CS2 CS2 VSS 3f
Cw_CSB2 CSB2 VSS 3f
Cw_B3 B3 VSS 1.8f
Cw_T3_1 T3_1 VSS 0.9f
Cw_T3_2 T3_2 VSS 0.9f
Cw_T3_3 T3_3 VSS 0.9f
Cw_T3_4 T3_4 VSS 0.9f
Cw_T3_5 T3_5 VSS 0.9f
Cw_T3_6 T3_6 VSS 0.9f
Cw_T3_7 T3_7 VSS 0.9f
Cw_T3_8 T3_8 VSS 0.9f
Cw_T3_9 T3_9 VSS 0.9f
Cw_T3_10 T3_10 VSS 0.9f
Cw_T3_11 T3_11 VSS 0.9f
Cw_T3_12 T3_12 VSS 0.9f
Cw_T3_13 T3_13 VSS 0.9f
Cw_T3_14 T3_14 VSS 0.9f
Cw_T3_15 T3_15 VSS 0.9f
Cw_SEG3 SEG3 VSS 6f
Cw_CS3 CS3 VSS 3f
Cw_CSB3 CSB3 VSS 3f
Cw_B4 B4 VSS 1.8f
Cw_T4_1 T4_1 VSS 0.9f
Cw_T4_2 T4_2 VSS 0.9f
Cw_T4_3 T4_3 VSS 0.9f
Cw_T4_4 T4_4 VSS 0.9f
Cw_T4_5 T4_5 VSS 0.9f
Cw_T4_6 T4_6 VSS 0.9f
Cw_T4_7 T4_7 VSS 0.9f
Cw_T4_8 T4_8 VSS 0.9f
Cw_T4_9 T4_9 VSS 0.9f
Cw_T4_10 T4_10 VSS 0.9f
Cw_T4_11 T4_11 VSS 0.9f
Cw_T4_12 T4_12 VSS 0.9f
Cw_T4_13 T4_13 VSS 0.9f
Cw_T4_14 T4_14 VSS 0.9f
Cw_T4_15 T4_15 VSS 0.9f
Cw_SEG4 SEG4 VSS 6f
Cw_CS4 CS4 VSS 3f
Cw_CSB4 CSB4 VSS 3f
Cw_B5 B5 VSS 1.8f
Cw_T5_1 T5_1 VSS 0.9f
Cw_T5_2 T5_2 VSS 0.9f
Cw_T5_3 T5_3 VSS 0.9f
Cw_T5_4 T5_4 VSS 0.9f
Cw_T5_5 T5_5 VSS 0.9f
Cw_T5_6 T5_6 VSS 0.9f
Cw_T5_7 T5_7 VSS 0.9f
Cw_T5_8 T5_8 VSS 0.9f
Cw_T5_9 T5_9 VSS 0.9f
Cw_T5_10 T5_10 VSS 0.9f
Cw_T5_11 T5_11 VSS 0.9f
Cw_T5_12 T5_12 VSS 0.9f
Cw_T5_13 T5_13 VSS 0.9f
Cw_T5_14 T5_14 VSS 0.9f
Cw_T5_15 T5_15 VSS 0.9f
Cw_SEG5 SEG5 VSS 6f
Cw_CS5 CS5 VSS 3f
Cw_CSB5 CSB5 VSS 3f
Cw_B6 B6 VSS 1.8f
Cw_T6_1 T6_1 VSS 0.9f
Cw_T6_2 T6_2 VSS 0.9f
Cw_T6_3 T6_3 VSS 0.9f
Cw_T6_4 T6_4 VSS 0.9f
Cw_T6_5 T6_5 VSS 0.9f
Cw_T6_6 T6_6 VSS 0.9f
Cw_T6_7 T6_7 VSS 0.9f
Cw_T6_8 T6_8 VSS 0.9f
Cw_T6_9 T6_9 VSS 0.9f
Cw_T6_10 T6_10 VSS 0.9f
Cw_T6_11 T6_11 VSS 0.9f
Cw_T6_12 T6_12 VSS 0.9f
Cw_T6_13 T6_13 VSS 0.9f
Cw_T6_14 T6_14 VSS 0.9f
Cw_T6_15 T6_15 VSS 0.9f
Cw_SEG6 SEG6 VSS 6f
Cw_CS6 CS6 VSS 3f
Cw_CSB6 CSB6 VSS 3f
Cw_B7 B7 VSS 1.8f
Cw_T7_1 T7_1 VSS 0.9f
Cw_T7_2 T7_2 VSS 0.9f
Cw_T7_3 T7_3 VSS 0.9f
Cw_T7_4 T7_4 VSS 0.9f
Cw_T7_5 T7_5 VSS 0.9f
Cw_T7_6 T7_6 VSS 0.9f
Cw_T7_7 T7_7 VSS 0.9f
Cw_T7_8 T7_8 VSS 0.9f
Cw_T7_9 T7_9 VSS 0.9f
Cw_T7_10 T7_10 VSS 0.9f
Cw_T7_11 T7_11 VSS 0.9f
Cw_T7_12 T7_12 VSS 0.9f
Cw_T7_13 T7_13 VSS 0.9f
Cw_T7_14 T7_14 VSS 0.9f
Cw_T7_15 T7_15 VSS 0.9f
Cw_SEG7 SEG7 VSS 6f
Cw_CS7 CS7 VSS 3f
Cw_CSB7 CSB7 VSS 3f
Cw_FS0 FS0 VSS 15f
Cw_FSB0 FSB0 VSS 15f
Cw_FS1 FS1 VSS 15f
Cw_FSB1 FSB1 VSS 15f
Cw_FS2 FS2 VSS 15f
Cw_FSB2 FSB2 VSS 15f
Cw_FS3 FS3 VSS 15f
Cw_FSB3 FSB3 VSS 15f
Cw_FS4 FS4 VSS 15f
Cw_FSB4 FSB4 VSS 15f
Cw_FS5 FS5 VSS 15f
Cw_FSB5 FSB5 VSS 15f
Cw_FS6 FS6 VSS 15f
Cw_FSB6 FSB6 VSS 15f
Cw_FS7 FS7 VSS 15f
Cw_FSB7 FSB7 VSS 15f
Cw_FS8 FS8 VSS 15f
Cw_FSB8 FSB8 VSS 15f
Cw_FS9 FS9 VSS 15f
Cw_FSB9 FSB9 VSS 15f
Cw_FS10 FS10 VSS 15f
Cw_FSB10 FSB10 VSS 15f
Cw_FS11 FS11 VSS 15f
Cw_FSB11 FSB11 VSS 15f
Cw_FS12 FS12 VSS 15f
Cw_FSB12 FSB12 VSS 15f
Cw_FS13 FS13 VSS 15f
Cw_FSB13 FSB13 VSS 15f
Cw_FS14 FS14 VSS 15f
Cw_FSB14 FSB14 VSS 15f
Cw_FS15 FS15 VSS 15f
Cw_FSB15 FSB15 VSS 15f
Cw_FB0 FB0 VSS 9f
Cw_FB1 FB1 VSS 9f
Cw_FB2 FB2 VSS 9f
Cw_FB3 FB3 VSS 9f
Cw_FB4 FB4 VSS 4.5f
Cw_FB5 FB5 VSS 4.5f
Cw_FB6 FB6 VSS 4.5f
.ends refdac
