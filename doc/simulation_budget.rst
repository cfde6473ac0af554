Simulation budget
=================

The modulator is signed off by transistor-level transients of the extracted top,
so the CI time is set by how long ngspice takes for one 100 ns clock cycle. That
cost grows with the number of PSP device instances and with the number of
timepoints the clock edges force into every cycle. We measure it with a probe that
is close to the real load: the OTA inside a fully differential switched-capacitor
integrator (Cs = 0.5 pF, Ci = 1 pF, 0.5 pF next-stage load on each output, eight
hv nmos switches, two-phase 10 MHz clock with 2 ns non-overlap, a 2.5 MHz input),
run on one thread at tt.

The probe is ``python/kohma/cost_probe.py``. It writes the deck, runs ngspice with
``rusage all`` and prints seconds per cycle, the load time per device evaluation,
timepoints per cycle and Newton iterations per timepoint. ``--copies N`` puts N
integrators in one deck, to see how the cost scales with the device count.

Measured cost
-------------

All runs are on this machine (Intel Xeon at 2.0 GHz, ngspice 45, one thread). The
extracted rows use ``build/extracted/ota.spice`` from ``signoff extract
signoff/modulator.toml ota`` (Magic's extraction with capacitance to substrate and
between nets, 170 devices and 99 capacitors), the others the schematic netlist
``build/xschem/ota.spice`` (21 devices). All rows were measured on the OTA before
review finding C1 changed it; the present OTA has 23 devices and extracts to 186
(148 fingers and 38 dummies), so its cost is about 10 % higher. The device column counts the OTA's devices
plus the eight switches of each integrator.

.. list-table::
   :header-rows: 1

   * - OTA netlist
     - copies
     - devices
     - tran step (ns)
     - options
     - cycles
     - s per cycle
     - us per device evaluation
     - timepoints per cycle
     - ms per device and cycle
   * - extracted
     - 1
     - 178
     - 1
     -
     - 200
     - 0.887
     - 11.2
     - 138
     - 5.0
   * - extracted
     - 1
     - 178
     - 5
     -
     - 200
     - 0.501
     - 11.5
     - 69
     - 2.8
   * - schematic
     - 1
     - 29
     - 1
     -
     - 200
     - 0.101
     - 8.2
     - 136
     - 3.5
   * - schematic
     - 1
     - 29
     - 5
     -
     - 200
     - 0.051
     - 7.5
     - 70
     - 1.8
   * - schematic
     - 2
     - 58
     - 1
     -
     - 100
     - 0.161
     - 6.5
     - 136
     - 2.8
   * - schematic
     - 4
     - 116
     - 1
     -
     - 100
     - 0.383
     - 7.5
     - 136
     - 3.3
   * - schematic
     - 6
     - 174
     - 1
     -
     - 100
     - 0.581
     - 7.4
     - 136
     - 3.3
   * - schematic
     - 6
     - 174
     - 2
     -
     - 100
     - 0.514
     - 9.1
     - 92
     - 3.0
   * - schematic
     - 6
     - 174
     - 5
     -
     - 100
     - 0.397
     - 9.1
     - 70
     - 2.3
   * - schematic
     - 6
     - 174
     - 5
     - reltol=3e-3
     - 100
     - 0.284
     - 7.9
     - 58
     - 1.6

Each row was made from the repository's root by, for example::

    PDK=ihp-sg13g2 PYTHONPATH=python python3 -m kohma.cost_probe build/xschem/ota.spice \
        --copies 6 --cycles 100 --step-ns 5 --workdir build/cost_probe

The runs with several copies ran three or four at a time on the eight cores, which
adds some spread to the per-evaluation figure.

The cost per device evaluation is 7 to 9 us, as the plan assumed. The cost per cycle
is linear in the device count, at 1.6 to 3.5 ms per device and cycle depending on
how many timepoints the step and tolerance allow. Even the loosest setting above
(58 timepoints a cycle, reltol relaxed, accuracy not yet checked against a tight run)
gives 0.24 s per cycle for 150 devices.

Device counts of the cells
--------------------------

PSP devices of every modulator cell drawn so far, in the schematic netlist, in
Magic's extraction as signoff makes it, and in our finger-merged netlist (next
section). The extracted count holds every finger and every dummy as its own
device. The merged count holds one device for each group of parallel fingers. It
leaves out devices whose four terminals sit on one net, and it replaces the
shorted dummy groups by capacitors, whose count and sum are in the next two
columns.

