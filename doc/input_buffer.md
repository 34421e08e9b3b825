# input_buffer: design note

The buffer between the electrode at IIN and the integrator's summing node. It holds IIN at VREF and
passes the electrode's current on, so that the references' steps at the summing node do not reach
the electrode. Each figure below names the run that made it (section 12).

## 1. How the buffer works

An NMOS pass device has its source on IIN and its drain, through an NMOS cascode, on OUT. A sink of
125 nA draws from IIN and a matched source of 125 nA feeds OUT. The pass device therefore carries
125 nA less the electrode's current, 25 to 225 nA over +/-100 nA, and OUT delivers the electrode's
current to the integrator. Current into IIN leaves OUT into the summing node.

The sink and the source are chains of six 20 um segments, mirrored from the references' 24-segment
IREF diode. The sink hangs on the IREF gate directly. A 24-segment feeder on the same gate drives a
24-segment PMOS diode, whose gate the source shares. Both therefore scale with IREF and carry four
times its current.

A regulating amplifier holds IIN at VREF. It is an NMOS pair with a cascoded PMOS mirror load, its
tail on VBN from the bias cell. IIN drives the output side, so the pass gate falls as IIN rises. A
1 pF gate capacitor to AVSS sets the loop's slow pole.

The cascode's gate comes from a narrow NMOS diode on VREF fed with about 10 nA from VBP. The diode
runs at a higher current density than the cascode, so the cascode's source, the pass device's
drain, sits 0.1 to 0.25 V above VREF over the range. A 0.6 pF capacitor holds the cascode's gate.
The 10 nA returns through the VREF pin.

VCM is now the integrator's and the comparator's reference. The integrator's input switch joins
OUT to the summing node in the synchronous step, and its steering switch sends OUT to the dump at
VCM during compensation. The electrode stays held at VREF in both steps.

## 2. Why a cascode, and why VREF sits below VCM

When the references toggle, the summing node steps by the amplifier's feed-through, about 0.1 V,
with a dip of up to 0.25 V as the integrator settles. Without a cascode the pass device's drain
took the whole step. Its output conductance and its gate-drain coupling moved its current by a few
nA, and with a 1 nF or 10 nF electrode behind 10 kohm almost all of that current flows through the
electrode within the period: the kick was 2.2 % at tt and 3.1 % at ff, 3.6 V, 125 C at -100 nA
(run D2). A longer pass device did worse (5.4 % with L = 20 um), and a self-biased cascode on the
pass gate reached 3.3 % (run D3). The cascode with its own gate bias holds the drain within a few
mV and brought the kick to 0.66 % at that corner (run D4). After extraction the wiring's coupling
into the pass gate and the cascode's gate raised the kick to 1.06 % at ff, 3.0 V, -40 C with 0.3 pF
on each (run P0). Three times the gate capacitor and twice the cascode's brought it to 0.51 % in a
copy of that extracted run (run D5), and to 0.55 % at most over the 17 corners (run P).

The pass device and the cascode each need about 0.1 V in saturation, and the summing node's dip
comes on top. VCM is therefore 0.65 V above VREF in the benches' conditions: VREF = 1.0 V and
VCM = 1.65 V. The amplifier's NMOS pair sets the lower end of VREF, since its tail must keep
saturation below VREF less a V_GS.

## 3. Ports

The buffer's ports are these.

| port | direction | function |
|---|---|---|
| AVDD, AVSS | supply | analog supply and ground |
| IIN | in | working electrode, held at VREF |
| VREF | in | electrode potential, driven from outside; takes about 10 nA of the cascode bias |
| OUT | out | the electrode's current, into the integrator's input switch |
| IREF | in | gate of the references' IREF diode |
| VBP, VBN, VCP | in | the bias cell's PMOS unit, NMOS unit and PMOS cascode gates |

## 4. Sizes

The devices are these, all thick-oxide.

| devices | W / L (um) | role |
|---|---|---|
| xsink_1..6 | 0.84 / 20 each | sink from IIN, 125 nA |
| xfeed_1..24 | 0.84 / 20 each | feeder into the PMOS diode, 31 nA |
| xpdiode_1..24 | 1.26 / 20 each | PMOS diode |
| xsource_1..6 | 1.26 / 20 each | source into OUT, 125 nA |
| xpass | 8 / 8 | pass device |
| xcasc | 8 / 2, m = 4 | cascode |
| xlevel_src, xlevel | 2 / 20, 0.42 / 20 | cascode gate bias, about 10 nA |
| xtail | 1 / 8 | amplifier tail on VBN |
| xin_ref, xin_sense | 2 / 4, m = 2 | amplifier pair |
| xload_ref, xload_out | 1 / 8 | mirror load |
| xcasc_ref, xcasc_out | 2 / 1 | load cascodes on VCP |
| xgate_cap | 10 / 10, m = 3 | pass gate capacitor to AVSS, about 1 pF |
| xlevel_cap | 10 / 10, m = 2 | cascode gate capacitor to AVSS, about 0.6 pF |

