* bias: the channel's bias from the master current at IBIAS (architecture, sections 2 and 9; design review O3).
* The OTA's four gates, then the comparator's two (VBNC, VBPC): 360 nA at tt with the 50 nA master.
* Every gate is a diode fed by a mirror of the master: no loop, so no zero-current state to start from.
.subckt bias AVDD AVSS IBIAS VBP VCP VCN VBN VBNC VBPC
* Master stack: xmaster_c lifts IBIAS one V_GS above VBN so that IBIAS and VBN are nets of their own.
xmaster_c IBIAS IBIAS VBN AVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 m=1
* Master diode: VBN, the NMOS unit at 50 nA; the OTA's sinks are 7 units of it.
xmaster VBN VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1
* VBP: one PMOS unit at 50 nA; the OTA's tail is 7 units of it.
xbp_n VBP VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1
xbp VBP VBP AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1
* VCN: a long diode at 100 nA sits about 0.2 V above the OTA cascode's V_GS, the sinks' V_DS.
xcn_p VCN VBP AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=2
xcn VCN VCN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 m=1
* VCP: a long diode at 50 nA sits about 0.2 V below the OTA cascode's V_GS, the loads' V_SD.
xcp_n VCP VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1
xcp VCP VCP AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 m=1
* VBNC, VBPC: the comparator's own NMOS and PMOS units at 50 nA, so its switching never kicks the OTA's gates.
xbnc_p VBNC VBP AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1
xbnc VBNC VBNC AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1
xbpc_n VBPC VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1
xbpc VBPC VBPC AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1
.ends bias
