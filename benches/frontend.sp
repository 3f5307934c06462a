* frontend: plate difference against phase error on the drawn front end (a template of benches/frontend_bench.py)
.include $header
.include $netlist

vdd vdd 0 $vdd
* the pump's reference, I_cp/10 as cpbias makes it: 320 units x 3.49 fF x VDD/2 x 50 MHz
icp ib 0 $icp

* RST and CLR high for the first 2 ns of each 15 ns period, as the logic does between conversions
vrst rst 0 pulse(0 $vdd 0 50p 50p 1.95n 15n)
vclr clr 0 pulse(0 $vdd 0 50p 50p 1.95n 15n)
vref ref 0 pwl($ref)
vdiv div 0 pwl($div)

* comparator idle, every bottom plate left high after the reset
vclk clkc 0 0
vsp sp 0 0
vsn sn 0 0

xfe vdd 0 ref div clr ib start rst clkc sp sp sp sp sp sp sn sn sn sn sn sn outp outn rdy topp
+ topn tdc_frontend

.option method=trap
.tran 5p $stop 0 20p
$measures
.control
run
.endc
.end
