# references: design note

The +I_ref source and the -I_ref sink of the loop, mirrored from the pin IREF and steered by the
sampled decision D. Each figure below names the run that made it (section 11).

## 1. How the references work

Every current in the cell comes from one kind of unit. A unit is a chain of twelve series segments
of 20 um length on one gate, which behaves as a single device 240 um long. The NMOS units hang from
AVSS and the PMOS units from AVDD. Each unit carries 62.5 nA at the +/-100 nA range.

The current into IREF flows into a diode unit of twice the length, 24 segments, which carries a
quarter of the output current at the same current density. One NMOS unit on the same gate, the
feeder, drives a PMOS diode unit. The sink is two NMOS units on the IREF gate and the source is two
PMOS units on the diode's gate, so each carries 4 x IREF.

The output units are always on. D steers each unit's drain to OUT or to a dump node, VCM, through a
pair of complementary switches. With D high the source feeds OUT and the sink draws from VCM. With
D low the sink draws from OUT and the source feeds VCM. OUT is the integrator's summing node and VCM
is at the same potential, so the units' drains barely move when D toggles. The diode and feeder units
carry an always-on copy of the steering switch, so every unit sees the same series drop. An
inverter inside the cell makes the complement of D, so the sampler drives one gate.

Half-size dummy switches on OUT, one NMOS and one PMOS with drain and source on OUT, are driven in
antiphase to the output switches. They take back the channel charge that the output switches leave
on OUT at each edge.

## 2. Why long chains, and why they are steered

ref_mismatch_mc asks for the mean and 3 sigma of the mismatch within +/-2 % over 40 samples. The
kit models mismatch as a threshold shift of 8.2 mV um (NMOS) and 12 mV um (PMOS) over the root of
the gate area. A current's share of it is gm/I_D times that shift, so the units run in strong
inversion, with about half a volt of overdrive, and each has 200 to 300 um2 of gate. At 62.5 nA
and that overdrive a unit must be 190 (PMOS) to 290 (NMOS) times longer than wide, and the model bins
end at 20 um, so a unit is a chain of segments. With nine segments a chain the band of
ref_mismatch_mc reached -1.90 % at ff_3v0_m40 on the schematics (run G). Twelve leave about a third
of the band as margin.

All units have one width and one segment length. The kit's corner shifts of the threshold depend on
the width, so a narrower diode unit moved the ratio from IREF to I_ref by up to 15 % over the
corners, and in weak inversion at the 50 pA reference by a third (run G).

A chain of that size cannot be switched at its rail. When its source opens, the channel charge of
240 um of gate drains into OUT over many periods. In the study of run C one sink unit switched at
AVSS still carried 16.1 nA 4 us after its switch opened, and delivered 130 fC in the period it
should have been off and 169 fC instead of 251 fC in the period it was on. Steering keeps every
chain on, so only the switches' small nodes move at an edge. It costs supply current, since the
source's units draw 125 nA from AVDD whichever way D points.

## 3. Ports

| port | direction | what |
|---|---|---|
| AVDD, AVSS | supply | 3.0 to 3.6 V |
| IREF | in | reference current into the cell, I_ref / 4: 31 nA for the +/-100 nA range, 12.5 pA for the 50 pA reference |
| D | in | sampled decision, AVDD logic. High: the source feeds OUT. Low: the sink draws from OUT |
| OUT | out | the reference current, into the integrator's summing node |
| VCM | in | dump node for the unit that is not on OUT, at the summing node's potential |

## 4. Sizes

The devices are listed in the table below. Every switch is a thick-oxide device of 0.5 um length.

