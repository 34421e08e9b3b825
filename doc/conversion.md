# conversion: design note

A conversion of the channel is run by the sequencer, counted by the counter and predicted by the
conversion model. This note covers the parts built so far: the sequencer and counter in
behavioural Verilog (rtl/), and the model with its DNL search (blueprint_cells.model). The dnl
bench that feeds the model from the extracted blocks, and the carry and sweep benches that run the
sequencer on the transistor-level channel, are not built yet (section 6). Each figure below names
the run that made it (section 7).

## 1. Sequence

The sequencer drives the channel's RST and SYNC from CLK and reads D. The phases of one conversion
are given in the table below.

| phase | RST | SYNC | ends | counted |
|---|---|---|---|---|
| idle | high | low | a conversion is requested | no |
| reset | high | low | after 4 periods, the counter preset to P | no |
| start | low | low | the first fall of D | no |
| synchronous | low | high | after N periods | every period |
| compensation | low | low | the first fall of D | every period, the fall's included |
| finished | high | low | after one period, the code loaded for shifting out | no |

After finished the sequencer goes back to idle, or straight to reset if another conversion is
requested, so conversions may run back to back.

RST changes on the falling edge of CLK, as the sampler takes its master's value at once if RST
falls while CLK is high. The first start period is then half in reset, and its decision is taken
as the -1 that RST holds. A start or compensation that does not end within 8192 periods ends there
with the error flag set. An undriven D sets the flag too.

RST resets the comparator as well as the integrator and the sampler. While it is high both
threshold nodes sit on VCM, and when it falls the upper one is kicked as after a fall of OUT, so
every start phase begins from the same comparator state (comparator design note, section 1).

A fall of D is D low at one edge after D high at the edge before. In compensation the decision
before the first period is D_N, the last synchronous one, so a fall at the edge that closes the
synchronous step ends nothing. Both ends of a conversion then sit on the same falling threshold.

## 2. Code

The counter is preset to P at reset and counts +1 for D high and -1 for D low in each counted
period. The code is P + sum D_n + sum D*_n, offset binary, in 16 bits. On the finishing period it
is copied into a shift register with serial in and out, so counters daisy-chain and the next
conversion counts while the last code shifts out. The model uses the same definition.

N and P are set once in benches/conditions.sp and as the RTL's defaults, N = 664 and P = 640.
tests/test_rtl.py holds the two equal.

## 3. Model

blueprint_cells.model runs the recursions of the semi-synchronous paper on x = U - VCM. Current
into the summing node makes x fall. D = +1 pushes I_ref+ in and D = -1 draws I_ref- out.

- Synchronous step (equation 1): x_n = x_(n-1) - (g_buf i_in + I_ref(D_n)) T / C.
- Compensation step (equation 6): x*_n = x*_(n-1) - I_ref(D*_n) T / C.
- Decision (equation 2 with two thresholds): D flips at an edge only once x has crossed the far
  threshold, above delta_pos with D = -1 or below -delta_neg with D = +1.
- Finite gain: each period is solved from C (1 + 1/A) dx/dt = -I - g_sum x / A, which leaks x
  toward zero by exp(-a T) a period, a = g_sum / (C (A + 1)).
- Switching charge: q_rise or q_fall enters the summing node at each toggle of D, and the buffer's
  kick at each toggle while the input is connected.
- Start: from x = 0 with D = -1, the references alone run until D falls.

i_in is the electrode's current into IIN, so the code falls as it rises. A conductance g_sum at
the summing node is needed for any leak: with a current input and no conductance, finite gain only
scales C by 1 + 1/A.

The model's parameters are given in the table below, with the bench that will measure each.

| parameter | what | measured by |
|---|---|---|
| i_ref_pos, i_ref_neg | the two reference currents | references bench |
| delta_pos, delta_neg | the thresholds as the loop sees them | comparator bench |
| c_int, t_clk | the integrating capacitor at the cap code, the clock period | dnl bench, conditions |
| gain_db, g_sum | the amplifier's gain over the window, the summing node's conductance | integrator bench, dnl bench |
| q_rise, q_fall | the references' charge per toggle | references bench |
| kick_rise, kick_fall, buffer_gain | the buffer's kick per toggle and its transfer | buffer bench |
| n_sync, p_preset | N and P | conditions |

