* pfd: REF and DIV flip-flops with a delayed common reset
.subckt pfd VDD VSS REF_IN DIV UP UPB DN DNB START

* receivers, identical so the two paths match
xrr REF_IN VSS VSS VDD VDD REFC sky130_fd_sc_hd__buf_2
xrd DIV VSS VSS VDD VDD DIVC sky130_fd_sc_hd__buf_2

* phase flops
xfu REFC VDD RSTB VSS VSS VDD VDD QU sky130_fd_sc_hd__dfrtp_2
* _2: QU drives the NAND, a buffer and an inverter
xfd DIVC VDD RSTB VSS VSS VDD VDD QD sky130_fd_sc_hd__dfrtp_2

* reset, 150 ps with the NAND; both pumps run a full pulse, so there is no dead zone
xna QU QD VSS VSS VDD VDD RN sky130_fd_sc_hd__nand2_1
xdl RN VSS VSS VDD VDD RSTB sky130_fd_sc_hd__buf_1
* 100 ps at tt; with the NAND and the flop's reset the shortest pulse is about 0.4 ns

* pump drive
xbu QU VSS VSS VDD VDD UP sky130_fd_sc_hd__buf_2
* _2 for sharp edges into the pump's gate drivers
xiu QU VSS VSS VDD VDD UPB sky130_fd_sc_hd__inv_2
xbd QD VSS VSS VDD VDD DN sky130_fd_sc_hd__buf_2
xid QD VSS VSS VDD VDD DNB sky130_fd_sc_hd__inv_2

* conversion start, after both pump switches have opened
xis RSTB VSS VSS VDD VDD RSTI sky130_fd_sc_hd__inv_1
xds1 RSTI VSS VSS VDD VDD RSTJ sky130_fd_sc_hd__clkdlybuf4s15_1
xds2 RSTJ VSS VSS VDD VDD START sky130_fd_sc_hd__clkdlybuf4s15_1
* two 150 ps stages: START follows the flop's reset to Q and the pump's switch-off.
* Slower delay cells swallow the 0.4 ns reset pulse, and the kit's dlygate4sd3 fails
* the BSIM4 parameter check at ss 125 C (its hvt PMOS bin)

* wire load
Cw_REFC REFC VSS 3f
Cw_DIVC DIVC VSS 3f
Cw_QU QU VSS 3f
Cw_QD QD VSS 3f
Cw_RN RN VSS 1.5f
Cw_RSTB RSTB VSS 4.5f
Cw_RSTI RSTI VSS 1.5f
Cw_RSTJ RSTJ VSS 1.5f
.ends pfd
