* comparator: delta_pos and delta_neg on a slow ramp and at the loop's slopes, decided at CLK
* ------------------------------------------------------------------------------------------------
* comparator.sp: hysteresis thresholds, slow and at the loop's slopes
* ------------------------------------------------------------------------------------------------
.include conditions.sp

* The threshold nodes float between refreshes, and the default gmin would discharge them. chgtol 1e-15: a
* threshold node keeps its charge on a MIM capacitor, and with the default the slow threshold at ff_3v6_125
* on the schematic read 2 mV low (82.7 against 84.8 mV). trtol=1: with the default step control the
* set-reset latch flipped in one Newton step (seen at tt on the schematic). Gear at reltol 5e-4 gave every
* threshold within 0.04 mV of trapezoidal at 1e-4, at tt after extraction and at fs_3v6_125 on the schematic,
* for four fifths of the time points. Trapezoidal at 5e-4 rang on D for one step as OUT fell at fs_3v6_125,
* which read as a sampler that did not hold.
.options method=gear reltol=5e-4 abstol=1e-13 vntol=1e-6 gmin=1e-15 chgtol=1e-15 trtol=1

* ---------------------------------------------------------------- stimulus
* Loop slopes at the steepest corner: highest I_ref into the bank's low-corner C.
.param slope1 = {iref_max/c_int_low}
.param slope2 = {(iref_max + iin_max)/c_int_low}
* Static slope 2 mV/us: about 1.4 mV of lag at the longest delay (printed as static_lag_mv).
.param slope0 = 2e3
.param a0     = 0.2

* Settling sweep in each run. The threshold nodes may start anywhere, so VIN starts at 0.3 V, goes to 0.3 V
* below AVDD, back to 0.3 V and to VCM by t_set. Run 1 then rises to +a_p at slope2 and holds until tb1.
* Starting at VCM instead, OUT toggled six times in the first half microsecond, a quarter of the run.
.param v_edge = 0.3
.param t_set  = 8u
.param a_p    = 0.4
.param t_a    = {t_set + a_p/slope2}
.param tb1    = {t_a + 5u}

* Ramp block at the loop's slopes between VCM -/+ a_p, each ramp after one of the same slope in the other
* sense, in the order s1 down, s1 up, s1 down, s2 up, s2 down, s2 up. The last two of each slope are judged.
.param t_s1 = {2*a_p/slope1}
.param t_s2 = {2*a_p/slope2}
.param tq1  = {tb1 + t_s1}
.param tq2  = {tq1 + t_s1}
.param tq3  = {tq2 + t_s1}
.param tq4  = {tq3 + t_s2}
.param tq5  = {tq4 + t_s2}
.param tq6  = {tq5 + t_s2}

* Run 2, slow triangle: up to +a0, down to -a0, up to +a0. The first rise is printed, the fall and the
* second rise judged. Each segment is slow end to end: a threshold node droops while it floats, and
* crossing the middle faster raised the lowest slow threshold by 0.9 mV (ff_3v6_125 after extraction).
.param ts1   = {t_set + a0/slope0}
.param ts2   = {ts1 + 2*a0/slope0}
.param ts3   = {ts2 + 2*a0/slope0}

* Each run goes on in blocks of a fixed count of time points and stops at the end of a block that
* leaves it short of its schedule, whatever the comparator does: 20 us after the first 3000 points and
* 20 us more after each further 2000. The good runs of the 17 corners and 40 samples took 1600 to 6800
* points and kept 2.3 times ahead of the schedule. A comparator that oscillates at VCM took 6000 points
* to reach 6.8 us, stops after the first block, and a window it did not reach reads as no threshold.
.param steps_first = 3000
.param time_first  = 20u
.param steps_block = 2000
.param time_block  = 20u

* ---------------------------------------------------------------- search
* Four samplers decide each judged ramp, clocked at OUT's own crossing plus (k - 1 - n_lo) steps of
* res_step/slope, res_step being the resolution in U (1.5 mV). A step before the crossing can't come
* from OUT itself, so the samplers read OUT delayed by d_line and their clocks come d_line later too.
.param res_step = 1.5m
.param n_lo     = 1
.param dt1      = {res_step/slope1}
.param dt2      = {res_step/slope2}
.param d_line   = {3*dt1}
.param base1    = {d_line - (1 + n_lo)*dt1}
.param base2    = {d_line - (1 + n_lo)*dt2}
.param w_clk    = {t_clk/2}

