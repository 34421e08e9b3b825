# integrator_ota and bias: design

The integrator's amplifier and the bias that feeds it. Figures before extraction (runs A, B, F, G)
and after it (runs C, D, E).

The bias cell has since been rebuilt from chains at a half and a quarter of the unit's current, and
has a design note of its own. Its figures here, the bias rows of sections 1 and 3, the bias paragraph
of section 2 and the bias table of section 4, describe the single-device bias of before, which drew
360.6 to 370.1 nA. The bias now draws 133.8 to 145.6 nA after extraction and meets its 150 nA, and
the OTA draws 654.2 to 681.5 nA (run P1 of the bias design note).

## 1. Figures

The table below gives each figure with the run that made it.

| figure | value | run |
|---|---|---|
| integrator.gain_db, lowest over the window, 17 corners | 77.84 dB at ss_3v0_125 (17 values 77.84 to 81.79) | A |
| integrator.gain_db at tt | 80.80 dB, at out = 0.62 V | A |
| integrator.gain_db after extraction, 17 corners | 77.84 dB at ss_3v0_125 (17 values 77.84 to 81.79) | C |
| integrator.gain_db after extraction on today's window 0.65 to 2.35 V (V_sw 0.85 V from the cap bank) | 78.883 dB at ss_3v0_125 (17 values 78.883 to 82.377) | D |
| drc, lvs, pex of bias and integrator_ota | pass; lvs 8 and 11 devices match (units merged) | C |
| bias.area_um2 / integrator_ota.area_um2 (drawn) | 3061 / 7401 um2 | C |
| gain at tt, out = VREF: simulated / from the gm-gds formula of section 6 | 86.83 dB / 87.35 dB | B |
| integrator.i_ota_na after extraction, 17 corners, out = VREF (target 700 nA) | 679.4 nA at sf_3v6_125 (17 values 652.6 to 679.4) | E |
| integrator.i_bias_na after extraction, 17 corners, master counted (target 150 nA) | 370.1 nA at ff_3v6_125 (17 values 360.6 to 370.1), missed | E |
| i_ota_na / i_bias_na at tt, after extraction and on the schematics | 666.5 / 365.4 nA | E, F |
| AVDD current at tt before the bias gained the comparator's branches (OTA + bias, master counted) | 926 nA: OTA 666, bias 260 | B |
| tail V_SD at tt, out = VREF | 0.87 V | B |
| V(IBIAS) at tt | 1.79 V | B |

- A: `signoff sim signoff/channel.toml integrator --schematic -j 4 --out build/sim_helper`,
  2026-12-21. The logs show each corner's temperature and vdd (e.g. ss_3v0_m40 at -40 C, 3.0 V).
- B: `ngspice -b benches/ota_op.sp` (tt models, 3.3 V, 27 C), 2026-12-21.
- C: `make layout && signoff run signoff/channel.toml` (post-extraction, capacitance only), 2026-12-21;
  the run's whole verdict was OPEN, every other failure on the pending list.
- D: the same command later on 2026-12-21, once the cap bank had set V_sw to 0.85 V and the bias had
  gained the comparator's two branches (the OTA's four unchanged).
- E: `signoff sim signoff/channel.toml integrator -j 2 --samples 0` (post-extraction), on layouts from
  `python3 -m blueprint_cells.build bias integrator_ota`, 2026-12-22. 28 CPU-seconds for 17 corners.
- F: the same command with `--schematic`, 2026-12-22. 14 CPU-seconds.
- G: `ngspice -b benches/ota_op.sp` (tt models, 3.3 V, 27 C), 2026-12-22, with the bias's six
  branches printed.

## 2. Topology

