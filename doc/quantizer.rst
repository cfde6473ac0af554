Quantizer, DAC and clock generator
==================================

The loop ends in three small cells. ``comparator`` decides the sign of B2,
``dac`` holds the decision for a clock, switches the bottom plates of Cin1
and Cd2 to the references and returns Cd2's plates to VCM while Cd2 samples,
and ``clock_gen`` makes the two non-overlapping
phases, their early versions and the complements that the transmission gates
need. The timing is the ``late_dac`` timing of design.rst: the comparator
decides on the B2 that phi2 has just integrated, and the DAC register is
loaded once a clock, as phi2 ends, with the decision of the clock before.

Timing
------

=========== ============================================================
Interval    What happens
=========== ============================================================
phi2        B2 integrates. The comparator is reset (CLK low). The DAC
            register's master follows Q, Cin1's plates sit on the DAC and
            Cd2's plates on VCM.
phi2 ends   The master closes and the slave opens, so D takes the decision
            made in the phi1 before. D only moves in the gap between phases.
phi1        B2 holds. The comparator's CLK (phi1) rises and it decides on
            B2. Cd2's plates sit on the DAC.
=========== ============================================================

The comparator therefore has the whole of phi1 to decide, and its clock is
simply phi1. It runs from AVDD, and its output inverters and NOR latch from
DVDD. The DAC and the clock generator run from DVDD.

Ports
-----

``comparator``:

===== ========= ====================================================
Port  Direction Function
===== ========= ====================================================
AVDD  supply    the StrongARM latch
DVDD  supply    output inverters and SR latch
VSS   supply    ground and substrate
INP   input     B2's positive output
INN   input     B2's negative output
CLK   input     phi1: reset while low, decide while high
Q     output    high when INP was above INN at the last decision
QB    output    complement of Q
===== ========= ====================================================

``dac``:

====== ========= ======================================================
Port   Direction Function
====== ========= ======================================================
DVDD   supply    register, reference drivers' n-wells, switch n-wells
VSS    supply    ground and substrate
VREFP  input     2.15 V reference
VREFN  input     1.15 V reference
VCM    input     1.65 V, Cd2's plates in phi2
Q      input     the comparator's decision
P1     input     phi1, Cd2's DAC phase
P1B    input     complement of phi1
P2     input     phi2, Cin1's DAC phase, Cd2's VCM phase, the register's load
P2B    input     complement of phi2
BIN1P  inout     Cin1's p bottom plate: VREFP for a 1, VREFN for a 0, in phi2
BIN1N  inout     Cin1's n bottom plate: the opposite reference, in phi2
BD2P   inout     Cd2's p bottom plate: VREFN for a 1, VREFP for a 0, in phi1,
                 VCM in phi2
BD2N   inout     Cd2's n bottom plate: the opposite reference in phi1, VCM in phi2
D      output    the register's bit, the modulator's OUT
====== ========= ======================================================

``clock_gen``:

===== ========= ===========================================================
Port  Direction Function
===== ========= ===========================================================
CLK   input     10 MHz clock; phi1 runs while CLK is low
DVDD  supply    3.3 V
VSS   supply    ground
P1    output    phi1, the late phase (sampling switches, DAC, comparator)
P1E   output    early phi1 (top-plate and transfer switches), falls before P1
P1B   output    complement of P1 for the pmos of transmission gates
P2    output    phi2
P2E   output    early phi2
P2B   output    complement of P2
===== ========= ===========================================================

Circuits
--------

The comparator is a StrongARM latch: an nmos input pair on a clocked tail,
cross-coupled nmos and pmos, and four pmos that reset both outputs and both X
nodes to AVDD while CLK is low. Its outputs drive two inverters, and the
inverters set or reset a latch of two NOR gates, so Q holds through the reset.
The inverters matter: with the NOR (or NAND) latch straight on the outputs,
the latch's input capacitance depends on its state, and the schematic then
decided against a 1 mV input every time.

