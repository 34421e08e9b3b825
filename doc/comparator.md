# comparator and sampler: design note

The hysteretic comparator of the loop, with delta set by DSEL, and the sampler that takes its
decision at CLK. Each figure below names the run that made it (section 11). The layout is described
in the comparator layout note.

Sections 1 to 10 describe the comparator as it now stands, with VCM at 1.65 V. The older runs of
section 11 were made on earlier versions, and are kept because the attempts of section 5 and the
settings of section 6 name them.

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

Each threshold node carries 16 MIM units of 6 x 6 um to VCM and one kick unit. While the other
threshold is live, the node is held at VCM through a transmission gate and its kick plate sits at
AVSS (th) or VCM (tl). When the node becomes live the gate opens, and two gates later the kick plate
moves by VCM, so th = VCM + delta and tl = VCM - delta. The refresh gates take OUT and qr, one and
two gates after the latch, so the latch's own swing couples into VCM and not into a floating node.
The kick selects take qr as well. Each node's plate therefore moves once after the node is released
and back while it is held, however close together two flips come. d arms the new detector one delay
after the flip, when its threshold has long settled.

RST resets the comparator. While it is high the latch holds OUT low, so tl is held at VCM. qr is
held low, so th is held at VCM too with its plate at AVSS. dl is held high, so d is high and the
upper detector is off. When RST falls the comparator goes through the second half of a fall: th is
released and kicked up, and d arms the upper detector one delay later. Every conversion therefore
starts from the same comparator state, whatever the threshold nodes held at power-up.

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
kicked by VCM depends on neither temperature nor supply: delta = VCM x C_kick / C_total, about 97
mV for one unit in seventeen less the node's own wiring and gate capacitance. What moves with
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
| RST | in | reset, OUT low and both threshold nodes on VCM, AVDD logic |

## 4. Sizes

The devices that set the figures are listed below; every other device is a minimum thick-oxide
device, W/L 0.42/0.5 um.

| role | devices | W/L (um) x count | current |
|---|---|---|---|
| input pair, each detector | xup_in, xup_ref, xdn_in, xdn_ref | 1/2 x 2 | tail 100 nA |
| tail | xup_tail, xdn_tail | 1.55/4 x 2 | about 80 nA |
| mirror load, strong inversion | xup_load, xup_mirror, xdn_load, xdn_mirror | 0.42/8 | 50 nA |
| clamp | xup_clamp, xdn_clamp | 0.42/8 | 50 nA far from the trip, about 1 nA at it |
| gain device | xup_gain, xdn_gain | 0.5/0.5 x 2 | 20 nA at the trip |
| gain node sink | xup_sink, xdn_sink | 0.42/4 x 2 | 20 nA |
| clamp-gate replica | xcg_gain, xcg_clamp, xcg_sink | 0.5/0.5, 0.42/8 x 10, 0.42/4 | 10 nA |
| delay stage | xdelay_sp, xdelay_sn; xslow_p, xslow_n | 2/4; 0.42/4 | 50 nA |
| threshold capacitors | xcap_up_hold, xcap_up_kick (and dn) | MIM 6 x 6 um, 16 and 1 | |

The strong-inversion mirror halves its share of the offset at no cost in speed; the pair's area is
kept small because its drain is on xu (section 5).

## 5. Figures

The delta rows are judged on every value the comparator bench prints: the slow ramp (2 mV/us) and
the loop's two slopes I_ref/C and (I_ref + 100 nA)/C, 22.5 and 40.0 mV/us with the 5.70 pF bank,
where the sampler takes the decision at CLK (section 6). The table below gives the range over the
17 corners.

