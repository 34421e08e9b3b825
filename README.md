# blueprint-cells

A Python library of SKY130 thick-oxide (g5v0d10v5) layout primitives, and the femtoampere-to-100 nA
current-input semi-synchronous sigma-delta channel built from them, for a biosensor group taping out
a multichannel amperometric readout on a shuttle. The plan is the project's architecture document;
the locked specification is `signoff/channel.limits.toml`.

It is for the circuit and layout designers of the readout, who take the channel's blocks (or the
primitives: common-centroid pair, cascoded mirror with dummies, closed guard rings) into their own
SKY130 designs.

## 1. What it needs

- Magic 8.3 with the sky130A kit under `$PDK_ROOT` (device geometry comes from the kit's generators),
  ngspice 45, netgen, GNU make, Python 3.11 with pip, Icarus Verilog 12 or later (CI installs it
  with apt when it is missing).
- **`signoff`**, the sign-off command this project is judged by. Only a last line of
  `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failure is listed in `signoff/pending`,
  and `SIGNOFF FAIL` or `SIGNOFF ERROR` is a failure.

## 2. Use

On a fresh machine, these two commands from the project's root are all that is needed.

    make signoff    # builds every layout, then signs off (the main job)
    make test       # the tests

Each installs the project's Python packages (numpy, scipy, optuna, pytest, klayout) with
`pip install -e .` the first time it runs, and again whenever pyproject.toml changes. The stamp
build/.installed records the install.

The other jobs are given in the table below.

| job | what it does |
|---|---|
| `make layout` | every block's layout and then the channel's, into build/gds/ |
| `make picture` | the channel's floorplan, doc/channel_floorplan.png, drawn from its GDS |
| `make signoff-pre` | signoff/channel_pre.toml, every row of the locked channel_pre.limits.toml judged on the schematics |
| `make rtl-test` | the sequencer's and counter's Icarus testbenches, rtl/tests/tb_*.v, also run by `make test` |
| `make cosim` | the sequencer's top for the start bench's co-simulation, build/rtl/channel_control.vvp, also built by the sign-off jobs |
| `make check-rings` | each protected group in the single hole of a closed tap ring of its type |
| `make mc500` | signoff/channel_mc.toml, the offline Monte Carlo rows, after extraction and then on the schematics |
| `make corners` | signoff/channel_corners.toml, the offline corner rows of the conversions, both ways |
| `make study DECK=benches/studies/NAME.sp` | one study deck at tt on the schematics, in build/study/ |
| `.ci/run` | what CI runs: the tests, the layouts, both sign-off runs and the pending list |

## 3. Tests and sign-off

CI runs `make test`, `make layout`, `make cosim` and both sign-off runs, the post-extraction run
(signoff/channel.toml) and the pre-extraction run (signoff/channel_pre.toml). Each prints its CPU
time, and the whole run's CPU time closes the log. The specification gives CI 60 minutes on two
cores, 120 CPU-minutes in all.

The table below gives each bench's cost in the clean-clone run at commit 0c1a0f8 on seven cores
(run T12): its runs, the seconds one run took, after and before extraction, its CPU-minutes, and its
row in the architecture's time budget. A run's seconds are its wall time with seven runs at once,
from the file times of its run folder.

| bench | runs, post / pre | seconds a run, post / pre | CPU-minutes, post / pre | budget row, post |
|---|---|---|---|---|
| range, the channel's own loop | 17 / 17 | 217.9 / 89.2 | 61.7 / 25.3 | 4 |
| comparator | 57 / 17 | 56.2 / 23.6 | 53.4 / 6.7 | 7.5 |
| supply, the channel | 17 / 17 | 141.5 / 68.5 | 40.1 / 19.4 | 2.5 |
| references | 217 / 217 | 2.8 / 1.3 | 10.0 / 4.5 | 14.5 |
| buffer | 17 / 17 | 23.9 / 14.4 | 6.8 / 4.1 | 3.5 |
| integrator | 17 / 17 | 13.7 / 6.1 | 3.9 / 1.7 | 1.5 |
| fault hysteresis_short_delta | 17 / none | 44.9 / none | 12.7 / none | part of 4 |
| fault gain_cascode_short | 17 / 17 | 13.0 / 11.0 | 3.7 / 3.1 | part of 4 |

The runs as a whole are given in the next table.

| run | wall | CPU-minutes, user and system |
|---|---|---|
| post-extraction sign-off, seven cores (T12) | 32 min 33 s | 187.1 |
| pre-extraction sign-off, seven cores (T12) | 15 min 5 s | 72.0 |
| whole `.ci/run`, seven cores (T12) | 50 min 3 s | 261.5 |

The start bench came after run T12 and is in neither table. Its two runs at fs_3v0_125 took 243 s
a run after extraction and 181 s on the schematics, about 8.1 and 6.0 CPU-minutes, from the file
times of runs P4 and P5 of the channel design note, with other runs beside them.

The whole run takes 262 CPU-minutes against the 120 of the specification, and CI misses its budget
by more than twice. The channel's own transients cost most of it. After extraction one period of
the channel takes 4 to 6 s of CPU time against the 0.1 s the budget assumes, so the range bench,
now on the channel's loop, and the new supply bench take 101.8 CPU-minutes between them after
extraction and 44.7 before, though each runs fewer periods than its budget row (channel design
note, sections 4 and 5). The comparator bench integrates with Gear at reltol 5e-4 and goes on only
while it keeps to a schedule of time points (comparator design note, section 6). The budget stands
in signoff/pending. A mismatch sample of the references bench stops after its operating points,
since only mismatch_pct is judged there. Icarus's testbenches under `make test` take seconds.

- T3: `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone, 2026-12-22, with
  other work on the machine's other cores.
- T6: `CI=true HOME=$(mktemp -d) taskset -c 1-7 bash .ci/run` on a clean clone of 422cd8b, 2026-12-22.
- T9: the same command on a clean clone of 251c7ce, 2026-12-23, exit 0, both sign-off runs SIGNOFF
  OPEN.
- T12: the same command on a clean clone of 0c1a0f8, 2026-12-23, exit 0, both sign-off runs SIGNOFF
  OPEN, all 11 faults caught after extraction.

`make mc500` and `make corners` run nothing that CI runs. Their rows that can't be met yet (the
conversions are not built) stand in signoff/pending. The Monte Carlo results note holds the tables
of `make mc500`.

