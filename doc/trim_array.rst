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

* ``trim_array_caps``: cap_array with unit 1.145 and groups ``{1 2 4 8 16 31}``,
  one ring of dummy units, 44.0 x 69.0 um. Its core is 9 x 7 units with one
  spare slot, and the ring makes it 11 x 9.
* ``trim_array_switch``: switch, nmos, w 1.0, l 0.45, one finger, 4.5 x 4.5 um,
  placed ten times in one column left of the array, on a 6.5 um pitch from the
  bottom. Bit n's BP switch comes first and its VCM switch above it.

Each switch's ``A`` bus runs right on Metal3, drops to Metal2 and crosses to
the array's port column ``Bn``. The ``B`` buses of the BP switches and of the
VCM switches are picked up by two Metal4 trunks over the switch column, which
run to the top edge as ports ``BP`` and ``VCM``. The gate buses run left to the
cell's left edge as ``CODEn`` and ``CODEBn``. MID is a Metal2 strap across the
array's columns ``T0`` to ``T5``, and ``TOP`` is column ``B5``, drawn up to the
top edge. A Metal1 bar joins the left sides of the switches' ptap rings and a
Metal2 rail along the bottom ties them to the array's ``DUM`` column and is the
``VSS`` port on the left edge.

The cell is 51.5 x 69.0 um (3553.5 um2). Build it with::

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
    PASS  drc          1 of 1 items passed, 12 s

The attenuator was checked by an AC run at 1 MHz at tt (mos_tt, cap_typ).
``BP`` carries the AC source on 1.65 V, ``VCM`` and ``TOP`` are held at 1.65 V,
and the capacitance is the imaginary part of the current into ``TOP`` over
2 pi f. MID has no DC path, so the deck sets ``.option rshunt=1e12``. The
extracted netlist comes from ``signoff extract CONFIG trim_array``
(build/extracted/trim_array.spice).

==== ========= ============== ==============
Code Hand (fF) Schematic (fF) Extracted (fF)
==== ========= ============== ==============
0    0.000     0.000          0.016
1    1.075     1.075          6.970
15   16.125    16.123         45.954
16   17.200    17.198         43.587
31   33.325    33.321         89.525
==== ========= ============== ==============

The schematic gives the hand value, 1.075 fF a step, within 0.01 %. The
extracted cell does not. Note that it is not even monotonic (code 16 lies below
code 15). The cap_array generator routes every plate through Metal4 buses 0.3 um
apart in the channels between unit rows and Metal3 columns 0.6 um apart down
the left edge, and with 2.15 fF units that wiring couples far more than the
units themselves:

===================================== ==============
Extracted coupling                    fF
===================================== ==============
MID to P0, P1, P2, P3, P4             21.7, 29.0, 38.0, 32.3, 84.8
MID to TOP (in parallel with Cser)    56.8
MID to VSS, VCM and the gates         35.5
TOP to P4                             9.5
===================================== ==============

These figures reproduce the extracted column by hand. At code 1, group 0 is
2.15 + 21.7 fF, Cser is 66.65 + 56.8 fF and the array with its coupling is
272 fF, which with 35.5 fF on MID gives 6.84 fF plus 0.13 fF from TOP to P0.
The design guidance of 1 fF on MID (step -0.74 %) is exceeded by a factor
of about 35 to ground alone.

The cell is therefore correct in drc and lvs but not usable as a trim until
MID leaves the channel buses. The cap_array generator needs a shared top plate
that joins the units on TopMetal1 over the core, with no Metal4 bus or Metal3
column for it, and the bottom-plate buses of group 4 and Cser need a shield or
distance between them.
