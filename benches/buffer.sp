* buffer: clock gate and output buffer through enable and disable at assorted CK phases
* EN edges after the second are placed from CK edges measured in a first pass (see .control).
.param e1=25n e2=40n e3=200n e4=210n e5=220n e6=230n e7=240n e8=250n e9=260n e10=270n
+ e11=280n e12=290n e13=300n e14=310n

* supplies: the clock gate and output buffer have their own so that their power can be read
vdd VDD 0 {vdd}
vgate VG 0 {vdd}

* ring supply at the top of the fine window (VREF at FINE 127)
* The bench stands in for the LDO here: a source with the small output resistance of the closed
* LDO loop and its decoupling on VREG. The DAC string would make every step slow, and the DCO
* bench covers that chain.
vreg VREGS 0 1.36
rreg VREGS VREG 1
creg VREG 0 50p

* enables and codes held through resistors: EN, BAND = 15, N = 22
* Holdover entry leaves the DCO running with BAND and FINE frozen, so nothing changes at the clock
* gate. These codes are held for the whole run, which covers that case.
rhi VDD HI 1k
rlo LO 0 1k

* ring, started after the operating point
vdcoen DCOENI 0 pulse(0 {vdd} 2n 100p 100p 1 2)
xdcoen DCOENI 0 0 VDD VDD DCOEN sky130_fd_sc_hd__buf_1
xdco VREG 0 HI HI HI HI DCOEN P1 P2 P3 dco
xls VREG VDD 0 P1 P2 CKV CKVB lvlshift

* EN toggled asynchronously: enable at e1, then disable and enable in turn
ven ENI 0 pwl(0 0 {e1} 0 {e1+100p} {vdd} {e2} {vdd} {e2+100p} 0 {e3} 0 {e3+100p} {vdd}
+ {e4} {vdd} {e4+100p} 0 {e5} 0 {e5+100p} {vdd} {e6} {vdd} {e6+100p} 0 {e7} 0 {e7+100p} {vdd}
+ {e8} {vdd} {e8+100p} 0 {e9} 0 {e9+100p} {vdd} {e10} {vdd} {e10+100p} 0 {e11} 0 {e11+100p} {vdd}
+ {e12} {vdd} {e12+100p} 0 {e13} 0 {e13+100p} {vdd} {e14} {vdd} {e14+100p} 0)
xben ENI 0 0 VDD VDD EN sky130_fd_sc_hd__buf_1

* DUT
xcg VG 0 CKV EN CKG clkgate
xob VG 0 CKG CLK_OUT outbuf

* serializer input: clkbuf_16 behind 150 fF of wire
Cw_CLK_OUT CLK_OUT 0 150f
xser CLK_OUT 0 0 VDD VDD SERO sky130_fd_sc_hd__clkbuf_16
Cser SERO 0 100f

* the rest of CKV's load: divider and frequency counter
* CKV reaches the counter only through its own clock gate, and the counter sits idle behind it
* with WIN low. That gate alone stands in for fcount here, because the 300 devices of its kit
* flops would triple the run time.
xdiv VDD 0 CKV HI LO HI HI LO LO DIV divider
Cw_DIV DIV 0 45f
xfcg VDD 0 CKV LO FCK clkgate
Cw_FCK FCK 0 2.25f

* wire load from the floor plan
Cw_CKV CKV 0 45f
Cw_CKG CKG 0 15f
Cw_EN EN 0 15f

.option method=trap
.option klu
.control
set num_threads=1

* first pass: CK period and phase, and the EN buffer delays at the first enable and disable
* Both passes take 9 ps steps (50 a cycle up to 2.2 GHz), so that CK keeps its phase from one
* pass to the next.
tran 9p 47n
let vsup = v(VDD)[0]
let vh = vsup / 2
let e1 = 25n
let e2 = 40n
let ca = -1
let cb = -1
let ter = -1
let tef = -1
meas tran ca when v(CKV)=vh rise=1 from=15n
meas tran cb when v(CKV)=vh rise=21 from=15n
meas tran ter when v(EN)=vh rise=1 from=20n
meas tran tef when v(EN)=vh fall=1 from=35n
if ca lt 0 | cb lt 0 | ter lt 0 | tef lt 0
  echo "error: first pass measures failed"
  quit 1
end
let tper = (cb - ca) / 20
let tbufr = ter - e1 - 50p
let tbuff = tef - e2 - 50p

* EN edges at these offsets from CK rising edges, eight CK cycles apart
* Offsets of a few ps put the synchroniser's first flop into its aperture.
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

* the first placed edge must come after the first disable, also at the fastest corner
let cref = cb + 20 * tper
let cmin = e2 + 5n
if cref lt cmin
  let cref = cb + (floor((cmin - cb) / tper) + 1) * tper
end
let k = 0
while k lt 12
  let ek = cref + 8 * k * tper + offset[k] - tbufr - 50p
  if k - 2 * floor(k / 2) gt 0.5
    let ek = ek + tbufr - tbuff
  end
  let kk = k + 3
  alterparam e$&kk = $&ek
  let k = k + 1
end
let tend = cref + 8 * 13 * tper
reset

* second pass
tran 9p $&tend
let vsup = v(VDD)[0]
let vh = vsup / 2
let tper = tran1.tper
let e1 = tran1.e1

* EN offsets reached, for the log
let k = 3
while k lt 15
  let tk = -1
  let cn = -1
  meas tran tk when v(EN)=vh cross=$&k from=20n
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
while k lt 2000
  let tx = -1
  meas tran tx when v(CLK_OUT)=vh cross=$&k from=$&tstart
  if tx lt 0
    let k = 2000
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
if npulse lt 60
  echo "error: too few CLK_OUT pulses"
  quit 1
end
let min_pulse_pct = wmin / tper * 100
let twmin_ns = twmin * 1e9
echo "narrowest pulse ends at $&twmin_ns ns"

* edges and power while enabled after the first enable
let t0 = e1 + 5n
let t1 = t0 + 10 * tper
* each 90 % point is searched from its own 10 % point, so an edge under way at t0 is skipped
let r10 = -1
let r90 = -1
let f90 = -1
let f10 = -1
let p = 1
let vlo = 0.1 * vsup
let vhi = 0.9 * vsup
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
