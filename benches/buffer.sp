* buffer: clock gate and output buffer through enable, disable, reset and shutdown at assorted CK phases
* Edges after tplace are placed from CK edges measured before it, while the transient is stopped
* (see .control). Until then the sources follow these values.
.param e1=7n e2=22n d1=1n r0=3n r1=4n r2=5.5n

* supplies: the clock gate and output buffer have their own so that their power can be read
vdd VDD 0 {vdd}
vgate VG 0 {vdd}

* enables and codes held through resistors: EN, BAND = 15, N = 22
* Holdover entry leaves the DCO running with BAND and FINE frozen, so nothing changes at the clock
* gate. These codes are held for the whole run, which covers that case.
rhi VDD HI 1k
rlo LO 0 1k

* ring supply at the top of the fine window
* VREF at FINE 127 and SS 7 from the operating point of the real bias, DAC and LDO at tt, ss and ff
* (1358.1, 1350.0 and 1363.1 mV), taken through the corner's supply. The ring runs from a source
* at that VREF with the small output resistance of the closed LDO loop and its decoupling, because
* the DAC string and its decoder would more than double the transient time.
.param u = {(vdd - 1.8)/0.09}
vreg VREGS 0 {1.3581 + 0.0066*u - 0.0016*u*u}
rreg VREGS VREG 1
creg VREG 0 50p

* ring, started after the operating point, enabled by DCO_EN or ACK as in the analog top
vdcoen DCOENI 0 pwl(0 0 {d1} 0 {d1+100p} {vdd})
xdcoen DCOENI 0 0 VDD VDD DCO_EN sky130_fd_sc_hd__buf_1
xringen DCO_EN ACK 0 0 VDD VDD RING_EN sky130_fd_sc_hd__or2_2
xdco VREG 0 HI HI HI HI RING_EN P1 P2 P3 dco
xls VREG VDD 0 P1 P2 CKV CKVB lvlshift

* EN toggled asynchronously: enable at e1, then disable and enable in turn
ven ENI 0 pwl(0 0 {e1} 0 {e1+100p} {vdd} {e2} {vdd} {e2+100p} 0)
xben ENI 0 0 VDD VDD EN sky130_fd_sc_hd__buf_1

* RSTB low through the operating point and the ring start, then pulsed low
vrst RSTI 0 pwl(0 0 {r0} 0 {r0+100p} {vdd} {r1} {vdd} {r1+100p} 0 {r2} 0 {r2+100p} {vdd})
xbrst RSTI 0 0 VDD VDD RSTB sky130_fd_sc_hd__buf_1

* DUT
xcg VG 0 CKV EN RSTB CKG ACK clkgate
xob VG 0 CKG CLK_OUT outbuf

* serializer input: clkbuf_16 behind 150 fF of wire
Cw_CLK_OUT CLK_OUT 0 150f
xser CLK_OUT 0 0 VDD VDD SERO sky130_fd_sc_hd__clkbuf_16
Cser SERO 0 100f

* the rest of CKV's load: divider and frequency counter
* CKV reaches the counter only through its own clock gate, and the counter sits idle behind it
* with WIN low. That gate alone stands in for fcount here, because the 300 devices of its kit
* flops would triple the run time.
* SYNC is high through the operating point, because the divider's TSPC stages float on a stopped
* clock otherwise and the operating point then needs ngspice's transient fallback.
vsync SYNCI 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
xbsync SYNCI 0 0 VDD VDD SYNC sky130_fd_sc_hd__buf_1
xdiv VDD 0 CKV HI LO HI HI LO SYNC DIV divider
Cw_DIV DIV 0 45f
Cw_SYNC SYNC 0 15f
xfcg VDD 0 CKV LO VDD FCK FCK_ACK clkgate
Cw_FCK FCK 0 2.25f
Cw_FCK_ACK FCK_ACK 0 0.45f

* wire load from the floor plan
Cw_CKV CKV 0 45f
Cw_CKG CKG 0 15f
Cw_EN EN 0 15f
Cw_RSTB RSTB 0 15f
Cw_ACK ACK 0 15f
Cw_DCO_EN DCO_EN 0 15f
Cw_RING_EN RING_EN 0 15f

.option method=trap
.option klu
.control
set num_threads=1
save v(VDD) v(CKV) v(EN) v(RSTB) v(CLK_OUT) v(DCO_EN) v(ACK) i(vgate)

