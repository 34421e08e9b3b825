* buffer: electrode hold, output offset, kick per toggle and start of the input buffer
* ------------------------------------------------------------------------------------------------
* buffer.sp: the input buffer with the electrode model and the integrator
* ------------------------------------------------------------------------------------------------
.include conditions.sp
.options reltol=1e-4 abstol=1e-15 gmin=1e-15 method=gear

* ---------------------------------------------------------------- circuit
* The buffer has its own supply, so i_buffer_na counts its mirrors and amplifier. A copy of the
* references' 24-segment IREF diode feeds IREF.
vdd_buf avdd_buf 0 {vdd}
vdd     avdd     0 {vdd}
ib      avdd     ibias {ibias}
iref    avdd     iref  {iref}
xbias   avdd     0 ibias vbp vcp vcn vbn vbnc vbpc bias
* IREF diode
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

xdut    avdd_buf 0 iin vref_pin out iref vbp vbn vcp input_buffer

* Output into the integrator's summing node, through a sense source
vsense  out      out_int 0
xint    avdd     0 out_int vcm sum u sync rst cap0 cap1 cap2 vbp vcp vcn vbn integrator
vcm     vcm      0 {vcm}
vcap0   cap0     0 {vdd*(floor(cap_code) - 2*floor(cap_code/2))}
vcap1   cap1     0 {vdd*(floor(cap_code/2) - 2*floor(cap_code/4))}
vcap2   cap2     0 {vdd*(floor(cap_code/4) - 2*floor(cap_code/8))}
vsync   sync     0 {vdd}

* Reset held until t_run, so the DC sweep and the start run keep U at VCM
.param t_run = 4u
vrst    rst      0 pwl(0 {vdd} {t_run} {vdd} {t_run + 10n} 0)

* Electrode: pad at IIN, R_sol in series with C_dl || R_ct, the solution side driven so that the
* DC current into IIN is i_el. VREF comes through r_vref from an ideal source.
.param i_el = -100n
vref_src vref_ideal 0 {vref}
rvref    vref_ideal vref_pin {r_vref}
cpad     iin      0   {c_pad}
rsol     iin      el  {r_sol}
cdl      el       sol {c_dl}
rct      el       sol {r_ct}
vsol     sol_dc   0   {vref + i_el*(r_sol + r_ct)}

* Start run only: the solution side rises from 0 V over 1 us, from an electrode held at 0 V with
* C_dl discharged, as the driver of the cell comes up.
.param start_on = 0
vstart   sol      sol_dc pwl(0 {-start_on*(vref + i_el*(r_sol + r_ct))} 1u 0)
vhold    hold     0   pwl(0 {start_on} 10n 0)
shold    iin      0   hold 0 holdswitch
.model holdswitch sw(vt=0.5 ron=1 roff=1e15)

* Reference-sized steps into the summing node, in the kick runs only: the references' current
* pushed in, then pulled out for one period from edge_1 to edge_2, as a single D = -1 at full scale
* toggles them.
.param i_step = {iref_max}
.param edge_1 = {3*t_clk}
.param edge_2 = {4*t_clk}
.param t_end  = {5*t_clk}
.param step_on = 0
istep   0 sum pwl(0 {step_on*i_step} {edge_1} {step_on*i_step} {edge_1 + 10n} {-step_on*i_step}
+ {edge_2} {-step_on*i_step} {edge_2 + 10n} {step_on*i_step})

.csparam vref_c   = {vref}
.csparam tclk_c   = {t_clk}
.csparam qref_c   = {iref_max*t_clk}
.csparam rel_c    = {r_sol + r_ct}
.csparam vsol0_c  = {vref}
.csparam span_c   = {iin_max*(r_sol + r_ct)}
.csparam edge1_c  = {edge_1}
.csparam edge2_c  = {edge_2}
.csparam tend_c   = {t_end}

* Start run: periods after the electrode is released at 0 V
.param n_start = 20
.csparam tstart_c = {n_start*t_clk}

* ---------------------------------------------------------------- runs
.control
set num_threads=1
echo vref $&vref_c > buffer_runs.txt
echo t_clk $&tclk_c >> buffer_runs.txt
echo q_ref $&qref_c >> buffer_runs.txt
echo r_el $&rel_c >> buffer_runs.txt

* Supply current with no input
alter vsol dc = vsol0_c
op
let i_buffer = -1e9*i(vdd_buf)
echo i_buffer_na = $&i_buffer
destroy all

* Hold and offset: the electrode's current swept over +/-100 nA, U held at VCM by the reset
let v_lo = vsol0_c - span_c
let v_hi = vsol0_c + span_c
let v_inc = span_c/4
dc vsol $&v_lo $&v_hi $&v_inc
wrdata buffer_dc.txt v(iin) i(vsense) v(sol)
echo dc buffer_dc.txt >> buffer_runs.txt
destroy all

* Kick: the electrode at -100 nA, where the pass device carries its largest current, and the
* steps at edge_1 and edge_2. The period before edge_1 is the baseline.
let t_before = edge1_c - tclk_c
let t_step = tclk_c/50
alterparam step_on = 1
foreach c_case 10p 1n 10n
  alterparam c_dl = $c_case
  reset
  tran $&t_step $&tend_c 0 $&t_step
  let i_electrode = -i(vsol)
  set fname = buffer_kick_{$c_case}.txt
  wrdata $fname i_electrode
  echo kick $c_case $fname $&t_before $&edge1_c $&edge2_c >> buffer_runs.txt
  destroy all
end

* Start: the cell in its operating point, IIN and the electrode held at 0 V for the operating
* point and then released, no input, the reset held
alterparam c_dl = 1n
alterparam i_el = 0
alterparam step_on = 0
alterparam start_on = 1
alterparam t_run = 1
reset
let t_step = tclk_c/25
tran $&t_step $&tstart_c 0 $&t_step
wrdata buffer_start.txt v(iin)
echo start buffer_start.txt $&tstart_c >> buffer_runs.txt
.endc
.end
