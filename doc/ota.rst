Loop-filter OTA
===============

The ``ota`` cell is the fully differential amplifier of the four switched-capacitor
integrators. It is a folded cascode with a pmos input pair, a continuous-time
common-mode feedback (CMFB) made of two differential pairs, and its own bias, built
from a single current pushed into ``IBIAS``. The cell holds 23 sg13_hv devices and no
other element, so its benches have a true operating point with no clock, and every
device can be drawn by the diff_pair, mirror and mos_array generators. The schematic
is ``xschem/ota.sch``. The open-loop bench is ``xschem/ota_tb.sch`` and the loop bench,
which checks both feedback loops in all four load cases of the integrator, is
``xschem/ota_loop_tb.sch``.

Circuit
-------

The input pair M1/M2 takes 100 uA from the tail M3. Its drains are the folding nodes
FN and FP. Each folding node is pulled down by two nmos sinks in parallel, a fixed one
(M10, M11) that carries 82 uA and one driven by the CMFB (M12, M13) that carries
20 uA. The 50 uA that the input device does not supply flows up through the nmos
cascodes M8/M9 to the outputs, which are loaded from above by the pmos sources M4/M5
(50 uA each) through the pmos cascodes M6/M7. A rising INP takes current out of FN,
so more current flows through M8 and OUTN falls, which makes
OUTP - OUTN = A (INP - INN).

We chose a pmos input because the hv nmos has a far lower intrinsic gain than the hv
pmos (about 40 against 140 at L = 0.45 um), so the nmos side sets the gain and is
better used as the cascoded, long-channel half. The folding node then sits on an nmos
cascode, whose gm per capacitance is higher than a pmos cascode's. The pole at the
folding node is the one that matters for stability, and it sets the phase margin in
the phase where the output carries no sampling capacitor (see the loop bench below).

The gates of both cascode pairs are tied to ``VCM``. An output then keeps its
cascodes in saturation from about one nmos threshold below VCM to one pmos threshold
(with body effect) above it, which is about 0.9 V to 2.5 V. The window holds the
+/- 0.5 V swing of each output with margin on both sides, and the choice saves a bias
branch of two devices. The threshold of the cascode devices moves by less than 30 mV
over the three corners, so the window barely moves either. The cascode gates draw no
DC current, but VCM must be a low-impedance reference, because the CMFB and the
cascodes both hang on it. With one integrator fed from VCM through 2 kohm the
differential sample did not move, while 10 kohm shifted it by about 6 mV (design
review, cases that held), so we ask for 2 kohm at most. Four integrators kick VCM
harder, and the modulator's bench must check it again.

Common-mode feedback
~~~~~~~~~~~~~~~~~~~~

Pair A (MC1/MC2) compares OUTP with VCM and pair B (MC3/MC4) compares OUTN with VCM,
each with a 20 uA tail (MC5, MC6). The VCM-side drains are summed into the diode MC7
(node CMB), which mirrors 1:1 into M12 and into M13. The output-side drains go to
VSS. When the output common mode rises, the VCM-side devices take more current,
M12/M13 sink more and the outputs come down. For a purely differential output the two
pairs move in opposite directions and their summed current stays constant, so the
CMFB does not fight the differential signal.

Only a fifth of the folding current passes through the CMFB, and that is what keeps
the common-mode loop stable. The loop's unity-gain frequency is set by the
CMFB-driven sink current and the sense pairs' gm/Id against the output capacitance,
and its second pole is MC7's gm against the capacitance of CMB. With the whole sink
on CMB (the circuit before the review) the loop crossed at about 200 MHz when the
output carried only the feedback capacitor, right on top of the CMB pole, and rang.
With the 80/20 split the loop gain and the CMB capacitance both fall by about five
times, so the crossing moves down to 60 to 85 MHz while the CMB pole moves up. The
cost is a slower common-mode loop in the heavily loaded phase (9 to 13 MHz, a time
constant near 17 ns at ss_hot) and a DC common-mode loop gain of 52 to 55 dB instead
of 65 to 68 dB.

Because the CMFB now controls only 20 uA, the output common mode is five times more
sensitive to any error between the fixed sinks and the pmos currents. A 1 uA error
moves it by about 21 mV. The width of M10/M11 (2.07 um per finger against 2 um in
MB1) is chosen so that the output common mode sits at VCM at tt, and M10/M11 use the
same length as MB1 so that the ratio holds over the corners (within 3 mV at rest and
14 mV at +/- 1 V). Device mismatch is not trimmed out. Forty samples of
``mos_tt_mismatch`` gave an output common-mode offset of 29 mV rms (13 mV before the
change), with a worst sample of -66 mV. A 70/30 split (M12/M13 with six 0.75 um
fingers against four in MC7) brought this down to 23 mV, but left only 53 degrees of
common-mode margin with the stand-in and 40 degrees with the heavier layout estimate
given under Results, so the split stays at 80/20.

The pairs run at gm/Id of 4 to 5 (overdrive near 0.4 V) to widen their linear range.
At +/- 0.5 V per output they are fully steered, so the common-mode loop gain falls
there, and the output common mode then depends on how well the sink currents are
balanced. It stays within 14 mV of VCM at +/- 1 V differential. A larger
overdrive would need more headroom than the tails have, because MC5/MC6 already have
the smallest saturation margin in the cell.

