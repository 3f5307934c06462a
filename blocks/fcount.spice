* fcount: gated 12-bit ripple counter, two TSPC stages then static toggle stages
.subckt fcount VDD VSS CKV WIN CLR COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0

* CLR must be asserted only while WIN is low and the gate has closed (three CKV cycles), because
* the first stage is reset with its clock low and the second with its clock high.

* gate and clear
xgate VDD VSS CKV WIN VDD ckg gate_ack clkgate
xclrb CLR VSS VSS VDD VDD clrb sky130_fd_sc_hd__inv_1 ; drives the bit 0 reset gate only

* bit 0, full rate
xt01c t0_pc ckg VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; toggles at 2 GHz at ff
xt01p t0_x qb0 t0_pc VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; toggles at 2 GHz at ff
xt01n t0_x qb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; toggles at 2 GHz at ff
xt02p t0_y ckg VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; toggles at 2 GHz at ff
xt02n t0_y t0_x t0_ny VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; toggles at 2 GHz at ff
xt02c t0_ny ckg VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; toggles at 2 GHz at ff
xt03p qb0 t0_y VDD VDD sky130_fd_pr__pfet_01v8 w=1.6758 l=0.15 ad=0.486 as=0.486 pd=3.93 ps=3.93 ; toggles at 2 GHz at ff
xt03n qb0 t0_y t0_nq VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; toggles at 2 GHz at ff
xt03c t0_nq ckg VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; toggles at 2 GHz at ff
xt0r qb0 clrb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; reset: clock low, output stage floats
xi0n COUNT0 qb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, output only
xi0p COUNT0 qb0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; min size, output only

* bit 1, half rate
xt11c t1_pc qb0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; toggles at 1 GHz at ff
xt11p t1_x qb1 t1_pc VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; toggles at 1 GHz at ff
xt11n t1_x qb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; toggles at 1 GHz at ff
xt12p t1_y qb0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; toggles at 1 GHz at ff
xt12n t1_y t1_x t1_ny VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; toggles at 1 GHz at ff
xt12c t1_ny qb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; toggles at 1 GHz at ff
xt13p qb1 t1_y VDD VDD sky130_fd_pr__pfet_01v8 w=1.1172 l=0.15 ad=0.324 as=0.324 pd=2.81 ps=2.81 ; toggles at 1 GHz at ff
xt13n qb1 t1_y t1_nq VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; toggles at 1 GHz at ff
xt13c t1_nq qb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; toggles at 1 GHz at ff
xt1r t1_y CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; reset: clock high, Y has no precharge
xi1n COUNT1 qb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, output only
xi1p COUNT1 qb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; min size, output only

* bits 2 to 11, static toggles
* Each stage is a master-slave toggle clocked by s and sb of the stage before, so its two clock
* phases come one inverter apart. Both latches are static over the 640 ns window. The master's
* keeper loses its pull-down while the clock is low, because at ss and -40 C a plain keeper held
* the master against the 1.26 um output PMOS. The slave is held from COUNT while the clock is low.
* CLR pulls mb low, which clears a stage whose clock is high, and each stage's clock rises as soon
* as the stage before it is clear.
xc2n cb2 qb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, bit 2's pass gates only
xc2p cb2 qb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; min size, bit 2's pass gates only

* bit 2
xp2n COUNT2 cb2 m2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT writes the master while the clock is low
xp2p COUNT2 qb1 m2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT writes the master while the clock is low
xl2n mb2 m2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the slave pass, about 4 fF
xl2p mb2 m2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the slave pass, about 4 fF
xk2p m2 mb2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, min size
xk2n m2 mb2 kx2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, min size
xk2c kx2 qb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper pull-down cut while the clock is low
xr2 mb2 CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; clear, 0.64 um overrides the 0.84 um PMOS above
xs2n mb2 qb1 s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, master to slave while the clock is high
xs2p mb2 cb2 s2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, master to slave while the clock is high
xh2n COUNT2 cb2 s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT holds the slave while the clock is low
xh2p COUNT2 qb1 s2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT holds the slave while the clock is low
xv2n sb2 s2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the output inverter and the next clock pins, about 5 fF
xv2p sb2 s2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the output inverter and the next clock pins, about 5 fF
xi2n COUNT2 sb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; COUNT drive, about 20 fF of route and a capture flop
xi2p COUNT2 sb2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; COUNT drive, about 20 fF of route and a capture flop

