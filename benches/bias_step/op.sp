* Settled operating points: bias and refdac at SS 7 with FAST low, one op at each FINE code
.include $header
.include $netlist
.include $cells

vsup VDD 0 $vdd
vlog VDDL 0 $vdd

* EN high, FAST low and SS 7, each through a kit buffer as in the step deck
ven ENs 0 $vdd
vfast FASTs 0 0
vss SSs 0 $vdd
xen ENs 0 0 VDDL VDDL EN sky130_fd_sc_hd__buf_1
xfast FASTs 0 0 VDDL VDDL FAST sky130_fd_sc_hd__buf_1
xss SSs 0 0 VDDL VDDL SS sky130_fd_sc_hd__buf_1

xbias VDD 0 EN FAST IB_DAC IB_LDO IB_CP BIAS_OK bias

* receivers of the other bias outputs
xnldo IB_LDO IB_LDO 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xncp IB_CP IB_CP 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
Cw_IB_DAC IB_DAC 0 15f
Cw_IB_LDO IB_LDO 0 15f
Cw_IB_CP IB_CP 0 15f
Cw_BIAS_OK BIAS_OK 0 15f

* FINE bits, set by alter before each op
vfine6 FINE6s 0 0
vfine5 FINE5s 0 0
vfine4 FINE4s 0 0
vfine3 FINE3s 0 0
vfine2 FINE2s 0 0
vfine1 FINE1s 0 0
vfine0 FINE0s 0 0
xf6 FINE6s 0 0 VDDL VDDL FINE6 sky130_fd_sc_hd__buf_1
xf5 FINE5s 0 0 VDDL VDDL FINE5 sky130_fd_sc_hd__buf_1
xf4 FINE4s 0 0 VDDL VDDL FINE4 sky130_fd_sc_hd__buf_1
xf3 FINE3s 0 0 VDDL VDDL FINE3 sky130_fd_sc_hd__buf_1
xf2 FINE2s 0 0 VDDL VDDL FINE2 sky130_fd_sc_hd__buf_1
xf1 FINE1s 0 0 VDDL VDDL FINE1 sky130_fd_sc_hd__buf_1
xf0 FINE0s 0 0 VDDL VDDL FINE0 sky130_fd_sc_hd__buf_1

vmdac IB_DAC DAC_IN 0
xrefdac VDD 0 DAC_IN FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 SS SS SS VREF refdac
Cw_VREF VREF 0 15f

.control
set num_threads=1
$points
rusage time
.endc
.end
