# comparator and sampler: design note

The hysteretic comparator of the loop, with delta set by DSEL, and the sampler that takes its
decision at CLK. Each figure below names the run that made it (section 11). The layout is described
in the comparator layout note.

The figures of sections 2 to 10 were made with the comparator's reference at 1.5 V. It is now VCM,
at 1.65 V, and the thresholds are a capacitor ratio of it, so they rose by about a tenth. After
extraction at the 17 corners delta_pos is now 91.05 to 117.03 mV and delta_neg 95.76 to 118.05 mV,
highest at ss_3v0_125, with the longest delay 684.6 ns (run M). At tt on the schematic the slow ramp
gives 98.48 and 98.30 mV against 88.93 and 89.12 mV at 1.5 V (run N). The margin to 120 mV is about
2 mV.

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

Each threshold node carries 15 MIM units of 6 x 6 um to VCM and one kick unit. While the other
threshold is live, the node is held at VCM through a transmission gate and its kick plate sits at
AVSS (th) or VCM (tl). When the node becomes live the gate opens, and one delay later the kick plate
moves by VCM, so th = VCM + delta and tl = VCM - delta. The kick comes well before VIN can reach
the new threshold: after a flip VIN must travel twice delta, which takes at least 4.5 us at the
loop's steepest slope. The refresh gates are driven one and two gates after the latch, so the latch's own
swing couples into VCM and not into a floating node.

Further details each fix a failure seen in the scratch runs of run G, as the table below gives.

| part | what it prevents |
|---|---|
| set and reset gates pulled up through 25 nA sources | a plain gate drew 25 uA while zu lingered near mid-supply on a slow ramp |
| zu and zd cleared to AVSS as their detector is disarmed | a detector re-armed with its gain node still high fired at once, and the latch oscillated after extraction |
| kick drivers' pfets in a well of their own at VCM | in the AVDD well the body effect left them almost off at sf, 3.6 V, -40 C |
| long diodes from th and tl to VCM | a threshold node left floating at power-up sat at 0.25 V after extraction at ff, 3.6 V, 125 C, where VIN could not reach it |
| starved delay stage followed by a long-channel inverter | the delay's slow edge would otherwise drive a plain gate through its crowbar |

## 2. Why delta comes from a capacitor ratio

Delta must stay within 80 to 120 mV from -40 to 125 C at every corner, with the detectors' offsets
and the loop's lag inside the same band. An offset made from a current or size ratio in weak
inversion is n U_T ln(ratio), which grows by 1.7 times from -40 to 125 C. In strong inversion it
follows the overdrive, which changes with mobility by a similar amount. A ratio of MIM capacitors
kicked by VCM depends on neither temperature nor supply: delta = VCM x C_kick / C_total, about 92
mV for one unit in sixteen less the node's own wiring and gate capacitance. What moves with
temperature is the clamp's early trip, 2 to 7 mV, and the lag.

The delta settings are given in the table below. The 10 mV setting uses a 2 x 2 um unit on each
threshold node, about 11 mV as estimated from the area ratio; it was not simulated (section 10).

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
| VCM | in | the reference the thresholds sit about; also the kick voltage |
| OUT | out | high above VCM + delta, low below VCM - delta |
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
where the sampler takes the decision at CLK (section 6). The table below gives the range over the
17 corners.

| figure | schematic (run I) | after extraction (run H) |
|---|---|---|
| delta_pos_mv, every value | 84.80 to 96.12 | 81.74 to 107.81 |
| delta_neg_mv, every value | 84.59 to 96.18 | 86.71 to 109.05 |
| lowest value, corner | 84.59, ff_3v6_125 | 81.74, ff_3v6_125 |
| highest value, corner | 96.18, fs_3v6_m40 | 109.05, ss_3v0_125 |
| delay at slope s1, rise | 128 to 244 ns | 353 to 696 ns |
| i_comparator_na, comparator and sampler | 228 to 318 | 275 to 464 |

The loop sees up to 109 mV after extraction, against the static 92 mV, because the detector's
node xu carries about 12 fF of wiring and the gain node about 10 fF. With the earlier 1.88 pF bank
the loop's slopes were three times steeper and the extracted comparator reached 133.7 mV at
fs_3v0_125 (run C). The cap bank now uses 20 um units, which lowered the slopes by three and brought
every value inside the band. The shared bench conditions take the loop delta as 111 mV and the
delay as 0.71 us, the largest values of run B, which still cover run H (109.05 mV, 696 ns).

Under mismatch the thresholds spread with each detector's pair and load offset. Run H samples 40
mismatch draws at tt after extraction: delta_pos from 69.0 to 121.7 mV and delta_neg from 67.4 to
124.8 mV, 9 and 9 of 120 values outside 80 to 120 mV. The stretch rows delta_pos_mc and delta_neg_mc
are therefore missed and listed as pending. Run D, on the schematic of an earlier sizing, gave the
same spread (66.7 to 126.0 mV).

The comparator and its sampler draw 275 to 464 nA after extraction (337 nA at tt), against the
250 nA target of the project's stretch row i_comparator, which is missed and listed. The comparator
alone takes 264 to 446 nA, mostly its two detectors' tails and the latch's 25 nA pull-ups. The sampler
takes 11 to 22 nA over one clock period that holds a decision.

## 6. The bench

The comparator bench makes two runs, each opening with the settling sweep of VIN from 0.3 V to 0.3 V
below AVDD and back, since the threshold nodes may start anywhere.

