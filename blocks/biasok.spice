* biasok: bandgap settle detector, a window on the sense nodes qualified by level and persistence
.subckt biasok VDD VSS EN PB NB AH BH BIAS_OK

* window comparators: HI rises once AH is above BH by the window, LO once BH is above AH
* The input device on the comparator's output side is 1.15 times wider. With the swing that the
* output needs to reach the NOR's threshold, a DC sweep at tt trips at +-8.7 mV. Both sense nodes
* carry the same two gates. Note that 2 uA tails and a 1.1 ratio (+-6.6 mV) kicked the sense nodes
* hard enough to prolong the start's ringing at ff with R and C high.
xtailh TH NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 uA, a tenth of the xmn1 diode
xinh1 DH AH TH VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8 um2 for about 1.8 mV of offset; weak inversion at 0.5 uA
xinh2 HI BH TH VSS sky130_fd_pr__nfet_01v8 w=4.6 l=2 ad=1.33 as=1.33 pd=9.78 ps=9.78
* 1.15 times xinh1, sets the window
xldh1 DH DH VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror load, 0.5 uA
xldh2 HI DH VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to xldh1

xtaill TL NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as xtailh
xinl1 DL BH TL VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same as xinh1, inputs swapped
xinl2 LO AH TL VSS sky130_fd_pr__nfet_01v8 w=4.6 l=2 ad=1.33 as=1.33 pd=9.78 ps=9.78
* same as xinh2
xldl1 DL DL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as xldh1
xldl2 LO DL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* same as xldh2

* level: LV falls once AH is a threshold above ground, so the window is not read while both
* sense nodes still sit at 0 V
xlvp LV PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* about 0.1 uA, weak against xlvn once it conducts
xlvn LV AH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* trips a little above its threshold at every corner
xlvr LV EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min size, holds LV high while disabled

* qualified: enabled, above the level and inside the window
xlvb LV VSS VSS VDD VDD LVB sky130_fd_sc_hd__inv_1
xin HI LO VSS VSS VDD VDD INSIDE sky130_fd_sc_hd__nor2_1
xqual EN LVB INSIDE VSS VSS VDD VDD QB sky130_fd_sc_hd__nand3_1

* persistence: CT charges only while qualified and is emptied at once when not
xcts CS PB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.6 uA, a sixteenth of the xmp2 diode
xctp CT QB CS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min-size switch
xctn CT QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* min-size reset, empties CT in a few ns
xct CT VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* 0.45 pF: 0.3 to 0.5 us from reset to the inverter's threshold

* output
xob CT VSS VSS VDD VDD CTB sky130_fd_sc_hd__inv_1
xok CTB VSS VSS VDD VDD BIAS_OK sky130_fd_sc_hd__inv_1

* wire load
Cw_TH TH VSS 2f
Cw_TL TL VSS 2f
Cw_DH DH VSS 2f
Cw_DL DL VSS 2f
Cw_HI HI VSS 3f
Cw_LO LO VSS 3f
Cw_LV LV VSS 2f
Cw_LVB LVB VSS 2f
Cw_INSIDE INSIDE VSS 2f
Cw_QB QB VSS 3f
Cw_CS CS VSS 2f
Cw_CT CT VSS 3f
Cw_CTB CTB VSS 2f
.ends biasok
