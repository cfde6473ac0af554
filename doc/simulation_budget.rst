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

PSP devices of every modulator cell drawn so far, in the schematic netlist and in
Magic's extraction (``signoff extract signoff/modulator.toml ota trim_array
integrator_b branch_b``). The extracted count holds every finger and every dummy
as its own device.

============= ========= ========= ===================
Cell          Schematic Extracted Extracted capacitors
============= ========= ========= ===================
ota           23        186       107
integrator_b  23        186       112
branch_b      10        60        87
trim_array    10        30        126
============= ========= ========= ===================

integrator_b holds the OTA and two capacitors, so its devices are the OTA's. A
resonator built from these cells (two integrators, four branches and two trim
arrays) would hold about 106 devices in its schematic and about 670 extracted,
against the plan's 70 for the trim bench. The finger-merged extraction of rule 2
below is therefore needed for the trim bench as much as for the top.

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