============= ========= ========= ====== ================ ============== ================
Cell          Schematic Extracted Merged Dummies replaced Dummy C (fF)   MIM units merged
============= ========= ========= ====== ================ ============== ================
ota           23        186       23     15               494.9          none
integrator_b  23        186       23     15               408.0          20 of 42
branch_b      10        60        10     7                54.0           32 of 64
trim_array    10        30        10     7                27.2           62 of 126
integrator_a  23        186       23     15               408.0          32 of 64
branch_a1     30        120       30     20               114.3          164 of 336
branch_a2     30        120       30     20               114.3          164 of 336
branch_c2     10        60        10     7                54.0           10 of 35
branch_in1    8         48        8      7                43.0           6 of 25
branch_d2     4         24        4      3                20.9           6 of 25
resonator1    94        600       94     59               1439.3         254 of 531
resonator2    100       636       100    59               1504.7         264 of 566
resonators    194       1236      194    115              2950.1         518 of 1097
comparator    23        52        23     0                                none
dac           34        108       34     14               82.9           none
clock_gen     36        298       36     0                                none
============= ========= ========= ====== ================ ============== ================

The counts are the summary lines of ``make merged`` (ota, the integrators, the
branches and the resonator cells) and of ``python3 -m kohma.merge
build/extracted/CELL.spice OUT --bias build/merge/dummy_bias.txt`` after ``signoff
extract signoff/modulator.toml CELL`` for trim_array, comparator, dac and clock_gen,
on the cells of this commit. The MIM column counts the cap_cmim units that remain
after the dummy units with both plates on one net are dropped. integrator_b holds
the OTA and two capacitors, so its devices are the OTA's.

The merged count now equals the schematic's in every cell. The generators tie a dummy whose end strip is a supply rail wholly
to that rail (the pmos dummies on AVDD and the nmos dummies on VSS), so the merge
drops it. The other dummies are shorted dummies on a signal net (drain, gate and
source on the net, bulk on a rail), with one exception. The pair of pmos dummies
beside the CMFB pairs' drains sits on VSS with its bulk, the n-well, on AVDD, and
becomes a capacitor between the two supplies (96 fF in the OTA, 821 fF in
resonators, included in the capacitance column). The DAC's seven pmos dummies have
their bulk on DVDD. Each merged resonator keeps about 260 MIM units, most of them
the 2 x 62 units of its two trim arrays, and every unit is a kit subcircuit with
its own internal node.

Finger-merged extraction
------------------------

Sign-off simulates Magic's netlist of a cell unless the configuration names another
one as ``extracted``, which must match the schematic and hold at least half of
Magic's capacitance. ``make merged`` writes ``build/merged/CELL.spice`` for every cell
in the Makefile's MERGED list, in three steps:

1. ``signoff extract signoff/compare/magic.toml CELLS`` runs Magic on the cells with
   signoff's own extraction settings and capacitance threshold, and gives the nets
   the schematic's names and the schematic's port order from netgen's match. We use
   its netlist as the source, because a Magic run of our own would give the inner
   nets of placed cells their layout names, which the benches cannot probe.
2. ``python3 -m kohma.dummy_bias build/xschem/ota_tb.spice build/merge/dummy_bias.txt``
   writes the operating point of the OTA's inner nets (see Shorted dummies below).
3. ``python3 -m kohma.merge SOURCE OUT --bias build/merge/dummy_bias.txt`` merges the
   fingers and replaces the shorted dummies.

The merge groups MOS devices that share model, w, l, gate, bulk and the pair of
drain and source nets, and writes one device with m set to the count. A finger
drawn the other way round has its drain and source figures swapped first. The
junction figures of the merged device are the sums of its fingers' figures divided
by m, so every net keeps exactly the junction area and perimeter it had. Magic gives
some fingers as=0, and the kit's model then recomputes all four junction figures of
that finger from its width, so the merge puts in those recomputed values before it
sums. Devices with all four terminals on one net are dropped, and so are MIM units
with both plates on one net. Other MIM units are kept one by one, because the kit's
MIM mismatch scales with each instance's own area and one instance with m would
overstate a group's mismatch. Every wiring capacitor is kept as it is. Before it
replaces the shorted dummies, the merge checks that every net holds the same wiring
capacitance, junction area and junction perimeter as before, and stops otherwise.

Shorted dummies
~~~~~~~~~~~~~~~

