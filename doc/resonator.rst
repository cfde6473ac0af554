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
Ca     19 units + one square + trim  B into A, sets a (2.350 um square in
                                     resonator 1, 2.355 um in resonator 2)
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
the transfer phase, so the transfer ends 1 ns before the phase itself and the
settling window is 44 ns.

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
PHI1E, PHI2E   input     early phases, falling 1 ns before PHI1 and PHI2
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

Characterisation of the present layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim bench is too slow for CI (about 2.3 s a clock for both resonators), so it
stands in ``signoff/characterise/trim.toml`` with the two fault entries of the trim
rows, and trim_headroom and trim_monotonic stay in signoff/pending. On the present
layout we ran it at tt with the codes split over four processes, from the header and
netlist that ``signoff sim signoff/characterise/trim.toml trim --corner tt`` writes::

    PYTHONPATH=python python3 -m kohma.trim_bench --netlist DIR/cells.spice \
        --header DIR/header.spice --dir DIR --codes 0-7      # and 8-15, 16-23, 24-30
    PYTHONPATH=python python3 -m kohma.trim_bench ... --codes 31   # then fits all 32

========= ============== ============== ========= ===============
Resonator headroom_steps min_step_ratio mean step 2.5 MHz at code
========= ============== ============== ========= ===============
1         7.58           0.562          2.84 kHz  23
2         4.89           0.538          2.81 kHz  25
========= ============== ============== ========= ===============

Both rows hold at tt with little to spare. The steps are still uneven inside the
resonator although the trim array alone steps evenly (doc/trim_array.rst): bit 0
moves the notch by about 1.9 kHz, bits 1 and 2 by 2.8 to 3.6 kHz, and the carries
into codes 8, 16 and 24 by 6 to 9.5 kHz. The mean step is 17 % below design's
3.4 kHz. We have not traced this yet.

At ss_hot the same split run finished codes 0 to 23 only (the process for codes 24
to 30 found a half-copied ``.spiceinit`` because four processes shared one folder,
and the run was not repeated). Fitted one by one with ``trim.ringing_frequency``,
code 23 rings at 2469.5 kHz in resonator 1 and 2456.0 kHz in resonator 2, with a
mean step of 2.46 and 2.42 kHz, so 2.5 MHz lies beyond code 31 in both and
trim_headroom fails at ss_hot. The smallest step there is 0.74 kHz, about 0.31 of
the mean, so trim_monotonic fails too. ff_cold was not run on the present layout.

Results of the first layout
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The runs below were made on the first layout of these cells, before cap_array got
its wider top-plate gaps and before the trim array was redrawn with its series
capacitor in an array of its own. The step from code 15 to 16 and the short odd
steps in the extracted columns are the old trim array's bypass into TOP
(doc/trim_array.rst). The present layout has been run at tt only, in
characterisation (signoff/pending gives its figures).

The schematic run was made with::

    signoff sim signoff/modulator.toml trim --schematic --corner tt

and took 44 minutes (1.21 s a clock, 194 devices, on a busy machine). The
extracted runs use ``build/merged/resonators.spice`` from ``make merged``. They
were started at the three corners at once, each from a copy of the
``resonators`` cell and the ``trim`` bench of signoff/modulator.toml under its
own configuration name, so that each corner had its own run folder::

    signoff sim build/cfg/trim_tt.toml trim --corner tt     # and ss_hot, ff_cold

At the bench's first limit of 60 minutes signoff stopped each run after 21 to 24
codes. The codes left were then run in the same folder, on the same deck, by::

    PYTHONPATH=python python3 -m kohma.trim_bench --netlist DIR/cells.spice \
        --header DIR/header.spice --dir DIR --codes FIRST-31

which fits all 32 records. Every transient starts from its own reset, so a code
gives the same record in either run. The bench now has ``minutes = 180``.

Notch in kHz against the code. The sch columns are the schematic at tt and the
others the merged extraction at each corner, for resonators 1 and 2:

