Loop design
===========

The modulator is a fourth-order bandpass loop of two switched-capacitor LDI
resonators and a 1-bit quantizer, clocked at 10 MHz and centred on fs/4. Its noise
transfer function is (1 + z^-2)^2 with every pole at the origin, the signal sees
two clocks of delay, and a full-scale input is a differential sine of amplitude
VREFP - VREFN = 1 V. The design equations are in the modules of ``python/kohma/``
listed under Code, and the behavioural model in ``python/kohma/model.py``. Every
table on this page apart from the OTA's own figures (see OTA targets) is printed,
from the repository's root, by::

    PYTHONPATH=python python3 -m kohma.design            # about 7 s
    PYTHONPATH=python python3 -m kohma.design --faults   # adds the fault table, about 25 s

The summary computes nothing from typed-in measurements. Every measured figure it
uses is read from a small file in ``results/`` whose first line names the command
that wrote it (see Measured figures).

========================= ============================
Quantity                  Value
========================= ============================
sampling rate             10 MHz
centre                    2.5 MHz (fs/4)
band                      2.475 to 2.525 MHz, OSR 100
VCM                       1.65 V
VREFP, VREFN              2.15 V, 1.15 V
full scale                1 V differential amplitude
OTA linear swing          +/- 1.315 V differential
settling window           45 ns to 0.1 %
========================= ============================

Noise transfer function
-----------------------

We start from the second-order lowpass loop, NTF(z) = (1 - z^-1)^2. Replacing z^-1
by -z^-2 moves both zeros from DC to z = +/- j, which is fs/4, and gives
(1 + z^-2)^2. The poles stay at the origin, so the bandpass loop has the
prototype's stability, and the realised loop must reproduce this NTF exactly.

============= ================ ===========
Transfer      Numerator (z^-1) Denominator
============= ================ ===========
prototype NTF [1, -2, 1]       [1]
mapped NTF    [1, 0, 2, 0, 1]  [1]
realised NTF  [1, 0, 2, 0, 1]  [1]
realised STF  [0, 0, 1]        [1]
============= ================ ===========

The realised rows come from the state space of the circuit below (``loop.ntf()``
and ``loop.stf()``). Its zeros lie at +/- j to better than 1e-6 and its largest
pole radius prints as 0.

Resonators and timing
---------------------

Each resonator is a loop of two integrators, A and B. A takes its input and the
inverted output of B with ratio a. B integrates the output of A with ratio b. Per
clock this is

.. code-block:: text

    B[n] = B[n-1] + b A[n-1]
    A[n] = A[n-1] + a (input - B[n])

whose poles are at cos(w0) = 1 - a*b/2 for any a and b, so a*b = 2 puts them on
+/- j. Near fs/4 a relative error e in a*b moves the notch by about e fs / (2 pi),
16 kHz for 1 %. Note that the output of B is 2 z^-1 / (1 + z^-2) times the input,
not the mapped resonator's -z^-2 / (1 + z^-2), so the loop cannot be built by
replacing the prototype's integrators one for one. We designed it on the state
space of the real circuit instead, with its clock phases.

All four integrators are the same stray-insensitive circuit. Each samples on one
phase and transfers on the other, and while it transfers its OTA drives the
sampling capacitor of the next integrator, which is the load of the OTA bench.
A and B of one resonator run on opposite phases, and resonator 2 runs on the
phases opposite to resonator 1.

===== ================================================== ============================================================
Phase Integrating (charge transfer)                      Sampling
===== ================================================== ============================================================
phi1  B1 (from A1), A2 (from B1, B2 and the DAC)          A1 samples the input and B1, B2 samples A2
phi2  A1 (from the input, B1 and the DAC), B2 (from A2)   B1 samples A1, A2 samples B1 and B2, comparator latches B2
===== ================================================== ============================================================

One clock of the loop is then

.. code-block:: text

    D     = (VREFP - VREFN) v[n-2]
    B1[n] = B1[n-1] + b1 A1[n-1]
    A2[n] = A2[n-1] + coupling B1[n-1] - a2 B2[n-1] + dac2 D
    A1[n] = A1[n-1] + input1 (u[n] - D) - a1 B1[n]
    B2[n] = B2[n-1] + b2 A2[n]
    v[n]  = sign(B2[n])

Two timings reach (1 + z^-2)^2 with every pole at the origin, and one that looks
natural does not:

=========== ======================================================================== ===================================== ================================
Timing      Description                                                              Normalised taps (a = 1, b = 2)        NTF
=========== ======================================================================== ===================================== ================================
late_dac    resonator 2 samples resonator 1 in the same clock, DAC one clock late    dac1 0.25, dac2 1, coupling 1         (1 + z^-2)^2, poles at 0
third_tap   resonator 2 samples resonator 1 a clock late, DAC at once, tap into B2   dac1 0.25, dac2 1, coupling 1, B2 -2  (1 + z^-2)^2, poles at 0
inputs_only resonator 2 samples resonator 1 a clock late, DAC at once, inputs only   none                                  largest pole radius never below 1
=========== ======================================================================== ===================================== ================================

We chose ``late_dac``. The DAC bit is a register loaded once a clock with the
decision of the clock before, so the comparator has a whole clock (100 ns against
its 10 ns target) and its delay never comes out of the 45 ns settling window. With
the DAC at once, the bottom plates switch to VREFP or VREFN at the start of the
transfer phase, and the comparator would have to decide within the non-overlap
gap. The chosen timing also needs only two DAC taps. The third-tap timing needs a
third charge into B2 and, in our phasing, a second sampling capacitor pair in A2
to hold B1 for one more clock. The cost is about 1 dB of quantization noise against
the third-tap loop in the plan's first review (78.4 against 79 to 80 dB), which the
kT/C noise below hides.

The ``inputs_only`` timing is the failing case of finding R1 of that review. A
random search over every tap, a and b (a*b = 2 kept, fixed seeds) found no stable
set. The largest pole radius never fell below 1 (1.0002 over 2,000 sets in the
printout, 1.000009 over 3,000 in the test).