* lead-in: CK period, phase and high time, and the EN and RSTB buffer delays
* The run stops at tplace, the later edges are placed from what it has seen, and it resumes, so CK
* keeps its phase exactly. Altered PWL corners get no breakpoints, which moves a buffered edge by
* well under 1 ps at 9 ps steps.
let tplace = 25n
stop when time > $&tplace
tran 9p 1u
let vsup = v(VDD)[0]
let vh = vsup / 2
let vlo = 0.1 * vsup
let vhi = 0.9 * vsup
let e1 = 7n
let e2 = 22n
let r0 = 3n
let r1 = 4n
let r2 = 5.5n
let d1 = 1n
let ca = -1
let cb = -1
let cfa = -1
let ter = -1
let tef = -1
let trf = -1
meas tran ca when v(CKV)=vh rise=1 from=5.5n
meas tran cb when v(CKV)=vh rise=21 from=5.5n
meas tran cfa when v(CKV)=vh fall=1 from=$&ca
meas tran ter when v(EN)=vh rise=1 from=5n
meas tran tef when v(EN)=vh fall=1 from=19n
meas tran trf when v(RSTB)=vh fall=1 from=3.5n
if ca lt 0 | cb lt 0 | cfa lt 0 | ter lt 0 | tef lt 0 | trf lt 0
  echo "error: lead-in measures failed"
  quit 1
end
let tper = (cb - ca) / 20
let thigh = cfa - ca
let tbufr = ter - e1 - 50p
let tbuff = tef - e2 - 50p
let trbf = trf - r1 - 50p

* EN edges at these offsets from CK rising edges, five CK cycles apart
* Offsets of a few ps put the synchroniser's first flop into its aperture. The gate has followed an
* edge by the fourth CK edge, even with a metastable first flop, so five cycles apart is enough.
let offset = vector(12)
let offset[0] = 10p
let offset[1] = -15p
let offset[2] = tper / 4
let offset[3] = tper / 2
let offset[4] = 3 * tper / 4
let offset[5] = 5p
let offset[6] = -8p
let offset[7] = tper / 2 + 10p
let offset[8] = tper / 2 - 10p
let offset[9] = 18p
let offset[10] = -18p
let offset[11] = tper / 3

* the first placed edge comes on the first CK edge 4 ns after the first disable
let cmin = e2 + 4n
let cref = cb + (floor((cmin - cb) / tper) + 1) * tper
let enedge = vector(20)
let enedge[1] = e1
let enedge[2] = e2
let k = 0
while k lt 12
  let ek = cref + 5 * k * tper + offset[k] - tbufr - 50p
  if k - 2 * floor(k / 2) gt 0.5
    let ek = ek + tbufr - tbuff
  end
  let enedge[k + 3] = ek
  let k = k + 1
end

* reset while running: RSTB arrives 100 ps into a high phase, then 100 ps into a low phase
let rstedge = vector(9)
let rstedge[0] = r0
let rstedge[1] = r1
let rstedge[2] = r2
let enedge[15] = cref + 60 * tper + tper / 3 - tbufr - 50p
let rstedge[3] = cref + 66 * tper + 100p - trbf - 50p
let rstedge[4] = rstedge[3] + 10 * tper + tper / 5
let rstedge[5] = cref + 84 * tper + thigh + 100p - trbf - 50p
let rstedge[6] = rstedge[5] + 10 * tper + tper / 5

* logic reset 100 ps before a CK rising edge: RSTB, EN and DCO_EN fall together, and ACK holds
* the ring until the gate has closed; then the start sequence
let dcoedge = vector(6)
let dcoedge[1] = d1
let rstedge[7] = cref + 103 * tper - 100p - trbf - 50p
let enedge[16] = rstedge[7] + trbf - tbuff
let dcoedge[2] = rstedge[7]
let rstedge[8] = rstedge[7] + 24n
let dcoedge[3] = rstedge[7] + 25n
let enedge[17] = dcoedge[3] + 6n

* SHUTDOWN: EN falls, a fixed wait for ACK, DCO_EN falls and the ring stops, then the restart
* Once its enable falls, the ring winds down with a growing period for over 12 ns at tt and still
* ticks 22 ns on at ss, so it is held stopped for 25 ns and its last edge is logged.
let enedge[18] = enedge[17] + 6n
let dcoedge[4] = enedge[18] + 8n
let dcoedge[5] = dcoedge[4] + 25n
let enedge[19] = dcoedge[5] + 6n
let tend = enedge[19] + 8 * tper + 1n
if enedge[3] lt tplace + 100p
  echo "error: first placed EN edge before the stop"
  quit 1
end

* new PWL lists, edges on whole picoseconds, levels from the actual supply
let pwen = vector(78)
let k = 1
while k lt 20
  let tk = floor(enedge[k] / 1p + 0.5) * 1p
  let high = vsup * (k - 2 * floor(k / 2))
  let pwen[4 * k - 2] = tk
  let pwen[4 * k - 1] = vsup - high
  let pwen[4 * k] = tk + 100p
  let pwen[4 * k + 1] = high
  let enedge[k] = tk
  let k = k + 1
