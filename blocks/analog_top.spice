* analog_top: every analog block of namsan-tick, wired as in the block diagram
* Level file: decks include it after blocks/tdc.spice and the leaf netlist.
.subckt analog_top VDD VSS EN FAST DCO_EN CLK_EN CLK_RSTB REF PFD_CLR
+ FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 SS2 SS1 SS0 BAND3 BAND2 BAND1 BAND0
+ N4 N3 N2 N1 N0 SYNC WIN CLR
+ CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 EOC
+ COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0
+ DIV CLK_OUT CLK_ACK BIAS_OK

* bias and detector current
xbias VDD VSS EN FAST IB_DAC IB_LDO IB_BIAS_CP BIAS_OK bias
xcpbias VDD VSS EN REF IB_BIAS_CP IB_CP cpbias

* tuning path
xrefdac VDD VSS IB_DAC FINE6 FINE5 FINE4 FINE3 FINE2 FINE1 FINE0 SS2 SS1 SS0 VREF refdac
xldo VDD VSS EN IB_LDO VREF VREG ldo

* oscillator
* The ring runs while DCO_EN or the clock gate's ACK is high, so a disable or a gate reset
* cannot stop it before the gate has closed.
xdcoen DCO_EN CLK_ACK VSS VSS VDD VDD DCO_RUN sky130_fd_sc_hd__or2_1
xdco VREG VSS BAND3 BAND2 BAND1 BAND0 DCO_RUN P1 P2 P3 dco
xlvlshift VREG VDD VSS P1 P2 CKV CKVB lvlshift

* feedback and counting
xdivider VDD VSS CKV N4 N3 N2 N1 N0 SYNC DIV divider
xtdc VDD VSS REF DIV PFD_CLR IB_CP CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 EOC tdc
xfcount VDD VSS CKV WIN CLR COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3
+ COUNT2 COUNT1 COUNT0 fcount

* output
xclkgate VDD VSS CKV CLK_EN CLK_RSTB CKG CLK_ACK clkgate
xoutbuf VDD VSS CKG CLK_OUT outbuf

* wire load, 0.15 fF/um over the planned routes
* REF, DIV and CKV cross the floor plan (about 300 um); the rest stay within 100 um.
Cw_REF REF VSS 45f
Cw_DIV DIV VSS 45f
Cw_CKV CKV VSS 45f
Cw_CKVB CKVB VSS 3f
Cw_CKG CKG VSS 15f
Cw_VREF VREF VSS 15f
Cw_VREG VREG VSS 30f
Cw_IB_DAC IB_DAC VSS 15f
Cw_IB_LDO IB_LDO VSS 15f
Cw_IB_BIAS_CP IB_BIAS_CP VSS 15f
Cw_IB_CP IB_CP VSS 15f
Cw_BIAS_OK BIAS_OK VSS 15f
Cw_P1 P1 VSS 3f
Cw_P2 P2 VSS 3f
Cw_P3 P3 VSS 3f
Cw_PFD_CLR PFD_CLR VSS 15f
Cw_CLK_RSTB CLK_RSTB VSS 15f
Cw_CLK_ACK CLK_ACK VSS 15f
Cw_DCO_RUN DCO_RUN VSS 3f
.ends analog_top