A shorted dummy has its drain, gate and source on one net and its bulk on another.
It carries no current, but ngspice evaluates the full PSP model for it at every
Newton iteration, and before this step 115 of the 309 devices of the merged
resonators were such dummies. Dropping them saves about a third of the trim
bench's time, but it moves the ringing of B1 and B2 by +2.1 and +3.5 kHz, because
their junctions and gates load the OTA outputs and inner nets. The merge therefore
replaces each shorted dummy by a capacitor from its net to its bulk, of the
dummy's small-signal capacitance. The capacitors of one net pair are summed into
one element (``CD0``, ``CD1`` and so on, after the wiring capacitors).

The capacitance comes from one ngspice AC run at 1 MHz for all the distinct dummies
of a cell (model, w, l, m and the summed as, ad, ps and pd), on the kit's model at
``cornerMOShv.lib mos_tt`` and 27 C. The bulk is held on its rail (VSS at 0 V for
nmos, AVDD at 3.3 V for pmos), and the net is set as follows:

- A rail net (the CMFB dummies on VSS) is at its rail.
- A net named in ``build/merge/dummy_bias.txt`` is at the voltage given there. A name
  matches the net itself or any flattened net ending in ``_NAME``, so the OTA's
  ``fn`` also covers ``x1_fn`` in an integrator and ``xr1_xa_x1_fn`` in resonators.
- Every other net is 1.65 V from its bulk, which suits the switch nets and the OTA
  outputs, all near VCM.

A dummy whose bulk is neither a rail nor in the table is measured 1.65 V from its
bulk in the reverse direction, and the merge counts such dummies in its summary
line and in the netlist's header. No cell of the MERGED list has one. The DAC's seven
pmos dummies on DVDD are the only case so far. The header of every merged netlist
names the corner, the bias rule and the source of the table.

``python3 -m kohma.dummy_bias`` makes the table with an ``op`` of the OTA's schematic
bench (``build/xschem/ota_tb.spice``, its own tt corner and IBIAS of 13 uA) and keeps
the inner nets of instance x1:

========= ========= ==============================
Net       Volts     Dummies on the net
========= ========= ==============================
fn, fp    0.753     nmos to VSS, pmos to AVDD
un, up    2.721     pmos to AVDD
cta, ctb  2.918     pmos to AVDD
cmb       0.993     pmos to AVDD
vbp       2.464     nmos to VSS
tail      2.671     none
========= ========= ==============================

The merge fails, and writes nothing, if ngspice is missing or fails, or if it
prints no capacitance between 10 aF and 10 pF for a dummy. The tests in
tests/test_merge.py hold an nmos and a pmos dummy within 25 % of a hand estimate
from the kit's junction figures at the reverse bias and the gate over a depleted
channel (the measured values are 0.82 to 0.96 of the estimate).

The table is needed. Our first version set every net at 1.65 V, and ``make
merge-check`` then failed on the common-mode overshoot (-0.69, -0.84 and -0.53
points at tt, ss_hot and ff_cold against 0.5 allowed), because the CMFB nets and
fn and fp sit 0.7 to 1.3 V away from 1.65 V. The merge check with the table is in
the next section.

The capacitors hold one bias and one corner. Over the 114 dummies of resonators on
signal nets (2,129 fF at tt), the ss_hot and ff_cold models give +6.7 % and
-6.6 %, and moving every net by -0.5 V or +0.5 V gives -2.3 % or +5.3 %. The OTA
outputs swing during the ringing, and their dummies (239 fF) change by +7.2 % at
-0.8 V and -2.4 % at +0.8 V. A capacitor also leaves out the dummy's loss. At 400 MHz
the dummy on fp has 6 uS of loss conductance, about 1.8 kohm in series with its
22.7 fF. In the OTA loop bench's lightest load case (0 dB at 413 MHz) the
capacitors cost 0.28 degrees of phase margin. Putting the real dummies back one
net pair at a time recovered 0.14 degrees on fp and 0.05 degrees on each output.

Second simulation
~~~~~~~~~~~~~~~~~

``make merge-check`` runs the OTA's two benches on Magic's netlists
(``signoff/compare/magic.toml``) and on the merged ones
(``signoff/compare/merged.toml``), and ``python3 -m kohma.merge_check`` holds the
rows within DC gain 0.1 dB, phase margin 1 degree and overshoot 0.5 points of
Magic's figures at every corner. It is part of ``make check``, so it runs in CI.
The first run, on the OTA before its RC changes and at IBIAS 10 uA:

================ ======= ======= ======= ======= =======
Row              Corner  Magic   Merged  Change  Within
================ ======= ======= ======= ======= =======
ota_dc_gain      tt      69.31   69.31   +0.000  0.1
ota_dc_gain      ss_hot  68.78   68.78   +0.000  0.1
ota_dc_gain      ff_cold 69.45   69.45   +0.000  0.1
ota_phase_margin tt      56.39   56.25   -0.143  1
ota_phase_margin ss_hot  56.43   56.28   -0.152  1
ota_phase_margin ff_cold 56.30   56.17   -0.134  1
ota_cm_overshoot tt      2.36    2.37    +0.010  0.5
ota_cm_overshoot ss_hot  2.32    2.33    +0.010  0.5
ota_cm_overshoot ff_cold 2.21    2.21    +0.000  0.5
================ ======= ======= ======= ======= =======

The run on the present OTA (IBIAS 13 uA), with the shorted dummies kept as merged
devices before review finding M4 and replaced by capacitors after it. Both merged
runs are compared with the same run on Magic's netlist, and the after column is
``make merge-check``:

================ ======= ======= ============= ============= =======
Row              Corner  Magic   Before (chg)  After (chg)   Within
================ ======= ======= ============= ============= =======
ota_dc_gain      tt      68.72   68.72 (0.00)  68.72 (0.00)  0.1
ota_dc_gain      ss_hot  67.71   67.71 (0.00)  67.71 (0.00)  0.1
ota_dc_gain      ff_cold 69.10   69.10 (0.00)  69.10 (0.00)  0.1
ota_phase_margin tt      60.28   60.10 (-0.18) 59.82 (-0.46) 1
ota_phase_margin ss_hot  60.28   60.09 (-0.19) 59.77 (-0.52) 1
ota_phase_margin ff_cold 60.19   60.02 (-0.17) 59.80 (-0.39) 1
ota_cm_overshoot tt      2.08    2.09 (+0.01)  2.09 (+0.01)  0.5
ota_cm_overshoot ss_hot  1.86    1.86 (0.00)   1.66 (-0.20)  0.5
ota_cm_overshoot ff_cold 2.01    2.01 (0.00)   2.23 (+0.22)  0.5
================ ======= ======= ============= ============= =======

The overshoot moves only at ss_hot and ff_cold, where the dummies' capacitance
differs from the tt figure by about 7 %, and the phase margin loses the dummies'
loss (Shorted dummies above).

The integrator settling bench was compared once in the same way, outside CI because
Magic's netlist takes about 8 minutes a corner: scratch copies of the two compare
configurations with only the ``integrator_settling`` bench and its row, run with
``signoff run CONFIG --only spec``, with B1's largest step at 13 uA.

=================== ======= ========== ========== ======= =======
Row                 Corner  Magic (%)  Merged (%) Change  Within
=================== ======= ========== ========== ======= =======
integrator_settling tt      0.01443    0.01444    +0.1 %  10 %
integrator_settling ss_hot  0.05513    0.05512    -0.0 %  10 %
integrator_settling ff_cold 0.00218    0.00219    +0.5 %  10 %
=================== ======= ========== ========== ======= =======

The merged configuration also shows that sign-off takes a merged netlist as
``extracted``: lvs and pex pass for ota, integrator_b and branch_b with the merged
netlists (``signoff run signoff/compare/merged.toml --only lvs,pex``). The two spec
runs took 393 s on Magic's netlists and 28 s to 60 s on the merged ones, on a busy
machine.

RC reduction
~~~~~~~~~~~~

Magic cannot merge an RC netlist, because every finger sits on its own resistor
node. ``python3 -m kohma.merge --short-ohms R`` first shorts every resistor below R,
adds up the capacitors that now join the same two nodes, and then merges the
fingers that share their nodes. We tried it on signoff's RC extraction of the OTA
(1,423 resistors, 428 capacitors, 186 devices), against signoff's own full RC
netlist, with the OTA benches at three corners. Each column is a scratch
configuration like signoff/compare/merged.toml with the OTA's ``extracted`` set to
the reduced netlist (``parasitics = "rc"`` for the full one), run with ``signoff
run CONFIG --only spec``:

======================= ============ ============ ============ ============
Figure (tt/ss_hot/ff)   Full RC      R < 50 ohm   R < 100 ohm  R < 200 ohm
======================= ============ ============ ============ ============
devices                 186          64           45           38
resistors               1,423        254          123          28
dc gain (dB)            69.30/68.75/ 69.30/68.75/ 69.31/68.78/ 69.31/68.78/
                        69.46        69.45        69.45        69.45
