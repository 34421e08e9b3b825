* cap_bank: 3-bit bank of cap_mim_m3_1 units with its select switches.
* One unit size: base unit always on, bit k adds 2^k units, so CAP = 7 is the largest setting (8 units).
* MIM top plate first: TOP to the summing node, BOT to the OTA output. CAPk is 0/AVDD logic.
* Unit 20 um square: 8 units x 400 um2 x 1.78 fF/um2 = 5.70 pF at low MIM C. The loop slopes (I_ref + I_in)/C
* fall by three against the earlier 11.5 um unit, which buys the comparator its delay after extraction.
.subckt cap_bank AVDD AVSS TOP BOT VCM CAP0 CAP1 CAP2
xc_base TOP BOT sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1
xc0 TOP b0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=1
xc1 TOP b1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=2
xc2 TOP b2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 m=4
* Complements of the codes.
xinv0_n cap0_b CAP0 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xinv0_p cap0_b CAP0 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xinv1_n cap1_b CAP1 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xinv1_p cap1_b CAP1 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xinv2_n cap2_b CAP2 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xinv2_p cap2_b CAP2 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
* Selected: bottom plates joined to BOT. Transmission gates: BOT swings VCM +/- V_sw, past either threshold.
xsel0_n b0 CAP0 BOT AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xsel0_p b0 cap0_b BOT AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xsel1_n b1 CAP1 BOT AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xsel1_p b1 cap1_b BOT AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xsel2_n b2 CAP2 BOT AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xsel2_p b2 cap2_b BOT AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
* Deselected: bottom plates held at VCM, so no plate floats.
xoff0_n b0 cap0_b VCM AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xoff0_p b0 CAP0 VCM AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xoff1_n b1 cap1_b VCM AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xoff1_p b1 CAP1 VCM AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
xoff2_n b2 cap2_b VCM AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 m=1
xoff2_p b2 CAP2 VCM AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 m=1
.ends cap_bank
