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

The script layout/cells/trim_array.tcl builds the two generated cells and
places them:

* ``trim_array_caps``: cap_array with unit 1.145, groups ``{1 2 4 8 16 31}``
  and ``common top``, one ring of dummy units, 43.5 x 65.5 um. Its core is
  9 x 7 units with one spare slot, and the ring makes it 11 x 9.
* ``trim_array_switch``: switch, nmos, w 1.0, l 0.45, one finger, 4.5 x 4.5 um,
  placed ten times in one column left of the array, on a 6.5 um pitch from the
  bottom. Bit n's BP switch comes first and its VCM switch above it.

MID is the array's shared top plate, a TopMetal1 sheet over the core (rows of
unit squares joined side by side and one link per channel near the right
edge). It never leaves TopMetal1, so the cell draws nothing for it. The
bottom plates reach the left edge on Metal4 buses with a grounded ``DUM``
line between every two groups, and the Metal3 port columns are interleaved
the same way (``B0``, shield, ``B1``, ... ``B5``, ``DUM``).

Each switch's ``A`` bus runs right on Metal3, drops to Metal2 and crosses to
the array's port column ``Bn``. The ``B`` buses of the BP switches and of the
VCM switches are picked up by two Metal4 trunks over the switch column, which
run to the top edge as ports ``BP`` and ``VCM``. The gate buses run left to the
cell's left edge as ``CODEn`` and ``CODEBn``. ``TOP`` is column ``B5``, drawn
up to the top edge. A Metal1 bar joins the left sides of the switches' ptap
rings and a Metal2 rail along the bottom ties them to the array's ``DUM``
column and is the ``VSS`` port on the left edge.

The cell is 51.0 x 66.0 um (3366 um2). The height is set by the switch column,
0.5 um above the last switch. Build it with::

    make build/mag/trim_array.mag

Checks
------

The schematic is netlisted with::

    xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1' \
        -o build/xschem -N trim_array.spice xschem/trim_array.sch

With the cell in a configuration of its own (the ``[library]`` of
signoff/modulator.toml and one ``[[cell]]`` for trim_array),
``signoff run CONFIG --only drc,lvs`` gave::

    PASS  lvs          2 of 2 items passed, 2 s
    PASS  drc          1 of 1 items passed, 11 s
    figures: trim_array.area_um2=3366

The attenuator was checked by an AC run at 1 MHz at tt (mos_tt, cap_typ).
``BP`` carries the AC source on 1.65 V, ``VCM`` and ``TOP`` are held at 1.65 V,
and the capacitance is the magnitude of the imaginary part of the current
into ``TOP`` over 2 pi f. MID has no DC path, so the deck sets
``.option rshunt=1e12``. The extracted netlist comes from
``signoff extract CONFIG trim_array`` (build/extracted/trim_array.spice).

==== ========= ============== ============== ================
Code Hand (fF) Schematic (fF) Extracted (fF) Extracted / code
==== ========= ============== ============== ================
0    0.000     0.000          0.000          -
1    1.075     1.075          1.250          1.250
2    2.150     2.150          2.750          1.375
4    4.300     4.299          5.351          1.338
8    8.600     8.599          9.608          1.201
15   16.125    16.123         18.960         1.264
16   17.200    17.198         21.687         1.355
31   33.325    33.321         40.647         1.311
==== ========= ============== ============== ================

The extracted cell is now monotonic over these codes, and the mean step is
1.311 fF against 1.075 fF (+22 %). The step per code spreads from 1.201 fF
(code 8) to 1.375 fF (code 2), and the carry from 15 to 16 is 2.727 fF, that
is 2.5 hand steps. Before the shared top the cell read 6.970 fF at code 1 and
fell from 45.954 fF to 43.587 fF between codes 15 and 16.

The couplings below are the sums of the C lines between each pair of nets in
build/extracted/trim_array.spice:

===================================== ==============================
Extracted coupling                    fF
===================================== ==============================
MID to P0, P1, P2, P3, P4             0.28, 0.52, 1.08, 2.20, 4.35
MID to TOP (in parallel with Cser)    8.20
MID to VSS                            13.51
TOP to P0, P1, P2, P3, P4             0.14, 0.54, 0.92, 0.73, 3.94
===================================== ==============================

MID to Pn and to TOP is now 0.27 fF a unit in every group, so it scales the
units and leaves the ratios alone. What still bends the step is the direct
coupling from ``TOP`` to the bottom plates, which adds in full to a group
that is switched to ``BP`` (3.94 fF on group 4 against the 4.5 fF excess at
code 16). The buses are shielded, so we expect it to sit between neighbouring
Metal5 plates, 0.3 um apart in the interleaved core, but the extraction does
not tell the two apart. MID to VSS, 13.5 fF, is down from 35.5 fF and is
still well above the design guidance of 1 fF on MID.
