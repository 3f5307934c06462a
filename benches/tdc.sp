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

* 50 MHz reference, and DIV against it once cpbias has settled: three cycles at zero offset
* bring the plates, VCM and the reset into their steady cycle, then ten offsets from REF edge 23
* (460 ns) on. The offsets alternate in sign so that any slow drift of I_cp loads both sides alike.
vref refs 0 pulse({vdd} 0 20.0n 100p 100p 9.9n 20.0n)
xiref refs 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
vdiv divs 0 pwl(0 {vdd} 400.000n {vdd} 400.100n 0 410.000n 0 410.100n {vdd}
+ 420.000n {vdd} 420.100n 0 430.000n 0 430.100n {vdd} 440.000n {vdd} 440.100n 0 450.000n 0 450.100n {vdd}
+ 460.100n {vdd} 460.200n 0 470.100n 0 470.200n {vdd} 479.900n {vdd} 480.000n 0 489.900n 0 490.000n {vdd}
+ 500.300n {vdd} 500.400n 0 510.300n 0 510.400n {vdd} 519.700n {vdd} 519.800n 0 529.700n 0 529.800n {vdd}
+ 540.500n {vdd} 540.600n 0 550.500n 0 550.600n {vdd} 559.500n {vdd} 559.600n 0 569.500n 0 569.600n {vdd}
+ 580.650n {vdd} 580.750n 0 590.650n 0 590.750n {vdd} 599.350n {vdd} 599.450n 0 609.350n 0 609.450n {vdd}
+ 620.750n {vdd} 620.850n 0 630.750n 0 630.850n {vdd} 639.250n {vdd} 639.350n 0 649.250n 0 649.350n {vdd})
xidiv divs 0 0 vdd vdd div sky130_fd_sc_hd__inv_2

xbias vdd 0 en fast ibdac ibldo ibcp bias
xcpbias vdet 0 en ref ibcp icp cpbias
xtdc vdet 0 ref div icp c6 c5 c4 c3 c2 c1 c0 eoc tdc

* the other bias outputs into their receivers' diodes
xldac ibdac ibdac 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xlldo ibldo ibldo 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98

* cpbias and bias start near their settled state: the switched-capacitor loop and the 40 kHz
* bias filters take 5 to 8 us from zero, which would dominate the run. The preset is a quadratic
* in the supply through the values settled at tt, ss and ff; the drift check below catches the rest.
.param u = {(vdd - 1.8)/0.09}
.ic v(xcpbias.gf)={1.1837 - 0.1684*u + 0.0254*u*u}
.ic v(xcpbias.g)={1.1816 - 0.1692*u + 0.0260*u*u}
.ic v(xcpbias.gz)={1.1837 - 0.1689*u + 0.0257*u*u}
.ic v(xcpbias.x)={0.8876 + 0.0444*u + 0.0012*u*u}
.ic v(xcpbias.vh)={0.8985 + 0.0446*u + 0.0000*u*u}
.ic v(icp)={0.9205 + 0.1195*u + 0.0131*u*u}
.ic v(xbias.pbf)={0.6042 - 0.0041*u + 0.0183*u*u}
.ic v(xbias.pb)={0.6042 - 0.0040*u + 0.0181*u*u}
.ic v(xbias.pgf)={0.6041 - 0.0278*u + 0.0258*u*u}
.ic v(xbias.pg)={0.6042 - 0.0276*u + 0.0253*u*u}
.ic v(xbias.nb)={0.6763 + 0.0221*u - 0.0025*u*u}

.option method=trap
.control
set num_threads=1
save ref div eoc c6 c5 c4 c3 c2 c1 c0 icp xtdc.start xtdc.rst vdet#branch vdet
tran 20p 661n 0 400p

* sample the code just before the REF edge that follows each conversion
meas tran vsup avg v(vdet) from=0 to=10n
let half = vsup/2
let n = 10
let dt = vector(n)
let code = vector(n)
let conv = 0
let release = 0
let k = 0
while k < n
  let edge = k + 23
  let tref = -1
  let tdiv = -1
  meas tran tref when v(ref)=half rise=$&edge
  let dedge = k + 4
  meas tran tdiv when v(div)=half rise=$&dedge
  let late = abs(tref - 4.6e-07 - k*2e-08)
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
meas tran icpa avg v(icp) from=460n to=500n
meas tran icpb avg v(icp) from=620n to=660n
let drift = abs(icpb - icpa)*1000
echo "I_cp diode drift over the sweep: $&drift mV"
if drift gt 1
  echo "error: cpbias still settling"
  quit 1
end

* power over the measured cycles
meas tran idet avg vdet#branch from=460n to=660n
let power = -idet*vsup*1000
echo "step_ps = $&step"
echo "span_ns = $&span"
echo "gain_mismatch_pct = $&mism"
echo "conv_ns = $&conv"
echo "power_mw = $&power"
echo "release_ns = $&release"
.endc
.end
