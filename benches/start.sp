* start: the channel from power-up through the sequencer's reset and start
* ------------------------------------------------------------------------------------------------
* start.sp: comparator flips and AVDD current after the sequencer's own start
* ------------------------------------------------------------------------------------------------
.include conditions.sp

* The comparator's threshold nodes float between refreshes, so this bench keeps the comparator
* bench's settings: a small gmin and chgtol, Gear at reltol 5e-4, and trtol=1.
.options method=gear reltol=5e-4 abstol=1e-13 vntol=1e-6 gmin=1e-15 chgtol=1e-15 trtol=1

* Input current into IIN in nA, one value a run
.param iin_na = -100

* Periods of the run, a count not a time
* SYNC rose 11 and 12 periods into the run at fs_3v0_125, after the power-on, the reset and the
* start, so 80 left 68 and 67 synchronous periods. The post script fails below 60.
.param n_periods = 80
.csparam iin_c  = {iin_na}
.csparam vdd_c  = {vdd}
.csparam tclk_c = {t_clk}
.csparam nrun_c = {n_periods}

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

* Clock
vclk clk 0 pulse(0 {vdd} {t_clk} 1n 1n {t_clk/2 - 1n} {t_clk})

* Sequencer in co-simulation
* rtl/sequencer.v with request held high, built by make cosim. The co-simulation's outputs are low
* at the operating point, and its first events arrive after the first analog step, so RST starts to
* rise about 2 ns into the run and ngspice warns of an impossible delay. The clock's bridge has no
* unknown band, since 0 to x to 1 would be two rising edges in Verilog. A D stuck between the
* thresholds of its bridge reads as x, and the sequencer then ends with SYNC low.
.model control      d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/channel_control.vvp"]
.model clock_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model logic_bridge adc_bridge(in_low={vdd/3} in_high={2*vdd/3})
.model drive_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10n t_fall=10n)
aclock    [clk]                            [clock_digital]              clock_bridge
adecision [d]                              [decision_digital]           logic_bridge
acontrol  [clock_digital decision_digital] [reset_digital sync_digital] control
adrive    [reset_digital sync_digital]     [rst sync]                   drive_bridge

* Electrode
* The solution side is driven so that the DC current into IIN is the run's.
vref_src vref_ideal 0        {vref}
rvref    vref_ideal vref_pin {r_vref}
cpad     iin        0        {c_pad}
rsol     iin        el       {r_sol}
cdl      el         sol      {c_dl}
rct      el         sol      {r_ct}
vsol     sol        0        {vref + iin_na*1e-9*(r_sol + r_ct)}

* ---------------------------------------------------------------- run
.control
set num_threads=1
set wr_singlescale

* One transient only: the co-simulation's Verilog runs once in each ngspice process.
let t_end  = nrun_c*tclk_c
let t_step = tclk_c/25
save v(xdut.decision) v(xdut.out) v(vcm) v(sync) v(clk) v(d) i(vdd)
tran $&t_step $&t_end 0 $&t_step

* Waveforms and manifest for the post script
wrdata start_wave.txt v(xdut.decision) v(xdut.out) v(vcm) v(sync) v(clk) v(d) i(vdd)
echo vdd $&vdd_c > start_run.txt
echo t_clk $&tclk_c >> start_run.txt
echo run_periods $&nrun_c >> start_run.txt
echo iin_na $&iin_c >> start_run.txt
echo columns time decision u vcm sync clk d i_vdd >> start_run.txt
echo waveform start_wave.txt >> start_run.txt
.endc
.end
