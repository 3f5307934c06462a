* comparator: sign and decision time at 1/4 and 1/2 LSB on 1 pF plates, forced decision, step check
.param lsb=6.3m lo=0.45 mid=0.65 hi=0.9 q={lsb/8} h={lsb/4} off=1.6

vdd vdd 0 {vdd}

* comparator clock, 4 ns a case
* The delay cell keeps the source's breakpoints well ahead of the race, as in the converter where
* CLK comes from logic. The last stage copies the SAR's own CLKC driver with its enable on (two
* 8 um PMOS in series, 3 um NMOS and the drain of its 1.5 um NMOS), so the CLK edge at the pin is
* the real one.
vclk clks 0 pulse({vdd} 0 1.2n 100p 100p 1.9n 4n)
xclkd clks 0 0 vdd vdd clkd sky130_fd_sc_hd__clkdlybuf4s50_1
xclkb clkd 0 0 vdd vdd clki sky130_fd_sc_hd__clkbuf_2
xdrp1 drp 0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrp2 clk clki drp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdrn1 clk clki 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdrn2 clk 0 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58

* plates
* 1 pF each, set through transmission gates that open about 0.5 ns before CLK rises, so the
* pair's kickback lands on the real plate capacitance.
vset sets 0 pulse(0 {vdd} 0.1n 100p 100p 0.9n 4n)
xsetb sets 0 0 vdd vdd set sky130_fd_sc_hd__buf_4
xseti sets 0 0 vdd vdd setb sky130_fd_sc_hd__inv_4
xtgpn platep set inp 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xtgpp platep setb inp vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xtgnn platen set inn 0 sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
xtgnp platen setb inn vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3

* plate levels
* Cases 0 to 7 are 1/4 LSB at all three common modes, ordered so that each sign follows both
* signs. Cases 8 to 13 are 1/2 LSB. Case 14 holds both plates at 1.6 V, where the input pair
* is off at every corner (its gate-source voltage is at most 0.29 V), so the latch nodes stay
* at 0 V and only the timer can decide. Case 15 checks that the latch recovers from it.
vp platep 0 pwl(0 {lo-q} 4n {lo-q} 4.05n {lo+q} 8n {lo+q} 8.05n {lo+q} 12n {lo+q} 12.05n {mid-q}
+ 16n {mid-q} 16.05n {mid-q} 20n {mid-q} 20.05n {mid+q} 24n {mid+q} 24.05n {hi+q} 28n {hi+q}
+ 28.05n {hi-q} 32n {hi-q} 32.05n {lo+h} 36n {lo+h} 36.05n {lo-h} 40n {lo-h} 40.05n {mid+h}
+ 44n {mid+h} 44.05n {mid-h} 48n {mid-h} 48.05n {hi+h} 52n {hi+h} 52.05n {hi-h} 56n {hi-h}
+ 56.05n {off} 60n {off} 60.05n {mid-q})
vn platen 0 pwl(0 {lo+q} 4n {lo+q} 4.05n {lo-q} 8n {lo-q} 8.05n {lo-q} 12n {lo-q} 12.05n {mid+q}
+ 16n {mid+q} 16.05n {mid+q} 20n {mid+q} 20.05n {mid-q} 24n {mid-q} 24.05n {hi-q} 28n {hi-q}
+ 28.05n {hi+q} 32n {hi+q} 32.05n {lo-h} 36n {lo-h} 36.05n {lo+h} 40n {lo+h} 40.05n {mid-h}
+ 44n {mid-h} 44.05n {mid+h} 48n {mid+h} 48.05n {hi-h} 52n {hi-h} 52.05n {hi+h} 56n {hi+h}
+ 56.05n {off} 60n {off} 60.05n {mid+q})

xdut vdd 0 clk inp inn outp outn rdy comparator

* load: the SAR's input inverters on OUTP and OUTN, and on RDY its inverter, latch clock and
* clock driver gates
xlpp opb outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlpn opb outp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlnp onb outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlnn onb outn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlrp rdyb rdy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlrn rdyb rdy 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xllp ltl rdy vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlln ltl rdy 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xlcp ckl rdy vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlcn ckl rdy 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_clk clk 0 4.5f
Cw_drp drp 0 0.3f
Cw_inp inp 0 15f
Cw_inn inn 0 15f
Cw_outp outp 0 9f
Cw_outn outn 0 9f
Cw_rdy rdy 0 9f
Cw_opb opb 0 1f
Cw_onb onb 0 1f
Cw_rdyb rdyb 0 3f
Cw_ltl ltl 0 6f
* the copied clock driver's output carries a comparator clock pin and its wire
Cckl ckl 0 30f

