* tdc: detector transfer, step, span and gain mismatch (a template of benches/tdc_bench.py)
.include $header
.include $netlist
.include $cells
.include $tdc

* supplies: bias and the bench drivers on vdd, the detector and its current reference on vdet
vdd vdd 0 {vdd}
vdet vdet 0 {vdd}

* enabled from the start so that the settled start below holds; FAST keeps the bias filters shorted
ven ens 0 0
xien ens 0 0 vdd vdd en sky130_fd_sc_hd__inv_1
vfast fasts 0 {vdd}
xifa fasts 0 0 vdd vdd fastb sky130_fd_sc_hd__inv_1
xifb fastb 0 0 vdd vdd fast sky130_fd_sc_hd__inv_1

* CLR is held for the first 5 ns, as after the logic's SYNC, so the first pair starts from idle
vclr clrs 0 pwl(0 0 5n 0 5.1n {vdd})
xiclr clrs 0 0 vdd vdd clr sky130_fd_sc_hd__inv_2

* REF at 50 MHz, first rising edge at 20 ns, and DIV edges against it with no lead-in.
* DIV - REF: +0.30 -0.60 +0.60 -0.30, then +0.72 -0.95 +0.78 -0.72 +0.95 -0.78 ns. Signs alternate
* and sizes are mixed, so a code that depends on the previous cycle shows in the fit. A mismatch
* sample stops after the first four, which give each side's slope away from zero. The nominal run
* goes on to the span's edge (+-0.72 and +-0.78 ns) and to +-0.95 ns, beyond the design span of
* +-0.8 ns, where the code must saturate. Both sources have 100 ps edges into the same inverter,
* so the offsets hold at the pins.
* REF starts high for half a period, the phase in which the settled state is read. A first
* low phase of a whole period starves cpbias's hold node, and I_cp then drifts.
vref refs 0 pulse(0 {vdd} 10.0n 100p 100p 9.9n 20.0n)
xiref refs 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2
vdiv divs 0 pwl(0 {vdd} 20.300n {vdd} 20.400n 0 30.300n 0 30.400n {vdd} 39.400n {vdd} 39.500n 0
+ 49.400n 0 49.500n {vdd} 60.600n {vdd} 60.700n 0 70.600n 0 70.700n {vdd} 79.700n {vdd} 79.800n 0
+ 89.700n 0 89.800n {vdd} 100.720n {vdd} 100.820n 0 110.720n 0 110.820n {vdd}
+ 119.050n {vdd} 119.150n 0 129.050n 0 129.150n {vdd} 140.780n {vdd} 140.880n 0
+ 150.780n 0 150.880n {vdd} 159.280n {vdd} 159.380n 0 169.280n 0 169.380n {vdd}
+ 180.950n {vdd} 181.050n 0 190.950n 0 191.050n {vdd} 199.220n {vdd} 199.320n 0
+ 209.220n 0 209.320n {vdd})
xidiv divs 0 0 vdd vdd div sky130_fd_sc_hd__inv_2

xbias vdd 0 en fast ibdac ibldo ibcp biasok bias
xcpbias vdet 0 en ref ibcp icp cpbias
xtdc vdet 0 ref div clr icp c6 c5 c4 c3 c2 c1 c0 eoc tdc

* CODE and EOC into the logic's input gates
xl6 c6 0 0 vdd vdd l6 sky130_fd_sc_hd__inv_1
xl5 c5 0 0 vdd vdd l5 sky130_fd_sc_hd__inv_1
xl4 c4 0 0 vdd vdd l4 sky130_fd_sc_hd__inv_1
xl3 c3 0 0 vdd vdd l3 sky130_fd_sc_hd__inv_1
xl2 c2 0 0 vdd vdd l2 sky130_fd_sc_hd__inv_1
xl1 c1 0 0 vdd vdd l1 sky130_fd_sc_hd__inv_1
xl0 c0 0 0 vdd vdd l0 sky130_fd_sc_hd__inv_1
xle eoc 0 0 vdd vdd le sky130_fd_sc_hd__inv_1

* the other bias outputs into their receivers' diodes
xldac ibdac ibdac 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
xlldo ibldo ibldo 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98

* cpbias and bias start from their state at the end of a settling run at this corner and sample
* (namsan.reference); from zero the switched-capacitor loop takes 5 to 8 us. ICP is left to the
* operating point, so that it sits on this deck's own pump diode. The drift check in
* namsan.detector catches a start that is off.
$ic

* Time step: the comparator bench's setting, which resolves a decision there (same sign, and time
* within 3 ps, at this step and at half of it): trap, trtol 0.5, chgtol 3e-15 and TMAX 200 ps.
* At tt it gave the same ten codes as trtol 0.125 and TMAX 100 ps, every residue within 0.04 LSB
* (step 11.86 against 11.85 ps, gain mismatch -0.26 against -0.35 %).
.option method=trap klu

* The figures come from namsan.detector on tdc.raw. It reads CODE 0.5 ns after the next REF edge,
* refines each code with the plate residue ahead of the last decision (at ff a code-only fit once
* showed 2.8 % of gain mismatch where the refined fit showed 0.7 %), and fails on a missing
* conversion or plates still in reset at the next REF edge.
.control
set num_threads=1
save ref div eoc c6 c5 c4 c3 c2 c1 c0 icp vdet xtdc.rst xtdc.clkc xtdc.topp xtdc.topn
option trtol=$trtol chgtol=$chgtol
tran 10p $stop 0 $step
write tdc.raw
rusage time
.endc
.end
