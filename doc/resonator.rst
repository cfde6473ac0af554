Resonators
==========

Each resonator is a lossless discrete integrator (LDI) loop of two
switched-capacitor integrators. A is the delaying integrator and B the
non-delaying one. B samples A's output through Cb, and A samples B's inverted
output through Ca, so the poles sit on the unit circle and the centre follows
cos(w0) = 1 - a b / 2 with a = Ca / Cfa and b = Cb / Cfb. At fs / 4 we need
a b = 2. The capacitor values come from ``python3 -m kohma.design``:

====== ============================= ==========================================
Name   Drawn as                      Role
====== ============================= ==========================================
Cfa    16 units                      A feedback
Ca     19 units + one square + trim  B into A, sets a (2.810 um square in
                                     resonator 1, 2.865 um in resonator 2)
Cb     16 units                      A into B, sets b
Cfb    10 units                      B feedback
Cin1   3 units + one 3.915 um square input and DAC into A1
Cc2    3 units + one 3.605 um square B1 into A2
Cd2    3 units                       DAC into A2
====== ============================= ==========================================

The unit is the 4.03 um cap_cmim square (25.01 fF). The trim of each Ca is a
pair of ``trim_array`` cells, one on each side of the branch, between the
branch's bottom-plate and top-plate nodes (doc/trim_array.rst). Each code step
adds half a 2.150 fF trim unit to Ca, about 0.21 % of a b or 3.4 kHz of notch.

The odd square of Ca centres the trim range on the extracted resonators. Their
notch moves with the corner several times more than design.py's model predicts,
mostly from slower settling at ss_hot, so ``python3 -m kohma.trim_centring``
reads the trim bench's records at the corners, finds the fractional code where
each corner reaches 2.5 MHz, and writes results/trim_centring.csv. design.py then
moves the fixed part of Ca so that the middle of the ss_hot and ff_cold codes
lands on code 15.5. On the squares of 2.350 and 2.355 um the extremes were codes
23.2 and 14.5 in resonator 1 and 24.0 and 14.6 in resonator 2, so Ca grew by
3.6 and 4.1 fF.

The two resonators run on opposite phases, following ``python/kohma/scloop.py``:

=========== ================ ================ =====================
Resonator   A samples on     A transfers on   B samples A on
=========== ================ ================ =====================
1           PHI1             PHI2             PHI2
2           PHI2             PHI1             PHI1
=========== ================ ================ =====================

Every branch releases its top plate on the early phase of its sampling phase
(PHI1E or PHI2E), and its input transmission gate takes the complement of the
sampling phase (PHI1B or PHI2B). Its transfer switches, the top plate into the
summing node and the bottom plate to VCM, close and open on the early phase of
the transfer phase, so the transfer ends before the phase itself. The switches
turn off at about 79 % of DVDD, and the benches give the transfer 43 ns above
that level, which the clock generator must deliver too (row clock_transfer_window,
doc/quantizer.rst).

The early transfer matters because each integrator transfers in the phase in
which the next one samples it. When the transfer switches opened on the late
phase, together with the next branch's input gate, part of that gate's charge
injection into the driving OTA's output reached the summing node through the
feedback capacitor before the top-plate switch was fully off, and stayed there.
The injection grows with the output voltage, so every clock added about 1 % of
the state: on the schematic at tt the ringing grew by 1.2 % a clock and the
notch sat 23 kHz (seven steps) low at code 16. With the transfer on the early
phase the summing node is isolated before the gate opens. On the 2.350 um square
of Ca1 that was drawn then, the same schematic rang at 2500.4 kHz at code 16 with a
pole radius of 0.9993 a clock (one code, scratch run of the trim bench deck with
the OTA model replaced in turn, see design review T2). The present squares make
Ca larger, so the notch at code 16 is higher now; the trim bench's table below
gives the extracted notch at every code.

Cin1 and Cd2 share their bottom plates with the DAC, so the resonator cells bring
those plates out as ports and leave the reference switches to the DAC cell.

Cells
-----

The schematics are in ``xschem/`` and the layouts are built by
``layout/cells/NAME.tcl``. All subcells are placed from their measured sizes
(``kohma::cell_size``), so a re-laid trim_array or OTA moves the floorplan with
it.

============= ======================================================= =========== =================
Cell          Contents                                                Area (um2)  Devices, merged
============= ======================================================= =========== =================
integrator_a  ota and the two 16-unit feedback capacitors             17,633      23, 23
branch_a1     Ca1 branch: 8 switches, 19 units and a 2.810 um square  36,968      30, 30
              per side, two trim_array cells
