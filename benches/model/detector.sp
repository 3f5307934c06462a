* model fit: detector codes at a few DIV offsets, bias, cpbias and tdc on transistors
.include $header
.include $netlist
.include $cells
.include $tdc

* supplies: bias and the bench drivers on vdd, the detector and its current reference on vdet
vdd vdd 0 $vdd
vdet vdet 0 $vdd

* enabled from the start so that the settled start below holds; FAST keeps the bias filters shorted
ven ens 0 0
xien ens 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
vfast fasts 0 $vdd
xifa fasts 0 0 vdd vdd fastb sky130_fd_sc_hd__inv_1
xifb fastb 0 0 vdd vdd fast sky130_fd_sc_hd__inv_1

* REF and DIV through kit inverters; REF starts high for half a period, the phase in which the
* settled state is read
vref refs 0 pulse(0 $vdd 10.0n 100p 100p 9.9n 20.0n)
xiref refs 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
vdiv divs 0 pwl($div)
xidiv divs 0 0 vdd vdd div sky130_fd_sc_hd__inv_2
* CLR is held for the first 5 ns, as after the logic's SYNC, so the first pair starts from idle
vclr clrs 0 pwl(0 0 5n 0 5.1n $vdd)
xiclr clrs 0 0 vdd vdd clr sky130_fd_sc_hd__inv_2

xbias vdd 0 en fast ibdac ibldo ibcp biasok bias
xcpbias vdet 0 en ref ibcp icp cpbias
xtdc vdet 0 ref div clr icp c6 c5 c4 c3 c2 c1 c0 eoc tdc

* the other bias outputs into their receivers' diodes
xldac ibdac ibdac 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xlldo ibldo ibldo 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98

* cpbias and bias start from their state at the end of a settling run at this corner
* (namsan.reference); the switched-capacitor loop takes 5 to 8 us from zero
$ic

* the comparator bench's step setting
.option method=trap klu
.control
set num_threads=1
option trtol=$trtol chgtol=$chgtol
save $nodes
tran 1p $stop 0 $step
wrdata $run.dat $nodes
.endc
.end