## 4. Transitions and DNL

Every code transition over +/-100 nA is found by bisection between inputs whose codes differ by
exactly one, wider gaps split first, so no code is stepped over. Only the codes whose two
transitions both lie inside +/-100 nA count. One LSB is their mean width, so a range that cuts an
end code anywhere leaves an ideal converter near zero. dnl_max_lsb is the largest |width - 1 LSB|
over those codes, and codes counts them.

The table below gives the ideal model's figures with N = 664 and P = 640 (run M0).

| I_ref | codes | dnl_max_lsb | end codes over +/-100 nA |
|---|---|---|---|
| 124.4 nA | 1067 | 0.000000 | 106 to 1174 |
| 125 nA | 1061 | 0.000000 | 109 to 1171 |
| 127.2 nA | 1043 | 0.000000 | 118 to 1162 |

At 124.4 and 127.2 nA, the lowest and highest reference of the references bench's samples, N and
P meet the four bounds: at least 1024 codes over +/-100 nA, codes 256, 512 and 768 inside it, no
code outside 0 to 65535, and a conversion of at most about 700 periods (679 at 124.4 nA).

## 5. Tests

The table below gives what holds each part.

| part | held by |
|---|---|
| sequencer and counter | rtl/tests/tb_*.v under `make rtl-test`: scripted conversions against hand counts, a start with D changed at reset, D stuck high, low and undriven, back-to-back conversions, two daisy-chained counters shifted out |
| the RTL benches' runner | tests/test_rtl.py: a wrong expected code, a sequencer that counts D in reset, an uncounted last compensation period, RST released while CLK is high, a garbled, silent or missing bench and a missing simulator each fail |
| the model | tests/test_model.py: a code with ideal parameters against the count worked out in the test, swapped references and swapped thresholds against that count, refused parameters |
| the DNL search | tests/test_model.py: end codes cut to 0.1 and 0.9 LSB read near zero, a code of 0.04 LSB found, 0.51 and 0.49 LSB either side of the limit, unequal widths in both orders |
| N and P | tests/test_model.py: each of the four bounds met by N = 664, P = 640 and failed just past it (N = 651, P = 777, P = 533, N = 686) |
| model against RTL | rtl/tests/tb_replay.v and tests/test_model_rtl.py: the ideal model's decisions at -100, -37.5, 0, +62.5 and +100 nA replayed edge by edge into the sequencer and counter, codes and phase lengths equal. One flipped decision moves the code by 2, an uncounted last fall by 1, a sequence shifted one edge moves the start phase, and a missing or garbled decision file and a missing simulator each fail |

## 6. Not built yet

- The dnl bench, which measures the model's parameters on the extracted blocks at each corner and
  prints dnl_max_lsb and codes. The dnl and resolution rows stand in the pending list.
- The carry and sweep benches, which run the sequencer on the transistor-level channel through
  ngspice's d_cosim, and the time of one post-extraction period on one core.
- The model opens the synchronous step on the edge of the start phase's fall, with D_1 that fall,
  and ends compensation on the next fall without counting it. The sequencer sees each fall one
  edge later, so it runs the low period after the start's fall without the input, raises SYNC
  then and counts the last fall. The two codes agree on any replayed sequence, as D_1 and the
  last fall are both -1, and so do the phase lengths. The input's window and the buffer's kick
  fall one period apart, which test_model_rtl.py lists as a miss.

## 7. Runs

- M0: `python3 -m blueprint_cells.model`, with `--i-ref 124.4e-9` and `--i-ref 127.2e-9`,
  2026-12-23, on this machine.
- `make rtl-test` and `python3 -m pytest -q tests/test_model_rtl.py tests/test_model.py
  tests/test_rtl.py`, 2026-12-23: 6 benches and 58 tests passed, with the one listed miss of
  section 6 failing as expected.
