* divider_rate: CKV cycles counted between DIV edges at the loop's own rates, 0.9 to 1.1 GHz
.param tper=1.1111n nb0=0 nb1=1 nb2=0 ts=4n

* The divider's slow cells hold their state on dynamic nodes for half of their own period, which
* is longest at the lowest rate, so the cases run at the ends of the 0.9 to 1.1 GHz range instead
* of the ring's top setting. The odd N also take cell 1's swallow path, whose modulus flop on CKV
* holds for half a CKV cycle. CKV comes from a pulse source with 40 ps edges through the level
* shifter's own output cells, so its edges are the analog top's.
vdd VDD 0 {vdd}
vdiv VDIV 0 {vdd}
rhi VDD HI 1k
rlo LO 0 1k

* CKV
vck CKS 0 pulse(0 {vdd} 1n 40p 40p {tper/2-40p} {tper})
xid2 CKS 0 0 VDD VDD CKD sky130_fd_sc_hd__inv_2
xick CKD 0 0 VDD VDD CKV sky130_fd_sc_hd__inv_8

* DUT with N from its codes (N4 high, N3 low)
xdut VDIV 0 CKV HI LO N2 N1 N0 SYNC DIV divider
vn0 N0I 0 {nb0*vdd}
vn1 N1I 0 {nb1*vdd}
vn2 N2I 0 {nb2*vdd}
xbn0 N0I 0 0 VDD VDD N0 sky130_fd_sc_hd__buf_1
xbn1 N1I 0 0 VDD VDD N1 sky130_fd_sc_hd__buf_1
xbn2 N2I 0 0 VDD VDD N2 sky130_fd_sc_hd__buf_1

* SYNC high from the start and falling at ts, through the logic's two cells
vsync SYNCI 0 pwl(0 {vdd} {ts} {vdd} {ts+100p} 0)
xsync1 SYNCI 0 0 VDD VDD SYNCB sky130_fd_sc_hd__inv_1
xsync2 SYNCB 0 0 VDD VDD SYNC sky130_fd_sc_hd__inv_1

* the rest of CKV's load: the frequency counter's and the output's clock gates, both closed
xfcg VDD 0 CKV LO VDD FCK FCK_ACK clkgate
Cw_FCK FCK 0 2.25f
Cw_FCK_ACK FCK_ACK 0 0.45f
xcg VDD 0 CKV LO LO CKG ACK clkgate
Cw_ACK ACK 0 15f
Cw_CKG CKG 0 15f

* DIV's load: the PFD, with the reference running
vref REFI 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xbref REFI 0 0 VDD VDD REF sky130_fd_sc_hd__buf_1
xpfd VDD 0 REF DIV LO UP UPB DN DNB START pfd

* wire load from the floor plan
Cw_CKV CKV 0 45f
Cw_DIV DIV 0 45f
Cw_SYNC SYNC 0 15f

.option method=trap
.option klu
.control
set num_threads=1

* cases: CKV frequency (GHz) and N, each run on its own from SYNC's fall
let fcase = vector(7)
let ncase = vector(7)
let fcase[0] = 0.9
let ncase[0] = 18
let fcase[1] = 0.9
let ncase[1] = 22
let fcase[2] = 1.0
let ncase[2] = 20
let fcase[3] = 1.1
let ncase[3] = 18
let fcase[4] = 1.1
let ncase[4] = 22
let fcase[5] = 0.9
let ncase[5] = 19
let fcase[6] = 1.1
let ncase[6] = 21
let miscounts = 0
let periods = 0
let worst_ratio_error = 0
let case = 0
while case lt 7
  let f = fcase[case]
  let nmod = ncase[case]
  let tp = floor(1000 / f + 0.5) * 1p
  let b0 = nmod - 2 * floor(nmod / 2)
  let b1 = floor(nmod / 2) - 2 * floor(nmod / 4)
  let b2 = floor(nmod / 4) - 2 * floor(nmod / 8)
  alterparam tper = $&tp
  alterparam nb0 = $&b0
  alterparam nb1 = $&b1
  alterparam nb2 = $&b2
  reset

  * four DIV periods after the restart, 50 points a CKV cycle
  let tstep = tp / 50
  let tstop = 4n + 1n + 5 * nmod * tp
  save v(CKV) v(DIV) v(VDD)
  tran $&tstep $&tstop
  let vh = v(VDD)[0] / 2
  let tfrom = 4n
  let found = 0
  let edge = vector(5)
  let k = 0
  while k lt 5
    let te = -1
    let rk = k + 1
    meas tran te when v(DIV)=vh rise=$&rk from=$&tfrom
    if te gt 0
      let edge[k] = te
      let found = found + 1
    end
    let k = k + 1
  end

  * a DIV period that is missing counts as one miscount
  if found lt 5
    let miscounts = miscounts + 5 - found
    let worst_ratio_error = 1e3
  end
  let k = 1
  while k lt found
    let ratio = (edge[k] - edge[k - 1]) / tp
    let err = abs(ratio - nmod)
    if err gt worst_ratio_error
      let worst_ratio_error = err
    end
    if err gt 0.25
      let miscounts = miscounts + 1
    end
    let periods = periods + 1
    let k = k + 1
  end
  echo "case $&f GHz N $&nmod: $&found DIV edges"
  let case = case + 1
end
echo "miscounts = $&miscounts"
echo "periods = $&periods"
echo "worst_ratio_error = $&worst_ratio_error"
.endc
.end
