Top cell
========

``bandpass_modulator`` is the whole modulator. It takes the differential input
on INP and INN, the references, VCM, a bias current and a 10 MHz clock, and it
gives the bitstream on OUT, high for +1. The trim codes of the two resonators
come in on TRIM1_0 to TRIM1_4 and TRIM2_0 to TRIM2_4 (bit 4 the MSB, offset
binary, so 16 is the nominal ratio). The four resonator outputs are labelled
in the top as A1P/A1N, B1P/B1N, A2P/A2N and B2P/B2N, so a bench can probe
them as ``v(xdut.a1p)`` and so on, in the schematic and in the extraction.

Benches
-------

Two command benches run on the top, ``sndr`` (``python/kohma/sndr_bench.py``)
and ``stability`` (``python/kohma/stability_bench.py``). They share the deck
and the record reader in ``python/kohma/top_bench.py``. Like the trim bench,
each reads ``$SIGNOFF_NETLIST``, ``$SIGNOFF_HEADER``, ``$SIGNOFF_DIR`` and
``$SIGNOFF_VDD``, takes the top's port order from the netlist's ``.subckt``
line, and runs every ngspice transient on one thread in a folder of its own.

Sources
~~~~~~~

Every pin is driven from an ideal source, with the values of
``python/kohma/plan.py`` and ``python/kohma/supply.py``:

============== ==========================================================
Port           Source
============== ==========================================================
AVDD, DVDD     SIGNOFF_VDD (3.3 V)
VREFP, VREFN   2.15 V and 1.15 V, so full scale is 1 V differential
VCM            1.65 V
IBIAS          10 uA pushed into the pin, through a 0 V source that measures it
CLK            10 MHz square wave, 0.5 ns edges, high in the first half of each clock
INP, INN       VCM plus and minus half the differential amplitude, a sine
TRIM1, TRIM2   0 or SIGNOFF_VDD on each bit
============== ==========================================================

CLK crosses half the supply rising at every clock boundary from the first on,
and the first clock is all low. CLK high is phi2 (doc/quantizer.rst), so the
DAC register loads OUT as phi2 ends, in the middle of the clock. The record is
taken once a clock at the boundary, 50 ns after OUT has moved and 50 ns before
it moves again. At that instant B1 and A2 end their phi1 transfer and A1 and
B2 hold. A sample of OUT between a quarter and three quarters of the supply
fails the run, because it means that the timing is not what the bench
expects.

The integrators have no DC feedback, so the deck holds the eight labelled
outputs at VCM with ``.ic`` for the operating point, and every state starts
from zero. ``.options rshunt=1e12`` is set, as in the trim bench, because the
trim arrays' middle nodes have no DC path. The largest step is 5 ns with
ngspice's default tolerances. ``--step-max`` and ``--options`` change them for
the accuracy check of the simulation budget.

After the transient, ngspice integrates the current of every source on its own
time points, and the charges are resampled with OUT and the four differential
outputs once a clock into ``record.txt``. A mean current is then the change of
charge over the record divided by its length, which holds for the spiky
currents of a switched-capacitor circuit. linearize fills the clock grid even
when a transient stops early, so the deck prints the time the transient
reached (``end_time``) and the bench checks it against the stop time.

SNDR bench
~~~~~~~~~~

The sndr bench runs one transient of 2,176 clocks with a -6 dBFS tone in bin
513 of 2,048 (2.5049 MHz). The first 128 clocks are dropped, and the Hann
spectrum of the other 2,048 comes from ``python/kohma/spectrum.py``, which also
gives the SFDR. Until the calibration exists, the trim codes come from
``--codes R1,R2``, else from the environment variable ``KOHMA_TRIM_CODES``
(for example ``KOHMA_TRIM_CODES=14,15``), else 16,16. ``--dbfs`` and
``--points`` change the amplitude and the record length for characterisation
(16,384 points put the tone in bin 4105).

====================== ================================================================
Figure                 Meaning
====================== ================================================================
sndr_db                SNDR in the band, tone lobe against the other in-band bins
sfdr_dbc               tone bin against the largest other in-band bin
iavdd_ma, idvdd_ma     mean supply currents over the 2,048 clocks
ivrefp_ua, ivrefn_ua   mean reference currents
ivcm_ua, iibias_ua     mean VCM current, and the IBIAS current as measured
code_r1, code_r2       trim codes of the run
run_seconds            wall time of the ngspice run
seconds_per_cycle      run_seconds over the 2,176 clocks
====================== ================================================================

