Loop-filter OTA
===============

The ``ota`` cell is the fully differential amplifier of the four switched-capacitor
integrators. It is a folded cascode with a pmos input pair, a continuous-time
common-mode feedback (CMFB) made of two differential pairs, and its own bias, built
from a single current pushed into ``IBIAS``. The cell holds 21 sg13_hv devices and no
other element, so its bench has a true operating point with no clock, and every device
can be drawn by the diff_pair, mirror and mos_array generators. The schematic is
``xschem/ota.sch`` and the testbench is ``xschem/ota_tb.sch``.

Circuit
-------

The input pair M1/M2 takes 100 uA from the tail M3. Its drains are the folding nodes
FN and FP, where the nmos sinks M10/M11 pull 100 uA each. The 50 uA that the input
device does not supply flows up through the nmos cascodes M8/M9 to the outputs, which
are loaded from above by the pmos sources M4/M5 (50 uA each) through the pmos cascodes
M6/M7. A rising INP takes current out of FN, so more current flows through M8 and OUTN
falls, which makes OUTP - OUTN = A (INP - INN).

We chose a pmos input because the hv nmos has a far lower intrinsic gain than the hv
pmos (about 40 against 140 at L = 0.45 um), so the nmos side sets the gain and is
better used as the cascoded, long-channel half. The folding node then sits on an nmos
cascode, whose gm per capacitance is higher than a pmos cascode's, and the
non-dominant pole stays far above the unity-gain frequency (phase margin near 80
degrees).

The gates of both cascode pairs are tied to ``VCM``. An output then keeps its
cascodes in saturation from about one nmos threshold below VCM to one pmos threshold
(with body effect) above it, which is about 0.9 V to 2.5 V. The window holds the
+/- 0.5 V swing of each output with margin on both sides, and the choice saves a bias
branch of two devices. The threshold of the cascode devices moves by less than 30 mV over the three
corners, so the window barely moves either. The cascode gates draw no DC current, but
VCM must be a low-impedance reference, because the CMFB and the cascodes both hang
on it.

Common-mode feedback
~~~~~~~~~~~~~~~~~~~~

Pair A (MC1/MC2) compares OUTP with VCM and pair B (MC3/MC4) compares OUTN with VCM,
each with a 20 uA tail (MC5, MC6). The VCM-side drains are summed into the diode MC7,
which mirrors 1:5 into M10/M11. The output-side drains go to VSS. When the output
common mode rises, the VCM-side devices take more current, M10/M11 sink more and the
outputs come down. For a purely differential output the two pairs move in opposite
directions and their summed current stays constant, so the CMFB does not fight the
differential signal.

The pairs run at gm/Id of 4 to 5 (overdrive near 0.4 V) to widen their linear range.
Even so, at +/- 0.5 V per output they are well into steering, and the common-mode loop
gain falls there. The output common mode then drifts upwards by 40 to 55 mV at +/- 1 V
differential and by 80 to 150 mV at +/- 1.2 V. A larger overdrive would need more
headroom than the tails have, because MC5/MC6 already have the smallest saturation
margin in the cell.

The CMFB pole at CMB is set by MC7's gm against the gates of M10/M11, which is why
those devices stay at L = 1 um. At L = 2 um the gain rose by about 4 dB, but the
common-mode phase margin fell to 40 degrees.

Bias
~~~~

``IBIAS`` takes 10 uA into the diode MB1. MB2 copies it 1:1 into the pmos diode MB3,
which sets VBP for the tail M3 (x10), the sources M4/M5 (x5 each) and the CMFB tails
MC5/MC6 (x2 each). The nominal AVDD current is therefore 25 units of 10 uA, 250 uA.
The simulated current is 259 to 264 uA, because MB2's drain sits at VBP (2.5 V) while
MB1's sits at 0.9 V, so the copy runs about 4 % high. The current pushed into IBIAS
is not part of the AVDD figure.

Why these sizes
~~~~~~~~~~~~~~~

