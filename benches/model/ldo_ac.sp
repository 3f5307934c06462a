* model fit: LDO closed-loop response and refdac output pole, at the 1.1 GHz band's ring current
.include $header
.include $netlist
.include $cells
.param lload=20

vbias VDDB 0 $vdd
vdac VDDA 0 $vdd
vldo VDD 0 $vdd
vlvl VDDS 0 $vdd
vlogic VDDL 0 $vdd

* bias on, FAST low as in normal operation
ven ENs 0 $vdd
vfast FASTs 0 0
xen ENs 0 0 VDDL VDDL EN sky130_fd_sc_hd__buf_1
xfast FASTs 0 0 VDDL VDDL FAST sky130_fd_sc_hd__buf_1
xbias VDDB 0 EN FAST IB_DAC IB_LDO IB_CP BIAS_OK bias
xncp IB_CP IB_CP 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
Cw_IB_DAC IB_DAC 0 15f
Cw_IB_LDO IB_LDO 0 15f
Cw_IB_CP IB_CP 0 15f

* FINE 64 and SS 7 through kit buffers
vfine6 FINE6s 0 $vdd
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

* the load band with the ring stopped, so the operating point holds and the bank loads VREG
vband3 BAND3s 0 $band3
vband2 BAND2s 0 $band2
vband1 BAND1s 0 $band1
vband0 BAND0s 0 $band0
vdcoen DCOENs 0 0
xb3 BAND3s 0 0 VDDL VDDL BAND3 sky130_fd_sc_hd__buf_1
xb2 BAND2s 0 0 VDDL VDDL BAND2 sky130_fd_sc_hd__buf_1
xb1 BAND1s 0 0 VDDL VDDL BAND1 sky130_fd_sc_hd__buf_1
xb0 BAND0s 0 0 VDDL VDDL BAND0 sky130_fd_sc_hd__buf_1
xdcoen DCOENs 0 0 VDDL VDDL DCOEN sky130_fd_sc_hd__buf_1

* tuning path; iinj drives VREF for the DAC's output impedance, vinj breaks it for the LDO
xrefdac VDDA 0 IB_DAC FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 SS SS SS VREF refdac
Cw_VREF VREF 0 15f
iinj 0 VREF dc 0 ac 0
vinj VREF VREFIN dc 0 ac 1
xldo VDD 0 EN IB_LDO VREFIN VREG ldo
Cw_VREG VREG 0 30f
xdco VREG 0 BAND3 BAND2 BAND1 BAND0 DCOEN P1 P2 P3 dco
xls VREG VDDS 0 P1 P2 CKV CKVB lvlshift
xlck CKV 0 0 VDDS VDDS LCK sky130_fd_sc_hd__inv_4
xlckb CKVB 0 0 VDDS VDDS LCKB sky130_fd_sc_hd__buf_2
Cw_CKV CKV 0 45f
Cw_CKVB CKVB 0 3f

* the running ring's mean current, drawn by a kit resistor sized below
vmload VREG VLOAD 0
xrload VLOAD 0 0 sky130_fd_pr__res_high_po_5p73 l={lload}

.control
set num_threads=1
* The kit's head and body resistance move together, so one operating point gives the corner's
* scale, and a second one checks the current.
let rhead = 345.8 / (5.729 + 0.1558)
let rsheet = 325 / 5.729
let target = $load
op
let scale = v(VREG) / i(vmload) / (rhead + rsheet * (20 + 0.247))
let length = (v(VREG) / target / scale - rhead) / rsheet - 0.247
alterparam lload = $$&length
reset
op
let load_ma = i(vmload) * 1000
echo "load_ma = $$&load_ma"
if abs(i(vmload) / target - 1) > 0.05
  echo "error: load current off its target"
  quit 1
end

ac $sweep
let h = v(VREG) / v(VREFIN)
wrdata ldo_ac.dat real(h) imag(h)

alter vinj acmag=0
alter iinj acmag=1
ac $sweep
let z = v(VREF)
wrdata dac_ac.dat real(z) imag(z)
.endc
.end