The timing is also checked in a circuit. ``python/kohma/scloop.py`` writes an
ngspice deck of the whole switched-capacitor loop from the capacitor table, with
ideal OTAs (a VCVS of gain 1e6 with its output common mode at VCM), 100 ohm
switches with early phases for bottom-plate sampling, a latch and a DAC register,
and compares it with the model at -6 dBFS. ``PYTHONPATH=python python3 -m
kohma.scloop --cycles 2048`` (18 s) gave:

========== ======= ======= ==========
Figure     ngspice model   difference
========== ======= ======= ==========
SQNR (dB)  80.84   81.91   -1.07 dB
A1 peak    0.931 V 0.958 V -2.8 %
B1 peak    1.041 V 1.017 V +2.4 %
A2 peak    0.517 V 0.542 V -4.7 %
B2 peak    0.559 V 0.555 V +0.6 %
========== ======= ======= ==========

The two bitstreams are identical for the first 77 clocks, with the states within
2.4, 3.8, 18 and 27 mV. After that they part, and the two SQNR figures are separate
draws with a spread of about 1.7 dB, so the bit-exact start is the sharper check.
With resonator 1 scaled as below, the draw lands 1.07 dB apart, just past the
test's 1 dB, and that test is a listed miss. The same check fails at once when the
DAC acts in the same clock.

Coefficients and scaling
------------------------

Unscaled, resonator 2's B output peaks at about 4 times full scale at -6 dBFS. We
scale every state to the OTA swing by the usual diagonal scaling, which multiplies
a and divides b by the same factor, so a*b stays 2. The unit counts were first
chosen for a swing of +/- 1 V, which gave resonator 1 about 0.83 V of peak at
-6 dBFS and resonator 2 about 0.6 V. Resonator 1 gets more because its states set
the noise (see Noise), and resonator 2 gets less because its states grow faster
with the input (B2 nearly doubles from -6 to -2 dBFS).

The OTA keeps more than 60 dB of gain over +/- 1.489 V at ff_cold, its worst
corner, and +/- 1.684 and 1.691 V at tt and ss_hot (``python3 -m kohma.swing
--samples 40``, results/swing.csv, doc/ota.rst, Linear swing). An output
common-mode offset d moves both outputs, so one of them meets its edge when the
differential output is 2 d short of that figure. With three sigma of the 29 mV
that forty mos_tt_mismatch samples gave (results/ota_cm_offset.csv, see Measured
figures), resonator 1's states are scaled to 1.489 - 6 x 0.029 = 1.315 V, 1.315
times the first scale. The integrating capacitors stay, so Cin1 grows by 1.315
(input1 and dac1 from 3/16 to 0.2466) and Cc2 shrinks by it (coupling from 5/16 to
0.2377), and a1 and b1 do not change. Resonator 2 keeps its scale.
``python/kohma/scaling.py`` reads the two files and ``swing.usable_swing()`` takes
the worst corner and the offset, so a new measurement rescales the loop. Note that
the swing run's own forty seeds give 29.6 mV at tt. Taking that figure would scale
resonator 1 to 1.311 V and change Cin1 and Cc2, which has not been done.

Note that this rule is optimistic. Under mismatch the swing falls by about five
times the common-mode offset, and over 40 mismatch seeds the mean less three sigma
is only 0.777 V at ff_cold (same run). The scale therefore asks the OTA for
+/- 1.315 V at three sigma, which the present OTA does not give, and this stands in
tests/misses.md.

The input capacitor Cin1 is also resonator 1's DAC capacitor. Its bottom plate
samples the input in phi1 and switches to VREFP or VREFN in phi2, so input1 equals
dac1 and the STF is exactly z^-2. Resonator 2's DAC needs its own capacitor, Cd2,
because dac2 (3/16) differs from a2.

=============== ====================== =========== ==============
Coefficient     Path                   Ratio       Value
=============== ====================== =========== ==============
a1              B1 into A1             Ca1 / Cfa1  1.2500
b1              A1 into B1             Cb1 / Cfb1  1.6000
input1, dac1    input and DAC into A1  Cin1 / Cfa1 0.2466
coupling        B1 into A2             Cc2 / Cfa2  0.2376
a2              B2 into A2             Ca2 / Cfa2  1.2500
b2              A2 into B2             Cb2 / Cfb2  1.6000
dac2            DAC into A2            Cd2 / Cfa2  0.1875
a1 b1, a2 b2    resonator centres                  2.0000, 2.0000
quantizer scale B2 volts per unit of v             0.1500 V
=============== ====================== =========== ==============

Here Ca1 and Ca2 stand for the whole a capacitor at mid code (fixed part plus trim
branch). The quantizer scale is the B2 voltage that the NTF above takes as one unit
of the bitstream. Only the sign of B2 reaches the comparator.

The model gives these peaks and the largest change of each state in one clock,
which is the step that its OTA must settle (4 phases of 16,384 cycles):

===== ==================== ==================== ===========================
State Peak at -6 dBFS (V)  Peak at -2 dBFS (V)  Largest step at -6 dBFS (V)
===== ==================== ==================== ===========================
A1    1.116                1.291                1.594
B1    1.075                1.267                1.785
A2    0.636                0.803                0.936
B2    0.627                0.999                1.018
===== ==================== ==================== ===========================

The steps are larger than the peaks because every state rings at fs/4, which
turns a sine of amplitude A into steps of up to about 1.4 A. The model runs at
code 16 with an ideal OTA, where a*b lies 0.17 % above 2 (see Trim), and the peak
of B2 at -2 dBFS is sensitive to that. Before resonator 1 was scaled, the same
runs gave 1.20 V at code 16 and 0.97 V with a*b exactly 2.

We set full scale to 1 V (VREFP = 2.15 V, VREFN = 1.15 V around VCM). Once the
states are scaled, the kT/C-limited SNR barely depends on full scale, so we kept
the references well inside the supply. Note that the switch to VREFP must be a
pmos or a transmission gate, because an 8 um hv nmos has 4.5 kohm at 2.15 V at
ss_hot.

Capacitors
----------

