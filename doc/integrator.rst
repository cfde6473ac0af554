Integrator cells
================

The four integrators of the modulator are the same stray-insensitive circuit with
bottom-plate sampling around the OTA. We draw it as two kinds of cell so that a
resonator can be put together from them. ``integrator_b`` holds the OTA and its two
feedback capacitors, and ``branch_b`` holds one differential sampling branch with
its switches. The sizes are those of resonator 1's B integrator (B1), where the
feedback capacitor Cfb1 is 10 units and the sampling capacitor Cb1 is 16 units of
the 4.03 um, 25.01 fF cap_cmim unit, so b1 = 1.6. The schematics are
``xschem/integrator_b.sch`` and ``xschem/branch_b.sch``, and the layouts are built by
``layout/cells/integrator_b.tcl`` and ``layout/cells/branch_b.tcl``.

Operation
---------

During the sampling phase (PS) the bottom plate of each sampling capacitor follows
its input and the top plate is held at VCM. The top-plate switch opens first, on
the early phase PSE, so the charge is fixed by the top plate alone and the input
switch's charge injection does not depend on the signal. During the transfer phase
(PT) the bottom plate goes to VCM and the top plate to the summing node, and the
charge moves onto the feedback capacitor. This is the wiring of a non-inverting
branch in ``python/kohma/scloop.py``.

Each feedback capacitor runs from an output to the opposite summing node, because
the OTA gives OUTP - OUTN = A (INP - INN). Charge taken from SUMP therefore moves
OUTN, and a branch adds with a positive sign when its SUMP is wired to the
integrator's SUMN and its SUMN to SUMP. The settling testbench is wired that way,
so OUTP follows INP. A subtracting branch is wired straight through.

=========== ======================= ======================================
Phase       Bottom plate            Top plate
=========== ======================= ======================================
PS          VINP or VINN            VCM, released 1 ns early (PSE)
gap         open                    open
PT          VCM                     summing node
=========== ======================= ======================================

The phases must not overlap, and the testbench keeps 2 ns between them. Both
capacitors put the top plate (TopMetal1) on the summing node and the bottom plate
(Metal5, the larger parasitic to the substrate) on a driven node.

Switches
~~~~~~~~

The bottom plate follows an input that swings 0.5 V either side of VCM (1.65 V).
An 8 um hv nmos has several kohm at 2.15 V at ss_hot, so the input switch is a
transmission gate. The other three switches only ever pass nodes near VCM and are
nmos. We kept the summing-node switch as an nmos because the schematic run met
the target with it, which saves a pmos and the PTB clock per side. All switches are
8 um wide (4 fingers of 2 um) at l = 0.45 um, which is 20 um per pF of Cb1,
somewhat above design.py's 16 um per pF.

Ports
-----

``integrator_b``:

===== ========= ==========================================================
Port  Direction Function
===== ========= ==========================================================
AVDD  supply    3.3 V analog supply
VSS   supply    ground, substrate and the dummy capacitor units
VCM   input     common-mode reference, 1.65 V
IBIAS input     OTA bias, 13 uA pushed into the pin
SUMP  inout     summing node at the OTA's INP
SUMN  inout     summing node at the OTA's INN
OUTP  output    positive output, feedback capacitor to SUMN
OUTN  output    negative output, feedback capacitor to SUMP
===== ========= ==========================================================

``branch_b``:

===== ========= ==========================================================
Port  Direction Function
===== ========= ==========================================================
VINP  input     positive input, sampled on the bottom plate
VINN  input     negative input
SUMP  inout     top plate of the VINP capacitor during PT
SUMN  inout     top plate of the VINN capacitor during PT
VCM   input     common-mode reference
VSS   supply    ground, nmos bodies and the dummy units
AVDD  supply    pmos bodies of the input gates
PS    input     sampling phase, high to sample
PSE   input     early sampling phase for the top-plate switches
PT    input     transfer phase
PSB   input     complement of PS, for the pmos of the input gates
===== ========= ==========================================================

There is no PTB port, because no switch of the branch is a pmos on the transfer
side. The clocks swing from VSS to AVDD.

Devices
-------

