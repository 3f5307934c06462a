* loop fit: VREG against FINE, bias, refdac and LDO on transistors under the ring's current
.include $header
.include $netlist
.include $cells
.option method=trap klu

vdd VDD 0 $vdd
vlogic VDDL 0 $vdd

* bias enabled from the start, mirror filter in place
ven ENs 0 $vdd
vfast FASTs 0 0
xen ENs 0 0 VDDL VDDL EN sky130_fd_sc_hd__buf_2
xfast FASTs 0 0 VDDL VDDL FAST sky130_fd_sc_hd__buf_2

* fine code steps: 0, 32, 64, 96, 127
$fine
xf6 FINE6s 0 0 VDDL VDDL FINE6 sky130_fd_sc_hd__buf_2
xf5 FINE5s 0 0 VDDL VDDL FINE5 sky130_fd_sc_hd__buf_2
xf4 FINE4s 0 0 VDDL VDDL FINE4 sky130_fd_sc_hd__buf_2
xf3 FINE3s 0 0 VDDL VDDL FINE3 sky130_fd_sc_hd__buf_2
xf2 FINE2s 0 0 VDDL VDDL FINE2 sky130_fd_sc_hd__buf_2
xf1 FINE1s 0 0 VDDL VDDL FINE1 sky130_fd_sc_hd__buf_2
xf0 FINE0s 0 0 VDDL VDDL FINE0 sky130_fd_sc_hd__buf_2
xss SSs 0 0 VDDL VDDL SS sky130_fd_sc_hd__buf_2
vss SSs 0 $vdd

xbias VDD 0 EN FAST IB_DAC IB_LDO IB_CP bias
xrefdac VDD 0 IB_DAC FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 SS SS SS VREF refdac
* receiver of the detector's bias output
xnc IB_CP IB_CP 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xldo VDD 0 EN IB_LDO VREF VREG ldo
Cw_VREF VREF 0 15f
Cw_VREG VREG 0 30f
* ring supply current at the target frequency, from the ring fit
iring VREG 0 $load

.control
save vref vreg
set num_threads=1

tran 2n 3u
wrdata fit_dac.dat v(vref) v(vreg)
.endc
.end
