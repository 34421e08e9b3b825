# comparator and sampler: design state

The hysteretic comparator with programmable delta and the sampler of the loop (architecture, sections
2, 4, 9 and 11; design review O1, L5). The sampler is done; the comparator is a DRAFT that does not yet
meet the delta rows, after extraction not at all. Figures below name their runs; nothing else was run.

## 1. Figures

| figure | value | run |
|---|---|---|
| delta_pos_mv static / s1 / s2, tt, schematic | 86.6 ... 120.24 mV (s2 over 120) | A |
| delta_neg_mv, tt, schematic | 87.98 ... 121.5 mV (s2 over 120) | A |
| delta_pos_mv / delta_neg_mv, ff_3v6_125, schematic | 87.95 ... 115.7 / 86.92 ... 114.57 mV (met) | A |
| ss_3v0_m40, schematic | no figure: at s1 an edge at 101.8 mV missed the crossing above one caught at 100.3 mV (OUT chatters) | A |
| delay, tt, schematic, rise / fall at s2 | 281 / 268 ns | A |
| tt, ss_3v0_m40, ff_3v6_125 after extraction | no figure: OUT never crosses mid-supply (tt, ss); the probes find no crossing (ff) | B |
| wiring capacitance of the extracted comparator | T 153 fF, a 67 fF, m 64 fF, bm 52 fF, b 50 fF, c 40 fF | B |
| drc, lvs, pex of comparator and sampler | pass (lvs: 58 and 20 devices match) | C |
| comparator current, mean over ramps, tt / ff_3v6_125 | 318 ... 394 nA / 540 ... 658 nA (budget: about 250 nA with the sampler) | D |

- A: `signoff sim signoff/channel.toml comparator --schematic -j 4 --corner tt,ss_3v0_m40,ff_3v6_125 --samples 0`, 2026-12-21.
- B: the same without `--schematic` (extracted), 2026-12-21, and the extracted netlist it simulated.
- C: `make layout && signoff run signoff/channel.toml --only lvs,drc`, 2026-12-21.
- D: plain ngspice scratch runs of bias + comparator + sampler with signoff's model header of each corner,
  triangles at 2, 66 and 120 mV/us, 2026-12-21 (scratch decks, not committed).
- E: `signoff run signoff/channel.toml -D variant=pre -D layout=`, 2026-12-21: on the schematic 7 of the 17
  corners give no figure (OUT chatters near the threshold, so the post script decides no threshold), and
  4 of the 40 mismatch samples at tt likewise. The 17 corners and 40 samples run in every sign-off run.

## 2. How delta is made, and why

The threshold node T (gate of xin_n) carries 17 MIM units 6 x 6 um with one top plate. At each flip of
OUT, T is reset to VREF through complementary switches with dummies; one starved-inverter delay later the
bottom plate k of one unit moves between VREF and AVSS, so the threshold jumps to VREF -/+ VREF/17 (88 mV
less T's parasitic share). A ratio of capacitors depends on neither supply nor temperature; any delta made
from MOS current ratios at a fixed current rises from -40 to 125 C by 1.34 to 1.56 times in scratch runs,
more than the 80 to 120 mV band allows with offset and lag. DSEL 00 0 mV, 01 10 mV (about 7 nA of
unbalance into the pair's branch: PTAT, unjudged), 10 100 mV (the kick), 11 both.

## 3. Topology (draft)

NMOS pair (xin_p on VIN, xin_n on T; 2 + 2 units 4/2) with diode loads; a latch second stage (copies of
both branch currents into NMOS diodes with a cross-coupled pair 3 % wider: about 1 mV of its own
hysteresis); a push-pull third stage; OUT from an inverter starved on both sides; a chain of starved
inverters (e, f) orders the reset of T and the kick. Two clamps with their gates on VREF give T a DC path
at start-up. Bias gates VBNC and VBPC come from `bias` (50 nA diodes each).

The sampler: a static master-slave latch of 20 minimum devices, D low (D_0 = -1) while RST is high,
sampling IN at the rising CLK edge; RST must fall while CLK is low (the sequencer's order).

## 4. What fails, and why

- Lag: the latch's off node starts near 0 V and must charge to V_GS from a copy of the pair's current, so
  the lag at the loop's steepest slope (120 mV/us) grows as the square root of node capacitance over
  current; at tt it puts s2 at 120.2 / 121.5 mV (run A).
- After extraction the comparator does not switch (run B): the single-column layout with one routing
  channel puts 40 to 150 fF of wiring on nodes the schematic leaves at a few fF, and T's 153 fF also
  lowers delta by about 11 %. The comparator needs a compact layout with its fast nodes kept short.
- Current over budget (run D), from the latch copies running at 3 times the branch current.
- ss_3v0_m40: OUT chatters near the threshold at s1 (run A); T drifts about 12 mV between decisions in
  run D.
- Not run: the 10 mV setting; mismatch outside signoff's own run; the comparator in the loop.
