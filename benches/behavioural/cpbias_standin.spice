* Detector current reference for bring-up: I_cp / 10 for t_res = T_ref / 1600 with 3.5 fF units
.subckt cpbias_standin VDD VSS EN REF IB_IN IB_CP
xdiode IB_IN IB_IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
Isink IB_CP VSS {3.5e-15 * vdd / 12.5e-12 / 10}
.ends
