* dco bench: ldo, dco and lvlshift chain, band, VREF and start set point by point
.include $header
.include $netlist
.include $cells
.option method=trap klu

vbias VDDB 0 $vdd
vldo VDD 0 $vdd
vlvl VDDS 0 $vdd
vlogic VDDL 0 $vdd

* bias on, FAST low as in normal operation
ven ENs 0 $vdd
vfast FASTs 0 0
xen ENs 0 0 VDDL VDDL EN sky130_fd_sc_hd__buf_1
xfast FASTs 0 0 VDDL VDDL FAST sky130_fd_sc_hd__buf_1
xbias VDDB 0 EN FAST IB_DAC IB_LDO IB_CP BIAS_OK bias

* receivers of the other bias outputs
xndac IB_DAC IB_DAC 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xncp IB_CP IB_CP 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
Cw_IB_DAC IB_DAC 0 15f
Cw_IB_LDO IB_LDO 0 15f
Cw_IB_CP IB_CP 0 15f

* LDO reference
* The refdac's output pole is near 134 MHz and FINE holds still over a point, so the DAC is a
* DC source to the LDO's gate here. Its transfer comes from the dco_dac run, and vref is set to
* the voltages measured there, behind the string's tap and switch resistance.
vref VREFS 0 $vref
xrref VREFS VREF 0 sky130_fd_pr__res_high_po_0p35 l=1.4
Cw_VREF VREF 0 15f
xldo VDD 0 EN IB_LDO VREF VREG ldo
Cw_VREG VREG 0 30f

* band and ring enable
vb3 BAND3s 0 $band3
vb2 BAND2s 0 $band2
vb1 BAND1s 0 $band1
vb0 BAND0s 0 $band0
vdcoen DCOENs 0 $vdd
xb3 BAND3s 0 0 VDDL VDDL BAND3 sky130_fd_sc_hd__buf_1
xb2 BAND2s 0 0 VDDL VDDL BAND2 sky130_fd_sc_hd__buf_1
xb1 BAND1s 0 0 VDDL VDDL BAND1 sky130_fd_sc_hd__buf_1
xb0 BAND0s 0 0 VDDL VDDL BAND0 sky130_fd_sc_hd__buf_1
xdcoen DCOENs 0 0 VDDL VDDL DCOEN sky130_fd_sc_hd__buf_1

* ring, its current through vring
vring VREG VREGR 0
xdco VREGR 0 BAND3 BAND2 BAND1 BAND0 DCOEN P1 P2 P3 dco
xls VREG VDDS 0 P1 P2 CKV CKVB lvlshift
* analog_top's route on each ring phase (about 20 um at 0.15 fF/um); it slows the ring 1.4 %
Cw_P1 P1 0 3f
Cw_P2 P2 0 3f
Cw_P3 P3 0 3f

* CKV: divider, fcount and clock gate inputs behind 300 um of route; CKVB: one buffer
xlck1 CKV 0 0 VDDS VDDS LCK1 sky130_fd_sc_hd__inv_4
xlck2 CKV 0 0 VDDS VDDS LCK2 sky130_fd_sc_hd__inv_4
xlck3 CKV 0 0 VDDS VDDS LCK3 sky130_fd_sc_hd__inv_4
xlckb CKVB 0 0 VDDS VDDS LCKB sky130_fd_sc_hd__buf_2
Cw_CKV CKV 0 45f
Cw_CKVB CKVB 0 3f
Cw_LCK1 LCK1 0 1f
Cw_LCK2 LCK2 0 1f
Cw_LCK3 LCK3 0 1f
Cw_LCKB LCKB 0 1f

* start
* The ring's nodes are held near its switching point in the operating point, so the LDO starts
* loaded and near regulation. P1 sits below the others, by as much as makes the held ring draw
* its running current, because the LDO then has little to recover and rings far less.
.param vreg=$vreg kick=$kick
.nodeset v(VREG)={vreg}
.ic v(P1)={vreg / 2 + kick} v(P2)={vreg / 2} v(P3)={vreg / 2}

.control
set num_threads=1
$points
.endc
.end
