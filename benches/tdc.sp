* tdc: detector transfer, step, span and gain mismatch
.include $ROOT/blocks/tdc.spice

* supplies: bias and the bench drivers on vdd, the detector and its current reference on vdet
vdd vdd 0 {vdd}
vdet vdet 0 {vdd}

* enabled from the start so that the preset below holds; FAST keeps the bias filters shorted
ven ens 0 0
xien ens 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
vfast fasts 0 {vdd}
xifa fasts 0 0 vdd vdd fastb sky130_fd_sc_hd__inv_1
xifb fastb 0 0 vdd vdd fast sky130_fd_sc_hd__inv_1

* 50 MHz reference and DIV against it: four cycles at zero offset bring the plates, VCM and
* the reset into their steady cycle, then eight offsets from REF edge 5 (100 ns) on. Signs
* alternate and sizes are mixed, so a code that depends on the previous cycle shows in the fit.
* REF starts high for half a period, the phase in which the presets below were taken. A first
* low phase of a whole period starves cpbias's hold node, and I_cp then drifts by 4 mV over
* the next few microseconds.
vref refs 0 pulse(0 {vdd} 10.0n 100p 100p 9.9n 20.0n)
xiref refs 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
vdiv divs 0 pwl(0 {vdd} 20.000n {vdd} 20.100n 0 30.000n 0 30.100n {vdd} 40.000n {vdd} 40.100n 0 50.000n 0 50.100n {vdd}
+ 60.000n {vdd} 60.100n 0 70.000n 0 70.100n {vdd} 80.000n {vdd} 80.100n 0 90.000n 0 90.100n {vdd}
+ 100.100n {vdd} 100.200n 0 110.100n 0 110.200n {vdd} 119.700n {vdd} 119.800n 0 129.700n 0 129.800n {vdd}
+ 140.500n {vdd} 140.600n 0 150.500n 0 150.600n {vdd} 159.320n {vdd} 159.420n 0 169.320n 0 169.420n {vdd}
+ 180.300n {vdd} 180.400n 0 190.300n 0 190.400n {vdd} 199.900n {vdd} 200.000n 0 209.900n 0 210.000n {vdd}
+ 220.680n {vdd} 220.780n 0 230.680n 0 230.780n {vdd} 239.500n {vdd} 239.600n 0 249.500n 0 249.600n {vdd})
xidiv divs 0 0 vdd vdd div sky130_fd_sc_hd__inv_2

xbias vdd 0 en fast ibdac ibldo ibcp bias
xcpbias vdet 0 en ref ibcp icp cpbias
xtdc vdet 0 ref div icp c6 c5 c4 c3 c2 c1 c0 eoc tdc

* the other bias outputs into their receivers' diodes
xldac ibdac ibdac 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xlldo ibldo ibldo 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98

* cpbias and bias start near their settled state: the switched-capacitor loop and the 40 kHz
* bias filters take 5 to 8 us from zero, which would dominate the run. The preset is a quadratic
* in the supply through the values settled at tt, ss and ff, taken at a REF rising edge; the
* drift check below catches the rest.
.param u = {(vdd - 1.8)/0.09}
.ic v(xcpbias.gf)={1.1837 - 0.1683*u + 0.0254*u*u}
.ic v(xcpbias.g)={1.1884 - 0.1688*u + 0.0254*u*u}
.ic v(xcpbias.gz)={1.1839 - 0.1682*u + 0.0254*u*u}
.ic v(xcpbias.x)={0.9192 + 0.0380*u + 0.0012*u*u}
.ic v(xcpbias.vh)={0.8988 + 0.0445*u + 0.0001*u*u}
.ic v(icp)={0.9205 + 0.1195*u + 0.0132*u*u}
.ic v(xbias.pbf)={0.6042 - 0.0039*u + 0.0182*u*u}
.ic v(xbias.pb)={0.6042 - 0.0039*u + 0.0182*u*u}
.ic v(xbias.pgf)={0.6042 - 0.0276*u + 0.0253*u*u}
.ic v(xbias.pg)={0.6042 - 0.0276*u + 0.0253*u*u}
.ic v(xbias.nb)={0.6763 + 0.0221*u - 0.0024*u*u}

.option method=trap
.control
set num_threads=1
save ref div eoc c6 c5 c4 c3 c2 c1 c0 icp xtdc.start xtdc.rst vdet#branch vdet
tran 20p 261n 0 400p

