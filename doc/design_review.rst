Design review
=============

The plan of the modulator was reviewed before any design work, and every later change
of the architecture gets the same treatment: a reviewer who had no part in the
change gets only the requirements and the changed design, works concrete cases
through it and reports the faults that it can show. This page keeps the result, one
row a finding, with the fix and the test or run that covers it. A run named as not
yet run belongs to a part that is not built.

First review of the plan
------------------------

The first review worked a numpy model of the loop, ngspice gm/Id and timing runs on
the kit's hv devices, and the sign-off tool's help.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - An LDI resonator has 2z^-1/(1+z^-2) at its b output, not the mapped
       -z^-2/(1+z^-2). With DAC taps at the two resonator inputs only and resonator 2
       sampling a clock late, no pair of coefficients gives a stable NTF, and without
       scaling the last state peaks at 4.2 times full scale at -6 dBFS.
     - serious
     - The loop is designed on the state space of the real circuit
       (python/kohma/loop.py). Resonator 2 samples resonator 1 in the same clock
       and the DAC acts a clock late, which gives (1+z^-2)^2 with every pole at the
       origin and an STF of z^-2. The states are scaled to 0.83 V peak at -6 dBFS
       with a*b kept at 2.
     - pytest test_realised_ntf_has_zeros_at_j_and_poles_at_origin,
       test_inputs_only_with_late_resonator_2_is_never_stable,
       test_model_matches_state_space_with_finite_gain_and_trim; the ngspice run of
       the SC loop with ideal OTAs against the model (tests/test_scloop.py, run:
       bit-exact for the first 77 clocks, SQNR within 0.72 dB, state peaks within
       9.1 %)
   * - R2
     - At beta 0.30 and 60 MHz GBW, 0.1 % settling at ss_hot needs 61 ns, more than
       the 45 ns window, and with 1 pF capacitors four OTAs draw 1.44 to 1.68 mA.
     - serious
     - GBW, slew and tail current are computed in code from the window, beta, the
       largest step and the switches. Sampling capacitors are 0.4 to 0.5 pF and the
       2.15 fF trim unit sits behind a 2:1 series attenuator.
     - pytest test_settling_time_constant_and_count_by_hand; the ngspice settling
       runs of ``python3 -m kohma.design --settling``; the ota bench's gbw_mhz at
       every corner in signoff; the integrator_settling row (at most 0.1 %) on the
       RC extraction of integrator_b and branch_b with B1's largest step at 13 uA,
       read where the early phase ends the transfer, 43 ns above the switches'
       turn-off level (79 % of DVDD), which the row clock_transfer_window holds
       the clock generator to (V5, T2b)
   * - R3
     - The CI budget did not close: about 270 devices at 0.32 s per cycle need
       66 minutes on eight cores with perfect packing.
     - serious
     - The budget is measured, not assumed, and re-costed in
       doc/simulation_budget.rst (see also S1 and C4).
     - the cost probe runs in doc/simulation_budget.rst; timing of the schematic top
       (not yet run)
   * - R4
     - Neither planted SNDR fault can fail its row: an 8 % larger a capacitor with the
       trim at its end leaves about 66 dB, and an open trim MSB about 77 dB.
     - serious
     - The fault entries stay, and the locked specification gained trim_headroom and
       trim_monotonic, which catch them. The predictions are printed by
       ``python3 -m kohma.design --faults``: 66.6 to 67.4 dB for the 8 % case and about
       80 dB for the open MSB (16,384 points, no kT/C noise).
     - pytest test_8_percent_capacitor_lies_beyond_the_trim_range,
       test_open_msb_makes_upper_codes_repeat_lower_ones; trim_headroom and
       trim_monotonic judged in CI at three corners by the trim bench of
       signoff/modulator.toml on the merged resonators (doc/resonator.rst); the
       fault entries cap_mis_size_8pct_headroom and trim_msb_open_monotonic in
       signoff/characterise/trim.toml, outside CI, both caught at three corners
       (headroom -21 to -26 steps, smallest step -31 mean steps); the fault
       trim_msb_open on lvs in CI
   * - R5
     - sndr_mc had no corners key, so its samples ran at tt only.
     - serious
     - The locked row lists tt, ss_hot and ff_cold.
     - the run count in report.json of the first sign-off run with the sndr bench
       (not yet run)
   * - R6
     - A 1,024-cycle record places one notch with 7 to 17 kHz of scatter and cannot
       separate two. The STF ripple moves only 0.001 dB per trim step.
     - serious
     - The codes come from a likelihood fit of both NTF zeros to the chirp residual,
       with resonator 1 moved by at least 12 steps in a second record. The
       calibration is judged by SNDR within 1 dB of the best code.
     - the estimator's Monte Carlo on the behavioural model (not yet built)
   * - R7
     - The stability ladder had no usable failure test, because clipping OTAs keep
       the loop from diverging.
     - minor
     - An amplitude fails when a labelled resonator output is beyond the OTA's
       linear swing in more than 5 % of cycles, on a coherent ladder from -7 dBFS.
     - pytest test_clip_share_just_under_and_just_past_five_percent and
       test_halved_swing_gives_a_lower_ladder (tests/test_stability_bench.py),
       the latter on synthetic records. No run on a top yet.
   * - R8
     - The 2,048-point SNDR reads low and spreads, because only 6 noise bins remain
       in the band.
     - minor
     - The gated figure keeps 5 dB of margin and the datasheet uses 16,384 points.
       Our model gives 78.4 +/- 2.4 dB at 2,048 points and 79.8 +/- 1.2 dB at
       16,384 over 20 phases at -6 dBFS.
     - pytest test_short_form_against_long_form, test_sndr_short_and_long_records
   * - R9
     - A fault entry with no build leaves old layouts in build/, and a calibrated
       case can pass the 30-minute run limit.
     - minor
     - Every fault entry has build, and the long benches set minutes.
     - the faults check with and without build (not yet run)

