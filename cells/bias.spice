* ------------------------------------------------------------------------------------------------
* bias.spice: bias gates from the 50 nA master at IBIAS
* ------------------------------------------------------------------------------------------------
* Every gate is a diode fed by a mirror of the master: no loop, so no zero-current state to start
* from. Each diode and its feeder are chains of the unit they serve, two or four in series where the
* branch runs at a half or a quarter of the unit's current. A single device of the chain's summed
* length would fall in another of the kit's model bins, whose threshold need not match the unit's.
.subckt bias AVDD AVSS IBIAS VBP VCP VCN VBN VBNC VBPC

* ---------------------------------------------------------------- master, VBN
* xmaster_c lifts IBIAS one V_GS above VBN, so that IBIAS and VBN are nets of their own.
xmaster_c     IBIAS      IBIAS   VBN        AVSS sky130_fd_pr__nfet_g5v0d10v5 w=4    l=4
xmaster       VBN        VBN     AVSS       AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4

* ---------------------------------------------------------------- VBP, 25 nA
* The diode's segments are narrower than the unit. At full width the OTA's tail units received up to
* 7 % less than from the single-device bias of before, most at -40 C, and 1.85 um centres the spread.
xbp_feed_1    bp_feed_1  VBN     AVSS       AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4
xbp_feed_2    VBP        VBN     bp_feed_1  AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4
xbp_1         bp_1       VBP     AVDD       AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.85 l=4
xbp_2         VBP        VBP     bp_1       AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1.85 l=4

* ---------------------------------------------------------------- VCN, 25 nA
* The long diode sits about 0.2 V above the OTA cascode's V_GS, the sinks' V_DS.
xcn_feed_1    cn_feed_1  VBP     AVDD       AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2    l=4
xcn_feed_2    VCN        VBP     cn_feed_1  AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2    l=4
xcn_1         cn_1       VCN     AVSS       AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=20
xcn_2         cn_2       VCN     cn_1       AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=20
xcn_3         cn_3       VCN     cn_2       AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=20
xcn_4         VCN        VCN     cn_3       AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1    l=20

* ---------------------------------------------------------------- VCP, 12.5 nA
* The long diode sits about 0.2 V below the OTA cascode's V_GS, the loads' V_SD.
xcp_feed_1    cp_feed_1  VBN     AVSS       AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4
xcp_feed_2    cp_feed_2  VBN     cp_feed_1  AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4
xcp_feed_3    cp_feed_3  VBN     cp_feed_2  AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4
xcp_feed_4    VCP        VBN     cp_feed_3  AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4
xcp_1         cp_1       VCP     AVDD       AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1    l=20
xcp_2         cp_2       VCP     cp_1       AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1    l=20
xcp_3         cp_3       VCP     cp_2       AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1    l=20
xcp_4         VCP        VCP     cp_3       AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1    l=20

* ---------------------------------------------------------------- VBNC, VBPC, 12.5 nA each
* The comparator's own gates, so that its switching never kicks the OTA's. VBPC is fed from VBNC,
* chain from chain: fed from VBN, its units drifted by 10 % from -40 to 125 C. Its diode's segments
* are wider than the unit to centre what remains.
xbnc_feed_1   bnc_feed_1 VBP     AVDD       AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2    l=4
xbnc_feed_2   bnc_feed_2 VBP     bnc_feed_1 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2    l=4
xbnc_feed_3   bnc_feed_3 VBP     bnc_feed_2 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2    l=4
xbnc_feed_4   VBNC       VBP     bnc_feed_3 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2    l=4
xbnc_1        bnc_1      VBNC    AVSS       AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4
xbnc_2        bnc_2      VBNC    bnc_1      AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4
xbnc_3        bnc_3      VBNC    bnc_2      AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4
xbnc_4        VBNC       VBNC    bnc_3      AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4
xbpc_feed_1   bpc_feed_1 VBNC    AVSS       AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4
xbpc_feed_2   bpc_feed_2 VBNC    bpc_feed_1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4
xbpc_feed_3   bpc_feed_3 VBNC    bpc_feed_2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4
xbpc_feed_4   VBPC       VBNC    bpc_feed_3 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4
xbpc_1        bpc_1      VBPC    AVDD       AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2.12 l=4
xbpc_2        bpc_2      VBPC    bpc_1      AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2.12 l=4
xbpc_3        bpc_3      VBPC    bpc_2      AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2.12 l=4
xbpc_4        VBPC       VBPC    bpc_3      AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2.12 l=4
.ends bias