* Step setting: the first pass (h) runs exactly the setting of every deck that makes a detector code,
* trap with trtol 0.5, chgtol 3e-15 and TMAX 200 ps. The second pass (h/2) divides trtol by 4,
* which halves a trapezoidal step wherever truncation sets it, and halves TMAX. Every 1/4 LSB
* case must keep its sign and its time within 3 ps. With trtol 1 and TMAX 50 ps the times moved
* by 4 to 5 ps at ss.
.option method=trap klu
.control
set num_threads=1
save vdd clk rdy outp outn

* expected side of each case (1 for OUTP, 0 for OUTN) and its kind (1 quarter, 2 half, 3 forced)
compose expect values 0 1 1 0 0 1 1 0 1 0 1 0 1 0 1 0
compose kind values 1 1 1 1 1 1 1 1 2 2 2 2 2 2 3 1
let n = length(expect)
let nq = 8
let period = 4n

let pass = 0
while pass lt 2
  if pass eq 0
    option trtol=0.5 chgtol=3e-15
    tran 1p 64n 0 200p
    let m = n
  else
    option trtol=0.125 chgtol=3e-15
    tran 1p 32n 0 100p
    let m = nq
  end
  let half = v(vdd)[0]/2
  let tdec = vector(m)
  let side = vector(m)
  let lead = vector(m)
  let k = 0
  while k lt m
    let tw = k*period + 1n
    let tc = -1
    let tr = -1
    meas tran tc when v(clk)=half rise=1 td=$&tw
    meas tran tr when v(rdy)=half rise=1 td=$&tc
    if tc lt tw or tr lt tc or tr gt tc + 1.8n
      echo "error: no decision in case $&k"
      quit 1
    end
    let tdec[k] = tr - tc

    * the side as the SAR sees it when RDY crosses, and how far the winning output led RDY
    meas tran vop find v(outp) at=$&tr
    meas tran von find v(outn) at=$&tr
    let side[k] = 2*(vop gt half and von lt half) + (von gt half and vop lt half) - 1
    let to = tr + 1n
    if side[k] eq 1
      meas tran to when v(outp)=half rise=1 td=$&tc
    end
    if side[k] eq 0
      meas tran to when v(outn)=half rise=1 td=$&tc
    end
    let lead[k] = tr - to
    let ps = tdec[k]*1e12
    let sd = side[k]
    let ld = lead[k]*1e12
    echo "pass $&pass case $&k: side $&sd, $&ps ps, output leads RDY by $&ld ps"
    let k = k + 1
  end
  let pass = pass + 1
end

* side is 1 for OUTP, 0 for OUTN, -1 for no valid pair of outputs when RDY rose
let quarter = kind eq 1
let halfcase = kind eq 2
let forced = kind eq 3
let wrong = tran1.side ne expect
let sign_errors = mean(wrong)*n
let dt = abs(tran1.tdec[0,7] - tran2.tdec)*1e12
let moved = (tran1.side[0,7] ne tran2.side) or (dt gt 3)
let step_mismatch = mean(moved)*nq
let time_diff_ps = vecmax(dt)
let decision_ns = vecmax(quarter*tran1.tdec)*1e9
let decision_half_ns = vecmax(halfcase*tran1.tdec)*1e9
let forced_ns = vecmax(forced*tran1.tdec)*1e9
let slowest = (decision_ns + decision_half_ns + abs(decision_ns - decision_half_ns))/2
let timer_margin_ns = forced_ns - slowest
let output_lead_ps = vecmin(tran1.lead)*1e12
echo "sign_errors = $&sign_errors"
echo "step_mismatch = $&step_mismatch"
echo "time_diff_ps = $&time_diff_ps"
echo "decision_ns = $&decision_ns"
echo "decision_half_ns = $&decision_half_ns"
echo "forced_ns = $&forced_ns"
echo "timer_margin_ns = $&timer_margin_ns"
echo "output_lead_ps = $&output_lead_ps"
.endc
.end
