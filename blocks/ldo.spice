* ldo: unity-gain regulator, 5-transistor OTA into an lvt PMOS pass device
.subckt ldo VDD VSS EN IB_LDO VREF VREG

* bias and enable
XMNIN IB_LDO IB_LDO VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ gm/ID 12 at 20 uA, tables/gmid_nfet_01v8_tt.csv
XMNOFF IB_LDO ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kills the tail while EN is low
XIENB EN VSS VSS VDD VDD ENB sky130_fd_sc_hd__inv_1
XMPOFF PGATE EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the pass device off while EN is low

* error amplifier
XMTAIL TAIL IB_LDO VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 m=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 10x XMNIN, 200 uA
XMIN1 MIRROR VREG TAIL VSS sky130_fd_pr__nfet_01v8 W=10 L=2 m=12 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ gm/ID 16 at 100 uA; 240 um2 for flicker
XMIN2 PGATE VREF TAIL VSS sky130_fd_pr__nfet_01v8 W=10 L=2 m=12 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ matches XMIN1
XMLOAD1 MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 m=12 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ lvt in weak inversion: the mirror sits above the tail at VREF 1.4 V and the output swings to VDD - 0.15 V
XMLOAD2 PGATE MIRROR VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 m=12 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ matches XMLOAD1
XMPULL PGATE VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ ~1 uA, pass off while VREF is below the pair's range

* pass device and compensation
XMPASS VREG PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=0.6 m=200 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 10 mA at Vsg 0.95 V at ss -40 C; L 0.6 because at 0.35 the lvt threshold rolls off and 1.5 mA at ff 125 C needed Vsg 0.12 V
XCC CCZ VREG sky130_fd_pr__cap_mim_m3_1 W=52 L=100 $ 10.4 pF Miller, UGF = gm1 / Cc of 12 to 23 MHz over the corners
XRZ PGATE CCZ VSS sky130_fd_pr__res_high_po_5p73 l=4.1 $ 305 Ohm puts the Miller zero near 50 MHz in the left half-plane, 15 to 25 deg more margin
XMDECAP VSS VREG VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=2 m=300 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 50 pF; L 2 keeps the channel resistance low at the ring frequency

* wire load
Cw_TAIL TAIL VSS 6f
Cw_MIRROR MIRROR VSS 6f
Cw_PGATE PGATE VSS 30f
Cw_CCZ CCZ VSS 8f
Cw_ENB ENB VSS 3f
.ends ldo
