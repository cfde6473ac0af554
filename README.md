# KOHMA

KOHMA (Kit Of Hv Matched Arrays) is a Tcl library of Magic layout generators for matched structures on IHP SG13G2: common-centroid pairs, ratioed mirrors, unit-cap arrays and guard rings, drawn with the 3.3 V devices sg13_hv_nmos, sg13_hv_pmos and cap_cmim. The library is proved on a switched-capacitor 4th-order bandpass sigma-delta modulator (fs = 10 MHz, centred on 2.5 MHz, 50 kHz band, 5-bit resonator trim), which is signed off over corners and mismatch after extraction.

## Commands

| command | what it does |
|---|---|
| `make` | builds every layout (Magic, batch), netlist (xschem, batch) and finger-merged netlist from source into build/, and prints the design summary |
| `make check` | builds, runs the tests (pytest, with the generators' tcltest suite run inside Magic), the merge check and `signoff run` on each configuration in signoff/ |
| `make merged` | writes the finger-merged netlists of the cells in the Makefile's MERGED list into build/merged/ (also part of `make`) |
| `make merge-check` | runs the OTA benches on Magic's netlists and on the merged ones (signoff/compare/) and compares them |
| `make lock` | copies the locked specification into signoff/ (developers only) |

Both `make` and `make check` install the Python packages they use from requirements.txt. CI runs `bash .ci/run`, which also installs the Debian packages, calls `make check` and prints signoff/pending.

The Makefile sets PDK=ihp-sg13g2, because the machine's default kit is another one, and copies the kit's ngspice .spiceinit into build/ at run time.

## Tools

| tool | used for |
|---|---|
| Magic | layout generators, cell builds, extraction |
| xschem | schematics, symbols and testbenches |
| ngspice | benches and characterisation |
| KLayout, Netgen | the kit's DRC and LVS, run by `signoff` |
| `signoff` | the project's sign-off, installed on the machine (`signoff help`) |
| Python 3 with numpy, scipy and pytest | design scripts, measurements and tests |
| pydsm | an independent delta-sigma toolbox, imported by the tests only to cross-check the loop; it builds from source and needs Debian's libopenblas-dev |

`signoff` is a tool that the project needs and does not ship. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending, the list of what is not met yet, with a reason on each row.

## Layout

| folder | contents |
|---|---|
| layout/lib, layout/cells | generator package, one script a cell |
| layout/build_cell.tcl | runs one cell script in batch Magic |
| layout/examples | an interactive-style Magic session that places every generator through magic::gencell |
| xschem | schematics, symbols, testbenches and the project's xschemrc |
| python/kohma | design scripts, measurements and bench drivers |
| results | measured figures that the design scripts read, each file written by the command named on its first line |
| signoff | configurations, the locked limits files and the pending list; signoff/compare holds the two configurations of the merge check, signoff/characterise the trim bench's two planted faults, which re-run the bench at every corner and are too slow for CI |
| tests | pytest and tcltest suites, cases/ (own inputs), fixtures/ (files from elsewhere), faults/ (planted bugs), misses.md |
| doc | design notes and reports |
| build | everything generated (ignored) |

## Documents

| document | contents |
|---|---|
| doc/design.rst | loop design: NTF, timing, coefficients, capacitors, trim, OTA targets, noise, fault predictions |
| doc/ota.rst | the loop-filter OTA: circuit, devices, benches, layout and results |
| doc/generators.rst | the layout generators, their parameters and ports, and the primitive sweep |
| doc/trim_array.rst | one side of a resonator's trim branch |
| doc/integrator.rst | the integrator and sampling-branch cells of resonator 1's B integrator, and their settling |
| doc/resonator.rst | the two resonators, their cells and the trim bench, with the characterisation figures |
| doc/quantizer.rst | the comparator, the DAC and the clock generator: circuits, benches and results |
| doc/top.rst | the top cell and its sndr and stability benches |
| doc/simulation_budget.rst | measured simulation cost, device counts, the finger-merged extraction and the rules for the CI budget |
| doc/design_review.rst | review findings, their fixes and the runs that cover them |