.csparam vcm_c   = {vcm}
.csparam vdd_c   = {vdd}
.csparam tclk_c  = {t_clk}
.csparam s0_c    = {slope0}
.csparam s1_c    = {slope1}
.csparam s2_c    = {slope2}
.csparam tb1_c   = {tb1}
.csparam tq1_c   = {tq1}
.csparam tq2_c   = {tq2}
.csparam tq3_c   = {tq3}
.csparam tq4_c   = {tq4}
.csparam tq5_c   = {tq5}
.csparam tq6_c   = {tq6}
.csparam a0_c    = {a0}
.csparam vedge_c = {v_edge}
.csparam tset_c  = {t_set}
.csparam ts1_c   = {ts1}
.csparam ts2_c   = {ts2}
.csparam ts3_c   = {ts3}
.csparam dt1_c   = {dt1}
.csparam dt2_c   = {dt2}
.csparam nlo_c   = {n_lo}
.csparam dline_c = {d_line}
.csparam ap_c    = {a_p}
.csparam nfirst_c = {steps_first}
.csparam tfirst_c = {time_first}
.csparam nblock_c = {steps_block}
.csparam tblock_c = {time_block}

* ---------------------------------------------------------------- circuit
* One supply each for the bias, the comparator, the measured sampler and the rest, so that the
* comparator and one sampler are measured alone.
vdd_bias avdd_bias 0 {vdd}
vdd_cmp  avdd      0 {vdd}
vdd_smp  avdd_smp  0 {vdd}
vdd_bank avdd_bank 0 {vdd}
ib avdd_bias ibias {ibias}
xbias avdd_bias 0 ibias vbp vcp vcn vbn vbnc vbpc bias

* VCM from an ideal source. VIN is VCM + v(vstat), here run 1's.
vcm_src vcm 0 {vcm}
vstat vin vcm pwl(0 {v_edge - vcm} 2u {vdd - v_edge - vcm} 4u {v_edge - vcm} 6u 0 {t_set} 0 {t_a} {a_p}
+ {tb1} {a_p} {tq1} {-a_p} {tq2} {a_p} {tq3} {-a_p} {tq4} {a_p} {tq5} {-a_p} {tq6} {a_p})

* DSEL from conditions (bit k of dsel_code): 2 is DSEL1 high, DSEL0 low, the 100 mV setting.
vdsel0 dsel0 0 {vdd*(floor(dsel_code) - 2*floor(dsel_code/2))}
vdsel1 dsel1 0 {vdd*(floor(dsel_code/2) - 2*floor(dsel_code/4))}
xdut avdd 0 vin vcm out dsel0 dsel1 vbnc vbpc rst comparator

* The loop's own sampler, the only load on OUT. Its CLK stays low, the master following OUT.
* RST resets the comparator and the sampler for the first quarter period.
vrst  rst  0 pwl(0 {vdd} {t_clk/4} {vdd} {t_clk/4 + 10n} 0)
vclk0 clk0 0 0
xsmp avdd_bank 0 out clk0 rst d0 sampler

* OUT delayed by d_line and redrawn rail to rail with 2 ns edges. A lossless line gave the true shape but
* took sub-ns steps at each edge and cost half the run again.
alate  out_d late_d line_delay
aredraw [late_d] [out_late] redraw
.model line_delay d_buffer(rise_delay={d_line} fall_delay={d_line})
.model redraw     dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)

* OUT's crossings in the event domain, and a gate over the judged ramps of each slope.
aout [out] [out_d] mid_supply
ven1 en1 0 pwl(0 0 {tq1} 0 {tq1 + 1n} 1 {tq3} 1 {tq3 + 1n} 0)
ven2 en2 0 pwl(0 0 {tq4} 0 {tq4 + 1n} 1 {tq6} 1 {tq6 + 1n} 0)
aen [en1 en2] [en1_d en2_d] half_volt
.model mid_supply adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
.model half_volt  adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1n fall_delay=1n)