========== ============= ====================== ========================================
Cell       Device        Size                   Role
========== ============= ====================== ========================================
integrator x1            ota cell, 23 devices   amplifier (doc/ota.rst)
integrator CFP, CFN      cap_cmim, 10 x 4.03 um feedback, OUTP to SUMN and OUTN to SUMP
branch     CSP, CSN      cap_cmim, 16 x 4.03 um sampling capacitors
branch     MINP/MIPP,    nmos and pmos,         input transmission gates, on PS and PSB
           MINN/MIPN     8 um, 4 fingers
branch     MBVP, MBVN    nmos 8 um, 4 fingers   bottom plate to VCM on PT
branch     MTVP, MTVN    nmos 8 um, 4 fingers   top plate to VCM on PSE
branch     MTSP, MTSN    nmos 8 um, 4 fingers   top plate to the summing node on PT
========== ============= ====================== ========================================

``integrator_b`` holds 23 MOS devices and two capacitors, and ``branch_b`` holds 10 MOS
devices and two capacitors. The testbench adds 6 MOS devices for the next stage's
switches.

Floorplan
---------

``integrator_b`` is 120 um x 129.5 um. The ota cell is placed as a subcell with
4 um channels on its left, on its right and above it. The feedback array (cap_array
with groups 10 and 10 and one ring of dummy units, 47 um x 69 um) sits at the top
right, level with the top of the OTA. OUTP leaves the OTA on Metal5 into the right
channel and reaches the array's B0 column on Metal2. OUTN goes up the left channel
on Metal4 and across the top channel on Metal2. The OTA's input tracks go on up through the
top channel, where they drop to Metal2 and run to the T0 and T1 columns.

========= ====== ===========================
Port      Layer  Edge
========= ====== ===========================
AVDD      Metal5 left, the OTA's rail
VSS       Metal5 left and bottom, the OTA's rail
VCM       Metal5 left
IBIAS     Metal5 right, below the array
SUMP      Metal4 top
SUMN      Metal4 top
OUTP      Metal4 bottom, right channel
OUTN      Metal5 left
========= ====== ===========================

``branch_b`` is 63.5 um x 94.5 um. The sampling array (groups 16 and 16, 52.5 um x
94.5 um) is on the right, and the eight switch cells are stacked in one column on
its left, from the bottom: the two summing-node switches, the two top-plate VCM
switches, the two bottom-plate VCM switches and the two transmission gates. Each
switch's plate side runs on Metal2 to its capacitor column. Seven Metal4 trunks
cross the column (VSS, VCM, PT, PSE, PS, AVDD, PSB) and end at the top edge as
ports. VINP, VINN, SUMP and SUMN are the switches' own Metal3 buses, drawn out to
the left edge. Each switch ring is tied to its trunk by its own via stack, and a
Metal2 rail along the bottom ties the array's dummies to VSS.

Both cells pass drc and lvs:

.. code-block:: sh

    make build/mag/integrator_b.mag build/mag/branch_b.mag
    signoff run CONFIG --only drc,lvs     # CONFIG lists both cells

Settling
--------

``xschem/integrator_settling_tb.sch`` is a branch_b feeding an integrator_b. Each
output drives the next stage's 0.5 pF sampling capacitor through an 8 um
transmission gate during PT, and that capacitor is reset to VCM during PS. Each
summing node carries 40 fF (``cwire``) and a 1 Gohm resistor to VCM for the
operating point. The cells' own wiring is in their extraction, so the 40 fF stands
in for what the resonator adds between the cells: the routing to the other branches
and their switches. The clocks and inputs are ideal sources:

======== ========= ============ ===================================================
Signal   Rises     Falls        Notes
======== ========= ============ ===================================================
PS       97.5 ns   47.5 ns      every 100 ns, high at the start
PSE      97.5 ns   46.5 ns      1 ns before PS
PT       50 ns     95 ns        the third transfer, from 250 ns, is held to the end;
                                it drives the next stage's gate
PTE      50 ns     93.29 ns     the branch's transfer switches; 43 ns above 79 % of
                                vdd, where they turn off
PSB, PTB                        complements of PS and PT
======== ========= ============ ===================================================