PMOS-input folded cascode, single-ended. Tail on VBP; the pair's drains fold into NMOS sinks on
VBN; NMOS cascodes on VCN lead up to a wide-swing cascoded PMOS mirror (cascodes on VCP, loads'
gates on the mirror side's cascode drain, `mir`). INP drives the mirror side, so OUT follows INP.
The input pair sits in its own n-well tied to the tail node: no body effect, so the tail keeps
its headroom at VREF = 1.5 V and AVDD = 3.0 V.

The bias has no loop. The master current enters a stack of two NMOS diodes: the lower one
(xmaster) is VBN; the upper one (xmaster_c) lifts IBIAS one V_GS above it, so that IBIAS and VBN
are nets of their own without a branch of current. VBP is a PMOS diode fed by an NMOS copy of
the master. VCN and VCP are long diodes (W/L 1/20) fed by copies of the master: their V_GS exceeds
the OTA cascodes' by about 0.2 V, which is the sinks' V_DS and the loads' V_SD. VBNC and VBPC are
the comparator's own NMOS and PMOS diodes, each fed at 50 nA. Every gate is therefore a mirror of
the master and there is no zero-current state but the master's own.

The bias draws seven master units with the master itself, 350 nA from the branch ratios and 365.4 nA at tt (runs
E, F), against a target of 150 nA (section 4).

## 3. Sizes

Units are nf = 1; m counts drawn devices.

| cell | device | type | W/L (um) | m | role |
|---|---|---|---|---|---|
| integrator_ota | xtail | pfet | 2/4 | 7 | 350 nA, 7 units of VBP's diode |
| | xin_p, xin_n | pfet | 4/2 | 4 each | 2x4 common centroid, n-well on `tail` |
| | xsink_l, xsink_r | nfet | 2/4 | 7 each | 350 nA each, 7 units of VBN's diode |
| | xcasc_nl, xcasc_nr | nfet | 4/4 | 2 each | long L for output resistance |
| | xcasc_pl, xcasc_pr | pfet | 4/1 | 2 each | wide and short: low V_SG, room for the loads |
| | xload_l, xload_r | pfet | 4/4 | 2 each | mirror |
| bias | xmaster_c | nfet | 4/4 | 1 | level shift, IBIAS above VBN |
| | xmaster | nfet | 2/4 | 1 | VBN, 50 nA |
| | xbp_n, xbp | nfet, pfet | 2/4 | 1, 1 | VBP, 50 nA |
| | xcn_p, xcn | pfet 2/4, nfet 1/20 | | 2, 1 | VCN, 100 nA |
| | xcp_n, xcp | nfet 2/4, pfet 1/20 | | 1, 1 | VCP, 50 nA |
| | xbnc_p, xbnc | pfet, nfet | 2/4 | 1, 1 | VBNC, 50 nA |
| | xbpc_n, xbpc | nfet, pfet | 2/4 | 1, 1 | VBPC, 50 nA |

41 units in integrator_ota (7 + 8 + 14 + 4 + 4 + 4), 13 in bias. Bulks: nfet on AVSS, pfet on AVDD,
except the input pair (on `tail`).

## 4. Supply currents

In the integrator bench each block has its own AVDD source. The bench prints i_ota_na and
i_bias_na at the middle point of its sweep, where the servo holds the output at VREF, and prints
neither if that point misses VREF by more than 2 mV. The bias's source also feeds the 50 nA master
at IBIAS, so i_bias_na counts it. The stretch rows i_ota and i_bias hold the two figures to their
targets at every corner, as the table below shows.

| figure | target | after extraction (run E) | schematics (run F) | verdict |
|---|---|---|---|---|
| integrator.i_ota_na | 700 nA | 652.6 to 679.4 nA, highest at sf_3v6_125 | 652.6 to 679.9 nA | met at 17 corners |
| integrator.i_bias_na | 150 nA | 360.6 to 370.1 nA, highest at ff_3v6_125 | 360.6 to 370.4 nA | missed at 17 corners, pending |

The OTA's branches at tt follow (run G, the same as run B).

| branch | nA | plan |
|---|---|---|
| tail | 358 | 350 |
| each input device | 179 | |
| each sink | 333 | 350 (V_DS 0.18 V against the master's 0.77 V) |
| each cascode branch | 154 | |
| OTA total (tail + both loads) | 666 | 700 |

Why tail = sink = 350 nA: the OTA's supply current is twice the sink current whatever the tail, and
its output current is the difference of the pair currents. At 225 nA out (|I_in| + I_ref) the tt
pair splits (358 + 225)/2 = 292 and 67 nA, so each sink (333 nA) still exceeds the larger pair
current and the starved cascode branch keeps about 40 nA. A 350 nA tail keeps more of the pair's
transconductance at that split than 300 nA would (4 I_1 I_2 / I_tail^2 = 0.59 against 0.44).

The bias's current is the master and one copy of it for each diode. The table below sets each
branch's hand value, its units times 50 nA, beside its current at tt (run G).

| branch | fed by | units | hand (nA) | tt (nA) |
|---|---|---|---|---|
| master, VBN | IBIAS | 1 | 50 | 50.0 |
| VBP | xbp_n | 1 | 50 | 51.5 |
| VCN | xcn_p | 2 | 100 | 107.1 |
| VCP | xcp_n | 1 | 50 | 51.4 |
| VBNC | xbnc_p | 1 | 50 | 53.9 |
| VBPC | xbpc_n | 1 | 50 | 51.5 |
| total | | 7 | 350 | 365.4 |

The bench's i_bias_na at tt is 365.4 nA (runs E and F), 4.4 % above the hand sum. Each copy's
drain sits above the master's V_GS, so it carries a little more than 50 nA a unit. The test of the
bench's currents against hand sums (H) holds i_bias_na and i_ota_na at tt within 10 % of 350 and
700 nA, so a factor of 2 either way fails it.

- H: `python3 -m pytest tests/test_currents_hand.py`, which runs the integrator bench on the
  schematics with the tt models, 2026-12-22.

The bias misses its 150 nA by a factor of 2.5. With the 50 nA master, 150 nA leaves 100 nA for six
diodes, about a third of a unit each. Each diode's V_GS falls with its current, so the diodes and
the devices they drive would all need resizing. That is left to a change of its own.

## 5. Window

VREF +/- V_sw with V_sw from the swing sum in the conditions every bench shares (architecture,
section 4): 0.12 + 225 nA x 4 us / 1.78 pF + 0.12 + 0.13 = 0.876 V, rounded up to 0.88 V;
output 0.62 to 2.38 V, judged at 21 points at every corner, also at AVDD = 3.0 V. The lowest gain
sits at an edge of the window at every corner (run A): at 0.62 V, where the NMOS side limits (sink
V_DS 0.18 V at tt, run B), or at 2.38 V with 3.0 V and -40 C, where the PMOS side does.

## 6. Hand calculation (tt, out = VREF, run B)

Output side: xin_n, xsink_r, xcasc_nr, xcasc_pr, xload_r; values are totals over m.

| name | value |
|---|---|
| gm_in | 3.4345e-06 S |
| gds_in | 1.8104e-08 S |
| gds_sink | 1.2124e-07 S |
| gm_casc_n | 2.9011e-06 S |
| gmbs_casc_n | 1.1620e-06 S |
| gds_casc_n | 2.1910e-09 S |
| gm_casc_p | 3.1083e-06 S |
| gmbs_casc_p | 9.6035e-07 S |
| gds_casc_p | 1.5076e-08 S |
| gds_load | 2.0352e-08 S |

    r_f = 1/(gds_sink + gds_in)                                        = 7.18 Mohm
    R_n = 1/gds_casc_n + r_f + (gm_casc_n + gmbs_casc_n) r_f / gds_casc_n = 13.77 Gohm
    R_p = 1/gds_casc_p + 1/gds_load + (gm_casc_p + gmbs_casc_p)/(gds_casc_p gds_load) = 13.38 Gohm
    A   = gm_in (R_n || R_p) = 3.4345 uS x 6.79 Gohm = 23300             = 87.35 dB

Simulated at the same point: 86.83 dB (gain_db_op). The 0.5 dB is the mirror side and the tail's
finite output resistance, which the hand formula leaves out. The sink's gds dominates r_f: the
NMOS side is as strong as the PMOS side only because its cascode is long.

## 7. Reasons

- Weak inversion throughout (gm/I_D 19 /V for the pair at tt, run B). Saturation needs only a few
  U_T, but a thick-oxide device's output resistance keeps rising over the first few tenths of a
  volt of V_DS, so the window's edges, not its middle, set the figure.
- VCN and VCP track the cascodes' thresholds (same type, long L) and their differences grow with
  temperature as the saturation V_DS does.
- Cascode voltages come from the bias cell in every bench (design review O3); the integrator bench
  feeds the master at IBIAS and makes no voltage of its own.

## 8. Open

- Gain with 225 nA at the output is not judged by the integrator bench (zero output current at
  each point); the range bench judges the loop with it.
- IBIAS sits one V_GS above VBN (1.79 V at tt): the outside master source needs its compliance
  above that at AVDD = 3.0 V.
- 41 units in integrator_ota, one over the count aimed at; the tail's seventh unit buys the output
  current's margin (section 4).

## 9. Planted fault gain_cascode_short

The fault puts the four cascodes (xcasc_nl, xcasc_nr, xcasc_pl, xcasc_pr) at W/L 0.8/0.5 um with
m = 1, minimum L and a tenth of their total W. The layout is drawn from the schematic, so the
patched copy's extracted netlist carries the same devices, eight units of 0.8/0.5 um with the
mirror's dummies. Both branches change together, because the layout draws one cascode size per
mirror.

The table below gives integrator.gain_db per corner in dB, clean after extraction (run J) and with
the fault on the schematic and after extraction (run K), against the 60 dB floor.

| corner | clean, after extraction | fault, schematic | fault, after extraction |
|---|---|---|---|
| tt | 81.52 | 57.57 | 57.57 |
| ss_3v0_m40 | 80.34 | 54.13 | 54.13 |
| ss_3v0_125 | 78.88 | 55.28 | 55.28 |
| ss_3v6_m40 | 81.42 | 54.80 | 54.80 |
| ss_3v6_125 | 79.37 | 55.72 | 55.71 |
| ff_3v0_m40 | 80.86 | 58.54 | 58.54 |
| ff_3v0_125 | 79.56 | 57.85 | 57.85 |
| ff_3v6_m40 | 81.77 | 59.01 | 59.01 |
| ff_3v6_125 | 80.15 | 58.19 | 58.19 |
| sf_3v0_m40 | 79.38 | 60.54 | 60.54 |
| sf_3v0_125 | 79.36 | 59.24 | 59.24 |
| sf_3v6_m40 | 81.13 | 61.01 | 61.01 |
| sf_3v6_125 | 79.97 | 59.56 | 59.56 |
| fs_3v0_m40 | 81.53 | 49.58 | 49.58 |
| fs_3v0_125 | 79.88 | 53.11 | 53.10 |
| fs_3v6_m40 | 82.38 | 50.43 | 50.43 |
| fs_3v6_125 | 80.43 | 53.69 | 53.69 |

The fault falls under 60 dB at both slow, cold corners (54.13 dB at ss_3v0_m40, 54.80 dB at
ss_3v6_m40) and at 15 of the 17, lowest 49.58 dB at fs_3v0_m40, each at the window's lower edge
(0.65 V). Extraction adds capacitance only, so the DC
gain moves by under 0.01 dB. Run L caught the fault on the schematic and run Q after extraction.

The integrator bench takes a second operating point at each target, with the servo's shift
corrected by the first point's miss. A follower alone leaves the output about 0.85 V / A off its
target at the window's edges, so with the fault the bench first missed its targets by over 2 mV at
fs_3v0_m40, fs_3v6_m40 and fs_3v6_125 and gave no figure there. signoff counts a row with no figure
as an error, not a catch. The clean figures moved by under 5 mdB at every corner (78.880 against
78.883 dB at ss_3v0_125, run J against run J0).

- J: `signoff sim signoff/channel.toml integrator -j 2 --samples 0`, 2026-12-22, with the corrected
  servo.
- J0: the same command on the same layouts earlier that day, with the follower alone.
- K: the same, with and without `--schematic`, in a copy of the project with
  tests/faults/gain_cascode_short.patch applied and `make layout` run, 2026-12-22.
- L: `signoff run signoff/channel_pre.toml --only faults -j 2`, 2026-12-22. integrator_gain/schematic
  caught the fault with 49.58 dB at fs_3v0_m40 and 15 of 17 values under 60 dB.
- M: `signoff run signoff/channel.toml --only faults -j 2`, 2026-12-22. With --only, signoff runs
  the whole spec check on the clean project as the fault's baseline, here on one core, and it
  stopped that after 60 minutes, so the fault stood in error. A whole run takes the baseline from
  its own spec check.
- Q: `signoff run build/fault_check/gain.toml --only faults -j 2`, 2026-12-22, a scratch
  configuration holding the library of signoff/channel.cells.toml, the integrator bench and this
  fault only. integrator_gain caught the fault after extraction with 49.58 dB at fs_3v0_m40 and 15
  of 17 values under 60 dB, where the clean project passed.
