* tdc: charge-pump time-to-digital converter, PFD to SAR code
.subckt tdc VDD VSS REF_IN DIV CLR IB_CP CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 EOC

xpfd VDD VSS REF_IN DIV CLR UP UPB DN DNB START pfd
xpump VDD VSS IB_CP UP UPB DN DNB RST TOPP TOPN chargepump
xdac VDD VSS TOPP TOPN SP5 SP4 SP3 SP2 SP1 SP0 SN5 SN4 SN3 SN2 SN1 SN0 RST cdac
xcmp VDD VSS CLKC TOPP TOPN OUTP OUTN RDY comparator
xsar VDD VSS START CLR OUTP OUTN RDY CLKC SP5 SP4 SP3 SP2 SP1 SP0 SN5 SN4 SN3 SN2 SN1 SN0 RST
+ CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 EOC sarlogic

* wire load
Cw_UP UP VSS 6f
Cw_UPB UPB VSS 6f
Cw_DN DN VSS 6f
Cw_DNB DNB VSS 6f
Cw_START START VSS 6f
Cw_TOPP TOPP VSS 15f
Cw_TOPN TOPN VSS 15f
Cw_SP5 SP5 VSS 6f
Cw_SP4 SP4 VSS 6f
Cw_SP3 SP3 VSS 6f
Cw_SP2 SP2 VSS 6f
Cw_SP1 SP1 VSS 6f
Cw_SP0 SP0 VSS 6f
Cw_SN5 SN5 VSS 6f
Cw_SN4 SN4 VSS 6f
Cw_SN3 SN3 VSS 6f
Cw_SN2 SN2 VSS 6f
Cw_SN1 SN1 VSS 6f
Cw_SN0 SN0 VSS 6f
Cw_RST RST VSS 15f
Cw_CLKC CLKC VSS 4.5f
Cw_OUTP OUTP VSS 9f
Cw_OUTN OUTN VSS 9f
Cw_RDY RDY VSS 9f
Cw_CLR CLR VSS 9f
.ends tdc
