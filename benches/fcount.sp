* fcount: one count window at the DCO's top setting, COUNT against the gated edges and the CKV edges in WIN
.param tclr=10n topen=30n twin=40n

* supplies: the counter has its own so that its power can be read
vdd VDD 0 {vdd}
vcnt VCNT 0 {vdd}

* enables and codes held through resistors: BAND = 15, N = 22
rhi VDD HI 1k
rlo LO 0 1k

* ring supply at the top of the fine window
* VREF at FINE 127 and SS 7 from the operating point of the real bias, DAC and LDO at tt, ss and ff
* (1358.1, 1350.0 and 1363.1 mV), taken through the corner's supply, as on the divider bench.
.param u = {(vdd - 1.8)/0.09}
vreg VREGS 0 {1.3581 + 0.0066*u - 0.0016*u*u}
rreg VREGS VREG 1
creg VREG 0 50p

* ring, started after the operating point, enabled by DCO_EN or ACK as in the analog top
vdcoen DCOENI 0 pulse(0 {vdd} 2n 100p 100p 1 2)
xdcoen DCOENI 0 0 VDD VDD DCO_EN sky130_fd_sc_hd__buf_1
xringen DCO_EN ACK 0 0 VDD VDD RING_EN sky130_fd_sc_hd__or2_2
xdco VREG 0 HI HI HI HI RING_EN P1 P2 P3 dco
xls VREG VDD 0 P1 P2 CKV CKVB lvlshift

* CLR and WIN as the count window drives them, on REF edges: CLR high from the start until
* tclr, one REF cycle with both low, then WIN high for twin.
* The clock gate can come out of the operating point open, and at ss -40 C the ring's first edge
* comes 3.5 ns after its enable, so CLR is held to 10 ns and the run fails if the gate is still
* open when CLR falls.
* The window is two REF cycles rather than the logic's 32 (45 to 85 counts, bits 0 to 6), because
* a run costs about 1.1 s per ns at tt, most of it in the ring, and 32 cycles would take some
* 13 minutes a corner. COUNT is read 10 ns after WIN falls, half a REF cycle before the logic.
vclr CLRI 0 pwl(0 {vdd} {tclr} {vdd} {tclr+100p} 0)
vwin WINI 0 pwl(0 0 {topen} 0 {topen+100p} {vdd} {topen+twin} {vdd} {topen+twin+100p} 0)
xbclr CLRI 0 0 VDD VDD CLR sky130_fd_sc_hd__buf_1
xbwin WINI 0 0 VDD VDD WIN sky130_fd_sc_hd__buf_1

* DUT
xdut VCNT 0 CKV WIN CLR C11 C10 C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 fcount

* COUNT's load: the logic's capture flops, a kit inverter's input each behind 100 um of route
xl11 C11 0 0 VDD VDD L11 sky130_fd_sc_hd__inv_1
xl10 C10 0 0 VDD VDD L10 sky130_fd_sc_hd__inv_1
xl9 C9 0 0 VDD VDD L9 sky130_fd_sc_hd__inv_1
xl8 C8 0 0 VDD VDD L8 sky130_fd_sc_hd__inv_1
xl7 C7 0 0 VDD VDD L7 sky130_fd_sc_hd__inv_1
xl6 C6 0 0 VDD VDD L6 sky130_fd_sc_hd__inv_1
xl5 C5 0 0 VDD VDD L5 sky130_fd_sc_hd__inv_1
xl4 C4 0 0 VDD VDD L4 sky130_fd_sc_hd__inv_1
xl3 C3 0 0 VDD VDD L3 sky130_fd_sc_hd__inv_1
xl2 C2 0 0 VDD VDD L2 sky130_fd_sc_hd__inv_1
xl1 C1 0 0 VDD VDD L1 sky130_fd_sc_hd__inv_1
xl0 C0 0 0 VDD VDD L0 sky130_fd_sc_hd__inv_1
Cw_C11 C11 0 15f
Cw_C10 C10 0 15f
Cw_C9 C9 0 15f
Cw_C8 C8 0 15f
Cw_C7 C7 0 15f
Cw_C6 C6 0 15f
Cw_C5 C5 0 15f
Cw_C4 C4 0 15f
Cw_C3 C3 0 15f
Cw_C2 C2 0 15f
Cw_C1 C1 0 15f
Cw_C0 C0 0 15f

* the rest of CKV's load: the divider's CKV pins and the output clock gate
* The divider is represented by the gates that CKV drives in it (8.19 um of PMOS and 5.46 um of
* NMOS in cell 1 and the retiming flop), because its 164 devices would double the run time. The
* output gate is held disabled and in reset.
xdvp VDD CKV VDD VDD sky130_fd_pr__pfet_01v8 w=8.19 l=0.15 ad=2.38 as=2.38 pd=17.96 ps=17.96
xdvn 0 CKV 0 0 sky130_fd_pr__nfet_01v8 w=5.46 l=0.15 ad=1.58 as=1.58 pd=12.5 ps=12.5
xcg VDD 0 CKV LO LO CKG ACK clkgate
Cw_CKG CKG 0 15f
Cw_ACK ACK 0 15f