Run 1 holds the loop's slopes. VIN ramps between VCM -/+ 0.4 V, each judged ramp after one of the
same slope in the other sense, as in the loop: s1 down, s1 up, s1 down, s2 up, s2 down, s2 up, the
last two of each slope judged. Four samplers decide each judged ramp. Their clocks are made from OUT's
own crossing, one step of 1.5 mV of U apart, from one step before the crossing to two after it; the
samplers read OUT redrawn 205 ns late, so that a clock can come before the crossing. The threshold as
the loop sees it is U at the first caught edge, with a missed one within 1.5 mV below it. The loop's
own sampler stays on OUT, unclocked, as its only load. Run 1 also gives the comparator's current over
the ramps and the sampler's current over one period about each of its edges.

Run 2 is the slow triangle from VCM up to +0.2 V, down to -0.2 V and up again, at 2 mV/us end to end.
The fall and the second rise are judged. The middle is not crossed faster: a threshold node droops
while it floats, and a faster middle raised the lowest slow threshold by 0.9 mV at ff_3v6_125 after
extraction (scratch run J).

Three numerical settings are needed, each found by scratch run J on the tt and ff_3v6_125 decks.

| setting | what it prevents |
|---|---|
| time step at most 200 ns in run 1 | with 1 us the latch flipped inside one long step on a s1 fall, 15 mV before its time, at tt after extraction |
| chgtol 1e-15 | with the default 1e-14 the slow threshold at ff_3v6_125 on the schematic read 82.7 mV against 84.8 mV |
| clocks from OUT's own crossing | clocks placed from an earlier run's crossing missed by up to 190 ns on the schematic, where a run with other breakpoints crossed later |

The bench costs 42 s of one core a corner after extraction and 23 s on the schematic (runs H and I,
six and two runs at once on a loaded machine), against 92 s after extraction for the earlier bench,
which placed its clock edges from a probe run (run K). Its row in the architecture's time budget is 8 s.

## 7. The sampler

A static master-slave latch of 20 minimum devices samples OUT at the rising edge of CLK. D is low
(D_0 = -1) while RST is high. RST must fall while CLK is low, which is the sequencer's order, else D
takes the master's value at once. It draws current only at its edges.

## 8. Layout

Both blocks pass drc, lvs and pex: the comparator with 97 devices and 9 ports matched, the sampler
with 20 devices and 6 ports (run E). The comparator is drawn in six columns, each input pair
common-centroid in a ring of its own, 255.0 x 104.1 um. Its placement, the wiring of each fast net
and the coupling of th and tl are in the comparator layout note.

## 9. Planted faults

One patch, tests/faults/hysteresis_short.patch, draws the upper kick driver's output ku as VCM in
the comparator's layout only, as a metal strap from ku to VCM would. The strap sits at the driver
because the MIM array refuses a unit with both plates on one net. th then gets no kick and the upper
threshold sits at VCM. The schematic keeps ku.

The table below gives what each entry of the fault table sees.

| fault | caught by | result |
|---|---|---|
| hysteresis_short_lvs | lvs | comparator fails: 5 MIM units in the layout against 6 in the schematic, 53 nets against 54 (run L) |
| hysteresis_short_delta | delta_pos | not entered: the bench's slow run passed its 10-minute time-out at every corner (run L) |

A time-out ends a run in error, which does not count as a catch, and the 17 corners would cost
about 170 CPU-minutes a sign-off run. The delta entry waits for the bench to bound its runs by a
step count. The pre-extraction run judges no layout, so neither entry can fail there.

## 10. Not run, and open

- The 10 mV and the 0 mV settings were not simulated.
- The comparator bench bounds its runs by signoff's time-out only, not by a count of steps. A comparator
  without hysteresis keeps its slow run going past ten minutes (section 9).
- The comparator and sampler draw 275 to 464 nA after extraction against the 250 nA target (run H).
  No change to the design was tried for it.
- The area is about three times the 8000 um2 budget for comparator and sampler. The four MIM groups
  alone take about 8000 um2.
- The comparator bench takes about 42 s of one core a corner after extraction (run H), five times
  its time budget of 8 s.
- The comparator's timing depends on numerical settings far more than a static design should: a long
  time step, a coarse charge tolerance or other breakpoints move OUT's crossing by up to 190 ns on a
  judged ramp (section 6). The slow thresholds depend on how long a threshold node has floated, by
  0.9 mV over 100 us at ff_3v6_125. Neither was studied further. The droop matters for the
  low range, where a threshold node floats for milliseconds.

## 11. Runs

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
- H: `signoff sim signoff/channel.toml comparator -j 6`, 2026-12-22, commit f0a939f, the 17 corners and
  40 mismatch samples at tt after extraction: 39.9 CPU-minutes for 57 runs.
- I: `signoff sim signoff/channel_pre.toml comparator -j 2`, 2026-12-22, commit f0a939f, on the
  schematics: 6.5 CPU-minutes for 17 runs.
- J: scratch copies of the bench at tt after extraction and at ff_3v6_125 on the schematic, 2026-12-22,
  each setting changed alone against the committed deck, not committed.
- K: the clean-clone `.ci/run` at commit df59aab with the earlier bench, 2026-12-22: 91.8 s a corner
  after extraction, from the file times of its run folders.
- L: in a copy of the project with tests/faults/hysteresis_short.patch applied, 2026-12-22:
  `make layout`, `signoff run signoff/channel.toml --only lvs -j 3` against the same on a clean copy,
  and `signoff sim signoff/channel.toml comparator -j 3 --samples 0`.
- M: `signoff sim signoff/channel.toml comparator -j 3 --samples 0`, 2026-12-22, at commit 46c33f1 (the
  comparator's reference renamed VCM, VCM at 1.65 V), after extraction.
- N: `signoff sim signoff/channel.toml comparator --schematic --corner tt -j 1` at the same commit, and a
  scratch copy of its tt deck with VCM at 1.5 V, not committed.
