* dco bench: refdac transfer over every FINE code, real bias, SS 7
.include $header
.include $netlist
.include $cells
.option method=trap klu

vbias VDDB 0 $vdd
vdac VDDA 0 $vdd
vlogic VDDL 0 $vdd

* bias on, FAST low as in normal operation
ven ENs 0 $vdd
vfast FASTs 0 0
xen ENs 0 0 VDDL VDDL EN sky130_fd_sc_hd__buf_1
xfast FASTs 0 0 VDDL VDDL FAST sky130_fd_sc_hd__buf_1
xbias VDDB 0 EN FAST IB_DAC IB_LDO IB_CP BIAS_OK bias

* receivers of the other bias outputs
xnldo IB_LDO IB_LDO 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xncp IB_CP IB_CP 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
Cw_IB_DAC IB_DAC 0 15f
Cw_IB_LDO IB_LDO 0 15f
Cw_IB_CP IB_CP 0 15f

* FINE set code by code, SS held at 7
vfine6 FINE6s 0 0
vfine5 FINE5s 0 0
vfine4 FINE4s 0 0
vfine3 FINE3s 0 0
vfine2 FINE2s 0 0
vfine1 FINE1s 0 0
vfine0 FINE0s 0 0
vss SSs 0 $vdd
xf6 FINE6s 0 0 VDDL VDDL FINE6 sky130_fd_sc_hd__buf_1
xf5 FINE5s 0 0 VDDL VDDL FINE5 sky130_fd_sc_hd__buf_1
xf4 FINE4s 0 0 VDDL VDDL FINE4 sky130_fd_sc_hd__buf_1
xf3 FINE3s 0 0 VDDL VDDL FINE3 sky130_fd_sc_hd__buf_1
xf2 FINE2s 0 0 VDDL VDDL FINE2 sky130_fd_sc_hd__buf_1
xf1 FINE1s 0 0 VDDL VDDL FINE1 sky130_fd_sc_hd__buf_1
xf0 FINE0s 0 0 VDDL VDDL FINE0 sky130_fd_sc_hd__buf_1
xss SSs 0 0 VDDL VDDL SS sky130_fd_sc_hd__buf_1

* VREF has no DC load, as at the LDO's gate
xrefdac VDDA 0 IB_DAC FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 SS SS SS VREF refdac
Cw_VREF VREF 0 15f

* We take one operating point a code. A transient at 300 ns a code read the levels before the
* string had settled, because the switches' charge kicks TOP and TOP settles with its 100 pF
* against the 3.2 kOhm string (0.25 to 0.35 us). The steps at segment boundaries came out 6 %
* wide, and still 1 % apart with 2 us a code.
.control
set num_threads=1
set numdgt=12
$points
.endc
.end
