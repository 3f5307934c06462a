* bias start-up from a 10 us supply ramp
.param tramp=10u tfast=1u tstop=30u

* supplies; the logic drivers have their own so that power_mw is the block's alone
vsup VDD 0 pwl(0 0 {tramp} {vdd})
vlog VLOG 0 pwl(0 0 {tramp} {vdd})

* EN and FAST as the sequencer drives them: high with the supply, FAST low 1 us after the ramp
xen 0 0 0 VLOG VLOG EN sky130_fd_sc_hd__inv_1
vfastn FASTN 0 pulse(0 {vdd} {tramp+tfast} 100p 100p 1 2)
xfast FASTN 0 0 VLOG VLOG FAST sky130_fd_sc_hd__inv_1

xdut VDD 0 EN FAST IB_DAC IB_LDO IB_CP BIAS_OK bias

* receivers: diode NMOS for 20 uA at gm/ID 10, with ammeters
vmdac IB_DAC DDAC 0
vmldo IB_LDO DLDO 0
vmcp IB_CP DCP 0
xndac DDAC DDAC 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xnldo DLDO DLDO 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xncp DCP DCP 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
* routing to the receiving blocks, about 300 um each
cwdac IB_DAC 0 45f
cwldo IB_LDO 0 45f
cwcp IB_CP 0 45f

.option method=trap
* TMAX 2 ns moved the settling time by under 5 ns at tt and ff
.tran 5n {tstop} 0 10n

.control
run

* final values, averaged over the last microsecond
meas tran idac avg i(vmdac) from=29u to=30u
meas tran ildo avg i(vmldo) from=29u to=30u
meas tran icp avg i(vmcp) from=29u to=30u
meas tran isup avg i(vsup) from=29u to=30u
meas tran vfinal avg v(VDD) from=29u to=30u
if idac < 1u or ildo < 1u or icp < 1u
  echo "error: an output current did not start"
  quit 1
end

* settling: last time any output is outside 5 % of its final value
let outside = (abs(i(vmdac) - idac) gt 0.05*idac) + (abs(i(vmldo) - ildo) gt 0.05*ildo) + (abs(i(vmcp) - icp) gt 0.05*icp)
let tlast = vecmax(time * (outside gt 0))
let tstart = tlast - 10u
if tlast > 28u
  echo "error: outputs not settled before the averaging window"
  quit 1
end

* bias_startup counts from the ramp's end and reads 0 when the outputs settle during the ramp, so
* the settling time from the ramp's start is printed beside it to show the margin (2 us at most
* after the ramp is 12 us from its start).
if tstart < 0
  let tstart = 0
end

let start_us = tstart * 1e6
let settle_from_ramp_start_us = tlast * 1e6
let ib_dac_ua = idac * 1e6
let ib_ldo_ua = ildo * 1e6
let ib_cp_ua = icp * 1e6
let power_mw = -isup * vfinal * 1e3
echo "start_us = $&start_us"
echo "settle_from_ramp_start_us = $&settle_from_ramp_start_us"
echo "ib_dac_ua = $&ib_dac_ua"
echo "ib_ldo_ua = $&ib_ldo_ua"
echo "ib_cp_ua = $&ib_cp_ua"
echo "power_mw = $&power_mw"
.endc
.end