branch_a2     the same with a 2.865 um square                         37,034      30, 30
branch_c2     Cc2 branch: 8 switches, 3 units and a 3.605 um square   6,101       10, 10
              per side
branch_in1    Cin1 branch: 3 units and a 3.915 um square per side,    4,917       8, 8
              input gates and top-plate switches, bottom plates as
              ports
branch_d2     Cd2 branch, 3 units, top-plate switches only, bottom    2,093       4, 4
              plates as ports
resonator1    branch_in1, integrator_a, branch_b, integrator_b,       137,080     94, 94
              branch_a1
resonator2    branch_d2, branch_c2, integrator_a, branch_b,           154,520     100, 100
              integrator_b, branch_a2
resonators    resonator1 and resonator2 side by side                  292,900     194, 194
============= ======================================================= =========== =================

The areas are signoff's figures (``signoff run signoff/modulator.toml --only
drc,lvs``, last CI run) on the cells as they now stand. The merged counts equal the
schematic's, because the merge turns shorted dummies into capacitors
(doc/simulation_budget.rst). Each resonator alone is close to the whole
modulator's area row (150,000 um2), so the floorplan must be compacted before the
top is drawn (design review V1). integrator_a's array is taller than before and
now sits above the OTA's IBIAS route to the right edge, which crossed its Metal5
plates and shorted IBIAS to VSS.

The device columns are the schematic's PSP devices and those of the
finger-merged extraction (``make merged``, doc/simulation_budget.rst). The
branch_a cells use the sampling-branch proc of ``layout/lib/branch.tcl``, as do
the three input branches. The sizes of Cin1, Cc2 and Cd2 are the ``units``
parameters at the top of their cell scripts.

Ports
~~~~~

resonator1 and resonator2 have the same ports:

============== ========= ==========================================================
Port           Direction Function
============== ========= ==========================================================
AVDD, VSS      supply    3.3 V supply and ground
VCM            input     common-mode voltage
IBIASA, IBIASB input     bias of the A and B OTAs, 13 uA pushed into each pin
VINP, VINN     input     input of Cin1 (resonator 1) or of Cc2, from B1 (resonator 2)
DACP, DACN     inout     bottom plates of Cin1 or Cd2, driven by the DAC
PHI1, PHI2     input     non-overlapping phases, high to close a switch
PHI1E, PHI2E   input     early phases, falling before PHI1 and PHI2
PHI1B, PHI2B   input     complements of PHI1 and PHI2, for the input gates
TRIM0-4        input     trim code of Ca, offset binary, bit 4 the MSB
TRIMB0-4       input     complements of TRIM0-4
OUTAP, OUTAN   output    A outputs
OUTBP, OUTBN   output    B outputs
============== ========= ==========================================================

``resonators`` shares AVDD, VSS, VCM and the six phases, and renames the rest
with the resonator's number: IBIASA1, VIN1P, DAC1P, TRIM1_0, TRIM1B_0 and the
outputs A1P, A1N, B1P, B1N, and the same with 2. Resonator 2's input is a port
of its own here, so that each resonator rings alone in the trim bench.

Floorplan
~~~~~~~~~

A resonator is one row of cells in signal order, the input branches, A, the
Cb branch and B, with the Ca branch above A. Nets run on Metal5 tracks in
three channels and on Metal4 risers in the gaps between the cells. The channel
under the row carries the four outputs and IBIASA to the right edge. The
channel between the row and Ca carries the summing nodes, the supplies and the
six phases, which leave on the left edge. The channel above Ca takes Ca's
switch trunks over to risers on its left. Ca's trim codes and the DAC plates
leave on the top edge, and so do resonator 2's inputs. ``resonators`` joins the
two resonators' supply and phase tracks, which sit at the same heights, with
one Metal5 line each.

A summing node's riser never runs beside another integrator's output. Where
Ca's inputs (B's outputs) and Ca's summing-node risers, or Cb's inputs (A's
outputs) and Cb's summing-node risers, or Cc2's inputs and its summing-node
risers share a gap, a Metal4 riser on VSS runs between them. Without these
shields the neighbouring risers coupled 2.2 to 4.8 fF from one integrator's
output straight into the other's summing node, a continuous path beside the
sampled one, and the extracted resonators rang with growing amplitude. The odd
square's dummy bus in the Ca branch is tied to VSS for the same reason; left
floating, it coupled 2 to 7 fF between the two sides' plates.