Bias
~~~~

``IBIAS`` takes 10 uA into the diode MB1. MB1 sets the gates of the fixed sinks M10/M11
directly (about 8.2 times its current each), and MB2 copies it 1:1 into the pmos
diode MB3, which sets VBP for the tail M3 (x10), the sources M4/M5 (x5 each) and the
CMFB tails MC5/MC6 (x2 each). The nominal AVDD current is therefore 25 units of
10 uA, 250 uA. The simulated current is 254 to 257 uA, because MB2's drain sits at
VBP (2.5 V) while MB1's sits at 1.0 V, so the copy runs about 2 % high. The current
pushed into IBIAS is not part of the AVDD figure. Note that the IBIAS node now carries
the gates of M10/M11 (about 0.6 pF), so the 10 uA takes about 60 ns to charge it at
power-up.

The cell was sized at 10 uA, and the currents on this page are given at 10 uA. The
design now runs every OTA at 13 uA (doc/design.rst, Supply), so the benches set the
``ibias`` parameter to 13 uA, where both the DC gain and the phase margin are lower
than at 10 uA. Every
current scales with the bias. At 10.25 uA one OTA draws 260.9, 259.9 and 262.1 uA at
tt, ss_hot and ff_cold on the RC netlist (254.7, 253.6 and 255.9 uA at 10 uA), from an
``op`` of the extracted cell with its outputs tied back to its inputs through 1 Gohm.

Why these sizes
~~~~~~~~~~~~~~~

The unity-gain frequency is gm1 / (2 pi C) with C about 0.71 pF per side in the
integrating phase. M1/M2 run at gm/Id of 9 to 10 with L = 0.45 um, which gives
gm1 = 0.46 mS at ss_hot and 102 MHz. Their gate capacitance is about 55 fF (the whole input measures 75 to 83 fF with
``python3 -m kohma.design --ota-figures``), which is
part of the 0.11 pF that the bench adds to the summing node. The input pair was made
narrower (48 um instead of 60 um), which costs about 8 % of the GBW and buys about
3.5 degrees of phase margin in the unloaded phase, where the crossing is about five
times higher.

The gain is gm1 times the output resistance, and that is limited on the nmos side by
gm8 ro8 times ro10, ro12 and ro1 in parallel. M8/M9 use L = 0.5 um, because the
folding-node pole is gm8 against the capacitance of FN, and shortening them from 1 um
raised the margin in the unloaded phase by about 15 degrees. Their gm8 ro8 is then
only about 43, and the lost gain is won back by running the fixed sinks at L = 3 um
(gm ro about 130). The pmos current sources use L = 1 um at gm/Id near 9, which keeps
their saturation voltage low and leaves headroom for the CMFB tails. MB1/MB2 use
L = 3 um, like the fixed sinks, which also halves the copy error of MB2. M12/M13 and
MC7 stay at L = 1 um, because a longer CMB device pulls the CMB pole down. In a trial
of the 70/30 split with these devices at L = 1.5 um, the common-mode margin with the
inputs held fell to 44 degrees with the extraction stand-in.

Ports
-----

===== ========= ===========================================================
Port  Direction Function
===== ========= ===========================================================
AVDD  supply    3.3 V analog supply
VSS   supply    ground and substrate
INP   input     non-inverting input
INN   input     inverting input
OUTP  output    positive output
OUTN  output    negative output
VCM   input     common-mode reference (1.65 V), also the cascode gate bias;
                source impedance at most 2 kohm
IBIAS input     bias current, 13 uA pushed into the pin
===== ========= ===========================================================

Devices
-------

The w column is the total width as the kit's symbol means it, and wf is the width of
one finger. Every per-finger width is a multiple of 0.01 um and at least 0.5 um.

======== ===== ====== ====== === ======= ======================================= ==========================
Device   Type  w (um) l (um) ng  wf (um) Role                                    Generator cell
======== ===== ====== ====== === ======= ======================================= ==========================
M1, M2   pmos  48     0.45   12  4       input pair, 51 uA each                  diff_pair, fingers 12
M3       pmos  200    1.0    20  10      tail, 100 uA                            mirror with MB3, ratio 10
MB3      pmos  20     1.0    2   10      VBP diode, 10 uA                        reference of that mirror
M4, M5   pmos  100    1.0    10  10      top current sources, 51 uA each         diff_pair, fingers 10
M6       pmos  30     0.45   6   5       cascode of OUTN, gate on VCM            mos_array DAAAAAAD
M7       pmos  30     0.45   6   5       cascode of OUTP, gate on VCM            mos_array DAAAAAAD
M8       nmos  30     0.5    6   5       cascode of OUTN, gate on VCM            mos_array DAAAAAAD
M9       nmos  30     0.5    6   5       cascode of OUTP, gate on VCM            mos_array DAAAAAAD
M10, M11 nmos  33.12  3.0    16  2.07    fixed folding sinks, 82 uA each         diff_pair, fingers 16
M12, M13 nmos  3      1.0    2   1.5     CMFB folding sinks, 20 uA each          diff_pair, fingers 2
MC7      nmos  3      1.0    2   1.5     CMFB diode, 20 uA                       mos_array DAAD
MC1, MC2 pmos  4      1.0    2   2       CMFB pair A (OUTP against VCM)          diff_pair, fingers 2
MC3, MC4 pmos  4      1.0    2   2       CMFB pair B (OUTN against VCM)          diff_pair, fingers 2
MC5, MC6 pmos  40     1.0    4   10      CMFB tails, 20 uA each                  diff_pair, fingers 4
MB1      nmos  4      3.0    2   2       IBIAS diode, gate of M10/M11            mirror with MB2, ratio 1
MB2      nmos  4      3.0    2   2       copy of IBIAS into MB3                  output of that mirror
======== ===== ====== ====== === ======= ======================================= ==========================