* sample the code just before the REF edge that follows each conversion
meas tran vsup avg v(vdet) from=0 to=10n
let half = vsup/2
let n = 8
let dt = vector(n)
let code = vector(n)
let conv = 0
let release = 0
let k = 0
while k < n
  let edge = k + 5
  let tref = -1
  let tdiv = -1
  meas tran tref when v(ref)=half rise=$&edge
  let dedge = k + 5
  meas tran tdiv when v(div)=half rise=$&dedge
  let late = abs(tref - 1e-07 - k*2e-08)
  if late gt 2e-9
    echo "error: REF edge $&edge not found where expected"
    quit 1
  end
  let dt[k] = (tdiv - tref)*1e9
  if abs(dt[k]) gt 1.2
    echo "error: DIV edge $&edge not found where expected"
    quit 1
  end

  let tstart = -1
  let tend = -1
  let tfree = -1
  meas tran tstart when v(xtdc.start)=half td=$&tref rise=1
  meas tran tend when v(eoc)=half td=$&tstart rise=1
  meas tran tfree when v(xtdc.rst)=half td=$&tend fall=1
  if (tstart - tref) lt 0 or (tend - tstart) lt 0 or (tfree - tend) lt 0
    echo "error: conversion or plate reset missing after REF edge $&edge"
    quit 1
  end
  if (tend - tstart)*1e9 gt conv
    let conv = (tend - tstart)*1e9
  end
  if (tfree - tref)*1e9 gt release
    let release = (tfree - tref)*1e9
  end

  let tread = tref + 19.5n
  if tfree gt tread
    echo "error: plates still in reset at the next REF edge"
    quit 1
  end
  meas tran q6 find v(c6) at=$&tread
  meas tran q5 find v(c5) at=$&tread
  meas tran q4 find v(c4) at=$&tread
  meas tran q3 find v(c3) at=$&tread
  meas tran q2 find v(c2) at=$&tread
  meas tran q1 find v(c1) at=$&tread
  meas tran q0 find v(c0) at=$&tread
  let code[k] = 64*(q6 gt half) + 32*(q5 gt half) + 16*(q4 gt half) + 8*(q3 gt half) + 4*(q2 gt half) + 2*(q1 gt half) + (q0 gt half)
  let k = k + 1
end
print dt code
* straight lines through the unsaturated codes, each side on its own
let lin = (code gt 0.5) and (code lt 126.5)
let pos = lin and (dt gt 0)
let neg = lin and (dt lt 0)
let np = mean(pos)*n
let nn = mean(neg)*n
if np lt 3
  echo "error: fewer than three linear points above zero offset"
  quit 1
end
if nn lt 3
  echo "error: fewer than three linear points below zero offset"
  quit 1
end
let sx = mean(pos*dt)*n
let sy = mean(pos*code)*n
let sxx = mean(pos*dt*dt)*n
let sxy = mean(pos*dt*code)*n
let gpos = (np*sxy - sx*sy)/(np*sxx - sx*sx)
let sx = mean(neg*dt)*n
let sy = mean(neg*code)*n
let sxx = mean(neg*dt*dt)*n
let sxy = mean(neg*dt*code)*n
let gneg = (nn*sxy - sx*sy)/(nn*sxx - sx*sx)
let nl = mean(lin)*n
let sx = mean(lin*dt)*n
let sy = mean(lin*code)*n
let sxx = mean(lin*dt*dt)*n
let sxy = mean(lin*dt*code)*n
let gall = (nl*sxy - sx*sy)/(nl*sxx - sx*sx)
let icept = (sy - gall*sx)/nl

* span: the unsaturated points that stay within 2 LSB of the line
let near = lin and (abs(code - icept - gall*dt) lt 2)
let span = vecmax(near*dt - (1 - near)*100) - vecmin(near*dt + (1 - near)*100)
let step = 1000/gall
let mism = 100*(gpos/gneg - 1)

* refuse a reference that is still settling: 1 mV on the pump diode is about 1 % of I_cp
meas tran icpa avg v(icp) from=100n to=140n
meas tran icpb avg v(icp) from=220n to=260n
let drift = abs(icpb - icpa)*1000
echo "I_cp diode drift over the sweep: $&drift mV"
if drift gt 1
  echo "error: cpbias still settling"
  quit 1
end

* power over the measured cycles
meas tran idet avg vdet#branch from=100n to=260n
let power = -idet*vsup*1000
echo "step_ps = $&step"
echo "span_ns = $&span"
echo "gain_mismatch_pct = $&mism"
echo "conv_ns = $&conv"
echo "power_mw = $&power"
echo "release_ns = $&release"
.endc
.end
