* tdc: charge-pump time-to-digital converter, PFD to SAR code
.subckt tdc VDD VSS REF_IN DIV IB_CP CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 EOC

xpfd VDD VSS REF_IN DIV UP UPB DN DNB START pfd
xpump VDD VSS IB_CP UP UPB DN DNB RST TOPP TOPN chargepump
xdac VDD VSS TOPP TOPN B6 B5 B4 B3 B2 B1 B0 RST VCM cdac
xcmp VDD VSS CLKC TOPP TOPN OUTP OUTN RDY comparator
xsar VDD VSS START OUTP OUTN RDY CLKC B6 B5 B4 B3 B2 B1 B0 RST CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 EOC sarlogic

* VCM from four equal segments
xrv1 VDD V1 VSS sky130_fd_pr__res_high_po_0p69 l=7
* 3.7 kOhm a segment, 120 uA
xrv2 V1 V2 VSS sky130_fd_pr__res_high_po_0p69 l=7
xrv3 V2 VCM VSS sky130_fd_pr__res_high_po_0p69 l=7
xrv4 VCM VSS VSS sky130_fd_pr__res_high_po_0p69 l=7
* VDD/4 is 0.45 V, but the plates' reset charge lifts VCM to about 0.6 V. From VDD/3 it
* settled near 0.74 V and put the plates at 1.38 V at +-0.75 ns, past the pump's compliance.
xcv VCM VSS sky130_fd_pr__cap_mim_m3_1 w=70.5 l=70.5
* 10 pF: a reset of both plates moves VCM by under 50 mV

* wire load
Cw_UP UP VSS 6f
Cw_UPB UPB VSS 6f
Cw_DN DN VSS 6f
Cw_DNB DNB VSS 6f
Cw_START START VSS 6f
Cw_TOPP TOPP VSS 15f
Cw_TOPN TOPN VSS 15f
Cw_B6 B6 VSS 6f
Cw_B5 B5 VSS 6f
Cw_B4 B4 VSS 6f
Cw_B3 B3 VSS 6f
Cw_B2 B2 VSS 6f
Cw_B1 B1 VSS 6f
Cw_B0 B0 VSS 6f
Cw_RST RST VSS 15f
Cw_VCM VCM VSS 9f
Cw_CLKC CLKC VSS 4.5f
Cw_OUTP OUTP VSS 9f
Cw_OUTN OUTN VSS 3f
Cw_RDY RDY VSS 9f
Cw_V1 V1 VSS 1.5f
Cw_V2 V2 VSS 1.5f
.ends tdc