Edges take 0.5 ns. The differential input sits at ``vcm``, and steps by ``vfirst``
(-1.14 V) in the second clock and by ``vsecond`` (+1.14 V) in the third. The second
transfer takes the output to about -1.84 V, and the third one brings it back to 0,
a step a little larger than B1's largest step at -6 dBFS (1.826 V in
``python3 -m kohma.design``, after resonator 1 was scaled to the OTA's swing). The
clocks stop once the third transfer has started, because the transfer is held so
that the output settles fully. The deck prints the error of the differential output
at 293.4 ns, where PTE would end the third transfer, against its value at 490 ns, as
a fraction of the output's move in that transfer. The transfer switches act on the
early phase, as in the resonators (doc/resonator.rst), and the row
clock_transfer_window holds the clock generator to the same 43 ns. The OTA runs at 13 uA, the bias that the design
gives resonator 1 (doc/design.rst, Supply).

The reference was taken at 1150 ns before. On the extracted cells at IBIAS 10 uA,
the value at 490 ns differs from the one at 1150 ns by 0.002 % of the step at tt
and by less than 0.0001 % at ss_hot, so the transient now ends at 500 ns and costs
less than half as much.

Sign-off
~~~~~~~~

The deck is the ``integrator_settling`` bench of ``signoff/modulator.toml``, and the
row ``integrator_settling`` (at most 0.1 %, cell integrator_b) holds it at tt, ss_hot
and ff_cold. integrator_b, branch_b and the ota cell inside integrator_b are signed
off on signoff's RC extraction (``parasitics = "rc"``). signoff replaces the deck's
model lines and subcircuits with its own, and sets the temperature, so the deck
carries no ``.temp`` line (a deck with one fails the row at ss_hot and ff_cold).
At ff_cold the operating point of the RC netlists found no solution with ngspice's
default gmin, so the deck sets ``gmin=1e-15``, which moved the figure at ss_hot by
less than 0.1 % of itself.

=========================== ======== ======== ========
Figure, RC extraction       tt       ss_hot   ff_cold
=========================== ======== ======== ========
settling_error_pct          0.017    0.056    0.0057
=========================== ======== ======== ========

These were made from the repository's root by ``signoff run signoff/modulator.toml
--only spec``, with IBIAS at 13 uA and B1's largest step, read 45 ns into the
transfer on the old timing. Read at the end of the 43 ns window, ss_hot gives
0.071 % (``signoff sim signoff/modulator.toml integrator_settling --corner ss_hot``). With the former 1 V input
step (0.8 V at the output) at 10.25 uA, the least bias that met the row then, the same
run gave 0.033, 0.094 and 0.0069 %. B1's largest step at 10.25 uA misses the row at
ss_hot (0.113 %, a scratch copy of the deck run with ``signoff sim``), and at 13 uA
meets it (0.055 %), which agrees with the design's choice of 13 uA for resonator 1.
The bench took about 8 minutes (471 to 486 s) a corner on a machine shared with other
jobs (load average 11 to 16 on 8 cores), against about 24 minutes with the old
1160 ns transient. ``signoff sim signoff/modulator.toml integrator_settling --corner
ss_hot`` prints one corner.

Summing-node capacitance and bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the extracted cells the settling is set by the capacitance on the summing side,
which lowers the feedback factor. cap_array now keeps 0.9 um between a top-plate bus
or column and its neighbours (0.3 um before), which made branch_b 63.5 um x 94.5 um
and integrator_b 120 um x 129.5 um. The capacitances below are sums of the ``C``
lines of each net in ``build/extracted/NAME.spice``, written by ``signoff extract
signoff/modulator.toml integrator_b branch_b``:

===================== ============ ============ ============
Net                   shields only 0.9 um gaps  1.5 um gaps
===================== ============ ============ ============
branch TOPP           83.5 fF      59.8 fF      56.7 fF
branch TOPN           116.4 fF     67.0 fF      59.7 fF
integrator SUMP       100.1 fF     66.6 fF      61.4 fF
integrator SUMN       78.6 fF      62.4 fF      60.2 fF
===================== ============ ============ ============

The error at ss_hot was then measured against IBIAS with scratch copies of the deck:
the branch_b, integrator_b and ota subcircuits were cut and the RC netlists from
``signoff extract`` included, the corner set to ``mos_ss``, ``cap_wcs`` and 85 C, and
the deck run with ``ngspice -b`` beside the kit's ``.spiceinit``. These runs took the
reference at 480 ns, except the first one at 10 uA, which ran to 1160 ns as the
deck did then (0.048 % at tt).

