* pfd: two hand-written dynamic flops with a delayed common reset and a clear
.subckt pfd VDD VSS REF_IN DIV CLR UP UPB DN DNB START

* Each flop has a node X, charged while its clock is low and RST is low, and an output node Y
* (UPB or DNB before buffering) that falls on the clock's rising edge while X is high. RST pulls X
* low, and X low pulls Y high. After a reset X floats low until the clock falls, which at 50 MHz
* is at most half a period.

* receivers, identical so the two paths match
xra1 REFA REF_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
* about an inv_1, as the kit buffer it replaces
xra2 REFA REF_IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
xrb1 REFC REFA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives the flop's three clock gates
xrb2 REFC REFA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xda1 DIVA DIV VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
* matches xra1
xda2 DIVA DIV VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18
* matches xra2
xdb1 DIVC DIVA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches xrb1
xdb2 DIVC DIVA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches xrb2

* REF flop
xuc1 UC1 RST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two in series charge X in well under the 10 ns low phase
xuc2 XU REFC UC1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xur XU RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* in the reset path
xup YU REFC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* holds Y high while REF is low, and xuh does while X is low
xuh YU XU VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* in the reset path
xue1 YU REFC UE1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* two in series set the flop in about 40 ps
xue2 UE1 XU VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* DIV flop
xdc1 DC1 RST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches xuc1
xdc2 XD DIVC DC1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches xuc2
xdr XD RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches xur
xdp YD DIVC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* matches xup
xdh YD XD VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* matches xuh
xde1 YD DIVC DE1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* matches xue1
xde2 DE1 XD VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* matches xue2

* pump drive
xon1 UP YU VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* UP drives the pump's NAND, the reset NAND and its wire
xon2 UP YU VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xob1 UPI YU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* UPB is Y through two inverters, one gate behind UP
xob2 UPI YU VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xob3 UPB UPI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xob4 UPB UPI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn1 DN YD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches xon1
xdn2 DN YD VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdb3 DNI YD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* matches xob1
xdb4 DNI YD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdb5 DNB DNI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches xob3
xdb6 DNB DNI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset
* RN = UP nand DN, START = not RN, RST = not RN or CLR. RST reaches the flops about 165 ps after
* the later output has risen (225 ps at ss, 125 ps at ff), so both pumps run a full pulse and
* there is no dead zone. The shortest pulse is 330 ps at tt.
xna1 RN UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* sets most of the reset delay
xna2 RN DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna3 RN UP NA1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xna4 NA1 DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xst1 START RN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* START drives the SAR's three start gates and its wire
xst2 START RN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcl1 CLRB CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* CLR is static between edges
xcl2 CLRB CLR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrs1 RST RN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives four flop gates
xrs2 RST CLRB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs3 RST RN RS1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* two in series
xrs4 RS1 CLRB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load
Cw_REFA REFA VSS 1.5f
Cw_DIVA DIVA VSS 1.5f
Cw_REFC REFC VSS 3f
Cw_DIVC DIVC VSS 3f
Cw_UC1 UC1 VSS 0.3f
Cw_DC1 DC1 VSS 0.3f
Cw_XU XU VSS 1.5f
Cw_XD XD VSS 1.5f
Cw_YU YU VSS 1.5f
Cw_YD YD VSS 1.5f
Cw_UE1 UE1 VSS 0.3f
Cw_DE1 DE1 VSS 0.3f
Cw_UPI UPI VSS 0.75f
Cw_DNI DNI VSS 0.75f
Cw_RN RN VSS 1.5f
Cw_NA1 NA1 VSS 0.3f
Cw_CLRB CLRB VSS 1.5f
Cw_RS1 RS1 VSS 0.3f
Cw_RST RST VSS 4.5f
.ends pfd
