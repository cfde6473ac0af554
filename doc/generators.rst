Layout generators
=================

The ``kohma`` Tcl package draws matched MOS structures for the IHP SG13G2
3.3 V devices (``sg13_hv_nmos``, ``sg13_hv_pmos``), switches and ``cap_cmim``
arrays straight from Magic's own layers. It runs inside Magic with the kit's
``ihp-sg13g2.magicrc`` and lives in ``layout/lib``. Every generator also writes
the netlist it means to draw, from the same parameters but through separate
code, and that netlist is the LVS reference of the cell.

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

Inside a MOS cell Metal1, Metal2 and Metal3 are used, and Metal4 and Metal5
are free over it. A cap_array uses every layer from Metal3 to TopMetal1.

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

Both w and l must lie on the 0.005 um grid. The smallest ``cap_cmim`` unit is
1.145 um square, which meets both the MIM width (MIM.a, 1.14 um) and the MIM
area (MIM.f, 1.30 um2) on that grid. Fingers narrower than 0.30 um get
wider diffusion under their contacts (a dogbone), with the contacts moved
0.03 um further from the gate.

Generators
----------

Each generator is a Magic device generator of library ``kohma``, written to
the convention of Magic's toolkit (``toolkit.tcl``) and the kit's own
generators. For a generator NAME the package has these procedures:

.. list-table::
   :header-rows: 1

   * - procedure
     - what it does
   * - ``kohma::NAME_defaults``
     - returns the parameter dictionary with its defaults
   * - ``kohma::NAME_convert``
     - turns SPICE instance parameters into NAME's own (lengths such as
       ``2u`` or ``500n`` into um, ``w`` as the total of ``nf`` or ``ng``
       fingers, ``m 1`` dropped)
   * - ``kohma::NAME_dialog``
     - fills Magic's parameter window, one field for each parameter
   * - ``kohma::NAME_check``
     - checks the dictionary and returns it completed
   * - ``kohma::NAME_draw``
     - draws into the edit cell

Required parameters have an empty default. A missing or unknown parameter, a
size below the minimum, an unknown device type, a finger count that the layout
cannot take, or an empty ring box stops ``NAME_check`` with an error that
names the generator, the parameter and the limit it breaks. The kit's
generators clamp a bad value instead, and Magic's ``gencell_create`` and
``gencell_change`` expect that. They print a failed check and draw anyway,
which would leave an empty instance and report the error twice. The package
therefore puts an enter trace on ``magic::gencell_create``,
``magic::gencell_change`` and ``magic::gencell_makecell`` that runs the check
of a ``kohma`` generator first, and its error stops them before they touch the
layout. Every route then gives one error and leaves no instance or cell
behind.

The layout rules live in ``layout/lib/rules.tcl``, one table in um. The kit's
rules are there under their own names (``Cnt.a``, ``Gat.a3``, ``MIM.c``,
``TM1.a`` and so on), and the generators' own dimensions follow, several of
them built from the kit's rules. ``kohma::rule NAME`` converts a value to
internal units, and ``kohma::rule_um NAME`` returns it in um.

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

Outward from each row the buses are ``DA``, ``S`` and ``DB``, so the source bus
shields the two drains from each other. With the drains side by side, the fixed
sinks of the OTA coupled its two folding nodes by 23 fF, which counts twice in
differential mode and cost several degrees of phase margin (doc/ota.rst).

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

cap_array
~~~~~~~~~

Unit ``cap_cmim`` capacitors in a grid, ringed by dummy units. A unit is a
square of Magic's ``mimcc`` layer (the MIM with its Vmim cuts) on its own
Metal5 bottom plate, 0.6 um larger on every side, with TopMetal1 over it as
the top plate. Both plates drop to Metal4 buses in the channel between unit
rows: the top plate through a TopVia1 above the unit, the bottom plate through
a Metal5 tab below it. A Metal3 column per net on the left edge joins that
net's buses in every channel and is the port.

The buses of different nets are never neighbours, because two Metal4 lines
0.3 um apart across a 50 um array couple several fF per channel. Each channel
carries the top-plate buses low, next to the row below whose top plates drop
into it, then the ``DUM`` bus, then the bottom-plate buses, next to the row
above. A ``DUM`` shield line separates any two other buses, so no plate stub
crosses a bus of the other side. Every plate bus ends at its last drop, a
shield ends with the shorter of its two neighbours, and only the ``DUM`` bus
runs the full width. On the left edge the Metal3 columns are ``T0``, a ``DUM``
shield, ``B0``, a shield, ``T1`` and so on, with the ``DUM`` port last, and the
shield columns join it through the ``DUM`` lines. With ``common bottom`` (the
trim primitive) the buses are left in the plain port order without shields.
A top-plate bus or column keeps 0.9 um to its neighbours instead of 0.3 um,
because a top plate is a summing node in the integrators, where every fF of
parasitic capacitance slows the settling. In the sampling branch of
doc/integrator.rst this took the two top plates from 83 and 116 fF to 60 and
67 fF.

