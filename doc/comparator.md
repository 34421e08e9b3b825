# comparator and sampler: design note

The hysteretic comparator of the loop, with delta set by DSEL, and the sampler that takes its
decision at CLK. Each figure below names the run that made it (section 9). The layout is described
in the comparator layout note.

## 1. How the comparator works

Two detectors watch VIN, one against the upper threshold th and one against the lower threshold tl.
A set-reset latch holds the state. OUT goes high when the upper detector fires and low when the
lower one fires. Only the detector on the live threshold is heard: the latch gates each detector's
output with d, a copy of the state delayed by a starved inverter.

Each detector is an NMOS pair with a PMOS mirror load. Its output node xu (xd) drives the gate of a
PMOS gain device whose drain zu (zd) is pulled down by a 20 nA sink. A clamp from xu into the tail
holds xu 0.15 to 0.24 V above the gain device's trip while VIN is far from the threshold (run G), so
xu swings a fraction of a volt, not a volt, when VIN crosses. The clamp's gate comes from a replica
of the gain device at its trip stacked on a replica of the clamp at ten times its width, so the
clamp carries about 1 nA at the trip and moves the threshold by 2 to 7 mV (run G). Past the trip the gain
device's current grows exponentially, so zu rises fast on the edge that matters. The clamp drains
into the tail, so a detector draws its tail current and no more.

Each threshold node carries 15 MIM units of 6 x 6 um to VREF and one kick unit. While the other
threshold is live, the node is held at VREF through a transmission gate and its kick plate sits at
AVSS (th) or VREF (tl). When the node becomes live the gate opens, and one delay later the kick plate
moves by VREF, so th = VREF + delta and tl = VREF - delta. The kick comes well before VIN can reach
the new threshold: after a flip VIN must travel twice delta, which takes at least 4.5 us at the
loop's steepest slope. The refresh gates are driven one and two gates after the latch, so the latch's own
swing couples into VREF and not into a floating node.

Further details each fix a failure seen in the scratch runs of run G, as the table below gives.

| part | what it prevents |
|---|---|
| set and reset gates pulled up through 25 nA sources | a plain gate drew 25 uA while zu lingered near mid-supply on a slow ramp |
| zu and zd cleared to AVSS as their detector is disarmed | a detector re-armed with its gain node still high fired at once, and the latch oscillated after extraction |
| kick drivers' pfets in a well of their own at VREF | in the AVDD well the body effect left them almost off at sf, 3.6 V, -40 C |
| long diodes from th and tl to VREF | a threshold node left floating at power-up sat at 0.25 V after extraction at ff, 3.6 V, 125 C, where VIN could not reach it |
| starved delay stage followed by a long-channel inverter | the delay's slow edge would otherwise drive a plain gate through its crowbar |

## 2. Why delta comes from a capacitor ratio

Delta must stay within 80 to 120 mV from -40 to 125 C at every corner, with the detectors' offsets
and the loop's lag inside the same band. An offset made from a current or size ratio in weak
inversion is n U_T ln(ratio), which grows by 1.7 times from -40 to 125 C. In strong inversion it
follows the overdrive, which changes with mobility by a similar amount. A ratio of MIM capacitors
kicked by VREF depends on neither temperature nor supply: delta = VREF x C_kick / C_total, about 92
mV for one unit in sixteen less the node's own wiring and gate capacitance. What moves with
temperature is the clamp's early trip, 2 to 7 mV, and the lag.

The delta settings are given in the table below. The 10 mV setting uses a 2 x 2 um unit on each
threshold node, about 11 mV as estimated from the area ratio; it was not simulated (section 8).

| DSEL1 | DSEL0 | delta |
|---|---|---|
| 0 | 0 | the clamp's early trip only, a few mV |
| 0 | 1 | about 10 mV |
| 1 | 0 | about 100 mV, the +/-100 nA range's setting |
| 1 | 1 | about 110 mV |

## 3. Ports

| port | direction | what |
|---|---|---|
| AVDD, AVSS | supply | 3.0 to 3.6 V |
| VIN | in | the integrator's output U |
| VREF | in | the reference the thresholds sit about; also the kick voltage |
| OUT | out | high above VREF + delta, low below VREF - delta |
| DSEL0, DSEL1 | in | delta setting, AVDD logic |
| VBNC, VBPC | in | the comparator's bias gates from `bias`, 50 nA units |

## 4. Sizes

The devices that set the figures are listed below; every other device is a minimum thick-oxide
device, W/L 0.42/0.5 um.

