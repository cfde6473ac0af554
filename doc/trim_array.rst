Trim array
==========

``trim_array`` is one side of a resonator's trim branch, and the resonator
places it twice, for its p and n halves. It contains a 5-bit binary array of
2.150 fF ``cap_cmim`` units (1.145 um squares in groups of 1, 2, 4, 8 and 16)
and a series capacitor Cser of 31 of the same units. The top plates of all six
groups join at the internal node MID, and Cser's bottom plate is the branch's
top-plate node ``TOP``. Each group's bottom plate is switched to ``BP`` when its
code bit is 1 and to ``VCM`` when it is 0, so Cser always sees the whole array
of 31 units and the branch adds exactly code x 2.150 / 2 fF between ``BP`` and
``TOP`` (see Trim in design.rst).

The code is static during a run and ``BP`` stays within about 0.5 V of VCM, so
every switch is a small hv nmos with a 3.3 V gate.

Ports
-----

======== ========= ===================================================
Port     Direction Function
======== ========= ===================================================
BP       inout     the branch's bottom-plate node, which the bit-set groups follow
TOP      inout     the branch's top-plate node, Cser's bottom plate
VCM      inout     common-mode voltage for the bit-clear groups
VSS      inout     substrate, switch bodies and dummy units
CODE0-4  in        code bits, high to switch group n to BP
CODEB0-4 in        complements of CODE0-4, made one level up
======== ========= ===================================================

The order above is the order of the schematic (xschem/trim_array.sch) and of
the layout's ports.

Devices
-------

============ ======================= ======================================
Instance     Device                  Connection
============ ======================= ======================================
C0 to C4     cap_cmim 1.145 x 1.145, top MID, bottom Pn
             m = 1, 2, 4, 8, 16
CS           cap_cmim 1.145 x 1.145, top MID, bottom TOP
             m = 31
MB0 to MB4   sg13_hv_nmos w 1 l 0.45 Pn to BP, gate CODEn
MV0 to MV4   sg13_hv_nmos w 1 l 0.45 Pn to VCM, gate CODEBn
============ ======================= ======================================

Cser has its top plate on MID and its bottom plate on ``TOP``, so Cser's
bottom-plate parasitic lands on ``TOP``, where the integrator's stray-insensitive
switching makes it harmless, and MID carries top plates only. The ``cap_cmim``
lines are written as the cap_array netlister writes them (top plate first,
``w`` and ``l`` of one unit, ``m`` for the count).

Layout
------

The script layout/cells/trim_array.tcl builds three generated cells and
places them:

* ``trim_array_caps``: cap_array with unit 1.145, groups ``{1 2 4 8 16}`` and
  ``common top``, one ring of dummy units, 36.0 x 51.5 um. Its core is 7 x 5
  units with four spare slots, and the ring makes it 9 x 7.
* ``trim_array_series``: cap_array with unit 1.145, group ``{31}`` and
  ``common top``, the same grid, 31.0 x 38.0 um. This is Cser.
* ``trim_array_switch``: switch, nmos, w 1.0, l 0.45, one finger, 4.5 x 4.5 um,
  placed ten times in one column left of the array, on a 6.5 um pitch from the
  bottom. Bit n's BP switch comes first and its VCM switch above it.

Cser sits in its own array to the right of the binary one, so the two dummy
rings (on ``VSS``) lie between every bit plate and every ``TOP`` plate. In the
first layout the 31 Cser units shared one grid with the bit groups, and the
Metal5 bottom plates of neighbouring units coupled ``TOP`` straight to the bit
plates (3.94 fF from ``P4`` alone). Such a bypass adds to a bit's weight in
full, while the same capacitance in the array counts half, so the steps at the
binary carries went uneven (see the figures below).

