* comparator: delta_pos and delta_neg on a slow ramp and at the loop's slopes, decided at CLK
* bias + comparator + sampler. Three runs, each opening with a settling sweep (the threshold node may start
* anywhere): the slow triangle, then one probe ramp per slope and sense; a search at s1 = I_ref/C; one at
* s2 = (I_ref + 100 nA)/C. Waveforms and a manifest go to the run folder; the post script prints the figures.
.include conditions.sp
* gmin: the threshold nodes float between refreshes, and the default gmin would discharge them.
* chgtol and trtol: a latch node of a few fF flipped in one Newton step with the default step control (seen
* at tt on the set-reset latch and on the sampler), so every step is held to a tight charge error.
.options reltol=1e-4 abstol=1e-13 vntol=1e-6 gmin=1e-15 chgtol=1e-16 trtol=1

* Loop slopes at the steepest corner: highest I_ref into the bank's low-corner C (conditions).
.param slope1 = {iref_max/c_int_low}
.param slope2 = {(iref_max + iin_max)/c_int_low}
* Static slope 2 mV/us: under 0.5 mV of lag at the longest delay measured (printed as static_lag_mv).
.param slope0 = 2e3
.param a0 = 0.2
* Settling sweep: VIN to 0.3 V below AVDD, then to 0.3 V, then back to VREF; done at t_set.
.param v_edge = 0.3
.param t_set = 8u
* Static triangle about VREF: up to +a0, down to -a0, up to +a0 (the second rise is judged, the first printed).
.param ts1 = {t_set + a0/slope0}
.param ts2 = {ts1 + 2*a0/slope0}
.param ts3 = {ts2 + 2*a0/slope0}
* Probes, one rise and one fall per slope between VREF -/+ a_p, each after a ramp of the same slope as in the
* loop: they place the search. From +a_p: s1 down, s1 up (probe), s1 down (probe), s2 up, s2 down (probe), s2 up (probe).
.param a_p = 0.4
.param tp0 = {ts3 + 1u}
.param tp1 = {tp0 + 1u}
.param tp2 = {tp1 + 2*a_p/slope1}
.param tp3 = {tp2 + 2*a_p/slope1}
.param tp4 = {tp3 + 2*a_p/slope1}
.param tp5 = {tp4 + 2*a_p/slope2}
.param tp6 = {tp5 + 2*a_p/slope2}
.param tp7 = {tp6 + 2*a_p/slope2}
.param t_end0 = {tp7 + 2u}
* Search: n_search ramps a sense and slope; the edge steps by res_step/slope against OUT's crossing,
* from n_lo steps before it. res_step is the resolution in U (1.5 mV).
.param res_step = 1.5m
.param n_search = 4
.param n_lo = 2

.csparam vref_c = {vref}
.csparam vdd_c = {vdd}
.csparam tclk_c = {t_clk}
.csparam s0_c = {slope0}
.csparam s1_c = {slope1}
.csparam s2_c = {slope2}
.csparam ap_c = {a_p}
.csparam vedge_c = {v_edge}
.csparam tset_c = {t_set}
.csparam ts_c = {ts1}
.csparam ts2_c = {ts2}
.csparam ts3_c = {ts3}
.csparam tp1_c = {tp1}
.csparam tp2_c = {tp2}
.csparam tp3_c = {tp3}
.csparam tp4_c = {tp4}
.csparam tp5_c = {tp5}
.csparam tp6_c = {tp6}
.csparam tp7_c = {tp7}
.csparam tend0_c = {t_end0}
.csparam res_c = {res_step}
.csparam nsearch_c = {n_search}
.csparam nlo_c = {n_lo}

