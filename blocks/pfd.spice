* pfd: REF and DIV flip-flops with a delayed common reset and a clear
.subckt pfd VDD VSS REF_IN DIV CLR UP UPB DN DNB START

* receivers, identical so the two paths match
xrr REF_IN VSS VSS VDD VDD REFC sky130_fd_sc_hd__buf_2
xrd DIV VSS VSS VDD VDD DIVC sky130_fd_sc_hd__buf_2

* phase flops
xfu REFC VDD RSTB VSS VSS VDD VDD QU sky130_fd_sc_hd__dfrtp_2
* _2: QU drives the NAND, a buffer and an inverter
xfd DIVC VDD RSTB VSS VSS VDD VDD QD sky130_fd_sc_hd__dfrtp_2

* reset, about 150 ps through the NAND and the nor2b; both pumps run a full pulse, so there is
* no dead zone
xna QU QD VSS VSS VDD VDD RN sky130_fd_sc_hd__nand2_1
xcl CLR RN VSS VSS VDD VDD RSTB sky130_fd_sc_hd__nor2b_1
* RSTB = RN and not CLR. The nor2b's own inverter on RN stands in for the old delay buffer.

* pump drive
xbu QU VSS VSS VDD VDD UP sky130_fd_sc_hd__buf_2
* _2 for sharp edges into the pump's gate drivers
xiu QU VSS VSS VDD VDD UPB sky130_fd_sc_hd__inv_2
xbd QD VSS VSS VDD VDD DN sky130_fd_sc_hd__buf_2
xid QD VSS VSS VDD VDD DNB sky130_fd_sc_hd__inv_2

* conversion start
* START is high while both flops are set and falls one inverter after RN, about 0.1 ns after
* the pump switches have opened. It comes from RN, not RSTB, so CLR clears the flops without
* starting a conversion.
xis RN VSS VSS VDD VDD START sky130_fd_sc_hd__inv_1

* wire load
Cw_REFC REFC VSS 3f
Cw_DIVC DIVC VSS 3f
Cw_QU QU VSS 3f
Cw_QD QD VSS 3f
Cw_RN RN VSS 1.5f
Cw_RSTB RSTB VSS 4.5f
.ends pfd