The DAC register is a static master-slave flip-flop of four transmission
gates and four inverters. The master is open in phi2 and the slave opens as
phi2 ends. Each reference driver is an inverter between VREFP and VREFN, so
DP carries VREFP for a 1 and DN carries VREFN, and a transmission gate joins
each bottom plate to its driver in the plate's DAC phase (Cin1 in phi2, Cd2 in
phi1). The plates sit at up to 2.15 V, which is why the gates are transmission
gates. Cin1's p plate and Cd2's n plate share DP, and the other two share DN,
because each pair is never switched in the same phase.

Two smaller transmission gates join Cd2's plates to VCM in phi2. branch_d2
has top-plate switches only, and its top plates sit on VCM in phi2 as well, so
Cd2 starts every phi1 empty and delivers Cd2 times the DAC level less VCM. The
first DAC left the plates floating in phi2. Cd2 then kept its charge from one
phi1 to the next and delivered only the change of the level, a 1 - 1/z tap in
place of the loop's dac2 (design review T2h). Cin1's plates are the other way
round. branch_in1's input gates drive them with the input in phi1, so the DAC
must leave them alone then, and it touches them only through the P2 gates.

The clock generator is the usual pair of cross-coupled NOR gates. Each NOR
takes the clock (phi1 a twice inverted CLK, phi2 the inverted CLK) and the
other phase's late output. The NOR's two series pmos are long (l of 2.4 um),
so when the other phase has fallen, its output N rises slowly, and that ramp
sets the non-overlap. The NOR's nmos are short, so a phase still ends soon
after its clock edge. An inverter follows each NOR, and its output X drives
the early buffer and the late phase. The late phase is a NAND of X and Y, the
inverted early phase, so it rises with the early phase and falls only after
the early phase has fallen. Y has a weak pmos, so it waits until the early
phase is nearly off, which gives the early margin. A buffer from the late
phase makes the complement.

The early phases carry the heavy load (224 um of gate on P1E, the top-plate
and transfer switches) and the late phases the light one (84 um on P1), so
the early buffer is the largest inverter of each chain.

The non-overlap is MOS delay, so it is longer at ss_hot than at ff_cold, and
every ns of it at ss_hot is taken from the late phase, which must stay on for
the 45 ns window. What matters is therefore the ratio of the two corners.
The first design took its delay from a slow inverter (l of 2.4 um) behind the
NOR, whose nmos set the start of each phase. That non-overlap was 1.97 times
longer at ss_hot than at ff_cold on the extracted cell (4.08 against 2.07 ns),
and with the heavier early loads the width at ss_hot fell to 44.93 ns. A long
pmos pulling N up varies less with corner, and the present chain's
non-overlap is 1.62 times longer at ss_hot (4.29 against 2.65 ns). The two
phases are now also equally wide. In the first cell phase 1 was 1.52 ns wider
than phase 2 at ss_hot, with 23 fF more wiring on X1 than on X2, and the
narrower phase sets the row. They now differ by 0.11 ns.

The delay depends on the layout. The extraction adds about 80 fF of wiring to
each N, more than the gates on it, so the schematic gives only 1.44 ns of
non-overlap at ff_cold. The rows are met on the extracted cell only.

Schematics
----------

The schematics (xschem/comparator.sch, dac.sch and clock_gen.sch) are drawn
in signal order from left to right, with the inputs and the clock on the left,
the outputs on the right and the supplies at the top and bottom. Every
inverter is a pmos over its nmos with the gates joined. Each circuit with a
loop is drawn in two tiers, and the loop's wires run between them as in the
textbook figures. The comparator has one NOR of its SR latch above the other,
each DAC latch has its forward inverter above and its feedback inverter and
transmission gate below, and the clock generator has phase 1 above phase 2.
The upper tier takes VSS and the lower tier DVDD from labels, because a rail
between the tiers would cut every loop. Wires that cross without a dot are
not joined.

Nets are wired. Each named internal net carries a name on its wire, so the
netlists keep the names that the layout and the benches use (M, MB, S, SF, N1,
X1, L1 and so on). Apart from supplies, bodies and the inner reference of
each DAC driver, labels join only the clock phases at the DAC's transmission
gates, CLK at the comparator's four reset gates, and OUTP and OUTN between the
StrongARM latch and its inverters. The transmission gates
are drawn as in branch_b.sch, the nmos above with its gate up and the pmos
below with its gate down.

Devices
-------

