* divider: CKV cycles counted between DIV edges, DCO at its top setting, N = 18 to 22
.param ts=7n tsync=3n s1=60n s2=110n s3=160n s4=210n

* supplies: the divider has its own so that its power can be read
vdd VDD 0 {vdd}
vdiv VDIV 0 {vdd}

* enables and codes held through resistors: EN, BAND = 15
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
vdcoen DCOENI 0 pulse(0 {vdd} 1n 100p 100p 1 2)
xdcoen DCOENI 0 0 VDD VDD DCO_EN sky130_fd_sc_hd__buf_1
xringen DCO_EN ACK 0 0 VDD VDD RING_EN sky130_fd_sc_hd__or2_2
xdco VREG 0 HI HI HI HI RING_EN P1 P2 P3 dco
xls VREG VDD 0 P1 P2 CKV CKVB lvlshift

* DUT
xdut VDIV 0 CKV N4 N3 N2 N1 N0 SYNC DIV divider

* modulus steps 18, 19, 20, 21, 22, changed while SYNC is high
* Segment k starts at sk, where SYNC rises for tsync. Segment 0 starts at ts, after the first fall.
vn0 N0I 0 pwl(0 0 {s1} 0 {s1+100p} {vdd} {s2} {vdd} {s2+100p} 0
+ {s3} 0 {s3+100p} {vdd} {s4} {vdd} {s4+100p} 0)
vn1 N1I 0 pwl(0 {vdd} {s2} {vdd} {s2+100p} 0 {s4} 0 {s4+100p} {vdd})
vn2 N2I 0 pwl(0 0 {s2} 0 {s2+100p} {vdd})
xbn0 N0I 0 0 VDD VDD N0 sky130_fd_sc_hd__buf_1
xbn1 N1I 0 0 VDD VDD N1 sky130_fd_sc_hd__buf_1
xbn2 N2I 0 0 VDD VDD N2 sky130_fd_sc_hd__buf_1
rn3 N3 0 1k
rn4 VDD N4 1k

* SYNC from the reference side: high until ts - tsync, then for tsync at the start of each segment
vsync SYNCI 0 pwl(0 {vdd} {ts-tsync} {vdd} {ts-tsync+100p} 0
+ {s1} 0 {s1+100p} {vdd} {s1+tsync} {vdd} {s1+tsync+100p} 0
+ {s2} 0 {s2+100p} {vdd} {s2+tsync} {vdd} {s2+tsync+100p} 0
+ {s3} 0 {s3+100p} {vdd} {s3+tsync} {vdd} {s3+tsync+100p} 0
+ {s4} 0 {s4+100p} {vdd} {s4+tsync} {vdd} {s4+tsync+100p} 0)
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

* first pass: the CKV period sets the time step (50 a cycle) and the segment lengths
save v(CKV) v(VDD)
tran 20p 9n
let vh = v(VDD)[0] / 2
let ka = -1
let kb = -1
meas tran ka when v(CKV)=vh rise=1 from=3.5n
meas tran kb when v(CKV)=vh rise=4 from=3.5n
if ka lt 0 | kb lt 0
  echo "error: CKV does not run in the first pass"
  quit 1
end
let tckv = (kb - ka) / 3
let tstep = tckv / 50

* Each segment holds one DIV period after the restart, and SYNC rises again 0.5 ns after the latest
* time its second DIV edge can come. A segment's measure runs on to the end of the next SYNC pulse,
* which holds DIV low, so that a stalled divider still shows N+1 CKV edges without a DIV edge.
let ts = 7n
let tsync = 3n
let segment = vector(6)
let segment[0] = ts
let segment[1] = ts - tsync + 1n + 36 * tckv
let k = 1
while k lt 4
  let segment[k + 1] = segment[k] + tsync + 1n + 2 * (18 + k) * tckv
  let k = k + 1
end
let segment[5] = segment[4] + tsync + 1.7n + 45 * tckv
let k = 1
while k lt 5
  let sk = floor(segment[k] / 1p + 0.5) * 1p
  let segment[k] = sk
  alterparam s$&k = $&sk
  let k = k + 1
end
let tstop = segment[5]
reset

* second pass
save v(CKV) v(DIV) v(VDD) i(vdiv)
tran $&tstep $&tstop
let segment = tran1.segment
let tsync = 3n
let vsup = v(VDD)[0]
let vh = vsup / 2
let miscounts = 0
let periods = 0
let nmod = 18
let seg = 0
while seg lt 5
  let tstart = segment[seg] + tsync + 1n
  let tend = segment[seg + 1] + tsync
  if seg gt 3.5
    let tend = segment[5]
  end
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
let t0 = segment[4] + tsync + 1n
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
