* range: largest input magnitude, each sign, that keeps U inside VCM +/- V_sw
* ------------------------------------------------------------------------------------------------
* range.sp: input range through the buffer, the loop closed in the bench
* ------------------------------------------------------------------------------------------------
.include conditions.sp
.options reltol=1e-4 abstol=1e-13 vntol=1e-6

* The bench closes the loop itself until the comparator, sampler and references are joined in the
* channel: a hysteretic comparator of +/- delta_loop and delay t_cmp, a sampler at CLK and references
* of +/- I_ref into SUM. Each trial writes U to range_<sign>_<nA>.txt for the post script.

* Periods of pre-roll (not judged) and of steady state (judged), counts not times. The buffer keeps
* the electrode's exchange out of the loop, so the pattern of D repeats within tens of periods.
.param n_pre   = 20
.param n_judge = 40
.csparam vcm_c = {vcm}
.csparam vref_c = {vref}
.csparam vsw_c = {v_sw}
.csparam rel_c = {r_sol + r_ct}
.csparam tclk_c = {t_clk}
.csparam npre_c = {n_pre}
.csparam njudge_c = {n_judge}
.csparam tcmp_c = {t_cmp}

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
* Trial magnitudes in nA, the same grid for each sign: a fixed count of trials.
set mags = ( 50 100 110 120 )
let t_pre = npre_c*tclk_c
let t_end = (npre_c + njudge_c)*tclk_c
* Step limit by count: 25 a period. U between decisions is smooth and each decision is a breakpoint. Over
* the 17 corners after extraction every trial's extremes stayed within 0.3 mV of those at 50 a period; at
* 10 a period the loop took another path at ss_3v6_125 and sf_3v0_m40, its extremes 0.1 V apart.
let t_step = tclk_c/25
echo v_sw = $&vsw_c
echo vcm = $&vcm_c
let tcmp_us = tcmp_c*1e6
echo t_cmp_us = $&tcmp_us
* Not a name = number line: the grid is a list.
echo trial magnitudes, nA, each sign: $mags
* Manifest for the post script: window, judged span, grid; then one line per finished trial.
echo vcm $&vcm_c > range_trials.txt
echo v_sw $&vsw_c >> range_trials.txt
echo judge $&t_pre $&t_end >> range_trials.txt
echo grid_na $mags >> range_trials.txt
foreach sg 1 -1
  if $sg > 0
    set sname = pos
  else
    set sname = neg
  end
  foreach mag $mags
    let iin = $sg*$mag*1e-9
    let vs = vref_c + iin*rel_c
    alter vsol dc = vs
    tran $&t_step $&t_end 0 $&t_step
    set fname = range_{$sname}_{$mag}.txt
    wrdata $fname v(out)
    echo trial $sname $mag $fname >> range_trials.txt
    meas tran u_max_{$sname}_{$mag} max v(out) from=$&t_pre to=$&t_end
    meas tran u_min_{$sname}_{$mag} min v(out) from=$&t_pre to=$&t_end
    destroy all
    * XSPICE keeps its event state from one tran to the next: reset it.
    reset
  end
end
.endc
.end
