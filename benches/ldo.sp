* ldo loop gain on the real DAC and bias, and regulation into the real ring
.param lload=1.097 ringon=0 vmid=0.68 kick=-0.05

* supplies: DAC and LDO apart from bias and logic, so power_mw is the DAC string and OTA
vdac VDDA 0 {vdd}
vldo VDDL 0 {vdd}
vbias VDDB 0 {vdd}
vlog VLOG 0 {vdd}
vlvl VDDS 0 {vdd}

* EN high and FAST low, as after start-up: every analysis starts from the operating point
xen 0 0 0 VLOG VLOG EN sky130_fd_sc_hd__inv_1
xfast 0 0 0 VLOG VLOG FAST sky130_fd_sc_hd__buf_1

* FINE = 127 and SS = 7 through kit buffers
vf6 F6 0 {vdd}
vf5 F5 0 {vdd}
vf4 F4 0 {vdd}
vf3 F3 0 {vdd}
vf2 F2 0 {vdd}
vf1 F1 0 {vdd}
vf0 F0 0 {vdd}
vss2 S2 0 {vdd}
vss1 S1 0 {vdd}
vss0 S0 0 {vdd}
xbf6 F6 0 0 VLOG VLOG FINE6 sky130_fd_sc_hd__buf_1
xbf5 F5 0 0 VLOG VLOG FINE5 sky130_fd_sc_hd__buf_1
xbf4 F4 0 0 VLOG VLOG FINE4 sky130_fd_sc_hd__buf_1
xbf3 F3 0 0 VLOG VLOG FINE3 sky130_fd_sc_hd__buf_1
xbf2 F2 0 0 VLOG VLOG FINE2 sky130_fd_sc_hd__buf_1
xbf1 F1 0 0 VLOG VLOG FINE1 sky130_fd_sc_hd__buf_1
xbf0 F0 0 0 VLOG VLOG FINE0 sky130_fd_sc_hd__buf_1
xbs2 S2 0 0 VLOG VLOG SS2 sky130_fd_sc_hd__buf_1
xbs1 S1 0 0 VLOG VLOG SS1 sky130_fd_sc_hd__buf_1
xbs0 S0 0 0 VLOG VLOG SS0 sky130_fd_sc_hd__buf_1

* BAND = 1111; the ring is stopped for the operating points and runs from the start of the transient
vb3 B3 0 {vdd}
vb2 B2 0 {vdd}
vb1 B1 0 {vdd}
vb0 B0 0 {vdd}
xbb3 B3 0 0 VLOG VLOG BAND3 sky130_fd_sc_hd__buf_1
xbb2 B2 0 0 VLOG VLOG BAND2 sky130_fd_sc_hd__buf_1
xbb1 B1 0 0 VLOG VLOG BAND1 sky130_fd_sc_hd__buf_1
xbb0 B0 0 0 VLOG VLOG BAND0 sky130_fd_sc_hd__buf_1
vdcoen DCOENI 0 {ringon}
xdcoen DCOENI 0 0 VLOG VLOG DCOEN sky130_fd_sc_hd__buf_1

* tuning path
xbias VDDB 0 EN FAST IB_DAC IB_LDO IB_CP BIAS_OK bias
xdac VDDA 0 IB_DAC FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 SS2 SS1 SS0 VREF refdac
vinj VREF VREFIN dc 0 ac 1
xldo VDDL 0 EN IB_LDO VREFIN VREG ldo

* ring and its level shifter, with the divider and counter inputs as the clock load
vmring VREG VRING 0
xdco VRING 0 BAND3 BAND2 BAND1 BAND0 DCOEN P1 P2 P3 dco
xls VREG VDDS 0 P1 P2 CKV CKVB lvlshift
xlck CKV 0 0 VDDS VDDS LCK sky130_fd_sc_hd__inv_4
xlckb CKVB 0 0 VDDS VDDS LCKB sky130_fd_sc_hd__inv_4

* cpbias's input diode takes IB_CP
xncp IB_CP IB_CP 0 0 sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6

