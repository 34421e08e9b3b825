# Design review findings: where each is covered

Follows "blueprint-cells: design review of the plan"; one line per finding, by its ID. "Covered"
names the test or sign-off run that exercises the fix; "comes with" names the issue that builds it.

| id | finding | status | covered by / comes with |
|---|---|---|---|
| O1 | no sampling stage in the loop | cell built | `sampler` (thick-oxide master-slave latch, D_0 = -1 under RST) is drawn and passes drc, lvs and pex in `signoff run signoff/channel.toml`; the comparator bench takes the decision from it at CLK; the range bench still closes its loop with a bench sampler until the channel exists |
| O2 | dnl and carry could not get a corner's extracted figures | open | comes with the model, dnl and carry issues (architecture, section 10, items 6 and 7) |
| O3 | gain and delta judged on bench-made bias | covered for gain | benches/integrator.sp takes every gate of integrator_ota from the `bias` cell fed at IBIAS; run: `signoff run signoff/channel.toml`, row integrator_gain at 17 corners on the extracted bias and OTA. Delta comes with the comparator issue |
| O4 | "used swing" needed by two rows, produced by neither | covered | benches/conditions.sp holds V_sw from the swing sum (C from the cap bank); benches/integrator.sp sweeps exactly VREF +/- V_sw and fails a point whose output misses its target; benches/range.sp fails a trial whose U leaves VREF +/- V_sw (post script tested in tests/test_range_post.py); runs: `signoff run signoff/channel.toml`, rows integrator_gain and input_range at 17 corners, and its pre-extraction run |
| O5 / L4 | signed code put the carry codes outside +/-100 nA | open | comes with the sequencer, counter and model issue (architecture, section 10, item 6) |
| L1 | input switched out during compensation | switch built | `integrator` steers IIN to VREF while SYNC is low (xsteer_n/_p) and joins it to the summing node while SYNC is high; benches/range.sp drives IIN through the electrode model and starts from a compensation step. The pre-roll of compensation before a judged conversion comes with the carry and sweep decks (architecture, section 10, item 7) |
| L2 | DNL blind to reference switching charge | open | comes with the references issue (architecture, section 10, item 4) |
| L3 | mismatch sampled only at tt 27 C | open | comes with the references issue and `make mc500` (architecture, section 10, items 4 and 9) |
| L5 | delta measured on slow ramps only | bench built, rows open | benches/comparator.sp measures delta on a slow triangle and at the loop's slopes I_ref/C and (I_ref + 100 nA)/C with the decision taken by the sampler at CLK (post script tested in tests/test_comparator_post.py); every value is judged by delta_pos and delta_neg. The comparator is a draft that misses them (pending list); the measured delta and lag replace the planning values once it meets them |
| B1 | CI over 120 minutes on 2 cores | watched | .ci/run prints each sign-off run; the closing note of each issue gives their times. Counts per run are kept as in architecture, section 9 |
| B2 | clipping sum left out feed-through and lag | covered on a bench loop | the cap bank's largest setting is sized from the swing sum with both terms (benches/conditions.sp); benches/range.sp closes the loop with a bench comparator delayed by the delay bound and the real amplifier (its feed-through); the measured lag and delta replace the planning values with the comparator issue |
| B3 | issues too large for a session | plan | the build order of architecture, section 10; no test |
| B4 | noise study bias point undefined | open | comes with the noise study issue (architecture, section 10, item 8) |
