* references_edge: charge of one rising and one falling edge of D, fine steps
* ------------------------------------------------------------------------------------------------
* references_edge.sp: second simulation of the charge each toggle moves
* ------------------------------------------------------------------------------------------------
.include conditions.sp
.options reltol=1e-6 abstol=1e-18 gmin=1e-15 chgtol=1e-19 method=gear

* ---------------------------------------------------------------- circuit
vdd_ref avdd_ref 0 {vdd}
iref    avdd_ref iref {iref}
xdut    avdd_ref 0 iref d vcm out references
vcm     vcm 0 {vcm}
vout    out 0 {vcm}

* One rise at 2 us and one fall at 6 us, 10 ns each
vd d 0 pwl(0 0  2u 0  {2u+10n} {vdd}  6u {vdd}  {6u+10n} 0)

* ---------------------------------------------------------------- run
* The held currents come from the run itself, each from the last microsecond before an edge. Steps
* of at most 1 ns from 1 us before the first edge to 1 us after the last.
.control
set num_threads=1
tran 1n 9u 0 1n
let iout = i(vout)
meas tran i_low  avg iout from=1u to=2u
meas tran i_high avg iout from=5u to=6u
meas tran i_end  avg iout from=8u to=9u
meas tran q_up   integ iout from=1u to=3u
meas tran q_down integ iout from=5u to=7u
let q_rise = 1e15*(q_up - (i_low + i_high)*1u)
let q_fall = 1e15*(q_down - (i_high + i_end)*1u)
let q_toggle = (q_rise + q_fall)/2
echo edge_rise_fc = $&q_rise
echo edge_fall_fc = $&q_fall
echo edge_toggle_fc = $&q_toggle
.endc
.end
