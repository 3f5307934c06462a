* buffer: clock gate and output buffer through enable and disable at assorted CK phases
* EN edges after the first are placed from CK edges measured in a first pass (see .control).
.param e1=80n e2=100n e3=200n e4=210n e5=220n e6=230n e7=240n e8=250n e9=260n e10=270n
+ e11=280n e12=290n e13=300n e14=310n

* supplies: the clock gate and output buffer have their own so that their power can be read
vdd VDD 0 {vdd}
vgate VG 0 {vdd}

* enables and codes held through resistors: EN, FINE = 127, SS = 7, BAND = 15, N = 22
* Holdover entry leaves the DCO running with BAND and FINE frozen, so nothing changes at the clock
* gate. These codes are held for the whole run, which covers that case.
rhi VDD HI 1k
rlo LO 0 1k
rfast FAST 0 1k

* bias, DAC and LDO
xbias VDD 0 HI FAST IB_DAC IB_LDO IB_CP bias
xcpload IB_CP IB_CP 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 ; stands in for the cpbias input diode
xdac VDD 0 IB_DAC HI HI HI HI HI HI HI HI HI HI VREF refdac
xldo VDD 0 HI IB_LDO VREF VREG ldo

* ring, started after the operating point so that bias and LDO begin settled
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
xdiv VDD 0 CKV HI LO HI HI LO LO DIV divider
xfc VDD 0 CKV LO HI C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 fcount
Cw_DIV DIV 0 45f

* wire load from the floor plan
Cw_CKV CKV 0 45f
Cw_CKG CKG 0 15f
Cw_EN EN 0 15f

.option method=trap
.option klu
.control
set num_threads=1

* first pass: CK period and phase, and the EN buffer delays at the first enable and disable
tran 10p 120n
let vsup = v(VDD)[0]
let vh = vsup / 2
let e1 = 80n
let e2 = 100n
let ca = -1
let cb = -1
let ter = -1
let tef = -1
meas tran ca when v(CKV)=vh rise=1 from=60n
meas tran cb when v(CKV)=vh rise=60 from=60n
meas tran ter when v(EN)=vh rise=1 from=70n
meas tran tef when v(EN)=vh fall=1 from=90n
if ca < 0 | cb < 0 | ter < 0 | tef < 0
  echo "error: first pass measures failed"
  quit 1
end
let tper = (cb - ca) / 59
let tbufr = ter - e1 - 50p
let tbuff = tef - e2 - 50p

* EN edges at these offsets from CK rising edges, eight CK cycles apart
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
let cref = cb + 30 * tper
let k = 0
while k < 12
  let ek = cref + 8 * k * tper + offset[k] - tbufr - 50p
  if k - 2 * floor(k / 2) > 0.5
    let ek = ek + tbufr - tbuff
  end
  let kk = k + 3
  alterparam e$&kk = $&ek
  let k = k + 1
end
let tend = cref + 8 * 13 * tper
reset

* second pass
tran 10p $&tend
let vsup = v(VDD)[0]
let vh = vsup / 2
let tper = tran1.tper
let e1 = tran1.e1

* EN offsets reached, for the log
let k = 1
while k < 13
  let tk = -1
  let cn = -1
  meas tran tk when v(EN)=vh cross=$&k from=110n
  if tk > 0
    let tfrom = tk - tper / 2
    meas tran cn when v(CKV)=vh rise=1 from=$&tfrom
    let off = (tk - cn) * 1e12
    echo "EN edge $&k at $&off ps from a CK rising edge"
  end
  let k = k + 1
end

* narrowest pulse at CLK_OUT from the first enable on
let tstart = e1
let tprev = -1
meas tran tprev when v(CLK_OUT)=vh cross=1 from=$&tstart
if tprev < 0
  echo "error: CLK_OUT never crosses mid-supply"
  quit 1
end
let wmin = 1
let npulse = 0
let k = 2
while k < 2000
  let tx = -1
  meas tran tx when v(CLK_OUT)=vh cross=$&k from=$&tstart
  if tx < 0
    let k = 2000
  else
    let wmin = min(wmin, tx - tprev)
    let tprev = tx
    let npulse = npulse + 1
    let k = k + 1
  end
end
if npulse < 60
  echo "error: too few CLK_OUT pulses"
  quit 1
end
let min_pulse_pct = wmin / tper * 100

* rise time and power while enabled
let t0 = e1 + 5n
let t1 = t0 + 10 * tper
let tr = -1
let p = -1
let vlo = 0.1 * vsup
let vhi = 0.9 * vsup
meas tran tr trig v(CLK_OUT) val=$&vlo rise=1 td=$&t0 targ v(CLK_OUT) val=$&vhi rise=1 td=$&t0
meas tran p avg i(vgate) from=$&t0 to=$&t1
if tr < 0 | p > 0
  echo "error: edge or power measure failed"
  quit 1
end
let edge_ps = tr * 1e12
let power_mw = -p * vsup * 1000
let f_ghz = 1e-9 / tper
echo "min_pulse_pct = $&min_pulse_pct"
echo "edge_ps = $&edge_ps"
echo "power_mw = $&power_mw"
echo "f_ghz = $&f_ghz"
.endc
.end
