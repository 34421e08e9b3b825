* range_recursion: 64 periods at +100 nA through the buffer, D against equation 1
* ------------------------------------------------------------------------------------------------
* range_recursion.sp: the loop's decisions period by period, with the recursion beside
* ------------------------------------------------------------------------------------------------
.include ../conditions.sp
.options reltol=1e-4 abstol=1e-13 vntol=1e-6

* The range bench's loop, one trial of 64 periods at +100 nA.
.param n_pre   = 0
.param n_judge = 64
.csparam vcm_c = {vcm}
.csparam vref_c = {vref}
.csparam vsw_c = {v_sw}
.csparam rel_c = {r_sol + r_ct}
.csparam tclk_c = {t_clk}
.csparam npre_c = {n_pre}
.csparam njudge_c = {n_judge}
.csparam tcmp_c = {t_cmp}
.csparam dloop_c = {delta_loop}

vdd avdd 0 {vdd}
ib avdd ibias {ibias}
iref avdd iref {iref}
xbias avdd 0 ibias vbp vcp vcn vbn vbnc vbpc bias
xbuf avdd 0 iin vref_pin bout iref vbp vbn vcp input_buffer
xdut avdd 0 bout vcm sum out sync rst cap0 cap1 cap2 vbp vcp vcn vbn integrator
vcm vcm 0 {vcm}

* IREF diode, a copy of the references' 24 segments
xdiode_1   diode_1   iref 0         0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xdiode_2   diode_2   iref diode_1   0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xdiode_3   diode_3   iref diode_2   0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xdiode_4   diode_4   iref diode_3   0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xdiode_5   diode_5   iref diode_4   0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xdiode_6   diode_6   iref diode_5   0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xdiode_7   diode_7   iref diode_6   0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xdiode_8   diode_8   iref diode_7   0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xdiode_9   diode_9   iref diode_8   0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xdiode_10  diode_10  iref diode_9   0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xdiode_11  diode_11  iref diode_10  0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xdiode_12  diode_12  iref diode_11  0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xdiode_13  diode_13  iref diode_12  0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xdiode_14  diode_14  iref diode_13  0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xdiode_15  diode_15  iref diode_14  0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xdiode_16  diode_16  iref diode_15  0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xdiode_17  diode_17  iref diode_16  0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xdiode_18  diode_18  iref diode_17  0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xdiode_19  diode_19  iref diode_18  0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xdiode_20  diode_20  iref diode_19  0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xdiode_21  diode_21  iref diode_20  0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xdiode_22  diode_22  iref diode_21  0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xdiode_23  diode_23  iref diode_22  0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
xdiode_24  iref      iref diode_23  0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=20
* Codes: CAP from conditions (bit k of cap_code); SYNC high from 2 us on (synchronous step).
vcap0 cap0 0 {vdd*(floor(cap_code) - 2*floor(cap_code/2))}
vcap1 cap1 0 {vdd*(floor(cap_code/2) - 2*floor(cap_code/4))}
vcap2 cap2 0 {vdd*(floor(cap_code/4) - 2*floor(cap_code/8))}
* Start as a conversion starts: RST high (U_0 = VCM, D_0 = -1) and SYNC low (the buffer's output
* steered to VCM, the electrode in its DC steady state at the operating point); at 2 us both change.
vsync sync 0 pwl(0 0 2u 0 2.01u {vdd})
vrst rst 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)

* VREF through r_vref from an ideal source.
vref_src vref_ideal 0 {vref}
rvref vref_ideal vref_pin {r_vref}
* Electrode: pad at IIN; R_sol in series with C_dl || R_ct; the solution side is driven so that the
* DC current into IIN is the trial's (the control block sets vsol = VREF + I_in (R_sol + R_ct)).
cpad iin 0 {c_pad}
rsol iin el {r_sol}
cdl el sol {c_dl}
rct el sol {r_ct}
vsol sol 0 {vref}

