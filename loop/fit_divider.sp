* loop fit: divider count and delay from CKV to DIV after SYNC, ring, level shifter and
* divider on transistors
.include $header
.include $netlist
.include $cells
.option method=trap klu

vlogic VDDL 0 $vdd
vdd VDD 0 $vdd
vreg VREG 0 $vreg

$band
$count
ven ENs 0 $vdd
vsync SYNCs 0 PWL(0 $vdd $sync_fall $vdd {$sync_fall + 100p} 0)
xb3 BAND3s 0 0 VDDL VDDL BAND3 sky130_fd_sc_hd__buf_2
xb2 BAND2s 0 0 VDDL VDDL BAND2 sky130_fd_sc_hd__buf_2
xb1 BAND1s 0 0 VDDL VDDL BAND1 sky130_fd_sc_hd__buf_2
xb0 BAND0s 0 0 VDDL VDDL BAND0 sky130_fd_sc_hd__buf_2
xn4 N4s 0 0 VDDL VDDL N4 sky130_fd_sc_hd__buf_2
xn3 N3s 0 0 VDDL VDDL N3 sky130_fd_sc_hd__buf_2
xn2 N2s 0 0 VDDL VDDL N2 sky130_fd_sc_hd__buf_2
xn1 N1s 0 0 VDDL VDDL N1 sky130_fd_sc_hd__buf_2
xn0 N0s 0 0 VDDL VDDL N0 sky130_fd_sc_hd__buf_2
xen ENs 0 0 VDDL VDDL EN sky130_fd_sc_hd__buf_2
xsync SYNCs 0 0 VDDL VDDL SYNC sky130_fd_sc_hd__buf_2

xdco VREG 0 BAND3 BAND2 BAND1 BAND0 EN P1 P2 P3 dco
xlvlshift VREG VDD 0 P1 P2 CKV CKVB lvlshift
xdivider VDD 0 CKV N4 N3 N2 N1 N0 SYNC DIV divider
* next stages as in analog_top: the detector's DIV receiver, counter, clock gate and buffer
vwin WINs 0 0
vclr CLRs 0 $vdd
xwin WINs 0 0 VDDL VDDL WIN sky130_fd_sc_hd__buf_2
xclr CLRs 0 0 VDDL VDDL CLR sky130_fd_sc_hd__buf_2
xl1 DIV 0 0 VDD VDD L1 sky130_fd_sc_hd__buf_2
xfcount VDD 0 CKV WIN CLR C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 fcount
xclkgate VDD 0 CKV EN CKG clkgate
xoutbuf VDD 0 CKG CLK_OUT outbuf
Cw_CKV CKV 0 45f
Cw_CKVB CKVB 0 3f
Cw_CKG CKG 0 15f
Cw_DIV DIV 0 45f
Cw_CLK_OUT CLK_OUT 0 150f
xload CLK_OUT 0 0 VDDL VDDL SERIAL sky130_fd_sc_hd__clkbuf_16

.ic v(P1)=0 v(P2)=$vreg v(P3)=0

.control
set num_threads=1

tran $step 70n
wrdata fit_divider.dat v(ckv) v(div)
.endc
.end
