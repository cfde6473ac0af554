# Misses

Test cases that fail and stay in, and weaknesses found by a probe or by reasoning. They do not fail CI.

| case | where | what fails | figure |
|---|---|---|---|
| test_settling_model_follows_ngspice_within_a_third_at_ss_hot | tests/test_design.py (xfail, strict) | the settling model of python/kohma/design.py against ngspice integrator runs at ss_hot | on the OTA after review C1: B1 with 100 ohm switches reads 0.039 % against 0.026 % measured, the OTA bench integrator with 100 ohm switches 0.206 % against 0.122 %, and B1 at IBIAS 13 uA 0.021 % against 0.039 % |
| B1 integrator settling at ss_hot | python3 -m kohma.design --settling, schematic OTA | the error at the end of the 45 ns window is above the 0.1 % target | 0.116 %; the extracted GBW at ss_hot is 95.6 MHz against a 103.7 MHz target; the resize belongs to the integrator issue |
| ota_loop phase margin on the extracted OTA | signoff sim signoff/modulator.toml ota_loop | met, with little margin: the folding nodes' coupling inside the diff_pair cells (DA and DB buses side by side) costs about 6 degrees | 56.3 to 56.4 degrees against at least 55 |
| ota_loop bench, input capacitance stand-in | xschem/ota_loop_tb.sch | the bench's summing-node capacitor assumes a 0.07 pF OTA input, where the OTA's input measures 75 to 83 fF | not yet corrected |
| test_scloop SQNR and peak comparison over 2,048 clocks | tests/test_scloop.py | passes, but weakly: after about 77 clocks the ngspice and model bitstreams part, so the SQNR difference is a draw with about 1.7 dB spread (review C3), and B2's peak sits 9.1 % low against a 10 % tolerance | -0.72 dB, B2 -9.1 %; the bit-exact start over 40 clocks is the decisive test |
| trim_array attenuator after extraction | AC run of doc/trim_array.rst on build/extracted/trim_array.spice | the step should be 1.075 fF; with cap_array's shared top plate (common top) it is monotonic but reads 22 % high, because TOP couples to the bottom plates (3.94 fF to P4) and MID carries 13.5 fF to VSS against the 1 fF design guidance | 1.311 fF a code on average, 1.201 to 1.375 fF, the 15 to 16 carry 2.727 fF |
| cap_array bus coupling in general | layout/lib/cap.tcl | the same plate buses add coupling between groups of any array, which the cap_ratio row on cap_array_ref will see; not measured yet | none |
| integrator settling at ss_hot, extracted | xschem/integrator_settling_tb.sch on build/extracted/integrator_b.spice and branch_b.spice (doc/integrator.rst) | error at the end of the 45 ns transfer window above 0.1 %; with cap_array's shielded buses the summing side still carries 79 to 116 fF against the 40 fF the schematic bench assumes | 0.148 % at IBIAS 10 uA (tt 0.051 %); 0.058 % at IBIAS 13 uA |
| resonator free ringing grows | trim bench on build/xschem/resonators.spice and build/merged/resonators.spice (doc/resonator.rst) | an LDI loop of two integrators keeps its poles on the unit circle and finite OTA gain pulls them inside, but both schematic resonators ring with a pole radius above 1; a sampled value that still carries part of the previous state (about 1.2 %) would do this and would also explain most of the notch's low offset; not traced yet; the tight run gives the same radius, so it is not numerical | schematic tt 1.0114 to 1.0142 a clock, extraction 1.003 to 1.009 |
| notch far below 2.5 MHz at mid code | trim bench, schematic at tt | design.py expects 2.5 MHz at code 16.1 (ideal OTA +0.163 % in a b, gain and settling -0.174 %); the schematic resonators need codes 23 and 24, so the fixed part of Ca is about 7.5 steps (1.6 % of a b, about 8 fF) too small | notch at code 16: 2477.2 and 2473.6 kHz |
| trim bench step and tolerance checked at two codes only | python/kohma/trim_bench.py (5 ns largest step, default reltol) | rule 5 of doc/simulation_budget.rst asks for a comparison with reltol 1e-4 and a 0.2 ns step; it was run on the schematic at tt for codes 15 and 16 only, not on the extraction and not at the other corners; the schematic trim is exactly binary, yet its steps spread from 0.87 to 1.10 of the mean (5 % rms), which may be numerical | tight run 0.23 to 0.72 kHz lower, step 15 to 16 within 40 Hz |
| trim bench cost | signoff sim signoff/modulator.toml trim | 32 codes of 68 clocks take 44 minutes on the schematic (1.21 s a clock, busy machine) and about 2 hours a corner on the merged extraction, against 5 to 10 minutes a corner in the plan; CI with three corners and two faults does not fit | see doc/resonator.rst |
| trim LSB step in the extracted resonators | trim bench on build/merged/resonators.spice (doc/resonator.rst) | the step of bit 0 falls with the corner, to 0.35 to 0.6 of the mean step at tt and almost nothing at ss_hot, while the AC run of doc/trim_array.rst gives bit 0 1.25 fF, above its 1.075 fF; a capacitive path alone would not depend on the corner; not traced | trim_monotonic 0.348 at tt, 0.012 at ss_hot |
