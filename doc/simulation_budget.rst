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
``build/xschem/ota.spice`` (21 devices). The device column counts the OTA's devices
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
 The runs with several copies ran three or four at a time
on the eight cores, which adds some spread to the per-evaluation figure.

The cost per device evaluation is 7 to 9 us, as the plan assumed. The cost per cycle
is linear in the device count, at 1.6 to 3.5 ms per device and cycle depending on
how many timepoints the step and tolerance allow. Even the loosest setting above
(58 timepoints a cycle, reltol relaxed, accuracy not yet checked against a tight run)
gives 0.24 s per cycle for 150 devices.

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

These rules come from the measurements above and apply to the parts that are not
built yet:

1. The first modulator issue counts the devices of the schematic top and times it
   with this probe's method over 256 cycles before any layout of the top is drawn.
   The CI runs are then costed at the measured rate, not at 0.15 s per cycle.
2. The extracted top is simulated as a finger-merged netlist given to sign-off as
   ``extracted``, so that its device count stays that of the schematic.
3. In CI, each planted SNDR fault (cap_mis_size_8pct, trim_msb_open_spec) runs at
   one corner and one sample, through a project row of the modulator's
   configuration that holds the same limit at that corner. The other corners are
   characterisation.
4. The CI stability ladder ends at -5 dBFS: three rungs (-7, -6, -5 dBFS) decide the
   row max_stable_input (at least -6 dBFS). The rungs up to +1 dBFS are
   characterisation.
5. The tran step and tolerances of the long benches are set against a tight run
   (reltol 1e-4, step 0.2 ns) of the same bench, and the SNDR of the two must agree
   within 0.5 dB before the looser setting is used.

With rules 1 to 4 the top's CI runs come to about 51,000 cycles (sndr at three
corners 12,700, sndr_mc at six runs 25,300, the short ladder 4,800, the two SNDR
faults 8,400), or 200 to 300 core-minutes at 0.24 to 0.35 s per cycle, plus about
45 core-minutes for the trim bench and its faults. That is 31 to 43 minutes on
eight perfectly packed cores, with the longest single run (one sndr_mc sample) at
17 to 25 minutes. On a two-core machine CI would not fit at all.
