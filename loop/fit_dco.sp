* loop fit: ring DCO and level shifter on a fixed VREG, frequency and supply current
.include $header
.include $netlist
.include $cells
.option method=trap klu

vlogic VDDL 0 $vdd
vdd VDD 0 $vdd
vreg VREG 0 1.3

vband3 BAND3s 0 0
vband2 BAND2s 0 0
vband1 BAND1s 0 0
vband0 BAND0s 0 0
ven ENs 0 $vdd
xb3 BAND3s 0 0 VDDL VDDL BAND3 sky130_fd_sc_hd__buf_2
xb2 BAND2s 0 0 VDDL VDDL BAND2 sky130_fd_sc_hd__buf_2
xb1 BAND1s 0 0 VDDL VDDL BAND1 sky130_fd_sc_hd__buf_2
xb0 BAND0s 0 0 VDDL VDDL BAND0 sky130_fd_sc_hd__buf_2
xen ENs 0 0 VDDL VDDL EN sky130_fd_sc_hd__buf_2

xdco VREG 0 BAND3 BAND2 BAND1 BAND0 EN P1 P2 P3 dco
xlvlshift VREG VDD 0 P1 P2 CKV CKVB lvlshift
$stages

* kick the ring off its balance point
.ic v(P1)=0 v(P2)=1.3 v(P3)=0

.control
set num_threads=1

$runs
.endc
.end
