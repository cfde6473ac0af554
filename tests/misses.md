# Misses

Test cases that fail and stay in, and weaknesses found by a probe or by reasoning. They do not fail CI.

| case | where | what fails | figure |
|---|---|---|---|
| test_settling_model_follows_ngspice_within_a_third_at_ss_hot | tests/test_design.py (xfail, strict) | the settling model of python/kohma/design.py against ngspice integrator runs at ss_hot | on the OTA after review C1: B1 with 100 ohm switches reads 0.039 % against 0.026 % measured, the OTA bench integrator with 100 ohm switches 0.206 % against 0.122 %, and B1 at IBIAS 13 uA 0.021 % against 0.039 % |
| B1 integrator settling at ss_hot | python3 -m kohma.design --settling, schematic OTA | the error at the end of the 45 ns window is above the 0.1 % target | 0.116 %; the extracted GBW at ss_hot is 99.2 MHz on RC at IBIAS 10.25 uA (95.6 MHz on C at 10 uA) against a 103.7 MHz target; the resize belongs to the integrator issue |
| ota_loop bench, input capacitance stand-in | xschem/ota_loop_tb.sch | the bench's summing-node capacitor assumes a 0.07 pF OTA input, where the OTA's input measures 75 to 83 fF | not yet corrected |
| test_scloop SQNR and peak comparison over 2,048 clocks | tests/test_scloop.py | passes, but weakly: after about 77 clocks the ngspice and model bitstreams part, so the SQNR difference is a draw with about 1.7 dB spread (review C3), and B2's peak sits 9.1 % low against a 10 % tolerance | -0.72 dB, B2 -9.1 %; the bit-exact start over 40 clocks is the decisive test |
| trim_array attenuator after extraction | AC run of doc/trim_array.rst on build/extracted/trim_array.spice | the step should be 1.075 fF; with cap_array's shared top plate (common top) it is monotonic but reads 22 % high, because TOP couples to the bottom plates (3.94 fF to P4) and MID carries 13.5 fF to VSS against the 1 fF design guidance | 1.311 fF a code on average, 1.201 to 1.375 fF, the 15 to 16 carry 2.727 fF |
| cap_array bus coupling in general | layout/lib/cap.tcl | the same plate buses add coupling between groups of any array, which the cap_ratio row on cap_array_ref will see; not measured yet | none |
| wider top-plate gaps in cap_array settle slower | scratch copies of xschem/integrator_settling_tb.sch on RC netlists of integrator_b and branch_b at ss_hot (doc/integrator.rst) | with 1.5 um gaps instead of 0.9 um the summing side loses another 9 fF a side, yet the error at 45 ns rises; the cause is not found, so the capacitance sums alone do not predict the settling | 0.107 % against 0.103 % at IBIAS 10 uA |
| integrator_settling row, summing-node stand-in | xschem/integrator_settling_tb.sch | the row is met on a stand-in of 40 fF a side for what the resonator adds between the cells; the real routing and the other branches on the summing node are not drawn yet, and the row has 6 % margin at ss_hot | 0.094 % at IBIAS 10.25 uA (0.103 % at 10 uA) |
| RC bench time-outs | signoff/modulator.toml, ota_loop and integrator_settling | on a machine shared with other jobs the RC loop bench took 20 to 24 minutes a corner against its 30-minute limit, and a time-out fails the rows | see doc/ota.rst and doc/integrator.rst |
