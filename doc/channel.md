# channel: design note

The channel is the whole semi-synchronous sigma-delta loop in one cell: bias, input buffer,
integrator, comparator, sampler and references, laid out together. Each figure below names the run
that made it (section 9).

## 1. How the loop works

The electrode's current enters at IIN. The input buffer holds IIN at VREF and passes the current on
at its output. In the synchronous step (SYNC high) the integrator's input switch joins that output
to the summing node. In the compensation step (SYNC low) the steering switch sends it to the dump at
VCM, and the electrode stays held.

The integrator holds the summing node at VCM and integrates onto its bank. Current into the
summing node makes U, the integrator's output, fall. The comparator watches U against VCM with
hysteresis, delta above and below at the DSEL setting. The sampler takes the comparator's decision
at each rising edge of CLK and drives D. D steers the references. D high pushes I_ref into the
summing node and U falls. D low draws I_ref out and U rises. RST closes the reset switch across the
bank, so U starts at VCM, holds D low and holds both of the comparator's threshold nodes on VCM.

The bias cell turns the master current at IBIAS into the gates of the OTA, the buffer's amplifier
and the comparator. IREF is the gate of the references' IREF diode. The buffer's bias pair mirrors
the same gate, so full scale and the buffer's bias follow IREF together.

The table below gives the nets that join the blocks inside the channel.

| net | from | to |
|---|---|---|
| vbp, vcp, vbn | bias | input buffer, integrator |
| vcn | bias | integrator |
| vbnc, vbpc | bias | comparator |
| buffer_out | input buffer OUT | integrator IIN |
| sum | integrator SUM | references OUT |
| out | integrator OUT | comparator VIN |
| decision | comparator OUT | sampler IN |
| RST | the channel's pin | integrator, comparator and sampler |

## 2. Pins

The channel's pins are given in the table below. Every pin is labelled on metal in the top cell.

| pin | direction | what |
|---|---|---|
| AVDD, AVSS | supply | 3.0 to 3.6 V |
| IIN | in | the working electrode |
| VREF | in | the electrode potential, driven from outside, at which the buffer holds IIN |
| VCM | in | the integrator's and the comparator's reference, and the dump node |
| IBIAS | in | the 50 nA master current, counted in the supply current |
| IREF | in | the reference current, 31 nA at the +/-100 nA range, counted in the supply current |
| CLK | in | the sampling clock, 4 us at the +/-100 nA range |
| RST | in | reset, U to VCM, D low and the comparator's thresholds on VCM, released while CLK is low |
| SYNC | in | high for the synchronous step, low for compensation |
| CAP2, CAP1, CAP0 | in | the integrating capacitor's code, 7 at the +/-100 nA range |
| DSEL1, DSEL0 | in | the comparator's delta, code 2 (100 mV) at the +/-100 nA range |
| D | out | the sampled decision, to the counter |

## 3. Floorplan

The six blocks are placed as drawn and tested alone, each cell unchanged inside, and wired at the
top on metal 4 and metal 5. The picture below is drawn from the GDS by `make picture`
(blueprint_cells/picture.py), with the top-level wires in blue (metal 4) and red (metal 5).

![floorplan of the channel](channel_floorplan.png)

The integrator stands on the right with its bank uppermost. The comparator lies on its side to the
left of it, its input facing the integrator's output, and the sampler beside the comparator's output.
The references run across under both, their output under the integrator's summing node, and the
buffer and the bias cell form the bottom row. The table below gives each block's place, measured
from the outline's lower left corner, and its size against its budget.

| block | turned | origin (um) | size (um) | area (um2) | budget (um2) |
|---|---|---|---|---|---|
| input_buffer | no | 0.00, 0.00 | 229.37 x 51.34 | 11,776 | 5,000 |
| bias | no | 233.37, 0.00 | 97.55 x 38.08 | 3,715 | 4,000 |
| references | mirrored, OUT on top | 29.59, 55.34 | 301.32 x 46.12 | 13,897 | 5,000 |
| comparator | a quarter turn | 33.86, 105.47 | 116.12 x 254.29 | 29,528 | 8,000 with the sampler |
| sampler | mirrored | 0.00, 208.97 | 29.86 x 46.39 | 1,386 | |
| integrator | no | 153.98, 105.47 | 165.55 x 270.13 | 44,720 | 15,000 |
| gaps and top-level wiring | | | | 19,269 | 13,000 |
| channel | | | 330.92 x 375.59 | 124,292 | 50,000 (stretch row) |