Each generator cell joins the sources of its devices, so the cascodes, whose sources
are separate nodes, are drawn as four single-device rows. The pairs that set the
offset (M1/M2, M4/M5, M10/M11, M12/M13) are common-centroid. MC7 and M12/M13 have the
same finger, so their 1:1 ratio holds over the corners, but they sit in separate
cells. M10/M11 and MB1 are also in separate cells, and their per-finger widths differ
on purpose (see above). Both ratios set the output common mode, so these cells should
be placed close together. MB3 : M3 and MB1 : MB2 match the mirror generator exactly,
with a two-finger reference and 2 x ratio output fingers.

Testbenches
-----------

Open-loop bench
~~~~~~~~~~~~~~~

``ota_tb`` drives the OTA open loop and loads each output as the integrator does
during its integrating phase. Each output carries the next stage's 0.5 pF sampling
capacitor (``cnext``) and the 0.25 pF integrating capacitor (``cfb``), whose far side
sees 0.61 pF to VCM (``csum``, the 0.5 pF sampling capacitor plus 0.11 pF for the OTA
input and wiring). That gives a feedback factor of 0.25 / 0.86 = 0.29 and about
0.71 pF per side, including the cell's own drain capacitance.

The operating point is closed by 1 GH inductors from each output back to the opposite
input, so the outputs cannot rail on offset, and the AC drive of +/- 0.5 V enters
through 1 F capacitors. The input common mode then follows the output common mode set
by the CMFB. A source in series with each inductor holds OUTP - OUTN at ``vdiff``
(0 by default), which is how the swing is checked. The deck prints three figures,
taken from the differential gain (OUTP - OUTN) / (INP - INN):

================ ===========================================================
Figure           Meaning
================ ===========================================================
dc_gain_db       gain at 1 Hz, with the output common mode held by the CMFB
gbw_mhz          frequency where the gain crosses 0 dB
phase_margin_deg 180 degrees plus the phase at that frequency
================ ===========================================================

Loop bench
~~~~~~~~~~

The integrator loads the OTA differently in its two clock phases, and the lightest
load is the one that decides stability. ``ota_loop_tb`` therefore checks the cell in
four load cases, with the cell as a black box and no loop broken inside it:

=========== ============================= =========================================
Load case   Output load per side          Summing node (``csum`` to VCM)
=========== ============================= =========================================
int_next    ``cfb`` and ``cnext`` 0.5 pF  0.61 pF (integrating, next stage sampling)
int_nonext  ``cfb``                       0.61 pF
hold_next   ``cfb`` and ``cnext`` 0.5 pF  0.11 pF (OTA input and wiring only)
hold_nonext ``cfb``                       0.11 pF
=========== ============================= =========================================

The deck holds eight copies of ``ota``, two for each load case:

* An open-loop copy (``xol_CASE``) is set up as in ``ota_tb``, with the AC drive on
  the inputs and ``cfb`` into a separate summing node (``SUMP_CASE``, ``SUMN_CASE``).
  Its phase margin is taken from the loop gain (V(SUMP) - V(SUMN)) / (V(INP) - V(INN)),
  which is the open-loop gain times the feedback factor. In the hold phases the
  feedback factor is 0.69, so the unity-gain crossing of the open-loop gain alone is
  not where the loop crosses.
* A closed-loop copy (``xcl_CASE``) has ``cfb`` from each output to the opposite
  input, as in the integrator, with ``csum`` minus the 0.07 pF OTA input (``cin``)
  on each input. A 10 uA, 1 ns current pulse (``ikick``) into both outputs at 2 ns
  kicks the output common mode, and the response is judged by how far it swings back
  below its rest value, in percent of its peak. A second-order loop with 45 degrees of
  margin undershoots by about 23 %.

The operating point of every copy is closed by 1 GOhm resistors from each output to
the opposite input. ``ota_tb``'s 1 GH inductors, and the 1 F drive capacitors left in
place, stall the transient on extracted netlists (timestep too small at the first
point), so the resistors are used here and the control block shrinks the drive
capacitors to 1 fF before the transient. The deck prints:

==================== =================================================================
Figure               Meaning
==================== =================================================================
pm_deg_CASE          phase margin of the loop gain in each load case
phase_margin_min_deg smallest of the four
cm_pct_CASE          common-mode undershoot after the kick in each load case, in % of
                     its peak, in steps of 0.01 %
cm_overshoot_pct     largest of the four
==================== =================================================================

A measurement that finds no crossing, a transient that stops early or a missing
response makes the deck print an ``ERROR`` line and leave ngspice with exit code 1
before the affected figure is printed. The deck takes about 9 s on the schematic and
about 100 s on Magic's C extraction (see Verification for the RC extraction).