The main unit is a 4.03 um square cap_cmim of 25.01 fF. The MIM figures come from
the PDK's ngspice capacitor models: 1.5 fF/um2 of area (cap_carea, which the corner
library scales to 0.9 and 1.1 times at cap_bcs and cap_wcs) and 0.04 fF/um of
perimeter (CJSW of cmim_core). Both resonators use the same integrating, a and b
capacitors, so one resonator core can serve both. Cin1 and Cc2 differ, because
resonator 1 is scaled by 1.315 (see Coefficients and scaling), and each is drawn as
three units and one odd square, like the fixed part of a.

The table gives the cells as drawn (``python3 -m kohma.design`` on this commit).
Ca's odd square is centred on the extracted resonators' trim bench
(doc/resonator.rst, Resonators). The model keeps its own centring, 19 units and one
2.350 um square for Ca1 (483.76 fF) and one 2.355 um square for Ca2 (483.79 fF),
and every model figure in this document, the Trim section's included, uses it.

====== =================================== ===================================== ======
Name   Role                                Drawn as                              fF
====== =================================== ===================================== ======
Cin1   input and DAC into A1               3 units + one 3.915 um square         98.64
Ca1    B1 into A1, fixed part of a1        19 units + one 2.810 um square        487.41
Cfa1   A1 feedback                         16 units                              400.10
Cb1    A1 into B1, sets b1                 16 units                              400.10
Cfb1   B1 feedback                         10 units                              250.06
Cser1  trim series capacitor, resonator 1  31 trim units                         66.64
Ctrim1 trim array, resonator 1             31 units of 1.145 um (1, 2, 4, 8, 16) 2.15 each
Cc2    B1 into A2                          3 units + one 3.605 um square         95.09
Cd2    DAC into A2                         3 units                               75.02
Ca2    B2 into A2, fixed part of a2        19 units + one 2.865 um square        487.89
Cfa2   A2 feedback                         16 units                              400.10
Cb2    A2 into B2, sets b2                 16 units                              400.10
Cfb2   B2 feedback                         10 units                              250.06
Cser2  trim series capacitor, resonator 2  31 trim units                         66.64
Ctrim2 trim array, resonator 2             31 units of 1.145 um (1, 2, 4, 8, 16) 2.15 each
====== =================================== ===================================== ======

Trim
----

The trim unit is the smallest square that the MIM rules allow on the 5 nm grid.
MIM.a asks for 1.14 um of width and MIM.f for 1.30 um2 of area, and a 1.14 um square
has only 1.2996 um2, so the unit is 1.145 um square, 2.150 fF. The kit's own Magic
generator for cap_cmim stops at 2 um, but the cap_array generator draws its own
layers, so the rule minimum applies.

The trim branch sits in parallel with the fixed part of the a capacitor. It is a
5-bit binary array (1, 2, 4, 8 and 16 units) in series with Cser, which is 31 units
of the same size. Every array unit switches between the branch input (bit set) and
VCM (bit clear), so Cser always sees the whole array and the branch adds exactly
code x 2.150 / 2 fF. That is a 2:1 attenuator with even steps. The fixed capacitor
in parallel with the array that the plan proposed is not needed, because with the
units switched to VCM nothing compresses the upper codes. With the units left
floating instead, the last step would be a quarter of the first. The middle node
must be reset to VCM in the transfer phase to fix its charge. One femtofarad of
parasitic on it lowers a*b at code 16 by 0.026 % and the step by 0.74 %.

The code is offset binary. In the model, the fixed part of a is raised by the
pull that finite OTA gain and settling cause at tt with the OTA as built (0.17 % in
each resonator), so that the model's code 16 centres the notch at tt; with an ideal
OTA its code 16 sits 0.17 % high in resonator 1 and 0.18 % high in resonator 2. The
table below is that model centring, not the drawn squares. The drawn Ca is sized
to place the middle of the ss_hot and ff_cold codes on code 15.5. On the extracted
cells the notch is nearest 2.5 MHz at codes 20 and 11 (resonator 1) and 22 and 11
(resonator 2) at ss_hot and ff_cold, and at code 14 (resonator 1) and code 15
(resonator 2) at tt (doc/resonator.rst, Trim bench, last CI run).

========= =================== =============== ========== ==================== =====================
Resonator a*b range at tt (%) Step (% of a*b) Step (kHz) Smallest step / mean a*b - 2 at code 16,
                                                                              ideal OTA (%)
========= =================== =============== ========== ==================== =====================
1         -3.27 to +3.39      0.2149          3.42       1.000                +0.170
2         -3.26 to +3.40      0.2149          3.42       1.000                +0.177
========= =================== =============== ========== ==================== =====================

The range has to hold four sigma of mismatch, the MIM corner, and the pull of
finite gain and settling at each corner. The mismatch comes from the kit's model
(1 % divided by the square root of the area in um2, for every instance),
propagated over every unit of the four capacitors that set a*b and of the trim
branch. The MIM corner moves the area density by 10 % but not the perimeter, and
the trim units and the odd capacitor carry more perimeter than the main units, so
a*b moves a little. The pull uses the OTA's DC gain at each corner and its settling
error at the largest step (see OTA targets), all of it counted as a coefficient
error, which is the pessimistic side.

========= ======= ============= ===================== =========== ===================== ================
Resonator Corner  MIM shift (%) Gain and settling (%) 4 sigma (%) Code at -4/0/+4 sigma Headroom (steps)
========= ======= ============= ===================== =========== ===================== ================
1         tt      +0.000        -0.200                0.519       13.7 / 16.1 / 18.6    12.4
1         ss_hot  -0.021        -0.451                0.519       15.0 / 17.4 / 19.9    11.1
1         ff_cold +0.026        -0.157                0.519       13.4 / 15.8 / 18.2    12.8
2         tt      +0.000        -0.175                0.519       13.6 / 16.0 / 18.4    12.6
2         ss_hot  -0.021        -0.303                0.519       14.3 / 16.7 / 19.1    11.9
2         ff_cold +0.026        -0.157                0.519       13.4 / 15.8 / 18.2    12.8
========= ======= ============= ===================== =========== ===================== ================