## 4. Layout

The table gives each folder of the project. The modules of blueprint_cells/ are named in import
order, each importing only modules named before it.

| folder | what |
|---|---|
| blueprint_cells/ | tech.py (layers, rules), magic.py (device geometry from Magic), netlist.py, layout.py (group descriptions, vias, tracks, spines, labels), primitives/ (guard ring, MIM array, pair, mirror and switched-source rows), groups.py (groups drawn in their rings, one column), placement.py (groups in columns around shared channels), standalone.py (each primitive as a cell of its own), blocks/ (layout plans read from the schematics), routing.py (via stacks to block ports, wires on met4 and met5), channel.py (the channel's floorplan and top-level wiring), build.py, rings.py (ring check), picture.py (the floorplan picture), model.py (the conversion model and its DNL search), benches/ (post scripts) |
| cells/ | block schematics, SPICE, one subcircuit per cell |
| rtl/ | sequencer.v and counter.v, behavioural Verilog, and their Icarus testbenches in rtl/tests/ |
| benches/ | ngspice decks, and conditions.sp shared by all |
| signoff/ | channel.toml (after extraction) and channel_pre.toml (before it), channel_mc.toml and channel_corners.toml (offline), their implementation file channel.cells.toml, the locked limits, pending |
| doc/ | one design note per block, one for the channel and one for a conversion, the comparator's layout note, the channel's current split, design_review.rst (the review table) |
| tests/ | pytest; tests/faults/ holds the planted faults' patches |

Nothing under build/ (GDS, device cache, extraction, runs) is committed.