* resistive load for the loop gain: a kit resistor sized per load step, with an ammeter
vmload VREG VLOAD 0
xrload VLOAD 0 0 sky130_fd_pr__res_high_po_5p73 l={lload}

* routing, about 100 um a net
cwvref VREF 0 15f
cwvreg VREG 0 15f
cwdac IB_DAC 0 15f
cwldo IB_LDO 0 15f
cwcp IB_CP 0 15f
cwck CKV 0 15f
cwckb CKVB 0 15f
cwlck LCK 0 1f
cwlckb LCKB 0 1f

* ring start
* The transient's operating point holds the ring near its switching point, P1 lower by as much as
* makes the held ring draw about its running current at BAND 15. The LDO then starts loaded and
* near regulation, and at tt it has settled by 46 ns. From a stopped ring, VREG fell 200 mV, and an
* average over 60 to 120 ns still read 0.0385 % at tt against 0.0249 % once settled.
.ic v(P1)={vmid + kick} v(P2)={vmid} v(P3)={vmid}

.option method=trap

.control
* Results live in the const plot, which every later analysis can read and update.
setplot const
let iload = vector(3)
let iload[0] = 1m
let iload[1] = 5m
let iload[2] = 10m
let lengths = vector(3)
let pm = vector(3)
let ugf = vector(3)
let bw = vector(3)
let ia = vector(3)
let dc = vector(6)

* One resistor length for 1, 5 and 10 mA at the VREF of this corner. The kit's head and body
* resistance move together, so one operating point gives the corner's scale.
let rhead = 345.8 / (5.729 + 0.1558)
let rsheet = 325 / 5.729
op
let dc[0] = v(VREF)
let dc[4] = v(VREG) / i(vmload) / (rhead + rsheet * (1.097 + 0.247))
setplot const
let k = 0
while k < 3
  let lengths[k] = (dc[0] / iload[k] / dc[4] - rhead) / rsheet - 0.247
  let k = k + 1
end

* We read the return ratio from the closed loop, T = H / (1 - H) with H = VREG / VREFIN.
* The pass device and the amplifier input share VREG inside the cell, so there is no wire to
* cut; for a differential pair this is the broken-loop gain up to the mirror pole.
setplot const
let k = 0
while k < 3
  let lnow = lengths[k]
  alterparam lload = $&lnow
  reset
  op
  let ia[k] = i(vmload)
  if k = 2
    let dc[1] = 100 * abs(v(VREG) - v(VREFIN)) / v(VREFIN)
    let dc[2] = -(i(vdac) + i(vldo) + i(vmload)) * v(VDDA) * 1e3
  end
  ac dec 50 10k 1g
  let h = v(VREG) / v(VREFIN)
  let tloop = h / (1 - h)
  let tdb = db(tloop)
  let tph = 180 / pi * cph(tloop)
  let hdb = db(h)
  let ugf_hz = -1
  let phase_at_ugf_deg = 0
  let closed_loop_3db_hz = -1
  meas ac ugf_hz when tdb=0 fall=1
  meas ac phase_at_ugf_deg find tph when tdb=0 fall=1
  meas ac closed_loop_3db_hz when hdb=-3 fall=1
  if ugf_hz < 0 or closed_loop_3db_hz < 0
    echo "error: loop gain or closed-loop response has no crossing"
    quit 1
  end
  let ugf[k] = ugf_hz / 1e6
  let pm[k] = 180 + phase_at_ugf_deg
  let bw[k] = closed_loop_3db_hz / 1e6
  let k = k + 1
end

if ia[0] < 0.8m or ia[0] > 1.2m or ia[2] < 8m or ia[2] > 12m
  echo "error: load currents off their targets"
  quit 1
end

* bottom of the window
alter vf6 dc = 0
alter vf5 dc = 0
alter vf4 dc = 0
alter vf3 dc = 0
alter vf2 dc = 0
alter vf1 dc = 0
alter vf0 dc = 0
op
let dc[3] = v(VREF)