The specification's trim_headroom row asks for 4 steps. The design keeps at least
11.1 at every corner. The plan expected finite gain and settling to pull a*b by up
to 2 %, and the computed pull is under 0.5 %. It uses the OTA as built at
IBIAS 10 uA, where resonator 1's larger steps settle worst (B1 0.2 % at ss_hot),
so at the chosen bias it is smaller.

OTA targets
-----------

The targets are computed for the OTA that doc/ota.rst describes, as changed for
review finding C1 (folding sinks split 80/20, M8/M9 at L = 0.5 um, M1/M2 48 um
wide, 23 devices). Its tail current is 100 uA. Its open-loop bench gives:

============================================= ===== ====== =======
Figure                                        tt    ss_hot ff_cold
============================================= ===== ====== =======
dc_gain_db, schematic                         69.3  68.8   69.5
gbw_mhz, schematic                            114.1 101.8  129.8
phase_margin_deg, schematic                   84.5  84.6   84.4
dc_gain_db, extracted                         69.3  68.8   69.5
gbw_mhz, extracted                            107.5 95.6   122.6
phase_margin_deg, extracted                   79.0  78.9   79.2
============================================= ===== ====== =======

The schematic rows come from ``signoff sim signoff/modulator.toml ota --schematic
-j 2 --out build/signoff/ota_schematic`` and the extracted rows from the same
command without ``--schematic`` (``--out build/signoff/ota_extracted``), each
copied into results/ by ``python3 -m kohma.ota_rows build/signoff/NAME/spec``.
The GBW is taken in the bench's own load of 0.71 pF a side. The rest was measured
on the schematic netlist with::

    PDK=ihp-sg13g2 PYTHONPATH=python python3 -m kohma.design --ota-figures --ota build/xschem/ota.spice   # about 18 s

======= ================= ========== =========== ===========
Corner  AVDD current (uA) Input (fF) Output (fF) Slew (V/us)
======= ================= ========== =========== ===========
tt      255.6             78.7       33.1        112.1
ss_hot  254.5             75.2       33.2        105.7
ff_cold 257.0             83.0       33.4        118.7
======= ================= ========== =========== ===========

The capacitances are per side at 10 MHz, each taken with the other port pair held
at VCM. The AVDD current agrees with the operating point of
``build/xschem/ota_tb.spice``. The slew rate is the mean slope from 10 % to 90 %
of a 2 V step in the OTA bench's integrator (0.5 pF sampling, 0.25 pF feedback,
0.5 pF next stage), closed loop. On a netlist of the OTA before finding C1
(``xschem/ota.sch`` as of commit 68d484b) the same command gives 95.2 fF and
108.9 V/us at ss_hot, where the review recorded about 105 V/us.

For each integrator in its transfer phase we take the feedback factor
beta = Cf / (Cf + sum of input capacitors + Cp). Cp is the OTA's input capacitance,
40 fF of wiring (the settling runs below put the same 40 fF on each summing node)
and the junctions of the switches. The load is the next sampling capacitor and its
switch, the OTA's output capacitance and Cf (1 - beta). The step first slews at
0.75 of tail current over load. That is the measured 105.7 V/us in the bench load
against 141 V/us if each output took half the tail current. It then settles
through two poles. One is the amplifier's, tau = 1 / (2 pi beta GBW), and the
other belongs to the switches. For a single pole, 0.1 % takes ln 1000 = 6.9 time
constants, which at beta = 0.326 and 45 ns asks for 74.9 MHz of GBW in the
integrator's own load.

The switches are hv nmos, l = 0.45 um, 16 um wide per pF of the capacitor they
serve. Their R_on at VCM is 466, 666 and 310 ohm for 8 um at tt, ss_hot and ff_cold
(``python3 -m kohma.design --switches``, about 4 s, results/switches.csv), which gives an R_on C of only 0.67 ns
through two switches at ss_hot. Transistor-level runs of one integrator with the
schematic OTA and these switches settle much worse than that. They were made with::

    PDK=ihp-sg13g2 PYTHONPATH=python python3 -m kohma.design --settling --ota build/xschem/ota.spice   # 570 s

A switch pole of 3.88 ns, the mean of the values fitted one by one to the four runs
marked for fitting (3.36 to 4.33 ns), reproduces those four within 23 %:

====================================== ======= =========== =========
Settling run                           Corner  ngspice (%) Model (%)
====================================== ======= =========== =========
A1, inputs lumped (fitted)             ss_hot  0.051       0.048
B1 (fitted)                            ss_hot  0.116       0.115
A2, inputs lumped (fitted)             ss_hot  0.094       0.073
OTA bench integrator (fitted)          ss_hot  0.403       0.475
B1, 100 ohm switches                   ss_hot  0.026       0.039
OTA bench integrator, 100 ohm switches ss_hot  0.122       0.206
B1, switches 32 um/pF                  ss_hot  0.102       0.115
B1, IBIAS 13 uA                        ss_hot  0.039       0.021
B1                                     tt      0.022       0.018
B1                                     ff_cold 0.002       0.002
A1 scaled, inputs lumped               ss_hot  0.089       0.094
B1 scaled                              ss_hot  0.175       0.203
A1 scaled, IBIAS 12 uA                 ss_hot  0.038       0.028
B1 scaled, IBIAS 12 uA                 ss_hot  0.082       0.060
B1 scaled, IBIAS 13 uA                 ss_hot  0.059       0.035
B1 scaled, IBIAS 14 uA                 ss_hot  0.043       0.022
B1 scaled                              tt      0.036       0.036
A2, inputs lumped, IBIAS 12 uA         ss_hot  0.042       0.022
A2, inputs lumped                      ss_hot  0.089       0.070
====================================== ======= =========== =========

