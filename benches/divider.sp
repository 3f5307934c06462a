* divider: CKV cycles counted between DIV edges, DCO at its top setting, N = 18 to 22
.param ts=20n tseg=60n tsync=3n

* supplies: the divider has its own so that its power can be read
vdd VDD 0 {vdd}
vdiv VDIV 0 {vdd}

* enables and codes held through resistors: EN, BAND = 15
rhi VDD HI 1k
rlo LO 0 1k

* ring supply at the top of the fine window
* VREF at FINE 127 and SS 7 from the operating point of the real bias, DAC and LDO at tt, ss and ff
* (1360.3, 1352.1 and 1365.3 mV), taken through the corner's supply. The ring runs from a source
* at that VREF with the small output resistance of the closed LDO loop and its decoupling, because
* the DAC string and its decoder would more than double the transient time.
.param u = {(vdd - 1.8)/0.09}
vreg VREGS 0 {1.3603 + 0.0066*u - 0.0016*u*u}
rreg VREGS VREG 1
creg VREG 0 50p

* ring, started after the operating point, enabled by DCO_EN or ACK as in the analog top
vdcoen DCOENI 0 pulse(0 {vdd} 2n 100p 100p 1 2)
xdcoen DCOENI 0 0 VDD VDD DCO_EN sky130_fd_sc_hd__buf_1
xringen DCO_EN ACK 0 0 VDD VDD RING_EN sky130_fd_sc_hd__or2_2
xdco VREG 0 HI HI HI HI RING_EN P1 P2 P3 dco
xls VREG VDD 0 P1 P2 CKV CKVB lvlshift

* DUT
xdut VDIV 0 CKV N4 N3 N2 N1 N0 SYNC DIV divider

* modulus steps 18, 19, 20, 21, 22, changed while SYNC is high
vn0 N0I 0 pwl(0 0 {ts+tseg} 0 {ts+tseg+100p} {vdd} {ts+2*tseg} {vdd} {ts+2*tseg+100p} 0
+ {ts+3*tseg} 0 {ts+3*tseg+100p} {vdd} {ts+4*tseg} {vdd} {ts+4*tseg+100p} 0)
vn1 N1I 0 pwl(0 {vdd} {ts+2*tseg} {vdd} {ts+2*tseg+100p} 0 {ts+4*tseg} 0 {ts+4*tseg+100p} {vdd})
vn2 N2I 0 pwl(0 0 {ts+2*tseg} 0 {ts+2*tseg+100p} {vdd})
xbn0 N0I 0 0 VDD VDD N0 sky130_fd_sc_hd__buf_1
xbn1 N1I 0 0 VDD VDD N1 sky130_fd_sc_hd__buf_1
xbn2 N2I 0 0 VDD VDD N2 sky130_fd_sc_hd__buf_1
rn3 N3 0 1k
rn4 VDD N4 1k

* SYNC from the reference side: high until ts, then high for tsync at the start of every segment
vsync SYNCI 0 pwl(0 {vdd} {ts-tsync} {vdd} {ts-tsync+100p} 0
+ {ts+tseg} 0 {ts+tseg+100p} {vdd} {ts+tseg+tsync} {vdd} {ts+tseg+tsync+100p} 0
+ {ts+2*tseg} 0 {ts+2*tseg+100p} {vdd} {ts+2*tseg+tsync} {vdd} {ts+2*tseg+tsync+100p} 0
+ {ts+3*tseg} 0 {ts+3*tseg+100p} {vdd} {ts+3*tseg+tsync} {vdd} {ts+3*tseg+tsync+100p} 0
+ {ts+4*tseg} 0 {ts+4*tseg+100p} {vdd} {ts+4*tseg+tsync} {vdd} {ts+4*tseg+tsync+100p} 0)
xbsync SYNCI 0 0 VDD VDD SYNC sky130_fd_sc_hd__buf_1

* the rest of CKV's load: the frequency counter and the output clock gate
* CKV reaches the counter only through its own clock gate, and the counter sits idle behind it
* with WIN low. That gate alone stands in for fcount here, because the 300 devices of its kit
* flops would triple the run time. The output gate is held disabled and in reset as well. CKV
* sees the same input pins either way.
xfcg VDD 0 CKV LO VDD FCK FCK_ACK clkgate
Cw_FCK FCK 0 2.25f
Cw_FCK_ACK FCK_ACK 0 0.45f
xcg VDD 0 CKV LO LO CKG ACK clkgate
Cw_ACK ACK 0 15f
xob VDD 0 CKG CLK_OUT outbuf
Cw_CKG CKG 0 15f
Cw_CLK_OUT CLK_OUT 0 150f
xser CLK_OUT 0 0 VDD VDD SERO sky130_fd_sc_hd__clkbuf_16

