* EN step on a settled supply: bias with its settle detector and the refdac at FINE 64
.include $header
.include $netlist
.include $cells

vsup VDD 0 $vdd
vlog VDDL 0 $vdd

* EN, FAST and SS as the sequencer drives them, each through a kit buffer
ven ENs 0 pwl($en)
vfast FASTs 0 pwl($fast)
vss2 SS2s 0 pwl($ss2)
vss1 SS1s 0 pwl($ss1)
vss0 SS0s 0 pwl($ss0)
xen ENs 0 0 VDDL VDDL EN sky130_fd_sc_hd__buf_1
xfast FASTs 0 0 VDDL VDDL FAST sky130_fd_sc_hd__buf_1
xss2 SS2s 0 0 VDDL VDDL SS2 sky130_fd_sc_hd__buf_1
xss1 SS1s 0 0 VDDL VDDL SS1 sky130_fd_sc_hd__buf_1
xss0 SS0s 0 0 VDDL VDDL SS0 sky130_fd_sc_hd__buf_1

xbias VDD 0 EN FAST IB_DAC IB_LDO IB_CP BIAS_OK bias

* receivers of the other bias outputs, and BIAS_OK's route to the logic
xnldo IB_LDO IB_LDO 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xncp IB_CP IB_CP 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
Cw_IB_DAC IB_DAC 0 15f
Cw_IB_LDO IB_LDO 0 15f
Cw_IB_CP IB_CP 0 15f
Cw_BIAS_OK BIAS_OK 0 15f

* FINE 64 throughout
vfine6 FINE6s 0 $vdd
xf6 FINE6s 0 0 VDDL VDDL FINE6 sky130_fd_sc_hd__buf_1

vmdac IB_DAC DAC_IN 0
xrefdac VDD 0 DAC_IN FINE6 0 0 0 0 0 0 SS2 SS1 SS0 VREF refdac
Cw_VREF VREF 0 15f

* Gear: with trap the current into the refdac's diode rang point to point by 0.4 %.
.option method=gear
.control
set num_threads=1
save v(BIAS_OK) v(VREF) i(vmdac) v(xbias.ah) v(xbias.bh) v(xbias.pg) v(xbias.xbiasok.ct) v(xrefdac.pgate) v(xrefdac.pfilt)
tran $step $stop 0 $tmax
wrdata $run.dat v(BIAS_OK) v(VREF) i(vmdac)
wrdata $run.nodes.dat v(xbias.ah) v(xbias.bh) v(xbias.pg) v(xbias.xbiasok.ct) v(xrefdac.pgate) v(xrefdac.pfilt)
rusage time
.endc
.end
