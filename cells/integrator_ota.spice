* ------------------------------------------------------------------------------------------------
* integrator_ota.spice: PMOS-input folded cascode, single-ended
* ------------------------------------------------------------------------------------------------
* Tail 350 nA and sinks 350 nA each, 700 nA in all at tt. The output carries up to 225 nA
* (|I_in| + I_ref).
.subckt integrator_ota AVDD AVSS INP INN OUT VBP VCP VCN VBN
* Tail: 7 PMOS units on VBP; the pair's n-well is tied to the tail node (no body effect at VREF).
xtail tail VBP AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=7
* Input pair, 2x4 common centroid: INP drives the mirror side, so OUT follows INP.
xin_p fold_l INP tail tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=4
xin_n fold_r INN tail tail sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 m=4
* Sinks: 7 NMOS units on VBN each, above (350 + 225)/2 nA, the largest pair current at full output current.
xsink_l fold_l VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=7
xsink_r fold_r VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=7
* NMOS cascodes: long L for output resistance; VCN holds the sinks near 0.2 V.
xcasc_nl mir VCN fold_l AVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 m=2
xcasc_nr OUT VCN fold_r AVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 m=2
* PMOS cascodes: wide and short for a low V_SG, so VCP leaves the loads near 0.2 V.
xcasc_pl mir VCP top_l AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=2
xcasc_pr OUT VCP top_r AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 m=2
* Loads: wide-swing cascoded mirror, gates on the mirror side's cascode drain.
xload_l top_l mir AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 m=2
xload_r top_r mir AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 m=2
.ends integrator_ota