The first ten cases use the steps of the loop before resonator 1 was scaled. The
scaled cases use the new largest steps (A1 1.594 V, B1 1.785 V, A2 0.936 V) and A1
and A2's new lumped sampling capacitance (600 and 690 fF). All nineteen were run in
one call of the command above, which writes results/settling.csv, and every error
came out as it had been recorded from the earlier runs, to 0.0001 %. Each run steps the output from minus to plus half the step in one clock and
compares the output 45 ns into the transfer phase with its value after 600 ns. The
OTA bench integrator is that bench's load (0.5 pF sampling, 0.25 pF feedback) with
a 2 V output step. Finding C2 in the design review (review of the OTA and the
simulation budget) reported 0.15 % for its version of that case, whose step is not
recorded. Doubling the switch width took B1 only from 0.116 % to 0.102 %, so the
loss is not R_on C. When the summing node kicks by a few hundred mV, the nmos
switch loses most of its overdrive (at ss_hot, 8 um, its R_on is 4.5 kohm with the
source 0.5 V above VCM, from the same operating-point deck with the source at
2.15 V). A transmission gate at the summing node may recover part of it, which
belongs to the integrator cell.

The model does not follow every run. It reads the 100 ohm cases 1.5 and 1.7 times
high, because the slew derating is pessimistic once the switches are fast, and it
reads the IBIAS 13 uA case 1.9 times low, because the fitted switch pole does not
shrink with the OTA's current. The test that asks for a third at ss_hot is
therefore a listed miss. The second error matters for sizing. The model promises
more from extra current than the transistors give, so the tail currents below are
trustworthy near the OTA as built and too low for an OTA that has to gain much.

======== ======= ===== ========= ================ =================== ========= ======================= =========== ==================
Stage    Cp (fF) beta  Load (fF) Largest step (V) GBW, one pole (MHz) Tail (uA) GBW in bench load (MHz) Slew (V/us) Error as built (%)
======== ======= ===== ========= ================ =================== ========= ======================= =========== ==================
A1       135     0.356 764       1.594            68.5                99        100.6                   97          0.092
B1       128     0.326 779       1.785            74.9                111       113.1                   107         0.202
A2       137     0.335 773       0.936            73.0                93        94.4                    90          0.062
B2       128     0.326 779       1.018            74.9                97        98.4                    93          0.080
======== ======= ===== ========= ================ =================== ========= ======================= =========== ==================

The tail column is the least tail current at which the OTA as built, with every
current scaled together, slews and settles the largest step to 0.1 % in 45 ns. The
GBW column gives the same OTA's GBW in its own bench load (0.71 pF a side), which is
how doc/ota.rst reports it. The last column is the model's error for the OTA as
built, on the schematic.

=================================== ========= ======================
Figure                              Target    As built
=================================== ========= ======================
DC gain, worst corner (dB)          66        68.8 (extracted 68.8)
GBW in the bench load, ss_hot (MHz) 113.1     101.8 (extracted 95.6)
tail current (uA)                   111       100
slew rate in the bench load (V/us)  117       106
linear swing, differential (V)      +/- 1.315 +/- 1.489 (ff_cold)
current of one OTA (uA)             283       254
four OTAs (mA)                      1.13      1.02
=================================== ========= ======================

The larger steps of resonator 1 break the settling target at IBIAS 10 uA. On the
schematic at ss_hot, B1 now settles to 0.175 % (0.116 % before the scaling) and A1
to 0.089 %, and the model agrees within 16 %. Resonator 2 is barely changed (A2
0.089 %). The scaling mostly adds slewing. B1's step grew from 1.34 to 1.79 V,
and at 107 V/us in its load the OTA slews for about 4 ns more.

We therefore raise the bias rather than the OTA's size, and keep the OTA current a
parameter (``supply.OTA_IBIAS_UA``). Every current of the OTA scales with the
current pushed into its IBIAS pin. At 13 uA, B1 settles to 0.059 % and at 12 uA to
0.082 %, and A1 to 0.038 % at 12 uA. A2 settles to 0.042 % at 12 uA.

The integrator has also been settled as drawn, on the integrator bench of
doc/integrator.rst (B1's cells, a 1 V output step, a transmission gate at the input
and an early sampling phase, run with ngspice on the extracted integrator_b and
branch_b). At ss_hot and IBIAS 10 uA the extracted cells leave 0.148 % at the end
of the window, against 0.019 % on the schematic, because the summing nodes carry
79 to 116 fF where our decks assume 40 fF. At tt they leave 0.051 %, and at ss_hot
with 13 uA 0.058 %. We therefore choose 13 uA for every OTA, 331 uA each at ss_hot
(see Supply). Resonator 2 first ran at 12 uA, but its extracted trim steps at ss_hot
then fell to 0.48 of the mean, because every trim bit that is switched on adds its
plate's 19 to 52 fF to B2's load and the slower settling takes back part of the
bit's step (doc/resonator.rst). Note that the model
reads the raised-bias cases up to 2 times low, so the tail column above is too low
for this choice, and the choice rests on the transistor-level runs.

Noise
-----

Each branch capacitor samples and transfers once a clock, so it adds a charge of
variance 4kT C (differential, 2kT C a side) to its integrator. The OTA adds its own
noise in the transfer phase, and that noise is held by the feedback capacitor and
sampled by the next stage when the phase ends. We refer the noise of each
integrator to the input through the ratio of its transfer to the STF, averaged
over the band, and compare it with the -6 dBFS signal (0.5 V amplitude). The
corner sets the temperature and scales the MIM area density.

The OTA's part comes from an ngspice ``.noise`` run of the schematic OTA in each
integrator's transfer phase: the feedback capacitors across it, the branch
capacitors and the summing-node wiring and switch junctions on its inputs, and the
next sampling capacitor and its switch on its outputs. The DC path is a 1 GOhm
conductance made of a controlled source, which adds no noise. The switches are left
out, because their noise is the kT/C above, and without them the noise bandwidth is
a little wider. The differential output noise is integrated from 1 MHz to 10 GHz
and counted as white noise added to the state once a clock. Flicker noise below
1 MHz stays near DC and the multiples of fs after sampling, far from fs/4, so it is
left out. The runs were made with (results/ota_noise.csv)::

    PDK=ihp-sg13g2 PYTHONPATH=python python3 -m kohma.design --ota-noise   # about 7 s