* DIV's load: the PFD, with the reference running
vref REFI 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xbref REFI 0 0 VDD VDD REF sky130_fd_sc_hd__buf_1
xpfd VDD 0 REF DIV LO UP UPB DN DNB START pfd

* wire load from the floor plan
Cw_CKV CKV 0 45f
Cw_DIV DIV 0 45f
Cw_SYNC SYNC 0 15f
Cw_DCO_EN DCO_EN 0 15f
Cw_RING_EN RING_EN 0 15f

.option method=trap
.option klu
.control
set num_threads=1


* first pass: the CKV period sets the time step (50 a cycle) and the segment length, which holds
* one DIV period at N = 22 after SYNC with a margin of six CKV cycles
tran 10p 20n
let vh = v(VDD)[0] / 2
let ka = -1
let kb = -1
meas tran ka when v(CKV)=vh rise=1 from=10n
meas tran kb when v(CKV)=vh rise=11 from=10n
if ka lt 0 | kb lt 0
  echo "error: CKV does not run in the first pass"
  quit 1
end
let tckv = (kb - ka) / 10
let tstep = tckv / 50
let tseg = 3n + 1n + 56 * tckv
alterparam tseg = $&tseg
let tstop = 20n + 5 * tseg + 1n
reset

* second pass
tran $&tstep $&tstop
let ts = 20n
let tseg = tran1.tseg
let tsync = 3n
let vsup = v(VDD)[0]
let vh = vsup / 2
let miscounts = 0
let periods = 0
let nmod = 18
let seg = 0
while seg lt 5
  let tstart = ts + seg * tseg + tsync + 1n
  let tend = ts + (seg + 1) * tseg
  let ta = -1
  meas tran ta when v(DIV)=vh rise=1 from=$&tstart
  let done = 0

  * a divider that stalls gives no DIV edge in its segment: one miscount
  if ta lt 0 | ta gt tend
    let miscounts = miscounts + 1
    let done = 1
  end
  while done lt 1
    let tfrom = ta + 100p
    let tb = -1
    meas tran tb when v(DIV)=vh rise=1 from=$&tfrom
    let done = 1

    * the next DIV edge must come between the Nth and the N+1th CKV edge
    if tb gt 0 & tb lt tend
      let tn = -1
      let tn1 = -1
      let nnext = nmod + 1
      meas tran tn when v(CKV)=vh rise=$&nmod from=$&ta
      meas tran tn1 when v(CKV)=vh rise=$&nnext from=$&ta
      if tn lt 0 | tn1 lt 0
        echo "error: CKV edges missing"
        quit 1
      end
      if tn gt tb | tn1 lt tb
        let miscounts = miscounts + 1
      end
      let periods = periods + 1
      let ta = tb
      let done = 0
    else

      * no DIV edge before the segment ends although N+1 CKV edges came: a stall
      let nnext = nmod + 1
      let tstall = -1
      meas tran tstall when v(CKV)=vh rise=$&nnext from=$&ta
      let tlast = tend - 1e-9
      if tstall gt 0 & tstall lt tlast
        let miscounts = miscounts + 1
      end
    end
  end
  let nmod = nmod + 1
  let seg = seg + 1
end
if periods lt 5
  echo "error: too few DIV periods in the segments"
  quit 1
end

* CKV frequency and the CKV to DIV delay in the last segment
let t0 = ts + 4 * tseg + tsync + 1n
let c1 = -1
let c2 = -1
meas tran c1 when v(CKV)=vh rise=1 from=$&t0
meas tran c2 when v(CKV)=vh rise=21 from=$&t0
let d1 = -1
let d2 = -1
meas tran d1 when v(DIV)=vh rise=1 from=$&t0
meas tran d2 when v(DIV)=vh rise=2 from=$&t0
if c1 lt 0 | c2 lt 0 | d1 lt 0 | d2 lt 0
  echo "error: frequency or delay measure failed"
  quit 1
end
let tper = (c2 - c1) / 20
let dcyc = (d1 - c1) / tper
let delay = (dcyc - floor(dcyc)) * tper
let f_top_ghz = 1e-9 / tper
let delay_ps = delay * 1e12
let p = 1
meas tran p avg i(vdiv) from=$&d1 to=$&d2
if p gt 0
  echo "error: divider supply current missing or of the wrong sign"
  quit 1
end
let power_mw = -p * vsup * 1000
echo "miscounts = $&miscounts"
echo "periods = $&periods"
echo "f_top_ghz = $&f_top_ghz"
echo "delay_ps = $&delay_ps"
echo "power_mw = $&power_mw"
.endc
.end