============ ========================= ===================================
Cell         Device (w, l in um)       Role
============ ========================= ===================================
comparator   MT nmos 4 / 0.45          tail on CLK
comparator   MIP, MIN nmos 8 / 0.45    input pair
comparator   MXP, MXN nmos 2 / 0.45    cross-coupled nmos
comparator   MLP, MLN pmos 2 / 0.45    cross-coupled pmos
comparator   MR1 to MR4 pmos 2 / 0.45  reset of OUTP, OUTN, XP, XN
comparator   MIS/MJS, MIR/MJR 2 / 0.45 output inverters (DVDD)
comparator   MA1 to MB4 2 / 0.45       NOR latch (DVDD)
dac          MT1 to MT4 2 / 0.45       register transmission gates
dac          5 inverters 2 (4 p)/0.45  register and D's complement
dac          MRPP/MRPN, MRNP/MRNN 4    reference drivers
dac          MAP1 to MBN2 4 / 0.45     plate transmission gates
dac          MVAP to MVBN 2 / 0.45     VCM transmission gates of Cd2
clock_gen    MC, MD n 8, p 16          CLK inverters
clock_gen    MNA, MNB nmos 2 / 0.45    NOR nmos
clock_gen    MPA, MPB pmos 4 / 2.4     NOR pmos in series, set the non-overlap
clock_gen    MX n 8, p 16              inverters after the NORs
clock_gen    ME n 16, p 32             early buffers
clock_gen    MY n 4, p 2               inverted early phase
clock_gen    ML, MLQ p 24 / MLN, MLM   late NAND of Y and X, nmos in series
             n 12
clock_gen    MB n 12, p 24             complement buffers
============ ========================= ===================================

Device counts are those of the schematic, of Magic's extraction as signoff
extracts it (``signoff extract signoff/modulator.toml CELL``, every finger and
dummy a device) and of the finger-merged netlist
(``python3 -m kohma.merge build/extracted/CELL.spice OUT``):

========== ========= ===== ======
Cell       Schematic Magic Merged
========== ========= ===== ======
comparator 23        52    23
dac        34        108   34
clock_gen  36        298   36
========== ========= ===== ======

The DAC's 14 shorted dummies become capacitors in the merge (82.9 fF), because
the switch generator ties each row's end dummies to the switch's own nets.

Layout
------

The three cells are drawn on one floorplan, layout/stack.tcl: generated
cells (mos_array and switch) stacked in a column, and one Metal4 trunk a net
in a channel on their left. Each Metal3 bus is drawn on to its net's trunk,
and each tap ring reaches its supply trunk on Metal2 through the gap beside
its cell. The ports are the trunks' top ends.

In the comparator both halves must see the same wiring, and the first layout
did not: a comparator with one cell per device type put the clock's bus beside
OUTN and the source bus beside XP, and the extracted latch needed between 50
and 100 mV to decide (a 50 mV input went the wrong way). Each half now has cells of its own, each X node runs
beside the output that it pulls down, the trunks mirror about TAIL, and the
trunks and buses of INP/INN, XP/XN and OUTP/OUTN are drawn to the same
lengths. The extracted offset fell to 0.2 mV, with the two outputs at
35.9 fF each.

In the DAC the first register was dynamic. In the extraction its master node
sat beside Q's trunk with 8.8 fF, so Q's step in phi1 moved it by about 1 V
and drew 148 uA through an inverter. The register is now static, and the
trunks of its inner nodes are kept apart.

In the clock generator the two phases have separate rows, so their buses never
run side by side. In the first floorplan P1 and P2 shared rows and coupled
with 53 fF, and phi2's rise lifted P1 back over 10 % of DVDD for 1.75 ns.
The trunks of each inner net (N, X, Y and L) stand beside their twin of the
other phase, so both phases' buses have the same length. With all of phase
1's trunks to the left of phase 2's, N1 carried 10 fF more than N2, and the
non-overlap after phi2 came out 0.37 ns longer than after phi1 at ss_hot. The
output trunks stay apart, because those of phase 1 pass the phase 2 rows on
their way to the top edge.

All three pass drc and lvs::

    make build/mag/comparator.mag build/mag/dac.mag build/mag/clock_gen.mag
    signoff run signoff/modulator.toml --only drc,lvs

Benches
-------