Second review of the plan
-------------------------

The second review read the plan and the specification and simulated nothing. We ran
the shortest simulation that shows each case.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The plan prices the extracted top at 0.15 s per cycle for about 150
       devices, but its own figures (96 devices at 0.19 to 0.25 s, the trim bench
       at 0.18 s for 70 devices) give about 0.38 s. Our cost probe, the OTA in a
       switched-capacitor integrator with one to six copies in one deck, measured
       1.6 to 3.5 ms per device and cycle, linear in the device count, so 150
       devices take 0.24 to 0.53 s per cycle and the plan's 89,000 cycles of the top
       need 360 to 780 core-minutes. The case holds. Extraction adds to it, because
       Magic extracts every finger as a device.
     - serious
     - The rule now stands in doc/simulation_budget.rst: count and time a schematic
       top before its layout, simulate the extracted top as a finger-merged netlist,
       run each planted SNDR fault at one corner and one sample, end the CI
       stability ladder at -5 dBFS, and set step and tolerance against a tight run.
       The top is not built, so the case stands on the pending rows of sndr_peak,
       max_stable_input and the two SNDR faults.
     - cost probe runs in doc/simulation_budget.rst (run); timing of the schematic
       top (not yet run)

Review of the OTA and the simulation budget
-------------------------------------------