The netlists are made from the repository's root with::

    xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' \
        -o build/xschem -N ota.spice xschem/ota.sch
    xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
        -o build/xschem -N ota_tb.spice xschem/ota_tb.sch
    xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
        -o build/xschem -N ota_loop_tb.spice xschem/ota_loop_tb.sch

Note that xschem keeps only the last ``--tcl`` option, so both settings go into one.
The bench decks hold ``.lib cornerMOShv.lib mos_tt`` and ``.param vdd=3.3`` for runs
by hand. signoff drops the ``.lib`` line and the copy of ``ota``, and sets its own vdd,
models and temperature.

Results
-------

All figures in this table are from the schematic at IBIAS 10 uA, made from the
repository's root before the bias was raised.
The ``ota`` and ``ota_loop`` rows were made by ``signoff sim signoff/modulator.toml
BENCH --schematic --corner CORNER``, with ``--at vdiff=1,-1`` added for the swing row
(both signs give the same figures).

=============================================== ====== ====== =======
Figure                                          tt     ss_hot ff_cold
=============================================== ====== ====== =======
dc_gain_db                                      69.3   68.8   69.5
gbw_mhz                                         114.1  101.8  129.8
phase_margin_deg                                84.5   84.6   84.4
dc_gain_db at OUTP - OUTN = +/- 1 V             68.5   68.0   69.0
phase_margin_min_deg (hold_nonext)              66.1   66.5   65.3
cm_overshoot_pct                                0      0      0
AVDD current (uA)                               255.6  254.5  257.0
output common mode - VCM at rest (mV)           -0.1   -1.9   +2.6
output common mode - VCM at +/- 1 V (mV)        -0.1   -0.1   +13.5
smallest saturation margin at rest (V)          0.26   0.20   0.32
common-mode loop unity-gain frequency (MHz)     10.8   9.3    12.7
common-mode loop phase margin (degrees)         88.9   89.0   88.9
CM loop phase margin, hold_nonext (degrees)     75.9   76.0   75.9
=============================================== ====== ====== =======

The phase margins of the other load cases are 88.4 to 88.5 (int_next), 84.5 to 84.8
(int_nonext) and 85.5 to 85.7 degrees (hold_next), and every load case gives 0 % on
the kick.

The current, common-mode and margin rows come from ngspice runs of
``build/xschem/ota_tb.spice`` with ``op`` and prints added to its control block. They
run in ``build/ota`` beside a copy of the kit's ``.spiceinit``. For ss_hot, for
example::

    sed -e 's/mos_tt/mos_ss/' \
        -e 's/^\.control/.temp 85\n.control\nop\nprint -i(vdd) v(outp) v(outn)/' \
        ../xschem/ota_tb.spice > ota_ss_hot.spice
    ngspice -b ota_ss_hot.spice

The saturation margin is ``|vds| - vdss`` of each device, printed the same way as
``@n.x1.xm10.nsg13_hv_nmos[vds]``. The smallest one always belongs to the CMFB tails
MC5/MC6. At +/- 1 V it falls to 0.08 V at ss_hot, where the tail of the pair whose
output is high is squeezed by the rising common source. The next smallest margins are
the nmos cascode on the low output (0.24 V) and M10/M11 (0.36 V at ss_hot).

The common-mode loop rows come from a scratch deck that is not kept in the
repository. It uses a copy of ``ota`` in which the gates of MC1 and MC3 are taken out
to two extra ports, fed with the output voltages through 1 GH inductors and with the
AC test signal through 1 F capacitors, and the loop gain is minus the output common
mode over the test signal. The first two rows are for the ``ota_tb`` load with the
OTA inputs held at VCM through 1 F, as in the figures before the review. The
hold_nonext row also holds the inputs, which is the harder case. With the inputs left
floating as summing nodes (``cfb`` to the opposite input and 0.05 pF to VCM), as in
the integrator, that margin is 88.5 to 88.7 degrees. The DC loop gain is 52 to
55 dB.

At +/- 1.2 V the gain is still 67.2 dB at ss_hot, but the cascodes on the low and
high outputs then come within 0.15 to 0.2 V of the edge of saturation and the output
common mode sits 72 mV above VCM at ff_cold. The swing that the loop may use is
measured directly below.

Linear swing
~~~~~~~~~~~~

The linear swing is the differential output range over which the incremental gain
stays above 60 dB. ``python/kohma/swing.py`` sweeps the differential input of the
schematic OTA open loop (input common mode at VCM, output common mode left to the
CMFB, IBIAS 10 uA) from -10 mV to +10 mV in 4 uV steps, takes the gain between
neighbouring points, and follows it from the output's zero crossing outwards until
it falls below 60 dB on each side. The edge is placed by linear interpolation of the
gain against the output, and the swing is the smaller of the two sides. A sweep that
cannot be read, an output that does not cross zero, or an edge that lies outside the
sweep makes the script fail. The figures were made with::

    PDK=ihp-sg13g2 PYTHONPATH=python python3 -m kohma.swing --samples 40   # about 3 minutes on 6 jobs

