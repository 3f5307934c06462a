* detector step with the switched-capacitor pump current against a fixed bias current
.param tstop=10u

vsup VDD 0 {vdd}
vlog VLOG 0 {vdd}

* 50 MHz reference behind a kit inverter, enable and filter bypass as the sequencer drives them
vrefp REFP 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xref REFP 0 0 VLOG VLOG REF sky130_fd_sc_hd__inv_1
cwref REF 0 30f
venp ENP 0 pulse({vdd} 0 100n 100p 100p 1 2)
xen ENP 0 0 VLOG VLOG EN sky130_fd_sc_hd__inv_1
vfastp FASTP 0 pulse({vdd} 0 100n 100p 100p 1u 2)
xfast FASTP 0 0 VLOG VLOG FAST sky130_fd_sc_hd__inv_1

* switched-capacitor path: bias IB_CP into cpbias, cpbias into the pump's diode
xbias VDD 0 EN FAST IBDAC IBLDO IBCP BIASOK bias
xndac IBDAC IBDAC 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xnldo IBLDO IBLDO 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xcpb VDD 0 EN REF IBCP SINK cpbias
vmsink PDSC SINK 0
cwpdsc PDSC 0 45f

* fixed path: a second bias's IB_CP mirrored 2.5x to the same nominal 50 uA
xbfix VDD 0 EN FAST FDAC FLDO FCP FOK bias
xnfdac FDAC FDAC 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xnfldo FLDO FLDO 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xnfin FCP FCP 0 0 sky130_fd_pr__nfet_01v8 w=2.1 l=1 m=2 ad=0.61 as=0.61 pd=4.78 ps=4.78
xnfout PDFX FCP 0 0 sky130_fd_pr__nfet_01v8 w=2.1 l=1 m=5 ad=0.61 as=0.61 pd=4.78 ps=4.78
cwpdfx PDFX 0 45f

* pump stand-ins: the charge pump's lvt diode and its 1:10 source, top plate held mid-range
xdsc PDSC PDSC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xosc OSC PDSC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmsc OSC 0 0.9
xdfx PDFX PDFX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xofx OFX PDFX VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmfx OFX 0 0.9

* CDAC unit at this corner: 320 units charged from a 1 V/us ramp
vramp CRAMP 0 pwl(0 0 200n 0 1.2u 1)
vmcu CRAMP CTOP 0
xcu CTOP 0 sky130_fd_pr__cap_mim_m3_1 w=1.17 l=1.17 m=320

.option method=trap
.tran 0.4n {tstop} 0 0.4n

.control
run

meas tran icu avg i(vmcu) from=400n to=1u
meas tran isc_a avg i(vmsc) from=8u to=9u
meas tran isc avg i(vmsc) from=9u to=10u
meas tran isc_max max i(vmsc) from=9u to=10u
meas tran isc_min min i(vmsc) from=9u to=10u
meas tran ifx avg i(vmfx) from=9u to=10u
meas tran isink avg i(vmsink) from=9u to=10u
meas tran vsupply avg v(VDD) from=9u to=10u
if isc < 100u or ifx < 100u or icu < 0.1u
  echo "error: a pump or the unit measurement carries no current"
  quit 1
end
if abs(isc - isc_a) > 0.005*abs(isc)
  echo "error: switched-capacitor current still moving"
  quit 1
end

let c_unit_ff = icu / 1e6 / 320 * 1e15
let i_cp_ua = isc * 1e6
let i_fixed_ua = ifx * 1e6
let ripple_pct = (isc_max - isc_min) / isc * 100
let tres_cpbias_ps = c_unit_ff * 1e-15 * vsupply / isc * 1e12
let tres_fixed_ps = c_unit_ff * 1e-15 * vsupply / ifx * 1e12
echo "c_unit_ff = $&c_unit_ff"
echo "i_cp_ua = $&i_cp_ua"
echo "i_fixed_ua = $&i_fixed_ua"
echo "ripple_pct = $&ripple_pct"
let i_sink_ua = isink * 1e6
let i_ideal_ua = 320 * c_unit_ff * 1e-15 * vsupply / 2 * 50e6 * 1e6
echo "i_sink_ua = $&i_sink_ua"
echo "i_ideal_ua = $&i_ideal_ua"
echo "tres_cpbias_ps = $&tres_cpbias_ps"
echo "tres_fixed_ps = $&tres_fixed_ps"
.endc
.end
