* outbuf: two-stage tapered inverter chain into the serializer clock input
.subckt outbuf VDD VSS CKG CLK_OUT

* first stage
xn1 mid CKG VSS VSS sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 ad=1.09 as=1.09 pd=8.08 ps=8.08 ; taper of 5 into the output stage
xp1 mid CKG VDD VDD sky130_fd_pr__pfet_01v8 w=9.4 l=0.15 ad=2.73 as=2.73 pd=19.4 ps=19.4 ; 2.5x the NMOS for equal edges

* output stage
xn2 CLK_OUT mid VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=5 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 15 um drives 160 fF with a 50 ps fall at tt
xp2 CLK_OUT mid VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 m=5 ad=2.18 as=2.18 pd=15.6 ps=15.6 ; 37.5 um, 10-90 rise 98 ps at ss with 30 um, so 25 % more

* wire load
Cw_mid mid VSS 1.5f ; wire load
.ends