Every bench is a command bench in ``python/kohma/quantizer.py``, run by
signoff on the extracted cell at each corner, and every limit is printed with
its origin by ``PYTHONPATH=python python3 -m kohma.quantizer limits``.

================================ ============ ========================================================
Row                              Limit        Where it comes from
================================ ============ ========================================================
comparator_decision_time         <= 45 ns     the phi1 window: Q must be final before phi2 opens the register
comparator_offset                +/- 15 mV    0.1 of the quantizer scale (0.15 V of B2 per unit of v), mean and 3 sigma over 6 samples
comparator_hysteresis            <= 15 mV     0.1 of the quantizer scale
comparator_kickback              <= 1.017 mV  0.1 % of B2's largest step in one clock (1.018 V), left before the next clock edge
dac_settling                     <= 26.8 ns   0.1 % settling of the branch switch pole design.py grants at ss_hot (6.9 x 3.88 ns)
dac_vcm_hold                     <= 1 mV      the same 0.1 % of the reference step, on Cd2's plates as PHI2E falls
clock_nonoverlap                 >= 2 ns      the plan's non-overlap
clock_early_margin               >= 0 ns      early phase off (10 %) before its late phase or complement starts to open (90 %)
clock_phase_width                >= 45 ns     the settling window, late phase above 10 % of DVDD
clock_transfer_window            >= 43 ns     the transfer window, early phase above 79 % of DVDD
================================ ============ ========================================================

The offset limit was checked on the behavioural loop with a comparator offset
(``quantizer.offset_effect``): at twice the limit (30 mV) the state peaks at
-6 dBFS move by less than 5 %, while at 0.1 V they grow by more than 20 %
(tests/test_quantizer.py).

``comparator`` drives the latch through B2's output impedance in phi1: a
resistor of 1/(beta gm) with beta of Cfb2 alone against the OTA's input and
wiring, and the OTA's output capacitance plus Cfb2 in series with the summing
node (2.90 kohm and 114 fF at tt). It first finds both thresholds (below),
then runs ten clocks whose input alternates about them, five at 1 mV of
overdrive and five at 10 mV, and prints the slowest decision at each, the
kick left on the source 1 ns before each following clock edge, its peak, and
the mean AVDD and DVDD currents. ``comparator_offset`` finds the input at
which the second of two decisions flips, once after a preset decision low
(threshold up) and once after a preset high (threshold down), by ten steps of
bisection over +/- 40 mV in ngspice's own loop (0.08 mV resolution). The
offset is their mean and the hysteresis their distance. ``dac`` loads the
plates with Cin1 and Cd2 of the corner to an ideal virtual ground, toggles Q
every clock and checks that the register follows a clock late. Cin1's plates
are preset in phi1 to a whole reference step away, the largest move the input
can leave them. Cd2's plates start from VCM, where the DAC itself holds them.
The bench prints the slowest settling to 0.1 % of the step in the DAC phases,
the largest distance of Cd2's plates from VCM as PHI2E falls (the moment its
top plate lets go, which fixes Cd2's charge), their slowest settling to VCM,
and the mean reference and DVDD currents.
``clock`` loads each phase with nmos and pmos gates of the width counted from
the cells (below) and prints the least non-overlap, early margin, late width
and early width (the early phase above 10 % of DVDD) over three clocks, and
the mean DVDD current.

The clock loads are counted by ``quantizer.clock_loads`` from build/xschem:
branch_b's gate widths for each of the loop's seven branches (A1 and B2 sample
in phi1, B1 and A2 in phi2), each of the four trim arrays taken as half a
branch, the DAC's gates and the comparator's clock. The transfer switches of
the branches that sample in one phase sit on the other phase's early output.
That is 84 um on P1, 224 um on P1E and 72 um on P1B (and 100, 208 and 100 um
on phase 2). The wiring of the top is not in it.

Results
-------

All figures are from the extracted cells, by ``signoff sim
signoff/modulator.toml BENCH --corner CORNER`` (``--samples 6`` for
comparator_offset).