| figure | schematic (run P5) | after extraction (run P4) |
|---|---|---|
| delta_pos_mv, every value | 86.54 to 100.16 | 85.79 to 115.36 |
| delta_neg_mv, every value | 85.76 to 99.72 | 85.56 to 112.24 |
| slow threshold, lowest and highest | | 85.56 (ff_3v6_125) to 95.26 (fs_3v0_m40) |
| loop threshold at slope s2, highest | | 115.36, fs_3v0_125 |
| delay, every loop ramp | | 321.9 to 767.4 ns (fs_3v6_125) |
| i_comparator_na, comparator and sampler | 179.1 to 280.5 nA (sf_3v6_125) | 264.0 to 467.7 nA (ff_3v6_125), 332.1 at tt |
| i_cmp_alone_na and i_sampler_na at tt | | 269.9 and 62.3 nA |

The loop's thresholds lie up to 25 mV above the slow ones after extraction and about 5 mV above them
on the schematic. The delay after extraction is two to three times the schematic's: the detector's
node xu carries about 12 fF of wiring and the gain node about 10 fF. The shared bench conditions
take the loop delta as 116 mV and the delay as 0.77 us, the largest values of run P4 rounded up.
The lowest delta is a slow threshold at ff_3v6_125, the capacitor ratio less the clamp's early trip,
which is largest when hot. The highest is a loop threshold at slope s2 at fs_3v0_125, the slow one
plus the extracted delay times the steepest slope. The margins to the band are 5.6 mV below and
4.6 mV above.

Under mismatch the thresholds spread with each detector's pair and load offset. Run P4 samples 40
mismatch draws at tt after extraction: delta_pos from 79.25 to 125.91 mV and delta_neg from 72.20 to
125.03 mV, 6 and 6 of 120 values outside 80 to 120 mV. On the schematic the same draws give 66.89
to 110.50 mV and 72.65 to 112.96 mV, 13 and 10 values outside (run Q0). The stretch rows
delta_pos_mc and delta_neg_mc are therefore missed and listed as pending.

The comparator and its sampler draw 264.0 to 467.7 nA after extraction (run P4), against the 250 nA
target of the project's stretch row i_comparator. The attempts below were made before the reset
and the kick selects on qr were added, which raised the figure at ff_3v6_125 by 19.6 nA (run P1
against P4). Three changes were tried on the extracted netlists of the
earlier sizing (runs A1 to A4), editing the tails' width and adding capacitor units in the netlist
itself, at the corners of the lowest slow threshold (ff_3v6_125), the highest loop threshold
(ss_3v0_125) and tt. The table below gives the lowest and the highest threshold of each, with the
comparator's own current at tt and at ff_3v6_125.

| attempt | tails | hold units | lowest, highest threshold (mV) | i_cmp_alone_na, tt and ff_3v6_125 |
|---|---|---|---|---|
| earlier sizing (run C1) | 2 um, 110 nA | 15 | 91.05, 118.02 | 327.2, 450.9 |
| A1 | 1.5 um | 15 | 88.91, 120.15 (ss_3v0_125), missed | 271.7, 403.3 |
| A2, taken as 1.55 um | 1.5 um | 16 | 83.74, 114.77 | 271.7, 403.1 |
| A3 | 1 um | 16 | 79.00 (ff_3v6_125), 117.76, missed | 218.4, 359.1 |
| A4 | 1 um | 15 | 84.17, 123.27 (ss_3v0_125), missed | 218.5, 359.3 |

A cut of the tails by a quarter raised the highest loop threshold by only 2 mV, since most of the
lag comes from the detectors' wiring, and it lowered the slow threshold at ff_3v6_125 by 2 mV. A seventeenth unit lowers every threshold by about a seventeenth and makes room
for it. At half the tails' current the band is too narrow for both ends: with the seventeenth unit
the slow threshold at ff_3v6_125 falls under 80 mV, and without it the loop threshold at ss_3v0_125
rises over 120 mV. A2 was built with 1.55 um tails, which keeps the width off the kit's 1.5 um bin
edge, and runs P4 and P5 give its figures above, with the reset and the kick selects on qr. The sampler now draws 54.0 to 77.7 nA over a clock period
that holds a decision; the earlier bench read 11 to 22 nA from a mean whose ends fell inside the
supply current's step-to-step ringing (section 6). The 250 nA target stays missed, with A2 as its best
figure, and is listed in signoff/pending. Cutting the lag of the extracted detectors would come
first, by a tighter layout of the nodes xu and zu.