The unity-gain frequency is gm1 / (2 pi C) with C about 0.71 pF per side. M1/M2 run at
gm/Id of 10 to 12 with L = 0.45 um, which gives gm1 = 0.50 mS at ss_hot and 110 MHz.
Their gate capacitance is about 70 fF, which is part of the 0.11 pF that the bench
adds to the summing node. The gain is gm1 times the output resistance, and that is
limited on the nmos side by gm8 ro8 times ro10 in parallel with ro1. M8/M9 and M10/M11
therefore use L = 1 um. The pmos current sources use L = 1 um at gm/Id near 9, which
keeps their saturation voltage low and leaves headroom for the CMFB tails. MB1/MB2 use
L = 2 um so that their copy error stays small.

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
VCM   input     common-mode reference (1.65 V), also the cascode gate bias
IBIAS input     bias current, 10 uA pushed into the pin
===== ========= ===========================================================

Devices
-------

The w column is the total width as the kit's symbol means it, and wf is the width of
one finger. Every per-finger width is a multiple of 0.01 um and at least 0.5 um.

======== ===== ====== ====== === ======= =================================== ==========================
Device   Type  w (um) l (um) ng  wf (um) Role                                Generator cell
======== ===== ====== ====== === ======= =================================== ==========================
M1, M2   pmos  60     0.45   12  5       input pair, 50 uA each              diff_pair, fingers 12
M3       pmos  200    1.0    20  10      tail, 100 uA                        mirror with MB3, ratio 10
MB3      pmos  20     1.0    2   10      VBP diode, 10 uA                    reference of that mirror
M4, M5   pmos  100    1.0    10  10      top current sources, 50 uA each     diff_pair, fingers 10
M6       pmos  30     0.45   6   5       cascode of OUTN, gate on VCM        mos_array DAAAAAAD
M7       pmos  30     0.45   6   5       cascode of OUTP, gate on VCM        mos_array DAAAAAAD
M8       nmos  30     1.0    6   5       cascode of OUTN, gate on VCM        mos_array DAAAAAAD
M9       nmos  30     1.0    6   5       cascode of OUTP, gate on VCM        mos_array DAAAAAAD
M10, M11 nmos  15     1.0    10  1.5     folding sinks, 100 uA each          diff_pair, fingers 10
MC7      nmos  3      1.0    2   1.5     CMFB diode, 20 uA                   mos_array DAAD
MC1, MC2 pmos  4      1.0    2   2       CMFB pair A (OUTP against VCM)      diff_pair, fingers 2
MC3, MC4 pmos  4      1.0    2   2       CMFB pair B (OUTN against VCM)      diff_pair, fingers 2
MC5, MC6 pmos  40     1.0    4   10      CMFB tails, 20 uA each              diff_pair, fingers 4
MB1      nmos  4      2.0    2   2       IBIAS diode                         mirror with MB2, ratio 1
MB2      nmos  4      2.0    2   2       copy of IBIAS into MB3              output of that mirror
======== ===== ====== ====== === ======= =================================== ==========================

Each generator cell joins the sources of its devices, so the cascodes, whose sources
are separate nodes, are drawn as four single-device rows. The pairs that set the
offset (M1/M2, M4/M5, M10/M11) are common-centroid. M10/M11 and MC7 are in separate
cells, so their 1:5 ratio is only as good as the match between cells. This is
harmless because the CMFB absorbs the error, at the cost of a few millivolts of output
common mode. MB3 : M3 and MB1 : MB2 match the mirror generator exactly, with a
two-finger reference and 2 x ratio output fingers.

Testbench
---------

The bench drives the OTA open loop and loads each output as the integrator does during
its integrating phase. Each output carries the next stage's 0.5 pF sampling capacitor
(``cnext``) and the 0.25 pF integrating capacitor (``cfb``), whose far side sees 0.61 pF
to VCM (``csum``, the 0.5 pF sampling capacitor plus 0.11 pF for the OTA input and
wiring). That gives a feedback factor of 0.25 / 0.86 = 0.29 and about 0.71 pF per
side, including the cell's own drain capacitance.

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

The netlists are made from the repository's root with::

    xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' \
        -o build/xschem -N ota.spice xschem/ota.sch
    xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
        -o build/xschem -N ota_tb.spice xschem/ota_tb.sch