The OTA as built departs from the plan: its common-mode feedback is continuous-time
(two differential pairs) instead of switched-capacitor, its cascode gates sit on VCM,
and it makes its own bias from IBIAS. The simulation budget added five rules. Both
changes were reviewed on the schematic with ngspice and a numpy model of the loop; no
layout or extraction was used in the review.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The common-mode loop had 65 degrees of margin only while the next stage's
       0.5 pF sampling capacitor loaded the output. In the other phase (0.25 pF
       feedback capacitor into a 40 to 110 fF summing node) the margin was 23 to 25
       degrees at 150 to 240 MHz, at every corner. A 10 uA, 1 ns common-mode kick at
       ff_cold undershot by 69 % of its peak and rang at 251 MHz. The differential
       margin in that phase was 44 to 48 degrees.
     - serious
     - Fixed in the OTA. The folding sinks are split 80/20 into fixed sinks biased
       from IBIAS (M10/M11) and CMFB-driven sinks (M12/M13), which cuts the
       common-mode loop's gain-bandwidth and the load on CMB, and M8/M9 moved to
       L = 0.5 um. In the worst case (hold phase, no next stage, ff_cold) the kick
       now shows no undershoot and the differential margin went from 44 to 65
       degrees on the schematic. The change raised the output common-mode offset
       under mismatch from 13 to 29 mV rms at tt.
     - the ota_loop bench (four load cases) with the project rows ota_cm_overshoot
       (at most 25 %) and ota_phase_margin (at least 55 degrees) on the extracted
       OTA at every corner
   * - C2
     - With hv switches in a real integrator, a 1 V differential step at ss_hot
       leaves 0.15 % error at the end of the 45 ns window (8/16 um switches, 0.48 %
       at 2/4 um), against 0.023 % with 100 ohm ideal switches. Switch resistance and
       junction capacitance use up the OTA's settling margin.
     - serious
     - Not fixed here. The GBW target is to be derived with the switch resistance
       and summing-node parasitics included, in the loop design, and the OTA resized
       in the integrator issue (about 30 % more input-pair current, 0.12 mA over four
       OTAs, inside the supply limit).
     - the integrator settling bench (xschem/integrator_settling_tb.sch, run on
       integrator_b and branch_b at ss_hot): 0.019 % on the schematics, 0.148 % on
       the extracted cells (a miss, summing-node capacitance), 0.058 % extracted at
       IBIAS 13 uA; the resize is still open
   * - C3
     - Rule 5 compared the SNDR of a tight and a loose run within 0.5 dB. A state
       change of 10 to 100 uV makes the ideal loop's bitstream diverge after 58 to
       353 cycles, and the short-form SNDR then spreads by 1.5 dB, so two equally
       accurate runs agreed within 0.5 dB in only 18 % of pairs.
     - serious
     - Rule 5 now compares quantities that do not depend on the bitstream's path:
       resonator states over the first 50 cycles, the charge of one integrator
       cycle, and the free-ringing notch.
     - a coarse setting that the check rejects and two tight runs that it passes
       (not yet run)
   * - C4
     - The budget assumed 150 devices, which this architecture cannot reach. The
       floor is about 177 devices and the plan's estimate about 270, which at the
       measured rates gives 41 to 77 minutes on eight cores, and 73 to 77 minutes at
       the 1 ns step even at 177 devices.
     - serious
     - doc/simulation_budget.rst now costs CI at 177 and 270 devices and says that
       CI fits only near the floor with a setting accepted by rule 5. The schematic
       top is timed before its layout, and the budget goes back to review if it
       does not fit.
     - rule-1 timing of the schematic top and a timed CI run (not yet run)
   * - C5
     - Running trim_msb_open_spec at one corner and sample barely tests it where the
       calibrated code is below 16, because the MSB is then never used. At tt the
       best code left is 15, one step away, which costs under 1 dB in the model.
     - minor
     - Rule 3 now runs that fault at the corner and fixed seed with the highest
       calibrated code (at least 24) and prints the code.
     - the fault entry trim_msb_open_spec (not yet built)
   * - C6
     - A finger-merged netlist that keeps half of Magic's total capacitance can
       drop every internal OTA node, and those nodes set the margins of C1 (40 fF a
       node took the damping from 0.16 to 0.07 at ff_cold).
     - minor
     - Rule 2 now holds every named net within 10 % of Magic's capacitance, keeps
       coupling to the summing nodes, and compares the OTA's loop bench on both
       netlists within 3 degrees.
     - the merged-extraction check (not yet built)

Cases that the review worked and that held: start-up with AVDD, VCM and IBIAS in
every order at ss_hot and ff_cold; differential slewing (about 105 V/us at ss_hot);
the output common mode at full swing (+42 to +47 mV, the next summing node within
7 mV of VCM); VCM through 2 kohm from one integrator (no change of the differential
sample, while 10 kohm shifts it by about 6 mV, so the port table must bound VCM's
source impedance); the current at ff_cold (263 uA per OTA, about 1.09 mA for four
OTAs and bias); the DC gain margin; and rule 4, which decides the row of at least
-6 dBFS, with the datasheet figure taken from the full ladder.

