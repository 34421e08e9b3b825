* references_rail: one sink unit switched at the rail instead of steered
* ------------------------------------------------------------------------------------------------
* references_rail.sp: a sink unit switched at its source, for comparison
* ------------------------------------------------------------------------------------------------
.include ../conditions.sp
.options reltol=1e-5 abstol=1e-17 gmin=1e-15 chgtol=1e-18 method=gear

* ---------------------------------------------------------------- circuit
* The references cell gives the gate IREF; beside it, one unit of its sink with the switch moved
* from the drain to the source, at AVSS.
vdd  avdd 0 {vdd}
iref avdd iref {iref}
xref avdd 0 iref 0 vcm out_ref references
vcm     vcm     0 {vcm}
vout_r  out_ref 0 {vcm}
vout    out     0 {vcm}
vd d 0 pulse(0 {vdd} 4u 10n 10n {4u-10n} 8u)

xswitch s1 d 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
xseg_1  s2  iref s1  0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xseg_2  s3  iref s2  0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xseg_3  s4  iref s3  0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xseg_4  s5  iref s4  0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xseg_5  s6  iref s5  0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xseg_6  s7  iref s6  0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xseg_7  s8  iref s7  0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xseg_8  s9  iref s8  0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xseg_9  s10 iref s9  0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xseg_10 s11 iref s10 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xseg_11 s12 iref s11 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xseg_12 out iref s12 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20

* ---------------------------------------------------------------- run
* Five periods on and off; the unit's held current is the steered unit's, half of iref_neg_na.
.control
set num_threads=1
tran 10n 40u 0 20n
let isink = -i(vout)
meas tran q_off   integ isink from=32u to=36u
meas tran q_on    integ isink from=36u to=40u
meas tran i_late  find  isink at=35.99u
meas tran i_on    find  isink at=39.99u
let q_off_fc    = 1e15*q_off
let q_on_fc     = 1e15*q_on
let i_late_na   = 1e9*i_late
let i_on_na     = 1e9*i_on
echo rail_q_off_fc  = $&q_off_fc
echo rail_q_on_fc   = $&q_on_fc
echo rail_i_late_na = $&i_late_na
echo rail_i_on_na   = $&i_on_na
.endc
.end