| role | devices | W/L (um) x count | current |
|---|---|---|---|
| input pair, each detector | xup_in, xup_ref, xdn_in, xdn_ref | 1/2 x 2 | tail 100 nA |
| tail | xup_tail, xdn_tail | 2/4 x 2 | 100 nA |
| mirror load, strong inversion | xup_load, xup_mirror, xdn_load, xdn_mirror | 0.42/8 | 50 nA |
| clamp | xup_clamp, xdn_clamp | 0.42/8 | 50 nA far from the trip, about 1 nA at it |
| gain device | xup_gain, xdn_gain | 0.5/0.5 x 2 | 20 nA at the trip |
| gain node sink | xup_sink, xdn_sink | 0.42/4 x 2 | 20 nA |
| clamp-gate replica | xcg_gain, xcg_clamp, xcg_sink | 0.5/0.5, 0.42/8 x 10, 0.42/4 | 10 nA |
| delay stage | xdelay_sp, xdelay_sn; xslow_p, xslow_n | 2/4; 0.42/4 | 50 nA |
| threshold capacitors | xcap_up_hold, xcap_up_kick (and dn) | MIM 6 x 6 um, 15 and 1 | |

The strong-inversion mirror halves its share of the offset at no cost in speed; the pair's area is
kept small because its drain is on xu (section 5).

## 5. Figures

The delta rows are judged on every value the comparator bench prints: the slow ramp (2 mV/us) and
the loop's two slopes I_ref/C and (I_ref + 100 nA)/C, 21.9 and 39.5 mV/us with the 5.70 pF bank,
where the sampler takes the decision at CLK. The table below gives the range over the 17 corners.

| figure | schematic (run A) | after extraction (run B) |
|---|---|---|
| delta_pos_mv, every value | 84.80 to 95.96 | 81.75 to 109.15 |
| delta_neg_mv, every value | 84.59 to 96.03 | 86.71 to 110.40 |
| lowest value, corner | 84.59, ff_3v6_125 | 81.75, ff_3v6_125 |
| highest value, corner | 96.03, fs_3v6_m40 | 110.40, ss_3v0_125 |
| delay at slope s1, rise | 129 to 246 ns | 358 to 705 ns |

The loop sees up to 110.4 mV after extraction, against the static 92 mV, because the detector's
node xu carries about 12 fF of wiring and the gain node about 10 fF. With the earlier 1.88 pF bank
the loop's slopes were three times steeper and the extracted comparator reached 133.7 mV at
fs_3v0_125 (run C). The cap bank now uses 20 um units, which lowered the slopes by three and brought
every value inside the band. The measured loop delta (111 mV) and delay (0.71 us) replace the
planning values of the shared bench conditions.

Under mismatch the thresholds spread with each detector's pair and load offset. The sign-off run
(run F) samples 40 mismatch draws at tt after extraction: delta_pos from 69.0 to 123.1 mV and
delta_neg from 67.4 to 126.1 mV, 9 and 10 of 120 values outside 80 to 120 mV. The stretch rows
delta_pos_mc and delta_neg_mc are therefore missed and listed as pending. Run D, on the schematic
of an earlier sizing, gave the same spread (66.7 to 126.0 mV).

## 6. The sampler

A static master-slave latch of 20 minimum devices samples OUT at the rising edge of CLK. D is low
(D_0 = -1) while RST is high. RST must fall while CLK is low, which is the sequencer's order, else D
takes the master's value at once. It draws current only at its edges.

## 7. Layout

Both blocks pass drc, lvs and pex: the comparator with 97 devices and 9 ports matched, the sampler
with 20 devices and 6 ports (run E). The comparator is drawn in six columns, each input pair
common-centroid in a ring of its own, 255.0 x 104.1 um. Its placement, the wiring of each fast net
and the coupling of th and tl are in the comparator layout note.

## 8. Not run, and open

- The 10 mV and the 0 mV settings were not simulated.
- The comparator's supply current over the 17 corners was measured only on scratch decks of an
  earlier sizing (222 to 298 nA with the sampler, against a target of 250 nA); the bench does not
  print it yet.
- The area is about three times the 8000 um2 budget for comparator and sampler. The four MIM groups
  alone take about 8000 um2.
- The comparator bench takes about 85 s of one core a corner after extraction (run B: 23.7
  CPU-minutes for 17 runs), above its time budget.

## 9. Runs

- A: `signoff sim signoff/channel.toml comparator --schematic -j 8 --samples 0`, 2026-12-22, with the
  cap bank of 20 um units.
- B: `signoff sim signoff/channel.toml comparator -j 8 --samples 0`, 2026-12-22, on the layouts from
  `make layout` of the same sources.
- C: as B, with the earlier 11.5 um bank unit, 2026-12-22.
- D: `signoff sim signoff/channel.toml comparator --schematic --corner tt --samples 40 -j 4`,
  2026-12-22, with the earlier bank, before the gain nodes' clear devices and the delayed refresh
  drive were added.
- E: `make layout && signoff run signoff/channel.toml --only drc,lvs,pex -j 8 -v`, 2026-12-22.
- F: `signoff run signoff/channel.toml -j 8`, 2026-12-22, on the committed sources: 1018 s on 8 cores,
  111.5 CPU-minutes.
- G: scratch ngspice decks, not committed, 2026-12-21 and 22: a DC sweep of one detector with the
  clamp-gate replica and `bias` (VIN against th = 1.6 V) at the 17 corners, and the comparator bench
  with more nodes written, on the schematic and on extracted netlists of earlier layouts.