* Bench comparator (not a cell): hysteresis +/- delta_loop about VCM, delay t_cmp.
acmp %vd(out vcm) cmp_a hystm
.model hystm hyst(in_low=-1m in_high=1m hyst={delta_loop} out_lower_limit=0 out_upper_limit=1 input_domain=0.1m fraction=true)
acmpd [cmp_a] [cmp_d] cmpbr
.model cmpbr adc_bridge(in_low=0.5 in_high=0.5 rise_delay={t_cmp} fall_delay={t_cmp})
* Bench sampler: D sampled at the rising CLK edge, reset to D_0 = -1 (q = 0) while RST is high.
vclk clk 0 pulse(0 1 {t_clk} 1n 1n {t_clk/2 - 1n} {t_clk})
arst [clk rst] [clk_d rst_d] ctlbr
.model ctlbr adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1n fall_delay=1n)
asmp cmp_d clk_d null rst_d d_d db_d sampm
.model sampm d_dff(clk_delay=1n reset_delay=1n ic=0)
adac [d_d] [d_a] dbr
.model dbr dac_bridge(out_low=0 out_high=1 t_rise=10n t_fall=10n)
* Bench references: D = 1 pushes I_ref into SUM (U falls); D = -1 pulls it out (U rises).
bref 0 sum i = {iref_min}*(2*v(d_a) - 1)

.control
set num_threads=1
let vs = vref_c + 100e-9*rel_c
alter vsol dc = vs
let t_end = (njudge_c + 1)*tclk_c
let t_step = tclk_c/25
tran $&t_step $&t_end 0 $&t_step

* D and U at each rising CLK edge (the edge at n T decides period n + 1)
let n = 1
let d_sim = vector(64)
let u_edge = vector(65)
let u_edge[0] = vcm_c
while n <= 64
  let t_n = n*tclk_c + 20e-9
  meas tran d_n find v(d_a) at=$&t_n
  let t_u = n*tclk_c
  meas tran u_n find v(out) at=$&t_u
  let d_sim[n-1] = 2*d_n - 1
  let u_edge[n] = u_n
  let n = n + 1
end

* Steps of U over one period with D = +1 and with D = -1, from the run itself
let up_sum = 0
let up_cnt = 0
let dn_sum = 0
let dn_cnt = 0
let n = 2
while n <= 64
  let du = u_edge[n] - u_edge[n-1]
  if d_sim[n-1] > 0
    let dn_sum = dn_sum + du
    let dn_cnt = dn_cnt + 1
  else
    let up_sum = up_sum + du
    let up_cnt = up_cnt + 1
  end
  let n = n + 1
end
let step_plus = dn_sum/dn_cnt
let step_minus = up_sum/up_cnt
echo step_plus_mv = $&step_plus
echo step_minus_mv = $&step_minus

* Recursion of equations 1 and 2 with those steps and delta_loop, from the run's U and D at the
* first edge: D changes sense once U passes VCM + D delta.
let d_eq = vector(64)
let u = u_edge[1]
let d_prev = d_sim[0]
let d_eq[0] = d_sim[0]
let n = 2
while n <= 64
  let d_new = d_prev
  if (d_prev < 0) & (u - vcm_c > dloop_c)
    let d_new = 1
  end
  if (d_prev > 0) & (u - vcm_c < -dloop_c)
    let d_new = -1
  end
  let d_eq[n-1] = d_new
  if d_new > 0
    let u = u + step_plus
  else
    let u = u + step_minus
  end
  let d_prev = d_new
  let n = n + 1
end
* Counts over the 64 periods
let plus_sim = 0
let plus_eq = 0
let differ = 0
let n = 0
while n < 64
  if d_sim[n] > 0
    let plus_sim = plus_sim + 1
  end
  if d_eq[n] > 0
    let plus_eq = plus_eq + 1
  end
  if d_sim[n] <> d_eq[n]
    let differ = differ + 1
  end
  let n = n + 1
end
echo d_plus_periods_sim = $&plus_sim
echo d_plus_periods_equation = $&plus_eq
echo periods_differing = $&differ
* The two sequences, one character a period (+ or -)
set seq_sim = ""
set seq_eq = ""
let n = 0
while n < 64
  if d_sim[n] > 0
    set seq_sim = "{$seq_sim}+"
  else
    set seq_sim = "{$seq_sim}-"
  end
  if d_eq[n] > 0
    set seq_eq = "{$seq_eq}+"
  else
    set seq_eq = "{$seq_eq}-"
  end
  let n = n + 1
end
echo run_sequence $seq_sim
echo equation_sequence $seq_eq
.endc
.end
