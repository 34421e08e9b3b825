# Channel current split

The specification bounds the channel's analog supply current at 2 uA at every corner, masters
counted. Each block's bench prints its own mean supply current, and the project's stretch rows hold
each to its share. This note adds them up. Every figure is from
the post-extraction sign-off run P1 of 2026-12-23 (`signoff run signoff/channel.toml -j 7`, commit
2fb2b52) unless another run is named.

## 1. Split

The table below gives each block's figure at tt, its highest over the 17 corners with that corner,
and its target.

| block | figure | tt (nA) | highest (nA), corner | target (nA) |
|---|---|---|---|---|
| OTA | integrator.i_ota_na | 668.4 | 681.5, sf_3v6_125 | 700 |
| bias, master counted | integrator.i_bias_na | 139.5 | 145.6, ff_3v6_125 | 150 |
| comparator and sampler | comparator.i_comparator_na | 324.3 | 448.1, ff_3v6_125 | 250, missed |
| references, IREF counted | references.i_references_na | 236.4 | 246.1, ff_3v6_125 | 160, missed |
| input buffer | buffer.i_buffer_na | 178.4 | 181.3, sf_3v6_125 | 190 |
| sum | | 1547.1 | 1701.1, ff_3v6_125 | 1450 |

The sum at each corner is that corner's five figures added. It is highest at ff_3v6_125, at
1701.1 nA, 99 nA under the 1.8 uA that the blocks may take before the channel's wiring, and lowest
at ss_3v0_m40, at 1458.8 nA. The channel's own supply bench measures the whole, 1.459 to 1.811 uA
after extraction, highest at ff_3v6_125 (channel design note, section 4, run P2).

## 2. Hand sums at tt

The hand sum of each block counts its always-on branches from their size ratios, in units of 50
nA, the master's unit, or of I_ref, 31 nA into IREF. The table below sets them beside the figures at
tt.

| block | branches | hand (nA) | tt (nA) | difference |
|---|---|---|---|---|
| OTA | two sinks of 7 units | 700 | 668.4 | -4.5 % |
| bias | master 1, VBP and VCN feeders 1/2 each, VCP, VBNC, VBPC feeders 1/4 each | 137.5 | 139.5 | +1.5 % |
| references | IREF 31, feeder 2 I_ref, source 4 I_ref | 217 | 236.4 | +9.0 % |
| input buffer | feeder I_ref, source 4 I_ref, level branch 0.2 unit, amplifier tail 0.25 unit | 177.5 | 178.4 | +0.5 % |
| comparator, static | two tails of 1.55 units, clamp-gate sink 0.21 unit | 165.5 | | |
| sum without the comparator | | 1232.0 | 1222.8 | -0.7 % |

Each difference without the comparator is smaller than that block's smallest branch: 350, 12.5,
31 and 10 nA. A branch counted twice in a hand sum, or a branch missing from a bench, would move the
difference by at least that much. The OTA's sinks sit at a V_DS of 0.18 V against the master's 0.77
V and carry a little less than their units. What the references draw beyond their hand sum, 19 nA,
was not traced here.

The comparator's figure holds, beyond its static branches, the gain devices' current near their
trip, the latch's pull-ups and the delay stage while they switch, and the sampler cell's 62.3 nA over
a clock period with a decision. These follow from no size ratio, so the comparator has no hand sum
beyond its 165.5 nA, which its tt figure of 262.1 nA without the sampler exceeds.

The bias cell's hand sum is also held by a test: tests/test_currents_hand.py runs the integrator
bench at tt on the schematics and holds i_bias_na within 4 % of 137.5 nA, a bound that the smallest
branch counted twice, 12.5 nA or 9 %, would break.

## 3. Not run

The split adds the blocks' own benches. Their supplies, bias and conditions differ slightly from
the channel's: each bench holds its block at its own operating point, with no other block drawing
from the same gate. The references' feeder and IREF ratio were left as they are, since the sum stays
under 1.8 uA at every corner.