Every current is the mean current into the block's pin, positive when the
block draws it from the source. A reference that the DAC charges back, as
VREFN normally is, therefore reads negative.

Stability bench
~~~~~~~~~~~~~~~

The stability bench steps the amplitude from -7 dBFS in 1 dB rungs, each rung
512 clocks with a coherent tone in bin 129 of 512 (2.5195 MHz). The top has no
reset input, so each rung is a transient of its own from the operating point,
and the rungs run in parallel (``--workers``, three by default). CI ends the
ladder at -5 dBFS, three rungs and 1,536 clocks a corner, and ``--to 1``
takes characterisation on to +1 dBFS. When a batch of rungs holds a failure,
no further batch is started.

A rung fails when any one of the differential outputs A1, B1, A2 and B2 lies
beyond the OTA's linear swing in more than 5 % of the rung's clocks (26 of
512). Each output is judged on its own, so the worst one decides. The
outputs are compared in volts as they are, with neither resonator rescaled,
against the ``swing_v`` figure of the run's corner in ``results/swing.csv``
(1.489 V at ff_cold). The corner comes from ``$SIGNOFF_CORNER`` or ``--corner``, and
``--swing FOLDER`` reads a copy of the swing figures from elsewhere.
max_stable_dbfs is the highest amplitude below the first failing rung, so a
design that already fails at -7 dBFS prints -8.

========================== ==================================================================
Figure                     Meaning
========================== ==================================================================
max_stable_dbfs            highest rung below the first failing one
swing_limit_v              the swing that the rungs were judged against
clip_pct_OUTPUT_RUNG       share of the rung's clocks (%) in which the output lies beyond the swing, for example clip_pct_b1_m6 at -6 dBFS and clip_pct_a2_p1 at +1 dBFS
run_seconds                summed wall time of the rungs' ngspice runs
seconds_per_cycle          run_seconds over the clocks simulated
========================== ==================================================================

Tests
~~~~~

``tests/test_sndr_bench.py`` and ``tests/test_stability_bench.py`` run both
benches whole with a stand-in ngspice, which copies a prepared record for the
amplitude that the deck asks for and prints the end time. They take a few
seconds. They cover the following:

- the port order, unknown and missing ports, the trim codes and their bits,
  the deck's sources against ``plan.py`` and the clock's crossings
- the SNDR of a dithered sine against a hand calculation (300 records at
  -6 dBFS, expected 14.04 dB), and the behavioural model's bitstream through
  the whole bench against ``spectrum.py`` called directly
- the mean currents, where a constant current gives exactly itself and a
  fixed charge per clock gives charge times 10 MHz, with the settling clocks
  left out
- the clip rule just under and just past 5 % (25 and 26 of 512 clocks), one
  output worse than the others in both orders, and max_stable_dbfs by hand
- the same records judged with the project's swing figures and with a copy
  where every swing is halved (review R7), which must give a lower
  max_stable_dbfs (-5 against -8 on a ladder to -5 dBFS)
- a garbled record, a missing record, a missing end time, a transient that
  stops short and a failed ngspice, each of which must exit non-zero

Running
~~~~~~~

Neither bench has run on a real top yet. Once the top cell exists,
``signoff/modulator.toml`` will list both benches on the cell
``bandpass_modulator``, along these lines:

.. code-block:: toml

   [[bench]]
   name = "sndr"
   command = "env PYTHONPATH=python python3 -m kohma.sndr_bench"
   cell = "bandpass_modulator"
   minutes = 45

   [[bench]]
   name = "stability"
   command = "env PYTHONPATH=python python3 -m kohma.stability_bench"
   cell = "bandpass_modulator"
   minutes = 45

Note that ``minutes`` must follow the timing of the top. At the rate that
doc/simulation_budget.rst expects for it (about 1.7 s a clock on one thread),
the sndr record alone takes about 62 minutes and a stability rung about 15.

By hand, a bench runs on any netlist that holds the top's ``.subckt``, with a
header that loads the kit's models for the corner (the lines that signoff
puts in ``$SIGNOFF_HEADER``), for example::

   PYTHONPATH=python python3 -m kohma.stability_bench --netlist build/xschem/bandpass_modulator.spice \
       --header tt.spice --dir build/stability --corner tt --to 1