* bit 3
xp3n COUNT3 s2 m3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT writes the master while the clock is low
xp3p COUNT3 sb2 m3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT writes the master while the clock is low
xl3n mb3 m3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the slave pass, about 4 fF
xl3p mb3 m3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the slave pass, about 4 fF
xk3p m3 mb3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, min size
xk3n m3 mb3 kx3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, min size
xk3c kx3 sb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper pull-down cut while the clock is low
xr3 mb3 CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; clear, 0.64 um overrides the 0.84 um PMOS above
xs3n mb3 sb2 s3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, master to slave while the clock is high
xs3p mb3 s2 s3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, master to slave while the clock is high
xh3n COUNT3 s2 s3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT holds the slave while the clock is low
xh3p COUNT3 sb2 s3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT holds the slave while the clock is low
xv3n sb3 s3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the output inverter and the next clock pins, about 5 fF
xv3p sb3 s3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the output inverter and the next clock pins, about 5 fF
xi3n COUNT3 sb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; COUNT drive, about 20 fF of route and a capture flop
xi3p COUNT3 sb3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; COUNT drive, about 20 fF of route and a capture flop

* bit 4
xp4n COUNT4 s3 m4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT writes the master while the clock is low
xp4p COUNT4 sb3 m4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT writes the master while the clock is low
xl4n mb4 m4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the slave pass, about 4 fF
xl4p mb4 m4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the slave pass, about 4 fF
xk4p m4 mb4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, min size
xk4n m4 mb4 kx4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, min size
xk4c kx4 sb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper pull-down cut while the clock is low
xr4 mb4 CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; clear, 0.64 um overrides the 0.84 um PMOS above
xs4n mb4 sb3 s4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, master to slave while the clock is high
xs4p mb4 s3 s4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, master to slave while the clock is high
xh4n COUNT4 s3 s4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT holds the slave while the clock is low
xh4p COUNT4 sb3 s4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT holds the slave while the clock is low
xv4n sb4 s4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the output inverter and the next clock pins, about 5 fF
xv4p sb4 s4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the output inverter and the next clock pins, about 5 fF
xi4n COUNT4 sb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; COUNT drive, about 20 fF of route and a capture flop
xi4p COUNT4 sb4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; COUNT drive, about 20 fF of route and a capture flop

* bit 5
xp5n COUNT5 s4 m5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT writes the master while the clock is low
xp5p COUNT5 sb4 m5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT writes the master while the clock is low
xl5n mb5 m5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the slave pass, about 4 fF
xl5p mb5 m5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the slave pass, about 4 fF
xk5p m5 mb5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, min size
xk5n m5 mb5 kx5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, min size
xk5c kx5 sb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper pull-down cut while the clock is low
xr5 mb5 CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; clear, 0.64 um overrides the 0.84 um PMOS above
xs5n mb5 sb4 s5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, master to slave while the clock is high
xs5p mb5 s4 s5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, master to slave while the clock is high
xh5n COUNT5 s4 s5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT holds the slave while the clock is low
xh5p COUNT5 sb4 s5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT holds the slave while the clock is low
xv5n sb5 s5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the output inverter and the next clock pins, about 5 fF
xv5p sb5 s5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the output inverter and the next clock pins, about 5 fF
xi5n COUNT5 sb5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; COUNT drive, about 20 fF of route and a capture flop
xi5p COUNT5 sb5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; COUNT drive, about 20 fF of route and a capture flop

* bit 6
xp6n COUNT6 s5 m6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT writes the master while the clock is low
xp6p COUNT6 sb5 m6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT writes the master while the clock is low
xl6n mb6 m6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the slave pass, about 4 fF
xl6p mb6 m6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the slave pass, about 4 fF
xk6p m6 mb6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, min size
xk6n m6 mb6 kx6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, min size
xk6c kx6 sb5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper pull-down cut while the clock is low
xr6 mb6 CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; clear, 0.64 um overrides the 0.84 um PMOS above
xs6n mb6 sb5 s6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, master to slave while the clock is high
xs6p mb6 s5 s6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, master to slave while the clock is high
xh6n COUNT6 s5 s6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT holds the slave while the clock is low
xh6p COUNT6 sb5 s6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT holds the slave while the clock is low
xv6n sb6 s6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the output inverter and the next clock pins, about 5 fF
xv6p sb6 s6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the output inverter and the next clock pins, about 5 fF
xi6n COUNT6 sb6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; COUNT drive, about 20 fF of route and a capture flop
xi6p COUNT6 sb6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; COUNT drive, about 20 fF of route and a capture flop