## 5. VREF and VCM

The benches run with VREF = 1.0 V and VCM = 1.65 V. Run V moved VREF over 0.8 to 1.3 V with VCM at
1.65 V, at ss 3.0 V -40 C, ff 3.6 V 125 C, fs 3.0 V -40 C and sf 3.0 V 125 C on the schematic. The
table gives the worst of the four corners.

| VREF (V) | 0.8 | 0.9 | 1.0 | 1.1 | 1.2 | 1.3 |
|---|---|---|---|---|---|---|
| kick_pct, worst | 0.31 | 0.33 | 0.39 (run A) | 0.45 | 0.81 | 2.76 |
| hold_mv, worst | 1.53 | 1.36 | 1.20 (run A) | 1.04 | 0.88 | 0.73 |

At VREF = 1.0 V extraction raised the worst kick from 0.39 to 0.55 % (runs A and P). With that
factor VREF may lie from 0.8 to 1.1 V with VCM at 1.65 V, which keeps VCM 0.55 to 0.85 V above VREF.
From 1.2 V the cascode's headroom is gone. VREF below 0.8 V was not run. VCM itself was run at
1.65 V only. The integrator's gain window and the comparator's thresholds were judged there, and
other values of VCM are not characterised.

## 6. Figures

The buffer bench's figures at the 17 corners are these.

| figure | after extraction (run P) | on the schematic (run A) | limit |
|---|---|---|---|
| hold_mv, largest abs(IIN - VREF) over +/-100 nA | 0.23 to 1.19 mV | 0.23 to 1.20 mV | 5 mV |
| kick_pct, C_dl 10 pF, 1 nF and 10 nF | 0.20 to 0.55 % | 0.14 to 0.39 % | 1 % |
| start_mv, 20 periods after release | 24.2 to 25.5 mV | 24.7 to 26.0 mV | 5 mV (missed) |
| offset_na, output less electrode current at 0 | -2.90 to -0.42 nA | -2.90 to -0.45 nA | none |
| i_buffer_na, no input | 176.2 to 181.0 nA | 176.2 to 180.2 nA | 190 nA (stretch) |

The kick is largest with the 1 nF and 10 nF electrodes, where the electrode takes nearly all of a
disturbance within the period, and at ff, 3.0 V, -40 C. The offset is a gain-and-offset term of
the converter, like the references' mismatch. It comes from the sink and source chains, each of
six segments, and its spread under mismatch was not run.

The start is missed. With IIN and the electrode held at 0 V and then released, the amplifier drives
the pass gate to the rail and the pass device into triode. IIN then rises at once to the electrode's
potential, and the electrode, 1 nF behind 10 kohm, keeps IIN within a few mV of VREF while the loop
recovers. The amplifier's error, and with it the current that discharges the pass gate, stays small,
so the gate fell at about 5 mV/us with the earlier 0.3 pF on it (run S), and IIN drifts 25 mV above
VREF within the 20 periods (runs A and P). A power-up from 0 V of every node behaves alike: the
references' IREF diode takes about 170 us to charge, and IIN swung from -29 to +19 mV over the next
400 us (run S, tt, with the earlier 0.3 pF). The loop is slow and lightly damped with a large
electrode, since the amplifier and the double layer act as two integrators in series. A lead zero at
the pass gate, or a clamp that keeps the pass device out of triode, are the next steps. Row
buffer_start stands in the pending list.

## 7. The bench

benches/buffer.sp holds the bias cell, a copy of the references' IREF diode, the buffer and the
integrator at cap code 7, with the electrode model of the conditions at IIN. The buffer has its own
supply. Its runs are these.

| run | what it does | figures |
|---|---|---|
| op | no input | i_buffer_na |
| dc | the electrode's current swept over +/-100 nA in 9 steps, the reset closed | hold_mv, offset_na |
| kick, C_dl 10 pF, 1 nF, 10 nF | the electrode at -100 nA, 128 nA pushed into the summing node, pulled out for one period from edge 1 to edge 2 | kick_pct |
| start | IIN and the electrode held at 0 V for the operating point, then released with the solution side rising to VREF over 1 us | start_mv |

The kick is the charge through the electrode over the period after each edge, less that of the
period before edge 1, in % of 128 nA x 4 us. The larger of the two edges is printed, once per
case. The kick runs at -100 nA, where the pass device carries its largest current. At +100 nA the
kick was 0.05 % at ss, 3.0 V, -40 C in the design runs (run D4).

The post script, blueprint_cells/benches/buffer.py, reads the runs' waveforms and prints the
figures. Its tests (tests/test_buffer_post.py) hold a case just past and just under 1 %, the worse
edge in both orders, hold in both orders and both signs, missing and garbled waveforms, and two hand
calculations: a current step dI for one period gives 100 dI T / Q_ref, and a voltage step dV across
a capacitor C_dl gives 100 C_dl dV / Q_ref.