======= =========== ============ ========= ===========================
Corner  Lowest (V)  Highest (V)  Swing (V) Output CM - VCM at 0 V (mV)
======= =========== ============ ========= ===========================
tt      -1.684      +1.684       1.684     -0.1
ss_hot  -1.691      +1.691       1.691     -1.9
ff_cold -1.489      +1.489       1.489     +2.7
======= =========== ============ ========= ===========================

ff_cold is the worst corner. At its edge the output common mode has risen about
0.22 V above VCM, because both CMFB pairs are fully steered there, so the high
output's pmos cascode leaves saturation first.

The ``--samples`` option repeats the sweep with the corner's mismatch library
(``mos_tt_mismatch`` and so on) for seeds 1 to 40. The output common-mode offset of
these samples is 29.6 to 29.8 mV rms, which agrees with the 29 mV of the forty
samples quoted above.

======= ============== ========== ========= ================== =========================
Corner  Mean swing (V) Sigma (mV) Least (V) Mean - 3 sigma (V) Output CM offset (mV rms)
======= ============== ========== ========= ================== =========================
tt      1.292          141.3      1.030     0.868              29.6
ss_hot  1.382          152.8      1.098     0.924              29.8
ff_cold 1.217          146.4      0.956     0.777              29.7
======= ============== ========== ========= ================== =========================

Mismatch costs far more swing than the offset itself. If a common-mode offset d
only moved both outputs, the swing would lose 2 d, a spread of about 59 mV. The
measured spread is 141 to 153 mV, and the mean falls by 0.3 to 0.4 V, because the
sink current error behind the offset also uses up part of the 20 uA that the CMFB
controls. The same shows when equal currents are pushed into both outputs
(``--cm-current``): at tt, +2 uA moves the output common mode by +43 mV and the swing
to 1.347 V, and -2 uA moves it by -43 mV and the swing to 1.107 V.

The loop design in doc/design.rst scales resonator 1 to 1.315 V, the swing at
ff_cold less 2 x 3 x 29 mV. At three sigma of mismatch that is not met, and neither
is the former +/- 1 V at ff_cold and tt.
The swing under mismatch is a figure that the OTA has to improve (a larger CMFB
share of the folding current or a better-matched fixed sink), and it stands in
tests/misses.md.

Extraction stand-in
~~~~~~~~~~~~~~~~~~~

Before the layout was redrawn, extraction was stood in for by 40 fF from every
internal node of ``ota`` to VSS and 20 fF on each output. The loop bench was run on that
netlist by hand, in ``build/ota`` beside the kit's ``.spiceinit``. For ff_cold::

    awk '/^XM/ { for (i = 2; i <= 5; i++) if ($i !~ /^(AVDD|VSS|INP|INN|OUTP|OUTN|VCM|IBIAS)$/) node[$i] = 1 }
         /^\.ends/ { for (n in node) print "Cx_" n, n, "VSS 40f"; print "Cx_OUTP OUTP VSS 20f"; print "Cx_OUTN OUTN VSS 20f" }
         { print }' ../xschem/ota.spice > ota_p40.spice
    sed -e '/^\* expanding/,$d' -e 's/mos_tt/mos_ff/' \
        -e 's/^\.control/.temp -40\n.include ota_p40.spice\n.control/' \
        ../xschem/ota_loop_tb.spice > loop_p40_ff_cold.spice
    echo .end >> loop_p40_ff_cold.spice
    ngspice -b loop_p40_ff_cold.spice

The common-mode loop rows use the loop-break copy above with the same capacitors.

=============================================== ====== ====== =======
Figure, with the stand-in                       tt     ss_hot ff_cold
=============================================== ====== ====== =======
phase_margin_min_deg (hold_nonext)              64.0   64.3   63.6
cm_overshoot_pct                                0      0      0
CM loop phase margin, hold_nonext, inputs held  65.3   65.4   65.5
CM loop phase margin, hold_nonext, floating     80.5   80.7   80.6
=============================================== ====== ====== =======

Note that the stand-in is lighter than the parasitics of the present layout. The
extracted layout of the circuit before the review lost about 7 degrees more
differential margin in the hold_nonext case than the stand-in did, and it kicked
harder (see the review below). Its folding nodes and CMB carry dummy fingers whose
junctions are extracted with large source areas. With +110 fF on FN and FP, +100 fF
on CMB and +60 fF on CTA and CTB (40 fF elsewhere) the new circuit still gives 56
degrees of differential margin at every corner, 54 degrees of common-mode margin with
the inputs held (71 floating) and a kick of about 5.5 % at ss_hot and ff_cold.

Review
------

The design review found this fault (C1): the common-mode loop was stable only while
the next stage's 0.5 pF sampling capacitor hung on the output. With only the feedback
capacitor into a small summing node, the loop crossed at 170 to 240 MHz with about 20
degrees of margin (10 degrees with the inputs held), a common-mode kick undershot by
60 to 71 % of its peak, and the differential margin in that phase was 44 to 48
degrees. The cause was the whole folding sink hanging on CMB, which gave the loop a
high unity-gain frequency and put the large gate capacitance of M10/M11 on its second
pole.