MID is the top plate of both arrays, a TopMetal1 sheet over each core (rows of
unit squares joined side by side and one link per channel near the right
edge). The two sheets are joined by one TopMetal2 strap, 2 um wide and 35 um
long, with a TopVia2 on the last square of each array's top core row. The
series array is placed level with the binary one at these squares, so the
strap is straight. It crosses the binary array's spare corner and dummy ring,
the gap, and the series array's own columns and top row, and passes over no
bit plate. A TopVia2 is 1.9 um wide where the square is 1.64 um, so the via is
set flush with the square's right edge (a spare dummy square lies at minimum
TopMetal1 spacing on that side) and overhangs it on the left, up and down.

In each array the bottom plates reach the left edge on Metal4 buses with a
grounded ``DUM`` line between every two groups, and the Metal3 port columns are
interleaved the same way (``B0``, shield, ``B1``, ... ``B4``, ``DUM``). Each
switch's ``A`` bus runs right on Metal3, drops to Metal2 and crosses to the
binary array's port column ``Bn``. The array is 51.5 um tall and the switch
column 66 um, so the columns of the upper switches are carried up on Metal3
above the array. The ``B`` buses of the BP switches and of the VCM switches are
picked up by two Metal4 trunks over the switch column, which run to the top
edge as ports ``BP`` and ``VCM``. The gate buses run left to the cell's left
edge as ``CODEn`` and ``CODEBn``. ``TOP`` is the series array's column ``B0``,
drawn up to the top edge. A Metal1 bar joins the left sides of the switches'
ptap rings, and a Metal2 rail along the bottom ties them to the ``DUM`` columns
of both arrays and is the ``VSS`` port on the left edge.

The cell is 76.5 x 66.0 um (5049 um2, against 3366 um2 for the first layout).
The height is set by the switch column, 0.5 um above the last switch. Build it
with::

    make build/mag/trim_array.mag

Checks
------

The schematic is netlisted with::

    xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' \
        -o build/xschem -N trim_array.spice xschem/trim_array.sch

With the cell in a configuration of its own (the ``[library]`` and corners of
signoff/modulator.toml and one ``[[cell]]`` for trim_array),
``signoff run CONFIG --only drc,lvs`` gave::

    PASS  lvs          2 of 2 items passed, 3 s
    PASS  drc          1 of 1 items passed, 18 s
    figures: trim_array.area_um2=5049

The fault ``trim_msb_open`` (tests/faults/trim_msb_open.patch) leaves out the
Metal2 crossings of both bit-4 switches, so the 16-unit group is open in the
layout only. ``signoff run signoff/modulator.toml --only faults`` reports it
caught by lvs.

Steps
-----

The ``trim_array`` bench of signoff/modulator.toml (python/kohma/trim_array_bench.py)
runs one ngspice deck on the extracted cell. ``BP`` carries the AC source on
1.65 V, ``VCM`` and ``TOP`` are held at 1.65 V, and the deck sets the code
sources, runs an AC at 1 MHz and prints the imaginary part of the current into
``TOP`` over 2 pi f for each of the 32 codes in turn. MID has no DC path, so
the deck sets ``.option rshunt=1e12``. The bench prints the mean step (code 31
less code 0, over 31), the smallest and largest step between neighbouring
codes over the mean, and the mean over the step that python/kohma/capacitors.py gives for the
drawn attenuator at the same corner (half a unit, with the unit from the MIM
area and perimeter densities). Three rows hold these figures at every corner:

==================== ===================================== ==============
Row                  Figure                                Limit
==================== ===================================== ==============
trim_array_min_step  trim_array.min_step_ratio             at least 0.8
trim_array_max_step  trim_array.max_step_ratio             at most 1.25
trim_array_mean_step trim_array.mean_step_ratio            0.9 to 1.1
==================== ===================================== ==============

``signoff sim signoff/modulator.toml trim_array --corner CORNER`` gave, for
tt, ss_hot and ff_cold:

=============== ====== ====== =======
Figure          tt     ss_hot ff_cold
=============== ====== ====== =======
design step, fF 1.0749 1.1732 0.9765
mean step, fF   1.0782 1.1757 0.9809
mean / design   1.0031 1.0021 1.0045
min step / mean 0.9339 0.9388 0.9280
max step / mean 1.1065 1.0984 1.1160
=============== ====== ====== =======

