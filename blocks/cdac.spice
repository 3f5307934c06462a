* cdac: monotonic-switching arrays on both plates, reset by bottom-plate lift
.subckt cdac VDD VSS TOPP TOPN SP5 SP4 SP3 SP2 SP1 SP0 SN5 SN4 SN3 SN2 SN1 SN0 RST

* A high SPk pulls the bottom plate of the P array's 2^k units to VSS, which lowers TOPP by
* 2^k LSB; SNk does the same on TOPN. The SAR's decision j (CODE bit j, 1 when TOPP is higher)
* switches the 2^(j-1) units of the higher plate, so only the higher plate ever moves down and
* the code is offset binary: CODE6 is the sign and e = CODE - 64 the error in steps.
*
* Reset: RST shorts both top plates to VSS, then RSTD takes every bottom plate low. RST falls
* first and RSTD after it, so the bottom plates rise onto floating top plates and lift them to
* VDD x 88 units / C_plate (0.53 V at 1.8 V). The reset level therefore carries no memory
* of the code or of the pump charge, and no reference current is needed.

* reset order
xd1n RSTI RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two stages put RSTD about 50 ps behind the top switches on both edges
xd1p RSTI RST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2x the NMOS
xd2n RSTD RSTI VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* drives 60 um of driver gates and the lift inverters
xd2p RSTD RSTI VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 2x the NMOS

* P array drivers, NOR of the bit and RSTD
* The SP pull-down sets the switching time. The RSTD pull-down must take every bottom plate
* to VSS well inside the reset at ss, because a plate left part way up lifts its top plate
* short and the shortfall depends on the code. The two series PMOS lift the plates after reset.
xnp5a BP5 SP5 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* about 150 ohm on 110 fF: tau 17 ps
xnp5b BP5 RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* half of xnp5a: under 0.2 ns at ss
xpp5a MP5 RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* lifts 110 fF in about 0.3 ns at ss
xpp5b BP5 SP5 MP5 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* same
xnp4a BP4 SP4 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* half of bit 5
xnp4b BP4 RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
* half of bit 5
xpp4a MP4 RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* half of bit 5
xpp4b BP4 SP4 MP4 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* same
xnp3a BP3 SP3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* half of bit 4
xnp3b BP3 RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
* half of bit 4
xpp3a MP3 RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
* half of bit 4
xpp3b BP3 SP3 MP3 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
* same
xnp2a BP2 SP2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* about half of bit 3
xnp2b BP2 RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum
xpp2a MP2 RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* minimum for two in series
xpp2b BP2 SP2 MP2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* same
xnp1a BP1 SP1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum from here down
xnp1b BP1 RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum
xpp1a MP1 RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* minimum for two in series
xpp1b BP1 SP1 MP1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* same
xnp0a BP0 SP0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum
xnp0b BP0 RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum
xpp0a MP0 RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* minimum for two in series
xpp0b BP0 SP0 MP0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* same

* N array drivers
xnn5a BN5 SN5 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matches xnp5a
xnn5b BN5 RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* matches xnp5b
xpn5a MN5 RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matches xpp5a
xpn5b BN5 SN5 MN5 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matches xpp5b
xnn4a BN4 SN4 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* matches xnp4a
xnn4b BN4 RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
* matches xnp4b
xpn4a MN4 RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* matches xpp4a
xpn4b BN4 SN4 MN4 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* matches xpp4b
xnn3a BN3 SN3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* matches xnp3a
xnn3b BN3 RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08
* matches xnp3b
xpn3a MN3 RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
* matches xpp3a
xpn3b BN3 SN3 MN3 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.43 as=0.43 pd=3.58 ps=3.58
* matches xpp3b
xnn2a BN2 SN2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* matches xnp2a
xnn2b BN2 RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* matches xnp2b
xpn2a MN2 RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* matches xpp2a
xpn2b BN2 SN2 MN2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* matches xpp2b
xnn1a BN1 SN1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* matches xnp1a
xnn1b BN1 RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* matches xnp1b
xpn1a MN1 RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* matches xpp1a
xpn1b BN1 SN1 MN1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* matches xpp1b
xnn0a BN0 SN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* matches xnp0a
xnn0b BN0 RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* matches xnp0b
xpn0a MN0 RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* matches xpp0a
xpn0b BN0 SN0 MN0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* matches xpp0b

* lift drivers, one per plate
xlpn LP RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 25 units move only at reset
xlpp LP RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2x the NMOS
xlnn LN RSTD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches xlpn
xlnp LN RSTD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches xlpp

* P array, 3.49 fF unit (1.17 um square plus the kit's 0.15 um edge growth)
xcp5 TOPP BP5 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=32
* 2^5 units
xcp4 TOPP BP4 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=16
* 2^4 units
xcp3 TOPP BP3 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=8
* 2^3 units
xcp2 TOPP BP2 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=4
* 2^2 units
xcp1 TOPP BP1 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=2
* 2^1 units
xcp0 TOPP BP0 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=1
* 2^0 units
xcpl TOPP LP sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=25
* lift: with the 63 array units, 88 units set the reset level near 0.53 V. The decisions after
* the sign then stay inside 0.45 to 0.9 V of common mode from ff to ss.
xcpf TOPP VSS sky130_fd_pr__cap_mim_m3_1 w=17.67 l=17.67
* fixed 0.64 pF: about 1 pF on the plate with the array, pump and comparator

* N array
xcn5 TOPN BN5 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=32
* matches xcp5
xcn4 TOPN BN4 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=16
* matches xcp4
xcn3 TOPN BN3 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=8
* matches xcp3
xcn2 TOPN BN2 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=4
* matches xcp2
xcn1 TOPN BN1 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=2
* matches xcp1
xcn0 TOPN BN0 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=1
* matches xcp0
xcnl TOPN LN sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=25
* matches xcpl
xcnf TOPN VSS sky130_fd_pr__cap_mim_m3_1 w=17.67 l=17.67
* matches xcpf

* top-plate reset to VSS
xrp TOPP RST VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* about 100 ohm from 1.3 V: tau 0.1 ns against a reset of 1.5 ns
xrn TOPN RST VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* matches xrp

* wire load
Cw_RSTI RSTI VSS 1.5f
Cw_RSTD RSTD VSS 12f
Cw_BP5 BP5 VSS 9f
Cw_BP4 BP4 VSS 6f
Cw_BP3 BP3 VSS 4.5f
Cw_BP2 BP2 VSS 3f
Cw_BP1 BP1 VSS 3f
Cw_BP0 BP0 VSS 3f
Cw_BN5 BN5 VSS 9f
Cw_BN4 BN4 VSS 6f
Cw_BN3 BN3 VSS 4.5f
Cw_BN2 BN2 VSS 3f
Cw_BN1 BN1 VSS 3f
Cw_BN0 BN0 VSS 3f
Cw_MP5 MP5 VSS 1.5f
Cw_MN5 MN5 VSS 1.5f
Cw_MP4 MP4 VSS 0.75f
Cw_MN4 MN4 VSS 0.75f
Cw_MP3 MP3 VSS 0.75f
Cw_MN3 MN3 VSS 0.75f
Cw_MP2 MP2 VSS 0.75f
Cw_MN2 MN2 VSS 0.75f
Cw_MP1 MP1 VSS 0.75f
Cw_MN1 MN1 VSS 0.75f
Cw_MP0 MP0 VSS 0.75f
Cw_MN0 MN0 VSS 0.75f
Cw_LP LP VSS 4.5f
Cw_LN LN VSS 4.5f
.ends cdac