end
let pwrst = vector(38)
let k = 0
while k lt 9
  let tk = floor(rstedge[k] / 1p + 0.5) * 1p
  let high = vsup * (1 - k + 2 * floor(k / 2))
  let pwrst[4 * k + 2] = tk
  let pwrst[4 * k + 3] = vsup - high
  let pwrst[4 * k + 4] = tk + 100p
  let pwrst[4 * k + 5] = high
  let rstedge[k] = tk
  let k = k + 1
end
let pwdco = vector(22)
let k = 1
while k lt 6
  let tk = floor(dcoedge[k] / 1p + 0.5) * 1p
  let high = vsup * (k - 2 * floor(k / 2))
  let pwdco[4 * k - 2] = tk
  let pwdco[4 * k - 1] = vsup - high
  let pwdco[4 * k] = tk + 100p
  let pwdco[4 * k + 1] = high
  let dcoedge[k] = tk
  let k = k + 1
end
alter @ven[pwl] = pwen
alter @vrst[pwl] = pwrst
alter @vdcoen[pwl] = pwdco
delete all
stop when time > $&tend
resume

let r3 = rstedge[3]
let r4 = rstedge[4]
let r5 = rstedge[5]
let r6 = rstedge[6]
let r7 = rstedge[7]
let d3 = dcoedge[3]
let d4 = dcoedge[4]
let d5 = dcoedge[5]
let e17 = enedge[17]
let e19 = enedge[19]
let tlead = e1 - 1n
* EN and RSTB offsets reached, for the log
let k = 3
while k lt 15
  let tk = -1
  let cn = -1
  meas tran tk when v(EN)=vh cross=$&k from=$&tlead
  if tk gt 0
    let tfrom = tk - tper / 2
    meas tran cn when v(CKV)=vh rise=1 from=$&tfrom
    if cn gt 0
      let off = (tk - cn) * 1e12
      echo "EN edge $&k at $&off ps from a CK rising edge"
    end
  end
  let k = k + 1
end
let k = 1
while k lt 4
  let tk = -1
  let cn = -1
  meas tran tk when v(RSTB)=vh fall=$&k from=$&tplace
  if tk gt 0
    let tfrom = tk - tper
    meas tran cn when v(CKV)=vh rise=1 from=$&tfrom
    if cn gt 0
      let off = (tk - cn) * 1e12
      echo "RSTB fall $&k at $&off ps after a CK rising edge"
    end
  end
  let k = k + 1
end

* narrowest pulse at CLK_OUT from the first enable on, high and low alike
let tstart = e1
let tprev = -1
meas tran tprev when v(CLK_OUT)=vh cross=1 from=$&tstart
if tprev lt 0
  echo "error: CLK_OUT never crosses mid-supply"
  quit 1
end
let wmin = 1
let twmin = 0
let npulse = 0
let k = 2
while k lt 3000
  let tx = -1
  meas tran tx when v(CLK_OUT)=vh cross=$&k from=$&tstart
  if tx lt 0
    let k = 3000
  else
    let width = tx - tprev
    if width lt wmin
      let wmin = width
      let twmin = tx
    end
    let tprev = tx
    let npulse = npulse + 1
    let k = k + 1
  end
end

* at least three quarters of the crossings that the enabled spans hold
let enabled = enedge[2] - enedge[1] + r7 - enedge[15] - r4 + r3 - r6 + r5 + enedge[18] - e17
let enabled = enabled + tend - e19
let k = 3
while k lt 15
  let enabled = enabled + enedge[k + 1] - enedge[k]
  let k = k + 2
end
if npulse lt 1.5 * enabled / tper
  echo "error: too few CLK_OUT pulses"
  quit 1
end
let min_pulse_pct = wmin / tper * 100
let twmin_ns = twmin * 1e9
echo "narrowest pulse ends at $&twmin_ns ns"

* CLK_OUT stops while RSTB is held low and runs again after each release
* A window runs if CLK_OUT reaches both rails in it, and is stopped if it stays below mid-supply.
let stopped = vector(4)
let stopped[0] = r3 + 5 * tper
let stopped[1] = r4
let stopped[2] = r5 + 5 * tper
let stopped[3] = r6
let running = vector(8)
let running[0] = r4 + 5 * tper
let running[1] = r5 - tper
let running[2] = r6 + 5 * tper
let running[3] = r7 - tper
let running[4] = e17 + 5 * tper
let running[5] = enedge[18] + tper
let running[6] = e19 + 5 * tper
let running[7] = tend
let k = 0
while k lt 2
  let ta = stopped[2 * k]
  let tb = stopped[2 * k + 1]
  meas tran omax max v(CLK_OUT) from=$&ta to=$&tb
  if omax gt vh
    echo "error: CLK_OUT runs while RSTB is low"
    quit 1
  end
  let k = k + 1
