* chargepump: two matched steered PMOS sources, UP into OUTP and DN into OUTN
.subckt chargepump VDD VSS IB_CP UP UPB DN DNB RST OUTP OUTN

* reference diode, I_cp/10 sunk by cpbias
xmd IB_CP IB_CP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 5 uA/um at Vsg 0.9 V; L 1 for matching and output resistance (lvt: the 01v8 pfet needs Vsg > 1.1 V at L 1)

* gate filters, one per side
xrgu IB_CP GU VSS sky130_fd_pr__res_high_po_0p69 l=10
* about 5 kOhm, keeps one side's switching off the other side's gate
xrgd IB_CP GD VSS sky130_fd_pr__res_high_po_0p69 l=10
* matches xrgu
xcgu GU VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gate reservoir with the filter resistor
xcgd GD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=4 m=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
* matches xcgu

* current sources, 1:10
xsu SU GU VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* ten fingers of the diode's size, 100 um2 each side for 0.5 % sigma of the pair. Written as one
* 100 um device: with m=10 the kit draws one mismatch for all ten units, and the gain mismatch
* came out three times too wide.
xsd SD GD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* matches xsu

* switch drive; RST steers both sources away while the CDAC is reset
* Hand-written gates of the kit's inv_1, nand2_2 and nor2_2 sizes, one device a function.
xrbn RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xrbp RSTB RST VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgu1 GSU UP GU1 VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xgu2 GU1 RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xgu3 GSU UP VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgu4 GSU RSTB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgd1 GSD DN GD1 VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xgd2 GD1 RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xgd3 GSD DN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgd4 GSD RSTB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhu1 HSU UPB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xhu2 HSU RST VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xhu3 HU1 UPB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhu4 HSU RST HU1 VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhd1 HSD DNB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xhd2 HSD RST VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xhd3 HD1 DNB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhd4 HSD RST HD1 VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Steering pairs. Each source conducts all the time, into its plate or into its own dump
* diode. A source that was switched off sat in triode with its drain at VDD, and closing the
* switch kicked its gate by 70 mV for 15 ns, so the current followed the previous cycles.
xwu OUTP GSU SU VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
* lvt: the gate sits at 0 V, so Vsg is only the source node's 0.8 to 1.3 V
xwd OUTN GSD SD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
* matches xwu
xvu KU HSU SU VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
* same as the plate switch, so SU moves little at the hand-over
xvd KD HSD SD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
* matches xvu
xku KU KU VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.5 m=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
* 9 uA/um at Vgs 0.8 V: the dump sits inside the plates' 0.55 to 1.2 V
xkd KD KD VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=0.5 m=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
* matches xku
xdu OUTP HSU OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* half-size dummy, takes back the switch's channel charge
xdd OUTN HSD OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* matches xdu

* wire load
Cw_GU GU VSS 6f
Cw_GD GD VSS 6f
Cw_SU SU VSS 9f
Cw_SD SD VSS 9f
Cw_KU KU VSS 3f
Cw_KD KD VSS 3f
Cw_RSTB RSTB VSS 6f
Cw_GSU GSU VSS 3f
Cw_GSD GSD VSS 3f
Cw_HSU HSU VSS 6f
Cw_HSD HSD VSS 6f
Cw_GU1 GU1 VSS 0.3f
Cw_GD1 GD1 VSS 0.3f
Cw_HU1 HU1 VSS 0.3f
Cw_HD1 HD1 VSS 0.3f
.ends chargepump