| role | devices | W/L (um) x count | current at the +/-100 nA range |
|---|---|---|---|
| IREF diode | xiref_1 to _24 | 0.84/20 x 24 in series | 31 nA |
| feeder | xfeed_1 to _12 | 0.84/20 x 12 in series | 62.5 nA |
| sink | xsink_a_1 to _12, xsink_b_1 to _12 | 0.84/20 x 12 in series, two units | 125 nA |
| PMOS diode | xpref_1 to _12 | 1.26/20 x 12 in series | 62.5 nA |
| source | xsrc_a_1 to _12, xsrc_b_1 to _12 | 1.26/20 x 12 in series, two units | 125 nA |
| steering and copy switches, NMOS | xsink_*_out, xsink_*_dump, xiref_sw, xfeed_sw | 0.84/0.5 | a unit's |
| steering and copy switches, PMOS | xsrc_*_out, xsrc_*_dump, xpref_sw | 1.26/0.5 | a unit's |
| dummies on OUT | xdummy_n, xdummy_p | 0.84/0.5, 1.26/0.5 | none |
| inverter | xinv_n, xinv_p | 0.42/0.5 | at edges only |

The PMOS units are 1.5 times wider than the NMOS ones. At 0.84 um the PMOS units ran out of room
between AVDD and OUT at ss, 3.0 V, 125 C, where the mismatch read -0.78 % (run G). At 1.26 um the
worst corner reads -0.10 % (run A).

## 5. Switching at the two references

The references switch on toggles of D at both references, with no return to zero. The bench
measures the charge that each edge moves into OUT beyond the held currents, over a window of one
period about the edge.

At the +/-100 nA range a rising edge moves -0.5 to -2.0 fC and a falling edge +0.3 to +2.0 fC
after extraction (run B). Most of it is the few ns by which the current follows D, times the
250 nA step between the two held currents. A rising and a falling edge always alternate, so a
conversion collects only their mean per toggle, -0.28 to +0.26 fC. That is 0.06 % of a period's
reference charge of 500 fC, and a deterministic part of each toggle that the model can take.
Return to zero would turn the edge charge into a fixed term per period, but it needs a clock phase
inside every period and puts two edges into each one. Toggling is kept.

At the 50 pA reference a period moves 0.2 fC. A rising edge moves -1.3 to +0.05 fC and a falling
edge -0.45 to +1.2 fC after extraction, and the mean per toggle is -0.34 to +0.14 fC (run B), up to
1.7 periods' worth. The half-size dummies in antiphase cancel most of the switches' own channel
charge, and the layout keeps D and db off OUT (section 8).

## 6. Figures

The table below gives each figure of the bench over the 17 corners, after extraction (run B) and
on the schematics (run A). ref_mismatch holds mismatch_pct within -2 to 2 %, and the project's rows
iref_pos_floor and iref_neg_floor hold each current above 100 nA.

| figure | after extraction | on the schematics | unit |
|---|---|---|---|
| iref_pos_na | 124.8 to 125.9 | 125.3 to 125.9 | nA |
| iref_neg_na | 125.0 to 125.9 | 125.4 to 125.9 | nA |
| mismatch_pct | -0.17 to 0.07 | -0.10 to 0.07 | % |
| q_rise_fc | -2.0 to -0.5 | -2.2 to -0.5 | fC |
| q_fall_fc | 0.3 to 2.0 | 0.6 to 2.5 | fC |
| q_toggle_fc | -0.28 to 0.26 | -0.09 to 0.25 | fC |
| q_toggle_k_fc | -0.26 to 0.31 | -0.08 to 0.26 | fC |
| iref_pos_low_pa, tt and -40 C | 49.9 to 50.4 | 49.3 to 50.6, all corners | pA |
| iref_neg_low_pa, tt and -40 C | 49.5 to 49.9 | 48.9 to 49.9, all corners | pA |
| q_rise_low_fc | -1.3 to 0.05 | -1.5 to 0.05 | fC |
| q_fall_low_fc | -0.45 to 1.2 | -0.21 to 1.3 | fC |
| q_toggle_low_fc | -0.34 to 0.14 | -0.19 to 0.12 | fC |
| i_references_na | 230 to 246 | 225 to 243 | nA |

q_toggle_k_fc is the mean charge per toggle with one toggle in four periods. It equals
q_toggle_fc, the alternating pattern's, within 0.06 fC at every corner, so an edge leaves nothing
that lasts into the next period.

