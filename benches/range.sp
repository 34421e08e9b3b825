* range: input range of the channel, its own loop closed
* ------------------------------------------------------------------------------------------------
* range.sp: input range through the buffer, the channel's loop closed
* ------------------------------------------------------------------------------------------------
.include conditions.sp

* The comparator's threshold nodes float between refreshes, so this bench keeps the comparator
* bench's settings: a small gmin and chgtol, Gear at reltol 5e-4, and trtol=1.
.options method=gear reltol=5e-4 abstol=1e-13 vntol=1e-6 gmin=1e-15 chgtol=1e-15 trtol=1

* The channel's comparator, sampler, references and buffer close the loop. Each trial writes U to
* range_<sign>_<nA>.txt for the post script.

* Periods of pre-roll (not judged) and of steady state (judged), counts not times. Near full scale
* one leg of the loop's cycle is slow, about 20 periods at 100 nA, and each extreme of U follows a
* fast leg. The first extreme came within 12 periods of the start at 100 nA of either sign (45 us at
* ss on the schematics), so the span is judged from the end of the first period. At 120 nA into IIN
* the slow first leg outlasts the span, and that trial reaches no extreme.
.param n_pre   = 1
.param n_judge = 12
.csparam vcm_c    = {vcm}
.csparam vref_c   = {vref}
.csparam vsw_c    = {v_sw}
.csparam rel_c    = {r_sol + r_ct}
.csparam tclk_c   = {t_clk}
.csparam npre_c   = {n_pre}
.csparam njudge_c = {n_judge}

* ---------------------------------------------------------------- circuit
vdd  avdd 0     {vdd}
ib   avdd ibias {ibias}
iref avdd iref  {iref}
vcm  vcm  0     {vcm}
xdut avdd 0 iin vref_pin vcm ibias iref clk rst sync cap0 cap1 cap2 dsel0 dsel1 d channel

* Codes of the +/-100 nA range
vcap0  cap0  0 {vdd*(floor(cap_code) - 2*floor(cap_code/2))}
vcap1  cap1  0 {vdd*(floor(cap_code/2) - 2*floor(cap_code/4))}
vcap2  cap2  0 {vdd*(floor(cap_code/4) - 2*floor(cap_code/8))}
vdsel0 dsel0 0 {vdd*(floor(dsel_code) - 2*floor(dsel_code/2))}
vdsel1 dsel1 0 {vdd*(floor(dsel_code/2) - 2*floor(dsel_code/4))}

* Clock and start
* RST high (U_0 = VCM, D_0 = -1, both threshold nodes on VCM) and SYNC low (the buffer's output
* steered to VCM, the electrode in its DC steady state) until 2 us, while CLK is low. The synchronous
* step then runs to the end.
vclk  clk  0 pulse(0 {vdd} {t_clk} 1n 1n {t_clk/2 - 1n} {t_clk})
vrst  rst  0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
vsync sync 0 pwl(0 0 2u 0 2.01u {vdd})

* Electrode
* The solution side is driven so that the DC current into IIN is the trial's (the control block sets
* vsol = VREF + I_in (R_sol + R_ct)).
vref_src vref_ideal 0        {vref}
rvref    vref_ideal vref_pin {r_vref}
cpad     iin        0        {c_pad}
rsol     iin        el       {r_sol}
cdl      el         sol      {c_dl}
rct      el         sol      {r_ct}
vsol     sol        0        {vref}

* ---------------------------------------------------------------- runs
.control
set num_threads=1

* Trial magnitudes in nA, the same grid for each sign: a fixed count of trials.
set mags = ( 100 120 )
let t_pre = npre_c*tclk_c
let t_end = (npre_c + njudge_c)*tclk_c

* Step limit by count: 25 a period. With the loop closed in the bench, 10 a period took another path at
* two corners after extraction, its extremes 0.1 V apart.
let t_step = tclk_c/25
echo v_sw = $&vsw_c
echo vcm = $&vcm_c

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
    wrdata $fname v(xdut.out)
    echo trial $sname $mag $fname >> range_trials.txt
    meas tran u_max_{$sname}_{$mag} max v(xdut.out) from=$&t_pre to=$&t_end
    meas tran u_min_{$sname}_{$mag} min v(xdut.out) from=$&t_pre to=$&t_end
    destroy all
  end
end
.endc
.end
