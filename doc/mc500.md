# make mc500: offline Monte Carlo results

The offline Monte Carlo configuration signoff/channel_mc.toml samples the reference mismatch at the
five corners of the CI row with 500 samples each, and at the other twelve corners with 40. Its
verdicts are signoff's own. This note holds the result tables of its one run so far.

## 1. The runs

- Run 1: `make mc500` at commit 53937fd, 2026-12-22. Both rows were met after extraction, but the
  verdict was SIGNOFF FAIL because signoff/pending still listed them as not built, and make stopped
  there. The schematic variant then ran alone, with both rows met and SIGNOFF OPEN.
- Run 2: `taskset -c 2-7 make mc500` at commit 94674c5, 2026-12-22, on the final layout of the
  references, six cores. It builds the layouts, then runs `signoff run signoff/channel_mc.toml`
  (after extraction) and `signoff run signoff/channel_mc.toml -D variant=pre -D layout=` (on the
  schematics). Both ended SIGNOFF OPEN with both rows met, in 11 min 50 s of wall time and 64.3
  CPU-minutes (56.1 user, 8.2 system). The figures below are run 2's.

## 2. Reference mismatch at the CI corners, 500 samples

The table below gives mean - 3 sigma and mean + 3 sigma of references.mismatch_pct over 500
fixed-seed samples at each corner. The row ref_mismatch_mc500 holds both within -2 to 2 %.

| corner | after extraction | on the schematics |
|---|---|---|
| tt | -1.05 to 1.03 | -0.95 to 0.98 |
| ss_3v0_m40 | -1.24 to 1.17 | -1.13 to 1.11 |
| ff_3v0_m40 | -1.31 to 1.21 | -1.20 to 1.14 |
| sf_3v0_m40 | -1.26 to 1.19 | -1.15 to 1.13 |
| fs_3v0_m40 | -1.29 to 1.18 | -1.18 to 1.12 |

## 3. Reference mismatch at the other twelve corners, 40 samples

The table below gives the same band over 40 samples at each of the other corners, for the row
ref_mismatch_mc_corners.

| corner | after extraction | on the schematics |
|---|---|---|
| ss_3v0_125 | -0.94 to 0.82 | -0.73 to 0.70 |
| ss_3v6_m40 | -1.08 to 1.44 | -0.86 to 1.19 |
| ss_3v6_125 | -0.82 to 0.94 | -0.61 to 0.82 |
| ff_3v0_125 | -0.96 to 0.89 | -0.74 to 0.77 |
| ff_3v6_m40 | -1.10 to 1.54 | -0.87 to 1.27 |
| ff_3v6_125 | -0.84 to 1.01 | -0.62 to 0.89 |
| sf_3v0_125 | -0.96 to 0.84 | -0.74 to 0.72 |
| sf_3v6_m40 | -1.10 to 1.46 | -0.88 to 1.20 |
| sf_3v6_125 | -0.84 to 0.95 | -0.63 to 0.84 |
| fs_3v0_125 | -0.94 to 0.88 | -0.72 to 0.76 |
| fs_3v6_m40 | -1.07 to 1.52 | -0.85 to 1.25 |
| fs_3v6_125 | -0.82 to 0.99 | -0.60 to 0.87 |

The widest band is 1.54 % from zero, at ff_3v6_m40 after extraction. Every band is wider after
extraction than on the schematics. The two netlists draw their samples in a different device
order, and these runs do not separate that from the layout's own effect.

## 4. Not run

- The reference current floors of the project's rows ran in the same configuration at 40 samples,
  as in CI. Nothing else of the channel has a Monte Carlo row here yet.
