# integrator and cap_bank: design

The integrator (integrator_ota and cap_bank in feedback, input, steering and reset switches) and its
range bench. Figures on the schematic (runs A, B) and after extraction (runs D, E) belong to the
earlier bank of 11.5 um units. The bank now uses 20 um units, and section 8 gives its figures (runs
G and H).

Since the input buffer, the integrator's reference is VCM at 1.65 V, its input is the buffer's
output, and OUT carries a load of about 1 pF against ringing. The range bench runs through the
buffer. The input buffer design note gives those figures (sections 8 and 9). The figures below were
made with the reference and the electrode at 1.5 V on the summing node.

## 1. Figures

| figure | value | run |
|---|---|---|
| range.fs_na, 17 corners, schematic | 100 nA at ff_3v6_m40, ff_3v6_125 and sf_3v6_m40 (17 values 100 to 120) | A |
| range.fs_na, 17 corners, after extraction | 100 nA at ff_3v6_m40, ff_3v6_125 and fs_3v6_m40 (17 values 100 to 120) | D |
| integrator.gain_db over the new window 0.65 to 2.35 V, 17 corners | 78.88 dB at ss_3v0_125 (17 values 78.88 to 82.38) | B |
| range deck time, one corner (4 jobs on the machine): schematic / extracted | 47 to 62 s / 129 to 160 s | A, D |
| range.fs_na after the bias gained the comparator's branches: extracted / schematic | 100 nA at ss_3v6_m40 / at ff_3v6_m40 (17 values 100 to 120 each) | E |
| range deck time at tt, extracted, one core on an idle machine | 141 s | F |

range.fs_na per corner, schematic (A) and extracted (D); fs is the lower sign; the grid is 50, 100, 110, 120 nA per sign.

