* loop settling run: transistor bias, detector current, DAC, LDO and TDC, PI filter in Icarus,
* DCO and divider as the fitted phase integrator
.include $header
.include $netlist
.include $cells
.include $root/blocks/tdc.spice
.include $root/loop/dco_divider.spice
.option method=trap klu

vdd VDD 0 $vdd
vlogic VDDL 0 $vdd

* reference through a logic buffer, high from the start as in the references' preset
vref REFs 0 PULSE($vdd 0 $ref_fall 50p 50p 9.95n 20n)
xref REFs 0 0 VDDL VDDL REF sky130_fd_sc_hd__buf_2

* static controls; the detector is cleared at the start as the logic does with SYNC
ven ENs 0 $vdd
vfast FASTs 0 0
vss SSs 0 $vdd
vpfdclr PFD_CLRs 0 PWL(0 $vdd $clear_fall $vdd {$clear_fall + 100p} 0)
xen ENs 0 0 VDDL VDDL EN sky130_fd_sc_hd__buf_2
xfast FASTs 0 0 VDDL VDDL FAST sky130_fd_sc_hd__buf_2
xss SSs 0 0 VDDL VDDL SS2 sky130_fd_sc_hd__buf_2
xpfdclr PFD_CLRs 0 0 VDDL VDDL PFD_CLR sky130_fd_sc_hd__buf_2
Rss1 SS2 SS1 1
Rss0 SS2 SS0 1

* analog blocks
xbias VDD 0 EN FAST IB_DAC IB_LDO IB_BIAS_CP BIAS_OK bias
xcpbias VDD 0 EN REF IB_BIAS_CP IB_CP cpbias
xrefdac VDD 0 IB_DAC FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 SS2 SS1 SS0 VREF refdac
xldo VDD 0 EN IB_LDO VREF VREG ldo
xtdc VDD 0 REF DIV PFD_CLR IB_CP CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 EOC tdc
Cw_REF REF 0 45f
Cw_DIV DIV 0 45f
Cw_VREF VREF 0 15f
Cw_VREG VREG 0 30f
Cw_IB_DAC IB_DAC 0 15f
Cw_IB_LDO IB_LDO 0 15f
Cw_IB_BIAS_CP IB_BIAS_CP 0 15f
Cw_IB_CP IB_CP 0 15f
Cw_PFD_CLR PFD_CLR 0 15f
Cl_CODE6 CODE6 0 2f
Cl_CODE5 CODE5 0 2f
Cl_CODE4 CODE4 0 2f
Cl_CODE3 CODE3 0 2f
Cl_CODE2 CODE2 0 2f
Cl_CODE1 CODE1 0 2f
Cl_CODE0 CODE0 0 2f
Cl_EOC EOC 0 2f

* fitted DCO and divider; DIV leaves through the divider's own kind of output stage
xdco VREG 0 DIVs dco_divider fc=$fc kv=$kv kq=$kq n=$n fref=$fref delay=0
+ iload=$iload gload=$gload vdd=$vdd
xdiv DIVs 0 0 VDD VDD DIV sky130_fd_sc_hd__buf_2

* PI filter: reset to the preset, held in load over the first REF edge
vrstn RSTNs 0 PWL(0 $vdd 0.1n $vdd 0.15n 0 0.5n 0 0.55n $vdd)
vload LOADs 0 PWL(0 $vdd $load_end $vdd {$load_end + 50p} 0)
venable ENABLEs 0 $vdd
.model tologic adc_bridge in_low={$vdd/2} in_high={$vdd/2} rise_delay=1p fall_delay=1p
.model toanalog dac_bridge out_low=0 out_high=$vdd out_undef={$vdd/2} input_load=1f
+ t_rise=50p t_fall=50p
$logic

* logic output cells
xf6 FINE6s 0 0 VDDL VDDL FINE6 sky130_fd_sc_hd__buf_2
xf5 FINE5s 0 0 VDDL VDDL FINE5 sky130_fd_sc_hd__buf_2
xf4 FINE4s 0 0 VDDL VDDL FINE4 sky130_fd_sc_hd__buf_2
xf3 FINE3s 0 0 VDDL VDDL FINE3 sky130_fd_sc_hd__buf_2
xf2 FINE2s 0 0 VDDL VDDL FINE2 sky130_fd_sc_hd__buf_2
xf1 FINE1s 0 0 VDDL VDDL FINE1 sky130_fd_sc_hd__buf_2
xf0 FINE0s 0 0 VDDL VDDL FINE0 sky130_fd_sc_hd__buf_2

* The transistor LDO starts from its own operating point: held at a given VREG, its amplifier
* saturates and VREG overshoots by 100 mV on release, which costs the first cycles 1.8 ns.
.ic $ic

.control
set num_threads=1
* XSPICE sets trtol to 1 with a code model in the deck; it is set here as well, because the
* detector's codes are only trusted with this truncation control and step limit.
option trtol=$trtol chgtol=$chgtol
save ref div vreg ib_cp fine6 fine5 fine4 fine3 fine2 fine1 fine0 eoc code6 code5 code4 code3 code2 code1 code0
tran 1p $stop 0 $step
rusage all
wrdata settle.dat v(ref) v(div) v(vreg) v(ib_cp) v(fine6) v(fine5) v(fine4) v(fine3) v(fine2) v(fine1) v(fine0) v(eoc) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