phase margin (deg)      54.55/54.72/ 55.26/55.33/ 55.66/55.69/ 55.66/55.69/
                        54.27        55.11        55.57        55.57
cm overshoot (%)        1.70/1.64/   1.73/1.66/   1.89/1.81/   1.89/1.80/
                        1.57         1.60         1.79         1.79
======================= ============ ============ ============ ============

The phase margin moves by 0.6 to 0.8 degrees when only the resistors below 50 ohm
are shorted, and by 1.0 to 1.3 degrees, past the 1 degree that the merge check
allows, once the fingers merge (100 ohm and up). The many small resistors along a
finger row add up to the resistance that costs the margin, so no threshold both
merges the fingers and keeps the margin. The reduction that holds (50 ohm) leaves 64
devices, 1.7 times the C merge, and four such OTAs alone would exceed the 230
devices of the top. The long benches therefore run on the merged C netlist, and the
cells whose rows depend on wire resistance (ota, integrator_b, branch_b) are signed
off on signoff's own RC extraction. The top's missing wire resistance stands in
signoff/pending as kohma:extraction:top_rc. These runs were made on the OTA of this
issue's start, before its RC fixes.

Resonators
----------

The trim bench (doc/resonator.rst) gives the measured rate of a merged cell that
runs for thousands of clocks. ``resonators`` holds both resonators: 194 PSP
devices once the shorted dummies are capacitors, 518 MIM units (each a kit
subcircuit with a series resistor and its own node) and about 1400 wiring
capacitors. One transient of 68 clocks for each of the 32 codes, one thread a run,
a 5 ns largest step and default tolerances:

=================================== ======= ====== ========= ==================
Netlist                             Corner  Clocks s a clock ms a device, clock
=================================== ======= ====== ========= ==================
schematic (194 devices)             tt      2176   1.21      6.2
merged, dummies kept (309 devices)  tt      748    2.00      6.5
merged, dummies kept (309 devices)  ss_hot  748    2.11      6.8
merged (194 devices)                tt      2176   1.16      6.0
merged (194 devices)                ss_hot  2176   1.15      5.9
merged (194 devices)                ff_cold 2176   1.18      6.1
=================================== ======= ====== ========= ==================

The first three rows are the runs before the dummies became capacitors (a load of
6 to 19 on the eight cores). The last three are the ``seconds_per_cycle`` printed
by the bench in the three runs of doc/resonator.rst, which ran at once with three
ngspice processes each and other jobs, a load of about 10 to 13. A corner took 14
minutes there. In the last CI run, beside the other benches and other jobs on the
machine, the bench took 25 to 26 minutes a corner (2.06 to 2.17 s a clock), the
spec group 27 minutes and the whole CI 36 minutes on eight cores. One resonator
costs about 0.58 s a clock on one thread on a quiet share of the machine.

For the top we add the comparator, the DAC, the clock generator and the bias,
about 90 merged devices, to the two resonators, which gives about 1.7 s a clock at
this rate. One sndr case of 3,200 clocks then takes about 90 minutes on one thread,
and the top's 39,808 clocks of the plan about 19 core-hours, against 150 to 400
core-minutes. The trim bench costs about 2 core-hours at three corners, and each of
its two faults as much again, because a fault re-runs the whole row at every
corner; the faults therefore stay out of CI. The top's runs as planned do not fit
CI on eight cores at this rate (design review V2).

The budget against the plan
---------------------------

The plan set 0.15 s per cycle for an extracted top of about 150 devices. At the
measured 1.6 to 3.5 ms per device and cycle, 150 devices take 0.24 to 0.53 s per
cycle, and 0.15 s per cycle holds only for about 45 to 95 devices. The plan's runs
of the top (about 89,000 cycles) would take 360 to 780 core-minutes at 150 devices,
which does not fit a 60-minute CI on eight cores. This confirms case 1 of the
second review (doc/design_review.rst).

The extraction makes it worse. Magic extracts every finger as its own device, so the
OTA's 21 schematic instances come out as 170 devices (132 fingers and 38 dummies),
and the extracted OTA alone in its integrator costs 0.50 to 0.89 s per cycle, five
to nine times the schematic. The parasitic nodes also raise the cost per device
evaluation from 7 to 9 us to about 11 us. Four such OTAs put the top near 700
devices. Sign-off simulates Magic's netlist unless the configuration names a
finger-merged one as ``extracted``, which must match the schematic and keep at least
half of Magic's capacitance.

