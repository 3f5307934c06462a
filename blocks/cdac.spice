* cdac: two 128-unit cap_mim_m3_1 arrays, conversion on the P side only
.subckt cdac VDD VSS TOPP TOPN B6 B5 B4 B3 B2 B1 B0 RST VCM

* P array drivers, bottom plate = not B
* sized by load. At half these widths bit 6 still moved the plate by 1 LSB
* 360 ps after its edge and the comparator read it unsettled.
xn6 BP6 B6 VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* about 120 ohm: tau 20 ps on 0.18 pF effective, the rest is the B6 edge
xp6 BP6 B6 VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 2x the NMOS for equal edges
xn5 BP5 B5 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* half of bit 6
xp5 BP5 B5 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* half of bit 6
xn4 BP4 B4 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* half of bit 5
xp4 BP4 B4 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* half of bit 5
xn3 BP3 B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* about half of bit 4
xp3 BP3 B3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* about half of bit 4
xn2 BP2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum from here down
xp2 BP2 B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* minimum
xn1 BP1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum
xp1 BP1 B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* minimum
xn0 BP0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum
xp0 BP0 B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* minimum

* P array, unit 1.17 um square, 3.5 fF with the kit's edge growth
xcp6 TOPP BP6 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=64
* bit 6, 224 fF
xcp5 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=32
* bit 5
xcp4 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=16
* bit 4
xcp3 TOPP BP3 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=8
* bit 3
xcp2 TOPP BP2 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=4
* bit 2
xcp1 TOPP BP1 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=2
* bit 1
xcp0 TOPP BP0 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=1
* bit 0
xcpd TOPP VSS sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=1
* dummy unit
xcpf TOPP VSS sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
* fixed 0.55 pF, sets C_tot to 1 pF with the array

* N array, bottom plates held in the P array's reset pattern
* (bit 6 low, bits 5 to 0 high) so both plates see the same supply coupling
xcn6 TOPN VSS sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=64
* matches xcp6
xcn5 TOPN VDD sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=32
* matches xcp5
xcn4 TOPN VDD sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=16
* matches xcp4
xcn3 TOPN VDD sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=8
* matches xcp3
xcn2 TOPN VDD sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=4
* matches xcp2
xcn1 TOPN VDD sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=2
* matches xcp1
xcn0 TOPN VDD sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=1
* matches xcp0
xcnd TOPN VSS sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=1
* dummy unit
xcnf TOPN VSS sky130_fd_pr__cap_mim_m3_1 w=16.43 l=16.43
* matches xcpf

* top-plate reset
xrp TOPP RST VCM VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* about 120 ohm at Vgs 1.1 V with body effect: tau 0.15 ns, ten of them in the 1.5 ns reset.
* At w=4 the switch stayed in saturation and left the plates 0.4 V above VCM.
xrn TOPN RST VCM VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* matches xrp
xeq TOPP RST TOPN VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* equaliser, clears the difference faster than the VCM path

* wire load
Cw_BP6 BP6 VSS 12f
Cw_BP5 BP5 VSS 9f
Cw_BP4 BP4 VSS 6f
Cw_BP3 BP3 VSS 4.5f
Cw_BP2 BP2 VSS 3f
Cw_BP1 BP1 VSS 3f
Cw_BP0 BP0 VSS 3f
.ends cdac