* A pulse t_clk/2 wide after each crossing of OUT, base1 or base2 later, on the judged ramps only.
abase1 out_d lead1 late_s1
aend1  out_d tail1 end_s1
axor1  [lead1 tail1] p1 pulse
aand1  [p1 en1_d] g1 gate
abase2 out_d lead2 late_s2
aend2  out_d tail2 end_s2
axor2  [lead2 tail2] p2 pulse
aand2  [p2 en2_d] g2 gate
.model late_s1 d_buffer(rise_delay={base1} fall_delay={base1})
.model end_s1  d_buffer(rise_delay={base1 + w_clk} fall_delay={base1 + w_clk})
.model late_s2 d_buffer(rise_delay={base2} fall_delay={base2})
.model end_s2  d_buffer(rise_delay={base2 + w_clk} fall_delay={base2 + w_clk})
.model pulse   d_xor(rise_delay=1n fall_delay=1n)
.model gate    d_and(rise_delay=1n fall_delay=1n)
.model merge   d_or(rise_delay=1n fall_delay=1n)
.model clock   dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* Sampler k's CLK: the gated pulses k steps of its slope later.
ak1s1 g1 c1s1 step1_s1
ak1s2 g2 c1s2 step1_s2
aor1  [c1s1 c1s2] k1 merge
ack1  [k1] [clk1] clock
ak2s1 g1 c2s1 step2_s1
ak2s2 g2 c2s2 step2_s2
aor2  [c2s1 c2s2] k2 merge
ack2  [k2] [clk2] clock
ak3s1 g1 c3s1 step3_s1
ak3s2 g2 c3s2 step3_s2
aor3  [c3s1 c3s2] k3 merge
ack3  [k3] [clk3] clock
ak4s1 g1 c4s1 step4_s1
ak4s2 g2 c4s2 step4_s2
aor4  [c4s1 c4s2] k4 merge
ack4  [k4] [clk4] clock
.model step1_s1 d_buffer(rise_delay={1*dt1} fall_delay={1*dt1})
.model step1_s2 d_buffer(rise_delay={1*dt2} fall_delay={1*dt2})
.model step2_s1 d_buffer(rise_delay={2*dt1} fall_delay={2*dt1})
.model step2_s2 d_buffer(rise_delay={2*dt2} fall_delay={2*dt2})
.model step3_s1 d_buffer(rise_delay={3*dt1} fall_delay={3*dt1})
.model step3_s2 d_buffer(rise_delay={3*dt2} fall_delay={3*dt2})
.model step4_s1 d_buffer(rise_delay={4*dt1} fall_delay={4*dt1})
.model step4_s2 d_buffer(rise_delay={4*dt2} fall_delay={4*dt2})

* The bank on the late copy. Samplers 1 to 3 are event-domain flip-flops: as sampler cells they doubled
* the cost of run 1 and gave the same thresholds to 1 uV at tt after extraction. Sampler 4 is the cell,
* always after the crossing, on a supply of its own.
abank1 late_d k1 null null q1 nq1 flip_flop
abank2 late_d k2 null null q2 nq2 flip_flop
abank3 late_d k3 null null q3 nq3 flip_flop
adraw  [q1 q2 q3] [d1 d2 d3] clock
.model flip_flop d_dff(clk_delay=1n set_delay=1n reset_delay=1n ic=0)
xbank4 avdd_smp  0 out_late clk4 rst d4 sampler

.control
set num_threads=1

* ---------------------------------------------------------------- run 1: ramps at the loop's slopes
* Time step at most 200 ns. With 1 us the latch flipped inside one long step on a s1 fall at tt after
* extraction, 15 mV before its time.
let tend = tq6_c + tclk_c
let k = 0
let n_stop = nfirst_c
stop after $&n_stop
tran 10n $&tend 0 200n
let t_last = time[length(time) - 1]
while t_last < tend and t_last >= tfirst_c + k*tblock_c
  let k = k + 1
  let n_stop = nfirst_c + k*nblock_c
  delete all
  stop after $&n_stop
  resume
  let t_last = time[length(time) - 1]
end
delete all

