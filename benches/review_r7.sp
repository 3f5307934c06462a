* bias settling after EN with the filter bypass held 1 us against no bypass
.param ten=0.5u tfast=1u tstop=30u

vsup VDD 0 {vdd}
vlog VLOG 0 {vdd}

* EN rises at ten; FAST high for 1 us from then on one copy, held low on the other
venn ENN 0 pulse({vdd} 0 {ten} 100p 100p 1 2)
xen ENN 0 0 VLOG VLOG EN sky130_fd_sc_hd__inv_1
vfastn FASTN 0 pulse({vdd} 0 {ten} 100p 100p {tfast} 1)
xfast FASTN 0 0 VLOG VLOG FAST sky130_fd_sc_hd__inv_1
vslow SLOWN 0 {vdd}
xslow SLOWN 0 0 VLOG VLOG SLOW sky130_fd_sc_hd__inv_1

xfst VDD 0 EN FAST FDAC FLDO FCP FOK bias
xslw VDD 0 EN SLOW SDAC SLDO SCP SOK bias

* receivers: diode NMOS for 20 uA at gm/ID 10, with ammeters and 300 um of routing
vmfdac FDAC RFDAC 0
vmfldo FLDO RFLDO 0
vmfcp FCP RFCP 0
vmsdac SDAC RSDAC 0
vmsldo SLDO RSLDO 0
vmscp SCP RSCP 0
xnfdac RFDAC RFDAC 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xnfldo RFLDO RFLDO 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xnfcp RFCP RFCP 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xnsdac RSDAC RSDAC 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xnsldo RSLDO RSLDO 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xnscp RSCP RSCP 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
cwfdac FDAC 0 45f
cwfldo FLDO 0 45f
cwfcp FCP 0 45f
cwsdac SDAC 0 45f
cwsldo SLDO 0 45f
cwscp SCP 0 45f

.option method=trap
.tran 5n {tstop} 0 10n

.control
run

meas tran fdac avg i(vmfdac) from=29u to=30u
meas tran fldo avg i(vmfldo) from=29u to=30u
meas tran fcp avg i(vmfcp) from=29u to=30u
meas tran sdac avg i(vmsdac) from=29u to=30u
meas tran sldo avg i(vmsldo) from=29u to=30u
meas tran scp avg i(vmscp) from=29u to=30u
if fdac < 1u or fldo < 1u or fcp < 1u or sdac < 1u or sldo < 1u or scp < 1u
  echo "error: an output current did not start"
  quit 1
end

* last time any output of a copy is outside 5 % of its final value
let fout = (abs(i(vmfdac) - fdac) gt 0.05*fdac) + (abs(i(vmfldo) - fldo) gt 0.05*fldo) + (abs(i(vmfcp) - fcp) gt 0.05*fcp)
let sout = (abs(i(vmsdac) - sdac) gt 0.05*sdac) + (abs(i(vmsldo) - sldo) gt 0.05*sldo) + (abs(i(vmscp) - scp) gt 0.05*scp)
let flast = vecmax(time * (fout gt 0))
let slast = vecmax(time * (sout gt 0))
if flast > 28u or slast > 28u
  echo "error: outputs not settled before the averaging window"
  quit 1
end

let start_fast_us = (flast - 0.5u) * 1e6
let start_slow_us = (slast - 0.5u) * 1e6
echo "start_fast_us = $&start_fast_us"
echo "start_slow_us = $&start_slow_us"
.endc
.end
