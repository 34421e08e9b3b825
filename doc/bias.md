# bias: design note

The bias cell turns the 50 nA master current at IBIAS into the gate voltages of the OTA, the input
buffer and the comparator. Each figure below names the run that made it (section 6).

## 1. How it works

The master current enters a stack of two NMOS devices. The lower one, xmaster, is the diode of VBN.
The upper one, xmaster_c, lifts IBIAS one V_GS above VBN, so that IBIAS and VBN are nets of their
own. Every other gate is a diode fed by a mirror of the master, so there is no loop and no
zero-current state to start from.

A diode must sit at the current density of the unit it serves, a 2/4 um device at 50 nA, but it
need not carry 50 nA. Each diode and its feeder are therefore chains of the unit in series, two
segments for half the unit's current and four for a quarter. A chain of identical segments on one
gate and bulk behaves as one device of the summed length. A single long device was not used, as
it would fall in another of the kit's model bins, whose threshold need not match the unit's.

VCN and VCP are long diodes, chains of 1/20 um segments, whose V_GS exceeds the OTA cascodes' by
about 0.2 V. That is the sinks' V_DS and the loads' V_SD. VBNC and VBPC are the comparator's own
gates, so that its switching never kicks the OTA's. VBPC is fed from VBNC, chain from chain.

Two diodes are trimmed in width. With every segment at the unit's 2 um, the OTA's tail units
received up to 7 % less than from the single-device bias of before, most at -40 C, and the VBPC
units drifted by 10 % from -40 to 125 C when fed from VBN (scratch run S1). The VBP diode's segments
are 1.85 um and VBPC's 2.12 um, which centre what remains within 5 % of the earlier currents.

## 2. Ports

The ports are given in the table below.

| port | direction | what |
|---|---|---|
| AVDD, AVSS | supply | 3.0 to 3.6 V |
| IBIAS | in | the 50 nA master current, counted in the supply current |
| VBN, VBP | out | the OTA's and the input buffer's NMOS and PMOS current gates |
| VCN, VCP | out | the OTA's cascode gates; VCP also the buffer's |
| VBNC, VBPC | out | the comparator's NMOS and PMOS current gates |

## 3. Branches

The table below gives each branch, its chains and its current from the branch ratios. Every
device is thick-oxide, NMOS on AVSS and PMOS on AVDD.

| branch | feeder | diode | current (nA) |
|---|---|---|---|
| master, VBN | IBIAS | xmaster, 2/4, with xmaster_c 4/4 above | 50 |
| VBP | xbp_feed, NMOS 2/4 x 2 on VBN | xbp, PMOS 1.85/4 x 2 | 25 |
| VCN | xcn_feed, PMOS 2/4 x 2 on VBP | xcn, NMOS 1/20 x 4 | 25 |
| VCP | xcp_feed, NMOS 2/4 x 4 on VBN | xcp, PMOS 1/20 x 4 | 12.5 |
| VBNC | xbnc_feed, PMOS 2/4 x 4 on VBP | xbnc, NMOS 2/4 x 4 | 12.5 |
| VBPC | xbpc_feed, NMOS 2/4 x 4 on VBNC | xbpc, PMOS 2.12/4 x 4 | 12.5 |
| total | | | 137.5 |

## 4. Figures

The bias bench, benches/bias.sp, puts one unit of the blocks' own size on each current gate with
its drain at VCM and prints the current each receives, the cell's supply current with the master
counted, and the two cascode gates. No row names its figures, so `signoff sim` runs it. The table
below compares this cell (run B1) with the same bench on the single-device bias of commit 6790951
(run B0), where every diode carried a whole unit, corner by corner on the schematics.

| figure, 17 corners | change from the single-device bias |
|---|---|
| unit current on VBN | 0.0 % |
| unit current on VBNC | -2.2 to +2.5 % |
| unit current on VBP | -4.7 to +3.4 % |
| unit current on VBPC | -4.4 to +3.5 % |
| VCN and VCP, largest change | 20.5 and 27.6 mV |
| bias.i_bias_na | 133.8 to 145.6 nA, from 360.6 to 370.4 nA |

The figures judged by the specification's and the project's rows are given in the table below.

| figure | after extraction | on the schematics |
|---|---|---|
| integrator.i_bias_na, 17 corners (stretch row i_bias, 150 nA) | 133.8 to 145.6 nA, highest at ff_3v6_125 (run P1) | 133.8 to 145.6 nA (run B1) |
| integrator.i_ota_na, 17 corners (stretch row i_ota, 700 nA) | 654.2 to 681.5 nA (run P1) | |
| integrator_gain, lowest of 17 corners (60 dB) | 80.69 dB at sf_3v0_m40 (run P1) | 80.69 dB (run P0) |
| bias.area_um2 | 3715.2 um2, 97.55 x 38.09 um (run P1) | |

The OTA's supply current is twice its sinks' current whatever its tail, so i_ota_na does not show
the tail. The bias bench's unit current on VBP does.

## 5. Layout

The NMOS and the PMOS devices stand in one ring each on their own bulk, two rows to a ring. Each
chain is a row of segments whose series nodes join in place, and only the nine ports take tracks.
Each feeder stands beside the diode it copies: both of the master's feeders either side of it, VBPC's
feeder beside the VBNC diode, and both of the VBP diode's feeders either side of it. The four 20 um
diodes of VCN and VCP set the width. drc, lvs (36 devices, 9 ports) and pex pass (run P1).

## 6. Runs, and what was not run

- B0: `signoff sim signoff/channel.toml bias --schematic -j 1 --samples 0`, 2026-12-23, in a copy of
  the project with cells/bias.spice of commit 6790951.
- B1: `signoff sim signoff/channel.toml bias --schematic -j 2 --samples 0`, 2026-12-23, on this cell.
- S1: scratch copies of the bias bench's run folders at the 17 corners on the schematics,
  2026-12-23, each with one variant of the chains and widths, not committed.
- P0: `signoff run signoff/channel_pre.toml -j 5`, 2026-12-23, on the sources of commit 6b70b74: 777 s
  wall, 43.8 CPU-minutes, SIGNOFF OPEN.
- P1: `signoff run signoff/channel.toml -j 7`, 2026-12-23, commit 2fb2b52: 2108 s wall, 133.8
  CPU-minutes, SIGNOFF OPEN, drc, lvs, pex and all eight faults passed.
- The bias cell was not run under mismatch. The kicks of the comparator's edges on VBNC and VBPC,
  whose diodes now carry a quarter of their earlier current, were not studied apart from the
  comparator bench's thresholds. What makes a chain's current drift with temperature against a
  single unit was not traced.