Review of the measured changes
------------------------------

After the first cells were extracted, the plan was changed from measured figures
(extraction cost, OTA swing, noise, trim steps) and reviewed once more. Two cases
found by our own runs on the landed design (trim steps T1, noise margin N1) are
listed with the review's findings.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The top's cycle table summed to 39,808, not 35,000, and a fault entry takes
       no corners or samples, so a fault on sndr_peak or sndr_mc would run every
       corner and sample. One sndr case at 230 devices takes 12 to 32 minutes at
       the 5 ns rate.
     - serious
     - Each planted SNDR fault targets a project row that holds the limit at one
       corner and sample. The long cells are simulated on finger-merged netlists
       (python/kohma/merge.py), which cut the OTA from 186 devices to 38 and its
       two benches from 393 s to under 60 s on a busy machine.
     - ``make merge-check`` in CI (merged against Magic's netlist within 0.1 dB,
       1 degree and 0.5 points at three corners); the timing of the schematic top
       (not yet run)
   * - M2
     - RC on every cell below the top makes the long benches unaffordable (a
       resonator on RC takes 37 to 62 minutes a corner).
     - serious
     - RC only where the rows depend on wire resistance and the benches are short
       (ota, integrator_b, branch_b). Resonators and the top run on merged C
       netlists. An RC reduction was tried and does not hold (M5).
     - the RC rows of ota and the integrator in signoff/modulator.toml; the RC
       reduction table in doc/simulation_budget.rst
   * - M3
     - The plan's trim text described a fixed capacitor in parallel with the
       array, where each step scales by the square of the divider ratio.
     - medium
     - The drawn topology switches every unit between the branch input and VCM,
       so each unit adds half a unit. Bypass capacitance into TOP counts twice.
     - the trim_array bench (mean step within 10 % of the design's, steps between
       0.8 and 1.25 of the mean) on the extracted cell at three corners
   * - M4
     - 230 devices cannot be met with merged OTAs of 40 devices, and a count on the
       schematic top would pass while the merged top fails.
     - serious
     - The count is taken on the merged extraction of each cell. Rail-edge dummies
       are tied wholly to the rail, so the merge drops them. python/kohma/merge.py
       replaces every shorted dummy by a capacitor from its net to its bulk,
       measured by an ngspice AC of the kit's model at tt with the net at the OTA's
       operating point (``python3 -m kohma.dummy_bias``) or at 1.65 V. A merged
       cell now holds its schematic's devices: 23 for the OTA, 194 for both
       resonators.
     - tests/test_merge.py and tests/test_dummy_bias.py; ``make merge-check``
       (phase margin within 0.52 degrees, overshoot within 0.22 points of Magic's
       netlist); one trim-bench code at 0 and 16 on the merged resonators, ringing
       within 0.07 kHz of the netlist with the dummies kept; the device table and
       the Shorted dummies section of doc/simulation_budget.rst (``make merged``);
       the merged top count (not yet run)
   * - M5
     - The top's missing wire resistance could not stand in the project's pending
       list.
     - minor
     - The locked list has kohma:extraction:top_rc. Shorting resistors below 50 ohm
       keeps the OTA's phase margin within 0.84 degrees of the full RC netlist but
       leaves 64 devices, and from 100 ohm, where the fingers merge, the margin
       moves by 1.0 to 1.3 degrees, so the row stays open with that reason.
     - signoff lock; the RC reduction runs in doc/simulation_budget.rst
   * - T1
     - An AC run of the extracted trim array at all 32 codes gave the step from
       code 7 to 8 as 0.196 of the mean (trim_monotonic needs 0.5) and the step
       from 15 to 16 as 2.08 of it, because the bit plates coupled straight into
       TOP (3.94 fF from P4) and bypassed the attenuator.
     - serious
     - The trim array was redrawn with the series capacitor in its own array,
       dummy rings on VSS between every bit plate and every TOP plate, and MID on
       one TopMetal2 strap. Coupling from TOP to the bit plates fell to at most
       0.007 fF, and the steps lie within 0.93 to 1.12 of the mean. MID still
       carries 18.2 fF (a listed miss).
     - the trim_array bench with its three rows at tt, ss_hot and ff_cold
       (doc/trim_array.rst); the fault trim_msb_open on lvs
   * - N1
     - The kT/C-limited SNR at -6 dBFS was 64.5 dB at ss_hot, 4.5 dB above
       sndr_peak's limit before the OTAs' own noise, while the OTA keeps its gain
       over far more than the +/- 1 V that resonator 1 was scaled to.
     - serious
     - Resonator 1 is scaled to 1.315 V, the swing at ff_cold without mismatch
       less twice three sigma of the output common-mode offset (it moves both
       outputs). The noise budget now holds the OTA's own noise from .noise. The
       result is 63.5 dB at ss_hot against the 68 dB target: the OTA's noise about
       equals the kT/C noise of its branches, and closing the gap would take 2.85
       times resonator 1's capacitance and current, about 2.6 mA. Under mismatch
       the swing itself falls by about five times the common-mode offset (0.78 V
       at mean less three sigma at ff_cold), which the scaling rule did not
       foresee. Both stand as listed misses.
     - ``python3 -m kohma.swing --samples 40`` and the noise table of
       ``python3 -m kohma.design`` (doc/design.rst, doc/ota.rst)

