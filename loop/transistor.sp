* loop transistor run: every analog block as transistors, PI filter in Icarus, started in lock from
* the last point of a chain run
.include $header
.include $netlist
.include $cells
.include $root/blocks/tdc.spice
.include $root/blocks/analog_top.spice
.option method=trap klu

vdd VDD 0 $vdd
vlogic VDDL 0 $vdd

* reference through a logic buffer, low as the chain run left it; its first rising edge leads the
* next DIV edge at the PFD's receivers by the chosen offset
vref REFs 0 PULSE(0 $vdd $ref_rise 50p 50p 9.95n 20n)
xref REFs 0 0 VDDL VDDL REF sky130_fd_sc_hd__buf_2

* static controls and codes; SYNC fell in the chain run, and PFD_CLR is released ahead of the first
* REF edge
ven ENs 0 $vdd
vfast FASTs 0 0
vdcoen DCO_ENs 0 $vdd
vclken CLK_ENs 0 $vdd
vclkrst CLK_RSTBs 0 $vdd
vss SSs 0 $vdd
vwin WINs 0 0
vclr CLRs 0 $vdd
$band
$count
vsync SYNCs 0 0
vpfdclr PFD_CLRs 0 PWL(0 $vdd $clear_fall $vdd {$clear_fall + 100p} 0)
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

* the IP
xtop VDD 0 EN FAST DCO_EN CLK_EN CLK_RSTB REF PFD_CLR
+ FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 SS SS SS BAND3 BAND2 BAND1 BAND0
+ N4 N3 N2 N1 N0 SYNC WIN CLR
+ CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 EOC
+ COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0
+ DIV CLK_OUT CLK_ACK BIAS_OK analog_top

* serializer input behind its wire
Cw_CLK_OUT CLK_OUT 0 150f
xload CLK_OUT 0 0 VDDL VDDL SERIAL sky130_fd_sc_hd__clkbuf_16
* logic inputs on CODE, EOC, DIV and CLK_ACK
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

* PI filter: reset to the preset, held in load over the first REF edge
vrstn RSTNs 0 PWL(0 $vdd 0.1n $vdd 0.15n 0 0.5n 0 0.55n $vdd)
vload LOADs 0 PWL(0 $vdd $load_end $vdd {$load_end + 50p} 0)
venable ENABLEs 0 $vdd
.model tologic adc_bridge in_low={$vdd/2} in_high={$vdd/2} rise_delay=1p fall_delay=1p
.model toanalog dac_bridge out_low=0 out_high=$vdd out_undef={$vdd/2} input_load=1f
+ t_rise=50p t_fall=50p
$logic
xf6 FINE6s 0 0 VDDL VDDL FINE6 sky130_fd_sc_hd__buf_2
xf5 FINE5s 0 0 VDDL VDDL FINE5 sky130_fd_sc_hd__buf_2
xf4 FINE4s 0 0 VDDL VDDL FINE4 sky130_fd_sc_hd__buf_2
xf3 FINE3s 0 0 VDDL VDDL FINE3 sky130_fd_sc_hd__buf_2
xf2 FINE2s 0 0 VDDL VDDL FINE2 sky130_fd_sc_hd__buf_2
xf1 FINE1s 0 0 VDDL VDDL FINE1 sky130_fd_sc_hd__buf_2
xf0 FINE0s 0 0 VDDL VDDL FINE0 sky130_fd_sc_hd__buf_2

* every node as the chain run left it, with the ring running on a settled VREG; the filter's
* preset may differ from the chain's FINE by a few codes
.include $snapshot

.control
set num_threads=1
* XSPICE sets trtol to 1 with a code model in the deck; it is set here as well, because the
* detector's codes are only trusted with this truncation control and step limit.
option trtol=$trtol chgtol=$chgtol
save ref div xtop.ckv vdd#branch xtop.vreg xtop.ib_cp eoc code6 code5 code4 code3 code2 code1 code0 fine6 fine5 fine4 fine3 fine2 fine1 fine0 xtop.xtdc.xpfd.refc xtop.xtdc.xpfd.divc
tran 1p $stop 0 $step uic
rusage all
wrdata transistor.dat v(ref) v(div) v(xtop.ckv) i(vdd) v(xtop.vreg) v(xtop.ib_cp) v(eoc) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(fine6) v(fine5) v(fine4) v(fine3) v(fine2) v(fine1) v(fine0) v(xtop.xtdc.xpfd.refc) v(xtop.xtdc.xpfd.divc)
.endc
.end