The blocks' own outlines take 105,023 um2, twice the stretch row, so no placement of these blocks
meets it. The MIM layers are not stacked over the active blocks yet.

The top-level wires reach each block port by a via stack up from the port's metal 1 spine, and keep
off the comparator's capacitor arrays, threshold groups and input pairs, the integrator's bank and
input pair, the references' chains and the buffer's pass device and input pair. No other net runs
along the spines of sum, out, buffer_out and IIN; other nets only cross them. The table below gives
the lengths of the nets between blocks that the loop's speed depends on, and the capacitance that
the top level adds to each after extraction.

| net | top-level wire (um) | added capacitance (fF) |
|---|---|---|
| sum | 14.7 | 3.8, to 381.9 in all |
| out | 44.1 | 6.6 |
| decision | 35.6 | 4.3 |
| buffer_out | 122.7 | 15.8 |

The comparator's threshold nodes gain 0.19 and 0.02 fF. The ten pins that reach one block only
(IIN, VREF, IBIAS, CLK, SYNC, CAP2 to CAP0, DSEL1, DSEL0) are labelled on their metal 4 pads inside
that block's routing channels, not at the outline's edge.

## 4. Supply current

The supply bench, benches/supply.sp, runs the channel converting in the synchronous step at
-100, 0 and +100 nA through the electrode model. Both master currents come from the AVDD source,
so its mean current counts them. Each input runs 8 periods, 2 of pre-roll and 6 judged, 24
periods a run. iavdd_ua is the largest of the three means.

The table below gives the bench's figures over the 17 corners.

| figure | after extraction | on the schematics |
|---|---|---|
| supply.iavdd_ua (supply_current, 2 uA) | 1.464 to 1.853 uA, highest at ff_3v6_125 (run P4) | 1.357 to 1.552 uA, highest at sf_3v6_125 (run P5) |
| at tt, -100, 0 and +100 nA | 1.549, 1.555, 1.539 uA (run P4) | 1.366, 1.355, 1.420 uA (run P5) |

The mean depends little on the input. Each block's always-on branches draw the same whichever way
D steers the references, and the comparator decides twice in a cycle of the loop. What moves the
figure is how many of those decisions fall in the six judged periods. At 0 nA both legs of the
cycle are fast, and at +/-100 nA a cycle takes about 25 periods. After extraction 0 nA gives the
largest figure at ff_3v6_125, 0.17 uA above -100 nA, the corner where the comparator bench's
decisions cost the most.

After extraction iavdd_ua is 0.07 to 0.31 uA higher than on the schematics at the same corner,
least at ss and most at 3.6 V, ff_3v6_125 the highest. Where the extra goes, between the
comparator's decisions, the sampler's clock edges and the blocks' static branches, was not traced.

The hand sum of the always-on branches, from the channel current note, is OTA 700, bias 137.5,
references 217, buffer 177.5 and the comparator's static branches 165.5 nA, 1397.5 nA in all. The
channel at tt and 0 nA draws 1354.6 nA on the schematics (run P5), 3.1 % below it, and 1391.7 nA
over 12 judged periods (run S0), 0.4 % below. The figure moves by about 50 nA with the window, by
the decisions it holds. A block missing from the channel, the smallest being the bias at 137.5 nA,
or a current counted twice or in the wrong sense, would move it by about 10 % or more.

The table below sets the channel's figure beside the current split of the architecture's budget
and the blocks' own bench figures at tt after extraction (run P1 of the channel current note).

| block | target (nA) | own bench at tt (nA) |
|---|---|---|
| OTA | 700 | 668.4 |
| bias, master counted | 150 | 139.5 |
| comparator and sampler | 250 | 324.3 |
| references, IREF counted | 160 | 236.4 |
| input buffer | 190 | 178.4 |
| sum | 1450 | 1547.1 |
| the channel at tt, 0 nA | 2000, the supply_current row | 1555.4 after extraction (run P4), 1354.6 on the schematics (run P5) |

After extraction the channel draws about what the blocks' own benches add up to at tt, and on the
schematics less. The comparator bench drives its
input through ramps at the loop's steepest slopes and decides many times a run, and each of its
decisions costs a burst of current in the gain devices and the latch. In the channel the comparator
decides once or twice in a cycle of the loop.

