Top cell
========

The top cell ``bandpass_modulator`` (``xschem/bandpass_modulator.sch``) joins the
loop's cells in signal order. The input goes to resonator 1, B1's outputs feed
resonator 2, the comparator decides on B2, and the DAC drives the bottom plates of
Cin1 and Cd2 back in the two resonators. The clock generator, the bias cell and two
small cells that make the trim complements sit under the row. The resonators are
placed as ``resonator1`` and ``resonator2`` rather than the combined ``resonators``
cell, so that B1 runs straight from resonator 1 into resonator 2.

Ports
-----

The subcircuit has its ports in the order of this table.

============== ========= =========================================================
Port           Direction Function
============== ========= =========================================================
AVDD           supply    3.3 V, the resonators, the comparator's latch and the bias
DVDD           supply    3.3 V, the clock generator, the latch logic, the DAC and
                         the trim complements
VSS            supply    common ground and substrate
INP, INN       input     differential input around VCM
VREFP, VREFN   input     DAC references, 2.15 V and 1.15 V
VCM            input     1.65 V, the OTAs' common mode, the switches and Cd2's reset
IBIAS          input     10 uA pushed into the pin
CLK            input     10 MHz clock, phi1 runs while CLK is low
TRIM1_0-4      input     trim code of resonator 1, offset binary, bit 4 the MSB
TRIM2_0-4      input     trim code of resonator 2, offset binary, bit 4 the MSB
OUT            output    bitstream, high for +1
============== ========= =========================================================

The states are labelled A1P, A1N, B1P, B1N, A2P, A2N, B2P and B2N in the top, so a
bench that places the block as ``xdut`` can probe them as ``v(xdut.a1p)``. The
other named nets are the six phases (PHI1, PHI1E, PHI1B, PHI2, PHI2E, PHI2B), the
DAC plates (DAC1P, DAC1N, DAC2P, DAC2N), the decision Q, the trim complements
(TRIM1B_0 ... TRIM2B_4) and the OTA biases (IBIASA1, IBIASB1, IBIASA2, IBIASB2).
The comparator's QB is left open.

Cells
-----

========== ================ ================================================ =======
Instance   Cell             Role                                             Devices
========== ================ ================================================ =======
XR1        resonator1       input, Cin1 and A1, B1                           94
XR2        resonator2       Cc2 from B1, Cd2 and A2, B2                      100
XCMP       comparator       decides on B2 in phi1                            23
XDAC       dac              register, Cin1's plates in phi2, Cd2's in phi1   34
XCLK       clock_gen        the six phases from CLK                          36
XBIAS      bias             13 uA into each OTA's IBIAS pin                  7
XT1, XT2   trim_inverters   complements of TRIM1 and TRIM2                   10 each
========== ================ ================================================ =======

The device column is the number of PSP devices of each schematic. The flattened
schematic netlist ``build/xschem/bandpass_modulator.spice`` holds 314 (184 nmos,
130 pmos), which ngspice's ``listing expand`` of the same netlist confirms. The
simulation budget asks for at most 230 on the merged extraction, and the merged
resonators alone are 309 (doc/resonator.rst), so the top does not fit it yet.

The trim complements are made on DVDD. The trim bits come from the digital side,
so an inverter on the same supply gives the complement the same high level as the
bit, and both switches of a trim unit (doc/trim_array.rst) see equal gate drive.
The codes are static, so the ten inverters (nmos 1/0.45 um, pmos 2/0.45 um) draw
no current once a code is set, and a code change does not disturb AVDD.

Loop connections
----------------

Each connection was traced through the schematic netlists to the node of the ideal
loop deck ``python/kohma/scloop.py`` that plays the same part. An integrator's OTA
is non-inverting from INP to OUTP and its feedback capacitor runs from OUTP to INN,
so the deck's summing node ``xa1p`` (which drives ``a1p`` through an inversion) is
the OTA's INN. In resonator 1 that is net SAN, in resonator 2 also SAN.

=========== ========================= ================================= ===================================
Top net     Driven by                 Goes to                           scloop node and sign
=========== ========================= ================================= ===================================
INP, INN    ports                     XR1 VINP, VINN: Cin1's bottom     ``inp``, ``inn``, sampled in phi1
                                      plates, top plates to SAN, SAP    into ``xa1p``, ``xa1n``
