=====================================================================
design_review.rst: review findings with their fixes and covering runs
=====================================================================

1. Scope
========

This table holds one row for every finding of the design reviews of the channel's plan. Each row
gives the failing case, its severity, the fix, and the test or run that covers the fix, or the
issue that brings it. The table was drawn up by reading the project. No simulation was run for
it.

The rows come from three sources, in this order.

- The first round of "blueprint-cells: design review of the plan" read the plan for three kinds
  of failure. O marks ordinary operation, L limits, errors and mode changes, and B budgets.
  O5 and L4 are one finding and share a row.
- The second round of the same document holds three cases from a second reading of the plan
  (S1 to S3) and five findings from a reading of the plan's answer to them (R1 to R5).
- A second review of the plan, filed as issue 6, gave three cases (C1 to C3). They describe the
  same failures as S1 to S3 and share their fixes and covering runs. They keep rows of their own
  so that each case can be answered by its number.

2. Severity
===========

Each row carries one of three grades, defined in the table below.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - grade
     - meaning
   * - high
     - The channel would not convert as specified, or a binding row would be failed or passed
       on a circuit the chip does not have.
   * - medium
     - A margin, a fault's guard or a time budget would be lost, without the channel failing
       a binding row outright.
   * - low
     - Only the way the work is split is affected.

3. Reading the covering column
==============================

A test, bench or sign-off run named in the last column exists in the repository. A figure
written there names the design note, section and run that made it. "Comes with issue N" names the
open issue that builds the covering test or run. Work whose issue is not filed yet is named by
what it builds. A finding is called covered only where its test or run exists and judges the fix.

The sign-off run named below is ``signoff run signoff/channel.toml``, after extraction. The
pre-extraction run adds ``-D variant=pre -D layout=`` and judges the rows on the schematics.

4. Findings
===========

The table below lists every finding with its case, severity, fix and cover.