Note that xschem keeps only the last ``--tcl`` option, so both settings go into one.
The deck holds ``.lib cornerMOShv.lib mos_tt`` and ``.param vdd=3.3 vdiff=0`` for runs by
hand. signoff drops the ``.lib`` line and sets its own vdd, models and temperature.

Results
-------

All figures are from the schematic. The first four rows were made by
``signoff sim signoff/modulator.toml ota --schematic --corner CORNER``, with
``--at vdiff=1`` added for the swing row (``vdiff=-1`` gives the same figures).

=============================================== ====== ====== =======
Figure                                          tt     ss_hot ff_cold
=============================================== ====== ====== =======
dc_gain_db                                      71.8   70.8   72.0
gbw_mhz                                         123.3  109.3  140.9
phase_margin_deg                                79.3   79.7   78.7
dc_gain_db at OUTP - OUTN = +/- 1 V             71.0   69.7   72.5
AVDD current (uA)                               261.0  259.0  263.5
output common mode - VCM at rest (mV)           +14    +19    +10
output common mode - VCM at +/- 1 V (mV)        +40    +43    +54
smallest saturation margin at rest (V)          0.25   0.19   0.31
common-mode loop unity-gain frequency (MHz)     49.8   42.9   58.9
common-mode loop phase margin (degrees)         65.2   65.5   65.0
=============================================== ====== ====== =======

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
MC5/MC6. At +/- 1 V it falls to 0.07 V at ss_hot, where the tail of the pair whose
output is high is squeezed by the rising common source. The next smallest margins are
M10/M11 (0.34 V at ss_hot) and, at full swing, the cascodes on the low and high
outputs (0.30 V).

The common-mode loop was measured once on a copy of the bench in which the gates of
MC1 and MC3 were taken out to their own nodes, fed with the output voltages through
1 GH inductors and with the AC test signal through 1 F capacitors. Its DC loop gain is
65 to 68 dB.

Beyond +/- 1 V the gain holds above 60 dB up to about +/- 1.4 V (62.7 dB at ff_cold),
but the output common mode is then 0.16 to 0.24 V high and the high output reaches
the top of its window (2.55 V at tt). The modulator should therefore treat +/- 1 V as
the linear swing.

Layout
------

The layout is drawn by ``layout/cells/ota.tcl`` from ten generator cells (twelve
instances) and is built from the repository's root with ``make build/mag/ota.mag``,
which writes ``build/mag/ota.mag`` and its subcells ``build/mag/ota_*.mag`` in about a
second. The cell is 53.0 um wide and 113.0 um tall, 5,989 um2 (0.006 mm2).

Floorplan
~~~~~~~~~

The cells sit in five rows with 3 um channels between them, from the CMFB at the
bottom to the tail mirror at the top. Every pair that sets the offset is one
common-centroid cell on the vertical centre line (x = 26.5 um), and the cascodes and
CMFB pairs of the two halves are placed as mirror images on either side of it. Cell
sizes are in um.

======= ====== ====================== =================================== ============================================
Row     y (um) Left                   Centre                              Right
======= ====== ====================== =================================== ============================================
tail    97.0                          MB3, M3 (ota_tail, 37.0 x 15.0)
sources 66.5   M6 (ota_cascode_p)     M4, M5 (ota_source, 20.5 x 27.5)    M7 (mirrored)
input   46.0   M8 (ota_cascode_n)     M1, M2 (ota_input, 15.5 x 17.5)     M9 (mirrored)
sinks   32.5   MC7 (ota_cm_diode)     M10, M11 (ota_sink, 19.5 x 10.5)
CMFB    2.0    MC3, MC4 (ota_cm_pair) MC5, MC6 (ota_cm_tail, 12.0 x 27.5) MC1, MC2 (mirrored) over MB1, MB2 (ota_bias)
======= ====== ====================== =================================== ============================================

Note that the cascodes and MC7 have a dummy finger at each end, and that MB1/MB2 and
MC7 are the only cells off the symmetry. MC7 sits next to the sinks that it mirrors
into.

Routing
~~~~~~~