The sinks were split into a fixed part M10/M11 on the IBIAS diode and a CMFB part
M12/M13 that takes a fifth of the current, with MC7 mirroring 1:1. To keep the
differential margin in the unloaded phase, M8/M9 were shortened to L = 0.5 um and
M1/M2 narrowed to 48 um, and the lost gain was won back with M10/M11 and MB1/MB2 at
L = 3 um. The cell grew from 21 to 23 devices and its current fell by 5 uA. The
loop bench was run on the old circuit in the same way. The extracted rows come from
``signoff sim signoff/modulator.toml ota_loop --corner CORNER``, on the old layout
before and on the redrawn layout after:

=============================================== ===================== =====================
Figure, tt / ss_hot / ff_cold                   before                after
=============================================== ===================== =====================
cm_overshoot_pct, schematic                     64.8 / 60.1 / 71.3    0 / 0 / 0
cm_overshoot_pct, stand-in                      70.0 / 66.7 / 74.1    0 / 0 / 0
cm_overshoot_pct, extracted layout              86.7 / 83.9 / 90.5    2.36 / 2.32 / 2.21
phase_margin_min_deg, schematic                 46.3 / 47.8 / 44.0    66.1 / 66.5 / 65.3
phase_margin_min_deg, stand-in                  46.4 / 47.6 / 44.6    64.0 / 64.3 / 63.6
phase_margin_min_deg, extracted layout          39.1 / 39.8 / 38.0    56.4 / 56.4 / 56.3
CM loop margin, hold_nonext, held, schematic    10.4 / 11.3 / 9.4     75.9 / 76.0 / 75.9
CM loop margin, hold_nonext, held, stand-in     -0.7 / 0.3 / -1.7     65.3 / 65.4 / 65.5
CM loop margin, hold_nonext, floating, stand-in 12.1 / 13.1 / 11.1    80.5 / 80.7 / 80.6
dc_gain_db, schematic                           71.8 / 70.8 / 72.0    69.3 / 68.8 / 69.5
gbw_mhz, schematic                              123.3 / 109.3 / 140.9 114.1 / 101.8 / 129.8
=============================================== ===================== =====================

In every case the worst load is hold_nonext. Before the change the kick also undershot
by 36 to 39 % in int_nonext on the schematic.

Layout
------

The layout is drawn by ``layout/cells/ota.tcl`` from eleven generator cells (thirteen
instances). From the repository's root, ``make netlists build/mag/ota.mag`` writes
``build/mag/ota.mag`` and its subcells ``build/mag/ota_*.mag`` in about a second,
together with the schematic netlist that LVS compares against. The cell is 65.0 um
wide and 125.5 um tall, 8,157.5 um2 (0.008 mm2).

Floorplan
~~~~~~~~~

The cells sit in six rows with 3 um channels between them, from the CMFB at the bottom
to the tail mirror at the top. Every pair that sets the offset is one common-centroid
cell on the vertical centre line (x = 32.5 um), and the cascodes and CMFB pairs of the
two halves are placed as mirror images on either side of it. Cell sizes are in um.

=========== ====== ================================== =================================== ===============================
Row         y (um) Left                               Centre                              Right
=========== ====== ================================== =================================== ===============================
tail        109.5                                     MB3, M3 (ota_tail, 37.0 x 15.0)
sources     79.0   M6 (ota_cascode_p, 10.5 x 9.5)     M4, M5 (ota_source, 20.5 x 27.5)    M7 (mirrored)
input       60.5   M8 (ota_cascode_n, 9.0 x 8.5)      M1, M2 (ota_input, 15.5 x 15.5)     M9 (mirrored)
fixed sinks 46.0                                      M10, M11 (ota_sink, 57.0 x 11.5)
CMFB sinks  32.5   MC7 (ota_cm_diode, 7.5 x 5.0)      M12, M13 (ota_cm_sink, 8.5 x 10.5)  MB1, MB2 (ota_bias, 22.5 x 6.5)
CMFB        2.0    MC3, MC4 (ota_cm_pair, 9.5 x 11.5) MC5, MC6 (ota_cm_tail, 12.0 x 27.5) MC1, MC2 (mirrored)
=========== ====== ================================== =================================== ===============================

The two ratios that set the output common mode are drawn close together. MB1/MB2 sit
3 um under the fixed sinks, at the top of their row, and MC7 sits 3 um to the left of
M12/M13, which lie under the fixed sinks on the centre line. MB1/MB2 and MC7 are the
only cells off the symmetry. The CMFB pairs are aligned with the top of their tails,
so the corners below them stay empty.

Three choices keep the folding nodes light, and they were made after the first
extraction (see the end of this section):

* The fixed sinks are drawn with ``dummies 0``. Each of their rows starts and ends
  with the same device (M11 in the upper row, M10 in the lower), so both devices have
  two edge fingers out of 16. MB1 keeps its dummies, so the ratio of M10/M11 to MB1
  carries the edge effect of those two fingers. We expect it to be small at L = 3 um, but the
  extracted netlist holds no edge or stress parameters, so no bench shows it.
* FN takes the input pair's DA and the fixed sinks' DB, and FP the other two.
  M12/M13 keep DA on FN. With the diff_pair's source bus between its drain buses,
  this leaves the two folding nodes within 0.3 fF of each other.
* The nmos cascodes M8/M9 are joined drain for source. The generator's source bus,
  which carries the end dummies and four of the seven strips, goes to the output, and
  its drain bus to the folding node. LVS accepts the swap because the two terminals of
  a MOS device are interchangeable.