=========== ============ ============ ============
IBIAS (uA)  shields only 0.9 um gaps  1.5 um gaps
=========== ============ ============ ============
10          0.138 %      0.103 %      0.107 %
10.25       not run      0.094 %      not run
10.5        0.116 %      0.086 %      not run
11          0.098 %      not run      not run
11.5        0.082 %      not run      not run
12          0.070 %      not run      not run
=========== ============ ============ ============

The "shields only" column already has the OTA with its folding nodes shielded
(doc/ota.rst). The 0.9 um gaps bring the error at 10 uA close to the target, and we
keep them. Wider gaps took off another 9 fF a side, but the error grew, and the
branch grew by 11 um in height, so we did not take them. We did not find why the
wider gaps settle slower. The least bias that meets the row with the 0.9 um gaps is
10.25 uA, which is 2.5 % more current in every OTA (about 261 uA instead of 255 uA
at tt on the RC netlist). At 10.5 uA the error would be 0.086 %, for 267 uA.

Earlier figures
~~~~~~~~~~~~~~~

Before the bench was signed off, it was run by hand on Magic's C extraction with the
reference at 1150 ns, with the corner lines edited for ss_hot and the ``ibias``
parameter set for 13 uA:

======================== ======= =========== ========== =========== ===========
Run                      Corner  IBIAS (uA)  Schematic  Extracted,  Extracted
                                                        old arrays
======================== ======= =========== ========== =========== ===========
1 V step                 ss_hot  10          0.019 %    0.217 %     0.148 %
1 V step                 tt      10          0.005 %    0.098 %     0.051 %
1 V step                 ss_hot  13          0.006 %    0.092 %     0.058 %
B1 largest step, 1.34 V  ss_hot  10          0.036 %    not run     not run
======================== ======= =========== ========== =========== ===========

The "old arrays" column was taken before cap_array shielded its per-group
buses (see the cap_array section of doc/generators.rst).

The last row sets ``vfirst`` to -0.419 V and ``vsecond`` to 0.839 V, which steps the
output from -0.67 V to +0.67 V, the step of design.py's B1 case. That case gave
0.116 % with design.py's own deck (nmos switches without an early phase, load not
reset), so the transmission gate and the early phase bring the schematic well
inside the 0.1 % target.

The extracted cells still miss the target at ss_hot (0.148 % against 0.1 %)
and meet it at tt. Most of the summing-side capacitance sits inside the
capacitor arrays, which we found by also extracting ``integrator_b_caps`` and
``branch_b_caps`` on their own (Magic ``extract all`` and ``ext2spice`` with
``cthresh 0``). Before the buses were shielded, the plate buses of the two
sides ran next to each other at 0.3 um in every channel and on the left edge,
and the array alone accounted for nearly all of the cross-coupling:

======================== ============= ============= ============= =============
Net pair                 Cell, before  Array, before Cell, after   Array, after
======================== ============= ============= ============= =============
branch TOPN, BOTP        53.0 fF       52.9 fF       1.0 fF        1.0 fF
branch TOPP, TOPN        16.0 fF       15.9 fF       7.0 fF        6.9 fF
integrator SUMP, OUTP    30.5 fF       30.5 fF       0.7 fF        0.7 fF
integrator SUMP, SUMN    23.6 fF       12.8 fF       16.0 fF       5.3 fF
======================== ============= ============= ============= =============

The wrong-sign paths are gone, but the total on each summing node fell much
less, because the shields turn the old cross-coupling into capacitance to
``DUM`` (VSS). A branch top plate then carried 83 fF (TOPP) and 116 fF (TOPN),
against 106 fF and 153 fF before, and the integrator's summing nodes carried
100 fF (SUMP) and 79 fF (SUMN), against 119 fF and 90 fF. TOPN's 86 fF to
``DUM`` in the array was the largest single term. Most of it came from the
top-plate buses and columns, each between two grounded lines 0.3 um away, which
is why they now keep 0.9 um (see above). The other 11 fF
between SUMP and SUMN in the integrator lies outside the array, in the OTA and
its input tracks. With IBIAS at 13 uA the extracted cells meet 0.1 % at
ss_hot (0.058 %).

The figures were taken with::

    make layouts netlists
    signoff extract CONFIG integrator_b branch_b   # writes build/extracted/NAME.spice

with a configuration that lists the two cells, by summing the ``C`` lines of
each net pair in the extracted netlists.