======= ========== ================ ============================ ==========================
Corner  Integrator ngspice (uV rms) Density at 2.5 MHz (nV/rtHz) One-pole estimate (uV rms)
======= ========== ================ ============================ ==========================
tt      A1         307.0            39.0                         312.2
tt      B1         317.2            42.8                         323.3
ss_hot  A1         317.7            44.4                         323.0
ss_hot  B1         327.4            48.4                         333.5
ff_cold A1         288.2            33.1                         293.3
ff_cold B1         298.7            36.5                         304.8
======= ========== ================ ============================ ==========================

A2 and B2 read within 3 % of A1 and B1. The one-pole estimate is the plateau
density times the square root of pi/2 times the closed-loop bandwidth, beta times
the GBW moved into the integrator's load, and it agrees with the integration within
2 %. At IBIAS 13 uA (``--ota-noise --ibias 13``, which leaves results/ alone) every
figure rises by under 1 %, because the noise density falls as the bandwidth rises.
The OTA's noise is as large as the kT/C noise of B1's branch (340 uV at ss_hot,
from ``noise.ktc_noise()``). Referred to the OTA's input, the plateau is
15.7 nV/rtHz differential, about twice the input pair's own noise in voltage (four times in
power, with gamma 2/3 and gm1 = 0.46 mS), so the folding sinks and the pmos sources
add more than the input pair.

==========  ======== ======= ===== === === ====== ===== === === ===== ============== ========
Corner      Temp (C) kT/C A1 B1    A2  B2  OTA A1 B1    A2  B2  Total SNR, kT/C (dB) SNR (dB)
==========  ======== ======= ===== === === ====== ===== === === ===== ============== ========
tt          27       101.1   116.8 5.2 5.7 124.5  113.7 6.2 5.5 229.0 67.2           63.8
ss_hot      85       105.4   121.8 5.4 5.9 128.9  117.4 6.4 5.7 237.6 66.8           63.5
ff_cold     -40      93.8    108.3 4.9 5.3 116.9  107.1 5.9 5.2 214.0 67.9           64.4
==========  ======== ======= ===== === === ====== ===== === === ===== ============== ========

The integrator columns and the total are in uV rms, input-referred, in the band.
Resonator 1 sets the figure. Noise at A1 reads at the input 1 / input1 = 4.1 times
larger, and noise at B1 sqrt(2) / (b1 input1) = 3.6 times larger. Resonator 2's
noise is shaped away by resonator 1. The scaling of resonator 1 raised the
kT/C-limited SNR at ss_hot from 64.5 to 66.8 dB, and the OTA's noise takes 3.3 dB
of it back, which leaves 63.5 dB against the 68 dB target, 4.5 dB short.

======= ======== ============== ========================= =====================
Corner  SNR (dB) Short of 68 dB Resonator 1 C and I scale Cfb1 then, at tt (fF)
======= ======== ============== ========================= =====================
tt      63.8     4.2            2.64                      661
ss_hot  63.5     4.5            2.85                      713
ff_cold 64.4     3.6            2.31                      578
======= ======== ============== ========================= =====================

Both noise powers of A1 and B1 fall in proportion when every capacitor of resonator
1 is scaled up and its two OTAs' currents with it, because the kT/C noise goes as
1/C and the OTA's as kT over its load. Closing the gap at ss_hot needs 2.85 times
resonator 1's capacitance (Cfb1 713 fF and Cfa1 1.14 pF at tt) and 2.85 times the
current of A1 and B1 (IBIAS 37 uA each), about 2.61 mA of AVDD in all (see Supply),
which the 1.5 mA row does not allow. Within that row, the room left after the bias
chosen for settling is 0.16 mA. Spent on resonator 1 it would buy a scale of at
most 1.24, under 1 dB, and leave no margin on the row, so we keep resonator 1's
capacitors and spend the current on settling. The remaining levers lie in the OTA:
its own noise (an OTA whose sinks and sources added nothing to its input pair's
noise would give about 2.3 dB at ss_hot) and its swing under mismatch
(doc/ota.rst).

With kT/C and OTA noise at tt, the model gives 64.8 dB at -6 dBFS from 16,384
points (the budget gives 63.8 dB), 4.8 dB above the specification's 60 dB for
sndr_peak and 7.8 dB above its 57 dB for sndr_mc. The spectrum code counts as noise
only 6 of the 11 bins of that band in the 2,048-point short form, so white noise
reads about 2.6 dB low there, and a transistor-level SNDR from 2,048 points will
read high by about that much when noise dominates.

Supply
------

The AVDD current at ss_hot, with the OTA bias chosen for settling, is printed by
``python3 -m kohma.design``. The comparator is an estimate until its cell exists (a
StrongARM latch that moves about 100 fF through AVDD once a decision). The bias cell
is taken as a pmos diode carrying the block's IBIAS and one pmos output pushing each
OTA's IBIAS.

=========================================== ============
AVDD branch                                 Current (uA)
=========================================== ============
OTA A1, IBIAS 13 uA                         330.9
OTA B1, IBIAS 13 uA                         330.9
OTA A2, IBIAS 13 uA                         330.9
OTA B2, IBIAS 13 uA                         330.9
bias mirrors (IBIAS diode and four outputs) 62.0
comparator, estimate                        3.3
AVDD total                                  1388.7
=========================================== ============

The comparator cell now exists and draws 4.43 uA from AVDD at ss_hot (doc/quantizer.rst,
``signoff sim signoff/modulator.toml comparator``), so the measured total is 1389.8 uA.

That leaves 0.11 mA below the specification's 1.5 mA for supply_current and
0.01 mA below the plan's 1.4 mA target. The currents of the block's inputs are
listed apart, because the user supplies them.

=============================== =================
Input                           Mean current (uA)
=============================== =================
VREFP, out of the pin           0.95
VREFN, into the pin             0.95
VCM, mean                       0.00
IBIAS, into the pin             10.00
DVDD, clock generator, estimate 57.59
=============================== =================

The drawn cells measure more on DVDD (doc/quantizer.rst, ss_hot): the clock generator
with the loop's switch gates 154 uA, the DAC 8.62 uA and the comparator's latch logic
3.29 uA, 166 uA in all. The DAC's reference drivers draw 2.62 uA out of VREFP and
2.70 uA into VREFN, about three times the estimate above, which counts only the
charge of the plates; the rest is not traced yet.