## 6. The bench

The comparator bench makes two runs, each opening with the settling sweep of VIN from 0.3 V to 0.3 V
below AVDD and back, since the threshold nodes may start anywhere.

Run 1 holds the loop's slopes. VIN ramps between VCM -/+ 0.4 V, each judged ramp after one of the
same slope in the other sense, as in the loop: s1 down, s1 up, s1 down, s2 up, s2 down, s2 up, the
last two of each slope judged. Four samplers decide each judged ramp. Their clocks are made from OUT's
own crossing, one step of 1.5 mV of U apart, from one step before the crossing to two after it; the
samplers read OUT redrawn 205 ns late, so that a clock can come before the crossing. Three of them are
event-domain flip-flops and the fourth is the sampler cell on a supply of its own. The threshold as
the loop sees it is U at the first caught edge, with a missed one within 1.5 mV below it. The loop's
own sampler stays on OUT, unclocked, as its only load.

Run 2 is the slow triangle from VCM up to +0.2 V, down to -0.2 V and up again, at 2 mV/us end to end.
The fall and the second rise are judged. The middle is not crossed faster: a threshold node droops
while it floats, and a faster middle raised the lowest slow threshold by 0.9 mV at ff_3v6_125 after
extraction (scratch run J).

The deck writes the supplies' currents as waveforms. The post script takes the comparator's mean over
the ramps of run 1 and the sampler cell's over one period about each of its clock edges, each from the
integrated charge. Under trapezoidal integration a supply's current rings from step to step, by up to
17 uA at the sampler's after extraction, and a mean cut inside the ringing read 13 nA where the charge
gives 52 to 64 nA (scratch run O).

Each run goes on in blocks of time points and stops at the end of a block that leaves it behind its
schedule: 20 us after the first 3000 points and 20 us more after each further 2000. The good runs of
run P1, 17 corners and 40 samples, took 1600 to 6800 points and kept 2.3 times ahead of the schedule.
A window the run did not reach, a ramp on which OUT never crosses or first moves the wrong way, a
search left undecided and a sampler that did not hold all read as no threshold. The figure is then U
at the window's end, 199.9 mV on the slow ramp and 398 to 399 mV at the loop's slopes, which no threshold of
the band can be. The post script refuses a window whose end lies under 150 mV.

The numerical settings are given in the table below, each with what it prevents.

| setting | what it prevents |
|---|---|
| time step at most 200 ns in run 1 | with 1 us the latch flipped inside one long step on a s1 fall, 15 mV before its time, at tt after extraction (run J) |
| chgtol 1e-15 | with the default 1e-14 the slow threshold at ff_3v6_125 on the schematic read 82.7 mV against 84.8 mV (run J) |
| clocks from OUT's own crossing | clocks placed from an earlier run's crossing missed by up to 190 ns on the schematic, where a run with other breakpoints crossed later (run J) |
| Gear integration at reltol 5e-4 | trapezoidal at 5e-4 rang on D for one step as OUT fell at fs_3v6_125 on the schematic, which read as a sampler that did not hold (run O) |

Gear at 5e-4 gave every threshold within 0.04 mV of trapezoidal at 1e-4, at tt after extraction and
at fs_3v6_125 on the schematic, with four fifths of the time points. The flip-flops gave the same
thresholds as three sampler cells to 1 uV at tt after extraction, at half the cost of run 1 (run O).
The bench took 59.7 CPU-minutes for its 57 runs after extraction in run P1, 62.8 s a run with seven
runs at once, and 8.9 CPU-minutes for 17 runs on the schematics in run P0, against 137.9 and 22.4 in
the clean-clone run T6 (README, section 3). Its row in the architecture's time budget is 7.5
CPU-minutes after extraction.

## 7. The sampler

