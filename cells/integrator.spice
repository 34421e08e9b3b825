* ------------------------------------------------------------------------------------------------
* integrator.spice: amplifier and cap bank in feedback, with switches
* ------------------------------------------------------------------------------------------------
* OUT = U falls while current flows into SUM. Switches are minimum thick-oxide transmission gates,
* for the least charge injected into SUM and the least junction leakage there.
.subckt integrator AVDD AVSS IIN VCM SUM OUT SYNC RST CAP0 CAP1 CAP2 VBP VCP VCN VBN
* Amplifier: INP on VCM, INN on the summing node.
xota AVDD AVSS VCM SUM OUT VBP VCP VCN VBN integrator_ota
* Integrating capacitor: top plates on SUM, bottom plates on OUT.
xbank AVDD AVSS SUM OUT VCM CAP0 CAP1 CAP2 cap_bank
* Complements of SYNC and RST.
xinv_sync_n sync_b SYNC AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xinv_sync_p sync_b SYNC AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xinv_rst_n rst_b RST AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xinv_rst_p rst_b RST AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
* Input switch: the buffer's output into the summing node while SYNC is high (synchronous step).
xsw_in_n SUM SYNC IIN AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xsw_in_p SUM sync_b IIN AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
* Steering switch: the buffer's output to the dump at VCM while SYNC is low (compensation step).
xsteer_n VCM sync_b IIN AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xsteer_p VCM SYNC IIN AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
* Load on OUT: about 1 pF of gate. With only the buffer's output on SUM, the amplifier sees
* almost no load through the bank and rang at 3 MHz while carrying 225 nA at ff, 3.6 V, 125 C.
xload_cap AVSS OUT AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=10 m=3
* Reset: SUM to OUT while RST is high, U_0 = VCM with the sampler's D_0 = -1.
xrst_n OUT RST SUM AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xrst_p OUT rst_b SUM AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
.ends integrator