Review of the cells drawn for the loop
--------------------------------------

After the resonators, the comparator, the DAC and the clock generator were drawn,
the changed design was reviewed by a reviewer who had no part in it and got the
requirements, the plan and the design documents. It ran the behavioural model with
clipped states, the project's clock deck on the schematic clock generator, and
signoff's own settling deck with extra measures, and read the rest.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The two resonators' subcells add up to 138,532 um2 even packed without
       gaps, 92 % of the area row (150,000 um2) before the comparator, DAC, clock
       generator, bias and routing. The ``resonators`` cell as drawn is 836.0 x
       301.5 um. The Ca branch takes 27,000 um2 for 40 units and two trim arrays.
     - serious
     - Not fixed yet. Every cell gets an area budget before the top is drawn, and
       the Ca branch is compacted first.
     - the area row on the top (not yet built); the cell areas in signoff's report
   * - V2
     - CI cannot end in 60 minutes. One trim bench run takes about 120 minutes a
       corner on the merged resonators, and the merged resonators alone hold 309
       devices against the top's 230.
     - serious
     - The shorted dummies became capacitors (M4), so the merged resonators hold
       194 devices, and the trim bench deals its 32 codes to three ngspice runs
       of one thread each. One corner took about 16 minutes with nine such runs
       on the eight cores. The bench is in signoff/modulator.toml, so both trim
       rows are judged in CI at three corners. The merged loop still counts 283
       devices against the 230 of the budget.
     - the trim bench in signoff/modulator.toml; the device table of
       doc/simulation_budget.rst
   * - V3
     - The resonator cells were drawn before resonator 1 was scaled: Cin1 of 3
       units (75.0 fF) and Cc2 of 5 units (125.1 fF) against 98.6 fF and 95.1 fF,
       IBIAS ports at 10 uA and Ca1's odd square at 2.345 um against 2.350 um. As
       drawn the noise-limited SNR at ss_hot falls to about 61.1 dB.
     - serious
     - Cin1 and Cc2 are drawn as 3 units and a 3.915 um or 3.605 um square per
       side, as design.py gives them. Every OTA runs at 13 uA and the IBIAS ports
       say so. Ca's odd squares now come from the extracted trim bench (V7).
     - lvs of branch_in1, branch_c2 and the resonators in CI; the trim bench in
       signoff/modulator.toml
   * - V4
     - Under mismatch the OTA's swing falls below the 1.315 V scale. Clipping the
       model's states at 1.0 V gave 55.6 dB, at 0.956 V (the worst of 40 samples at
       ff_cold) 50.0 dB; the chance that one of resonator 1's OTAs is below 1.0 V
       is about 13 % a sample at ff_cold, which would break sndr_mc.
     - serious
     - Not fixed yet. The output common-mode offset must cost less swing (the
       CMFB controls 20 % of the sink current), or resonator 1 is scaled to the
       swing under mismatch.
     - ``python3 -m kohma.swing --samples 40``; sndr_mc on the top (not yet built)
   * - V5
     - The settling window is shorter than the 45 ns late-phase width: the switches
       act at about 79 % of DVDD and the next stage releases on the early phase,
       which leaves 42.1 ns at ss_hot (41.4 ns with 200 fF of clock wiring), where
       the settling deck reads 0.087 % and 0.101 %. The non-overlap at ff_cold falls
       to about 1.91 ns with top wiring.
     - medium
     - The transfer window is defined at the switch level: 43 ns above 79 % of
       DVDD on the early phase, which now ends the transfer (T2). The settling
       and trim benches give the transfer that window, and the row
       clock_transfer_window holds the clock generator to it (43.56 ns at
       ss_hot). The redesigned clock generator leaves 2.65 ns of non-overlap at
       ff_cold. The top's clock wiring is not in the clock bench yet.
     - clock_transfer_window, clock_nonoverlap, integrator_settling
   * - V6
     - The noise-limited SNR (63.5 dB at ss_hot) leaves 3.5 dB to sndr_peak, under
       the 5 dB rule, before distortion, settling and extracted OTA noise, and the
       2,048-point form counts 6 of 10.24 band bins, so it reads about 2.3 dB high.
     - medium
     - Not fixed yet. The short form's noise is to be scaled to the whole band and
       checked once against 16,384 points.
     - the sndr bench (not yet built)
   * - V7
     - The schematic resonators ring with a pole radius of 1.011 to 1.014 a clock
       and need codes 23 and 24 at tt. The growth alone adds 6.0 to 8.5 dB of
       in-band quantization noise, and the offset leaves 3.9 steps at +4 sigma.
     - medium
     - Traced and fixed (T2). The next stage's input gate opened on the same edge
       as the transfer switches, and part of its signal-dependent charge
       injection stayed on the summing node. The transfer switches now open on
       the early phase. On the extraction two more paths remained: risers of one
       integrator's output beside the other's summing node (2.2 to 4.8 fF, now
       shielded on VSS) and a floating dummy bus in Ca's odd square. Ca's fixed
       part is then centred between ss_hot and ff_cold from the extracted trim
       bench (python/kohma/trim_centring.py).
     - the trim bench in signoff/modulator.toml at three corners
   * - V8
     - doc/design.rst has the comparator latching in phi2 with a whole clock, and MID
       reset to VCM; the comparator is clocked by phi1 and MID floats. The clock
       load count adds four static trim arrays.
     - minor
     - Documents to be corrected with the top.
     - none yet