Each clock the DAC plate of one side moves from the input (VCM on average) to VREFP
and the other's to VREFN, so each reference carries (Cin1 + Cd2) x 0.5 V x fs at
ss_hot. The input's correlation with the bitstream moves this figure, which is
an estimate until the top is simulated. VCM carries no mean
current, because the two sides of every branch take equal and opposite charges, but
it takes the charge kicks of every branch and hangs on the OTAs' cascode gates, so
VCM needs a source below about 2 kohm (doc/ota.rst). A divider on AVDD would need
about 0.4 mA to meet that. The clock generator runs from DVDD and is estimated from
the switch gates (about 3 fF per um, eight switches per branch capacitor at
16 um per pF) with its buffers taking as much again.

Behavioural model
-----------------

``model.simulate(cycles, amplitude_dbfs, ...)`` runs the loop above one clock at a
time and returns the bitstream as +1/-1, and the states A1, B1, A2 and B2 in volts
when asked. The coefficients come from ``loop.realised_loop()``, so capacitor
errors and trim codes act on the same capacitors as the tables above. 65,536 cycles
take about 0.3 s.

============== ======================================================================
Argument       Meaning
============== ======================================================================
cycles         number of clocks
amplitude_dbfs input amplitude, at most 0 dBFS
tone_bin       coherent tone bin (default: the odd bin nearest 2.505 MHz)
frequency_hz   tone frequency, instead of tone_bin
phase          tone phase (rad)
codes          trim codes (0..31) of resonators 1 and 2, or None for a*b = 2 with no trim
cap_errors     relative errors by capacitor name, for example {"Cb1": 0.08}
ota_gain       OTA DC gain in V/V, as leakage and gain error of every integrator
open_bits      open trim bits of each resonator, for example ((4,), ())
clip           swing limit in volts applied to every state
noise_corner   adds kT/C and OTA noise of that corner, drawn with seed
return_states  also return the states
============== ======================================================================

The model is checked against the design's state space in two ways. Its bitstream,
rebuilt from its own quantization error through ``loop.ntf()`` and from the input
through ``loop.stf()``, matches to 1e-9, and with finite gain, trim codes and
capacitor errors it matches the state space of ``loop.realised_loop()`` to 1e-6.
The shape of its output noise between the band and fs/8 follows the squared NTF (0.6 dB
apart, the test allows 3 dB). Its kT/C and OTA noise agrees with the noise budget
within 0.3 dB over eight seeds (the test allows 1.5 dB).

=================================== ========= ===========
OTA gain at -6 dBFS                 SNDR (dB) Spread (dB)
=================================== ========= ===========
ideal                               79.5      0.8
66 dB                               79.5      1.4
68.8 dB (as built, ss_hot)          80.0      1.1
60 dB                               79.2      1.6
ideal, kT/C and OTA noise at tt     64.8      1.0
=================================== ========= ===========

These are 16,384-point records at 4 phases, and the differences between the first
four rows lie within their spread. Over 20 phases (``--faults``) the nominal loop gives
77.9 +/- 2.6 dB from 2,048 points and 78.7 +/- 1.0 dB from 16,384 points (mean and
standard deviation), where finding R8 quoted 76.8 +/- 1.7 and 79.8 +/- 0.7 dB.
On the model, the stability ladder (512 cycles a rung, tone in bin 129, states
clipped at 1.97 V, a rung failing when B1 or B2 lies beyond the 1.315 V swing in
more than 5 % of cycles) passes up to -1 dBFS.

Planted faults
--------------

The planted SNDR faults were run on the model at -6 dBFS over 20 input phases, with
the trim code that a calibration would choose (the one nearest a*b = 2). Entries
are mean +/- standard deviation, and "noise at tt" adds the kT/C and OTA noise of
tt.

=============================================== ============== ===============
Case                                            2,048 points   16,384 points
=============================================== ============== ===============
nominal, codes 16/16                            77.9 +/- 2.6   78.7 +/- 1.0
Cb1 +8 %, code 0                                67.1 +/- 3.2   66.4 +/- 0.9
Ca1 fixed part +8 %, code 0                     67.2 +/- 2.9   67.1 +/- 0.8
MSB open, needs 16, code 11                     78.6 +/- 2.5   79.9 +/- 1.1
MSB open, needs 24, code 15                     78.7 +/- 3.2   80.1 +/- 1.2
nominal, noise at tt                            66.4 +/- 2.8   64.0 +/- 0.8
Cb1 +8 %, code 0, noise at tt                   64.5 +/- 2.8   62.0 +/- 0.7
Ca1 fixed part +8 %, code 0, noise at tt        64.2 +/- 2.0   62.4 +/- 0.9
MSB open, needs 16, code 11, noise at tt        66.6 +/- 2.8   64.1 +/- 0.8
MSB open, needs 24, code 15, noise at tt        65.9 +/- 2.6   64.0 +/- 0.8
=============================================== ============== ===============

With one resonator capacitor 8 % large, code 0 still leaves a*b 4.4 % high (notch
about 70 kHz off), and the loop keeps 62 dB with kT/C and OTA noise. That is above the
specification's 60 dB, so sndr_peak will not catch this fault, as the plan
predicted. The needed code lies near -19 (Cb1) or -21 (Ca1), so trim_headroom
catches it.

With the trim's MSB unit open, codes 16 to 31 repeat 0 to 15. The array then
holds 15 units instead of 31, so each remaining step is 1.35 times larger and the
step from code 15 to 16 falls back by 20 steps. With nominal capacitors the best
remaining code is 11, and with capacitors that need code 24 it is 15, and the
SNDR does not change in either case. sndr_mc (57 dB) will not catch this fault,
while trim_monotonic and LVS will.

Measured figures
----------------

Every measured figure that the design uses sits in a small CSV file in
``results/``. The file's first line is ``# generated by: COMMAND`` and names the run
that wrote it, and the next line names the columns. The readers fail with a clear
error when a file is missing, has no generator line or other columns than expected,
holds no rows, misses a corner or integrator, or holds a value that is not a finite
number. The settling file must also hold exactly the cases that
``settling.SETTLING_CASES`` defines, in order. The files are read on first use, so
that each measurement runs without its own file.