* bit 7
xp7n COUNT7 s6 m7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT writes the master while the clock is low
xp7p COUNT7 sb6 m7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT writes the master while the clock is low
xl7n mb7 m7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the slave pass, about 4 fF
xl7p mb7 m7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the slave pass, about 4 fF
xk7p m7 mb7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, min size
xk7n m7 mb7 kx7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, min size
xk7c kx7 sb6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper pull-down cut while the clock is low
xr7 mb7 CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; clear, 0.64 um overrides the 0.84 um PMOS above
xs7n mb7 sb6 s7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, master to slave while the clock is high
xs7p mb7 s6 s7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, master to slave while the clock is high
xh7n COUNT7 s6 s7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT holds the slave while the clock is low
xh7p COUNT7 sb6 s7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT holds the slave while the clock is low
xv7n sb7 s7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the output inverter and the next clock pins, about 5 fF
xv7p sb7 s7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the output inverter and the next clock pins, about 5 fF
xi7n COUNT7 sb7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; COUNT drive, about 20 fF of route and a capture flop
xi7p COUNT7 sb7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; COUNT drive, about 20 fF of route and a capture flop

* bit 8
xp8n COUNT8 s7 m8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT writes the master while the clock is low
xp8p COUNT8 sb7 m8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT writes the master while the clock is low
xl8n mb8 m8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the slave pass, about 4 fF
xl8p mb8 m8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the slave pass, about 4 fF
xk8p m8 mb8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, min size
xk8n m8 mb8 kx8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, min size
xk8c kx8 sb7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper pull-down cut while the clock is low
xr8 mb8 CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; clear, 0.64 um overrides the 0.84 um PMOS above
xs8n mb8 sb7 s8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, master to slave while the clock is high
xs8p mb8 s7 s8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, master to slave while the clock is high
xh8n COUNT8 s7 s8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT holds the slave while the clock is low
xh8p COUNT8 sb7 s8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT holds the slave while the clock is low
xv8n sb8 s8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the output inverter and the next clock pins, about 5 fF
xv8p sb8 s8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the output inverter and the next clock pins, about 5 fF
xi8n COUNT8 sb8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; COUNT drive, about 20 fF of route and a capture flop
xi8p COUNT8 sb8 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; COUNT drive, about 20 fF of route and a capture flop

* bit 9
xp9n COUNT9 s8 m9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT writes the master while the clock is low
xp9p COUNT9 sb8 m9 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT writes the master while the clock is low
xl9n mb9 m9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the slave pass, about 4 fF
xl9p mb9 m9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the slave pass, about 4 fF
xk9p m9 mb9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, min size
xk9n m9 mb9 kx9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, min size
xk9c kx9 sb8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper pull-down cut while the clock is low
xr9 mb9 CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; clear, 0.64 um overrides the 0.84 um PMOS above
xs9n mb9 sb8 s9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, master to slave while the clock is high
xs9p mb9 s8 s9 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, master to slave while the clock is high
xh9n COUNT9 s8 s9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT holds the slave while the clock is low
xh9p COUNT9 sb8 s9 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT holds the slave while the clock is low
xv9n sb9 s9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the output inverter and the next clock pins, about 5 fF
xv9p sb9 s9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the output inverter and the next clock pins, about 5 fF
xi9n COUNT9 sb9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; COUNT drive, about 20 fF of route and a capture flop
xi9p COUNT9 sb9 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; COUNT drive, about 20 fF of route and a capture flop

* bit 10
xp10n COUNT10 s9 m10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT writes the master while the clock is low
xp10p COUNT10 sb9 m10 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT writes the master while the clock is low
xl10n mb10 m10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the slave pass, about 4 fF
xl10p mb10 m10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the slave pass, about 4 fF
xk10p m10 mb10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, min size
xk10n m10 mb10 kx10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, min size
xk10c kx10 sb9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper pull-down cut while the clock is low
xr10 mb10 CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; clear, 0.64 um overrides the 0.84 um PMOS above
xs10n mb10 sb9 s10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, master to slave while the clock is high
xs10p mb10 s9 s10 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, master to slave while the clock is high
xh10n COUNT10 s9 s10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT holds the slave while the clock is low
xh10p COUNT10 sb9 s10 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT holds the slave while the clock is low
xv10n sb10 s10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the output inverter and the next clock pins, about 5 fF
xv10p sb10 s10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the output inverter and the next clock pins, about 5 fF
xi10n COUNT10 sb10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; COUNT drive, about 20 fF of route and a capture flop
xi10p COUNT10 sb10 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; COUNT drive, about 20 fF of route and a capture flop

* bit 11
xp11n COUNT11 s10 m11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT writes the master while the clock is low
xp11p COUNT11 sb10 m11 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT writes the master while the clock is low
xl11n mb11 m11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the slave pass, about 4 fF
xl11p mb11 m11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the slave pass, about 4 fF
xk11p m11 mb11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, min size
xk11n m11 mb11 kx11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper, min size
xk11c kx11 sb10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; keeper pull-down cut while the clock is low
xr11 mb11 CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; clear, 0.64 um overrides the 0.84 um PMOS above
xs11n mb11 sb10 s11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, master to slave while the clock is high
xs11p mb11 s10 s11 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, master to slave while the clock is high
xh11n COUNT11 s10 s11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT holds the slave while the clock is low
xh11p COUNT11 sb10 s11 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; min size, COUNT holds the slave while the clock is low
xv11n sb11 s11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; drives the output inverter, about 3 fF
xv11p sb11 s11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives the output inverter, about 3 fF
xi11n COUNT11 sb11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 ; COUNT drive, about 20 fF of route and a capture flop
xi11p COUNT11 sb11 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; COUNT drive, about 20 fF of route and a capture flop