## 8. The range bench through the buffer

The figures of this section come from the range bench as it stood before the channel was drawn,
with the loop closed by a bench comparator, sampler and references. The bench now runs the
channel's own loop (channel design note, section 5).

The range bench took IIN through the buffer into the integrator, its window VCM +/- V_sw with
V_sw the swing sum, 0.43 V. The electrode's exchange no longer reached the loop, so each trial ran
20 periods before its 40 judged ones, against 50 and 150 before. input_range was 120 nA at all 17
corners on the schematic (run R), with U at 1.29 to 2.01 V at +/-100 nA.

Run Q ran 64 periods at +100 nA at tt and set the decisions beside the recursion of equations 1
and 2 of the semi-synchronous paper, with the steps of U per period taken from the run and delta
from the conditions (119 mV). In the run D is +1 in runs of three periods, from periods 9 and 38,
29 periods apart. The recursion puts runs of four periods from periods 15 and 50, 35 periods apart.
The two sequences differ in 15 of the 64 periods, and the difference was not traced further. The
bench's comparator adds its delay to a delta that already holds the comparator's lag, which the
recursion leaves out. The bursts of 86 periods of the integrator design note's run C are gone, and
D follows the per-period recursion's pattern of short runs.

    run:       --------+++--------------------------+++------------------------
    equation:  --------------++++-------------------------------++++-----------

## 9. The integrator's load

With only the buffer's output on the summing node, the integrator's amplifier sees almost no load
through the bank. It rang at about 3 MHz while carrying 225 nA at ff, 3.6 V, 125 C, with the summing
node swinging 0.45 V (run D1). The electrode's capacitance had damped it before. The integrator now
carries xload_cap, about 1 pF of NMOS gate from OUT to AVSS, and the ringing is gone. The
integrator's gain over the new window, 1.22 to 2.08 V, is 81.44 dB at least after extraction
(README, section 3, run T6) and 81.5 dB at least on the schematic over 1.23 to 2.07 V (run I).

## 10. Layout

The buffer is drawn in three columns, 229.4 x 51.3 um, 11,777 um2 against a budget of 5,000 um2.
The 60 segments of the bias pair set the size. Each takes 21.2 um along its row, and the rows of
chains alone need about 4,700 um2. The first column holds the NMOS chains under the PMOS chains,
each short chain's row between the halves of its long chain. The second holds the pass device with
its cascode and the amplifier's pair, each a protected group in its own ring. The third holds the
capacitors, the tail, the level branch and the loads. The area is on the pending list.

## 11. Not run, and open

- Row buffer_start is missed (section 6).
- The buffer's area is twice its budget (section 10).
- The offset under mismatch, and VCM other than 1.65 V, were not run.
- The kick at +100 nA is not in the bench. The design runs put it at 0.05 % (section 7).
- Ring faults for the buffer's two protected groups are not entered.

## 12. Runs

- A: `signoff sim signoff/channel.toml buffer --schematic -j 7`, 17 corners, with the final capacitors.
- D1 to D4: scratch decks on the schematic, not kept: the buffer with the integrator at cap code 7, a
  bench current of 125 nA stepped into the summing node for one period, the electrode at -100 nA or
  +100 nA, C_dl 10 pF, 1 nF and 10 nF. D1 had no load on the integrator's output. D2 had an
  uncascoded pass device (W/L 2/8), D3 a pass device stacked on a wide device of the same gate, D4
  the cascode of this design at VCM 1.65 V, with 0.3 pF on each gate.
- D5: copies of run P0's extracted ff_3v0_m40 deck with ideal capacitors added on the pass gate and the
  cascode's gate, the 1 nF case, not kept.
- I: `signoff sim signoff/channel.toml integrator --schematic -j 3`, 17 corners.
- P0: `make layout && signoff run signoff/channel.toml`, with 0.3 pF on each gate: buffer_kick failed.
- P: `make layout && signoff sim signoff/channel.toml buffer -j 7`, after extraction, with the final
  capacitors. The clean-clone CI run gives the same rows (README, section 3).
- Q: `make study DECK=benches/studies/range_recursion.sp`, tt, schematic.
- R: `signoff sim signoff/channel.toml range --schematic -j 2`, 17 corners, delta_loop 119 mV.
- S: scratch copies of the buffer bench's start run at tt on the schematic with 0.3 pF on each gate:
  the release from 0 V with the internal nodes written, and a start of every node from 0 V (`uic`),
  600 us, not kept.
- V: `signoff sim signoff/channel.toml buffer --schematic --corner C --at vref=0.8,0.9,1.1,1.2,1.3 -j 1`
  for the four corners of section 5, with the final capacitors.