The mismatch under the 40 samples of CI is given in the next table as mean - 3 sigma and mean + 3
sigma, the band that ref_mismatch_mc holds within -2 to 2 %. Over the same samples the source
current stays within 124.4 to 127.2 nA and the sink current within 124.9 to 126.6 nA after
extraction (rows iref_pos_floor_mc and iref_neg_floor_mc).

| corner | after extraction (run B) | on the schematics (run A) |
|---|---|---|
| tt | -0.98 to 1.19 | -0.80 to 0.97 |
| ss_3v0_m40 | -1.16 to 1.36 | -0.95 to 1.10 |
| ff_3v0_m40 | -1.23 to 1.41 | -1.01 to 1.14 |
| sf_3v0_m40 | -1.18 to 1.39 | -0.96 to 1.13 |
| fs_3v0_m40 | -1.22 to 1.38 | -0.99 to 1.11 |

The 500-sample run of `make mc500` is in the Monte Carlo results note.

A 50 pA reference holds only near room temperature. With no current into IREF, OUT carried
0.03 pA at 27 C, 1.8 pA at 85 C and 77 pA at 125 C after extraction (run L), the junction leakage
of the chains' diffusions. With 12.5 pA into IREF the held currents read 42.7 and 44.2 pA at 85 C,
and at the eight 125 C corners -7 and 77 pA (run B). The schematics carry no junction areas, so run
A shows none of this.

## 7. The bench

benches/references.sp feeds `bias` and `references` from their own supplies, 31 nA into IREF from
the references' supply, and holds OUT and VCM at the summing node's potential.

1. Operating points with D held high and held low give iref_pos_na, iref_neg_na and mismatch_pct.
2. A transient of 25 periods toggles D at the ends of periods 2 to 7, then at the ends of periods
   11, 15, 19 and 23. Windows of one period about an edge, of the six alternating toggles and of
   the four sparse ones give q_rise_fc, q_fall_fc, q_toggle_fc and q_toggle_k_fc, against the
   held currents. i_references_na is the mean supply current over the alternating toggles.
3. The same at 12.5 pA into IREF gives the _low figures in pA and fC.

A mismatch sample is judged on mismatch_pct alone, so a sample run stops after step 1. The bench
integrates with Gear's method, because the trapezoidal rule left the current through the OUT
source ringing by 20 nA from step to step.

The charge per edge is checked against a second simulation by tests/test_references_edge.py (run
D). That run takes its held currents from the transient itself and integrates one rise and one
fall on a 1 ns step. At tt on the schematics the bench read -1.271, +1.496 and 0.094 fC for the
rise, the fall and their mean (run A), and the second simulation -1.285, +1.481 and 0.098 fC. The test
holds each edge within 10 % and the mean within 0.03 fC, so it catches a factor of 2 or a swapped
sign.

## 8. Layout

The cell is 301.3 x 46.1 um, 13 900 um2, about 2.8 times the 5000 um2 of the plan's budget. The
devices alone cover about 3400 um2, most of it the 96 segments of 20 um length.

The placement has three columns, as the table below gives.

| column | groups, bottom to top | ring |
|---|---|---|
| left | sink chains: six rows, sink_a, sink_a, feed, feed, sink_b, sink_b; then the IREF diode, four rows | p-tap on AVSS, one per group |
| middle | NMOS switches, PMOS switches, then the inverter's two devices | one ring per group |
| right | source chains: six rows, src_a, src_a, pref, pref, src_b, src_b | n-tap on AVDD |

Each chain folds back on itself row by row, so every series node joins two neighbours. Segment k of
the feeder stands at the same x as segment k of each sink unit, at their mean height, and the same
holds for the PMOS diode and the source units. Every row ends in a dummy at both sides. The ring
check protects the two chain groups (section 9).

D and db stay off OUT. The inverter has rings of its own, OUT runs under the NMOS switches, and
each switch row's rail gate track lies between the switches and the D and db tracks. After
extraction OUT carries 12.3 fF of wiring capacitance at tt, 0.17 fF of it to D and 0.21 fF to db
(run M). Before these changes db alone coupled 1.7 fF to OUT and 1.2 fF to a sink unit's drain,
and each edge moved 6 to 11 fC (run E).

