* comparator: hysteretic comparator, NMOS pair, latch and current-starved output, delta capacitor-ratioed to VREF
* (architecture, sections 2, 9 and 11; design review L5; the semi-synchronous paper, section III, figure 5b).
* DRAFT: does not meet the delta rows or the current budget yet (comparator design note, sections 1 and 4).
* OUT high once VIN rises above VREF + delta, low once it falls below VREF - delta. The threshold node T (gate of
* xin_n) carries 17 MIM units: at each flip of OUT it is reset to VREF, then one unit's bottom plate k is kicked
* between VREF and AVSS, so delta = VREF/17 less T's parasitic share: a capacitor ratio, independent of supply and
* temperature. DSEL 00 0 mV, 01 10 mV (a current unbalance of the pair), 10 100 mV (the kick), 11 both.
.subckt comparator AVDD AVSS VIN VREF OUT DSEL0 DSEL1 VBNC VBPC
xin_p a VIN tail AVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=2
xin_n m t tail AVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 m=2
xtail tail VBNC AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=1
xload_a a a AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1
xload_m m m AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=1
* second stage: copies of the branch currents into a latch (diode + cross-coupled NMOS)
xs2_pa b a AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 m=1
xs2_pm bm m AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 m=1
xl_b b b AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=1
xl_bm bm bm AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 m=1
xx_b b bm AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1.03 l=1 m=1
xx_bm bm b AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1.03 l=1 m=1
* third stage: push-pull from the latch, c = not b
xs3_n c b AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 m=1
xs3_nm pd bm AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 m=1
xs3_pd pd pd AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 m=1
xs3_p c pd AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 m=1
* OUT = not c: starved both sides (limits the crossover while c slews)
xo1_sp so1p VBPC AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=8
xo1_p OUT c so1p AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xo1_n OUT c so1n AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xo1_sn so1n VBNC AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=8
xo2_p ob OUT AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xo2_n ob OUT AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
* delay chain: e_b both starved (sets the reset time), e, f_b, f top-starved
xe1_sp se1p VBPC AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 m=1
xe1_p e_b OUT se1p AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xe1_n e_b OUT se1n AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xe1_sn se1n VBNC AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 m=1
xe2_sp se2p VBPC AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 m=1
xe2_p e e_b se2p AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xe2_n e e_b AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xf1_sp sf1p VBPC AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 m=1
xf1_p f_b e sf1p AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xf1_n f_b e AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xf2_sp sf2p VBPC AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 m=1
xf2_p f f_b sf2p AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xf2_n f f_b AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
* reset of T to VREF from a flip of OUT until e follows it
xrst_ro r1 OUT VREF AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 m=1
xrst_re t e r1 AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 m=1
xrst_rd t f_b t AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 m=1
xrst_fo r2 ob VREF AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 m=1
xrst_fe t e r2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 m=1
xrst_fd t f_b t AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
* clamp: T within about a threshold of VREF
xclamp_n t VREF VREF AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 m=1
xclamp_p t VREF VREF AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 m=1
* kick; held at VREF unless DSEL1
xkick_d k f kd AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xkick_s kd DSEL1 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xkick_u k f_b VREF AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xkick_h k dsel1_b VREF AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xid1_p dsel1_b DSEL1 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xid1_n dsel1_b DSEL1 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xc_kick t k sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=1
xc_hold t VREF sky130_fd_pr__cap_mim_m3_1 w=6 l=6 m=16
* 10 mV: with DSEL0, a few nA pulled from a while OUT is high and pushed into it while OUT is low
xh_dn hd OUT hdi AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xh_dns a DSEL0 hd AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xh_dni hdi VBNC AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 m=1
xh_up hu OUT hui AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xh_ups a dsel0_b hu AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xh_upi hui VBPC AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=6 m=1
xid0_p dsel0_b DSEL0 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xid0_n dsel0_b DSEL0 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
.ends comparator
