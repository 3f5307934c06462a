* loop fit: detector current reference settled at this corner, for the starting point of the loop runs
.include $header
.include $netlist
.include $cells
.option method=trap klu

vdd VDD 0 $vdd
vlogic VDDL 0 $vdd
ven ENs 0 $vdd
vfast FASTs 0 0
xen ENs 0 0 VDDL VDDL EN sky130_fd_sc_hd__buf_2
xfast FASTs 0 0 VDDL VDDL FAST sky130_fd_sc_hd__buf_2
vref REFs 0 PULSE(0 $vdd 9n 50p 50p 9.95n 20n)
xref REFs 0 0 VDDL VDDL REF sky130_fd_sc_hd__buf_2

xbias VDD 0 EN FAST IB_DAC IB_LDO IB_BIAS_CP bias
xcpbias VDD 0 EN REF IB_BIAS_CP IB_CP cpbias
* the pump as the load of IB_CP, switches open
vlow LOW 0 0
vhigh HIGH 0 $vdd
xpump VDD 0 IB_CP LOW HIGH LOW HIGH HIGH OUTP OUTN chargepump
Cp OUTP 0 1p
Cn OUTN 0 1p
* receivers of the other bias outputs
xnd IB_DAC IB_DAC 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
xnl IB_LDO IB_LDO 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1

.control
set num_threads=1
save $nodes
tran 400p $stop 0 400p
wrdata fit_cpbias.dat $nodes
.endc
.end
