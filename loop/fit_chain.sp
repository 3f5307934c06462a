* loop fit: first DIV edges after SYNC, divider delay, receiver delays and the settled ring at a
* FINE code, analog_top with the detector cleared; its last point starts the transistor run
.include $header
.include $netlist
.include $cells
.include $root/blocks/tdc.spice
.include $root/blocks/analog_top.spice
.option method=trap klu

vdd VDD 0 $vdd
vlogic VDDL 0 $vdd

* reference through a logic buffer, high from the start; its rising edges come a little ahead of
* the expected DIV edges, as they will in the transistor run that continues from the last point
vref REFs 0 PULSE($vdd 0 $ref_fall 50p 50p 9.95n 20n)
xref REFs 0 0 VDDL VDDL REF sky130_fd_sc_hd__buf_2

* static controls and codes; PFD_CLR stays high, so REF and DIV reach the PFD's receivers only
ven ENs 0 $vdd
vfast FASTs 0 0
vdcoen DCO_ENs 0 $vdd
vclken CLK_ENs 0 $vdd
vclkrst CLK_RSTBs 0 $vdd
vpfdclr PFD_CLRs 0 $vdd
vss SSs 0 $vdd
vwin WINs 0 0
vclr CLRs 0 $vdd
$fine
$band
$count
vsync SYNCs 0 PWL(0 $vdd $sync_fall $vdd {$sync_fall + 100p} 0)
xen ENs 0 0 VDDL VDDL EN sky130_fd_sc_hd__buf_2
xfast FASTs 0 0 VDDL VDDL FAST sky130_fd_sc_hd__buf_2
xdcoen DCO_ENs 0 0 VDDL VDDL DCO_EN sky130_fd_sc_hd__buf_2
xclken CLK_ENs 0 0 VDDL VDDL CLK_EN sky130_fd_sc_hd__buf_2
xclkrst CLK_RSTBs 0 0 VDDL VDDL CLK_RSTB sky130_fd_sc_hd__buf_2
xpfdclr PFD_CLRs 0 0 VDDL VDDL PFD_CLR sky130_fd_sc_hd__buf_2
xss SSs 0 0 VDDL VDDL SS sky130_fd_sc_hd__buf_2
xwin WINs 0 0 VDDL VDDL WIN sky130_fd_sc_hd__buf_2
xclr CLRs 0 0 VDDL VDDL CLR sky130_fd_sc_hd__buf_2
xb3 BAND3s 0 0 VDDL VDDL BAND3 sky130_fd_sc_hd__buf_2
xb2 BAND2s 0 0 VDDL VDDL BAND2 sky130_fd_sc_hd__buf_2
xb1 BAND1s 0 0 VDDL VDDL BAND1 sky130_fd_sc_hd__buf_2
xb0 BAND0s 0 0 VDDL VDDL BAND0 sky130_fd_sc_hd__buf_2
xn4 N4s 0 0 VDDL VDDL N4 sky130_fd_sc_hd__buf_2
xn3 N3s 0 0 VDDL VDDL N3 sky130_fd_sc_hd__buf_2
xn2 N2s 0 0 VDDL VDDL N2 sky130_fd_sc_hd__buf_2
xn1 N1s 0 0 VDDL VDDL N1 sky130_fd_sc_hd__buf_2
xn0 N0s 0 0 VDDL VDDL N0 sky130_fd_sc_hd__buf_2
xsync SYNCs 0 0 VDDL VDDL SYNC sky130_fd_sc_hd__buf_2
xf6 FINE6s 0 0 VDDL VDDL FINE6 sky130_fd_sc_hd__buf_2
xf5 FINE5s 0 0 VDDL VDDL FINE5 sky130_fd_sc_hd__buf_2
xf4 FINE4s 0 0 VDDL VDDL FINE4 sky130_fd_sc_hd__buf_2
xf3 FINE3s 0 0 VDDL VDDL FINE3 sky130_fd_sc_hd__buf_2
xf2 FINE2s 0 0 VDDL VDDL FINE2 sky130_fd_sc_hd__buf_2
xf1 FINE1s 0 0 VDDL VDDL FINE1 sky130_fd_sc_hd__buf_2
xf0 FINE0s 0 0 VDDL VDDL FINE0 sky130_fd_sc_hd__buf_2

* the IP, loaded as in the transistor run
xtop VDD 0 EN FAST DCO_EN CLK_EN CLK_RSTB REF PFD_CLR
+ FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 SS SS SS BAND3 BAND2 BAND1 BAND0
+ N4 N3 N2 N1 N0 SYNC WIN CLR
+ CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 EOC
+ COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0
+ DIV CLK_OUT CLK_ACK BIAS_OK analog_top
Cw_CLK_OUT CLK_OUT 0 150f
xload CLK_OUT 0 0 VDDL VDDL SERIAL sky130_fd_sc_hd__clkbuf_16
Cl_CODE6 CODE6 0 2f
Cl_CODE5 CODE5 0 2f
Cl_CODE4 CODE4 0 2f
Cl_CODE3 CODE3 0 2f
Cl_CODE2 CODE2 0 2f
Cl_CODE1 CODE1 0 2f
Cl_CODE0 CODE0 0 2f
Cl_EOC EOC 0 2f
Cl_DIV DIV 0 2f
Cl_CLK_ACK CLK_ACK 0 2f

* same start as the transistor run: references preset, ring at its switching point
.nodeset v(xtop.VREG)=$vreg
.ic $ic

.control
set num_threads=1
option trtol=$trtol chgtol=$chgtol
save all
tran 1p $stop 0 $step
rusage all
wrdata $run.dat v(xtop.ckv) v(div) v(xtop.vreg) v(ref) v(xtop.xtdc.xpfd.refc) v(xtop.xtdc.xpfd.divc)
write $run.raw
.endc
.end