drc, lvs (111 devices, 6 ports) and pex pass in the sign-off runs (run E).

## 9. Planted faults

Two patches of tests/faults/ change a copy of the project, and the ring check must catch each, as
the table below gives. Both were caught in the sign-off run after extraction (run E).

| fault | patch | ring check says |
|---|---|---|
| ring_open_references | a one-grid cut through the ring of each chain group | ring open |
| ring_missing_references | no ring drawn around either chain group | ring missing |

## 10. Not run, and open

- i_references_na is 230 to 246 nA after extraction against the stretch target of 160 nA. The
  source draws 125 nA whichever way D points, and IREF and the feeder add 94 nA. A feeder and PMOS
  diode of 24 segments at a quarter of the output current would save 31 nA for 24 more segments.
  It was not tried.
- The area is 2.8 times the budget of 5000 um2.
- The dump node is VCM, so VCM's driver takes 125 nA in and out as D toggles. Its effect on the
  integrator's reference was not simulated.
- At 85 C and above the chains' junction leakage is a large part of a 50 pA reference (section 6).
  The low range has not been simulated at any temperature.
- The bench holds OUT and VCM at VREF's 1.5 V. In scratch runs on the schematics at 3.0 V (run N)
  the mismatch stayed within -0.19 to 0.09 % for OUT and VCM from 0.9 to 1.9 V at tt and at the
  125 C and the ss -40 C corners. At 2.1 V the source units run out of room at 125 C, -0.44 to
  -0.79 %. Nothing below 0.9 V and no mismatch samples were run there.
- ss_cell_2x2 and the primitives' own sign-off configuration are not written.

## 11. Runs

- A: `signoff sim signoff/channel_pre.toml references --schematic -j 8`, 2026-12-22, commit
  e891f9e, the 17 corners and 40 samples at each of the five corners of ref_mismatch_mc.
- B: `make layout && signoff sim signoff/channel.toml references -j 8`, 2026-12-22, commit e891f9e,
  the same points after extraction: 4.7 CPU-minutes on eight cores.
- C: `make study DECK=benches/studies/references_rail.sp`, 2026-12-22, one sink unit switched at
  AVSS beside the cell at tt, on the schematics. It printed rail_i_late_na = 16.08 (4 us after the
  switch opened), rail_q_off_fc = 129.6, rail_q_on_fc = 169.2 and rail_i_on_na = 54.9.
- D: `python3 -m pytest tests/test_references_edge.py`, 2026-12-22, commits a592f46 and e891f9e,
  and the second simulation's deck alone at tt, which printed the values of section 7.
- E: `signoff run signoff/channel.toml -j 5`, 2026-12-22, commit 53937fd, before the layout changes
  of section 8. drc, lvs, pex and both ring faults passed, and the edges read -5.6 to -9.0 fC
  rising and 7.6 to 10.9 fC falling over the 17 corners.
- G: scratch schematics of the same cell, 2026-12-22, not committed, run with `signoff sim
  signoff/channel_pre.toml references --schematic`. They had a diode unit of 0.42 um width at a
  quarter of the current, PMOS units of 0.84 um, and chains of nine segments. With the narrow diode
  I_ref ranged from 114 to 144 nA over the corners and read 34.7 pA for a 50 pA reference at tt.
- L: a scratch copy of run E's deck at tt after extraction, 2026-12-22, not committed, with no
  current into IREF and with 12.5 pA, at 27, 85 and 125 C.
- M: the extracted netlist of run B at tt, read for the couplings to OUT.
- N: scratch copies of the decks of `signoff run signoff/channel_pre.toml` at commit 7bf980f,
  2026-12-22, not committed, at tt, ss_3v0_m40, and ss, ff, sf and fs at 3.0 V and 125 C, with
  VREF at 0.9 to 2.1 V in steps of 0.2 V, the operating points only.
