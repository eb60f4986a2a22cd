CONFIG := signoff/trswitch.toml
CONFIGS := signoff/trsw_throw.toml signoff/trsw_bypass.toml $(CONFIG)
LAYOUT_CELLS := trsw_bypass trsw_throw
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORNER ?= tt_1v80_27
PYTHON ?= python3
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHONPATH := $(CURDIR)

.PHONY: all venv rtl flow typical cal test measures-test signoff pending layout netlists extract model datasheet sweeps crossings clean

all: typical

$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test,doc]'
	touch $@

venv: $(VENV)/.done

build/rtl/trsw_cal.vvp: rtl/trsw_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

rtl: build/rtl/trsw_cal.vvp

flow: venv
	bash flow/run.sh

typical: venv rtl
	signoff sim $(CONFIG) switching --corner tt_1v80_27
	signoff sim $(CONFIG) sparam --corner tt_1v80_27
	signoff sim $(CONFIG) compression --corner tt_1v80_27

cal: venv rtl
	signoff sim $(CONFIG) calibration --corner $(CORNER)

measures-test: venv
	$(VENV)/bin/python -m pytest -q tests

# drawn cells, and the project's extraction of each: fingers merged, Magic's linear well
# capacitance left to the junction leaves
build/layout/%.gds: layout/%.tcl layout/shapes.tcl
	$(MAGIC) layout/$*.tcl

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/extracted/merged/%.spice: build/layout/%.gds cells/%.spice tools/merge_extracted.py
	mkdir -p build/extracted/merged
	signoff extract signoff/$*.toml $* -D merged= --to build/extracted/magic
	$(PYTHON_EXE) tools/merge_extracted.py build/extracted/magic/$*.spice build/layout/$*.gds $@

netlists: layout build/extracted/merged/trsw_throw.spice

extract: venv netlists
	$(PYTHON_EXE) tools/strap_resistance.py build/layout/trsw_throw.gds
	for corner in tt_1v80_27 ss_1v62_m40 ss_1v62_85 ff_1v98_85; do \
	    signoff sim $(CONFIG) sparam --corner $$corner --samples 0 || exit 1; \
	done

signoff: venv rtl netlists
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"
	@sed 's/^/  /' signoff/pending

test: measures-test signoff pending
	@$(VENV)/bin/python tools/bench_times.py $(CONFIGS)

# the model fitted at typical; its parameters are left in build/model for the datasheet
MODEL_RUN := build/signoff/trswitch.sim.model/spec/model/tt_1v80_27

model: venv netlists
	signoff sim $(CONFIG) model --corner tt_1v80_27
	mkdir -p build/model
	cp $(MODEL_RUN)/model_params.json build/model/tt_1v80_27.json
	cp $(MODEL_RUN)/model_card.spice build/model/tt_1v80_27.spice

# the datasheet reads the last sign-off run, and makes one where there is none
SIGNOFF_RUN := build/signoff/trswitch

$(SIGNOFF_RUN)/spec/values.csv:
	$(MAKE) rtl netlists
	signoff run $(CONFIG) || echo "make datasheet: the sign-off run did not pass; its figures are shown as they are" >&2
	test -f $@

datasheet: venv $(SIGNOFF_RUN)/spec/values.csv
	$(VENV)/bin/python tools/datasheet.py --run $(SIGNOFF_RUN) --sweeps doc/sweeps.rst --output doc

# compression from settled bias at every corner and crossing, into doc/sweeps.rst. a corner
# without stored starts is searched first, which takes tens of minutes a level
sweeps: venv netlists
	$(VENV)/bin/python tools/sweeps.py --settle --jobs 4

clean:
	rm -rf build

CROSSINGS := ss_1v62_m40_vddh_high ff_1v62_85_low ss_res_low_m40 ff_res_high_85
CROSSING_BENCHES := ls throw sparam bypass oneshot replica decision calibration

crossings: venv rtl netlists
	@for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSINGS); do \
	        signoff sim tools/crossings.toml $$bench --corner $$corner || true; \
	    done; \
	done