A static master-slave latch of 20 minimum devices samples OUT at the rising edge of CLK. D is low
(D_0 = -1) while RST is high. RST must fall while CLK is low, which is the sequencer's order, else D
takes the master's value at once. It draws current only at its edges.

## 8. Layout

Both blocks pass drc, lvs and pex: the comparator with 105 devices and 10 ports matched, the sampler
with 20 devices and 6 ports (run P4). The comparator is drawn in six columns, each input pair
common-centroid in a ring of its own, 254.29 x 116.11 um. Its placement, the wiring of each fast net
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
| hysteresis_short_delta | delta_pos | caught after extraction at the 17 corners: delta_pos reads @HSD@ at tt (run P4) |

With ku on VCM the comparator oscillates once VIN settles at VCM after the sweep, a time point every
few ns. Before the runs were bounded the slow run passed signoff's 10-minute time-out at every
corner (run L). In run P1 each run stopped at its count of 18000 points and the fault took 36.5
CPU-minutes; with the schedule of section 6 a run stops after its first 3000 points (run O). The
pre-extraction run judges no layout and simulates the schematic, which keeps ku, so neither entry
can fail there.

## 10. Not run, and open

- The 10 mV and the 0 mV settings were not simulated.
- The comparator and sampler draw 264.0 to 467.7 nA after extraction against the 250 nA target (run
  P4). Three recorded attempts on the comparator before its reset failed to reach it (section 5).
- The comparator takes 29,527 um2 (254.29 x 116.11 um) and the sampler 1,386 um2, almost four times
  the 8000 um2 budget for both (`make layout`, run P4).
- The comparator bench takes 59.7 CPU-minutes after extraction (run P1) against its time budget of
  7.5.
- The schedule that bounds each run was set from the good runs of run P1 and the oscillating fault
  on the schematic; a comparator slow enough to fall behind it would read as missed thresholds.
- The comparator's timing depends on numerical settings far more than a static design should: a long
  time step, a coarse charge tolerance or other breakpoints move OUT's crossing by up to 190 ns on a
  judged ramp (section 6). The slow thresholds depend on how long a threshold node has floated, by
  0.9 mV over 100 us at ff_3v6_125. Neither was studied further. The droop matters for the
  low range, where a threshold node floats for milliseconds.
- The layout follows the schematic as the plan's groups draw it, and drc, lvs and pex pass (run P4).
  The wiring of the reset's eight devices is as the plan's groups draw it, with no work of its own.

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
- C1: `signoff sim signoff/channel.toml comparator -j 5 --samples 0`, 2026-12-23, after extraction,
  with the comparator and bias of commit 6790951 and this change's bench before its Gear setting.
- A1 to A4: scratch copies of run C1's folders at tt, ss_3v0_125 and ff_3v6_125, 2026-12-23, with the
  tails' width edited and capacitor units added in the extracted netlist, not committed.
- C2: as C1 with the comparator of section 4, 2026-12-23.
- O: scratch copies of the bench at tt after extraction, at tt and fs_3v6_125 on the schematic, and
  on a schematic copy with ku tied to VCM, 2026-12-23, each setting changed alone, not committed.
- P0: `signoff run signoff/channel_pre.toml -j 5`, 2026-12-23, on the sources of commit 6b70b74.
- P1: `signoff run signoff/channel.toml -j 7`, 2026-12-23, commit 2fb2b52, with runs stopped at a count
  of 12000 and 6000 points in place of the schedule of section 6.
- Q0: `signoff sim signoff/channel.toml comparator --schematic -j 3`, 2026-12-23, on the comparator
  of commit 9f4be16 (the reset and the kick selects on qr): the 17 corners and 40 mismatch samples at
  tt on the schematic.
- P4: `signoff run signoff/channel.toml -j 4`, 2026-12-23, on the sources of commit 9e0b4c6, run
  beside P5.
- P5: `signoff run signoff/channel_pre.toml -j 2`, 2026-12-23, on the same sources, beside P4.