## 5. Input range on the channel's own loop

The range bench, benches/range.sp, now closes the loop with the channel's own comparator, sampler,
references and buffer, with no bench part in the loop. It converts 100 and 120 nA of each sign
through the electrode model, 1 period of pre-roll and 12 judged, and judges U against VCM +/-
V_sw, 0.43 V, the window over which the integrator bench holds the gain. fs_na is the largest
magnitude that stays inside with every smaller one, the lower of the two signs.

The table below gives the figure and the extremes of U over the 17 corners.

| figure | after extraction | on the schematics |
|---|---|---|
| range.fs_na (input_range, 100 nA) | 120 nA at every corner (run P4) | 120 nA at every corner (run P5) |
| lowest U, 100 and 120 nA into IIN | 1.3182 V at ff_3v0_125 (run P4) | 1.2809 V at ff_3v0_125 (run P5) |
| highest U, 100 and 120 nA out of IIN | 2.0592 V at ff_3v6_125 (run P4) | 1.9936 V at ss_3v0_m40 (run P5) |

The window runs from 1.22 to 2.08 V, so the highest U after extraction stands 21 mV inside it. Near
full scale one leg of the loop's cycle is slow. At 100 nA the references and the input differ by
25 nA, and U takes about 20 periods to cross back. Each extreme of U follows a fast leg, and the
first one came within 12 periods of the start at every corner, so the span is judged from the end
of the first period. At 120 nA into IIN the slow first leg outlasts the span, and that trial reaches
no extreme. The swing sum that sets V_sw bounds the extreme that a span does not reach.

The highest U at -100 nA varies from 1.878 to 2.028 V between corners that differ only in supply
or temperature (ff after extraction, run P4). The fast leg's overshoot past the threshold depends on
where the crossing falls in the clock period, and the start fixes that phase differently at each
corner.

## 6. Checks on the layout

drc, lvs and pex judge the channel as they judge each block. lvs flattens every block, with no
black box, and matches 389 devices and 16 ports against this schematic (run P4). pex gives the
netlist that the supply, range and start benches simulate after extraction, with 5858 fF of wiring
capacitance (run P4).

The ring check (`make check-rings`) reads the channel's GDS as well as each block's. It finds the
five protected groups (the integrator's input pair, the references' sink and source chains, the
buffer's pass device with its cascode, and the buffer's input pair) inside the channel, each in the
single hole of a closed tap ring of its type. With either buffer ring fault applied, the check
fails each of the two groups in the buffer and again in the channel, 6 of 10 groups passing (run
P2).

The table below gives the planted faults that guard the channel's layout beyond the blocks' own.

| fault | what the patch does | caught by |
|---|---|---|
| ring_open_buffer | a one-grid cut through the rings of the buffer's pass device and input pair | the ring check, "ring open", in the buffer and in the channel |
| ring_missing_buffer | those two rings left out | the ring check, "ring missing", in the buffer and in the channel |
| channel_bias_crossed | the comparator's VBNC and VBPC wired crossed at the channel's top level | lvs of the channel |

The pre-extraction run draws no layout, so channel_bias_crossed has nothing to fail there and stands
in the pending list for that run.

## 7. Bench conditions and the start from power-up

The supply and range benches keep the comparator bench's simulator settings (Gear at reltol 5e-4,
gmin and chgtol of 1e-15, trtol=1), as the comparator's threshold nodes float between refreshes.
Both hold RST high from the operating point until 2 us, which holds U at VCM, D low and both
threshold nodes on VCM, and raise SYNC as RST falls.

The start bench, benches/start.sp, runs the channel from its operating point as a chip starts,
with no initial condition on any node. rtl/sequencer.v drives RST and SYNC through ngspice's
d_cosim under Icarus (`make cosim`), with a conversion requested from power-up, so the channel goes
through the sequencer's own reset and start phase and then at least 60 synchronous periods. It runs
at fs_3v0_125, at -100 nA and at 0 nA. Its post script prints U - VCM at every rising flip of the
comparator's output and VCM - U at every falling one in the synchronous periods, judged by the
limits of delta_pos and delta_neg, and the mean AVDD current over those periods, judged by the
limit of supply_current. The rows are the project's own, start_delta_pos, start_delta_neg and
start_supply_current.

The table below gives the bench's figures.