* wire load from the floor plan
Cw_CKV CKV 0 45f
Cw_WIN WIN 0 15f
Cw_CLR CLR 0 15f
Cw_DCO_EN DCO_EN 0 15f
Cw_RING_EN RING_EN 0 15f

.option method=trap
.option klu
.control
set num_threads=1

* one pass, 15 ps steps: at least 32 a CKV cycle at 2.08 GHz
* With 7.5 ps steps the ring's phase moved against WIN and the gate passed one more cycle at tt and
* at ff, and COUNT followed it (miscounts 0 at both steps).
tran 15p 81n
let vsup = v(VDD)[0]
let vh = vsup / 2

* WIN edges at the DUT pin, and the read 10 ns after the fall
let twr = -1
let twf = -1
meas tran twr when v(WIN)=vh rise=1
meas tran twf when v(WIN)=vh fall=1
if twr lt 0 | twf lt 0
  echo "error: WIN edges missing"
  quit 1
end
let tread = twf + 10n
if tread gt 81n
  echo "error: the run ends before the read"
  quit 1
end

* the gate must have closed before CLR fell
let tclr = -1
meas tran tclr when v(CLR)=vh fall=1
if tclr lt 0
  echo "error: CLR edge missing"
  quit 1
end
meas tran ack_at_clr find v(xdut.gate_ack) at=$&tclr
if ack_at_clr gt vh
  echo "error: the counter's gate was still open when CLR fell"
  quit 1
end

* COUNT just before WIN rises (cleared) and at the read
* The marker is -9 V, because a low output can sit a few uV below ground.
let clear_value = 0
let count = 0
let weight = 1
let tcheck = twr - 100p
let k = 0
while k lt 12
  let bit = -9
  let bitc = -9
  meas tran bit find v(C$&k) at=$&tread
  meas tran bitc find v(C$&k) at=$&tcheck
  if bit lt -1 | bitc lt -1
    echo "error: COUNT bit $&k not read"
    quit 1
  end
  if bit gt vh
    let count = count + weight
  end
  if bitc gt vh
    let clear_value = clear_value + weight
  end
  let weight = 2 * weight
  let k = k + 1
end

* rising edges counted on the sampled waveforms
* An edge is a pair of neighbouring points across mid-supply, which holds because every half
* period holds a dozen points or more.
let npts = length(time)
let last = npts - 1
let penult = npts - 2
let tnext = time[1,$&last]
let ckv_high = v(CKV) gt vh
let ckv_rise = (ckv_high[1,$&last] - ckv_high[0,$&penult]) gt 0.5
let ckg_high = v(xdut.ckg) gt vh
let ckg_rise = (ckg_high[1,$&last] - ckg_high[0,$&penult]) gt 0.5

* pulses that passed the gate from WIN rising to the read, and CKV's own edges within WIN
let in_count = (tnext gt twr) * (tnext lt tread)
let in_window = (tnext gt twr) * (tnext lt twf)
let gated_edges = floor(mean(ckg_rise * in_count) * last + 0.5)
let window_edges = floor(mean(ckv_rise * in_window) * last + 0.5)
if gated_edges lt 30
  echo "error: the gate passed too few pulses"
  quit 1
end

* the gated clock must be quiet for the last 5 ns before the read
let tquiet = tread - 5n
let late = mean(ckg_rise * (tnext gt tquiet) * (tnext lt tread)) * last
if late gt 0.5
  echo "error: the gate still runs 5 ns after WIN fell"
  quit 1
end

* CKV frequency over 30 cycles in the window
let c1 = -1
let c2 = -1
meas tran c1 when v(CKV)=vh rise=1 from=$&twr
meas tran c2 when v(CKV)=vh rise=31 from=$&twr
if c1 lt 0 | c2 lt 0 | c2 gt twf
  echo "error: frequency measure failed"
  quit 1
end
let f_ckv_ghz = 30 / (c2 - c1) / 1e9

let p = 1
meas tran p avg i(vcnt) from=$&twr to=$&twf
if p gt 0
  echo "error: counter supply current missing or of the wrong sign"
  quit 1
end
let power_mw = -p * vsup * 1000
* window_error judges the window itself. The gate's synchronizer takes WIN on CKV rising edges and
* opens and closes two cycles later, so COUNT is the number of CKV edges from WIN's rise to its fall
* as the first flop sees them. That flop sees each WIN edge a setup time after the pin's crossing,
* which is well under a CKV period, so a CKV edge inside that setup time at the rise is lost and one
* at the fall is gained. COUNT may therefore differ from window_edges by one count either way, and
* only where a CKV edge lies that close to a WIN edge.
let miscounts = abs(count - gated_edges)
let window_error = count - window_edges
echo "count = $&count"
echo "gated_edges = $&gated_edges"
echo "window_edges = $&window_edges"
echo "clear_value = $&clear_value"
echo "miscounts = $&miscounts"
echo "window_error = $&window_error"
echo "f_ckv_ghz = $&f_ckv_ghz"
echo "power_mw = $&power_mw"
.endc
.end
