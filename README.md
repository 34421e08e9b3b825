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
  ngspice 45, netgen, GNU make, Python 3.11 with pip.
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
| `make layout` | every block's layout, into build/gds/ |
| `make signoff-pre` | signoff/channel_pre.toml, every row of the locked channel_pre.limits.toml judged on the schematics |
| `make check-rings` | each protected group in the single hole of a closed tap ring of its type |
| `make mc500` | signoff/channel_mc.toml, the offline Monte Carlo rows, after extraction and then on the schematics |
| `make corners` | signoff/channel_corners.toml, the offline corner rows of the conversions, both ways |
| `make study DECK=benches/studies/NAME.sp` | one study deck at tt on the schematics, in build/study/ |
| `.ci/run` | what CI runs: the tests, the layouts, both sign-off runs and the pending list |

## 3. Tests and sign-off

CI runs `make test`, `make layout` and both sign-off runs, the post-extraction run
(signoff/channel.toml) and the pre-extraction run (signoff/channel_pre.toml). Each prints its CPU
time, and the whole run's CPU time closes the log. The specification gives CI 60 minutes on two
cores, 120 CPU-minutes in all.

The table below gives each bench's cost in the clean-clone run at commit 422cd8b on seven cores
(run T6): its runs, the seconds one run took, after and before extraction, its CPU-minutes, and its
row in the architecture's time budget. A run's seconds are its wall time with seven runs at once,
from the file times of its run folder.

| bench | runs, post / pre | seconds a run, post / pre | CPU-minutes, post / pre | budget row, post |
|---|---|---|---|---|
| comparator | 57 / 17 | 145.2 / 79.2 | 137.9 / 22.4 | 7.5 |
| range | 17 / 17 | 100.0 / 55.0 | 28.3 / 15.6 | 4 |
| references | 217 / 217 | 2.6 / 1.8 | 9.3 / 6.4 | 14.5 |
| buffer | 17 / 17 | 28.6 / 16.3 | 8.1 / 4.6 | 3.5 |
| integrator | 17 / 17 | 5.5 / 2.5 | 1.6 / 0.7 | 1.5 |

The runs as a whole are given in the next table.

| run | wall | CPU-minutes, user and system |
|---|---|---|
| post-extraction sign-off, seven cores (T6) | 28 min 21 s | 188.8 |
| pre-extraction sign-off, seven cores (T6) | 8 min 5 s | 49.4 |
| whole `.ci/run`, seven cores (T6) | 38 min 20 s | 240.2 |

The whole run takes 240 CPU-minutes against the 120 of the specification, and CI misses its budget.
The machine ran the same work about 2.5 times slower than in the earlier run T3 (41 min 51 s and
80.7 CPU-minutes on two cores at commit 7bf980f): the comparator bench at tt after extraction took
108 s of CPU at commit 0a3d8ed and 106 s at commit 422cd8b, side by side (run T7), against 43 s a run
in T3. The buffer bench and the range bench through the buffer add the rest. The comparator and
range benches stay far over their budget rows, and the budget stands in signoff/pending. The
comparator bench was cut from 92 s a run by deciding each ramp with four samplers clocked from OUT's
own crossing (comparator design note, section 6), the range bench from 66 s by a coarser step limit
that left every trial's extremes within 0.3 mV. A mismatch sample of the references bench stops
after its operating points, since only mismatch_pct is judged there.

- T3: `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a clean clone, 2026-12-22, with
  other work on the machine's other cores.
- T6: `CI=true HOME=$(mktemp -d) taskset -c 1-7 bash .ci/run` on a clean clone of 422cd8b, 2026-12-22.
- T7: `signoff sim signoff/channel.toml comparator --corner tt -j 1 --samples 0` in clean copies of
  0a3d8ed and 422cd8b at once, after `make layout` in each, 2026-12-22.

`make mc500` and `make corners` run nothing that CI runs. Their rows that can't be met yet (the
conversions are not built) stand in signoff/pending. The Monte Carlo results note holds the tables
of `make mc500`.

## 4. Layout

The table gives each folder of the project. The modules of blueprint_cells/ are named in import
order, each importing only modules named before it.

| folder | what |
|---|---|
| blueprint_cells/ | tech.py (layers, rules), magic.py (device geometry from Magic), netlist.py, layout.py (group descriptions, vias, tracks, spines, labels), primitives/ (guard ring, MIM array, pair, mirror and switched-source rows), groups.py (groups drawn in their rings, one column), placement.py (groups in columns around shared channels), standalone.py (each primitive as a cell of its own), blocks/ (layout plans read from the schematics), build.py, rings.py (ring check), benches/ (post scripts) |
| cells/ | block schematics, SPICE, one subcircuit per cell |
| benches/ | ngspice decks, and conditions.sp shared by all |
| signoff/ | channel.toml (after extraction) and channel_pre.toml (before it), channel_mc.toml and channel_corners.toml (offline), their implementation file channel.cells.toml, the locked limits, pending |
| doc/ | one design note per block, the comparator's layout note, the channel's current split, design_review.rst (the review table) |
| tests/ | pytest; tests/faults/ holds the planted faults' patches |

Nothing under build/ (GDS, device cache, extraction, runs) is committed.
