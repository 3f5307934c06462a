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

* reference through a logic buffer
vref REFs 0 PULSE(0 $vdd $ref_delay 50p 50p 9.95n 20n)
xref REFs 0 0 VDDL VDDL REF sky130_fd_sc_hd__buf_2

* static controls
ven ENs 0 $vdd
vfast FASTs 0 0
vss SSs 0 $vdd
xen ENs 0 0 VDDL VDDL EN sky130_fd_sc_hd__buf_2
xfast FASTs 0 0 VDDL VDDL FAST sky130_fd_sc_hd__buf_2
xss SSs 0 0 VDDL VDDL SS2 sky130_fd_sc_hd__buf_2
Rss1 SS2 SS1 1
Rss0 SS2 SS0 1

* analog blocks
xbias VDD 0 EN FAST IB_DAC IB_LDO IB_BIAS_CP bias
$blocks
$detector
Cw_REF REF 0 45f
Cw_DIV DIV 0 45f
Cw_VREG VREG 0 30f

* fitted DCO and divider; DIV leaves through the divider's own kind of output stage
xdco VREG 0 DIVs dco_divider fc=$fc kv=$kv kq=$kq vc=$vc n=22 fref=50e6 delay=$delay
+ iload=$iload gload=$gload vdd=$vdd
xdiv DIVs 0 0 VDD VDD DIV sky130_fd_sc_hd__buf_2

* PI filter: reset to the preset, held in load over the first REF edge
vrstn RSTNs 0 PWL(0 $vdd 0.1n $vdd 0.15n 0 0.5n 0 0.55n $vdd)
vload LOADs 0 PWL(0 $vdd 15n $vdd 15.05n 0)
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
.ic $fine_ic $vreg_ic v(xdco.PHASE)=$phase

.control
set num_threads=1
* XSPICE would cut trtol to 1 for every device; the bridges only pass REF, EOC and static
* codes, so we keep the default of the all-transistor benches and let TMAX set the steps.
set xtrtol=7
save ref div vreg fine6 fine5 fine4 fine3 fine2 fine1 fine0 eoc code6 code5 code4 code3 code2 code1 code0
tran $step $stop 0 $step
rusage all
wrdata settle.dat v(ref) v(div) v(vreg) v(fine6) v(fine5) v(fine4) v(fine3) v(fine2) v(fine1) v(fine0) v(eoc) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