==== ========= ========= ========= ========= ========= ========= ========= =========
Code sch 1     sch 2     tt 1      tt 2      ss_hot 1  ss_hot 2  ff_cold 1 ff_cold 2
==== ========= ========= ========= ========= ========= ========= ========= =========
0    2423.4    2419.9    2430.0    2421.2    2404.9    2389.9    2442.7    2438.0
1    2426.9    2423.4    2432.1    2423.2    2405.8    2390.7    2445.9    2441.2
2    2430.0    2426.7    2436.1    2427.1    2409.2    2394.1    2450.2    2445.6
3    2433.7    2430.2    2438.0    2429.1    2410.0    2394.9    2453.3    2448.7
4    2436.9    2433.4    2442.5    2433.3    2414.1    2398.9    2457.5    2452.9
5    2440.2    2436.9    2444.4    2435.3    2414.7    2399.5    2460.5    2455.8
6    2443.7    2440.1    2448.2    2439.1    2418.0    2402.7    2464.9    2459.9
7    2447.0    2443.4    2449.9    2440.8    2418.6    2403.3    2467.8    2463.0
8    2450.2    2446.5    2455.7    2446.6    2427.1    2411.7    2470.8    2466.5
9    2453.8    2450.0    2457.6    2448.4    2427.8    2412.3    2474.0    2469.3
10   2457.1    2453.3    2461.4    2452.3    2431.0    2415.6    2478.2    2473.4
11   2460.7    2456.8    2463.3    2454.1    2431.6    2416.2    2480.9    2476.4
12   2463.8    2460.0    2467.6    2458.4    2435.9    2420.4    2485.4    2480.8
13   2467.3    2463.6    2469.3    2460.0    2436.3    2420.8    2487.9    2483.3
14   2470.7    2466.9    2473.1    2463.8    2439.5    2423.9    2492.5    2487.7
15   2474.1    2470.4    2474.7    2465.4    2439.8    2424.2    2495.0    2490.0
16   2477.2    2473.6    2489.1    2479.8    2456.4    2440.6    2507.7    2502.9
17   2480.7    2477.2    2490.8    2481.3    2456.9    2441.0    2510.6    2505.6
18   2483.8    2480.7    2494.6    2485.0    2460.0    2444.1    2514.8    2509.9
19   2487.3    2484.1    2496.1    2486.6    2460.4    2444.5    2517.5    2512.6
20   2490.5    2487.2    2500.6    2491.0    2464.9    2448.8    2521.8    2517.0
21   2493.9    2490.5    2502.0    2492.3    2465.1    2449.1    2524.6    2519.6
22   2497.2    2493.6    2505.9    2496.2    2468.2    2452.1    2528.8    2524.0
23   2500.5    2496.8    2507.4    2497.6    2468.4    2452.3    2531.2    2526.3
24   2503.7    2499.8    2514.4    2504.5    2478.3    2462.2    2535.6    2530.6
25   2507.1    2503.2    2515.8    2505.9    2478.6    2462.5    2538.1    2533.1
26   2510.5    2506.5    2519.5    2509.7    2481.6    2465.6    2542.5    2537.4
27   2514.0    2510.0    2521.0    2511.2    2481.9    2465.9    2544.9    2539.9
28   2517.2    2513.3    2525.6    2515.8    2486.5    2470.4    2549.4    2544.4
29   2520.9    2516.8    2527.0    2517.1    2486.5    2470.5    2551.7    2546.6
30   2524.2    2520.3    2530.7    2520.9    2489.6    2473.5    2556.1    2551.0
31   2527.4    2523.2    2531.9    2522.1    2489.8    2473.6    2558.1    2553.3
==== ========= ========= ========= ========= ========= ========= ========= =========

============ ========= ============== ============== =============== ======================
Run          Resonator headroom_steps min_step_ratio 2.5 MHz at code Ringing radius a clock
============ ========= ============== ============== =============== ======================
Schematic tt 1         8.18           0.919          22.9            1.0114 to 1.0119
             2         6.95           0.874          24.1            1.0136 to 1.0142
tt           1         9.70           0.348          19.9            1.0036 to 1.0046
             2         6.79           0.386          23.3            1.0046 to 1.0056