vdd avdd 0 {vdd}
ib avdd ibias {ibias}
xbias avdd 0 ibias vbp vcp vcn vbn vbnc vbpc bias
* VREF from an ideal source; VIN = VREF + v(vstat) + v(vsrch).
vref_src vref 0 {vref}
vstat va vref pwl(0 0 2u {vdd - v_edge - vref} 4u {v_edge - vref} 6u 0 {t_set} 0
+ {ts1} {a0} {ts2} {-a0} {ts3} {a0}
+ {tp0} {a_p} {tp1} {a_p} {tp2} {-a_p} {tp3} {a_p} {tp4} {-a_p} {tp5} {a_p} {tp6} {-a_p} {tp7} {a_p})
* The search's trapezoids; held at 0 in the first run, set by the control block from the probes.
vsrch vin va pulse(0 0 0 1u 1u 1u {t_clk})
* DSEL from conditions (bit k of dsel_code): 2 is DSEL1 high, DSEL0 low, the 100 mV setting.
vdsel0 dsel0 0 {vdd*(floor(dsel_code) - 2*floor(dsel_code/2))}
vdsel1 dsel1 0 {vdd*(floor(dsel_code/2) - 2*floor(dsel_code/4))}
xdut avdd 0 vin vref out dsel0 dsel1 vbnc vbpc comparator
* CLK at 1/t_clk, rising at t_clk/2 + k t_clk; RST high first, falling at t_clk/4 while CLK is low.
vclk clk 0 pulse(0 {vdd} {t_clk/2} 1n 1n {t_clk/2 - 1n} {t_clk})
vrst rst 0 pwl(0 {vdd} {t_clk/4} {vdd} {t_clk/4 + 10n} 0)
xsmp avdd 0 out clk rst d sampler

.control
set num_threads=1
let vmid = vdd_c/2
* Manifest for the post script: conditions, slopes, then one line per run, per judged window and per probe
* (probes place the search and give delays; no decision is sampled in run 1).
echo vref $&vref_c > comparator_cases.txt
echo vdd $&vdd_c >> comparator_cases.txt
echo t_clk $&tclk_c >> comparator_cases.txt
echo slope s0 $&s0_c >> comparator_cases.txt
echo slope s1 $&s1_c >> comparator_cases.txt
echo slope s2 $&s2_c >> comparator_cases.txt

* Run 1: settling sweep, slow triangle, probes; CLK held low, its first edge past the run's end (no decision
* is judged here, and each edge costs steps). Step limit by count: 1 us on the slow triangle.
let thalf = tclk_c/2
let thigh = tclk_c/2 - 1n
let toff = tend0_c + tclk_c
alter @vclk[pulse] = [ 0 0 $&toff 1n 1n $&thigh $&tclk_c ]
tran 10n $&tend0_c 0 1u
wrdata cmp_static_vin.txt v(vin)
wrdata cmp_static_out.txt v(out)
wrdata cmp_static_d.txt v(d)
wrdata cmp_static_clk.txt v(clk)
echo run static cmp_static_vin.txt cmp_static_out.txt cmp_static_d.txt cmp_static_clk.txt >> comparator_cases.txt
* Windows 50 ns inside each ramp (the manifest holds 6 digits).
let w0 = tset_c + 50n
let w1 = ts_c - 50n
echo window static s0 rise $&w0 $&w1 >> comparator_cases.txt
let w0 = ts_c + 50n
let w1 = ts2_c - 50n
echo window static s0 fall $&w0 $&w1 >> comparator_cases.txt
let w0 = ts2_c + 50n
let w1 = ts3_c - 50n
echo window static s0 rise $&w0 $&w1 >> comparator_cases.txt
let w0 = tp2_c + 50n
let w1 = tp3_c - 50n
echo probe static s1 rise $&w0 $&w1 >> comparator_cases.txt
let w0 = tp3_c + 50n
let w1 = tp4_c - 50n
echo probe static s1 fall $&w0 $&w1 >> comparator_cases.txt
let w0 = tp5_c + 50n
let w1 = tp6_c - 50n
echo probe static s2 fall $&w0 $&w1 >> comparator_cases.txt
let w0 = tp6_c + 50n
let w1 = tp7_c - 50n
echo probe static s2 rise $&w0 $&w1 >> comparator_cases.txt

