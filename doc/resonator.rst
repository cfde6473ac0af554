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
phase the summing node is isolated before the gate opens, and the same schematic
rings at 2500.4 kHz at code 16 with a pole radius of 0.9993 a clock (one code,
scratch run of the trim bench deck with the OTA model replaced in turn, see
design review T2). Cin1 and Cd2 share their bottom plates with
the DAC, so the resonator cells bring those plates out as ports and leave the
reference switches to the DAC cell.

Cells
-----

The schematics are in ``xschem/`` and the layouts are built by
``layout/cells/NAME.tcl``. All subcells are placed from their measured sizes
(``kohma::cell_size``), so a re-laid trim_array or OTA moves the floorplan with
it.

============= ======================================================= =========== =================
Cell          Contents                                                Area (um2)  Devices, merged
============= ======================================================= =========== =================
integrator_a  ota and the two 16-unit feedback capacitors             17,633      23, 38
branch_a1     Ca1 branch: 8 switches, 19 units and a 2.350 um square  36,835      30, 50
              per side, two trim_array cells
branch_a2     the same with a 2.355 um square                         36,835      30, 50
branch_c2     Cc2 branch: 8 switches, 3 units and a 3.605 um square   6,101       10, 17
              per side
branch_in1    Cin1 branch: 3 units and a 3.915 um square per side,    4,917       8, 15
              input gates and top-plate switches, bottom plates as
              ports
branch_d2     Cd2 branch, 3 units, top-plate switches only, bottom    2,093       4, 7
              plates as ports
resonator1    branch_in1, integrator_a, branch_b, integrator_b,       137,084     94, 153
              branch_a1
resonator2    branch_d2, branch_c2, integrator_a, branch_b,           154,516     100, 159
              integrator_b, branch_a2
resonators    resonator1 and resonator2 side by side                  292,896     194, 309
============= ======================================================= =========== =================

The areas are signoff's figures (``signoff run signoff/modulator.toml --only
drc,lvs,pex``) on the cells as they now stand, with the wider top-plate gaps of
cap_array and the redrawn trim array. Each resonator alone is close to the whole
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
merged extraction. The figures below come from ``signoff sim
signoff/characterise/trim.toml trim --corner CORNER`` on this commit's cells, the
three corners at once (each from a copy of the configuration under its own name,
so that each has its own run folder). Each corner took 14 minutes with nine
ngspice runs and other jobs on the eight cores, 1.15 to 1.18 s a clock for both
resonators on one thread.

========= ========= ============== ============== ========= ===============
Corner    Resonator headroom_steps min_step_ratio mean step 2.5 MHz nearest
========= ========= ============== ============== ========= ===============
tt        1         13.65          0.746          3.08 kHz  code 14
          2         13.96          0.724          3.08 kHz  code 14
ss_hot    1         11.25          0.556          2.80 kHz  code 19
          2         9.96           0.576          2.79 kHz  code 20
ff_cold   1         10.94          0.854          3.27 kHz  code 11
          2         10.68          0.812          3.27 kHz  code 11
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
0    2458.0    2457.0    2444.7    2441.2    2464.2    2465.1
1    2460.6    2459.9    2446.8    2443.3    2467.4    2468.3
2    2463.7    2463.0    2449.6    2446.1    2470.5    2471.4
3    2466.4    2465.5    2451.5    2448.2    2473.5    2474.5
4    2469.8    2469.1    2454.9    2451.5    2477.1    2478.2
5    2472.4    2471.7    2456.8    2453.4    2480.1    2480.9
6    2475.5    2474.5    2459.6    2456.0    2483.3    2484.3
7    2477.9    2477.2    2461.4    2458.0    2486.4    2487.2
8    2483.0    2482.1    2467.3    2463.9    2490.8    2491.7
9    2485.5    2484.8    2469.2    2465.6    2493.9    2494.5
10   2488.5    2487.7    2471.9    2468.5    2497.0    2498.0
11   2491.0    2490.3    2473.7    2470.1    2500.0    2500.7
12   2494.6    2493.9    2477.2    2473.7    2503.6    2504.3
13   2497.0    2496.2    2478.9    2475.4    2506.5    2507.3
14   2499.9    2499.3    2481.6    2478.1    2509.8    2510.5
15   2502.4    2501.6    2483.3    2479.8    2512.6    2513.5
16   2509.4    2508.5    2493.0    2489.4    2517.6    2518.5
17   2512.0    2511.0    2494.8    2491.3    2520.6    2521.7
18   2515.1    2514.0    2497.6    2494.0    2524.0    2524.5
19   2517.5    2516.8    2499.4    2495.8    2526.9    2527.7
20   2521.0    2520.1    2503.0    2499.4    2530.4    2531.0
21   2523.5    2522.6    2504.7    2501.0    2533.3    2533.9
22   2526.4    2525.7    2507.5    2503.9    2536.5    2537.2
23   2528.9    2528.0    2509.2    2505.5    2539.4    2540.3
24   2534.4    2533.3    2515.8    2512.0    2544.1    2545.0
25   2536.7    2535.8    2517.4    2513.7    2546.9    2547.8
26   2539.7    2538.9    2520.2    2516.5    2550.3    2550.8
27   2542.1    2541.3    2521.9    2518.1    2553.2    2553.8
28   2545.7    2544.8    2525.6    2521.8    2556.7    2557.4
29   2548.1    2547.3    2527.2    2523.4    2559.5    2560.4
30   2551.1    2550.2    2529.9    2526.2    2562.8    2563.6
31   2553.4    2552.4    2531.5    2527.8    2565.6    2566.4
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