ss_hot       1         -3.74          0.019          above 31        1.0061 to 1.0072
             2         -9.78          0.012          above 31        1.0074 to 1.0088
ff_cold      1         15.39          0.536          15.4            1.0031 to 1.0038
             2         14.32          0.571          15.8            1.0037 to 1.0045
============ ========= ============== ============== =============== ======================

The figures are the bench's per-resonator lines (``headroom_steps_r1`` and so
on). The rows of the specification take the worse resonator: trim_headroom needs
at least 4 steps and trim_monotonic at least 0.5. On the schematic both hold at tt
(6.96 steps, 0.874). On the extraction both hold at ff_cold (14.3 steps, 0.536),
the headroom holds at tt (6.79 steps) but the step ratio does not (0.348), and at
ss_hot 2.5 MHz lies above code 31 in both resonators (-9.78 steps) and the
smallest step is 0.012 of the mean. The two rows therefore stay pending with
these figures.

Three things stand out.

The notch sits low. design.py expects 2.5 MHz at code 16.1 at tt, with its
allowance of -0.174 % in a b for finite gain and settling. The schematic needs
codes 22.9 and 24.1, and the extraction codes 19.9 and 23.3, so a b is short by
about 0.8 to 1.7 % at tt, and at ss_hot by more than the whole upper half of the
range. To bring the extracted resonators to mid code at tt, Ca1 needs about
4.2 fF more and Ca2 about 7.9 fF more (1.075 fF a step), which at 1.5 fF/um2 and
0.04 fF/um of perimeter means odd squares of about 2.87 um and 3.27 um in place of
2.345 um and 2.355 um. That alone would not save ss_hot, where the notch lies
15 to 17 steps further down than at tt, against about one step in design.py's
corner table.

The free ringing grows instead of decaying, by 1.1 to 1.4 % a clock on the
schematic and 0.3 to 0.9 % on the extraction, most at ss_hot. An LDI loop has
its poles on the unit circle and finite gain pulls them inside. If each sampled
output carries a small part e of the previous state, the pole radius becomes
about sqrt(1 + 2 e) and a b falls by a fraction of about e. On the schematic
e of about 1.2 % fits both the growth and most of the low notch. We have not
traced where that part comes from (tests/misses.md).

On the extraction the trim is not monotonic. The LSB step falls to 0.35 to 0.6
of the mean at tt and to almost nothing at ss_hot, and the carry from code 15 to
16 is 4.4 to 6 mean steps. The large carry is the coupling from the array's top
node to the bit plates described in doc/trim_array.rst; the small LSB step
depends on the corner, which a capacitive path alone would not do.

The schematic steps spread from 0.87 to 1.10 of the mean although the
schematic trim is exactly binary, so a few percent of each step is numerical.
The reference run with ``--options reltol=1e-4 --step-max 2e-10`` at codes 15 and
16 of the schematic at tt gave notches 0.23 to 0.72 kHz lower (up to 0.22 of a
step), the step from 15 to 16 within 40 Hz and the same ringing radius, at 4.2 s
a clock against 1.2 s. The default setting is therefore kept for the notch, and
the growth is not numerical.

Faults
~~~~~~

Two planted faults are entered in signoff/modulator.toml, with their patches in
``tests/faults/``:

============================ ========================================== ==================
Fault                        Patch                                      Must fail
============================ ========================================== ==================
cap_mis_size_8pct_headroom   Ca1's 19 main units drawn at 4.19 um in    spec:trim_headroom
                             place of 4.03 um, schematic and layout
trim_msb_open_monotonic      the trim array's MSB group open, with its  spec:trim_monotonic
                             two switches apart, schematic and layout
============================ ========================================== ==================

Both patches were applied to a copy of the repository and built, and lvs of the
branch_a and resonator cells passes on each copy (drc was run on the branch_a
cells of the first). The second patch edits trim_array's script, which is being
re-laid, so it may need to be redone against the new cell. The faults were not
simulated: each re-runs the trim row at all three corners, about 5 core-hours,
and neither can turn a passing row into a failing one while the rows fail on
the clean design.