A whole ``signoff run signoff/modulator.toml`` ended ``SIGNOFF OPEN`` with the
three rows met at every corner and only the pending rows open.

The step between neighbouring codes, in fF, from the same runs:

========= ===== ====== =======
Codes     tt    ss_hot ff_cold
========= ===== ====== =======
0 to 1    1.075 1.173  0.978
1 to 2    1.065 1.162  0.968
2 to 3    1.075 1.173  0.978
3 to 4    1.076 1.174  0.979
4 to 5    1.075 1.173  0.978
5 to 6    1.065 1.162  0.968
6 to 7    1.075 1.173  0.978
7 to 8    1.193 1.291  1.095
8 to 9    1.075 1.173  0.978
9 to 10   1.065 1.162  0.968
10 to 11  1.075 1.173  0.978
11 to 12  1.076 1.174  0.979
12 to 13  1.075 1.173  0.978
13 to 14  1.065 1.162  0.968
14 to 15  1.075 1.173  0.978
15 to 16  1.007 1.104  0.910
16 to 17  1.075 1.173  0.978
17 to 18  1.065 1.162  0.968
18 to 19  1.075 1.173  0.978
19 to 20  1.076 1.174  0.979
20 to 21  1.075 1.173  0.978
21 to 22  1.065 1.162  0.968
22 to 23  1.075 1.173  0.978
23 to 24  1.193 1.291  1.095
24 to 25  1.076 1.173  0.978
25 to 26  1.065 1.162  0.968
26 to 27  1.075 1.173  0.978
27 to 28  1.076 1.174  0.979
28 to 29  1.075 1.173  0.978
29 to 30  1.065 1.162  0.968
30 to 31  1.075 1.173  0.978
========= ===== ====== =======

The steps repeat with the low bits, as they should when every group keeps its
own weight. What is left is in the top-plate coupling: MID couples about
0.27 fF to each unit's bottom plate (the TopMetal1 square over the Metal5
plate around the MIM), but the units of group 3 average 0.29 fF. The coupling
per unit is highest next to the TopMetal1 channel links near the right edge,
and which of group 3's units carry the excess has not been traced. It carries the
step from 7 to 8 (and 23 to 24) to 1.10 to 1.12 of the mean and the one from
15 to 16  to 0.93 to 0.94.

The first layout, with Cser in the same grid, read at tt a mean step of
1.311 fF (1.22 of design), a smallest step of 0.196 of the mean (0.257 fF, 7
to 8 and 23 to 24) and a largest of 2.08 (15 to 16).

The couplings below are the sums of the C lines between each pair of nets in
build/extracted/trim_array.spice (``signoff extract signoff/modulator.toml
trim_array``), with the first layout's figures for comparison:

===================================== ============================ ============================
Extracted coupling                    fF                           first layout, fF
===================================== ============================ ============================
MID to P0, P1, P2, P3, P4             0.27, 0.51, 1.05, 2.35, 4.29 0.28, 0.52, 1.08, 2.20, 4.35
MID to TOP (in parallel with Cser)    8.15                         8.20
MID to VSS                            18.23                        13.51
TOP to P0, P1, P2, P3, P4             0, 0, 0, 0.003, 0.007        0.14, 0.54, 0.92, 0.73, 3.94
===================================== ============================ ============================

MID to VSS went up, to 18.2 fF: 8.3 fF from the binary array (TopMetal1 over the
grounded Metal4 bus lines and the substrate), 7.0 fF from the series array and
2.9 fF from the TopMetal2 strap. It is still well above the design guidance of
1 fF on MID. It scales every step alike, so it moves only the mean. The
TopMetal1-to-plate coupling above makes each unit and Cser about 12 % larger
than the cap_cmim model, which alone would put the mean step 11 to 14 % above
design, and the 18 fF on MID brings it back to within 0.5 %. A smaller MID
therefore needs the mean row's expected step to include the TopMetal1 coupling
first.
