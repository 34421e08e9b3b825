# make mc500: offline Monte Carlo results

The offline Monte Carlo configuration signoff/channel_mc.toml samples the reference mismatch at the
five corners of the CI row with 500 samples each, and at the other twelve corners with 40. Its
verdicts are signoff's own. This note holds the result tables of its one run so far.

## 1. The run

- Command: `make mc500` at commit 53937fd, 2026-12-22, on eight cores shared with other work. It
  builds the layouts, then runs `signoff run signoff/channel_mc.toml` (after extraction) and
  `signoff run signoff/channel_mc.toml -D variant=pre -D layout=` (on the schematics).
- After extraction: 4 min 30 s wall, 27.4 CPU-minutes of user time. Both rows were met. The verdict
  was SIGNOFF FAIL only because signoff/pending still listed the two rows as not built. make stopped
  there, so the schematic variant was run alone with the command above and `-j 6`, after the two
  rows were taken off the list: 4 min 37 s wall, 22.4 CPU-minutes, SIGNOFF OPEN with both rows met
  on the schematics.

## 2. Reference mismatch at the CI corners, 500 samples

The table below gives mean - 3 sigma and mean + 3 sigma of references.mismatch_pct over 500
fixed-seed samples at each corner. The row ref_mismatch_mc500 holds both within -2 to 2 %.

| corner | after extraction | on the schematics |
|---|---|---|
| tt | -1.07 to 1.03 | -0.95 to 0.98 |
| ss_3v0_m40 | -1.27 to 1.18 | -1.13 to 1.11 |
| ff_3v0_m40 | -1.34 to 1.21 | -1.20 to 1.14 |
| sf_3v0_m40 | -1.29 to 1.20 | -1.15 to 1.13 |
| fs_3v0_m40 | -1.32 to 1.19 | -1.18 to 1.12 |

## 3. Reference mismatch at the other twelve corners, 40 samples

The table below gives the same band over 40 samples at each of the other corners, for the row
ref_mismatch_mc_corners.

| corner | after extraction | on the schematics |
|---|---|---|
| ss_3v0_125 | -1.10 to 0.73 | -0.73 to 0.70 |
| ss_3v6_m40 | -1.30 to 1.31 | -0.86 to 1.19 |
| ss_3v6_125 | -0.99 to 0.84 | -0.61 to 0.82 |
| ff_3v0_125 | -1.13 to 0.79 | -0.74 to 0.77 |
| ff_3v6_m40 | -1.33 to 1.40 | -0.87 to 1.27 |
| ff_3v6_125 | -1.01 to 0.91 | -0.62 to 0.89 |
| sf_3v0_125 | -1.12 to 0.74 | -0.74 to 0.72 |
| sf_3v6_m40 | -1.33 to 1.32 | -0.88 to 1.20 |
| sf_3v6_125 | -1.01 to 0.86 | -0.63 to 0.84 |
| fs_3v0_125 | -1.10 to 0.78 | -0.72 to 0.76 |
| fs_3v6_m40 | -1.30 to 1.38 | -0.85 to 1.26 |
| fs_3v6_125 | -0.99 to 0.90 | -0.60 to 0.87 |

The widest band is 1.40 % from zero, at ff_3v6_m40 after extraction. Every band is wider after
extraction than on the schematics by about a tenth to a third. The two netlists draw their samples
in a different device order, and this run does not separate that from the layout's own effect.

## 4. Not run

- The reference current floors of the project's rows ran in the same configuration at 40 samples,
  as in CI. Nothing else of the channel has a Monte Carlo row here yet.
