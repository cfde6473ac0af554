# KOHMA build: layouts, netlists and views from source, then tests and sign-off

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/$(PDK)/libs.tech
MAGICRC := $(KIT)/magic/ihp-sg13g2.magicrc
PYTHON ?= python3

MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
# xschem reads only its last --tcl option
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc

CELLS := $(sort $(notdir $(basename $(wildcard layout/cells/*.tcl))))
LIBRARY := $(wildcard layout/lib/*.tcl)
SCHEMATICS := ota trim_array integrator_b branch_b integrator_a branch_a1 branch_a2 branch_c2 branch_in1 branch_d2 \
	resonator1 resonator2 resonators comparator dac clock_gen bias trim_inverters bandpass_modulator
BENCHES := ota_tb ota_loop_tb integrator_settling_tb bias_tb

# cells whose finger-merged netlists are made, all on signoff/compare/magic.toml
MERGED := ota integrator_b branch_b integrator_a branch_a1 branch_a2 branch_c2 branch_in1 branch_d2 \
	resonator1 resonator2 resonators

.PHONY: all layouts netlists merged merge-check summary check tests signoff lock deps clean
.DELETE_ON_ERROR:

all: layouts netlists merged build/.spiceinit summary

# tools and packages
deps: build/.deps

build/.deps: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

# kit set-up at run time
build/.spiceinit: $(KIT)/ngspice/.spiceinit
	@mkdir -p build
	cp $< $@

# layouts, one Magic run a cell
layouts: $(CELLS:%=build/mag/%.mag)

build/mag/%.mag: layout/cells/%.tcl $(LIBRARY) layout/build_cell.tcl
	@mkdir -p build/mag build/spice
	CELL=$* $(MAGIC) layout/build_cell.tcl > build/mag/$*.out 2>&1 || { tail -20 build/mag/$*.out; exit 1; }

# cells that place other cells
build/mag/integrator_b.mag build/mag/integrator_a.mag: build/mag/ota.mag
build/mag/branch_a1.mag build/mag/branch_a2.mag: build/mag/trim_array.mag
build/mag/resonator1.mag build/mag/resonator2.mag: build/mag/integrator_a.mag build/mag/integrator_b.mag \
	build/mag/branch_b.mag build/mag/branch_in1.mag build/mag/branch_c2.mag build/mag/branch_d2.mag
build/mag/resonator1.mag: build/mag/branch_a1.mag
build/mag/resonator2.mag: build/mag/branch_a2.mag
build/mag/resonators.mag: build/mag/resonator1.mag build/mag/resonator2.mag

# cells drawn on the column floorplan
STACKED := comparator dac clock_gen
$(STACKED:%=build/mag/%.mag): layout/stack.tcl

# schematics and testbenches
netlists: $(SCHEMATICS:%=build/xschem/%.spice) $(BENCHES:%=build/xschem/%.spice)

# a cell's netlist embeds its subcells, so it depends on every schematic
$(SCHEMATICS:%=build/xschem/%.spice): build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch) xschem/xschemrc \
		$(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem -N $*.spice $<
	@grep -qi '^\.subckt $*' $@ || { echo "$@ has no .subckt $*"; exit 1; }

# a bench embeds the cells it instantiates, so it depends on every schematic
$(BENCHES:%=build/xschem/%.spice): build/xschem/%.spice: $(wildcard xschem/*.sch) xschem/xschemrc $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) --tcl 'set undo_type memory' -o build/xschem -N $*.spice xschem/$*.sch
	@test -s $@ && ! grep -qi '^\.subckt $*' $@ || { echo "$@ is not a plain deck"; exit 1; }

# finger-merged netlists from Magic's extraction with signoff's settings.  One
# signoff call extracts them all, because parallel calls on one configuration
# would empty each other's run folder.
merged: $(MERGED:%=build/merged/%.spice)

build/merge/.extracted: $(MERGED:%=build/mag/%.mag) $(MERGED:%=build/xschem/%.spice) signoff/compare/magic.toml
	@mkdir -p build/merge
	signoff extract signoff/compare/magic.toml $(MERGED) > build/merge/extract.out 2>&1 || { cat build/merge/extract.out; exit 1; }
	for cell in $(MERGED); do cp build/extracted/$$cell.spice build/merge/$$cell.magic.spice || exit 1; done
	@touch $@

# shorted dummies become capacitors measured at the OTA's operating point
build/merge/dummy_bias.txt: build/xschem/ota_tb.spice python/kohma/dummy_bias.py python/kohma/merge.py
	@mkdir -p build/merge
	PYTHONPATH=python $(PYTHON) -m kohma.dummy_bias build/xschem/ota_tb.spice $@

build/merged/%.spice: build/merge/.extracted build/merge/dummy_bias.txt python/kohma/merge.py
	@mkdir -p build/merged
	PYTHONPATH=python $(PYTHON) -m kohma.merge build/merge/$*.magic.spice $@ --bias build/merge/dummy_bias.txt

# second simulation: the cell benches on Magic's netlists against the merged ones.
# A failing row of either run still leaves its values, which merge_check reads.
merge-check: merged build/.deps
	@mkdir -p build/merge
	signoff run signoff/compare/magic.toml --only spec > build/merge/compare_magic.out 2>&1 & \
	signoff run signoff/compare/merged.toml --only spec > build/merge/compare_merged.out 2>&1; \
	wait; tail -n 3 build/merge/compare_magic.out build/merge/compare_merged.out
	PYTHONPATH=python $(PYTHON) -m kohma.merge_check build/signoff/compare_magic/spec/values.csv \
		build/signoff/compare_merged/spec/values.csv --rows ota_dc_gain ota_phase_margin ota_cm_overshoot

summary: build/.deps
	@echo "built cells: $(CELLS)"
	PYTHONPATH=python $(PYTHON) -m kohma.design

# tests and sign-off
check: all deps tests merge-check signoff

tests: build/.deps
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/modulator.toml
	signoff run signoff/primitives.toml

# locked specification, for developers only
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
