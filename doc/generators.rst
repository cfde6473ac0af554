Layout generators
=================

The ``kohma`` Tcl package draws matched MOS structures for the IHP SG13G2
3.3 V devices (``sg13_hv_nmos``, ``sg13_hv_pmos``) straight from Magic's own
layers. It runs inside Magic with the kit's ``ihp-sg13g2.magicrc`` and lives in
``layout/lib``. Every generator also writes the netlist it means to draw, from
the same parameters but through separate code, and that netlist is the LVS
reference of the cell.

How a cell is drawn
-------------------

Fingers sit side by side on one shared diffusion, with their gates vertical.
Each strip of diffusion between two gates has a column of contacts and a
Metal1 strap, and a Metal2 riser takes it up to a horizontal Metal3 bus above
the row. Below the row every device has its own Metal1 gate track, which picks
up the poly contacts of that device's fingers, and a Metal2 stub at the end of
the row connects the track to the device's gate bus on Metal3 further down.
A strip between two different devices is always the common source, so a
pattern such as ``ABBA`` works while ``ABA`` does not.

Dummies (``D`` in a pattern) sit at the row ends. A dummy's gate is tied to
the strip it stands on, so its drain, gate and source share one net and draw
no current. The sign-off LVS drops such devices, and the netlists leave them
out.

A closed tap ring on Metal1 surrounds the devices and is the body port ``B``:
a ptap ring in the substrate for nmos, an ntap ring for pmos with an n-well
over the ring and everything inside it. The whole cell, taps included, uses
thick-oxide layers, so the thick-gate-oxide marker is one piece.

Inside a cell Metal1, Metal2 and Metal3 are used. Metal4 and Metal5 are free
over every cell.

Pins
----

In a mos_array, diff_pair or mirror cell every gate, drain and source port is
a Metal3 bus, 0.26 um wide, running across the full width of the cell. Bus
centres lie on a 0.5 um grid measured from the cell's lower-left corner, and
the cell's box (``FIXED_BBOX``) is a whole number of grid steps in both
directions, with its lower-left corner at the origin. Every bus is at least
one grid step inside the top and bottom of the box. The body ``B`` is
labelled on the bottom side of the tap ring.

Because the buses reach both edges of the box, two cells placed edge to edge
would short their buses. Leave a routing channel between cells.

Minimum sizes
-------------

.. list-table::
   :header-rows: 1

   * - quantity
     - sg13_hv_nmos
     - sg13_hv_pmos
   * - w per finger
     - 0.15 um
     - 0.15 um
   * - l
     - 0.45 um (Gat.a3)
     - 0.40 um (Gat.a4)

Both w and l must lie on the 0.005 um grid. Fingers narrower than 0.30 um get
wider diffusion under their contacts (a dogbone), with the contacts moved
0.03 um further from the gate.

Generators
----------

Each generator follows the convention of the kit's own Magic device generator.
``kohma::NAME_defaults`` returns the parameter dictionary, ``NAME_check``
checks it and returns it completed, and ``NAME_draw`` draws into the edit cell.
Required parameters have an empty default. A missing or unknown parameter, a
size below the minimum, an unknown device type, a finger count that the
layout cannot take, or an empty ring box stops ``NAME_check`` with an error
that names the parameter. ``kohma::make`` runs the check before it creates the
cell and deletes the cell again if drawing fails part way, so a failure leaves
nothing behind.

mos_array
~~~~~~~~~

One row of fingers in the order of a pattern. All its devices share one
source, so a cascode or any other device in series goes in a cell of its own.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - ``type``
     - ``nmos`` or ``pmos``
   * - ``w``
     - width of one finger, um
   * - ``l``
     - channel length, um
   * - ``pattern``
     - one letter per finger, ``D`` for a dummy (only at the ends), any other
       capital letter for a device, for example ``DABBAD``

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - net
   * - ``DX``, ``GX``
     - Metal3
     - drain and gate of device X, for each letter in alphabetical order
   * - ``S``
     - Metal3
     - common source
   * - ``B``
     - Metal1
     - body, the tap ring

The source bus is nearest the row, the drain buses follow above it in letter
order, and the gate buses lie below the row.

diff_pair
~~~~~~~~~

A common-centroid pair in two rows, ``ABBA...`` above and ``BAAB...`` below,
with their gate sides facing each other. The gate buses run between the rows,
the source and drain buses above the upper row, and a second set below the
lower row is joined to them at both ends (``DA`` on the left, ``DB`` on the
right, ``S`` on both). The lower row has its gate tracks in the opposite order,
so each device has one track near its fingers and one farther away.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - ``type``, ``w``, ``l``
     - as for mos_array
   * - ``fingers``
     - fingers per device, even, at least 2
   * - ``dummies``
     - dummies at each row end, default 1

Ports, in order: ``DA GA DB GB S B`` (drain and gate of each device, common
source on Metal3, body on Metal1).

mirror
~~~~~~

A 1:N mirror in one row. The reference ``A`` has two fingers in the middle and
the output ``B`` has ``2 N`` fingers, half on each side, so both share one
centroid. A 1:4 mirror is ``DBBBBAABBBBD``.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - ``type``, ``w``, ``l``
     - as for mos_array
   * - ``ratio``
     - N, an integer of at least 1
   * - ``dummies``
     - dummies at each end, default 1
   * - ``diode``
     - 1 (default) ties the common gate to the reference drain, 0 brings it
       out as port ``G``

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - net
   * - ``G``
     - Metal3
     - common gate, only with ``diode 0``
   * - ``DA``
     - Metal3
     - reference drain (and gate with ``diode 1``)
   * - ``DB``
     - Metal3
     - output drain
   * - ``S``
     - Metal3
     - common source
   * - ``B``
     - Metal1
     - body, the tap ring