The placement rule works on the core grid, which is near square and odd in
both directions when any group has an odd size. Every slot is paired with its
reflection through the grid centre, and the pairs are dealt out from the
centre outward, each to the group with the largest share of its pairs still
to place. A group of even size therefore has its centroid exactly on the
array's centroid. The first odd group takes the centre slot, and any further
odd group takes one half of the next free pair, so its centroid is off by
less than one pitch. Slots left over and the dummy ring are dummies, with
both plates tied to ``DUM`` (LVS drops them as shorted).

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - ``unit``
     - side of the square unit, um, at least the MIM minimum of
       `Minimum sizes`_
   * - ``groups``
     - list of group sizes in units, for example ``{1 2 4 8 16}``
   * - ``dummies``
     - rings of dummy units, default 1
   * - ``common``
     - empty (default) for a port per plate of every group, ``bottom`` for
       one bottom plate ``B`` shared by every group, or ``top`` for one top
       plate ``T`` shared by every group

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - net
   * - ``T0``, ``T1``, ...
     - Metal3
     - top plate of each group
   * - ``B0``, ``B1``, ...
     - Metal3
     - bottom plate of each group (``B`` alone with ``common bottom``)
   * - ``T``
     - TopMetal1
     - shared top plate with ``common top``, after the ``B`` ports
   * - ``DUM``
     - Metal3
     - both plates of every dummy unit, to be tied to a rail

The ports are vertical lines 0.3 um wide on a 0.6 um pitch (1.2 um beside a
top-plate column) along the left edge, running the full height of the cell, in
the order of the table with the shield columns between them. The netlist has one ``cap_cmim`` line per group with ``m`` set to its unit count,
top plate first. With 4.03 um units a unit is 25 fF, and with 1.145 um units
(the trim array) it is 2.15 fF.

.. code-block:: tcl

   kohma::make trim cap_array {unit 1.145 groups {1 2 4 8 16} common bottom}

With ``common top`` the shared top plate never goes down to the buses. The
TopMetal1 squares of neighbouring units in a row are joined into a strip, and
the strips are joined by one TopMetal1 link per channel, placed in the
rightmost column where both rows hold a unit. The sheet covers the core only.
Spare core slots and the dummy ring keep their own squares and drop to
``DUM`` as before. The port ``T`` is the square of the last unit in the top
core row, so a cell that needs the node lower must bring its own via stack.

In this mode a channel carries the ``DUM`` bus lowest and the bottom-plate
buses above it, shielded as above, so only the ``DUM`` bus runs under the
channel links. The Metal3 columns are ``B0``, a ``DUM`` shield, ``B1`` and so
on, with the ``DUM`` port last.

.. code-block:: tcl

   kohma::make caps cap_array {unit 1.145 groups {1 2 4 8 16 31} common top}

The parameters are checked before anything is drawn. Any other value of
``common`` is refused, ``{top bottom}`` among them, and so is a placement in
which spare slots would split the shared top into parts.

switch
~~~~~~

An nmos pass device, or a transmission gate with an nmos and a pmos in
parallel. Each device is one row of fingers with a dummy at each end, and
its strips alternate between side ``A`` (drain) and side ``B`` (source). In
a transmission gate the pmos row is flipped above the nmos row, so both rows
rise to the same ``A`` and ``B`` buses between them. The nmos row has a ptap
ring and the pmos row an ntap ring with its own n-well, kept NW.f1 from the
ptap ring, as for guard_ring.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
   * - ``type``
     - ``nmos`` or ``tgate``
   * - ``w``, ``l``
     - width of one finger and channel length of both devices, um, as for
       mos_array with the nmos minimum
   * - ``fingers``
     - fingers per device, default 2

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - net
   * - ``A``, ``B``
     - Metal3
     - the two sides of the switch
   * - ``G``
     - Metal3
     - nmos gate, below the nmos row
   * - ``GB``
     - Metal3
     - pmos gate, above the pmos row (tgate only)
   * - ``BN``
     - Metal1
     - nmos body, the bottom side of the ptap ring
   * - ``BP``
     - Metal1
     - pmos body, the top side of the ntap ring (tgate only)

The buses follow the pin grid rules of the other MOS generators.

.. code-block:: tcl

   kohma::make sample switch {type tgate w 2.0 l 0.45 fingers 4}

Using the generators
--------------------

In an interactive Magic session started with the kit's magicrc, the package
is loaded and a generator is placed with Magic's own ``magic::gencell``, with
the instance name and the parameters as key and value pairs:

.. code-block:: tcl

   lappend auto_path /path/to/kohma/layout/lib
   package require kohma
   magic::gencell kohma::diff_pair pair type nmos w 2.0 l 0.5 fingers 4

Magic names the new cell after the generator and a hash of the parameters
(``diff_pair_A2UZNA``) and gives it the properties ``library`` (``kohma``),
``gencell`` (the generator) and ``parameters`` (the checked dictionary). The
same call with an existing instance name and some parameters redraws it, and
the rest keep their values:

.. code-block:: tcl

   magic::gencell kohma::mirror mirror ratio 3

With a layout window, ``kohma::add_menu .layout1`` adds a KOHMA menu of the six
generators beside the kit's Devices menu, and a placed cell is edited in
Magic's parameter window like a kit device (select it and press Ctrl-P). The
menu and the window have not been tried here, because this machine has no
display. The hooks that they call (``NAME_dialog``, ``gencell_create`` and
``gencell_change`` with the guard) are run by the tests. Note that Magic's
``gencell_change`` loses the instance name when a cell with the new parameters
exists already, and the instance is then named after that cell.

``layout/examples/gencell_demo.tcl`` places every generator this way, changes
a parameter and tries a bad one:

.. code-block:: sh

   magic -dnull -noconsole \
       -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
       layout/examples/gencell_demo.tcl

It printed::

   pair: diff_pair_A2UZNA kohma::diff_pair type nmos w 2.0 l 0.5 fingers 4 dummies 1
   mirror: mirror_KPMEGC kohma::mirror type pmos w 1.0 l 1.0 ratio 2 dummies 1 diode 1
   array: mos_array_GKJ5KA kohma::mos_array type nmos w 0.5 l 0.45 pattern DABBAD
   switch: switch_5KGVK3 kohma::switch type tgate w 1.0 l 0.45 fingers 2
   ring: guard_ring_L9AZDU kohma::guard_ring box {0 0 4 3} kind ptap width 0.36 net B
   caps: cap_array_KUE8KU kohma::cap_array unit 2.0 groups {1 2} dummies 1 common {}
   mirror: mirror_KFMEGC kohma::mirror type pmos w 1.0 l 1.0 ratio 3 dummies 1 diode 1
   refused: diff_pair: fingers must be even for the two-row common centroid, got 3
   instance bad: none

Cell scripts use three procedures that take their arguments in one order,
the cell name first, then the generator and its parameters:

.. list-table::
   :header-rows: 1

   * - procedure
     - what it does
   * - ``kohma::make CELL GENERATOR PARAMETERS``
     - checks the parameters, then draws a new cell CELL with the gencell
       properties above, and deletes it again if drawing fails
   * - ``kohma::write_netlist CELL GENERATOR PARAMETERS ?DIRECTORY?``
     - writes the intended netlist ``CELL.spice`` into DIRECTORY (default
       ``build/spice``)
   * - ``kohma::build CELL GENERATOR PARAMETERS ?ROOT?``
     - makes the cell, saves it as ``ROOT/mag/CELL.mag`` and writes its
       netlist into ``ROOT/spice`` (ROOT defaults to ``build``); a primitive's
       cell script is this one call

For example:

.. code-block:: tcl

   set pair {type nmos w 2.0 l 0.5 fingers 4}
   kohma::make inpair diff_pair $pair
   kohma::write_netlist inpair diff_pair $pair .
   kohma::pins inpair

``kohma::pins`` lists each port as ``{name layer x1 y1 x2 y2}`` with the
kit's layer name (``Metal1`` to ``Metal5``, ``TopMetal1``, ``TopMetal2``) and
the corners in internal units (5 nm) of the cell. ``kohma::cell_size`` gives
the box in um.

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
the netlist, Magic's own rules and the pin grid. ``tests/tcl/gencell.test``
places every generator through ``magic::gencell`` and checks its properties,
ports and dialog fields, redraws a placed cell with a changed parameter, and
sends bad parameters through ``magic::gencell``, ``gencell_create``,
``gencell_change`` and ``gencell_makecell``, each of which must give exactly
one error and leave the layout as it was. ``pytest tests/test_generators.py``
runs the whole suite.

Sweep
-----

``signoff/primitives.toml`` lists the sweep below and the three reference
instances. After building every cell, it was checked with

.. code-block:: sh

   signoff run signoff/primitives.toml --only drc,lvs

and every cell passed both drc (the kit's KLayout deck) and lvs. With the
capacitor arrays and switches added, ``make -j3 layouts`` took 5 s for the 21
cells and the check 15 s.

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
   * - prim_cap_trim
     - cap_array
     - unit 1.145, groups 1 2 4 8 16, shared bottom plate
     - 34.0 x 47.0
   * - prim_cap_three
     - cap_array
     - unit 4.03, groups 16 16 10
     - 56.0 x 81.5
   * - cap_array_ref
     - cap_array
     - unit 4.03, groups 1 2 4 8
     - 45.5 x 48.0
   * - prim_switch_n
     - switch
     - nmos, w 1.0, l 0.45, 2 fingers
     - 5.5 x 4.5
   * - prim_switch_tgate
     - switch
     - tgate, w 2.0, l 0.45, 4 fingers
     - 9.0 x 11.5
   * - prim_switch_tgate_min
     - switch
     - tgate, w 0.15, l 0.45, 1 finger
     - 6.5 x 8.0

The specification rows of the primitives (pair_offset, mirror_ratio,
cap_ratio) have no benches yet, so a whole ``signoff run`` of this
configuration fails on spec.