| corner | fs A | pos A | neg A | U at 100 nA, A (V) | fs D | pos D | neg D | U at 100 nA, D (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 110 | 110 | 120 | 0.967 to 2.055 | 110 | 110 | 120 | 0.881 to 2.028 |
| ss_3v0_m40 | 120 | 120 | 120 | 1.117 to 1.869 | 120 | 120 | 120 | 1.164 to 1.820 |
| ss_3v0_125 | 120 | 120 | 120 | 1.126 to 1.822 | 120 | 120 | 120 | 1.146 to 1.877 |
| ss_3v6_m40 | 110 | 110 | 120 | 0.837 to 2.084 | 110 | 110 | 120 | 0.906 to 2.170 |
| ss_3v6_125 | 110 | 110 | 120 | 1.008 to 2.050 | 110 | 110 | 120 | 0.955 to 2.059 |
| ff_3v0_m40 | 110 | 110 | 120 | 0.971 to 1.996 | 110 | 110 | 120 | 0.992 to 2.027 |
| ff_3v0_125 | 110 | 110 | 120 | 0.961 to 1.939 | 110 | 110 | 120 | 1.055 to 1.991 |
| ff_3v6_m40 | 100 | 100 | 100 | 0.906 to 2.226 | 100 | 100 | 100 | 0.856 to 2.216 |
| ff_3v6_125 | 100 | 100 | 110 | 0.965 to 2.091 | 100 | 110 | 100 | 0.905 to 2.163 |
| sf_3v0_m40 | 110 | 110 | 120 | 1.024 to 2.056 | 110 | 110 | 120 | 0.974 to 1.951 |
| sf_3v0_125 | 110 | 110 | 120 | 1.046 to 1.982 | 110 | 110 | 120 | 1.000 to 1.916 |
| sf_3v6_m40 | 100 | 100 | 100 | 0.895 to 2.179 | 110 | 110 | 110 | 0.806 to 2.097 |
| sf_3v6_125 | 110 | 110 | 120 | 0.931 to 2.127 | 110 | 110 | 120 | 0.853 to 2.135 |
| fs_3v0_m40 | 120 | 120 | 120 | 1.189 to 1.808 | 120 | 120 | 120 | 1.099 to 1.882 |
| fs_3v0_125 | 120 | 120 | 120 | 1.178 to 1.813 | 120 | 120 | 120 | 1.104 to 1.844 |
| fs_3v6_m40 | 110 | 110 | 120 | 0.872 to 2.027 | 100 | 100 | 110 | 0.948 to 2.119 |
| fs_3v6_125 | 110 | 110 | 120 | 0.912 to 1.992 | 110 | 110 | 120 | 0.981 to 2.063 |

- A: `signoff sim build/helper_range/range.toml range --schematic -j 4 --out build/helper_range/sim_all`,
  2026-12-21: a copy of signoff/channel.toml whose cells file is signoff/channel.cells.toml plus the
  bench entry (name range, deck benches/range.sp, post `python3 -m blueprint_cells.benches.range`,
  minutes 10). The window is 0.65 to 2.35 V at every corner.
- A0: as A with 130 nA added to the grid, `--out build/helper_range/sim_all` before A, 2026-12-21.
- B: `signoff sim signoff/channel.toml integrator --schematic -j 4 --out build/helper_range/sim_integrator`,
  2026-12-21.
- C (section 6): benches/range.sp with n_pre = 20, n_judge = 480, the grid cut to 100 nA and
  v(sum), v(d_a), i(vsol) added to its wrdata line, tt models, 3.3 V, 27 C, `ngspice -b`, 2026-12-21.
- D: `signoff sim build/helper_range/range.toml range -j 4 --out build/helper_range/sim_post_all`,
  2026-12-21, on the layouts then in build/gds (cap_bank and integrator drawn from these schematics).
- E: `make layout && signoff run signoff/channel.toml` and `signoff run signoff/channel.toml -D variant=pre
  -D layout=`, 2026-12-21, after the bias gained the comparator's two branches.
- F: `signoff sim signoff/channel.toml range -j 1 --corner tt`, 2026-12-21.

## 2. Cap bank and the swing sum

One unit, cap_mim_m3_1 11.5 x 11.5 um: a base unit always on, bit k adds 2^k units, so code c holds
c + 1 units. Code 7 (the range's, conditions) is 8 units, 1058 um2. Each deselected bit's bottom
plates are held at VREF.

| | value |
|---|---|
| C at code 7, nominal (2.0 fF/um2 x W^2) | 2.12 pF |
| C at code 7, low (1.78 fF/um2 x W^2), the swing sum's | 1.883 pF |
| (|I_in| + I_ref) T_clk / C = 225 nA x 4 us / 1.883 pF | 0.478 V |
| delta_loop + that + feed-through + lag = 0.12 + 0.478 + 0.12 + 0.13 | 0.848 V |
| V_sw (rounded up to 10 mV) / window at VREF 1.5 V | 0.85 V / 0.65 to 2.35 V |
| comparator delay bound t_cmp = lag x C / (|I_in| + I_ref) | 1.09 us |

The kit's model adds an edge growth to W and L (0.055 um at low C); the sum leaves it out, which
only under-states C. Why 11.5 um: the window must stay inside the span where the integrator bench
has judged 60 dB with room (0.62 to 2.38 V: integrator_ota design, section 5); 11.0 um would need
0.90 V, 11.25 um 0.87 V, 11.5 um 0.85 V with 30 mV to spare. A larger unit costs area and buys
nothing the range needs (section 6).

## 3. Switches

Every switch and inverter is one device of the generator's minimum, W/L 0.42/0.5 um, nfet on AVSS,
pfet on AVDD, as transmission gates.

| cell | devices | role |
|---|---|---|
| integrator | xsw_in_n/_p | IIN to SUM while SYNC is high |
| | xsteer_n/_p | IIN to VREF while SYNC is low (compensation step) |
| | xrst_n/_p | SUM to OUT while RST is high: U_0 = VREF with D_0 = -1 |
| | xinv_sync_n/_p, xinv_rst_n/_p | complements |
| cap_bank | xsel{k}_n/_p | b_k to BOT when CAPk is high |
| | xoff{k}_n/_p | b_k to VREF when CAPk is low |
| | xinv{k}_n/_p | complements |

- Minimum size: least channel charge into SUM at the SYNC and RST edges, least junction at IIN and
  SUM, whose leakage is the femtoampere end's offset. On-resistance costs nothing here: the input
  gate carries at most 100 nA, the select gates C dU/dt, at most 225 nA over the bank.
- Transmission gates: SUM and IIN sit at VREF (1.5 V), where a lone nfet has 1.5 V of gate drive
  at 3.0 V; BOT swings over the whole window.
- The steering gate keeps the electrode at VREF while SYNC is low, so no charge carries into the
  next conversion (design review L1).
- Counts: cap_bank 8 MIM units and 18 transistors; integrator 10 transistors and the two blocks.

## 4. The range bench

- bias at IBIAS + integrator at cap_code 7. The loop is closed in the bench until the comparator,
  sampler and references exist: hysteresis +/- delta_loop (0.12 V, the upper bound of the delta rows,
  not the 100 mV setting) about the VREF pin, delayed by t_cmp (1.09 us), so delta and lag enter as
  in the swing sum; a D flip-flop at CLK (250 kHz), reset to D_0 = -1; references +/- I_ref
  into SUM, D = 1 pushing U down. I_ref was 125 nA in the runs of this note. It is now 124 nA, the
  lowest the references give after extraction (references design note, section 6). All ideal parts
  are bench parts.
- Electrode (conditions): 2 pF pad at IIN; 10 kohm in series with C_dl 1 nF || R_ct 1 Mohm; the
  solution side at VREF + I_in (R_sol + R_ct); VREF through 1 kohm from an ideal source.
- Start: the operating point is taken with RST high and SYNC low, so IIN is steered to VREF and the
  electrode sits in its DC state (C_dl x R_ct is 1 ms); at 2 us RST falls and SYNC rises. 50 periods
  of pre-roll, then 150 judged periods (more than one of the loop's slow cycles, section 6).
- Grid 50, 100, 110, 120 nA for each sign (pos: current into IIN), 8 trials; each writes U with
  wrdata, and a manifest lists window, judged span, grid and finished trials. The post script
  (`python3 -m blueprint_cells.benches.range`) prints fs_na, the largest magnitude whose trial and
  every smaller one kept U within VREF +/- V_sw, the lower of both signs. A missing or garbled
  waveform, a trial missing from the list, an empty span or no passing trial fails with no figure.
- Not in the grid: 130 nA, above I_ref, which the loop can't balance; its drift (5 nA net) is slow,
  and in run A0 the +130 nA trial stayed inside the window at 13 of 17 corners, a false pass.

## 5. Reasons for the margins

- fs is 100 nA, the limit itself, at two corners on the schematic and three after extraction, all at
  3.6 V: 100 nA stays at least 0.12 V inside the window (2.226 V against 2.35 V, ff_3v6_m40, A),
  while 110 nA leaves it by 18 mV (pos) and 12 mV (neg) at ff_3v6_m40, by 88 and 28 mV at
  sf_3v6_m40 (A). The 3.6 V corners swing widest.
- Extraction moves single trials by tens of mV either way (sf_3v6_m40 up to 110, ff_3v6_125 and
  fs_3v6_m40 down to 100): a grid step of 10 nA is worth about that much swing near the top.

## 6. The electrode at the summing node (run C)

The summing node is not a virtual ground at the clock rate: the integrator's input looks like
1/gm_in, about 0.3 Mohm (gm_in 3.4 uS at tt: integrator_ota design, section 6), against the
electrode's 10 kohm into 1 nF. Each reference step therefore lands on C_dl, and the amplifier moves
it onto the bank with a time constant near C_dl / gm_in = 0.3 ms, about 70 periods. In run C at
+100 nA the electrode's current follows D (122 nA in while D = -1, 107 nA out while D = 1, against
100 nA of input), SUM stays within 10 mV of VREF, and D runs in bursts of about 86 periods at -1 and
10 at +1, where equation 1 of the semi-synchronous paper (section II) gives single +1 periods (one
moves U by (I_in + I_ref) T_clk / C, 0.42 V, more than 2 delta). U stays within 0.95 to 1.65 V.
The range row holds, but the code of a conversion follows this slow exchange, not the per-period
recursion: the dnl and carry rows will see it (architecture, section 11, the electrode's
capacitance at the summing node).

## 7. Not run

- Switch leakage at IIN and SUM and charge injection at the SYNC edges: no bench of the project
  measures them.
- The steering and reset gates under a conversion with compensation steps (carry and sweep benches).

## 8. The bank of 20 um units

The bank's unit grew from 11.5 to 20 um so that the loop's slopes (I_ref + I_in)/C fall by three:
the extracted comparator's delay, 0.36 to 0.71 us, then costs at most about 20 mV of the delta band
(comparator design note, section 5). The unit count and the switches are unchanged.

The table below gives the new bank's values and the swing sum of the shared bench conditions.

| | value |
|---|---|
| C at code 7, low MIM C (1.78 fF/um2 x 8 x 400 um2) | 5.70 pF |
| (|I_in| + I_ref) T_clk / C = 225 nA x 4 us / 5.70 pF | 0.158 V |
| delta_loop, measured (comparator design note, section 5) | 0.111 V |
| feed-through (planning, unchanged) | 0.12 V |
| lag, 0.71 us at 39.5 mV/us | 0.028 V |
| swing sum, rounded up to 10 mV | 0.42 V |
| window half-width V_sw, the sum but never under 0.85 V | 0.85 V |

The window stays 0.85 V, above the sum, because the electrode on the summing node swings U further
than the per-period sum: U reached 0.62 V from VREF at +/-100 nA (sf_3v6_125 and ff_3v6_m40, run H),
and with a 0.42 V window the range row fell to 50 nA at most corners. The gain is judged over the
same 0.85 V window. The input buffer, which removes the electrode's slow exchange, is not built yet.

The figures after the change are given below.

| figure | schematic | after extraction | run |
|---|---|---|---|
| integrator.gain_db over 0.65 to 2.35 V, 17 corners | 78.88 to 82.38 dB, lowest at ss_3v0_125 | 78.88 to 82.38 dB, lowest at ss_3v0_125 | G |
| range.fs_na, 17 corners | 110 to 120 nA, 110 at 11 corners with tt | 110 to 120 nA, 110 at tt | H |
| cap_bank drawn | | 153.55 x 149.47 um, 22,950 um2 | E2 |
| integrator drawn | | 165.55 x 256.19 um, 42,412 um2 | E2 |

- G: `signoff sim signoff/channel.toml integrator -j 8` and the same with `--schematic`, 2026-12-22.
- H: `signoff sim signoff/channel.toml range -j 8` and the same with `--schematic`, 2026-12-22.
- E2: `make layout`, 2026-12-22.

## 9. Planted fault mim_spacing_cut

The fault moves one active unit of the bank, xm_cb1_1, 1 um toward its right-hand neighbour
xm_cb2_1 once the array is drawn. The moved unit's bottom plate then lies 0.70 um from the
neighbour's MIM cap, where capm.11 asks 1.34 um of MiM cap to unrelated metal3. The drawn array
keeps 1.70 um there, 1.5 um between bottom plates and the neighbour's 0.20 um of metal3 beyond its
MIM cap on that side, so capm.11 and not capm.2a (0.84 um between MIM caps, 3.36 um drawn) is the
rule that binds the unit pitch.

The patched cap_bank fails signoff's drc with 202 markers of capm.11 and no other rule, where the
clean one passes (run Q). An earlier try counted no catch, because references and channel stood in
the library undrawn and their drc items were in error (run M). The library now lists only the cells
drawn, and the two undrawn cells stand on the pending list. The pre-extraction run judges no layout,
so the fault can't be caught there and stands on the pending list for that run.

- M: `signoff run signoff/channel.toml --only faults -j 2`, 2026-12-22, with references and channel
  in the library (integrator_ota and bias design note, section 9).
- Q: `signoff run signoff/channel.toml --only drc -j 2`, 2026-12-22, in a copy of the project with
  tests/faults/mim_spacing_cut.patch applied and only cap_bank built.