guard_ring
~~~~~~~~~~

A closed tap ring on Metal1 whose inner edge is the given box. Contacts run
all the way round, corners included. Unlike the other generators it draws at
the box's own coordinates, so a cell script can ring instances it has already
placed.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - ``box``
     - inner edge ``{x1 y1 x2 y2}``, um
   * - ``kind``
     - ``ptap`` (substrate) or ``ntap`` (with an n-well over the ring and the
       box, 0.62 um beyond the ring)
   * - ``width``
     - width of the ring's diffusion, default 0.36 um, at least 0.30 um
   * - ``net``
     - port name, default ``B``

A ptap ring must stay 0.62 um from any n-well (NW.f1).

Using the generators
--------------------

In an interactive Magic session started with the kit's magicrc:

.. code-block:: tcl

   lappend auto_path /path/to/kohma/layout/lib
   package require kohma
   set pair {type nmos w 2.0 l 0.5 fingers 4}
   kohma::make diff_pair inpair $pair
   kohma::write_netlist inpair diff_pair $pair .
   kohma::pins inpair

``kohma::pins`` lists each port as ``{name layer x1 y1 x2 y2}`` in internal
units (5 nm) of the cell, and ``kohma::cell_size`` gives the box in um.

A cell script one level up places built cells with ``kohma::place CELL X Y``
(lower-left corner, um) and routes between their buses with Metal2 in the
channels and Metal3 along the bus lines, or with Metal4 across the cells.
``kohma::export_pins`` draws a placed cell's buses out to given x limits and
makes them ports of the parent. ``layout/cells/prim_ring_pmos.tcl`` does this
for a pmos array inside a ptap guard ring.

Building and testing
--------------------

Each cell has its own script ``layout/cells/NAME.tcl``. From the repository
root, with ``PDK=ihp-sg13g2`` and ``PDK_ROOT=/opt/pdk``:

.. code-block:: sh

   CELL=diff_pair_ref magic -dnull -noconsole \
       -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
       layout/build_cell.tcl

writes ``build/mag/diff_pair_ref.mag`` and ``build/spice/diff_pair_ref.spice``.
The driver fixes Magic's random seed and exits with status 1 on any Tcl error.

The tests run inside Magic and exit non-zero on any failure:

.. code-block:: sh

   magic -dnull -noconsole \
       -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
       tests/tcl/all.tcl

They cover every refused parameter (with a check that no cell is left), a
failure forced half way through drawing, a wrong technology (``nokit``), the
netlists against hand-written ones, and for good parameters the ports against
the netlist, Magic's own rules and the pin grid.

Sweep
-----

``signoff/primitives.toml`` lists the sweep below and the two reference
instances. After building every cell, it was checked with

.. code-block:: sh

   signoff run signoff/primitives.toml --only drc,lvs

and every cell passed both drc (the kit's KLayout deck) and lvs. Building the
15 cells took 8 s and the check 14 s.

.. list-table::
   :header-rows: 1

   * - cell
     - generator
     - parameters
     - size (um)
   * - prim_array_n_min
     - mos_array
     - nmos, w 0.15, l 0.45, DABBAD
     - 7.5 x 5.5
   * - prim_array_p_min
     - mos_array
     - pmos, w 0.15, l 0.40, DABBAD
     - 9.0 x 5.5
   * - prim_array_n_4f
     - mos_array
     - nmos, w 2.0, l 1.0, DABBAABBAD
     - 16.0 x 6.5
   * - prim_array_p_4f
     - mos_array
     - pmos, w 2.0, l 1.0, DABBAABBAD
     - 17.5 x 7.0
   * - prim_pair_n_2f
     - diff_pair
     - nmos, w 0.15, l 0.45, 2 fingers
     - 6.5 x 9.0
   * - prim_pair_p_2f
     - diff_pair
     - pmos, w 0.15, l 0.40, 2 fingers
     - 7.0 x 9.0
   * - prim_pair_n_4f
     - diff_pair
     - nmos, w 2.0, l 1.0, 4 fingers
     - 11.0 x 11.5
   * - prim_pair_p_4f
     - diff_pair
     - pmos, w 2.0, l 1.0, 4 fingers
     - 12.0 x 11.5
   * - prim_mirror_n_1to2
     - mirror
     - nmos, w 0.15, l 0.45, 1:2
     - 9.5 x 5.0
   * - prim_mirror_p_1to2
     - mirror
     - pmos, w 0.15, l 0.40, 1:2
     - 10.5 x 5.5
   * - prim_mirror_n_1to4
     - mirror
     - nmos, w 2.0, l 1.0, 1:4, gate as a port
     - 19.0 x 6.5
   * - prim_mirror_p_1to4
     - mirror
     - pmos, w 2.0, l 1.0, 1:4
     - 20.5 x 7.0
   * - prim_ring_pmos
     - guard_ring
     - ptap ring 1 um around a pmos mos_array (w 1.0, l 0.5, DABBAD)
     - 11.7 x 8.7
   * - diff_pair_ref
     - diff_pair
     - nmos, w 2.0, l 0.5, 4 fingers
     - 8.0 x 11.5
   * - mirror_ref
     - mirror
     - nmos, w 1.0, l 1.0, 1:4
     - 19.0 x 5.5

The specification rows of the primitives (pair_offset, mirror_ratio,
cap_ratio) have no benches yet, so a whole ``signoff run`` of this
configuration fails on spec.