* VIN - VREF where OUT first crosses mid-supply on each probe ramp (a probe without a crossing voids the run).
meas tran to_r1 when v(out)=$&vmid cross=1 from=$&tp2_c to=$&tp3_c
meas tran to_f1 when v(out)=$&vmid cross=1 from=$&tp3_c to=$&tp4_c
meas tran to_f2 when v(out)=$&vmid cross=1 from=$&tp5_c to=$&tp6_c
meas tran to_r2 when v(out)=$&vmid cross=1 from=$&tp6_c to=$&tp7_c
let u_r1 = -ap_c + s1_c*(to_r1 - tp2_c)
let u_f1 = ap_c - s1_c*(to_f1 - tp3_c)
let u_f2 = ap_c - s2_c*(to_f2 - tp5_c)
let u_r2 = -ap_c + s2_c*(to_r2 - tp6_c)
* Held as text: the next runs make new plots, and the const plot holds what the search needs.
set ur1 = $&u_r1
set uf1 = $&u_f1
set ur2 = $&u_r2
set uf2 = $&u_f2

* Runs 2 and 3: the search at s1, then at s2. Each cycle of the pulse is a rise and a fall at the
* slope between VREF -/+ a_s; the period is m t_clk less one step dt, so each cycle's ramps come dt
* earlier against the fixed CLK and the edge steps by dt after OUT's crossing, from -n_lo dt on.
foreach k 1 2
  setplot const
  if $k = 1
    let sl = s1_c
    let ur = $ur1
    let uf = $uf1
  else
    let sl = s2_c
    let ur = $ur2
    let uf = $uf2
  end
  let dt = res_c/sl
  let x0 = -nlo_c*dt
  * Amplitude: past both probe crossings by 20 mV; the ramp time tr = j t_clk - 150 ns.
  let need = 0.02 + abs(ur)
  if abs(uf) > abs(ur)
    let need = 0.02 + abs(uf)
  end
  let j = ceil((2*need/sl + 150n)/tclk_c)
  let tr = j*tclk_c - 150n
  let as = sl*tr/2
  let v2 = 2*as
  * Ramp start to OUT's crossing, each sense (the probes' U, from -a_s).
  let o_r = (as + ur)/sl
  let o_f = (as - uf)/sl
  * Flat top: the fall's edge falls on a CLK edge too; at least 50 ns.
  let pw = 150n + o_r - o_f
  while pw < 50n
    let pw = pw + tclk_c
  end
  let m = ceil((2*tr + pw + dt)/tclk_c)
  let per = m*tclk_c - dt
  * First rising candidate edge: the first CLK edge after the settling sweep and the ramp's lead-in.
  let kk = ceil((tset_c + o_r + x0 - tclk_c/2)/tclk_c)
  let e0 = tclk_c/2 + kk*tclk_c
  let td = e0 - o_r - x0
  let tend = td + nsearch_c*per + tclk_c
  let lo = -as
  let vh = vdd_c - vedge_c - vref_c
  let vl = vedge_c - vref_c
  alter @vstat[pwl] = [ 0 0 2u $&vh 4u $&vl 6u $&lo ]
  alter @vsrch[pulse] = [ 0 $&v2 $&td $&tr $&tr $&pw $&per ]
  alter @vclk[pulse] = [ 0 $&vdd_c $&thalf 1n 1n $&thigh $&tclk_c ]
  * Step limit by count: 20 a period between edges.
  tran 10n $&tend 0 200n
  wrdata cmp_s{$k}_vin.txt v(vin)
  wrdata cmp_s{$k}_out.txt v(out)
  wrdata cmp_s{$k}_d.txt v(d)
  wrdata cmp_s{$k}_clk.txt v(clk)
  echo run s$k cmp_s{$k}_vin.txt cmp_s{$k}_out.txt cmp_s{$k}_d.txt cmp_s{$k}_clk.txt >> comparator_cases.txt
  echo step s$k $&dt >> comparator_cases.txt
  let i = 0
  while i < nsearch_c
    let t0 = td + i*per
    let w0 = t0 + 50n
    let w1 = t0 + tr - 50n
    echo window s$k s$k rise $&w0 $&w1 >> comparator_cases.txt
    let w0 = t0 + tr + pw + 50n
    let w1 = t0 + 2*tr + pw - 50n
    echo window s$k s$k fall $&w0 $&w1 >> comparator_cases.txt
    let i = i + 1
  end
end
.endc
.end
