* vref_supply: VREF at FINE 64 against VDD from 1.71 to 1.89 V, real bias and refdac

* Every supply hangs from VDD through a 0 V source, so one sweep moves them all and the offset
* sources move one block's supply alone.
vsup VDD 0 {vdd}
vbias VDDB VDD 0
vdac VDDA VDD 0
vlog VLOG VDD 0

* EN high and FAST low, as after start-up
xen 0 0 0 VLOG VLOG EN sky130_fd_sc_hd__inv_1
xfast 0 0 0 VLOG VLOG FAST sky130_fd_sc_hd__buf_1

* FINE = 64 and SS = 7 from kit inverters, so a high input follows the swept supply; FINE0 is
* raised for the code size by taking its inverter's input to 0
vf0 F0N 0 {vdd}
xf6 0 0 0 VLOG VLOG FINE6 sky130_fd_sc_hd__inv_1
xf5 VLOG 0 0 VLOG VLOG FINE5 sky130_fd_sc_hd__inv_1
xf4 VLOG 0 0 VLOG VLOG FINE4 sky130_fd_sc_hd__inv_1
xf3 VLOG 0 0 VLOG VLOG FINE3 sky130_fd_sc_hd__inv_1
xf2 VLOG 0 0 VLOG VLOG FINE2 sky130_fd_sc_hd__inv_1
xf1 VLOG 0 0 VLOG VLOG FINE1 sky130_fd_sc_hd__inv_1
xf0 F0N 0 0 VLOG VLOG FINE0 sky130_fd_sc_hd__inv_1
xs2 0 0 0 VLOG VLOG SS2 sky130_fd_sc_hd__inv_1
xs1 0 0 0 VLOG VLOG SS1 sky130_fd_sc_hd__inv_1
xs0 0 0 0 VLOG VLOG SS0 sky130_fd_sc_hd__inv_1

* tuning path; VREF has no DC load, as at the LDO's gate
xbias VDDB 0 EN FAST IB_DAC IB_LDO IB_CP BIAS_OK bias
xdac VDDA 0 IB_DAC FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 SS2 SS1 SS0 VREF refdac

* receivers of the other bias outputs
xnldo IB_LDO IB_LDO 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6
xncp IB_CP IB_CP 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6

* routing, about 100 um a net
cwvref VREF 0 15f
cwdac IB_DAC 0 15f
cwldo IB_LDO 0 15f
cwcp IB_CP 0 15f

.control
set num_threads=1
setplot const
let supply = vector(3)

op
let supply[0] = v(VDD)
let supply[1] = 1.71 - v(VDD)
let supply[2] = 1.8901 - v(VDD)
setplot const
let vnom = supply[0]
let lo = supply[1]
let hi = supply[2]

* whole supply, FINE 64 and 65
dc vsup 1.71 1.8901 0.01
let v64 = v(VREF)
let hr64 = v(VDDA) - v(xdac.top)
let pairvds = v(xbias.d1) - v(xbias.tail)
let outvds = v(xbias.ox) - v(xbias.tail)
alter vf0 dc = 0
dc vsup 1.71 1.8901 0.01
let v65 = v(VREF)
alter vf0 dc = $&vnom

* each block's supply alone, FINE 64
dc vdac $&lo $&hi 0.02
let vdaconly = v(VREF)
dc vbias $&lo $&hi 0.02
let vbiasonly = v(VREF)

* Largest move over any 10 mV of the sweep against the smallest step from 64 to 65. Each block's
* own supply is swept in 20 mV steps to save time, because at ff most points need gmin stepping.
setplot const
let a = dc1.v64
let step = dc2.v65 - dc1.v64
let d = dc3.vdaconly
let b = dc4.vbiasonly
let n = length(a)
let nb = length(d)
if n < 19 or length(step) < n or nb < 10 or length(b) < nb
  echo "error: a supply sweep stopped early"
  quit 1
end
let m = n - 1
let k = n - 2
let mb = nb - 1
let kb = nb - 2
let move = abs(a[1,m] - a[0,k])
let movedac = abs(d[1,mb] - d[0,kb]) / 2
let movebias = abs(b[1,mb] - b[0,kb]) / 2
let step_min = vecmin(step)
if step_min < 1e-5
  echo "error: FINE 65 is not above FINE 64"
  quit 1
end

let codes_per_10mv = vecmax(move) / step_min
let vref64_mv_per_10mv = vecmax(move) * 1e3
let dac_mv_per_10mv = vecmax(movedac) * 1e3
let bias_mv_per_10mv = vecmax(movebias) * 1e3
let step_uv = step_min * 1e6
let vref64_low_v = a[0]
let vref64_high_v = a[m]
let headroom_min_v = vecmin(dc1.hr64)
let amp_pair_vds_min_v = vecmin(dc1.pairvds)
let amp_out_vds_min_v = vecmin(dc1.outvds)
echo "codes_per_10mv = $&codes_per_10mv"
echo "vref64_mv_per_10mv = $&vref64_mv_per_10mv"
echo "dac_mv_per_10mv = $&dac_mv_per_10mv"
echo "bias_mv_per_10mv = $&bias_mv_per_10mv"
echo "step_uv = $&step_uv"
echo "vref64_low_v = $&vref64_low_v"
echo "vref64_high_v = $&vref64_high_v"
echo "headroom_min_v = $&headroom_min_v"
echo "amp_pair_vds_min_v = $&amp_pair_vds_min_v"
echo "amp_out_vds_min_v = $&amp_out_vds_min_v"
.endc
.end