* Regulation into the running ring at FINE 127, with the resistor out of the way (1 MOhm).
alter vf6 dc = v(VLOG)
alter vf5 dc = v(VLOG)
alter vf4 dc = v(VLOG)
alter vf3 dc = v(VLOG)
alter vf2 dc = v(VLOG)
alter vf1 dc = v(VLOG)
alter vf0 dc = v(VLOG)
let vmid = dc[0] / 2
let vsup = v(VLOG)
alterparam lload = 20000
alterparam vmid = $&vmid
alterparam ringon = $&vsup
reset
save v(VREG) v(VREF) v(CKV) i(vmring)
setplot const
let tb = 66n
stop when time > $&tb
tran 12p 1u

* Both halves of the window must agree, or the start has not settled. The run then goes on by
* 20 ns and the window moves with it, three times at most.
let settled = 0
let tries = 0
while settled < 1
  let ta = tb - 20n
  let t0 = -1
  let t1 = -1
  let t2 = -1
  meas tran t0 when v(CKV)=0.9 rise=1 from=$&ta
  meas tran t1 when v(CKV)=0.9 rise=2 from=$&ta
  meas tran t2 when v(CKV)=0.9 rise=last from=$&ta
  if t0 < 0 or t1 < t0 or t2 < t1
    echo "error: the ring did not run through the averaging window"
    quit 1
  end
  let cycles = floor((t2 - t0) / (t1 - t0) + 0.5)
  let half = floor(cycles / 2) + 1
  let tm = -1
  meas tran tm when v(CKV)=0.9 rise=$&half from=$&ta
  let vreg_avg = -1
  let vref_avg = -1
  let iring = -1
  meas tran vreg_avg avg v(VREG) from=$&t0 to=$&t2
  meas tran vref_avg avg v(VREF) from=$&t0 to=$&t2
  meas tran iring avg i(vmring) from=$&t0 to=$&t2
  if vreg_avg < 0 or vref_avg < 0 or iring < 0.1m or tm < t0
    echo "error: the ring did not run through the averaging window"
    quit 1
  end
  meas tran vreg_a avg v(VREG) from=$&t0 to=$&tm
  meas tran vref_a avg v(VREF) from=$&t0 to=$&tm
  meas tran vreg_b avg v(VREG) from=$&tm to=$&t2
  meas tran vref_b avg v(VREF) from=$&tm to=$&t2
  if abs(vreg_a - vref_a - vreg_b + vref_b) < 1e-4 * vref_avg
    let settled = 1
  else
    let tries = tries + 1
    if tries > 3
      echo "error: VREG still settling in the averaging window"
      quit 1
    end
    let tb = tb + 20n
    delete all
    stop when time > $&tb
    resume
  end
end
let dc[4] = 100 * abs(vreg_avg - vref_avg) / vref_avg
let dc[5] = iring * 1e3
let ring_ghz = cycles / (t2 - t0) / 1e9

let phase_margin_deg = vecmin(pm)
let ugf_mhz = vecmin(ugf)
let reg_error_pct = dc[4]
let reg_error_10ma_pct = dc[1]
let vref127_v = dc[0]
let vref0_v = dc[3]
let power_mw = dc[2]
let pm_light_deg = pm[0]
let pm_heavy_deg = pm[2]
let closed_loop_bw_5ma_mhz = bw[1]
let load_light_ma = ia[0] * 1e3
let load_heavy_ma = ia[2] * 1e3
let ring_ma = dc[5]
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "reg_error_pct = $&reg_error_pct"
echo "reg_error_10ma_pct = $&reg_error_10ma_pct"
echo "vref127_v = $&vref127_v"
echo "vref0_v = $&vref0_v"
echo "power_mw = $&power_mw"
echo "pm_light_deg = $&pm_light_deg"
echo "pm_heavy_deg = $&pm_heavy_deg"
echo "closed_loop_bw_5ma_mhz = $&closed_loop_bw_5ma_mhz"
echo "load_light_ma = $&load_light_ma"
echo "load_heavy_ma = $&load_heavy_ma"
echo "ring_ma = $&ring_ma"
echo "ring_ghz = $&ring_ghz"
.endc
.end
