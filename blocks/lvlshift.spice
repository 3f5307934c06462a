* lvlshift: ring phase to a 1.8 V clock
.subckt lvlshift VREG VDD VSS P1 P2 CKV CKVB

* ring-domain inverters
* CKV takes both its edges from P2 through a replica of the ring's own inverter, so it switches at
* the ring's threshold and the duty cycle is the ring's. P1 drives an equal dummy to keep the ring
* loaded evenly.
XMN2 S2 P2 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.3 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one ring unit: trips where the ring does and loads P2 as lightly as that allows
XMP2 S2 P2 VREG VREG sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the ring unit's pull-up
XMN1 S1 P1 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.3 m=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ dummy, as XMN2
XMP1 S1 P1 VREG VREG sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy, as XMP2

* shift to VDD
XMNS D1 S2 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ pulls down from a VREG-high gate as fast as XMPS pulls up
XMPS D1 S2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ Vsg is VDD - VREG (0.5 V) when S2 is high, under its threshold; wider moves the trip up and the duty cycle with it
XMND D1D S1 VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ dummy, as XMNS
XMPD D1D S1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ dummy, as XMPS

* output drivers
* CKV carries the divider, fcount and clock gate behind 300 um of route (about 75 fF).
XID2 D1 VSS VSS VDD VDD D2 sky130_fd_sc_hd__inv_2 $ fanout 4 into the inv_8
XICK D2 VSS VSS VDD VDD CKV sky130_fd_sc_hd__inv_8 $ fanout 4 into 75 fF; an inv_4 left CKV short of the rail at 1.5 GHz
XICKB D1 VSS VSS VDD VDD CKVB sky130_fd_sc_hd__inv_2 $ CKVB has one light load

* wire load
Cw_S1 S1 VSS 1.5f $ 10 um
Cw_S2 S2 VSS 1.5f
Cw_D1 D1 VSS 1.5f
Cw_D1D D1D VSS 1.5f
Cw_D2 D2 VSS 1.5f
.ends lvlshift