The dummies left on the sensitive nodes are two of the input pair and two of M12/M13
on each folding node, four of the CMFB pairs on CMB and two of the CMFB tails on each
of CTA and CTB.

Routing
~~~~~~~

Metal1 to Metal3 belong to the generator cells. Between cells we route only on
Metal4 (vertical) and Metal5 (horizontal), across the cells, and a via3 lands on a
generator bus wherever a net needs it. The helpers for this are in
``layout/lib/route.tcl`` (``kohma::trunk``, ``kohma::strap``, ``kohma::ring_stack``,
``kohma::ring_bridge``, ``kohma::pin_box`` and ``kohma::place_mirrored``).

The tail current runs on the centre line from the tail mirror down to the input pair,
and INP and INN rise 2 um either side of it to the top edge, over the source pair and
the tail mirror. FN and FP each have one 0.5 um trunk 3.5 um from the centre line
(x = 29.0 and 36.0 um), from the input pair's drains through the fixed sinks down to
M12/M13, with a Metal5 link at y = 74.0 um across to their nmos cascode. The outputs
stay in the side columns (x = 14.5 and 50.5 um), from the pmos cascodes down to the
gates of the CMFB pairs, and leave through the side edges, so no output runs over the
input pair.

CMB is a 0.5 um Metal5 strap at y = 30.5 um in the channel above the CMFB row. It runs
from the column of the left pair (x = 20.0 um), which also takes the drain and gate of
MC7, to that of the right pair (x = 45.0 um), and drops to the gates of M12/M13 at
x = 30.1 and 34.9 um. CTA and CTB are 5.5 um Metal5 links at y = 27.0 um from each
pair's source to its tail's drain. IBIAS enters on the right at y = 39.0 um and climbs
at x = 43.5 um from the drain of MB1 to the gate buses of M10/M11.

VBP runs on the right half only. It leaves the source pair at y = 91.5 um and comes
down at x = 42.0 um, between the input pair and M9, through the drain of MB2
to the gates of the CMFB tails at y = 14.5 um. It crosses no output. On the way it
crosses the FP link, the CMB strap and the VCM strap once each, and the IBIAS strap
crosses the OUTP column once. None of these crossings is larger than 0.25 um2.

AVDD enters through the 1.4 um Metal5 strap along the top edge. It reaches the tail
mirror through four 1.0 um columns (x = 16.0, 20.0, 45.0 and 49.0 um) and the tail
mirror and source pair through two more at x = 24.5 and 40.5 um. A 1.2 um strap under
the input pair joins those two to a 1.0 um line on the centre line, which continues
between the FN and FP trunks down to the CMFB tails. VSS enters through the 1.4 um
strap along the bottom edge, rises in two 1.2 um Metal4 columns at the side edges and
is spread by 1.2 um straps under the fixed sinks (y = 45.3 um) and under the nmos
cascodes (y = 66.8 um). Each tap ring reaches its supply either through a via stack
below its bottom side or through a Metal1 bridge to a neighbouring ring of its own
kind (the pmos cascodes to the source pair, the CMFB pairs to their tails, MC7 and
MB1/MB2 to M12/M13). M12/M13 tie their ring and their sources to the strap above
through one 0.5 um column on each side (x = 31.15 and 33.85 um).

Ports
~~~~~

Every port is labelled on metal that reaches an edge of the cell. The pins of INP and
INN are 0.4 um wide and those of the other signals are 0.5 um wide. INP and INN run
under the AVDD strap for their last 1.4 um, so the level above connects to them on
Metal4.

===== ====== ====== =========================================
Port  Layer  Edge   Position (um)
===== ====== ====== =========================================
AVDD  Metal5 top    strap from y = 124.1 to 125.5, full width
VSS   Metal5 bottom strap from y = 0 to 1.4, full width
INP   Metal4 top    x = 30.5
INN   Metal4 top    x = 34.5
OUTP  Metal5 right  y = 87.5
OUTN  Metal5 left   y = 87.5
VCM   Metal5 left   y = 21.0
IBIAS Metal5 right  y = 39.0
===== ====== ====== =========================================

Verification
~~~~~~~~~~~~

The cell was checked from the repository's root with::

    signoff run signoff/modulator.toml --only drc,lvs

===== ================================================================= ====
Check Result                                                            Time
===== ================================================================= ====
drc   PASS, no violation in the kit's KLayout deck                      12 s
lvs   PASS, 23 devices and 8 ports match, ports in the configured order 3 s
===== ================================================================= ====

The drc check ran without density and antenna rules. ``signoff extract
signoff/modulator.toml ota`` writes ``build/extracted/ota.spice`` with 186
transistors, which are the 148 fingers of the 23 devices and 38 dummies whose drain,
gate and source share one net. The simulation budget of the modulator has to count
these finger devices, not the 23 of the schematic.

The OTA is signed off on signoff's RC extraction (``parasitics = "rc"`` in
``signoff/modulator.toml``), which has the same devices as Magic's C extraction and
splits every net into pieces joined by its wire resistance (547 nodes in place of
17). The figures below were made from the repository's root by::

    signoff run signoff/modulator.toml

which simulates both benches at every corner. ``signoff sim signoff/modulator.toml
BENCH --corner CORNER`` prints the same figures for one bench and corner.

