* reference: bias and cpbias to their settled state, from zero or from a tabled start, into the
* pump's reference diode
.include $header
.include $netlist
.include $cells

vdd vdd 0 $vdd
vdet vdet 0 $vdd

* The instances up to xcpbias come in the detector bench's order. A mismatch sample draws its
* devices in netlist order, so bias and cpbias here are the same sample as there.
ven ens 0 0
xien ens 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
vfast fasts 0 $vdd
xifa fasts 0 0 vdd vdd fastb sky130_fd_sc_hd__inv_1
xifb fastb 0 0 vdd vdd fast sky130_fd_sc_hd__inv_1
vclr clrs 0 0
xiclr clrs 0 0 vdd vdd clr sky130_fd_sc_hd__inv_2
vref refs 0 pulse(0 $vdd 10.0n 100p 100p 9.9n 20.0n)
xiref refs 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
vdiv divs 0 $vdd
xidiv divs 0 0 vdd vdd div sky130_fd_sc_hd__inv_2
xbias vdd 0 en fast ibdac ibldo ibcp biasok bias
xcpbias vdet 0 en ref ibcp icp cpbias

* load: the pump with its sources steered off, so that only its reference diode takes I_cp/10
xpump vdet 0 icp 0 vdet 0 vdet vdet topp topn chargepump
ctopp topp 0 1p
ctopn topn 0 1p
xldac ibdac ibdac 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xlldo ibldo ibldo 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98

* the start: every node of bias and cpbias from a settled state, or none (from zero)
$ic

* The simulator's own truncation control with TMAX 1 ns. Started from the state it gave, the
* detector bench (the comparator's step setting) saw the pump diode drift by 0.011 to 0.030 mV
* at tt, ss and ff and 0.007 to 0.023 mV in two samples each at tt, ss and ff.
.option method=trap klu
.control
set num_threads=1
save $nodes
tran 100p $stop $start 1n
wrdata $run.dat $nodes
rusage time
.endc
.end