Rules for the modulator issues
------------------------------

These rules come from the measurements above and from the review of this page
(doc/design_review.rst, C3 to C6), and apply to the parts that are not built yet:

1. The first modulator issue counts the devices of the schematic top and times it
   with this probe's method over 256 cycles, at a step and tolerance that rule 5 has
   accepted, before any layout of the top is drawn. The CI runs are then costed at
   that measured rate and device count, not at 0.15 s per cycle or 150 devices.
2. The extracted top is simulated as a finger-merged netlist given to sign-off as
   ``extracted``, so that its device count stays that of the schematic. Sign-off only
   asks that it keep half of Magic's total capacitance, which the large nets alone
   can satisfy, so our merge must also keep every named net's capacitance within
   10 % of Magic's (the OTA's FN, FP, UN, UP, CMB, CTA, CTB, TAIL, the summing nodes,
   the outputs and VCM) and every coupling capacitance to a summing node. The OTA's
   loop bench must give phase margins within 3 degrees on both netlists.
3. In CI, each planted SNDR fault runs at one corner and one sample, through a
   project row of the modulator's configuration that holds the same limit there.
   cap_mis_size_8pct may use any corner. trim_msb_open_spec runs at the corner and
   fixed seed whose calibrated code is highest (at least 24), so that the missing MSB
   is really exercised, and the bench prints that code with the figure.
4. The CI stability ladder ends at -5 dBFS: three rungs (-7, -6, -5 dBFS) decide the
   row max_stable_input (at least -6 dBFS). A pass then prints -5, so the datasheet
   takes the maximum stable input from the full ladder up to +1 dBFS, run in
   characterisation.
5. A looser step or tolerance is accepted only against a tight run (reltol 1e-4,
   step 0.2 ns) on quantities that do not depend on the bitstream's path: the
   resonator states over the first 50 cycles (within 1 mV), the charge an integrator
   transfers in one cycle, and the free-ringing notch of the trim bench. Two SNDR
   figures are not compared, because a state change of 10 to 100 uV makes the
   bitstream diverge within a few hundred cycles and the short-form SNDR then
   spreads by 1.5 dB from run to run. The check must reject a setting known to be
   too coarse and pass two tight runs with different start phases.

What CI can hold
----------------

With rules 3 and 4 the top's CI runs come to about 51,000 cycles (sndr at three
corners 12,700, sndr_mc at six runs 25,300, the short ladder 4,800, the two SNDR
faults 8,400). The device count of the top is not known yet. A floor for this
architecture is about 177 devices (four OTAs of 21, eight switches for each
integrator, a comparator of about 17, DAC, trim and clock switches, bias), and the
plan's own estimate is about 270. At the measured 1.6 to 2.3 ms per device and cycle,
which uses a step and tolerance not yet checked by rule 5, that gives:

.. list-table::
   :header-rows: 1

   * - devices
     - s per cycle
     - top runs (core-minutes)
     - with trim bench and the rest (minutes on 8 cores, perfect packing)
   * - 177
     - 0.28 to 0.41
     - 240 to 350
     - 41 to 54
   * - 270
     - 0.43 to 0.62
     - 370 to 530
     - 56 to 77

At the 1 ns step (3.3 to 3.5 ms per device and cycle) even 177 devices take 73 to
77 minutes. So CI fits the 60 minutes only near the device floor and with a looser
setting that rule 5 accepts, and on a two-core machine it does not fit at all. The
plan fixes the floor of the counts at 2,048 SNDR points and two mismatch samples. If
the rule-1 timing of the schematic top shows that CI cannot fit, the budget goes back
to review with the measured figures before the top is laid out.

Count of the top so far
~~~~~~~~~~~~~~~~~~~~~~~

The schematic top (doc/top.rst) holds 314 devices: 194 for the two resonators,
23 for the comparator, 34 for the DAC, 36 for the clock generator, 7 for the bias
cell and 20 for the trim inverters. With the shorted dummies replaced by
capacitors (review M4) every merged cell holds its schematic's devices, so the
merged top will hold the same 314, 1.37 times the 230 devices of the budget, and
the top's runs as tabled above do not fit CI (design review V2). Twenty clocks of
the schematic top took 2.7 s a clock on a busy machine before ngspice stopped on
PHI1 (doc/top.rst), so the 256-clock timing of rule 1 is not made yet. The largest parts are the four OTAs (23 each) and the
switches of the branches.