======================================= ===== ====== =======
Figure, RC extraction, IBIAS 13 uA      tt    ss_hot ff_cold
======================================= ===== ====== =======
phase_margin_min_deg (hold_nonext)      58.5  58.7   58.2
pm_deg_hold_next                        82.7  82.7   82.7
pm_deg_int_nonext                       81.4  81.4   81.4
pm_deg_int_next                         87.4  87.4   87.4
cm_overshoot_pct (hold_nonext)          1.41  1.17   1.34
dc_gain_db                              68.7  67.6   69.1
gbw_mhz                                 128.2 114.3  145.6
phase_margin_deg (ota_tb)               81.0  81.0   81.0
======================================= ===== ====== =======

The loop bench's figures come from ``signoff sim signoff/modulator.toml ota_loop`` and
the open-loop ones from ``signoff run signoff/modulator.toml --only spec``. At
10.25 uA the same benches gave 58.5 to 59.1 degrees, a kick of 1.38 to 1.50 %, 68.7
to 69.4 dB and 99.2 to 126.8 MHz, and the loop bench at 12 uA gave 58.3 to 58.8
degrees, so the margin falls slowly as the bias rises.

The other load cases give 0 % on the kick. Against the schematic at 10 uA, the layout
keeps the gain, costs about 4 % of the unity-gain frequency and takes about 7 degrees
of differential margin in hold_nonext, which leaves 3.5 to 4.0 degrees above the limit
of 55 degrees. The wire resistance accounts for about 1.1 degrees of that: with every
resistor of the RC netlist set to 1 mohm, a scratch copy of the hold_nonext case gave
60.0 degrees at tt and 59.8 at ff_cold.

On this machine, with other jobs sharing it, the loop bench took 10 to 13 minutes a
corner on the RC netlist at a load average of 10 to 16 on 8 cores, and up to 24
minutes when it was busier. The open-loop bench took 8 to 14 s. The loop bench holds eight copies of the OTA, and nearly all of its time
goes into the 30 ns transient, so it is given ``minutes = 30``.

Before the diff_pair change below, the loop bench on RC timed out in its transient
at the old limit of 10 minutes, after printing 54.55 degrees for hold_nonext at tt.
A scratch copy of the bench with only the hold_nonext case (AC only, about 10 s a
corner) on the same netlist gave the margin at every corner, which missed the row:

======================================= ===== ====== =======
Figure, RC extraction, before           tt    ss_hot ff_cold
======================================= ===== ====== =======
phase_margin_min_deg (hold_nonext)      54.6  54.7   54.3
======================================= ===== ====== =======

On Magic's C extraction of that layout the margin was 56.3 to 56.4 degrees, with a
common-mode kick of 2.21 to 2.36 % and the same DC gain.

Folding-node capacitance
~~~~~~~~~~~~~~~~~~~~~~~~

The first extraction of this floorplan, with dummies on the fixed sinks, FN on their
DA bus and the cascodes' source bus on the folding nodes, gave 49.9 degrees at
ff_cold in hold_nonext and a kick of 5.4 %. To find the cause, a scratch copy of the
loop bench with only the hold_nonext open-loop copy (about 2 s a run) was run on
edited copies of ``build/extracted/ota.spice``. Taking out every wiring capacitor on
FN and FP gave back 14 degrees, the 39 fF between FN and FP alone 6.5 degrees, and
the dummy devices on the two nodes 2.2 degrees. Nothing on CMB, CTA or CTB moved the
margin by more than 0.3 degrees.

================================== =========== =========== ===========
Wiring capacitance (fF), extracted first draw  second      S shield
================================== =========== =========== ===========
FN, total                          118.9       90.6        81.8
FP, total                          91.8        100.6       82.1
between FN and FP                  39.1        36.8        5.7
CMB                                37.2        37.2        37.3
CTA / CTB                          41.5 / 37.6 41.5 / 37.6 40.7 / 41.2
OUTP / OUTN                        30.1 / 29.7 32.3 / 31.9 32.3 / 31.9
================================== =========== =========== ===========

Most of this capacitance is inside the generator cells, not in the routing between
them. A diff_pair runs its S, DA and DB buses side by side across the full width of
the cell, once above and once below the rows, so DA and DB of the fixed sinks couple
by 23 fF, those of the input pair by 8.4 fF and those of M12/M13 by 4.5 fF. The routing
between cells adds about 7 fF to each folding node. The three choices above brought
the margin to 56.3 to 56.4 degrees on the C extraction (the "second" column), but only
54.3 to 54.7 on RC. Drawing the input pair without dummies as well gave another
0.7 degrees on the scratch bench, which we did not take, because the input pair sets
the offset and its short fingers are the most sensitive to a missing neighbour.

The diff_pair generator now runs its buses DA, S, DB outward from each row, so the
source bus (VSS for the fixed sinks, the tail for the input pair) lies between the two
drains. The coupling between FN and FP fell from 36.8 to 5.7 fF (the "S shield"
column, from ``signoff extract signoff/modulator.toml ota`` and a sum of the ``C``
lines of each net pair). Coupling between the two folding nodes counts twice in
differential mode, while the same capacitance to a quiet bus counts once, so the
margin rose by about 4.3 degrees on RC at no cost in current or area. The cell keeps
its size, because the buses only change places.
