# Shirova build: cell netlists, logic for d_cosim, tests and sign-off

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := shirova_core shirova_power shirova_park shirova_array shirova_driver shirova_dump shirova_unit
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all deps netlist logic layout picture logic-test flow test dac-tt signoff records plots plots-linearity clean
all: deps netlist logic layout

# Packages from requirements.txt, Debian's on its "# apt:" lines, installed again when the list changes
DEPS := build/requirements.stamp
deps: $(DEPS)

$(DEPS): requirements.txt
	@mkdir -p build
	@missing=$$(for package in $$(sed -nE 's/^# apt:[[:space:]]*//p' $<); do \
	  dpkg -s $$package >/dev/null 2>&1 || echo $$package; done); \
	if [ -n "$$missing" ]; then apt-get update -qq && apt-get install -y -qq $$missing; fi
	python3 -m pip install -q --disable-pip-version-check --root-user-action=ignore -r $<
	touch $@

STIMULI := benches/step_codes.inc benches/supply_codes.inc benches/dac_codes.inc benches/exits_codes.inc

netlist: $(NETLISTS) benches/lines.inc benches/lines_swept.inc benches/unit_cells.inc $(STIMULI)

benches/%_codes.inc: benches/gen_codes.py benches/sequences.py
	cd benches && python3 gen_codes.py $* > $*_codes.inc.tmp && mv $*_codes.inc.tmp $*_codes.inc

benches/lines.inc: benches/gen_lines.py
	python3 $< > $@.tmp && mv $@.tmp $@

benches/lines_swept.inc: benches/gen_lines.py
	python3 $< swept > $@.tmp && mv $@.tmp $@

benches/unit_cells.inc: benches/gen_units.py
	python3 $< > $@.tmp && mv $@.tmp $@

# The array's wire pieces come from its layout script
cells/shirova_array.sch: cells/gen_array.py layout/shirova_array.py
	python3 cells/gen_array.py > $@.tmp && mv $@.tmp $@

cells/shirova_unit.sch: cells/gen_array.py layout/shirova_array.py
	python3 cells/gen_array.py unit > $@.tmp && mv $@.tmp $@

# top_is_subckt makes xschem write the cell as a .subckt that decks can include
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/xschem -N $*.raw.spice $<
	sed -e '/^\.end$$/d' build/xschem/$*.raw.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }

# Layouts from the kit's device generators; GDS and Magic views stay in build/
DRAWN := shirova_driver shirova_dump shirova_park
layout: build/layout/shirova_core.gds build/layout/shirova_array.gds build/layout/shirova_power.gds $(DRAWN:%=build/layout/%.gds)

build/layout/shirova_core.gds: layout/shirova_core.py
	python3 layout/shirova_core.py --out build/layout

build/layout/shirova_power.gds: layout/shirova_power.py layout/shirova_core.py
	python3 layout/shirova_power.py --out build/layout

$(DRAWN:%=build/layout/%.gds) &: layout/shirova_cells.py layout/shirova_core.py
	python3 layout/shirova_cells.py --out build/layout

build/layout/shirova_array.gds: layout/shirova_array.py layout/shirova_core.py cells/gen_array.py
	python3 layout/shirova_array.py --out build/layout/array
	cp build/layout/array/shirova_array.gds $@

# The pictures in doc/ are committed, so they are made on request only
picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/shirova_core.gds doc/shirova_core.png
	$(PYTHON_EXE) layout/picture.py --width 700 build/layout/shirova_array.gds doc/shirova_array.png
	$(PYTHON_EXE) layout/shirova_floorplan.py --out build/layout/shirova_floorplan.gds
	$(PYTHON_EXE) layout/picture.py --width 900 build/layout/shirova_floorplan.gds doc/shirova_floorplan.png

# Logic: register for d_cosim, its testbench and the stock OpenROAD flow
logic: build/logic/shirova_logic.vvp

build/logic/shirova_logic.vvp: rtl/shirova_logic.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -o $@ $<

logic-test:
	python3 tb/run_logic.py

flow:
	python3 flow/run.py

test: all
	python3 -m pytest -q tests

# main job: the whole circuit's code sequence at the typical corner
dac-tt: all
	signoff sim signoff/shirova.toml dac --corner tt --out build/signoff/dac-tt; status=$$?; \
	python3 benches/dac_table.py build/signoff/dac-tt/spec/dac/tt/command.log && exit $$status

# records outside CI: the crossings, exits and power-up, into the run log
records: all
	bash benches/records.sh

# Datasheet curves: each run of signoff sim uses two cores, one a corner
plots: all
	MPLCONFIGDIR=build/matplotlib python3 doc/plots.py

plots-linearity: all
	MPLCONFIGDIR=build/matplotlib python3 doc/plots.py linearity

signoff: all
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

clean:
	rm -rf build
