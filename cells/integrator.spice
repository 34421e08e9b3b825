* integrator: integrator_ota and cap_bank in feedback, with input, steering and reset switches
* (architecture, sections 2 and 4; design review L1). OUT = U falls while current flows into SUM.
* Switches are minimum thick-oxide transmission gates: least charge injected into SUM at the SYNC
* and RST edges, least junction leakage at IIN and SUM (integrator and cap_bank: design, section 3).
.subckt integrator AVDD AVSS IIN VREF SUM OUT SYNC RST CAP0 CAP1 CAP2 VBP VCP VCN VBN
* Amplifier: INP on VREF, INN on the summing node.
xota AVDD AVSS VREF SUM OUT VBP VCP VCN VBN integrator_ota
* Integrating capacitor: top plates on SUM, bottom plates on OUT.
xbank AVDD AVSS SUM OUT VREF CAP0 CAP1 CAP2 cap_bank
* Complements of SYNC and RST.
xinv_sync_n sync_b SYNC AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xinv_sync_p sync_b SYNC AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xinv_rst_n rst_b RST AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xinv_rst_p rst_b RST AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
* Input switch: IIN into the summing node while SYNC is high (synchronous step).
xsw_in_n SUM SYNC IIN AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xsw_in_p SUM sync_b IIN AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
* Steering switch: IIN to VREF while SYNC is low (compensation step), so the electrode never floats.
xsteer_n VREF sync_b IIN AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xsteer_p VREF SYNC IIN AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
* Reset: SUM to OUT while RST is high, U_0 = VREF with the sampler's D_0 = -1.
xrst_n OUT RST SUM AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xrst_p OUT rst_b SUM AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
.ends integrator
