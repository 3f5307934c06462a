* divider: CKV cycles counted between DIV edges, DCO at its top setting, N = 18 to 22
.param ts=60n tseg=55n

* supplies: the divider has its own so that its power can be read
vdd VDD 0 {vdd}
vdiv VDIV 0 {vdd}

* enables and codes held through resistors: EN, FINE = 127, SS = 7, BAND = 15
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

* SYNC from the reference side: high until ts, then 5 ns at the start of every segment
vsync SYNCI 0 pwl(0 {vdd} {ts-5n} {vdd} {ts-5n+100p} 0
+ {ts+tseg} 0 {ts+tseg+100p} {vdd} {ts+tseg+5n} {vdd} {ts+tseg+5n+100p} 0
+ {ts+2*tseg} 0 {ts+2*tseg+100p} {vdd} {ts+2*tseg+5n} {vdd} {ts+2*tseg+5n+100p} 0
+ {ts+3*tseg} 0 {ts+3*tseg+100p} {vdd} {ts+3*tseg+5n} {vdd} {ts+3*tseg+5n+100p} 0
+ {ts+4*tseg} 0 {ts+4*tseg+100p} {vdd} {ts+4*tseg+5n} {vdd} {ts+4*tseg+5n+100p} 0)
xbsync SYNCI 0 0 VDD VDD SYNC sky130_fd_sc_hd__buf_1

* the rest of CKV's load: frequency counter, clock gate and output buffer
xfc VDD 0 CKV LO HI C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 fcount
xcg VDD 0 CKV HI CKG clkgate
xob VDD 0 CKG CLK_OUT outbuf
Cw_CKG CKG 0 15f
Cw_CLK_OUT CLK_OUT 0 150f
xser CLK_OUT 0 0 VDD VDD SERO sky130_fd_sc_hd__clkbuf_16

* DIV's load: the PFD, with the reference running
vref REFI 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xbref REFI 0 0 VDD VDD REF sky130_fd_sc_hd__buf_1
xpfd VDD 0 REF DIV UP UPB DN DNB START pfd

* wire load from the floor plan
Cw_CKV CKV 0 45f
Cw_DIV DIV 0 45f
Cw_SYNC SYNC 0 15f

.option method=trap
.option klu
.control
set num_threads=1
tran 10p 335n

* segment timing, as in .param above
let ts = 60n
let tseg = 55n
let vsup = v(VDD)[0]
let vh = vsup / 2
let miscounts = 0
let periods = 0
let nmod = 18
let seg = 0
while seg < 5
  let tstart = ts + seg * tseg + 6n
  let tend = ts + (seg + 1) * tseg
  let ta = -1
  meas tran ta when v(DIV)=vh rise=1 from=$&tstart
  let done = 0

  * a divider that stalls gives no DIV edge in its segment: one miscount
  if ta < 0 | ta > tend
    let miscounts = miscounts + 1
    let done = 1
  end
  while done < 1
    let tfrom = ta + 100p
    let tb = -1
    meas tran tb when v(DIV)=vh rise=1 from=$&tfrom
    if tb < 0
      let done = 1
    else
      if tb > tend
        let done = 1
      else
        let tn = -1
        let tn1 = -1
        meas tran tn when v(CKV)=vh rise=$&nmod from=$&ta
        let nnext = nmod + 1
        meas tran tn1 when v(CKV)=vh rise=$&nnext from=$&ta
        if tn < 0
          echo "error: CKV edges missing"
          quit 1
        end
        if tn1 < 0
          echo "error: CKV edges missing"
          quit 1
        end
        if tn > tb
          let miscounts = miscounts + 1
        end
        if tn1 < tb
          let miscounts = miscounts + 1
        end
        let periods = periods + 1
        let ta = tb
      end
    end
  end
  let nmod = nmod + 1
  let seg = seg + 1
end
if periods + miscounts < 10
  echo "error: too few DIV periods counted"
  quit 1
end

* CKV frequency and the CKV to DIV delay in the last segment
let t0 = ts + 4 * tseg + 6n
let c1 = -1
let c2 = -1
meas tran c1 when v(CKV)=vh rise=1 from=$&t0
meas tran c2 when v(CKV)=vh rise=51 from=$&t0
let d1 = -1
meas tran d1 when v(DIV)=vh rise=2 from=$&t0
if c1 < 0 | c2 < 0 | d1 < 0
  echo "error: frequency or delay measure failed"
  quit 1
end
let tper = (c2 - c1) / 50
let dcyc = (d1 - c1) / tper
let delay = (dcyc - floor(dcyc)) * tper
let f_top_ghz = 1e-9 / tper
let delay_ps = delay * 1e12
let p = -1
meas tran p avg i(vdiv) from=$&t0 to=$&c2
if p > 0
  echo "error: divider supply current has the wrong sign"
  quit 1
end
let power_mw = -p * vsup * 1000
echo "miscounts = $&miscounts"
echo "f_top_ghz = $&f_top_ghz"
echo "delay_ps = $&delay_ps"
echo "power_mw = $&power_mw"
echo "periods = $&periods"
.endc
.end
