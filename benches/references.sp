* references: mismatch of the two reference currents, and the charge each toggle of D moves
.include conditions.sp
.options reltol=1e-5 abstol=1e-17 gmin=1e-15 chgtol=1e-18 method=gear

vdd_ref  avdd_ref  0 {vdd}
vdd_bias avdd_bias 0 {vdd}
ib   avdd_bias ibias {ibias}
iref avdd_ref  iref  {iref}
xbias avdd_bias 0 ibias vbp vcp vcn vbn vbnc vbpc bias
xdut  avdd_ref  0 iref d vcm out references
vcm  vcm 0 {vref}
vout out 0 {vref}
* D: held for the two operating points, then toggled at the period ends 2 to 7 (alternating), then
* at 11, 15, 19 and 23 (one toggle in four periods). Each edge takes 10 ns, as the sampler's does.
.param te = 10n
vd   d   0 dc {vdd} pwl(0 0  {2*t_clk} 0  {2*t_clk+te} {vdd}  {3*t_clk} {vdd}  {3*t_clk+te} 0
+ {4*t_clk} 0  {4*t_clk+te} {vdd}  {5*t_clk} {vdd}  {5*t_clk+te} 0  {6*t_clk} 0  {6*t_clk+te} {vdd}
+ {7*t_clk} {vdd}  {7*t_clk+te} 0  {11*t_clk} 0  {11*t_clk+te} {vdd}  {15*t_clk} {vdd}  {15*t_clk+te} 0
+ {19*t_clk} 0  {19*t_clk+te} {vdd}  {23*t_clk} {vdd}  {23*t_clk+te} 0)
.csparam vdd_c      = {vdd}
.csparam iref_c     = {iref}
.csparam iref_low_c = {iref_low}
.csparam tclk_c     = {t_clk}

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

* Charge into OUT against the held currents: six toggles alternating, then four at one in four periods
tran 10n 100u 0 100n
let tc = $tc_s
let i_pos = $i_pos_s
let i_neg = $i_neg_s
let iout = i(vout)
let idd = -i(vdd_ref)
meas tran q_alt integ iout from=$&tc*1.5 to=$&tc*7.5
meas tran q_k integ iout from=$&tc*9 to=$&tc*25
meas tran i_mean avg idd from=$&tc*1.5 to=$&tc*7.5
let q_toggle = 1e15*(q_alt - 1e-9*(i_pos - i_neg)*3*tc)/6
let q_toggle_k = 1e15*(q_k - 1e-9*(i_pos - i_neg)*8*tc)/4
let i_ref_mean = 1e9*i_mean
echo q_toggle_fc = $&q_toggle
echo q_toggle_k_fc = $&q_toggle_k
echo i_references_na = $&i_ref_mean

* The same at the 50 pA reference
alter iref dc = $&iref_low_c
alter vd dc = $&vdd_c
op
let i_pos_low = 1e12*i(vout)
set i_pos_low_s = "$&i_pos_low"
alter vd dc = 0
op
let i_neg_low = -1e12*i(vout)
set i_neg_low_s = "$&i_neg_low"
tran 10n 100u 0 100n
let tc = $tc_s
let i_pos_low = $i_pos_low_s
let i_neg_low = $i_neg_low_s
let iout = i(vout)
meas tran q_alt_low integ iout from=$&tc*1.5 to=$&tc*7.5
meas tran q_k_low integ iout from=$&tc*9 to=$&tc*25
let q_toggle_low = 1e15*(q_alt_low - 1e-12*(i_pos_low - i_neg_low)*3*tc)/6
let q_toggle_k_low = 1e15*(q_k_low - 1e-12*(i_pos_low - i_neg_low)*8*tc)/4
echo iref_pos_low_pa = $&i_pos_low
echo iref_neg_low_pa = $&i_neg_low
echo q_toggle_low_fc = $&q_toggle_low
echo q_toggle_k_low_fc = $&q_toggle_k_low
.endc
.end