A1P, A1N    XR1 OUTAP, OUTAN          Cb1 (p into B1's SBN)             ``a1p`` into ``xb1p``
B1P, B1N    XR1 OUTBP, OUTBN          Ca1 (B1P into SAP, subtracting)   ``b1n`` into ``xa1p`` (Ca1)
                                      and XR2 VINP, VINN: Cc2 into SAN  ``b1p`` into ``xa2p`` (Cc2)
A2P, A2N    XR2 OUTAP, OUTAN          Cb2                               ``a2p`` into ``xb2p``
B2P, B2N    XR2 OUTBP, OUTBN          XCMP INP, INN and Ca2             ``b2p - b2n`` to the latch
Q           XCMP Q, high when B2P     XDAC Q                            ``q`` high for ``b2p >= b2n``
            was above B2N
OUT         XDAC D                    port                              ``d``, the decision of the clock
                                                                        before, high for +1
DAC1P       XDAC BIN1P                XR1 DACP, Cin1's p plate          ``p_in1p``: VREFP for a 1 in phi2
DAC1N       XDAC BIN1N                XR1 DACN, Cin1's n plate          ``p_in1n``: VREFN for a 1 in phi2
DAC2P       XDAC BD2P                 XR2 DACP, Cd2's p plate into SAN  ``p_cd2p``: VREFN for a 1 in phi1,
                                                                        VCM in phi2
DAC2N       XDAC BD2N                 XR2 DACN, Cd2's n plate           ``p_cd2n``: VREFP for a 1 in phi1,
                                                                        VCM in phi2
PHI1 ...    XCLK P1 ... P2B           both resonators, XDAC P1, P1B,    ``phi1``, ``phi1e``, ``phi2``,
PHI2B                                 P2, P2B, XCMP CLK (PHI1)          ``phi2e``
=========== ========================= ================================= ===================================

For a 1, Cin1's p plate moves from the sampled input to VREFP, which gives A1 the
model's ``input1 (u - D)``, and Cd2's p plate moves from VCM to VREFN, which gives
A2 the model's ``+ dac2 D``. The branches' phases match the deck as well. Cin1 and
Ca1 sample in phi1 and transfer on PHI2E, and Cb1 samples A1 in phi2. Cc2 and Ca2
sample in phi2 and transfer on PHI1E, Cd2 is reset to VCM in phi2 and delivers the
DAC level on PHI1E, and Cb2 samples A2 in phi1.

Bias
----

The bias cell (``xschem/bias.sch``) turns the user's 10 uA around and copies it
to the four OTAs at 13:10. An nmos diode MN1 takes the IBIAS pin's current, MN2
copies it into a pmos diode MP0 of ten units, and four outputs of thirteen units
each (MPA1, MPB1, MPA2, MPB2) push their current from AVDD into the OTAs' own nmos
diodes. The ratio comes from the number of units only, and every device has a
6 um channel for matching and output resistance.

====== ========= =========== =========== =================================
Device Type      W / L (um)  Units       Role
====== ========= =========== =========== =================================
MN1    nmos      4 / 6       1           input diode, drain on IBIAS
MN2    nmos      4 / 6       1           copy into the pmos diode
MP0    pmos      1 / 6       10          pmos diode, gate net PBIAS
MPA1   pmos      1 / 6       13          IBIASA1, and the same for the
...                                      other three outputs
====== ========= =========== =========== =================================

The testbench ``xschem/bias_tb.sch`` pushes 10 uA into IBIAS and holds the four
outputs at the voltage of the OTA's IBIAS pin with 13 uA in it, which is 1.051 V at
tt, 1.104 V at ss_hot and 0.999 V at ff_cold (``build/xschem/ota.spice``, operating
point with both inputs at VCM). The figures below come from
``build/xschem/bias_tb.spice`` at tt and from copies with ``mos_ss`` at 85 C and
``mos_ff`` at -40 C, each with its corner's load voltage:

===================== ======= ======= =======
Figure                tt      ss_hot  ff_cold
===================== ======= ======= =======
each output (uA)      13.095  13.074  13.122
AVDD current (uA)     62.44   62.34   62.56
IBIAS pin (V)         1.153   1.221   1.090
===================== ======= ======= =======

The four outputs are equal in the schematic, and they lie 0.6 to 0.9 % above
13 uA because MN2 and the outputs work at larger drain voltages than their diodes.
Over a load of 0.9 to 1.2 V each output moves by less than 0.01 uA. With four OTAs
in place of the load sources (a scratch deck of ``build/xschem/bias.spice`` and
``build/xschem/ota.spice``) the currents agree to 0.001 uA. The AVDD current is the
diode's 10 uA and the four outputs, as ``python/kohma/supply.py`` counts it.
Mismatch has not been simulated.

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

Runs so far
-----------

Neither bench has run on the top yet. A transient of the schematic top at tt
(the benches' deck from ``python/kohma/top_bench.py`` at -6 dBFS, run by hand)
stops with "timestep too small" on PHI1: at 253 ns with ngspice's default
trapezoidal rule, at 3.55 us (35 clocks) with ``method=gear``, and at 5.9 us with
``rshunt=1e9``. Up to there the states stay within +/- 1.3 V and OUT toggles.
The cause is not traced (tests/misses.md). The 20 clocks that ran with
``method=gear`` took 53.7 s on a busy machine, 2.7 s a clock for 314 devices,
which puts one sndr record of 2,176 clocks near 100 minutes on one thread. The
benches are therefore not yet in ``signoff/modulator.toml``.