end
let k = 0
while k lt 4
  let ta = running[2 * k]
  let tb = running[2 * k + 1]
  meas tran omax max v(CLK_OUT) from=$&ta to=$&tb
  meas tran omin min v(CLK_OUT) from=$&ta to=$&tb
  if omax lt vhi | omin gt vlo
    echo "error: CLK_OUT missing after a release or restart"
    quit 1
  end
  let k = k + 1
end

* logic reset: the ring runs on ACK after DCO_EN falls and stops once the gate has closed
let tdr = -1
let tar = -1
meas tran tdr when v(DCO_EN)=vh fall=1 from=$&r7
meas tran tar when v(ACK)=vh fall=1 from=$&r7
if tdr lt 0 | tar lt 0 | tar lt tdr
  echo "error: ACK did not hold the ring through the logic reset"
  quit 1
end
meas tran ckvmax max v(CKV) from=$&tdr to=$&tar
meas tran ckvmin min v(CKV) from=$&tdr to=$&tar
if ckvmax lt vhi | ckvmin gt vlo
  echo "error: ring stopped before the gate closed in the logic reset"
  quit 1
end
let hold_ns = (tar - tdr) * 1e9
echo "ACK held the ring for $&hold_ns ns after DCO_EN fell"
let tfrom = tar
let tstop = d3
let tlast = tfrom
let k = 1
while k lt 200
  let tx = -1
  meas tran tx when v(CKV)=vh rise=$&k from=$&tfrom
  if tx lt 0 | tx gt tstop
    let k = 200
  else
    let tlast = tx
    let k = k + 1
  end
end
let wind_ns = (tlast - tfrom) * 1e9
let quiet_ns = (tstop - tlast) * 1e9
echo "ring's last CKV rising edge $&wind_ns ns after its enable fell, $&quiet_ns ns before the restart"

* SHUTDOWN: ACK must be low when DCO_EN falls, and the ring must run again after DCO_EN rises
let tds = -1
meas tran tds when v(DCO_EN)=vh fall=1 from=$&d4
if tds lt 0
  echo "error: DCO_EN fall not found"
  quit 1
end
meas tran ackstop find v(ACK) at=$&tds
if ackstop gt vh
  echo "error: ACK still high when DCO_EN fell"
  quit 1
end
let tfrom = tds
let tstop = d5
let tlast = tfrom
let k = 1
while k lt 200
  let tx = -1
  meas tran tx when v(CKV)=vh rise=$&k from=$&tfrom
  if tx lt 0 | tx gt tstop
    let k = 200
  else
    let tlast = tx
    let k = k + 1
  end
end
let wind_ns = (tlast - tfrom) * 1e9
let quiet_ns = (tstop - tlast) * 1e9
echo "ring's last CKV rising edge $&wind_ns ns after its enable fell, $&quiet_ns ns before the restart"
let ta = d5 + 3n
meas tran ckvmax max v(CKV) from=$&ta to=$&e19
meas tran ckvmin min v(CKV) from=$&ta to=$&e19
if ckvmax lt vhi | ckvmin gt vlo
  echo "error: ring did not restart"
  quit 1
end

* edges and power while enabled after the first enable
let t0 = e1 + 5n
let t1 = t0 + 10 * tper
* each 90 % point is searched from its own 10 % point, so an edge under way at t0 is skipped
let r10 = -1
let r90 = -1
let f90 = -1
let f10 = -1
let p = 1
meas tran r10 when v(CLK_OUT)=$&vlo rise=1 from=$&t0
meas tran f90 when v(CLK_OUT)=$&vhi fall=1 from=$&t0
if r10 lt 0 | f90 lt 0
  echo "error: edge measure failed"
  quit 1
end
meas tran r90 when v(CLK_OUT)=$&vhi rise=1 from=$&r10
meas tran f10 when v(CLK_OUT)=$&vlo fall=1 from=$&f90
meas tran p avg i(vgate) from=$&t0 to=$&t1
if r90 lt 0 | f10 lt 0 | p gt 0
  echo "error: edge or power measure failed"
  quit 1
end
let tr = r90 - r10
let tf = f10 - f90
let edge_ps = tr * 1e12
if tf gt tr
  let edge_ps = tf * 1e12
end
let power_mw = -p * vsup * 1000
let f_ghz = 1e-9 / tper
echo "min_pulse_pct = $&min_pulse_pct"
echo "edge_ps = $&edge_ps"
echo "power_mw = $&power_mw"
echo "f_ghz = $&f_ghz"
echo "pulses = $&npulse"
.endc
.end