Metal1 to Metal3 belong to the generator cells. Between cells we route only on
Metal4 (vertical) and Metal5 (horizontal), across the cells, and a via3 lands on a
generator bus wherever a net needs it. The helpers for this are in
``layout/lib/route.tcl`` (``kohma::trunk``, ``kohma::strap``, ``kohma::ring_stack``,
``kohma::ring_bridge``, ``kohma::pin_box`` and ``kohma::place_mirrored``).

The tail current runs on the centre line from the tail mirror down to the input pair,
and INP and INN rise 2 um either side of it to the top edge. On their way they pass
over the source pair and the tail mirror, whose nodes are UN, UP, VBP, TAIL and AVDD.
FN and FP each have a trunk 3.5 um from the centre line, from the input pair's drains
down to the sinks, with a Metal5 link across to their nmos cascode. The outputs stay
in the side columns (x = 10 and 43 um) and leave through the side edges, so no output
runs over the input pair. VBP is the one net that breaks the symmetry. It comes down
the right side from the source pair to the CMFB tails and the bias mirror, and on the
way it crosses OUTP three times (the OUTP trunk, the OUTP pin strap and the drain bus
of M9), while the CMB strap crosses the OUTN trunk once. None of these crossings is
larger than 0.25 um2.

AVDD enters through the 1.4 um Metal5 strap along the top edge and runs down two
1.0 um Metal4 columns at x = 18.5 and 34.5 um to the sources of the tail mirror and
the source pair. A 1.2 um strap under the input pair joins the columns to a 1.0 um
line on the centre line, which continues down to the CMFB tails. VSS enters through
the 1.4 um strap along the bottom edge, rises in two 1.2 um Metal4 columns at the side
edges and is spread by 1.2 um straps under the sinks and under the nmos cascodes. Each
tap ring reaches its supply either through a via stack below its bottom side or
through a Metal1 bridge to a neighbouring ring of its own kind (the pmos cascodes to
the source pair, the CMFB pairs to their tails, MC7 to the sinks). The supply straps
and columns are 1.0 to 1.4 um wide for the cell's 0.26 mA. Only the short drops to the
sources of MC7 and the bias mirror and to the drains of MC1 and MC3, which carry 20 uA
or less each, are 0.5 um wide.

Ports
~~~~~

Every port is labelled on metal that reaches an edge of the cell. The pins of INP and
INN are 0.4 um wide and those of the other signals are 0.5 um wide. INP and INN run
under the AVDD strap for their last 1.4 um, so the level above connects to them on
Metal4.

===== ====== ====== =========================================
Port  Layer  Edge   Position (um)
===== ====== ====== =========================================
AVDD  Metal5 top    strap from y = 111.6 to 113.0, full width
VSS   Metal5 bottom strap from y = 0 to 1.4, full width
INP   Metal4 top    x = 24.5
INN   Metal4 top    x = 28.5
OUTP  Metal5 right  y = 75.0
OUTN  Metal5 left   y = 75.0
VCM   Metal5 left   y = 21.0
IBIAS Metal5 right  y = 4.5
===== ====== ====== =========================================

Verification
~~~~~~~~~~~~

The cell was checked from the repository's root with::

    signoff run signoff/modulator.toml --only drc,lvs

===== ================================================================= ====
Check Result                                                            Time
===== ================================================================= ====
drc   PASS, no violation in the kit's KLayout deck                      17 s
lvs   PASS, 21 devices and 8 ports match, ports in the configured order 3 s
===== ================================================================= ====

The drc check ran without density and antenna rules. ``signoff extract
signoff/modulator.toml ota`` writes ``build/extracted/ota.spice`` with 170
transistors, which are the 132 fingers of the 21 devices and 38 dummies whose drain,
gate and source share one net. The simulation budget of the modulator has to count
these finger devices, not the 21 of the schematic.

The bench was also run once on the extracted cell, with ``signoff sim
signoff/modulator.toml ota --corner CORNER``. Against the schematic, the layout keeps
the gain, costs about 4 % of the unity-gain frequency and lowers the phase margin by
about 6.5 degrees.

================ ===== ====== =======
Figure           tt    ss_hot ff_cold
================ ===== ====== =======
dc_gain_db       71.8  70.8   72.0
gbw_mhz          118.3 104.8  135.4
phase_margin_deg 72.8  72.9   72.5
================ ===== ====== =======