Review of the early transfer phase
----------------------------------

The trim bench showed that the resonators' ringing grew by about 1 % a clock. We
traced it (T2) and changed the clocking of every sampling branch, which was then
reviewed by a reviewer who had no part in the change and got the requirements,
the architecture and the changed documents. It ran the project's clock, settling
and trim decks on the built netlists with its own measures, and small decks of its
own.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T2
     - With the transfer switches on the late phase, the next stage's input gate
       opened on the same edge, and part of its charge injection into the OTA
       output reached the summing node before the top-plate switch was off. On the
       schematic at tt the ringing grew by 1.2 % a clock and 2.5 MHz needed codes
       23 and 24. With the OTA replaced by an ideal amplifier the same deck rang
       at 2497.9 kHz at code 16 with a radius of 0.9999.
     - serious
     - The transfer switches open on the early phase of the transfer phase. The
       schematic then rang at 2500.4 kHz at code 16 with a radius of 0.9993, on
       the 2.350 um square of Ca1 drawn at the time.
     - the trim bench in signoff/modulator.toml
   * - T2a
     - clock_phase_width, met before by 0.005 ns, read 44.93 ns at ss_hot once
       the transfer gates moved to the early phases.
     - serious
     - clock_gen was redesigned: the NOR's series pmos set the non-overlap
       instead of the long inverter, and the drivers follow the new loads.
       Non-overlap 2.65 ns at ff_cold, width 45.56 ns at ss_hot.
     - the three clock rows at three corners
   * - T2b
     - The transfer window is the early phase's on-time, 39.0 to 39.8 ns at
       ss_hot above 2.45 V on the old clock generator, against the 44 ns of the
       settling and trim benches.
     - serious
     - The window is now defined where the switches act: 43 ns above 79 % of
       DVDD. The settling and trim benches give the transfer exactly that, and
       the new row clock_transfer_window (at least 43 ns) holds the clock
       generator to it. The redesigned generator gives 43.56 ns at ss_hot. The
       top's clock wiring is not in the clock bench yet.
     - clock_transfer_window; integrator_settling; the trim bench
   * - T2c
     - B1's largest step at ss_hot on RC, read at the old generator's real window
       (290.2 ns in the settling deck), leaves about 0.115 %.
     - serious
     - The settling bench reads B1 where its 43 ns window ends: 0.071 % at
       ss_hot on RC (``signoff sim signoff/modulator.toml integrator_settling
       --corner ss_hot``).
     - integrator_settling
   * - T2d
     - The early phase's fall takes 3.0 to 3.4 ns at ss_hot under its new load.
     - minor
     - Holds. The late phase waits for the early one through the NAND, so the
       early margin stays positive (0.40 ns at ff_cold on the new generator).
     - clock_early_margin
   * - T2f
     - The clock load count includes the trim arrays, which have no clocked
       gates, and counts Cd2 with an input gate it does not have. The top's wiring
       is in neither count.
     - minor
     - Not fixed. The count errs high on the gates (V8).
     - none yet
   * - T2g
     - On the extraction, resonator 2 at 12 uA left 1.86 steps of headroom at
       ss_hot, and its steps fell to 0.48 of the mean.
     - serious
     - Every OTA runs at 13 uA. Each trim bit that is switched on adds its
       plate's 19 to 52 fF to B's load and so takes back part of its own step
       through the slower settling; at 13 uA that costs less. Ca's odd squares
       are then centred from the extracted runs at ss_hot and ff_cold.
     - the trim bench in signoff/modulator.toml
   * - T2h
     - Cd2's bottom plates float in phi2: the DAC drives them only in phi1 and
       branch_d2 has top-plate switches only, so Cd2 delivers the change of the
       DAC level rather than the level, a 1 - 1/z tap. The SC loop deck and the
       trim bench hold the plates at VCM, so neither sees it.
     - serious
     - Fixed. Two transmission gates on P2 and P2B join Cd2's plates to VCM in
       phi2. The dac bench holds the plates there and prints their distance
       from VCM as PHI2E falls (below 1 uV at every corner).
     - dac_vcm_hold
   * - T2l
     - A2's summing nodes carry 145 to 151 fF against B's 98 to 101 fF, and the
       settling bench covers B1 only.
     - medium
     - Not fixed. A2 now runs at 13 uA like the others.
     - none yet
   * - T2m
     - scloop.py still transferred on the late phases, and the 45 ns window of
       plan.py feeds the design model while the benches settle in 44 ns.
     - medium
     - scloop.py transfers on the early phases. plan.py now holds the
       transfer window (43 ns above 79 % of DVDD) beside the 45 ns phase width,
       and the settling and trim benches use it; the design model's settling
       figures still use 45 ns.
     - tests/test_scloop.py

Cases that the review worked and that held: the early-phase transfer switch's own
injection (12.1 fC into each side, its signal-dependent part about 1e-5 of the state), the
shields (every coupling from another integrator's output into a summing node at
most 0.10 fF), Cin1's top switch now releasing before the DAC register moves, and
the comparator's decision and register load after B2's transfer ends. Not examined:
drc and lvs of the shields, the full trim sweep, the resonators on RC extraction,
Monte Carlo, and the loop's SNDR and stability.
