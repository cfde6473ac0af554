Design review
=============

The plan of the modulator was reviewed before any design work, and every later change
of the architecture gets the same treatment: a reviewer who had no part in the
change gets only the requirements and the changed design, works concrete cases
through it and reports the faults that it can show. This page keeps the result, one
row a finding, with the fix and the test or run that covers it. A run named as not
yet run belongs to a part that is not built.

The rows R1 to R9 of the plan's first review are not entered here yet. They come with
the loop design in code, and signoff/pending lists them until then.

Second review of the plan
-------------------------

The second review read the plan and the specification and simulated nothing. We ran
the shortest simulation that shows each case.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The plan prices the extracted top at 0.15 s per cycle for about 150
       devices, but its own figures (96 devices at 0.19 to 0.25 s, the trim bench
       at 0.18 s for 70 devices) give about 0.38 s. Our cost probe, the OTA in a
       switched-capacitor integrator with one to six copies in one deck, measured
       1.6 to 3.5 ms per device and cycle, linear in the device count, so 150
       devices take 0.24 to 0.53 s per cycle and the plan's 89,000 cycles of the top
       need 360 to 780 core-minutes. The case holds. Extraction adds to it, because
       Magic extracts every finger as a device.
     - serious
     - The rule now stands in doc/simulation_budget.rst: count and time a schematic
       top before its layout, simulate the extracted top as a finger-merged netlist,
       run each planted SNDR fault at one corner and one sample, end the CI
       stability ladder at -5 dBFS, and set step and tolerance against a tight run.
       The top is not built, so the case stands on the pending rows of sndr_peak,
       max_stable_input and the two SNDR faults.
     - cost probe runs in doc/simulation_budget.rst (run); timing of the schematic
       top (not yet run)
