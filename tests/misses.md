# Misses

Test cases that fail and stay in, and weaknesses found by a probe or by reasoning. They do not fail CI.

| case | where | what fails | figure |
|---|---|---|---|
| test_settling_model_follows_ngspice_within_a_third_at_ss_hot | tests/test_settling.py (xfail, strict) | the settling model of python/kohma/settling.py against ngspice integrator runs at ss_hot | on the OTA after review C1: B1 with 100 ohm switches reads 0.039 % against 0.026 % measured, the OTA bench integrator with 100 ohm switches 0.206 % against 0.122 %, and B1 at IBIAS 13 uA 0.021 % against 0.039 %; with resonator 1 scaled, B1 at IBIAS 13 uA 0.035 % against 0.059 % and at 14 uA 0.022 % against 0.043 % |
| B1 integrator settling at ss_hot | python3 -m kohma.design --settling, schematic OTA | the error at the end of the 45 ns window is above the 0.1 % target | 0.116 %; the extracted GBW at ss_hot is 99.2 MHz on RC at IBIAS 10.25 uA (95.6 MHz on C at 10 uA) against a 103.7 MHz target; the resize belongs to the integrator issue; with resonator 1 scaled by 1.315 (step 1.785 V) B1 at IBIAS 10 uA reads 0.175 %, and the chosen 13 uA gives 0.059 % |
| ota_loop bench, input capacitance stand-in | xschem/ota_loop_tb.sch | the bench's summing-node capacitor assumes a 0.07 pF OTA input, where the OTA's input measures 75 to 83 fF | not yet corrected |
| test_sqnr_and_peaks_over_2048_clocks | tests/test_scloop.py (xfail, strict) | after about 77 clocks the ngspice and model bitstreams part, so the SQNR difference is a draw with about 1.7 dB spread (review C3); with resonator 1 scaled by 1.315 the draw lands just past the 1 dB tolerance; the bit-exact start over 40 clocks is the decisive test | -1.07 dB (80.84 against 81.91 dB); peaks within 4.7 % |
| trim_array middle node after extraction | trim_array bench (signoff sim signoff/modulator.toml trim_array) on the extracted cell, doc/trim_array.rst | the steps are now even and the mean on design at three corners, since Cser has its own array and TOP no longer couples to the bit plates; MID still carries 18.2 fF to VSS against the 1 fF design guidance, and it is that capacitance which offsets the TopMetal1-to-plate coupling (about 12 % on every unit and on Cser); group 3 picks up 0.29 fF a unit from MID against 0.27 fF elsewhere | mean step 1.003 to 1.005 of design, steps 0.928 to 1.116 of the mean (tt, ss_hot, ff_cold); first layout: 1.311 fF mean (1.22 of design), steps 0.196 to 2.08 of the mean |
| cap_array bus coupling in general | layout/lib/cap.tcl | the same plate buses add coupling between groups of any array, which the cap_ratio row on cap_array_ref will see; not measured yet | none |
| OTA swing under mismatch | python3 -m kohma.swing --samples 40 (doc/ota.rst, Linear swing) | resonator 1 is scaled to the swing without mismatch less twice three sigma of the output common-mode offset (1.315 V), but the swing itself falls by about five times the common-mode offset, because that offset uses up the CMFB's 20 uA of range; mean less three sigma over 40 seeds is below the scale at every corner, and below the old 1 V at ff_cold and tt | ff_cold 0.777 V, tt 0.868 V, ss_hot 0.924 V; least sample 0.956 V at ff_cold |
| noise-limited SNR at -6 dBFS | python3 -m kohma.design (doc/design.rst, Noise) | kT/C and OTA noise together miss the 68 dB target at every corner; the OTA's own noise is about equal to the kT/C noise of its branches | ss_hot 63.5 dB, 4.5 dB short; resonator 1's capacitors and OTA current x 2.85 would close it at 2.61 mA of AVDD |
| wider top-plate gaps in cap_array settle slower | scratch copies of xschem/integrator_settling_tb.sch on RC netlists of integrator_b and branch_b at ss_hot (doc/integrator.rst) | with 1.5 um gaps instead of 0.9 um the summing side loses another 9 fF a side, yet the error at 45 ns rises; the cause is not found, so the capacitance sums alone do not predict the settling | 0.107 % against 0.103 % at IBIAS 10 uA |
| integrator_settling row, summing-node stand-in | xschem/integrator_settling_tb.sch | the row is met on a stand-in of 40 fF a side for what the resonator adds between the cells; the bench is not yet run inside an extracted resonator, whose routing and other branches load the summing node | 0.056 % at ss_hot with B1's largest step at IBIAS 13 uA; 0.094 % with a 1 V input step at 10.25 uA |
| RC bench time-outs | signoff/modulator.toml, ota_loop and integrator_settling | on a machine shared with other jobs the RC loop bench took 20 to 24 minutes a corner against its 30-minute limit, and a time-out fails the rows | see doc/ota.rst and doc/integrator.rst |
| OTA figures of the design model at 10 uA | results/ota_schematic.csv, ota_extracted.csv, ota_figures.csv | the design model (switch pole fit, OTA targets, the quantizer's limits) is fitted to the OTA runs at 10 uA, while the signed-off benches now run the OTA at 13 uA, resonator 1's bias; the files were kept from the 10 uA runs because mixing the 13 uA bench figures with the 10 uA settling runs moved the fitted switch pole from 3.9 to 4.8 ns; a refit at the design's biases is not done | GBW at ss_hot 95.6 MHz extracted at 10 uA (C) against 114.3 MHz on RC at 13 uA |
| clock_generator margins | signoff sim signoff/modulator.toml clock (doc/quantizer.rst) | the non-overlap comes from MOS delay (the NOR's long series pmos charging N), 1.62 times longer at ss_hot than at ff_cold, and every ns of it at ss_hot is taken from the late phase; about 80 fF of N's capacitance is wiring, so the schematic misses the non-overlap row and the margins hold on the extracted cell only | non-overlap 2.65 ns at ff_cold (at least 2), phase width 45.57 ns at ss_hot (at least 45), early margin 0.40 ns at ff_cold, early width 44.12 ns at ss_hot; schematic non-overlap 1.44 ns at ff_cold |
| clock loads of the top | python/kohma/quantizer.py, clock_loads | the clock bench counts the gates of seven branch_b branches, four trim arrays as half a branch each, the DAC and the comparator, but none of the top's clock wiring, which on this floorplan is of the order of the cells' own (60 to 170 fF a phase inside clock_gen) | not measured |
| comparator_kickback met by a wide margin | python/kohma/quantizer.py, kickback | the kick decays with the source pole in well under a nanosecond, so the row, which asks for 1 mV a window after the edge, would miss a kick that upsets the decision itself; the peak (tens of mV) is printed but has no row | kickback_peak_mv at tt about 87 mV |
| diff_pair source bus beside DA only | layout/lib/mos.tcl, diff_pair (found in the comparator's extraction) | the common-source bus runs beside DA and not DB, in both bus sets, so a pair loaded on its drains sees unequal coupling to its tail; the comparator uses one mos_array cell per input device instead; no test case of the generator yet | TAIL to XP 8.9 fF, TAIL to XN 3.2 fF in the first comparator layout |
| trim bench step and tolerance checked at two codes only | python/kohma/trim_bench.py (5 ns largest step, default reltol) | rule 5 of doc/simulation_budget.rst asks for a comparison with reltol 1e-4 and a 0.2 ns step; it was run on the schematic at tt for codes 15 and 16 only, not on the extraction and not at the other corners; the schematic trim is exactly binary, yet its steps spread from 0.87 to 1.10 of the mean (5 % rms), which may be numerical | tight run 0.23 to 0.72 kHz lower, step 15 to 16 within 40 Hz |
| trim LSB step in the extracted resonators | trim bench in signoff/modulator.toml on build/merged/resonators.spice (doc/resonator.rst) | each trim bit that is switched on joins its plate's 19 to 52 fF to VSS, which does not scale with the bit, to B's load, and the slower settling takes back part of the bit's step; the LSB therefore moves the notch by 0.52 to 0.85 of the mean step, and at ss_hot the row trim_monotonic keeps only 4 % of margin with the 43 ns transfer window; more B bias or less plate capacitance would widen it, neither is tried | ss_hot 0.520 (limit 0.5), tt 0.709, ff_cold 0.763 in the characterisation faults run's clean design |
| test_model_matches_pydsm_bit_for_bit | tests/test_pydsm_check.py (xfail, not strict) | on this machine's packages (numpy 2.4.6, pydsm 0.15.2 built from source) the model's bitstream and pydsm's differ at 6 of the first 20 clocks of each of the two records and agree on every clock after that; the last landed CI passed it, so it depends on the installed packages; the cause (a decision on a quantizer input at or within rounding of zero while the drive is still zero) is not yet confirmed | seed 0: clocks 1, 3, 5, 9, 11, 13; seed 1: clocks 1, 3, 7, 11, 17, 19 |
| transfer window with the top's clock wiring | design review T2b, V5 | the transfer window is now defined as the early phase's time above 79 % of DVDD (43 ns, row clock_transfer_window, met at 43.56 ns at ss_hot on the extracted clock generator), but the clock bench loads the phases with the gates only; the reviewer's 200 fF of wiring a phase cut the old generator's window by about 1 ns, which would take the new one below 43 ns at ss_hot | 43.56 ns at ss_hot without wiring |
| A2 settling not benched | design review T2l | A2's summing nodes carry 145 to 151 fF against B's 98 to 101 fF, and the integrator_settling bench covers B1 only | none |
| schematic top stops on PHI1 | scratch runs of python/kohma/top_bench.py's deck on build/xschem/bandpass_modulator.spice at tt, -6 dBFS (doc/top.rst) | ngspice stops with "timestep too small" on node PHI1: with the default trapezoidal rule at 253 ns (the first phi1 edge after the start), with method=gear at 3.55 us (35 clocks), and with rshunt=1e9 at 5.9 us; the cause is not traced, so neither top bench has run on the top, and the cost per clock of the top is not measured | 20 clocks with method=gear took 53.7 s (2.69 s a clock on a busy machine) |
| top device count | build/xschem/bandpass_modulator.spice (doc/top.rst) | the schematic top holds 314 PSP devices (resonators 194, comparator 23, DAC 34, clock generator 36, bias 7, trim inverters 20) against the 230 of the architecture's budget, which the merged top cannot undercut because merging keeps the schematic's count | 314 against 230 |
| quantizer symbols with every pin on one side | xschem/comparator.sym, dac.sym, clock_gen.sym in xschem/bandpass_modulator.sch | the DAC feedback and bias wires of the top cross in 12 places because the three symbols carry every pin on their left | none |