* wire load
Cw_ckg ckg VSS 2.25f ; wire load
Cw_gate_ack gate_ack VSS 0.45f ; wire load
Cw_clrb clrb VSS 1.5f ; wire load
Cw_qb0 qb0 VSS 0.9f ; wire load
Cw_qb1 qb1 VSS 0.9f ; wire load
Cw_t0_nq t0_nq VSS 0.15f ; wire load
Cw_t0_ny t0_ny VSS 0.15f ; wire load
Cw_t0_pc t0_pc VSS 0.15f ; wire load
Cw_t0_x t0_x VSS 0.9f ; wire load
Cw_t0_y t0_y VSS 0.9f ; wire load
Cw_t1_nq t1_nq VSS 0.15f ; wire load
Cw_t1_ny t1_ny VSS 0.15f ; wire load
Cw_t1_pc t1_pc VSS 0.15f ; wire load
Cw_t1_x t1_x VSS 0.9f ; wire load
Cw_t1_y t1_y VSS 0.9f ; wire load
Cw_cb2 cb2 VSS 0.45f ; wire load
Cw_m2 m2 VSS 0.3f ; wire load
Cw_mb2 mb2 VSS 0.45f ; wire load
Cw_kx2 kx2 VSS 0.15f ; wire load
Cw_s2 s2 VSS 0.9f ; wire load
Cw_sb2 sb2 VSS 0.9f ; wire load
Cw_m3 m3 VSS 0.3f ; wire load
Cw_mb3 mb3 VSS 0.45f ; wire load
Cw_kx3 kx3 VSS 0.15f ; wire load
Cw_s3 s3 VSS 0.9f ; wire load
Cw_sb3 sb3 VSS 0.9f ; wire load
Cw_m4 m4 VSS 0.3f ; wire load
Cw_mb4 mb4 VSS 0.45f ; wire load
Cw_kx4 kx4 VSS 0.15f ; wire load
Cw_s4 s4 VSS 0.9f ; wire load
Cw_sb4 sb4 VSS 0.9f ; wire load
Cw_m5 m5 VSS 0.3f ; wire load
Cw_mb5 mb5 VSS 0.45f ; wire load
Cw_kx5 kx5 VSS 0.15f ; wire load
Cw_s5 s5 VSS 0.9f ; wire load
Cw_sb5 sb5 VSS 0.9f ; wire load
Cw_m6 m6 VSS 0.3f ; wire load
Cw_mb6 mb6 VSS 0.45f ; wire load
Cw_kx6 kx6 VSS 0.15f ; wire load
Cw_s6 s6 VSS 0.9f ; wire load
Cw_sb6 sb6 VSS 0.9f ; wire load
Cw_m7 m7 VSS 0.3f ; wire load
Cw_mb7 mb7 VSS 0.45f ; wire load
Cw_kx7 kx7 VSS 0.15f ; wire load
Cw_s7 s7 VSS 0.9f ; wire load
Cw_sb7 sb7 VSS 0.9f ; wire load
Cw_m8 m8 VSS 0.3f ; wire load
Cw_mb8 mb8 VSS 0.45f ; wire load
Cw_kx8 kx8 VSS 0.15f ; wire load
Cw_s8 s8 VSS 0.9f ; wire load
Cw_sb8 sb8 VSS 0.9f ; wire load
Cw_m9 m9 VSS 0.3f ; wire load
Cw_mb9 mb9 VSS 0.45f ; wire load
Cw_kx9 kx9 VSS 0.15f ; wire load
Cw_s9 s9 VSS 0.9f ; wire load
Cw_sb9 sb9 VSS 0.9f ; wire load
Cw_m10 m10 VSS 0.3f ; wire load
Cw_mb10 mb10 VSS 0.45f ; wire load
Cw_kx10 kx10 VSS 0.15f ; wire load
Cw_s10 s10 VSS 0.9f ; wire load
Cw_sb10 sb10 VSS 0.9f ; wire load
Cw_m11 m11 VSS 0.3f ; wire load
Cw_mb11 mb11 VSS 0.45f ; wire load
Cw_kx11 kx11 VSS 0.15f ; wire load
Cw_s11 s11 VSS 0.45f ; wire load
Cw_sb11 sb11 VSS 0.45f ; wire load
.ends