.. list-table::
   :header-rows: 1
   :widths: 6 13 25 14 21 21

   * - id
     - finding
     - failing case
     - severity
     - fix, or the reason for none
     - covered by, or comes with
   * - O1
     - No sampling stage in the loop
     - With the raw comparator switching the references, U free-runs as a triangle whose period
       is unrelated to the clock. The code then depends on the phase at which a conversion
       starts rather than on the input.
     - high, the loop would not convert as the recursion assumes.
     - Cell ``sampler``, a thick-oxide clocked latch reset to D_0 = -1, sits between the
       comparator and the references. Its output D drives the references and the counter.
     - The sampler is drawn and passes drc, lvs and pex in the sign-off run (comparator design
       note, section 7, run E). The comparator bench (benches/comparator.sp) takes the decision
       from it at CLK, and delta_pos and delta_neg judge the thresholds it catches at 17 corners
       before and after extraction (comparator design note, section 5, runs H and I). The range
       bench closes the loop through the channel's own sampler, and input_range is 120 nA at 17
       corners before and after extraction (channel design note, section 5, runs P2 and P3).
   * - O2
     - DNL and carry cannot get a corner's extracted figures
     - A command bench simulates one cell's netlist and cannot read another bench's figures.
       The dnl and carry rows would then run the model on nominal gain, delta and I_ref, which
       misplaces the codes at the carries.
     - high, two binding rows would be judged on figures of no real corner.
     - dnl and carry are decks that instantiate the blocks by name, so sign-off supplies each
       extracted netlist. Each deck measures gain, delta and I_ref first and hands them to a
       post script that runs the model.
     - Comes with the sequencer, counter and model issue (dnl, resolution) and the
       transistor-level conversions issue (major_carry). Neither is filed yet. The three rows
       are on the pending list.
   * - O3
     - Gain and delta judged on bench-made bias
     - The bias cell's cascode voltages differ from an ideal bench's at the slow, cold, low
       supply corner. That can push an output cascode out of saturation in the chip while the
       rows pass on the bench's bias.
     - high, a binding row could pass on a bias the chip does not have.
     - The ``bias`` cell was built first, with the OTA. Every bench takes its gates from it,
       fed at IBIAS.
     - For the gain, the integrator bench takes every gate of ``integrator_ota`` from ``bias``
       fed at IBIAS. integrator_gain is met at 17 corners after extraction, lowest 78.883 dB at
       ss_3v0_125 against 60 dB (integrator_ota and bias design note, section 1, run D). For
       delta, the comparator bench takes VBNC and VBPC from ``bias``, and the delta rows are met
       at 17 corners after extraction (comparator design note, section 5, run B).
   * - O4
     - Used swing needed by two rows, produced by neither
     - The gain row would be judged over a guessed swing narrower than the one a conversion
       uses, and the range row could only check the rails.
     - high, the gain could fall under 60 dB where the loop swings while its row passes.
     - One window VREF +/- V_sw from the full swing sum, in the conditions every bench shares.
       The integrator bench sweeps that window and the range bench fails a trial whose U
       leaves it. Each conversion row names its CAP and DSEL codes.
     - benches/conditions.sp, benches/integrator.sp and benches/range.sp, with their post
       scripts tested in tests/test_integrator_bench.py and tests/test_range_post.py.
       integrator_gain is met at 17 corners on the schematic (integrator design note, section 1,
       run B) and after extraction (integrator_ota and bias design note, section 1, run D).
       input_range is met at 17 corners before and after extraction and reads 100 nA, the
       limit, at its worst corners (integrator design note, section 1, runs A, D and E).
   * - O5 / L4
     - Signed code puts the carry codes outside the range
     - With a signed code, +/-100 nA spans only part of the code space. Code 512 sits at the
       range's edge and 768 needs an input past full scale, so the locked carry codes cannot be
       reached.
     - high, the major_carry row could never be met.
     - An offset-binary code. The counter is preset to P and the code is P plus the sums of D,
       so 256, 512 and 768 lie inside +/-100 nA at every corner. One definition serves the
       model, the counter and the benches.
     - Comes with the sequencer, counter and model issue, not filed yet. Until then the
       conditions every bench shares hold N and P as planning values.
   * - L1
     - Input switched out during compensation
     - If the input is only opened during compensation at +100 nA, the input current charges
       the electrode and pad for up to five periods. The electrode's potential moves, the
       stored charge lands in the next conversion as several LSB, and the input clips.
     - high, every conversion after a compensation phase would carry an error.
     - During compensation the steering switch sends IIN to VREF, so the electrode keeps its
       potential. Conversion benches drive IIN through an electrode model and run compensation
       before the judged conversion.
     - The steering gates are built in ``integrator`` (xsteer_n/_p, IIN to VREF while SYNC is
       low). The range bench drives IIN through the electrode model and starts with IIN steered
       to VREF. input_range is met at 17 corners (integrator design note, section 1, runs A, D
       and E). The charge carried into the next conversion is judged only by the carry and
       sweep decks, which come with the transistor-level conversions issue, not filed yet.
   * - L2
     - DNL blind to reference switching charge
     - Every reference toggle injects charge, and the toggle count per conversion changes
       strongly with the input. The transfer bows by several LSB with DNL spikes where the
       count jumps, while a model fed static reference currents shows almost none.
     - high, the dnl row would pass by construction.
     - The references bench also runs D patterns and prints the charge per toggle, and the
       model takes it. The switching scheme at the 125 nA reference is chosen from that
       charge.
     - The references bench prints the charge of each rising and falling edge and the mean
       charge per toggle at 125 nA and at 50 pA, and a second simulation on a 1 ns step agrees
       at tt (references design note, sections 5 and 6). Toggle switching is chosen at 125 nA
       (section 5). The model that takes the charge into dnl comes with the sequencer, counter
       and model issue, not filed yet.
   * - L3
     - Mismatch sampled only at tt, 27 C, and a 500-sample run that judged nothing
     - Weak-inversion mismatch grows as the thermal voltage falls, so a 3 sigma inside the
       limit at 27 C can lie past it at -40 C. The 500-sample command also ended with success
       on a miss.
     - medium, a mismatch miss at the cold corners would go unseen.
     - CI samples tt and each process at 3.0 V and -40 C. ``make mc500`` runs a locked
       configuration, 500 samples at those corners and 40 at the other twelve, under signoff's
       own verdict.
     - ref_mismatch_mc is met at its five corners before and after extraction in CI, and
       ``make mc500`` has been run once after extraction and on the schematics (references
       design note, sections 6 and 8).
   * - L5
     - Delta measured on slow ramps only
     - The loop sees delta plus the slope times the comparator's delay. At the slow, cold, low
       supply corner a starved comparator switches far beyond the 100 mV that a slow-ramp bench
       prints.
     - high, the swing sum, the window and the model would take a delta the loop never sees.
     - The comparator bench ramps slowly and at the loop's slopes, with the decision sampled by
       the sampler at CLK. Every value it prints is judged by delta_pos and delta_neg, and the
       model and the swing sum take the loop's delta. The comparator has two detectors, a
       set-reset latch, and delta from a MIM capacitor ratio of VCM refreshed on the idle
       threshold. The cap bank's 20 um units lower the loop's slopes by three, so the extracted
       comparator's lag fits the band.
     - delta_pos and delta_neg met at 17 corners: 84.59 to 96.18 mV on the schematic, 81.74 to
       109.05 mV after extraction (comparator design note, section 5, runs H and I), and 91.05
       to 118.05 mV after extraction with VCM at 1.65 V (comparator design note, run J). The
       measured loop delta (119 mV) and delay (0.71 us) replace the planning values in the shared
       bench conditions. The threshold extraction of the post script is tested in
       tests/test_comparator_post.py. The rows under mismatch are missed and pending.
   * - B1
     - CI over its limit on two cores
     - Whole conversions for supply and range at every corner in both runs, carry and sweep, and
       hundreds of simulator starts that each load the model library add up to more than CI's
       time on a two-core machine.
     - medium, sign-off could not finish in CI, though the circuit is not touched.
     - A budget written as counts of runs and periods. Range and supply are short steady-state
       runs, only carry and sweep run whole conversions, noise uses clock-free ramps, and the
       offline corners run in ``make corners``.
     - .ci/run prints the CPU time of each sign-off run and of the whole run. A clean clone took
       80.7 CPU-minutes and 41 min 51 s on two cores with the references in, against 120 and 60
       (README, section 3, run T3). The comparator and range benches were shortened and stay over
       their budget rows.
   * - B2
     - Clipping sum left out two terms
     - The swing sum left out the amplifier's feed-through when D flips and the comparator's
       lag. With both, U at the fast, hot corner with low MIM capacitance reaches the edge of
       the window where the gain holds 60 dB.
     - medium, the range would lose its margin at one corner with no row showing it.
     - Both terms are in the swing sum and the window, and the comparator gets a delay bound.
       The range bench's loop includes both before the real comparator exists.
     - The window in the conditions every bench shares holds both terms. The range bench closes
       its loop through the real amplifier with a bench comparator delayed by the bound, and
       input_range is met at 17 corners (integrator design note, section 1, runs A, D and E).
       The measured loop delta (111 mV) and delay (0.71 us) replaced the planning values, and
       input_range stayed met, 110 to 120 nA at 17 corners (integrator design note, section 8,
       run H). On the channel's own loop input_range is 120 nA at 17 corners after extraction,
       with U at most 2.059 V against the window's 2.08 V (channel design note, section 5, run P2).
   * - B3
     - Issues too large for a session
     - The channel issue needed hours of its own conversions and a local sign-off before any
       layout work, and the offline corner runs belonged to no issue.
     - low, it slows the work but does not touch the circuit.
     - The channel, the model and the conversions are planned as separate issues, and the
       offline corners as one more.
     - None, a finding on planning has no test. Each of the open issues 8 to 11 carries one
       repair or one block.
   * - B4
     - Noise study's bias point undefined
     - Nothing fixed how the study is biased at a 50 pA reference. Cutting only the reference
       leaves the OTA at full current, so its eta lies far from the paper's and no figure can
       stand beside a published one without it. Cutting the master bias instead starves the comparator, whose lag then acts
       as hysteresis at the zero delta setting.
     - medium, the noise figures could not be compared with the paper's.
     - The bias point is defined. The 50 pA reference comes from pin IREF (S3), the OTA and
       the comparator stay on their design bias from IBIAS, and eta and C are printed beside
       every figure.
     - Comes with the noise study issue, not filed yet. Its six rows are on the pending list.
   * - S1
     - The amplifier cannot hold a 1 nF electrode on the summing node
     - The amplifier's input looks like a resistance far above the electrode's 10 kohm. Each
       reference step first charges the double layer and reaches the bank over tens of
       periods, so D runs in long bursts and the code follows that slow exchange. More gain
       does not help.
     - high, dnl and carry would fail with any real electrode.
     - Cell ``input_buffer`` between IIN and the summing node holds IIN at VREF and keeps the
       reference steps off the electrode. Row buffer_kick allows at most 1 % of a period's
       charge per toggle with C_dl from 10 pF to 10 nF, and row buffer_hold bounds the input's
       offset from VREF.
     - The failure is measured. At +100 nA with the electrode on the summing node, D runs in
       bursts of about 86 periods at -1 and 10 at +1 (integrator design note, section 6,
       run C). ``input_buffer`` is built. buffer_kick and buffer_hold are met at 17 corners
       after extraction and on the schematic (input buffer design note, section 6, runs P and
       A). Through the buffer, D is +1 in runs of three periods about 35 periods apart at
       +100 nA (section 8, run Q). The buffer's start after the electrode is released from
       0 V is missed and stands in the pending list.
   * - S2
     - Nothing sets the integrator's starting voltage
     - Compensation leaves U anywhere within one reference step below the lower threshold, and
       idle time after a conversion moves it further. The next conversion starts from that
       residue, so an input at a code centre can read as its neighbour. The carry bench's own
       pre-roll hid this.
     - high, codes would depend on history and the carry row would pass on a start the chip
       does not make.
     - A reset switch across the bank closes under RST. A start phase brings U to the ending threshold
       before the N counted periods, and carry and sweep run from the sequencer with idle time
       and back-to-back conversions.
     - The reset switch is built (``integrator``, xrst_n/_p), and the range bench starts each
       trial from it. rtl/sequencer.v runs the start phase until D falls, and its Icarus benches
       rtl/tests/tb_start.v and tb_back_to_back.v hold a start with D already changed at reset
       and two conversions back to back equal to two single ones. blueprint_cells.model starts
       each conversion the same way (tests/test_model.py). Carry and sweep do not run the
       sequencer yet, and major_carry is on the pending list.
   * - S3
     - The femtoampere end cannot be reached
     - A reference above 100 nA makes an LSB far above the femtoampere end. Lowering the
       reference through IBIAS also starves the comparator and sampler, which then cannot
       decide within a clock period. No bench converts a small current.
     - high, a required part of the range could be neither met nor shown missed.
     - Pin IREF sets the references and the buffer's bias pair alone, and IBIAS keeps the
       amplifier and comparator at design bias. Bench ``low`` converts 0, +/-10 and +/-25 pA
       and measures the leakage at IIN at 27 and 125 C.
     - The references take their current from IREF alone and give 49 to 52 pA at the 50 pA
       reference with IBIAS unchanged (references design note, section 6). The low-range
       bench and the leakage at IIN come with later issues. No bench of the project measures
       the leakage at IIN yet (integrator design note, section 7).
   * - R1
     - The CI budget added up past its limit
     - The budget table's own column exceeded the limit. At the extracted integrator's
       measured speed (integrator design note, section 1, run F) one conversion takes about a
       minute, so carry and the pre-extraction conversions alone used most of the budget.
     - medium, CI would run past its limit as blocks are added.
     - A budget by simulated periods. The pre-extraction run takes its own locked limits, with
       major_carry at tt only and no stretch rows. ``make corners`` judges major_carry and
       code_accuracy at every extreme before and after extraction.
     - signoff/channel_pre.toml, signoff/channel_mc.toml and signoff/channel_corners.toml run
       their locked limits, the last two through ``make mc500`` and ``make corners``, both ways.
       Each bench's runs and CPU time are in the README, section 3 (run T3).
   * - R2
     - The power split asks for an OTA that cannot deliver its current
     - A folded cascode draws twice its sink current, and each sink must exceed the output
       current, so the planned OTA share could not drive the output the loop needs. The built
       blocks and the draft comparator already summed past the 2 uA supply limit at the fast,
       hot, high supply corner.
     - high, the supply row would fail once the channel is whole.
     - The split follows the built figures. It gives the OTA 700 nA, the bias 150 nA, the
       comparator and sampler 250 nA, the references 160 nA and the buffer 190 nA. Each block
       bench prints its current against its target at every corner.
     - The integrator bench prints i_ota_na and i_bias_na at every corner, and the stretch rows
       i_ota and i_bias judge them in the post-extraction run. The OTA meets 700 nA at all 17
       corners, 679.4 nA at most. The bias misses 150 nA at all 17, 370.1 nA at most, and stands
       in the pending list (integrator_ota and bias design note, section 4, run E). The row
       i_comparator waits for the comparator bench's figure. The buffer's bench prints i_buffer_na,
       176.2 to 181.0 nA after extraction against 190 nA (input buffer design note, section 6,
       run P). The channel draws 1.459 to 1.811 uA after extraction at 17 corners, and
       supply_current is met (channel design note, section 4, run P2).
   * - R3
     - The gain fault asks for a device the kit lacks
     - A tenth of a 4 um wide device is under the 0.42 um minimum width of both thick-oxide
       models, so the patched copy cannot be built and the fault can never be caught.
     - medium, the gain row's guard would never be exercised.
     - The fault takes a tenth of the total width, two 4 um devices becoming one 0.8 um device,
       at L = 0.5 um. The patched OTA must be confirmed under 60 dB at ss, -40 C on the schematic
       before the fault is entered.
     - The patched OTA reads 54.13 dB at ss_3v0_m40 and 54.80 dB at ss_3v6_m40 on the schematic,
       49.58 dB at its lowest, and gain_cascode_short is caught by integrator_gain before and
       after extraction (integrator_ota and bias design note, section 9, runs K, L and Q).
   * - R4
     - At the low range the code measures the comparator's threshold
     - At a 50 pA reference one code is a fraction of a millivolt on the bank. A conversion
       that starts at VREF and ends near the lower threshold carries a residue of one delta,
       which outweighs the input, and delta's tolerance moves it. kT/C noise adds most of a
       code.
     - high, the low range would report the comparator rather than the input.
     - The start phase puts both ends of a conversion on the same threshold. The low range
       uses CAP code 0, for a larger step per code and less kT/C noise in codes, and its bench
       runs with transient noise.
     - Comes with issue 9 (the 50 pA reference), the sequencer's start phase (rtl/sequencer.v,
       rtl/tests/tb_start.v) and the low-range bench, which is not built yet.
   * - R5
     - Reference switching charge swamps a 50 pA reference
     - A minimum thick-oxide source switch moves several times a period's reference charge at
       each edge. Return-to-zero switching then adds more than the reference itself, and
       toggling costs codes at every toggle.
     - high, the switches rather than IREF would set the low range's full scale.
     - The references bench measures the charge per edge at 125 nA and at 50 pA. The low range
       toggles only, with half-size dummy switches in antiphase, and the model takes the rest.
       The low range stays pending until its error is under one code.
     - The references carry the half-size dummies and toggle only. Their bench measures the
       charge per edge at 125 nA and at 50 pA (references design note, section 6). The low
       range and the model come with later issues, and low_range stays on the pending list.
   * - C1
     - The amplifier is too slow to integrate with the 1 nF electrode on its summing node
     - At tt the input pair's transconductance makes the summing node look many times the
       electrode's series resistance. Each reference step charges the double layer first and
       reaches the bank over tens of periods, so the loop turns second order. IIN is steered
       away with charge still on the electrode, and a DNL model with only the static gain error
       would pass it.
     - high, conversions would first show the fault after the channel is laid out.
     - The input buffer of S1, so the references never drive the electrode. The model takes
       the buffer's and the amplifier's settling into dnl. One run of buffer and integrator with
       the electrode, before the channel is laid out, must show the per-period recursion.
     - As S1. The run of buffer and integrator with the electrode is in the input buffer
       design note, section 8 (run Q). The model's part comes with the sequencer, counter and
       model issue, not filed yet.
   * - C2
     - Nothing sets the integrator's starting voltage, and the carry bench hides it
     - One period moves U by one LSB's worth, and compensation ends anywhere within one
       such step below the lower threshold. With no reset, that residue and the idle time while
       the counter shifts out set the next start, so a code centre can read as its neighbour.
       Holding RST alone leaves D at -1 and drives U to the rail within a few periods. The
       carry bench's pre-roll, which the sequencer does not have, lets major_carry pass.
     - high, the carry row would pass on a start the chip never makes.
     - As S2. The reset switch across the bank closes under RST and opens at the first
       synchronous period. The model starts from that U, and carry runs from the real
       sequencer with idle time and back-to-back conversions.
     - As S2. The reset switch is built. The start phase and carry run by the sequencer come
       with the sequencer and conversions issues, not filed yet.
   * - C3
     - The channel cannot measure the femtoampere end of its range
     - With the reference above 100 nA even the counter's longest count leaves an LSB of
       picoamperes, so a 100 fA input is lost. Lowering the reference through IBIAS starves the
       comparator and sampler. The noise bench keeps the comparator on a bias the channel's
       pins cannot set, and no row converts a small current or measures leakage.
     - high, the low end of the required range could be neither met nor shown missed.
     - As S3. The references take their own pin IREF, and a low-range conversion bench
       measures the input leakage over temperature.
     - As S3. Comes with issue 9 and later issues.
   * - P1
     - Starving the comparator to 250 nA takes delta past 120 mV
     - At ss_3v0_125 the steep slope is 39.9 mV/us and the extracted delay 0.70 us, 28 mV of the
       measured 109 mV. A delay growing as 1/I would put both thresholds near 132 mV at 250 nA.
     - medium, the blocks' sum could be met only by luck, or the delta rows broken.
     - The comparator's current is set from the lag sum; 250 nA stays the stretch target, listed
       with its best figure if the delta rows cannot hold it. The bar is the blocks' sum, at most
       1.8 uA.
     - Attempts A1 to A4 and runs C1, C2, P0 and P1 of the comparator design note, section 5: a
       quarter off the tails and a seventeenth capacitor unit give 262.3 to 448.1 nA with every
       threshold within 85.56 to 115.15 mV after extraction; half the tails' current breaks the
       band. The delay rose less than 1/I predicts, since the detectors' wiring sets most of it.
       The blocks add up to at most 1701.1 nA (channel current split note, run P1).

5. Open rows by issue
=====================

The table below lists, for each open issue and each piece of work not yet filed, the rows whose
cover it brings.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - issue or work
     - rows
   * - issue 17, sequencer, counter and model (RTL and model built, the dnl bench not yet)
     - O2, O5 / L4, the start phase of S2, R4 and C2, the model's part of L2, R5 and C1
   * - transistor-level conversions, not filed yet
     - O2, the carried charge of L1, S2, C2, the low range of S3, R4, R5 and C3
   * - noise study, not filed yet
     - B4
