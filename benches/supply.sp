* supply: the channel's analog supply current in steady conversion
* ------------------------------------------------------------------------------------------------
* supply.sp: mean AVDD current at -100, 0 and +100 nA, masters counted
* ------------------------------------------------------------------------------------------------
.include conditions.sp

* The comparator's threshold nodes float between refreshes, so this bench keeps the comparator
* bench's settings: a small gmin and chgtol, Gear at reltol 5e-4, and trtol=1.
.options method=gear reltol=5e-4 abstol=1e-13 vntol=1e-6 gmin=1e-15 chgtol=1e-15 trtol=1

* ---------------------------------------------------------------- circuit
* Both master currents come from AVDD, so the AVDD source carries them.
vdd  avdd 0      {vdd}
ib   avdd ibias  {ibias}
iref avdd iref   {iref}
vcm  vcm  0      {vcm}
xdut avdd 0 iin vref_pin vcm ibias iref clk rst sync cap0 cap1 cap2 dsel0 dsel1 d channel

* Codes of the +/-100 nA range
vcap0  cap0  0 {vdd*(floor(cap_code) - 2*floor(cap_code/2))}
vcap1  cap1  0 {vdd*(floor(cap_code/2) - 2*floor(cap_code/4))}
vcap2  cap2  0 {vdd*(floor(cap_code/4) - 2*floor(cap_code/8))}
vdsel0 dsel0 0 {vdd*(floor(dsel_code) - 2*floor(dsel_code/2))}
vdsel1 dsel1 0 {vdd*(floor(dsel_code/2) - 2*floor(dsel_code/4))}

* Clock and start
* RST holds the comparator's threshold nodes on VCM until it falls. RST falls and SYNC rises at 2 us,
* while CLK is low. The synchronous step then runs to the end.
vclk  clk  0 pulse(0 {vdd} {t_clk} 1n 1n {t_clk/2 - 1n} {t_clk})
vrst  rst  0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
vsync sync 0 pwl(0 0 2u 0 2.01u {vdd})

* Electrode
* The solution side is driven so that the DC current into IIN is the trial's.
vref_src vref_ideal 0        {vref}
rvref    vref_ideal vref_pin {r_vref}
cpad     iin        0        {c_pad}
rsol     iin        el       {r_sol}
cdl      el         sol      {c_dl}
rct      el         sol      {r_ct}
vsol     sol        0        {vref}

.csparam vref_c = {vref}
.csparam rel_c  = {r_sol + r_ct}
.csparam tclk_c = {t_clk}

* ---------------------------------------------------------------- runs
.control
set num_threads=1

* Periods of pre-roll and of steady state, counts not times
* At +/-100 nA one cycle of the loop is about 25 periods, but the current hardly depends on where
* in the cycle the window falls: the references draw their units whichever way D steers them.
let n_pre   = 2
let n_judge = 6
let t_pre   = n_pre*tclk_c
let t_end   = (n_pre + n_judge)*tclk_c
let t_step  = tclk_c/25
let worst   = 0

foreach mag -100 0 100
  let iin = $mag*1e-9
  if $mag < 0
    set name = neg
  end
  if $mag = 0
    set name = zero
  end
  if $mag > 0
    set name = pos
  end
  let vs = vref_c + iin*rel_c
  alter vsol dc = vs
  tran $&t_step $&t_end 0 $&t_step
  meas tran iavdd_avg avg i(vdd) from=$&t_pre to=$&t_end
  let iavdd = -iavdd_avg*1e6
  if iavdd > worst
    let worst = iavdd
  end
  echo iavdd_{$name}_ua = $&iavdd
  destroy all
end

echo iavdd_ua = $&worst
.endc
.end