echo vcm $&vcm_c > comparator_cases.txt
echo vdd $&vdd_c >> comparator_cases.txt
echo t_clk $&tclk_c >> comparator_cases.txt
echo slope s0 $&s0_c >> comparator_cases.txt
echo slope s1 $&s1_c >> comparator_cases.txt
echo slope s2 $&s2_c >> comparator_cases.txt
wrdata cmp_loop_vin.txt v(vin)
wrdata cmp_loop_out.txt v(out)
wrdata cmp_loop_d0.txt v(d0)
wrdata cmp_loop_clk0.txt v(clk0)
echo run loop cmp_loop_vin.txt cmp_loop_out.txt cmp_loop_d0.txt cmp_loop_clk0.txt >> comparator_cases.txt
echo steps loop $&n_stop >> comparator_cases.txt
foreach k 1 2 3 4
  wrdata cmp_loop_d{$k}.txt v(d{$k})
  wrdata cmp_loop_clk{$k}.txt v(clk{$k})
  echo sampler loop cmp_loop_d{$k}.txt cmp_loop_clk{$k}.txt $&dline_c >> comparator_cases.txt
end
echo step s1 $&dt1_c >> comparator_cases.txt
echo step s2 $&dt2_c >> comparator_cases.txt

* Windows 50 ns inside each ramp, each with U at its end.
let w0 = tq1_c + 50n
let w1 = tq2_c - 50n
let u1 = ap_c - 50n*s1_c
echo window loop s1 rise $&w0 $&w1 $&u1 >> comparator_cases.txt
let w0 = tq2_c + 50n
let w1 = tq3_c - 50n
echo window loop s1 fall $&w0 $&w1 $&u1 >> comparator_cases.txt
let w0 = tq4_c + 50n
let w1 = tq5_c - 50n
let u1 = ap_c - 50n*s2_c
echo window loop s2 fall $&w0 $&w1 $&u1 >> comparator_cases.txt
let w0 = tq5_c + 50n
let w1 = tq6_c - 50n
echo window loop s2 rise $&w0 $&w1 $&u1 >> comparator_cases.txt

* Supply currents as waveforms. The post script takes the comparator's mean over the ramps, and the
* sampler's over one period about each rising edge of its clock.
wrdata cmp_loop_icmp.txt i(vdd_cmp)
wrdata cmp_loop_ismp.txt i(vdd_smp)
let t0 = tb1_c
let t1 = tq6_c
echo current comparator loop cmp_loop_icmp.txt $&t0 $&t1 >> comparator_cases.txt
echo current sampler loop cmp_loop_ismp.txt cmp_loop_clk4.txt >> comparator_cases.txt

* ---------------------------------------------------------------- run 2: slow triangle
* Time step at most 1 us, 2 mV of VIN. XSPICE keeps its event state from one run to the next, so the
* circuit is reset first. The samplers are not clocked: their gates stay shut.
reset
let vh = vdd_c - vedge_c - vcm_c
let vl = vedge_c - vcm_c
let a0 = a0_c
let am = -a0_c
alter @vstat[pwl] = [ 0 $&vl 2u $&vh 4u $&vl 6u 0 $&tset_c 0 $&ts1_c $&a0 $&ts2_c $&am $&ts3_c $&a0 ]
alter @ven1[pwl] = [ 0 0 1 0 ]
alter @ven2[pwl] = [ 0 0 1 0 ]
let tend = ts3_c + 2u
let k = 0
let n_stop = nfirst_c
stop after $&n_stop
tran 10n $&tend 0 1u
let t_last = time[length(time) - 1]
while t_last < tend and t_last >= tfirst_c + k*tblock_c
  let k = k + 1
  let n_stop = nfirst_c + k*nblock_c
  delete all
  stop after $&n_stop
  resume
  let t_last = time[length(time) - 1]
end
delete all
wrdata cmp_slow_vin.txt v(vin)
wrdata cmp_slow_out.txt v(out)
wrdata cmp_slow_d0.txt v(d0)
wrdata cmp_slow_clk0.txt v(clk0)
echo run slow cmp_slow_vin.txt cmp_slow_out.txt cmp_slow_d0.txt cmp_slow_clk0.txt >> comparator_cases.txt
echo steps slow $&n_stop >> comparator_cases.txt
let w0 = tset_c + 50n
let w1 = ts1_c - 50n
let u1 = a0_c - 50n*s0_c
echo window slow s0 rise $&w0 $&w1 $&u1 >> comparator_cases.txt
let w0 = ts1_c + 50n
let w1 = ts2_c - 50n
echo window slow s0 fall $&w0 $&w1 $&u1 >> comparator_cases.txt
let w0 = ts2_c + 50n
let w1 = ts3_c - 50n
echo window slow s0 rise $&w0 $&w1 $&u1 >> comparator_cases.txt
.endc
.end
