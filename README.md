# blueprint-cells

A Python library of SKY130 thick-oxide (g5v0d10v5) layout primitives, and the femtoampere-to-100 nA
current-input semi-synchronous sigma-delta channel built from them, for a biosensor group taping out
a multichannel amperometric readout on a shuttle. The plan is the project's architecture document;
the locked specification is `signoff/channel.limits.toml`.

Who it is for: the circuit and layout designers of the readout, who take the channel's blocks (or
the primitives: common-centroid pair, cascoded mirror with dummies, closed guard rings) into their
own SKY130 designs.

## What it needs
- Magic 8.3 with the sky130A kit under `$PDK_ROOT` (device geometry comes from the kit's generators),
  KLayout's Python module, ngspice 45, netgen, GNU make, Python 3.11.
- **`signoff`**, the sign-off command this project is judged by. Only a last line of
  `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failure is listed in `signoff/pending`,
  and `SIGNOFF FAIL` or `SIGNOFF ERROR` is a failure.

## Use
On a fresh machine, from the project's root:

    python3 -m pip install -e .   # numpy, scipy, optuna, pytest, klayout
    make signoff                  # builds every layout, then signs off: the main job
    make test                     # the tests

Other jobs: `make layout` (layouts only, into build/gds/), `make signoff-pre` (signoff/channel_pre.toml: every row of the locked
channel_pre.limits.toml judged on the schematics, before extraction), `make check-rings` (each protected group, today the integrator's input
pair, in the single hole of a closed tap ring of its type; its two planted faults run in `make signoff`). `.ci/run` is what CI runs: the tests, the layouts, both sign-off runs,
and the pending list.

## Layout
| folder | what |
|---|---|
| blueprint_cells/ | tech.py (layers, rules), magic.py (device geometry from Magic), layout.py (rows, tracks, spines, labels), placement.py (groups in columns around shared channels), netlist.py, rings.py (ring check), drc.py (Magic's full rules on one built cell), primitives/, blocks/ (layout plans read from the schematics), benches/ (post scripts) |
| cells/ | block schematics, SPICE, one subcircuit per cell |
| benches/ | ngspice decks, and conditions.sp shared by all |
| signoff/ | channel.toml (after extraction) and channel_pre.toml (before it), their implementation file channel.cells.toml, the locked limits, pending |
| doc/ | one design note per block, the comparator's layout note, design_review.rst (the review table) |
| tests/ | pytest; tests/faults/ holds the planted faults' patches |

Nothing under build/ (GDS, device cache, extraction, runs) is committed.