The pair covers 0.279 mm2 (``signoff run signoff/modulator.toml --only drc,lvs``
prints the areas), almost twice the 0.15 mm2 that the whole modulator may
take. Most of it is empty: Ca sits above A only, the channels are wide, and
each Ca spends about 27,000 um2 on its main array, two trim arrays and their
riser channels. The floorplan must be compacted before the top is drawn.

Trim bench
----------

The command bench ``trim`` (``python/kohma/trim_bench.py``) runs on the cell
``resonators``. It runs 32 transients, one for each code, with both resonators
at the same code, dealt in turn to three ngspice processes (``--workers``), each
on one thread in a folder of its own. The OTAs run at their design biases,
13 uA (``python/kohma/supply.py``). Each transient starts with
every phase high for 1 ns, which closes every switch and resets the
integrators, so the operating point is defined. Resonator 1 is then kicked by
a 1 V differential step on VIN1 in clock 1 and resonator 2 by 0.6 V on VIN2,
which gives about 0.19 V on each A output. Cin1's plates go to VCM on PHI2
through ideal switches, and Cd2's are held at VCM. The B outputs are sampled at
every clock boundary, where all four integrators hold, and clocks 4 to 67 (64
samples) are fitted by ``python/kohma/trim.py``. The bench prints
``headroom_steps`` and ``min_step_ratio`` (the worse of the two resonators),
the same per resonator, the mean step, the nearest code to 2.5 MHz and the
notch of every code (``notch_r1_c00`` ...). The transients use a 5 ns largest
step and ngspice's default tolerances, and ``.options rshunt=1e12`` because the
trim arrays' middle nodes have no DC path.

Results
~~~~~~~

The bench runs in ``signoff/modulator.toml``, so CI judges trim_headroom (at
least 4 steps) and trim_monotonic (at least 0.5) at the three corners on the
merged extraction. The figures below are those of the last CI run on this
commit's cells (``bash .ci/run`` in a clean clone, the trim bench's records in
build/signoff/modulator/spec/trim). Each corner took 25 to 26 minutes there, the
three corners side by side with the other benches and other jobs on the machine,
2.06 to 2.17 s a clock for both resonators on one thread. The runs before the transfer window was set to 43 ns
above the switch level (a 44 ns early phase at 10 %) gave 13.65, 9.96 and 10.68
steps and 0.724, 0.556 and 0.812.

========= ========= ============== ============== ========= ===============
Corner    Resonator headroom_steps min_step_ratio mean step 2.5 MHz nearest
========= ========= ============== ============== ========= ===============
tt        1         14.00          0.720          3.06 kHz  code 14
          2         14.36          0.709          3.06 kHz  code 15
ss_hot    1         10.40          0.520          2.77 kHz  code 20
          2         8.97           0.545          2.76 kHz  code 22
ff_cold   1         11.07          0.857          3.26 kHz  code 11
          2         10.83          0.763          3.25 kHz  code 11
========= ========= ============== ============== ========= ===============

The mean step is 4 to 18 % below design's 3.42 kHz, because the summing nodes'
couplings to their own outputs add to the feedback capacitors and every switched-on
bit loads B (below). The ringing radius is 0.9993 to 1.0017 a clock, most at
ss_hot, where the settling that is still incomplete at the sampling instant lets
the state grow slightly.

The steps are not binary-exact. The LSB moves the notch by 0.56 to 0.85 of the
mean step and the carries into codes 8, 16 and 24 by 1.3 to 3.5 mean steps. The
trim array alone steps evenly (doc/trim_array.rst); in the resonator each bit that
is switched on joins its plate, with 19 to 52 fF to VSS that does not scale with
the bit, to B's output, and the slower settling takes back part of the bit's own
step. The effect grows with the settling error, so it is largest at ss_hot. At
12 uA in resonator 2 the smallest step fell to 0.48 of the mean, which is why every
OTA now runs at 13 uA.

Notch in kHz against the code:

==== ========= ========= ========= ========= ========= =========
Code tt 1      tt 2      ss_hot 1  ss_hot 2  ff_cold 1 ff_cold 2
==== ========= ========= ========= ========= ========= =========
0    2457.2    2456.1    2443.0    2439.1    2463.9    2464.8
1    2459.9    2458.7    2445.0    2441.2    2467.1    2467.8
2    2462.9    2461.9    2447.7    2444.0    2470.2    2471.1
3    2465.5    2464.4    2449.7    2445.9    2473.3    2474.0
4    2468.9    2468.0    2453.1    2449.2    2476.7    2477.5
5    2471.5    2470.3    2454.8    2451.1    2479.8    2480.5
6    2474.4    2473.5    2457.6    2453.7    2483.0    2483.9
7    2476.9    2476.0    2459.4    2455.5    2486.0    2486.7
8    2482.0    2481.1    2465.4    2461.6    2490.4    2491.4
9    2484.6    2483.6    2467.1    2463.2    2493.4    2494.3
10   2487.5    2486.6    2469.8    2465.9    2496.6    2497.7
11   2489.9    2489.1    2471.5    2467.7    2499.6    2500.2
12   2493.5    2492.4    2475.0    2471.2    2503.2    2503.7
13   2495.8    2494.8    2476.6    2472.7    2506.1    2506.7
14   2498.8    2498.0    2479.3    2475.4    2509.1    2510.3
15   2501.2    2500.1    2480.9    2477.0    2512.1    2512.7
16   2508.3    2507.4    2491.0    2487.0    2517.4    2517.9
17   2510.8    2509.8    2492.7    2488.7    2520.3    2521.0
18   2513.9    2512.7    2495.4    2491.5    2523.5    2524.3
19   2516.4    2515.4    2497.2    2493.2    2526.4    2527.1
20   2519.9    2518.9    2500.8    2496.7    2529.9    2530.5
21   2522.3    2521.2    2502.3    2498.4    2532.8    2533.7
22   2525.3    2524.3    2505.1    2501.1    2536.0    2536.8
23   2527.6    2526.7    2506.7    2502.8    2538.9    2539.7
24   2533.2    2532.0    2513.4    2509.3    2543.7    2544.1
25   2535.5    2534.5    2515.0    2511.0    2546.5    2547.1
26   2538.5    2537.5    2517.7    2513.8    2549.7    2550.5
27   2540.8    2539.8    2519.4    2515.3    2552.6    2553.3
28   2544.5    2543.5    2523.1    2518.9    2556.1    2556.9
29   2546.7    2545.7    2524.6    2520.5    2558.9    2559.8
30   2549.8    2548.6    2527.3    2523.1    2562.2    2563.0
31   2552.0    2550.9    2528.8    2524.8    2565.0    2565.6
==== ========= ========= ========= ========= ========= =========

Before this layout, the ringing grew by 0.3 to 1.4 % a clock and the notch sat up
to 17 steps low at ss_hot. The causes and their fixes (the early transfer phase,
the shields, the odd square's dummy bus and the bias) are in design review T2 and
V7.

Faults
~~~~~~

Two planted faults check the trim rows, with their patches in ``tests/faults/``.
Each re-runs the trim bench at all three corners, so they stand in
``signoff/characterise/trim.toml`` and not in CI:

============================ ========================================== ==================
Fault                        Patch                                      Must fail
============================ ========================================== ==================
cap_mis_size_8pct_headroom   Ca1's 19 main units drawn at 4.19 um in    spec:trim_headroom
                             place of 4.03 um, schematic and layout
trim_msb_open_monotonic      the trim array's MSB group open, its two   spec:trim_monotonic
                             switches joined to neither its plate nor
                             each other, schematic and layout
============================ ========================================== ==================

Both patches apply to this commit. The second was redone for the redrawn trim
array, and on a patched copy ``signoff extract signoff/modulator.toml
trim_array`` matches layout and schematic.

``signoff run signoff/characterise/trim.toml --only faults`` (53 minutes on the
eight cores, with the clean design run beside the two faults) catches both:

============================ ========================= ========================= =========================
Run                          tt                        ss_hot                    ff_cold
============================ ========================= ========================= =========================
clean design                 14.00 steps, 0.709        8.97 steps, 0.520         10.83 steps, 0.763
cap_mis_size_8pct_headroom   -24.81 steps              -21.25 steps              -25.60 steps
trim_msb_open_monotonic      min_step_ratio -31.1      min_step_ratio -31.3      min_step_ratio -31.1
============================ ========================= ========================= =========================

Each cell gives the figure of the row that the fault must fail (headroom_steps,
min_step_ratio), and for the clean design both. An 8 % larger Ca1 puts 2.5 MHz
21 to 26 steps below code 0, and the open MSB makes code 16 ring where code 0
does, a step back of 31 mean steps.