=========================== ============================================== =====================================================
File                        Figures                                        Written by
=========================== ============================================== =====================================================
results/swing.csv           linear swing by corner, its spread over 40     ``python3 -m kohma.swing --samples 40 --jobs 2``
                            mismatch seeds                                 (minutes)
results/ota_cm_offset.csv   output common-mode offset that the scaling     transcribed, see below
                            allows for (29 mV at tt)
results/switches.csv        R_on and node capacitance of an 8 um switch    ``python3 -m kohma.design --switches`` (4 s)
results/ota_figures.csv     AVDD current, input and output capacitance,    ``python3 -m kohma.design --ota-figures`` (18 s)
                            closed-loop slew rate
results/ota_schematic.csv   gain, GBW and phase margin of the ota bench,   ``python3 -m kohma.ota_rows`` after ``signoff sim
                            schematic                                      signoff/modulator.toml ota --schematic`` (3 s)
results/ota_extracted.csv   the same on the extracted cell                 ``python3 -m kohma.ota_rows`` after ``signoff sim
                                                                           signoff/modulator.toml ota`` (8 s)
results/ota_noise.csv       closed-loop OTA noise of every integrator      ``python3 -m kohma.design --ota-noise`` (7 s)
results/settling.csv        error at 45 ns of every settling case          ``python3 -m kohma.design --settling`` (570 s)
=========================== ============================================== =====================================================

Every file but results/ota_cm_offset.csv was written by its command on this
revision. Each run gave the figures that had been typed into the code before, to
the resolution of its printed table, apart from the switch's C on at ss_hot, which
reads 10.05 fF where 10.04 fF had been typed in. The measuring commands write each
figure to the resolution they print, so the summary does not move on the last
digit of a rerun. results/ota_cm_offset.csv is a transcription of
the forty-sample mos_tt_mismatch figure quoted in doc/ota.rst, whose command was
not recorded, and its generator line says so.

Code
----

=============================== =====================================================================
Module                          Contents
=============================== =====================================================================
plan.py                         frequency plan, references, settling window, corners
results.py                      reading and writing the result files
scaling.py                      resonator 1's scale from the measured swing
capacitors.py                   MIM unit, unit counts, the trim branch, a*b and the notch
switches.py                     switch sizing, R_on and node capacitance, their deck
ota.py                          the OTA as built (from results/), its capacitance and slew decks
ota_rows.py                     copies the ota bench's figures from a signoff sim run into results/
integrators.py                  the four integrators, summing-node parasitics, loads, finite gain
settling.py                     slewing and two-pole settling, OTA targets, the settling decks
tuning.py                       centring of a at tt, the capacitors as drawn, a*b against code
loop.py                         NTF mapping, clock timings, state space, coefficients
noise.py                        kT/C and OTA noise, the noise budget, the OTA noise deck
supply.py                       AVDD branches and the currents of the block's inputs
model_figures.py                state peaks and steps, SNDR and the stability ladder from the model
headroom.py                     trim headroom at every corner
faults.py                       planted faults and their predicted SNDR
design.py                       the printed summary and the measurement options
spice.py, report.py             ngspice plumbing and table printing
=============================== =====================================================================

The modules import each other in this order, roughly from the top of the table
down, and no module imports one that imports it. ``tests/test_imports.py`` walks the
import statements of every module, including those inside functions, and fails on
a cycle.

Verification
------------

The tests are ``tests/test_loop.py``, ``test_capacitors.py``, ``test_settling.py``,
``test_noise.py``, ``test_supply.py``, ``test_model.py``, ``test_swing.py``,
``test_results.py`` and ``test_imports.py``. They run with ``python3 -m pytest -q
tests`` and take about 15 s of it. They check the mapping, the realised NTF and STF,
the failing timing against a random search, the pole and zero limits of the NTF
check on both sides, the MIM unit against its rules, the trim branch, the notch
against e fs / (2 pi), the settling time constant and count against a hand
calculation, settling time and settling error against each other with and without
slewing, the summing-node parasitic, finite-gain leakage and kT/C noise against hand
calculations, the recorded OTA noise against the one-pole estimate from its own
plateau density (within 10 %), the noise budget's sum and its scaling with
resonator 1's capacitance, the capacitance that reaches 68 dB (and 1 % less that
does not), the supply table against a hand sum, the ngspice decks and their
parsers, and the model against the state space, with bad inputs (a trim code
outside 0..31, a capacitor that is not positive, an amplitude above 0 dBFS, a
missing OTA bias) failing with a clear error. The swing tests use a tanh amplifier
whose edge is known by hand, a gain just above and just below 60 dB, an edge outside
the sweep, an output that never crosses zero, the worst corner and the least swing
under mismatch in both orders, and a missing, empty, garbled or short-rowed sweep
file, which must fail. The result-file tests read every committed file, and feed the
readers a missing, blank, garbled, short-rowed or repeated-corner file, a settling
file whose case differs from its definition, and ota bench logs whose gain lies
just past the tolerance against the signoff row in either direction, each of which
must fail.

Two tests are listed misses, marked as expected failures. One is the loop deck's
SQNR against the model over 2,048 clocks (see Resonators and timing). The other is
the settling model against every ss_hot run within a third, which fails on the
100 ohm cases (0.039 % against 0.026 % and 0.206 % against 0.122 %) and on the
raised-bias cases (B1 at 13 uA 0.021 % against 0.039 %, scaled B1 at 14 uA 0.022 %
against 0.043 %), see OTA targets.

Not run yet: the ``--settling`` cases and ``--ota-figures`` on the extracted OTA
(the integrator bench on the extracted cells was run, see OTA targets), the
settling runs with A1 and A2's real branches instead of one lumped branch, the
scaled steps on the extracted integrator, the comparator's input load, the trim
branch's extracted middle-node capacitance in the trim tables above, the OTA noise
run on the extracted OTA, and any transistor-level figure of the supply table.