=================================== ================ ================ ================ ===========
Figure                              tt               ss_hot           ff_cold          Limit
=================================== ================ ================ ================ ===========
comparator.decision_time_ns         1.48             1.96             1.09             <= 45
comparator.decision_time_10mv_ns    1.22             1.62             0.90
offset_mv, mean +/- 3 sigma (6)     -9.5 to 12.1     -9.1 to 12.0     -10.1 to 12.0    +/- 15
comparator_offset.offset_mv         0.20             0.35             0.04
comparator_offset.hysteresis_mv     0                0                0                <= 15
comparator.kickback_mv              0.018            0.031            0.010            <= 1.017
comparator.kickback_peak_mv         87               80               93
dac.settling_ns                     4.56             6.30             3.22             <= 26.8
dac.error_mv (end of window)        0.004            0.005            0.003
dac.vcm_error_mv                    < 0.001          < 0.001          < 0.001          <= 1
dac.vcm_settling_ns                 2.34             3.18             1.68
clock.nonoverlap_ns                 3.42             4.29             2.65             >= 2
clock.early_margin_ns               0.55             0.75             0.40             >= 0
clock.phase_width_ns                46.48            45.57            47.28            >= 45
clock.early_width_ns                45.38            44.12            46.46
clock.transfer_window_ns            44.93            43.56            46.09            >= 43
=================================== ================ ================ ================ ===========

The offset row is judged on the mean plus and minus three sigma of six
mismatch samples. The hysteresis reads 0 because the two thresholds fall on the same step of the
search (0.08 mV). The DAC figures are from ``signoff sim
signoff/modulator.toml dac --corner tt,ss_hot,ff_cold`` on the layout of this
commit. Cd2's plates reach VCM within the 1 uV resolution of ngspice's data
file long before PHI2E falls. The clock figures are from ``signoff sim
signoff/modulator.toml clock --corner tt,ss_hot,ff_cold`` on the layout of
this commit. They keep 0.65 ns of non-overlap at ff_cold and 0.57 ns of width
at ss_hot. The transfer switches act on the early phase and turn off at about
79 % of DVDD, so the transfer window is the early phase's time above that level.
The integrator_settling and trim benches give the transfer 43 ns there, and the
row clock_transfer_window holds the generator to it. Its figures here come from
the same runs' waveforms, measured after the row was added.

Mean currents, from the same runs (uA):

========== ===================== ================ ================ ================
Cell       Supply                tt               ss_hot           ff_cold
========== ===================== ================ ================ ================
comparator AVDD                  4.63             4.43             5.00
comparator DVDD                  3.35             3.29             3.45
dac        DVDD                  8.67             8.62             8.82
dac        VREFP, out of the pin 2.47             2.62             2.32
dac        VREFN, into the pin   2.55             2.70             2.39
clock_gen  DVDD, with the loads  160              154              169
========== ===================== ================ ================ ================

The clock generator's DVDD current is about 2.8 times design.py's estimate
(57.6 uA) at tt. The gates it drives account for about 77 uA (780 um of gate
at 3 fF/um, 3.3 V, 10 MHz). The schematic cell draws 103 uA, and the wiring
of the extraction (about 1 pF in all, up to 170 fF a node) adds the other
57 uA. The first cell drew 238 uA, because its X nodes moved slowly under up
to 145 fF of wiring and the buffers behind them conducted for several ns on
every edge.

Checks of the figures
---------------------

Each kind of figure is checked once against a second measurement, in
tests/test_quantizer.py (ngspice on the schematic cells at tt):

=============================== =========================================================
Figure                          Check
=============================== =========================================================
decision time                   the same run measured by ngspice's own ``meas`` (2 %)
offset, hysteresis              5 mV added to INP moves both thresholds by -5 mV (0.2 mV)
kickback                        the kick decays with the source's R into its C and the
                                input's gate, by hand (30 %)
DAC settling                    the same run measured by ngspice's own ``meas`` (5 %)
VCM settling                    the same run measured by ngspice's own ``meas`` (5 %)
non-overlap                     the same run measured by ngspice's own ``meas``
clock loads                     a count by hand of branch_b, the DAC and the comparator
offset limit                    the behavioural loop at twice the limit and at 0.1 V
=============================== =========================================================

The figure code itself has tests with made-up waveforms: a case just past
each limit, both orders wherever the worst is taken, and missing, garbled or
undecided input, which must fail.
