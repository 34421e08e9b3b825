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
inversion, with 0.5 to 0.7 V of overdrive, and each has 200 to 300 um2 of gate. At 62.5 nA and
that overdrive a unit must be about 290 times longer than wide, and the model bins end at 20 um, so
a unit is a chain of segments.

All units have one width and one segment length. The kit's corner shifts of the threshold depend on
the width, so a narrower diode unit moved the ratio from IREF to I_ref by up to 15 % over the
corners, and in weak inversion at the 50 pA reference by a third (run G).

A chain of that size cannot be switched at its rail. When its source opens, the channel charge of
240 um of gate drains into OUT over many periods. In the study of run C one sink unit switched at
AVSS still carried 16.1 nA 4 us after its switch opened, and delivered 130 fC in the period it
should have been off and 169 fC instead of 251 fC in the period it was on. Steering keeps every
chain on, so only the switches' small nodes move at an edge. The cost is supply current: the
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
between AVDD and OUT at ss, 3.0 V, 125 C, where the mismatch read -0.78 %. At 1.26 um the worst
corner reads -0.10 % (run A).

## 5. Switching at the two references

The references switch on toggles of D at both references, with no return to zero. The bench
measures the charge that each edge moves into OUT beyond the held currents, over a window of one
period about the edge.

At the +/-100 nA range each edge moves 6 to 11 fC after extraction, rising edges negative and
falling edges positive, as the table of section 6 gives. Most of it is the coupling of D and db
onto OUT through the wiring, and a delay of a few ns between D and the current. A rising and a
falling edge always alternate, so a conversion collects only their mean per toggle, 0.7 to 1.3 fC.
That is 0.2 % of a period's reference charge of 500 fC, and a deterministic part of each toggle
that the model takes. Return to zero would make the edge charge a fixed term per period, but it
needs a clock phase inside every period and puts two edges into each one. Toggling is kept.

At the 50 pA reference a period moves 0.2 fC. Each edge still moves 5 to 10 fC after extraction,
and the mean per toggle is 0.7 to 1.2 fC, several codes. On the schematics the edges move 0.6 fC
and the mean is 0.1 fC (run A). The half-size dummies in antiphase cancel the switches' own channel
charge. The wiring's share is what remains open for the low range (section 10).