| figure | after extraction (run P4) | on the schematics (run P5) |
|---|---|---|
| start.iavdd_ua (start_supply_current, 2 uA), -100 and 0 nA | 1.474 and 1.536 uA | 1.426 and 1.429 uA |
| start.delta_pos_mv (start_delta_pos, 80 to 120 mV), every rising flip | 104.22 to 111.93 mV, 9 flips | 95.06 to 98.16 mV, 9 flips |
| start.delta_neg_mv (start_delta_neg, 80 to 120 mV), every falling flip | 91.30 to 101.10 mV, 8 flips | 90.29 to 94.25 mV, 8 flips |
| comparator flips that D does not follow | none | none |
| synchronous periods judged, each input | 65 | 65 |
| seconds a run, from its run folder, beside other runs | 243 | 181 |

## 8. Not run, and open

The items below are open or were not run.

- channel_area is missed, 124,292 um2 against 50,000, and stands in the pending list. The blocks'
  own outlines already take twice the row. The MIM layers are not stacked over the active blocks,
  and the comparator's active part is the largest excess.
- The channel's transients are slow. After extraction a period of the channel takes 4 to 6 s of
  CPU time, against the 0.1 s that the budget allows, and the range and supply benches take 146.5
  CPU-minutes of CI's two runs (README, section 3, run T12). The budget stands in the pending list.
- The start bench runs at one corner, fs_3v0_125. At the other 16 corners the channel starts from
  its operating point only in the supply and range benches, which hold RST for half a period and
  run no start phase.
- RST runs over the comparator's logic core and some bias lines pass over the integrator's lower
  amplifier groups on metal 4. Their coupling was not studied beyond the figures above.
- The ten pins that reach one block are labelled inside the outline, not brought to its edge. A
  chip's top level has to reach them there.
- The supply bench judges six periods an input, less than one cycle of the loop near full scale.
  Against twelve judged periods after three of pre-roll (run S0), iavdd_ua on the schematics moved
  by -22.5 to +79.8 nA over the 17 corners (run P3), inside the 0.15 uA left under the row after
  extraction (run P4).
- Not run: the channel under mismatch, `make mc500` and `make corners` with the channel, and a
  conversion of more than 13 periods. The channel_bias_crossed fault was checked by `signoff
  extract` on a patched copy (run F1), and in CI's post-extraction run (README, section 3, run T12).

## 9. Runs

- S0: `signoff sim signoff/channel_pre.toml supply --schematic -j 2`, 2026-12-23, on the supply
  bench of commit 30613eb, which judged 12 periods an input after 3 of pre-roll: 17 runs, 25.7
  CPU-minutes.
- R0: `signoff sim signoff/channel_pre.toml range --schematic -j 2`, 2026-12-23, on the range bench
  of commit 30613eb, which judged 20 periods after 5: 17 runs, 45.9 CPU-minutes. It gave 120 nA at
  every corner, and its waveforms set the judged span of the bench as it is now.
- F0: scratch copies of the supply bench's run folder at tt on the schematics, 2026-12-23, 30
  periods at -100 nA, with and without the starting state of th and tl, not committed.
- F1: `signoff extract signoff/channel.toml channel` in a copy of the project with
  tests/faults/channel_bias_crossed.patch applied and `make layout` rebuilt, 2026-12-23: lvs failed
  on nets vbnc and vbpc.
- P2: `signoff run signoff/channel.toml -j 6`, 2026-12-23, on commit fc7db93: SIGNOFF OPEN,
  2875 s wall, 231.9 CPU-minutes (13805 s user and 111 s system), run beside P3. drc, lvs and pex
  pass for all nine cells, and all ten faults of that commit are caught.
- P3: `signoff run signoff/channel_pre.toml -j 2`, 2026-12-23, on the same commit, beside P2:
  SIGNOFF OPEN, 3007 s wall, 93.2 CPU-minutes (5528 s user and 66 s system).
- P4: `signoff run signoff/channel.toml -j 4`, 2026-12-23, on the sources of commit 9e0b4c6 (the
  comparator's reset and the start bench), run beside P5 and beside two other workers' runs.
- P5: `signoff run signoff/channel_pre.toml -j 2`, 2026-12-23, on the same sources, beside P4.
- The floorplan, its wire lengths and the capacitance each top-level wire adds come from the
  layout's own build and from comparing the channel's extracted netlist with the blocks'.
