* references: reference currents with D held, and the charge each toggle of D moves
* ------------------------------------------------------------------------------------------------
* references.sp: mismatch, held currents and charge per toggle
* ------------------------------------------------------------------------------------------------
.include conditions.sp

* Gear integration: with the default trapezoidal rule the current through vout rang by +/-20 nA
* from one step to the next while D was held, which swamped a charge of 1 fC in the integrals.
* abstol and chgtol ten and a hundred times tighter moved the extracted charges at ff_3v6_m40 and
* ss_3v0_m40 by under 3 %, but took up to 850 s a corner and stopped at six corners on a time step
* too small.
.options reltol=1e-4 abstol=1e-15 gmin=1e-15 chgtol=1e-16 method=gear

* ---------------------------------------------------------------- circuit
* The references have their own supply, so i_references_na counts them and the current into IREF.
vdd_ref  avdd_ref  0 {vdd}
vdd_bias avdd_bias 0 {vdd}
ib       avdd_bias ibias {ibias}
iref     avdd_ref  iref  {iref}
xbias    avdd_bias 0 ibias vbp vcp vcn vbn vbnc vbpc bias
xdut     avdd_ref  0 iref d vcm out references

* OUT and the dump node, each held at the summing node's potential
vcm  vcm 0 {vcm}
vout out 0 {vcm}

* D held for the operating points, then toggled at the ends of periods 2 to 7 (alternating) and
* of periods 11, 15, 19 and 23 (one toggle in four periods), each edge in 10 ns.
.param te = 10n
vd d 0 dc {vdd} pwl(0 0  {2*t_clk} 0  {2*t_clk+te} {vdd}  {3*t_clk} {vdd}  {3*t_clk+te} 0
+ {4*t_clk} 0  {4*t_clk+te} {vdd}  {5*t_clk} {vdd}  {5*t_clk+te} 0  {6*t_clk} 0  {6*t_clk+te} {vdd}
+ {7*t_clk} {vdd}  {7*t_clk+te} 0  {11*t_clk} 0  {11*t_clk+te} {vdd}  {15*t_clk} {vdd}  {15*t_clk+te} 0
+ {19*t_clk} 0  {19*t_clk+te} {vdd}  {23*t_clk} {vdd}  {23*t_clk+te} 0)

.csparam vdd_c      = {vdd}
.csparam iref_low_c = {iref_low}
.csparam tclk_c     = {t_clk}
.csparam sampled_c  = {MC_MM_SWITCH}

* ---------------------------------------------------------------- runs
* Each held current is kept as a string, since a new analysis hides the vectors of the last one.
.control
set num_threads=1
set tc_s = "$&tclk_c"

* D held high, then low
op
let i_pos = 1e9*i(vout)
set i_pos_s = "$&i_pos"
alter vd dc = 0
op
let i_neg = -1e9*i(vout)
let i_pos = $i_pos_s
set i_neg_s = "$&i_neg"
let mismatch = 100*(i_pos - i_neg)/((i_pos + i_neg)/2)
echo iref_pos_na = $&i_pos
echo iref_neg_na = $&i_neg
echo mismatch_pct = $&mismatch

* A mismatch sample is judged on mismatch_pct alone, so it stops after the operating points.
if sampled_c < 0.5

  * Toggles at 125 nA, 25 periods
  tran 10n 100u 0 100n
  let tc    = $tc_s
  let i_pos = $i_pos_s
  let i_neg = $i_neg_s
  let iout  = i(vout)
  let idd   = -i(vdd_ref)

  * Charge against the held currents
  * Every window holds as much time at D high as at D low, so its ideal charge is the held
  * currents' difference times half its length.
  meas tran q_alt  integ iout from=$&tc*1.5 to=$&tc*7.5
  meas tran q_k    integ iout from=$&tc*9   to=$&tc*25
  meas tran q_rise integ iout from=$&tc*3.5 to=$&tc*4.5
  meas tran q_fall integ iout from=$&tc*4.5 to=$&tc*5.5
  meas tran i_mean avg   idd  from=$&tc*1.5 to=$&tc*7.5
  let q_toggle    = 1e15*(q_alt  - 1e-9*(i_pos - i_neg)*3*tc)/6
  let q_toggle_k  = 1e15*(q_k    - 1e-9*(i_pos - i_neg)*8*tc)/4
  let q_rise_edge = 1e15*(q_rise - 1e-9*(i_pos - i_neg)*0.5*tc)
  let q_fall_edge = 1e15*(q_fall - 1e-9*(i_pos - i_neg)*0.5*tc)
  let i_mean_na   = 1e9*i_mean
  echo q_toggle_fc = $&q_toggle
  echo q_toggle_k_fc = $&q_toggle_k
  echo q_rise_fc = $&q_rise_edge
  echo q_fall_fc = $&q_fall_edge
  echo i_references_na = $&i_mean_na

  * 50 pA reference, D held
  alter iref dc = $&iref_low_c
  alter vd dc = $&vdd_c
  op
  let i_pos_low = 1e12*i(vout)
  set i_pos_low_s = "$&i_pos_low"
  alter vd dc = 0
  op
  let i_neg_low = -1e12*i(vout)
  set i_neg_low_s = "$&i_neg_low"

  * Toggles at 50 pA
  tran 10n 100u 0 100n
  let tc        = $tc_s
  let i_pos_low = $i_pos_low_s
  let i_neg_low = $i_neg_low_s
  let iout      = i(vout)
  meas tran q_alt_low  integ iout from=$&tc*1.5 to=$&tc*7.5
  meas tran q_k_low    integ iout from=$&tc*9   to=$&tc*25
  meas tran q_rise_low integ iout from=$&tc*3.5 to=$&tc*4.5
  meas tran q_fall_low integ iout from=$&tc*4.5 to=$&tc*5.5
  let q_toggle_low    = 1e15*(q_alt_low  - 1e-12*(i_pos_low - i_neg_low)*3*tc)/6
  let q_toggle_k_low  = 1e15*(q_k_low    - 1e-12*(i_pos_low - i_neg_low)*8*tc)/4
  let q_rise_low_edge = 1e15*(q_rise_low - 1e-12*(i_pos_low - i_neg_low)*0.5*tc)
  let q_fall_low_edge = 1e15*(q_fall_low - 1e-12*(i_pos_low - i_neg_low)*0.5*tc)
  echo iref_pos_low_pa = $&i_pos_low
  echo iref_neg_low_pa = $&i_neg_low
  echo q_toggle_low_fc = $&q_toggle_low
  echo q_toggle_k_low_fc = $&q_toggle_k_low
  echo q_rise_low_fc = $&q_rise_low_edge
  echo q_fall_low_fc = $&q_fall_low_edge
end
.endc
.end
